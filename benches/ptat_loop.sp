ptat_loop: PTAT amplifier loop gain with the clock generator on VBP
* ==========================================================================
* ptat_loop.sp        PTAT core bias point and loop stability
* ==========================================================================
.include $ROOT/ip/sevclk.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option num_threads=1
.option method=gear

* --------------------------------------------------------------------------
* Supplies and pins
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

ven  en_drive 0 {vdd}
ren  en_drive ena 1k
cen  ena 0 200f

* code 8
vt3  t3_drive 0 {vdd}
rt3  t3_drive t3 1k
rt2  t2 0 1k
rt1  t1 0 1k
rt0  t0 0 1k

* --------------------------------------------------------------------------
* Clock generator
* --------------------------------------------------------------------------
* VBP carries every gate that the IP hangs on it: the trim block's banks,
* copy stacks, discharge reference and start boost, and the output bias.
* CLKR carries the wake gate's two clock buffers.
xgen   vdda 0 ena t3 t2 t1 t0 clkr rdy sevclk_clkgen
xclkr1 clkr 0 0 vddd vddd clkr_regs sky130_fd_sc_hd__clkbuf_4
xclkr2 clkr 0 0 vddd vddd clkr_net  sky130_fd_sc_hd__clkbuf_4
crdy   rdy 0 5f

* --------------------------------------------------------------------------
* Running half period
* --------------------------------------------------------------------------
* The oscillator has no DC point, so each half period is held: VO at its
* rail, START low as after the first decision, and Ct in the middle of its
* ramp at VREF's level. The banks' outputs then sit where they run, the
* charging one on Ct and the other on its dump diode, and the comparator's
* tail and VREF run on the core's own ITAIL.
vvo    vo_hold    0 dc 0
rvo    vo_hold    xgen.vo 1
vstart start_hold 0 dc 0
rstart start_hold xgen.start 1
vct    ct_hold    0 dc 0.5
rct    ct_hold    xgen.xcore.ct 1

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
* The probe bridges the PTAT block's output link, which is opened below, so
* it carries the whole loop current. It is at 0 V, so the bias point is
* kept.
vprobe xgen.vbp xgen.xptat.drive dc 0 ac 0
iprobe 0 xgen.vbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12

* The DC solver does not converge reliably through the start-up logic, so
* each bias point is the end of a 2 ms transient from rest. Nodes that only
* leakage defines (the start-up's kick node, the idle dump diode) are still
* moving after 400 us and shift the margin by a few tenths of a degree.
optran 0 0 0 5u 2m 0
let vhigh = @vdda[dc]
save all @m.xgen.xptat.xcore1.msky130_fd_pr__pfet_01v8[id]
+ @m.xgen.xptat.xtail.msky130_fd_pr__pfet_01v8[vds]
+ @m.xgen.xptat.xtail.msky130_fd_pr__pfet_01v8[vdsat]

* The output link stays open: the probe bridges it at 0 V, so the bias
* point is the one with the link.
alter @r.xgen.xptat.xlink.rsky130_fd_pr__res_generic_po[resistance] = 1e15

* VREF's level, for Ct
op
let vref_v = v(xgen.vref)
set vref_level = $&vref_v
alter vct dc = $vref_level

* --------------------------------------------------------------------------
* Charging (0) and discharging (1) half periods
* --------------------------------------------------------------------------
foreach half 0 1
  if $half = 1
    alter vvo dc = $&vhigh
  end

  * bias point, and a transient from it that must keep the core current
  tran 0.1u 20u
  let itran = @m.xgen.xptat.xcore1.msky130_fd_pr__pfet_01v8[id]
  let icore = itran[0]
  let ifirst = -1
  meas tran ifirst find itran at=1u
  let ilast = -1
  meas tran ilast find itran at=20u
  if (ifirst < -0.5) or (ilast < -0.5)
    echo "ERROR: settled check not measured"
    quit 1
  end
  if (abs(ifirst / icore - 1) > 1e-3) or (abs(ilast / icore - 1) > 1e-3)
    echo "ERROR: bias point not settled"
    quit 1
  end

  * core current against the corner's law
  let rref    = 0.1 / abs(vrref#branch[0])
  let ilaw    = 8.617333e-5 * tk[0] * ln(8) / rref
  let law_pct = 100 * icore / ilaw
  if (law_pct lt 90) or (law_pct gt 110)
    echo "ERROR: core current $&law_pct % of the corner law, bias point not the running one"
    quit 1
  end

  let vref_moved = abs(v(xgen.vref)[0] - $vref_level)
  if vref_moved > 2e-3
    echo "ERROR: VREF moved by $&vref_moved V with Ct on its level"
    quit 1
  end

  let vds      = abs(@m.xgen.xptat.xtail.msky130_fd_pr__pfet_01v8[vds][0])
  let vdsat    = abs(@m.xgen.xptat.xtail.msky130_fd_pr__pfet_01v8[vdsat][0])
  let headroom = (vds - vdsat) * 1000
  if $half = 0
    set headroom_0 = $&headroom
  else
    set headroom_1 = $&headroom
  end
  let ichg_v  = v(xgen.ichg)[0]
  let idis_v  = v(xgen.idis)[0]
  let itail_v = v(xgen.itail)[0]
  echo "half $half: core $&icore A, $&law_pct % of the law, VREF $vref_level V"
  echo "half $half: ICHG $&ichg_v V, IDIS $&idis_v V, ITAIL $&itail_v V"

  * voltage injection, then current injection
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 20 0.01 100meg
  let iv = vprobe#branch
  let vv = v(xgen.vbp)
  set voltrun = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 20 0.01 100meg
  let ii = vprobe#branch
  let vi = v(xgen.vbp)
  let iv = {$voltrun}.iv
  let vv = {$voltrun}.vv
  let iv_re = real(iv)
  let iv_im = imag(iv)
  let vv_re = real(vv)
  let vv_im = imag(vv)
  let ii_re = real(ii)
  let ii_im = imag(ii)
  let vi_re = real(vi)
  let vi_im = imag(vi)
  wrdata loop_{$half}.dat iv_re iv_im vv_re vv_im ii_re ii_im vi_re vi_im
  alter iprobe acmag = 0
end

* the pair's tail, the lower of the two halves
let tail_headroom_mv = $headroom_0
if $headroom_1 < $headroom_0
  let tail_headroom_mv = $headroom_1
end
echo "tail_headroom_mv = $&tail_headroom_mv"
.endc
.end
