# Characterisation

The lane model is fed only by block simulations of its own corner. `python3 -m dael.characterise`
runs short ngspice benches of the transistor lane's blocks and writes one JSON file of parameters a
corner: the far pulse with the own end quiet and sending, the echo pulse against eg and rc, the offset
DAC and trim steps, the clock path's delay against ph, the slopes of delay and offset against supply
and temperature, the mismatch sigmas, and the driver impedance against code. Every bench takes its
circuit from the lane's own level files (spice/tx.spice, rx.spice, ckrx.spice, lane.spice) and the
cells as built, so a change there reaches the parameters without an edit here.

## Running it

    python3 -m dael.characterise --corner tt --out DIR

writes DIR/params.json and prints `cpu_s`, the CPU seconds of the script and every ngspice run it
started. Each deck runs in a folder of its own under DIR/decks with its log and its CPU seconds
(`cpu_s`); DIR/decks/cpu.txt lists them. `--json PATH` writes the parameters to PATH instead (the decks
then go beside it), as the model bench calls it.

Inside sign-off the decks include `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, the corner's supply,
temperature, rscale and cscale come from the SIGNOFF_ variables, and the folder defaults to
`$SIGNOFF_DIR`. Outside it, the script writes its own header and cell netlist as dael/lane.py does.
Every deck includes spice/options.spice by path (`.option klu rshunt=1e9` while that file is
absent) and takes its transient step and maximum step from dael/lane.py, so the characterisation
solves as the lane deck does. At most two ngspice runs go at once. An ngspice error (as the lane deck
reads them), a missing output file or an unreadable value stops the script with exit 1 and no
params.json.

## Benches

| bench | circuit | run | gives |
|---|---|---|---|
| zcal | the transmitter's elements on the pad (main segments, pad cell, wire), data input at a rail, 50 ohm to a line source | one transient: zu = zd over every code in Gray order, the line at 0.30 and 0.40 V for each | `zcal`; the codes nearest 50 ohm, which every other bench holds |
| bootstraps | data path at DC: transmitter, receive chain, package DC resistance, far end quiet, own end at mid or holding 0 | operating point from scratch | nodesets for the later data path decks |
| static | as the bootstrap, own end at mid | operating points at the corner, at 0.665 and 0.735 V, at 0 and 105 C | `mid_offset_v`, `drift.hyb_offset_v_per_v`, `drift.hyb_offset_v_per_c` |
| receiver | receive chain alone, pad and rep held at their levels in the data path | operating points: ofs at a quarter and at full code, sign 0, and a quarter with sign 1; 12 mV on each transistor of the hyb, offset DAC and rxamp | `ofsdac_step_v`, `ofs_range_v`, `sigma.hyb_v` |
| far quiet | data path with the package and quiet neighbours, own end at mid, own clock held | far source low-high-low from 1 UI, 13 UI | `far_pulse.own_quiet` |
| far sending | as far quiet, own PRBS7 with its clock running | far source at mid with one UI high, and with one UI low, 13 UI each | `far_pulse.own_sending` |
| echo | as far quiet, far end at mid, own clock running | one own bit on d0 at 4 UI: eg 8 and 24 by rc 0 and 7 | `echo_pulse` |
| slicer | rxamp and both slicers as in rx, the rxamp's inputs held at the hyb output's level | bisections of the even slicer's threshold at trim 0 and at full magnitude; operating points with 12 mV on each other transistor | `trim_step_v`, `sigma.slicer_v` |
| clock phase | far clock behind 50 ohm through the package's clock line, ckrx, both slicers | one transient a code: ph 0, 21, 42 and 63, each held from its operating point, measured on the third rising edge | `clock.ph`, `clock.delay_ps`, `clock.odd_minus_even_ps`; the slopes at the ckbuf input |
| clock offset | as clock phase at ph 21 | one transient: ckofs +4 held, switched to -4 after the third rising edge; set against the ph 21 run on the third and sixth edges | `clock.ckofs_code`, `clock.ckofs_even_ps`, `clock.ckofs_skew_ps`, `clock.ckofs_skew_ps_per_code` |
| clock drift | as clock phase at ph 21 | one transient at each of 0.665 and 0.735 V (the corner's temperature) and 0 and 105 C (its supply); the point at the corner's own supply and temperature is the ph 21 run | `drift.delay_ps_per_v`, `drift.delay_ps_per_c`, `drift.odd_minus_even_ps_per_v` |
| clock DC | ckrx up to the ckbuf input, far clock at its mid level, package DC resistance | operating points: 12 mV on each transistor of the hyb copy, ckofs and rxamp copy | `sigma.clock_skew_ps` |

Own data and clocks come from kit INVx4 inverters on a bench supply, the far end and the quiet lines
from 50 ohm Thevenin sources, as in the lane deck. The data path benches hold the slicers as the rxac
bench does, the even one evaluating (cke high) and the odd one resetting (cko low), so the slicer
inputs see their load without kickback. The echo decks start at eg 16 and the middle rc, where the
bootstrap's nodesets hold, and switch to their own codes 5 ps in.

## Conventions

| field | definition |
|---|---|
| far_pulse.own_quiet | slicer input (slice_p - slice_n) less its operating point value, from the start of the far source's rising edge |
| far_pulse.own_sending | the run with the high UI less the run with the low UI, the same own PRBS7 in both: a 0.50 V low-high pulse about the far mid level while the own end swings |
| far_gain | the peak of each far pulse |
| echo_pulse.pulse[eg][rc] | slicer input from the start of the own bit's bench edge on d0, less the same run with the bit low |
| ofsdac_step_v | slicer-input shift per ofs code at a quarter of full code, ofs_s = 0; ofs_s = 1 is checked to reverse it |
| ofs_range_v | slicer-input shift at full code, ofs_s = 0; the rxamp compresses it, so it is smaller than 63 steps |
| trim_step_v | threshold shift per magnitude code, sign bit 0, from code 0 to full magnitude |
| clock.delay_ps | far clock rising edge (start of its ramp) to cke at vdd/2, package included, ckofs 0 |
| clock.ckofs_even_ps, ckofs_skew_ps | the shift of the cke edge and of odd_minus_even at each signed ckofs code of clock.ckofs_code; the model interpolates between them and extends past them |
| clock.ckofs_skew_ps_per_code | the mean skew step between -4 and +4, for the documents and the offset bench |
| package_mm | the package's length in channel/package.toml, which every data path and clock deck includes |
| zcal | dV/dI at the pad between the line at 0.30 and 0.40 V; z_up holding 1, z_down holding 0 |
| bench_codes | the codes the benches held (zu and zd nearest 50 ohm, eg 16, rc in the middle, nothing trimmed) |

Arrays run every `dt_ps` (1 ps) for 12 UI from their origin. The echo is simulated to the end at eg 8,
rc 0 only; the other three stop 5 UI after the bit and carry on with that run's tail: past 4 UI they
differ by under 0.15 mV (eg 8, rc 0 against eg 24, rc 7 at tt), since eg and rc act only on the
replica, which has settled by then. The model interpolates linearly in eg and rc between the grid
points and extends past them.

## How the sigmas are referred

Every sigma is for a 12 mV sigma threshold shift on every transistor, the specification's mismatch,
applied one transistor at a time with the instance parameter DELVTRAND and summed in quadrature.

- `hyb_v`: each transistor of the hyb, the offset DAC (code 0) and the rxamp, shifted by 12 mV at an
  operating point of the receive chain, moves the slicer input by its small-signal gain times 12 mV;
  the sigma is the root sum of squares. The transmitter's and the replica load's mismatch is left out.
- `slicer_v`: the input pair refers one to one. The trim pair refers through the trim gain, the
  threshold change per volt between the trim pair's gate nets, taken from the two bisected thresholds
  and those nets' voltages there (0.72 at tt). Every other transistor is shifted at an operating point
  (clock low), and refers through the same gain by its change of the trim gate difference; that
  covers the trim decoder and the reference exactly. The latch, reset, tail and output transistors,
  whose effect only shows in a decision, are left out (a bisection gave 0.47 for one keeper of the
  output latch, doc/notes/char-slicer-sigma.md), so `slicer_v` is low by their share.
- `clock_skew_ps`: the sigma of the offset at the ckbuf input, found as for `hyb_v` on the clock path's
  hyb copy, ckofs and rxamp copy, times the skew per volt there. An offset d at the ckbuf input moves
  the cke edge by -d/s_rise and the cko edge by -d/s_fall, where s_rise and s_fall are the slopes of
  the ckbuf input at its zero crossings in the phase run; odd_minus_even moves by d (1/s_rise -
  1/s_fall). The same factor turns ckofs volts per code into `ckofs_skew_ps_per_code`. Mismatch in
  ckbuf and ckdly is left out.

## What is approximated

- The slicers are held still in the data path benches, so the pulses carry no kickback.
- `own_sending` is a difference about the far mid level, not about the far low level as `own_quiet`.
- One pulse serves both slicers: the echo bit goes on d0 (even); the odd bit's path through the
  retiming latch is not characterised apart.
- Pulses stop at 12 UI; their tails there are 1 to 2 mV and still falling.
- The supply and temperature slopes come from the first edge after the far clock starts, within 5 %
  of the settled slopes at tt (doc/notes/char-clock-startup.md), at ph 21 only.
- The delay and the split come from the third edge after the far clock starts. At ss the delay there
  is 0.5 to 0.75 ps later and the split 1.0 to 1.3 ps shorter than on a clock that has run for 2 ns;
  in the mean of the two slicers the two cancel to 0.1 ps (doc/notes/char-clock-switched-ph.md).
- ckofs shifts are taken at ph 21 alone and at +-4 codes; the model extends them in a straight line
  past 4 codes, where the step grows (doc/notes/logic-ckofs-gain.md).
- The impedance bench drives the segments' data input from a bench source at a rail, and holds the
  weakest codes longer (doc/notes/char-zcal-sweep.md).
- Operating point decks put the package's DC resistance in place of the package.

## Results

`python3 -m dael.characterise --corner C --out /tmp/run-char/C` in the working tree of this change
(uncommitted), one run a corner, on a shared 8-core machine.

| figure | tt | ss | ff |
|---|---|---|---|
| zu, zd (nearest 50 ohm) | 24, 25 | 30, 30 | 20, 20 |
| z_up, z_down at those codes (ohm) | 49.7, 49.2 | 49.8, 50.3 | 49.0, 51.1 |
| far gain, own quiet (mV) | 460.3 | 427.1 | 453.4 |
| far gain, own sending (mV) | 318.6 | 287.7 | 301.1 |
| ofsdac_step_v (mV a code) | -9.72 | -10.39 | -9.52 |
| ofs_range_v (mV) | -353.2 | -358.8 | -344.3 |
| trim_step_v (mV a code) | -4.18 | -3.99 | -4.26 |
| mid_offset_v (mV) | -0.10 | 26.93 | -25.95 |
| delay at ph 0 / 21 / 42 / 63 (ps) | 232.1 / 259.4 / 287.2 / 317.8 | 259.8 / 295.7 / 321.0 / 370.0 | 216.2 / 239.1 / 264.4 / 289.3 |
| odd_minus_even_ps | -0.76 | 5.55 | -5.51 |
| ckofs_skew_ps_per_code | -1.44 | -1.78 | -1.47 |
| delay_ps_per_v | -102.5 | -123.6 | -77.1 |
| delay_ps_per_c | 0.112 | 0.129 | 0.098 |
| hyb_offset_v_per_v (mV/V) | -824.8 | -740.2 | -822.0 |
| hyb_offset_v_per_c (mV/C) | -0.002 | -0.048 | 0.038 |
| odd_minus_even_ps_per_v | -140.1 | -154.8 | -131.7 |
| sigma.hyb_v (mV) | 119.6 | 109.7 | 115.7 |
| sigma.slicer_v (mV) | 21.0 | 21.0 | 20.7 |
| sigma.clock_skew_ps | 17.8 | 18.8 | 17.8 |

The echo at eg 16 (halfway between the eg 8 and 24 runs), sampled mid-UI from the bit's edge, in mV.
These figures come from the runs above, which took the echo against a baseline repeated from the 2 UI
before the bit. The echo is now the run with the bit less a twin run without it
(doc/notes/char-echo-baseline.md), and the table was not rerun since; at ss the later cursors of the
old method carried the residue that the note describes.

| corner, rc | UI 0 | UI 1 | UI 2 | UI 3 | UI 4 | UI 5 |
|---|---|---|---|---|---|---|
| tt, rc 0 | -0.6 | 6.2 | 13.0 | 9.7 | 7.8 | 5.1 |
| tt, rc 7 | -0.6 | 23.3 | 3.6 | 9.6 | 7.8 | 5.1 |
| ss, rc 0 | -3.4 | -32.7 | 17.2 | 7.9 | 3.8 | 5.7 |
| ss, rc 7 | -3.4 | 28.2 | -32.3 | 7.3 | 3.7 | 5.7 |
| ff, rc 0 | -0.2 | 66.3 | 11.1 | 9.4 | 7.8 | 3.3 |
| ff, rc 7 | -0.2 | 67.7 | 10.1 | 9.4 | 7.8 | 3.3 |

From UI 3 on the echo no longer depends on eg or rc: it is the pad's own tail and, near UI 5 to 7, the
round trip off the far end. At ff the UI 1 cursor stays at 66 mV for both rc codes, so eg must rise
above 16 there (the eg 24 run gives -74 mV).

### Clock path held at each code

`python3 -m dael.characterise --corner C --out build/e6_char2/C` on commit 72f4c1f with the change of
doc/notes/char-clock-switched-ph.md uncommitted, one run a corner, on a shared 8-core machine. These
replace the clock rows of the table above.

| figure | tt | ss | ff |
|---|---|---|---|
| delay at ph 0 / 21 / 42 / 63 (ps) | 232.4 / 260.7 / 289.6 / 319.0 | 260.1 / 297.0 / 333.9 / 371.7 | 216.5 / 240.5 / 265.0 / 290.0 |
| odd_minus_even_ps | -0.75 | 5.70 | -5.56 |
| ckofs_even_ps at -4 / +4 | -2.45 / 4.13 | -3.64 / 4.84 | -2.91 / 4.86 |
| ckofs_skew_ps at -4 / +4 | 7.97 / -7.74 | 11.56 / -9.81 | 7.82 / -8.30 |
| delay_ps_per_v | -100.8 | -122.1 | -75.9 |
| odd_minus_even_ps_per_v | -140.8 | -156.7 | -131.4 |
| sigma.clock_skew_ps | 17.8 | 18.8 | 17.8 |
| whole characterisation (`cpu_s`) | 303.6 | 313.3 | 326.5 |

At ss the delay now rises 1.76 ps a code from ph 0 to 21, 1.76 from 21 to 42 and 1.80 from 42 to 63,
where the switched run gave 1.77, 0.90 and 2.53. ckofs at 4 codes moves the skew by 1.9 to 2.9 ps a code,
against 1.44 to 1.78 from the DC offset and the slopes, and moves the even edge by
0.6 to 1.2 ps a code.

## CPU

CPU seconds of each run, from the same runs (the machine ran other work at the same time, which
moves these figures by up to a fifth between runs):

| deck | tt | ss | ff |
|---|---|---|---|
| clock phase | 65.1 | 58.0 | 53.5 |
| far sending, two runs | 47.7 | 48.4 | 34.5 |
| echo, four runs | 71.3 | 76.1 | 60.3 |
| far quiet | 17.5 | 17.2 | 12.9 |
| clock drift (four runs at tt, three at ss and ff) | 54.0 | 37.4 | 30.0 |
| zcal | 10.4 | 8.8 | 9.2 |
| bootstraps (data path, clock path) | 12.3 | 14.0 | 12.8 |
| receiver, static, clock DC, package | 9.8 | 9.4 | 8.1 |
| slicer | 15.1 | 11.1 | 11.7 |
| whole characterisation (`cpu_s`) | 305.2 | 282.6 | 234.4 |

The plan allows 250 CPU-s a corner; tt and ss are over it. The clock phase run and the four echo runs
are the largest items: the clock path costs about 4.5 CPU-s per 100 ps and the data path about 1.5
CPU-s a UI with the lane's 1 ps maximum step, and every operating point from scratch costs some 1500
Newton iterations of gmin stepping (doc/notes/char-operating-points.md).

Since each ph code has its own deck (doc/notes/char-clock-switched-ph.md), the clock path simulates
4.4 ns in five decks instead of 1.6 ns in one. Its decks took 83 to 104 CPU-s a corner in the runs of
the section Clock path held at each code, against 53 to 65 for the phase run before, and the whole
characterisation 303.6, 313.3 and 326.5 CPU-s at tt, ss and ff.
