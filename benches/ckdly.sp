ckdly: R2, delay from ck to cko against ph (64 codes), its steps and monotonicity, and ck/ckb skew
.include ../spice/wire.spice
.include ../spice/options.spice

* BENCH PARAMETERS
* The input is the rxamp copy's output as ckbuf sees it: 8 GHz, the weakest 80 mV peak differential,
* around vdd/2, from 1 kohm a side (the rxamp output resistance, gL - gx + gds = g_in / 3).
.param tper = 125p
.param amp = 0.04

* SUPPLIES: vddck feeds the two blocks under test alone, so that their power can be read
vdd vdd 0 {vdd}
vddck vddck 0 {vdd}

* INPUT
vsp sp 0 sin({vdd/2} {amp} {1/tper} 0 0 0)
vsn sn 0 sin({vdd/2} {-amp} {1/tper} 0 0 0)
rsp sp ip 1k
rsn sn in 1k

* CODES: altered for each run below
vph5 ph5 0 0
vph4 ph4 0 0
vph3 ph3 0 0
vph2 ph2 0 0
vph1 ph1 0 0
vph0 ph0 0 0

* DEVICES: ckbuf into ckdly, the clock routes, and the two slicers as the real load of cko and ckbo
xbuf ip in ck ckb vddck 0 ckbuf
xdly ck ckb ph5 ph4 ph3 ph2 ph1 ph0 cko ckbo vddck 0 ckdly
cwcko cko 0 {cw_ck*cscale}
cwckbo ckbo 0 {cw_ck*cscale}
vdp dp 0 {vdd/2 + 0.02}
vdn dn 0 {vdd/2 - 0.02}
xeven dp dn cko 0 0 0 0 0 qe qeb vdd 0 slicer
xodd dp dn ckbo 0 0 0 0 0 qo qob vdd 0 slicer

.control
set num_threads=1
save v(ck) v(ckb) v(cko) v(ckbo) i(vddck)
* results live in the const plot, so that they outlive each analysis
let vsup = @vdd[dc]
let half = vsup / 2
let per = 125e-12
let delay = vector(64) * 0
let skew_ck = vector(64) * 0
let skew_cko = vector(64) * 0
let split = vector(64) * 0
let power = vector(64) * 0
let k = 0
let lvl = 0
let dprev = 60e-12
let tstop = 0
let tck = 0
let td = 0
let w = 0
while k < 64
* ph bits of code k
    let lvl = vsup * (k - 2 * floor(k / 2))
  alter vph0 dc = $&lvl
  let lvl = vsup * (floor(k / 2) - 2 * floor(k / 4))
  alter vph1 dc = $&lvl
  let lvl = vsup * (floor(k / 4) - 2 * floor(k / 8))
  alter vph2 dc = $&lvl
  let lvl = vsup * (floor(k / 8) - 2 * floor(k / 16))
  alter vph3 dc = $&lvl
  let lvl = vsup * (floor(k / 16) - 2 * floor(k / 32))
  alter vph4 dc = $&lvl
  let lvl = vsup * floor(k / 32)
  alter vph5 dc = $&lvl
* long enough for the third ck rise, its cko rise and the ckbo rise after it; the cko edge is found
* near the last delay
  let tstop = 3 * per + dprev + 200e-12
  tran 1p $&tstop 0 1p
  meas tran tck when v(ck)=$&half rise=3
  let td = tck + dprev - per / 2
  meas tran tcko when v(cko)=$&half rise=1 td=$&td
  meas tran tckbf when v(ckb)=$&half fall=1 td=$&td
  let td = tck - per / 4
  meas tran tckbf0 when v(ckb)=$&half fall=1 td=$&td
  let td = tcko - per / 4
  meas tran tckbof when v(ckbo)=$&half fall=1 td=$&td
  let td = tcko
  meas tran tckbor when v(ckbo)=$&half rise=1 td=$&td
  let t0 = tck - per
  meas tran iavg avg i(vddck) from=$&t0 to=$&tck
  let delay[k] = tcko - tck
  let skew_ck[k] = tck - tckbf0
  let skew_cko[k] = tcko - tckbof
  let split[k] = tckbor - tcko - per / 2
  let power[k] = -iavg * vsup
  let dprev = delay[k]
  let k = k + 1
end
* FIGURES
let steps = vector(63) * 0
let k = 0
let nonmonotonic_steps = 0
while k < 63
  let steps[k] = delay[k + 1] - delay[k]
  if steps[k] le 0
    let nonmonotonic_steps = nonmonotonic_steps + 1
  end
  let k = k + 1
end
let code0_delay_ps = 1e12 * delay[0]
let span_ps = 1e12 * (delay[63] - delay[0])
let step_max_ps = 1e12 * vecmax(steps)
let step_min_ps = 1e12 * vecmin(steps)
let step_mean_ps = span_ps / 63
let skew_ck_ps = 1e12 * vecmax(abs(skew_ck))
let skew_cko_ps = 1e12 * vecmax(abs(skew_cko))
let split_ps = 1e12 * vecmax(abs(split))
let power_code0_uw = 1e6 * power[0]
let power_code32_uw = 1e6 * power[32]
let power_code63_uw = 1e6 * power[63]
echo "code0_delay_ps = $&code0_delay_ps"
echo "span_ps = $&span_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_mean_ps = $&step_mean_ps"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "skew_ck_ps = $&skew_ck_ps"
echo "skew_cko_ps = $&skew_cko_ps"
echo "split_ps = $&split_ps"
echo "power_code0_uw = $&power_code0_uw"
echo "power_code32_uw = $&power_code32_uw"
echo "power_code63_uw = $&power_code63_uw"
* THE SWEEP: delay against ph, for the notes
let k = 0
let dps = 0
while k < 64
  let dps = 1e12 * delay[k]
  echo "sweep ph $&k delay $&dps"
  let k = k + 1
end
.endc
.end
