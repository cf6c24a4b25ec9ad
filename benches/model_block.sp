sevclk model: period, window and delay of the blocks on their own bias
* ==========================================================================
* model_block.sp           block run with the window fixture
* ==========================================================================
.include @HEADER@
.include @NETLIST@
.param b3 = @B3@
.param b2 = @B2@
.param b1 = @B1@
.param b0 = @B0@
.include @ROOT@/benches/model_blocks.sp

* --------------------------------------------------------------------------
* Window fixture on the blocks' own bias
* --------------------------------------------------------------------------
* As in the osc bench: a second core, its tail fed by the trim's copy units
* (20 + code) and its ramp by eight bank units, trips on its static window
* on a replica of VREF's stack, which the fixture core biases from its ITAIL.
.param tail_units = @TAIL_UNITS@
.param ramp_units = 8
vfix   vdd_fix 0 {vdd}
xfix   vdd_fix 0 vdd_fix 0 fix_vref fix_ichg fix_idis fix_itail fix_vo fix_start sevclk_core
xftail fix_itail vbp vdd_fix vdd_fix sevclk_trim_copy units={tail_units}
xfchg  fix_csrc  vbp vdd_fix vdd_fix sky130_fd_pr__pfet_01v8 w=1 l=8 mult={ramp_units} m={ramp_units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xfdis  fix_dsnk  xtrim.vbn 0 0       sky130_fd_pr__nfet_01v8 w=1 l=8 mult={ramp_units} m={ramp_units} ad=0.29 as=0.29 pd=2.58 ps=2.58

xfvr3  fix_vref fix_vref fix_vr3 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr2  fix_vr3  fix_vref fix_vr2 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr1  fix_vr2  fix_vref fix_vr1 0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xfvr0  fix_vr1  fix_vref 0       0 sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

vfon   fix_on_drive  0 0
vfoff  fix_off_drive 0 {vdd}
rfon   fix_on_drive  fix_on  1k
rfoff  fix_off_drive fix_off 1k
cfon   fix_on  0 20f
cfoff  fix_off 0 20f
xfschg fix_ichg fix_off fix_csrc vdd_fix sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfsdis fix_idis fix_on  fix_dsnk 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Ct of the fixture waits just below VREF, so the first trip comes soon
.ic v(xfix.ct) = @FIX_START@

* No flip-flops here, so the default truncation tolerance serves.
.option method=gear trtol=7

.control
set num_threads=1
option temp=@TEMP@
save v(ena) v(rdy) v(clkr) v(vo) v(vref) v(xcore.ct) v(xfix.ct) v(fix_vo) v(fix_vref) i(vmchg) i(vmdis)
let vh_start = 0.5*@vdda[dc]

* ----------------------------------------------------------------------
* Blocks alone for three CLKR periods once the bias has settled, then the
* fixture
* ----------------------------------------------------------------------
stop when time > @T_START@u
tran 50n 300u
delete all
stop when v(clkr) < $&vh_start
resume
delete all
let edges = 0
while edges < 3
  stop when v(clkr) > $&vh_start
  resume
  delete all
  stop when v(clkr) < $&vh_start
  resume
  delete all
  let edges = edges + 1
end
let t_on = time[length(time) - 1]
let v_on = 2*vh_start
alter vfon  dc = $&v_on
alter vfoff dc = 0

* fixture: an upper trip, then a lower trip and its turnaround
stop when v(fix_vo) < $&vh_start
resume
delete all
stop when v(fix_vo) > $&vh_start
resume
delete all
stop when v(fix_vo) < $&vh_start
resume
delete all
let t_end = time[length(time) - 1] + 2u
stop when time > $&t_end
resume
delete all
if time[length(time) - 1] > 299u
  echo "ERROR: the fixture did not trip both ways"
  quit 1
end

* measured values, each cleared first because a failed meas keeps its old one
set measured = ( ena_rise rdy_rise clkr_first e1 e2 e3 f1 ia id )
set fixture = ( fix_up fix_down u_hi_trip u_lo_trip u_rise1 u_rise2 u_fall1 u_fall2 )
set tracked = ( t_cross_hi vo_up t_cross_lo vo_down )
foreach name $measured $fixture $tracked
  let $name = 1e30
end
let vh = 0.5*@vdda[dc]
let u_dut = v(xcore.ct) - v(vref)
let u_fix = v(xfix.ct) - v(fix_vref)

* ----------------------------------------------------------------------
* Blocks: start, period, duty and bank currents
* ----------------------------------------------------------------------
meas tran ena_rise   when v(ena)=vh rise=1
meas tran rdy_rise   when v(rdy)=vh rise=1
meas tran clkr_first when v(clkr)=vh rise=1
meas tran e1 when v(clkr)=vh rise=1 from=@T_START@u
meas tran e2 when v(clkr)=vh rise=2 from=@T_START@u
meas tran e3 when v(clkr)=vh rise=3 from=@T_START@u
meas tran f1 when v(clkr)=vh fall=1 from=e1
meas tran ia avg i(vmchg) from=e1 to=e3
meas tran id avg i(vmdis) from=e1 to=e3

* ----------------------------------------------------------------------
* Fixture: static thresholds, and the delay as in the osc bench
* ----------------------------------------------------------------------
meas tran fix_up    when v(fix_vo)=vh rise=1 from=t_on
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
let slope_up = (u_rise2 - u_rise1)/(t_rise2 - t_rise1)
let slope_down = (u_fall2 - u_fall1)/(t_fall2 - t_fall1)

let td = 0
repeat 3
  foreach name $tracked
    let $name = 1e30
  end
  let u_hi = u_hi_trip - slope_up*td
  let u_lo = u_lo_trip - slope_down*td
  meas tran t_cross_hi when u_dut=u_hi rise=1 from=e1
  meas tran vo_up      when v(vo)=vh rise=1 from=t_cross_hi
  meas tran t_cross_lo when u_dut=u_lo fall=1 from=vo_up
  meas tran vo_down    when v(vo)=vh fall=1 from=t_cross_lo
  let td = 0.5*(vo_up - t_cross_hi + vo_down - t_cross_lo)
end

* ----------------------------------------------------------------------
* Checks and figures
* ----------------------------------------------------------------------
foreach name $measured $fixture $tracked
  let value = $name
  if value >= 1e30
    echo "ERROR: measurement $name failed"
    quit 1
  end
end
if slope_up <= 0 or slope_down >= 0
  echo "ERROR: the fixture does not ramp both ways"
  quit 1
end

let f_block_khz = 2/(e3 - e1)/1e3
let duty = (f1 - e1)/(e2 - e1)
let t_ready_us = (rdy_rise - ena_rise)*1e6
let t_first_us = (clkr_first - ena_rise)*1e6
let ichg_na = ia*1e9
let idis_na = id*1e9
let window_mv = (u_hi - u_lo)*1e3
let td_ns = td*1e9
echo "f_block_khz = $&f_block_khz"
echo "duty = $&duty"
echo "t_ready_us = $&t_ready_us"
echo "t_first_us = $&t_first_us"
echo "ichg_na = $&ichg_na"
echo "idis_na = $&idis_na"
echo "window_mv = $&window_mv"
echo "td_ns = $&td_ns"
.endc
.end
