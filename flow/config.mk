FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export PLATFORM     = asap7
export ASAP7_USE_VT = LVT
export DESIGN_NAME  = wootick_logic

export SYNTH_HDL_FRONTEND = slang
include $(PROJECT_DIR)/mk/rtl.mk
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(LOGIC_RTL))
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# synthesis maps at the slow corner, and repair sees both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 10
export TNS_END_PERCENT = 100

# the route is clean after four iterations, so a run still short after sixteen stops with its violations
export DETAILED_ROUTE_END_ITERATION = 16

# the two loop steps stay whole, or synthesis folds the late early select back into them
export SYNTH_KEEP_MODULES = wootick_loop_step$$wootick_logic.step[0].loop_step wootick_loop_step$$wootick_logic.step[1].loop_step

# ripple full adders are too slow at the slow corner, so abc maps the adders for delay
export ADDER_MAP_FILE =

# pins on M4 and M5, clear of the cells' M2 rails
export IO_PLACER_H = M4
export IO_PLACER_V = M5
export IO_CONSTRAINTS = $(FLOW_DIR)pins.tcl
