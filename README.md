# Dael

Dael is a simultaneous bidirectional die-to-die lane for chiplets on an organic package. Each
package wire carries 16 Gb/s NRZ in both directions at once, on ASAP7 low-threshold FinFETs at
0.70 V. The own transmitter's echo is cancelled at the pad by a quarter-scale replica driver and a
pseudo-differential hybrid, so that the receiver sees the far end's data alone. The far die forwards
a half-rate clock on its own wire. This is a pre-layout design on predictive models: one end's data
bit and its forwarded-clock receiver are transistor circuits. Sixteen lanes are bring-up logic in
SystemVerilog, whose searches run in lockstep across the lanes, and a statistical model in Python, fed
by block simulations of the same corner. The logic trains the lane on the model, and the transistor
lane runs on the codes that it finds.

```
 d0,d1 (8 Gb/s) --> txmux --> txseg x5 (SST, codes zu/zd) -----+-- pad (150 fF) == 20 mm package == far end
 ck_tx (8 GHz) ---'      '--> txseg x5 at 1/4 (replica) --> repload 200 ohm || 37.5 fF
                                          rep |                  | pad
                              hyb (pseudo-differential inverters, replica gain eg, offset DAC ofsdac)
                                --> rxamp --> slicer even --> q0
                                         '--> slicer odd  --> q1
 forwarded ck pad == own wire == far ck --> ckterm --> hyb' --> rxamp' --> ckbuf --> ckdly (ph) --> slicer clocks
```

## Results

| row of the specification | limit | figure | from | corner |
|---|---|---|---|---|
| received PRBS7 errors, tt / ss / ff | 0 | 0 / 0 / 0, in 260 bits at each | transistors, trained codes | every |
| received bits compared | at least 254 | 260 | transistors | every |
| eye height at the slicer input | at least 40 mV | 152.4 mV (207.9 at tt, 164.6 at ff) | transistors, trained codes | ss |
| eye width at the slicer input | at least 0.35 UI | 0.712 UI (0.752 at tt, 0.752 at ff) | transistors, trained codes | ss |
| energy per received bit | at most 1.0 pJ | 0.548 pJ (0.432 at ss, 0.754 at ff) | transistors | tt |
| model within 20 % of the transistors on eye height | at most 20 % | 11.1 % at tt, 6.0 % at ss, 1.2 % at ff | model against transistors | every |
| statistical eye height at 1e-12, worst own-to-far phase | at least 40 mV | 94.7 mV (103.5 at tt, 79.1 at ff) | model, an estimate | ss |
| residual echo after calibration, worst of four phases | at least 16 dB below the swing | 26.2 dB at tt, 26.8 at ss, 20.2 at ff | transistors, trained codes | every |
| return loss at the pad, 0.1 to 8 GHz | at least 8 dB | 12.1 dB at tt, 11.8 at ss, 13.0 at ff | transistors, codes from zcal | every |
| driver impedance holding a one / a zero | 45 to 55 ohm | 51.9 / 53.6 at tt, 49.9 / 50.3 at ss, 51.6 / 53.9 at ff | transistors, codes from zcal | every |
| receive-chain bandwidth | at least 8 GHz | 13.9 GHz at ss (18.3 at tt, 24.3 at ff) | transistors | every |
| receive-chain peaking | at most 1.5 dB | 0.003 dB | transistors | every |
| slicer-referred offset after trim, 20 seeds | at most 12 mV | 4.68 mV at tt, 4.65 at ss, 4.96 at ff, every seed READY | transistors, mismatch | every |
| offset seeds, threshold sigma | at least 20, at least 12 mV | 20 seeds, 12 mV | transistors, mismatch | every |
| logic bench failures, cases, lanes | 0, at least 4, at least 16 | 0 failures, 20 cases, 16 lanes, no listed miss | logic against the model | tt |
| unknown outputs after reset | 0 | 0 (1952 cycles) | logic, Icarus | tt |
| stretch: echo 22 dB below the swing | at least 22 dB | met at tt and ss, 20.2 dB at ff | transistors | every |
| stretch: estimated width at 1e-12 | at least 0.25 UI | 0.490 UI at ss (0.513 at tt, 0.543 at ff) | model, an estimate | every |
| the flow's constraints after its floorplan: clock period, derate | at most 1.0 ns, at least 5 % | 1.0000 ns, 5.00 % | the logic's flow, the tile's synthesis and floorplan | tt |
| the logic's routed flow: clock period, derate | at most 1.0 ns, at least 5 % | 1.0000 ns, 5.00 % in tile and top | the logic's flow, routed | slow, fast |
| the logic's flow at 1 GHz, 5 % derate: setup slack slow / fast, hold slack slow / fast, route violations | 0 ns or more, 0 | +0.0272 / +0.2156 ns, +0.0303 / +0.0192 ns, 0 violations (the worse of tile and top) | the logic's flow, routed | slow, fast |

Every figure comes from one `.ci/run` (`make test`, then `signoff run signoff/dael.toml`) in a fresh
clone of commit 5e56050 with an empty HOME, which ended with the line `SIGNOFF PASS dael: 3 passed;
not applicable: logic, liberty, arcs, reference, rebuilt, goals` (spec 30 of 30, the four faults caught,
the lock 2 of 2). It ran on six cores (taskset -c 2-7) of an 8-core machine, beside a second clean clone
on the other two cores and, for its first 20 minutes, another run of the flow, and took 48 min 25 s
wall. Its benches summed 9 920 CPU-s (165.3 CPU-minutes, the flow's 53.6 among them) and its fault
reruns 234 CPU-s, 169.2 CPU-minutes against the 200 of the plan (rxac prints no CPU). The lane bench
characterises the blocks at its corner, trains one unseeded lane with the RTL on the model, and runs
the deck at the model's worst own-to-far phase (58.6 ps at tt, 0 ps at ss and ff) with the codes found:
zu = zd = 23, 29 and 19, rc 4, 3 and 6, eg 17, 15 and 20, ph 15, 31 and 27 at tt, ss and ff. The
model's sampling instant lies 0.72 ps from the deck's at tt, 0.41 ps at ss and 0.07 ps at ff
(doc/notes/char-clock-switched-ph.md). The offset bench trims twenty seeds with the logic on each
seed's own transistors' decisions (doc/offset.md): 4.68, 4.65 and 4.96 mV at tt, ss and ff, with every
seed READY. The zcal and pad benches find zu and zd with zcal_ctl on the transistors' own comparator
(doc/zcal.md); the echo bench trains on the model and runs the transistors with the far end quiet
(doc/echo.md). The bench flow hardens the lane once as a tile, places it sixteen times and routes the
top (doc/flow.md); it took 20 min 11 s and 53.6 CPU-minutes on four threads, against the plan's 40
(budget_flow_time in signoff/pending). The bench constraints runs the tile's synthesis and floorplan
and reads the clock and derates that OpenROAD holds; the layout fault is caught there (doc/faults.md).

The bring-up logic runs its searches in lockstep (doc/logic.md): every lane takes the sequencer's
operation in the same cycle and moves its own code, tracks the overlap of its two slicers' eyes over
ph, and carries out its own once-per-scan steps (the centre with its wrap, the ckofs steps). Besides
the broadcast, a lane talks to the rest only through four status bits and two registered chains that
run from lane to lane: the reference chain, which carries the last UI and eye width that some lane
measured to the centre of a cut overlap, and the read-back chain, over which the register bus reads a
lane's code in two steps (LANE_READ, then LANE_DATA). Its logic bench passes all 20 cases with no
listed miss, among them the eye-centre case (instants from 0.39 to 0.61 of their eyes at 1e-12), a
lane whose eye appears twice in the range of ph, a partner that fails its PRBS check while this end
checks, and every code of every lane read over the bus during and after bring-up (448 reads, none
differing from the code ports); make lengths reached READY at every length from 16 to 24 mm at tt, ss
and ff on an earlier commit (doc/lengths.md). A lane takes 4 666 cells and 374 flip-flops after the
flow's synthesis, and d2d outside its lanes 3 801 cells (logic_cells in signoff/pending). The logic
fault is a lane's ckofs code left without its reset, which the reset bench catches.

With every wire load doubled, every row still holds (doc/wireload.md), and the blocks were run at the
crossed corners of the specification's ranges (doc/crossed_corners.md); both on the per-lane engines of
earlier commits. The tt lane trained at 0.735 V 0 C and run at 0.665 V 105 C gives 49 errors on its
codes as trained and none on the codes that the logic re-centred (doc/drift.md, per-lane engines).
The datasheet (doc/datasheet.md, `make datasheet` after `make test`) carries the plots of the
sign-off run that it names: the eyes at tt and ss redrawn from the lane bench's waveforms, the model
bench's contour and bathtub at ss, the logic bench's training trace, the package channel and the routed
logic (doc/plots/flow_layout.png, run H8 in doc/flow.md). It was made from the sign-off folder of the
`.ci/run` of commit 5e56050 above, with that clone moved to commit ee894fd, which changes documents and
the pending list only; the generator found every input that the run hashed unchanged there, and names
ee894fd.

The release check, `signoff run signoff/dael.toml --release`, was run in the same clone of commit
5e56050 after its `.ci/run`, on the same six cores beside the 2-core clone below, and ended with the
line `SIGNOFF PASS dael: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`
(spec 30 of 30, faults 4 of 4) after 46 min 25 s. A clean clone of the same commit with an empty HOME
under `taskset -c 0,1` passed `.ci/run` with SIGNOFF PASS in 102 min 10 s, its benches and reruns
summing 173.9 CPU-minutes, the flow 55.5 of them in 31 min 24 s on two threads; it shared the machine
with the runs above and, for its first hour, other runs of the flow (doc/flow.md, Sign-off).

Figures from the transistors come from the schematic netlists with estimated wire loads; nothing
is drawn on this kit. ngspice's devices are silent in transient, so a lane run proves no low error
rate: it shows the number of bits that it compared. The model's rates are estimates with 0.5 mV rms
noise at the slicer input and 1 ps rms random jitter. Every row that is not met or not built stands
in signoff/pending.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below:

```
make lane          # the transistor lane at the typical corner, trained (CORNER=ss or ff for the others)
make test          # builds everything from source, runs the tests and signoff run, whole
```

`make lane` installs the pinned Python packages (requirements.txt) on first use, netlists the xschem
cells, writes the package ladder, characterises the blocks at the corner, trains one lane with the
RTL on the model, and runs the lane deck in ngspice at the model's worst own-to-far phase (both ends
sending PRBS7 through the package, neighbours driven). It prints `errors`, `bits`, `eye_height_mv`,
`eye_width_ui`, `energy_pj_per_bit`, the model's figures on the same bits and the codes, with an
eye plot in build/lane/. A 260-bit run takes about 26 CPU-minutes.

Other targets:

| target | does |
|---|---|
| `make train LANES=16 CORNER=tt` | trains sixteen lanes on the model, prints each lane's codes, writes build/train/CORNER/trace.png |
| `make eye CORNER=ss` | statistical eye of a trained lane at its worst own-to-far phase: contour and bathtub in build/eye/ |
| `make logic`, `make reset` | the logic bench and the reset test outside sign-off |
| `make logic-lint` | Verilator lint and Yosys synthesis of the logic |
| `make blocks CORNER=tt` | the block design decks (benches/blocks.toml), outside sign-off |
| `make budget CORNER=tt` | the lane three times more, with one impairment at a time |
| `make wireload` | the lane at ss and the rxac, echo, pad and model benches at tt and ss with every wire load at 1x and 2x, and each row's margin |
| `make drift` | the tt lane trained at 0.735 V 0 C and run at 0.665 V 105 C, on its codes as trained and as the logic re-centred them |
| `make crossed` | the block decks at the crossed corners (benches/crossed.toml) |
| `make trims` | each slicer's threshold at all 31 trim codes on the offset bench's seeds cedar, kauri, maple, nutmeg and oak at ss and hazel at ff, a table and a plot (Slicer document, section "Trim under mismatch") |
| `make lengths` | the model bench over package lengths of 16 to 24 mm at tt, ss and ff, the loss scaled with length: a table and doc/plots/lengths_margin.png (doc/lengths.md) |
| `make datasheet` | doc/datasheet.md and its plots from the sign-off run that `make test` leaves in build/signoff/dael |
| `make flow` | the logic through the stock OpenROAD flow (flow/), as the bench flow runs it, and the layout picture doc/plots/flow_layout.png |
| `make constraints` | the flow's synthesis and floorplan, and the constraints that OpenROAD holds after them, as the bench constraints runs them |

The project needs ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, Verilator 5,
Icarus Verilog, Yosys with read_slang, GNU make, Python 3.11 and `signoff`. The Python packages
(numpy, scipy, scikit-rf, matplotlib, pytest, cocotb) are pinned in requirements.txt, and the
Makefile installs them. `signoff` is the sign-off tool of this workplace: `signoff run
signoff/dael.toml` runs the project's benches at the typical, slow and fast corners and holds each
figure to the specification's limits in `signoff/dael.limits.toml`. Only a last line
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending
list, `signoff/pending`, which CI prints. `.ci/run` installs the Python packages and calls `make test`.

## Layout of the project

| folder | holds |
|---|---|
| xschem/cells | leaf cells, one xschem schematic each, with the reasons for device sizes beside them |
| spice | levels above, hand-written: tx, rx, ckrx, lane, zcal; the wire-load estimates; the one solver option set |
| benches | ngspice decks: rxac in sign-off, the block design decks behind `make blocks` and `make crossed` |
| channel | the package channel's one parameter file |
| rtl | the bring-up logic (SystemVerilog) |
| tb | the logic's Verilator pair bench (cocotb) and the Icarus reset test |
| flow | the logic's OpenROAD flow: configuration, SDC, the run script and its hooks |
| dael | Python: package model, characterisation, lane model, statistical eye, training, lane deck, benches |
| mk | make targets of the logic and the model |
| signoff | sign-off configuration, the locked limits, the pending list |
| doc | design documents, the review table, design failure notes, plots |
| tests | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |

## Documents

- doc/channel.md: the package channel model and ladder.
- doc/tx.md, doc/rx.md, doc/slicer.md, doc/ckrx.md: the blocks.
- doc/characterise.md: the block characterisation that feeds the model.
- doc/model.md: the lane model, the statistical eye and the comparison with the deck.
- doc/logic.md: the bring-up logic, its ports, registers, sequence and bench.
- doc/lane.md: the lane deck, training and the eye budget.
- doc/zcal.md, doc/pad.md, doc/echo.md, doc/offset.md: the benches of the calibrated blocks.
- doc/wireload.md, doc/crossed_corners.md, doc/drift.md: doubled wire loads, the crossed corners, and
  the lane after supply and temperature drift.
- doc/faults.md: the planted faults, in circuits and in the logic.
- doc/flow.md: the logic through the OpenROAD flow.
- doc/datasheet.md: the datasheet, generated from a sign-off run by `make datasheet`.
- doc/design_review.rst: design review findings and the test or run that covers each.
- doc/notes/: each design failure met on the way, with its cause and fix.
