FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = brefab_ctrl
export DESIGN_NICKNAME = brefab_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow maps cells with its own abc script afterwards
export SYNTH_ARGS = -noabc

# mapped onto the kit's full adder cells, the sums became ripple chains 7 ns slower at the slow corner
export ADDER_MAP_FILE =

# timing repair before placement chases unbuffered fanout for minutes, so it is skipped
export REMOVE_ABC_BUFFERS = 1

# the kit's nearest Liberty to the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# met1 crowding made the detailed router's first passes the longest step, so cells and routes spread out
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

export OR_SEED = 7

# the detailed router takes the access points that global routing stored; antenna.tcl
# runs the stock antenna repair after it with the router's own pin access
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/antenna.tcl

# no figure reads the metrics reports or the IR drop analysis
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
