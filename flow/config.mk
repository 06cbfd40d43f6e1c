# ----------------------------------------------------------------------------
# config.mk  ORFS design configuration of the logic on sky130hd
# ----------------------------------------------------------------------------

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ----

export DESIGN_NAME     = lahqo_ctrl
export DESIGN_NICKNAME = logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/logic.sdc

# ---- Corners ----

# The kit has no ss view at 1.7 V, so the slow corner takes the 1.6 V, 100 C view. Both views lie
# outside the IP's 1.7 to 1.9 V and -40 to 85 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and repair ----

export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
# Repair aims 0.1 ns past zero hold, because the flow times both corners in one session and
# the bench afterwards times each alone.
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
