# The tile's pins, before the flow's pin placer runs. Words and codes go to the top edge, which the top
# turns to face the die's edge, where the transmitter, the slicers and the user's data are. The two
# chains come in on the left edge and leave on the right, so that a tile's outputs face its neighbour's
# inputs across the gap between them. The sequencer's broadcast, the writes and the status go to the
# bottom edge, which faces the channel of shared logic between the rows of tiles.
set outer {}
set chain_in {}
set chain_out {}
set inner {}
foreach bterm [[ord::get_db_block] getBTerms] {
    set name [$bterm getName]
    if {[$bterm getSigType] in {POWER GROUND}} continue
    if {[regexp {^(tx_word|mid|rx_in|user_tx|user_word|rc|eg|ofs|ofs_s|trim_even|trim_odd|ph|ckofs|ckofs_s)(\[|$)} $name]} {
        lappend outer $name
    } elseif {[regexp {^(rb|ref)_in(\[.*)$} $name -> chain bit]} {
        lappend chain_in $name
        lappend chain_out ${chain}_out$bit
    } elseif {![regexp {^(rb|ref)_out\[} $name]} {
        lappend inner $name
    }
}
puts "dael pins: [llength $outer] on the top edge, [llength $chain_in] in on the left and out on the\
    right, [llength $inner] on the bottom edge"

# Top and bottom edges take their pins on M5, the sides on M4 (IO_PLACER_V, IO_PLACER_H). Each chain
# output sits level with its input, so that a hop is one straight wire between two tiles of a row.
set_io_pin_constraint -pin_names $outer -region top:*
set_io_pin_constraint -pin_names $inner -region bottom:*
set_io_pin_constraint -pin_names $chain_in -region left:*
set pairs {}
foreach input $chain_in output $chain_out { lappend pairs $input $output }
set_io_pin_constraint -mirrored_pins $pairs
