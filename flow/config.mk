# carrune_ctrl on sky130hd

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME = carrune_ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(abspath $(CTRL_FLOW_DIR)/../rtl/carrune_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_FLOW_DIR)/carrune_ctrl.sdc

# Timing corners
# Both Liberty corners lie outside the part's 1.71 to 1.89 V and -20 to 85 C range.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The die is far larger than the cells need, because the stock power grid's met5
# straps want about 29 um of core height and stop with PDN-0185 below that.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 43.52
export PLACE_DENSITY = 0.5

# Port buffers
# Left to itself, buffer_ports picks the delay cell clkdlybuf4s15_1, which puts
# 0.8 ns edges on the selects, so a plain buffer is named.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Delay cells
# Flattened names join with an underscore, as in scripts/ctrl_synth.ys, so that
# the routed delay cells can be matched by name to those the benches simulate.
# The hook marks them dont_touch before the floorplan's unbuffering.
export SYNTH_HIER_SEPARATOR = _
export PRE_FLOORPLAN_TCL = $(CTRL_FLOW_DIR)/keep_delays.tcl

# Clock tree
# The decoder has no clock net. CTS then warns (CTS-0082, CTS-0083) and passes the
# placement on, and set_propagated_clock warns about the virtual strobe (STA-0450).
# Both are expected, and the CTS step's timing repair still runs on the port paths.

# Run
export OR_SEED = 7
export NUM_CORES = 2
