flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = timing_gen
export DESIGN_NICKNAME = timing_gen
export PLATFORM = sky130hd

export VERILOG_FILES = $(flow_dir)/../rtl/timing_gen.sv
export SDC_FILE = $(flow_dir)/timing_gen.sdc

# read_verilog -sv also reads timing_gen.sv, but slang is the full SystemVerilog front end
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty, repaired at both
lib_dir = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# two met4 straps of the stock grid cross the core
export DIE_AREA = 0 0 70 70
export CORE_AREA = 8 8 62 62

export OR_SEED = 1
export NUM_CORES = 1
