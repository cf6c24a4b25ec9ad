sevclk cell: comparator delay and its product with Itune at codes 0, 8 and 15
* ==========================================================================
* cell.sp                  comparator delay against trim code
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Fixture sizes
* --------------------------------------------------------------------------
* Ct added to the fixture's core, about four times its own, slows its ramps
* to a fifth of the running core's at every code
.param ct_extra = 40p
.csparam fixture_ct = {ct_extra}
* the bank's fixed units and the level its charge current is read at
.param bank_fixed = 26
.param bank_level = 0.7

* --------------------------------------------------------------------------
* One trim code
* --------------------------------------------------------------------------
* Two clock generators at the code. The running one gives the delay. The
* fixture is the same circuit on its own bias, its Ct made larger, so its
* core trips near its static thresholds; its tail, cell and VREF stack run
* on its own copies of the bank as in the running one. A replica of the
* bank on the fixture's VBP and gate lines reads Itune into a fixed level.
.subckt cell_code VDDA VDDD VSS ENA T3 T2 T1 T0
xrun VDDA VSS ENA T3 T2 T1 T0 run_clkr run_rdy sevclk_clkgen
xfix VDDA VSS ENA T3 T2 T1 T0 fix_clkr fix_rdy sevclk_clkgen

* CLKR of the running core carries the wake gate's two clock buffers
xclkr1 run_clkr VSS VSS VDDD VDDD clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 run_clkr VSS VSS VDDD VDDD clkr_net  sky130_fd_sc_hd__clkbuf_4
cfclkr fix_clkr VSS 10f

* slow ramp
cslow xfix.xcore.ct VSS {ct_extra}

* charge bank replica
xbf  bank xfix.vbp       VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult={bank_fixed} m={bank_fixed} ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0  bank xfix.xtrim.gp0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1  bank xfix.xtrim.gp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2  bank xfix.xtrim.gp2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb3  bank xfix.xtrim.gp3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vbank bank VSS {bank_level}
.ends cell_code

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* ENA high from the operating point on
ven  en_drive 0 {vdd}
ren  en_drive ena 1k
cen  ena 0 200f

* --------------------------------------------------------------------------
* Codes 0, 8 and 15
* --------------------------------------------------------------------------
*                                 T3   T2   T1   T0
xk0  vdda vddd 0 ena              0    0    0    0    cell_code
xk8  vdda vddd 0 ena              vdda 0    0    0    cell_code
xk15 vdda vddd 0 ena              vdda vdda vdda vdda cell_code

.option method=gear

.control
set num_threads=1
set codes = ( 0 8 15 )
set generators = ( run fix )
foreach code $codes
  foreach gen $generators
    save v(xk{$code}.x{$gen}.vbp) v(xk{$code}.x{$gen}.vref) v(xk{$code}.x{$gen}.vo) v(xk{$code}.x{$gen}.xcore.ct)
  end
  save i(v.xk{$code}.vbank)
end

* ----------------------------------------------------------------------
* One transient for the three codes
* ----------------------------------------------------------------------
* VBP settles near 100 us. Every figure comes from decisions whose ramps
* start after t_measure.
let t_measure = 120u
tran 20n 360u

let vh = 0.5*@vdda[dc]
let t_stop = time[length(time) - 1]
if t_stop < 359u
  echo "ERROR: the transient ended at $&t_stop s"
  quit 1
end

foreach code $codes
  set run = xk{$code}.xrun
  set fix = xk{$code}.xfix

  * --------------------------------------------------------------------
  * Bias settled
  * --------------------------------------------------------------------
  * VBP carries a ripple from each core's decisions, so its means over
  * 10 us are compared: the two before t_measure, and the last of the run
  * against the later of those.
  let t_early = t_measure - 20u
  let t_late = t_measure - 10u
  let t_tail = t_stop - 10u
  foreach gen $generators
    set vbp = xk{$code}.x{$gen}.vbp
    let vbp_early = 1e30
    let vbp_late = 1e30
    let vbp_end = 1e30
    meas tran vbp_early avg v($vbp) from=$&t_early to=$&t_late
    meas tran vbp_late  avg v($vbp) from=$&t_late  to=$&t_measure
    meas tran vbp_end   avg v($vbp) from=$&t_tail  to=$&t_stop
    if vbp_early >= 1e30 or vbp_late >= 1e30 or vbp_end >= 1e30
      echo "ERROR: VBP of the $gen clock generator at code $code was not measured"
      quit 1
    end
    let vbp_settling_uv = abs(vbp_late - vbp_early)*1e6
    let vbp_drift_uv = abs(vbp_end - vbp_late)*1e6
    echo "vbp_settling_uv_{$gen}_code_$code = $&vbp_settling_uv"
    echo "vbp_drift_uv_{$gen}_code_$code = $&vbp_drift_uv"
    if vbp_settling_uv > 100 or vbp_drift_uv > 100
      echo "ERROR: VBP of the $gen clock generator at code $code moved by more than 0.1 mV, $&vbp_early, $&vbp_late and $&vbp_end V"
      quit 1
    end
  end
  echo "vbp_v_code_$code = $&vbp_late"

  * --------------------------------------------------------------------
  * Running core: period and ramp
  * --------------------------------------------------------------------
  set core = ( vo_up3 vo_up2 vo_up1 vo_down run_a run_b )
  foreach name $core
    let $name = 1e30
  end
  meas tran vo_up3  when v({$run}.vo)=vh rise=last
  meas tran vo_up2  when v({$run}.vo)=vh rise=last to=vo_up3
  meas tran vo_up1  when v({$run}.vo)=vh rise=last to=vo_up2
  meas tran vo_down when v({$run}.vo)=vh fall=last to=vo_up3
  let charge_time = vo_up3 - vo_down
  let t_run_a = vo_down + 0.3*charge_time
  let t_run_b = vo_down + 0.6*charge_time
  meas tran run_a find v({$run}.xcore.ct) at=t_run_a
  meas tran run_b find v({$run}.xcore.ct) at=t_run_b
  foreach name $core
    let value = $name
    if value >= 1e30
      echo "ERROR: measurement $name of code $code failed"
      quit 1
    end
  end
  if vo_up1 < t_measure
    echo "ERROR: the running core of code $code made fewer than two periods after t_measure"
    quit 1
  end
  let period_early = vo_up2 - vo_up1
  let period_late = vo_up3 - vo_up2
  let period_us = period_late*1e6
  echo "period_us_code_$code = $&period_us"
  if abs(period_late/period_early - 1) > 0.002
    echo "ERROR: the period of code $code has not settled within 0.2 %"
    quit 1
  end
  let slope_run = (run_b - run_a)/(t_run_b - t_run_a)

  * --------------------------------------------------------------------
  * Fixture: trips as ct less VREF at its own decisions
  * --------------------------------------------------------------------
  * The fixture's first cycles depend on where its Ct started, so its last
  * two cycles must agree within 0.2 mV.
  set fixture = ( fix_down2 fix_up2 fix_down1 fix_up1 trip_hi trip_lo hi_early lo_early )
  set ramps = ( ct_up_a ct_up_b ct_down_a ct_down_b itune_bank )
  foreach name $fixture $ramps
    let $name = 1e30
  end
  let u_fix = v({$fix}.xcore.ct) - v({$fix}.vref)
  meas tran fix_down2 when v({$fix}.vo)=vh fall=last
  meas tran fix_up2   when v({$fix}.vo)=vh rise=last to=fix_down2
  meas tran fix_down1 when v({$fix}.vo)=vh fall=last to=fix_up2
  meas tran fix_up1   when v({$fix}.vo)=vh rise=last to=fix_down1
  meas tran trip_hi   find u_fix at=fix_up2
  meas tran trip_lo   find u_fix at=fix_down2
  meas tran hi_early  find u_fix at=fix_up1
  meas tran lo_early  find u_fix at=fix_down1

  * ramp slopes over the middle of each half cycle
  let rise_time = fix_up2 - fix_down1
  let fall_time = fix_down2 - fix_up2
  let t_up_a = fix_down1 + 0.3*rise_time
  let t_up_b = fix_down1 + 0.6*rise_time
  let t_down_a = fix_up2 + 0.3*fall_time
  let t_down_b = fix_up2 + 0.6*fall_time
  meas tran ct_up_a   find v({$fix}.xcore.ct) at=t_up_a
  meas tran ct_up_b   find v({$fix}.xcore.ct) at=t_up_b
  meas tran ct_down_a find v({$fix}.xcore.ct) at=t_down_a
  meas tran ct_down_b find v({$fix}.xcore.ct) at=t_down_b
  meas tran itune_bank avg i(v.xk{$code}.vbank) from=fix_down1 to=fix_down2
  foreach name $fixture $ramps
    let value = $name
    if value >= 1e30
      echo "ERROR: measurement $name of code $code failed"
      quit 1
    end
  end
  if fix_down1 < t_measure
    echo "ERROR: the fixture of code $code made fewer than two cycles after t_measure"
    quit 1
  end
  if abs(trip_hi - hi_early) > 0.2m or abs(trip_lo - lo_early) > 0.2m
    echo "ERROR: the fixture of code $code did not settle within 0.2 mV"
    quit 1
  end
  let slope_up = (ct_up_b - ct_up_a)/(t_up_b - t_up_a)
  let slope_down = (ct_down_a - ct_down_b)/(t_down_b - t_down_a)
  if slope_up <= 0 or slope_down <= 0 or slope_run <= slope_up
    echo "ERROR: the cores of code $code do not ramp as set"
    quit 1
  end
  let trip_hi_mv = trip_hi*1e3
  let trip_lo_mv = trip_lo*1e3
  let fixture_share = slope_up/slope_run
  echo "trip_hi_mv_code_$code = $&trip_hi_mv"
  echo "trip_lo_mv_code_$code = $&trip_lo_mv"
  echo "fixture_slope_share_code_$code = $&fixture_share"

  * --------------------------------------------------------------------
  * Itune and Ct
  * --------------------------------------------------------------------
  * The two cores differ only in the fixture's added Ct, so their slopes
  * give Ct and Itune, the current that charges it. At the fast corner
  * this reads up to 3 % above the bank alone, so the replica, which reads
  * the bank at a fixed level, must agree within 5 %: one that no longer
  * matches the bank fails here.
  let ct_run = fixture_ct*slope_up/(slope_run - slope_up)
  let itune = ct_run*slope_run
  let ct_pf = ct_run*1e12
  let itune_bank_na = itune_bank*1e9
  echo "ct_pf_code_$code = $&ct_pf"
  echo "itune_bank_na_code_$code = $&itune_bank_na"
  if itune_bank <= 0 or abs(itune/itune_bank - 1) > 0.05
    echo "ERROR: the bank replica of code $code reads $&itune_bank A against $&itune A on the ramps"
    quit 1
  end

  * --------------------------------------------------------------------
  * Delay of the running core
  * --------------------------------------------------------------------
  * ct less the core's own VREF, which moves at each decision as in the
  * whole circuit. The fixture's trips come late by its own slope times
  * its delay, which is taken equal to the running core's on the same
  * side. Each pass shrinks the error by about the fixture's share of the
  * slope, so ten passes are ample.
  let u_run = v({$run}.xcore.ct) - v({$run}.vref)
  let td_rise = 0
  let td_fall = 0
  let td = 0
  let passes = 0
  let converged = 0
  while passes < 10
    let t_cross_hi = 1e30
    let t_cross_lo = 1e30
    let static_hi = trip_hi - slope_up*td_rise
    let static_lo = trip_lo + slope_down*td_fall
    meas tran t_cross_hi when u_run=static_hi rise=last to=vo_up3
    meas tran t_cross_lo when u_run=static_lo fall=last to=vo_down
    if t_cross_hi >= 1e30 or t_cross_lo >= 1e30
      echo "ERROR: the running core of code $code did not cross its static thresholds"
      quit 1
    end
    let td_rise = vo_up3 - t_cross_hi
    let td_fall = vo_down - t_cross_lo
    let td_before = td
    let td = 0.5*(td_rise + td_fall)
    let passes = passes + 1
    if passes > 1 and abs(td - td_before) < 1e-4*td
      let converged = 1
      break
    end
  end
  if converged = 0
    echo "ERROR: the delay of code $code did not converge, $&td_before and $&td s"
    quit 1
  end
  if td_rise <= 0 or td_fall <= 0 or td_rise > period_late/2 or td_fall > period_late/2
    echo "ERROR: the delay of code $code is out of its half period, $&td_rise and $&td_fall s"
    quit 1
  end

  * --------------------------------------------------------------------
  * Figures of the code
  * --------------------------------------------------------------------
  let td_itune_$code = td*itune
  let threshold_hi_mv = static_hi*1e3
  let threshold_lo_mv = static_lo*1e3
  let itune_na = itune*1e9
  let td_rise_ns = td_rise*1e9
  let td_fall_ns = td_fall*1e9
  let td_ns = td*1e9
  let td_itune_fc = td*itune*1e15
  echo "threshold_hi_mv_code_$code = $&threshold_hi_mv"
  echo "threshold_lo_mv_code_$code = $&threshold_lo_mv"
  echo "itune_na_code_$code = $&itune_na"
  echo "td_rise_ns_code_$code = $&td_rise_ns"
  echo "td_fall_ns_code_$code = $&td_fall_ns"
  echo "td_ns_code_$code = $&td_ns"
  echo "td_itune_fc_code_$code = $&td_itune_fc"
end

* ----------------------------------------------------------------------
* Delay law over the codes
* ----------------------------------------------------------------------
let td_itune_ratio_0 = td_itune_0/td_itune_8
let td_itune_ratio_15 = td_itune_15/td_itune_8
echo "td_itune_ratio_code_0 = $&td_itune_ratio_0"
echo "td_itune_ratio_code_15 = $&td_itune_ratio_15"
.endc
.end
