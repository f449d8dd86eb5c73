# col_logic in the stock flow: sky130hd, 100 MHz, slow and fast corners
ALDLUME_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ALDLUME_RTL := $(abspath $(ALDLUME_FLOW)/../../rtl)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = col_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ALDLUME_RTL)/col_counter.sv $(ALDLUME_RTL)/col_logic.sv
export SDC_FILE = $(ALDLUME_FLOW)/constraint.sdc

# corners: slowest and fastest of the kit's sets
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# no full-adder cells: a ripple of fa cells is slow
export ADDER_MAP_FILE :=

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# repair margins
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# no equivalence tool here
export EQUIVALENCE_CHECK = 0
