export DESIGN_NAME = gabrine_encoder
export DESIGN_NICKNAME = gabrine_encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(GABRINE_ROOT)/rtl/gabrine_encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GABRINE_ROOT)/flow/gabrine_encoder.sdc

# slow and fast ends of the macro's supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.55

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
