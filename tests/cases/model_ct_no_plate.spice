* A core with plates on another net only
.subckt sevclk_core VDDA VSS
X1 top VSS sky130_fd_pr__cap_mim_m3_1 l=19.5 w=19.5
Cw0 ct VSS 1f
.ends sevclk_core
