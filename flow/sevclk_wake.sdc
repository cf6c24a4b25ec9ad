# ==========================================================================
# sevclk_wake.sdc          wake-up gate constraints
# ==========================================================================
current_design sevclk_wake

# CLKR from the output stage, 100 kHz
create_clock -name clkr -period 10000 [get_ports CLKR]
set_clock_uncertainty -setup 0.2  [get_clocks clkr]
set_clock_uncertainty -hold  0.05 [get_clocks clkr]

# Drivers and loads
# CLKR is given the 5 ns edge that the output stage is allowed. That is past
# the kit's 1.5 ns transition limit at the first clock buffers, which the
# timing reports list.
set_input_transition 5 [get_ports CLKR]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {EN RDY}]
set_load 0.05 [get_ports ENA]
set_load 0.01 [get_ports CLK]

# Asynchronous inputs
# EN and RDY have no phase relation to CLKR. EN enters through the two-flop
# synchroniser. RDY releases sync2 and the count while both hold zero and
# see zero at D, and sync1 is the synchroniser's first stage, so no release
# needs an edge. Their paths are bounded to 1 % of the period instead, with
# no hold or removal check.
set_input_delay 0 -clock clkr [get_ports {EN RDY}]
set_max_delay 100 -ignore_clock_latency -from [get_ports {EN RDY}]
set_false_path -hold -from [get_ports {EN RDY}]

# Outputs
# ENA drives the analog blocks' enables, which no clock samples, so it takes
# the same bound. CLK is CLKR gated for the PHY, which clocks from it, so it
# has no output delay. The latch needs no exception: its setup counts from
# the opening CLKR fall and its hold from the count is the same-edge check.
set_max_delay 100 -ignore_clock_latency -to [get_ports ENA]

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05
