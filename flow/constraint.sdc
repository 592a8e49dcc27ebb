# torgm_ctrl constraints: 8 MHz bench clock, static code, asynchronous test_en

current_design torgm_ctrl

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# drivers and loads
# An enable output drives the gate inputs of one analog block, about one
# small buffer's input plus its wiring to the array.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# code and the enables
# code is set by the chip's configuration registers on this clock and then
# held, and the enables feed analog switches, so a fifth of the period is
# given on each side.
set code [get_ports {code[*]}]
set enables [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $code
set_input_delay -clock clk -min 0.0 $code
set_output_delay -clock clk -max [expr {0.2 * $period}] $enables
set_output_delay -clock clk -min 0.0 $enables

# test_en
# test_en comes from the tester with no relation to clk and only clears the
# flops. Its release passes the two-flop synchroniser, and the counter stays
# still until test_mode rises, so removal is not checked and recovery is
# held to a plain bound from the pin.
set test_enable [get_ports test_en]
set_input_delay -clock clk 0.0 $test_enable
set_max_delay -ignore_clock_latency 10.0 -from $test_enable
set_false_path -hold -from $test_enable

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
