source /opt/signoff/sdc.tcl

set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# one D pin of the macro at its limit of 10 fF, the charge of a full 0 to VDDD edge over the
# swing. a row of the macro's sign-off holds every D pin to it at every corner, so no margin is added
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the macro's CLK must be balanced with this block's registers on one clock tree, so its
# edge is the mean clock arrival at them. D may change from that edge and must settle 550 ps after it
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {$clk_period - 0.55}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# inputs come straight from a user register on the same clock tree, with no logic between.
# its clock to output is 0.30 ns in the slow liberty, lightly loaded, and 0.4 ns leaves room for
# the wire. the shortest path is a flop's clock to output at the fast corner (0.127 ns in the
# fast liberty, lightly loaded) rounded down
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 0.4 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
