# Logic: the downward ofsdac search of a re-centring window measured at +63

**What failed.** With the searches in lockstep, no lane's ofsdac moved in any re-centring window of the
drift case: every lane left each window on the code it entered with. The trace of one lane in one window
showed the upward search (from the code up) end on the last error-free code, and then the downward
search measure its high end at +63, where it should measure at the starting code.

**Cause.** A lane tests at most up to the high end of its search, which is kmax or, for a search from the
code down, the starting code. The lane reads which kind of search runs from the argument of its
operation. OP_TAKEHI and OP_TAKEMID carried it, but OP_TAKELO, which puts the code at the high end for
the next window, did not, so the downward search took kmax for its high end. Both ends then erred, the
lane took the edge to lie beyond the range, and OP_VCENTRE put back the starting code.

**Fix.** seq sends the search's kind with OP_TAKELO too. The E3 cases had passed throughout, since they
watch only for the probes at +63 and -63, which both searches still reached.

**Runs.** The drift case alone (`python3 -m dael.logic_bench --params P --only drift`, P the tt
characterisation of this work tree, `python3 -m dael.characterise --corner tt`) on the work tree that became
commit 3833d95, before the fix: ofsdac unchanged in all five windows on both ends, 3 user bit errors at the
follower; after it: the case passed, with 2 and with 4 words a code in the window's scan.
