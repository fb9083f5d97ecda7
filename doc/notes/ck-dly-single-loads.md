# ck: bits loaded on rising nodes only skew cko against ckbo

**What failed.** A binary line whose bits 2, 1 and 0 each sat on a single rising node (rising when ck
rises) met R2 at every corner, but cko's rise and ckbo's fall were 9.0 ps apart at ss and 7.4 ps at ff
(2.6 and 1.6 ps in the equal-unit line), so the slicers' clocks lost their 50 % duty cycle by that
much in the codes with bits 2 to 0 on. Full 64-code sweeps, not kept.

**Cause.** A load on a rising node adds more to the rising edge than to the falling one (the NMOS
switch passes low levels best). Loads split between a falling and a rising node cancel this; loads on
rising nodes alone add it up, here 7 units' worth.

**Fix.** Every bit but bit 0 is split into a pair of equal loads on a falling and a rising node; bit 0
stays one smaller unit on a rising node. cko against ckbo is now within 3.2 ps at tt, 3.4 ps at ss and
2.8 ps at ff.
