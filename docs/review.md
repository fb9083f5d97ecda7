# Review table

Each finding of the design reviews (doc/design_review.rst) is listed with the test or run that
shows it fixed, or with the part that will show it when it is built.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | replica node slower than the pad node; eg trained at an uncontrolled phase and lag | bench reptau prints both time constants at tt, ss and ff (docs/tx.md) | time constants shown; the echo bench over four own-to-sample phases and the logic bench's lag case are not built yet (model and logic) |
| R2 | ckdly spanned half a UI | bench ckdly: delay against ph at tt, ss and ff (docs/ckrx.md); the lane at tt | shown by the sweep; the lane at ss and ff runs in sign-off |
| R3 | eye budget did not add up | channel coupling kL = kC = 0.035 held by tests/test_channel.py; `make budget CORNER=tt` (docs/lane.md) | lane budget at tt recorded; the model bench's budget per impairment is not built yet (model) |
| R4 | receive bandwidth planned at tt | bench rxac at tt, ss and ff, rows rx_bandwidth and rx_peaking in sign-off (docs/rx.md) | shown |
| R5 | offset loops with three knobs and two observables | offset bench with the logic's algorithm; logic bench order check | not built yet (offset bench, logic) |
| R6 | ofsdac range too small | bench ofsdac: DC sweep at tt, ss and ff (docs/rx.md) | range shown; the offset bench's largest code used is not built yet |
| R7 | forwarded-clock offset untrimmed | ckofs in spice/ckrx.spice; bench ckofs shows its range (docs/ckrx.md) | range shown; even/odd skew after trim waits for the offset bench and the logic |
| R8 | far-end-quiet handshake deadlocks | logic bench: two d2d tops, same-cycle and skewed starts, a partner that never acks | not built yet (logic) |
| R9 | self-synchronising checker passes a stuck lane | tests/test_eye.py and tests/test_prbs.py: a stuck lane counts errors and an all-zero history is not PRBS7 | lane script shown; the logic's checker is not built yet |
| R10 | model codes and pulses did not describe the transistor lane | model_agreement at every corner | not built yet (model) |
| S1 | echo search blind to word alignment | logic bench with random word phase and latency | not built yet (logic); rule in docs/logic.md |
| S2 | sampling phase drifts after READY | lane trained at 0.735 V and 0 C, run at 0.665 V and 105 C; periodic re-centring | not built yet (logic); rule in docs/logic.md |
| S3 | one end releases while its partner still checks | logic bench sends non-PRBS data once READY rises | not built yet (logic); rule in docs/logic.md |
| S4 | eye judged at one unstated own-to-far phase | the lane prints own_skew_ps; model sweep over 1 UI at each corner | see docs/lane.md; the model sweep is not built yet |
