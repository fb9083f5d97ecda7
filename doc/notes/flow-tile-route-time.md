# Flow: with lane_cal hardened, the detailed route still runs far past the budget

**What failed.** With every lane_cal hardened as a tile and placed sixteen times, the flow fits in
memory, but its detailed routes alone take longer than the bench's 15 minutes, on four threads:

| level | instances | detailed route | first iteration | its violations | peak memory |
|---|---|---|---|---|---|
| tile | 5418 | 678 s, to 0 violations in six iterations | 144 s, 527 CPU s | 910 | 4.4 GB |
| top | 16 799 (16 tiles) | 3355 s, to 0 violations in seven iterations | 22 min 29 s, 88 CPU min | 2865 | 9.2 GB |
| tile, pipelined lanes (commit dbed0eb, machine shared) | 6872 cells | 1516 s, to 0 in four iterations | | 1333 | 3.2 GB |
| top, pipelined lanes (the same run) | 10 248 cells and 16 tiles | 3239 s, to 0 in five iterations | 23 min | 3289 | 10.5 GB |

Everything else is short. The tile takes 5 min from synthesis to global routing and its abstract, and
the top takes 7 min to global routing and 1 min to finish. The whole run took 82 min (tile 17 min,
top 65 min), of which the two detailed routes took 67 min. The top's second iteration took another
24 minutes, and the five after it about 6 minutes together.

**Cause.** As far as these two runs show, the detailed router's cost follows the wiring and ASAP7's
M1 and M2 shapes more than the cell count. In the tile, each pass over the die costs about 9 CPU minutes for 5000 cells, close to
the flat design's rate (note "Flow: the detailed route of d2d did not finish on the shared machine"),
and its 900 violations after the first pass (M2 end-of-line keep-out, shorts and spacing near the
cells' pins) need four more passes and a stubborn one. The top has few cells, but its 162 mm of wire
run from the die's edge to the inner tiles and over them on M6 and M7. Its 5500 cells and 1820 hold
buffers sit in 8.64 um channels, less the 2 um halos, where the first pass left 2865 violations, most
of them on M2. Its pin access runs twice, 80 s in global routing and 75 s in the detailed route.

**Fix.** Not found for the whole run. One pair of settings was tried on the tile alone, from
synthesis to its detailed route, in the work folder /tmp/h11/w3, on four threads:
`make ... DESIGN_CONFIG=flow/lane_cal/config.mk PLACE_DENSITY=0.50
CELL_PAD_IN_SITES_DETAIL_PLACEMENT=1 route`, against the run above (PLACE_DENSITY 0.65, no padding):

| tile | density 0.65, no padding | density 0.50, one site of padding |
|---|---|---|
| violations after the first pass | 910 | 744 |
| detailed route | 678 s, six iterations, 4.4 GB | 387 s, four iterations, 2.7 GB |
| pin access in global routing | 49 s | 12 s |
| global routing | 64 s | 30 s |
| synthesis to detailed route, wall | about 15 min | 9 min 53 s |
| worst setup slack at the slow corner after the clock tree | -1.162 ns | -1.235 ns |
| wire after global routing | 20.2 mm | 21.8 mm |

The spread placement costs 73 ps of setup slack after the clock tree and 8 % more wire, and it was
not taken through the finish. It halves the tile's route but does nothing for the top's, which is
four fifths of the time. The settings that we expect to matter at the top, none of them tried, are
wider channels or a lower density for the channels' cells. None of these eases the SDC, the derate
or the corners. Fewer hold buffers at the top would come from a tile whose inputs need less hold
time, which is a matter of the tile's clock tree and its input paths.
