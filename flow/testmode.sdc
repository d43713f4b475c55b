# Test-mode logic, clocked by the tester
current_design testmode

create_clock -name clk -period 250 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# The tester moves load, sdi and rst_n 0 to 20 ns after the falling clk edge, and it
# samples sdo, flag and done on the next falling edge with 20 ns setup and 5 ns hold.
set tester_inputs [get_ports {rst_n load sdi}]
set_input_delay -clock clk -clock_fall -max 20 $tester_inputs
set_input_delay -clock clk -clock_fall -min 0 $tester_inputs
set_output_delay -clock clk -clock_fall -max 20 [all_outputs]
set_output_delay -clock clk -clock_fall -min -5 [all_outputs]

# CKOUT has no phase relation to clk, and the first synchroniser stage is there to take
# its metastability, so no path from osc is timed.
set_false_path -from [get_ports osc]
