# ----------------------------------------------------------------------------
# config.mk: OpenROAD flow settings of segmora_bist
# ----------------------------------------------------------------------------

BIST_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BIST_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = segmora_bist
export DESIGN_NICKNAME = segmora_bist
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(BIST_FLOW)/../rtl/segmora_bist.sv
export SDC_FILE           = $(BIST_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Floorplan
export CORE_UTILIZATION = 30

# Timing corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(BIST_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(BIST_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold past zero, because sign-off adds a 5% derate
export HOLD_SLACK_MARGIN = 0.1
