# ============================================================================
# synth.tcl           wake-up gate to sky130_fd_sc_hd cells
# ============================================================================

yosys -import

# Inputs and output
if {![info exists ::env(PDK_ROOT)]} {
    error "synth.tcl: PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set source  rtl/sevclk_wake.sv
set output  build/sevclk_wake.v

foreach path [list $liberty $source] {
    if {![file readable $path]} {
        error "synth.tcl: cannot read $path"
    }
}
file mkdir [file dirname $output]

# Read and elaborate
read_liberty -lib $liberty
read_slang $source
hierarchy -check -top sevclk_wake
synth -top sevclk_wake -flatten

# Map to kit cells
# Only plain hd cells are allowed, because the low-power and probe cells have extra
# pins that the SPICE netlist does not supply.
set dont_use {-dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *_0 -dont_use *sdf* -dont_use *sdl*}
dfflibmap -liberty $liberty {*}$dont_use
abc -liberty $liberty {*}$dont_use
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Check and write
# The gate must come out as one transparent-low latch, with nothing left unmapped.
check -assert
select -assert-none t:\$*
select -assert-count 1 t:sky130_fd_sc_hd__dlxtn_1
select -assert-count 3 t:sky130_fd_sc_hd__dfrtp_1
tee -o build/sevclk_wake.stat stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
