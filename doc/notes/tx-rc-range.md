# tx: the replica trim rested on its end codes at ss and ff

**What failed.** The two-bit trim (30 fF fixed, 2.75 fF and 5.5 fF switched) matched the replica's
time constant to the pad's at rc 1 at tt, rc 0 at ss and rc 3 at ff (reptau, in the note "tx: the
first replica trim did not reach the fast corner"). At ss no code below 0 was left, and at ff none
above 3. The sequencer counts a trim at an end code as a FAIL cause, so bring-up would fail at both
corners on a lane with no mismatch, and no trained codes could reach the ss and ff decks.

**Cause.** The replica node's resistance follows rscale and the pad node's does not, so the trim
has to cover about 8 fF between ss and ff (same note). That is three steps of 2.75 fF, the whole
range of two bits, and the fixed capacitor placed tt near the lower end, at rc 1.

**Fix.** rc has a third bit (pins rc2 rc1 rc0) with 2.5 fF steps: 2.5, 5 and 10 fF x cscale, each
to vss through an nfet of 14, 28 and 56 fins (about 1 ps of switch RC each). The fixed capacitor
goes from 30 fF to 25 fF, which is 37.5 fF less the hyb input's excess (3.75 fF) and the trim's
middle (8.75 fF, rc 3.5). The three corners then need rc 1.9 (ss), 3.2 (tt) and 5.0 (ff) when
interpolated between codes, and the nearest codes are 2, 3 and 5.

The sizes were first tried on a private copy of the reptau deck with the corner's zu and zd fixed,
which gave the same time constants as the final run to 0.001 ps.

## Result

Runs: `make netlists && signoff sim signoff/dael.toml reptau --corner C -j 1` for C = tt, ss, ff, on
the tree of this change (parent commit 7eb4d60; the deck is now run from benches/blocks.toml). tau in
ps, mean of holding 1 and holding 0.

| corner | zu / zd | tau_pad | best rc | tau_rep | tau_rep - tau_pad | codes within 0.3 ps |
|---|---|---|---|---|---|---|
| tt | 24 / 25 | 4.861 | 3 | 4.821 | -0.040 | 2-4 |
| ss | 30 / 30 | 5.396 | 2 | 5.418 | +0.022 | 1-3 |
| ff | 20 / 20 | 4.357 | 5 | 4.349 | -0.007 | 4-6 |

Each best code is at least two codes from either end of 0..7. One step is 0.23 ps at tt, 0.29 ps
at ss and 0.18 ps at ff, so the nearest code is always within 0.15 ps of the pad's time constant.
The hand-set codes (codes/*.toml) now carry rc = 3, 2 and 5.
