* ==========================================================================
* sevclk_ptat.spice        PTAT current core, start-up and ready detector
* ==========================================================================

.subckt sevclk_ptat VDDA VSS ENA ENAB VBP VREF RDY

* --------------------------------------------------------------------------
* Enable
* --------------------------------------------------------------------------
xenp   ENAB     ENA  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenn   ENAB     ENA  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* power-down clamps
xoffp  VBP      ENA  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffs  stage1   ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffm  mirror   ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffr  VREF     ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* Empty the pair's tail well, both emitters and the detector's mirror as
* well. Charge left on them after a short EN-low pulse reads as a large
* input error at restart and drives the amplifier against the start-up.
xofft  tail     ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffe1 emit1    ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffe2 rtop     ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffd  rdyside  ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* Presets notready high. Short and wide, so that its off leakage also
* holds notready high when nothing else drives it (supply ramp, dead core).
xoffn  notready ENA  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* PTAT core
* --------------------------------------------------------------------------
* two branches of 17 units each, so that a unit on VBP carries about 6.3 nA
xcore1 emit1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=17 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcore2 rtop  VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=17 m=17 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
* tail of 3 units, 19 nA
xtail tail VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Low-VT pair in its own well, so the tail keeps headroom at 1.62 V and 0 C.
* 128 um2 a side holds the offset near 1.4 mV against the 54 mV dVBE.
xin1 mirror emit1 tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin2 stage1 rtop  tail tail sky130_fd_pr__pfet_01v8_lvt w=8 l=8 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* long mirror load for low offset
xld1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xld2 stage1 mirror VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Second stage at about 133 nA into a 21-unit diode. Its 1/gm and about
* 6 pF of gates on VBP, the trim block's and the core's own (6.1 pF at
* 300 kHz in the loop bench at tt), set the loop's second pole, so the
* diode runs four units above a core branch; at 17 units the margin was
* 51 deg at fast. The driver is short to keep stage1 light, and its
* density offset is divided by the first-stage gain.
xdrv   drive stage1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdiode drive drive  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=21 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Miller capacitor, about 0.63 pF. A larger one slows the settling after
* the start-up lets go: 0.88 pF on the 17-unit diode held the start at slow
* to 54 us, past its 50 us band.
xcc   stage1 drive sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* Keep the amplifier output on its own net up to this poly link, so that
* the loop bench can open it and insert its probe.
xlink drive VBP sky130_fd_pr__res_generic_po w=1 l=0.5

* --------------------------------------------------------------------------
* Ready detector
* --------------------------------------------------------------------------
* A small pair of its own compares the emitters. Its emit1 side, mirrored
* three times, pulls notready against two units once that side carries a
* third of the tail, which happens only when I*R is close to dVBE (core
* current above about half its design value). The amplifier's own mirror
* is not used, because the start-up drives stage1 and feeds that pair
* backwards while the core is still dead.
xrdyp  notready VBP     VDDA    VDDA    sky130_fd_pr__pfet_01v8     w=1    l=8    mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdt   rdytail  VBP     VDDA    VDDA    sky130_fd_pr__pfet_01v8     w=1    l=8    mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrd1   rdyside  emit1   rdytail rdytail sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd2   VSS      rtop    rdytail rdytail sky130_fd_pr__pfet_01v8_lvt w=4    l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58
xrdd   rdyside  rdyside VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=4    ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdm   notready rdyside VSS     VSS     sky130_fd_pr__nfet_01v8     w=1    l=4    mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* release, with a high threshold so that it comes first
xstp   stop     notready VDDA   VDDA    sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xstn   stop     notready VSS    VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xgop   go       stop    VDDA    VDDA    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42
xgon   go       stop    VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* RDY, with a low threshold so that it rises last
xinvp  RDY      notready VDDA   VDDA    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn  RDY      notready VSS    VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* start current while RDY is low
xkick2 kick1    RDY     VDDA    VDDA    sky130_fd_pr__pfet_01v8     w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xkick1 kicks    VSS     kick1   VDDA    sky130_fd_pr__pfet_01v8     w=0.5  l=20   ad=0.15 as=0.15 pd=1.58 ps=1.58
xkicke kick     ENAB    kicks   VDDA    sky130_fd_pr__pfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd    kick     kick    VSS     VSS     sky130_fd_pr__nfet_01v8     w=6    l=1    ad=1.74 as=1.74 pd=12.58 ps=12.58

* Pull VBP with six times the start current, through the dead zone where
* the core carries nothing and VBP holds about 6 pF of gates.
xpull  pull     kick    VSS     VSS     sky130_fd_pr__nfet_01v8     w=6    l=1    mult=6 m=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpsw   drive    go      pull    VSS     sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
xptie  pull     stop    VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* The brake is a diode that carries about 13 times the output diode's
* current at the same gate voltage (tt, at the diode's 133 nA). It
* takes most of the pull once the core conducts, so VBP settles on its own
* within a factor of two of the design current, with no comparator in the
* way.
xbrake brake    drive   VDDA    VDDA    sky130_fd_pr__pfet_01v8     w=4    l=1    mult=15 m=15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbsw   drive    stop    brake   VDDA    sky130_fd_pr__pfet_01v8     w=2    l=0.5  ad=0.58 as=0.58 pd=4.58 ps=4.58

* Hold stage1 at the clamp level, where the driver sinks half the start
* current. Pull, brake and hold all let go together when stop rises.
xpass  kick     go      stage1  VSS     sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* VREF
* --------------------------------------------------------------------------
* one diode of 80 um length, in four segments, fed by the core from a copy
* of ITAIL
xvr3  VREF  VREF vref3 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr2  vref3 VREF vref2 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr1  vref2 VREF vref1 VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xvr0  vref1 VREF VSS   VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cw1  stage1   VSS 2f
cw2  mirror   VSS 2f
cw3  tail     VSS 2f
cw4  emit1    VSS 2f
cw5  rtop     VSS 2f
cw6  drive    VSS 5f
cw7  notready VSS 2f
cw8  rdyside  VSS 1f
cw9  kick     VSS 2f
cw10 stop     VSS 1f

.ends sevclk_ptat
