# ============================================================================
# config.mk  OpenROAD flow settings of the phase sequencer
# ============================================================================
# PROJECT_ROOT is set by flow/run.py, which also points WORK_HOME at its own
# run folder so that the flow writes nothing into its installation.

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/sequencer.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# Both Liberty corners lie outside the supply and temperature range of the
# specification (1.71 V to 1.89 V, -20 C to 85 C): 1.60 V at 100 C is the
# slowest view of the tap cell in the kit, 1.95 V at -40 C the fastest.

LIBERTY_HOME := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_HOME)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_HOME)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and repair
# ----------------------------------------------------------------------------
# A fixed die rather than a utilisation, because the kit's power grid needs
# room for its met4 and met5 straps around a block of a few hundred square
# microns.

export DIE_AREA          = 0 0 100 100
export CORE_AREA         = 10 10 90 90
export PLACE_DENSITY     = 0.50
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Tap cells marked dont_touch right after synthesis, before the floorplan
# step removes buffers.
export POST_SYNTH_TCL    = $(PROJECT_ROOT)/flow/keep_taps.tcl
