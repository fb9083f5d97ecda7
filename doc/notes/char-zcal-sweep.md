# Characterisation: the driver impedance sweep

**What failed.** The impedance against zu and zd was first taken as txz takes it, two operating
points a code: 124 operating points of gmin stepping. A DC sweep of a decoded code source did no
better (ngspice restarted the nested sweep at each outer point, 14000 iterations for 31 codes, and a
second single sweep failed). Stepping the codes in one transient instead failed twice: with 10 ps code
ramps the run stopped with "timestep too small" at the pad where a leg turned on, and with equal
40 ps holds the readings after a code change were up to 2.5 times the settled impedance.

**Cause.** A newly enabled leg reaches the pad some 45 ps after its code pin at tt, and the weakest
codes settle slowest. A fast code ramp into that turn-on, with a 15 to 30 ps maximum step, left Newton
without a solution.

**Fix.** The bench holds only the transmitter's elements on the pad (the main segments, the pad cell
and its wire) with their data input at a rail, and steps the codes in Gray order, so that one leg
changes at a time, with 30 ps code ramps and a 10 ps maximum step. After each change the legs settle
100 ps at one line level, then hold 60 ps at the other; codes under a quarter of full scale hold
longer in proportion. Against a run with twice the settling and hold, codes 8 to 31 agree within
0.8 % and codes 1 to 7 within 1 % at tt (10 CPU-s).
