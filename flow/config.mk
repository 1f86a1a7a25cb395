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

# room for two met4 and two met5 straps of the power grid, which has a pitch of 27 um
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

export OR_SEED = 1
