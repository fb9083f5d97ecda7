# Logic: ckofs did not track the drift where a window's scan cut the slicers' runs

**What failed.** In drift_recentred_D1 the first lockstep logic left every lane's even/odd skew at up to
14.0 ps after the move, against the 9.9 ps that the move adds untracked, and the follower's user data
took 1 554 bit errors.

**Cause.** ckofs tracked only where both slicers' runs that hold the overlap were whole in the window's
scan. At 0.735 V 0 C most lanes' eyes lie within a few codes of ph 0, so the scan of 24 codes either side
is clamped at code 0 and every run begins with it: no lane tracked.

**Fix.** A run cut at one end gives its skew from its other end alone, both runs taken as wide as each
other: the lane keeps the difference of the two runs' starts besides the skew of their centres, and the
shared phase unit takes twice the difference of the ends where the starts are cut, and twice the
difference of the starts where the ends are. A run cut at both ends gives none.

**Runs.** `python3 -m dael.logic_bench --params P --only drift` (P as in the note on the window's ofsdac
search) on the work tree that became commit 3833d95: before, worst skew 12.8 ps, 287 user bit errors at the
follower; after, the case passed (its run of the whole bench too, below in doc/logic.md).
