set period 3906.25
set tester_max [expr {0.2 * $period}]

# CLOCK
create_clock -name clk -period $period [get_ports clk]
# Hold takes a smaller margin than setup. With 0.5 ns for both, the flow put a hold buffer on
# nearly every register path.
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# TESTER PORTS
# The tester drives rst_n, test and shift up to a fifth of the period after the clk rise and
# strobes sdo a fifth of the period before the next one. The minimum of 0 keeps hold honest.
set tester_inputs [get_ports {rst_n test shift}]
set_input_delay -max $tester_max -clock clk $tester_inputs
set_input_delay -min 0 -clock clk $tester_inputs
set_output_delay -max $tester_max -clock clk [get_ports sdo]
set_output_delay -min 0 -clock clk [get_ports sdo]

# BITSTREAM
# bs leaves the comparator's latch within about 30 ns of the clk rise at the slowest corner.
set_input_delay -max 100 -clock clk [get_ports bs]
set_input_delay -min 1 -clock clk [get_ports bs]

# LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {rst_n test shift bs}]
set_load 0.02 [get_ports sdo]
