# hyb: differential gain falls at the own levels

**What failed.** With the far signal riding on an own level, the hyb's differential gain is far
below its value at mid: 0.576 at own 0.175 V and 0.696 at own 0.525 V against 1.012 at 0.35 V (hybdc
at tt; 0.54-0.71 at every corner). The spec asks for a hyb linear over pad 0.05-0.65 V while rep moves
0.175-0.525 V, and R10 expected about 8 % gain loss under the own swing; here it is 43-46 %
(own_gain_drop_pct). The whole chain then gives the far signal 1.9-2.1 from the pad (rxac,
chain_gain_min) instead of about 3.

**Cause.** The own signal is common mode at both inputs and moves them 0.175 V either side of the
trip point. There one device of each input inverter nears cut-off (the N at 0.175 V) while the other
is velocity-limited, so the inverter's gm n + p falls to about 0.6 of its value at mid. The output
common mode moves only 0.24 as much as the input, so the loads' conductance stays where it was and
does not follow. We tried the load and cross-pair ratios (private DC sweeps at tt, 40-unit hyb):
load/cross 60/24, 70/36, 84/52, 100/68 and 120/88 fins gave 0.55-0.59 of the mid gain at own low in
every case, i.e. the common-mode gain does not set it. Switches in the input path make it worse
(doc/notes/rx-eg-cascode.md).

**Fix.** None built. An attenuator of about 0.4 ahead of the inverters (resistive, to a trip-point
reference) would leave the inputs +-0.07 V of own swing, where the same sweeps show a 5-10 % drop; it
puts a few kohm on pad and rep (the replica load would have to absorb it, R1) and, by our estimate,
raises the input-referred noise about 2.5 times (not simulated); sizing the hyb for gain 1 at
the own levels (1.6 at mid) would raise the offsets at the ofsdac node by the same 1.6 (R6). We kept
gain 1 at mid and report the figures; the lane model has to use the far gain taken with the own end
sending, as R10 already plans.
