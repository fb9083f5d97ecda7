# Standard-cell flow

The logic top d2d goes through the stock OpenROAD flow (ORFS) on its asap7 platform, from the RTL in
rtl/ to a routed layout, in two levels. Each of the sixteen lane_cal instances is one hardened tile:
ORFS runs lane_cal through the whole flow once, writes its abstract (a LEF and a Liberty timing model
for each corner) and then runs the top with sixteen instances of that abstract as macros. This is
the flow's own BLOCKS feature, set in flow/config.mk, with the tile's configuration in
flow/lane_cal/config.mk. flow/run.sh calls the flow's Makefile with a work folder of our own, and ORFS
itself is never edited or copied. The run ends with the finish step, which merges the tile's GDS
into the top's and writes 6_final.odb and 6_final.gds under the work folder. The bench `flow` runs the
script from scratch and reads the flow's own reports back.

| command | does |
|---|---|
| `flow/run.sh [WORK_HOME] [CORES] [TARGET...]` | the stock flow into WORK_HOME (default build/flow), target `finish`; the tile is built first |
| `flow/run.sh WORK_HOME CORES build_macros` | the tile alone, to its abstract |
| `python3 -m dael.flow_bench [--out DIR] [--cores N]` | the bench: a fresh run of tile and top into DIR ($SIGNOFF_DIR, else build/flow), then its figures |
| `make flow` | the bench into build/flow, then doc/plots/flow_layout.png from its GDS |

| level | work folders | configuration | constraints |
|---|---|---|---|
| tile | asap7/d2d_lane_cal/base | flow/lane_cal/config.mk | flow/lane_cal/constraint.sdc |
| top | asap7/d2d/base | flow/config.mk, flow/tiles.tcl | flow/constraint.sdc |

Both levels use the platform's LVT cells (ASAP7_USE_VT = LVT), the devices of the rest of the
project.

## Floorplan

The tile is 43.2 um square with its core 1.08 um inside the die, so the 5871 cells of its synthesis
fill 47 % of the core. (The RTL before the lane pipelines made 4661 cells, in a tile of 36.72 um.)
Its grid is the platform's block grid (BLOCK_grid_strategy.tcl): M1 and M2
rails and M5 stripes inside an M4/M5 ring, with the supply pins on M5. The tile routes on M2 to M5
and leaves M6 and up to the top. Its signal pins are on M4 and M5.

The top is 220.32 um square. flow/tiles.tcl places the tiles unmirrored in a 4 by 4 array on a pitch
of 51.84 um, lane l in column l mod 4 and row l div 4, with 8.64 um channels between them and around
them for the top's own cells (5515 after synthesis, 10 140 after repair). A halo of 2 um keeps those
cells off the tiles' edges. The tile's size and the array's pitch are whole numbers of 0.432 um
across and 2.16 um up, so every pin of every tile lies on one of the top's tracks (note "Flow: the
macro placer could not put the tiles' pins on the top's tracks"). The top's grid is the platform's
grid for designs with blocks (BLOCKS_grid_strategy.tcl), whose M6 stripes cross the tiles and connect
to their M5 stripes.

The top's synthesis reads the tile through its Liberty view and reads, in place of rtl/lane_cal.sv,
the module's port list, which flow/config.mk cuts from that file at every run (note "Flow: the top's
synthesis could not read lane_cal as a black box").

## Constraints

flow/constraint.sdc is written in ps and fF, the units of the ASAP7 Liberty files. It holds one clock,
`clk`, at 1000 ps, with 20 ps of setup uncertainty for the clock's jitter. A derate of 5 % applies to
cell and net delays, early (0.95) and late (1.05), at both corners. The tile's SDC has the same clock,
uncertainty, derate, drivers and loads.

| ports | constraint | why |
|---|---|---|
| reg_addr, reg_wdata, reg_we, zcal_cmp, rx_word, user_tx | input delay 300 ps max, 30 ps min | each comes from a register of the neighbouring block on clk, which keeps 30 % of the cycle |
| leader | the same | a strap, static from power-up; timing it costs nothing |
| rst_n | the same | asserted at any time; it reaches only d2d's reset synchroniser, so the budget costs nothing |
| every output | output delay 300 ps max, 0 ps min | each goes to a register on clk |
| sb_in | max delay 1000 ps without clock latency, no hold check | from the partner die on its own clock, into the two-flop synchroniser in seq |
| inputs, outputs | BUFx4 driver of the platform's VT, 4 fF load | a register bank's neighbour |

Every port of the tile meets the top's logic on clk. Its budgets split the cycle between the tile and
the top:

| tile ports | constraint | why |
|---|---|---|
| every input, rst_n included | input delay 400 ps max, 30 ps min | the top's 300 ps outside its own ports and about 100 ps for the broadcast to sixteen tiles (a buffer tree across the die); each comes from a register |
| every output | output delay 400 ps max, 0 ps min | the top's 300 ps outside its ports, or the sequencer's logic, and the wire back across the die |

The port delays at both levels count from the mean clock arrival at the registers once the tree is
built (at_mean_arrival from signoff's sdc.tcl), so the insertion delay of the tree is not charged to
the ports. Before the tree they count from the clock port. The mean leaves macros out, so at the top
it is the mean over the top's own registers.

The budgets only steer the tile's own repair. At the top, every path into or out of a tile is timed
through the tile's Liberty model, which holds the tile's own setup and hold times at each input, its
clock-to-output delays, and its clock tree's insertion delay (min_clock_tree_path and
max_clock_tree_path).

d2d releases rst_n through its own two-flop synchroniser, so the pin reaches only those two registers,
and every other register's reset starts at the synchroniser's output and is timed for recovery and
removal on clk.

sb_in reaches reg_rdata only through seq's two-flop synchroniser (SIDEBAND[15:8] reads sb_sync).

## Corners and repair

Synthesis maps at the slow corner (CORNER = WC). Every later step times two corners in one session,
at both levels:

| corner | Liberty | process, supply, temperature |
|---|---|---|
| slow | $(WC_NLDM_LIB_FILES), LVT, and the tile's slow model at the top | SS, 0.63 V, 100 C |
| fast | $(BC_NLDM_LIB_FILES), LVT, and the tile's fast model at the top | FF, 0.77 V, 25 C |

The tile's abstract step writes a model for each corner of the tile's run. The top's synthesis reads
the tile as a black box from a typical model, which ORFS names lane_cal_typ.lib, so that step alone
loads a third corner (typ, $(TC_NLDM_LIB_FILES)). Nothing is timed at it.

At each level the clock tree step builds the tree without its own timing repair
(SKIP_CTS_REPAIR_TIMING = 1), and flow/post_cts.tcl then sets `::clock_tree_built`, sources the SDC
again so that the port budgets follow the tree, repairs setup and then hold at both corners, and
legalises the placement. Hold is repaired to a margin of 20 ps (HOLD_SLACK_MARGIN). The reasons for
each setting are in the two config.mk files. The top leaves adders to ABC (ADDER_MAP_FILE empty),
because hold repair stops on a half adder in this OpenROAD (note "Flow: hold repair stopped on a half
adder").

After the route, flow/corner_report.tcl runs in the flow's own final session of each level, on
6_final.odb with the SPEF of the flow's extraction (OpenRCX) read. It writes the period of clk and the
worst setup and hold slack of each corner, derate in force, to dael_corners.rpt in that level's
reports folder, with the size of its standard cells and the number of tiles it places. It also writes
the constraints as the session holds them (write_sdc) to dael_final.sdc. At the top it writes the
worst setup and hold slack of the paths that end at a tile's input pin and of those that pass a
tile's output pin, at each corner, to dael_tiles.rpt, and the worst setup path of each kind in full
to dael_tiles_into_CORNER.rpt and dael_tiles_out_of_CORNER.rpt.

## Figures

The bench reads both levels and prints the figures of the whole layout:

| figure | read from |
|---|---|
| period_ns | the period of clk in the final sessions of the top and the tile, the longer of the two |
| derate_pct | the smallest early and late derate on cells and nets in either level's dael_final.sdc; every one of the four must be in both |
| setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns | the lower of the top's and the tile's worst slack at each corner; recovery and removal count as setup and hold |
| route_violations | the sum of detailedroute__route__drc_errors, the detailed router's own count, of both levels (logs/.../5_2_route.json) |
| tiles | the tiles that the top places |
| cells, cell_area_um2 | the top's standard cells and those of every tile, fillers, decaps and taps left out |
| core_area_um2, utilisation_pct | the top's core, and the share of it that those cells take |
| wall_s, cpu_s | the bench's wall time, and its own and its children's CPU time (getrusage) |

The slacks take the lower of the two levels because the top's timing holds the paths across a tile's
edge but not those inside it, which only the tile's own run times.

A failed flow step, a time-out (two hours by default, `--timeout-s`), a missing report at either
level, a top without tiles, a slack of OpenSTA's infinity (no path
timed) or a line that can't be parsed makes the bench exit with status 1 and a message. Each bench
run deletes both levels' folders first, because the top's make takes an existing abstract as it finds
it. tests/test_flow_bench.py tests the parsers and the combination on the snippets tests/cases/flow_*.

## Results

### Pipelined lanes

The run below is the RTL of commit dbed0eb (the lane pipelines, the received word registered in each
lane_cal, d2d's reset synchroniser) with the flow files of that commit, in the work folder /tmp/t4/w:
`flow/run.sh /tmp/t4/w 4 finish` on four threads, niced, while a sign-off run shared the machine for
50 of its 107 minutes and the layout fault's run (below) for the last 70. The flow files differ from the
commit's only in comments. The bench itself was
not run whole; its parsers read the reports back (dael.flow_bench.figures).

| step | tile | top |
|---|---|---|
| synthesis to detailed placement | 2 min 38 s | 6 min 6 s (synthesis 2 min 49 s) |
| clock tree and repair | 26 s, 43 hold buffers | 49 s, 2642 hold buffers; of 446 failing setup endpoints, not all repaired |
| global routing | 91 s | 119 s |
| detailed routing | 25 min 16 s, 4 iterations (1333, 87, 36, 0 violations), 3.2 GB | 54 min 0 s, 5 iterations (3289, 544, 385, 12, 0), 10.5 GB |
| fill, finish, abstract | 10 min 30 s | 50 s |
| whole run, wall | 1 h 47 min 16 s for both levels (`/usr/bin/time`), peak 10.5 GB | |

| figure | tile | top | whole layout (bench) |
|---|---|---|---|
| period_ns | 1.000 | 1.000 | 1.000 |
| derate_pct | 5.00 | 5.00 | 5.00 |
| setup_slack_slow_ns | +0.0131 | -1.0714 | -1.0714 |
| hold_slack_slow_ns | +0.0245 | +0.0284 | +0.0245 |
| setup_slack_fast_ns | +0.3213 | -0.5087 | -0.5087 |
| hold_slack_fast_ns | +0.0177 | +0.0220 | +0.0177 |
| route_violations | 0 | 0 | 0 |
| cells | 6872 | 10 248 and 16 tiles | 120 200 |
| cell area | 861.5 um2 in 1684.3 um2 | 1096.4 um2 in 46 656 um2 | 14 880 um2 (31.9 %) |

The tile closes 1 GHz at both corners after its route. Its worst path at the slow corner runs from the
registered operation through the engine's code multiplexer to set_val_q (13 ps of slack); then come hi,
lo and fail, all from op. Every path that the flat run missed by up to 2.4 ns now ends in a register
within a cycle.

The top misses, on paths of its own glue and across the die, not inside the tiles. At the slow corner
585 endpoints fail, 16 at the fast corner:

| paths | worst setup slack, slow | cause |
|---|---|---|
| reg_addr to reg_rdata | -1.071 ns | the register read is combinational from port to port, through the lane read multiplexer across the die, with 300 ps outside at each end |
| reg_addr to the registers of regs and zcal_ctl | -0.381 ns | the bus inputs fan out through repeater chains across a 220 um die |
| a tile's clean to seq | -0.321 ns | clean is combinational in the tile (three error counts at zero), and seq's failure and abort logic follows it |
| reg_addr to a tile's wr_en | -0.242 ns | as for the bus inputs |
| rst_sync to a tile's rst_n (recovery) | -0.231 ns | the tile's reset tree sits behind its pin, after the top's own tree |

Into a tile the worst setup slack is -0.242 ns at the slow corner and +0.126 ns at the fast one, and out of a
tile -0.321 and +0.065 ns (dael_tiles.rpt). The clock tree of the top reaches its own registers between
about 200 and 420 ps, which adds to these paths. Hold is met at both levels after the route.

The fixes are in the RTL and the top's floorplan, not in the SDC: a registered register bus (inputs
and read data), the lanes' status registered before seq, a reset stage inside each tile, and the top's
glue placed together rather than spread along the channels. None of them was run.

flow/layout_png.py drew doc/plots/flow_layout.png from this run's merged 6_final.gds (16 instances of
lane_cal with their own cells and wiring), metal and via layers only.

The layout fault (tests/faults/flow_clock_eased.patch, the top's clock at 1250 ps) was run on a copy
of this tree with the tile of this run reused, since the patch touches only the top's SDC:
`flow/run.sh /tmp/t5/w 3 finish` on a copy of the work folder's tile results, niced, in 1 h 21 min
(its detailed route 72 min, to 0 violations in seven iterations). The bench's parsers read period_ns 1.25,
so the row flow_period (at most 1.0 ns) catches it. The slacks read -0.826 / -0.264 ns setup and
+0.019 / +0.013 ns hold at slow / fast, so the top misses even at 800 MHz. Before this run the bench
stopped with an error when the two levels were timed at different periods, which a fault run counts as
no figure rather than a catch; it now takes the longer period of the two (tests/test_flow_bench.py).
The fault is not in signoff/dael.toml, because the bench is not.

### Before the lane pipelines

d2d does not close at 1 GHz, and both levels route to 0 violations, but the run takes over an hour
where the bench has 15 minutes. The run below is the work tree at commit ee9f219 (rtl/ as committed
there) with the files of this flow not yet committed, in the work folder /tmp/h11/w2, on four
threads: `flow/run.sh /tmp/h11/w2 4 build_macros`, then `flow/run.sh /tmp/h11/w2 4 finish`. Between
the two, only the top's settings changed (ADDER_MAP_FILE, after the failure in the note "Flow: hold
repair stopped on a half adder"). The tile's corner report was written afterwards by
flow/corner_report.tcl in a session of its own on the tile's 6_final.odb and SPEF, because that run
predates POST_FINAL_REPORT_TCL in flow/lane_cal/config.mk. The top's detailed route was paused for
14 s while that ran. The bench's own parsers read both levels back (dael.flow_bench.figures). The
bench itself has not been run whole.

| step | tile | top |
|---|---|---|
| synthesis (Yosys, ABC area script) | 27 s | 29 s |
| floorplan, tap cells, grid (tiles placed by flow/tiles.tcl at the top) | 41 s | 41 s |
| placement (global, pins, repair_design, detailed) | 59 s | 179 s |
| clock tree and repair (flow/post_cts.tcl) | 22 s | 55 s |
| global routing (pin access 49 s and 80 s) | 64 s | 122 s |
| detailed routing | 678 s, 6 iterations | 3355 s, 7 iterations |
| fill, finish, abstract | 90 s | 66 s |
| whole level, wall (`/usr/bin/time`) | 17 min 9 s, 2881 CPU s | 64 min 57 s, 13 747 CPU s |
| peak memory | 4.4 GB (detailed route) | 9.2 GB (detailed route) |

| figure | tile | top | whole layout (bench) |
|---|---|---|---|
| period_ns | 1.000 | 1.000 | 1.000 |
| derate_pct | 5.00 | 5.00 | 5.00 |
| setup_slack_slow_ns | -1.1367 | -1.1741 | -1.1741 |
| hold_slack_slow_ns | 0.0238 | -0.0134 | -0.0134 |
| setup_slack_fast_ns | -0.2269 | -0.3405 | -0.3405 |
| hold_slack_fast_ns | 0.0217 | -0.0167 | -0.0167 |
| route_violations | 0 | 0 | 0 |
| cells | 5097 | 10 140 and 16 tiles | 91 692 |
| cell area | 583.1 um2 in 1194.4 um2 | 1157.7 um2 in 36 130 um2 | 10 487 um2 (29.0 %) |

The tile's worst setup path is the lane's centre arithmetic (slip), about twice the clock period deep
at the slow corner with LVT cells (note "Flow: the lane's centre step is three clock periods deep").
At the top the worst one ends at a tile's op input, whose setup time in the tile's slow model is
1342.5 ps (656.5 ps in the fast model), because op feeds the same arithmetic. No placement of the top
can meet it. The top's hold repair inserted 1820 buffers for 508 endpoints at a margin of 20 ps, and
after the route the worst hold slack at the top is 13 ps and 17 ps below zero, at a tile's input.
The repair after global routing is skipped (SKIP_INCREMENTAL_REPAIR), so nothing repairs it.

dael_tiles.rpt holds the paths across the tiles at both corners, from 976 input pins and 1440 output
pins of the 16 tiles:

| corner | into a tile, setup | into a tile, hold | out of a tile, setup | out of a tile, hold |
|---|---|---|---|---|
| slow | -1.1741 ns | -0.0134 ns | -0.1788 ns | 0.1379 ns |
| fast | -0.1018 ns | -0.0167 ns | 0.0666 ns | 0.1097 ns |

Each full path report names the tile's library cell (lane_cal) at its end or start, the corner, the
tile's clock pin with the top's tree in front of it, and the model's setup time or clock-to-output
delay. These differ between the corners as the two Liberty files do (op[0]: 1342.5 ps in
lane_cal_slow.lib, 656.5 ps in lane_cal_fast.lib). Both models are named lane_cal inside, which
OpenSTA warns about (STA-1140) when it reads the second, but each stays with its own corner. The top's
worst setup and hold slack at each corner equal the worst of these paths, so the tiles' edges set
them. The worst path out of a tile at the slow corner runs from a tile's ph output through the read
multiplexer to reg_rdata.

flow/layout_png.py draws the merged 6_final.gds (tiles included, 16 instances of the cell lane_cal
with their own cells and wiring) with only the metal and via layers shown, in 3 s.

The times of each level and the settings that we expect to bring the detailed route down are in the
note "Flow: with lane_cal hardened, the detailed route still runs far past the budget". The earlier
flat run of d2d is in the notes "Flow: the stock settings ran far past the bench's budget" and
"Flow: the detailed route of d2d did not finish on the shared machine".

## Sign-off

The bench flow is not in signoff/dael.toml yet. A whole run takes 82 minutes on four threads alone
(the run before the lane pipelines) and 107 minutes shared, against the bench table's 15 minutes, and
the top's setup slacks miss. Its seven rows stand on the pending list with the figures of the
pipelined run above, and so does the layout fault.

## Left out

- The flow's `make lvs` fails as installed, so no LVS of the routed layout is run. The flow's KLayout
  DRC is not run either. The detailed router's own count at each level is the only check of the
  layout.
- The platform's technology LEF has no antenna rules, so neither level is checked for antennas.
- The drop analysis of the power grid (PWR_NETS_VOLTAGES is emptied at both levels).
- GDS, ODB and SPEF stay under the work folder and are never committed.
