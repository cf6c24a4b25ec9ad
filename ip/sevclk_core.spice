* ==========================================================================
* sevclk_core.spice        relaxation core: switches, Ct, hysteresis comparator
* ==========================================================================

.subckt sevclk_core VDDA VSS ENA ENAB VREF ICHG IDIS ITAIL VO START

* --------------------------------------------------------------------------
* Timing capacitor
* --------------------------------------------------------------------------
* nine 22.4 x 22.4 um MIM plates, about 9.2 pF and 0.5 pF of wiring;
* bottom plate (c1) on VSS
xct1  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct2  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct3  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct4  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct5  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct6  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct7  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct8  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xct9  ct VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Ct held at VSS in power-down
xclamp ct ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Charge and discharge switches
* --------------------------------------------------------------------------
* Both banks are steered, never cut off: a cut-off bank collapses its drain
* to a rail and the step kicks the bank's gate line for several us.
* VO low charges Ct, VO high discharges it.
xsc  ct    VO  ICHG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xscd dumpp vob ICHG VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsd  ct    VO  IDIS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsdd dumpn vob IDIS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump loads: a narrow NMOS diode and a wide PMOS diode sit near the ramp level
xdpp dumpp dumpp VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdpn dumpn dumpn VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive
xvbp vob VO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xvbn vob VO VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Comparator bias
* --------------------------------------------------------------------------
* ITAIL into a one-unit diode, mirrored nine times into the tail
xbd  ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbt  tail  ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 mult=9 m=9 ad=0.58 as=0.58 pd=4.58 ps=4.58
xboff ITAIL ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* VREF's diode stack (in the PTAT core) on a half-width tail unit turned up
* 1:3 by a PMOS mirror, nominally 1.5 ITAIL. Its recovery after each
* decision follows ITAIL like the rest of the comparator, and the larger
* current shortens it.
xvn  vrm   ITAIL VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp1 vrm   vrm   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xvp2 VREF  vrm   VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Input pair
* --------------------------------------------------------------------------
* Low-VT pair in weak inversion, so the window follows n kT/q (about 50 mV
* at typical). w=16 is the plan's size for an inversion coefficient near
* 0.1 at code 15 (not checked by a run here): a narrower pair widens the
* window over the codes, a wider one loads the cell nodes. The lower VGS
* keeps the tail near 0.3 V.
xin1 d1 ct   tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xin2 d2 VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Neutralising dummies: half the pair's width with drain and source on the
* opposite cell node, so each gate sees equal and opposite overlap charge
* when the two cell nodes swap at a decision. The idle node's slow travel
* before the decision is not cancelled, and VREF still moves by about
* 20 mV pp at tt. Off: the gate sits far below the cell node.
xnd1 d1 VREF d1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd2 d2 ct   d2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* --------------------------------------------------------------------------
* Four-transistor hysteresis cell, rH = 2
* --------------------------------------------------------------------------
* w=1 l=4 units, near moderate inversion: the idle node's travel to the trip
* point grows little with the current, so the delay follows 1/ITAIL over the
* codes. l=4 rather than 2 took f_sigma from 5.5 to 4.2 % (30 samples,
* schematic). Low-VT units would sit closer to their turn-on level at the
* trip point, so their idle diode conducts there and the window loses its
* kT/q law at 70 C.
xl1 d1 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xl4 d2 d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx2 d1 d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xx3 d2 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=4 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Output devices
* --------------------------------------------------------------------------
* d2 side into a diode, mirrored against the d1 side: VO high when ct is high.
* w=0.5 l=3 carries about what a cell unit carries on under half its gate,
* so the output branch runs near the cell current and loads the cell nodes
* little.
xo1 VO d1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo2 om d2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.15 as=0.15 pd=1.58 ps=1.58
xo3 om om VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo4 VO om VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator idle in power-down: cell nodes up, VO low
xpd1 d1 ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd2 d2 ENA VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd3 VO ENAB VSS VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Start flag
* --------------------------------------------------------------------------
* set in power-down, cleared by the first VO high; static NOR latch
xn1p n1x ENAB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1q done START n1x VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1a done ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1b done START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* minimum devices on VO keep its load small; once done is high they draw
* nothing as VO toggles
xn2p n2x VO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2q START done n2x VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2a START VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2b START done VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sevclk_core
