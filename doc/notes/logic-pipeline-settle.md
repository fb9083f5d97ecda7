# Logic bench: a searched code settled one cycle less after the lane pipelines

**What failed.** With the lane pipelines in (note "Flow: the lane's centre step is three clock periods
deep"), the logic bench on the tt characterisation of the sign-off run of commit ee9f219 first failed
21 checks, then 5, then 1:

- Stalling every operation and window for ENGINE_LAG made the quiet-end steps 45 % longer, and the
  follower timed out while it served (SERVE_TIME).
- With only the code operations stalled, reset_during_training still timed out (the follower served
  12 670 cycles against ACK_LIMIT 192, 12 351 cycles), and stuck_lanes_R9 failed lane 2 at the PRBS
  check besides the two stuck lanes: lane 2 centred on the eye one UI up.

**Cause.** A lane now writes a searched code a cycle after its operation, so the code reaches the slicers
two cycles after seq issued it, while the window's words are counted one cycle after seq's strobes. The
window after a search saw five settle cycles instead of six. A debug copy of rtl/ that checked every
pipelined term against its one-cycle formula in each cycle that reads it found no stale term in
stuck_lanes_R9, so the logic did what it did before on different measurements. Lane 2 and the drift case
sit near the end of the ph range, where a clipped scan can pick another eye, and they follow the window
timing: every window one cycle longer passed stuck_lanes_R9 but failed drift_recentred_D1 (the leader's
user data 2793 errors in 2190 words). The time-out was short because the quiet-end steps are now about
7000 cycles, not 5100.

**Fix.** seq settles one cycle longer after a search, and as before after a scan, so both kinds of
window give a code as long at the lane as before. Only operations that read or set a code stall, and
ACK_LIMIT resets to 240 (15 423 cycles). The bench then passed: failures 0, cases 14, lanes 16,
477 CPU-s. The sensitivity of the two cases to the window timing near the end of the ph range remains.
