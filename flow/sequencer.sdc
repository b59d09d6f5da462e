# ============================================================================
# sequencer.sdc  timing constraints of the phase sequencer
# ============================================================================

current_design sequencer

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 30 kHz phase clock. The phase register and the auto-zero flags use both
# edges, so every register-to-register path between the two halves of the
# register is a half-period path.

set clock_period 33333.333

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.10 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set asynchronous_inputs [get_ports {rst_n mode[*]}]
set switch_outputs      [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $asynchronous_inputs
set_load 0.02 $switch_outputs

# rst_n and mode come from the tester with no timing to clk and each enters
# a two-flop synchroniser, so they keep a bound on their wire and no hold
# check.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# The switch outputs drive the analog switch drivers, which take no clock.
# They are timed to the clock edge that starts each boundary, so the whole
# tap line is bound to settle inside a half-period.
set_output_delay 0.0 -clock clk $switch_outputs
