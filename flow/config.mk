PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# CORNERS
# The stock flow repairs only the corners it is given, so both extremes are loaded in
# every step after synthesis, which maps at typical. At 1.6 V the cells are slower cold
# than hot, so the slow corner is ss at -40 C. The fast corner is also taken cold,
# where hold is tighter than at 100 C.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# WORK CAPS
export NUM_CORES = 2
export MAX_REPAIR_TIMING_ITER = 20
export DETAILED_ROUTE_END_ITERATION = 20
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3

# CORNER REPORT
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/corners.tcl
