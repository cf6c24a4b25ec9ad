sevclk trim: oscillator frequency at each of the 16 trim codes
* ==========================================================================
* trim.sp                  frequency and comparator delay against trim code
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param code = 8
.param b0 = {code - 2*floor(code/2)}
.param b1 = {floor(code/2) - 2*floor(code/4)}
.param b2 = {floor(code/4) - 2*floor(code/8)}
.param b3 = {floor(code/8)}

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
ren  en_drive en 1k
cen  en 0 200f

vt3  t3_drive 0 {vdd*b3}
vt2  t2_drive 0 {vdd*b2}
vt1  t1_drive 0 {vdd*b1}
vt0  t0_drive 0 {vdd*b0}
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

* --------------------------------------------------------------------------
* Static window fixture, tail at the design ITAIL of this code
* --------------------------------------------------------------------------
* A second core, charged and discharged at 20 nA, ramps at 2 mV/us between
* its static thresholds with about 1 mV of its own overshoot.
vfix   vdd_fix 0 {vdd}
vfena  fix_ena 0 {vdd}
vfenab fix_enab 0 0
vfref  fix_vref 0 0.7
bfit   vdd_fix fix_itail i={(26+code)*4.5n}*(273.15+temper)/300.15
ifchg  vdd_fix fix_ichg 20n
ifdis  fix_idis 0 20n
xfix   vdd_fix 0 fix_ena fix_enab fix_vref fix_ichg fix_idis fix_itail fix_vo fix_start sevclk_core
.ic v(xfix.ct)=0.6

.option method=gear

.control
set num_threads=1
save v(xdut.clkr) v(xdut.xcore.ct) v(xdut.vo) v(xfix.ct)
set code = 0
repeat 16
  alterparam code = $code
  reset
  if $code = 0 | $code = 8 | $code = 15
    tran 20n 220u
  else
    tran 20n 130u
  end
  let vh = 0.5*@vdda[dc]
  meas tran tk1 when v(xdut.clkr)=vh rise=3
  meas tran tk2 when v(xdut.clkr)=vh rise=6
  let f = 3/(tk2-tk1)/1e3
  echo "f_code_$code = $&f"
  if $code = 0 | $code = 8 | $code = 15
    meas tran ct_max max v(xdut.xcore.ct) from=tk1 to=tk2
    meas tran ct_min min v(xdut.xcore.ct) from=tk1 to=tk2
    meas tran vo_up   when v(xdut.vo)=vh rise=4
    meas tran vo_down when v(xdut.vo)=vh fall=4
    meas tran vo_next when v(xdut.vo)=vh rise=5
    meas tran win_hi max v(xfix.ct) from=100u to=220u
    meas tran win_lo min v(xfix.ct) from=100u to=220u
    let vpp = ct_max - ct_min
    let td = (vpp - (win_hi - win_lo))/(vpp/(vo_next - vo_down) + vpp/(vo_down - vo_up))*1e6
    echo "td_code_$code = $&td"
  end
  let next = $code + 1
  set code = "$&next"
  destroy all
end
.endc
.end
