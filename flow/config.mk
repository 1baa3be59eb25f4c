# ------------------------------------------------------------------------------
# config.mk -- ORFS design setup for cal_ctrl on sky130hd
# ------------------------------------------------------------------------------
ifeq ($(strip $(BECNOTCH_ROOT)),)
  $(error BECNOTCH_ROOT must name the project root)
endif

# ---------------------------------------------------------------- design
export PLATFORM           = sky130hd
export DESIGN_NAME        = cal_ctrl
export VERILOG_FILES      = $(BECNOTCH_ROOT)/rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(BECNOTCH_ROOT)/flow/cal_ctrl.sdc
export WORK_HOME          = $(BECNOTCH_ROOT)/build/flow

# ORFS takes the synthesis period from the text after -period in the SDC,
# which there is a Tcl variable, so the period is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 390625

# ---------------------------------------------------------------- corners
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export DIE_AREA       = 0 0 110 110
export CORE_AREA      = 10 10 100 100
export PLACE_DENSITY  = 0.55

# ---------------------------------------------------------------- repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
