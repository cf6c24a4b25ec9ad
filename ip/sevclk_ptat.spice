* ==========================================================================
* sevclk_ptat.spice        PTAT current core, start-up and ready detector
* ==========================================================================

.subckt sevclk_ptat VDDA VSS ENA ENAB VBP VREF RDY

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xenp  ENAB ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn  ENAB ENA VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down clamps
xoffp VBP    ENA  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs stage1 ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffa alive  ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffr VREF   ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* PTAT core
* --------------------------------------------------------------------------
* two branches of 24 units each
xcore1 emit1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=24 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore2 rtop  VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=24 m=24 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 1:8 pnp pair, collector and base on VSS
xq1 VSS VSS emit1 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq8 VSS VSS emit8 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=8 m=8

* about 520 kOhm for 56 mV at 108 nA, in 16 segments of 47 um
xr1  rtop  seg1  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr2  seg1  seg2  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr3  seg2  seg3  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr4  seg3  seg4  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr5  seg4  seg5  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr6  seg5  seg6  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr7  seg6  seg7  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr8  seg7  seg8  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr9  seg8  seg9  VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr10 seg9  seg10 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr11 seg10 seg11 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr12 seg11 seg12 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr13 seg12 seg13 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr14 seg13 seg14 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr15 seg14 seg15 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4
xr16 seg15 emit8 VSS sky130_fd_pr__res_high_po w=0.5 l=47.4

* --------------------------------------------------------------------------
* Amplifier
* --------------------------------------------------------------------------
* tail of 6 units, 27 nA
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=6 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58

* low-VT pair in its own well, so the tail keeps headroom at 1.62 V and 0 C
xin1 mirror emit1 tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin2 stage1 rtop  tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=4 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load at 4.5 nA a finger, the density of the output device
xld1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2 stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage into an 8-unit diode, 36 nA
xdrv   drive stage1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=8 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdiode drive drive  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=8 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor, about 2 pF
xcc   stage1 drive sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Keep the amplifier output on its own net up to this poly link, so that
* the loop bench can open it and insert its probe.
xlink drive VBP sky130_fd_pr__res_generic_po w=1 l=0.5

* --------------------------------------------------------------------------
* Replica pair
* --------------------------------------------------------------------------
* A second pair on the core nodes balances only once I*R reaches dVBE.
xdtail sense   VBP     VDDA  VDDA  sky130_fd_pr__pfet_01v8     w=1    l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdin1  sensed  emit1   sense sense sky130_fd_pr__pfet_01v8_lvt w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdin2  forward rtop    sense sense sky130_fd_pr__pfet_01v8_lvt w=2    l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdsn   sensed  sensed  VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdfw   forward forward VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Feedforward to the amplifier output at four times the replica's R side.
* Below design it sinks more than the output diode carries, so VBP cannot
* drift up while stage1 recovers from an overshoot.
xfwd   drive   forward VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=4 mult=4 m=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Ready detector
* --------------------------------------------------------------------------
* notready falls once the replica's emitter side carries a third of its tail
xrdyp  notready VBP    VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdyn  notready sensed VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* alive: one unit into four stacked diodes, near VDDA once the core runs;
* the replica has no tail in the dead state, so RDY needs this as well
xalive alive  VBP    VDDA   VDDA sky130_fd_pr__pfet_01v8 w=1   l=8  ad=0.29 as=0.29 pd=2.58 ps=2.58
xdia3  alive  alive  alive3 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdia2  alive3 alive3 alive2 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdia1  alive2 alive2 alive1 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xdia0  alive1 alive1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

xdeadp dead alive VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdeadn dead alive VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RDY = nor(dead, notready)
xnorp1 norstack dead     VDDA     VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnorp2 RDY      notready norstack VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnorn1 RDY      dead     VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 RDY      notready VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* Charges stage1 while RDY is low, so no zero-current point exists. The
* Miller capacitor turns this into a VBP ramp. The stack gives about 100 nA
* at any VBP; the device from VBP adds a fast pull while VBP is near VDDA.
xkick5 kick5  RDY  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick4 kick4  RDY  kick5 VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick3 kick3  RDY  kick4 VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick2 kick2  RDY  kick3 VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick1 kick1  RDY  kick2 VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick0 kicks  RDY  kick1 VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xkickv kicks  RDY  VBP   VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=4  ad=0.12 as=0.12 pd=1.42 ps=1.42

* open in power-down, where stage1 is clamped
xkicke stage1 ENAB kicks VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* VREF
* --------------------------------------------------------------------------
* two units into one diode of 80 um length, in four segments
xvrp  VREF  VBP  VDDA  VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvr3  VREF  VREF vref3 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr2  vref3 VREF vref2 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr1  vref2 VREF vref1 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr0  vref1 VREF VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw1 stage1 VSS 2f
cw2 mirror VSS 2f
cw3 tail   VSS 2f
cw4 emit1  VSS 2f
cw5 rtop   VSS 2f
cw6 drive  VSS 2f

.ends sevclk_ptat
