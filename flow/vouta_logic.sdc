# Vouta output logic constraints

set period 12.5
set budget [expr {0.2 * $period}]

# Clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# Comparator outputs
# C and F hold each decision until the next falling clk edge, and clear just after it.
# The delay bench measures both edges at the clk pin at 1.71 V: the clear comes 0.205 ns
# after the falling edge at ff, 85 C, and the latest decision 4.813 ns after it at ss,
# -40 C, 12.5 mV from a threshold. The early bound of 0.15 ns leaves room for the faster
# clear at 1.89 V. Both delays are referenced to the falling edge, so the rising edge
# that captures sits inside the window with the tree's latency to spare.
set comparators [get_ports {coarse[*] fine[*]}]
set_input_delay -max 5.0 -clock clk -clock_fall $comparators
set_input_delay -min 0.15 -clock clk -clock_fall $comparators

# Control inputs
# rst_n and start come from registers on clk outside the block, so each gets a fifth of
# the period. The early bound of zero leaves hold to repair.
set control [get_ports {rst_n start}]
set_input_delay -max $budget -clock clk $control
set_input_delay -min 0.0 -clock clk $control

# Outputs
# cal and the trims switch the comparators' trim inputs, and must settle within a fifth
# of the period like code, ready and error, which go to registers on clk.
set_output_delay -max $budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
