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
- **Mismatch.** Not simulated here: the offset bench (DELVTRAND, 12 mV a device) is the judge. The
  trim pair's own mismatch adds to the input pair's at 3/4 weight; we expect about 20-23 mV sigma
  a slicer from the input pair, trim pair and latch together, against +-60 mV of range.

## History

- doc/notes/slicer-srlatch.md: NAND SR latch too slow at ss.
- doc/notes/slicer-trimlegs.md: trim by switched input-width legs, compressed and uneven.
- doc/notes/slicer-trimcm.md: trim DAC about vdd/2, gain set by the input common mode.
