export PLATFORM = asap7
ITADEL_FLOW := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))
export DESIGN_NAME = itadel_ctrl
export DESIGN_NICKNAME = itadel_ctrl

export VERILOG_FILES = $(ITADEL_FLOW)/../rtl/itadel_ctrl.sv
export SDC_FILE = $(ITADEL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis maps to the slow library; both libraries are repaired and timed
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

export HOLD_SLACK_MARGIN = 25
export SETUP_SLACK_MARGIN = 10
export OR_SEED = 1
