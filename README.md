# Dael

Dael is a simultaneous bidirectional die-to-die lane for chiplets on an organic package. Each
package wire carries 16 Gb/s NRZ in both directions at once, on ASAP7 low-threshold FinFETs at
0.70 V. The own transmitter's echo is cancelled at the pad by a quarter-scale replica driver and a
pseudo-differential hybrid, so that the receiver sees the far end's data alone. The far die forwards
a half-rate clock on its own wire. This is a pre-layout design on predictive models: one end's data
bit and its forwarded-clock receiver are transistor circuits. Sixteen lanes are bring-up logic in
SystemVerilog and a statistical model in Python, fed by block simulations of the same corner. The
logic trains the lane on the model, and the transistor lane runs on the codes that it finds.

```
 d0,d1 (8 Gb/s) --> txmux --> txseg x5 (SST, codes zu/zd) -----+-- pad (150 fF) == 20 mm package == far end
 ck_tx (8 GHz) ---'      '--> txseg x5 at 1/4 (replica) --> repload 200 ohm || 37.5 fF
                                          rep |                  | pad
                              hyb (pseudo-differential inverters, replica gain eg, offset DAC ofsdac)
                                --> rxamp --> slicer even --> q0
                                         '--> slicer odd  --> q1
 forwarded ck pad == own wire == far ck --> ckterm --> hyb' --> rxamp' --> ckbuf --> ckdly (ph) --> slicer clocks
```

RESULTS_PLACEHOLDER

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
| spice | levels above, hand-written: tx, rx, ckrx, lane; the wire-load estimates; the one solver option set |
| benches | ngspice decks: rxac in sign-off, the block design decks behind `make blocks` |
| channel | the package channel's one parameter file |
| rtl | the bring-up logic (SystemVerilog) |
| tb | the logic's Verilator pair bench (cocotb) and the Icarus reset test |
| dael | Python: package model, characterisation, lane model, statistical eye, training, lane deck, benches |
| mk | make targets of the logic and the model |
| signoff | sign-off configuration, the locked limits, the pending list |
| doc | design documents, the review table, design failure notes, plots |
| tests | pytest tests; tests/cases holds inputs written here |

## Documents

- doc/channel.md: the package channel model and ladder.
- doc/tx.md, doc/rx.md, doc/slicer.md, doc/ckrx.md: the blocks.
- doc/characterise.md: the block characterisation that feeds the model.
- doc/model.md: the lane model, the statistical eye and the comparison with the deck.
- doc/logic.md: the bring-up logic, its ports, registers, sequence and bench.
- doc/lane.md: the lane deck, training and the eye budget.
- doc/design_review.rst: design review findings and the test or run that covers each.
- doc/notes/: each design failure met on the way, with its cause and fix.
