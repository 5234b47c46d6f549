# ==============================================================================
#  config.mk  ORFS configuration of atten_ctrl on sky130hd
# ==============================================================================

CTRL_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
CTRL_ROOT     := $(patsubst %/,%,$(dir $(CTRL_FLOW_DIR)))
CTRL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
#  Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = atten_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/atten_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time POST_CTS_TCL runs, so the SDC is passed again
# under a name of its own.
export CTRL_SDC_FILE      = $(CTRL_FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
#  Corners
# ------------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
#  Floorplan and placement
# ------------------------------------------------------------------------------

export DIE_AREA      = 0 0 60 60
export CORE_AREA     = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.55

# ------------------------------------------------------------------------------
#  Timing repair
# ------------------------------------------------------------------------------

# The tree's latency moves the port budgets, so repair after the tree is done
# in POST_CTS_TCL, once the SDC has been read again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
#  Clock tree
# ------------------------------------------------------------------------------

# The trees drive about twenty sinks each. Small buffers keep the logic's
# transistor count down, since the glitch and iq benches simulate every one
# of them at each step of a 2 GHz carrier.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2
