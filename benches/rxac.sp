rxac: receive chain AC from the pad to the slicer input, both slicers as load, pad held at 0.2 V and 0.5 V
.include ../spice/wire.spice
.include ../spice/rx.spice

* BENCH PARAMETERS
* The driver holds a level: the pad sits at lvl and the replica, a copy of the own part, at the same
* level through its Thevenin source (200 ohm quarter driver against 400 ohm || 400 ohm load = 100 ohm,
* with the 37.5 fF replica capacitor and the replica wire). The far end is quiet; AC enters at the pad.
.param lvl = 0.2
* SOLVER: the project's one option set
.include ../spice/options.spice

* SUPPLIES
vdd vdd 0 {vdd}

* PAD AND REPLICA
vpad pad 0 dc {lvl} ac 1
vrepsrc repsrc 0 dc {lvl}
rrep repsrc rep 100
crep rep 0 37.5f
cwrep rep 0 {cw_rep*cscale}

* CODES: eg 16 (nominal), offset DAC 0, slicer trims 0
veg4 eg4 0 {vdd}
veg3 eg3 0 0
veg2 eg2 0 0
veg1 eg1 0 0
veg0 eg0 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vs s 0 0
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* CLOCKS: the slicers run on opposite phases, so one evaluates while the other resets
vcke cke 0 {vdd}
vcko cko 0 0

* DEVICE
xrx pad rep eg4 eg3 eg2 eg1 eg0 c5 c4 c3 c2 c1 c0 s t4 t3 t2 t1 t0 t4 t3 t2 t1 t0 cke cko qe qeb qo qob vdd 0 rx

.control
set num_threads=1
let bw_worst = 1e30
let pk_worst = 0
let hyb_bw_ghz = 1e30
let rxamp_bw_ghz = 1e30
let rxamp_gain_min = 1e30
let rxamp_gain_max = 0
let chain_gain_min = 1e30
let hb = 0
let ab = 0
let ag = 0
let lvls = vector(2)
let lvls[0] = 0.2
let lvls[1] = 0.5
let n = 0
while n < 2
  let lv = lvls[n]
  alter vpad dc = $&lv
  alter vrepsrc dc = $&lv
  ac dec 100 10meg 100g
  let g = mag(v(xrx.slice_p) - v(xrx.slice_n))
  let g0 = g[0]
  let gmax = vecmax(g)
  let pk = 20 * log10(gmax / g0)
  let gth = g0 / sqrt(2)
  meas ac f3db when g = $&gth fall=1
  let bw = f3db / 1e9
  echo "level $&lv V: gain_lf $&g0 bw $&bw GHz peaking $&pk dB"
  if bw < bw_worst
    let bw_worst = bw
  end
  if g0 < chain_gain_min
    let chain_gain_min = g0
  end
* each stage alone: hyb from the pad, rxamp from the hyb output
  let h = mag(v(xrx.hyb_p) - v(xrx.hyb_n))
  let a = g / h
  let hth = h[0] / sqrt(2)
  meas ac fh when h = $&hth fall=1
  let ath = a[0] / sqrt(2)
  meas ac fa when a = $&ath fall=1
  let hb = fh / 1e9
  let ab = fa / 1e9
  let ag = a[0]
  if hb < hyb_bw_ghz
    let hyb_bw_ghz = hb
  end
  if ab < rxamp_bw_ghz
    let rxamp_bw_ghz = ab
  end
  if ag < rxamp_gain_min
    let rxamp_gain_min = ag
  end
  if ag > rxamp_gain_max
    let rxamp_gain_max = ag
  end
  if pk > pk_worst
    let pk_worst = pk
  end
  let n = n + 1
end
echo "bw_ghz = $&bw_worst"
echo "peaking_db = $&pk_worst"
echo "hyb_bw_ghz = $&hyb_bw_ghz"
echo "rxamp_bw_ghz = $&rxamp_bw_ghz"
echo "rxamp_gain_min = $&rxamp_gain_min"
echo "rxamp_gain_max = $&rxamp_gain_max"
echo "chain_gain_min = $&chain_gain_min"
.endc
.end
