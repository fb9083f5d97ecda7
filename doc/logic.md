# Logic

The bring-up logic trains one end of a Dael link: the driver impedance, the echo canceller, the offsets
and the sampling phase of sixteen lanes, in step with the partner die over a small sideband. It is
synthesisable SystemVerilog at 1 GHz on 16-bit words (rtl/), with a Verilator bench of two tops against
the lane model (dael/train.py, tb/pair_bench.py, dael/logic_bench.py) and an Icarus reset test
(tb/reset_tb.sv, dael/reset_bench.py).

## Blocks

| block | file | does |
|---|---|---|
| d2d | rtl/d2d.sv | top: sixteen lanes in a broadcast chain, one cal_engine, two scan_units, one seq, one zcal_ctl, one regs; the reset synchroniser, the transmit words and the lanes' status registers |
| seq | rtl/seq.sv | the one sequencer: step order, partner handshakes, time-outs and causes, the operations it broadcasts, and the restores after a stopped search |
| cal_engine | rtl/cal_engine.sv | the one calibration engine: bisection, dither, dead-zone centre, ph centre and ckofs steps, one lane a cycle, with each lane's search state |
| scan_unit | rtl/scan_unit.sv | the book-keeping of eight lanes' scans, one lane a cycle: each slicer's eye, crossing and UI over a phase scan, the echo's top and edge over the echo scans |
| lane | rtl/lane.sv | one lane's word logic: generators, checkers, received word, window counters, echo lag search, where its scan runs, user word alignment and codes |
| scan_track_pkg | rtl/scan_track_pkg.sv | one slicer's eye and crossing over a scan of ph: its state and its step, as functions |
| prbs7_gen | rtl/prbs7_gen.sv | PRBS7 (x^7 + x^6 + 1): the next 17 bits of a state, and the states 15 and 16 bits on |
| prbs7_chk | rtl/prbs7_chk.sv | self-synchronising checker of one slicer's 8 decisions a word (or the whole word's 16), saturating count (or a flag), lock |
| zcal_ctl | rtl/zcal_ctl.sv | impedance search of zu, then zd, in both chop polarities |
| regs | rtl/regs.sv | 16-bit register bus, registered in and out |
| dael_pkg | rtl/dael_pkg.sv | codes of knobs, measures, operations, states, causes and sideband flags; the lags |

### Lanes, the shared engine and the scan units

A lane keeps only what must run on every word: its two PRBS7 generators (own data and the echo
reference), the three checkers, the received-word register, the window counters (the accumulator of
each slicer's balance, the echo correlation and the errors), the echo lag search (its lag decides where
the reference runs on every word), where its phase scan runs, the echo top's and edge's ph, and its code
registers. Everything that moves a code between windows (the bisection, the dither and its mean, the
dead-zone centre, the ph centre with its wrap, and the ckofs search and tracking) runs in cal_engine,
which is shared by the sixteen lanes. The book-keeping of the scans (each slicer's eye, crossing and UI
over a phase scan, the echo's top and edge) runs in two scan_units, each shared by eight lanes.

seq broadcasts one operation a cycle with its knob, measure, argument and window strobes. Lane 0
registers the broadcast, and each lane hands its registered copy to the next, so lane l runs the
sequencer's program l + 1 cycles after it leaves seq. The engine takes an operation of its own (OP_LOAD
and up) in the same cycle as lane 0, and then visits lane l in the cycle in which lane l acts on it. The
windows therefore rotate with the engine: each lane's window closes, its counters hold, the engine reads
them in that lane's own time, and the lane's next window starts only after its own new code has been
written. The engine is a pipeline of eight stages (the lane's counters, scan results and code with the
lane's search state; the knob's value and range and the eye centres; the candidate codes and the skew;
the dead-zone middle, the dither sums and the skew to track; the centre sum and the ckofs step; the centre
code and one UI; the wrap; the step and its write), so the new code reaches the lane ENGINE_DEPTH = 9
cycles after the lane took the operation.

A scan unit works as the engine does, one lane a cycle in the lane's own time, on the scan operations
(OP_SCANCLR, OP_SCANTAKE, OP_SCANEND, OP_TOPCLR, OP_TOPTAKE, OP_TOPEND, OP_EDGETAKE, OP_EDGEEND): the
first takes the broadcast from seq and serves lanes 0 to 7, the second takes it where lane 8 does and
serves lanes 8 to 15. Its three stages read the lane's window flags, |acc|, ph and scan target with the
lane's state, then the candidates of the step (the sums and distances of the runs, the echo comparisons),
then the step, written back into the lane's state. It writes to the lane what a local scan centres on
(the even crossing, else the even eye), the top's ph at OP_TOPEND and the edge's at OP_EDGEEND, and fails
a lane whose scan found nothing. The engine reads each lane's eyes, crossings and UI from the scan units.
Each unit takes an operation every SCAN_PASS = 8 cycles, so a phase scan keeps its pace of 13 cycles a
code; one unit for the sixteen lanes, or rings of state that need operations aligned to a frame, slowed
the re-centring windows (note "Logic: shared scan and engine state in rings slowed the re-centring
windows").

seq keeps the lags of dael_pkg in every lane's own time:

| lag | cycles | what waits for it |
|---|---|---|
| ENGINE_LAG | 10 | every operation and every window after an engine operation, so that each lane's code is written before its next window or operation |
| ENGINE_PASS | 16 | the next engine operation after one, so that the engine visits one lane a cycle |
| SCAN_PASS | 8 | the next scan operation after one, so that each scan unit visits one lane a cycle |
| LOCAL_LAG | 4 | everything after a lane's own write of a code (a preset, the echo phases, a put-back ph) |
| WINDOW_LAG | 3 | the operation after a window's last word; acc and its flags settle two cycles after it |
| TRACK_LAG | 2 | the end of a scan after its last take (SCAN_PASS is longer) |
| CENTRE_LAG | 3 | the operation after a scan's end: the scan unit holds lane l's state CENTRE_LAG + 1 + l cycles after the end, and its write of the top's or the edge's ph reaches the lane a cycle later, before OP_PHTOP or OP_PHEDGE reads it |
| STATUS_LAG | 28 | the end of a step, and the verdict of the PRBS check, until the last lane's fail, lock and error status has reached seq through its register |

The lane's own operations (the lag search, the phase scan's set, the counters' clear, a preset, the
checker's clear) and the scan units' need no engine, so the 127 lags and the scans run at the same pace
as before. With these waits a bring-up takes 28 660 cycles where the
per-lane engines of the commit before took 25 548 (bringup_same_cycle).

A search that is stopped by a mode change, the partner's reset, a restart or a failure first puts back
the code that it started from, before any other operation (design review E3). seq remembers a search in
flight that moved a knob from its v0 (a bisection after its OP_LOAD, the ckofs search after its first
step or its UI jump) and a scan that moved ph from where it was; on the stop it issues OP_SCANBACK (ph
to the code kept at the first scan of the search) and OP_RESTORE (the knob to the engine's v0 for each
lane) before the next step.

d2d releases rst_n through a two-flop synchroniser on clk. rst_n also gates the synchroniser's output,
so every register is reset at the first edge in reset, and every register but the two of the
synchroniser that has a reset takes rst_core_n as a synchronous one. Many have none, since each is
written before anything uses it: the engine's pipeline and search state, the scan units' pipelines, and
in a lane the window terms, the knob, measure and argument of the broadcast (the operation and the
strobes are reset), the lag search's registers (set by OP_LAGCLR, which starts every lag search of a
bring-up) and where a scan runs (set by its OP_SCANCLR). The scan units reset only the flags of their
lanes' state (nothing found, no scan begun). Its values (an eye, a crossing, the point below the echo
top) are read also when their flag is clear: a lane whose scan found nothing gets its ph from the stale
eye at OP_PHCENTRE, and its edge ph from the stale point at OP_EDGEEND. Such a lane has already been
failed by the scan's end, so its step fails. Before the first scan after a reset these values are
unknown in simulation and arbitrary on silicon, where the trackers in the lanes used to hold 0; the
failed lane's codes then differ, not the outcome. The valid bits of every pipeline are reset. ASAP7's
flip-flop has neither a reset nor an enable, so every synchronous reset costs a gate a bit.

## Sequence

Bring-up starts with a write of CTRL.start. Each end then runs the steps below; the first barrier and the
second barrier are where the two ends wait for each other.

| step | state | own transmitter | what is done | time-out |
|---|---|---|---|---|
| impedance | ZCAL | mid | zu by a 5-bit search, chop 0 and 1, averaged; then zd the same way | step |
| sync | SYNC | mid | all flags down; waits until the partner's PASS and WIN are down, and its DONE too for 64 cycles (a partner still in SERVE keeps DONE) | ack |
| request | REQ | mid | raises REQ; waits for the partner's ACK | ack |
| coarse offset | COARSE | mid | eg 16, trims at mid; ofsdac to the middle of the zero of the summed balance; then each trim on its own balance | step |
| echo lag | LAG | PRBS7 | eg 0; every one of the 127 lags at ph 16 and at ph 48; the lag of largest correlation magnitude (even slicer) | step |
| echo phase | ECHOPH | PRBS7 | ph scan of that lag's correlation: the top (codes within 1/16 of the largest), then a scan of 32 codes either side of it for the edge (the nearest code where it has fallen to half, the crossing of two own bits) | step |
| eg | EG | PRBS7 | at the top, sign-sign search of eg on the correlation with the own bit, twice, to the middle of its dead zone | step |
| rc | RC | PRBS7 | at the edge, the same on the correlation with the own transition | step |
| fine offset | FINE | mid | at the final eg, trims at mid: ofsdac as in the coarse step | step |
| trims | TRIME, TRIMO | mid | each trim on its own slicer's balance, frozen at the mean of its last four dithers | step |
| first barrier | SERVE | mid | raises DONE; acknowledges the partner's REQ and holds mid while the partner calibrates; waits for the partner's DONE | ack |
| phase scan | PHSCAN | PRBS7 | waits for the partner's SEND and 32 cycles; whole ph scan for the even slicer's crossing | ack, then step |
| clock offset | CKOFS | PRBS7 | skew (odd crossing less even crossing, a scan of 32 codes either side of the even crossing); ckofs from 0 by steps of 8, 8, 8, 4, 2 and 1 codes towards zero skew, each taken only when the skew is at least the step in ph codes | step |
| centre | CENTRE | PRBS7 | whole ph scan; ph at the even eye moved by half the even/odd skew | step |
| UI fix | CKFIX | PRBS7 | once, for lanes whose interleaved word was in error at every code of that scan: ckofs 32 codes on, in the direction of the skew read at ckofs 0, searched again by halving; then centre again | step |
| PRBS check | CHECK | PRBS7 | lock within 64 cycles, then CHECK_WORDS x 16 words with no error on either slicer or on the whole word of any lane | step |
| second barrier | PASS | PRBS7 | raises PASS; keeps sending PRBS7 until the partner's PASS | ack |
| ready | READY | user data | user words pass; re-centring windows at INTERVAL | none |

The leader runs its own REQ and calibration first. The follower starts in SERVE, acknowledges the
leader's request, and raises its own REQ only when the leader's DONE is up; then the roles swap. An end
with nothing to calibrate raises DONE at once. Every exit from a step drops REQ, since the flags are set
afresh in each state and FAIL leaves only the FAIL flag up.

STATUS[4:0] numbers the states in this order from 0: IDLE, ZCAL, SYNC, REQ, SERVE, COARSE, LAG, ECHOPH,
EG, RC, FINE, TRIME, TRIMO, PHSCAN, CKOFS, CENTRE, CKFIX, CHECK, PASS, READY, WINDOW, FAIL.

Time-outs count cycles from the step's entry; "step" is STEP_LIMIT x 64 + 63 cycles and "ack" is
ACK_LIMIT x 64 + 63. The acknowledge time-out must cover the partner's impedance and quiet-end steps
(8 450 cycles from REQ to the end of TRIMO at the default windows with the shared engine, bringup_same_cycle)
and more, since a partner that is reset in its eg step starts them again while this end serves: in
reset_during_training the follower served 14 727 cycles. ACK_LIMIT therefore resets to 255 (16 383
cycles), the largest that its eight bits hold. The longest single step, CKFIX, took 4 362 cycles against
8 255. A longer settle or window in TIMING needs longer limits.

### Modes and mode changes

| mode (CTRL[1:0]) | transmitter | receiver steps |
|---|---|---|
| 0 full duplex | PRBS7 in training, user data in READY | coarse offset, echo, fine offset, phase, check |
| 1 one-way transmit | as full duplex | none; PASS is raised at the first barrier |
| 2 one-way receive | mid throughout | coarse and fine offset, phase, check |

A write of a new mode while training or READY stops the step in progress (the codes stay where they
are) and goes to SYNC. Offsets and echo that are valid for the new mode are not run again: each end keeps
a valid flag for the offsets, the echo and ckofs, cleared only by a start. So a change from full duplex to
one-way and back re-runs only the phase centring and the PRBS check of the receiving ends (STEPS 0x30),
and the transmit-only end runs no step (STEPS 0).

### Restarts

After the first barrier an end goes back to SYNC when the partner's DONE falls, and in READY when its
PASS falls, so that a partner that was reset or changed mode brings both ends through the barriers again.
In its own calibration an end goes back to SYNC when the partner's ACK falls. The partner's FAIL fails
this end too (cause PARTNER).

### Re-centring after READY

When CTRL.recentre is set, a receiving end asks for a window every INTERVAL x 64 cycles by raising WIN;
an end that sees the partner's WIN rise joins. In a window both ends send PRBS7 (SEND), rx_valid falls,
and each receiving end with re-centring enabled (BUSY) waits for the partner's SEND and 32 cycles, scans
ph by HALF_WIDTH codes either side of its code, centres ph on the even eye moved by half the skew, steps
ckofs by one code towards equal even and odd crossings, and centres ofsdac between the codes where errors
start above and below (two searches). ph wraps by one UI, measured from two crossings of the whole scan,
when the centre comes within 4 codes of an end; the user word then moves by one bit (the even slicer now
takes odd bits) so that the stream keeps its alignment. An end leaves the window when it is done and the
partner has joined and is done.

The skew is taken from the two slicers' crossings only when they lie within 16 codes of each other.
Each tracker keeps the crossing nearest the target, and a scan cut off by the end of the ph range can
hand one slicer the crossing before the eye and the other the one after it. Two crossings further apart
give the centre no skew, and ckofs then tracks on the eye centres when those lie within 16 codes (design
note "Logic bench drift case").

## Ports of d2d

| port | dir | width | meaning |
|---|---|---|---|
| clk | in | 1 | 1 GHz word clock |
| rst_n | in | 1 | asynchronous reset, active low; released inside through two flip-flops on clk, every register reset synchronously behind them |
| leader | in | 1 | strap: 1 leader, 0 follower |
| reg_addr, reg_wdata, reg_we | in | 8, 16, 1 | registered; a write takes effect a cycle after the cycle of reg_we |
| reg_rdata | out | 16 | registered: the register at reg_addr two cycles after reg_addr |
| zcal_cmp | in | 1 | impedance comparator: 1 when the leg is weaker than its target at chop 0 |
| zcal_leg, zcal_chop, zcal_code | out | 1, 1, 5 | leg under test (0 pull-up against the reference, 1 pull-down against the pull-up), chop, code of the leg |
| zu, zd | out | 5, 5 | driver codes, shared by every lane |
| mid | out | 16 | a lane's transmitter holds mid |
| rc, eg, ofs, ofs_s, trim_even, trim_odd, ph, ckofs, ckofs_s | out | 3, 5, 6, 1, 5, 5, 6, 6, 1 a lane | lane codes, lane 0 in the low bits |
| tx_word | out | 256 | transmit words, bit 0 first in time; registered |
| rx_word | in | 256 | received words, bit 2j the even slicer's decision j; registered inside |
| user_tx, user_rx | in, out | 256, 256 | user words |
| tx_ready, rx_valid | out | 1, 1 | user_tx is sent this cycle; user_rx carries the partner's user data |
| ck_en | out | 1 | forwarded clock running (from the first start on) |
| link_ready, link_fail, state | out | 1, 1, 5 | READY or WINDOW; FAIL; STATUS[4:0] |
| sb_out, sb_in | out, in | 8, 8 | sideband flags to and from the partner; sb_in is synchronised by two flip-flops |

The sideband carries one level a flag, each wire independent of the others.

| bit | flag | set while |
|---|---|---|
| 0 | REQ | this end asks the partner to hold mid |
| 1 | ACK | this end holds mid for the partner |
| 2 | DONE | this end's quiet-end steps are done (first barrier) |
| 3 | SEND | this end sends PRBS7 |
| 4 | PASS | this end passed its PRBS check (second barrier) |
| 5 | WIN | this end is in a re-centring window |
| 6 | BUSY | this end is still re-centring |
| 7 | FAIL | this end failed |

## Registers

| addr | name | access | bits | reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | [1:0] mode, [2] recentre enable, [4] start (write 1; reads 0), [5] ckofs polarity: 1 when a higher ckofs code moves the odd slicer's crossing to a higher ph code | mode 0, recentre 1, polarity 1 |
| 0x01 | STATUS | ro | [4:0] state, [5] ready, [6] fail, [7] leader strap | |
| 0x02 | CAUSE | ro | [4:0] cause, [11:8] first failing lane | 0 |
| 0x03 | LANE_FAIL | ro | lanes that failed the step, one bit a lane | 0 |
| 0x04 | STEPS | ro | steps run since the last start, mode change or restart: [0] impedance, [1] coarse offset, [2] echo, [3] fine offset and trims, [4] phase, [5] PRBS check, [6] a re-centring window | 0 |
| 0x05 | ZCODE | rw | [4:0] zu, [12:8] zd; written only while idle, ready or failed | 16, 16 |
| 0x06 | LANE_EN | rw | lanes in use; a lane not in use holds mid and never fails | 0xFFFF |
| 0x07 | TIMING | rw | [3:0] settle cycles after a code change, [8:4] window words, [15:10] HALF_WIDTH of the window scans | 6, 4, 24 |
| 0x08 | STEP_LIMIT | rw | [7:0] x 64 cycles | 128 |
| 0x09 | ACK_LIMIT | rw | [7:0] x 64 cycles | 255 |
| 0x0A | CHECK_WORDS | rw | [7:0] x 16 words of the PRBS check | 8 |
| 0x0B | INTERVAL | rw | [7:0] x 64 cycles between re-centring windows | 32 |
| 0x0C | CYCLES | ro | cycles spent training since the last start, saturating | 0 |
| 0x0D | WINDOWS | ro | re-centring windows completed | 0 |
| 0x0E | RESTARTS | ro | [7:0] returns to SYNC caused by the partner | 0 |
| 0x0F | SIDEBAND | ro | [7:0] sb_out, [15:8] sb_in synchronised | |
| 0x80 + 8 lane + f | lane codes | rw | f = 0 rc, 1 eg, 2 ofs {sign, magnitude}, 3 trim_even, 4 trim_odd, 5 ph, 6 ckofs {sign, magnitude}, 7 error counts {odd, even} (ro) | rc 4, eg 16, ph 32, others 0 |

Codes read back at any time. A code written while idle, ready or failed is kept, and bring-up runs
from the codes it finds, so a code can be overridden after training. Lane searches start from fixed
codes, so a start retrains every code.

## Causes

| code | name | raised when |
|---|---|---|
| 1 | ZCAL_END | zu or zd at 0 or 31 |
| 2 | ZCAL_TIME | impedance step time-out |
| 3 | SYNC_TIME | the partner's flags stay up |
| 4 | ACK_TIME | the partner never acknowledged REQ |
| 5 | SERVE_TIME | the partner's DONE never came |
| 6 | COARSE_END | coarse ofsdac or a coarse trim at an end code, or a balance of one sign at both ends of its range |
| 7 | LAG_NONE | no lag reached a quarter of the largest correlation |
| 8 | ECHOPH_NONE | no top or no edge in the echo phase scans |
| 9 | EG_END | eg at 0 or 31, or no sign change over its range |
| 10 | RC_END | rc at 0 or 7, or no sign change over its range |
| 11 | FINE_END | fine ofsdac at an end |
| 12, 13 | TRIME_END, TRIMO_END | a trim at an end |
| 14 | BARRIER_TIME | the partner's SEND never came after the first barrier |
| 15 | PHASE_NONE | a slicer with no eye in a phase scan |
| 16 | CKOFS_END | ckofs beyond 30 codes from 0 at the end of its search (its reach is 31), or a failed second search |
| 17 | PRBS | a lane not locked, or with an error, in the PRBS check (stuck words count eight errors) |
| 18 | PASS_TIME | the partner never passed its check |
| 19 | WINDOW_TIME | a re-centring window did not close |
| 20 | RECENTRE | a window scan found no eye |
| 21 | PARTNER | the partner's FAIL flag |
| 22 | STEP_TIME | a calibration step over its time-out |

## Searches

A search on a knob measures a window at both ends of the range first. A sum of one sign at both ends, or
zero at both, fails the step (no crossing in range), so no polarity of a DAC or trim is built in. Then the
code is bisected, 7 steps for ofsdac, 5 for eg and the trims, 3 for rc. The trims then dither six times by
one code and freeze at the mean of the last four (R5). ofsdac, eg and rc are searched twice, once with a
window that sums to exactly zero counted with the high end and once with the low end, and frozen at the
middle of that dead zone, a half code rounded towards the middle of the range (doc/notes/
logic-offset-balance.md, logic-rc-deadzone.md). A code frozen at an end of its range is a cause.

ckofs is not searched from its ends: on a running clock one code moves both edges, and the skew by 1.9
to 2.7 ps at tt (doc/notes/logic-ckofs-gain.md), so its range spans more than four UI of skew, and a skew
beyond half a UI reads as one of the other sign. It starts at 0, where the skew is the lane's own, and
moves by 8, 8, 8, 4, 2 and 1 codes towards zero skew, in the direction that CTRL[5] gives (the sign of
ckofs_skew_ps_per_code, a property of the circuit: negative at tt, so the reset value 1). A first step
of 16, sized for the 1.44 ps a code that a DC estimate gave, moved the skew by 0.68 UI and the even
crossing by 17 codes at tt, and sent a lane with 35 ps of skew a UI off. The search reaches at most 31
codes (about 70 ps at tt), and beyond 30 is a cause (logic-ckofs-range.md).

A step is taken only when the skew is at least the step in ph codes, two thirds of what it moves at about
1.5 ph codes a ckofs code, so a lane with little skew stays near 0. The
ph range is only 1.17 UI at ff, and the scan around an even crossing near one end of it is cut short
there. An odd crossing that the scan misses lies past that end, and one found more than 28 codes away
(beyond half a UI at every corner) is the image of one past that end, a UI nearer. Either is read as a
skew towards that end, and the step is then always taken (design note "ckofs at ff").

Windows are 4 words after 6 settle cycles (TIMING). The echo measures (lag, top, edge, eg, rc) count the
even slicer alone, since the odd slicer's clock is trimmed only in the phase step; the lag search and the
echo scans take a whole window, eg two and rc four. The phase scans take half a window.

The checkers work on each slicer's eight decisions a word, which are themselves PRBS7, and on the whole
word, and predict every bit from the two decisions seven and six before it. A word of equal bits never
occurs in PRBS7 at these widths, so a stuck slicer (which an all-zero history would predict without a
miss) counts a whole word of errors and never locks (R9). The phase scans count any error of a slicer in
a window as a closed code. The whole-word checker catches an odd slicer that samples one UI away from its
place, which each slicer's stream alone does not show.

## Bench

`python3 -m dael.logic_bench` (sign-off bench `logic`) runs the tt characterisation (`python3 -m
dael.characterise --corner tt`), builds the Verilator model of tb/d2d_pair.sv (two d2d tops, sideband
joined through 3 cycles each way, one clock), and runs the cases below. cocotb (COCOTB_RANDOM_SEED 1)
drives both tops against two dael.lane_model LaneBanks and ZcalModels each cycle: each end's received
words come from its bank with its own and the partner's transmit words and the partner's mid. Every lane
of every run has a word phase and latency (delay_bits 0 to 30, even) and an own-to-far phase (within
half a UI) drawn from the bench's seed. User data is PRBS15 from READY on, checked at the far end against
its own recurrence; words within 8 cycles of a change of rx_valid are not checked, since the window's
edges reach the receiver with the data's latency, not the sideband's.

| case | run | checks |
|---|---|---|
| bringup_same_cycle | both started in the same cycle | both READY; no code at an end; slicer-referred offset after trim within 12 mV on every lane (the model's offsets at the trained codes) |
| offset_order_R5 | same | coarse offset, lag, echo phase, eg, rc, fine offset, trims in that order; trims at mid while the fine ofsdac is searched; ofsdac unchanged while the trims train |
| release_together_S3 | same; user data from the first READY cycle | the partner had passed its check when each end's READY rose; no FAIL afterwards |
| mode_change | same, then leader one-way transmit and follower one-way receive, then both full duplex | both READY after each change; steps re-run 0 and 0x30, then 0x30 and 0x30; user data error-free to each receiver; the receive-only end holds mid |
| random_phase_S1 | same | both READY with the drawn phases; user data error-free both ways |
| bringup_skewed_start | follower started 1500 cycles before the leader | both READY |
| drift_recentred_D1 | trained at 0.735 V 0 C, model moved to 0.665 V 105 C in 8 steps of 768 cycles, windows every 512 cycles | link up through the move; at least 4 windows; user data error-free; ph moved by 2 codes or more; every lane's even/odd skew (model) under what the move adds untracked |
| drift_without_recentring_D1 | then re-centring off, moved back to 0.735 V 0 C | no window; user data errors |
| partner_never_acks_R8 | leader started, follower never; ACK_LIMIT 48 | leader FAIL with ACK_TIME; REQ down; mid on every lane; follower IDLE |
| offset_beyond_range | leader's model offset past the ofsdac and trim ranges | leader FAIL with COARSE_END, every lane in the mask, REQ down |
| offset_60mv_at_start_D9 | 60 mV at the hyb output, + at the leader and - at the follower (x ofs_range_v / 140 mV at the slicer) | both READY; user data error-free |
| rc_optimum_near_ends_D8 | the echo table's rc axis moved so that the optimum (least residual echo energy over eg and rc in the characterised table) sits at 1.5 (leader) and 5.5 (follower) | rc trained to 1 or 2 and to 5 or 6; both READY |
| stuck_lanes_R9 | leader lanes 3 and 9 stuck at 0 and 1 from the start; then lanes 5 and 10 stuck at 0 and 1 from the leader's PRBS check | COARSE_END with lanes 3 and 9, and PRBS with lanes 5 and 10, exactly |
| reset_during_training | leader reset for 8 cycles in its eg step, new lane phases, started again | IDLE, flags down, mid, ph 32 right after reset; both READY; user data error-free |
| stopped_search_mode_E3 | bring-up, windows every 512 cycles; when a leader lane's ofs reads +63 in a window (the upward search), leader one-way receive and follower one-way transmit; READY, back to full duplex; then the same when a lane reads -63 (the start of the downward search) | each event met; both READY; the leader's ofs within one code of its value when the window opened; user data error-free to the leader; both READY in full duplex again |
| stopped_search_reset_E3 | the same with the follower reset for 8 cycles and started again at each of the two windows | each event met; both READY; the leader's ofs within one code; user data error-free both ways |
| eye_centred_E9 | the bring-up run's lanes, then a bring-up with the leader's clock path 24 ps later and the follower's 56 ps earlier at every ph, so that at tt their eyes land near the two ends of the range of ph | both READY; every lane's even and odd instant within the middle third of the width at 1e-12 of its own statistical eye (dael.stateye at the trained codes, the lane's own-to-far phase and mismatch, 1 ps steps). A listed miss: its failed checks print as listed_misses and stand in signoff/pending (logic_eye_centre), not in failures |

Every case also checks, on both ends, that no lane's code (rc, eg, ofs, trims, ph, ckofs) changed from one
cycle to the next while the lane was in its own settle or count in both cycles (each lane's acc_clr and
acc_en as the lane takes them from the chain, design review E2); a run that trains must show windows,
and partner_never_acks_R8 must show none. bringup_same_cycle and reset_during_training also print each step's longest stay against
its time-out (ACK_LIMIT for SYNC, REQ, SERVE, PASS and WINDOW, STEP_LIMIT for the others at their reset
values) and check that every step stays within it.

A check that fails is counted in `failures`; a run that stops counts one failure for each of its cases.
The bench prints `failures`, `cases`, `lanes` and its CPU seconds (getrusage of itself and its children).

`python3 -m dael.reset_bench` (sign-off bench `reset`) compiles rtl/ and tb/reset_tb.sv with Icarus
(-g2012) and checks every output of d2d at each falling clock edge from the first edge in reset: in reset,
out of reset, through a start with a silent partner and through a second reset in a run. It prints
`unknown_outputs`, the number of outputs that were ever x or z. A compile failure fails the bench.

tests/test_logic_ckofs.py runs the ckofs search of one lane with the calibration engine in Icarus
(tests/cases/lane_engine.sv, tests/cases/ckofs_search_tb.sv)
against slicer crossings placed in ph, with the sequencer's scan and step operations: an even crossing
near either end of the range at the ff and tt ratios, skews of 0 to 20 codes, the odd crossing past the
end at ckofs 0, its image inside the scan, and a skew beyond the reach, which must fail at 31.

tests/test_logic_window.py plays one re-centring window of a lane with the calibration engine in Icarus
(tests/cases/window_centre_tb.sv): the local scan as S_WINDOW issues it, then the centre and the ckofs
step. Its cases are the drift case's split crossings (a scan clipped at code 0, the even slicer erring
now and then at 0), a skew of 4 codes in mid range and no skew.

`make logic-lint` (called by `make test`) runs `verilator --lint-only -Wall` and a Yosys synthesis of
d2d (read_slang, synth, check -assert) that must print no warning.

## Training

`make train LANES=16 CORNER=tt` checks its arguments, characterises the corner into
build/model/CORNER/params.json when that file is missing, and runs `python3 -m dael.train`, which prints
the leader's codes a lane and writes build/train/CORNER/codes.json and trace.png (every code of every
lane against the cycle, with the steps marked). train() in dael/train.py gives the model and lane benches
the codes of one unseeded lane (lanes=1, seeds=[None]).

## Results

All figures below come from RTL simulation against the lane model (dael.lane_model) fed by the tt
characterisation, none from transistors. P5 is the tt characterisation made on the work tree of commit
855c4c9 (`python3 -m dael.characterise --corner tt`, 419 CPU-s).

With the scan units (this work tree, attempt 2c of the note "Logic: shared scan and engine state in
rings slowed the re-centring windows"):

| run | command | figures |
|---|---|---|
| logic | `python3 -m dael.logic_bench --params P5` | failures 0, cases 16, lanes 16, 989 CPU-s; READY after the same-cycle start at cycle 28 781 (leader) and 28 776 (follower) |
| logic, sign-off | bench logic in `.ci/run` on a fresh clone of commit aa919be (characterisation inside) | failures 0, cases 16, lanes 16, 1257 CPU-s; READY at cycle 28 781 and 28 776 |
| logic fault, sign-off | the fault prbs_checker_misses_stuck_word in the same run | failures 12, 1039 CPU-s: caught |
| logic, attempt 2a | the same with one scan unit for the sixteen lanes (phase trackers only) | failures 2: drift_recentred_D1, 3 re-centring windows each way against at least 4; 1019 CPU-s |
| logic, attempt 2b | the same with rings of state and operations aligned to a 16-cycle frame, twice (with the phase trackers alone, and with the echo top and edge too) | drift_recentred_D1 failed the same way in both (each run was stopped in its last plans, once that case had run) |
| logic, E6 characterisation | `python3 -m dael.logic_bench --params P6` in a copy of the tree at commit 72f4c1f with the changes of doc/notes/char-clock-switched-ph.md and of the case eye_centred_E9 uncommitted, P6 its tt characterisation (doc/characterise.md, Clock path held at each code) | failures 6, cases 17, lanes 16, 1334 CPU-s: stopped_search_reset_E3 (its bring-up ended in FAIL PRBS on the follower's lane 0, so neither event was met; doc/notes/logic-ckofs-gain.md) and eye_centred_E9 (instants from 0.26 to 0.74 of their eyes; doc/notes/model-centre-in-codes.md); the 15 other cases passed |
| lane tests | `python3 -m pytest tests/test_logic_prbs.py tests/test_logic_window.py tests/test_logic_ckofs.py` | 16 passed |
| reset | `python3 -m dael.reset_bench` | unknown_outputs 0, 1952 cycles checked |
| lint | `make logic-verilator` | no warning |
| size | `flow/run.sh DIR 2 synth`, the flow's own synthesis at the slow corner | 60 065 cells, 10 619 flip-flops, 8 663 um2 (75 930 cells on commit 897dcf5) |

The longest stays in bringup_same_cycle are SERVE 8 492 of 16 320 (ACK_LIMIT), CKFIX 4 392 and CKOFS
4 386 of 8 192 (STEP_LIMIT); in reset_during_training the follower served 14 757 cycles.

Yosys alone (read_slang with --best-effort-hierarchy, synth, its own gates, no Liberty) splits d2d's
53 618 gates as: sixteen lanes 1 216 to 1 222 each without their checkers and generators (126 for each
slicer's checker, 105 for the word's, 18 for each generator), cal_engine 8 779, the two scan units 6 448
and 6 426, seq 2 401, d2d's own 3 088, regs 526, zcal_ctl 172. Before (commit 69117d7): lanes 1 794 each,
their two scan trackers 629 each and the word's checker 212, cal_engine 8 777, 71 803 in all.

With the shared engine (commits c18cd74 to ea62355):

| run | command | figures |
|---|---|---|
| training | `python3 -m dael.train --corner tt --lanes 16 --params P5` on commit c18cd74 | leader and follower READY at cycle 28 660; 91 CPU-s |
| training | the same after the lane's window terms lost their extra register and the pipeline registers their reset (commits 5f2f9ef and 897dcf5) | the same codes on every lane of both ends and the same states in the same cycles |
| logic | `python3 -m dael.logic_bench --params P5` on commit c18cd74 (the 14 cases as they were) | failures 0, cases 14, lanes 16, 565 CPU-s |
| logic | the same on commit 5f2f9ef with the E2 check and the E3 cases | failures 6: the window check failed four cases whose follower never opened a window, and stopped_search_mode_E3 failed in its bring-up (leader lane 2, PRBS; doc/notes/logic-isolated-error.md) |
| logic | the same on the work tree of commit 897dcf5 with MIN_EYE 6 (commit ea62355) | failures 1, cases 16, lanes 16, 1059 CPU-s: partner_never_acks_R8's window check, which then asked for windows where the leader opens none (now it asks for none); every other case passed, E3 both ways |
| logic, sign-off | bench logic in `.ci/run` on a fresh clone of commit c8d4089 (characterisation inside, ACK_LIMIT 255) | failures 0, cases 16, lanes 16, 1462 CPU-s |
| logic fault, sign-off | the fault prbs_checker_misses_stuck_word in the same run | failures 12, 1391 CPU-s: caught |
| lane tests | `python3 -m pytest tests/test_logic_ckofs.py tests/test_logic_window.py` | 10 passed, with the one-lane harness tests/cases/lane_engine.sv |
| reset | `python3 -m dael.reset_bench` on commit 5f2f9ef | unknown_outputs 0, 1952 cycles checked; before rst_n gated rst_core_n, 22 outputs were x at the first edge in reset |

From the last of these runs:

| figure | leader | follower |
|---|---|---|
| READY after the same-cycle start | cycle 28 673 | cycle 28 668 |
| longest stays, cycles | SERVE 8 477 of 15 360; CKFIX 4 362 and CKOFS 4 356 of 8 192 | SERVE 8 471 |
| lane windows checked, codes moved inside one | 27 344 in stopped_search_mode_E3, none | 25 168, none |
| stopped search, mode write at +63 and at -63 | READY again, ofs moved by 0 codes | READY |
| stopped search, follower reset at +63 and at -63 | READY again after the follower trained anew, ofs moved by 0 codes | READY, user data error-free |

The bring-up takes 12 % longer than with the per-lane engines (28 673 cycles against 25 548): each
engine operation waits ENGINE_LAG = 10 cycles before the window that follows it, where a lane's own
engine needed 4.

The synthesis sizes of the blocks, each alone in Yosys (read_slang, synth -flatten, then the platform's
LVT Liberty at the slow corner, dfflibmap and abc) on commit 897dcf5: lane 3 197 cells, cal_engine 8 784,
seq 1 969, scan_track 764 (of a lane's 3 197, two of them). The flow's own synthesis of d2d gave
75 930 cells with 11 385 flip-flops (doc/notes/flow-logic-size.md), where about 12 000 were planned: the
lanes kept their two scan trackers and the echo lag, top and edge trackers, and with them about 550
flip-flops each.

### Before the shared engine


Runs on the work tree of commit 3e72723, with the tt characterisation P.

| run | command | figures |
|---|---|---|
| lint | `make logic-lint` | Verilator -Wall: no warning; Yosys (read_slang, synth): no warning, 75 075 cells, 7144 flip-flops; about 2 CPU-minutes |
| reset | `python3 -m dael.reset_bench` | unknown_outputs 0, 1952 cycles checked, 11 CPU-s |
| reset, planted fault | the same on a copy of rtl/ with rx_prev's reset removed | unknown_outputs 1 (user_rx) |
| logic | `python3 -m dael.logic_bench` (characterisation inside) | first try failures 10 of cases 14 (CKOFS_END on lanes with almost no skew, logic-ckofs-range), 610 CPU-s with 293 of characterisation |
| logic | `python3 -m dael.logic_bench --params P` with that run's characterisation P, after the fix | failures 0, cases 14, lanes 16, 422 CPU-s (of which about 60 the Verilator build) |
| logic, sign-off | bench logic in `.ci/run` on a fresh clone of commit 5ae266d (characterisation inside) | failures 0, cases 14, lanes 16, 737 CPU-s |
| training | `python3 -m dael.train --corner tt --lanes 16 --params P` | leader and follower READY at cycle 19 110, 139 CPU-s with the build; the trace PNG of `make train` |
| unseeded lane | train(P, lanes=1, seeds=[None], own_to_far_ps=[0], delay_bits=[0]) as the model bench calls it | READY at cycle 15 191; zu 23, zd 23, rc 4, eg 17, ph 16, ckofs -1, trims 0 and +1 |

After the change to the ckofs step (design note "ckofs at ff"), on the work tree over commit 5f7f30e to
1f6eb9b (those commits touch no file of rtl/ or tb/) with the change uncommitted:

| run | command | figures |
|---|---|---|
| logic | `python3 -m dael.logic_bench --out DIR` (characterisation inside, P2) | failures 0, cases 14, lanes 16, 856 CPU-s with 366 of characterisation; READY at cycles 19 122 and 19 117 as before |
| logic | `python3 -m dael.logic_bench --params P2`, with the scan_track ports of lane_cal named as now | failures 0, cases 14, lanes 16, 428 CPU-s |
| lint | `make logic-lint` | Verilator -Wall: no warning; Yosys: no warning, 76 137 cells, 7144 flip-flops; 155 CPU-s |
| reset | `python3 -m dael.reset_bench --out DIR` | unknown_outputs 0, 1952 cycles checked, 10.5 CPU-s |
| ckofs search | `python3 -m pytest tests/test_logic_ckofs.py` | 7 passed, 21 s |
| ff draws | train() with the ff characterisation and the twenty seeds' draws of the offset bench | both READY at cycle 15 191, no UI fix; ckofs +3, 0, +2 for damson, ginkgo, maple; skew at the trained codes within 1.4 ps (model); 110 CPU-s |

After the change to the window's skew (design note "Logic bench drift case"), on the work tree of
commit 0c35f32 and, for the sideband read, of commit 0106930:

| run | command | figures |
|---|---|---|
| logic | `python3 -m dael.logic_bench --params P3`, P3 the tt characterisation of the sign-off run of commit 48d101e | failures 0, cases 14, lanes 16, 391 CPU-s; drift_recentred_D1 0 user errors in 2 687 and 2 632 words, 5 windows at each end |
| logic | the same with P3's echo and far pulses from a characterisation made before the own launch was mended, and with an earlier tt characterisation | failures 0 and 0, 404 and 398 CPU-s |
| logic, sign-off | bench logic in `.ci/run` on a fresh clone of commit 0c35f32 | failures 0, cases 14, lanes 16 |
| logic, tracked skew | the drift case with its new check, P3 | worst even/odd skew after the move 5.6 ps against 9.9 ps untracked; 18.8 ps with the ckofs tracking direction swapped |
| logic, sideband read | `python3 -m dael.logic_bench --params P3` with SIDEBAND reading the synchronised sb_in | failures 0, cases 14, lanes 16, 366 CPU-s |
| window | `python3 -m pytest tests/test_logic_window.py` | 3 passed; with the old centring the split-crossings case ends at ph 37 |
| reset | `python3 -m dael.reset_bench` | unknown_outputs 0 |

After the lane pipelines and the reset synchroniser (design note "Flow: the lane's centre step is three
clock periods deep"), on the work tree of commit ee9f219 with the change uncommitted, P4 the tt
characterisation of the sign-off run of commit ee9f219:

| run | command | figures |
|---|---|---|
| logic, first try | `python3 -m dael.logic_bench --params P4`, every stage but the engine's | failures 0, cases 14, lanes 16, 476 CPU-s |
| logic, engine stalling every operation | the same with ENGINE_LAG after every operation and window | failures 21: the quiet-end steps took 45 % longer and the follower timed out serving (SERVE_TIME), and the mode scenario failed PRBS on lane 6 |
| logic, only code operations stall | the same | failures 5: reset_during_training timed out serving (ACK_LIMIT 192), stuck_lanes_R9 failed lane 2 as well at the PRBS check |
| logic, ACK_LIMIT 240 | the same | failures 1: stuck_lanes_R9 as above |
| lane 2 | stuck_lanes_R9 alone with every pipelined term checked against its one-cycle formula in each cycle that reads it (a debug copy of rtl/) | no stale term; lane 2 centred on the eye a UI up, so the miss comes from the measurements, not the pipeline |
| settle | the window after a search one cycle longer, and after a scan as long as before | see note below; failures 1 with every window one cycle longer (drift_recentred_D1: the leader's user data 2793 errors in 2190 words after a lane centred 16 codes off in a scan cut at code 0) |
| logic | `python3 -m dael.logic_bench --params P4` | failures 0, cases 14, lanes 16, 477 CPU-s; both READY at cycle 25 548 in bringup_same_cycle |
| logic, received word registered in lane_cal | the same, with d2d's register of rx_word moved into each lane_cal (commit after e2ca936) | failures 0, cases 14, lanes 16, 468 CPU-s; READY at cycle 25 548 as before |
| tests | `python3 -m pytest tests/test_logic_*.py` | 39 passed |
| reset | `python3 -m dael.reset_bench` | unknown_outputs 0, 1952 cycles checked, 14 CPU-s |

A lane writes a searched code a cycle after the operation, and the code reaches the slicers two cycles
after seq issued it, while the window's words are counted one cycle after seq's strobes. The window
after a search then saw one settle cycle fewer than before, which moved lane 2 of stuck_lanes_R9. seq's
settle count after a search is one cycle longer, so both kinds of window settle as long as before the
pipelines. The drift case and stuck_lanes_R9 stay sensitive to the window timing near the end of the ph
range. The drift case alone at TIMING settle 7 passed with the RTL of commit ee9f219 and with the
pipelined RTL in its form with every window one cycle longer (which failed it at settle 6).

From the passing logic run (characterisation P, bench seed 20):

| figure | leader | follower |
|---|---|---|
| READY after the same-cycle start | cycle 19 122 | cycle 19 117 |
| worst slicer-referred offset after trim (model) | 3.8 mV | 4.1 mV |
| user words checked, bit errors | 988, 0 | 1586, 0 |
| lanes moved by the UI fix (ckofs) | 2, 14 (skew -43, -52 ps; ckofs -30, -36) | 0, 12 |
| steps re-run, full duplex to one-way | 0 (transmit) | 0x30 (receive) |
| re-centring windows in the move to 0.665 V 105 C, bit errors | 5, 0 in 2687 words, ph moved 12 codes | 5, 0 in 2632 words |
| the move back with re-centring off: windows, bit errors | 0, 27 298 in 6924 words | 0, 25 246 in 6928 words |
| rc with its optimum moved to 1.5 and 5.5 | 2 on every lane | 5 on every lane |
| one re-centring window | 777 cycles | |

Cycles of each step in that bring-up (both ends alike): ZCAL 142, COARSE 564, LAG 1927, ECHOPH 1565,
EG 242, RC 255, FINE 237, TRIME and TRIMO 165 each, waiting in SERVE for the partner 5145, PHSCAN 685,
CKOFS 3279, CENTRE 652, CKFIX 3279 and CENTRE again, CHECK 131. The bench ran 124 194 cycles in its eight
simulations; a cycle costs about 3 ms of CPU, most of it in the two lane banks' receive calls (0.4 ms each
at tt) and their cursor updates when ph changes (15 ms for sixteen lanes), so with its characterisation
the bench takes about 12 CPU-minutes and misses the 5 CPU-minute aim.

Development runs before the characterisation existed used dael.lane_model with a synthetic parameter set
(erf-shaped far pulse, a replica whose time constant follows rc, the specification's sigmas), kept outside
the tree; the design failures they showed are in doc/notes/logic-*.md. On that set the drift case gave no
errors with re-centring off, since its eye was 0.85 UI wide against a move of 0.28 UI.
