# Forwarded-clock receiver: ckterm, ckbuf, ckdly and ckrx

The far die's 8 GHz clock arrives on its own wire at ckpad. ckterm terminates it in 50 ohm and makes a
quiet vdd/2 reference; copies of the data path's hyb (its replica input on that reference), offset DAC
(as ckofs) and rxamp amplify it as the data are amplified; ckbuf limits it to rail-to-rail
complementary clocks; ckdly delays both phases by the trained code ph and drives the two slicers.
Schematics `xschem/cells/ckterm.sch`, `xschem/cells/ckbuf.sch`, `xschem/cells/ckdly.sch`; level above
`spice/ckrx.spice`; benches `benches/ckterm.sp`, `benches/ckdly.sp`, `benches/ckofs.sp`, `benches/ckpath.sp`.

## Ports and conventions

| cell | ports (netlist order) |
|---|---|
| ckterm | ckpad ckin vdd vss |
| ckbuf | ip in ck ckb vdd vss |
| ckdly | ck ckb ph5 ph4 ph3 ph2 ph1 ph0 cko ckbo vdd vss |
| ckrx | ckpad ph5 ph4 ph3 ph2 ph1 ph0 ck_c5 ck_c4 ck_c3 ck_c2 ck_c1 ck_c0 ck_s cko ckbo vdd vss |

| signal | convention |
|---|---|
| ph5..ph0 | binary, ph5 the MSB; each code adds one equal step of delay to both phases (on average 1.16 ps at ff, 1.37 ps at tt, 1.79 ps at ss). Six bits, not five: see the note on the six code bits |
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
its mid level would see the clock's common mode drift for its first 20 ns or so. It remains an option
for the power budget (see Power).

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
and rising and the rise/fall differences of the loads cancel in pairs (note on restoring inverters).

Bit b of ph switches 2^b units a line, 63 in all. A unit is a 4-fin NMOS switch from the node to a
load net, an 8-fin PMOS whose gate on that net is the capacitor, and a 1-fin PMOS tie that holds the
net at vdd while the load is idle. An idle load adds only the switch's drain overlap to its node, a
tenth to a fifth of what it adds when on; varactors on the control lines loaded the line with 0.8 of
their range at every code and made it too slow at ss (note on the varactor line). The capacitor is a
gate because the ss model's thicker oxide makes a MOS load grow less slow at ss than the drive does:
the step ratio ss/ff of such a unit is about 1.4, against 2.3-2.7 for an ideal capacitor, which
carries cscale (note on the six code bits).

The units of one bit on one node form a single load: a load of w units is one switch, one capacitor
and one tie, each w times wider, drawn as w unit cells, so that its net runs along w cells and
carries w times cwire. Wire and gate then scale together and the weights stay binary at every cscale
and wirescale; a load net with one cwire whatever its size made the line non-monotonic at ss with
`make wireload` (note on binary loads and wire). A line has 17 loads instead of 63 units, and ckdly
182 devices instead of 458 (the lane-cost note).

A node's delay grows faster than linearly with its load, so two bits that share a node add more
together than apart. Each large bit therefore has nodes of its own, and only small loads share
(note on shared nodes). Every bit but bit 0 is split into equal loads on falling and rising nodes,
which keeps cko and ckbo complementary (note on single loads):

| node | edge on a rising ck | loads (units) |
|---|---|---|
| 1 to 4 | fall, rise, fall, rise | bit 5: 6 each |
| 5, 6 | fall, rise | bit 5: 4 each; bit 1: 1 each |
| 7 to 9 | fall, rise, fall | bit 4: 4 each |
| 10 | rise | bit 4: 4; bit 0: one smaller unit |
| 11, 12 | fall, rise | bit 3: 4 each; bit 2: 2 each |

Bit 0 is a single unit and cannot be split. A switched gate on a rising node adds more to the rising
edge than on a falling one (the NMOS switch passes low levels best), so bit 0 is a smaller unit
(3-fin switch, 6-fin capacitor) on a rising node. Control: ph to ph_bar through 1-fin inverters,
ph_bar to ph_on through inverters sized to the switch and tie fins they hold, the same as in the
equal-unit line (1 fin for bits 0 to 3, 2 for bit 4, 4 for bit 5; note on weak control drivers).

| device | fins (switch / capacitor / tie) | reason |
|---|---|---|
| stage inverter N / P, 12 a line | 6 / 6 | up to 6 units of 1.2 ps at ff on a node; about 15 ps a stage at ss at code 63 |
| unit | 4 / 8 / 1 | capacitor large against the switch's overlap and the net's cwire; the tie holds the idle net |
| bit 5, nodes 1 to 4 | 24 / 47 / 6 | 6 units, the capacitor 1 fin under: a unit adds more on a node of 6 than on one of 4 |
| bit 5, nodes 5 and 6; bit 4, nodes 9 and 10 | 16 / 32 / 4 | 4 units |
| bit 4, nodes 7 and 8; bit 3 | 16 / 31 / 4 | 4 units, the capacitor 1 fin under: sets the steps into bits 3 and 4 at ss |
| bit 2 | 8 / 16 / 2 | 2 units |
| bit 1 | 4 / 8 / 1 | 1 unit |
| bit 0 | 3 / 6 / 1 | one step on the rising edge from a rising node |
| restoring inverter | 4 / 4 | sharpens the last loaded edge |
| output inverter | 8 / 8 | slicer ck input and cw_ck, about 6 fF |
| ph_bar / ph_on inverters | 1 / 1, 1, 1, 1, 2, 4 | static; ph_on sized to its switch gates |

Every net but the supplies carries {cwire*cscale}, a load net of w units w times that.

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

**ckpath** (transient, one run a code). The whole ckrx, clock pad to cko, behind the far clock's
50 ohm source (0.10/0.60 V open circuit, 20 ps ramps, 8 GHz, no channel), ckofs 0, the two slicers on
cko and ckbo as in the ckdly bench. For ph 0, 10, 32 and 63 the delay is from the source's crossing of
its mid level (0.35 V) to the matching rising crossing of cko at vdd/2, averaged over the sixth to
ninth edges; each edge is matched by its count from the start, which holds for delays longer than a
period. Prints ckbuf_ps (source to ck at ph 10), the four delays, settle_ps (the spread of the four
edges, worst over the codes) and split_ps as in the ckdly bench. It is the block bench of the solver
study (note on solver settings).

Every deck includes spice/options.spice (`.option klu rshunt=1e9 method=trap`) and gives its
transient a maximum step of 1 ps (note on solver settings). KLU and the shunt let the operating
point of the larger decks converge (note on the operating point) and move no figure.

## Results

Commands: ckdly, ckpath and ckterm ran as `ngspice -b` on the bench, behind the corner's header as
dael.lane writes it (own_header) and the cells netlisted as `make netlists` does, the three corners
side by side, on the working tree of the binary-load ckdly with every other cell as at commit 3bf5f91.
ckofs holds no ckdly; its figures are from `signoff sim signoff/dael.toml ckofs --corner tt` (and
ss, ff) before that change, and the tt run repeated them to the last digit.

| figure (bench) | target | tt | ss | ff |
|---|---|---|---|---|
| code0_delay_ps, ck to cko at ph 0 (ckdly) | | 53.4 | 73.0 | 42.1 |
| span_ps, ph 63 less ph 0 (ckdly) | >= 62.5 at ff | 86.5 | 113.0 | 73.3 |
| step_max_ps (ckdly) | <= 3 | 2.01 | 2.35 | 1.80 |
| step_min_ps (ckdly) | > 0 | 1.11 | 1.48 | 0.90 |
| step_mean_ps (ckdly) | | 1.37 | 1.79 | 1.16 |
| nonmonotonic_steps (ckdly) | 0 | 0 | 0 | 0 |
| bit-0 step on the rising edge over the mean step (ckdly sweep) | | 0.82 | 0.86 | 0.79 |
| skew_ck_ps, ckbuf's ck against ckb (ckdly) | <= 2 | 0.11 | 0.28 | 0.02 |
| skew_cko_ps, cko against ckbo (ckdly) | | 3.23 | 3.44 | 2.77 |
| split_ps, ckbo rise - cko rise - 62.5 ps, worst over ph (ckdly) | | 0.02 | 0.01 | 0.04 |
| power_code0_uw / code32 / code63, ckbuf and ckdly (ckdly) | | 355 / 502 / 641 | 290 / 413 / 535 | 473 / 661 / 844 |
| ckbuf_ps, far source to ck (ckpath) | | 34.8 | 43.2 | 29.4 |
| delay_ph0_ps / ph10 / ph32 / ph63, far source to cko (ckpath) | | 88.1 / 101.3 / 131.6 / 174.6 | 116.1 / 133.3 / 172.6 / 228.2 | 71.4 / 82.6 / 108.4 / 144.8 |
| split_ps, ckofs 0 (ckpath) | | 0.32 | 5.42 | 2.04 |
| return_loss_db, worst 0.1-8 GHz (ckterm) | >= 8 | 14.2 | 12.2 | 15.2 |
| rl_low, at 0.1 GHz (ckterm) | | 52.1 | 23.1 | 21.8 |
| power_mw, whole ckrx, far clock running, ph 32 (ckterm) | 3.0 at tt | 4.59 | 3.41 | 6.46 |
| split_ps, ckofs 0, far clock running (ckterm) | | 0.29 | 4.55 | -1.96 |
| amp_swing_mv, rxamp copy's output, single-ended (ckterm) | | 308 | 287 | 297 |
| cko_swing_v (ckterm) | rail to rail | 0.733 | 0.689 | 0.780 |
| range_pos_mv / range_neg_mv (ckofs) | >= 140 (as ofsdac) | 178.5 / -178.5 | 188.5 / -193.8 | 182.6 / -180.0 |
| step_max_mv / step_min_mv (ckofs) | <= 4 (as ofsdac) | 3.17 / 2.24 | 3.68 / 2.00 | 3.22 / 2.26 |
| zero_mv, hyb_p - hyb_n at code 0 (ckofs) | trimmed by ckofs | 0.005 | 9.30 | -7.95 |

Bit 0's step is 0.79-0.86 of the mean step, and every step from an even code to the next odd one lies
within 0.78-1.05 of it, so the smallest steps are bit-0 steps and still 0.90 ps at ff.

With `wirescale = 2` (the wire load that `make wireload` sets) the ckdly bench at ss gives a code-0
delay of 90.7 ps, a span of 133.8 ps and steps of 1.48-2.85 ps, all positive, with skew_cko_ps 7.07
(a copy of spice/wire.spice with wirescale 2 in place of the original, otherwise as above).

The ss and ff points of split_ps in ckterm are R7's offset at work: the far driver's mid (0.35 V)
against vdd/2 puts 9.3 mV (ss) and -8.0 mV (ff) at the hyb copy's output with ckofs at 0 (ckofs bench,
zero_mv), and each mV moves the even/odd spacing by 0.25-0.43 ps here; ckofs reaches 20 times that
offset in steps of at most 3.7 mV (at most about 1.6 ps of split a code). At tt the two levels coincide. We have not
run the logic's trim against the transistors (the offset bench belongs to the lane).

Settings at tt: eg 16 inside ckrx, ckofs 0 (zero_mv 0.005 mV, split 0.29 ps, so no trim is needed at
tt), ph as the lane's phase scan finds it; the power figures use ph 32, the middle of the range.

## R2 sweep: delay from ck to cko against ph

From the ckdly bench at each corner (the "sweep" lines of its log), in ps; the last column is ss with
`wirescale = 2`.

| ph | tt | ss | ff | ss, wirescale 2 |
|---|---|---|---|---|
| 0 | 53.4 | 73.0 | 42.1 | 90.7 |
| 1 | 54.5 | 74.5 | 43.0 | 92.7 |
| 2 | 55.8 | 76.2 | 44.1 | 94.6 |
| 3 | 56.9 | 77.7 | 45.0 | 96.5 |
| 4 | 58.6 | 79.8 | 46.5 | 98.9 |
| 5 | 59.7 | 81.4 | 47.4 | 100.9 |
| 6 | 61.0 | 83.0 | 48.5 | 102.8 |
| 7 | 62.2 | 84.6 | 49.5 | 104.8 |
| 8 | 64.1 | 87.0 | 51.2 | 107.6 |
| 9 | 65.3 | 88.6 | 52.2 | 109.7 |
| 10 | 66.5 | 90.2 | 53.2 | 111.5 |
| 11 | 67.7 | 91.9 | 54.2 | 113.5 |
| 12 | 69.8 | 94.2 | 56.0 | 116.0 |
| 13 | 71.0 | 95.9 | 57.0 | 118.1 |
| 14 | 72.2 | 97.5 | 58.1 | 119.9 |
| 15 | 73.4 | 99.2 | 59.1 | 122.0 |
| 16 | 74.9 | 101.1 | 60.3 | 124.6 |
| 17 | 76.2 | 102.9 | 61.4 | 126.8 |
| 18 | 77.4 | 104.5 | 62.4 | 128.6 |
| 19 | 78.7 | 106.3 | 63.5 | 130.8 |
| 20 | 80.3 | 108.2 | 64.9 | 133.1 |
| 21 | 81.6 | 110.1 | 66.0 | 135.4 |
| 22 | 82.8 | 111.6 | 67.0 | 137.1 |
| 23 | 84.2 | 113.4 | 68.1 | 139.3 |
| 24 | 85.9 | 115.6 | 69.7 | 141.9 |
| 25 | 87.3 | 117.5 | 70.9 | 144.3 |
| 26 | 88.5 | 119.0 | 71.8 | 145.9 |
| 27 | 89.8 | 120.8 | 73.0 | 148.3 |
| 28 | 91.6 | 122.9 | 74.6 | 150.3 |
| 29 | 93.0 | 124.8 | 75.7 | 152.7 |
| 30 | 94.2 | 126.3 | 76.7 | 154.2 |
| 31 | 95.6 | 128.2 | 77.9 | 156.7 |
| 32 | 96.9 | 129.9 | 79.0 | 158.3 |
| 33 | 98.0 | 131.5 | 79.9 | 160.3 |
| 34 | 99.8 | 133.7 | 81.4 | 162.6 |
| 35 | 100.9 | 135.2 | 82.3 | 164.5 |
| 36 | 102.1 | 136.8 | 83.3 | 166.5 |
| 37 | 103.3 | 138.4 | 84.3 | 168.5 |
| 38 | 105.0 | 140.5 | 85.8 | 170.7 |
| 39 | 106.2 | 142.1 | 86.7 | 172.7 |
| 40 | 107.6 | 144.0 | 88.1 | 175.2 |
| 41 | 108.8 | 145.6 | 89.1 | 177.3 |
| 42 | 110.5 | 147.7 | 90.5 | 179.4 |
| 43 | 111.7 | 149.3 | 91.5 | 181.5 |
| 44 | 113.3 | 151.2 | 92.9 | 183.6 |
| 45 | 114.5 | 152.9 | 93.9 | 185.7 |
| 46 | 116.2 | 154.9 | 95.3 | 187.8 |
| 47 | 117.4 | 156.6 | 96.3 | 189.9 |
| 48 | 118.7 | 158.6 | 97.5 | 192.5 |
| 49 | 120.1 | 160.3 | 98.6 | 194.8 |
| 50 | 121.7 | 162.4 | 100.0 | 196.8 |
| 51 | 123.0 | 164.1 | 101.1 | 199.0 |
| 52 | 124.2 | 165.7 | 102.1 | 201.0 |
| 53 | 125.5 | 167.5 | 103.2 | 203.3 |
| 54 | 127.1 | 169.5 | 104.6 | 205.3 |
| 55 | 128.5 | 171.3 | 105.7 | 207.6 |
| 56 | 129.8 | 173.1 | 106.9 | 209.8 |
| 57 | 131.2 | 174.9 | 108.0 | 212.1 |
| 58 | 132.8 | 176.8 | 109.4 | 214.1 |
| 59 | 134.2 | 178.7 | 110.5 | 216.4 |
| 60 | 135.5 | 180.3 | 111.7 | 217.9 |
| 61 | 136.9 | 182.2 | 112.9 | 220.3 |
| 62 | 138.5 | 184.1 | 114.2 | 222.1 |
| 63 | 139.9 | 186.0 | 115.4 | 224.6 |

## Cost in the lane

A lane run's time goes into evaluating transistors, in proportion to their number (lane-cost note).
With the binary loads ckdly holds 182 of the lane's 1018 devices (458 of 1294 before), and the 40-bit
tt lane took 278 CPU-s against 379 CPU-s side by side with the equal-unit line: 2.91 against 3.96
CPU-s a simulated UI, or about 920 against 1250 CPU-s (3.5 against 4.8 CPU-s a bit) for 260 bits. Its
figures: 0 errors, 201.8 mV, 0.856 UI, against 197.2 mV and 0.856 UI.

## Power

At tt the whole receiver takes 4.59 mW with the far clock running and ph at 32 (ckterm bench),
against the 3.0 mW budget. A private run of the same chain with one supply a block, made with the
equal-unit ckdly (tt, far clock as in the ckterm bench, ph 32; deck not kept), split it into: ckterm
2.47 mW, hyb copy, ckofs at code 0 and rxamp copy 1.60 mW, ckbuf 0.19 mW, ckdly 0.32 mW. The
binary-load ckdly switches the same capacitance: ckbuf and ckdly together take 0.35-0.64 mW at tt over
the code range (ckdly bench), as before; the delay line's switched capacitance grows with the code.

ckbuf and ckdly take 0.5 mW. The termination alone (vdd^2 / 200 ohm) is 2.45 mW, and the copies of the
data path's hyb and rxamp take what the data path's take; together they exceed the budget whatever ckbuf
and ckdly do. The centre-tapped termination described under Circuit would bring the receiver to about
2.1 mW at tt.

## Open problems

**ph is six bits.** spice/lane.spice already passes ph5..ph0; lane_cal's phase scan, the register
field and the model must be six bits wide as well (note on the six code bits). Five bits cannot meet
R2 with this line or with ideal capacitors.

**Power over budget** (see Power): 4.59 mW against 3.0 mW at tt, the termination and the data-path
copies being 4.07 mW of it.

**One option set.** spice/options.spice holds the options of every deck (note on solver settings).
benches/ckdly.sp, benches/ckpath.sp, the lane deck and the characterisation include it; the ckterm and
ckofs benches and the rx and tx benches still carry their own option lines.

**The ckdly bench is slow.** 64 transient runs of about 400 transistors take 770 CPU-s a corner
(three corners side by side on a shared machine), against 20-30 minutes with the equal-unit line. A
characterisation that must stay under 250 CPU-s cannot sweep all 64 codes on transistors; the ckpath
bench's four codes take 100-140 CPU-s a corner, and the steps lie within 0.90-2.35 ps everywhere.

**cko against ckbo.** The two outputs are complementary within 3.4 ps (ss, 2.6 ps with the equal-unit
line); the slicers use only the rising edges, whose spacing is within 0.04 ps of half a period. The
skew comes from the line's rise and fall delays, which bit 0 (on a rising node), the unequal loads of
the nodes and the output inverters unbalance slightly.

**Not run.** Jitter and supply noise (the line is 42-186 ps long, so supply noise reaches the sample
edge; ngspice's devices are silent), mismatch between the two lines, and `make wireload` at tt and ff
(only the ckdly bench at ss ran with `wirescale = 2`). The lane ran with the binary-load ckdly at tt
only (40 bits, the lane-cost note). The code-0 delay adds to the clock path that the
data path's copies match: the sample is placed mid-eye modulo 1 UI by training, as the architecture
plans.
