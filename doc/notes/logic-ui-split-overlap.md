# Logic: a UI of 22 codes from an overlap split by one closed code

**What failed.** In the drift case a follower lane wrapped ph by 22 codes in a re-centring window, a
UI being about 45 codes at tt, and lost its eye.

**Cause.** The UI was the distance between the ends of two overlaps of at least six codes in a whole
scan. A window in which one slicer erred once inside the eye split the overlap in two, and the distance
between the two parts' ends was taken as a UI.

**Fix.** An overlap that begins within four codes of the last one's end continues it: its end replaces
the last end and gives no UI. A UI is taken only across a gap of more than three closed codes.

**Runs.** The drift case alone, as in the note on the window's ofsdac search, on the work tree that
became commit 3833d95: the wrap by 22 codes before, none after.
