* A plate on ct whose width is not a number
.subckt sevclk_core VDDA VSS
X1 ct VSS sky130_fd_pr__cap_mim_m3_1 l=19.5 w=wide
.ends sevclk_core
