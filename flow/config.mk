# ----------------------------------------------------------------------------
# config.mk                    controller on sky130hd, stock ORFS flow
# ----------------------------------------------------------------------------
FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT     := $(patsubst %/,%,$(dir $(FLOW_FOLDER)))
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME        = sunretainsram_ctrl
export DESIGN_NICKNAME    = sunretainsram_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT)/rtl/sunretainsram_ctrl.sv
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The kit has no Liberty at 0.8 V, so the slow corner is its lowest-supply
# slow view.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1

# The kit's falling-edge flops are not used: a lone dfrtn_1 toggle flop on a
# 250 kHz clock never captured at sf 0 C and 0.8 V, where dfrtp_1 toggled.
export DONT_USE_CELLS    += sky130_fd_sc_hd__dfrtn_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
