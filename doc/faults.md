# Planted faults

Sign-off plants each fault of signoff/dael.toml in a copy of the project, rebuilds what it touches and
reruns the row that it names; the fault is caught when that row, met without it, fails. Each is a slip
that a designer could make while drawing a cell or writing the RTL, kept as a patch under tests/faults/ whose first lines
say that it is a deliberate test bug. The design itself is never changed so that a fault gets caught.

| fault | patch | row | what the slip does |
|---|---|---|---|
| rxamp_cross_pair_as_loads | tests/faults/rxamp_cross_pair_as_loads.patch | rx_bandwidth (bench rxac) | the rxamp cross pair takes the 32 fins of the load rows beside it, so its negative conductance cancels most of the loads' |
| hyb_cross_pair_as_diodes | tests/faults/hyb_cross_pair_as_diodes.patch | model_eye_height (bench model, ss) | the gates of the hyb's cross pair carry their own drain's label, as the load rows do, so the pair loads its node where it should cancel part of the load |
| ckofs_code_without_reset | tests/faults/ckofs_code_without_reset.patch | reset_unknowns (bench reset) | a lane's ckofs code is left out of the reset, since the phase step presets it before it searches, so the code that the lane drives to its clock path is unknown until then |
| flow_clock_eased | tests/faults/flow_clock_eased.patch | flow_sdc_period (bench constraints) | the top's SDC gives clk 1250 ps, so the flow would time and repair the logic at 800 MHz |

## What the runs showed

We ran each planted copy with `signoff sim` before adding it:

| fault | corner | figure with the slip | without it |
|---|---|---|---|
| rxamp_cross_pair_as_loads | tt | bw_ghz 6.98 (rxamp gain 9.1 to 10.4) | 18.3 |
| | ss | bw_ghz 5.90 | 13.9 |
| | ff | bw_ghz 9.76, met | |
| hyb_cross_pair_as_diodes | ss | est_height_mv 38.57 | 57.74 |
| prbs_checker_misses_stuck_word | tt | failures 7 (drift_recentred_D1 and drift_without_recentring_D1) | 0 |
| prbs_checker_misses_stuck_word, pipelined lanes | tt | failures 9 (the two drift cases and stuck_lanes_R9) | 0 |
| prbs_checker_misses_stuck_word, shared engine | tt | failures 12 (the two drift cases, stuck_lanes_R9 and stopped_search_reset_E3) | 1 |
| prbs_checker_misses_stuck_word, scan units (sign-off run of commit aa919be; the patch redrawn for the checker whose whole-word count is a flag) | tt | failures 12 (the same four cases), 1039 CPU-s | 0 |
| ckofs_code_without_reset (the logic in lockstep, on a copy of commit 2335814) | | unknown_outputs 3 (`python3 -m dael.reset_bench`) | 0 |
| ckofs_code_without_reset (lanes with their own once-per-scan steps; sign-off's faults check in the .ci/run of commit 5e56050) | | unknown_outputs 2, caught by spec:reset_unknowns | 0 |
| flow_clock_eased (the same run) | tt | caught by spec:flow_sdc_period, 18 CPU-s | 1.0000 |
| hyb_cross_pair_as_diodes (the same run) | ss | est_height_mv 35.57, caught by spec:model_eye_height | 94.67 |
| rxamp_cross_pair_as_loads (the same run) | tt | bw_ghz 6.98, caught by spec:rx_bandwidth | 18.29 |
| flow_clock_eased | tt | period_ns 1.2500 (bench constraints on a copy of commit 897dcf5 with the patch; sign-off's faults check on commit ac8f8ef: caught by spec:flow_sdc_period) | 1.0000 |

The logic's fault was the checker's slip (prbs_checker_misses_stuck_word) until the logic went into
lockstep. That slip reran the logic bench, about 10 CPU-minutes with its characterisation, so the fault
moved to the reset bench, which takes seconds, as the plan asks. The checker's slip, redrawn for the
lane's one checker, still failed stuck_lanes_R9 on the lockstep logic (the leader's fail mask held lane
10 alone; `python3 -m dael.logic_bench --params P7 --only stuck` on a copy with the patch), and the rows
above keep its earlier runs.

The rxamp slip misses the row at tt and ss, so one corner suffices for a catch. The hyb slip
lowers the hyb's differential gain, and the model, characterised from the slipped cells, estimates an
ss eye 1.4 mV under the row. That margin is small: the slip is caught at ss today, and a change that
raises the ss eye can hide it, so `signoff run` will report it when that happens.

Two slips we tried first did not make clean faults. A pad cell with a second 150 fF capacitor (the pad
and ESD estimate counted twice) leaves rc unable to match the replica node to the pad at ss, so the
training ends in FAIL with cause RC_END and the model bench has no trained codes to draw an eye with.
The rxamp cross pair wired as diodes stops the characterisation, whose slicer threshold then lies
outside its bisection window. Both benches exit with an error rather than a missed figure, which is
not a catch.

The hyb figures come from signoff sim of the model bench at ss on commit 1f6eb9b with the patch
applied; the rxamp figures from signoff sim of the rxac bench on commit 6a07e14 with the patch applied.

The logic slip was run with `python3 -m dael.logic_bench --params P` on a copy of commit 0c35f32 with
the patch applied, P being the tt characterisation of the sign-off run of commit 48d101e (441 CPU-s).
In the first re-centring window the ofsdac search for the upper code where errors start ran to code
62, so the offset was centred at 41 where it had been 24. Both ends lost their eyes (7 260 and 1 110
user errors) and ended in FAIL with cause RECENTRE at the next window. The case stuck_lanes_R9 still
passes with the slip. The whole-word check runs the same checker, so it does not explain that; we did
not trace which step catches those stuck lanes with the slip in place.

After the lane pipelines (commit e2ca936) the slip was run again the same way, with P the tt
characterisation of the sign-off run of commit ee9f219 (465 CPU-s). Both ends failed at the first
re-centring window again (6 736 and 1 519 user errors), and stuck_lanes_R9 now fails as well: at the
PRBS check the fail mask holds lane 10 (stuck at 1) and not lane 5 (stuck at 0), which the checker
without its stuck-word test reads as clean.

With the shared calibration engine the slip was run again the same way, on a copy of the work tree of
commit 2db7083 with the patch applied and P5 the tt characterisation of the work tree of commit 855c4c9
(1004 CPU-s). Both ends failed at the first re-centring window of the drift case (7 486 and 1 657 user
errors), stuck_lanes_R9 failed as before (lane 10 alone in the mask), and in stopped_search_reset_E3 the
follower's second training after its reset failed. Without the slip the same bench gave one failure,
the partner_never_acks_R8 window check that was changed afterwards (doc/logic.md).

A swapped ckofs tracking direction in the window (OP_CKTRACK stepping away from equal crossings) was
tried first and passed every case: over the drift case's five windows the skew grew to 18.8 ps, but
the eye stayed open. The drift case now also checks every lane's even/odd skew after the move against
what the move adds untracked (9.9 ps at tt). With that check the swapped direction fails it (worst
18.8 ps), and the design passes it (worst 5.6 ps, drift case alone on the same characterisation).

The layout slip is the entry flow_clock_eased of signoff/dael.toml, and its row is flow_sdc_period of
the short bench constraints (the flow's synthesis and floorplan, the period read from the SDC that
OpenROAD writes after the floorplan), since the whole flow is not in sign-off (doc/flow.md, Sign-off).
Before the shared engine it was run once with the whole flow, on a copy of the tree of commit dbed0eb
with the tile of that commit's flow run reused (`flow/run.sh WORK 3 finish` in a work folder of its own), 1 h 21 min, period_ns
1.25 ns and setup slacks of -0.826 and -0.264 ns at slow and fast.
