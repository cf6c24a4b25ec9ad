sevclk trim search: frequency at the code nearest 100 kHz from code 8
* ==========================================================================
* trim_search.sp           trim search on the clock generator, from code 8
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/ip/sevclk_ptat.spice
.include $ROOT/ip/sevclk_trim.spice
.include $ROOT/ip/sevclk_out.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive ena 1k
cen  ena 0 200f

* the code is set by the control block below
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

.option method=gear

.control
set num_threads=1
save v(clkr)
let vhigh = @vdda[dc]
let vh = 0.5*vhigh

* ----------------------------------------------------------------------
* Up to three runs. Each starts from ENA low and measures four CLKR
* periods from 95 us; the next code assumes f in proportion to 26 + code.
* ----------------------------------------------------------------------
let code = 8
let best_code = -1
let best_f = 0
let run = 0
while run < 3
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vt3 dc = vhigh*bit3
  alter vt2 dc = vhigh*bit2
  alter vt1 dc = vhigh*bit1
  alter vt0 dc = vhigh*bit0
  tran 20n 200u

  * two windows of two periods from 95 us, which must agree within 0.2 %;
  * a failed meas keeps its old value, so clear each first and check
  let tk1 = -1
  let tk3 = -1
  let tk5 = -1
  meas tran tk1 when v(clkr)=vh rise=1 from=95u
  meas tran tk3 when v(clkr)=vh rise=3 from=95u
  meas tran tk5 when v(clkr)=vh rise=5 from=95u
  if tk1 < 0 or tk3 < 0 or tk5 < 0
    echo "ERROR: code $&code has fewer than five CLKR edges after 95 us"
    quit 1
  end
  if abs((tk5 - tk3)/(tk3 - tk1) - 1) > 0.002
    echo "ERROR: code $&code has not settled within 0.2 % after 95 us"
    quit 1
  end
  let f = 4/(tk5 - tk1)/1e3
  echo "f_run_$&run = $&f"
  echo "code_run_$&run = $&code"
  if best_code < 0 or abs(f - 100) < abs(best_f - 100)
    let best_code = code
    let best_f = f
  end

  let next = floor((26 + code)*100/f - 26 + 0.5)
  if next < 0
    let next = 0
  end
  if next > 15
    let next = 15
  end
  if next = code
    break
  end
  let code = next
  let run = run + 1
end

echo "trim_code = $&best_code"
echo "f_trim_khz = $&best_f"
.endc
.end
