# Trim decoder in the stock flow

export DESIGN_NAME = trim_decode
export DESIGN_NICKNAME = trim_decode
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/trim_decode.sv
export SDC_FILE = $(DESIGN_DIR)/trim_decode.sdc

# slow and fast corners, both timed and repaired
# The slow and fast libraries are the ones nearest the macro's ss_cold (-40 C, 1.62 V) and ff_hot
# (85 C, 1.98 V) corners.
CELL_LIBRARIES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARIES)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARIES)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export POST_FINAL_REPORT_TCL = $(DESIGN_DIR)/corner_slack.tcl

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# fixed seed
export OR_SEED = 1
