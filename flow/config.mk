# Column logic flow configuration

export DESIGN_NAME = column_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/row_sequencer.sv \
                       $(PROJECT_ROOT)/rtl/column_counter.sv \
                       $(PROJECT_ROOT)/rtl/column_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/column_logic.sdc

# Leave the adders to ABC, because the kit's ripple adders miss 100 MHz at the
# slow corner in each column's offset subtraction
export ADDER_MAP_FILE :=

# Slow and fast corners; the flow repairs both
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
