sevclk trim: oscillator frequency at each of the 16 trim codes
* ==========================================================================
* trim.sp                  settled frequency against trim code
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENA high from the operating point on; each code waits until settled
ven  en_drive 0 {vdd}
ren  en_drive ena 1k
cen  ena 0 200f

* the code is stepped by the control block below
vt3  t3_drive 0 0
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k
ct3  t3 0 200f
ct2  t2 0 200f
ct1  t1 0 200f
ct0  t0 0 200f

* The clock generator alone: the wake gate plays no part in the frequency.
* CLKR carries the gate's two clock buffers that the flow places on it.
xdut   vdda 0 ena t3 t2 t1 t0 clkr rdy sevclk_clkgen
xclkr1 clkr 0 0 vddd vddd clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 clkr 0 0 vddd vddd clkr_net  sky130_fd_sc_hd__clkbuf_4

* At the default reltol single periods move by up to 0.1 %, which moves a
* step by up to 0.1 points, more than the 0.06 points between the bank's
* 2.94 % step and the 3 % limit.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(clkr)
let vhigh = @vdda[dc]
let vh = 0.5*vhigh

* ----------------------------------------------------------------------
* One transient through the codes in Gray order
* ----------------------------------------------------------------------
* A code change dumps the switched gate lines' charge onto VBP, and one bit
* at a time keeps that kick small. The transient stops at every CLKR rising
* edge. From the first edge after the change on, the last periods are split
* into a check window and a measured window, and the code is done once
* their mean periods agree within 0.02 %.
set order = ( 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 )
set check = 2
set measured = 3
set tolerance = 0.0002
set edges_max = 40
* From the operating point, where CLKR may stand high, to the first rise
* after 200 us. The bias settles from the start over about 200 us with a
* tail that two windows a few periods apart do not see, which read code 1
* 0.07 % high at tt.
stop when time > 200u
tran 50n 3m
delete all
stop when v(clkr) < $&vh
resume
delete all
stop when v(clkr) > $&vh
resume

foreach code $order
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter vt3 dc = vhigh*bit3
  alter vt2 dc = vhigh*bit2
  alter vt1 dc = vhigh*bit1
  alter vt0 dc = vhigh*bit0
  let t_change = time[length(time) - 1]

  let edges = 0
  let settled = 0
  while settled = 0
    delete all
    stop when v(clkr) < $&vh
    resume
    delete all
    stop when v(clkr) > $&vh
    resume
    if time[length(time) - 1] > 2.999m
      echo "ERROR: the transient ended before code $code settled"
      quit 1
    end
    let edges = edges + 1
    if edges > $edges_max
      echo "ERROR: code $code did not settle within $edges_max periods"
      quit 1
    end

    if edges > $check + $measured
      let first = edges - $check - $measured
      let middle = edges - $measured
      let edge_first = -1
      let edge_middle = -1
      let edge_last = -1
      meas tran edge_first  when v(clkr)=vh rise=$&first  from=$&t_change
      meas tran edge_middle when v(clkr)=vh rise=$&middle from=$&t_change
      meas tran edge_last   when v(clkr)=vh rise=$&edges  from=$&t_change
      if edge_first < 0 or edge_middle < 0 or edge_last < 0
        echo "ERROR: a CLKR edge of code $code was not found"
        quit 1
      end
      let period_check = (edge_middle - edge_first)/$check
      let period_measured = (edge_last - edge_middle)/$measured
      if abs(period_measured/period_check - 1) < $tolerance
        let settled = 1
      end
    end
  end

  let f = 1/period_measured/1e3
  let hold_us = (edge_last - t_change)*1e6
  echo "f_code_$code = $&f"
  echo "hold_us_code_$code = $&hold_us"
end
delete all
.endc
.end
