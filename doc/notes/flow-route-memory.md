# Flow: the detailed route of d2d did not finish on the shared machine

**What failed.** The detailed router had not finished 58 min after it started on three threads, at a
peak of 20.6 GB, when we stopped it (SIGTERM) to give its memory and cores to a sign-off run. Its first iteration was 80 % done with 11 244
violations still open. Pin access took about 16 min of that time, and memory then grew with the share
of the die routed:

| first iteration | elapsed | router's own memory |
|---|---|---|
| 10 % | 3 min 47 s | 7.1 GB |
| 20 % | 9 min 13 s | 13.1 GB |
| 40 % | 17 min 41 s | 15.4 GB |
| 60 % | 26 min 17 s | 17.1 GB |
| 80 % | 37 min 49 s | 19.8 GB |

An earlier run on six threads held 16.1 GB at 30 %, so the thread count does not set the memory. The
machine has 24 GB, shared with the benches, which a sign-off run starts side by side.

**Cause.** The routed netlist has 89 132 instances and 94 037 nets (7144 tie cells, 1587 hold buffers
and the port buffers among them), and ASAP7's cells put 1.44 million shapes on M1. Global routing was
not congested: M2 ended 40 % full, M3 38 %, M4 18 %. The same pin access runs twice, once inside
global routing (452 s on six threads) and again at the start of the detailed route.

**Fix.** None in this round. The design needs a machine with more memory than this one for the
detailed route, or fewer cells. Fewer cells come from the RTL (registers without a reset, which would
also drop a tie cell each) and not from the flow. The figures in doc/flow.md therefore stop at global
routing, and no routed GDS or picture exists yet.

**With the shared engine.** The flat d2d of commit 897dcf5 (75 930 cells after synthesis, three tie
cells, no set/reset flip-flops but the synchroniser's two) met the same wall. Its pin access took
about 16 min in global routing and 15 min again in the detailed route, on four threads, and the first
iteration held 8.5 GB at 10 % (3 min 2 s) and 15.1 GB at 20 % (6 min 54 s), when we stopped it with
the logic bench sharing the machine (doc/flow.md, run C). The synchronous resets removed the tie
cells, but not the size, which is the cause (note "Flow: the shared-engine logic is six times the
planned size").


**With the scan units.** The flat d2d of commit dbce52f (60 065 cells after synthesis) reached the
detailed route after 33 min on four threads with a release check running beside it, began its first
iteration after pin access again (about 53 min in all), and held 14.4 GB at 20 % of it, when we stopped it to keep the memory for that check (doc/flow.md,
run E). A quarter fewer cells than run C left the route's memory about where it was.
