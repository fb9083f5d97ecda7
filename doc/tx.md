# Transmitter (tx)

The transmitter turns the two half-rate streams d0 and d1 into one 16 Gb/s NRZ stream at the pad, a
source-series-terminated (SST) driver of 50 ohm, and drives a quarter-scale copy of the same stream
into the replica node rep for the hybrid. It is four leaf cells (xschem/cells/txmux.sch, txseg.sch,
repload.sch, pad.sch) and one level above them, spice/tx.spice.

## Topology

- **txmux**: a latch on d1, open while ck = 1, and a 2:1 mux of two clocked inverters (d0 enabled
  while ck = 1, the latched d1 while ck = 0) into a three-stage buffer. So y carries d0 in the first
  half of each ck period (from the ck rise) and d1 in the second. d0 and d1 are to change just after
  ck falls: d0 is then steady through the next ck-high half, and d1 is caught by the latch before the
  mux shows it. The benches launch both 20 ps after the ck fall. y drives the data input of every
  segment, main and replica (155 units, about 90 fF).
- **txseg**: one SST unit scaled by the subcircuit parameter `weight` (fins x weight, R / weight,
  wire capacitors x weight). It has two half legs, each a pull-up pfet and a pull-down nfet on a
  node leg_a or leg_b and a 7 kohm x rscale / weight resistor to out. A one-stage predriver per
  polarity gates d with the codes: pull_up_n = NAND(d, zu and not mid), pull_down = NOR(d, not (zd
  and not mid)). With mid = 1 the data devices are off and two static devices hold half a up (if zu)
  and half b down (if zd), so every segment, the weight-1 replica bit too, holds mid by itself:
  100 ohm to vdd in parallel with 100 ohm to vss at the main's calibrated codes.
- **repload**: 400 ohm x rscale to vdd and to vss, 25 fF x cscale fixed, and a 3-bit trim of
  switched capacitors (2.5, 5 and 10 fF x cscale, each to vss through an nfet switch).
- **pad**: 150 fF x cscale. The kit has no pad or ESD device, so the cell is their estimated load
  alone (comment in the schematic).
- **tx** (spice/tx.spice): txmux; main segments with weights 64, 32, 16, 8, 4 on zu4..zu0/zd4..zd0
  into pad; replica segments with weights 16, 8, 4, 2, 1 on the same code pins into rep; repload on
  rep; pad on pad; the long-net wire loads {cw_pad x cscale} on pad and {cw_rep x cscale} on rep.

Binary weights are `weight=`, not `m=`: this ngspice applies an X line's m= to the resistors and
capacitors inside but not to the OSDI transistors (doc/notes/tx-multiplier.md). A copy of the
segments elsewhere (zcal's quarter-scale leg) must use `weight=` in the same way.

## Ports

| cell | port order (.subckt) | parameters |
|---|---|---|
| txmux | d0 d1 ck ckb y vdd vss | none |
| txseg | d zu zd mid out vdd vss | weight (default 1) |
| repload | rep rc2 rc1 rc0 vdd vss | none |
| pad | pad vss | none |
| tx | d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd vss | none |

## Code convention

| pins | width | meaning |
|---|---|---|
| zu4..zu0 | 5 bits, zu4 the most significant | number of enabled pull-up units: the main has 4 x code units, the replica 1 x code; a higher code is a lower impedance; 0 turns the pull-up off |
| zd4..zd0 | 5 bits, zd4 the most significant | the same for the pull-down |
| mid | 1 bit | 1: quiet; half of every unit holds up and half holds down, d is ignored, the pad sees about 50 ohm to vdd/2 |
| rc2..rc0 | 3 bits, rc2 the most significant | adds rc x 2.5 fF x cscale (0 to 17.5 fF) to the replica node |

One unit is about 4.8 kohm at tt, so 50 ohm is code 24 (pull-up) or 25 (pull-down) at tt, 30 at ss
and 20 at ff. rc follows rscale, since the replica node's resistance spreads and the line's does not
(note "tx: the first replica trim did not reach the fast corner"): rc = 3 at tt, 2 at ss, 5 at ff
(Replica trim, below).

## Sizes and reasons

| device | size | reason |
|---|---|---|
| txseg output pfets (data, and mid hold of half a) | 3 fins x weight | 2.5 kohm, a quarter of the 9.5 kohm half leg at tt, so that rscale and the ss/ff devices move a unit by -18..+26 % and 50 ohm stays within 5 bits (codes 20-30) |
| txseg output nfets (data, and mid hold of half b) | 2 fins x weight | 2.7 kohm, as the pfet |
| txseg series resistors | 7 kohm x rscale / weight, one per half leg | three quarters of the leg, for linearity and a narrow code span |
| txseg predriver, d inputs | 1 fin (nand nmos and pmos, nor nmos), 2 fins (nor pmos pair) | y drives 155 units; the nor pair is 2 fins to turn the pull-down on as fast as the pull-up |
| txseg predriver, rail-side enable nmos of the nand | 2 fins x weight | static input: speeds the pull-up turn-on without loading y (pad duty from -1.2 to 0 ps, doc/notes/tx-duty.md) |
| txseg static decode | 1 fin | no speed needed |
| txmux latch | 1 fin | half a period to settle |
| txmux clocked inverters | 3 fins pmos, 2 fins nmos | equal edges at mux_n; one fin here moves the y duty about 3 ps |
| txmux buffer | 6/4, 28/21, 120/90 fins (pmos/nmos) | fan-out about 4 into about 90 fF; y edges under 15 ps at ss as well, y duty within 0.6 ps at every corner |
| repload resistors | 400 ohm x rscale to vdd and to vss | 200 ohm at vdd/2: a quarter-scale line |
| repload fixed capacitor | 25 fF x cscale (not 37.5 fF) | the node's other parasitics must be a quarter of the pad node's besides 150 fF; the hyb input (5 fF) is full size on the quarter-scale node, 3.75 fF too much, and the trim's middle (rc 3.5) is 8.75 fF |
| repload trim | 2.5, 5 and 10 fF x cscale; switches 14, 28 and 56 fins | 0.18-0.29 ps a step; the optima of ss, tt and ff fall at rc 2, 3 and 5; about 1 ps of switch RC, short against the 5 ps node |

## Replica trim

The replica node must have the pad node's time constant, so that the hyb subtracts the own edge
as well as the own level (R1: within 0.3 ps at every corner). The pad node's resistance is the
calibrated driver in parallel with the line, which does not spread. The replica node's is the
quarter-scale driver in parallel with the two 400 ohm x rscale loads, which do. rc therefore moves
against rscale: the slow corner needs the least capacitor, the fast corner the most. We give it
three bits of 2.5 fF and place the fixed 25 fF so that the optimum at every corner lies at least
one code from either end, because the sequencer counts a trim at an end code as a FAIL cause
(note "tx: the replica trim rested on its end codes at ss and ff").

reptau sweeps all eight codes at its own zu and zd and takes the code nearest the pad's time
constant. Runs: `make netlists && signoff sim signoff/dael.toml reptau --corner C -j 1` for C = tt,
ss, ff, on the three-bit trim (parent commit 7eb4d60; the deck is now run from benches/blocks.toml).

| tau_rep - tau_pad (ps) at rc | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt (tau_pad 4.861 ps) | -0.716 | -0.495 | -0.262 | **-0.040** | +0.205 | +0.427 | +0.660 | +0.881 |
| ss (tau_pad 5.396 ps) | -0.545 | -0.269 | **+0.022** | +0.298 | +0.606 | +0.882 | +1.173 | +1.449 |
| ff (tau_pad 4.357 ps) | -0.893 | -0.721 | -0.541 | -0.369 | -0.179 | **-0.007** | +0.173 | +0.345 |

| corner | best rc | tau_pad (ps) | tau_rep (ps) | codes within 0.3 ps | interpolated optimum |
|---|---|---|---|---|---|
| tt | 3 | 4.861 | 4.821 | 2-4 | 3.2 |
| ss | 2 | 5.396 | 5.418 | 1-3 | 1.9 |
| ff | 5 | 4.357 | 4.349 | 4-6 | 5.0 |

One step is 0.23 ps at tt, 0.29 ps at ss and 0.18 ps at ff. The best code is two codes from the
nearer end at ss and ff and three at tt, so a dither of one code about it never reaches an end
code.

## Results

Commands (each run in its own folder): `make netlists && signoff sim benches/blocks.toml BENCH
--corner C -j 1 --out DIR` for BENCH = txedge, txz, reptau and C = tt, ss, ff (`make blocks
CORNER=C` runs the same decks). Each bench finds zu and zd nearest 50 ohm at its corner first
(reptau also rc); the table gives those codes. "Budget" is the plan's figure.

The reptau and txedge columns and the txz column at tt are from runs on the three-bit trim (parent
commit 7eb4d60). reptau at every corner, txz at tt and txedge at tt and ss ran through
signoff/dael.toml, which then held the same decks, before they moved to benches/blocks.toml.
txedge and txz hold rc = 3, and both gave the figures of the earlier two-bit runs to the
digits shown. txz at ss and ff was not rerun: rc does not reach its figures.

| figure | tt | ss | ff | budget | bench |
|---|---|---|---|---|---|
| zu / zd code found | 24 / 25 | 30 / 30 | 20 / 20 | | txz, reptau, txedge |
| z holding 1 (ohm) | 49.93 | 49.86 | 49.09 | 45-55 | txz |
| z holding 0 (ohm) | 49.22 | 50.32 | 51.13 | 45-55 | txz |
| one code step (%) | 4.4 | 3.5 | 5.3 | | txz |
| mid: z (ohm) / open-circuit voltage (V) | 51.9 / 0.349 | 53.9 / 0.334 | 51.7 / 0.376 | 50 ohm at vdd/2 | txz |
| mid: rep voltage (V) | 0.349 | 0.333 | 0.372 | vdd/2 | txz |
| segment C at the pad, holding 1 / 0 (fF) | 36.1 / 34.6 | 31.7 / 31.2 | 38.0 / 38.2 | | txz |
| segment C at the pad, all legs off (fF) | 77.1 | 84.1 | 70.1 | <= 110 | txz |
| rc found (of 0..7) | 3 | 2 | 5 | 1..6 | reptau |
| tau_pad (ps) | 4.861 | 5.396 | 4.357 | | reptau |
| tau_rep (ps) | 4.821 | 5.418 | 4.349 | | reptau |
| tau_rep - tau_pad (ps) | -0.040 | +0.022 | -0.007 | within +-0.3 | reptau |
| step 50 % delay, rep - pad, rise / fall (ps) | -0.10 / -0.10 | +0.20 / -0.05 | -0.17 / -0.09 | | reptau |
| pad 10-90 % rise / fall in the step (ps) | 13.7 / 13.1 | 16.9 / 16.4 | 11.5 / 11.4 | | reptau |
| y 20-80 % rise / fall (ps) | 9.2 / 9.2 | 13.9 / 13.0 | 6.9 / 7.1 | <= 15 | txedge |
| y duty error (ps) | -0.25 | +0.57 | -0.53 | <= 2 | txedge |
| bench clock duty error (ps) | -0.78 | -0.71 | -0.81 | | txedge |
| pad 20-80 % rise / fall (ps) | 8.8 / 8.3 | 10.8 / 10.4 | 7.3 / 7.3 | | txedge |
| pad duty error (ps) | -0.77 | +0.13 | -0.70 | | txedge |
| pad swing, PRBS (V) | 0.359 | 0.339 | 0.375 | 0.35 | txedge |
| rep swing, PRBS (V) | 0.359 | 0.362 | 0.345 | 0.35 | txedge |
| bit errors at the pad / bits | 0 / 128 | 0 / 128 | 0 / 128 | 0 | txedge |
| tx power, PRBS (mW) | 2.78 | 2.44 | 3.25 | 3.2 at tt | txedge |
| of it: driver, static (mW) | 1.24 | 1.06 | 1.44 | 1.3 at tt | txedge |
| of it: replica and load, static (mW) | 0.92 | 0.75 | 1.16 | 0.9 at tt | txedge |
| of it: the rest (mux, segment gates, clock loads, node charging) (mW) | 0.62 | 0.63 | 0.66 | 1.0 at tt | txedge |
| tx power in mid (quiet) (mW) | 3.69 | 3.17 | 4.25 | | txz |

How the figures are taken. Impedance: two-point V/I at the pad into 50 ohm to 0.30 V and 0.40 V.
tau: -Im Z / (w Re Z) of each node's impedance at 1 GHz, holding 1 and holding 0, averaged; both
nodes carry the hyb input as 5 fF x cscale in the bench only. Duty error: high time of the 16 Gb/s
clock pattern (d0 = 1, d1 = 0) less half the ck period, so y's includes the bench clock's own
error. Power: average from the tx vdd source over 128 PRBS7 bits; the static parts come from DC
points holding 1 and holding 0 (the driver's is vdd x the line current while high, half the time),
the rest is the difference. The data and clock inverters are on bench supplies; the clock
inverters draw 0.011 mW at tt.

The pad node is about 195 fF at tt and 216 fF at ss (tau_pad over the node's 25 ohm, hyb 5 fF
included), under the 290 fF that return loss allows at ss. Latency from the ck rise to the pad's
50 % crossing is 47 ps at tt, 62 ps at ss, 38 ps at ff (txedge).

## Open points

- The trim spans -7.9..+9.6 fF about the tt optimum, far wider than the plan's "about +-3 fF",
  because the replica's load resistors spread with rscale and the line does not. The three corners
  use rc 2 to 5; the codes beyond are margin against the sequencer's end-code FAIL rule.
- The replica swing follows rscale: 0.362 V against 0.339 V at the pad at ss, 0.345 V against
  0.375 V at ff (txedge). eg trims it (R1 counts +7/-8 %).
- At ss the replica's rising step lags the pad's by 0.20 ps at 50 % while the taus agree within
  0.03 ps: the replica's load bias differs (230 ohm Thevenin instead of 200 ohm).
- mid is a static current path, about 3.7 mW at tt, more than sending; its impedance, 51.9-53.9 ohm,
  is a little above the sending value because each leg then carries 0.35 V.
- The benches spend most of their five minutes a corner in DC operating points that converge only by
  gmin or source stepping.
