# Test sequencer timing

# Keep this line ahead of the clock, because the platform takes ABC's target period from it.
set clk_period 20
set io_share 0.2

# Tester strobe, 50 MHz at most
create_clock -name strobe -period $clk_period [get_ports strobe]
set_clock_uncertainty -setup 0.2 [get_clocks strobe]
set_clock_uncertainty -hold 0.05 [get_clocks strobe]

# Propagate the clock once the tree exists, because repair and the final timing read this file again after it.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate cells and nets by 5 percent
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Tester and level shifter models
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Input budgets, including test
# test is the asynchronous reset. The tester moves it between strobes, so its delay against strobe times the
# recovery and removal checks at the registers.
set inputs [all_inputs -no_clocks]
set_input_delay -clock strobe -max [expr {$io_share * $clk_period}] $inputs
set_input_delay -clock strobe -min 0 $inputs

# Output budgets
# The paths from the pins straight to the outputs (codes outside test mode, tbuf_en) pass no register, so
# they are timed between both budgets and bounded to 60 percent of the period.
set_output_delay -clock strobe -max [expr {$io_share * $clk_period}] [all_outputs]
set_output_delay -clock strobe -min 0 [all_outputs]
