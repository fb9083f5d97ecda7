# Model: the phase training centred in codes on a kinked delay curve

**What failed.** At ss, with the package 1 to 2 mm shorter than 20 mm, the model's trained sampling
instant sat at the left edge of its eye (0 mV at 1e-12) and, at the shorter length, the follower's PRBS
check failed after centring (design review E9).

**Cause.** The phase step centres ph in codes, between the crossings that its scan finds. That is the
centre in time only where the delay is straight in ph. The characterised delay at ss was not: its ph 42
point was measured on the first edge after the code was switched on, 17.9 ps early, so the model's delay
rose 0.90 ps a code from ph 21 to 42 and 2.53 ps a code from 42 to 63 (doc/notes/char-clock-switched-ph.md).
The scan's crossings on either side of an eye that straddles ph 42 are then unequal distances in time
from the code midway between them. The transistor clock path is straight to 2 % over the same codes
(1.74 to 1.80 ps a code from ph 21 to 53 at ss), and the transistor lane on the codes that this training
found still had its eye 10.6 ps away (design review E9), so the fault lay in the model.

We moved the eye through the range of ph by adding a fixed delay to the model's clock path, and trained
one unseeded lane at each shift. With the characterisation of commit 72f4c1f the trained instant landed
anywhere from 0.05 to 0.75 of the eye's width at 1e-12 (0 at its left edge), and at -12 ps the eye was
16 mV high at the instant against about 90 mV at its centre:

| clock path shift | -60 ps | -48 ps | -36 ps | -24 ps | -12 ps | +0 ps | +12 ps | +24 ps | +36 ps | +48 ps | +60 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trained ph | 34 | 27 | 21 | 50 | 42 | 34 | 29 | 23 | 53 | 44 | 36 |
| even instant in its eye | 0.33 | 0.52 | 0.74 | 0.36 | 0.09 | 0.25 | 0.50 | 0.71 | 0.53 | 0.18 | 0.23 |
| odd instant in its eye | 0.29 | 0.59 | 0.75 | 0.38 | 0.05 | 0.26 | 0.57 | 0.67 | 0.48 | 0.19 | 0.18 |
| eye height at 1e-12 | 66 mV | 96 mV | 80 mV | 79 mV | 16 mV | 60 mV | 94 mV | 88 mV | 93 mV | 46 mV | 46 mV |

A shorter package moves where its first edges meet the switched codes in the old phase run, so each
length got a curve kinked in its own way; we did not re-characterise at 18 and 19 mm to show this.

**Fix.** The characterisation of the switched codes (doc/notes/char-clock-switched-ph.md). With it the
same shifts at ss put every trained instant between 0.38 and 0.53 of its eye, and no change to the
logic was needed for one lane without mismatch:

| clock path shift | -60 ps | -48 ps | -36 ps | -24 ps | -12 ps | +0 ps | +12 ps | +24 ps | +36 ps | +48 ps | +60 ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trained ph | 28 | 22 | 49 | 43 | 37 | 30 | 23 | 15 | 44 | 38 | 31 |
| even instant in its eye | 0.47 | 0.52 | 0.43 | 0.47 | 0.52 | 0.43 | 0.42 | 0.39 | 0.45 | 0.49 | 0.48 |
| odd instant in its eye | 0.42 | 0.47 | 0.38 | 0.42 | 0.46 | 0.53 | 0.52 | 0.41 | 0.39 | 0.44 | 0.43 |
| eye height at 1e-12 | 87 mV | 91 mV | 81 mV | 87 mV | 91 mV | 88 mV | 87 mV | 83 mV | 83 mV | 89 mV | 88 mV |

The logic bench's case eye_centred_E9 now checks the placement of every lane of both ends in its own
model eye, on the bring-up run and on a run whose clock paths are moved 24 ps later and 56 ps earlier,
so that the eyes land near both ends of the range of ph. It fails at tt: with mismatch, lanes whose
eye lies near ph 15 sample up to 6 ps late and lanes near ph 50 up to 7 ps early, from 0.26 to 0.74 of
their eyes' widths (`python3 -m dael.logic_bench --params P`, P the tt characterisation of this change,
doc/logic.md). The bring-up of stopped_search_reset_E3 with ckofs moving the odd edge alone, as the
model of commit 72f4c1f had it, put every lane of both ends between 0.53 and 0.66, so the spread comes
with ckofs moving the even edge too (doc/notes/char-clock-switched-ph.md). Its cause in the phase step
was not found; it stands in signoff/pending (logic_eye_centre).

The shifts were run by `python3 -m dael.lengths sweep --corner ss --params P --lengths 20 --phases 1
--shifts-ps -60 -48 -36 -24 -12 0 12 24 36 48 60` (the eye at the own-to-far phase 0), with P the ss
characterisation of the sign-off run of commit 72f4c1f (its ckofs step put in the form that the model
now reads, on the odd edge alone) and with that of this change, in a tree at commit 72f4c1f with this
change uncommitted. Each took about 600 CPU-s.
