# ckofs: a range wider than a UI of skew

**What failed.** ckofs was first searched like the other knobs: the skew's sign at both ends of its
range, then bisection. The tt characterisation gives 1.44 ps of even/odd skew a ckofs code, so the ends
(+-63) move the skew by about 91 ps either way, and a clock-path skew sigma of 17.8 ps.

**Cause.** The skew is measured as the distance from the even slicer's crossing to the nearest crossing
of the odd slicer. Past half a UI (31 ps) the nearest odd crossing is the next one, and the skew reads
with the other sign, so both ends of the range can show one sign and the search fails, or a bisection
closes on a crossing a UI away, where each slicer still passes its own PRBS7 check.

**Fix.** ckofs starts at 0, where the skew is the lane's own, and moves by 16, 8, 4, 2 and 1 codes
towards zero skew, so that no step moves the skew by more than 23 ps at tt. The direction comes from a
register bit (CTRL[5]), since the skew's slope is a property of the circuit; a first version measured the
slope with an 8-code probe, and on lanes whose skew was within 8 codes of half a UI the probe read a skew
of the other sign and sent ckofs the wrong way. A lane whose skew needs more than 31 codes (45 ps,
2.5 sigma at tt) fails with CKOFS_END. The PRBS check also checks the interleaved word, which fails when
the odd slicer sits a UI away.

A lane whose true skew is past half a UI still trims to the wrong crossing. Its interleaved word is then
in error at every code of the centre scan, so such lanes jump 32 codes towards the other solution (the
skew read at ckofs 0 gives the direction) and are searched again by halving, once; at tt one UI of skew is
about 43 ckofs codes.

On a second tt characterisation, lanes with almost no skew ran to -31 (CKOFS_END). The crossings were
scanned within 16 codes of the even slicer's crossing, and the first step of 16 codes moved the odd
crossing about 17 ph codes, out of that scan, so the next skew was read from the wrong crossing. The scans
now reach 32 codes either side, more than half a UI plus a crossing at every corner.
