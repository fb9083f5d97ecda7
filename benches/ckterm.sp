ckterm: return loss at the forwarded-clock pad, 0.1 to 8 GHz, whole clock receiver as the load
.include ../spice/wire.spice
.include ../spice/ckrx.spice

* SOLVER: 1 Gohm from every node to ground; the OSDI model's internal nodes leave the operating point
* unsolvable by chance on large decks without it (docs/notes/ck-operating-point.md)
.option klu rshunt=1e9

* SUPPLIES
vdd vdd 0 {vdd}

* FAR END: a 50 ohm Thevenin source at the far clock's mid level, 0.35 V at every corner; AC enters here
vfar far 0 dc 0.35 ac 1
rfar far ckpad 50

* CODES: ph 0, ckofs 0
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
.endc
.end
