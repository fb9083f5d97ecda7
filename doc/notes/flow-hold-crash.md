# Flow: hold repair stopped on a half adder

**What failed.** The top's clock-tree step (hold repair in flow/post_cts.tcl) stopped after about
160 iterations with `[ERROR ODB-1200] InsertBufferBeforeLoads: Load pin '_9442_/SN' is not connected
to net '_1376_'`. The instance is a half adder (HAxp5_ASAP7_75t_L) in the sequencer, and the net is
the one its other output (CON) drives.

**Cause.** A fault of this OpenROAD's resizer (OpenROAD issue 10213, open), met on other ASAP7 designs too: on a cell with two
outputs, hold repair takes the second output for a load of the first one's net. The cell comes from
the platform's adder map (ADDER_MAP_FILE), which puts HAxp5 and FAx1 cells on every adder that
synthesis extracts. The tile's own hold repair did not meet it, and the flat design of the earlier
runs did not either.

**Fix.** flow/config.mk sets ADDER_MAP_FILE empty, so synthesis leaves the adders to ABC and
the top has no half adders. The top's synthesis kept its size (5515 cells against 5513). The tile
still uses the adder cells and can meet the same fault after a change of its RTL; the same setting in
flow/lane_cal/config.mk would avoid it.
