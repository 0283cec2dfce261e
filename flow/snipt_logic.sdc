# ============================================================================
# snipt_logic.sdc   Clocks and crossings of the converter logic
# ============================================================================
current_design snipt_logic

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# The datapath clock is reference through the kit clock gate, which the timer
# follows without a generated clock.
create_clock -name divided   -period 3.8  [get_ports divided]
create_clock -name reference -period 25.0 [get_ports reference]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drive and load
# ----------------------------------------------------------------------------
# Every input comes from a kit buffer of the analog core or the pad ring, and
# every output drives one.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# Windows launched on the falling edge get the half period less this budget.
set_output_delay 5.0 -clock reference [all_outputs]

# ----------------------------------------------------------------------------
# Crossings and asynchronous inputs
# ----------------------------------------------------------------------------
# Every crossing keeps a bound, and none gets a hold check. The timer starts
# no path at an input without a delay, so these inputs get a zero delay that
# each bound below replaces.
set asynchronous_inputs [get_ports {reset_n enable calibrate started stopped}]
set frozen_inputs       [get_ports {q[*] q_half phase[*]}]

set_input_delay 0.0 -clock reference [concat $asynchronous_inputs $frozen_inputs]

# Pins that pass a two-flop synchroniser, and a reset that the sequencer releases safely
set_max_delay  25.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Divider bits and phases are frozen at least one reference cycle before the capture registers load them
set_max_delay  25.0 -ignore_clock_latency -from $frozen_inputs
set_false_path -hold -from $frozen_inputs

# The count is frozen with the ring, so the capture registers read it as a static word
set_max_delay  25.0 -ignore_clock_latency -from [get_clocks divided] -to [get_clocks reference]
set_false_path -hold -from [get_clocks divided] -to [get_clocks reference]

# The counter clear falls with arm, at least 128 tp (4.5 ns at ff) before the first divided edge
set_max_delay   3.8 -ignore_clock_latency -from [get_clocks reference] -to [get_clocks divided]
set_false_path -hold -from [get_clocks reference] -to [get_clocks divided]
