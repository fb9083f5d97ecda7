# Flow: the shared-engine logic is six times the planned size

**What failed.** The flow of d2d does not fit its budget of 20 minutes and 40 CPU-minutes on four
threads. With one calibration engine for the sixteen lanes, d2d was planned at about 12 000 cells
after synthesis. The flow's synthesis at the slow corner gives:

| RTL | cells | flip-flops | cell area |
|---|---|---|---|
| commit c18cd74, with the reset gating of the work tree that followed it | 81 694 | 12 419 | 11 193 um2 |
| commit 5f2f9ef | 79 955 | 11 361 | 10 813 um2 |
| commit 897dcf5 | 75 930 | 11 385 | 10 499 um2 |

The first bench run of the flat flow (on the first of these) was stopped by its own time-out of
1500 s in global routing, after synthesis (3 min 58 s), the floorplan (1 min 5 s), placement
(12 min 21 s) and the clock tree (2 min 56 s), and so was the run of `signoff sim` on commit ac8f8ef
(75 643 cells). The synthesis alone takes about 4.5 CPU-minutes, so the bench `constraints` (synthesis
and floorplan only) takes 5.4 CPU-minutes against its 3.

**Cause.** The lanes hold most of the logic. A Yosys synthesis of the RTL of commit 5f2f9ef with its
hierarchy kept, mapped to Yosys's own gates, splits as follows:

| part | gates | flip-flops | of the design |
|---|---|---|---|
| one lane: its own logic | 1 960 | 237 | |
| one lane: two scan trackers | 1 294 | 246 | |
| one lane: three PRBS checkers, two generators | 502 | 70 | |
| sixteen lanes | 60 096 | 8 848 | 83 % |
| cal_engine | 5 843 | 1 506 | 8 % |
| seq, regs, zcal_ctl | 3 099 | 415 | 4 % |
| d2d's own (broadcast chain, transmit words, status, read multiplexer) | 3 088 | 338 | 4 % |

The plan gave a lane about 150 flip-flops (generators, checker, received word, window counters and
codes). Each lane now has 553, of which the two scan trackers hold 246. With synchronous resets,
every register but the synchroniser's two is a DFFHQx4 (0.36 um2), and these take about 40 % of the
cell area.

**Fix.** In the RTL, not in the flow: the per-lane state has to shrink towards the plan, or move into
the shared engine. The two scan trackers are the largest part of a lane. None of it was run here. The
flow's settings that cut time without touching the SDC are in doc/flow.md (timing-driven placement
off, the repair after global routing skipped), and they do not bring a design of this size within
the budget.

**Second attempt (this work tree).** The scan trackers left the lanes for two shared scan units of eight
lanes each, which keep every lane's eye, crossing and UI and also the echo top and edge; the lanes' six
window measures share one count of ones; the whole word's checker keeps a flag instead of an eight-bit
count; and registers that are written before they are read lost their reset (doc/logic.md). The flow's
synthesis (`flow/run.sh DIR 2 synth`):

| RTL | cells | flip-flops | cell area | synthesis |
|---|---|---|---|---|
| commit 897dcf5 | 75 930 | 11 385 | 10 499 um2 | about 4.5 CPU-minutes |
| rings of shared state, operations aligned to a frame (attempt 2b) | 44 205 | 9 328 | 6 839 um2 | about 2 CPU-minutes |
| two scan units with addressed state, the engine as before (attempt 2c, this work tree) | 60 065 | 10 619 | 8 663 um2 | about 2 CPU-minutes |

The rings were smaller by a quarter but slowed the re-centring windows past what the logic bench's drift
case asks (note "Logic: shared scan and engine state in rings slowed the re-centring windows"), so the
work tree keeps attempt 2c. It is still five times the 12 000 cells that were planned. In Yosys's own
gates (doc/logic.md, Results) the sixteen lanes hold about half of d2d (generators, three checkers, the
window counters and codes, the lag search and the user word: 1 612 gates a lane), the engine and the two
scan units two fifths (they hold their lanes' state in addressed registers, each bit with an enable and
a read multiplexer), and the top registers the 256 bits of the transmit words.
