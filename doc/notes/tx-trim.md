# tx: the first replica trim did not reach the fast corner

**What failed.** The first replica load had 30 fF fixed plus switched 2 fF (rc0) and 4 fF (rc1)
(switches 8 and 16 fins), the "about +-3 fF" of the plan. Prototype deck (plain-SPICE copy of the
cells, private run, the reptau method: tau = -Im Z / (w Re Z) at 1 GHz, hyb inputs 5 fF x cscale on
both nodes, codes zu/zd nearest 50 ohm at each corner):

| corner | codes zu/zd | tau_pad (ps, holding 1) | tau_rep rc = 0 / 1 / 2 / 3 (ps) |
|---|---|---|---|
| tt | 24/25 | 4.89 | 4.58 / 4.76 / 4.95 / 5.13 |
| ss | 30/30 | 5.38 | 5.37 / 5.59 / 5.83 / 6.05 |
| ff | 20/20 | 4.30 | 3.72 / 3.86 / 4.01 / 4.14 |

At ff even rc = 3 left the replica 0.16 ps fast; the tt match sat between two codes.

**Cause.** The pad node's resistance is the calibrated driver (about 50 ohm) in parallel with the
line's 50 ohm, which does not spread; the replica node's is the quarter-scale driver (about 200 ohm)
in parallel with 400 || 400 ohm x rscale, which does. So the replica's R against four times the pad's
is +7.0 % at ss (rscale 1.15) and -8.1 % at ff (0.85), and the replica's capacitor has to move the
other way by as much: about -3.4 fF at ss and +5 fF at ff of a 48 fF node (tt scale). A +-3 fF trim
spans 6 fF; the need is about 8.4 fF.

**Fix.** Trim steps of 2.75 fF (capacitors 2.75 fF and 5.5 fF x cscale, switches 15 and 30 fins,
about 1 ps of switch RC), fixed part 30 fF. reptau then picks rc = 1 at tt, 0 at ss and 3 at ff, each
within 0.05 ps (doc/tx.md). The trim thus spans -3.3..+4.9 fF about the tt value, wider than the
plan's "about +-3 fF", and the slow and fast corners rest on the end codes. If the sequencer's rule
"a trim resting at an end code is a FAIL cause" covers rc, rc needs a third bit (repload now has three rc bits).
