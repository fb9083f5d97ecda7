# Logic

The bring-up logic trains one end of a Dael link: the driver impedance, the echo canceller, the offsets
and the sampling phase of sixteen lanes, in step with the partner die over a small sideband. It is
synthesisable SystemVerilog at 1 GHz on 16-bit words (rtl/), with a Verilator bench of two tops against
the lane model (dael/train.py, tb/pair_bench.py, dael/logic_bench.py) and an Icarus reset test
(tb/reset_tb.sv, dael/reset_bench.py).

The sixteen lanes search in lockstep. The sequencer broadcasts one operation a cycle, every lane takes
it in the same cycle, and each lane applies its own decision to its own code. What every lane shares
(the knob under search, the step size, the window timer, the index of a scan) lives once, in the
sequencer; what a lane alone knows (its codes, the low side of its search, the overlap of its two eyes
over ph) lives in the lane. The few steps that run once a scan (the ph centre and its wrap, the ckofs
steps) run in every lane too, on its own last scan. Besides the broadcast, a lane talks to the rest of
the die only through four status bits and two registered chains that run from lane to lane: the
reference chain, which carries the last UI and eye width that some lane measured, and the read-back
chain of the register bus. No bus of every lane's codes or scan results runs to one place, so the
hardened lane tiles need only short wires between neighbours (design review V1).

## Blocks

| block | file | does |
|---|---|---|
| d2d | rtl/d2d.sv | top: sixteen lanes, one seq, one zcal_ctl, one regs; the reset synchroniser, the lanes' status registers and the registers at the two chains' ends |
| seq | rtl/seq.sv | the sequencer: step order, partner handshakes, time-outs and causes, the operations it broadcasts, the step sizes and scan indices, and the restores after a stopped search |
| lane | rtl/lane.sv | one lane: generators, checker, received and transmit words, window counter, codes, its bisection state, where its scan runs, its once-per-scan steps (the ph centre with its wrap by one UI, the ckofs steps) and its stage of both chains |
| scan_track | rtl/scan_track.sv | one lane's scan results: the echo lag, top and edge, then the overlap of both slicers' eyes over a phase scan, in one register |
| prbs7_gen | rtl/prbs7_gen.sv | PRBS7 (x^7 + x^6 + 1): the next 17 bits of a state, and the states 15 and 16 bits on |
| prbs7_chk | rtl/prbs7_chk.sv | self-synchronising checker of a lane's word: each slicer's stream and the interleaved one, one saturating count, lock |
| zcal_ctl | rtl/zcal_ctl.sv | impedance search of zu, then zd, in both chop polarities |
| regs | rtl/regs.sv | 16-bit register bus, registered in and out |
| dael_pkg | rtl/dael_pkg.sv | knobs, measures, operations, states and causes as typed enums; sideband flags; the lags |

### Lockstep

seq issues an operation with its knob, measure, argument and the window strobes. Every lane registers
them and acts in the next cycle, so a code moves two cycles after seq issued its operation and a window
counts the words that reach the lane two cycles after the strobe. A search's step is one adder in the
lane: seq sends the step size in the argument, and the lane adds it to its last low-side code or not, on
its own decision. The scan index is the same for every lane; a local scan adds it to the ph the lane
started from.

The step starts from registers. With the broadcast the lane takes the present code of the knob and the
knob's range, the operations that steer its adder, clamp and code write (decoded from op_in, one flag
each), and the operation that its scan tracker acts on; the window count's zero test is registered a
cycle after the count. No code moves in the cycle before an operation and no operation reads the count
within a cycle of its last change, since seq spaces its operations (below), and the lane asserts both
and that its decoded flags agree with op. The signed codes (ofs, the trims, ckofs) are held in two's
complement, which the adder takes as it is, and leave the lane as sign and magnitude, as the DACs and
the bus take them; a negative zero written over the bus is held, and read back, as zero.

OP_PHCENTRE, OP_CKSTEP, OP_CKJUMP and OP_CKTRACK are the once-per-scan steps. Every lane computes its
new ph or ckofs (and its slip, or a failure of the ckofs search) from its own last scan in the cycle
after it takes the operation, registers it, and writes it a cycle later, as a search's step does. seq
sends the ckofs polarity (CTRL[5]) in bit 4 of the argument of the ckofs steps.

A centre that an end of the range cuts needs a UI or a whole eye's width, which few lanes measure
themselves (design review V5). Every lane's stage of the reference chain therefore holds its own UI and
whole overlap width where its last scan measured them, and its neighbour's otherwise, so the chain's end
holds the last that any lane measured, counting from lane 0. seq waits CHAIN_LAG cycles after a scan's
end, takes the chain's end (keeping the last values known where it holds none) and broadcasts the UI in
the centre's argument (bits 7:1, its valid bit on top) and the width in a second argument, arg2. A lane
uses its own UI where it has one.

seq spaces its operations so that every lane has settled before the next one:

| lag | cycles | what waits for it | checked by |
|---|---|---|---|
| LOCAL_LAG | 4 | every operation and window after one that writes a code | the lane's assertion that no code moves inside its settle or count, and the bench's check of each lane's settle and count (E2) |
| CHAIN_LAG | 20 | OP_PHCENTRE after a scan's end, until the reference chain's end (registered in d2d) holds every lane's result of that scan | the logic bench's eye_centred_E9 and double_eye_F7, whose cut overlaps are placed from the chain's UI and width |
| WINDOW_LAG | 3 | the operation after a window's last word; the lane registers each word's term before acc adds it, so acc takes the last word a cycle after the strobe, and acc and its flags hold the window from the operation on | the lane's assertion that no operation but a count clear arrives inside a window, and that no code moves in the cycle that adds the last word |
| STATUS_LAG | 6 | the end of a step, until the last lane's fail, lock and error status has reached seq through its register | the cause and mask of every failing case in the bench |

The assertions are immediate assertions in the lane, left out of synthesis; the Verilator bench builds
with --assert, so a failed one stops the run and fails every case of it.

### A lane's flip-flops

| item | bits |
|---|---|
| broadcast register: operation, knob, measure, argument, second argument, settle, count, check count | 6 + 3 + 3 + 8 + 7 + 1 + 1 + 1 = 30 |
| the step's registered inputs: the knob's code and range, eight decoded operations, the scan's operation, the count's zero test | 8 + 16 + 8 + 6 + 1 = 39 |
| codes: rc, eg, ofs, trim_even, trim_odd, ph, ckofs | 3 + 5 + 7 + 5 + 5 + 6 + 7 = 38 |
| generators: own data, echo reference and its last bit | 7 + 7 + 1 = 15 |
| transmit word and mid | 16 + 1 = 17 |
| received word and the two bits before it | 16 + 2 = 18 |
| checker: fourteen bits of history, lock, the count and its pipeline | 14 + 2 + 1 + 1 + 5 + 8 = 31 |
| window counter and the slicers' and word's error flags | 11 + 3 = 14 |
| the window's term, registered before it is added, and its add strobe | 11 + 1 = 12 |
| where the scan runs: local, half width, start, the ph to put back, a clamped take, a paired word | 1 + 6 + 6 + 6 + 1 + 1 = 21 |
| bisection: start code (E3), last low-side code, the first search's end, the dither's sum, four flags | 7 + 7 + 7 + 4 + 4 = 29 |
| clock-offset search: the second search's lanes, the skew's sign at ckofs 0 | 2 |
| fail and the user word's slip | 1 + 2 = 3 |
| scan_track: echo lag, top and edge, or the overlap's run edges, skew, gap and UI | 74 |
| the once-per-scan step's result: its code, the slip, write, slip and failure flags | 7 + 2 + 3 = 12 |
| reference chain: UI and eye width, each with its valid bit | 7 + 7 = 14 |
| read-back chain: its stage, the load strobe and the field | 8 + 1 + 3 = 12 |
| sum | 381 |

The flow's synthesis finds 322 flip-flops in the lane alone (the tile of run G5 in doc/flow.md); the
rest of the table's sum is left as constants or merged.
The echo state and the phase state share scan_track's register, since the echo steps end before the
first phase scan of a bring-up and every scan starts with its clear; so the UI of a lane is measured
again by every whole phase scan after them.

### Reset

d2d releases rst_n through a two-flop synchroniser on clk. rst_n also gates the synchroniser's output,
so every register is reset at the first edge in reset, and every register but the two of the
synchroniser that has a reset takes rst_core_n as a synchronous one. The lane's search state and
scan_track's register have none: every search starts with OP_LOAD, every scan with its clear, and no
code takes a value from them before that. The broadcast's knob, measure and argument have none either,
since they act only with the operation, which is reset. ASAP7's flip-flop has neither a reset nor an
enable, so every synchronous reset costs a gate a bit.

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
| phase scan | PHSCAN | PRBS7 | waits for the partner's SEND and 32 cycles; a whole ph scan for each lane's overlap of its two eyes | ack, then step |
| clock offset | CKOFS | PRBS7 | ckofs from 0 by steps of 8, 8, 8, 4, 2 and 1 codes towards equal even and odd centres, each after a whole scan and taken only when the skew is at least the step in ph codes | step |
| centre | CENTRE | PRBS7 | a whole ph scan of 16 words a code; ph at the middle of the longest overlap of the two eyes | step |
| UI fix | CKFIX | PRBS7 | once, for lanes whose interleaved word was in error at every code of that scan: ckofs 32 codes on, in the direction of the skew read at ckofs 0, searched again by halving; then centre again | step |
| PRBS check | CHECK | PRBS7 | lock within 64 cycles, then CHECK_WORDS x 16 words with no error on either slicer or on the whole word of any lane; a verdict of errors waits 32 cycles for the partner's flags | step |
| second barrier | PASS | PRBS7 | raises PASS; keeps sending PRBS7 until the partner's PASS | ack |
| ready | READY | user data | user words pass; re-centring windows at INTERVAL | none |

The leader runs its own REQ and calibration first. The follower starts in SERVE, acknowledges the
leader's request, and raises its own REQ only when the leader's DONE is up; then the roles swap. An end
with nothing to calibrate raises DONE at once. Every exit from a step drops REQ, since the flags are set
afresh in each state and FAIL leaves only the FAIL flag up.

STATUS[4:0] numbers the states in this order from 0: IDLE, ZCAL, SYNC, REQ, SERVE, COARSE, LAG, ECHOPH,
EG, RC, FINE, TRIME, TRIMO, PHSCAN, CKOFS, CENTRE, CKFIX, CHECK, PASS, READY, WINDOW, FAIL.

Time-outs count cycles from the step's entry; "step" is STEP_LIMIT x 64 + 63 cycles and "ack" is
ACK_LIMIT x 64 + 63. The acknowledge time-out must cover the partner's impedance and quiet-end steps and
more, since a partner that is reset in its eg step starts them again while this end serves (in
reset_during_training the follower serves about 13 400 cycles). ACK_LIMIT therefore resets to 255
(16 383 cycles), the largest that its eight bits hold. The bench prints the longest stay in every step
against its time-out (Results).

### The partner's failure in the PRBS check

A partner that fails its own check drops PRBS7 at once, and its FAIL flag reaches this end through the
sideband's delay and synchroniser a few cycles after its silence has reached this end's checkers. A
verdict of errors therefore waits GUARD = 32 cycles before it fails the lanes: a partner's FAIL flag
that arrives meanwhile gives cause PARTNER with an empty mask, and so does a partner whose SEND falls
while it is neither failed nor passed. A PRBS mask names only lanes whose own words failed while the
partner sent (design review F12).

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

A search that is stopped by a mode change, the partner's reset, a restart or a failure first puts back
the code that it started from, before any other operation (design review E3). seq remembers a search in
flight that moved a knob from its start (a bisection after its OP_LOAD, the ckofs search after its first
step or its UI jump) and a scan that moved ph; on the stop it issues OP_SCANBACK (ph to the code kept at
the first scan of the search) and OP_RESTORE (the knob to each lane's start code) before the next step.
A stop inside a window waits LOCAL_LAG before the restore, since the lanes may still be adding the
window's last word (note "Logic: a restore moved ph while a stopped window still added its last word").

### Re-centring after READY

When CTRL.recentre is set, a receiving end asks for a window every INTERVAL x 64 cycles by raising WIN;
an end that sees the partner's WIN rise joins. In a window both ends send PRBS7 (SEND), rx_valid falls,
and each receiving end with re-centring enabled (BUSY) waits for the partner's SEND and 32 cycles, scans
ph by HALF_WIDTH codes either side of its code with a whole window a code, centres ph on the longest
overlap of the two eyes, steps ckofs by one code towards equal even and odd centres, and centres ofsdac
between the codes where errors start above and below (two searches). ph wraps by one UI when the
centre comes within 4 codes of an end; the user word then moves by one bit (the even slicer now takes
odd bits) so that the stream keeps its alignment. An end leaves the window when it is done and the
partner has joined and is done.

A window's scan counts 4 words a code, not the centre's 16: with 16 the windows of the drift case took
twice as long, two fitted in the move of 0.28 UI, and the leader lost its eye (note "Logic: a
re-centring window's scan of 16 words a code").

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
| 0x01 | STATUS | ro | [4:0] state, [5] ready, [6] fail, [7] leader strap, [8] the last lane read is done | |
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
| 0x10 | LANE_READ | rw | [3:0] lane, [6:4] field f (0 to 6 the codes as at 0x80, 7 the errors of the last PRBS check); a write starts a read of that field, the first of two steps: every lane loads it into the read-back chain, and 18 - lane cycles later LANE_DATA takes the lane's value and the done bit is set | 0 |
| 0x11 | LANE_DATA | ro | [7:0] the field read, [11:8] its lane, [15] done (also STATUS[8]; cleared by a write of LANE_READ) | 0 |
| 0x80 + 8 lane + f | lane codes | wo | f = 0 rc, 1 eg, 2 ofs {sign, magnitude}, 3 trim_even, 4 trim_odd, 5 ph, 6 ckofs {sign, magnitude}; read through LANE_READ and LANE_DATA, and reads here return 0 | rc 4, eg 16, ph 32, others 0 |

STATUS[8] is the done bit of the last lane read. A code written while idle, ready or failed is kept,
and bring-up runs from the codes it finds, so a code can be overridden after training. Lane searches
start from fixed codes, so a start retrains every code.

A lane's field is read in two steps, at any time (design review V6). A write of LANE_READ raises a load
strobe for one cycle, and every lane loads its field f into its stage of the read-back chain: the codes
as above, and f = 7 the errors of the last PRBS check (slicer bits in error, 8 a word for a stuck slicer,
1 a word for a wrong interleave, saturating at 255). The chain then moves one lane a cycle towards
regs, which takes lane l's value READ_LAG - l cycles after the strobe (READ_LAG = 18), 3 to 18 cycles,
into LANE_DATA and sets the done bit; a new write of LANE_READ clears it. The value is the code as it
was when the lanes loaded the chain, three cycles after the bus's write cycle.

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
| 21 | PARTNER | the partner's FAIL flag, or a partner that stops sending PRBS7 while this end checks or waits in PASS; the mask is then empty |
| 22 | STEP_TIME | a calibration step over its time-out |

## Searches

A search on a knob measures a window at both ends of its range first. A sum of one sign at both ends, or
zero at both, fails the step (no crossing in range), so no polarity of a DAC or trim is built in. Then
every lane tests its last low-side code plus a step that seq sends: 2^(n-1) after both ends, then half
as much after each window, n = 7 for ofsdac, 5 for eg and the trims, 3 for rc. A test on the low side
becomes the lane's low-side code; a test is never placed past the high end of the range, which is known
to be on the high side. The last step is 0, so each lane ends on the last code of its low side, as a
bisection between two bounds would. The trims then dither six times by one code and freeze at the mean
of the last four (R5), which the lane keeps as a 4-bit sum of those codes less the present one. ofsdac,
eg and rc are searched twice, once with a window that sums to exactly zero counted with the high end
and once with the low end, and frozen at the middle of that dead zone, a half code rounded towards the
middle of the range (doc/notes/logic-offset-balance.md, logic-rc-deadzone.md). A code frozen at an end
of its range is a cause. The window searches of ofsdac start at its code and run up (the code where
errors start) and down (the code where they stop), and the high end of the downward search is the
starting code itself.

A phase scan tracks one run per lane on the AND of both slicers' pass flags in each window: the overlap
of the two eyes at one ph (design review F7). The longest overlap is kept, and of two alike the one
nearer mid-range. With it the lane keeps the start of each slicer's run that holds it, and adds each
run's end as that run closes, so that the skew (odd centre less even centre, in half codes) needs no run
after the scan. A run that the scan cuts at one end gives its skew from its other end alone, both runs
taken as wide as each other; one cut at both ends gives none. A take at a code that a local scan clamped
to an end of the range is the same code again and is not counted.

The centre of the phase step is the middle of that overlap, taken from a scan that counts 16 words a
code, so that each slicer meets every PRBS7 pattern at every ph (F11), at the final ckofs (F4). An
overlap cut by an end of the scan is placed half a UI from the middle of the gap on its other side,
where that lies between the cut end and the overlap's middle (an eye's true middle can lie nowhere else).
The UI is the distance between the ends of two overlaps with a gap between them in a whole scan; a lane
that saw only one such end takes the UI that the reference chain last carried from another lane's
scan, since every lane's clock path is the same circuit.

ckofs is not searched from its ends: on a running clock one code moves both edges, and the skew by 1.9
to 2.7 ps at tt (doc/notes/logic-ckofs-gain.md), so its range spans more than four UI of skew, and a skew
beyond half a UI reads as one of the other sign. It starts at 0, where the skew is the lane's own, and
moves by 8, 8, 8, 4, 2 and 1 codes towards zero skew, in the direction that CTRL[5] gives (the sign of
ckofs_skew_ps_per_code, a property of the circuit: negative at tt, so the reset value 1). A step is taken
only when the skew is at least the step in ph codes, two thirds of what it moves at about 1.5 ph codes
a ckofs code, so a lane with little skew stays near 0. The search reaches at most 31 codes, and beyond
30 is a cause (logic-ckofs-range.md). Since the overlap of the two eyes holds the nearest alignment of
the odd eye to the even one, the skew read from it lies within half a UI; a lane that converges on the
alignment a UI away shows no error-free interleaved word and is moved by the UI fix.

Windows are 4 words after 6 settle cycles (TIMING). The echo measures (lag, top, edge, eg, rc) count the
even slicer alone, since the odd slicer's clock is trimmed only in the phase step; the lag search and the
echo scans take a whole window, eg two and rc four. The phase scans of PHSCAN and CKOFS take half a
window, a re-centring window's scan a whole one, and the centre's scan 16 words.

The checker predicts each slicer's bit from that slicer's own bits seven and six before it (fourteen and
twelve in the interleaved word) and the interleaved bit from the seven and six before it. A word of
equal bits never occurs in PRBS7 at these widths, so a stuck slicer (which an all-zero history would
predict without a miss) counts eight errors a word and never locks (R9). The phase scans count any error
of a slicer in a window as a closed code. The interleaved check catches an odd slicer that samples one
UI away from its place, which each slicer's stream alone does not show, and counts one error a word for
it.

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
| bus_read_back_V6 | same; each end from its echo phase step on, and both again once both are READY | fields 0 to 6 of every lane read once over the bus each time (write LANE_READ, poll STATUS[8], read LANE_DATA) on both ends; every read done within 40 cycles; LANE_DATA's lane and LANE_READ read back as written; every value equal to the code port ({ofs_s, ofs} and {ckofs_s, ckofs} in 7 bits) at the load, three cycles after the cycle of the write |
| random_phase_S1 | same | both READY with the drawn phases; user data error-free both ways |
| bringup_skewed_start | follower started 1500 cycles before the leader | both READY |
| drift_recentred_D1 | trained at 0.735 V 0 C, model moved to 0.665 V 105 C in 8 steps of 768 cycles, windows every 512 cycles | link up through the move; at least 4 windows; user data error-free; ph moved by 2 codes or more; every lane's even/odd skew (model) under what the move adds untracked |
| drift_without_recentring_D1 | then re-centring off, moved back to 0.735 V 0 C | no window; user data errors |
| partner_never_acks_R8 | leader started, follower never; ACK_LIMIT 48 | leader FAIL with ACK_TIME; REQ down; mid on every lane; follower IDLE |
| offset_beyond_range | leader's model offset past the ofsdac and trim ranges | leader FAIL with COARSE_END, every lane in the mask, REQ down |
| offset_60mv_at_start_D9 | 60 mV at the hyb output, + at the leader and - at the follower (x ofs_range_v / 140 mV at the slicer) | both READY; user data error-free |
| rc_optimum_near_ends_D8 | the echo table's rc axis moved so that the optimum (least residual echo energy over eg and rc in the characterised table) sits at 1.5 (leader) and 5.5 (follower) | rc trained to 1 or 2 and to 5 or 6; both READY |
| stuck_lanes_R9 | leader lanes 3 and 9 stuck at 0 and 1 from the start; then lanes 5 and 10 stuck at 0 and 1 from the leader's PRBS check, the follower counting 512 words in its own | COARSE_END with lanes 3 and 9, and PRBS with lanes 5 and 10, exactly |
| partner_fails_check_F12 | the second run of stuck_lanes_R9, seen from the follower | the follower was in CHECK when the leader failed; follower FAIL with PARTNER and an empty mask |
| reset_during_training | leader reset for 8 cycles in its eg step, new lane phases, started again | IDLE, flags down, mid, ph 32 right after reset; both READY; user data error-free |
| stopped_search_mode_E3 | bring-up, windows every 512 cycles; when a leader lane's ofs reads +63 in a window (the upward search), leader one-way receive and follower one-way transmit; READY, back to full duplex; then the same when a lane reads -63 (the start of the downward search) | each event met; both READY; the leader's ofs within one code of its value when the window opened; user data error-free to the leader; both READY in full duplex again |
| stopped_search_reset_E3 | the same with the follower reset for 8 cycles and started again at each of the two windows | each event met; both READY; the leader's ofs within one code; user data error-free both ways |
| eye_centred_E9 | the bring-up run's lanes, then a bring-up with the leader's clock path 24 ps later and the follower's 56 ps earlier at every ph, so that at tt their eyes land near the two ends of the range of ph | both READY; every lane's even and odd instant within the middle third of the width at 1e-12 of its own statistical eye (dael.stateye at the trained codes, the lane's own-to-far phase and mismatch, 1 ps steps) |
| double_eye_F7 | both ends' clock paths stretched to span 113 ps over the range of ph, as at ss, the follower's 12 ps later | both READY; lanes whose eye appears twice in the range; every lane's two slicers inside their eyes at 1e-12; user data error-free |

Every case also checks, on both ends, that no lane's code (rc, eg, ofs, trims, ph, ckofs) changed from one
cycle to the next while the lane was in its own settle or count in both cycles (each lane's settle and
count as its broadcast register holds them, design review E2); a run that trains must show windows,
and partner_never_acks_R8 must show none. The lanes' assertions (section Lockstep) are compiled in, so
a lag that seq fails to keep stops the run. bringup_same_cycle and reset_during_training also print each
step's longest stay against its time-out (ACK_LIMIT for SYNC, REQ, SERVE, PASS and WINDOW, STEP_LIMIT for
the others at their reset values) and check that every step stays within it.

A check that fails is counted in `failures`; a run that stops counts one failure for each of its cases.
The bench prints `bringup_cycles` (the later end's READY after the same-cycle start), `failures`,
`listed_misses`, `cases`, `lanes` and its CPU seconds (getrusage of itself and its children). `--only`
runs some of its runs alone, outside sign-off.

`python3 -m dael.reset_bench` (sign-off bench `reset`) compiles rtl/ and tb/reset_tb.sv with Icarus
(-g2012) and checks every output of d2d at each falling clock edge from the first edge in reset: in reset,
out of reset, through a start with a silent partner and through a second reset in a run. It prints
`unknown_outputs`, the number of outputs that were ever x or z. A compile failure fails the bench.

tests/test_logic_ckofs.py runs the ckofs search of one lane in Icarus (tests/cases/lane_phase.sv, which
adds seq's polarity and shared UI and width, and tests/cases/ckofs_search_tb.sv) against slicer crossings placed in ph, with
the sequencer's whole scans and steps: an even crossing near either end of the range at the ff and tt
ratios, skews of 0 to 20 codes, the odd crossing past the end at ckofs 0, its image inside the scan, and
a skew beyond the reach, which must fail at 31.

tests/test_logic_window.py plays one re-centring window of a lane in Icarus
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
characterisation, none from transistors. P7 is the tt characterisation made on the work tree of this
change (`python3 -m dael.characterise --corner tt`, 210 CPU-s).

| run | command | figures |
|---|---|---|
| logic, lanes with their own once-per-scan steps and two chains | `.ci/run` on commit 5e56050 (the sign-off bench logic) | failures 0, listed_misses 0, cases 20, lanes 16, 429.8 CPU-s with its characterisation; bringup_cycles 30 096; bus_read_back_V6 448 reads, 0 differed |
| reset, the same | the same run (the sign-off bench reset) | unknown_outputs 0, 1 952 cycles checked; 2 with the planted fault ckofs_code_without_reset (its rerun in the same run) |
| lane tests, the same | `python3 -m pytest -q tests` in the same run | 443 passed |
| logic, the tile's registers | `signoff sim signoff/dael.toml logic --corner tt` on a copy of the work tree of commit 16cbff2 | failures 0, listed_misses 0, cases 19, lanes 16, 613.5 CPU-s with its characterisation; bringup_cycles 30 341 |
| reset, the same | `signoff sim signoff/dael.toml reset --corner tt` on the same copy | unknown_outputs 0, 1 952 cycles checked |
| reset, planted fault, the same | `python3 -m dael.reset_bench` on a copy with tests/faults/ckofs_code_without_reset.patch applied | unknown_outputs 3 |
| lane tests, the same | `python3 -m pytest tests/test_logic_prbs.py tests/test_logic_ckofs.py tests/test_logic_window.py tests/test_logic_reset.py tests/test_logic_bench.py tests/test_train.py` on the same copy | 70 passed |
| logic | `python3 -m dael.logic_bench --params P7` on a copy of the work tree of commit 2335814 | failures 0, listed_misses 0, cases 19, lanes 16, 296 CPU-s; bringup_cycles 30 340 |
| reset | `python3 -m dael.reset_bench` on the work tree of commit 2335814 | unknown_outputs 0, 1 952 cycles checked, 3 CPU-s |
| reset, planted fault | the same on a copy with tests/faults/ckofs_code_without_reset.patch applied | unknown_outputs 3 |
| lint | `make logic-lint` on the same work tree | Verilator -Wall and Yosys (synth, check -assert): no warning |
| lane assertion | `python3 -m dael.train --corner tt --lanes 16 --params P7` on a copy of the work tree of commit 2335814 with seq's settle strobe raised with every operation that writes a code | the run stopped at the first preset: "lane: a code moved inside its settle or count (op OP_PRESET)" |
| lane tests | `python3 -m pytest tests/test_logic_prbs.py tests/test_logic_ckofs.py tests/test_logic_window.py` on commit 6b78783 | 19 passed |
| lengths | `make lengths` on a copy of commit af82e8d | every length from 16 to 24 mm READY at tt, ss and ff (doc/lengths.md) |

Steps of the bring-up in bringup_same_cycle on commit 0c0b05f, with the shared phase unit (both ends
alike, cycles): ZCAL 142, COARSE 985, LAG 2 728,
ECHOPH 1 971, EG 387, RC 510, FINE 422, TRIME and TRIMO 284 each, waiting in SERVE for the partner 7 596,
PHSCAN 892, CKOFS 5 183, CENTRE 1 790, CKFIX 5 199 and CENTRE again, CHECK 140. Every step stays within
its time-out; the longest, SERVE, within ACK_LIMIT's 16 320, and CKFIX within STEP_LIMIT's 8 192.
CENTRE takes 1 790 cycles with its windows of 16 words. In reset_during_training the follower served 13 445 cycles.

The placement of the trained instants in eye_centred_E9 was from 0.42 to 0.58 of each eye's width at
1e-12 (0.21 to 0.74 on the shared engine of commit 48b5f89); in double_eye_F7 ten of the leader's lanes
had their eye twice in the range, and every lane of both ends sampled inside its eyes.

### Size

The flow's own synthesis at the slow corner (`flow/run.sh DIR 1 synth DESIGN_NAME=TOP
DESIGN_NICKNAME=TOP`, its stat report) on a copy of commit af82e8d's rtl/ and flow/:

| top | cells | flip-flops | plan |
|---|---|---|---|
| d2d | 56 975 | 4 574 | at most 5 500 flip-flops |
| lane alone | 3 602 | 283 | at most 2 400 cells and 300 flip-flops |
| phase_unit alone | 2 771 | 49 | with seq, regs, zcal_ctl and d2d's own: at most 4 000 cells |
| seq alone | 2 571 | 271 | |
| regs alone | 599 | 109 | |
| zcal_ctl alone | 247 | 31 | |

The flip-flops meet the plan: 283 a lane and 4 574 in d2d, against 10 619 in the shared engine's d2d.
The cells do not: d2d holds 56 975 against 60 065 before, since a lane's own search and scan logic
costs about what the shared engine's addressed state did. In the flat synthesis identical registers of
the sixteen lanes' broadcast registers merge, so d2d is smaller than sixteen lanes and the rest added.
Three attempts are recorded in the note "Logic: the lockstep lane's cells":

| attempt | lane alone, cells |
|---|---|
| every lane with its own centre, wrap and ckofs arithmetic | 3 487 |
| those in the shared phase unit, one adder for a bisection's steps, the echo and phase scans in one register | 3 401 |
| successive approximation with a shared step, the echo top's end writing ph, the skew and gap of cut runs | 3 422, then 3 602 with the placement of cut overlaps |

With the registers that let the tile meet 1 GHz (the knob's code and range, the step's decoded
operations, the step's result a cycle later, the phase unit's visited lane; doc/flow.md, Run G), the
flow's synthesis of the tile (run G5) and of the top with its tiles as black boxes (run G3) gave 3 841
cells and 322 flip-flops a lane and 6 132 cells and 589 flip-flops outside the lanes, the shared phase
unit among them.

With each lane doing its own once-per-scan steps and holding its stages of the two chains, and the
window's term registered before acc, the flow's synthesis gives (doc/flow.md, Run H; the tile from run
H6 on the tree of commit 5e56050, the top from run H3, on the RTL before seq's wait after a stopped
window, one gate of seq):

| top | cells | flip-flops | plan |
|---|---|---|---|
| lane alone (the tile) | 4 666 | 374 | flip-flops listed item by item (above); the fourth review's 2 400 cells |
| d2d outside its lanes (the top, its tiles as black boxes) | 3 801 | 542 | at most 4 000 cells |
| d2d, sixteen tiles and the rest | 78 457 | 6 526 | |

The phase unit's 2 771 cells left the channel and about 800 cells a lane came into the tiles: a lane
with its own centre, wrap and ckofs arithmetic on registers of its own is larger than the estimate of the
note "Logic: the lockstep lane's cells" (86 cells), since the step's result has a register of its own and
the tile's timing repair sizes the new paths up. The budget that the fifth review set (V2) is the flow's
time, not the lane's cells (signoff/pending, logic_cells and budget_flow_time).

### Earlier designs

Sixteen complete calibration engines, one a lane (commits up to 9e72f5d), made about 99 500 cells. One
engine shared by the lanes with two scan units (commits c18cd74 to 48b5f89) made 60 065 cells and
10 619 flip-flops, since it kept every lane's search state in addressed registers with an enable and a
read multiplexer a bit (design review F1); its bring-up took 28 781 cycles, and eye_centred_E9 was a
listed miss with instants from 0.21 to 0.74 of their eyes. Their runs are in this document's history.
