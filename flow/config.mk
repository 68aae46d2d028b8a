# SAR controller flow setup

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

# Locate the project and keep every work folder under build/flow
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export WORK_HOME ?= $(PROJECT_ROOT)/build/flow

# Read the RTL through slang, as the synthesis of the simulated netlist does
# The stock flow defines SYNTHESIS for slang, which selects the kit cells of the
# clock gates and of the flop with both outputs.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc
export SYNTH_ARGS = -noabc

# Time and repair at both Liberty corners
export LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the core
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# Keep temporary files on a short path
# abc hangs when TMPDIR is long.
export TMPDIR = /tmp
