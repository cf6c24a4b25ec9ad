ptat_loop: PTAT core operating point and amplifier loop gain
* ==========================================================================
* ptat_loop.sp        PTAT core bias point and loop stability
* ==========================================================================
.option num_threads=1
.option method=gear

* --------------------------------------------------------------------------
* Supply, enable and block
* --------------------------------------------------------------------------
vsup  vdda   0      {vdd}
vblk  vdda   vddblk 0
ven   en     0      dc {vdd}
ren   en     ena    1k
xdut  vddblk 0 ena enab vbp vref rdy sevclk_ptat

* --------------------------------------------------------------------------
* Loads
* --------------------------------------------------------------------------
* The trim block itself at code 15, its outputs held near their running
* levels: its banks and copy stacks are most of VBP's load.
xtrim vdda 0 ena enab vbp 0 vdda vdda vdda vdda ichg idis itail sevclk_trim
vichg ichg 0 0.7
vidis idis 0 0.7
xitail itail itail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start boost and output bias, in unit gates, drains at VSS
xload 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 mult=10 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp  vbp  0 30f
cvref vref 0 10f
cenab enab 0 30f
crdy  rdy  0 5f

* --------------------------------------------------------------------------
* Reference resistor
* --------------------------------------------------------------------------
* Same segments as the block's string, so it carries the corner and the
* temperature of the run
vrref rref0 0 dc 0.1
xrr1  rref0  rref1  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr2  rref1  rref2  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr3  rref2  rref3  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr4  rref3  rref4  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr5  rref4  rref5  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr6  rref5  rref6  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr7  rref6  rref7  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr8  rref7  rref8  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr9  rref8  rref9  0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr10 rref9  rref10 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr11 rref10 rref11 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr12 rref11 rref12 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr13 rref12 rref13 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr14 rref13 rref14 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr15 rref14 rref15 0 sky130_fd_pr__res_high_po w=0.5 l=47.4
xrr16 rref15 0      0 sky130_fd_pr__res_high_po w=0.5 l=47.4

* absolute temperature
btk   tk 0 v=temper+273.15
rtk   tk 0 1

* --------------------------------------------------------------------------
* Tian probe at the amplifier output
* --------------------------------------------------------------------------
* The probe bridges the block's output link, which is opened below, so it
* carries the whole loop current. It is at 0 V, so the bias point is kept.
vprobe vbp xdut.drive dc 0 ac 0
iprobe 0   vbp dc 0 ac 0

.control
set num_threads=1

* --------------------------------------------------------------------------
* Bias point
* --------------------------------------------------------------------------
* The DC solver does not converge reliably through the start-up logic, so
* the bias point is the end of a 400 us transient from rest. The short
* transient below shows that it has settled.
optran 0 0 0 0.1u 400u 0
op
let icore    = @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
let rref     = 0.1 / abs(i(vrref))
let ilaw     = 8.617333e-5 * v(tk) * ln(8) / rref
let icore_na = icore * 1e9
let ilaw_na  = ilaw * 1e9
let law_pct  = 100 * icore / ilaw
echo "icore_na = $&icore_na"
echo "ilaw_na = $&ilaw_na"
echo "law_pct = $&law_pct"
if (law_pct lt 90) or (law_pct gt 110)
  echo "ERROR: core current outside +-10 % of the corner law, bias point not the running one"
  quit 1
end

let vref_v = v(vref)
let rdy_v  = v(rdy)
let vds   = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_headroom_mv = (vds - vdsat) * 1000
set icore = $&icore
set vref_v = $&vref_v
set rdy_v = $&rdy_v
set tail_headroom_mv = $&tail_headroom_mv

* settled check and block current, from a transient
save all @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
tran 0.1u 20u
let itran = @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
let ifirst = -1
meas tran ifirst find itran at=1u
let ilast = -1
meas tran ilast find itran at=20u
let iblk = -1
meas tran iblk avg i(vblk) from=10u to=20u
if (ifirst < -0.5) or (ilast < -0.5) or (iblk < -0.5)
  echo "ERROR: settled check not measured"
  quit 1
end
if (abs(ifirst / $icore - 1) > 1e-3) or (abs(ilast / $icore - 1) > 1e-3)
  echo "ERROR: bias point not settled"
  quit 1
end
let idd_na = iblk * 1e9
set idd_na = $&idd_na

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
* open the output link; the probe now carries the loop
alter @r.xdut.xlink.rsky130_fd_pr__res_generic_po[resistance] = 1e15

op
let ilinked = @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
if abs(ilinked / $icore - 1) > 1e-3
  echo "ERROR: bias point moved when the link was opened"
  quit 1
end

ac dec 20 0.01 100meg
let iv = vprobe#branch
let vv = vbp
set voltrun = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.01 100meg

* run 1 injects voltage, run 2 current
let ii = vprobe#branch
let vi = vbp
let iv = {$voltrun}.iv
let vv = {$voltrun}.vv
let loop   = -1/(1 - 1/(2*(iv*vi - vv*ii) + vv + ii))
let loopdb = db(loop)
let loopph = cph(loop) * 180 / pi
let dc_gain_db = loopdb[0]
if dc_gain_db < 20
  echo "ERROR: loop gain too low, the probe is not in the loop"
  quit 1
end

let ugf = -1
* the last fall through 0 dB is the crossover that sets the margin
meas ac ugf when loopdb=0 fall=last
if ugf < 0
  echo "ERROR: no unity-gain crossing"
  quit 1
end
let phase = 1000
meas ac phase find loopph at=ugf
if phase > 999
  echo "ERROR: no phase at the crossing"
  quit 1
end
let pm_deg  = 180 + phase
let ugf_khz = ugf / 1000

echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"
echo "tail_headroom_mv = $tail_headroom_mv"
echo "idd_na = $idd_na"
echo "vref_v = $vref_v"
echo "rdy_v = $rdy_v"
.endc
.end
