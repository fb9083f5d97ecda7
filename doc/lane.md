# Lane

The lane deck joins one end of Dael in transistors to a bench far end through the package channel.
`python3 -m dael.lane` writes the deck, runs it in ngspice, and checks the received bits. The sign-off
bench `lane` runs the same script through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, and `make lane`
runs it outside sign-off with the same models, corner settings and cell netlists.

## Deck

| part | what it is |
|---|---|
| lane | spice/lane.spice: tx (txmux, five main and five quarter-scale replica segments, repload, data pad), rx (hyb, ofsdac, rxamp, slicer even, slicer odd), ckrx (clock pad, ckterm, hyb and rxamp copies, ckofs, ckbuf, ckdly) |
| own data | PRBS7 (seed own_data) split into d0 (even bits) and d1 (odd bits) at 8 Gb/s, 8 GHz ck and ckb, each through an INVx4 kit inverter on a separate bench supply, 15 ps input ramps |
| package | build/channel/package.spice: victim, two coupled neighbours, uncoupled clock line, 20 mm |
| far end | 50 ohm Thevenin source, 0.10 / 0.60 V open circuit, linear 20 ps ramps, PRBS7 (seed far_data); its forwarded 8 GHz clock on the clock line, edge-aligned with its data |
| neighbours | at our end 0 / 0.7 V behind 50 ohm, at the far end 0.10 / 0.60 V behind 50 ohm, each with its own PRBS7 seed (near_aggressor_a, near_aggressor_b, far_aggressor_a, far_aggressor_b) |
| supplies | the lane's own `vdd` source; bench inverters on `vbench` |
| codes | codes/CORNER.toml, each code pin tied to the lane's vdd or ground |

The seeds are named in dael/prbs.py. The deck sets `.option klu rshunt=1e9`, since the operating
point at ff does not converge in the mux latch without them.

## Checking

After 3 ns of settling, each rising edge of the even and odd slicer clocks (cke, cko at vdd/2) is a
sampling instant. The instants must alternate one UI apart, or the run fails. The decision is the
slicer's q read 1.6 UI after its instant. The decisions are aligned to the far end's PRBS7 over all
127 lags, and the errors are counted at the best lag, so a stuck or inverted lane shows about half
its bits in error. The figures:

- `errors`, `bits`: decisions that differ from what the far end sent, and how many were compared.
- `eye_height_mv`: at each instant, the smallest slicer-input differential voltage (rxamp output)
  over the checked ones less the largest over the checked zeros.
- `eye_width_ui`: the widest span of sampling offsets, within 1 UI either side of the instants, over
  which every checked one stays above zero and every zero below. `eye_centre_ps` is that span's
  centre, which we used to set ph by hand.
- `energy_pj_per_bit`: the mean power of the lane's own vdd source over the checked window,
  divided by 16 Gb/s. Bench inverters are on their own supply.
- `own_skew_ps`: the delay of the own data and clock against the far end's.

## Sign-off runs

`.ci/run` in a fresh clone with an empty HOME ran the bench lane at each corner, 260 bits each, with
codes/CORNER.toml:

| corner | errors / bits | eye height | eye width | eye centre after the instants | energy |
|---|---|---|---|---|---|
| tt | 0 / 260 | 165 mV | 0.80 UI | 6.5 ps | 0.550 pJ/bit |
| ss | 0 / 260 | 140 mV | 0.50 UI | -3.8 ps | 0.434 pJ/bit |
| ff | 0 / 260 | 172 mV | 0.52 UI | 1.0 ps | 0.757 pJ/bit |

The eye plots doc/plots/eye_tt.png and eye_ss.png are drawn from these runs' waveforms. A lane run
takes about 20 to 25 CPU-minutes at 260 bits on this machine, far more than the one CPU-second a
bit that the plan assumed.

## Hand-set codes

Until the bring-up logic trains them on the model, the codes are set by hand for each corner in
codes/CORNER.toml (a pending row says so).

| code | tt | ss | ff | chosen by |
|---|---|---|---|---|
| zu, zd | 24, 25 | 30, 30 | 20, 20 | impedance sweeps of bench txz at each corner, the codes nearest 50 ohm (doc/notes/tx-codes-tt.md, doc/tx.md) |
| rc | 1 | 0 | 3 | bench reptau, replica and pad time constants matched (doc/tx.md) |
| eg | 16 | 16 | 16 | nominal: the replica side equals the pad side device for device (doc/rx.md) |
| ofs, trim_even, trim_odd, ckofs | 0 | 0 | 0 | the deck has no mismatch, so nothing is left to trim |
| ph | 10 | 35 | 32 | lane runs of 130 bits at tt (ph = 0, 32), ss (ph = 10, 26) and ff (ph = 10, 32): each run prints the eye centre against the sampling instants, and ph moves it by the ckdly step |
| mid | 0 (1 when quiet) | | | |

The ph sweep at tt, on the transistor lane with 130 bits: at ph = 0 the eye centre lay 14.1 ps after
the sampling instants (0 errors, 123 mV), at ph = 32 it lay 34.4 ps after them modulo a UI (4 errors).
We took ph = 10, and the 260-bit run at ph = 10 put the centre 1.4 ps after the instants. That run
used `.option rshunt=1e12` without KLU, as the deck then did. The deck now runs KLU with
rshunt=1e9, which the ff operating point needs, and the sign-off run at tt, with the same devices
and codes, gives 165 mV with the centre 6.5 ps after the instants. We have not found which of the
two settings moves the clock path by 5 ps, so it stays on the pending list (lane_solver_settings).
The ss runs at ph = 10 and the tt runs at ph = 0 and 32 used the old setting too; the ss run at
ph = 26 and the ff runs used the new one.

| corner | ph | errors / bits | eye height | eye width | eye centre after the instants |
|---|---|---|---|---|---|
| tt | 0 | 0 / 130 | 123 mV | 0.83 UI | 14.1 ps |
| tt | 32 | 4 / 130 | -126 mV | 0.83 UI | 34.4 ps (a UI off) |
| tt | 10 | 0 / 260 | 213 mV | 0.80 UI | 1.4 ps (rshunt 1e12, no KLU) |
| ss | 10 | 4 / 130 | -124 mV | 0.62 UI | 30.5 ps |
| ss | 26 | 0 / 130 | 87 mV | 0.62 UI | 10.8 ps |
| ff | 10 | 0 / 130 | -37 mV | 0.60 UI | 24.4 ps |
| ff | 32 | 0 / 130 | 177 mV | 0.60 UI | -0.6 ps |

At ss the two runs give 1.23 ps a code, so we set ph = 35 there. The ph = 35 run at ss is the
sign-off run itself, which put the centre 3.8 ps before the instants. Each row above is `python3 -m dael.lane --corner C --bits N` with codes/C.toml at
that ph. The tt ph = 0 and 32 runs were made before the ss and ff codes existed, with zu = zd = 24.

## Eye budget at tt

`make budget CORNER=tt` runs the transistor lane three more times with 130 bits, each with one
impairment alone, and the others held quiet (a quiet far end or neighbour holds the middle of its
swing; a quiet own end holds mid). The far end's forwarded clock always runs. An impairment's eye
closure is the spread of the slicer input over the sampling instants.

| run | what sends | figure at the slicer input |
|---|---|---|
| far end alone | far end | eye height 341 mV, width 0.87 UI, 0 errors in 130 bits |
| own echo alone | own end | closure 59 mV |
| neighbours alone | both neighbours, both ends | closure 67 mV |
| all together (sign-off bench lane at tt, 260 bits) | everything | eye height 165 mV, width 0.80 UI |

The three runs were made in a fresh clone of commit 53122c6, the one that CI signed off (KLU,
rshunt 1e9); an earlier run of the same target gave the same figures to the last digit. The
closures leave 341 - 59 - 67 = 215 mV, 50 mV more than the sign-off run with everything sending.
Two causes are likely and we have not separated them: the single-impairment runs check 130 bits,
so they see fewer patterns than the 260-bit run, and the hyb's gain falls while the own signal sits
at a level (doc/rx.md), so the far eye shrinks when the own end sends. The neighbours close the
eye more than the residual echo at tt. The package ladder gives 1.67 % NEXT and also 0.85 % FEXT
per neighbour, where the plan assumed none (doc/channel.md).

## Own-to-far phase

The own transmitter's clock and the far die's data have no fixed phase in use. The deck delays the
own data and clock by `--own-skew-ps` (0 by default, printed as own_skew_ps). One more run at tt
shows that the phase moves the eye: with the own end half a UI later (`python3 -m dael.lane --corner
tt --bits 130 --own-skew-ps 31.25`, KLU) the lane had 0 errors in 130 bits, an eye of 180 mV and
0.82 UI, and its centre 5.5 ps after the instants. The sign-off run at 0 ps (260 bits, the same
settings) gave 165 mV and 0.80 UI with the centre at 6.5 ps. The two runs compare different numbers
of bits, so neither phase is known to be the worse, and the sign-off lane runs at 0 ps. A sweep
over a whole UI at each corner belongs in the model, which is not built yet, so this stays on the
pending list.
