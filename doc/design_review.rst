Design review
=============

The plan was reviewed once before any circuit existed, by working concrete cases through it and
keeping only faults that a failing case could show. A second round read the plan and the
specification again, without simulation. We did not rerun either review; the table records their
cases and what in the project now covers each.
This table keeps the result. Each case names the test or run that covers it, or says that the part
is not built yet. The project's review table, doc/review.md, tracks the same findings against the
current state of the design.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The replica node was slower than the pad node (9.0 ps against 7.4 ps at tt), so eg trained
       16 % high; a wrong lag or phase made eg random-walk.
     - serious
     - Replica-node parasitics kept at a quarter of the pad node's, 2-bit capacitor trim rc, eg
       +-40 %; echo training finds lag and phase first.
     - bench reptau at tt, ss, ff; echo bench and logic lag case not built yet
   * - R2
     - ckdly spanned half a UI, so at tt the sample sat 14 ps off the eye centre.
     - serious
     - ckdly spans at least 1 UI beyond its code-0 delay at ff in steps of 3 ps or less; the scan
       wraps modulo 1 UI.
     - bench ckdly at tt, ss, ff; the lane
   * - R3
     - The eye budget did not add up at ss with the coupling first assumed.
     - serious
     - Stripline coupling kL = kC = 0.035 as a stated package assumption, echo designed to -28 dB,
       re-budgeted per impairment.
     - channel test (NEXT); make budget; model bench not built yet
   * - R4
     - A receive chain designed at tt falls under 8 GHz at ss.
     - serious
     - Each stage designed for 14 GHz at ss.
     - bench rxac at tt, ss, ff
   * - R5
     - Three offset knobs against two observables random-walk.
     - serious
     - ofsdac first with slicer trims at mid, frozen; then each slicer trim alone.
     - offset bench and logic bench, not built yet
   * - R6
     - ofsdac at +-60 mV saturates in about 8 % of lanes.
     - serious
     - ofsdac +-140 mV at the hyb output in steps of 4 mV or less.
     - bench ofsdac at tt, ss, ff; offset bench not built yet
   * - R7
     - The forwarded-clock path offset was untrimmed and split even and odd edges by 7.6 ps a sigma.
     - serious
     - ckofs, an ofsdac at the clock hyb output; the phase step aligns even and odd centres.
     - bench ckofs; offset bench and logic case not built yet
   * - R8
     - The far-end-quiet handshake deadlocks when both ends start in the same cycle.
     - serious
     - Leader and follower strap, roles swap, every exit drops the request.
     - logic bench, not built yet
   * - R9
     - A self-synchronising PRBS7 checker passes a stuck lane.
     - serious
     - The checker locks only on words that PRBS7 can produce.
     - lane script counts a stuck lane as errors (tests/test_eye.py); logic checker not built yet
   * - R10
     - Model codes and pulses did not describe the transistor lane.
     - serious
     - Transistor benches train an unseeded model lane; far pulse and echo taken with own PRBS7
       running.
     - model, not built yet

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 34 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The received word can sit at any alignment to the own word, but the echo search looked only
       at lags -2 to +2, where PRBS7 correlates at -1/127, so eg and rc could train on a false lag.
     - serious
     - The echo search covers all 127 PRBS7 lags with eg at an end code; the logic bench gives
       each lane a random word phase and latency.
     - rule in doc/logic.md; pending until the logic bench runs it
   * - S2
     - The sampling phase is set once at bring-up; supply and temperature then move the clock
       path's delay, which the data path does not share, out of a 0.35 UI eye.
     - serious
     - Re-centre ph at intervals after READY on agreed PRBS7 windows; a lane run trained at
       0.735 V and 0 C and run at 0.665 V and 105 C.
     - rule in doc/logic.md; pending until the logic and that lane run exist
   * - S3
     - One end can reach READY and stop sending PRBS7 while its partner still checks.
     - serious
     - A second sideband barrier after the PRBS check; both keep sending until both have passed.
     - rule in doc/logic.md; pending until the logic bench runs it
   * - S4
     - The eye rows are judged at one unstated phase between own and far data, where the far-pad
       reflection and residual echo may miss the sampling instant.
     - serious
     - Sweep the own-to-far phase over 1 UI in the model, and run the lane at the worst phase;
       the lane prints the phase that it ran.
     - the lane prints own_skew_ps; at tt the eye was 165 mV at 0 ps (260 bits) and 180 mV at
       half a UI (130 bits), so the phase moves the eye and the worst phase is not known
       (doc/lane.md); the model sweep is not built yet
