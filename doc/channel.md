# Package channel

The package channel is the project's own model of a 20 mm organic-package wire. It is not a
measured package, and we claim no compliance with any standard. One parameter file,
`channel/package.toml`, feeds both views of it. `dael/channel.py` builds an RLGC model in
scikit-rf and writes an ngspice ladder from the same values to `build/channel/package.spice`
(`make channel`). `tests/test_channel.py` holds the ladder to the model.

## Model

There are four lines of the same cross-section. Aggressor a, victim v and aggressor b lie side by
side: a-v and v-b are coupled, a-b are not. The forwarded-clock line ck stands alone. Per unit
length, for n coupled lines with adjacency matrix A:

- Z(f) = Zi(f) I + jω Lext (I + kL A), with skin impedance Zi(f) = sqrt(Rdc² + 2j Rs² f). This is
  Rdc at DC and (1 + j) Rs √f above the skin corner. The skin effect's internal inductance is part
  of Zi.
- Y(f) = jω C ε(f) (I − kC A), with C the Maxwell (total) capacitance. ε(f) is a Djordjevic-Sarkar
  permittivity normalised to its real part at 8 GHz: the loss tangent is constant between 0.1 GHz
  and 1 THz, so G ∝ f. Its real part falls with frequency, which causality requires.

Both terms are causal. A causal ladder cannot follow a model with a constant C and G = ωC tan δ in
phase, so we do not use that form. We solve the line as a chain matrix, T = expm([[0, Z], [Y, 0]] l) from its eigenvalues,
and convert it to S-parameters between 50 Ω ports. The result is a 2-port for ck and a 6-port
(na nv nb fa fv fb) for the coupled lines, both as scikit-rf Networks. The impedance and the delay
hold at 8 GHz: Lext is Z0·delay less the internal inductance at 8 GHz, and C is delay/Z0. The
conductor and dielectric terms start from the first-order shares (α = R/2Z0, α = ωC tan δ Z0/2).
Both are then scaled together until the ck line loses 5.000 dB at 8 GHz between 50 Ω ports.

| parameter (`channel/package.toml`) | value | derived (`python3 -m dael.channel summary`) |
|---|---|---|
| impedance, delay at 8 GHz | 50 Ω, 6.5 ps/mm | Lext 0.2908 nH/mm, C 0.1300 pF/mm |
| length | 20 mm | 130.0 ps at 8 GHz; 148 ps phase delay at 1 GHz, 126 ps at 16 GHz |
| loss at 8 GHz | 5.0 dB (3.0 conductor + 2.0 dielectric) | conductor alone 2.997 dB, dielectric alone 1.994 dB |
| DC resistance | 0.19 Ω/mm (skin corner near 0.1 GHz) | Rs 0.610 Ω/mm per √GHz |
| loss tangent band | 0.1 GHz – 1 THz | tan δ 0.0704 at 8 GHz |
| coupling to each neighbour | kL = kC = 0.035 | NEXT (kL + kC)/4 = 1.75 % |
| ladder | sections ≤ 0.5 mm, 4 skin cells, 4 dielectric branches, fitted 0.1–40 GHz | 40 sections of 0.5 mm |

The stated loss is large. At 8 GHz the skin effect's internal inductance is 10.5 % of the line's
inductance. Together with the dielectric's dispersion, this makes the delay fall from 148 ps at
1 GHz to 130 ps at 8 GHz. The line therefore spreads the pulse, and the loss alone does not tell
the whole effect.

## Ladder

`.subckt package na nv nb nck fa fv fb fck`: the near ends are at our die and the far ends at the
far die. Ground is node 0. No net is named `eq`. The elements are bench elements, so they carry no
rscale or cscale.

| port | line | end |
|---|---|---|
| na, nv, nb, nck | aggressor a, victim, aggressor b, clock | near (our die) |
| fa, fv, fb, fck | the same | far die |

Each of the 40 pi sections holds, for each line:

- a series arm: Lext·Δ, with K = 0.035 to each neighbour's Lext;
- four parallel R-L cells in series, which fit the skin impedance Zi(f) − Rdc with corners at
  0.39, 3.5, 19 and 191 GHz;
- Rdc·Δ.

Each node holds the ground capacitors C(1 − kC·neighbours)·Δ and the coupling capacitors kC·C·Δ
between a-v and v-b. Every one of these capacitors has four series R-C branches beside it, at
corners 0.67, 4.4, 19 and 97 GHz, so that every capacitance sees the same ε(f), as in a homogeneous
stripline. The end nodes carry half of each shunt.

A simplex search places the corners: it minimises the largest error of the whole line's
propagation, |Δ(γl)| = |γl|/2 · |ΔZ/Z|, over 0.1–40 GHz. Non-negative least squares sets the
branch values, with 8 GHz held tightly. The fits run each time the ladder is written, so nothing
fitted is stored.

## How well the ladder matches the model

These figures come from `python3 -m dael.channel summary` (ladder in ngspice-45, model in
scikit-rf; no corners, since the channel does not spread). The pulse is 1 V open circuit behind
50 Ω into nv, 1 UI (62.5 ps) between the 50 % points, and received at fv into 50 Ω. All other ports
end in 50 Ω. The model's waveform is the IFFT of S21 times the source spectrum / 2 (20 MHz grid to
200 GHz, 0.25 ps samples). The ladder's transient steps at most 0.25 ps.

| figure | ladder | model | test limit (`tests/test_channel.py`) |
|---|---|---|---|
| loss at 8 GHz, victim | 5.021 dB | 5.004 dB | 5.0 ± 0.25 dB |
| loss at 8 GHz, ck | 5.016 dB | 5.000 dB | 5.0 ± 0.25 dB |
| lossless delay, ck (AC phase at 1 GHz; the tests' lossless case, not in `summary`) | 130.00 ps | 130.00 ps | 130 ± 1 ps |
| pulse peak, 20 ps edges | 0.371 V at 198.5 ps | 0.375 V at 199.1 ps | peak ± 5 %, time ± 2 ps |
| pulse error, 20 ps edges | −1.07 % peak, −0.62 ps, RMS 0.30 % of peak (largest 1.7 %) over 0–1 ns | | RMS ≤ 3 % |
| pulse error, 10 ps edges (not a test) | −1.57 % peak, −2.19 ps, RMS 0.53 % | | |
| NEXT at nv, step into na (20 ps edge) | 1.668 % of the 0.5 V step | 1.650 % | 1.75 % ± 10 %; ladder against model ± 5 % |
| FEXT at fv, same step | 0.851 % | 0.830 % | ladder against model ± 0.1 points; below 1 % |

Ladder minus model for the victim's S21:

| frequency | 1 GHz | 4 GHz | 16 GHz | 24 GHz | 40 GHz |
|---|---|---|---|---|---|
| magnitude (dB) | −0.006 | −0.014 | −0.127 | −0.367 | −1.358 |
| phase (degrees) | 0.20 | −0.38 | −3.35 | −9.81 | −45.1 |

Above 16 GHz the error comes from the 0.5 mm sections, not from the fits. We compared
`insertion_loss_db` of the fitted line without sections (LadderLine in `dael/channel.py`) with the
model's at 0.1, 0.3, 1, 3, 8, 16 and 40 GHz: it stays within 0.06 dB at 0.1–0.3 GHz and within
0.03 dB from 1 to 40 GHz. A lumped section adds phase, 2 asin(ωτ/2) against ωτ with τ = 3.25 ps
(+2.9 % at 40 GHz), and loss in the same proportion. With 10 ps edges the pulse's peak is a sharp
corner, and the ladder rounds it 2.2 ps early. With the 20 ps edges of the bench the error is
0.6 ps. `doc/plots/channel_loss.png` (`python3 -m dael.channel plot`) shows |S21|, NEXT and FEXT
of the victim from 0 to 40 GHz for both views.

`python3 -m pytest tests/test_channel.py` ran 19 tests, all passed, in 14–29 s on this machine
(8 cores shared with other sessions). They check:

- that a missing or garbled parameter file fails;
- the chain-matrix S-parameters against scikit-rf's own DefinedGammaZ0 line;
- the loss split and the √f and f laws;
- the fits;
- the ladder's structure;
- the figures in the table above.

## Crosstalk: FEXT is not zero

With kL = kC the lossless lines have no FEXT (−330 dB in the model). The conductor loss changes
that. Zi is a property of each conductor, and the model gives it no mutual term, so the coupled
modes lose at different rates: the even mode by about (1 − k)·α and the odd mode by (1 + k)·α.
The FEXT is then about k·γc·l·S21, −40 dB at 8 GHz. The dielectric alone gives −72 dB. In time,
this is 0.83 % (model) and 0.85 % (ladder) of an aggressor's step, per neighbour, with 20 ps edges.

For the lane, the far-end neighbours swing 0.25 V on the line. That gives about ±2.1 mV of FEXT
per neighbour edge, about 8.5 mVpp at worst with both neighbours. The architecture budgets 2 mVpp.
In a real stripline the ground planes share part of the conductor loss, which would lower this
figure. A mutual resistance needs controlled sources or ideal transformers in the ladder, so we do
not model it. The figure above is therefore the pessimistic end.

## Cost

We measured the CPU time of a 300-bit transient of the ladder alone with
`python3 -m dael.channel cost`. Every line is driven: PRBS7 at our end, 0/0.7 V behind 50 Ω;
PRBS7 at the far end, 0.1/0.6 V behind 50 Ω; the far die's 8 GHz clock on fck. The run has 20 ps
edges, steps at most 0.5 ps, uses one ngspice thread, and ends at 18.75 ns.

| ladder | CPU for 300 bits | accuracy (`summary`) | command |
|---|---|---|---|
| 4 skin + 4 dielectric (this file) | 53.8 s (0.18 s/bit) lightly loaded; 88.7 s and 101.7 s at load average 7–9 | as above | `python3 -m dael.channel cost` |
| 3 + 3 | 77.2 s at load average 8, run beside the 101.7 s one (ratio 0.76); 15.2 s per 100 bits lightly loaded | loss 5.012 dB; S21 within 0.18 dB of the model to 16 GHz; pulse −1.38 %, −0.70 ps, RMS 0.41 % | `--parameters COPY cost` and `summary` on a copy of the file with 3 and 3 |
| 2 + 2 | 10.9 s per 100 bits lightly loaded | S21 off by 0.67 dB at 1 GHz and 0.33 dB at 16 GHz; pulse +1.79 %, RMS 1.43 %, largest 5.3 % | the same with 2 and 2 |

CPU time on this machine depends on the load from other sessions by up to a factor of two, so the
budget should use the lightly loaded figure with a margin: about 0.2–0.35 CPU-s a bit for the channel.

Time points stay at the maximum step (39 302 for 300 bits), and KLU and Sparse 1.3 cost about the
same. The cost scales with the element count: about 96 elements per section. We kept four branches
of each kind, because the skin fit then holds R(f) within 12 % across 0.1–40 GHz, against 23 % with
three. Three would save about a quarter of the channel's time, and every test limit still holds. The
change is one number each in `channel/package.toml`.

## Versions that did not work

- The first chain matrices used scipy's `expm` on the stacked 6×6 matrices. Under OpenBLAS's
  default threads, on this shared machine, one IFFT waveform of the 6-port took 38 s of wall time
  and 162 s of CPU. With one thread it took 0.9 s. We now take the exponential from the
  eigenvalues (the modes), which takes about 1 s with any thread count. DC is exact as I + G·l,
  since G is nilpotent when Y = 0.
- Making the coupling capacitors lossless, with dielectric branches on the ground capacitors only,
  saved 20 % of the run time (3 + 3 ladder, 100 bits). It moved the ladder's 8 GHz loss to 4.868 dB against a model whose
  whole capacitance matrix is lossy, so we dropped it.
- The peak-time error with 10 ps edges was 2.2 ps, above the 2 ps limit. The cause is the sections'
  cutoff near 98 GHz, which rounds the sharp peak. The test uses the bench's 20 ps edges, and the
  10 ps figure is reported above.
