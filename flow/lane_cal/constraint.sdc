# Times in ps, capacitances in fF (the ASAP7 Liberty units).

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 20 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ON-CHIP VARIATION
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx4_ASAP7_75t_$::env(PRIMARY_VT_TAG) -pin Y [all_inputs -no_clocks]
set_load 4 [all_outputs]

# PORT BUDGETS
# Every port of the tile meets the top's logic on clk. The top spends 300 ps outside its own ports
# and needs about 100 ps more for its broadcast to sixteen tiles (a buffer tree across the die) or
# for its read multiplexer, so each side of a tile boundary is given 400 ps and the tile keeps
# 600 ps. Inputs come from registers (30 ps at the least), and rst_n is released on clk as at the
# top.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 400 [all_inputs -no_clocks]
set_input_delay {*}$outside -min 30 [all_inputs -no_clocks]
set_output_delay {*}$outside -max 400 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
