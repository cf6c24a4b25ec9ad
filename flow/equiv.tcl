# ==========================================================================
# equiv.tcl                routed wake gate against the plain synthesis
# ==========================================================================
yosys -import

foreach name {PDK_ROOT EQUIV_GOLD EQUIV_GATE} {
    if {![info exists ::env($name)]} {
        error "equiv.tcl: $name is not set"
    }
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Cells with their Liberty functions
read_liberty -ignore_miss_func $liberty
read_verilog $::env(EQUIV_GOLD)
yosys rename sevclk_wake gold
read_verilog $::env(EQUIV_GATE)
yosys rename sevclk_wake gate
hierarchy -check
flatten gold gate

# Proof
# clk2fflogic turns the flops, their clears and the latch into logic on one
# global step, so CLKR becomes an ordinary input and the proof covers any
# sequence of CLKR, EN and RDY values. Temporal induction from the cleared
# state shows the outputs equal at every step, not only in a bounded run.
miter -equiv -flatten -make_assert gold gate miter
hierarchy -top miter
clk2fflogic
sat -tempinduct -prove-asserts -set-init-zero -seq 1 -maxsteps 60 -verify miter
