# Logic: shared scan and engine state in rings slowed the re-centring windows

**What failed.** Two ways of moving the lanes' scan trackers into shared logic kept every case of the
logic bench but one: in drift_recentred_D1 each end ran 3 re-centring windows during the move, where the
case asks for at least 4.

| work tree | shared logic | flow synthesis of d2d | one re-centring window | windows in the move |
|---|---|---|---|---|
| commit 69117d7 (before) | none: two scan trackers and the echo trackers in every lane | 75 930 cells | 1 287 cycles | 4 |
| attempt 2a | one scan unit for the sixteen lanes, state in an addressed array | not run | 1 447 cycles | 3 |
| attempt 2b | the engine's search state and the scan unit's state in rings of 16 registers, with the echo top and edge in the unit | 44 205 cells (with only the flags of the scan state reset) | 1 615 cycles | 3 |
| attempt 2c | two scan units of eight lanes, addressed arrays; the engine as before | 60 065 cells | 1 293 cycles | 4 |

The window lengths are the leader's WINDOW states in the case, from the bench `logic` with the tt
characterisation P5 (`python3 -m dael.logic_bench --params P5`) for 2a, for 2b (twice: with the phase
trackers alone in the rings, 1 615 to 1 621 cycles, and with the echo top and edge as well, the same)
and for 2c, which passed every case; the first row is the case's plan alone
(dael.logic_bench.run_skew_drift with the bench's seed) on commit 69117d7, and the same plan gave 1 293
cycles on 2c. The cell counts are the
flow's own synthesis (`flow/run.sh DIR 2 synth`).

**Cause.** A shared unit visits one lane a cycle, in the cycle in which that lane takes the operation, so
a unit that serves sixteen lanes can take an operation only every 16 cycles. A phase scan moves to its
next code every 13 cycles at the default TIMING (one cycle to set ph, 6 to settle, 2 words, 3 for the
window's flags, one to take), so a single unit stretched each code to 16 cycles, 147 cycles more for the
49 codes of a re-centring scan (2a). A ring needs no multiplexer or enable, since each lane's state
passes the unit's input in the cycle in which the unit visits that lane, but only when every operation
starts at the same phase of a 16-cycle frame. The engine's steps of the two ofsdac searches in a window,
23 cycles each (ENGINE_LAG, a settle and a window), then took 32 (2b).

**Fix.** Two scan units, each visiting eight lanes: the first takes the broadcast from the sequencer and
serves lanes 0 to 7, the second takes it where lane 8 does and serves lanes 8 to 15. Each takes an
operation every SCAN_PASS = 8 cycles, so a scan keeps its 13 cycles a code, and no operation waits for a
frame. Their state and the engine's are addressed arrays again, which costs 15 860 cells against the
rings (2c against 2b). The drift case passes with 4 windows each way.
