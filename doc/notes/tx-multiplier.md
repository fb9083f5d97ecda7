# tx: binary weights by m= do not reach the transistors

**What failed.** The plan gave each binary bit of the driver as copies of one txseg by the instance
multiplier (`Xmain4 ... txseg m=64`). A check on this machine's ngspice-45 showed that an X line's
m= scales the resistors and capacitors inside the subcircuit but not the OSDI (BSIM-CMG, N-prefixed)
transistors. A one-fin nfet with 1 kohm in its source, instantiated with m=4, drew 34.6 uA at
Vds = 0.3 V instead of 4 x 32.0 uA = 128 uA (the resistor was divided by four, the device was not);
the same device with m=4 on its own N line drew 142 uA, as expected. Private deck, tt models, run
directly in ngspice. A driver built that way is silently wrong: its segment resistors shrink, its
fins don't, and its wire capacitors grow.

**Cause.** ngspice's subcircuit expansion passes m to the built-in element types only; the N
(OSDI) instances inside keep m = 1.

**Fix.** txseg carries its weight as a subcircuit parameter: every device has nfin = k x weight,
every resistor R x rscale / weight and every wire capacitor cwire x cscale x weight. xschem writes no
parameters on the top-level .subckt line of a schematic, so the default sits in the schematic's
SPICE block as `.param weight=1`, which an instance's `weight=` overrides (checked: weight=4 gives
4.0 x the current of weight=1, private deck, tt). spice/tx.spice instantiates the bits with
`weight=`. Anyone copying segments (zcal's quarter-scale leg) must use `weight=`, not `m=`.
