ptat_loop: PTAT core operating point and amplifier loop gain
* ==========================================================================
* ptat_loop.sp        PTAT core bias point and loop stability
* ==========================================================================
.option num_threads=1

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
* 160 unit gates of the rest of the IP at code 15 (banks, ITAIL copy,
* start boost, output bias), drains at VSS
xload 0 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 mult=160 m=160 ad=0.29 as=0.29 pd=2.58 ps=2.58
cvbp  vbp  0 30f
cvref vref 0 10f
cenab enab 0 30f
crdy  rdy  0 5f

* absolute temperature for the design law
btk   tk 0 v=temper+273.15
rtk   tk 0 1

* --------------------------------------------------------------------------
* Tian probe at the amplifier output
* --------------------------------------------------------------------------
* The probe bridges the block's output link, which is opened below, so it
* carries the whole loop current. It is at 0 V, so the bias point is kept.
vprobe vbp xdut.drive dc 0 ac 0
iprobe 0   vbp dc 0 ac 0

.nodeset v(vbp)={vdd-0.9}

.control
set num_threads=1

* --------------------------------------------------------------------------
* Bias point
* --------------------------------------------------------------------------
* Design law: I_core = 108 nA * T / 300.15 K. The run is void if the core
* branch is more than 20 % away from it.
op
let icore    = @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
let idesign  = 108e-9 * v(tk) / 300.15
let icore_na = icore * 1e9
let ratio    = icore / idesign
echo "icore_na = $&icore_na"
if ratio < 0.8
  echo "ERROR: core current below 80 % of design, bias point not the running one"
  quit 1
end
if ratio > 1.2
  echo "ERROR: core current above 120 % of design"
  quit 1
end

let idd_na = abs(i(vblk)) * 1e9
let vref_v = v(vref)
let rdy_v  = v(rdy)
let vds   = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vds])
let vdsat = abs(@m.xdut.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_headroom_mv = (vds - vdsat) * 1000

* --------------------------------------------------------------------------
* Loop gain
* --------------------------------------------------------------------------
* open the output link; the probe now carries the loop
alter @r.xdut.xlink.rsky130_fd_pr__res_generic_po[resistance] = 1e15

op
let ilinked = @m.xdut.xcore1.msky130_fd_pr__pfet_01v8[id]
if abs(ilinked / op1.icore - 1) > 1e-3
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
echo "tail_headroom_mv = $&op1.tail_headroom_mv"
echo "idd_na = $&op1.idd_na"
echo "vref_v = $&op1.vref_v"
echo "rdy_v = $&op1.rdy_v"
.endc
.end
