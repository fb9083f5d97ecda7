# Lane

The lane deck joins one end of Dael in transistors to a bench far end through the package channel.
`python3 -m dael.lane` writes the deck, runs it in ngspice, and checks the received bits. The sign-off
bench `lane` runs the same script through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and `make lane`
runs it outside sign-off with the same models, corner settings and cell netlists.

## Deck

| part | what it is |
|---|---|
| lane | spice/lane.spice: tx (txmux, five main and five quarter-scale replica segments, repload, data pad), rx (hyb, ofsdac, rxamp, slicer even, slicer odd), ckrx (clock pad, ckterm, hyb and rxamp copies, ckofs, ckbuf, ckdly) |
| own data | PRBS7 (seed own_data) split into d0 (even bits) and d1 (odd bits) at 8 Gb/s, 8 GHz ck and ckb, each through an INVx4 kit inverter on a separate bench supply, 15 ps input ramps |
| package | build/channel/package.spice: victim, two coupled neighbours, uncoupled clock line, 20 mm |
| far end | 50 ohm Thevenin source, 0.10 / 0.60 V open circuit, linear 20 ps ramps, PRBS7 (seed far_data); its forwarded 8 GHz clock on the clock line, edge-aligned with its data |
| neighbours | at our end 0 / 0.7 V behind 50 ohm, at the far end 0.10 / 0.60 V behind 50 ohm, each with its own PRBS7 seed (near_aggressor_a, near_aggressor_b, far_aggressor_a, far_aggressor_b) |
| supplies | the lane's own `vdd` source; bench inverters on `vbench` |
| codes | trained by the logic on the model of the same corner (below), each code pin tied to the lane's vdd or ground |

The seeds are named in dael/prbs.py. The deck includes spice/options.spice, the one option set of
every deck (doc/notes/solver-settings.md).

## Checking

After 3 ns of settling, each rising edge of the even and odd slicer clocks (cke, cko at vdd/2) is a
sampling instant. The instants must alternate one UI apart, or the run fails. The decision is the
slicer's q read 1.6 UI after its instant. The decisions are aligned to the far end's PRBS7 over all
127 lags, and the errors are counted at the best lag, so a stuck or inverted lane shows about half
its bits in error. The figures:

- `errors`, `bits`: decisions that differ from what the far end sent, and how many were compared.
- `eye_height_mv`: at each instant, the smallest slicer-input differential voltage (rxamp output)
  over the checked ones less the largest over the checked zeros.
- `eye_width_ui`: the widest span of sampling offsets, within 1 UI either side of the instants, over
  which every checked one stays above zero and every zero below. `eye_centre_ps` is that span's
  centre, which we used to set ph by hand.
- `energy_pj_per_bit`: the mean power of the lane's own vdd source over the checked window,
  divided by 16 Gb/s. Bench inverters are on their own supply.
- `own_skew_ps`: the delay of the own data and clock against the far end's.

## Trained codes

The lane runs on the codes that the logic finds, never on codes set by hand. Before the deck,
`python3 -m dael.lane` (and so the sign-off bench) does what a user's bring-up would do on the model:

1. characterise the blocks at the corner (`python3 -m dael.characterise`, doc/characterise.md);
2. train one unseeded lane with the RTL in Verilator against the lane model (`dael.train`, two d2d
   tops, leader and follower: doc/logic.md);
3. sweep the own-to-far phase over one UI in the statistical eye with those codes and take the
   worst phase (doc/model.md);
4. train again at that phase, and run the deck there with the codes found (printed as code_zu,
   code_zd, code_rc, code_eg and code_ph, and written to codes.json in the run folder).

After the deck, the model takes the same bits at the deck's own sampling instants and prints
`model_eye_height_mv`, `model_error_pct` and `model_timing_error_ps` (doc/model.md, compare).
`--codes FILE` runs the deck on given codes instead, for studies. `--params FILE` trains on a given
characterisation of the corner instead of making one, `--length-mm L` cuts the package to L in both the
deck and the model (doc/lengths.md), and `--again FOLDER --params FILE` measures a finished run's
waveforms on its codes again and sets that model against them, simulating nothing.

The sign-off bench lane in `.ci/run` on a fresh clone of commit 561cc12, 260 bits a corner:

| corner | own-to-far phase | zu, zd | rc | eg | ph | errors / bits | eye height | eye width | energy | model eye height | model error | model timing error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7.8 ps | 23, 23 | 4 | 16 | 16 | 0 / 260 | 211.5 mV | 0.800 UI | 0.548 pJ/bit | 187.8 mV | 11.2 % | -0.01 ps | 1648 s |
| ss | 50.8 ps | 29, 29 | 3 | 15 | 34 | 0 / 260 | 170.0 mV | 0.720 UI | 0.433 pJ/bit | 157.8 mV | 7.2 % | 14.43 ps | 1559 s |
| ff | 0 ps | 19, 19 | 6 | 20 | 26 | 0 / 260 | 156.7 mV | 0.720 UI | 0.754 pJ/bit | 155.4 mV | 0.8 % | -1.92 ps | 1605 s |

That run is the first with the own data launched 20 ps after the own clock falls (lane.OWN_LAUNCH).
Before, d1 changed on the falling edge that closes the txmux's latch, so every pair of own bits went
out swapped and the model was set against a stream that the deck did not send (note "Echo bench: the
pad sends the own bits in swapped pairs"). The sign-off run of commit 5ae266d, with the old launch,
gave 218.5, 162.7 and 183.4 mV at tt, ss and ff with model errors of 9.9, 0.5 and 16.0 %.

Of about 1600 CPU-s a corner, the characterisation takes about 300, the two trainings and the phase
sweep about 150, and the deck the rest (about 4 CPU-s a bit, against the 3.5 that
doc/notes/lane-cost.md estimated from side-by-side 40-bit runs). `make lane` in a fresh clone with
an empty HOME, in a virtual environment without the Python packages, installed them and gave the tt
row to the last digit (commit e7bc869, 1565 CPU-s, 25 minutes).

At ss the model placed the sampling instant 14 to 15 ps before the deck did, while its eye height
agreed within 8 %. The cause was the clock characterisation, which measured ph codes switched on
mid-run and left ckofs off the even edge (doc/notes/char-clock-switched-ph.md). With each ph code held
from its operating point and both edges moved by ckofs, the bench lane at ss gave:

| run | own-to-far phase | zu, zd | rc | eg | ph | ckofs | errors / bits | eye height | eye width | eye centre | model eye height | model error | model timing error | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `signoff sim signoff/dael.toml lane --corner ss`, commit 72f4c1f with this change uncommitted | 58.6 ps | 29, 29 | 3 | 15 | 30 | +1 | 0 / 260 | 164.6 mV | 0.668 UI | -0.63 ps | 159.1 mV | 3.3 % | 0.24 ps | 1462 s |

Every row of the bench was met. The trained ph moved from 35 to 30, and the deck's eye centre now lies
0.6 ps from the instants where it lay 9.3 ps early before (the training centred on the model's wrong
delay curve, doc/notes/model-centre-in-codes.md). The bench lane was not run again at tt and ff. Set
against the waveforms of the sign-off runs of commit 72f4c1f on their own codes, the new
characterisations give -0.10 ps at tt and -0.08 ps at ff (against -0.05 and -2.41 ps before).

## First lane, on hand-set codes

Until the logic existed, the lane ran on codes set by hand for each corner (zu and zd from txz
sweeps, rc from reptau, eg 16, ph from 130-bit lane runs that print the eye centre). The sign-off
run of the first lane, `.ci/run` on commit 53122c6 with 260 bits and the old ckdly, gave 0 errors at
every corner, 165 mV and 0.80 UI at tt, 140 mV and 0.50 UI at ss and 172 mV and 0.52 UI at ff. Its
tt eye moved from 213 to 165 mV between two runs; the cause was a clock load, not the solver
(doc/notes/solver-settings.md).

## Eye budget at tt

`make budget CORNER=tt` runs the transistor lane three more times with 130 bits, each with one
impairment alone, and the others held quiet (a quiet far end or neighbour holds the middle of its
swing; a quiet own end holds mid). The far end's forwarded clock always runs. An impairment's eye
closure is the spread of the slicer input over the sampling instants.

| run | what sends | figure at the slicer input |
|---|---|---|
| far end alone | far end | eye height 341 mV, width 0.87 UI, 0 errors in 130 bits |
| own echo alone | own end | closure 59 mV |
| neighbours alone | both neighbours, both ends | closure 67 mV |
| all together (sign-off bench lane at tt, 260 bits) | everything | eye height 165 mV, width 0.80 UI |

The three runs were made in a fresh clone of commit 53122c6, the one that CI signed off (KLU,
rshunt 1e9); an earlier run of the same target gave the same figures to the last digit. The
closures leave 341 - 59 - 67 = 215 mV, 50 mV more than the sign-off run with everything sending.
The characterisation has since separated the second of the two causes that we suspected: with the
own end sending, the far pulse at the slicer input peaks 31 % lower at tt (460 against 319 mV,
doc/characterise.md), because the hyb's gain falls while the own signal sits at a level (doc/rx.md).
The budget runs were made on the first lane's hand-set codes and old ckdly, and `make budget` now
trains its codes like the lane. The neighbours close the
eye more than the residual echo at tt. The package ladder gives 1.67 % NEXT and also 0.85 % FEXT
per neighbour, where the plan assumed none (doc/channel.md).

## Own-to-far phase

The own transmitter's clock and the far die's data have no fixed phase in use. The deck delays the
own data and clock by the own-to-far phase (printed as own_skew_ps). The lane takes the model's worst
phase over one UI, found on the statistical eye with the trained codes (step 3 above); on the first
lane, two 130-bit runs at tt gave 165 mV at 0 ps and 180 mV at half a UI.
