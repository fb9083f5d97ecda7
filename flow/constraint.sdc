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
# Every port but the sideband meets a register of the neighbouring block on this clock, so the
# outside takes 30 % of the cycle, counted from the tree's mean arrival once the tree exists. The
# register bus is registered on its way in and its read data on the way out, and each lane registers
# its received word, so those ports reach a flip-flop through no more than its reset gate. The strap
# leader is static and is timed like the bus, which costs nothing.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set synchronous [get_ports {leader reg_addr* reg_wdata* reg_we zcal_cmp rx_word* user_tx*}]
set_input_delay {*}$outside -max 300 $synchronous
set_input_delay {*}$outside -min 30 $synchronous
set_output_delay {*}$outside -max 300 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# RESET
# rst_n is asserted at any time: it clears d2d's two-flop synchroniser and, through one gate, the
# synchronous reset of every other register. Its release reaches those registers only through the
# synchroniser, whose paths are timed from its flip-flop, so the pin's own paths are not.
set_false_path -from [get_ports rst_n]

# SIDEBAND
# sb_in comes from the partner die on its own clock and meets a two-flop synchroniser (seq), so it
# gets a bound of one cycle instead of a budget, and no hold check.
set_max_delay 1000 -ignore_clock_latency -from [get_ports sb_in*]
set_false_path -hold -from [get_ports sb_in*]
