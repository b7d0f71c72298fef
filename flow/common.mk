export PLATFORM = asap7
export FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
export RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export VERILOG_FILES = $(RTL_DIR)/sildual_pkg.sv $(filter-out $(RTL_DIR)/sildual_pkg.sv,$(sort $(wildcard $(RTL_DIR)/*.sv)))
export SYNTH_HDL_FRONTEND = slang

# RVT cells, and LVT ones where synthesis and repair need the speed
export ASAP7_USE_VT = RVT LVT

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION ?= 45
export PLACE_DENSITY ?= 0.60
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2

# The repair after the tree works on estimated wires, which left the register port's hold 22 ps
# short once routed and extracted.
export HOLD_SLACK_MARGIN = 30
export SETUP_SLACK_MARGIN = 0
# the worst tenth of the failing endpoints, so that repair of a path it cannot mend ends soon
export TNS_END_PERCENT = 10

# the tree is repaired in POST_CTS_TCL, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(abspath $(FLOW_DIR)/post_cts.tcl)
export FLOW_CONSTRAINTS = $(SDC_FILE)
export FLOW_DERATE = $(abspath $(FLOW_DIR)/derate.tcl)

export SKIP_LAST_GASP = 1
# the bench's figures come from flow/timing.tcl, not the stages' metrics
export SKIP_REPORT_METRICS = 1
export TMPDIR = /tmp

# The written SDC of each stage drops the derate, so each stage that times sets it again.
export PRE_FLOORPLAN_TCL = $(FLOW_DERATE)
export PRE_GLOBAL_PLACE_TCL = $(FLOW_DERATE)
export PRE_RESIZE_TCL = $(FLOW_DERATE)
export PRE_DETAIL_PLACE_TCL = $(FLOW_DERATE)
export PRE_CTS_TCL = $(abspath $(FLOW_DIR)/pre_cts.tcl)
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DERATE)

# repair_timing after the tree stops on its default rules (ODB-0445)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# No timing repair on the unplaced netlist, whose reset nets are not buffered yet
export REMOVE_ABC_BUFFERS = 1

# The repair after the tree is the last; global routing only routes. A repair there on the
# receiver's estimated wires ran many minutes without mending its worst path.
export SKIP_INCREMENTAL_REPAIR = 1
