# Offset after trim

The kit has no statistical models, so the offset bench draws the mismatch itself. Each of twenty fixed
seeds gives every transistor of the receive chain and the clock path its own threshold shift
(BSIM-CMG DELVTRAND, sigma 12 mV). The offsets that the lane model carries are measured on those
transistors, together with each seed's own chain offset against the ofs and eg codes. Model lanes
carrying exactly them are trained by the logic (the d2d pair of rtl/, with its shared calibration engine, in
Verilator), and the residual offsets are measured on the transistors again at the codes the logic
found. A correction round then makes each model lane agree with its transistors at those codes and
trains again from reset, as the loop on silicon closes on the chain itself.

    python3 -m dael.offset_bench --corner tt [--out DIR] [--params FILE] [--corrections N]

Under sign-off the bench includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`;
outside it writes its own header and cell netlist as the lane deck does. It characterises the corner
first (`python3 -m dael.characterise`), since the model lanes need the corner's parameters; `--params`
takes a characterisation already made, to save its cost while working on the bench. `--corrections`
sets the number of correction rounds (1 unless given; 0 stops after the first training).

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
| chain offset | receive chain alone, pad and rep held at their levels in the whole data path, ofs, ofs_s and eg on sources | operating point; slice_p - slice_n |
| chain table | the same | operating points in one ngspice run, `alter` between them (below) |
| slicer threshold | rxamp (no mismatch) and both slicers, the rxamp inputs from bench sources at the hyb output's level | bisection of one clocked decision a step; slice_p - slice_n at the threshold |
| clock skew | front of ckrx (pad, ckterm, hyb, ckofs, rxamp) on the package's DC resistance, far clock at its mid level | operating point at the ckbuf input, times the skew per volt there |

The slicer bench clocks the slicer at the even position. The odd slicer's threshold is found by
placing its copy there, with the even slicer's copy held in reset at the odd position. Its bisection
sees every transistor of the slicer, latch and output included. At trim 0 it takes 9 steps over
+-30 mV at the rxamp input, to a last interval of 0.12 mV there (0.39 mV at the slicer input through
the rxamp's gain of 3.3 at tt). At a trained trim it takes 6 steps over +-3 mV about the step where the
model lane puts the threshold (0.09 mV), and the whole window again when the threshold lies outside. At a trim other than 0, an
operating point at that trim gives the bisection its nodesets (doc/notes/offset-bisection-nodesets.md).
A measurement of a seed at the codes of an earlier one (every code pin of the deck's level equal) is
taken from the earlier one.

The skew per volt at the ckbuf input is the characterised skew per ckofs code divided by the volts per
ckofs code that the bench measures without mismatch, so that the skew is referred as the
characterisation refers `clock.ckofs_skew_ps_per_code`. The skew of a seed is `clock.odd_minus_even_ps`
plus its ckbuf-input offset less the one without mismatch, times that factor.

### Chain table

A seed's ofsdac does not step by the characterised `ofsdac_step_v`. Its step runs from -8.3 to -14.1 mV a
code over the seeds, falls at larger codes, and jumps at the binary carries (oak at tt: -44 mV from 7 to
8; birch: +13 mV from 15 to 16, against the sign of the rest). The eg code moves the chain too, most at
its MSB (alder at tt: -6.4 mV from 15 to 16, -0.1 mV from 16 to 17). So each model lane carries its
chain's own table against the signed ofs code and eg:

- The ofs code that the common step predicts is the one that brings the chain offset at ofs 0 to the
  mean of the two slicer thresholds. The table holds ofs 0 and that code and 6 codes either side of it,
  at eg 16.
- The eg codes 15 and 17 are read at the predicted code, and their differences from eg 16 are added to
  every ofs code of the table.

That is five operating points a seed besides the one at ofs 0. The model interpolates linearly in ofs and
in eg, extends the table linearly past its ofs codes, and holds its end rows past its eg codes, since the
eg search runs over the whole range and the eg step is no straight line. A full table of 65 points cost
75 CPU-s a seed (doc/notes/offset-chain-table-cost.md).

## Model lane

The model lane of a seed is given (LaneBank `draws`, carried by the training scenario):

| draw | value |
|---|---|
| hyb_v | chain offset at ofs 0 and eg 16, less the characterised `mid_offset_v` (recorded; the table stands in for it) |
| tables.chain | the chain table, in place of `mid_offset_v` + hyb_v + `ofsdac_step_v` x ofs |
| slicer_even_v, slicer_odd_v | each slicer's threshold at trim 0 |
| tables.even, tables.odd | a slicer's threshold against its signed trim, in place of its draw + `trim_step_v` x trim (correction rounds only) |
| clock_skew_ps | skew at ckofs 0 less `clock.odd_minus_even_ps` |

## Training

The twenty model lanes go into one bring-up of the two d2d tops: sixteen on the leader and four on the
follower, whose other lanes carry no mismatch, at own-to-far phase 0 and no extra latency. A lane that
fails its step fails the whole bring-up, so a FAIL records the failing lanes' seeds with the cause and
trains the others again, up to three times. Such a seed counts in the figures by its untrimmed offset
and skew, and is printed with its cause.

A correction round follows the first training. The chain is read at every ofs code within 3 of the
trained one, at the trained codes otherwise, and these readings replace the table there. The rest of the
table moves by the chain's residual at the trained code, and each slicer that trained to a trim other
than 0 gets a table through its thresholds at trim 0 and at that trim. Both ends then train from reset
on the corrected lanes, and the bench measures again at the new codes. The skew is not corrected.

## Figures

After each training, each seed's chain offset is measured again at all its trained codes (eg, rc, ofs and
ofs_s included), each slicer's threshold at its trained trim, and the ckbuf-input offset at its
trained ckofs. The residual of a slicer is the chain offset less its threshold.

| figure | definition |
|---|---|
| offset_mv | largest residual magnitude over the seeds and both slicers after the last training (row offset, 12 mV) |
| offset_first_mv | the same after the first training |
| seeds, vt_sigma_mv | 20 and 12 (rows offset_seeds and offset_sigma) |
| offset_before_mv | the same at ofs 0, eg 16 and trims 0 |
| skew_after_ps, skew_before_ps | largest even/odd skew magnitude at the trained ckofs, and at ckofs 0 |
| largest_ofs_code, largest_trim_code, largest_ckofs_code | largest trained magnitude over the seeds (both trims for the trim) |
| end_code_seeds | seeds with ofs or ckofs at 63 or a trim at 15, or a FAIL for an end code; each is printed by name |
| failed_seeds | seeds whose training ended in FAIL |
| cpu_PART_s | CPU seconds of each part: characterise, prepare (the nominal operating points), before (the measurements at the bench codes and the chain tables), train, after (the measurements at the trained codes), surroundings (the correction's chain readings) |
| cpu_s | CPU seconds of the bench and every process it started |

The bench also prints a line a seed with its offsets before trim and each training's codes and
residuals, and writes them with the model lanes to OUT/offset.json.

## Results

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
  leave it out, as the characterisation's `sigma.clock_skew_ps` does. A transient of the clock path per
  seed (about 13 CPU-s each, two a seed) would see it.
- The skew is referred at one ph code through one factor. The skew's dependence on ph is not taken.
- The rxamp in the slicer bench has no mismatch. Its mismatch is counted once, in the chain offset.
- Pad and rep are held at their levels without mismatch and at the bench codes (zu and zd nearest
  50 ohm) in every chain measurement; the transmitter and the replica load draw nothing. The chain
  table holds the own end at mid, so the model lane's offset does not move when the own end sends.
- The chain table is read at five codes about a predicted one. Between them the model follows a straight
  line, which misses the ofsdac's steps at its carries until the correction round reads every code near
  the trained one.
- The 8 CPU-minute budget of a corner is not met: 22 to 23 CPU-minutes a corner (table above). The
  characterisation takes 6 of them, the measurements at the bench codes about 5 (two bisections, the chain
  table and two operating points a seed, about 15 CPU-s), each training 1.3 to 1.5, the measurements
  after each training 2.6 to 3.4 and the correction's chain readings 2.6 to 3.4 (seven operating points
  a seed, most through gmin stepping). `option gminsteps=0` would halve the operating points' cost but changes the
  project's one solver option set (doc/notes/offset-chain-table-cost.md).
