# ------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of th_ctrl
# ------------------------------------------------------------------------

export DESIGN_NAME     = th_ctrl
export DESIGN_NICKNAME = th_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/th_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/th_ctrl.sdc

# slow and fast corners
# These two views bracket the specification's 1.71 to 1.89 V and 0 to 100 C.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 10 10 100 100
export PLACE_DENSITY = 0.55

# repair
export HOLD_SLACK_MARGIN  = 0.15
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT    = 100
