# ck: binary-weighted units with a private net break with the wire load

**What failed.** Binary-weighted units (switch and capacitor of 2^b fins for bit b, one unit per bit
and stage) are exact only if every capacitance on a unit's private net scales with the bit. The house
rule puts cwire (0.15 fF * cscale) on every net: on bit 0 it is twice the 1-fin capacitor, on bit 5 a
fourteenth of it, so the weights were no longer binary, and they moved with cscale and with
`make wireload` (which doubles cwire). We saw this on review of the netlist before running it.

**Cause.** A fixed capacitance per net against a capacitance that scales with fins.

**Fix.** 63 equal units a line (4-fin switch, 8-fin capacitor, 1-fin tie, one private net each): bit b
switches 2^b of them, so wire and devices scale together. Bits 5 to 1 are spread over the 12 nodes,
half on falling and half on rising nodes, 5 or 6 units a node; bit 0 is one smaller unit (3 and 6 fins)
on a rising node, sized so that its step on the rising clock edge is one unit.

**Later.** The equal units cost 458 devices and a third of the lane's run time. They are now merged
into 17 loads a line, each drawn as w unit cells whose net carries w times cwire, which keeps the
weights binary in the same way (note on binary loads and wire).
