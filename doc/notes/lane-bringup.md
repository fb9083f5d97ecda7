# Lane bring-up at tt: stand-ins swapped for transistors one block at a time

We closed the lane deck first on behavioural stand-ins, to prove the deck, the package ladder, the
PRBS7 comparison and the eye measurement, and then replaced one block at a time by its transistor
circuit, rerunning the tt lane after each swap. The stand-ins were development aids only. The lane
stand-in that the script's tests use is kept as a test case (tests/cases/standin_lane.spice). The
signed-off deck has none.

| step | transistor blocks | stand-ins | run | errors / bits | eye height | eye width |
|---|---|---|---|---|---|---|
| 1 | none | whole lane, lossless 130 ps lines | `python3 -m dael.lane --lane tests/cases/standin_lane.spice --package tests/cases/lossless_package.spice --bits 260` | 0 / 260 | 171 mV | 0.84 UI |
| 2 | none | whole lane, package ladder | the same with the package ladder, 130 bits | 14 / 130 | -147 mV | 0.48 UI |
| 3 | none | as 2, replica given the pad's time constant, clock delay 55 ps | the same | 0 / 130 | 284 mV | 0.72 UI |
| 4 | hyb, ofsdac, rxamp, both slicers (spice/rx.spice) | transmitter, clock receiver | lane deck with spice/rx.spice, 130 bits | 0 / 130 | 209 mV | 0.77 UI |
| 5 | as 4, and txmux, txseg, repload, pad (spice/tx.spice), zu = zd = 24 | clock receiver | lane deck with spice/tx.spice and spice/rx.spice, 130 bits | 0 / 130 | 231 mV | 0.83 UI |
| 6 | every block: as 5, and ckterm, ckbuf, ckdly with the hyb, ofsdac and rxamp copies (spice/ckrx.spice), ph = 0 | none | `python3 -m dael.lane`, 130 bits | 0 / 130 | 123 mV | 0.83 UI |
| 7 | every block, codes/tt.toml (ph = 10) | none | `make lane CORNER=tt`, 260 bits | 0 / 260 | 213 mV | 0.80 UI |
| 8 | every block, final cells, codes/tt.toml | none | sign-off bench lane at tt, 260 bits | 0 / 260 | 165 mV | 0.80 UI |

Step 2 failed twice over. The stand-in replica had no pad capacitance, so each own edge left a
spike of residual echo, and the stand-in clock delay had been set on the lossless line. The package
line delays low frequencies more than high ones (148 ps at 1 GHz against 130 ps at 8 GHz), so the
data eye arrives about half a UI later against the forwarded clock's fundamental than on a lossless
line. Both were fixed in the stand-in (step 3). The same dispersion is what the ph code of ckdly
takes up in the transistor lane.

Steps 1 to 7 ran with `.option rshunt=1e12` and ngspice's default solver. Step 8, the sign-off run, ran the same devices and codes with `.option klu rshunt=1e9` (below) and gave 165 mV with the eye centre 5 ps later than step 7. Which setting moves the clock path is not found yet.

Step 6 first failed in the script, not in the circuit: ngspice warned of a singular matrix at a
ckdly capacitor node while stepping gmin at the operating point, and the script took the warning
for an error and threw the finished run away. The script now voids a run on the same lines that
sign-off does (errors, aborts, time steps too small), and the warning is left to ngspice's own
gmin stepping. At ff the operating point then failed in the mux latch ("Timestep too small" at
xlane.xtx.xmux.latch_in_p); the deck now runs with `.option klu rshunt=1e9`, with which it converges.
