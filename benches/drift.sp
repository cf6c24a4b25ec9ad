sevclk drift: frequency at the corner's point against 27 C and 1.8 V
* ==========================================================================
* drift.sp                 frequency deviation over supply and temperature
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENA high from the operating point on: the frequency is the settled one,
* which the windows below decide, not the start-up
ven  en_drive 0 {vdd}
ren  en_drive ena 1k
cen  ena 0 200f

* code 8
vt3  t3_drive 0 {vdd}
rt3  t3_drive t3 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k

* The clock generator alone: the wake gate passes CLKR unchanged once open
* and plays no part in the frequency. CLKR carries the gate's two clock
* buffers that the flow places on it.
xdut   vdda 0 ena t3 t2 t1 t0 clkr rdy sevclk_clkgen
xclkr1 clkr 0 0 vddd vddd clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 clkr 0 0 vddd vddd clkr_net  sky130_fd_sc_hd__clkbuf_4

.option method=gear

.control
set num_threads=1
save v(clkr)

* ----------------------------------------------------------------------
* Settled frequency of each run
* ----------------------------------------------------------------------
* The transient stops at every CLKR rising edge. From the seventh edge on,
* the last six periods are split into two windows of three, and the run
* ends once they agree within 0.2 %. A run that has not settled by 400 us
* fails the bench.
set tolerance = 0.002
set windows = 3
foreach run 0 1
  if $run = 1
    option temp=27
    alter vdda dc = 1.8
    alter vddd dc = 1.8
    alter vt3 dc = 1.8
    alter ven dc = 1.8
  end
  let vh_start = 0.5*@vdda[dc]
  * from the operating point, where CLKR may stand high, to the first rise
  stop when time > 1u
  tran 50n 400u
  delete all
  stop when v(clkr) < $&vh_start
  resume
  delete all
  stop when v(clkr) > $&vh_start
  resume

  let vh = 0.5*@vdda[dc]
  let edges = 1
  let settled = 0
  let frequency = 0
  while time[length(time) - 1] < 399u
    delete all
    if edges > 2*$windows
      let first = edges - 2*$windows
      let middle = edges - $windows
      let edge_first = -1
      let edge_middle = -1
      let edge_last = -1
      meas tran edge_first  when v(clkr)=vh rise=$&first
      meas tran edge_middle when v(clkr)=vh rise=$&middle
      meas tran edge_last   when v(clkr)=vh rise=$&edges
      if edge_first < 0 or edge_middle < 0 or edge_last < 0
        echo "ERROR: a CLKR edge was not found in run $run"
        quit 1
      end
      let f_early = $windows/(edge_middle - edge_first)
      let f_late  = $windows/(edge_last - edge_middle)
      if abs(f_late/f_early - 1) < $tolerance
        let settled = 1
        let frequency = f_late/1e3
        break
      end
    end
    stop when v(clkr) < $&vh
    resume
    delete all
    stop when v(clkr) > $&vh
    resume
    let edges = edges + 1
  end
  if settled = 0
    echo "ERROR: run $run did not settle within 0.2 % by 400 us"
    quit 1
  end
  set f_run_$run = "$&frequency"
  set t_run_$run = "$&edge_last"
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let f_point = $f_run_0
let f_ref = $f_run_1
let t_point_us = $t_run_0*1e6
let t_ref_us = $t_run_1*1e6
let f_dev_pct = 100*(f_point - f_ref)/f_ref
echo "f_point_khz = $&f_point"
echo "f_ref_khz = $&f_ref"
echo "t_point_us = $&t_point_us"
echo "t_ref_us = $&t_ref_us"
echo "f_dev_pct = $&f_dev_pct"
.endc
.end
