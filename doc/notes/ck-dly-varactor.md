# ck: varactor-loaded delay line too slow at ss

**What failed.** The first ckdly loaded each of 7 inverter nodes (2-fin inverters) with binary-weighted
MOS varactors whose sources and drains sat on the control lines (NMOS on ph_bar, PMOS on ph), five bits.
At ff it met R2 (span 73.7 ps, steps 2.05-2.53 ps), but at ss the delay rose only to code 9 and then
fell (172.7 ps at code 9, 163.6 ps at code 13); the last node swung only 0.00-0.55 V, and from code 14 no
cko edge came out at all. Exploratory runs, not kept (a private copy of the line driven by kit inverters,
6 fF loads).

**Cause.** An idle varactor still loads its node with its gate overlap capacitance (0.023 fF a fin
against 0.035-0.045 fF more when on), so about 0.8 of the switched range loads the line at every code.
The code-0 delay was already 158 ps at ss, 22 ps a stage, and each node's edge grew longer than the
62.5 ps half period as the code rose. More stages would have needed about 17 to stay under 18 ps a
stage at ss.

**Fix.** A unit behind a switch: an NMOS switch from the node to a private net that carries a PMOS
gate capacitor, and a 1-fin PMOS tie that holds the idle net at vdd. An idle unit loads the node with
the switch's drain overlap alone (0.1-0.2 of its switched range), so 12 stages of 6-fin inverters
carry the whole range at about 15 ps a stage at ss (code 63) with full swing.
