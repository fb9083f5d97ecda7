Design review
=============

The plan was reviewed before any circuit existed by working concrete cases through it and keeping only
faults that a failing case could show (R). A second round read the plan and the specification again,
without simulation (S). The first lane was then read as built, with lane runs and clock-path runs at
five supply and temperature points (D). We did not rerun these reviews; this table records their cases
and the test or run that now covers each. A case whose part is not built yet says so, and stands in
signoff/pending.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica node was slower than the pad node (9.0 ps against 7.4 ps at tt), so eg trained
       16 % high; a wrong lag or phase made eg random-walk.
     - serious
     - Replica-node parasitics at a quarter of the pad node's; capacitor trim rc (three bits since
       D8); eg +-40 %; echo training finds lag and phase first.
     - bench reptau at tt, ss, ff (doc/tx.md); the echo pulse against eg and rc in the
       characterisation at each corner (doc/characterise.md); logic bench case of random word
       phase; sign-off bench echo on transistors at four own-to-sample phases, worst phase at each
       corner (doc/echo.md)
   * - R2
     - ckdly spanned half a UI, so at tt the sample sat 14 ps off the eye centre.
     - serious
     - ckdly spans at least 1 UI beyond its code-0 delay at ff in steps of 3 ps or less; the scan
       wraps modulo 1 UI.
     - bench ckdly at tt, ss, ff after the redesign of D4: 73.3 ps span at ff, steps 0.90-2.35 ps
       (doc/ckrx.md); logic bench wraps ph; the lane bench at every corner on trained ph
   * - R3
     - The eye budget did not add up at ss with the coupling first assumed.
     - serious
     - Stripline coupling kL = kC = 0.035 as a stated package assumption, echo designed to -28 dB,
       re-budgeted per impairment.
     - model bench: eye closure per impairment at each corner (closure_* figures, README); channel
       test (NEXT)
   * - R4
     - A receive chain designed at tt falls under 8 GHz at ss.
     - serious
     - Each stage designed for 14 GHz at ss.
     - sign-off bench rxac at tt, ss, ff
   * - R5
     - Three offset knobs against two observables random-walk.
     - serious
     - ofsdac first with slicer trims at mid, frozen; then each slicer trim alone.
     - logic bench offset-order case (doc/logic.md); sign-off bench offset, twenty seeds trimmed
       by the logic on each seed's own transistors' decisions and read on the transistors
       (doc/offset.md)
   * - R6
     - ofsdac at +-60 mV saturates in about 8 % of lanes.
     - serious
     - ofsdac +-140 mV at the hyb output in steps of 4 mV or less.
     - bench ofsdac (doc/rx.md); the characterisation's ofs range, 344-359 mV at the slicer input;
       logic bench case of an offset beyond the range (FAIL with its cause); the offset bench
       prints the largest ofs, trim and ckofs codes over its twenty seeds (doc/offset.md); at the
       crossed corners the DAC spans +-126 mV at ss_cold (pending, crossed_ofsdac_range)
   * - R7
     - The forwarded-clock path offset was untrimmed and split even and odd edges by 7.6 ps a
       sigma.
     - serious
     - ckofs, an ofsdac at the clock hyb output; the phase step aligns even and odd centres.
     - logic bench: every lane trims ckofs against its drawn skew (sigma 17.8 ps at tt from the
       characterisation); a lane needing more than about 60 ps fails with CKOFS_END (pending,
       ckofs_reach); the offset bench prints the even/odd skew before and after ckofs over its seeds
       (doc/offset.md), whose ff seeds showed the ckofs search failing on lanes with no skew,
       mended in lane_cal (doc/notes/logic-ckofs-ff.md, tests/test_logic_ckofs.py)
   * - R8
     - The far-end-quiet handshake deadlocks when both ends start in the same cycle.
     - serious
     - Leader and follower strap, roles swap, every exit drops the request.
     - logic bench: same-cycle and skewed starts, a partner that never acks
   * - R9
     - A self-synchronising PRBS7 checker passes a stuck lane.
     - serious
     - The checker locks only on words that PRBS7 can produce.
     - logic bench stuck-at-0 and stuck-at-1 lanes; tests/test_logic_prbs.py
   * - R10
     - Model codes and pulses did not describe the transistor lane.
     - serious
     - Transistor benches train an unseeded model lane; far pulse and echo taken with own PRBS7
       running.
     - characterisation: the far pulse falls 31-34 % while the own end sends, not 8 %
       (doc/characterise.md); the lane bench trains an unseeded lane and prints model_error_pct at
       every corner

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The received word can sit at any alignment to the own word, but the echo search looked only
       at lags -2 to +2, where PRBS7 correlates at -1/127, so eg and rc could train on a false lag.
     - serious
     - The echo search covers all 127 PRBS7 lags with eg at an end code; the logic bench gives each
       lane a random word phase and latency.
     - logic bench case of random word phase and latency, again after a restart
   * - S2
     - The sampling phase is set once at bring-up; supply and temperature then move the clock
       path's delay, which the data path does not share, out of a 0.35 UI eye.
     - serious
     - Re-centre ph at intervals after READY on agreed PRBS7 windows.
     - logic bench drift case; make drift on transistors (see D1)
   * - S3
     - One end can reach READY and stop sending PRBS7 while its partner still checks.
     - serious
     - A second sideband barrier after the PRBS check; both keep sending until both have passed.
     - logic bench: non-PRBS data from the first READY cycle
   * - S4
     - The eye rows are judged at one unstated phase between own and far data.
     - serious
     - Sweep the own-to-far phase over 1 UI in the model, and run the lane at the worst phase.
     - model bench prints worst_own_to_far_ps at each corner; the lane bench runs there and prints
       own_skew_ps

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Sampling point and offsets drift after training: the clock path moves 17.6 ps at tt and
       about 28 ps at ss over supply and temperature, and the pad mean moves 17.5 mV against the
       replica.
     - serious
     - After READY, re-centre ph and re-trim ckofs and ofsdac in agreed PRBS7 windows; the model
       carries the characterised slopes.
     - characterisation prints the slopes at each corner; logic bench drift case from 0.735 V 0 C
       to 0.665 V 105 C: 0 errors with re-centring, about 26 000 with it off (doc/logic.md);
       make drift (doc/drift.md): the tt lane trained at 0.735 V 0 C and run at 0.665 V 105 C, 49
       errors in 260 bits on the codes as trained and 0 errors, 210 mV, 0.628 UI on the codes that
       the logic re-centred. ss not run. The logic bench's drift case failed in the sign-off run of
       commit 561cc12: a window took the two slicers' crossings from opposite sides of a cut-off
       eye as the skew and moved ph into the crossing. Mended in lane_cal (note "Logic bench drift
       case", tests/test_logic_window.py); the drift case passes in the sign-off run of commit
       0c35f32 (0 user errors, 5 windows at each end), and now also checks the skew that ckofs
       tracked
   * - D2
     - The sign-off reference moved with solver settings (213 against 165 mV, clock 5 ps later),
       and the model's timing could spend the agreement limit.
     - serious
     - Find the setting that moves it; one option set for every deck; characterise the whole clock
       path; print the model's timing error.
     - doc/notes/solver-settings.md: the 5 ps was a second 4 fF clock load, not the solver;
       spice/options.spice in every deck; halving step and tolerances moves the clock path at most
       0.35 ps and the tt eye 0.72 %; model_timing_error_ps in the lane bench
   * - D3
     - The README's set-up did not set up: make lane in a fresh clone stopped at a missing skrf.
     - serious
     - requirements.txt pinned, installed by the Makefile before any Python, used by .ci/run.
     - a fresh clone with an empty HOME in a virtual environment without the packages: make channel
       installed them and ran (doc/lane.md); .ci/run
   * - D4
     - CI would not fit: a 260-bit lane took 20-25 CPU-minutes, ckdly held 458 of its devices, and
       the benches summed past the limit.
     - serious
     - Block design decks leave sign-off for make blocks; each bench characterises only what it
       needs; ckdly of fewer, larger units.
     - benches/blocks.toml behind make blocks; ckdly of 182 devices, the deck about 3.5-4.2 CPU-s a
       bit (doc/notes/lane-cost.md; budget_lane_cpu pending); CI's CPU summed over the benches in
       the README
   * - D5
     - Two review tables and two document folders.
     - moderate
     - One folder doc/, one table here.
     - the tree
   * - D6
     - Schematics written by three copies of a sheet writer.
     - moderate
     - The .sch files are the sources; the generators retire.
     - the tree: xschem/generators is gone and ckdly and repload were edited as schematics
   * - D7
     - The worst-case eye at ss no longer cleared 40 mV on paper.
     - serious
     - The model's statistical eye at the worst own-to-far phase decides (row model_eye_height).
     - model bench at ss (README)
   * - D8
     - rc trained onto an end code at ss and ff, a FAIL cause.
     - serious
     - A third rc bit and a smaller fixed capacitor.
     - bench reptau: best codes 3, 2 and 5 of 0-7 at tt, ss and ff (doc/tx.md), and 2 to 5 at the
       crossed corners (doc/crossed_corners.md); logic bench case with rc's optimum moved near each
       end. The echo bench at ff finds the transistors wanting rc 7 where the model trained 6
       (doc/notes/echo-ff-edge.md)
   * - D9
     - Echo trained on untrimmed offsets could find no lag in many lanes.
     - serious
     - Coarse offset first, then lag, eg and rc, then the fine offsets.
     - logic bench case starting with 60 mV of offset at the hyb output

Third review: the specification nearly built
---------------------------------------------

The project as landed (every leaf cell in transistors, the lane trained by the RTL on the model and run
at tt, ss and ff, the calibrated-block benches, the crossed corners, the doubled wire loads, three faults
and the flow outside sign-off) was read with the pending list, the offset, flow and echo documents, and
the sign-off log of a clean-clone CI run. The revised plan (shared calibration engine, offset bench on
transistor decisions, CI budget with fault reruns) was read again by one reviewer.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Sixteen per-lane engines made about 99 500 cells; the top missed 1 GHz by 1.07 ns slow and the
       flow took 82 to 107 minutes, so its bench could not sit in sign-off.
     - serious
     - One calibration engine shared by the sixteen lanes (rtl/cal_engine.sv), visiting each lane in
       its own time, and two scan units (rtl/scan_unit.sv), each keeping eight lanes' eyes, crossings,
       UI and echo top and edge; the register bus registered in and out; the lanes' status registered
       before seq; synchronous resets behind the reset synchroniser, and none on registers written
       before they are read.
     - In part. The logic bench on the new RTL (doc/logic.md, Results). d2d is 60 065 cells after the
       flow's synthesis (75 930 with the trackers in the lanes; doc/notes/flow-logic-size.md), against
       about 12 000 planned, and the flow does not fit its budget, so the flow rows, logic_cells and
       budget_flow_time stay in signoff/pending. Superseded by the lockstep logic of F1 (fourth review): the
       engine and the scan units are gone
   * - E2
     - A pass of the shared engine is longer than the shortest windows, so lane 15's code would land
       inside its next window, or its counters be cleared before the engine read them.
     - serious
     - The windows rotate with the engine: lane l takes every broadcast l + 1 cycles late, the engine
       visits it then, its counters hold until the next window, and seq waits ENGINE_LAG after an
       engine operation in every lane's own time; ACK_LIMIT resets to 255, the most its bits hold
       (the longest handshake, the follower serving a partner reset in its eg step, 14 727 cycles of
       16 383).
     - logic bench: in every case, no lane's code moves inside its own settle or count (each lane's
       acc_clr and acc_en as the lane takes them), and each step's longest stay printed against its
       time-out (bringup_same_cycle, reset_during_training). In lockstep there is no engine pass; the
       lanes' assertions and the same check cover LOCAL_LAG, SHARED_LAG and CENTRE_LAG (doc/logic.md).
       Since the lane takes its step's inputs into registers and writes its result a cycle later, for
       the tile's timing (doc/flow.md, Run G), two more assertions hold that no code moves in the cycle
       before an operation and no step reads the count within a cycle of its change; the logic bench
       passes with them on commit 16cbff2 (doc/logic.md, Results)
   * - E3
     - A search stopped by a mode write or the partner's reset left the codes at a probe (+63), so
       every slicer stuck at full scale after the new mode's phase step.
     - serious
     - A stopped search first puts back its starting code: OP_SCANBACK for ph, OP_RESTORE for the
       knob from the engine's v0. SYNC takes a partner that keeps DONE up in SERVE after 64 cycles,
       so a partner reset while this end is READY trains again.
     - logic bench cases stopped_search_mode_E3 and stopped_search_reset_E3: a mode write, and a
       reset of the partner, each at the +63 window of the upward ofsdac search and at the -63 window
       that starts the downward one; both ends READY, ofs within one code of its value before the
       window, user data without error
   * - E4
     - Offset after trim missed at ss (127.4 mV); the correction round's trim lines took wrong slopes.
     - serious
     - The sweep found the trim monotonic in every slicer; the readings were at fault, taken before the
       decision reached q and from an output latch balanced at its start
       (doc/notes/offset-slicer-read.md). The offset bench now closes the logic's own search on the
       transistors' decisions at the codes that it proposes, read 80 ps after the clock edge with q
       started low, each reading kept with its seed, with no table or correction round.
     - make trims (Slicer document, section "Trim under mismatch", doc/plots/slicer_trim_sweep.png);
       sign-off bench offset at tt, ss and ff (README), met at every corner since the logic went into
       lockstep; its CPU misses 10 minutes a corner
       (budget_offset_cpu in signoff/pending)
   * - E5
     - CI does not fit 200 CPU-minutes once the fault reruns and the flow are in.
     - serious
     - Characterisation at most 2 CPU-minutes a corner; faults at short benches (the layout fault at
       the constraints bench); CI within 200 CPU-minutes.
     - in part: the layout fault reruns the constraints bench; budget_ci_cpu in signoff/pending
   * - E6
     - The model's sampling instant lies 15 ps early at ss.
     - serious
     - Cause: ph codes switched on mid-run in the phase run came out up to 17.9 ps early, and ckofs
       moved only the odd edge in the model. Each ph code is characterised held from its operating
       point, and ckofs moves both edges by characterised shifts
       (doc/notes/char-clock-switched-ph.md).
     - bench lane: model_timing_error_ps -0.08, 0.27 and 0.53 ps at tt, ss and ff (.ci/run on commit
       6d88d93). The corrected ckofs step showed the logic's ckofs search sized to a third of it; the
       search now steps 8, 8, 8, 4, 2 and 1 codes (doc/notes/logic-ckofs-gain.md)
   * - E7
     - Blocks fail at the crossed corners, and echo and offset were not run there.
     - serious
     - A bias that holds over temperature; the ckofs deck converging at every crossing; echo and
       offset once at each crossing.
     - not built yet: the crossed_ keys in signoff/pending
   * - E8
     - Runs were named by a machine's folder, and make lane printed nothing for 20 minutes.
     - moderate
     - Name a run by its commit and command; the lane prints its progress.
     - not built yet: review_findings_open in signoff/pending
   * - E9
     - The phase training did not hold on a package 1 to 2 mm shorter at ss.
     - serious
     - Cause: the logic centres ph in codes, and E6's characterisation gave a delay curve kinked at ph 42
       (doc/notes/model-centre-in-codes.md); mended with E6. A lone error inside the eye that split it
       at tt is mended (doc/notes/logic-isolated-error.md).
     - make lengths (doc/lengths.md): every length READY at tt, ss and ff, at least 58.8 mV at ss; the
       transistor lane at ss on 18 mm (0 errors in 260 bits, 180.5 mV); the logic bench's case
       eye_centred_E9, a listed miss with instants at 0.21 to 0.74 of their eyes where ckofs trained
       positive (logic_eye_centre in signoff/pending)

Fourth review: the logic's size, the clock path's skew, the cost of sign-off
---------------------------------------------------------------------------

The landed project (commit 48b5f89) was read with its pending list, the logic, flow, offset, lengths
and characterisation documents and a Yosys synthesis of d2d, and a clean clone ran ``.ci/run`` on an
idle 8-core machine. The revised plan (searches in lockstep, the clock path's skew cut at its source,
the echo decks inside the lane bench) was read by one reviewer. F12 came from a run of the offset bench
on a second set of seeds that the review keeps.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The shared engine kept every lane's search state in addressed registers: d2d 60 065 cells and
       10 610 flip-flops, and its detailed route held 14.4 GB at 20 % of its first pass.
     - serious
     - Searches in lockstep: seq holds the knob, the step size, the window timer and the scan index;
       each lane moves its own code on its own decision; one shared unit visits the lanes for the
       once-per-scan steps (doc/logic.md, section Lockstep).
     - the flow's synthesis of d2d and of the lane (doc/logic.md, Results); the logic bench's cases;
       the flow itself is not yet in sign-off (the flow rows in signoff/pending)
   * - F2
     - The clock path turns mismatch into a skew near one UI (sigma 17.8 to 18.8 ps).
     - serious
     - AC coupling into a self-biased ckbuf stage or a duty-cycle corrector.
     - not built yet (review_findings_open in signoff/pending); the offset row is met at every corner
       with the logic in lockstep, cedar included (doc/offset.md), the skew still trimmed by ckofs alone
   * - F3
     - The sign-off does not fit a 2-core machine once the flow is in.
     - serious
     - Every bench within its line; characterisation at most 2 CPU-minutes a corner.
     - not built yet (budget_ keys in signoff/pending)
   * - F4
     - The trained instant left the middle of its eye where ckofs trained away from zero.
     - serious
     - Centre on the middle of the overlap of both slicers' eyes from the last scan at the final ckofs;
       an overlap cut by an end of the scan placed from its uncut end.
     - logic bench case eye_centred_E9 (doc/logic.md, Results)
   * - F5
     - Five project files spoke of who asked for a figure or wrote a part, not in the project's own
       terms (doc/ckrx.md, doc/tx.md, doc/notes/tx-trim.md, doc/notes/logic-offset-balance.md and this
       table).
     - minor
     - Reworded in the project's own terms.
     - a search of the project's files for the words that F5 names finds none
   * - F6
     - The skew trim sits ahead of the new clock stage, so it trims nothing; a clock started from rest
       reads its skew wrong for several time constants.
     - serious
     - ckofs behind the coupling or corrector, ranged ±30 ps; coupling time constant at most 0.68 ns.
     - not built yet (review_findings_open)
   * - F7
     - Centring on two best runs kept apart can pick two different eyes where the range of ph shows an
       eye twice (1.81 UI at ss).
     - serious
     - One run per lane on the AND of both slicers' pass flags, the longest kept, ties towards
       mid-range; each slicer's edges for the ckofs step from its run that holds that overlap.
     - logic bench case double_eye_F7: both ends' clock paths stretched to 113 ps over the range of ph,
       lanes whose eye appears twice, every lane READY with both slicers inside their eyes at 1e-12
   * - F8
     - The plan's bench lines exceed 200 CPU-minutes and the logic line can't hold its cases.
     - serious
     - Cases mapped onto few runs; the logic fault aimed at the reset bench.
     - in part: the logic fault ckofs_code_without_reset reruns the reset bench; the partner's failure
       (F12) and R9 share one run; budget_logic_bench_cpu in signoff/pending
   * - F9
     - The lane's budget did not add up.
     - serious
     - A lane at most 300 flip-flops listed item by item and 2 400 cells; the rest of d2d at most 4 000
       cells; d2d at most 5 500 flip-flops.
     - doc/logic.md's table of a lane's flip-flops; the flow's synthesis (Results); the lane's cells
       miss their line (logic_cells in signoff/pending)
   * - F10
     - The plan's power total did not add up.
     - minor
     - The datasheet's table is the source; a new clock stage gets its own line.
     - not built yet (with F2)
   * - F11
     - A window of 4 words does not show each slicer every PRBS7 pattern.
     - moderate
     - The scan that the centre is taken from counts 16 words a code.
     - seq's LONG_WINDOW, in the training trace's CENTRE steps (1 790 cycles each in bringup_same_cycle, doc/logic.md)
   * - F12
     - A partner that fails its PRBS check drops PRBS7, and this end, still checking, reported the
       partner's silence as its own PRBS errors on twelve lanes.
     - serious
     - A verdict of errors waits 32 cycles for the partner's flags; a partner that fails or stops
       sending during CHECK or PASS gives cause PARTNER with an empty mask.
     - logic bench case partner_fails_check_F12; the offset bench's twenty seeds all READY at every
       corner (doc/offset.md); the review's own seeds are run by the review

Fifth review: lanes that talk to their neighbours, the replica trim at ff
-------------------------------------------------------------------------

The landed project of commit 0c0b05f (the logic in lockstep with a shared phase unit, the lane hardened
as a tile, the offset row met at every corner) was read with its pending list, documents, RTL and
layout, and a clean clone ran ``.ci/run``. The revised plan was read by one reviewer (V5 to V7).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The shared phase unit and the read-back pulled about 65 bits of every tile to one place in the
       channel, and the top's detailed route ran three times over the flow's budget (run G6, 94.5
       CPU-minutes of 118.5).
     - serious
     - Every lane does its own centre, wrap and ckofs steps on its own last scan; what a lane needs of
       the others and the bus's read-back travel along registered chains through the lanes; a lane
       answers seq with four status bits (doc/logic.md, sections Lockstep and Registers).
     - the bench flow in sign-off with its seven rows met in the ``.ci/run`` of commit 5e56050
       (doc/flow.md, Run H and Sign-off); the logic bench's 20 cases on this RTL. The whole flow still
       takes 52.7 to 55.3 CPU-minutes against 40 (budget_flow_time in signoff/pending)
   * - V2
     - The lane's cell budget was sized on a lane without its searches.
     - moderate
     - The budget is the whole flow's time, with the tile's share measured first; at most 16 signals
       from a lane besides its chains and the broadcast; the rest of d2d at most 4 000 cells; a lane's
       flip-flops listed item by item.
     - doc/logic.md's table of a lane's flip-flops (381 listed, 374 after synthesis) and section Size
       (d2d outside its lanes 3 801 cells); a lane has 13 signals besides its chains and the broadcast
       (wr_en, enabled, the seven bits of its seed, fail, locked, clean, paired); the tile's and the
       top's CPU in doc/flow.md, Run H; the flow's time missed (budget_flow_time, logic_cells)
   * - V3
     - The replica trim rc runs out of range at ff under mismatch.
     - serious
     - A fourth bit of about 20 fF, the fixed capacitor lowered by about 9 fF.
     - not built yet (review_findings_open in signoff/pending)
   * - V4
     - The README's table mixed three runs and a stale size.
     - minor
     - The table from one ``.ci/run`` of the landed tree, with the release check's last line.
     - README, section Results
   * - V5
     - A centre inside the lane loses the UI and width that other lanes supply.
     - serious
     - In the centre the reference chain carries the last valid UI and whole eye width from lane to lane,
       and seq broadcasts its end with the centre's argument.
     - logic bench cases eye_centred_E9 (instants from 0.39 to 0.61 of their eyes) and double_eye_F7 on
       this RTL (doc/logic.md, Results)
   * - V6
     - A read-back chained through sixteen tiles can't settle in one cycle.
     - serious
     - A lane read is two steps: a write of LANE_READ loads the read-back chain, regs takes lane l's
       value READ_LAG - l cycles later into LANE_DATA and sets a done bit; the chain's registers are
       reset; each hop's hold is taken inside the tile; its pins face the neighbours.
     - logic bench case bus_read_back_V6 (448 reads, none differing from the code ports); the reset
       test (0 unknown outputs)
   * - V7
     - The CI budget with the flow rests on the lower of two records.
     - serious
     - The flow's threads and time-out follow the cores that it may use; a 2-core clean clone with the
       flow recorded.
     - dael/flow_bench.py (threads at most four, the time-out grown on fewer cores) and its tests;
       the 2-core clean clone of commit 5e56050, SIGNOFF PASS in 102 min 10 s and 173.9 CPU-minutes,
       and the 6-core one, 169.2 CPU-minutes (doc/flow.md, section Sign-off); the flow and some bench
       lines still miss (budget_ keys in signoff/pending)
