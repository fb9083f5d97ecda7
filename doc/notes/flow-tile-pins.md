# Flow: the macro placer could not put the tiles' pins on the top's tracks

**What failed.** With the tile sized by utilisation (35.286 um square) and placed by the stock macro
placer, the top's macro placement stopped after 98 s with `[ERROR MPL-0005] Couldn't align pin
g_lane[11].u_cal/rx_word[1] from the RightWayOnGridOnly layer M5 with the track-grid`.

**Cause.** ASAP7's M2 to M7 allow wires on their tracks only. Both the tile and the top start their
tracks at the die's origin, so a tile's pins meet the top's tracks only where its origin lies on a
common step of the tracks of its pin layers, and only if its size is such a step too when it is
mirrored. 35.286 um is a whole number of neither the M5 pitch (0.048 um) nor the site (0.054 um).

**Fix.** The tile has a fixed size of 36.72 um square, which is 85 steps of 0.432 um across (the
lowest common multiple of the site and the M3 and M5 pitches) and 17 steps of 2.16 um up (rows, M2
and M4). Its pins stay on M4 and M5, the platform's default. The top places the sixteen tiles itself
(flow/tiles.tcl), unmirrored, in a 4 by 4 array on a pitch of 45.36 um, a whole number of both steps.
The macro placer's 98 s are saved as well.

With the lane pipelines the tile grew to 5871 cells, and it is now 43.2 um square (100 steps across,
20 up) on a pitch of 51.84 um, with the same rule.
