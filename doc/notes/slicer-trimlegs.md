# Slicer: trim by switched input-width legs, compressed and uneven

**What failed.** The first trim added width to one side of the input pair: for each magnitude bit a
leg of 1, 2, 4 or 8 fins gated by that side's input, in series with a switch on t_k and a switch on
the sign, next to an 8-fin input pair. At tt with a 0.35 V input common mode the offsets were
+-2.0 mV (code 1), 6.3 (code 2), 13.6 (code 4), 25.4 (code 8) and 36.8 mV (code 15): the range was
+-36 mV against +-60, and single steps ran from 0.4 to 6.0 mV (private run of the first
benches/slicer.sp at tt, 13-step search a code).

**Cause.** Extra width on one side moves the threshold by about (I/gm) ln(1 + w/W), which flattens as
w grows (15 fins of trim against 8 of input) instead of adding bit by bit. The 1-fin leg, behind two
1-fin switches, was also weaker a fin than the wider legs, so the binary weights did not hold. The
step also scales with I/gm, which follows temperature.

**Fix.** A separate trim pair (6 fins a side, on the same tail as the input pair) whose gates gp and
gn sit a small differential voltage apart, set by a resistor DAC driven from static decode gates.
The threshold then moves by about 0.75 (gn - gp), linear in the code to within 3 % at code 15 and
independent of I/gm.
