# ------------------------------------------------------------------------------
# config.mk   stock-flow design configuration of lubin_ctrl
# ------------------------------------------------------------------------------
# LUBIN_ROOT is the project's root and WORD_DELAY_SDC the word-input delays of
# the run, both set by benches/flow.py.

export PLATFORM           = asap7
export DESIGN_NAME        = lubin_ctrl
export DESIGN_NICKNAME    = lubin_ctrl

# ------------------------------------------------------------------------------
# Sources and constraints
# ------------------------------------------------------------------------------

export VERILOG_FILES      = $(LUBIN_ROOT)/rtl/asap7_clock_gate.v \
                            $(LUBIN_ROOT)/rtl/lubin_sync.sv \
                            $(LUBIN_ROOT)/rtl/lubin_gear.sv \
                            $(LUBIN_ROOT)/rtl/lubin_steps.sv \
                            $(LUBIN_ROOT)/rtl/lubin_table.sv \
                            $(LUBIN_ROOT)/rtl/lubin_search.sv \
                            $(LUBIN_ROOT)/rtl/lubin_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LUBIN_ROOT)/flow/lubin_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners: synthesis on the slow Liberty, repair and reports on both
# ------------------------------------------------------------------------------

export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# LVT cells: on the kit's default RVT cells the synthesised netlist had a
# register-to-register path of 2.19 ns at the slow Liberty corner
export ASAP7_USE_VT       = LVT

# No full and half adder cells: the timing repair after the clock tree
# stopped on the second output of one of them (ODB-1200).
export ADDER_MAP_FILE     =

# The floorplan's repair sees wire-load models and the unbuffered reset net,
# so it is skipped and timing is repaired from placement on.
export REMOVE_ABC_BUFFERS = 1
export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 10
