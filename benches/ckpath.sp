ckpath: forwarded clock from the far driver to cko and ckbo through ckrx, slicers as load, at four ph codes
.include ../spice/wire.spice
.include ../spice/options.spice
.include ../spice/ckrx.spice

* BENCH PARAMETERS
.param tper = 125p

* SUPPLIES
vdd vdd 0 {vdd}

* FAR CLOCK: 0.10 / 0.60 V open circuit behind 50 ohm, 20 ps ramps, no channel; the first rising edge
* crosses its mid level at 60 ps
vfar far 0 pulse(0.1 0.6 50p 20p 20p {tper/2-20p} {tper})
rfar far ckpad 50

* CODES: ph altered for each run below, ckofs 0
vph5 ph5 0 0
vph4 ph4 0 0
vph3 ph3 0 0
vph2 ph2 0 0
vph1 ph1 0 0
vph0 ph0 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vs s 0 0

* DEVICES: the clock receiver and the two slicers it clocks (data inputs 40 mV apart)
xck ckpad ph5 ph4 ph3 ph2 ph1 ph0 c5 c4 c3 c2 c1 c0 s cko ckbo vdd 0 ckrx
vdp dp 0 {vdd/2 + 0.02}
vdn dn 0 {vdd/2 - 0.02}
xeven dp dn cko 0 0 0 0 0 qe qeb vdd 0 slicer
xodd dp dn ckbo 0 0 0 0 0 qo qob vdd 0 slicer

.control
save v(far) v(xck.ck) v(cko) v(ckbo)
let vsup = @vdd[dc]
let half = vsup / 2
let per = 125e-12
let codes = vector(4)
let codes[0] = 0
let codes[1] = 10
let codes[2] = 32
let codes[3] = 63
let delay = vector(4) * 0
let buffer = vector(4) * 0
let spread = vector(4) * 0
let split = vector(4) * 0
let j = 0
let k = 0
let lvl = 0
let td = 0
let edge = vector(4) * 0
let tstop = 1.6e-9
while j < 4
  let k = codes[j]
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
  tran 0.25p $&tstop 0 1p
* Each far rising edge is matched to the k-th rise of ck and of cko after time 0, so a delay longer
* than a period still counts right; edges 6 to 9 are averaged, and their spread shows settling.
  let n = 6
  while n < 10
    meas tran tfar when v(far)=0.35 rise=$&n
    meas tran tck when v(xck.ck)=$&half rise=$&n
    meas tran tcko when v(cko)=$&half rise=$&n
    let delay[j] = delay[j] + (tcko - tfar) / 4
    let buffer[j] = buffer[j] + (tck - tfar) / 4
    let edge[n - 6] = tcko - tfar
    let n = n + 1
  end
  let td = tcko
  meas tran tckbo when v(ckbo)=$&half rise=1 td=$&td
  let split[j] = tckbo - tcko - per / 2
  let spread[j] = vecmax(edge) - vecmin(edge)
  let j = j + 1
end
* FIGURES
let ckbuf_ps = 1e12 * buffer[1]
let delay_ph0_ps = 1e12 * delay[0]
let delay_ph10_ps = 1e12 * delay[1]
let delay_ph32_ps = 1e12 * delay[2]
let delay_ph63_ps = 1e12 * delay[3]
let settle_ps = 1e12 * vecmax(spread)
let split_ps = 1e12 * vecmax(abs(split))
echo "ckbuf_ps = $&ckbuf_ps"
echo "delay_ph0_ps = $&delay_ph0_ps"
echo "delay_ph10_ps = $&delay_ph10_ps"
echo "delay_ph32_ps = $&delay_ph32_ps"
echo "delay_ph63_ps = $&delay_ph63_ps"
echo "settle_ps = $&settle_ps"
echo "split_ps = $&split_ps"
.endc
.end
