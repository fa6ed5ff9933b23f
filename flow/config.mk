PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = olowur_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/olowur_trim.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow would take the period word of the sdc as picoseconds, so abc gets its target here
export ABC_CLOCK_PERIOD_IN_PS = 100000

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v44.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5

# one thread, so that parallel jobs share the machine
export NUM_CORES = 1
