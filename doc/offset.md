# Offset after trim

The kit has no statistical models, so the offset bench draws the mismatch itself. Each of twenty fixed
seeds gives every transistor of the receive chain and the clock path its own threshold shift
(BSIM-CMG DELVTRAND, sigma 12 mV). The logic (the d2d pair of rtl/, its searches in lockstep, in
Verilator) then trims every seed in one bring-up, and each seeded lane takes its offsets from its own
transistors at the codes that the logic sets. In the quiet steps (coarse and fine ofs, each slicer's trim)
a lane's decisions are the decisions of its drawn slicers on its drawn chain's offset, read at the ofs, eg
and trim codes that the logic proposes, so the loop closes on the transistors as it does on silicon. The
residual offsets are read on the transistors at the codes the logic found.

    python3 -m dael.offset_bench --corner tt [--out DIR] [--params FILE]

Under sign-off the bench includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`;
outside it writes its own header and cell netlist as the lane deck does. It characterises the corner
first (`python3 -m dael.characterise`), since the lanes' far signal, echo and clock come from the corner's
parameters; `--params` takes a characterisation already made, to save its cost while working on the bench.

## Draws

The netlist holds each cell once, so for every seed the bench writes a copy of each drawn instance's
cell with the draws as instance parameters (`delvtrand=` on each transistor line), and copies of rx and
ckrx that place them (OFFSET/seed/copies.spice). A draw is fixed by the seed and the transistor's path
in the lane (for example `xrx.xodd.ninp`), so the even and odd slicers, and the data and clock copies of
hyb, ofsdac and rxamp, all differ.

| level | drawn instances |
|---|---|
| rx | xhyb (hyb), xofs (ofsdac), xamp (rxamp), xeven and xodd (slicer) |
| ckrx | xterm (ckterm, resistors only, so it draws nothing), xhyb (hyb), xckofs (ofsdac), xamp (rxamp), xbuf (ckbuf), xdly (ckdly) |

That is 600 transistors a seed. The transmitter, the replica load and the pad cells draw nothing.

| seed | number | seed | number | seed | number | seed | number |
|---|---|---|---|---|---|---|---|
| alder | 4101 | fir | 4106 | kauri | 4111 | pine | 4116 |
| birch | 4102 | ginkgo | 4107 | larch | 4112 | quince | 4117 |
| cedar | 4103 | hazel | 4108 | maple | 4113 | rowan | 4118 |
| damson | 4104 | holly | 4109 | nutmeg | 4114 | spruce | 4119 |
| elder | 4105 | juniper | 4110 | oak | 4115 | teak | 4120 |

## Measurements

Every measurement has the own end at mid and the far end quiet, and uses the characterisation's decks
(dael/characterise.py) with the seed's copies placed in them.

| quantity | deck | how |
|---|---|---|
| chain offset | receive chain alone, its slicers left out, pad and rep held at their levels in the whole data path, ofs, ofs_s and eg on sources | operating point; slice_p - slice_n |
| slicer decision | rxamp (no mismatch) and both slicers, the rxamp inputs from bench sources at the hyb output's level | one clock edge, q started low; the sign of q - qb 80 ps after the clock driver's input edge |
| slicer threshold | the same | bisection of the rxamp input step between the bounds that the decisions have set; slice_p - slice_n there |
| clock skew | front of ckrx (pad, ckterm, hyb, ckofs, rxamp) on the package's DC resistance, far clock at its mid level | operating point at the ckbuf input, times the skew per volt there |

The chain's copy of rx leaves the slicers out. They load the chain with gates only, and their latches sent
every operating point through gmin stepping, which cost 0.65 CPU-s a reading against 0.2.

The slicer bench clocks the slicer at the even position. The odd slicer's decisions are taken by
placing its copy there, with the even slicer's copy held in reset at the odd position and at trim 0. A
decision sees every transistor of the slicer, latch and output included, and is read 80 ps after the
clock driver's input edge with q started low: read at 45 ps, before the decision had reached q, and from
an output latch balanced at its start, a slicer's threshold moved with its output stage's own mismatch
(doc/notes/offset-slicer-read.md). Every run starts from the nodesets of the slicer without mismatch at
the same trim, which the bench takes once a corner for all 31 codes, with q low and qb high.

The bench takes the rxamp's transfer in the slicer bench once a corner (13 operating points over +-30 mV
at its input), so that a decision at a given slicer input is taken at the rxamp input step that gives it.

The skew per volt at the ckbuf input is the characterised skew per ckofs code divided by the volts per
ckofs code that the bench measures without mismatch, so that the skew is referred as the
characterisation refers `clock.ckofs_skew_ps_per_code`. The skew of a seed is `clock.odd_minus_even_ps`
plus its ckbuf-input offset less the one without mismatch, times that factor.

### Readings of a seed

Each reading is taken once and kept with its seed for the whole bench:

- The chain offset at each signed ofs code and eg code that the logic sets.
- Each slicer's threshold at each signed trim, held as bounds on the rxamp input step. Every decision
  taken at that trim sets one bound, and a decision that the bounds already give costs no run. The
  threshold is bisected between the bounds only where a number is needed: to 0.5 mV at the slicer input
  for the residual, and to 2 mV for the lane model in the steps with data on the line.

## Lanes on transistors

The twenty seeds go into one bring-up of the two d2d tops, ten on each end, whose other lanes carry no
mismatch, at own-to-far phase 0 and no extra latency. A seeded lane is a lane model (LaneBank) whose
offsets come from its seed's readings:

| step | the seeded lane's slicer input and decisions |
|---|---|
| COARSE, FINE, TRIME, TRIMO, with both ends at mid | each slicer decides 1 on every slot where the chain offset at the lane's ofs and eg lies above that slicer's threshold at its trim, else 0 (the transistors' decision) |
| every other step | the lane model's far signal and echo, plus the chain offset at the lane's ofs and eg, against each slicer's threshold at its trim to 2 mV |

A lane asks for its readings when its codes change and waits for them only when its window counts, so the
seeds' runs go three at a time while the logic runs. The lane model's own noise (0.5 mV rms) and the
clock skew at ckofs 0 stay as in every other bench. A lane that fails its step fails the whole bring-up,
so a FAIL records the failing lanes' seeds with the cause and trains the others again on the readings
taken so far, up to three times. Such a seed counts in the figures by its untrimmed offset and skew, and
is printed with its cause.

## Figures

After the bring-up, each seed's chain offset is taken at its trained ofs and eg, each slicer's threshold
at its trained trim (to 0.5 mV), and the ckbuf-input offset at its trained ckofs. The residual of a
slicer is the chain offset less its threshold.

| figure | definition |
|---|---|
| offset_mv | largest residual magnitude over the seeds and both slicers (row offset, 12 mV) |
| seeds, vt_sigma_mv | 20 and 12 (rows offset_seeds and offset_sigma) |
| offset_before_mv | the same at ofs 0, eg 16 and trims 0 |
| skew_after_ps, skew_before_ps | largest even/odd skew magnitude at the trained ckofs, and at ckofs 0 |
| largest_ofs_code, largest_trim_code, largest_ckofs_code | largest trained magnitude over the seeds (both trims for the trim) |
| end_code_seeds | seeds with ofs or ckofs at 63 or a trim at 15, or a FAIL for an end code; each is printed by name |
| failed_seeds | seeds whose training ended in FAIL |
| cpu_PART_s | CPU seconds of each part: characterise, prepare (the nominal operating points, the rxamp's transfer and the nodesets of the 31 trims), before (the readings at the bench codes), train (the bring-up with every reading it asks for), after (the readings at the trained codes that the bring-up had not taken) |
| cpu_s | CPU seconds of the bench and every process it started |

The bench also prints a line a seed with its offsets before trim, its trained codes and residuals and the
transistor runs it took, and writes them to OUT/offset.json.

## Results

### The logic in lockstep

The sign-off bench in `.ci/run` on a fresh clone of commit a85cb3d, each corner characterised by the bench
itself (the run of commit d7587a1 gave the same figures, in 706 to 772 CPU-s a corner):

| figure | tt | ss | ff |
|---|---|---|---|
| offset_mv (row: at most 12) | 4.68 | 4.65 | 4.96 |
| skew_before_ps / skew_after_ps | 48.81 / 7.99 | 61.24 / 13.34 | 46.03 / 5.01 |
| largest_ofs_code, largest_trim_code, largest_ckofs_code | 28, 8, 26 | 27, 8, 25 | 25, 7, 23 |
| end_code_seeds, failed_seeds | 0, 0 | 0, 0 | 0, 0 |
| cpu_s (characterisation) | 889 (239) | 956 (226) | 918 (275) |

Every seed trained to READY at every corner. Cedar, whose lane failed PRBS after its phase step at ss on
the shared engine (below), trains with the logic in lockstep, whose phase scan keeps the overlap of the
two slicers' eyes and centres on it (doc/logic.md). The skew left after ckofs is 13.3 ps at worst at ss;
the clock path's skew is still cut only by ckofs, not at its source.

### Attempt 4: the logic's search closed on the transistors

Development runs of `offset_bench.run` with twenty seeds, on a copy of commit 72f4c1f with this bench, each
corner's characterisation given (`--params`), on a machine loaded by other runs. The first two columns
read each decision 45 ps after the clock driver's input edge from the nodesets that the slicer's output
latch happened to settle in; the last two read it 80 ps after the edge with q started low, the bench as
it stands. The bench's own run in sign-off is in the README.

| figure | tt, 45 ps | ss, 45 ps | ss, 80 ps, q low | ff, 80 ps, q low |
|---|---|---|---|---|
| offset_mv (row: at most 12) | 4.57 | 4.47 | 4.65 | 4.96 |
| offset_before_mv | 261.74 | 254.84 | 257.85 | 239.27 |
| skew_before_ps / skew_after_ps | 35.67 / 8.49 | 42.80 / 7.77 | 42.80 / 7.77 | 32.01 / 4.11 |
| largest_ofs_code, largest_trim_code, largest_ckofs_code | 28, 8, 25 | 27, 10, 23 | 27, 8, 23 | 25, 7, 21 |
| end_code_seeds, failed_seeds | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| cpu_prepare_s, cpu_before_s, cpu_train_s, cpu_after_s | 23, 194, 615, 2 | 19, 178, 708, 3 | 34, 221, 931, 58 | 29, 219, 702, 68 |

Every seed trained to READY at every corner, and none ended at an end code.

On the clock characterisation of doc/notes/char-clock-switched-ph.md and the ckofs search in steps of 8,
8, 8, 4, 2 and 1 (the tree of commit 8718ce9), the same runs gave 4.94 mV at tt and 4.96 mV at ff with
every seed READY. At ss cedar's lane ended in FAIL PRBS after the phase step and counted by its untrimmed
38.2 mV; the other nineteen read 4.7 mV at worst. The new characterisation refers the clock path's offset
through a larger skew per ckofs code, so cedar's skew reads 61.2 ps there against 42.8 before. A lone model
lane with 55.5 ps of drawn skew and no offset trains READY at ss, so the skew alone does not explain the
failure. We did not find its cause on that logic; the row stood pending until the logic in lockstep
trained cedar (above). A seed takes 15 to 40 chain
readings, 17 to 32 slicer decisions and 3 to 8 bisections. Read at 100 ps but from a balanced start of the
output latch, ff gave 7.02 mV (elder's even slicer), and the five seeds that the correction round had lost
at ss (cedar, kauri, maple, nutmeg and oak alone) read 3.9 mV at worst.

### Attempt 1: one ofsdac step for every lane

The model lanes carried each seed's offsets at the bench codes and the characterised ofsdac and trim
steps. `signoff sim` of the bench at tt, ss and ff on the working tree over commits 6a07e14 to 2f3ce8b
gave offset_mv 43.52, 64.68 and 111.26 mV at 16 to 17 CPU-minutes a corner. The chain at the trained codes lay up to 41 mV
from the model's (doc/notes/offset-dac-step.md), and at ff damson, ginkgo and maple ended in CKOFS_END.

### Attempt 2 and 3: each lane's own chain table, and one correction round

`signoff sim /tmp/h6/dev.toml offset --corner ss,ff,tt -j 1` from the project's root, with a scratch
configuration holding signoff/dael.limits.toml, the [library] table of signoff/dael.toml and the bench's
stanza. The bench, model and training files were those of commit f1d0991; the tree held the other
helpers' work of that afternoon, lane_cal's ckofs change of commit 875f8fc included. Each corner
characterised itself inside the bench, and the machine ran other work at the same time. offset_first_mv
is attempt 2 (the tables alone), offset_mv attempt 3 (after the correction round).

| figure | tt | ss | ff |
|---|---|---|---|
| offset_first_mv, attempt 2 (row: at most 12) | 27.04 | 36.28 | 14.55 |
| offset_mv, attempt 3 (row: at most 12) | 5.57 | 127.39 | 16.02 |
| offset_before_mv | 261.64 | 254.75 | 239.34 |
| skew_before_ps / skew_after_ps | 35.67 / 6.07 | 42.80 / 42.80 | 32.01 / 4.76 |
| largest_ofs_code, largest_trim_code, largest_ckofs_code | 28, 8, 25 | 27, 14, 13 | 25, 9, 21 |
| end_code_seeds, failed_seeds | 0, 0 | 5, 5 | 0, 0 |
| cpu_characterise_s | 374.0 | 347.7 | 349.9 |
| cpu_prepare_s, cpu_before_s | 10.5, 289.7 | 7.7, 281.0 | 9.4, 295.6 |
| cpu_train_s (two trainings) | 180.8 | 161.0 | 160.1 |
| cpu_after_s (two rounds), cpu_surroundings_s | 307.5, 204.4 | 405.1, 154.3 | 331.3, 155.8 |
| cpu_s | 1368.4 | 1358.2 | 1303.8 |

The row offset is met at tt and missed at ss and ff; the rows offset_seeds (20) and offset_sigma
(12 mV) are met at every corner.

At tt every seed trained to READY in both trainings.
The worst of attempt 2 are oak (26.5 and 27.0 mV at ofs 6) and birch (-15.8 and -23.2 mV at ofs 15),
whose chains step -44 mV from ofs 7 to 8 and +13 mV from 15 to 16, between the table's codes. After the
correction oak trained to ofs 7 and reads 2.2 and 3.0 mV, birch to ofs 12 and 2.7 and 1.4 mV; the worst
is fir's even slicer (5.6 mV, trim 0 to 2).

At ss every seed trained to READY in the first training, with eg at 15. The worst of attempt 2 is oak
(36.3 and 35.9 mV at ofs 7; at tt its chain steps -44 mV from ofs 7 to 8). In the
correction round cedar, kauri, maple, nutmeg and oak ended in COARSE_END and count by their untrimmed
offsets (cedar's 42.8 ps skew is the skew figure), and ginkgo's odd slicer went from trim -5 to -14 and
reads -33.2 mV. The slicer lines of the correction round cause both (doc/notes/offset-trim-line.md).

At ff every seed trained to READY in both trainings, damson, ginkgo and maple included. The worst seed of
attempt 2 is quince (-13.9 and -14.6 mV). After the correction round quince reads 3.7 and -1.4 mV, and
the worst is hazel's even slicer (-16.0 mV): its trim moved from -1 to -8, on a line drawn through its
thresholds at trim 0 and -1, which lie 1.06 mV apart against a mean step of about 4 mV. Pine's odd slicer
(-9.7 mV, trim -1 to -4) is the same case.

Before the larch fix (the table's ends kept past the correction readings), the same configuration at tt
gave offset_first_mv 27.04 and, on the nineteen seeds that trained, a worst residual of 5.6 mV after the
correction; larch ended in COARSE_END in the correction round and counted by its untrimmed 261.6 mV.

## What is not covered

- The skew is taken from an operating point of the clock path's front. Mismatch in ckbuf and ckdly is
  drawn and written in the copies, but no operating point sees it, so skew_before_ps and skew_after_ps
  leave it out, as the characterisation's `sigma.clock_skew_ps` does. The skew is referred at one ph code
  through one factor, and the ckofs search runs on the lane model's clock, not on the transistors.
- The rxamp in the slicer bench has no mismatch. Its mismatch is counted once, in the chain offset.
- Pad and rep are held at their levels without mismatch and at the bench codes (zu and zd nearest
  50 ohm) in every chain reading; the transmitter and the replica load draw nothing.
- The lane model's far signal, echo and noise stand outside the quiet steps: there the slicers' decisions
  come from the lane model on the transistors' chain offset and thresholds, not from the transistors.
- The 10 CPU-minute budget of a corner is not met: about 25 CPU-minutes a corner with the characterisation
  (5 of them), of which the slicer runs (a decision about 0.7 CPU-s, a bisection 4 to 8) take most
  (budget_offset_cpu in signoff/pending).
