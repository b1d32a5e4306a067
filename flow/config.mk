export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = sky130hd

project := $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(project)/rtl/sinc3.sv $(project)/rtl/gain.sv
export SDC_FILE = $(project)/flow/sinc3.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# the stock flow repairs only the corners it is given, so both are named
stdcells := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(stdcells)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(stdcells)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR = /tmp
