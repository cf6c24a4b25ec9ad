sevclk osc: gated clock frequency, current, window and comparator delay at code 8
* ==========================================================================
* osc.sp                   steady-state oscillator figures at code 8
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $ROOT/build/sevclk_wake.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* --------------------------------------------------------------------------
* Bank copies and replica sizes
* --------------------------------------------------------------------------
* ITAIL at code 8 in the trim's copy units, (20 + code)
.param tail_units = 28
.param ramp_units = 8
* the core's input pair and tail unit, and the tail's units per ITAIL
.param pair_w = 16
.param pair_l = 1
.param tail_w = 2
.param tail_l = 4
.param tail_mult = 9

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* code 8
vt3  t3_drive 0 {vdd}
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k

* EN high from the operating point, through a pin driver of 1 kOhm with
* pad and wire 200 fF: the bench reads the running clock, and the start
* from EN is the wake bench's. The gate opens on the fourth CLKR edge.
ven  en_drive 0 {vdd}
ren  en_drive en 1k
cen  en 0 200f

xdut vdda vddd 0 en t3 t2 t1 t0 clk sevclk

* CLK into the wake domain: two kit clock buffers and their wire
xload1 clk 0 0 vddd vddd clk_buf1 sky130_fd_sc_hd__clkbuf_1
xload2 clk 0 0 vddd vddd clk_buf2 sky130_fd_sc_hd__clkbuf_1
cload  clk 0 10f

* --------------------------------------------------------------------------
* Window fixture on the circuit's own bias
* --------------------------------------------------------------------------
* A second core, with its tail fed by the trim's own copy units on VBP and
* its ramp by a few bank units, trips on its static window. It has its own
* supply to keep its current out of idd_ua.
vfix   vdd_fix 0 {vdd}
xfix   vdd_fix 0 vdd_fix 0 fix_vref fix_ichg fix_idis fix_itail fix_vo fix_start sevclk_core
xftail fix_itail xdut.xgen.vbp vdd_fix vdd_fix sevclk_trim_copy units={tail_units}
xfchg  fix_csrc  xdut.xgen.vbp vdd_fix vdd_fix sky130_fd_pr__pfet_01v8 w=1 l=8 mult={ramp_units} m={ramp_units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdis  fix_dsnk  xdut.xgen.xtrim.vbn 0 0       sky130_fd_pr__nfet_01v8 w=1 l=8 mult={ramp_units} m={ramp_units} ad=0.29 as=0.29 pd=2.58 ps=2.58

* The fixture's reference is a replica of VREF's diode stack, biased by
* the fixture core from its ITAIL as the DUT's is: the DUT's VREF steps at
* each of its decisions, which would move the fixture's slow trips.
xfvr3  fix_vref fix_vref fix_vr3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr2  fix_vr3  fix_vref fix_vr2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr1  fix_vr2  fix_vref fix_vr1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr0  fix_vr1  fix_vref 0       0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* The fixture's ramp is switched on only in a second run, after the DUT's
* figures have been taken. Ct of the fixture starts from its initial
* voltage.
vfon   fix_on_drive  0 0
vfoff  fix_off_drive 0 {vdd}
rfon   fix_on_drive  fix_on  1k
rfoff  fix_off_drive fix_off 1k
cfon   fix_on  0 20f
cfoff  fix_off 0 20f
xfschg fix_ichg fix_off fix_csrc vdd_fix sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsdis fix_idis fix_on  fix_dsnk 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ic v(xfix.ct)=0.45

* The kit's flip-flops in the wake gate capture on the wrong CLKR edge at
* 20 ns steps with the default truncation and charge tolerances.
.option trtol=1 chgtol=1e-18

* --------------------------------------------------------------------------
* Saturation replicas
* --------------------------------------------------------------------------
* The tail replica shares the gate line of the fixture's tail, so it carries
* the tail current. A 3:2 mirror gives the pair replica the larger pair
* current at the trip point, rH/(rH + 1) of the tail for rH = 2. The pair
* replica must be the pair's device type.
xrtail rtail fix_itail 0 0 sky130_fd_pr__nfet_01v8 w={tail_w} l={tail_l} mult={tail_mult} m={tail_mult} ad=0.58 as=0.58 pd=4.58 ps=4.58
xrmin  rtail rtail vdd_fix vdd_fix sky130_fd_pr__pfet_01v8 w=4 l=2 mult=3 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrmout rpair rtail vdd_fix vdd_fix sky130_fd_pr__pfet_01v8 w=4 l=2 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpair rpair rpair 0 0 sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l} ad={0.29*pair_w} as={0.29*pair_w} pd={2*pair_w+0.58} ps={2*pair_w+0.58}

* A mismatch sample's fixture core draws its own mismatch, so its window is
* not the DUT's. Such a run takes the DUT's own figures only.
.csparam mc_sample = {MC_MM_SWITCH}

.option method=gear

.control
set num_threads=1
let vh_start = 0.5*@vdda[dc]

* ----------------------------------------------------------------------
* DUT alone until its fifth CLK rising edge after 100 us, then the fixture
* ----------------------------------------------------------------------
let sampled = mc_sample
if sampled = 0
  save v(clk) v(xdut.clkr) v(xdut.xgen.vo) i(vdda) i(vddd) v(xdut.xgen.vref)
  save v(xdut.xgen.xcore.ct) v(xdut.xgen.xcore.d1) v(xdut.xgen.xcore.d2) v(xdut.xgen.xcore.tail)
  save v(xfix.ct) v(fix_vo) v(fix_vref)
  stop when time > 100u
  tran 20n 400u
  delete all
  let edges = 0
  while edges < 5
    stop when v(clk) < $&vh_start
    resume
    delete all
    stop when v(clk) > $&vh_start
    resume
    delete all
    let edges = edges + 1
  end
  stop when v(clk) < $&vh_start
  resume
  delete all
  set dut_plot = $curplot

  * --------------------------------------------------------------------
  * Fixture in a transient of its own
  * --------------------------------------------------------------------
  * The DUT's figures are taken, and the gate plays no part in the
  * fixture's trips, so a second run from the same operating point, with
  * the fixture on from the start, keeps ngspice's default tolerances.
  let v_on = 2*vh_start
  alter vfon  dc = $&v_on
  alter vfoff dc = 0
  option trtol=7 chgtol=1e-14

  * The fixture's first trips depend on where its Ct started, so it cycles
  * until two cycles in a row give thresholds within 0.5 mV, and the later
  * one, with its turnaround, is taken. No settled pair by the eighth cycle
  * fails the run.
  stop when time > 1u
  tran 20n 400u
  delete all
  let cycle = 0
  let fixture_settled = 0
  while cycle < 8
    stop when v(fix_vo) > $&vh_start
    resume
    delete all
    stop when v(fix_vo) < $&vh_start
    resume
    delete all
    let cycle = cycle + 1
    if time[length(time) - 1] > 390u
      break
    end
    let hi_now = 1e30
    let lo_now = 1e30
    let up_now = 1e30
    let down_now = 1e30
    * a let vector is a copy of the data so far, so it is taken anew
    let u_fix = v(xfix.ct) - v(fix_vref)
    meas tran up_now   when v(fix_vo)=vh_start rise=$&cycle from=1u
    meas tran down_now when v(fix_vo)=vh_start fall=1 from=up_now
    meas tran hi_now find u_fix at=up_now
    meas tran lo_now find u_fix at=down_now
    if hi_now >= 1e30 or lo_now >= 1e30
      echo "ERROR: the fixture's thresholds of cycle $&cycle were not measured"
      quit 1
    end
    if cycle > 1
      if abs(hi_now - hi_before) < 0.5m and abs(lo_now - lo_before) < 0.5m
        let fixture_settled = 1
        break
      end
    end
    let hi_before = hi_now
    let lo_before = lo_now
  end
  if fixture_settled = 0
    echo "ERROR: the fixture's thresholds did not settle within 0.5 mV in 8 cycles"
    quit 1
  end
  set fixture_cycle = "$&cycle"
  echo "fixture_cycles = $&cycle"
  let t_end = time[length(time) - 1] + 5u
  stop when time > $&t_end
  resume
  delete all
else

  * --------------------------------------------------------------------
  * Sample: settled CLKR frequency
  * --------------------------------------------------------------------
  * A sample gives f_khz alone, the steady frequency of its own mismatch,
  * taken on CLKR: the wake gate passes CLKR unchanged once open and plays
  * no part in it. EN is high from the operating point, and ENA with it
  * whatever the gate's flip-flops hold, so the run keeps the default
  * tolerances and a 50 ns step, which reads f 0.1 % higher than 20 ns at
  * tt. The transient stops at every CLKR rising edge. From the fifth edge
  * on, the last four periods are split into two windows of two, and the
  * frequency is the later window's once they agree within 0.2 %. A sample
  * that has not settled by 300 us fails.
  option trtol=7 chgtol=1e-14
  save v(xdut.clkr)
  set tolerance = 0.002
  set windows = 2
  stop when time > 1u
  tran 50n 300u
  delete all
  stop when v(xdut.clkr) < $&vh_start
  resume
  delete all
  stop when v(xdut.clkr) > $&vh_start
  resume
  let edges = 1
  let settled = 0
  while time[length(time) - 1] < 299u
    delete all
    if edges > 2*$windows
      let first = edges - 2*$windows
      let middle = edges - $windows
      let edge_first = -1
      let edge_middle = -1
      let edge_last = -1
      meas tran edge_first  when v(xdut.clkr)=vh_start rise=$&first
      meas tran edge_middle when v(xdut.clkr)=vh_start rise=$&middle
      meas tran edge_last   when v(xdut.clkr)=vh_start rise=$&edges
      if edge_first < 0 or edge_middle < 0 or edge_last < 0
        echo "ERROR: a CLKR edge was not found"
        quit 1
      end
      let f_early = $windows/(edge_middle - edge_first)
      let f_late  = $windows/(edge_last - edge_middle)
      if abs(f_late/f_early - 1) < $tolerance
        let settled = 1
        break
      end
    end
    stop when v(xdut.clkr) < $&vh_start
    resume
    delete all
    stop when v(xdut.clkr) > $&vh_start
    resume
    let edges = edges + 1
  end
  if settled = 0
    echo "ERROR: the sample did not settle within 0.2 % by 300 us"
    quit 1
  end
  let f_khz = f_late/1e3
  let t_settled_us = edge_last*1e6
  echo "f_khz = $&f_khz"
  echo "t_settled_us = $&t_settled_us"
end

* ------------------------------------------------------------------------
* Nominal run: the figures of the whole IP
* ------------------------------------------------------------------------
if sampled = 0

* measured values, each cleared first because a failed meas keeps its old one
set measured = ( tc1 tc_mid tc2 tr1 tr2 ia id ct_max ct_min vref_mean r10 r90 f90 f10 )
set fixture = ( fix_up fix_down u_hi_trip u_lo_trip u_rise1 u_rise2 u_fall1 u_fall2 )
set tracked = ( t_cross_hi vo_up t_cross_lo vo_down vo_next d1_hi d2_hi tail_hi d1_lo d2_lo tail_lo )
set replicas = ( vdsat_pair vdsat_tail )

* ----------------------------------------------------------------------
* Fixture: thresholds as ct less VREF at its own output edges
* ----------------------------------------------------------------------
* taken in the fixture's run, and carried to the DUT's run as text
foreach name $fixture
  let $name = 1e30
end
let vh = 0.5*@vdda[dc]
let u_fix = v(xfix.ct) - v(fix_vref)
meas tran fix_up    when v(fix_vo)=vh rise=$fixture_cycle from=1u
meas tran fix_down  when v(fix_vo)=vh fall=1 from=fix_up
meas tran u_hi_trip find u_fix at=fix_up
meas tran u_lo_trip find u_fix at=fix_down
let half = fix_down - fix_up
let t_rise1 = fix_up - 0.4*half
let t_rise2 = fix_up - 0.1*half
let t_fall1 = fix_up + 0.2*half
let t_fall2 = fix_up + 0.8*half
meas tran u_rise1 find u_fix at=t_rise1
meas tran u_rise2 find u_fix at=t_rise2
meas tran u_fall1 find u_fix at=t_fall1
meas tran u_fall2 find u_fix at=t_fall2
foreach name $fixture
  let value = $name
  if value >= 1e30
    echo "ERROR: measurement $name failed"
    quit 1
  end
end
let slope_up = (u_rise2 - u_rise1)/(t_rise2 - t_rise1)
let slope_down = (u_fall2 - u_fall1)/(t_fall2 - t_fall1)
if slope_up <= 0 or slope_down >= 0
  echo "ERROR: the fixture does not ramp both ways"
  quit 1
end
set fixture_hi = "$&u_hi_trip"
set fixture_lo = "$&u_lo_trip"
set fixture_up = "$&slope_up"
set fixture_down = "$&slope_down"
setplot $dut_plot

foreach name $measured $tracked $replicas
  let $name = 1e30
end
let vh = 0.5*@vdda[dc]
let u_dut = v(xdut.xgen.xcore.ct) - v(xdut.xgen.vref)

* ----------------------------------------------------------------------
* DUT: frequency, current, ramp and CLKR edges
* ----------------------------------------------------------------------
meas tran tc1 when v(clk)=vh rise=1 from=100u
meas tran tc_mid when v(clk)=vh rise=3 from=100u
meas tran tc2 when v(clk)=vh rise=5 from=100u
meas tran tr1 when v(xdut.clkr)=vh rise=1 from=100u
meas tran tr2 when v(xdut.clkr)=vh rise=5 from=100u
meas tran ia avg i(vdda) from=tc1 to=tc2
meas tran id avg i(vddd) from=tc1 to=tc2
meas tran ct_max max v(xdut.xgen.xcore.ct) from=tc1 to=tc2
meas tran ct_min min v(xdut.xgen.xcore.ct) from=tc1 to=tc2
meas tran vref_mean avg v(xdut.xgen.vref) from=tc1 to=tc2

let t_edge = tc1 + 2u
let v10 = 0.1*@vdda[dc]
let v90 = 0.9*@vdda[dc]
meas tran r10 when v(xdut.clkr)=v10 rise=1 from=t_edge
meas tran r90 when v(xdut.clkr)=v90 rise=1 from=t_edge
meas tran f90 when v(xdut.clkr)=v90 fall=1 from=t_edge
meas tran f10 when v(xdut.clkr)=v10 fall=1 from=t_edge

if sampled = 0

  let u_hi_trip = $fixture_hi
  let u_lo_trip = $fixture_lo
  let slope_up = $fixture_up
  let slope_down = $fixture_down

  * ----------------------------------------------------------------------
  * Delay: DUT output edge less its crossing of the static threshold
  * ----------------------------------------------------------------------
  * The fixture's edges come late by its own slope times its delay, which is
  * taken equal to the DUT's. Three passes converge, because the fixture's
  * slope is a small share of the DUT's.
  let td = 0
  repeat 3
    foreach name $tracked
      let $name = 1e30
    end
    let u_hi = u_hi_trip - slope_up*td
    let u_lo = u_lo_trip - slope_down*td
    meas tran t_cross_hi when u_dut=u_hi rise=1 from=tc1
    meas tran vo_up      when v(xdut.xgen.vo)=vh rise=1 from=t_cross_hi
    meas tran t_cross_lo when u_dut=u_lo fall=1 from=vo_up
    meas tran vo_down    when v(xdut.xgen.vo)=vh fall=1 from=t_cross_lo
    meas tran vo_next    when v(xdut.xgen.vo)=vh rise=1 from=vo_down
    let td = 0.5*(vo_up - t_cross_hi + vo_down - t_cross_lo)
  end

  * pair drains and tail at the trip points
  meas tran d1_hi   find v(xdut.xgen.xcore.d1)   at=t_cross_hi
  meas tran d2_hi   find v(xdut.xgen.xcore.d2)   at=t_cross_hi
  meas tran tail_hi find v(xdut.xgen.xcore.tail) at=t_cross_hi
  meas tran d1_lo   find v(xdut.xgen.xcore.d1)   at=t_cross_lo
  meas tran d2_lo   find v(xdut.xgen.xcore.d2)   at=t_cross_lo
  meas tran tail_lo find v(xdut.xgen.xcore.tail) at=t_cross_lo

  * vdsat is estimated on the replicas: both pair devices get the larger
  * share's vdsat, and the replicas' sources sit on VSS, so the body effect
  * of the pair is left out.
  let vdsat_pair = @m.xrpair.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let vdsat_tail = @m.xrtail.msky130_fd_pr__nfet_01v8[vdsat]

end

* ----------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------
foreach name $measured
  let value = $name
  if value >= 1e30
    echo "ERROR: measurement $name failed"
    quit 1
  end
end

* The gate must be open over the window: CLK carries the same five CLKR
* rising edges, each within a microsecond
if abs(tc1 - tr1) > 1u or abs(tc2 - tr2) > 1u
  echo "ERROR: CLK does not carry the five CLKR edges after 100 us"
  quit 1
end

* The frequency is taken settled: its two halves of two periods each agree
* within 0.2 %
if abs((tc2 - tc_mid)/(tc_mid - tc1) - 1) > 0.002
  echo "ERROR: the frequency has not settled within 0.2 % after 100 us"
  quit 1
end
if sampled = 0
    foreach name $tracked $replicas
      let value = $name
      if value >= 1e30
        echo "ERROR: measurement $name failed"
        quit 1
      end
    end
end

if sampled = 0

  * ----------------------------------------------------------------------
  * Headroom
  * ----------------------------------------------------------------------
  let pair_vds = d1_hi - tail_hi
  foreach vds d2_hi-tail_hi d1_lo-tail_lo d2_lo-tail_lo
    if $vds < pair_vds
      let pair_vds = $vds
    end
  end
  let tail_vds = tail_hi
  if tail_lo < tail_vds
    let tail_vds = tail_lo
  end

end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
let f_khz = 4/(tc2 - tc1)/1e3
let idda_ua = -ia*1e6
let iddd_ua = -id*1e6
let idd_ua = idda_ua + iddd_ua
let ramp_mv = (ct_max - ct_min)*1e3
let clkr_rise_ns = (r90 - r10)*1e9
let clkr_fall_ns = (f10 - f90)*1e9
echo "f_khz = $&f_khz"
echo "idd_ua = $&idd_ua"
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "ramp_mv = $&ramp_mv"
echo "vref_v = $&vref_mean"
echo "clkr_rise_ns = $&clkr_rise_ns"
echo "clkr_fall_ns = $&clkr_fall_ns"

if sampled = 0
    let td_ns = td*1e9
    let td_share_pct = 400*td*f_khz*1e3
    let window_mv = (u_hi - u_lo)*1e3
    let t_dis = vo_down - vo_up
    let t_chg = vo_next - vo_down
    let duty_pct = 100*t_dis/(t_dis + t_chg)
    let pair_headroom_mv = (pair_vds - vdsat_pair)*1e3
    let tail_headroom_mv = (tail_vds - vdsat_tail)*1e3
    echo "td_ns = $&td_ns"
    echo "td_share_pct = $&td_share_pct"
    echo "window_mv = $&window_mv"
    echo "duty_pct = $&duty_pct"
    echo "pair_headroom_mv = $&pair_headroom_mv"
    echo "tail_headroom_mv = $&tail_headroom_mv"
end
end
.endc
.end
