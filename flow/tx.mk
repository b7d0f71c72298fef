export DESIGN_NAME = tx_top
export DESIGN_NICKNAME = tx
include $(dir $(lastword $(MAKEFILE_LIST)))common.mk
export SDC_FILE = $(abspath $(FLOW_DIR)/tx.sdc)
