sevclk trim bank: charge and discharge current at each of the 16 trim codes
* ==========================================================================
* trim_bank.sp             bank currents against trim code
* ==========================================================================

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda   vdda 0 {vdd}
vstart start 0 0

* ENA from a pin driver, so that the transient starts from power-down
ven  en_drive 0 pwl(0 0 2u 0 2.01u {vdd})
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

* --------------------------------------------------------------------------
* PTAT core and trim bank, wired as at the top level
* --------------------------------------------------------------------------
xptat vdda 0 ena enab vbp vref rdy                              sevclk_ptat
xtrim vdda 0 ena enab vbp start t3 t2 t1 t0 ichg idis itail      sevclk_trim

cwvbp   vbp   0 30f
cwenab  enab  0 20f
cwena   ena   0 15f
cwvref  vref  0 5f
cwrdy   rdy   0 10f
cwichg  ichg  0 5f
cwidis  idis  0 5f
cwitail itail 0 5f
cwstart start 0 3f

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* Both bank outputs are held at VREF, where the ramp turns, and each
* current is read in a zero-volt source on the way.
echg   chg_level 0 vref 0 1
edis   dis_level 0 vref 0 1
vichg  ichg chg_level 0
vidis  dis_level idis 0

* the core's comparator bias diode, so that the copy stacks keep saturated
xbd itail itail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF's stack on 1.5 ITAIL, as the core biases it
xvn  vrm  itail 0    0    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp1 vrm  vrm   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp2 vref vrm   vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
set num_threads=1
save v(vbp) v(vref) i(vichg) i(vidis)
let vhigh = @vdda[dc]

* ----------------------------------------------------------------------
* Start at code 0
* ----------------------------------------------------------------------
set settle_start = 150u
set vbp_drift_max = 1e-4
stop when time > $settle_start
tran 50n 3m

* Printed times carry seven digits and may round past the last point,
* where meas fails, so end values are read by index.
let last = length(time) - 1
let t_early = time[last] - 10u
let vbp_late = v(vbp)[last]
let vref_late = v(vref)[last]
let vbp_early = 0
meas tran vbp_early find v(vbp) at=$&t_early
if abs(vbp_late - vbp_early) > $vbp_drift_max
  echo "ERROR: VBP has not settled by $settle_start, $&vbp_early to $&vbp_late V over the last 10 us"
  quit 1
end
echo "vbp_start_v = $&vbp_late"
echo "vref_start_v = $&vref_late"

* ----------------------------------------------------------------------
* Codes in turn
* ----------------------------------------------------------------------
* A code change dumps the switched gate lines' charge onto VBP, and the
* PTAT loop takes some 80 us to recover, with one overshoot. Two windows
* can agree across that overshoot, so a code is done only after the
* shortest hold and once its last three windows agree within the tolerance.
set window = 10u
set hold_min = 60u
set hold_max = 300u
set tolerance = 5e-5
let code = 0
while code < 16
  let bit3 = floor(code/8)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alter vt3 dc = vhigh*bit3
  alter vt2 dc = vhigh*bit2
  alter vt1 dc = vhigh*bit1
  alter vt0 dc = vhigh*bit0
  let t_change = time[length(time) - 1]

  let windows = 0
  let settled = 0
  let chg_1 = 0
  let chg_2 = 0
  let chg_3 = 0
  let dis_1 = 0
  let dis_2 = 0
  let dis_3 = 0
  while settled = 0
    let t_start = time[length(time) - 1]
    let t_end = t_start + $window
    delete all
    stop when time > $&t_end
    resume
    let t_now = time[length(time) - 1]
    let t_window = t_now - 100n
    if t_now > 2.999m
      echo "ERROR: the transient ended before code $&code settled"
      quit 1
    end
    if t_now - t_change > $hold_max
      echo "ERROR: code $&code did not settle within $hold_max"
      quit 1
    end

    * a failed meas keeps its old value, so clear each first and check
    let chg_window = 0
    let dis_window = 0
    meas tran chg_window avg i(vichg) from=$&t_start to=$&t_window
    meas tran dis_window avg i(vidis) from=$&t_start to=$&t_window
    if chg_window <= 0 or dis_window <= 0
      echo "ERROR: no bank current at code $&code"
      quit 1
    end
    let chg_1 = chg_2
    let chg_2 = chg_3
    let chg_3 = chg_window
    let dis_1 = dis_2
    let dis_2 = dis_3
    let dis_3 = dis_window
    let windows = windows + 1

    if windows >= 3 and t_now - t_change >= $hold_min
      let chg_spread = max(abs(chg_3 - chg_1), max(abs(chg_3 - chg_2), abs(chg_2 - chg_1)))/chg_3
      let dis_spread = max(abs(dis_3 - dis_1), max(abs(dis_3 - dis_2), abs(dis_2 - dis_1)))/dis_3
      if chg_spread < $tolerance and dis_spread < $tolerance
        let settled = 1
      end
    end
  end

  let i_chg = chg_3*1e9
  let i_dis = dis_3*1e9
  let hold_us = (t_now - t_change)*1e6
  echo "i_chg_code_$&code = $&i_chg"
  echo "i_dis_code_$&code = $&i_dis"
  echo "hold_us_code_$&code = $&hold_us"
  let code = code + 1
end
delete all
.endc
.end
