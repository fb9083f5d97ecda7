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

The commands of `make lengths` run by hand, the three sweeps side by side, in a tree at commit 72f4c1f
with this change and unrelated work on the offset bench uncommitted. The characterisations are those of
doc/characterise.md, section Clock path held at each code, made by the same code. The sweeps took 622,
645 and 737 CPU-s at tt, ss and ff. Every length reached READY, and the report found no failure.

| length | tt height | tt width | ss height | ss width | ff height | ff width |
|---|---|---|---|---|---|---|
| 16 mm | 103.4 mV | 0.537 UI | 90.2 mV | 0.558 UI | 89.8 mV | 0.598 UI |
| 17 mm | 119.3 mV | 0.529 UI | 113.4 mV | 0.542 UI | 109.1 mV | 0.562 UI |
| 18 mm | 110.6 mV | 0.510 UI | 103.5 mV | 0.531 UI | 91.3 mV | 0.545 UI |
| 19 mm | 111.9 mV | 0.532 UI | 97.9 mV | 0.510 UI | 85.3 mV | 0.530 UI |
| 20 mm | 103.5 mV | 0.513 UI | 85.0 mV | 0.490 UI | 73.9 mV | 0.510 UI |
| 21 mm | 93.2 mV | 0.491 UI | 80.8 mV | 0.470 UI | 70.2 mV | 0.488 UI |
| 22 mm | 84.2 mV | 0.468 UI | 73.0 mV | 0.448 UI | 69.3 mV | 0.465 UI |
| 23 mm | 75.8 mV | 0.448 UI | 66.4 mV | 0.425 UI | 61.4 mV | 0.442 UI |
| 24 mm | 57.9 mV | 0.374 UI | 58.8 mV | 0.398 UI | 46.0 mV | 0.416 UI |

![Estimated eye height and width at 1e-12 over the package length](plots/lengths_margin.png)

All figures are estimates at 1e-12 with 0.5 mV rms noise and 1 ps rms random jitter, at the worst
own-to-far phase. Each trained instant lies between 0.40 and 0.64 of its eye's width at 1e-12 along
time (0.42 to 0.53 at ss), and the trained ph holds within two codes over the lengths at each corner
(15 to 16 at tt, 30 at ss, 28 to 30 at ff), since the clock moves with the data. The eye shrinks with
length as the loss grows, and the smallest height at ss is 58.8 mV at 24 mm. At 16 mm the height is
lower than at 17 mm at every corner; we did not look into why. The 20 mm figures at ss (85.0 mV, 0.490 UI) lie above those of the last sign-off model
bench (66.6 mV, doc/model.md), since the training now centres the instant (doc/notes/model-centre-in-codes.md).

## Transistor lane at 18 mm

We ran the transistor lane once at ss on an 18 mm package: the ladder written from the same line cut
to 18 mm (about 4.5 dB at 8 GHz), the codes that the training found on the model moved to 18 mm, and the
deck at the model's worst own-to-far phase there, as the bench lane does at 20 mm. The command was

    python3 -m dael.lane --corner ss --params build/lengths/ss/params.json --length-mm 18 --out build/e6_lane18_ss

in a tree at commit 72f4c1f with this change and unrelated work on the offset bench uncommitted, the
characterisation being that of the section Result.

| figure | 18 mm | 20 mm (bench lane, doc/lane.md) |
|---|---|---|
| codes zu, zd, rc, eg, ph, ckofs | 29, 29, 3, 15, 30, +2 | 29, 29, 3, 15, 30, +1 |
| own-to-far phase | 46.9 ps | 58.6 ps |
| errors / bits | 0 / 260 | 0 / 260 |
| eye height, eye width | 178.96 mV, 0.732 UI | 164.59 mV, 0.668 UI |
| deck's eye centre against the instants | -0.13 ps | -0.63 ps |
| model eye height, model error | 170.81 mV, 4.55 % | 159.10 mV, 3.33 % |
| model_timing_error_ps | -0.29 ps | 0.24 ps |
| CPU | 1155 s (the characterisation given) | 1462 s |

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
