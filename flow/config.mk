FLOW_DIR := $(dir $(abspath $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/trim_sar.sv)
export SDC_FILE = $(FLOW_DIR)trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The flow repairs only the corners it is given, so both ends of the supply and temperature range are loaded.
# The kit's fastest Liberty is at 1.95 V, 30 mV under the highest supply, and the hold slack must cover it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core spans two pitches of the met4 and met5 straps, so the power grid reaches every row.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5.52 5.44 64.4 64.6
export PLACE_DENSITY = 0.5
