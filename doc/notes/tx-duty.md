# tx: y edges and duty of the first mux and predriver sizes

All runs here are private prototype decks: a plain-SPICE copy of txmux and txseg with the sizes as
parameters, the same tx wiring, kit inverters as drivers, 50 ohm to 0.35 V at the pad and the clock
pattern of benches/txedge.sp (d0 = 1, d1 = 0), zu = zd = 24, rc = 1. The final figures are in
doc/tx.md from `signoff sim signoff/dael.toml txedge`.

**First version (failed).** Output buffer 4/3, 16/12, 64/48 fins (pmos/nmos), mux stacks 2/2 fins,
predriver static nmos 1 fin: y rise 15.8 ps and fall 16.2 ps at tt (limit 15 ps), y duty error
+2.2 ps (limit 2 ps). Cause: y carries 155 segment units, about 90 fF, and the last stage was too
small for it.

**Second version (failed).** Last stages 20/15 and 80/70 fins: y edges 12.9/11.4 ps, y duty +0.7 ps,
but the pad duty was -1.2 ps, 2 ps away from y's. Cause: in the segment the pull-up turns on through
the predriver's two 1-fin series nmos, the pull-down through two 2-fin series pmos, so the pad's
rising edge came late. Fix: the rail-side (static enable) nmos of that stack to 2 fins; it adds
nothing to y's load. Pad duty -0.01 ps at tt. Making the enable pmos of the other stack 1 fin did
as much but moved the duty +2.3 ps, one fin being a coarse step.

**Third version (failed).** Buffer 6/4, 26/18, 110/80 fins for faster ss edges: y duty +3.2 ps at tt
and +5.8 ps at ss. Cause: one fin in the first buffer stage moves the duty by about 2.5 ps, and the
rising and falling paths do not load nmos and pmos alike, so the duty also moves with the corner.
Fix by a sweep of the mux pmos (2 or 3 fins) and the first and last stages, each candidate at tt and
ss: mux stacks 3 (pmos) / 2 (nmos) fins, buffer 6/4, 24/18, 100/75. Prototype: y duty -0.30 ps (tt),
+0.59 ps (ss), -0.66 ps (ff); y edges 10.6/10.6 ps (tt), 15.6/14.7 ps (ss), 8.2/8.5 ps (ff).

The y duty error includes the bench clock's own error, -0.78 ps at tt (an INVx4 driven by a
symmetric 15 ps ramp), which txedge prints beside it as clock_duty_error_ps.
