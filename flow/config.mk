export PLATFORM    = sky130hd
export DESIGN_NAME = rimcalamp_cal

export DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(abspath $(DESIGN_DIR)/../rtl/rimcalamp_cal.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(DESIGN_DIR)/rimcalamp_cal.sdc

# The slowest and the fastest views within 1.6 to 1.95 V and -40 to 85 C.
# At these voltages both are the cold ones.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
# pins clear of the power vias at the core's edge: with the default 1 um
# the router took minutes over one pin
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.6

export HOLD_SLACK_MARGIN = 0.1

# timing repair after the tree, against the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(DESIGN_DIR)/post_cts.tcl
export CONSTRAINTS_FILE       = $(SDC_FILE)

# slack of each corner on its own
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl
