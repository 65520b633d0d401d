# ==============================================================================
# mountfold_logic.sdc  encoder and wake-up counter constraints
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period 100.0 [get_ports clk]

# jitter of CLK
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# CLK comes straight from the macro's pin with 0.5 ns edges, and PD is given
# the same
set_input_transition 0.5 [get_ports {clk pd}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Comparator outputs
# ------------------------------------------------------------------------------
# D is decided by the comparators' latch, strobed by LATCH just after CLK falls
# (1 ns after P1), so D is budgeted to settle 10 ns after the falling edge.
set_input_delay -clock clk -max 60.0 [get_ports {d[*]}]

# D is cleared only when P1 rises, a phase gap (over 1 ns at every corner)
# after CLK rises, so it holds for at least 1 ns after the capturing edge.
set_input_delay -clock clk -min 1.0 [get_ports {d[*]}]

# The SR output's stacked pull-up is weaker than any kit cell, so the smallest
# inverter stands in for it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {d[*]}]

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------
# PD is asynchronous and its release reaches READY only through the two-stage
# synchroniser, so its removal checks are dropped. Its delay to each register
# is bounded instead, so that the registers leave reset close together. The
# zero input delay only gives that bound a start.
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# ------------------------------------------------------------------------------
# Outputs to the chip's logic
# ------------------------------------------------------------------------------
# The chip's logic takes CODE and READY on the next CLK rise. Half a period is
# left for the route and its setup, so it may take them on CLK falling as well.
set_output_delay -clock clk -max 50.0 [get_ports {code[*] ready}]

# The chip's registers may see CLK up to 1 ns after this macro does, so CODE
# and READY must hold for 1 ns after the edge.
set_output_delay -clock clk -min -1.0 [get_ports {code[*] ready}]

# a route to the chip's logic and one gate input
set_load 0.02 [get_ports {code[*] ready}]
