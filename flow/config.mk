FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = lskrect_ctrl
export DESIGN_NICKNAME = lskrect_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/lskrect_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs setup at the slow corner and hold at the fast one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# A few dozen cells. The core leaves room for two power straps each way.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Every transistor of this block is simulated in each whole-circuit run, whose CPU time grows with
# their count. The inputs come from neighbouring analog blocks and are left unbuffered, and the
# clock tree is built of clkbuf_1, which 1 MHz allows. The outputs keep buf_2, which drives the
# gate multiplexers and NMOS drivers, and which stops the resizer from putting a delay buffer
# (clkdlybuf4s15_1) in the path from pwm to the short.
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_1

# conb_1 next to some cells breaks npc.2, so it is padded before every legalisation.
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
