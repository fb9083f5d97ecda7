# TILE ARRAY
# Lane l sits in column l mod 4 and row l div 4. The pitch of 51.84 um is a tile and a channel, a
# whole number of 0.432 um steps across and 2.16 um steps up, so every pin meets a track.
set pitch 51.84
set first 10.8
for {set lane 0} {$lane < 16} {incr lane} {
    set x [expr {$first + ($lane % 4) * $pitch}]
    set y [expr {$first + ($lane / 4) * $pitch}]
    place_macro -macro_name "g_lane\\\[$lane\\\].u_cal" -location [list $x $y] -orientation R0
}
