sevclk trim: oscillator frequency at each of the 16 trim codes
* ==========================================================================
* trim.sp                  frequency and comparator delay against trim code
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive en 1k
cen  en 0 200f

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

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

* --------------------------------------------------------------------------
* Static window fixtures at the design ITAIL of codes 0, 8 and 15
* --------------------------------------------------------------------------
* Each is a second core, charged and discharged at 20 nA, that ramps at
* 2 mV/us between its static thresholds with about 1 mV of its own overshoot.
vfix    vdd_fix 0 {vdd}
vfena   fix_ena 0 {vdd}
vfenab  fix_enab 0 0
vfref   fix_vref 0 0.7

bfit0   vdd_fix fix_itail0 i=52*4.5n*(273.15+temper)/300.15
ifchg0  vdd_fix fix_ichg0 20n
ifdis0  fix_idis0 0 20n
xfix0   vdd_fix 0 fix_ena fix_enab fix_vref fix_ichg0 fix_idis0 fix_itail0 fix_vo0 fix_start0 sevclk_core

bfit8   vdd_fix fix_itail8 i=76*4.5n*(273.15+temper)/300.15
ifchg8  vdd_fix fix_ichg8 20n
ifdis8  fix_idis8 0 20n
xfix8   vdd_fix 0 fix_ena fix_enab fix_vref fix_ichg8 fix_idis8 fix_itail8 fix_vo8 fix_start8 sevclk_core

bfit15  vdd_fix fix_itail15 i=97*4.5n*(273.15+temper)/300.15
ifchg15 vdd_fix fix_ichg15 20n
ifdis15 fix_idis15 0 20n
xfix15  vdd_fix 0 fix_ena fix_enab fix_vref fix_ichg15 fix_idis15 fix_itail15 fix_vo15 fix_start15 sevclk_core

.ic v(xfix0.ct)=0.6 v(xfix8.ct)=0.6 v(xfix15.ct)=0.6

.option method=gear

.control
set num_threads=1
save v(xdut.clkr) v(xdut.xcore.ct) v(xdut.vo) v(xfix0.ct) v(xfix8.ct) v(xfix15.ct)
let vhigh = @vdda[dc]
let vh = 0.5*vhigh

* ----------------------------------------------------------------------
* One transient: the core settles for 100 us, then each code holds 90 us.
* A code change dumps the switched gate lines' charge onto VBP, so each
* code is measured over three periods from 25 us after the change.
* ----------------------------------------------------------------------
let settle = 100u
let hold = 90u
let code = 0
stop when time > $&settle
tran 20n 1.54m
while code < 16
  delete all
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vt3 dc = vhigh*bit3
  alter vt2 dc = vhigh*bit2
  alter vt1 dc = vhigh*bit1
  alter vt0 dc = vhigh*bit0
  let t_next = settle + hold*(code + 1)
  if code < 15
    stop when time > $&t_next
  end
  resume
  let code = code + 1
end

* ----------------------------------------------------------------------
* Frequency over three periods of each code
* ----------------------------------------------------------------------
let code = 0
while code < 16
  let t_from = settle + hold*code + 25u
  let t_to = t_from + hold - 25u
  * a failed meas keeps its old value, so clear both first and check
  let tk1 = -1
  let tk4 = -1
  meas tran tk1 when v(xdut.clkr)=vh rise=1 from=$&t_from to=$&t_to
  meas tran tk4 when v(xdut.clkr)=vh rise=4 from=$&t_from to=$&t_to
  if tk1 < 0 or tk4 < 0
    echo "ERROR: code $&code has fewer than four CLKR edges in its window"
    quit 1
  end
  let f = 3/(tk4 - tk1)/1e3
  echo "f_code_$&code = $&f"
  let code = code + 1
end

* ----------------------------------------------------------------------
* Comparator delay at codes 0, 8 and 15
* ----------------------------------------------------------------------
meas tran win0_hi  max v(xfix0.ct)  from=100u to=220u
meas tran win0_lo  min v(xfix0.ct)  from=100u to=220u
meas tran win8_hi  max v(xfix8.ct)  from=100u to=220u
meas tran win8_lo  min v(xfix8.ct)  from=100u to=220u
meas tran win15_hi max v(xfix15.ct) from=100u to=220u
meas tran win15_lo min v(xfix15.ct) from=100u to=220u
let window0  = win0_hi - win0_lo
let window8  = win8_hi - win8_lo
let window15 = win15_hi - win15_lo

let t_from = settle + 25u
let t_to = t_from + 45u
meas tran ct0_max max v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran ct0_min min v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran up0   when v(xdut.vo)=vh rise=1 from=$&t_from
meas tran down0 when v(xdut.vo)=vh fall=1 from=$&up0
meas tran next0 when v(xdut.vo)=vh rise=1 from=$&down0
let vpp = ct0_max - ct0_min
let td_code_0 = (vpp - window0)/(vpp/(next0 - down0) + vpp/(down0 - up0))*1e6

let t_from = settle + hold*8 + 25u
let t_to = t_from + 45u
meas tran ct8_max max v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran ct8_min min v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran up8   when v(xdut.vo)=vh rise=1 from=$&t_from
meas tran down8 when v(xdut.vo)=vh fall=1 from=$&up8
meas tran next8 when v(xdut.vo)=vh rise=1 from=$&down8
let vpp = ct8_max - ct8_min
let td_code_8 = (vpp - window8)/(vpp/(next8 - down8) + vpp/(down8 - up8))*1e6

let t_from = settle + hold*15 + 25u
let t_to = t_from + 45u
meas tran ct15_max max v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran ct15_min min v(xdut.xcore.ct) from=$&t_from to=$&t_to
meas tran up15   when v(xdut.vo)=vh rise=1 from=$&t_from
meas tran down15 when v(xdut.vo)=vh fall=1 from=$&up15
meas tran next15 when v(xdut.vo)=vh rise=1 from=$&down15
let vpp = ct15_max - ct15_min
let td_code_15 = (vpp - window15)/(vpp/(next15 - down15) + vpp/(down15 - up15))*1e6

echo "td_code_0 = $&td_code_0"
echo "td_code_8 = $&td_code_8"
echo "td_code_15 = $&td_code_15"
.endc
.end
