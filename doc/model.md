# Lane model and statistical eye

The model stands in for the transistor lane wherever a run is too long for ngspice: training, the
logic bench and the statistical eye. It is fed only by the block characterisation of the same corner
(`python3 -m dael.characterise`), one JSON file a corner, and by the package channel model. Every
error rate it gives is an estimate, with 0.5 mV rms Gaussian noise at the slicer input and 1 ps rms
random jitter on every sampling instant.

## Slicer input and decisions

We treat the lane as linear in its bits. A bit is a symbol of +1/2 or -1/2 about the middle of its
swing, and an end that holds mid sends 0. The slicer input at the instant of sample s is

    v(T_s) = Σ_m f_m p_far(T_s − m·UI) + Σ_m o_m p_echo(T_s − m·UI − t_of) + V_mid + V_hyb + V_ofs + V_drift + n_s

and the slicer decides 1 when v(T_s) exceeds its threshold V_slicer + V_trim. The terms are:

- f_m and o_m, the far and own symbols, launched at m·UI from their bench sources' edges, with the own
  end t_of (own-to-far) later;
- p_far, the far pulse with the own end sending, or the own-quiet pulse while the own end holds mid;
- p_echo, the echo pulse at the lane's eg and rc, interpolated linearly in each code;
- V_mid, the characterised slicer input with the own end at mid and the far end quiet;
- V_hyb, V_slicer, mismatch draws from the characterised sigmas (one draw a lane from its seed, none
  for an unseeded lane);
- V_ofs = ±ofs × ofsdac_step_v, a shift of the slicer input, sign reversed by ofs_s;
- V_trim = ±m × trim_step_v, a shift of the threshold, m the trim's bits 3..0 and bit 4 the sign;
- n_s, Gaussian noise.

The even slicer samples at T_s = s·UI + D and the odd one a UI later plus the skew S:

    D = delay(ph) + E(c) + (∂D/∂V)·ΔV + (∂D/∂T)·ΔT
    S = odd_minus_even + skew draw + K(c) + (∂S/∂V)·ΔV

with delay(ph) interpolated linearly between the characterised ph codes, and E(c) and K(c) the shifts of
the even edge and of the skew at the signed ckofs code c, interpolated between the codes -4, 0 and +4
and extended past them. Each ph code is characterised held from the operating point, as the lane holds
it (doc/notes/char-clock-switched-ph.md). `set_condition(vdd, temp)`
sets ΔV and ΔT against the corner's own supply and temperature, and V_drift follows the same slopes.
Random jitter enters to first order: each sample adds j_s·v′(T_s), with v′ built from the slopes of
the same pulses. Over ±1 ps the pulses are straight to within a fraction of the noise.

`LaneBank.receive` returns one 16-bit word a lane a cycle, bit 2j from the even slicer and 2j + 1
from the odd one. Its output lags the far data by a latency of `ahead + delay_bits` bits, where
`ahead` covers the clock path and `delay_bits` (even) is the word phase that the bench asks for.
The cursors of every slot are laid over the lane's bit history once per change of the codes that
move them (ph, ckofs, eg, rc, mid), so that a cycle costs one matrix product. A call for 32 lanes
takes about 0.35 ms on one core.

`ZcalModel` compares each driver leg with its target through a divider at vdd/2. The leg's
impedance comes from the characterised table, with conductance linear in code. The pull-up's target
is 50 Ω. The pull-down's target is the pull-up at a given code, or 50 Ω. The comparator offset is
drawn from the slicer sigma, because the comparator is a slicer. Chop swaps its inputs, so the
decision and the offset's sign both invert.

## Pulses

`dael/pulses.py` takes the characterised pulses and adds what the block benches do not give:

- The echo pulse is split at ±1 UI of its main cursor. Inside is the residual echo and outside is
  the round-trip reflection off the far end. The main cursor is the peak of the difference between the
  echo pulses at the two outermost eg codes, which is the replica's own pulse and carries no
  reflection.
- NEXT and FEXT of one neighbour come from the scikit-rf model of the coupled lines, with
  150 fF × cscale of pad at every port. A near neighbour drives vdd behind 50 Ω, a far one 0.5 V.
- The channel's far pulse at the pad is referred to the slicer input by the far gain, which is the
  characterised peak over the model's pad peak, and by the chain delay between the two peaks. NEXT
  and FEXT are referred the same way. The difference between the characterised far pulse and this
  referred pulse is what the receive chain adds (chain ISI).

## Statistical eye

At each sampling time t the cursors are read from the pulses. The far data's bit 0 is decided, so
its cursor is the main cursor c0 and all other far cursors are ISI. Own bits and both neighbours'
bits count as independent random symbols. The density of the sum of the cursors is built by
convolving their two-point densities on a 25 µV grid, the smallest first. A cursor between two
levels is split linearly, which keeps its mean. The variance that this split adds is taken off the
Gaussian noise that is convolved in next, so that the total variance stays exact. For a threshold y
the error rate is

    BER(t, y) = ½ P(X < y − c0/2) + ½ P(X > y + c0/2)

with both tails summed from their own ends. The map is then averaged over a Gaussian sampling
instant of 1 ps rms along t. Eye height is the extent in y of BER < 1e-12 at the lane's trained
instant, for each slicer. Eye width is the extent in t of BER < 1e-12 at the slicer's threshold. The
eye's figures are those of the worse slicer.

The trained instants and thresholds are those of the unseeded lane. The even instant is D, and the
odd one is a UI plus S later. Each threshold is V_trim − V_mid − V_ofs.

The own-to-far phase moves the echo and NEXT against the far data. The sweep takes 16 phases over
one UI with the trained codes held, ranks them by height and then width on a 0.5 ps time grid, and
recomputes the worst one on the 0.25 ps grid that every reported figure uses. At the worst phase
the closure of each impairment is the main cursor's own height less its height with that
impairment alone, both with noise and jitter.

| printed | meaning |
|---|---|
| `est_height_mv` | eye height at an estimated 1e-12, worst phase, worse slicer |
| `est_width_ui` | eye width at an estimated 1e-12, worst phase, worse slicer |
| `worst_own_to_far_ps` | the worst phase: own launch minus far launch |
| `closure_far_isi_mv` | far ISI as the channel gives it, referred by the far gain |
| `closure_chain_mv` | ISI that the receive chain adds to the far pulse |
| `closure_residual_echo_mv`, `closure_reflection_mv` | own echo within 1 UI of its main cursor, and the rest |
| `closure_next_mv`, `closure_fext_mv` | both neighbours |
| `closure_offset_mv` | twice the larger slicer threshold of the trained lane |
| `cpu_s` | CPU seconds of the bench and its children (bench `model` only) |

`make eye CORNER=ss` checks the corner, PDK_ROOT and the presence of the characterisation and
training before it builds anything. It then characterises the corner into build/eye/CORNER, trains
one lane without mismatch and writes `build/eye/contour_CORNER.png` and
`build/eye/bathtub_CORNER.png`. The bench `model` (`python3 -m dael.model_bench`) runs the same
steps into $SIGNOFF_DIR and prints the table above.

## Comparison with the transistor lane

`dael/compare.py` puts the transistor lane's own and far bits through the model of the unseeded
lane at its codes and samples it at the deck's own sampling instants. Each instant decides the far bit
whose far pulse is largest there.

| figure | definition |
|---|---|
| `model_eye_height_mv` | smallest model input over the ones less the largest over the zeros |
| `model_error_pct` | abs(model − transistors) / transistors, on the deck's eye height |
| `model_timing_error_ps` | mean of the deck's instants less the model's, slot by slot (D, plus a UI and S on odd slots) |
| `model_centre_error_ps` | the model's eye centre less the deck's, both against the deck's instants |

Neighbours enter only when their bits are passed. A deck eye that is shut, or fewer than two
instants, stops the comparison.

## Package length

The characterisation holds the package at its own length L0 (20 mm). `dael/lengths.py` moves a
characterisation to the same line cut to another length L, so that its loss scales with the length.
With P(f) = exp(-γ(f)·(L - L0)) of one line:

    far_L    = IFFT( FAR(f) · P(f) )                         both far pulses, once through the line
    echo_L   = (1 - w)·echo + IFFT( FFT(w·echo)(f) · P(f)² )  the round trip off the far end, twice
    delay_L  = delay(ph) + (L - L0)·τ                         the forwarded clock's line, τ at 8 GHz

w(t) rises from 0 to 1 as a raised cosine over the UI that ends half a UI before the round trip
arrives, 2·L0·τ after the echo's main cursor, so the near end's own echo stays where it is. NEXT and
FEXT come from the coupled lines at L. What the line does not move stays as characterised: the clock
receiver's delay at the clock's new swing, and the near end's echo tail in the last half UI before the
round trip, which moves with it. `make lengths` runs the model bench over 16 to 24 mm (doc/lengths.md).

## Assumptions

- The lane is linear in its bits and the pulses add. The large-signal hyb is held to that by taking
  the far pulse with the own end sending.
- PRBS7 is treated as random bits. Over a pulse longer than 7 UI, patterns count that PRBS7 never
  sends, so the statistical eye is pessimistic against a PRBS7 run.
- The driver codes zu and zd do not move the pulses. They are characterised at the codes the
  characterisation chose.
- Drift is linear in supply and temperature.
- The sweep holds the codes trained at one phase.
- NEXT and FEXT are referred to the slicer by one gain and one delay, not by the chain's response.

## Tests

`tests/test_lane_model.py`, `tests/test_stateye.py` and `tests/test_compare.py` use hand-built
parameters and pulses with known answers. They cover the latency and lag of far and own bits, the sign
of every code, noise and jitter against the normal distribution, the statistical height and width
against closed forms, the phase at which an echo lands, the worst picked in both orders, and
missing or garbled inputs.

## Results

The sign-off bench model in `.ci/run` on a fresh clone of commit 5ae266d (characterise, train one
unseeded lane, sweep the own-to-far phase over 1 UI in 16 steps, closures at the worst phase). All
figures are estimates at 1e-12 with 0.5 mV rms noise and 1 ps rms random jitter.

| corner | height | width | worst own-to-far | far ISI | chain | residual echo | reflection | NEXT | FEXT | offset | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 103.5 mV | 0.512 UI | 3.9 ps | 99.8 | 26.7 | 15.4 | 33.4 | 31.6 | 4.6 | 8.2 | 482 s |
| ss | 66.6 mV | 0.493 UI | 58.6 ps | 101.0 | 35.5 | 10.0 | 24.6 | 27.4 | 6.0 | 4.3 | 465 s |
| ff | 75.3 mV | 0.541 UI | 0 ps | 96.7 | 20.6 | 24.7 | 35.2 | 32.7 | 6.9 | 3.2 | 473 s |

The closures are in mV at the slicer input, each impairment alone against the far main cursor alone.
The transistor lane at the same corners agrees with the model's eye height on the deck's own bits
within 0.5 to 16 % (doc/lane.md).
