ckofs: R7, the clock path's offset DAC swept over sign and code at the clock hyb output, far clock at its mid level
.include ../spice/wire.spice

* SOLVER: the project's one option set
.include ../spice/options.spice

* BENCH PARAMETERS
* The far clock's driver rests at its mid level, 0.35 V at every corner, behind 50 ohm; ckterm biases the
* pad between that and vdd/2, and the hyb copy's replica input sits on ckin (vdd/2). The front of the
* clock receiver is written out as in spice/ckrx.spice, through ckbuf; ckdly, whose gates draw no DC,
* is left out to keep 128 operating points short. Offset = v(hyb_p) - v(hyb_n), shown less its value at code 0 as ofsdac's bench
* shows it; zero_mv is the offset at code 0 itself, the part that R7 asks ckofs to trim.

* SUPPLIES
vdd vdd 0 {vdd}

* FAR END AND CODES (the ckofs code is altered below)
vfar far 0 0.35
rfar far ckpad 50
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vs s 0 0

* DEVICES: as in spice/ckrx.spice up to ckbuf
xpad ckpad 0 pad
cwckpad ckpad 0 {cw_ckpad*cscale}
xterm ckpad ckin vdd 0 ckterm
xhyb ckpad ckin vdd 0 0 0 0 hyb_p hyb_n vdd 0 hyb
xckofs c5 c4 c3 c2 c1 c0 s hyb_p hyb_n vdd 0 ofsdac
xamp hyb_p hyb_n amp_p amp_n vdd 0 rxamp
xbuf amp_p amp_n ck ckb vdd 0 ckbuf

.control
set num_threads=1
* results live in the const plot, so that they outlive each analysis
let vsup = @vdd[dc]
let curve = vector(127) * 0
let k = 0
let sg = 0
let lvl = 0
let st = 0
let zero_mv = 0
let vd = 0
while sg < 2
  let lvl = sg * vsup
  alter vs dc = $&lvl
  let k = 0
  while k < 64
    let lvl = vsup * (k - 2 * floor(k / 2))
    alter vc0 dc = $&lvl
    let lvl = vsup * (floor(k / 2) - 2 * floor(k / 4))
    alter vc1 dc = $&lvl
    let lvl = vsup * (floor(k / 4) - 2 * floor(k / 8))
    alter vc2 dc = $&lvl
    let lvl = vsup * (floor(k / 8) - 2 * floor(k / 16))
    alter vc3 dc = $&lvl
    let lvl = vsup * (floor(k / 16) - 2 * floor(k / 32))
    alter vc4 dc = $&lvl
    let lvl = vsup * floor(k / 32)
    alter vc5 dc = $&lvl
    op
    let vd = v(hyb_p) - v(hyb_n)
* curve runs from -63 (s = 0, code 63) through 0 to +63 (s = 1, code 63)
    if sg eq 0
      let curve[63 - k] = vd
    else
      let curve[63 + k] = vd
    end
    if k eq 0
      if sg eq 1
        let zero_mv = 1e3 * vd
      end
    end
    destroy $curplot
    let k = k + 1
  end
  let sg = sg + 1
end
let curve = 1e3 * (curve - curve[63])
let range_pos_mv = curve[126]
let range_neg_mv = curve[0]
let steps = vector(126) * 0
let k = 0
while k < 126
  let steps[k] = curve[k + 1] - curve[k]
  let k = k + 1
end
let step_max_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zero_mv = $&zero_mv"
.endc
.end
