# Characterisation: the first clock edges are late

**What failed.** A clock path run whose far clock started at its high level gave delays of 269.8,
271.9, 272.6, 273.0 and 273.3 ps for its first five rising edges at tt, ph 32: still 0.3 ps apart after
five periods. Started at its mid level, the first full edge came out 4.5 ps off and the second 0.2 ps,
but at ss that run found no operating point (doc/notes/char-operating-points.md). A Thevenin copy of the
channel (twice the near-end voltage of a package run into 50 ohm, as a PWL source) saved the 130 ps of
line but gave delays 0.4 to 0.6 ps short and, with a point every 1 ps, cost more than the package
itself (69 CPU-s for 700 ps).

**Cause.** The package's skin and dielectric branches settle over tens of UI. A far clock that starts
away from its mean steps the line's mean, and the pad's mean then creeps, and with it the clock path's
offset and delay. The Thevenin copy assumes a 50 ohm line; the ladder's is about 47 ohm at 8 GHz.

**Fix.** The far clock rests 50 mV under its mean (there the limiter is railed at every supply and
temperature) and the phase run measures from the third full rising edge on: at tt, ph 21, the second
edge came out 0.56 ps late and the third 0.24 ps against the fifth, odd_minus_even 1.0 and 0.4 ps. The
supply and temperature runs use the first edge, whose error is common to both runs of a pair: at tt
the supply slope from first edges was -102.5 ps/V against -98.1 to -98.7 ps/V from the second to the
fifth, and odd_minus_even's -140.1 against -146.3 to -146.7 ps/V.
