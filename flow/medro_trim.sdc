# medro_trim constraints

# Constrain clk_out at 100 ns, ten times tighter than its 1 us, so that the fastest trim
# code at the fast corner and the oscillator's jitter stay well inside the budget.
set period 100.0
create_clock -name clk_out -period $period [get_ports clk_out]
set_clock_uncertainty -setup 1.0 [get_clocks clk_out]
set_clock_uncertainty -hold 0.05 [get_clocks clk_out]

# Budget the radio's inputs and the trim pins at a fifth of the period
set_input_delay  [expr {0.2 * $period}] -clock clk_out [delete_from_list [all_inputs] [get_ports clk_out]]
set_output_delay [expr {0.2 * $period}] -clock clk_out [all_outputs]
set_load 0.02 [all_outputs]
