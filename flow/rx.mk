export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = rx
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(abspath $(FLOW_DIR)/rx.sdc)

# each pair is a block, built first and placed eight times
export BLOCKS = rx_pair
export SLOW_LIB_FILES += $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES += $(ADDITIONAL_FAST_LIBS)

# Two rows of four pairs with the die's own logic in the band between them; the channels
# between pairs are 10.8 um for the wires to their pins, which global routing overflowed at 4 um.
export CORE_UTILIZATION =
export DIE_AREA = 0 0 278.64 155.52
export CORE_AREA = 2.052 2.16 276.588 153.36
export MACRO_PLACEMENT_TCL = $(abspath $(FLOW_DIR)/rx_pairs.tcl)
