export DESIGN_NAME = refresh_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = rtl/refresh_sequencer.sv
export SDC_FILE      = flow/constraint.sdc

# ORFS unsets SDC_FILE before the tree is built, so the post-CTS hook finds it here
export SEQUENCER_SDC = flow/constraint.sdc

# The slow library is the nearest below the macro's ss_cold supply (1.62 V, -40 C). The fast
# one is the nearest below its 1.98 V, and -40 C is chosen over 100 C because sky130_fd_sc_hd
# is faster cold at 1.95 V for light loads, so hold is judged on the quickest cells in the kit.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.75

# timing repair
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = flow/post_cts.tcl

# the fanout limit's repair otherwise buffers with the kit's delay cells, three in a row on POR_N
export DONT_USE_CELLS += sky130_fd_sc_hd__clkdlybuf4s* sky130_fd_sc_hd__dlygate4sd* sky130_fd_sc_hd__dlymetal6s*

# conb_1 padding before every legalisation
export PRE_DETAIL_PLACE_TCL            = flow/tie_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = flow/tie_padding.tcl
export PRE_CTS_TCL                     = flow/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = flow/tie_padding.tcl

# supply current, which the workload counts with the core's: no port buffers, a tree of small
# clock buffers, and short clock wires at the higher utilisation above
export DONT_BUFFER_PORTS = 1
export CTS_BUF_LIST      = sky130_fd_sc_hd__clkbuf_2
