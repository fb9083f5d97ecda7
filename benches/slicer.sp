slicer bench: offset trim, clock-to-q, power
.include ../spice/wire.spice

* BENCH PARAMETERS
.param tper = 125p
* SOLVER: the project's one option set
.include ../spice/options.spice

* SUPPLIES
vdd vdd 0 {vdd}
vckdd ckdd 0 {vdd}
vlddd lddd 0 {vdd}

* CLOCK: kit inverter on its own supply; ck rises about 55 ps in, then every 125 ps
vckin ckin 0 pulse({vdd} 0 40p 10p 10p {tper/2-10p} {tper})
xckdrv 0 ckdd ckin ck INVx4_ASAP7_75t_L
cwck ck 0 {cw_ck*cscale}

* INPUT COMMON MODE: the rxamp holds its outputs near an inverter's trip point, so a shorted kit
* inverter on a bench supply sets vcm, copied by a bench buffer
vcmdd cmdd 0 {vdd}
xcmref 0 cmdd cmtrip cmtrip INVx2_ASAP7_75t_L
ecm cm 0 cmtrip 0 1

* INPUTS: 200 ohm sources about vcm; the DC sources hold ip - in and a common-mode shift, the pulse
* sources add +-a/2 a side that flips every cycle, 50 ps after the rising ck edge (in the reset half)
vipdc ipdc cm dc 0 ac 1
vindc indc cm dc 0
vipstep ipsrc ipdc pulse(0 0 100p 10p 10p {tper-10p} {2*tper})
vinstep insrc indc pulse(0 0 100p 10p 10p {tper-10p} {2*tper})
rip ipsrc ip 200
rin insrc in 200

* TRIM CODE
vt4 t4 0 0
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* DEVICE AND LOADS
xdut ip in ck t4 t3 t2 t1 t0 q qb vdd 0 slicer
xldq 0 lddd q qload INVx2_ASAP7_75t_L
xldqb 0 lddd qb qbload INVx2_ASAP7_75t_L

.control
set num_threads=1
let vddv = @vdd[dc]
let half = 0.5*vddv
let vcmv = 0
op
let vcm_mv = 1000*v(cm)
echo "vcm_mv = $&vcm_mv"
setplot const

* OFFSET AGAINST TRIM CODE
* Signed code s = +m with t4 = 1, -m with t4 = 0 (m = t3..t0 binary). For each code a binary search
* over ip - in, one decision a step: a transient from the operating point (ck low, slicer reset),
* the first rising ck edge, q - qb read 50 ps into the next reset. The window is 4 mV a code +-24 mV
* (+-48 mV for the common-mode runs); 12 steps leave 0.01-0.02 mV. A result within 0.1 mV of the
* window's edge is a failed search, counted in trim_search_edge_hits.
* Sources are changed with alter, so the deck is not parsed again.
* Runs 0-30: codes -15..+15; run 31: t4 = 1 with magnitude 0; runs 32-35: codes -15 and +15 with the
* input common mode 15 mV below and above vcm (the trim pair's gates stay at the slicer's own vref).
let thr = vector(36)
let edges = 0
let k = 0
repeat 36
  let dcm = 0
  if k lt 31
    let code = k - 15
    let s4 = code gt 0
  else
    let code = 0
    let s4 = 1
  end
  if k gt 31
    let code = 30*(k - 2*floor(k/2)) - 15
    let s4 = code gt 0
    let dcm = 0.015*(2*floor((k - 32)/2) - 1)
  end
  let mag = abs(code)
  let b3 = floor(mag/8)
  let b2 = floor(mag/4) - 2*b3
  let b1 = floor(mag/2) - 2*floor(mag/4)
  let b0 = mag - 2*floor(mag/2)
  let vt = s4*vddv
  alter vt4 dc = $&vt
  let vt = b3*vddv
  alter vt3 dc = $&vt
  let vt = b2*vddv
  alter vt2 dc = $&vt
  let vt = b1*vddv
  alter vt1 dc = $&vt
  let vt = b0*vddv
  alter vt0 dc = $&vt
  let win = 0.024*(1 + (k gt 31))
  let lo = 0.004*code - win
  let hi = 0.004*code + win
  repeat 12
    let mid = (lo + hi)/2
    let vp = vcmv + dcm + mid/2
    let vn = vcmv + dcm - mid/2
    alter vipdc dc = $&vp
    alter vindc dc = $&vn
    tran 1p 170p
    let dq = v(q) - v(qb)
    let dqend = dq[length(dq)-1]
    if dqend gt 0
      let hi = mid
    else
      let lo = mid
    end
  end
  let thr[k] = 1000*(lo + hi)/2
  let edges = edges + (abs(thr[k] - 4*code) gt (1000*win - 0.1))
  let k = k + 1
end
let steps = thr[1,30] - thr[0,29]
let offset_code0_mv = thr[15]
let offset_sign_only_mv = thr[31] - thr[15]
let offset_code_m15_mv = thr[0]
let offset_code_m8_mv = thr[7]
let offset_code_m1_mv = thr[14]
let offset_code_p1_mv = thr[16]
let offset_code_p8_mv = thr[23]
let offset_code_p15_mv = thr[30]
let trim_range_pos_mv = thr[30] - thr[15]
let trim_range_neg_mv = thr[15] - thr[0]
let trim_step_mean_mv = (thr[30] - thr[0])/30
let trim_step_min_mv = vecmin(steps)
let trim_step_max_mv = vecmax(steps)
let trim_halfspan_cm_low_mv = (thr[33] - thr[32])/2
let trim_halfspan_cm_high_mv = (thr[35] - thr[34])/2
print thr
echo "offset_code0_mv = $&offset_code0_mv"
echo "offset_sign_only_mv = $&offset_sign_only_mv"
echo "offset_code_m15_mv = $&offset_code_m15_mv"
echo "offset_code_m8_mv = $&offset_code_m8_mv"
echo "offset_code_m1_mv = $&offset_code_m1_mv"
echo "offset_code_p1_mv = $&offset_code_p1_mv"
echo "offset_code_p8_mv = $&offset_code_p8_mv"
echo "offset_code_p15_mv = $&offset_code_p15_mv"
echo "trim_range_pos_mv = $&trim_range_pos_mv"
echo "trim_range_neg_mv = $&trim_range_neg_mv"
echo "trim_step_mean_mv = $&trim_step_mean_mv"
echo "trim_step_min_mv = $&trim_step_min_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "trim_halfspan_cm_low_mv = $&trim_halfspan_cm_low_mv"
echo "trim_halfspan_cm_high_mv = $&trim_halfspan_cm_high_mv"
echo "trim_search_edge_hits = $&edges"

* CLOCK-TO-Q AND POWER
* Code 0, ip - in = +-a flipping every cycle, so q and qb switch at every edge. The delay runs from ck
* crossing vdd/2 to the later of q and qb crossing vdd/2, the worst of a rising and a falling q.
* Power: the slicer's own supply over four cycles (clock driver and loads are on bench supplies).
alter vt4 dc = 0
alter vt3 dc = 0
alter vt2 dc = 0
alter vt1 dc = 0
alter vt0 dc = 0
alter vipdc dc = $&vcmv
alter vindc dc = $&vcmv
foreach amp 0.005 0.001 0.02
  let ahi = $amp/2
  let alo = -$amp/2
  alter @vipstep[pulse] = [ $&alo $&ahi 100p 10p 10p 115p 250p ]
  alter @vinstep[pulse] = [ $&ahi $&alo 100p 10p 10p 115p 250p ]
  tran 0.5p 1300p
  meas tran tck6 when v(ck)=half rise=6
  meas tran tck7 when v(ck)=half rise=7
  meas tran tck10 when v(ck)=half rise=10
  meas tran tq6 when v(q)=half cross=1 td=$&tck6
  meas tran tqb6 when v(qb)=half cross=1 td=$&tck6
  meas tran tq7 when v(q)=half cross=1 td=$&tck7
  meas tran tqb7 when v(qb)=half cross=1 td=$&tck7
  meas tran iavg avg i(vdd) from=$&tck6 to=$&tck10
  let dly = vector(4)
  let dly[0] = tq6 - tck6
  let dly[1] = tqb6 - tck6
  let dly[2] = tq7 - tck7
  let dly[3] = tqb7 - tck7
  let dly_ps = 1e12*vecmax(dly)
  let pwr_uw = -1e6*iavg*vddv
  let kick = 1000*vecmax(abs(v(ip) - v(in) - v(ipsrc) + v(insrc)))
  if $amp eq 0.005
    echo "clk_to_q_5mv_ps = $&dly_ps"
    echo "power_uw = $&pwr_uw"
    echo "kickback_diff_mv = $&kick"
  end
  if $amp eq 0.001
    echo "clk_to_q_1mv_ps = $&dly_ps"
  end
  if $amp eq 0.02
    echo "clk_to_q_20mv_ps = $&dly_ps"
  end
end

* INPUT CAPACITANCE
* Small-signal at 1 GHz from the operating point, ip side, with ck low (reset) and ck high (decided):
* C = Im(I/V)/w with I the current through the 200 ohm source.
alter @vipstep[pulse] = [ 0 0 100p 10p 10p 115p 250p ]
alter @vinstep[pulse] = [ 0 0 100p 10p 10p 115p 250p ]
let vp = vcmv + 0.005
let vn = vcmv - 0.005
alter vipdc dc = $&vp
alter vindc dc = $&vn
ac lin 1 1e9 1e9
let cin_reset_ff = 1e15*imag((v(ipsrc) - v(ip))/200/v(ip))/(2*pi*1e9)
echo "cin_reset_ff = $&cin_reset_ff"
let vck0 = 0
alter @vckin[pulse] = [ $&vck0 $&vck0 40p 10p 10p 52.5p 125p ]
ac lin 1 1e9 1e9
let cin_eval_ff = 1e15*imag((v(ipsrc) - v(ip))/200/v(ip))/(2*pi*1e9)
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end
