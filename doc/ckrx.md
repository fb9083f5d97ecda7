# Forwarded-clock receiver: ckterm, ckbuf, ckdly and ckrx

The far die's 8 GHz clock arrives on its own wire at ckpad. ckterm terminates it in 50 ohm and makes a
quiet vdd/2 reference; copies of the data path's hyb (its replica input on that reference), offset DAC
(as ckofs) and rxamp amplify it as the data are amplified; ckbuf limits it to rail-to-rail
complementary clocks; ckdly delays both phases by the trained code ph and drives the two slicers.
Schematics `xschem/cells/ckterm.sch`, `xschem/cells/ckbuf.sch`, `xschem/cells/ckdly.sch`; level above
`spice/ckrx.spice`; benches `benches/ckterm.sp`, `benches/ckdly.sp`, `benches/ckofs.sp`.

## Ports and conventions

| cell | ports (netlist order) |
|---|---|
| ckterm | ckpad ckin vdd vss |
| ckbuf | ip in ck ckb vdd vss |
| ckdly | ck ckb ph5 ph4 ph3 ph2 ph1 ph0 cko ckbo vdd vss |
| ckrx | ckpad ph5 ph4 ph3 ph2 ph1 ph0 ck_c5 ck_c4 ck_c3 ck_c2 ck_c1 ck_c0 ck_s cko ckbo vdd vss |

| signal | convention |
|---|---|
| ph5..ph0 | binary, ph5 the MSB; each code adds one equal step of delay to both phases (1.2 ps at ff, 1.4 ps at tt, 1.8 ps at ss). Six bits, not five: doc/notes/ck-dly-range.md |
| ck_c5..ck_c0, ck_s | the ckofs code, as ofsdac's c and s in doc/rx.md: ck_s = 1 raises hyb_p - hyb_n |
| ck, ckb (ckbuf) | ck follows ip - in, so ck rises with ckpad |
| cko, ckbo | cko follows ck (slicer even), ckbo follows ckb (slicer odd); both slicers sample on their rising edge |
| ckin | vdd/2 from a 10 kohm divider with 1 pF; the hyb copy's replica input |

Inside ckrx the hyb copy's eg is tied to its nominal code 16 (eg4 high, eg3..eg0 low; doc/rx.md
confirms 16 as nominal). ckrx places the clock pad cell (`pad`, 150 fF*cscale) and cw_ckpad on ckpad,
as spice/tx.spice does for the data pad, and cw_ck on cko and on ckbo (spice/rx.spice carries none).

## Circuit

**ckterm.** 100 ohm*rscale from ckpad to vdd and to vss: 50 ohm at vdd/2, 42.5-57.5 ohm over the
corners. With the pad's 150 fF, cw_ckpad and the hyb input (2.4-3.0 fF) the return loss stays above
12 dB. The divider burns vdd^2 / 200 ohm = 2.45 mW at tt. ckin comes from two 10 kohm*rscale
resistors with 1 pF*cscale to vss: 35 uA, and 20 ohm at 8 GHz against the kickback of the hyb's
replica input. The pad's DC level is the mean of the far driver's mid (0.35 V at every corner) and
vdd/2, so at ss the hyb copy sees (0.35 - 0.3325) / 2 = 8.8 mV between pad and ckin: ckofs trims it
(R7), and ckofs reaches beyond +-178 mV at every corner.

A centre-tapped termination would save the 2.45 mW: 50 ohm*rscale from ckpad to a node held by a
10 kohm divider and a large capacitor. For 8 dB at 0.1 GHz at ff the capacitor must be at least
48 pF; with 60 pF the worst return loss is 9.6 dB at ff, 11.8 dB at tt and 12.0 dB at ss (private AC
run of the termination with the pad, cw_ckpad and 5 fF of hyb input, not kept). We did not take it:
60 pF is several thousand um2 of MOS capacitor per lane, and the node settles through the far
driver's 50 ohm and the termination in about 6 ns, so a lane deck whose far clock starts away from
its mid level would see the clock's common mode drift for its first 20 ns or so. The lead may prefer
it for the power budget (see Power).

| device | value | reason |
|---|---|---|
| R1, R2 | 100 ohm*rscale | 50 ohm at vdd/2 |
| R3, R4 | 10 kohm*rscale | 35 uA reference divider |
| C1 | 1 pF*cscale | 20 ohm at 8 GHz on ckin; 32 MHz corner with the divider |

**ckbuf.** Pseudo-differential, every inverter with N and P fins 1:1 like the rxamp's, so its input
trip point sits where the rxamp's output common mode sits over the corners. Stage 1 is the hyb
topology again: input inverters, shorted-inverter loads (common-mode gain down) and a cross pair
smaller than the loads (differential gain up, no hysteresis). Stages 2 and 3 are plain inverters that
limit, each with a weak cross pair that pulls the two sides into opposite phase; the output inverters
carry a stronger cross pair that holds ck and ckb complementary. Without the later cross pairs a 30 mV
common-mode offset at the input gave 2.6 ps of skew at ff at the weakest input; with them 1.4 ps at
most (exploratory runs of the buffer alone from sine sources behind 500 ohm, not kept).

| device | fins (N = P) | reason |
|---|---|---|
| stage 1 input, each side | 6 | gain at 8 GHz from 80 mV peak differential; about 1 fF a side on the rxamp |
| stage 1 shorted load, each side | 4 | holds the output common mode at the trip point |
| stage 1 cross pair, each way | 3 | under the load: gain without hysteresis |
| stage 2 and 3 inverters | 6 | limit to the rails |
| stage 2 and 3 cross pairs | 2 | pull the sides into opposite phase |
| output inverters | 8 | the first inverter of each ckdly line and wire, about 2.5 fF |
| output cross pair | 4 | ck/ckb skew under 2 ps with a common-mode offset at the input |

**ckdly.** Two identical lines, ck to cko and ckb to ckbo. Each is 12 inverters (6 + 6 fins) whose
outputs are the loaded nodes, then a 4-fin restoring inverter and an 8-fin output inverter for the
slicer's ck input and cw_ck. The loaded nodes follow one another directly, so they alternate falling
and rising and the rise/fall differences of the loads cancel in pairs (doc/notes/ck-dly-restoring.md).

The load is 63 equal units a line. A unit is a 4-fin NMOS switch from the node to a private net, an
8-fin PMOS whose gate on that net is the capacitor, and a 1-fin PMOS tie that holds the net at vdd
while the unit is idle; bit b of ph switches 2^b units. An idle unit loads its node with the switch's
drain overlap alone, a tenth to a fifth of what it adds when on; varactors on the control lines
loaded the line with 0.8 of their range at every code and made the line too slow at ss
(doc/notes/ck-dly-varactor.md). The capacitor is a gate because the ss model's thicker oxide makes
a MOS load grow less slow at ss than the drive does: the step ratio ss/ff of such a unit is about 1.4,
against 2.3-2.7 for an ideal capacitor, which carries cscale (doc/notes/ck-dly-range.md). Equal units
keep the weights binary although each private net carries cwire (doc/notes/ck-dly-wire.md).

Bits 5 to 1 are spread over the 12 nodes, half of each bit's units on falling and half on rising
nodes, 5 or 6 units a node:

| node | edge on a rising ck | units |
|---|---|---|
| 1, 2 | falls, rises | bit 5 x 3, bit 4, bit 3, bit 1 |
| 3 to 8 | alternate | bit 5 x 3, bit 4, bit 3 |
| 9 to 11 | alternate | bit 5 x 2, bit 4 x 2, bit 2 |
| 12 | rises | bit 5 x 2, bit 4 x 2, bit 2, bit 0 |

Bit 0 is a single unit and cannot be split. A switched gate on a rising node adds more to the rising
edge than on a falling one (the NMOS switch passes low levels best), so bit 0 is a smaller unit
(3-fin switch, 6-fin capacitor) on a rising node: its step on the rising clock edge, the one the
slicers use, is within 10 % of the others at every corner. Control: ph to ph_bar through 1-fin
inverters, ph_bar to ph_on through inverters sized to the units they hold (1 fin for bits 0 to 3,
2 for bit 4, 4 for bit 5; doc/notes/ck-dly-control.md).

| device | fins | reason |
|---|---|---|
| stage inverter N / P, 12 a line | 6 / 6 | 5-6 units of 1.2 ps at ff on each node; about 15 ps a stage at ss at code 63 |
| unit switch / capacitor / tie | 4 / 8 / 1 | capacitor large against the switch's overlap and the net's cwire; the tie holds the idle net |
| bit 0 switch / capacitor / tie | 3 / 6 / 1 | one step on the rising edge from a rising node |
| restoring inverter | 4 / 4 | sharpens the last loaded edge |
| output inverter | 8 / 8 | slicer ck input and cw_ck, about 6 fF |
| ph_bar / ph_on inverters | 1 / 1, 1, 1, 1, 2, 4 | static; ph_on sized to its switch gates |

Every net but the supplies carries {cwire*cscale}, the 126 private unit nets included.

## Benches

**ckdly** (transient, one run a code). ckbuf fed as the rxamp copy feeds it (8 GHz, the weakest
80 mV peak differential, around vdd/2, 1 kohm a side), into ckdly, with cw_ck and the two real
slicers on cko and ckbo (data inputs 40 mV apart, so they resolve every cycle). For each of the 64
codes the delay is from the third rising crossing of ck at vdd/2 to the matching rising crossing of
cko; the matching edge is found next to the previous code's delay, since at ss the line holds more
than one period. Prints the code-0 delay, the span (code 63 less code 0), the largest and smallest
step, the count of steps that are not positive, skew_ck_ps (ckbuf's output: each ck rise against the
nearest ckb fall, worst over the codes), skew_cko_ps (the same for cko against ckbo), split_ps (ckbo's
rise less cko's rise less half a period: the even/odd spacing that the slicers see) and the supply
power of ckbuf and ckdly at codes 0, 32 and 63. Each run lists its delay against ph ("sweep" lines).

**ckofs** (operating points). ckpad behind 50 ohm from 0.35 V (the far clock's driver at its mid
level), the pad, cw_ckpad, ckterm, the hyb copy, ckofs, rxamp and ckbuf as in ckrx (ckdly, whose
gates draw no DC, is left out to keep the 128 points short). For each sign and code, hyb_p - hyb_n;
as in the ofsdac bench the curve is shown less its value at code 0, and zero_mv is that value itself,
the offset that ckofs must trim.

**ckterm** (AC, then transient). The whole ckrx behind a 50 ohm source biased at 0.35 V, ph 32,
ckofs 0. Return loss = -20 log |2 v(ckpad) - 1| from 0.1 to 8 GHz, worst printed. Then the far clock
runs (0.10/0.60 V open circuit, 20 ps ramps, 8 GHz, no channel) for 1.5 ns: power_mw is the whole
receiver's supply power over the last ns, termination included; split_ps the even/odd spacing error
of cko and ckbo; cko_swing_v and amp_swing_mv the output swing and the rxamp copy's single-ended swing.

All decks carry `.option klu rshunt=1e9` (doc/notes/ck-operating-point.md).

## Results

Commands: `make netlists && signoff sim signoff/dael.toml ckdly --corner tt` (and ss, ff), the same
for ckterm and ckofs. The ss and ff ckdly runs used `--out build/signoff/ck_ckdly_ss` and
`ck_ckdly_ff` so that they could run side by side.

| figure (bench) | target | tt | ss | ff |
|---|---|---|---|---|
| code0_delay_ps, ck to cko at ph 0 (ckdly) | | 53.4 | 73.0 | 42.1 |
| span_ps, ph 63 less ph 0 (ckdly) | >= 62.5 at ff | 86.9 | 114.0 | 73.6 |
| step_max_ps (ckdly) | <= 3 | 1.64 | 2.11 | 1.40 |
| step_min_ps (ckdly) | > 0 | 1.04 | 1.36 | 0.87 |
| step_mean_ps (ckdly) | | 1.38 | 1.81 | 1.17 |
| nonmonotonic_steps (ckdly) | 0 | 0 | 0 | 0 |
| bit-0 step on the rising edge over the mean step (ckdly sweep) | about 1 | 0.97 | 0.99 | 0.96 |
| skew_ck_ps, ckbuf's ck against ckb (ckdly) | <= 2 | 0.11 | 0.28 | 0.02 |
| skew_cko_ps, cko against ckbo (ckdly) | | 1.91 | 2.60 | 1.61 |
| split_ps, ckbo rise - cko rise - 62.5 ps, worst over ph (ckdly) | | 0.02 | 0.01 | 0.02 |
| power_code0_uw / code32 / code63, ckbuf and ckdly (ckdly) | | 355 / 503 / 645 | 290 / 415 / 538 | 473 / 662 / 848 |
| return_loss_db, worst 0.1-8 GHz (ckterm) | >= 8 | 14.2 | 12.2 | 15.2 |
| rl_low, at 0.1 GHz (ckterm) | | 52.1 | 23.1 | 21.8 |
| power_mw, whole ckrx, far clock running, ph 32 (ckterm) | 3.0 at tt | 4.60 | 3.41 | 6.46 |
| split_ps, ckofs 0, far clock running (ckterm) | | 0.28 | 3.97 | -1.96 |
| amp_swing_mv, rxamp copy's output, single-ended (ckterm) | | 308 | 287 | 297 |
| cko_swing_v (ckterm) | rail to rail | 0.730 | 0.686 | 0.772 |
| range_pos_mv / range_neg_mv (ckofs) | >= 140 (as ofsdac) | 178.5 / -178.5 | 188.5 / -193.8 | 182.6 / -180.0 |
| step_max_mv / step_min_mv (ckofs) | <= 4 (as ofsdac) | 3.17 / 2.24 | 3.68 / 2.00 | 3.22 / 2.26 |
| zero_mv, hyb_p - hyb_n at code 0 (ckofs) | trimmed by ckofs | 0.005 | 9.30 | -7.95 |

The ss and ff points of split_ps in ckterm are R7's offset at work: the far driver's mid (0.35 V)
against vdd/2 puts 9.3 mV (ss) and -8.0 mV (ff) at the hyb copy's output with ckofs at 0 (ckofs bench,
zero_mv), and each mV moves the even/odd spacing by 0.25-0.43 ps here; ckofs reaches 20 times that
offset in steps of at most 3.7 mV (at most about 1.6 ps of split a code). At tt the two levels coincide. We have not
run the logic's trim against the transistors (the offset bench belongs to the lane).

Settings at tt: eg 16 inside ckrx, ckofs 0 (zero_mv 0.005 mV, split 0.28 ps, so no trim is needed at
tt), ph as the lane's phase scan finds it; the power figures use ph 32, the middle of the range.

## R2 sweep: delay from ck to cko against ph

From the ckdly bench at each corner (the "sweep" lines of its log), in ps.

| ph | tt | ss | ff |
|---|---|---|---|
| 0 | 53.4 | 73.0 | 42.1 |
| 1 | 54.5 | 74.5 | 43.0 |
| 2 | 55.8 | 76.2 | 44.1 |
| 3 | 56.9 | 77.7 | 45.1 |
| 4 | 58.2 | 79.4 | 46.2 |
| 5 | 59.6 | 81.2 | 47.3 |
| 6 | 60.7 | 82.7 | 48.2 |
| 7 | 62.0 | 84.4 | 49.3 |
| 8 | 63.0 | 85.8 | 50.2 |
| 9 | 64.2 | 87.3 | 51.1 |
| 10 | 65.7 | 89.3 | 52.4 |
| 11 | 66.9 | 90.9 | 53.4 |
| 12 | 68.0 | 92.3 | 54.3 |
| 13 | 69.3 | 94.1 | 55.4 |
| 14 | 70.7 | 95.8 | 56.6 |
| 15 | 72.0 | 97.6 | 57.7 |
| 16 | 73.2 | 99.4 | 58.7 |
| 17 | 74.6 | 101.2 | 59.9 |
| 18 | 75.9 | 102.9 | 61.0 |
| 19 | 77.3 | 104.7 | 62.1 |
| 20 | 78.9 | 106.8 | 63.5 |
| 21 | 80.3 | 108.7 | 64.7 |
| 22 | 81.6 | 110.4 | 65.8 |
| 23 | 83.0 | 112.2 | 67.0 |
| 24 | 84.1 | 113.7 | 67.9 |
| 25 | 85.5 | 115.5 | 69.1 |
| 26 | 86.9 | 117.4 | 70.3 |
| 27 | 88.3 | 119.2 | 71.5 |
| 28 | 89.9 | 121.2 | 72.8 |
| 29 | 91.2 | 123.0 | 73.9 |
| 30 | 92.7 | 124.8 | 75.2 |
| 31 | 94.0 | 126.7 | 76.3 |
| 32 | 95.4 | 128.6 | 77.4 |
| 33 | 96.8 | 130.4 | 78.6 |
| 34 | 98.3 | 132.3 | 79.9 |
| 35 | 99.6 | 134.1 | 81.0 |
| 36 | 101.1 | 136.0 | 82.3 |
| 37 | 102.5 | 137.9 | 83.5 |
| 38 | 104.0 | 139.8 | 84.8 |
| 39 | 105.4 | 141.6 | 85.9 |
| 40 | 107.0 | 143.7 | 87.3 |
| 41 | 108.4 | 145.6 | 88.4 |
| 42 | 109.9 | 147.5 | 89.8 |
| 43 | 111.3 | 149.3 | 90.9 |
| 44 | 112.8 | 151.3 | 92.2 |
| 45 | 114.1 | 153.1 | 93.3 |
| 46 | 115.7 | 155.0 | 94.7 |
| 47 | 117.0 | 156.9 | 95.8 |
| 48 | 118.5 | 158.9 | 97.1 |
| 49 | 119.9 | 160.7 | 98.2 |
| 50 | 121.4 | 162.6 | 99.5 |
| 51 | 122.8 | 164.4 | 100.7 |
| 52 | 124.3 | 166.4 | 102.0 |
| 53 | 125.7 | 168.2 | 103.2 |
| 54 | 127.2 | 170.2 | 104.5 |
| 55 | 128.6 | 172.0 | 105.7 |
| 56 | 130.1 | 174.0 | 107.0 |
| 57 | 131.5 | 175.9 | 108.2 |
| 58 | 133.0 | 177.7 | 109.5 |
| 59 | 134.4 | 179.5 | 110.7 |
| 60 | 136.0 | 181.5 | 112.0 |
| 61 | 137.3 | 183.3 | 113.2 |
| 62 | 138.9 | 185.2 | 114.5 |
| 63 | 140.3 | 187.0 | 115.6 |

## Power

At tt the whole receiver takes 4.60 mW with the far clock running and ph at 32 (ckterm bench),
against the 3.0 mW budget. A private run of the same chain with one supply a block (tt, far clock as in
the ckterm bench, ph 32; deck not kept) split it into: ckterm 2.47 mW, hyb copy, ckofs at code 0 and
rxamp copy 1.60 mW, ckbuf 0.19 mW, ckdly 0.32 mW. ckbuf and ckdly together take 0.35-0.64 mW at tt
over the code range (ckdly bench); the delay line's switched capacitance grows with the code.

ckbuf and ckdly take 0.5 mW. The termination alone (vdd^2 / 200 ohm) is 2.45 mW, and the copies of the
data path's hyb and rxamp take what the data path's take; together they exceed the budget whatever ckbuf
and ckdly do. The centre-tapped termination described under Circuit would bring the receiver to about
2.1 mW at tt.

## Open problems

**ph is six bits.** spice/lane.spice already passes ph5..ph0; lane_cal's phase scan, the register
field and the model must be six bits wide as well (doc/notes/ck-dly-range.md). Five bits cannot meet
R2 with this line or with ideal capacitors.

**Power over budget** (see Power): 4.60 mW against 3.0 mW at tt, the termination and the data-path
copies being 4.07 mW of it.

**Decks that include ckrx need `.option klu rshunt=1e9`** (doc/notes/ck-operating-point.md). The lane
deck (dael/lane.py) carries it already; the rx benches use rshunt=1e12, which did not cure our failing
decks.

**The ckdly bench is slow.** 64 transient runs of about 650 transistors took 20-30 minutes a corner
on this machine while other runs shared it. A characterisation that must stay under 250 CPU-s cannot
sweep all 64 codes on transistors; it could sweep a few codes and interpolate, since the steps are
within 0.87-2.11 ps everywhere.

**cko against ckbo.** The two outputs are complementary within 2.6 ps (ss); the slicers use only the
rising edges, whose spacing is within 0.03 ps of half a period. The skew comes from the line's rise
and fall delays, which bit 0 (on a rising node) and the output inverters unbalance slightly.

**Not run.** Jitter and supply noise (the line is 42-187 ps long, so supply noise reaches the sample
edge; ngspice's devices are silent), mismatch between the two lines, `make wireload` (it doubles cwire,
which adds a fixed part to each unit), and the lane. The code-0 delay adds to the clock path that the
data path's copies match: the sample is placed mid-eye modulo 1 UI by training, as the architecture
plans.
