SEQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQ_FLOW)/../rtl/seq.sv
export SDC_FILE = $(SEQ_FLOW)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# Both corners are repaired, because the stock flow would otherwise repair the typical one
# alone. ss at -40 C is the kit's slowest register corner and ff at -40 C its fastest
# (clock to Q), both inside the chip's range.
STD_CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(STD_CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
