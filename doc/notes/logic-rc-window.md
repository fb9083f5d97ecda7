# Logic: rc trained a code below its moved optimum on one lane

**What failed.** In rc_optimum_near_ends_D8 the follower's lane 8 trained rc to 4 with the optimum
moved to 5.5, against 5 or 6, in every run of the whole bench after the echo top's end began to write ph
itself, a few cycles earlier than before. The run before had trained it to 5.

**Cause.** Both of the lane's dead-zone searches measured rc 4 on the low side and rc 5 on the high side
by a few counts: the echo edge's correlation at rc 5 lay within the noise of a window of 16 words, so a
change of a few cycles in the bring-up's timing, which changes the noise that the windows draw, could
move the result.

**Fix.** rc's windows are eight windows long (31 words at the reset TIMING, 16 before). Lane 8 then
trained to 5.

**Runs.** The whole bench on the work trees of this change, between commits 48b5f89 and af82e8d, with rc's
windows at 16 words (lane 8 at 4 in four runs) and at 31 (lane 8 at 5).
