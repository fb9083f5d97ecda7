reptau: pad node and replica node time constants at the same codes (R1)
* The bench finds its own codes at the corner: zu and zd nearest 50 ohm (two-point V/I at the pad into
* 50 ohm to 0.35 V), then rc with the smallest tau difference. tau = -Im(Z)/(w Re(Z)) of the node
* impedance at 1 GHz (the Elmore time constant of a one-pole node), driver holding 1 and holding 0; the
* printed tau is the mean of the two levels. A 1 GHz step then gives 10-90 % edges and the 50 % delay
* difference of the two nodes as a cross-check.
* SOLVER: the project's one option set
.include ../spice/options.spice
.include ../spice/wire.spice
.include ../spice/tx.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* DATA AND CLOCK: kit inverters on the bench supply; ck held at 1, so y follows d0
vdata data_in data_step 0
vstep data_step 0 pulse(0 0 600p 10p 10p 490p 2n)
vclock clock_in 0 0
vclockb clockb_in 0 {vdd}
xdata0 0 bench data_in d0 INVx4_ASAP7_75t_L
xdata1 0 bench data_in d1 INVx4_ASAP7_75t_L
xclock 0 bench clock_in ck INVx4_ASAP7_75t_L
xclockb 0 bench clockb_in ckb INVx4_ASAP7_75t_L

* CODES (set by the search below)
vzu4 zu4 0 0
vzu3 zu3 0 0
vzu2 zu2 0 0
vzu1 zu1 0 0
vzu0 zu0 0 0
vzd4 zd4 0 0
vzd3 zd3 0 0
vzd2 zd2 0 0
vzd1 zd1 0 0
vzd0 zd0 0 0
vmid mid 0 0
vrc2 rc2 0 0
vrc1 rc1 0 0
vrc0 rc0 0 0

* LOADS: the line as 50 ohm to 0.35 V; hyb inputs as 5 fF on each node (bench only)
rline pad line 50
vline line 0 0.35
chyb_pad pad 0 {5f*cscale}
chyb_rep rep 0 {5f*cscale}
ipad 0 pad dc 0 ac 0
irep 0 rep dc 0 ac 0

xtx d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd 0 tx

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"
setplot const
let supply = $vs

* IMPEDANCE SEARCH: leg 1 holds 1 and sets zu, leg 0 holds 0 and sets zd. Binary search for the
* smallest code with z <= 50 ohm, then the nearer to 50 ohm of it and the code below.
foreach leg 1 0
  if $leg = 1
    alter vdata dc=0
  else
    alter vdata dc=$vs
  end
  let low = 1
  let high = 31
  let trial = 0
  let zlow = 0
  let zbelow = 0
  let step = 0
  while step < 7
    if step < 5
      let code = floor((low + high)/2)
    end
    if step = 5
      let code = low
    end
    if step = 6
      let code = low - 1
    end
    let v4 = floor(code/16)*supply
    let v3 = (floor(code/8) - 2*floor(code/16))*supply
    let v2 = (floor(code/4) - 2*floor(code/8))*supply
    let v1 = (floor(code/2) - 2*floor(code/4))*supply
    let v0 = (code - 2*floor(code/2))*supply
    if $leg = 1
      alter vzu4 dc=$&v4
      alter vzu3 dc=$&v3
      alter vzu2 dc=$&v2
      alter vzu1 dc=$&v1
      alter vzu0 dc=$&v0
    else
      alter vzd4 dc=$&v4
      alter vzd3 dc=$&v3
      alter vzd2 dc=$&v2
      alter vzd1 dc=$&v1
      alter vzd0 dc=$&v0
    end
    dc vline 0.30 0.40 0.10
    let zdc = -(v(pad)[1] - v(pad)[0])/((v(pad)[1] - 0.40)/50 - (v(pad)[0] - 0.30)/50)
    set zs = "$&zdc"
    setplot const
    let z = $zs
    if step < 5
      if z > 50
        let low = code + 1
      else
        let high = code
      end
    end
    if step = 5
      let zlow = z
    end
    if step = 6
      let zbelow = z
    end
    let step = step + 1
  end
  let code = low
  let zbest = zlow
  if abs(zbelow - 50) < abs(zlow - 50)
    let code = low - 1
    let zbest = zbelow
  end
  let v4 = floor(code/16)*supply
  let v3 = (floor(code/8) - 2*floor(code/16))*supply
  let v2 = (floor(code/4) - 2*floor(code/8))*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v0 = (code - 2*floor(code/2))*supply
  if $leg = 1
    alter vzu4 dc=$&v4
    alter vzu3 dc=$&v3
    alter vzu2 dc=$&v2
    alter vzu1 dc=$&v1
    alter vzu0 dc=$&v0
    echo "zu_code = $&code"
    echo "z_high_ohm = $&zbest"
  else
    alter vzd4 dc=$&v4
    alter vzd3 dc=$&v3
    alter vzd2 dc=$&v2
    alter vzd1 dc=$&v1
    alter vzd0 dc=$&v0
    echo "zd_code = $&code"
    echo "z_low_ohm = $&zbest"
  end
end

* TIME CONSTANTS: pad once per level, replica for each rc (index 8*level + rc)
let w = 2*pi*1e9
let tpad = vector(2)*0
let trep = vector(16)*0
foreach level 1 0
  if $level = 1
    alter vdata dc=0
  else
    alter vdata dc=$vs
  end
  alter ipad ac=1
  alter irep ac=0
  ac lin 1 1e9 1e9
  let tac = -imag(v(pad))/(w*real(v(pad)))*1e12
  set ts = "$&tac"
  setplot const
  let tpad[$level] = $ts
  alter ipad ac=0
  alter irep ac=1
  foreach rc 0 1 2 3 4 5 6 7
    let r2 = floor($rc/4)*supply
    let r1 = (floor($rc/2) - 2*floor($rc/4))*supply
    let r0 = ($rc - 2*floor($rc/2))*supply
    alter vrc2 dc=$&r2
    alter vrc1 dc=$&r1
    alter vrc0 dc=$&r0
    ac lin 1 1e9 1e9
    let tac = -imag(v(rep))/(w*real(v(rep)))*1e12
    set ts = "$&tac"
    setplot const
    let trep[8*$level + $rc] = $ts
  end
end
let tau_pad = (tpad[1] + tpad[0])/2
let best = 0
let bestdiff = 1e9
foreach rc 0 1 2 3 4 5 6 7
  let tr = (trep[8 + $rc] + trep[$rc])/2
  echo "tau_rep_ps_rc$rc = $&tr"
  if abs(tr - tau_pad) < bestdiff
    let bestdiff = abs(tr - tau_pad)
    let best = $rc
  end
end
let tau_rep = (trep[8 + best] + trep[best])/2
let tau_diff = tau_rep - tau_pad
let tph = tpad[1]
let tpl = tpad[0]
let trh = trep[8 + best]
let trl = trep[best]
echo "rc_code = $&best"
let margin = best
if 7 - best < margin
  let margin = 7 - best
end
echo "rc_end_margin = $&margin"
echo "tau_pad_high_ps = $&tph"
echo "tau_rep_high_ps = $&trh"
echo "tau_pad_low_ps = $&tpl"
echo "tau_rep_low_ps = $&trl"
echo "tau_pad_ps = $&tau_pad"
echo "tau_rep_ps = $&tau_rep"
echo "tau_diff_ps = $&tau_diff"

* STEP CROSS-CHECK at the chosen codes: d0 falls at 600 ps and rises at 1100 ps
let r2 = floor(best/4)*supply
let r1 = (floor(best/2) - 2*floor(best/4))*supply
let r0 = (best - 2*floor(best/2))*supply
alter vrc2 dc=$&r2
alter vrc1 dc=$&r1
alter vrc0 dc=$&r0
alter ipad ac=0
alter irep ac=0
alter vdata dc=0
alter @vstep[pulse] = [ 0 $vs 600p 10p 10p 490p 2n ]
tran 0.5p 1600p
meas tran pad_hi find v(pad) at=550p
meas tran pad_lo find v(pad) at=1050p
meas tran rep_hi find v(rep) at=550p
meas tran rep_lo find v(rep) at=1050p
let p10 = pad_lo + 0.1*(pad_hi - pad_lo)
let p50 = pad_lo + 0.5*(pad_hi - pad_lo)
let p90 = pad_lo + 0.9*(pad_hi - pad_lo)
let q10 = rep_lo + 0.1*(rep_hi - rep_lo)
let q50 = rep_lo + 0.5*(rep_hi - rep_lo)
let q90 = rep_lo + 0.9*(rep_hi - rep_lo)
meas tran pad_f90 when v(pad)=$&p90 fall=1
meas tran pad_f50 when v(pad)=$&p50 fall=1
meas tran pad_f10 when v(pad)=$&p10 fall=1
meas tran pad_r10 when v(pad)=$&p10 rise=1
meas tran pad_r50 when v(pad)=$&p50 rise=1
meas tran pad_r90 when v(pad)=$&p90 rise=1
meas tran rep_f90 when v(rep)=$&q90 fall=1
meas tran rep_f50 when v(rep)=$&q50 fall=1
meas tran rep_f10 when v(rep)=$&q10 fall=1
meas tran rep_r10 when v(rep)=$&q10 rise=1
meas tran rep_r50 when v(rep)=$&q50 rise=1
meas tran rep_r90 when v(rep)=$&q90 rise=1
let pad_rise = (pad_r90 - pad_r10)*1e12
let rep_rise = (rep_r90 - rep_r10)*1e12
let pad_fall = (pad_f10 - pad_f90)*1e12
let rep_fall = (rep_f10 - rep_f90)*1e12
let rise_delay = (rep_r50 - pad_r50)*1e12
let fall_delay = (rep_f50 - pad_f50)*1e12
echo "pad_rise_10_90_ps = $&pad_rise"
echo "rep_rise_10_90_ps = $&rep_rise"
echo "pad_fall_10_90_ps = $&pad_fall"
echo "rep_fall_10_90_ps = $&rep_fall"
echo "rise_delay_diff_ps = $&rise_delay"
echo "fall_delay_diff_ps = $&fall_delay"
.endc
.end
