# ============================================================================
# config.mk    ORFS design settings for the sinc3 decimator
# ============================================================================
SINC3_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SINC3_ROOT := $(patsubst %/,%,$(dir $(SINC3_FLOW)))
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = sinc3
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SINC3_ROOT)/rtl/sinc3.sv
export SDC_FILE           = $(SINC3_FLOW)/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------
export CORE_UTILIZATION = 45
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.65

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------
# Hold is repaired with 0.1 ns to spare, because the flow repairs against
# estimated parasitics and the figures are read from the extracted ones.
export HOLD_SLACK_MARGIN = 0.1
