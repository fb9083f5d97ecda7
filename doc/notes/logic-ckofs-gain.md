# Logic: the ckofs search assumed a third of the clock offset's real step

**What failed.** With the clock characterisation of doc/notes/char-clock-switched-ph.md, the logic
bench (`python3 -m dael.logic_bench --params P`, P the tt characterisation of this change) failed
stopped_search_reset_E3: the bring-up before its events ended in FAIL PRBS on the follower's lane 0,
whose clock path draws 35.0 ps of skew. ckofs trained to -13, which with the lane's draw put the odd
slicer one UI from the even one. The same scenario with only the ckofs shifts put back as before (the
odd edge alone, 1.443 ps a code) trained READY on both ends, lane 0 at ckofs +24.

**Cause.** ckofs moves both clock edges, and more than the DC estimate said. On the clock path held at
ph 21 at tt, the even edge and the even/odd skew moved by:

| ckofs | even edge | skew | skew a code |
|---|---|---|---|
| -4 | -2.45 ps | +7.97 ps | 1.99 ps |
| +4 | +4.13 ps | -7.74 ps | 1.94 ps |
| +16 | +24.3 ps | -42.7 ps | 2.67 ps |

The +16 row is one deck (the ph 21 deck with ckofs 16 held, third edge). The step grows with the code
because a larger offset moves the crossing onto a flatter part of the clock at the limiter's input. The
search starts with a step of 16 codes, which the logic sizes so that no step moves the skew by half a
UI at about one ph code (1.4 ps at tt) a ckofs code; on the transistors it moves the skew by 43 ps, 0.68
UI. The model of commit 72f4c1f took 1.44 ps a code on the odd edge alone, so the logic bench did not
see this.

**Fix.** The search's steps are sized to the real step: ckofs moves from 0 by 8, 8, 8, 4, 2 and 1 codes
(one scan more than before), so that no step moves the skew by much more than a third of a UI or the even
crossing by more than 12 codes at tt, and a step is taken only when the skew is at least the step in ph
codes. The reach stays 31 codes (about 70 ps of skew at tt and ss), and ending the first search beyond 30
is CKOFS_END as before. The characterisation still takes ckofs at -4, 0 and +4 only and extends them in a
straight line, which at +16 gives 31 ps of skew against 42.7 on the transistors; pairing the edges by time,
so that it can take ckofs out to the search's codes, is not done.
