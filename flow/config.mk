export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)
SKY130HD_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
# read_verilog stops at the functions' return statements, so slang reads the source
export SYNTH_HDL_FRONTEND = slang
# mapped for area; the longest path, from comp through the calibration adders into delta_sum,
# still meets the slow corner after repair
export ABC_AREA = 1

export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# the resizer's own choice for port buffers is clkdlybuf4s15_1, a delay cell that costs 0.6 ns
# of the 3 ns output budget
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
# about 130 sinks at 16 MHz need no clkbuf_16 leaves, which drew a third more clock power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# port budgets count from the mean clock arrival, so timing is repaired after the tree
# with the SDC read again (SDC_FILE is no longer set in that step)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc
