# Slicer: NAND SR latch too slow at ss

**What failed.** The first slicer put a plain cross-coupled NAND pair (2-fin devices) behind the
StrongARM outputs an and ap. At ss with ip - in = +-10 mV the falling q crossed vdd/2 70 ps after the
rising ck (44 ps for a rising q), against 50 ps (0.8 UI). At tt the same edge took 53 ps.

**Cause.** In a NAND latch only one output is driven by the StrongARM: the other follows through
the second NAND, so a falling q waits for qb to rise first and then for the series NMOS pair of its
own NAND. That is two gate delays plus a stacked pull-down, on top of the StrongARM's own decision
time (about 25 ps at ss).

**Fix.** Each StrongARM output now drives both outputs directly: an pulls q up through a PMOS and,
through a small inverter, pulls qb down through an NMOS (ap does the same for qb and q). A pair of
1-fin cross-coupled inverters only holds q/qb while an and ap are reset. Both q edges now come one
stage (rise) or two light stages (fall) after the decision: 45.8 ps at ss for +-5 mV (private run
at ss with the bench's clock, sources and loads, before the trim pair was added); the final slicer
takes 40.1 ps (doc/slicer.md).
