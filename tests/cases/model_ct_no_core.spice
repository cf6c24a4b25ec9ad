* A netlist that holds another cell only
.subckt sevclk_out VDDA VSS VO CLKR
X1 CLKR VO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
.ends sevclk_out
