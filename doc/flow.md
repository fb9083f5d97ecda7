# Standard-cell flow

The logic goes through the stock OpenROAD flow (ORFS) on its asap7 platform, from the RTL in rtl/ to a
routed layout, in two levels. The lane is hardened once as a tile (flow/lane/config.mk) and placed
sixteen times by the top d2d (flow/config.mk, BLOCKS = lane), which places the shared logic between the
tiles and routes the whole; what the two configurations share is in flow/common.mk. flow/run.sh calls the flow's Makefile with a work folder of our own; the
top's make hardens the tile first, writes its abstract (LEF, and Liberty at the typical, slow and fast
corners) and then runs the top. ORFS itself is never edited or copied. The run ends with the top's
finish step, which writes 6_final.odb and 6_final.gds under the work folder. Two benches run the script
from scratch and read the flow's own reports back: `flow` runs the whole flow, tile and top, and
`constraints` stops after the tile's floorplan.

| command | does |
|---|---|
| `flow/run.sh [WORK_HOME] [CORES] [TARGET...]` | the stock flow into WORK_HOME (default build/flow, 4 threads), target `finish`; FLOW_CONFIG=flow/lane/config.mk runs the tile alone |
| `python3 -m dael.flow_bench [--out DIR] [--cores N]` | the bench `flow`: a fresh run of tile and top into DIR ($SIGNOFF_DIR, else build/flow), then its figures |
| `python3 -m dael.constraints_bench [--out DIR] [--cores N]` | the bench `constraints`: the tile's synthesis and floorplan into DIR ($SIGNOFF_DIR, else build/constraints), then the period and derate |
| `make flow` | the bench `flow` into build/flow, then doc/plots/flow_layout.png from its GDS |
| `make constraints` | the bench `constraints` into build/constraints |

Both benches run the flow on as many threads as the cores that they may use, at most four (a taskset
of two cores gives two), unless `--cores` or FLOW_CORES names a number. The flow maps to the platform's LVT
cells (ASAP7_USE_VT = LVT), the devices of the rest of the project.

## Floorplan

| level | die | core | placement |
|---|---|---|---|
| tile (lane) | 36.72 um square (136 rows) | 1.08 um inside the die, for the tile's power ring | density 0.5, a site of padding on each side of a cell in detailed placement; routed on M2 to M5 only |
| top (d2d) | 317.52 um by 99.36 um | 2.16 um inside the die | two rows of eight tiles 2.16 um apart (flow/tiles.tcl); a channel of 17.28 um between the rows for seq, regs and zcal_ctl, at density 0.5; routed on M2 to M5 only |

The tile's words, codes and user data sit on its top edge, on M5. The two chains enter on its left
edge (rb_in, ref_in) and leave on its right edge (rb_out, ref_out) on M4, each output level with its
input, and everything else (the sequencer's broadcast, the writes, the status) sits on its bottom edge
on M5 (flow/lane/pins.tcl). Lanes 0 to 7 stand upright in the top row, left to right, and lanes 8 to 15
are turned half a turn (R180) in the bottom row, lane 8 at the right end, so every tile's top edge
faces the die's edge and its bottom edge the channel. The chains then run right along the top row,
cross the channel at the right end and come back left along the bottom row, and lane 15's outputs end
at the left end beside the shared logic and the die's side pins; each hop is a straight M4 wire across
the 2.16 um gap. place_macro moves the turned row 24 nm up and right, half the M4 and M5 pitch, so
that its pins sit on the top's tracks.

The top places each die pin of a tile's word, code or user data straight across from the tile's own
pin, on the same layer (flow/top_pins.tcl), and the rest of its pins on the die's left edge beside the
channel, where the flow's pin placer puts them; those ports take no buffer of their own
(DONT_BUFFER_PORTS). No row lies between a tile and the die's edge (the flow keeps rows 2 um clear of a
tile), so a buffer on such a pin's net lands in the channel. The tile's grid is the platform's block
grid (M1 and M2 rails, an M4 and M5 ring, M5 stripes); the top's is the platform's grid for blocks (M5
and M6 stripes and ring), which straps the tiles on M6. The top routes no signal above M5: its nets
run in the channel, the gaps between the tiles and the rows to the die's edge, and the detailed
router's work over the tiles grows with the layers it holds there (Run H).

## Constraints

flow/clock.sdc holds what the two levels share, in ps and fF, the units of the ASAP7 Liberty files: one
clock, `clk`, at 1000 ps, with 20 ps of setup uncertainty for the clock's jitter, and a derate of 5 % on
cell and net delays, early (0.95) and late (1.05), at both corners. flow/constraint.sdc (the top) and
flow/lane/constraint.sdc (the tile) each source it. The flow copies an SDC before it reads it, so each
configuration names the shared file by its path (DAEL_CLOCK_SDC), and ABC's delay target is read from it.

At the top:

| ports | constraint | why |
|---|---|---|
| reg_addr, reg_wdata, reg_we | input delay 300 ps max, 30 ps min | from a register of the neighbouring block on clk, which keeps 30 % of the cycle; regs registers them at the pins |
| rx_word, user_tx | the same, counted from the tile's registers (below) | from a register beside the tile; each lane registers its received word at the pins |
| zcal_cmp | the same | from a register on clk |
| leader | the same | a strap, static from power-up; timing it costs nothing |
| rst_n | false path | asserted at any time; its release reaches the registers only through the synchroniser, whose paths are timed from its flip-flop |
| every output | output delay 300 ps max, 0 ps min; a tile's words, codes and user data counted from the tile's registers | each goes to a register on clk; reg_rdata leaves a register in regs |
| sb_in | max delay 1000 ps without clock latency, no hold check | from the partner die on its own clock, into the two-flop synchroniser in seq |
| inputs, outputs | BUFx4 driver of the platform's VT, 4 fF load | a register bank's neighbour |

The port delays count from the mean clock arrival at the registers between the rows once the tree is
built (at_mean_arrival from signoff's sdc.tcl), so the insertion delay of the tree is not charged to the
ports. A tile's words, codes and user data are taken or launched by registers inside the tile, one
clock insertion delay of the tile past its clock pin, and their neighbours sit beside the tile on the
same branch of the tree, so once the tree is built their budgets count from the tile's clock pin plus
the tile's smallest insertion delay, which the flow reads from the tile's fast abstract
(min_clock_tree_path). Before the tree they count from the clock port.

In the tile, every port takes 400 ps of the cycle outside, counted from the mean arrival at the tile's
registers: a broadcast from seq's registers across the die, a code write through regs' decode, a pin of
the die, a hop of a chain from the neighbouring tile. The tile takes the hold of its words, its user
data and its chains inside, since it is routed once:

| ports | minimum input delay | why |
|---|---|---|
| rx_in, user_tx | -20 ps | the top delivers them 30 ps after the tile's smallest insertion delay, but counts that delay at the fast corner for both corners, charges the derate on the clock's path to the tile's pin and repairs hold to 20 ps; at 5 ps the top put a hold buffer in the channel on 134 of them, each a detour of about 80 um over a tile (Run H) |
| rb_in, ref_in | 5 ps | launched by the neighbouring tile's registers, one insertion delay past its clock pin; the top needs no hold buffer on a hop |
| the rest | 30 ps | as at the top |

## Corners and repair

Synthesis maps at the slow corner (CORNER = WC) with ABC's area script. Every later step times two
corners in one session:

| corner | Liberty | process, supply, temperature |
|---|---|---|
| slow | $(WC_NLDM_LIB_FILES), LVT | SS, 0.63 V, 100 C |
| fast | $(BC_NLDM_LIB_FILES), LVT | FF, 0.77 V, 25 C |

The clock tree step builds the tree without its own timing repair (SKIP_CTS_REPAIR_TIMING = 1), and
flow/post_cts.tcl then sets `::clock_tree_built`, sources the SDC again so that the port budgets follow
the tree, repairs setup and then hold at both corners, and legalises the placement. In the tile setup
and hold are repaired to a margin of 20 ps (SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN), so that the detailed
route's own extraction keeps them positive, since the routed tile is timed again only through its
abstract; at the top hold is repaired to 20 ps too. Adders are left to ABC (ADDER_MAP_FILE empty), because hold
repair stops on a half adder in this OpenROAD (note "Flow: hold repair stopped on a half adder").
report_metrics is skipped at every step (SKIP_REPORT_METRICS).

After the route, flow/corner_report.tcl runs in the flow's own final session, on 6_final.odb with the
SPEF of the flow's extraction (OpenRCX) read. It writes the period of clk and the worst setup and hold
slack of each corner, derate in force, to dael_corners.rpt in the reports folder, with the size of the
standard cells. It also writes the constraints as the session holds them (write_sdc) to
dael_final.sdc.

## Benches

The bench `flow` prints the flow's figures, each the worse of tile and top (the tile's route violations
added to the top's), and the same figures of each level under top_ and tile_:

| figure | read from |
|---|---|
| period_ns | the period of clk in the final session of each level |
| derate_pct | the smallest early and late derate on cells and nets in each level's dael_final.sdc; every one of the four must be there |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | the worst slack at each corner; recovery and removal count as setup and hold |
| route_violations | detailedroute__route__drc_errors, the detailed router's own count (logs/.../5_2_route.json), of tile and top |
| cells, cell_area_um2 | the routed standard cells of the top and of every tile that it places, fillers, decaps and taps left out |
| top_cells, tile_cells, tiles | the routed cells of each level, and the tiles that the top places |
| core_area_um2, utilisation_pct | the top's core, and the share of it that those cells take |
| wall_s, cpu_s | the bench's wall time, and its own and its children's CPU time (getrusage) |

The bench `constraints` runs the tile's synthesis and the first step of its floorplan
(initialize_floorplan, which writes the SDC that OpenROAD holds with write_sdc), the first steps of the
whole flow, then stops: macro placement, taps and the grid change no constraint. The tile's SDC sources
the same clock and derate (flow/clock.sdc) as the top's. It reads
results/asap7/d2d_lane/base/2_floorplan.sdc, the copy of that SDC that the flow's later steps load, and
prints:

| figure | read from |
|---|---|
| period_ns | the one create_clock of clk, in the Liberty's ps |
| derate_pct | as in the bench `flow` |
| cells, flip_flops | the lane's cells and flip-flops after the flow's synthesis (synth_stat.txt) |
| wall_s, cpu_s | as in the bench `flow` |

A failed flow step, a time-out (for `flow` 40 minutes on four threads or more, 53 on three and 80 on two
or one; for `constraints` 9 minutes, scaled the same way; `--timeout-s` overrides it), a missing
report of either level, a slack of OpenSTA's infinity (no path timed), a clock that is missing, defined
twice or has no readable period, a time unit other than ps, a top that places no tile, or a line that
can't be parsed makes either bench exit with status 1 and a message. Each run deletes the folders of
both levels under the work folder first. tests/test_flow_bench.py and tests/test_constraints_bench.py
test the parsers on the snippets tests/cases/flow_*, tests/cases/synth_stat_lane.txt (the lane's
synthesis report of a run of this flow) and tests/cases/constraints_floorplan.sdc.

## Results

Run H, the flow of this tree, in which the tiles talk only to their neighbours, is recorded after run
G, the tile flow of the lockstep logic with a shared phase unit, and the earlier runs A to F, which are
of earlier RTL and of the flat flow.

With the settings of flow/config.mk, every path of the shared-engine RTL meets 1 GHz at both corners
after the clock tree and its repair (placement parasitics), and with the scan units after global
routing too (run E). The flat flow is far outside its budget of 20 minutes and 40 CPU-minutes on four
threads, though, because the RTL synthesises to 60 065 cells (75 930 before the scan units) where
12 000 were planned (note "Flow: the shared-engine logic is six times the planned size"), and no run of
it reached a routed layout. Every run below used the flow files of this work tree on
four threads, niced, in a work folder of its own, on a machine that the logic bench's Verilator runs
shared (load average 4 to 8 on 8 cores, and 10 to 12 during run D).

### Runs

| run | RTL | command | end |
|---|---|---|---|
| A | commit c18cd74 with d2d's reset gating from the work tree (committed in 5f2f9ef) | `python3 -m dael.flow_bench --out DIR` | stopped by the bench's time-out of 1500 s in global routing |
| B | commit 5f2f9ef | `flow/run.sh DIR 4 finish GPL_TIMING_DRIVEN=0 SKIP_INCREMENTAL_REPAIR=1` | stopped by hand after synthesis (79 955 cells), for the RTL of commit 897dcf5 |
| C | commit 897dcf5 | the same as B | stopped by hand in the detailed route, at 15.1 GB, to keep the machine's memory |
| D | commit ac8f8ef | `signoff sim signoff/dael.toml flow --corner tt` | stopped by the bench's time-out of 1500 s in global routing |
| E | commit dbce52f (the scan units) | `python3 -m dael.flow_bench --out DIR --cores 4 --timeout-s 4200` | stopped by hand in the detailed route's first iteration, at 14.4 GB (below) |

Run E is the RTL of the scan units (commit dbce52f, 60 065 cells after synthesis), with the settings
of flow/config.mk: `python3 -m dael.flow_bench --out DIR --cores 4 --timeout-s 4200`, niced, while a
release check of the same commit ran beside it (load average 13 to 15 on 8 cores). It was stopped by
hand in the detailed route's first iteration, at 20 % with no violation yet and 14.4 GB, after
55 min 30 s, so that the machine's memory held for the release check.

| step | E: wall | E: CPU |
|---|---|---|
| synthesis (Yosys, ABC area script) | 2 min 27 s | 2.7 min |
| floorplan, taps, grid | 55 s | 1.1 min |
| global placement (pins, then cells), resizing, detailed placement | 7 min 0 s | 10.5 min |
| clock tree and repair (flow/post_cts.tcl) | 2 min 25 s | 4.2 min |
| global routing | 19 min 25 s | 67.3 min, of which pin access 15 min 10 s and 59.1 min |
| detailed routing | stopped after about 17 min: pin access 15 min 3 s and 58.7 min, track assignment 24 s, then 20 % of the first iteration | |

Every path met 1 GHz at both corners after the clock tree and its repair (no setup violation; 1 037 hold
buffers to +20 ps), and again after global routing with its parasitics: no setup violation, the flow's
own report of clk's slack +10.7 ps, 69 more hold buffers, no overflow, 412 mm of wire on 60 015 nets.
The steps before routing took 13 min and 18.5 CPU-minutes, against the 20 minutes and 40 CPU-minutes of
the whole flow; each of the two pin accesses alone took about 59 CPU-minutes. The detailed route's
memory had reached 14.4 GB at 20 % of its first pass, close to run C's 15.1 GB with a quarter more
cells, so the route's memory did not shrink with the cell count.

Runs B and C turn timing-driven placement and the repair after global routing off on the command
line, to find out how much time the stock settings cost. flow/config.mk keeps both on.

| step | A: wall | A: CPU | C: wall | C: CPU | D: wall | D: CPU |
|---|---|---|---|---|---|---|
| synthesis (Yosys, ABC area script) | 3 min 58 s | 4.4 min | 4 min 10 s | 4.5 min | 4 min 25 s | 4.6 min |
| floorplan, taps, grid | 1 min 5 s | 1.4 min | 1 min 0 s | 1.3 min | 1 min 14 s | 1.5 min |
| global placement (pins, then cells) | 9 min 36 s | 14.2 min | 3 min 26 s | 4.6 min | 8 min 42 s | 13.0 min |
| repair_design, detailed placement | 2 min 45 s | 3.3 min | 2 min 6 s | 2.7 min | 2 min 55 s | 3.4 min |
| clock tree and repair (flow/post_cts.tcl) | 2 min 56 s | 5.3 min | 6 min 12 s | 18.0 min | 3 min 10 s | 5.7 min |
| global routing (pin access about 16 min) | stopped after about 4.5 min | | 17 min 9 s | 63.8 min | stopped after about 4.5 min | |
| detailed routing | | | stopped after 22 min 42 s: pin access and track assignment 15 min 45 s, then 20 % of the first iteration in 6 min 54 s | | | |
| whole run | 25 min (time-out) | | 57 min 12 s (stopped) | 95 min before the detailed route | 25 min (time-out) | |

Synthesis gave 81 694 cells (12 419 flip-flops) in run A, 75 930 cells (11 385 flip-flops) in run C
and 75 643 cells (11 385 flip-flops) in run D. After the clock tree, with placement parasitics:

| run | failing setup endpoints before repair | worst setup slack after it | hold buffers |
|---|---|---|---|
| A | 20 | +4.8 ps | 1006 |
| C, placed without timing | 6054 | -27 ps, 33 endpoints left (-29 ps once the placement was legalised) | 985 |
| D | 74 | +49.5 ps | 911 |

Hold is repaired to +20 ps in all three. Timing-driven placement costs 5 to 6 minutes of wall time and
8 to 10 CPU-minutes here, and without it the setup repair takes 12 CPU-minutes more and does not close.

The detailed route of run C held 8.5 GB at 10 % of its first iteration and 15.1 GB at 20 %, on a
machine of 23 GB that the logic bench shared, so it was stopped before it could run out of memory. The
flat d2d of the per-lane engines met the same wall (note "Flow: the detailed route of d2d did not
finish on the shared machine"). No run of this RTL reached a routed layout, so the bench's rows have no
figure from it. The picture of the tile flow of commit 751cf49 (doc/plots/flow_layout.png) was removed with
that RTL, so the datasheet shows no routed layout until a run of this RTL finishes.

Every path that failed in run C after the clock tree starts at rst_n. The pin gates the synchronous
reset of every register (d2d's rst_core_n), so its 300 ps budget is followed by a buffer tree across
the die to 11 385 flip-flops. At the slow corner the worst one, to u_seq.pu[3], passes ten cells
(an input buffer, the gate's inverter and NOR2, six buffers of the reset tree and the OA211 of the
register's enable) and misses by 29 ps. The other failing endpoints are the eye registers of one
lane's scan tracker (-16 ps) and the engine's pass_op (-13 ps), on the same net. The worst
register-to-register path, from u_engine.pass_lane to u_engine.s1, meets with 7 ps.

### Run G: tile and top closed, the top's detailed route too slow

Run G is the tile flow of the lockstep logic with its shared phase unit (commits 16cbff2 to 0c0b05f),
with the RTL changed on the way so that the tile closes 1 GHz. Each attempt ran `flow/run.sh W N finish`
(with FLOW_CONFIG=flow/lane/config.mk for the tile alone) in a work folder of its own on a copy of the
work tree, on a machine that the logic bench and other runs of the flow shared (load average 4 to 8 on 8
cores), so the times are upper bounds of an idle machine's.

| attempt | change | tile: setup slow / fast, hold slow (ns) | top |
|---|---|---|---|
| G1 | the tile configuration of run F rebuilt (RTL as run F) | -0.0188 / +0.4196, +0.0239, 0 route violations, 7 min 27 s and 19.8 CPU-minutes on 4 threads | not run |
| G2 | codes held in two's complement in the lane; each lane answers the bus's read-back of its own codes (rd_field, rd_data) | -0.0396 / +0.0667, +0.0211: the read-back's path through the tile took the fast corner's slack too, so rd_field and rd_data got budgets of 250 ps outside each | the lane's localparam broke the top's synthesis (it moved to dael_pkg as EVEN_BITS), then the top's pin script found sixteen tiles on clk; once mended, the clock-tree step stopped at the flow's limit of hold buffers (1 504), since the tile's clock pin is reached about 15 ps after the registers between the rows and the tile's registers sit another 53 to 107 ps inside, and setup missed by 0.246 ns from a tile's scan result through the phase unit's lane choice and centre to its write |
| G3 | the knob's code and range taken with the broadcast, the count's zero test registered; the phase unit reads the visited lane into a register and writes a cycle later | -0.0014 / +0.3261, +0.0196 (7 min 39 s, 18.9 CPU-minutes); with setup repaired to 20 ps margin -0.0239 | ports that face a tile count from the tile's registers (Constraints): setup met after the clock tree (+0.0001 ns), but still 1 327 hold buffers at a margin of 20 ps and the step stopped; at 5 ps, 901 hold buffers, setup +0.0013 ns after global routing, then the detailed route's first pass took 31 min 51 s of CPU (8 min 15 s on 4 threads) and left 2 964 violations; stopped by hand in the second pass |
| G4 | the step's operations decoded with the broadcast, one flag each, and the scan's operation registered | -0.0184 / +0.3183, +0.0237 (7 min, 15.9 CPU-minutes on 3 threads): the worst paths moved to the code registers, from the argument through the search's upper end and clamp | not run |
| G5 | the step's new code and failure registered and written a cycle later | +0.0079 / +0.3355, +0.0215, 0 route violations; 3 841 cells and 322 flip-flops after synthesis, 4 221 routed; 10 min 47 s and 23.9 CPU-minutes on 3 threads, 16.8 of them in the detailed route | below |
| G6 | the words' hold taken inside the tile (flow/lane/constraint.sdc), and the top's hold margin back to 20 ps: the settings of flow/config.mk and flow/lane on commit 24c496a | +0.0075 / +0.3362, +0.0215, 0 route violations, 4 295 cells routed; 18.2 CPU-minutes | 186 hold buffers; routed to 0 violations: setup +0.0141 / +0.2918 ns, hold +0.0354 / +0.0272 ns at slow / fast, 6 435 cells; 99.6 CPU-minutes, 94.5 of them in the detailed route |
| G7 | G6 with a site of padding in both levels' detailed placement, the top's cells spread to 0.35, and the top's side pins split between left and right | +0.0143 / +0.3351, +0.0186, 0 route violations; 5 min 29 s and 14.1 CPU-minutes on 4 threads of an otherwise idle machine | 399 hold buffers; the detailed route's first pass 27.9 CPU-minutes and 3 233 violations; stopped |
| G8 | G7's top with M2 and M3 given less capacity in the global route (adjustment 0.6 and 0.5 against the platform's 0.25) | G7's | 380 hold buffers; first pass 26.8 CPU-minutes and 3 300 violations; stopped |
| G9 | G7's top with the channel widened from 17.28 to 25.92 um | G7's | 290 hold buffers; first pass 24.9 CPU-minutes and 2 814 violations; stopped |

Every RTL change of G2 to G5 passes the logic bench (failures 0 of 19 cases, bring-up 30 341 cycles, one
more than before for the phase unit's register) and the reset bench (0 unknown outputs), and Verilator's
lint is clean. G6 is the first routed layout of the lockstep logic that meets every row of the flow: in the bench's
terms (python3 -m dael.flow_bench's parser read on G6's work folder), period_ns 1.0000, derate_pct 5.00,
setup_slack_slow_ns +0.0075 (the tile's), hold_slack_slow_ns +0.0215 (the tile's), setup_slack_fast_ns
+0.2918 (the top's), hold_slack_fast_ns +0.0246 (the tile's), route_violations 0, and 75 155 cells (6 435
at the top and sixteen tiles of 4 295). doc/plots/flow_layout.png is G6's routed top with its tiles. G6
ran on 3 threads, niced, beside a whole `.ci/run` during its tile and beside a second detailed route of
its own top (a diagnostic run of the first two passes) during its top, and took 61 min 16 s and 118.5
CPU-minutes: the tile 18.2, the top 99.6, of which its detailed route took 94.5 in seven passes (24.5,
30.4, 11.7, 6.4, then 18.6 in the last, stubborn one, for 12 violations). Everything else of the top
took 5 CPU-minutes. So the flow closes, but at about three times its budget of 40 CPU-minutes, and it
stays outside sign-off, whose budget of 200 CPU-minutes it would pass (signoff/pending, budget_flow_time
and budget_ci_cpu).

The top's detailed route sets the cost, and the first pass's violations set the passes after it. The
diagnostic run's report after two passes holds 593 violations, all but ten in the channel between the
rows, 60 % of them on M2 (end-of-line keep-outs, spacing, shorts), none in the rows between the tiles and
the die's edge. G7 to G9 changed the channel's density, its width, the global route's use of M2 and M3
and the side pins, and none of them moved the first pass below 2 800 violations and 25 CPU-minutes;
they were stopped after it and left no layout. The channel carries about 180 mm of wire, most of it the
sixteen tiles' scan results, codes and read-back running to the phase unit's and the register block's
choices of lane, against 13 mm in a tile, and the first pass's cost follows the wire more than the
cells (note "Flow: the top's detailed route runs past the budget"). Padding may help the tile (G7's 14.1
CPU-minutes on an idle machine against 16 to 20 on a shared one), but G7's settings were not carried,
since G7 left no routed top. Not tried yet: fewer bits from each tile to the channel, or a choice of lane made along the
row of tiles instead of at one place.

### Run H: tiles that talk to their neighbours

Run H is the RTL without the shared phase unit: each lane does its own steps, and the read-back and
the reference run along two registered chains from tile to tile (rb, ref). Tiles and pins are placed
as in Floorplan. Each attempt ran `flow/run.sh W 4 finish` niced (with FLOW_CONFIG=flow/lane/config.mk
for the tile alone), in a work folder of its own, on a copy of the work tree. H4, H5 and H7 ran the
top alone on the finished tile of H3 or H6, copied into their folder. CPU is user and system time of
the whole command (/usr/bin/time), and the step times are the flow's own log lines. The machine was
shared throughout, so every time is an upper bound of an idle machine's.

| attempt | RTL | change | load average on 8 cores, its own 4 threads included | seen beside it | wall | CPU (min) |
|---|---|---|---|---|---|---|
| H1 | commit bbd2a1c | the tile alone, with the new pins and run G6's settings | 0.7 to 4.4 | a Verilator build | 6 min 13 s | 16.8 |
| H2 | commit bbd2a1c | H1 with a site of padding in detailed placement | 2.1 to 5.0 | not looked at | 4 min 34 s | 11.3 |
| H3 | commit bbd2a1c | the whole flow: H2's tile, and the top with run G6's settings (M2 to M7, density 0.5) and the new placement | 0.8 to 4.1 | not looked at | 22 min 14 s | 73.8 |
| H4 | commit bbd2a1c | H3's top alone at density 0.25 | 1.1 to 4.4 | not looked at | 16 min 33 s | 58.4 |
| H5 | commit bbd2a1c | H3's top alone, routed on M2 to M5 | 3.2 to 8.9 | the logic bench and another flow of 4 threads | 14 min 11 s | 47.9 |
| H6 | commit 5e56050 | the whole flow: the words' hold at -20 ps in the tile, the top on M2 to M5 (the settings of commit 5e56050) | 0.4 to 17.4 | ngspice runs | 17 min 50 s | 52.7 |
| H7 | commit 5e56050 | H6's top alone with a site of padding | 5.5 to 13.0 | not looked at | 15 min 0 s | 43.0 |
| H8 | commit 5e56050 | H6's settings through the bench: `python3 -m dael.flow_bench --out W` | 4.1 to 19.0 | ngspice runs and a Verilator build | 19 min 7 s | 55.3 |

Wall and CPU minutes of each step:

| step | H1 tile | H2 tile | H3 tile | H3 top | H4 top | H5 top | H6 tile | H6 top | H7 top |
|---|---|---|---|---|---|---|---|---|---|
| synthesis | 0.2 / 0.2 | 0.2 / 0.2 | 0.3 / 0.3 | 0.2 / 0.2 | 0.2 / 0.2 | 0.2 / 0.2 | 0.2 / 0.2 | 0.2 / 0.2 | 0.2 / 0.2 |
| floorplan | 0.3 / 0.4 | 0.3 / 0.3 | 0.3 / 0.4 | 0.3 / 0.3 | 0.3 / 0.3 | 0.3 / 0.3 | 0.2 / 0.2 | 0.3 / 0.3 | 0.3 / 0.3 |
| placement | 0.5 / 0.7 | 0.5 / 0.6 | 0.5 / 0.7 | 0.6 / 0.9 | 0.7 / 1.1 | 0.8 / 1.5 | 0.5 / 0.7 | 0.7 / 1.3 | 0.9 / 1.8 |
| clock tree and repair | 0.3 / 0.6 | 0.4 / 0.9 | 0.3 / 0.7 | 0.2 / 0.2 | 0.2 / 0.3 | 0.2 / 0.2 | 0.3 / 0.5 | 0.2 / 0.3 | 0.2 / 0.2 |
| global route | 0.8 / 2.4 | 0.4 / 1.2 | 0.5 / 1.3 | 0.5 / 1.4 | 0.4 / 1.1 | 0.5 / 1.5 | 0.5 / 1.2 | 0.6 / 1.7 | 0.3 / 0.5 |
| detailed route | 3.6 / 11.9 | 2.2 / 7.5 | 2.3 / 7.6 | 15.0 / 58.2 | 14.2 / 54.8 | 11.4 / 43.4 | 2.8 / 9.0 | 10.0 / 35.7 | 12.6 / 39.4 |
| finish (and the tile's abstract) | 0.2 / 0.3 | 0.2 / 0.2 | 0.3 / 0.5 | 0.3 / 0.4 | 0.3 / 0.3 | 0.3 / 0.3 | 0.4 / 0.4 | 0.3 / 0.3 | 0.3 / 0.3 |
| sum of the logs | 5.9 / 16.4 | 4.3 / 11.0 | 4.6 / 11.6 | 17.0 / 61.5 | 16.2 / 58.0 | 13.8 / 47.6 | 4.9 / 12.4 | 12.3 / 39.7 | 14.7 / 42.7 |

Results of each level:

| attempt | level | cells after synthesis, routed | hold buffers | detailed route: violations after each pass | its first pass (CPU min) | setup slow / fast (ns) | hold slow / fast (ns) | route violations |
|---|---|---|---|---|---|---|---|---|
| H1 | tile | 4 656 (367 flip-flops), 5 135 | 106 | 822, 100, 60, 1, 1, 0 | 3.0 | +0.0045 / +0.3971 | +0.0211 / +0.0208 | 0 |
| H2, H3 | tile | 4 656, 5 134 | 104 | 862, 101, 48, 0 | 2.7 | -0.0079 / +0.3980 | +0.0216 / +0.0215 | 0 |
| H3 | top | 3 801, 4 326 | 284 | 1 501, 348, 259, 45, 28, 28, 0 | 20.6 | +0.0209 / +0.2395 | +0.0312 / +0.0221 | 0 |
| H4 | top | 3 801, 4 404 | 354 | 1 419, 292, 186, 46, 24, 24, 0 | 21.0 | +0.0633 / +0.2395 | +0.0308 / +0.0216 | 0 |
| H5 | top | 3 801, 4 334 | 295 | 1 538, 267, 201, 1, 0 | 16.4 | +0.0323 / +0.2395 | +0.0302 / +0.0161 | 0 |
| H6 | tile | 4 666 (374 flip-flops), 5 116 | 174 | 842, 78, 20, 0 | 3.5 | +0.0272 / +0.3525 | +0.0303 / +0.0192 | 0 |
| H6 | top | 3 755, 4 169 | 165 | 1 369, 225, 207, 2, 0 | 12.8 | +0.0330 / +0.2156 | +0.0371 / +0.0200 | 0 |
| H7 | top | 3 755, 4 156 | 156 | 1 289, 252, 166, 5, 5, 0 | 13.7 | +0.0282 / +0.2156 | +0.0386 / +0.0222 | 0 |
| H8 | tile | 4 666 (374 flip-flops), 5 116 | 174 | 842, 78, 20, 0 | 3.3 | +0.0272 / +0.3525 | +0.0303 / +0.0192 | 0 |
| H8 | top | 3 755, 4 169 | 165 | 1 369, 225, 207, 2, 0 | 14.3 | +0.0330 / +0.2156 | +0.0371 / +0.0200 | 0 |

The cells of the top count the standard cells alone; the sixteen tiles are counted apart. Every
attempt routed both levels to no violation. H2's tile missed setup at the slow corner by 7.9 ps on the
window's path from the reference generator through the count of ones to acc, about 30 cells in one
cycle; the RTL of commit 5e56050 registers the term before acc, and H6's tile meets with 27 ps.

The padding took the tile's detailed route from 11.9 to 7.5 CPU-minutes (H1, H2), so flow/lane keeps
it. At the top it did not help (H7), and neither did spreading the channel's cells to 0.25 (H4), so
the top keeps neither. Routing the top on M2 to M5 took its first pass from 20.6 to 16.4 CPU-minutes
(H3, H5). Taking the words' hold inside the tile at -20 ps, with the RTL of commit 5e56050, put 70
more hold buffers into the tile and took the top from 295 to 165 hold buffers, none of them on a word.
In H3, 134 of the top's hold buffers sat on a tile's rx_in or user_tx; with no row between a tile and
the die's edge they were placed in the channel, so each of those nets ran from the die's edge across a
tile to the channel and back, about 80 um over the tiles. No hop of a chain took a hold buffer in any
attempt.

We read where the top's detailed route spends its time from the router's time of each of its 2 000
clips of 4 um (`set_debug_level DRT autotuner 1`, passes 0 and 1, run again on the global route of H3
and of H6 in a folder of their own). In H3 the first pass spent 1 270 CPU-s: 397 in the 234 clips of
the channel, 630 in the 1 257 clips over the tiles (0.5 CPU-s each, though nothing is routed there but
the detours above and the nets that the global route sent over the tiles on M6 and M7) and 198 in the
clips across the tiles' inner and outer edges. In H6 the same pass spent 967 CPU-s: 432 in the
channel, most of it in the clips of the shared logic between x = 40 and 120 um, where its cells sit at
a density of 0.37, 204 across the tiles' edges, and 294 over the tiles, where the clips that hold no
pin now take 0.01 to 0.1 CPU-s. All but 7 of the first pass's 1 369 violations lay in the channel, 936
of them on M2 (end-of-line keep-out, spacing and shorts among the standard cells' pins). The second
pass, the router's second rip-up of every net, took 15.9 CPU-minutes; in H3 it spent time in every
clip, 715 CPU-s of its 1 371 over the tiles. The same abstract placed four times in a die of 86 um
with the top's grid, its rails left out, and no standard cell routes its first pass in about 0.03
CPU-s a clip, so a tile's abstract (its layers blocked whole) costs the router little by itself.

So the top's first pass now costs about what its channel holds, and no longer what its wire holds:
G6's first pass took 24.5 CPU-minutes with 2 787 violations, H6's 12.8 with 1 369. The whole flow
still runs past its budget: H6 took 52.7 CPU-minutes, and the bench's run of the same settings (H8)
55.3, on a machine at a load average of up to 17 and 19. Of H8's, the tile took 11.7 (4.6 minutes of
wall), the top's steps around its detailed route 4.1, and the top's detailed route 38.8 in five passes
(14.3, 17.1, 3.8, 2.0 and 0.1). Both ran within the 20 minutes of wall on 4 threads. The budget of 40
CPU-minutes leaves about 24 for the top's detailed route, and its first two passes alone took 29 to
31; neither run was on an idle machine. Not tried yet: fewer nets from each tile to the channel (the
four status bits and the two per-lane writes could travel the chains or be decoded in the lane), and
layers above M5 for the channel alone, with a routing blockage over the tiles.

### Run F: the lockstep lane as a hardened tile

The tile flow of the lockstep RTL is on branch flow-tiles (commit 11b4596), not yet in sign-off or on
this tree's flow/config.mk. Each lane is hardened once as a tile of 36.72 um square (flow/lane, its
words and codes on the tile's top edge and everything else on its bottom edge) and placed sixteen
times in two rows of eight, the bottom row mirrored so that its words face the die's bottom edge, with
seq, the phase unit, regs and zcal_ctl in a 17.28 um channel between the rows (die 317.52 um by
99.36 um). The tile's synthesis view takes no parameters, so the lane's one localparam moved to
dael_pkg there. Commands, on four threads each: `make -C $FLOW_HOME DESIGN_CONFIG=flow/lane/config.mk
WORK_HOME=W NUM_CORES=4 finish` for the tile alone, on an otherwise idle machine; then `flow/run.sh W 4
finish` in the same work folder, which found the tile finished, wrote its abstract and ran the top. The
tile with ABC's speed script (the same make with ABC_AREA=0, in a work folder of its own) ran beside
the top's first 6.5 minutes, so the machine held two runs of four threads then.

| level | cells | route violations (first pass, end) | setup slow / fast (ns) | hold slow / fast (ns) | wall | CPU |
|---|---|---|---|---|---|---|
| tile, ABC area script | 3 602 after synthesis, 4 230 routed | 535, 0 | -0.0188 / +0.4196 | +0.0239 / +0.0245 | 6 min 8 s | 14.7 min, 7.5 of them in the detailed route |
| tile, ABC speed script (ABC_AREA=0) | 4 292 routed | 0 at the end | -0.0943 / +0.4272 | +0.0226 / +0.0252 | 6 min 27 s | 17.1 min |
| top with sixteen tiles of the area-script run | 6 892 after synthesis, 10 198 routed | 6 847, 0 after nine passes | -0.3918 / +0.0930 | +0.0310 / +0.0124 | 38 min 2 s, the tile's abstract included | 131.5 min; its detailed route 30 min 51 s and 119.4 CPU-min at 8.3 GB |

Both levels route to no violation, and both hold the period of 1.0 ns and the derate of 5 % at the end
(dael_corners.rpt and dael_final.sdc of each). The whole flow, tile and top, took 44 min and 146
CPU-minutes, so it misses 1 GHz at the slow corner and runs more than three times past its budget
(20 minutes, 40 CPU-minutes). The tile's worst path (read with report_checks on the tile's final
database and extraction) is inside the lane: 38 cells from the broadcast knob register to ofs_q. By
the RTL, that path selects the knob's code, turns sign and magnitude into two's complement, adds the
step, clamps at the range's end and turns the sum back into sign and magnitude; the cells were not
mapped one by one to those operations. The speed script made it worse. The top's detailed
route holds nearly all the time: its first pass left 6 847 violations over the channel and the tiles.
The paths of the top's -0.392 ns were not yet read. Not tried yet: a registered knob value in the lane,
a wider channel or a lower density there, and the tile's ports registered.

### Constraints

| run | RTL | command | period_ns | derate_pct | wall | CPU |
|---|---|---|---|---|---|---|
| sign-off | commit 897dcf5 | `signoff sim signoff/dael.toml constraints --corner tt`, FLOW_CORES=2 | 1.0000 | 5.00 | 285 s | 322 s |
| sign-off | commit aa919be (60 065 cells) | `.ci/run` on a fresh clone | 1.0000 | 5.00 | 192 s | 210 s |
| layout fault in sign-off | commit aa919be | the fault flow_clock_eased in the same run | 1.2500 (caught by spec:flow_sdc_period) | | | 183 s |
| layout fault | commit 897dcf5, tests/faults/flow_clock_eased.patch applied to a copy | `python3 -m dael.constraints_bench --out DIR`, FLOW_CORES=2 | 1.2500 | 5.00 | 274 s | 316 s |
| layout fault in sign-off | commit ac8f8ef | `signoff run CONFIG --only faults`, FLOW_CORES=2, with a configuration that holds only the bench constraints and the fault flow_clock_eased | 1.2500 | not reported | 597 s for the clean run and the fault's | not reported |
| sign-off, the tile's synthesis and floorplan | commit 16cbff2 (the lane alone, 3 841 cells) | `signoff sim signoff/dael.toml constraints --corner tt` on a copy of the work tree | 1.0000 | 5.00 | 28 s | 33 s |
| layout fault, the tile's | the same, tests/faults/flow_clock_eased.patch applied to a copy | the same | 1.2500 (missed by spec:flow_sdc_period) | 5.00 | 25 s | 26 s |
| sign-off | commit 3fe31e4 (the tile's, 3 841 cells) | `.ci/run` on a fresh clone with an empty HOME | 1.0000 | 5.00 | | 33 s |
| layout fault in sign-off | commit 3fe31e4 | the fault flow_clock_eased in the same run | 1.2500 (caught by spec:flow_sdc_period) | | | 25 s |

Both rows of the bench (flow_sdc_period, flow_sdc_derate) are met, and the layout fault moves
period_ns to 1.25 ns, which flow_sdc_period (at most 1.0 ns) fails. Sign-off's own check of the fault
reported it caught by spec:flow_sdc_period (1.25 ns at tt). The bench took 5.4 CPU-minutes
against its 3 on commit 897dcf5, of which synthesis was 4.5, and takes 3.5 on commit aa919be (60 065
cells), of which synthesis is 2.6. Two earlier checks of the bench on the work tree, while the
RTL was still being rewritten (88 801 and 81 251 cells, so not the same RTL), took 6 min 8 s to
synthesise with ABC's speed script (214 s of it in ABC) and 2 min 54 s with the area script (63 s in
ABC), which the flow has used since.

### Earlier RTL

The flows of the per-lane engines (lane_cal hardened as a tile and placed sixteen times, and before it
the flat d2d) are in the notes "Flow: with lane_cal hardened, the detailed route still runs far past
the budget", "Flow: the stock settings ran far past the bench's budget" and "Flow: the detailed route
of d2d did not finish on the shared machine". The tile flow of commit dbed0eb closed each tile at
1 GHz, missed at the top by 1.07 ns, routed to 0 violations, and took 107 minutes. Its configuration
(flow/lane_cal, flow/tiles.tcl) was removed with lane_cal.

## Sign-off

The bench `constraints` is a command bench in signoff/dael.toml, with `no_corners` and a limit of 10
minutes, and tests/faults/flow_clock_eased.patch is the fault flow_clock_eased, which plants an eased
clock in flow/clock.sdc and fails the row flow_sdc_period through it. Since the flow hardens the lane
first, the bench runs the tile's synthesis and floorplan, which took it from 510 CPU-s (the flat d2d's)
to 33. `signoff sim signoff/dael.toml constraints --corner tt` meets both of its rows.

The bench `flow` is a command bench in signoff/dael.toml too, with `no_corners` and a limit of 100
minutes, above its own time-out on two threads. In the `.ci/run` of commit 5e56050 (a fresh clone with
an empty HOME, on six cores of an 8-core machine that a 2-core clone's `.ci/run` shared, SIGNOFF PASS)
it met its seven rows with the figures of run H8: setup +0.0272 / +0.2156 ns and hold +0.0303 / +0.0192
ns at slow / fast (the worse of tile and top), 0 route violations, 1.0000 ns and 5.00 %, in 20 min 11 s
and 3 216 CPU-s (53.6 CPU-minutes) on four threads. That is within the 20 minutes of wall but not the
40 CPU-minutes of the plan, so budget_flow_time stays on the pending list.

The same commit on two cores: a clean clone with an empty HOME, `taskset -c 0,1 bash .ci/run`, passed
with SIGNOFF PASS in 102 min 10 s of wall. The flow bench chose two threads and a time-out of 80
minutes, and took 31 min 24 s and 3 330 CPU-s; the benches and the fault reruns summed 173.9
CPU-minutes (lane 35.9, offset 34.1, echo 17.7, model 12.9, logic 8.3, pad 2.5, zcal 2.5, the flow 55.5,
constraints 0.3, reset 0.1; the reruns 4.2). The other six cores ran the 6-core `.ci/run` above and then
the release check throughout, and other runs of the flow, unpinned, shared the machine for the first
hour, so the wall time is an upper bound of a 2-core machine's.

After run C, rst_n became a false path in flow/constraint.sdc. Its assertion is asynchronous, and
its release reaches the registers only through the synchroniser, whose paths are timed from its
flip-flop. Run C's failing setup paths all started at rst_n, through the gate that lets it reset every
register at the first edge (doc/logic.md). Run E is the first with the false path: no path failed after
the clock tree.

## Left out

- The flow's `make lvs` fails as installed, so no LVS of the routed layout is run. The flow's KLayout
  DRC is not run either. The detailed router's own count is the only check of the layout.
- The platform's technology LEF has no antenna rules, so the layout is not checked for antennas.
- The drop analysis of the power grid (PWR_NETS_VOLTAGES is emptied).
- GDS, ODB and SPEF stay under the work folder and are never committed.
