# pocnpath_ctrl constraints

set clk_period 20.0
create_clock -name clk_ctrl -period $clk_period [get_ports clk_ctrl]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ctrl]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ctrl]

# Propagate the clock once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_ctrl]
}

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Budgets outside the block. en and rst_n are asynchronous and trim is static, so
# their input paths only bound the first flop. Inputs arrive between 1 ns and 20%
# of the period after the edge, and outputs leave 20% of the period for the
# wiring into the analog blocks, with no hold time there.
set_input_delay -max [expr {0.2 * $clk_period}] -clock clk_ctrl $inputs
set_input_delay -min 1.0 -clock clk_ctrl $inputs
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk_ctrl [all_outputs]
set_output_delay -min 0.0 -clock clk_ctrl [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
