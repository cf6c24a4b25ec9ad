* ==========================================================================
* sevclk_out.spice         output stage: VO to a sharp CLKR
* ==========================================================================

.subckt sevclk_out VDDA VSS ENA ENAB VBP VO CLKR

* --------------------------------------------------------------------------
* Starving bias
* --------------------------------------------------------------------------
* one unit copy, about 6.3 nA, into a narrow NMOS diode
* the l=0.5 sinks give about 20 and 200 times the unit, more than their W/L ratio
xbref nb   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 w=1    l=8   ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdio nb   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42
xboff nb   ENAB VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Input stage
* --------------------------------------------------------------------------
* A starved inverter is not used here: with both halves at their limit its
* threshold goes to whichever rail the mismatch favours, and on a 2 us VO edge
* that moves the duty cycle by several percent. Poly degeneration keeps the
* threshold a ratio of the two switches, near VDDA/2 at every corner, and holds
* the crowbar near 0.3 uA while VO crosses. The PMOS sits in its own well at
* its source, and the NMOS is a stack of two, so the threshold is centred.
xr1p  VDDA s1p  VSS       sky130_fd_pr__res_high_po_0p35 l=800
xs1p  a1   VO   s1p  s1p  sky130_fd_pr__pfet_01v8 w=1    l=0.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1n1 a1   VO   k1   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1n2 k1   VO   s1n  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr1n  s1n  e1   VSS       sky130_fd_pr__res_high_po_0p35 l=800
xs1en e1   ENA  VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Starved stages
* --------------------------------------------------------------------------
* Each stage is starved on its NMOS side only. That sink alone bounds the
* crowbar, and every CLKR edge then passes exactly one starved transition.
* sink of about 0.1 uA, so a2 falls in about 60 ns
xs2p  a2   a1   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2n  a2   a1   m2   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2s  m2   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=10   l=0.5  ad=2.9  as=2.9  pd=20.6 ps=20.6

* sink of about 1 uA, so a3 falls in under 15 ns with the slowest a2
xs3p  a3   a2   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs3n  a3   a2   m3   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3s  m3   nb   VSS  VSS  sky130_fd_pr__nfet_01v8 w=100  l=0.5  ad=29   as=29   pd=200.6 ps=200.6

* last inverter input to VDDA in power-down, so CLKR is held low
xs3pd a3   ENA  VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Output inverter
* --------------------------------------------------------------------------
* l=0.35 trims the crowbar on the a3 edge, and CLKR still moves in about 1 ns
xs4p  CLKR a3   VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xs4n  CLKR a3   VSS  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* --------------------------------------------------------------------------
* Wire loads
* --------------------------------------------------------------------------
cwvo  VO   VSS  2f
cwa1  a1   VSS  1f
cwa2  a2   VSS  1f
cwa3  a3   VSS  1f
cwnb  nb   VSS  2f
.ends sevclk_out
