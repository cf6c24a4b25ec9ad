sevclk osc: gated clock frequency and running current at code 8
* ==========================================================================
* osc.sp                   steady-state frequency, current, td and CLKR edge
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* EN from a pin driver: 1 kOhm, 10 ns edges, pad and wire 200 fF
ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive en 1k
cen  en 0 200f

* code 8
vt3  t3_drive 0 {vdd}
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk

* CLK into the wake domain: two kit clock buffers and their wire
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

* --------------------------------------------------------------------------
* Static window fixture
* --------------------------------------------------------------------------
* A second core, charged and discharged at 20 nA, ramps at 2 mV/us between
* its static thresholds with about 1 mV of its own overshoot. Its tail takes
* the design ITAIL at code 8, 76 Iu.
vfix   vdd_fix 0 {vdd}
vfena  fix_ena 0 {vdd}
vfenab fix_enab 0 0
vfref  fix_vref 0 0.7
bfit   vdd_fix fix_itail i=342n*(273.15+temper)/300.15
ifchg  vdd_fix fix_ichg 20n
ifdis  fix_idis 0 20n
xfix   vdd_fix 0 fix_ena fix_enab fix_vref fix_ichg fix_idis fix_itail fix_vo fix_start sevclk_core
.ic v(xfix.ct)=0.6

.option method=gear

.control
set num_threads=1
save v(clk) v(xdut.clkr) v(xdut.xcore.ct) v(xdut.vo) i(vdda) i(vddd) v(xfix.ct)
tran 20n 220u

* gated clock over four periods once the core has settled
let vh = 0.5*@vdda[dc]
meas tran tc1 when v(clk)=vh rise=1 from=80u
meas tran tc2 when v(clk)=vh rise=5 from=80u
let f_khz = 4/(tc2-tc1)/1e3

* supply currents over the same periods
meas tran ia avg i(vdda) from=tc1 to=tc2
meas tran id avg i(vddd) from=tc1 to=tc2
let idda_ua = -ia*1e6
let iddd_ua = -id*1e6
let idd_ua = idda_ua + iddd_ua

* ramp amplitude and the charge and discharge times of one period
meas tran ct_max max v(xdut.xcore.ct) from=tc1 to=tc2
meas tran ct_min min v(xdut.xcore.ct) from=tc1 to=tc2
meas tran vo_up   when v(xdut.vo)=vh rise=1 from=tc1
meas tran vo_down when v(xdut.vo)=vh fall=1 from=vo_up
meas tran vo_next when v(xdut.vo)=vh rise=1 from=vo_down
let t_dis = vo_down - vo_up
let t_chg = vo_next - vo_down

* static window from the fixture
meas tran win_hi max v(xfix.ct) from=100u to=220u
meas tran win_lo min v(xfix.ct) from=100u to=220u
let window_mv = (win_hi - win_lo)*1e3
let vpp = ct_max - ct_min
let td_us = (vpp - (win_hi - win_lo))/(vpp/t_chg + vpp/t_dis)*1e6
let duty_pct = 100*t_dis/(t_dis + t_chg)

* CLKR edges, 10 to 90 percent
let t_edge = tc1 + 2u
let v10 = 0.1*@vdda[dc]
let v90 = 0.9*@vdda[dc]
meas tran r10 when v(xdut.clkr)=v10 rise=1 from=t_edge
meas tran r90 when v(xdut.clkr)=v90 rise=1 from=t_edge
meas tran f90 when v(xdut.clkr)=v90 fall=1 from=t_edge
meas tran f10 when v(xdut.clkr)=v10 fall=1 from=t_edge
let clkr_rise_ns = (r90 - r10)*1e9
let clkr_fall_ns = (f10 - f90)*1e9

echo "f_khz = $&f_khz"
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "td_us = $&td_us"
echo "window_mv = $&window_mv"
let ramp_mv = vpp*1e3
echo "ramp_mv = $&ramp_mv"
echo "duty_pct = $&duty_pct"
echo "clkr_rise_ns = $&clkr_rise_ns"
echo "clkr_fall_ns = $&clkr_fall_ns"
.endc
.end
