# Flow: the top's detailed route runs past the budget

**What failed.** With the lane hardened as a tile, the whole flow closes: run G6 (doc/flow.md, Run G)
routes tile and top to no violation with positive setup and hold slack at both corners. But it took
118.5 CPU-minutes against the flow's 40, and 94.5 of them are the top's detailed route: seven passes
of 24.5, 30.4, 11.7, 6.4, 0.3, 0.3 and 18.6 CPU-minutes, from 2 787 violations after the first pass to 0.
Everything else of the top takes 5 CPU-minutes, and the tile 14 to 18.

**Cause.** Not found in full. After the first two passes all but ten of the 593 violations left lay in
the channel between the rows, 60 % on M2 (end-of-line keep-outs, spacing, shorts), none in the rows
between the tiles and the die's edge, and no die pin sits in line with a power shape. The channel
carries about 180 mm of wire against 13 mm in a tile, most of it the sixteen tiles' scan results, codes
and read-back running to one place, the phase unit's and the register block's choice of lane. The
first pass's cost did not move with the channel's cells: spread to a density of 0.35 with a site of
padding (G7, 3 233 violations, 27.9 CPU-minutes), M2 and M3 given less capacity in the global route
(G8, 3 300, 26.8), or the channel widened by half (G9, 2 814, 24.9).

**Fix.** The shared phase unit and the read-back's choice of lane were taken out of the channel: each
lane does its own once-per-scan steps, and the reference and the read-back run along registered chains
from tile to tile (doc/logic.md, design review V1). With them the top routes 82 mm of wire (run H3)
instead of about 180 mm in the channel alone, and its first pass left 1 369 to 1 538 violations instead
of 2 800 to 3 300. Two more causes were found by timing the router on each clip of its first pass (Run H
in doc/flow.md): half of run H3's first pass went on the clips over the tiles, on M6 and M7 and on 134
hold buffers that the top put in the channel on the tiles' words, each a detour of about 80 um over a
tile. The top now routes on M2 to M5 only, and the tile takes its words' hold with 20 ps of margin more,
so that no word gets a buffer at the top. The top then took 39.7 CPU-minutes (run H6), and the whole
flow 52.7 to 55.3 (runs H6 and H8), against 94.5 for the detailed route alone before.

**Left.** The flow still misses its 40 CPU-minutes (budget_flow_time in signoff/pending). In run H6 all
but 7 of the first pass's 1 369 violations lie among the shared logic's own cells in the channel, 936 of
them on M2, and the first two passes take 29 to 31 CPU-minutes, where the budget leaves about 24 to the
top. Not tried yet: the four status bits sent along the chains and the per-lane write enables decoded in
the lane from a broadcast lane number (about 96 long nets less to the channel), and layers above M5 over
the channel only.
