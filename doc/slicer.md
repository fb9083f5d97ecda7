# Slicer

The slicer samples ip - in on the rising edge of its clock and holds the decision on q/qb for a whole
cycle. Two of them hang on the rxamp outputs: slicer even on cke, slicer odd on cko, each firing once
every 125 ps. Schematic `xschem/cells/slicer.sch`, bench `benches/slicer.sp`.

## Ports

| port | dir | what |
|---|---|---|
| ip, in | in | data from the rxamp, common mode near an inverter's trip point (about vdd/2 - 15 mV) |
| ck | in | 8 GHz rail-to-rail clock; evaluates on the rising edge, resets while low |
| t4 | in | trim sign: 1 moves the threshold up (positive ip - in), 0 moves it down |
| t3 t2 t1 t0 | in | trim magnitude m, binary, t3 the MSB; about 4.1-4.3 mV a code |
| q, qb | out | decision, q = 1 when ip - in was above the threshold at the last rising ck edge; held until the next decision |
| vdd, vss | supply | |

Trim code convention: with m = t3..t0, the threshold (the ip - in at which q changes) is about
+m x step for t4 = 1 and -m x step for t4 = 0; t4 alone (m = 0) does nothing (0.2 mV). To cancel a
slicer that needs ip above in by X mV to give q = 1, set t4 = 0 and m = X/step. The logic can treat
the code as a signed integer s = (t4 ? +m : -m).

## Circuit

**StrongARM.** NMOS input pair (8 fins a side) on an 8-fin tail clocked by ck, so the slicer fires on
the rising edge with no inverter in the clock path. The input common mode (about 0.33 V) leaves the
input pair near threshold once the tail pulls its sources down; an NMOS pair does this at 0.665 V as
well as a PMOS pair would, and the PMOS pair would have needed an inverted clock. Cross-coupled
NMOS (4 fins) and PMOS (3 fins) pairs regenerate on the output nodes an/ap; four PMOS switches
reset an, ap and the inner nodes xp, xn while ck is low, so no charge of the last decision is left.

**Offset trim.** A trim pair (6 fins a side, three quarters of the input pair) shares the tail and
the inner nodes with the input pair. Its gates gp and gn sit at vref, the trip point of a 2-fin
shorted inverter, through 6.1 k each; each magnitude bit adds two legs to each gate node (1.28 M,
640 k, 320 k, 160 k for t0..t3) driven by static decode gates (up_k = t_k and t4, dn_k = t_k and
not t4, and their complements). With the bit off, one leg of each pair is high and one low, so the
node stays at vref; with it on, both legs of gn go high and both of gp go low (or the other way for
t4 = 0). The trim pair then moves the threshold by about 0.75 (gn - gp): 5.8 mV at the gates is one
code at the input. Since both pairs are the same device near the same gate voltage, the step does
not depend on I/gm, and it is linear to within 3 % at code 15. vref follows the chain: the hyb and
the rxamp also hold their outputs at inverter trip points. At tt the DAC draws about 6 uW and the vref
inverter 7 uW; with leakage the slicer takes 20 uW standing still (operating point with ck low,
private run), included in the power figure below.

**Output latch.** Each StrongARM output drives both q and qb directly: an pulls q up through a PMOS
and, through a small inverter, pulls qb down through an NMOS; ap does the same for qb and q. A pair
of 1-fin cross-coupled inverters holds q/qb while an and ap are reset. This replaced a NAND SR
latch that was 70 ps slow at ss (doc/notes/slicer-srlatch.md).

Every internal net carries {cwire*cscale}; gp, gn and vref carry 8 fF*cscale more against kickback
from the trim pair.

## Bench

`benches/slicer.sp`: ck from a kit INVx4_ASAP7_75t_L on its own supply plus cw_ck; ip and in from
200 ohm sources about vcm, where vcm is the trip point of a shorted kit INVx2_ASAP7_75t_L on a bench
supply (copied by a bench buffer); q and qb each load a kit INVx2_ASAP7_75t_L. It prints:

- offset against code: a binary search over ip - in for every code -15..+15 and for t4 = 1 with
  m = 0, each step one decision from reset (transient from the operating point, first rising edge,
  q - qb read in the next reset half); 12 steps leave 0.01 mV. Also the code +-15 span with the
  input common mode 15 mV below and above vcm (vref does not move).
- clock-to-q: code 0, ip - in alternating +-a every cycle so that q and qb switch at every edge;
  ck crossing vdd/2 to the later of q and qb crossing vdd/2, the worse of a rising and a falling q.
- power: the slicer's own supply over four cycles of that run at a = 5 mV (clock driver and loads
  are on bench supplies); static current of the DAC and vref is included.
- kickback: largest change of ip - in against the source, over that run.
- input capacitance: 1 GHz small signal at ip, ck low and ck high.

The deck sets `.option rshunt=1e12`: without it the operating point fails at ff (nodes between off
FinFETs have no DC path); 0.7 pA a node changes no figure. The rxac bench does the same.

## Results

Commands: `make netlists && signoff sim signoff/dael.toml slicer --corner tt --out build/signoff/slicer_tt`,
`... --corner ss --out build/signoff/slicer_ss`, `... --corner ff` (logs under those folders,
ff under build/signoff/dael.sim.slicer/spec/slicer/ff).

| figure | tt | ss | ff | budget |
|---|---|---|---|---|
| input common mode vcm (mV) | 337.4 | 325.9 | 351.2 | |
| offset at code 0 (mV) | -0.09 | -0.11 | -0.09 | |
| t4 alone, m = 0 (mV) | 0.18 | 0.22 | 0.18 | |
| threshold at code +15 / -15 (mV) | +64.2 / -64.2 | +60.8 / -60.8 | +67.1 / -67.1 | +-60 |
| trim step, mean over 30 (mV) | 4.28 | 4.05 | 4.47 | 4 |
| trim step, smallest / largest (mV) | 4.23 / 4.47 | 3.99 / 4.28 | 4.43 / 4.67 | <= 4 |
| code 15 half span, input CM -15 / +15 mV (mV) | 78.7 / 53.2 | 73.1 / 51.0 | 81.5 / 56.1 | |
| clock-to-q, +-5 mV (ps) | 30.3 | 40.1 | 23.2 | <= 50 at ss |
| clock-to-q, +-1 mV (ps) | 34.8 | 45.9 | 26.6 | |
| clock-to-q, +-20 mV (ps) | 26.6 | 35.0 | 20.3 | |
| power at 8 GHz (uW) | 31.8 | 26.8 | 41.5 | ~200 |
| kickback on ip - in (mV) | 0.36 | 0.20 | 0.58 | |
| input capacitance, ck low / high (fF) | 0.32 / 0.55 | 0.33 / 0.51 | 0.30 / 0.61 | <= 3 |

The slicer resolves +-1 mV within 46 ps at ss (code 0) and decides every cycle at 8 GHz with alternating
data, so its sensitivity (noise aside) is well under 1 mV and it keeps no memory of the last
decision above that level.

## Trim under mismatch

`make trims` takes each slicer's threshold at all 31 signed trim codes on the offset bench's mismatch
draws (DELVTRAND, 12 mV a device, the bench's seeds and device paths) in the offset bench's slicer
bench: the rxamp without mismatch fed from bench sources at the hyb output's level, the slicer under
test at the even position and clocked once, and the seed's other slicer at the odd position, held in
reset at trim 0. A threshold is a bisection of 13 single decisions over +-45 mV at the rxamp input,
each read as q - qb 150 ps after the clock driver's input edge, and is given at the slicer input.
Codes are signed as the lane model and the offset bench sign them (s = +m with t4 = 0, s = -m with
t4 = 1), so the characterised step is negative. The seeds are those whose correction round failed in the offset bench: cedar, kauri,
maple, nutmeg and oak at ss, hazel at ff.

Runs: commit 72f4c1f with uncommitted changes in the work tree (this sweep, and the offset bench and
characterisation being reworked beside it), on the characterisations that
`python3 -m dael.characterise --corner ss --json build/model/ss/params.json` and the same at ff
made from that tree. `python3 -m dael.trim_sweep --out build/trims` (what `make trims` runs, without
its 65 ps sweep) gave the ss and ff rows, each decision starting at the operating point, where the
output latch sits at q = qb; `python3 -m dael.trim_sweep --out build/trims/start_low --corners ff
--start low` gave the rows "ff, q low", each decision starting with q low. The sweep took 3885 CPU-s
and the second 590.

| corner | seed | slicer | code 0 | -15 / +15 | mean step | smallest / largest step | -1 to 0 | 0 to +1 | 1 to 2, 3 to 4, 7 to 8 | -2 to -1, -4 to -3, -8 to -7 | off a straight line | worst reversal |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | cedar | even | +29.59 | +78.27 / -17.73 | -3.20 | -2.51 / -3.78 | -3.35 | -3.18 | -3.15, -3.12, -3.03 | -3.17, -3.16, -3.23 | -0.68 | none |
| ss | cedar | odd | -9.38 | +46.72 / -65.44 | -3.74 | -3.10 / -4.51 | -4.51 | -3.10 | -3.67, -3.67, -3.75 | -3.65, -3.61, -3.64 | -0.65 | none |
| ss | kauri | even | +5.70 | +56.10 / -44.48 | -3.35 | -2.55 / -4.08 | -3.03 | -3.82 | -3.27, -2.55, -3.26 | -3.31, -3.30, -3.35 | +0.73 | none |
| ss | kauri | odd | +1.46 | +53.88 / -51.59 | -3.52 | -2.86 / -4.33 | -4.27 | -2.86 | -3.44, -3.48, -3.53 | -3.44, -3.40, -3.39 | -1.01 | none |
| ss | maple | even | -0.50 | +61.10 / -62.67 | -4.13 | -3.29 / -4.96 | -3.61 | -4.82 | -4.03, -4.05, -3.89 | -4.65, -3.29, -4.10 | +0.55 | none |
| ss | maple | odd | -20.51 | +50.57 / -93.06 | -4.79 | -3.63 / -6.21 | -6.04 | -3.77 | -4.76, -3.71, -4.88 | -3.68, -4.68, -4.67 | -1.60 | none |
| ss | nutmeg | even | +16.60 | +67.97 / -34.51 | -3.42 | -2.56 / -4.33 | -4.33 | -2.75 | -3.37, -3.37, -3.44 | -3.36, -3.38, -3.23 | +0.62 | none |
| ss | nutmeg | odd | +35.20 | +92.90 / -22.20 | -3.84 | -3.54 / -4.19 | -4.02 | -3.59 | -3.76, -3.77, -3.79 | -4.01, -3.75, -3.80 | -0.27 | none |
| ss | oak | even | +16.70 | +81.26 / -45.26 | -4.22 | -2.99 / -5.56 | -5.56 | -3.05 | -4.13, -4.13, -4.16 | -4.11, -4.17, -4.19 | -1.09 | none |
| ss | oak | odd | -0.15 | +60.49 / -61.60 | -4.07 | -3.70 / -4.49 | -4.47 | -3.82 | -3.96, -4.02, -4.04 | -3.99, -3.95, -3.97 | -0.81 | none |
| ff | hazel | even | +21.66 | +75.11 / -28.67 | -3.46 | +0.72 / -6.77 | -3.69 | -3.54 | -4.12, -1.18, -6.77 | -3.54, -1.50, -1.46 | -3.15 | +0.72 (14 to 15) |
| ff | hazel | odd | +34.91 | +120.40 / -64.27 | -6.16 | -1.83 / -9.89 | -4.10 | -9.89 | -6.76, -1.83, -6.23 | -4.02, -6.27, -6.92 | +4.60 | none |
| ff, q low | hazel | even | +21.66 | +75.67 / -30.49 | -3.54 | -3.40 / -3.74 | -3.69 | -3.54 | -3.51, -3.52, -3.44 | -3.54, -3.53, -3.55 | +0.62 | none |
| ff, q low | hazel | odd | +34.91 | +123.23 / -59.40 | -6.09 | -5.78 / -6.64 | -6.20 | -6.07 | -6.00, -6.05, -6.23 | -5.93, -5.87, -5.82 | -2.37 | none |

Table: thresholds and steps at the slicer input (mV), from `python3 -m dael.trim_sweep --report --out build/trims,build/trims/start_low`. A step is the change from the lower code to the higher, so a monotonic slicer has every step negative; "off a straight line" is the largest departure from the least-squares line.

Read from the settled decision, the trim is monotonic under mismatch in all twelve slicers. At ss,
with each decision starting at the operating point, every step is negative and no reading lies more
than 1.6 mV off its slicer's straight line. At ff the same start scatters hazel's readings by up to
4.6 mV and reverses its even slicer by 0.72 mV from code 14 to 15. With q started low both hazel
slicers step evenly (-3.40 to -3.74 and -5.78 to -6.64 mV), so the scatter belongs to the start of
the decision and not to the trim (doc/notes/offset-slicer-read.md). No slicer has a step of its own at
the sign change or at the binary carries beyond that scatter. Where the steps from -1 to 0 and from 0
to +1 differ (oak even: -5.56 and -3.05 mV), their sum is twice the slicer's mean step, so it is the
reading at code 0 that lies off the line.

The mean step is the slicer's own. At ss it runs from -3.20 to -4.79 mV a code over the ten slicers,
against the characterised -3.99, and hazel's odd slicer steps -6.09 mV at ff against -4.26, with a
bow of 2.4 mV. With the smallest step (cedar even) the trim reaches 48 mV either side of the slicer's
own offset, not 60. We have not separated the causes; the trim gain's dependence on the gap between
the input common mode and vref (below), with vref's own mismatch, would account for about that much.

![threshold against trim code](plots/slicer_trim_sweep.png)

Read at 65 ps, as the offset bench read its thresholds, the ss decks step by -28.3 to +20.4 mV a code
and reverse in 9 of the 10 slicers. At that instant the decision has not yet reached q near the
threshold, and q - qb shows the output stage's own mismatch; that, not the trim, drew the offset
bench's wrong trim lines. These figures come from the first run of `make trims` on the same commit,
with the offset bench's window of +-30 mV and 12 steps, which stopped because maple's odd slicer at
code +15 lies outside that window. Its 65 ps sweep was therefore not repeated in the rows above.

A bisection of 13 steps read at 150 ps cost 10.2 CPU-s on average at trim 0 (7.0 to 16.3) and 10.4 at
the other trims (6.5 to 18.4, the operating point at the trim that gives its nodesets included), on a
machine shared with other runs. Read at 65 ps with 12 steps, the first run's bisections cost 4.9 and
5.6 CPU-s.

## Open points

- **Trim step against range.** Fifteen magnitude codes of at most 4 mV reach at most 60 mV, so
  "+-60 mV in 4 mV steps" holds only with a step of exactly 4 mV. The resistor DAC scales with vdd
  (-5 % at ss, +5 % at ff), so we set the step for the range at ss (+-60.8 mV); the price is a step
  of up to 4.47 mV at tt and 4.67 mV at ff. Residual offset after trim is half a step plus the
  logic's dither, far inside the 12 mV row either way. A 5-bit magnitude would remove the conflict.
- **Input common mode.** The trim gain follows the gap between the input common mode and vref at
  about 1.3 % a millivolt (+22 % / -17 % at -15 / +15 mV on this bench). With vdd/2 at its inputs,
  the rxamp in the working tree holds its outputs at 0.328 / 0.321 / 0.340 V (tt / ss / ff;
  operating point of build/xschem/rxamp.spice, private run), that is 11 / 6 / 13 mV below vref
  (0.339 / 0.327 / 0.353 V), so in the chain the step comes out about 8-17 % larger than in the
  table. The range only grows with it. If the rxamp's output common mode changes, this
  figure moves with it.
- **Mismatch.** The offset bench (DELVTRAND, 12 mV a device) is the judge of the offset after trim.
  The trim pair's own mismatch adds to the input pair's at 3/4 weight; we expect about 20-23 mV sigma
  a slicer from the input pair, trim pair and latch together, against +-60 mV of range. Under
  mismatch the trim stays monotonic but its step moves by up to a fifth (section above).

## History

- doc/notes/slicer-srlatch.md: NAND SR latch too slow at ss.
- doc/notes/slicer-trimlegs.md: trim by switched input-width legs, compressed and uneven.
- doc/notes/slicer-trimcm.md: trim DAC about vdd/2, gain set by the input common mode.
- doc/notes/offset-slicer-read.md: the offset bench read the decision before it reached q.
