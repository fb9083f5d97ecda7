# Lines of 2_floorplan.sdc as OpenROAD wrote it for d2d after the floorplan (make constraints), cut to a few ports
###############################################################################
# Created by write_sdc
###############################################################################
current_design d2d
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {clk}]
set_clock_uncertainty -setup 20.0000 clk
set_input_delay 30.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {reg_addr[0]}]
set_input_delay 300.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {reg_addr[0]}]
set_output_delay 0.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {reg_rdata[0]}]
set_output_delay 300.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {reg_rdata[0]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {sb_in[0]}]\
           [get_ports {sb_in[1]}]\
           [get_ports {sb_in[2]}]\
           [get_ports {sb_in[3]}]\
           [get_ports {sb_in[4]}]\
           [get_ports {sb_in[5]}]\
           [get_ports {sb_in[6]}]\
           [get_ports {sb_in[7]}]] 1000.0000
set_false_path -hold\
    -from [list [get_ports {sb_in[0]}]\
           [get_ports {sb_in[1]}]\
           [get_ports {sb_in[2]}]\
           [get_ports {sb_in[3]}]\
           [get_ports {sb_in[4]}]\
           [get_ports {sb_in[5]}]\
           [get_ports {sb_in[6]}]\
           [get_ports {sb_in[7]}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 4.0000 [get_ports {reg_rdata[0]}]
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_addr[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
