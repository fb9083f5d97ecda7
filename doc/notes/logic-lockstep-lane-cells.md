# Logic: the lockstep lane's cells

**What failed.** The plan gives a lane at most 2 400 cells and the rest of d2d at most 4 000, after the
flow's synthesis at the slow corner. The lockstep lane takes 3 602 cells alone (283 flip-flops, within
their 300), and d2d 56 975 cells with 4 574 flip-flops.

**Cause.** The lane that the plan was sized on (1 876 cells, 237 flip-flops) held no search and no scan
logic: those sat in the shared engine and the scan units. In lockstep every lane carries its own step
(a comparator and an adder on its codes), its own scan book-keeping (the overlap's run edges, the skew
summed as the runs close, the gap and the UI, or the echo's lag, top and edge, with a subtractor for
every comparison with the largest score) and the register that holds them, and ASAP7's flip-flop has
neither an enable nor a reset, so every bit that holds costs a multiplexer. The flow's synthesis counts
about 12 cells a flip-flop in the lane, against 8 in the lane of the plan.

**Attempts.** Each figure is the flow's synthesis of the lane alone (`flow/run.sh DIR 1 synth
DESIGN_NAME=lane DESIGN_NICKNAME=lane`) on the work trees of this change, between commits 48b5f89 and
af82e8d:

| attempt | cells | flip-flops |
|---|---|---|
| 1: every lane with its own bisection bounds, centre, wrap and ckofs arithmetic, the echo and phase state apart | 3 487 | 285 |
| 2: the centre, wrap and ckofs steps in one shared unit writing through the lane's port; one adder for every step of a bisection; the echo and phase state in one register | 3 401 | 285 |
| 3: successive approximation with a step that seq sends, so a lane keeps only its low-side code; the echo top's end writing ph; one register for the edge | 3 422 | 270 |
| as built: 3 with the skew of cut runs, the gap beside a cut overlap and a UI that ignores a split overlap | 3 602 | 283 |

Cutting flip-flops did not cut cells: attempt 3 dropped 15 flip-flops and gained 21 cells. Yosys' own
gates (synth without Liberty) fell from 3 810 to 3 032 over the same attempts, so the flow's mapping
hides most of what each attempt removed. The shared phase unit takes 2 771 cells, seq 2 571, regs 599
and zcal_ctl 247, so the rest of d2d also misses its 4 000.

**What is left.** The plan's lane of 2 400 cells needs the scan book-keeping shared again, which the plan
rules out (no lane's state in an addressed register with a read multiplexer a bit), or fewer measures
a lane. The row stands in signoff/pending (logic_cells) with these figures.
