# Receive chain front end: hyb, ofsdac, rxamp and rx

The receive chain takes the pad (own signal plus far signal) and the replica node rep (a copy of the
own signal), subtracts them in the hyb, adds a trimmed offset current at the hyb output (ofsdac),
amplifies in the rxamp and hands the result to the two slicers. Schematics `xschem/cells/hyb.sch`,
`xschem/cells/ofsdac.sch`, `xschem/cells/rxamp.sch`; level above `spice/rx.spice`; benches
`benches/hybdc.sp`, `benches/ofsdac.sp`, `benches/rxac.sp`.

## Ports and conventions

| cell | ports (netlist order) |
|---|---|
| hyb | pad rep eg4 eg3 eg2 eg1 eg0 op on vdd vss |
| ofsdac | c5 c4 c3 c2 c1 c0 s op on vdd vss |
| rxamp | ip in op on vdd vss |
| rx | pad rep eg4 eg3 eg2 eg1 eg0 c5 c4 c3 c2 c1 c0 s et4 et3 et2 et1 et0 ot4 ot3 ot2 ot1 ot0 cke cko qe qeb qo qob vdd vss |

| signal | convention |
|---|---|
| hyb op, on | op - on = gain x (pad - rep): the pad inverter drives on, the rep inverter drives op |
| rxamp op, on | op - on = gain x (ip - in), same arrangement |
| eg4..eg0 | binary, eg4 the MSB. Code 16 is nominal: the replica side then equals the pad side device for device. A higher code gives the replica side more gain (code 0 about -36 %, code 31 about +34 % small signal) |
| c5..c0, s | c5..c0 binary magnitude, c5 the MSB, about 2.4 mV a code at the hyb output at tt. s = 1 sinks the current from on, so op - on rises; s = 0 sinks it from op. c = 0 gives under 0.1 mV with either s |
| et4..et0, ot4..ot0 | trims of slicer even and odd, as in doc/slicer.md |
| cke, cko | slicer even samples on the rising edge of cke, slicer odd on the rising edge of cko |
| qe qeb, qo qob | decisions of slicer even and odd |

Nominal codes at tt: eg = 16 and ofsdac c = 0 (s either). The decks are symmetric, so the chain has no
offset to trim in them; in a lane the logic trains both.

Long nets: rx adds none. cw_rep sits on rep in `spice/tx.spice`, and cw_ck on the two clocks in
`spice/ckrx.spice`; the nets between the cells of rx carry the cells' own {cwire*cscale}.

## Circuit

All devices are LVT, 20 nm, with N and P fins 1:1, so every inverter in the chain has the same trip
point (0.337 V at tt, 0.326 V at ss, 0.351 V at ff against vdd/2 of 0.350, 0.333 and 0.368 V; private
operating points of a 1:1 shorted inverter) and
the outputs of each stage sit where the next stage's inputs want them.

**hyb.** Each side is an input inverter into a shorted-inverter load; a cross-coupled inverter pair
joins op and on. For a differential signal the cross pair is a negative conductance, for the common
mode a positive one, so the differential gain is g_in / (g_load - g_cross) and the common-mode gain
g_in / (g_load + g_cross). With g_load about 2.1 g_in and g_cross about 1.3 g_in (after the devices'
own output conductance) the differential gain is 1.0 and the common-mode gain 0.28.

The replica side is trimmed by eg. Its input inverter is 13 fixed units (one unit is 1 N + 1 P fin)
plus units switched in their sources: bit k (k = 1..4) is 2^(k-1) units whose N and P sources reach
the rails through switches of 8 times the unit's fins, which cost every weighted unit the same 5 % of
its gm. Bit 0 is one unit whose switches are two 1-fin devices in series: the extra degeneration
halves its gm, which gives a half-unit LSB without a half fin. The pad side carries the same devices
with the switches tied to code 16 (bit 4 on, bits 0-3 off), so at code 16 both sides match in gm,
capacitance and degeneration, and the own signal cancels however nonlinear the inverters are.

| device | fins | reason |
|---|---|---|
| fixed input N and P, each side | 13 + 13 | 63 % of the nominal gm, so code 0 is about -36 % |
| bit 0 input, each side | 1 + 1 | LSB unit; its 2-stack 1-fin switches halve it: 2.3 % a code |
| bit k input (k = 1..4) | 2^(k-1) + 2^(k-1) | binary weights |
| bit k switches | 8 x the input fins | 5 % degeneration, the same for every weight |
| load, each side | 44 + 44 | g_load about 2.1 g_in: differential gain 1 with the cross pair |
| cross pair, each way | 27 + 27 | g_cross about 1.3 g_in: common-mode gain 0.28 |
| eg control inverters | 1 + 1 | static |

With 12 fixed fins the steps reached 2.51 % at ff (doc/notes/rx-eg-step.md); 13 give at most 2.4 %.
A full unit as the LSB needed 40 units nominal and up to 5.8 fF at rep (doc/notes/rx-eg-inputcap.md);
switches at the drains instead of the sources starved the inputs of headroom at the own levels
(doc/notes/rx-eg-cascode.md).

**ofsdac.** Six binary legs (1 to 32 fins) of N devices sink current from a common node, which one
of two 96-fin steering switches joins to on (s = 1) or op (s = 0). A code bit switches its leg's gate
between the bias node (through a 1-fin pass device) and vss (through a 1-fin pull-down), so only the
leg and one steering switch stand in the current path; that keeps the range at the own-high level,
where the hyb output sits lowest (doc/notes/rx-ofsdac-range.md). The bias is a shorted inverter of
2 N and 6 P fins, at 0.379 V about 40 mV above the trip point (tt, private operating point): a leg current then follows the inverter currents
and so the hyb's conductance over the corners, and the range moves only 153-161 mV from tt to ff. The
same cell serves as ckofs at the clock path's hyb copy.

| device | fins | reason |
|---|---|---|
| leg k | 2^k | binary weights, 63 units in all |
| steering, each side | 96 | small drop at full scale, so the range holds at the own-high level |
| bias N / P | 2 / 6 | about 2.4 mV a unit at tt; range at least 150 mV and step under 4 mV at every corner |
| pass, pull-down, control inverters | 1 | static; no DC current |

**rxamp.** The hyb topology again, sized for gain: input 42 + 42 fins, load 32 + 32, cross pair
23 + 23. Since g_load - g_cross is only about a third of g_in, the gain follows the input common
mode, which moves with the own level (the hyb's common-mode gain is 0.24 over the own swing): over
the corners and both pad levels of rxac it stays at 2.6-3.4. The 42-fin inputs keep a stage above
26 GHz at ss into the two slicers; there is no peaking, since the chain is already 14 GHz at ss.

Power at tt with the driver at either level (hybdc, mean of the two): hyb 0.81 mW, rxamp 0.71 mW,
together 1.52 mW of the 4.0 mW budget. The offset DAC's bias takes 12 uW; at full scale its legs add
0.71 mW at tt (ofsdac bench), and at a code of 16 (about one sigma of R6's offsets) about 0.18 mW.

## Benches

**hybdc** (DC, tf and AC at 1 GHz). The hyb at code 16 with rxamp and ofsdac (code 0) at its
output. pad = own + far and rep = own: far swept +-0.125 V at own 0.175, 0.35 and 0.525 V gives the
small-signal differential gain at each own level, the large-signal far gain and the far transfer's
largest deviation from its chord (far_inl_pct); pad and rep swept together give the common-mode
gain and the power. For each eg code, `tf` gives the pad gain and the pad-plus-replica gain, hence
the replica gain (eg_range_*, eg_step_*, normalised to code 16); a DC sweep of an independent copy's
rep finds the replica level that cancels the pad at 0.35 +- 0.175 V, whose ratio to 0.35 V is the
large-signal replica gain (eg_large_*; eg_large_misses counts levels outside the sweep window and
is 0 at every corner). Input capacitance at 1 GHz at codes 0, 16 and 31.

**ofsdac** (quasi-static transient). The DAC at the hyb output (hyb at code 16, rxamp as load) at
own 0.175, 0.35 and 0.525 V with pad = rep. The code steps through 0..63 at 1 ns a code, read 10 ps
before the next edge, for each sign; range_pos_mv and range_neg_mv are the smallest end values over
the three levels, step_max_mv the largest step over the whole -63..+63 curve at any level.

**rxac** (AC). rx with both slicers (even evaluating, ck high; odd resetting, ck low, since they run
on opposite phases), eg 16, ofsdac 0, slicer trims 0. The pad is held at 0.2 V and at 0.5 V (the
driver holding a level) and AC enters there; rep sits at the same level through 100 ohm (the quarter
driver's 200 ohm against the 400 ohm || 400 ohm load), with the 37.5 fF replica capacitor and
cw_rep. bw_ghz and peaking_db are the worst over the two levels, relative to the low-frequency gain,
from the pad to the slicer input; hyb_bw_ghz and rxamp_bw_ghz are each stage alone. With rep held at
vdd/2 instead, the pad's 150 mV step from rep would drive the rxamp to 0.45 V differential, an
operating point a lane never reaches, so rep follows the pad level as the replica does.

## Results

Commands: `make netlists && signoff sim signoff/dael.toml hybdc --corner tt,ss,ff -j 2`, and the
same for ofsdac and rxac. rxac used the slicer schematic as it stood at the time of the run (the
slicer is still being designed).

| figure (bench) | target | tt | ss | ff |
|---|---|---|---|---|
| bw_ghz, pad to slicer input (rxac) | >= 8, chain >= 9 at ss | 18.3 | 13.9 | 24.3 |
| peaking_db (rxac) | <= 1.5 (<= 1.2 at ff) | 0.0004 | 0.003 | 0.0001 |
| hyb_bw_ghz (rxac) | >= 14 at ss | 25.7 | 19.1 | 34.5 |
| rxamp_bw_ghz (rxac) | >= 14 at ss | 35.1 | 26.9 | 46.3 |
| rxamp_gain_min / max (rxac, both pad levels) | 2.5-3.5 | 2.96 / 3.38 | 2.61 / 3.29 | 3.08 / 3.21 |
| chain_gain_min, pad to slicer input (rxac) | | 2.10 | 1.95 | 1.89 |
| dm_gain, own at mid (hybdc) | about 1 | 1.012 | 1.003 | 0.988 |
| dm_gain_own_low / high, own at 0.175 / 0.525 V (hybdc) | | 0.576 / 0.696 | 0.538 / 0.706 | 0.541 / 0.643 |
| far_gain_own_low / high, far +-0.125 V, large signal (hybdc) | | 0.601 / 0.678 | 0.573 / 0.681 | 0.567 / 0.643 |
| own_gain_drop_pct (hybdc) | | 43.1 | 46.3 | 45.3 |
| far_inl_pct, far +-0.125 V at each own level (hybdc) | | 11.0 | 11.5 | 11.9 |
| cm_gain, small signal at mid (hybdc) | <= 0.3 | 0.278 | 0.282 | 0.273 |
| cm_gain_own, over the own swing (hybdc) | | 0.238 | 0.245 | 0.230 |
| out_cm_mid, V (hybdc) | near vdd/2 | 0.334 | 0.319 | 0.352 |
| eg_range_neg_pct / eg_range_pos_pct, small signal (hybdc) | -40 / +40 | -36.2 / +33.8 | -36.3 / +33.9 | -36.0 / +33.3 |
| eg_step_max_pct / eg_step_min_pct (hybdc) | <= 2.5 | 2.29 / 2.23 | 2.29 / 2.24 | 2.38 / 2.10 |
| eg_large_range_neg_pct / pos_pct, own levels (hybdc) | | -44.7 / +42.3 | -44.4 / +41.4 | -46.9 / +43.8 |
| eg_large_step_max_pct (hybdc) | | 3.15 | 3.14 | 3.35 |
| cin_pad_ff (hybdc) | <= 5 | 2.68 | 2.43 | 3.02 |
| cin_rep_ff at code 0 / 16 / 31 (hybdc) | <= 5 | 2.22 / 2.68 / 3.11 | 2.01 / 2.43 / 2.81 | 2.46 / 3.02 / 3.53 |
| power_hyb_mw / power_rxamp_mw (hybdc) | 4.0 together at tt | 0.81 / 0.71 | 0.57 / 0.52 | 1.27 / 1.14 |
| range_pos_mv / range_neg_mv (ofsdac) | >= 140 | 153.6 / -153.6 | 155.7 / -155.8 | 161.0 / -161.0 |
| step_max_mv / step_min_mv (ofsdac) | <= 4 | 3.16 / 1.73 | 3.68 / 1.52 | 3.22 / 1.85 |
| zero_mv, c = 0 with s = 0 against s = 1 (ofsdac) | about 0 | 0.005 | 0.073 | 0.002 |
| power_bias_uw / power_full_mw (ofsdac) | 0.3 mW for offsets | 12 / 0.71 | 9 / 0.41 | 19 / 1.04 |

## Open problems

**The hyb is not linear over the pad range.** With the far signal on top of an own level the hyb's
differential gain is 0.54-0.71, against 1.0 with the own signal at mid (hybdc, all corners): the
input inverters' gm falls by 40-45 % once one device of each inverter nears cut-off, and no load or
cross-pair ratio changes that (doc/notes/rx-hyb-linearity.md). Since the NRZ own signal spends most
of each bit at one of its levels, the far signal sees a chain gain of about 1.9-2.1 (rxac,
chain_gain_min) where the eye budget assumes 3, and R10's 8 % gain loss under the own swing is about
40 % here. Echo cancellation itself is not hurt, since both sides bend alike at code 16. Within one
own level the far transfer deviates 11-12 % from its chord over +-0.125 V. An attenuator in front of
the inverters would help and costs noise and a resistive load on pad and rep; we have not built one.

**The eg range and step cannot both be met with five bits.** 31 steps of at most 2.5 % span at most
77.5 %, not 80 %. We kept the step: small signal the range is -36 %/+34 % in steps of 2.1-2.4 %. The
large-signal gain that eg actually trains (the replica amplitude that cancels an own level) spans
-44 %/+42 % to -47 %/+44 %, in steps of up to 3.35 %.

**ofsdac power at full scale.** The legs take 0.71 mW at full scale at tt, above the 0.3 mW row for
offset currents, which holds for codes up to about 26.

Not run here: noise, mismatch (the offset bench belongs to the lane), and any transient of the chain
in a deck of the project (one private transient at tt and ss with ideal PRBS7 pad and rep sources
and the real slicers showed no latch-up and a clean far eye).
