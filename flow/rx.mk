export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = rx
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(abspath $(FLOW_DIR)/rx.sdc)

# each pair is a block, built first and placed eight times
export BLOCKS = rx_pair
export SLOW_LIB_FILES += $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES += $(ADDITIONAL_FAST_LIBS)
export CORE_UTILIZATION = 40
export MACRO_PLACE_HALO = 2 2
