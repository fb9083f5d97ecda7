# Offset bench: slicer thresholds read before the decision reached q

**What failed.** The correction round's trim lines (doc/notes/offset-trim-line.md) ran from +9.2 to
-15.0 mV a code at ss against the characterised -3.99 mV, so five seeds ended in COARSE_END, and at ff
hazel's even slicer read a step of 1.06 mV. Either the trim is not monotonic under mismatch or the
readings were wrong.

**Sweep.** `make trims` bisected both slicers of cedar, kauri, maple, nutmeg and oak at ss and of hazel
at ff at all 31 signed trim codes, with the offset bench's draws and slicer bench (Slicer document,
section "Trim under mismatch"). With the decision read at 150 ps all ten slicers at ss are monotonic,
with steps of 2.5 to 6.2 mV and no reading more than 1.6 mV off its slicer's straight line. Read at
65 ps, as the offset bench reads them, the same ss decks step by -28.3 to +20.4 mV a code and reverse
in 9 of the 10 slicers. Maple's even slicer reads -2.32 and +6.63 mV at codes 0 and +1 there, a line
of +8.95 mV a code where the bench drew +9.2; read at 150 ps it is -0.50 and -5.32 mV.

**Cause.** Two faults of the reading, not of the trim:

- The bisection read q - qb at 65 ps. cke rises through vdd/2 at 32.9 ps at ss, and the slicer's
  clock-to-q there is 35 ps at 20 mV of overdrive and 46 ps at 1 mV (Slicer document, results), so
  near the threshold the decision has not reached q at the read. In those first picoseconds an and ap
  fall together, both output pull-ups and both pull-downs conduct, and q and qb part by the output
  stage's own mismatch. The bisection then finds the input at which the StrongARM overturns that by
  65 ps, several millivolts from the threshold and different at each code.
- Every decision starts from an operating point, which holds the output latch at its metastable
  point (q = qb). Where the StrongARM resolves slowly, the latch's fall from there kicks an and ap and
  moves the threshold. At ff hazel's even slicer reads -29.38 and -28.67 mV at codes 14 and 15 from
  that start, a reversal, and -27.02 and -30.49 mV with q started low (-26.77 and -30.24 with q high).

Without mismatch the output stage is symmetric, so the characterisation's thresholds at the same
instant are right (its step agrees with the block bench, which reads 50 ps into the next reset).

**Fix.** A slicer threshold must be read from the settled decision, q - qb at least 150 ps after the
clock driver's input edge with cke held high, and each decision must start with q at a rail, as it
does in the lane where q holds the last decision. The trim needs no mend. In
`python3 -m dael.trim_sweep --check ss,maple,even,1` single decisions from a fresh operating point read
the same side at 150 and 300 ps at every step tried; 0.3 mV either side of the bisected step at the
rxamp input (about 1 mV at the slicer input) they fall on the two sides, and nearer than that they do
not, because within about 0.1 mV (rxamp input) the decision flips from one nanovolt to the next and the
start moves it by up to 1.1 mV. At 65 ps the same decisions read alike on both sides at every step.
A bisection of 13 steps at 150 ps costs about 8 CPU-s, against about 5 at 65 ps with 12 steps.

The offset bench now reads every decision 80 ps after the clock driver's input edge and starts it with
q low, from the nodesets of the slicer without mismatch at the same trim. Bisected that way, nutmeg's odd
slicer at ss (trims +1 and +3) and hazel's even slicer at ff (trims 14 and 15) read the same to 0.01 mV
at 80 and at 150 ps, and q started low moved nutmeg's thresholds by 0.45 mV against a balanced start
(30.91 against 31.36 mV at trim +1). Read at 65 ps, nutmeg's odd slicer at trim +1 had read 22.2 mV from
the seed's own operating point and 31.25 mV from the balanced start, which is what moved its trained
residual from 11.3 to 2.2 mV between two development runs of the bench.

The slicers' own steps, 3.2 to 4.8 mV a code on average at ss, are not the characterised 3.99 mV
either, so a trim line still needs readings at the codes that the search proposes, not one reading
and the characterised step.
