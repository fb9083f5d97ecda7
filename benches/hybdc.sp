hybdc: hyb DC gains over the own levels, far-signal linearity, eg range and step, input capacitance, power
.include ../spice/wire.spice

* BENCH PARAMETERS
* pad = own + far and rep = own, as in the lane: own 0.175 / 0.35 / 0.525 V (driver low, mid, high),
* far up to +-0.125 V, so the pad covers 0.05-0.65 V. Each hyb is loaded by its real next stages,
* rxamp and the offset DAC (code 0).
* 1 Tohm from every node to ground: nodes between two off switches have no DC path
.option rshunt=1e12

* SUPPLIES: one a cell of copy a, for its power
vdd vdd 0 {vdd}
vddhyb vddhyb 0 {vdd}
vddamp vddamp 0 {vdd}

* EG CODE: code n held from n x 250 ps to (n + 1) x 250 ps, 20 ps edges; read 10 ps before the next
* edge, so a transient is a DC sweep of the code. The DC analyses hold code 16 (the value at t = 0
* is 0, so veg4 is overridden there by alter).
veg0 eg0 0 pwl(0p 0 250p 0 270p {vdd} 500p {vdd} 520p 0 750p 0 770p {vdd} 1000p {vdd} 1020p 0
+ 1250p 0 1270p {vdd} 1500p {vdd} 1520p 0 1750p 0 1770p {vdd} 2000p {vdd} 2020p 0 2250p 0
+ 2270p {vdd} 2500p {vdd} 2520p 0 2750p 0 2770p {vdd} 3000p {vdd} 3020p 0 3250p 0 3270p {vdd}
+ 3500p {vdd} 3520p 0 3750p 0 3770p {vdd} 4000p {vdd} 4020p 0 4250p 0 4270p {vdd} 4500p {vdd}
+ 4520p 0 4750p 0 4770p {vdd} 5000p {vdd} 5020p 0 5250p 0 5270p {vdd} 5500p {vdd} 5520p 0 5750p 0
+ 5770p {vdd} 6000p {vdd} 6020p 0 6250p 0 6270p {vdd} 6500p {vdd} 6520p 0 6750p 0 6770p {vdd}
+ 7000p {vdd} 7020p 0 7250p 0 7270p {vdd} 7500p {vdd} 7520p 0 7750p 0 7770p {vdd})
veg1 eg1 0 pwl(0p 0 500p 0 520p {vdd} 1000p {vdd} 1020p 0 1500p 0 1520p {vdd} 2000p {vdd} 2020p 0
+ 2500p 0 2520p {vdd} 3000p {vdd} 3020p 0 3500p 0 3520p {vdd} 4000p {vdd} 4020p 0 4500p 0
+ 4520p {vdd} 5000p {vdd} 5020p 0 5500p 0 5520p {vdd} 6000p {vdd} 6020p 0 6500p 0 6520p {vdd}
+ 7000p {vdd} 7020p 0 7500p 0 7520p {vdd})
veg2 eg2 0 pwl(0p 0 1000p 0 1020p {vdd} 2000p {vdd} 2020p 0 3000p 0 3020p {vdd} 4000p {vdd} 4020p 0
+ 5000p 0 5020p {vdd} 6000p {vdd} 6020p 0 7000p 0 7020p {vdd})
veg3 eg3 0 pwl(0p 0 2000p 0 2020p {vdd} 4000p {vdd} 4020p 0 6000p 0 6020p {vdd})
veg4 eg4 0 pwl(0p 0 4000p 0 4020p {vdd})


* OFFSET DAC CODE 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vs s 0 0

* COPY A: pad = rep + far; sweeping vrep moves pad and rep together, sweeping vfar moves the pad alone
vrep rep 0 dc 0.35 ac 0
vfar pad rep dc 0 ac 0
xhyb pad rep eg4 eg3 eg2 eg1 eg0 op on vddhyb 0 hyb
xofs c5 c4 c3 c2 c1 c0 s op on vdd 0 ofsdac
xamp op on ap an vddamp 0 rxamp

* COPY B: independent pad and replica; the replica level that cancels a fixed pad level is found
* for all codes at once by secant steps on a per-code replica PWL
vpadb padb 0 dc 0.525
vrepb repb 0 pwl(0 0.35 1n 0.35)
xhybb padb repb eg4 eg3 eg2 eg1 eg0 opb onb vdd 0 hyb
xofsb c5 c4 c3 c2 c1 c0 s opb onb vdd 0 ofsdac
xampb opb onb apb anb vdd 0 rxamp

.control
set num_threads=1
* results live in the const plot, so that they outlive each analysis
let vsup = @vdd[dc]
let own = vector(3)
let own[0] = 0.175
let own[1] = 0.35
let own[2] = 0.525
let gss = vector(3)
let gfar = vector(3)
let inl = vector(3)
let lv = 0
let lo = 0
let hi = 0
let slope = 0
let worst = 0
let dev = 0
let k = 0
let n = 0
let e = 0
let cp = 0
let cn = 0
let cm_gain = 0
let cm_gain_own = 0
let out_cm_mid = 0
let ph = 0
let pa = 0
let gp = vector(32)
let gb = vector(32)
let gs = vector(32)
let yh = vector(32)
let yl = vector(32)
let gl = vector(32)
let sts = vector(31)
let stl = vector(31)
let crep = vector(3)
let pw = vector(126)
let r = vector(32)
let ra = vector(32)
let ya = vector(32)
let yb = vector(32)
let y = vector(32)
let yn = 0
let x = 0
let xp = 0
let it = 0
let resid_mv = 0
let cpad = vector(3)

* GAINS AND LINEARITY at eg 16: far swept +-0.125 V at each own level
alter veg4 dc = $&vsup
let n = 0
while n < 3
  let lv = own[n]
  alter vrep dc = $&lv
  dc vfar -0.125 0.125 0.005
  let d = v(op) - v(on)
* index 25 is far = 0; 23 and 27 are -10 and +10 mV
  let gss[n] = (d[27] - d[23]) / 0.02
  let slope = (d[50] - d[0]) / 0.25
  let gfar[n] = slope
  let worst = 0
  let k = 0
  while k < 51
    let dev = abs(d[k] - d[0] - slope * 0.005 * k)
    if dev > worst
      let worst = dev
    end
    let k = k + 1
  end
  let inl[n] = 100 * worst / abs(slope * 0.25)
  let n = n + 1
end
* common mode and power: pad and rep together over the own range, far 0
alter vfar dc = 0
dc vrep 0.175 0.525 0.005
let c = (v(op) + v(on)) / 2
* index 35 is mid (0.35 V); 33 and 37 are -10 and +10 mV
let cm_gain = abs(c[37] - c[33]) / 0.02
let cm_gain_own = abs(c[70] - c[0]) / 0.35
let out_cm_mid = c[35]
let ph = -vsup * (i(vddhyb)[0] + i(vddhyb)[70]) / 2
let pa = -vsup * (i(vddamp)[0] + i(vddamp)[70]) / 2

* EG SCAN, small signal about mid: pad gain and pad-plus-replica gain against the code
alter veg4 pwl = [ 0 0 4000p 0 4020p $&vsup ]
let e = 0
while e < 4
  if e eq 0
    alter vrep dc = 0.35
    alter vfar dc = 0.005
  end
  if e eq 1
    alter vfar dc = -0.005
  end
  if e eq 2
    alter vrep dc = 0.355
    alter vfar dc = 0
  end
  if e eq 3
    alter vrep dc = 0.345
  end
  tran 5p 8n 0 20p
  let vd = v(op) - v(on)
  linearize vd
* code k is read at index 50 k + 48
  let k = 0
  while k < 32
    if e eq 0
      let gp[k] = vd[50 * k + 48]
    end
    if e eq 1
      let gp[k] = (gp[k] - vd[50 * k + 48]) / 0.01
    end
    if e eq 2
      let gb[k] = vd[50 * k + 48]
    end
    if e eq 3
      let gb[k] = (gb[k] - vd[50 * k + 48]) / 0.01
    end
    let k = k + 1
  end
  let e = e + 1
end
* replica gain = -(gain from rep alone) / (gain from pad alone), rep alone = pad and rep less pad
let gs = (gp - gb) / gp
let gs = gs / gs[16]

* EG SCAN, large signal: the replica level y that cancels the pad at 0.35 +- 0.175 V, by secant
* steps from y = x and from the small-signal estimate x / gain
alter vrep dc = 0.35
let e = 0
while e < 2
  if e eq 0
    let x = 0.175
  else
    let x = -0.175
  end
  let xp = 0.35 + x
  alter vpadb dc = $&xp
  let ya = x + 0 * gs
  let yb = x / gs
  let it = 0
  while it < 6
    if it eq 0
      let y = ya
    else
      let y = yb
    end
    let pw[0] = 0
    let pw[1] = 0.35 + y[0]
    let k = 1
    while k < 32
      let pw[4 * k - 2] = 250e-12 * k
      let pw[4 * k - 1] = 0.35 + y[k - 1]
      let pw[4 * k] = 250e-12 * k + 20e-12
      let pw[4 * k + 1] = 0.35 + y[k]
      let k = k + 1
    end
    alter vrepb pwl = [ $&pw ]
    tran 5p 8n 0 20p
    let vd = v(opb) - v(onb)
    linearize vd
    let k = 0
    while k < 32
      let r[k] = vd[50 * k + 48]
      let k = k + 1
    end
    if it eq 0
      let ra = r
    else
* secant step; a converged code keeps its level
      let k = 0
      while k < 32
        if abs(r[k] - ra[k]) > 1e-9
          let yn = yb[k] - r[k] * (yb[k] - ya[k]) / (r[k] - ra[k])
          let ya[k] = yb[k]
          let ra[k] = r[k]
          let yb[k] = yn
        end
        let k = k + 1
      end
    end
    let it = it + 1
  end
  let k = 0
  while k < 32
    if e eq 0
      let yh[k] = yb[k]
    else
      let yl[k] = yb[k]
    end
    let k = k + 1
  end
  let resid_mv = 1e3 * vecmax(abs(r))
  echo "secant residual at own $&xp V: $&resid_mv mV"
  let e = e + 1
end
let gl = 0.35 / (yh - yl)
let gl = gl / gl[16]
let k = 0
while k < 31
  let sts[k] = gs[k + 1] - gs[k]
  let stl[k] = gl[k + 1] - gl[k]
  let k = k + 1
end

* INPUT CAPACITANCE at 1 GHz, own and far at mid, codes 0, 16 and 31; the replica side is excited
* with the pad held (vfar cancels vrep)
alter vrep dc = 0.35
alter vfar dc = 0
let n = 0
while n < 3
  if n eq 0
    alter veg4 dc = 0
    let e = 0
  end
  if n eq 1
    alter veg4 dc = $&vsup
    let e = 0
  end
  if n eq 2
    let e = vsup
  end
  alter veg3 dc = $&e
  alter veg2 dc = $&e
  alter veg1 dc = $&e
  alter veg0 dc = $&e
  alter vrep ac = 0
  alter vfar ac = 1
  ac lin 1 1g 1g
  let cpad[n] = imag(i(vfar)) / (2 * pi * 1e9)
  alter vrep ac = 1
  alter vfar ac = -1
  ac lin 1 1g 1g
  let crep[n] = imag(i(vrep) - i(vfar)) / (2 * pi * 1e9)
  let n = n + 1
end

* FIGURES
let dm_gain = gss[1]
let dm_gain_own_low = gss[0]
let dm_gain_own_high = gss[2]
let far_gain_own_low = gfar[0]
let far_gain_own_high = gfar[2]
let far_inl_pct = vecmax(inl)
let own_gain_drop_pct = 100 * (1 - vecmin(gss) / gss[1])
let eg_range_neg_pct = 100 * (gs[0] - 1)
let eg_range_pos_pct = 100 * (gs[31] - 1)
let eg_step_max_pct = 100 * vecmax(sts)
let eg_step_min_pct = 100 * vecmin(sts)
let eg_large_range_neg_pct = 100 * (gl[0] - 1)
let eg_large_range_pos_pct = 100 * (gl[31] - 1)
let eg_large_step_max_pct = 100 * vecmax(stl)
let eg_large_step_min_pct = 100 * vecmin(stl)
let cin_pad_ff = abs(1e15 * cpad[1])
let cin_rep_ff = abs(1e15 * crep[1])
let cin_rep_min_ff = abs(1e15 * crep[0])
let cin_rep_max_ff = abs(1e15 * crep[2])
let power_hyb_mw = 1e3 * ph
let power_rxamp_mw = 1e3 * pa
echo "dm_gain = $&dm_gain"
echo "dm_gain_own_low = $&dm_gain_own_low"
echo "dm_gain_own_high = $&dm_gain_own_high"
echo "far_gain_own_low = $&far_gain_own_low"
echo "far_gain_own_high = $&far_gain_own_high"
echo "own_gain_drop_pct = $&own_gain_drop_pct"
echo "far_inl_pct = $&far_inl_pct"
echo "cm_gain = $&cm_gain"
echo "cm_gain_own = $&cm_gain_own"
echo "out_cm_mid = $&out_cm_mid"
echo "eg_range_neg_pct = $&eg_range_neg_pct"
echo "eg_range_pos_pct = $&eg_range_pos_pct"
echo "eg_step_max_pct = $&eg_step_max_pct"
echo "eg_step_min_pct = $&eg_step_min_pct"
echo "eg_large_range_neg_pct = $&eg_large_range_neg_pct"
echo "eg_large_range_pos_pct = $&eg_large_range_pos_pct"
echo "eg_large_step_max_pct = $&eg_large_step_max_pct"
echo "eg_large_step_min_pct = $&eg_large_step_min_pct"
echo "cin_pad_ff = $&cin_pad_ff"
echo "cin_rep_ff = $&cin_rep_ff"
echo "cin_rep_min_ff = $&cin_rep_min_ff"
echo "cin_rep_max_ff = $&cin_rep_max_ff"
echo "power_hyb_mw = $&power_hyb_mw"
echo "power_rxamp_mw = $&power_rxamp_mw"
.endc
.end
