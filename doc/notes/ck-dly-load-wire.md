# ck: binary-weighted loads drift with the wire load of their nets

**What failed.** To cut the devices of ckdly, the 63 equal units of a line were merged into one load
per bit and node: bit 5 as four loads of 8 units on nodes 1 to 4, bit 4 as two loads of 8, bit 3 as
two of 4, bit 2 as two of 2, bit 1 as two single units and bit 0 as one smaller unit, each load net
carrying one cwire as before (158 devices). On 15 codes it met R2 at tt, ss and ff (ss steps 0.34-1.89
ps, ff span 74.1 ps), but with `wirescale = 2` at ss the step from code 31 to 32 fell to -1.69 ps and
from 15 to 16 to -1.35 ps, so the line was no longer monotonic. The equal-unit line stays monotonic
there (steps 1.45-2.37 ps on the same code list). Exploratory runs of the ckdly bench on 15 codes, not
kept.

**Cause.** The wire capacitance of a load net is fixed, whatever the size of the load. Bit 5 carried 4
cwire for 32 units, bits 4 to 0 together 9 cwire for 31 units, so each code step at a bit boundary
lost about 5 cwire-worths of delay against the others. That share grows with cscale and wirescale and
falls where the gate capacitance is larger (the ff oxide is thinner), so no trim of the fins holds it
at every corner and wire load. The note on units with a private net met the same cause with smaller
loads.

**Fix.** A load of w units is drawn as w unit cells sharing one switch, gate and tie, so its net runs
along w cells and carries w times cwire. The wire then scales with the load as it did in the
equal-unit line, and no node carries more than 6 units, as before. With the arrangement of the note on
shared nodes the ss steps at `wirescale = 2` are 1.67-2.84 ps on 27 codes.
