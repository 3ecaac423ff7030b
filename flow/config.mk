export DESIGN_NAME = ragtune_ctrl
export DESIGN_NICKNAME = ragtune_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAGTUNE_ROOT)/rtl/ragtune_ctrl.sv
export SDC_FILE = $(RAGTUNE_ROOT)/flow/ragtune_ctrl.sdc
export RAGTUNE_SDC = $(SDC_FILE)

LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree waits for post_cts.tcl, which reads the SDC again with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(RAGTUNE_ROOT)/flow/post_cts.tcl
export POST_FINAL_REPORT_TCL = $(RAGTUNE_ROOT)/flow/final_checks.tcl
