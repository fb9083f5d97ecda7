hybdc: hyb DC gains over the own levels, far-signal linearity, eg range and step, input capacitance, power
.include ../spice/wire.spice

* BENCH PARAMETERS
* pad = own + far and rep = own, as in the lane: own 0.175 / 0.35 / 0.525 V (driver low, mid, high),
* far up to +-0.125 V, so the pad covers 0.05-0.65 V. Each hyb is loaded by its real next stages,
* rxamp and the offset DAC (code 0).
* SOLVER: the project's one option set
.include ../spice/options.spice

* SUPPLIES: copy A's hyb and rxamp each on their own, for their power
vdd vdd 0 {vdd}
vddhyb vddhyb 0 {vdd}
vddamp vddamp 0 {vdd}

* EG CODE: static levels, set by the control loop
veg4 eg4 0 {vdd}
veg3 eg3 0 0
veg2 eg2 0 0
veg1 eg1 0 0
veg0 eg0 0 0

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
* by a DC sweep of the replica about its small-signal estimate
vpadb padb 0 dc 0.525
vrepb repb 0 dc 0.35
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
let cpad = vector(3)
let x = 0
let xp = 0
let y = 0
let grep_est = 0
let b = 0
let code = 0
let found = 0
let eg_large_misses = 0

* GAINS AND LINEARITY at eg 16: far swept +-0.125 V at each own level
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

* EG SCAN: code by code. Small signal about mid: pad gain gp, pad-plus-replica gain gb (pad rides on
* rep), so the replica gain is gb - gp. Large signal: the replica level y that cancels the pad at
* 0.35 +- 0.175 V, from a DC sweep of copy B about x / (small-signal replica gain).
alter vrep dc = 0.35
alter vfar dc = 0
let code = 0
while code < 32
  let b = code % 2
  let e = b * vsup
  alter veg0 dc = $&e
  let b = floor(code / 2) % 2
  let e = b * vsup
  alter veg1 dc = $&e
  let b = floor(code / 4) % 2
  let e = b * vsup
  alter veg2 dc = $&e
  let b = floor(code / 8) % 2
  let e = b * vsup
  alter veg3 dc = $&e
  let b = floor(code / 16) % 2
  let e = b * vsup
  alter veg4 dc = $&e
  tf v(op, on) vfar
  let gp[code] = transfer_function
  tf v(op, on) vrep
  let gb[code] = transfer_function
  let grep_est = (gp[code] - gb[code]) / gp[code]
  let e = 0
  while e < 2
    if e eq 0
      let x = 0.175
    else
      let x = -0.175
    end
    let xp = 0.35 + x
    alter vpadb dc = $&xp
    let lo = 0.35 + x / grep_est * 0.8
    let hi = 0.35 + x / grep_est * 1.45
    if lo > hi
      let dev = lo
      let lo = hi
      let hi = dev
    end
    let dev = (hi - lo) / 20
    dc vrepb $&lo $&hi $&dev
    let vd = v(opb) - v(onb)
    let y = 0
    let found = 0
    let k = 0
    while k < length(vd) - 1
      if vd[k] * vd[k + 1] <= 0
        let y = v(repb)[k] - vd[k] * (v(repb)[k + 1] - v(repb)[k]) / (vd[k + 1] - vd[k]) - 0.35
        let found = 1
        let k = length(vd)
      end
      let k = k + 1
    end
* a level outside the window leaves y at 0 and is counted
    if found eq 0
      let eg_large_misses = eg_large_misses + 1
    end
    if e eq 0
      let yh[code] = y
    else
      let yl[code] = y
    end
    let e = e + 1
  end
  let code = code + 1
end
let gs = (gp - gb) / gp
let gs = gs / gs[16]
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
echo "eg_large_misses = $&eg_large_misses"
echo "cin_pad_ff = $&cin_pad_ff"
echo "cin_rep_ff = $&cin_rep_ff"
echo "cin_rep_min_ff = $&cin_rep_min_ff"
echo "cin_rep_max_ff = $&cin_rep_max_ff"
echo "power_hyb_mw = $&power_hyb_mw"
echo "power_rxamp_mw = $&power_rxamp_mw"
.endc
.end
