# Coarse offset: the summed balance has no single crossing

**What failed.** The first coarse offset step bisected ofsdac on the balance of both slicers' decisions
together, trims at mid. On the synthetic model lanes of the logic's own runs, lane 6 of the leader came
out with ofsdac at -20 and its even slicer deciding zero at every code, and the echo lag search that
follows found no lag there. A second try, ofsdac midway between the codes that balance each slicer
alone, failed lane 13 with COARSE_END on the synthetic characterisation of the early model runs: one slicer's
balancing code lay just past -63 although the midpoint was inside the range.

**Cause.** That lane's even slicer sat 35.5 mV above and its odd slicer 51 mV below the hyb output.
Between those two thresholds one slicer decides all ones and the other all zeros, so the summed balance
is exactly zero over some 40 ofsdac codes, and a bisection stops anywhere in that range.

**Fix.** The summed balance is kept, and its zero is treated as a dead zone: ofsdac is searched twice,
once with a zero window counted with the high end and once with the low end, and frozen at the middle of
the zone. A zone that reaches an end of the range is cut there instead of failing; a balance of one sign
at both ends, or zero at both, fails. The coarse step ends with one trim search for each slicer, so that
both slicers see the echo. The fine step at the final eg sets the trims back to mid, searches ofsdac the
same way, and then each trim on its own balance.
