# sram_sequencer on sky130hd, through the stock ORFS flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sram_sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sram_sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# frontend
# SYNTH_HDL_FRONTEND stays unset, so Yosys reads the RTL itself. Through slang the latch resets
# come out as logic on the latch gates, while read_verilog keeps them as the reset pins of dlrtp
# and dlrtn.

# library corners
# The kit has no Liberty at 1.14 V or 1.26 V. These are its nearest slow and fast ones.
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v56.lib

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# port buffers
# Left to itself, buffer_ports picks clkdlybuf4s50_1 for every port, a delay cell of 4 ns at
# the slow corner.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# clock tree
# The tree has about 30 sinks, and clkbuf_16 costs near 1 ns a stage at the slow corner.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# timing repair
# The tree is built without repair, and post_cts.tcl reads the constraints again with the clock
# propagated before it repairs setup and hold at both corners.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export SEQUENCER_SDC          = $(SDC_FILE)
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1

export OR_SEED = 17
