# Package lengths

The package is 20 mm in the specification, but a chiplet's wires are not all one length. We hold the
phase training and the eye to lengths from 16 to 24 mm of the same line, its loss scaled with the
length (4.0 to 6.0 dB at 8 GHz). The forwarded clock's wire has the length of the data wire, so the
clock and the far data move together, and the eye lands at about the same ph code at every length.

## Method

`make lengths` characterises tt, ss and ff once each, at the package's own 20 mm. At each length it
then moves the characterisation to that length (doc/model.md, Package length), trains one lane
without mismatch on it with the RTL in Verilator (leader and follower, as the model bench does), and
sweeps the statistical eye over the own-to-far phase in 16 steps. The figures are those of the worst
phase. A length that does not reach READY, or an eye under 40 mV at ss, fails the target.

| step | command |
|---|---|
| characterise a corner | `python3 -m dael.characterise --corner C --out build/lengths/C` |
| train and sweep one corner over the lengths | `python3 -m dael.lengths sweep --corner C --params build/lengths/C/params.json --json build/lengths/C.json` |
| table, plot and verdict | `python3 -m dael.lengths report build/lengths/{tt,ss,ff}.json --table build/lengths/table.md --plot doc/plots/lengths_margin.png` |

## Result

The sweeps of `make lengths` (`python3 -m dael.lengths sweep --corner C`, then its report) on a copy of
commit af82e8d (the bring-up logic in lockstep), on the characterisations that `python3 -m
dael.characterise` made of the same code at each corner, the three corners side by side. The
characterisations took 247 to 268 CPU-s and the sweeps 326 to 333 CPU-s a corner. Every length reached
READY at every corner, and the report found no failure.

| length | tt height | tt width | ss height | ss width | ff height | ff width |
|---|---|---|---|---|---|---|
| 16 mm | 103.5 mV | 0.537 UI | 89.8 mV | 0.558 UI | 89.8 mV | 0.598 UI |
| 17 mm | 119.3 mV | 0.529 UI | 111.3 mV | 0.542 UI | 107.8 mV | 0.562 UI |
| 18 mm | 109.5 mV | 0.510 UI | 110.3 mV | 0.531 UI | 94.2 mV | 0.547 UI |
| 19 mm | 111.9 mV | 0.532 UI | 102.5 mV | 0.510 UI | 89.9 mV | 0.532 UI |
| 20 mm | 103.5 mV | 0.513 UI | 94.7 mV | 0.490 UI | 79.1 mV | 0.543 UI |
| 21 mm | 93.8 mV | 0.493 UI | 86.3 mV | 0.470 UI | 76.5 mV | 0.523 UI |
| 22 mm | 73.6 mV | 0.422 UI | 73.0 mV | 0.448 UI | 69.3 mV | 0.465 UI |
| 23 mm | 64.9 mV | 0.398 UI | 61.0 mV | 0.425 UI | 61.4 mV | 0.442 UI |
| 24 mm | 57.5 mV | 0.372 UI | 58.8 mV | 0.398 UI | 49.3 mV | 0.416 UI |

![Estimated eye height and width at 1e-12 over the package length](plots/lengths_margin.png)

All figures are estimates at 1e-12 with 0.5 mV rms noise and 1 ps rms random jitter, at the worst
own-to-far phase. Each trained instant lies between 0.39 and 0.60 of its eye's width at 1e-12 along
time (0.39 to 0.57 at ss), and the trained ph holds within three codes over the lengths at each corner
(15 at tt, 30 to 31 at ss, 27 to 30 at ff), since the clock moves with the data. The eye shrinks with
length as the loss grows, and the smallest height at ss is 58.8 mV at 24 mm. The heights do not fall
evenly from one length to the next; each length's lane trains its own codes, and we did not look
further into why. The earlier run on the shared engine of commit d021ebb gave the same verdict, with
instants from 0.37 to 0.65 of their eyes and heights within 20 mV of these (16 mm at ss 85.1 mV, 19 mm
at ss 88.7 mV, 23 mm at tt 75.8 mV).

## Transistor lane at 18 mm

We ran the transistor lane once at ss on an 18 mm package: the ladder written from the same line cut
to 18 mm (about 4.5 dB at 8 GHz), the codes that the training found on the model moved to 18 mm, and the
deck at the model's worst own-to-far phase there, as the bench lane does at 20 mm. The command was

    python3 -m dael.lane --corner ss --params build/lengths/ss/params.json --length-mm 18 --out build/lane18_ss

in a fresh clone of commit d021ebb, the characterisation being that of the section Result. The 20 mm
column is the bench lane at ss in `.ci/run` on commit 6d88d93 (README).

| figure | 18 mm | 20 mm (bench lane) |
|---|---|---|
| codes zu, zd, rc, eg, ph, ckofs | 29, 29, 3, 15, 30, +3 | 29, 29, 3, 15, 30, +3 |
| own-to-far phase | 50.8 ps | 58.6 ps |
| errors / bits | 0 / 260 | 0 / 260 |
| eye height, eye width | 180.48 mV, 0.760 UI | 170.34 mV, 0.724 UI |
| deck's eye centre against the instants | -0.25 ps | -0.63 ps |
| model eye height, model error | 173.18 mV, 4.05 % | 163.73 mV, 3.88 % |
| model_timing_error_ps | -0.29 ps | 0.27 ps |
| CPU | 891 s (the characterisation given) | 1499 s |

Before the mend, the design review's run at 19 mm on the codes of that training sampled 10.6 ps from the
deck's eye centre, with model_timing_error_ps 26.4 ps.

## Before the mend

At ss the training on the characterisation of commit 72f4c1f put the sampling instant off the eye's
centre by an amount that depended on where the eye lay against the kink of that characterisation's
delay curve (doc/notes/model-centre-in-codes.md). Moved to 20, 19 and 18 mm by the same method, it
trained READY at each length, with the even instant at 0.25, 0.30 and 0.32 of the eye's width at 1e-12
and 57.7, 60.9 and 60.6 mV at the worst phase. We did not see the follower's PRBS failure at 18 mm that
the design review reported: that run had characterised the shorter package itself, which moves the
kink, and we did not repeat it.
