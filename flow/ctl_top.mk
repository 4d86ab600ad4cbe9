# ------------------------------------------------------------------------------
# ctl_top.mk          Stock-flow settings of the controller top
# ------------------------------------------------------------------------------
export DESIGN_NAME        = ctl_top
export DESIGN_NICKNAME    = ctl_top
export SDC_FILE           = $(ALDEP_ROOT)/flow/ctl_top.sdc

include $(ALDEP_ROOT)/flow/common.mk

# floorplan and placement
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.50
