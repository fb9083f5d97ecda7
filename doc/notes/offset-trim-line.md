# Offset bench: the correction round's trim lines

**What failed.** In the correction round each slicer that had trained to a trim other than 0 got a
threshold line through its readings at trim 0 and at that trim. At ss five seeds (cedar, kauri, maple,
nutmeg, oak) then ended in COARSE_END, and offset_mv went from 36.3 mV after the first training to
127.4 mV, the five counted by their untrimmed offsets. At ff hazel's even slicer moved from trim -1 to
-8 on its line and read -16.0 mV.

**Cause.** A line through two readings one to five codes apart does not give the trim's step. At ss the
slopes of those lines run from +9.2 mV a code (maple even, trim 0 to 1) through -0.04 (kauri odd) and
+0.28 (cedar odd, trim -4 to 0) to -15.0 (oak even, trim 0 to 1), against the characterised -3.99 mV.
A line of the wrong sign or of no slope leaves the trim search a balance of one sign over its whole
range, which lane_cal reads as COARSE_END. At ff hazel's even line fell 1.06 mV from trim -1 to 0.

**Where it stands.** The readings themselves were at fault, not the trim: read 65 ps into the deck, before
the decision had reached q, and from an output latch balanced at its start, each threshold moved with the
output stage's own mismatch (doc/notes/offset-slicer-read.md). A sweep of the same seeds over every trim
code, read from the settled decision, found the trim monotonic in every slicer. The correction round is
gone: the bench now closes the logic's own search on the transistors' decisions and draws no trim line.
