# The lane tile: the word clock of the top, and budgets at its ports. Times in ps.
source $::env(DAEL_CLOCK_SDC)

# PORT BUDGETS
# The top takes 400 ps of the cycle outside every port: a broadcast from the sequencer's registers
# across the die, a code write through the register block's decode, a pin of the die, a chain's hop
# from the neighbouring tile. The tile keeps the other 600 ps. Counted from the tree's mean arrival
# once the tree exists, as at the top.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max 400 $inputs
set_input_delay {*}$outside -min 30 $inputs
set_output_delay {*}$outside -max 400 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The words and the user's data take their hold inside the tile, which is routed once: the tile holds
# them as if they changed 20 ps before its registers' clock. The top delivers them 30 ps after the
# tile's smallest insertion delay (flow/constraint.sdc), but it counts that delay at the fast corner
# for both corners, takes the derate on the clock's path to the tile's pin without credit and repairs
# hold to 20 ps, so at 5 ps here it put a hold buffer on most of them in the channel, a detour of
# 80 um over the tiles each (doc/flow.md, Run H).
set_input_delay {*}$outside -min -20 [get_ports {rx_in* user_tx*}]

# The chains take their hold inside the tile too, so that the top needs no hold buffer between two
# tiles of a row: the tile holds them as if they changed 5 ps after its registers' clock, where the
# neighbouring tile launches them from its own registers, a clock insertion delay past its pin.
set_input_delay {*}$outside -min 5 [get_ports {rb_in* ref_in*}]
