# The sixteen lane tiles, placed before the rest of the floorplan. Lanes 0 to 7 go left to right along
# the die's top edge, upright, and lanes 8 to 15 right to left along its bottom edge, turned half a
# turn, so that every tile's words and codes face the die's edge and its bottom edge faces the channel
# between the rows. The chains then run right along the top row, cross the channel at the right end
# and come back left along the bottom row, to end beside the shared logic and the die's side pins.
set pitch 38.88      ;# the tile's 36.72 um and a gap of 2.16 um
set x0 4.32
set y_bottom 4.32
set y_top 58.32      ;# a channel of 17.28 um above the bottom row's 41.04
set block [ord::get_db_block]
set placed {}
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isBlock]} continue
    if {![regexp {^g_lane\\?\[([0-9]+)\\?\]\.u_lane$} [$inst getName] -> lane]} {
        error "a tile that is no lane: [$inst getName]"
    }
    if {$lane < 8} {
        set x [expr {$x0 + $lane * $pitch}]
        place_macro -macro_name [$inst getName] -location [list $x $y_top] -orientation R0
    } else {
        set x [expr {$x0 + (15 - $lane) * $pitch}]
        place_macro -macro_name [$inst getName] -location [list $x $y_bottom] -orientation R180
    }
    lappend placed $lane
}
if {[lsort -integer $placed] ne {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}} {
    error "the tiles placed are lanes [lsort -integer $placed], not 0 to 15"
}
