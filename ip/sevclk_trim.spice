* ==========================================================================
* sevclk_trim.spice        4-bit current-starved charge and discharge bank
* ==========================================================================

.subckt sevclk_trim VDDA VSS ENA ENAB VBP START T3 T2 T1 T0 ICHG IDIS ITAIL

* --------------------------------------------------------------------------
* Code decode
* --------------------------------------------------------------------------
* bit complements on VDDA; pins come from the logic supply at the same level
xi0p t0b T0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0n t0b T0 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p t1b T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1n t1b T1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p t2b T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2n t2b T2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p t3b T3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3n t3b T3 VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit enables: a bit counts only while the block is enabled
xa0 on0 t0b ENAB VDDA VSS sevclk_trim_nor
xa1 on1 t1b ENAB VDDA VSS sevclk_trim_nor
xa2 on2 t2b ENAB VDDA VSS sevclk_trim_nor
xa3 on3 t3b ENAB VDDA VSS sevclk_trim_nor

* --------------------------------------------------------------------------
* Gate lines
* --------------------------------------------------------------------------
* PMOS gate line of bit k: VBP when on, VDDA when off
xgp0 VBP on0 gp0 VDDA VSS sevclk_trim_pswitch
xgp1 VBP on1 gp1 VDDA VSS sevclk_trim_pswitch
xgp2 VBP on2 gp2 VDDA VSS sevclk_trim_pswitch
xgp3 VBP on3 gp3 VDDA VSS sevclk_trim_pswitch

* NMOS gate line of bit k: VBN when on, VSS when off
xgn0 vbn on0 gn0 VDDA VSS sevclk_trim_nswitch
xgn1 vbn on1 gn1 VDDA VSS sevclk_trim_nswitch
xgn2 vbn on2 gn2 VDDA VSS sevclk_trim_nswitch
xgn3 vbn on3 gn3 VDDA VSS sevclk_trim_nswitch

* --------------------------------------------------------------------------
* Discharge reference
* --------------------------------------------------------------------------
* four units into a four-unit diode give VBN for unit sinks of Iu
xrefp vbn  VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrefn vbn  vbn VSS  VSS  sky130_fd_pr__nfet_01v8 w=1 l=8 mult=4 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamp VBN in power-down
xrefoff vbn ENAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Charge bank: 26 fixed units and 1, 2, 4, 8 switched units
* --------------------------------------------------------------------------
* Units are switched at their gates, so the charge node sees the same drain
* capacitance at every code. The unit pfet w=1 l=8 matches the core mirror.
xcf  ICHG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=26 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0  ICHG gp0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=1 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  ICHG gp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  ICHG gp2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  ICHG gp3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=8 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58

* start boost: two w=21.25 l=1 devices carry 130 to 143 Iu, about 4 Itune,
* because the short L mirrors well below its W/L ratio of 340 units
xcs  boost VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=21.25 l=1 mult=2 m=2 ad=6.2 as=6.2 pd=43 ps=43
xcss ICHG startb boost VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xstp startb START VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstn startb START VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Discharge bank
* --------------------------------------------------------------------------
xdf  IDIS vbn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=26 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd0  IDIS gn0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=1 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd1  IDIS gn1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=2 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2  IDIS gn2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=4 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3  IDIS gn3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 mult=8 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58

* --------------------------------------------------------------------------
* Comparator bias copy
* --------------------------------------------------------------------------
* ITAIL = (11 + code) Iu, a quarter of the comparator tail. It rises faster
* than Itune, so the comparator delay falls close to 1/Itune over the codes.
xtf  ITAIL VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=11 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt0  ITAIL gp0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=1 m=1   ad=0.29 as=0.29 pd=2.58 ps=2.58
xt1  ITAIL gp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2   ad=0.29 as=0.29 pd=2.58 ps=2.58
xt2  ITAIL gp2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4   ad=0.29 as=0.29 pd=2.58 ps=2.58
xt3  ITAIL gp3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=8 m=8   ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate-line wiring
cvbn vbn VSS 5f
.ends sevclk_trim

* --------------------------------------------------------------------------
* Bit enable: on = nor(bitb, enb)
* --------------------------------------------------------------------------
.subckt sevclk_trim_nor on bitb enb VDDA VSS
xp1 x  bitb VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 on enb  x    VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 on bitb VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 on enb  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sevclk_trim_nor

* --------------------------------------------------------------------------
* PMOS gate-line switch: out = bias when on, else VDDA
* --------------------------------------------------------------------------
.subckt sevclk_trim_pswitch bias on out VDDA VSS
xinvp onb on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn onb on VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* transmission gate passes VBP near 0.9 V
xtn out on  bias VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp out onb bias VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off: gate line to VDDA
xoff out on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sevclk_trim_pswitch

* --------------------------------------------------------------------------
* NMOS gate-line switch: out = bias when on, else VSS
* --------------------------------------------------------------------------
.subckt sevclk_trim_nswitch bias on out VDDA VSS
xinvp onb on VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvn onb on VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtn out on  bias VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp out onb bias VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* off: gate line to VSS
xoff out onb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends sevclk_trim_nswitch
