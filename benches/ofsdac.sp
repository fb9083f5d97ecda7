ofsdac: offset DAC swept over sign and code at the hyb output, at the three own levels
.include ../spice/wire.spice

* BENCH PARAMETERS
* pad = rep = own level (driver low, mid, high; far quiet), eg 16; the DAC sinks at the hyb output,
* which also feeds its real next stage, rxamp. Offset = v(op) - v(on) less its value at code 0.
* SOLVER: the project's one option set
.include ../spice/options.spice

* SUPPLIES: the DAC's own supply feeds only its bias and control inverters
vdd vdd 0 {vdd}
vddofs vddofs 0 {vdd}

* INPUTS AND HYB CODE
vpad pad 0 dc 0.35
vrep rep 0 dc 0.35
veg4 eg4 0 {vdd}
veg3 eg3 0 0
veg2 eg2 0 0
veg1 eg1 0 0
veg0 eg0 0 0

* DAC CODE: code n held from n x 1 ns to (n + 1) x 1 ns, 20 ps edges; read 10 ps before the next edge
* (a leg gate settles through its pass device in a few hundred ps at ss), so the transient is a DC
* sweep of the code
vc0 c0 0 pwl(0p 0 1000p 0 1020p {vdd} 2000p {vdd} 2020p 0 3000p 0 3020p {vdd} 4000p {vdd} 4020p 0
+ 5000p 0 5020p {vdd} 6000p {vdd} 6020p 0 7000p 0 7020p {vdd} 8000p {vdd} 8020p 0 9000p 0
+ 9020p {vdd} 10000p {vdd} 10020p 0 11000p 0 11020p {vdd} 12000p {vdd} 12020p 0 13000p 0
+ 13020p {vdd} 14000p {vdd} 14020p 0 15000p 0 15020p {vdd} 16000p {vdd} 16020p 0 17000p 0
+ 17020p {vdd} 18000p {vdd} 18020p 0 19000p 0 19020p {vdd} 20000p {vdd} 20020p 0 21000p 0
+ 21020p {vdd} 22000p {vdd} 22020p 0 23000p 0 23020p {vdd} 24000p {vdd} 24020p 0 25000p 0
+ 25020p {vdd} 26000p {vdd} 26020p 0 27000p 0 27020p {vdd} 28000p {vdd} 28020p 0 29000p 0
+ 29020p {vdd} 30000p {vdd} 30020p 0 31000p 0 31020p {vdd} 32000p {vdd} 32020p 0 33000p 0
+ 33020p {vdd} 34000p {vdd} 34020p 0 35000p 0 35020p {vdd} 36000p {vdd} 36020p 0 37000p 0
+ 37020p {vdd} 38000p {vdd} 38020p 0 39000p 0 39020p {vdd} 40000p {vdd} 40020p 0 41000p 0
+ 41020p {vdd} 42000p {vdd} 42020p 0 43000p 0 43020p {vdd} 44000p {vdd} 44020p 0 45000p 0
+ 45020p {vdd} 46000p {vdd} 46020p 0 47000p 0 47020p {vdd} 48000p {vdd} 48020p 0 49000p 0
+ 49020p {vdd} 50000p {vdd} 50020p 0 51000p 0 51020p {vdd} 52000p {vdd} 52020p 0 53000p 0
+ 53020p {vdd} 54000p {vdd} 54020p 0 55000p 0 55020p {vdd} 56000p {vdd} 56020p 0 57000p 0
+ 57020p {vdd} 58000p {vdd} 58020p 0 59000p 0 59020p {vdd} 60000p {vdd} 60020p 0 61000p 0
+ 61020p {vdd} 62000p {vdd} 62020p 0 63000p 0 63020p {vdd})
vc1 c1 0 pwl(0p 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0
+ 10000p 0 10020p {vdd} 12000p {vdd} 12020p 0 14000p 0 14020p {vdd} 16000p {vdd} 16020p 0 18000p 0
+ 18020p {vdd} 20000p {vdd} 20020p 0 22000p 0 22020p {vdd} 24000p {vdd} 24020p 0 26000p 0
+ 26020p {vdd} 28000p {vdd} 28020p 0 30000p 0 30020p {vdd} 32000p {vdd} 32020p 0 34000p 0
+ 34020p {vdd} 36000p {vdd} 36020p 0 38000p 0 38020p {vdd} 40000p {vdd} 40020p 0 42000p 0
+ 42020p {vdd} 44000p {vdd} 44020p 0 46000p 0 46020p {vdd} 48000p {vdd} 48020p 0 50000p 0
+ 50020p {vdd} 52000p {vdd} 52020p 0 54000p 0 54020p {vdd} 56000p {vdd} 56020p 0 58000p 0
+ 58020p {vdd} 60000p {vdd} 60020p 0 62000p 0 62020p {vdd})
vc2 c2 0 pwl(0p 0 4000p 0 4020p {vdd} 8000p {vdd} 8020p 0 12000p 0 12020p {vdd} 16000p {vdd}
+ 16020p 0 20000p 0 20020p {vdd} 24000p {vdd} 24020p 0 28000p 0 28020p {vdd} 32000p {vdd} 32020p 0
+ 36000p 0 36020p {vdd} 40000p {vdd} 40020p 0 44000p 0 44020p {vdd} 48000p {vdd} 48020p 0 52000p 0
+ 52020p {vdd} 56000p {vdd} 56020p 0 60000p 0 60020p {vdd})
vc3 c3 0 pwl(0p 0 8000p 0 8020p {vdd} 16000p {vdd} 16020p 0 24000p 0 24020p {vdd} 32000p {vdd}
+ 32020p 0 40000p 0 40020p {vdd} 48000p {vdd} 48020p 0 56000p 0 56020p {vdd})
vc4 c4 0 pwl(0p 0 16000p 0 16020p {vdd} 32000p {vdd} 32020p 0 48000p 0 48020p {vdd})
vc5 c5 0 pwl(0p 0 32000p 0 32020p {vdd})

vs s 0 0

* DEVICE AND LOADS
xhyb pad rep eg4 eg3 eg2 eg1 eg0 op on vdd 0 hyb
xofs c5 c4 c3 c2 c1 c0 s op on vddofs 0 ofsdac
xamp op on ap an vdd 0 rxamp

.control
set num_threads=1
* results live in the const plot, so that they outlive each analysis
let vsup = @vdd[dc]
let own = vector(3)
let own[0] = 0.175
let own[1] = 0.35
let own[2] = 0.525
let curve = vector(127)
let lv = 0
let sg = 0
let e = 0
let k = 0
let st = 0
let zero = 0
let pfull = 0
let range_pos_mv = 1e30
let range_neg_mv = -1e30
let step_max_mv = 0
let step_min_mv = 1e30
let zero_mv = 0
let power_bias_uw = 0
let power_full_mw = 0
let n = 0
while n < 3
  let lv = own[n]
  alter vpad dc = $&lv
  alter vrep dc = $&lv
  let sg = 0
  while sg < 2
    let e = sg * vsup
    alter vs dc = $&e
    tran 5p 64n 0 50p
    let vd = v(op) - v(on)
    let ptot = -(i(vdd) + i(vddofs)) * vsup
    let pofs = -i(vddofs) * vsup
* onto a 5 ps grid, so that sample k sits at index 200 k + 198
    linearize vd ptot pofs
* curve runs from -63 (s = 0, code 63) through 0 to +63 (s = 1, code 63)
    let k = 0
    while k < 64
      if sg eq 0
        let curve[63 - k] = vd[200 * k + 198]
      else
        let curve[63 + k] = vd[200 * k + 198]
      end
      let k = k + 1
    end
    if sg eq 0
      let zero = curve[63]
      if n eq 1
        let power_bias_uw = 1e6 * pofs[198]
      end
    else
      let zero = abs(curve[63] - zero)
      if zero > zero_mv
        let zero_mv = zero
      end
    end
    let pfull = ptot[12798] - ptot[198]
    if pfull > power_full_mw
      let power_full_mw = pfull
    end
    let sg = sg + 1
  end
  let curve = 1e3 * (curve - curve[63])
  if curve[126] < range_pos_mv
    let range_pos_mv = curve[126]
  end
  if curve[0] > range_neg_mv
    let range_neg_mv = curve[0]
  end
  let k = 0
  while k < 126
    let st = curve[k + 1] - curve[k]
    if st > step_max_mv
      let step_max_mv = st
    end
    if st < step_min_mv
      let step_min_mv = st
    end
    let k = k + 1
  end
  let n = n + 1
end
let zero_mv = 1e3 * zero_mv
let power_full_mw = 1e3 * power_full_mw
echo "range_pos_mv = $&range_pos_mv"
echo "range_neg_mv = $&range_neg_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "zero_mv = $&zero_mv"
echo "power_bias_uw = $&power_bias_uw"
echo "power_full_mw = $&power_full_mw"
.endc
.end
