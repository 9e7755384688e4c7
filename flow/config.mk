export DESIGN_NAME = pll_logic
export DESIGN_NICKNAME = holm_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(filter-out %/holm_logic.sv,$(wildcard $(HOLM_ROOT)/rtl/*.sv)))
export SDC_FILE = $(HOLM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Full-adder cells gave ripple carries of 12 ns at the slow corner; without
# the adder map ABC builds the carries from gates.
export ADDER_MAP_FILE :=

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export NUM_CORES ?= 2

# Pins on the top and bottom edges only: on the right edge the metal3 pins
# sat too close to the power grid's via stacks.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# slow and fast corners over the supply range (1.71 to 1.89 V)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
