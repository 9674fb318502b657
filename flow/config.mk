PROJECT_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(PROJECT_FLOW)/..)

# DESIGN
export DESIGN_NAME     = dcoc_seq
export DESIGN_NICKNAME = dcoc_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dcoc_seq.sv
export SDC_FILE      = $(PROJECT_FLOW)/constraint.sdc

# The stock read_verilog also reads this file, but it turns an undeclared name
# into an undriven wire with only a warning. slang rejects it.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55

# REPAIR
export HOLD_SLACK_MARGIN = 0.1

# The stock repair after clock tree synthesis is skipped and run again in
# post_cts.tcl, after the SDC is read with the tree in place. SDC_FILE is
# erased before that stage, so the path travels under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_FLOW)/post_cts.tcl
export PROJECT_SDC_FILE       = $(SDC_FILE)

# TIE CELL PADDING
export PRE_DETAIL_PLACE_TCL = $(PROJECT_FLOW)/tie_padding.tcl
export PRE_CTS_TCL          = $(PROJECT_FLOW)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_FLOW)/tie_padding.tcl

# RUN
export NUM_CORES = 2
export OR_SEED   = 7
