flow_dir := $(dir $(DESIGN_CONFIG))
sky130_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = stepic_frame
export DESIGN_NICKNAME = stepic_frame
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)../rtl/stepic_frame.sv
export SDC_FILE = $(flow_dir)stepic_frame.sdc

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.5

# repair at both ends, since the stock flow repairs a single corner otherwise
export CORNERS = slow fast
export SLOW_LIB_FILES = $(sky130_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(sky130_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.2

# the flow repairs against the slow corner's residue_sample budget, and the final timing
# gives each corner its own
export RESIDUE_BUDGET_NS = 3.2
