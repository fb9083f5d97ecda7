# Echo pulse baseline at ss

The model bench at ss first gave an estimated eye of 0 mV and 0.16 UI at the worst own-to-far phase,
with 155 mV of closure booked to the round-trip reflection (`python3 -m dael.model_bench --corner
ss`, commit 3b1a1b7). The echo pulse held a residue at the own clock's edges, every 2 UI, that did not
decay: -28 to -33 mV from UI 6 to the end of the 12 UI record when sampled at the own edges, and
-6 to -9 mV mid-UI. A pulse that does not decay is no response to one bit.

Cause: the echo was taken as the run with the own bit less the 2 UI before the bit, repeated. The own
clock starts with the run, and the decks switch eg and rc 5 ps in, so the circuit was still settling
when the bit came 4 UI in. At ss the settling is slow enough that the repeated baseline missed it by
tens of mV at the own edges.

Fix: each echo run has a twin with the bit low, the same codes, clock and code switch, and the echo
is their difference (`echo_from` in dael/characterise.py). The same model bench at ss then gave an
estimated 66.6 mV and 0.49 UI, with 24.6 mV of reflection (commit e7bc869). It costs one more run of
each echo deck, about 70 CPU-s a corner.
