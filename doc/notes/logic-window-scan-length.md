# Logic: a re-centring window's scan of 16 words a code

**What failed.** With the window's scan at 16 words a code, as the centre's scan after the phase step,
drift_recentred_D1 ran two windows in the move instead of at least four, and the leader lost its eye and
failed.

**Cause.** A window's scan of 49 codes took about 1 400 cycles at 16 words a code, so the windows came
about 2 200 cycles apart while the move of 0.28 UI took 6 144 cycles.

**Fix.** The window's scan counts a whole window (4 words) a code. With 8 words the case ran three
windows and the follower took 102 user bit errors; with 2 and with 4 it passed.

**Runs.** `python3 -m dael.logic_bench --params P --only drift` on the work tree that became commit 3833d95, with
the window's scan at 16, 8, 4 and 2 words a code.
