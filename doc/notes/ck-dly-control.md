# ck: weak control drivers shrink the steps at the bit boundaries

**What failed.** In an intermediate line (12 stages, every bit on every stage), all ph_on nets were
driven by 2-fin inverters. The step from code 31 to 32 was 0.79 ps at ff against a mean of 1.20 ps,
and the steps into codes 16 and 48 were also short. Exploratory run, not kept.

**Cause.** The bit-5 net held the gates of 768 switch and tie fins; each clock edge kicks it through
the switch capacitances, and a 2-fin driver let it move, so the large units connected less well than
the small ones.

**Fix.** ph_on drivers sized to their load (1 fin up to bit 3, 2 fins for bit 4, 4 for bit 5 in the
final cell, which has 36 times fewer fins on the bit-5 net). With scaled drivers the 31 to 32 step
became 1.20 ps, equal to its neighbours.
