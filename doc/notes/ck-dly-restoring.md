# ck: restoring inverters between loaded nodes collapse the clock

**What failed.** To give every loaded node a sharp input, we put an unloaded inverter after each
loaded node (6 loaded stages, 4-fin drivers). At ss, code 31, the clock died in the line: the first
loaded node swung 0.0-0.64 V, the sixth 0.0-0.30 V, and cko stuck high. Exploratory run, not kept.

**Cause.** With a restoring inverter after each loaded node, every loaded node moves in the same
direction on a given clock edge, so any difference between its rise and fall delay adds up from stage
to stage instead of cancelling; at ss the high pulse lost a few ps a stage until it vanished.

**Fix.** No restoring inverters: the loaded nodes follow one another directly, so they alternate
falling and rising and the rise/fall differences cancel in pairs; an even count (12) makes the
cancellation exact for both clock edges. Each bit's units are split evenly between falling and rising
nodes for the same reason.
