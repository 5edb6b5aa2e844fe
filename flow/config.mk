# dll_ctrl on the stock ORFS asap7 platform, L (LVT) cells
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM    = asap7
export DESIGN_NAME = dll_ctrl
export DESIGN_NICKNAME = dll_ctrl

export ASAP7_USE_VT = LVT

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(FLOW_DIR)/../rtl/dll_sync.sv $(FLOW_DIR)/../rtl/dll_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/dll_ctrl.sdc

# Synthesis maps at the slow corner; the platform's own default is the fast one
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# small die
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# ps
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

export SKIP_LAST_GASP = 1

# per-corner worst slack for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
