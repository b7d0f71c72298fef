export DESIGN_NAME = rx_pair
# the top's Makefile looks for the block's results under this name
export DESIGN_NICKNAME = rx_rx_pair
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(abspath $(FLOW_DIR)/rx_pair.sdc)

# a fixed outline, so that the receiver's floorplan can place eight of them (about 43 % of the core)
export CORE_UTILIZATION =
export DIE_AREA = 0 0 58.32 58.32
export CORE_AREA = 2.052 2.16 56.268 56.16

export PDN_TCL = $(FLOW_HOME)/platforms/asap7/openRoad/pdn/BLOCK_grid_strategy.tcl

# M5 carries the block's own grid, and the top's grid runs over it on M6
export MIN_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER = M5
export IO_PLACER_H = M4
export IO_PLACER_V = M5

# the word clock and ck2 arrive as ports, so the top's tree steps are left out
export PRE_CTS_TCL = $(FLOW_DERATE)
