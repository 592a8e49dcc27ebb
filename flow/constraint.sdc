# torgm_ctrl constraints: 8 MHz bench clock, static code, asynchronous test_en and cal_en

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

# code and the outputs
# code is set by the chip's configuration registers on this clock and then
# held, and the outputs feed analog switches, so a fifth of the period is
# given on each side. strobe is clk through the clock gate and is timed as
# an output like the stimulus, whose edges it follows by one clock. The
# gate's enable has the clock-gating check of the kit cell.
set code [get_ports {code[*]}]
set outputs [all_outputs]
set_input_delay -clock clk -max [expr {0.2 * $period}] $code
set_input_delay -clock clk -min 0.0 $code
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# decision
# The comparator's latch answers within a few ns of a strobe, and the
# controller reads it at the next rising edge, so half the period is
# allowed. It moves only after a strobe, at an edge at which no flop takes
# it, so hold is not checked.
set decision [get_ports decision]
set_input_delay -clock clk -max [expr {0.5 * $period}] $decision
set_input_delay -clock clk -min 0.0 $decision
set_false_path -hold -from $decision

# test_en and cal_en
# Both come with no relation to clk and clear their flops asynchronously.
# A release passes a two-flop synchroniser, and nothing that it clears moves
# before the synchroniser's output rises, so removal is not checked and
# recovery is held to a plain bound from the pin.
set asynchronous [get_ports {test_en cal_en}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency 10.0 -from $asynchronous
set_false_path -hold -from $asynchronous

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
