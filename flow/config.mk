# ONALT tcam_seq through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform sky130hd).
# Read by flow/run.sh, which sets ONALT_ROOT to the project's root.
export DESIGN_NAME     = tcam_seq
export DESIGN_NICKNAME = tcam_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(ONALT_ROOT)/rtl/tcam_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ONALT_ROOT)/flow/tcam_seq.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: the same file under a name of the project's own
export ONALT_SDC          = $(ONALT_ROOT)/flow/tcam_seq.sdc

# Timing corners: slow = ss_n40C_1v60 (slower for this logic than ss_100C_1v60; it bounds the
# specification's ss 1.62 V 0 C corner), fast = ff_n40C_1v95.
ONALT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(ONALT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(ONALT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6

# Port budgets follow the clock tree: the flow's own timing repair after the tree is skipped, and
# flow/post_cts.tcl reads the SDC again with the tree built before it repairs timing.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ONALT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
