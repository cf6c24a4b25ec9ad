* Extracted core for the Ct reader: three plates on ct, one of them
* doubled, plain capacitors on and off the net, and a plate of another cell
.subckt other_cell a ct
X0 ct a sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 ct a 1p
.ends other_cell

.subckt sevclk_core VDDA VSS VO ct_probe
X1 ct VSS sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X2 VSS VO sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X3 ct VSS sky130_fd_pr__cap_mim_m3_1
+ l=19.5 w=19.5 m=2
X4 top VSS sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
X5 VSS ct sky130_fd_pr__cap_mim_m3_1 l=10 w=12
Cw0 VSS ct 3.5e-13
Cw1 ct VO 2f
Cw2 VO VSS 9e-13
Cw3 d1 ct 0.5fF
.ends sevclk_core
