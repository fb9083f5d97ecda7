# Characterisation: slicer offset sensitivities from the regeneration nodes

**What failed.** The slicer's offset sensitivities were first read from the StrongARM's regeneration
nodes (ap - an) at a fixed instant after the clock edge, each transistor's response to a threshold
shift over the response to a known input step. Against a bisection of the threshold with the same
shift at tt, it gave 3.6 for the output pull-up NSETP (bisection: 0.00), 0.29 for NTRIMP (0.78) and
+1.05 for NINP (-1.00), and all four keeper transistors of the output latch came out at about +2.7.

**Cause.** The operating point leaves both output latches at their metastable point (q = qb = 0.337 V);
a 1 Mohm pull-up on q did not move it. The latch then falls one way or the other in each run, and its
state and the output transistors' gate charge load an and ap differently while they regenerate, so
the readout measured those rather than the offset.

**Fix.** The slicer's sigma is referred through characterised gains instead (doc/characterise.md):
the input pair one to one, the trim pair through the trim gain from the two bisected thresholds, and
every other transistor through its change of the trim gate difference at an operating point. The
latch, reset, tail and output transistors are left out; the bisection gave 0.47 for a keeper
(NKEEPNB) with the decision read 45 ps after the edge. 27 CPU-s of readout runs became 2.
