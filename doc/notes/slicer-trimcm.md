# Slicer: trim DAC centred on vdd/2, trim strength set by the input common mode

**What failed.** The first resistor DAC held the trim pair's gates about vdd/2: each gate node had
its bit legs to complementary logic levels and a 6 k bridge between gp and gn. With the bench input
common mode at 0.35 V the trim was fine at tt (step 3.95-4.38 mV, +-60.5 mV at code 15;
`signoff sim signoff/dael.toml slicer --corner tt` on that version) but the code-15 half span was
84 mV or more with the input common mode 30 mV lower and 42.8 mV with it 30 mV higher. At ss
(vdd/2 = 0.3325 V against the 0.35 V input) the step fell to 3.16 mV and the range to +-47 mV
(private run of the same deck at ss).

**Cause.** The threshold moves by gm_trim/gm_input times (gn - gp). Both pairs run near threshold
(0.35 V gates, 0.7 V supply), so their gm ratio follows the gap between the two gate common modes
at about 1.2 % a millivolt. The rxamp that drives the slicers holds its outputs at its inverters'
trip point, not at vdd/2: with vdd/2 at its inputs its outputs sit at 0.329 / 0.321 / 0.340 V at
tt / ss / ff (operating point of build/xschem/rxamp.spice at that time), 11-27 mV below vdd/2.

**Fix.** The trim gates now sit about vref, the output of a 2-fin shorted inverter (1:1 like the
rxamp's devices), through 6 k a side; the bit legs are 1.28 M to 160 k so that their own pull
toward vdd/2 moves the gates' common mode by only about 12 % of (vdd/2 - vref). The bench now sets
its input common mode from a shorted kit inverter (0.337 / 0.326 / 0.351 V), and it still prints
the code-15 span at +-30 mV of input common mode so that the remaining sensitivity stays visible.
