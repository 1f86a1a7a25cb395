# sources are named from this file, because the flow runs in a folder of its own
FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)../rtl/sequencer.sv
export SDC_FILE = $(FLOW_SOURCE)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast corners, both outside the 1.71 to 1.89 V supply range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Only the gated clock gets a tree. The stock settings also buffered clk, which runs through power-down, and
# balanced it against the gate with delay buffers: eight clkbuf_8 that put the logic at 903 nA in power-down at
# the fast corner, against 104 nA with clk left to its four loads (the synchronizer, the latch and the gate).
export CTS_ARGS = -clk_nets clock_gated -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1 \
  -no_insertion_delay

# room for two met4 and two met5 straps of the power grid, which has a pitch of 27 um
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 1
