ckterm: return loss at the forwarded-clock pad, 0.1 to 8 GHz, whole clock receiver as the load; then its power with the far clock running
.include ../spice/wire.spice
.include ../spice/ckrx.spice

* SOLVER: the project's one option set
.include ../spice/options.spice

* SUPPLIES
vdd vdd 0 {vdd}

* FAR END: a 50 ohm Thevenin source at the far clock's mid level, 0.35 V at every corner; AC enters
* here. In the transient it runs the far clock, 0.10 / 0.60 V open circuit with 20 ps ramps, no channel.
vfar far 0 dc 0.35 ac 1 pulse(0.1 0.6 0 20p 20p 42.5p 125p)
rfar far ckpad 50

* CODES: ph 32 (mid code), ckofs 0
vph5 ph5 0 {vdd}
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

* DEVICE
xck ckpad ph5 ph4 ph3 ph2 ph1 ph0 c5 c4 c3 c2 c1 c0 s cko ckbo vdd 0 ckrx

.control
set num_threads=1
ac dec 100 0.1g 8g
* with a 50 ohm source of 1 V, the reflection is 2 v(ckpad) - 1
let gamma = 2 * v(ckpad) - 1
let rl = -db(gamma)
let return_loss_db = vecmin(rl)
let rl_low = rl[0]
let rl_8ghz = rl[length(rl) - 1]
print return_loss_db
print rl_low rl_8ghz
* POWER AND FUNCTION with the far clock running: whole receiver from vdd, the termination included;
* even/odd split = ckbo rise - cko rise - half a period
tran 1p 1.5n
let vsup = @vdd[dc]
let half = vsup / 2
meas tran iall avg i(vdd) from=0.5n to=1.5n
meas tran tcko when v(cko)=$&half rise=6
meas tran tckbo when v(ckbo)=$&half rise=1 td=$&tcko
meas tran ckomin min v(cko) from=0.5n to=1.5n
meas tran ckomax max v(cko) from=0.5n to=1.5n
meas tran ampmin min v(xck.amp_p) from=0.5n to=1.5n
meas tran ampmax max v(xck.amp_p) from=0.5n to=1.5n
let power_mw = -1e3 * iall * vsup
let split_ps = 1e12 * (tckbo - tcko - 62.5e-12)
let cko_swing_v = ckomax - ckomin
let amp_swing_mv = 1e3 * (ampmax - ampmin)
print power_mw split_ps cko_swing_v amp_swing_mv
.endc
.end
