# ------------------------------------------------------------------------------
# dev_top.mk          Stock-flow settings of the device top
# ------------------------------------------------------------------------------
export DESIGN_NAME        = dev_top
export DESIGN_NICKNAME    = dev_top
export SDC_FILE           = $(ALDEP_ROOT)/flow/dev_top.sdc

include $(ALDEP_ROOT)/flow/common.mk

# floorplan and placement
export CORE_UTILIZATION   = 35
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.50
