export DESIGN_NAME = rx_top
export DESIGN_NICKNAME = rx
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(abspath $(FLOW_DIR)/rx.sdc)
