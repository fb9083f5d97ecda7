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

## Hand-set codes

Until the bring-up logic trains them on the model, the codes are set by hand for each corner in
codes/CORNER.toml (a pending row says so).

CODES_TABLE

## Eye budget at tt

BUDGET_TABLE
