# jesrange sequencer constraints

current_design jesrange_seq

# Clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# The NOR outputs of the winner cells and the clock buffer give edges of about 1 ns.
# The winner word passes a two-flop synchroniser and rst_n releases through one, so neither has a timed path.
set_input_transition 1 [get_ports {clk rst_n win[*]}]
set_false_path -from [get_ports {rst_n win[*]}]

# Outputs
set_output_delay 200 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
