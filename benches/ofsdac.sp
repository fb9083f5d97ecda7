ofsdac: offset DAC swept over sign and code at the hyb output, at the three own levels
.include ../spice/wire.spice

* BENCH PARAMETERS
* pad = rep = own level (driver low, mid, high; far quiet), eg 16; the DAC sinks at the hyb output,
* which also feeds its real next stage, rxamp. Offset = v(op) - v(on) less its value at code 0.
* 1 Tohm from every node to ground: nodes between two off switches have no DC path
.option rshunt=1e12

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

* DAC CODE: code n held from n x 250 ps to (n + 1) x 250 ps, 20 ps edges; read 10 ps before the next
* edge (the hyb output settles in under 40 ps), so the transient is a DC sweep of the code
vc0 c0 0 pwl(0p 0 250p 0 270p {vdd} 500p {vdd} 520p 0 750p 0 770p {vdd} 1000p {vdd} 1020p 0 1250p 0
+ 1270p {vdd} 1500p {vdd} 1520p 0 1750p 0 1770p {vdd} 2000p {vdd} 2020p 0 2250p 0 2270p {vdd}
+ 2500p {vdd} 2520p 0 2750p 0 2770p {vdd} 3000p {vdd} 3020p 0 3250p 0 3270p {vdd} 3500p {vdd}
+ 3520p 0 3750p 0 3770p {vdd} 4000p {vdd} 4020p 0 4250p 0 4270p {vdd} 4500p {vdd} 4520p 0 4750p 0
+ 4770p {vdd} 5000p {vdd} 5020p 0 5250p 0 5270p {vdd} 5500p {vdd} 5520p 0 5750p 0 5770p {vdd}
+ 6000p {vdd} 6020p 0 6250p 0 6270p {vdd} 6500p {vdd} 6520p 0 6750p 0 6770p {vdd} 7000p {vdd}
+ 7020p 0 7250p 0 7270p {vdd} 7500p {vdd} 7520p 0 7750p 0 7770p {vdd} 8000p {vdd} 8020p 0 8250p 0
+ 8270p {vdd} 8500p {vdd} 8520p 0 8750p 0 8770p {vdd} 9000p {vdd} 9020p 0 9250p 0 9270p {vdd}
+ 9500p {vdd} 9520p 0 9750p 0 9770p {vdd} 10000p {vdd} 10020p 0 10250p 0 10270p {vdd} 10500p {vdd}
+ 10520p 0 10750p 0 10770p {vdd} 11000p {vdd} 11020p 0 11250p 0 11270p {vdd} 11500p {vdd} 11520p 0
+ 11750p 0 11770p {vdd} 12000p {vdd} 12020p 0 12250p 0 12270p {vdd} 12500p {vdd} 12520p 0 12750p 0
+ 12770p {vdd} 13000p {vdd} 13020p 0 13250p 0 13270p {vdd} 13500p {vdd} 13520p 0 13750p 0
+ 13770p {vdd} 14000p {vdd} 14020p 0 14250p 0 14270p {vdd} 14500p {vdd} 14520p 0 14750p 0
+ 14770p {vdd} 15000p {vdd} 15020p 0 15250p 0 15270p {vdd} 15500p {vdd} 15520p 0 15750p 0
+ 15770p {vdd})
vc1 c1 0 pwl(0p 0 500p 0 520p {vdd} 1000p {vdd} 1020p 0 1500p 0 1520p {vdd} 2000p {vdd} 2020p 0
+ 2500p 0 2520p {vdd} 3000p {vdd} 3020p 0 3500p 0 3520p {vdd} 4000p {vdd} 4020p 0 4500p 0
+ 4520p {vdd} 5000p {vdd} 5020p 0 5500p 0 5520p {vdd} 6000p {vdd} 6020p 0 6500p 0 6520p {vdd}
+ 7000p {vdd} 7020p 0 7500p 0 7520p {vdd} 8000p {vdd} 8020p 0 8500p 0 8520p {vdd} 9000p {vdd}
+ 9020p 0 9500p 0 9520p {vdd} 10000p {vdd} 10020p 0 10500p 0 10520p {vdd} 11000p {vdd} 11020p 0
+ 11500p 0 11520p {vdd} 12000p {vdd} 12020p 0 12500p 0 12520p {vdd} 13000p {vdd} 13020p 0 13500p 0
+ 13520p {vdd} 14000p {vdd} 14020p 0 14500p 0 14520p {vdd} 15000p {vdd} 15020p 0 15500p 0
+ 15520p {vdd})
vc2 c2 0 pwl(0p 0 1000p 0 1020p {vdd} 2000p {vdd} 2020p 0 3000p 0 3020p {vdd} 4000p {vdd} 4020p 0
+ 5000p 0 5020p {vdd} 6000p {vdd} 6020p 0 7000p 0 7020p {vdd} 8000p {vdd} 8020p 0 9000p 0
+ 9020p {vdd} 10000p {vdd} 10020p 0 11000p 0 11020p {vdd} 12000p {vdd} 12020p 0 13000p 0
+ 13020p {vdd} 14000p {vdd} 14020p 0 15000p 0 15020p {vdd})
vc3 c3 0 pwl(0p 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd} 8000p {vdd} 8020p 0
+ 10000p 0 10020p {vdd} 12000p {vdd} 12020p 0 14000p 0 14020p {vdd})
vc4 c4 0 pwl(0p 0 4000p 0 4020p {vdd} 8000p {vdd} 8020p 0 12000p 0 12020p {vdd})
vc5 c5 0 pwl(0p 0 8000p 0 8020p {vdd})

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
    tran 5p 16n 0 50p
    let vd = v(op) - v(on)
    let ptot = -(i(vdd) + i(vddofs)) * vsup
    let pofs = -i(vddofs) * vsup
* onto a 5 ps grid, so that sample k sits at index 50 k + 48
    linearize vd ptot pofs
* curve runs from -63 (s = 0, code 63) through 0 to +63 (s = 1, code 63)
    let k = 0
    while k < 64
      if sg eq 0
        let curve[63 - k] = vd[50 * k + 48]
      else
        let curve[63 + k] = vd[50 * k + 48]
      end
      let k = k + 1
    end
    if sg eq 0
      let zero = curve[63]
      if n eq 1
        let power_bias_uw = 1e6 * pofs[48]
      end
    else
      let zero = abs(curve[63] - zero)
      if zero > zero_mv
        let zero_mv = zero
      end
    end
    let pfull = ptot[3198] - ptot[48]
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
