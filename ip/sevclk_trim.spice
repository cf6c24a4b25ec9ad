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
* capacitance at every code. The unit pfet w=1 l=8 is the PTAT core's own
* unit, at a seventeenth of its branch, about 6.3 nA: Itune near 215 nA at
* code 8 into a 10 pF Ct.
xcf  ICHG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=26 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc0  ICHG gp0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=1 m=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1  ICHG gp1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=2 m=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2  ICHG gp2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=4 m=4  ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3  ICHG gp3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=8 mult=8 m=8  ad=0.29 as=0.29 pd=2.58 ps=2.58

* start boost: two w=30 l=1 devices carry about 4 Itune,
* because the short L mirrors well below its W/L ratio of 340 units
xcs  boost VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=30 l=1 mult=2 m=2 ad=8.7 as=8.7 pd=60.6 ps=60.6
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
* ITAIL = (20 + code) copy units on the bank's own gate lines, so the
* comparator's tail, cell and output branch follow Itune, and so does the
* comparator delay. The fixed part is 6 units short of the bank's 26, so
* the delay falls faster than 1/Itune (td Itune 5 to 15 % lower at code 8
* than at code 0 in the cell bench, run with a fixed part of 19.5), which
* centres the period's untracked part (trim.untracked_pct) in its band. A copy unit (below) carries about
* a sixth of Iu.
* fixed part of twenty copy units, then bits 0 to 3 of 1, 2, 4 and 8
xtf  ITAIL VBP  VDDA VDDA sevclk_trim_copy units=20
xt0  ITAIL gp0  VDDA VDDA sevclk_trim_copy units=1
xt1  ITAIL gp1  VDDA VDDA sevclk_trim_copy units=2
xt2  ITAIL gp2  VDDA VDDA sevclk_trim_copy units=4
xt3  ITAIL gp3  VDDA VDDA sevclk_trim_copy units=8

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

* --------------------------------------------------------------------------
* Copy unit: eight bank units in series on one gate line
* --------------------------------------------------------------------------
* The bank's own device, so that the copy follows the bank over
* temperature and process: eight in series carry about a sixth of Iu.
* units stacks side by side share their inner nodes, as parallel units do.
.subckt sevclk_trim_copy d g s b units=1
xc1 d  g n1 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 n1 g n2 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc3 n2 g n3 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 n3 g n4 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 n4 g n5 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc6 n5 g n6 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc7 n6 g n7 b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
xc8 n7 g s  b sky130_fd_pr__pfet_01v8 w=1 l=8 mult={units} m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sevclk_trim_copy
