# Solver settings

Every deck includes spice/options.spice:

    .option klu rshunt=1e9 method=trap

and every transient gives a maximum step of 1 ps or less. Halving the step, the maximum step and the
tolerances (reltol 5e-4, chgtol 5e-15) moves the clock path by at most 0.35 ps (ff, ph 0) and the tt
lane's eye height by 0.72 %. The ff lane finds its operating point with this set.

## The 5 ps was a clock load, not the solver

The Lane document (section "Hand-set codes") reports two 260-bit tt runs at ph 10 with the same codes:
213 mV with the eye centre 1.4 ps after the sampling instants (sparse solver, rshunt 1e12) and 165 mV
with the centre 6.5 ps after them (KLU, rshunt 1e9). Commit 6a9371d, which switched the lane deck to
KLU, also removed cw_ck from the two slicer clocks in spice/rx.spice, where spice/ckrx.spice already
placed it. The first run had 8 fF on each slicer clock, the second 4 fF.

The same tt lane, 40 bits, with both settings and both versions of rx.spice (ckdly of the first lane):

| rx.spice | options | eye height | first sampling instant | eye centre after the instants |
|---|---|---|---|---|
| as now, cw_ck once | klu rshunt=1e9 | 197.19 mV | 3056.952 ps | 6.25 ps |
| as now | sparse rshunt=1e12 | 197.21 mV | 3056.954 ps | 6.25 ps |
| as now | klu rshunt=1e12 | 197.21 mV | 3056.954 ps | 6.25 ps |
| before 6a9371d, cw_ck twice | klu rshunt=1e9 | 223.24 mV | 3062.025 ps | 1.25 ps |
| before 6a9371d | sparse rshunt=1e12 | 223.25 mV | 3062.027 ps | 1.25 ps |

The solver moves the sampling instants by 2 fs. The second 4 fF moves them by 5.07 ps and the eye
centre from 6.25 to 1.25 ps, the shift between the two runs (the centre is found on a 0.25 ps grid).
The block bench below shows the same: 4 fF more on cko and ckbo delay the clock path by 5.07 ps. The
260-bit heights are lower than the 40-bit ones because a longer run meets more patterns.

## Block bench

benches/ckpath.sp drives the whole clock receiver (pad, ckterm, the hyb and rxamp copies with ckofs,
ckbuf, ckdly and the cw_ck routes) from the far clock's 50 ohm source (0.10/0.60 V, 20 ps ramps,
8 GHz) and loads cko and ckbo with the two slicers. It prints the delay from the source's mid crossing
to cko's rise at vdd/2, averaged over edges 6 to 9, at ph 0, 10, 32 and 63. For the study it ran at tt
with ph 10 alone and one setting changed at a time, on the ckdly of the first lane. The deck was
ngspice's batch run of the bench behind the tt header that dael.lane writes (own_header) and the
cells of `make netlists`; CPU times come from a shared machine and are a guide only.

| change from the reference | delay, ph 10 | change | CPU-s |
|---|---|---|---|
| reference: klu rshunt=1e9, step 0.25 ps, maximum step 1 ps | 100.465 ps | | 47 |
| sparse, rshunt=1e12 | 100.466 ps | +0.001 | 56 |
| klu, rshunt=1e12 | 100.466 ps | +0.001 | 55 |
| klu, no rshunt | 100.466 ps | +0.001 | 55 |
| sparse, no rshunt | 100.466 ps | +0.001 | 100 |
| reltol 5e-4 | 100.465 ps | 0 | 51 |
| trtol 1 | 100.465 ps | 0 | 58 |
| method gear | 101.036 ps | +0.571 | 61 |
| maximum step 0.5 ps, step 0.125 ps | 100.245 ps | -0.220 | 103 |
| the same and reltol 5e-4 | 100.245 ps | -0.220 | 87 |
| maximum step 0.625 ps, step 0.125 ps, reltol 5e-4 | 100.286 ps | -0.179 | 83 |
| maximum step 1.25 ps | 100.616 ps | +0.151 | 43 |
| maximum step 1.5 ps | 100.819 ps | +0.354 | 36 |
| maximum step 2 ps | 101.297 ps | +0.832 | 32 |
| maximum step 4 ps | 104.118 ps | +3.653 | 21 |
| maximum step 4 ps, trtol 1 | 103.910 ps | +3.445 | 26 |
| maximum step 4 ps, chgtol 1e-16 | 101.282 ps | +0.817 | 39 |
| maximum step 4 ps, chgtol 1e-17 | 100.348 ps | -0.117 | 80 |
| maximum step 4 ps, chgtol 1e-18 | 100.221 ps | -0.244 | 132 |
| maximum step 2 ps, chgtol 1e-17 | 100.343 ps | -0.122 | 74 |
| 4 fF more on cko and ckbo | 105.537 ps | +5.072 | 50 |

- The matrix solver and the shunt change nothing; KLU solves four to five times faster than the sparse
  solver in the lane (3.9-5.8 s against 19-27 s of solve time in a 40-bit run).
- reltol and trtol change nothing, because truncation error never shortens a step: the default chgtol,
  1e-14 C, is far above the charge on any node here (1 fF at 0.7 V is 7e-16 C), so the maximum step
  sets every step. The lane shows it too: 6793 time points in 5975 ps at 1 ps, 12815 at 0.5 ps.
- The error grows as the square of the maximum step, about 0.3 ps at 1 ps on this path, as
  trapezoidal integration should. Gear adds 0.57 ps.
- A smaller chgtol brings the error control in and lets the step grow between edges, but on a path
  that switches every 62.5 ps it costs more than a 1 ps step for the same accuracy.

## Choice and check

KLU with rshunt 1e9 (the ff operating point of the larger decks needs both, and neither moves a
figure), trapezoidal integration, the default tolerances and a 1 ps maximum step. The check, with the
binary-load ckdly and spice/options.spice, halving the step and the maximum step and adding
`.option reltol=5e-4 chgtol=5e-15` after the include:

| run | ph 0 | ph 10 | ph 32 | ph 63 |
|---|---|---|---|---|
| ckpath, tt, 1 ps | 88.085 ps | 101.273 ps | 131.646 ps | 174.604 ps |
| ckpath, tt, halved | 87.823 ps | 101.042 ps | 131.444 ps | 174.471 ps |
| ckpath, ff, 1 ps | 71.439 ps | 82.627 ps | 108.364 ps | 144.842 ps |
| ckpath, ff, halved | 71.091 ps | 82.307 ps | 108.104 ps | 144.671 ps |

The largest move is 0.35 ps (ff, ph 0). A 1.25 ps maximum step fails it: against 0.625 ps the ff path
at ph 0 moves by 0.53 ps (71.681 against 71.153 ps).

The tt lane, 40 bits, binary-load ckdly: 201.82 mV with the first sampling instant at 3057.760 ps at
1 ps; 200.36 mV (-0.72 %) and 3057.532 ps (-0.23 ps) halved (0.125 ps step, 0.5 ps maximum, reltol
5e-4, chgtol 5e-15). Both runs had 0 errors in 40 bits and an eye width of 0.856 UI. The same lane at
ff with 4 bits found its operating point and ran to the end (the 4 bits are too few for an eye); the
ckpath bench found its operating point at ff for all four codes.
