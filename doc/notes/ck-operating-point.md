# ck: operating point fails by chance on large decks

**What failed.** Decks with the delay line (about 450 kit transistors and more) stopped before the
transient with "Transient op failed, timestep too small" after gmin and source stepping, on some codes
and corners and not on others. Removing a wire capacitor or changing one fin count could make a deck
pass or fail. KLU alone cured some decks and not others; `rshunt=1e12` did not cure them.

**Cause.** Every BSIM-CMG instance of the kit's OSDI model carries internal nodes (`#di`, `#t`). The
model card has `rshs = rshd = 0`, so the source and drain resistors clamp to 1 mohm (1000 S), and the
thermal node of `shmod = 0` carries almost nothing. The first Newton step sees pivots from 1000 S to
1e-12 S, and ngspice's warnings name those nodes ("singular matrix: check node nav6p4#di", "... #t").
Whether the stepping then recovers depends on the matrix order, hence the chance behaviour.

**Fix.** `.option klu rshunt=1e9` (1 nS from every node to ground, 0.7 nA at most) in every deck that
holds the clock receiver: it passed every code at every corner that we ran (the R2 sweeps, the
ckofs and ckterm benches). The cells themselves leave no node floating (each idle delay unit is held at
vdd by its tie), so the option only conditions the solver. The same holds for any deck that includes
`spice/ckrx.spice`, the lane deck among them.

Every deck now takes the option from spice/options.spice (note on solver settings), where the study
found that neither KLU nor the shunt moves a figure.
