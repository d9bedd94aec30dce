# ------------------------------------------------------------------------
# elvs_ctrl.sdc   constraints of the conversion control
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# clock
# ------------------------------------------------------------------------
create_clock -name clk -period 312.5 [get_ports clk]
set period [get_property [get_clocks clk] period]

set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The flow reads this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------
# drive, load and derates
# ------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------
# inputs
# ------------------------------------------------------------------------
# rst_n is released in the low phase of clk, so its budget counts from
# the falling edge.
set_input_delay -clock clk -clock_fall -max [expr {0.20 * $period}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min [expr {0.05 * $period}] [get_ports rst_n]

# The StrongARM evaluates from the falling edge and its slowest decision
# stays under 100 ns; its latch holds sa_high until the next evaluation.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports sa_high]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports sa_high]

# ss_trip changes at any time and is caught in one flip-flop. Its path
# only needs a bound on the wire to that flip-flop, and no hold check.
set_input_delay -clock clk 0.0 [get_ports ss_trip]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports ss_trip]
set_false_path -hold -from [get_ports ss_trip]

# ------------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------------
set_output_delay -clock clk -max [expr {0.20 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                     [all_outputs]
