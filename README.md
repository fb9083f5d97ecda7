# Dael

Dael is a simultaneous bidirectional die-to-die lane for chiplets on an organic package. Each
package wire carries 16 Gb/s NRZ in both directions at once, on ASAP7 low-threshold FinFETs at
0.70 V. The own transmitter's echo is cancelled at the pad by a quarter-scale replica driver and a
pseudo-differential hybrid, so that the receiver sees the far end's data alone. The far die forwards
a half-rate clock on its own wire. This is a pre-layout design on predictive models: one end's data
bit and its forwarded-clock receiver are transistor circuits. The sixteen-lane logic and the
statistical model are not built yet.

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

| row of the specification | limit | figure | from | run |
|---|---|---|---|---|
| received PRBS7 errors, tt / ss / ff | 0 | 0 / 0 / 0, in 260 bits at each | transistors | sign-off bench lane at each corner |
| received bits compared | at least 254 | 260 | transistors | the same |
| eye height at the slicer input, ss | at least 40 mV | 140 mV | transistors | sign-off bench lane at ss (ph = 35) |
| eye width at the slicer input, ss | at least 0.35 UI | 0.50 UI | transistors | the same |
| eye at tt and ff (no row) | | 165 mV and 0.80 UI at tt, 172 mV and 0.52 UI at ff | transistors | sign-off bench lane at tt and ff |
| energy per received bit, tt | at most 1.0 pJ | 0.55 pJ (8.8 mW) | transistors | sign-off bench lane at tt |
| receive-chain bandwidth | at least 8 GHz | 13.9 GHz at ss (24.3 GHz at ff) | transistors | sign-off bench rxac at each corner |
| receive-chain peaking | at most 1.5 dB | 0.003 dB | transistors | the same |
| residual echo after calibration | at least 16 dB below the swing | not built yet | | |
| return loss at the pad | at least 8 dB | not built yet | | |
| driver impedance after calibration | 45 to 55 ohm | not built yet (the hand-set tt codes give 49.9 and 49.2 ohm in bench txz at tt) | transistors | |
| slicer-referred offset after trim | at most 12 mV | not built yet | | |
| model within 20 % of the transistors | | not built yet | | |
| logic bench, reset test, flow | | not built yet | | |
| stretch: echo 22 dB, width 0.25 UI at 1e-12 | | not built yet | | |

The sign-off figures come from `.ci/run` (`make test`, then `signoff run signoff/dael.toml`) in a fresh
clone of commit 53122c6, with the hand-set codes of codes/CORNER.toml. The cells have netlisted to
the same devices since. The
plots doc/plots/eye_tt.png and eye_ss.png are drawn from those runs' waveforms. Every row that is
not met or not built stands in signoff/pending.

Figures from the transistors come from the schematic netlists with estimated wire loads; nothing
is drawn on this kit. ngspice's devices are silent in transient, so a lane run proves no low error
rate: it shows the number of bits that it compared.

## Getting started

Two commands do all the set-up on a fresh machine with the tools below:

```
make lane          # the transistor lane at the typical corner (CORNER=ss or ff for the others)
make test          # builds everything from source, runs the tests and signoff run, whole
```

`make lane` netlists the xschem cells, writes the package ladder, runs the lane deck in ngspice
(both ends sending PRBS7 through the package, neighbours driven) and prints `errors`, `bits`,
`eye_height_mv`, `eye_width_ui` and `energy_pj_per_bit`, with an eye plot in build/lane/. A
260-bit run takes about 20 to 25 CPU-minutes.
`make budget CORNER=tt` runs the lane three times more, with one impairment at a time.

The project needs ngspice 45 with OSDI, xschem, the ASAP7 kit under `$PDK_ROOT`, GNU make, Python 3
with numpy, scipy, scikit-rf, matplotlib and pytest, and `signoff`. `signoff` is the sign-off tool of
this workplace: `signoff run signoff/dael.toml` runs the project's benches at the typical, slow and
fast corners and holds each figure to the specification's limits in `signoff/dael.limits.toml`.
Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list, `signoff/pending`, which CI prints. `.ci/run` installs the Python
packages and calls `make test`.

## Layout of the project

| folder | holds |
|---|---|
| xschem/cells | leaf cells, one xschem schematic each, with the reasons for device sizes beside them |
| spice | levels above, hand-written: tx, rx, ckrx, lane, and the wire-load estimates |
| benches | ngspice decks for each block |
| channel | the package channel's one parameter file |
| dael | Python: package model and ladder writer, PRBS7, lane deck and eye measurement |
| codes | hand-set codes for each corner until the logic trains them |
| signoff | sign-off configuration, the locked limits, the pending list |
| docs | design notes per block, design failure notes, plots |
| doc | the design review record |
| tests | pytest tests; tests/cases holds inputs written here |

## Documents

- doc/channel.md: the package channel model and ladder.
- doc/tx.md, doc/rx.md, doc/slicer.md, doc/ckrx.md: the blocks.
- doc/lane.md: the lane deck, the hand-set codes and the eye budget.
- doc/logic.md: the bring-up logic, not built yet, and the rules that it must keep.
- doc/review.md and doc/design_review.rst: design review findings and what shows each one.
- doc/notes/: each design failure met on the way, with its cause and fix.
