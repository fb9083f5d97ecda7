# hyb: eg switches at the drains starved the inputs

**What failed.** The first replica trim put each weighted unit's switch between its input device's
drain and op (a cascode, so that a disabled unit keeps its gate capacitance). At tt the hyb's
differential gain fell to 0.27 at own 0.175 V and 0.30 at own 0.525 V, against 0.99 at mid (private
DC sweep, 40-unit hyb, 1-fin switches). Source-side switches of 3 times the unit's fins gave 0.49 and
0.61.

**Cause.** At an own level one input device carries about four times its mid-point current. Through
a series switch at the drain, or a small one at the source, its drain-source voltage drops into the
triode region, where its gm collapses, on top of the inverter's own loss of gm (rx-hyb-linearity.md).

**Fix.** The switches sit at the sources and have 8 times the unit's fins (5 % degeneration, the
same for every weight); the 13 fixed units carry no switch at all. A disabled unit's gate capacitance
then falls, so rep's input capacitance follows the code (2.2-3.1 fF at tt, hybdc), which the replica
capacitor trim rc has to absorb.
