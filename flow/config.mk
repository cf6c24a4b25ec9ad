# ==========================================================================
# config.mk                wake-up gate settings of the stock flow
# ==========================================================================
FLOW_DIR            := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
include $(FLOW_DIR)/corners.mk

export DESIGN_NAME        = sevclk_wake
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sevclk_wake.sv
export SDC_FILE           = $(FLOW_DIR)/sevclk_wake.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# Corners
export CORNERS            = slow fast
export SLOW_LIB_FILES
export FAST_LIB_FILES
export HOLD_SLACK_MARGIN  = 0.1

# Floorplan
# The stock power grid needs a core of about 29 um on a side for its met4
# and met5 straps, far more than the gate's 150 um2 of cells.
export DIE_AREA           = 0 0 45 45
export CORE_AREA          = 5 5 40 40
export PLACE_DENSITY      = 0.5

# Cells
# The kit's delay cells stay out of the gate: at 100 kHz no hold path needs
# them, and their slow inner nodes lengthen each whole-circuit transient.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate* sky130_fd_sc_hd__dlymetal*
