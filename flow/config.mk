export PLATFORM    = sky130hd
export DESIGN_NAME = etaquad_seq

PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES      = $(PROJECT)/rtl/etaquad_seq.sv
export SDC_FILE           = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# CORNERS
# The kit has no Liberty at 125 C or at 1.98 V, so the nearest ones stand in: ss at 100 C and 1.60 V,
# ff at -40 C and 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# REPAIR AND REPORTS
export HOLD_SLACK_MARGIN     = 0.1
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl
