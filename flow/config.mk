export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = test_decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/test_decoder.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/test_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

export SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock power grid needs about 29 um of core each way.
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40

# Without a cell named here, buffer_ports puts a delay cell on every port.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
