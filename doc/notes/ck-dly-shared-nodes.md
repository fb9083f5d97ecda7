# ck: loads of different bits on one node break the steps at the bit boundaries

**What failed.** A line with bit 5 as 8 loads of 4 units on nodes 1 to 8, bit 4 as 4 loads of 4 on
nodes 9 to 12, bit 3 as 4 loads of 2 on the bit-4 nodes and bits 2 to 0 on bit-5 nodes (206 devices)
gave a step of 3.08 ps from code 23 to 24 at ss, over the 3 ps limit, and 0.32 ps from 39 to 40 at ff,
while the steps at 15 to 16 and 31 to 32 looked right. Full 64-code sweeps at ss and ff, not kept.

**Cause.** A node's delay grows faster than linearly with its load: a unit added to a node that
already carries 4 units adds about 10 % more than one added to an empty node. Where two bits share a
node, turning both on adds more than the two alone. Bit 3 on the bit-4 nodes made bit 3 strong in
every code with bit 4 on (23 to 24, 55 to 56), and bits 2 to 0 on the bit-5 nodes made them strong in
every code with bit 5 on (39 to 40).

**Fix.** Each large bit has nodes of its own: bit 5 on nodes 1 to 6, bit 4 on 7 to 10, bit 3 on 11 and
12. Only small loads share a node: bit 2 with bit 3, bit 1 with bit 5 and bit 0 with bit 4. Bit 5's
loads of 6 units are one fin smaller than 6 units, since a unit adds more on a node of 6 than on one
of 4; the first pair of bit 4 and both of bit 3 are one fin under 4 units, which brings the steps into
bits 3 and 4 into line with the others at ss. Full sweeps: steps 1.11-2.01 ps at tt, 1.48-2.35 at ss,
0.90-1.80 at ff (doc/ckrx.md).
