# ofsdac and hybdc benches: slow operating points, then unsettled and aborted transients

**What failed.** (1) An operating point for every code (384 in ofsdac) took 2 min 20 s a corner,
and a DC sweep of a code decoded by B sources was slower still (17,083 Newton iterations for 64
codes). (2) The ofsdac bench as a transient with 250 ps a code gave step_max_mv 3.85 at ss, where
DC gives 3.62 mV. (3) The hybdc eg scan as a transient aborted at ff: "Timestep too small" at the
code 15 to 16 edge, on a source node of the eg switches, in some runs and not in others depending on
the analyses before it; slower edges (60 and 100 ps) failed earlier.

**Cause.** (1) Each operating point starts from scratch with gmin stepping, and a jump of a whole
code bit is too large a step for Newton from the last point. (2) A DAC leg's gate charges through a
1-fin pass device whose drive falls as the gate nears the bias; at ss that takes a few hundred ps.
(3) Not found; it is a numerical failure of the transient at ff with many switches moving at once.

**Fix.** ofsdac: a transient with 1 ns a code (matches DC to 0.01 mV, 45 s a corner). hybdc: code by
code with `tf` for the small-signal gains and a short DC sweep of rep about its estimate for the
large-signal cancellation, no transient (about 2.5 min a corner, and it runs at ff).
