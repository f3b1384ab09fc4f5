# krisetdac_logic through the stock ORFS flow on sky130hd

FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = krisetdac_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ROOT_DIR)/rtl/krisetdac_logic.sv
export SDC_FILE = $(FLOW_DIR)krisetdac_logic.sdc

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# corners
# The slow corner is the cold one, because at 1.60 V the kit's ss cells are slower at
# -40 C than at 100 C. The fast Liberty is the kit's fastest, so it bounds hold at
# the project's ff corner too.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# per-corner slack for run.py, once the final parasitics are read
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
