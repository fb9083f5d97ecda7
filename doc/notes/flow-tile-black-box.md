# Flow: the top's synthesis could not read lane_cal as a black box

**What failed.** With lane_cal hardened as a tile (BLOCKS), the top's synthesis stopped in its
hierarchy check: `Module 'lane_cal' referenced in module 'd2d' in cell 'g_lane[15].u_cal' does not
have a parameter named 'SAME_CROSSING'`.

**Cause.** ORFS reads the tile's Liberty view and passes every cell of it to yosys-slang as a
black-boxed module. yosys-slang then copies the parameters of the module's body onto each instance,
localparams included (SAME_CROSSING and EVEN in rtl/lane_cal.sv). The Liberty cell has no
parameters, so the check fails. The same RTL without a Liberty view elaborates as before.

**Fix.** The top reads every file of rtl/ except lane_cal.sv, and in its place the module's port
list, which flow/config.mk cuts from rtl/lane_cal.sv at each run (from `module lane_cal` to the
closing `);`). A port that changes in the RTL changes in both views, and a port list that no longer
matches the tile's Liberty view fails the same hierarchy check. The tile itself is synthesised from
the whole RTL. Moving the two localparams into dael_pkg would also remove the failure.
