txedge: transmitter edges, duty, pad swing and power with PRBS7 data
* ck/ckb: 8 GHz from kit inverters, ck high at 0 ps, rising at 100 ps + k 125 ps. d0/d1: 8 Gb/s
* half-rate streams from kit inverters, launched 20 ps after each ck fall: eight periods of d0 = 1,
* d1 = 0 (y a 16 Gb/s clock pattern, 100-1100 ps), then PRBS7 (dael.prbs, seed own_data) split even
* bits to d0, odd to d1 (1100-9100 ps). The pad sees 50 ohm to 0.35 V; the bench finds zu/zd nearest 50 ohm first.
* Figures: y and pad 20-80 % edges and duty error (high time less half the period) on the clock
* pattern, swings and power over the PRBS part, bit errors at the pad over 128 bits.
* SOLVER: the project's one option set
.include ../spice/options.spice
.include ../spice/wire.spice
.include ../spice/tx.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench_data bench_data 0 {vdd}
vbench_clock bench_clock 0 {vdd}

* DATA AND CLOCK: kit inverters on bench supplies (the PWL is the complement of d0/d1)
vdata0 data0_pwl 0 pwl(0p 0 1057.5p 0 1072.5p {vdd} 1432.5p {vdd} 1447.5p 0 1557.5p 0 
+ 1572.5p {vdd} 1807.5p {vdd} 1822.5p 0 1932.5p 0 1947.5p {vdd} 2182.5p {vdd} 2197.5p 0 
+ 2432.5p 0 2447.5p {vdd} 2557.5p {vdd} 2572.5p 0 2807.5p 0 2822.5p {vdd} 2932.5p {vdd} 
+ 2947.5p 0 3057.5p 0 3072.5p {vdd} 3182.5p {vdd} 3197.5p 0 3432.5p 0 3447.5p {vdd} 
+ 3557.5p {vdd} 3572.5p 0 4057.5p 0 4072.5p {vdd} 4182.5p {vdd} 4197.5p 0 4432.5p 0 
+ 4447.5p {vdd} 4807.5p {vdd} 4822.5p 0 5057.5p 0 5072.5p {vdd} 5182.5p {vdd} 5197.5p 0 
+ 5307.5p 0 5322.5p {vdd} 5557.5p {vdd} 5572.5p 0 5682.5p 0 5697.5p {vdd} 5807.5p {vdd} 
+ 5822.5p 0 6182.5p 0 6197.5p {vdd} 6307.5p {vdd} 6322.5p 0 6682.5p 0 6697.5p {vdd} 
+ 6932.5p {vdd} 6947.5p 0 7182.5p 0 7197.5p {vdd} 7432.5p {vdd} 7447.5p 0 7557.5p 0 
+ 7572.5p {vdd} 7682.5p {vdd} 7697.5p 0 7807.5p 0 7822.5p {vdd} 7932.5p {vdd} 7947.5p 0 
+ 8057.5p 0 8072.5p {vdd} 8182.5p {vdd} 8197.5p 0)
vdata1 data1_in 0 pwl(0p {vdd} 1807.5p {vdd} 1822.5p 0 1932.5p 0 1947.5p {vdd} 2557.5p {vdd} 
+ 2572.5p 0 2807.5p 0 2822.5p {vdd} 3307.5p {vdd} 3322.5p 0 3432.5p 0 3447.5p {vdd} 
+ 3557.5p {vdd} 3572.5p 0 3682.5p 0 3697.5p {vdd} 4057.5p {vdd} 4072.5p 0 4557.5p 0 
+ 4572.5p {vdd} 4807.5p {vdd} 4822.5p 0 4932.5p 0 4947.5p {vdd} 5307.5p {vdd} 5322.5p 0 
+ 5432.5p 0 5447.5p {vdd} 5557.5p {vdd} 5572.5p 0 5807.5p 0 5822.5p {vdd} 6057.5p {vdd} 
+ 6072.5p 0 6432.5p 0 6447.5p {vdd} 6557.5p {vdd} 6572.5p 0 6682.5p 0 6697.5p {vdd} 
+ 6807.5p {vdd} 6822.5p 0 6932.5p 0 6947.5p {vdd} 7182.5p {vdd} 7197.5p 0 7807.5p 0 
+ 7822.5p {vdd} 7932.5p {vdd} 7947.5p 0 8057.5p 0 8072.5p {vdd} 8557.5p {vdd} 8572.5p 0 
+ 8932.5p 0 8947.5p {vdd})
vhold0 data0_in data0_pwl 0
vclock clock_in 0 pulse(0 {vdd} 30p 15p 15p 47.5p 125p)
vclockb clockb_in 0 pulse({vdd} 0 30p 15p 15p 47.5p 125p)
xdata0 0 bench_data data0_in d0 INVx4_ASAP7_75t_L
xdata1 0 bench_data data1_in d1 INVx4_ASAP7_75t_L
xclock 0 bench_clock clock_in ck INVx4_ASAP7_75t_L
xclockb 0 bench_clock clockb_in ckb INVx4_ASAP7_75t_L

* CODES (set by the search below), mid off, rc = 3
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
vrc1 rc1 0 {vdd}
vrc0 rc0 0 {vdd}

* LOADS: the line as 50 ohm to 0.35 V; hyb inputs as 5 fF on each node (bench only)
rline pad line 50
vline line 0 0.35
chyb_pad pad 0 {5f*cscale}
chyb_rep rep 0 {5f*cscale}
vforce force 0 0.35

xtx d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd 0 tx

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"
setplot const
let supply = $vs

* IMPEDANCE SEARCH as in reptau (ck = 1 at t = 0, so y = d0): leg 1 holds 1 and sets zu, leg 0 sets zd
foreach leg 1 0
  if $leg = 1
    alter vhold0 dc=0
  else
    alter vhold0 dc=$vs
  end
  let low = 1
  let high = 31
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

* STATIC POWER: tx supply holding 1 and holding 0; the driver's part is the current into the line
alter vhold0 dc=0
op
let p1 = -i(vdd)*v(vdd)
let pline = v(vdd)*(v(pad) - 0.35)/50
set sp1 = "$&p1"
set spl = "$&pline"
setplot const
alter vhold0 dc=$vs
op
let p0 = -i(vdd)*v(vdd)
set sp0 = "$&p0"
setplot const
let static_mw = ($sp1 + $sp0)/2*1e3
let driver_static_mw = $spl/2*1e3
let replica_load_static_mw = static_mw - driver_static_mw
alter vhold0 dc=0

* TRANSIENT: edges and duty on the clock pattern, each edge found after the one before it, from the
* first ck rise after 650 ps; the PRBS part ends at 9100 ps, the run at 9300 ps for the last bits' delay
tran 1p 9300p
let half = supply/2
let y20 = 0.2*supply
let y80 = 0.8*supply
meas tran ck_r when v(ck)=$&half rise=1 td=650p
set tc = "$&ck_r"
meas tran ck_f when v(ck)=$&half fall=1 td=$tc
meas tran y_r when v(xtx.y)=$&half rise=1 td=$tc
set ty = "$&y_r"
meas tran y_r2 when v(xtx.y)=$&half rise=2 td=$tc
meas tran y_f when v(xtx.y)=$&half fall=1 td=$ty
meas tran y_rise1 trig v(xtx.y) val=$&y20 rise=1 td=$tc targ v(xtx.y) val=$&y80 rise=1 td=$tc
meas tran y_fall1 trig v(xtx.y) val=$&y80 fall=1 td=$ty targ v(xtx.y) val=$&y20 fall=1 td=$ty
meas tran y_rise2 trig v(xtx.y) val=$&y20 rise=2 td=$tc targ v(xtx.y) val=$&y80 rise=2 td=$tc
meas tran y_fall2 trig v(xtx.y) val=$&y80 fall=2 td=$ty targ v(xtx.y) val=$&y20 fall=2 td=$ty
meas tran pad_max max v(pad) from=1100p to=9100p
meas tran pad_min min v(pad) from=1100p to=9100p
meas tran rep_max max v(rep) from=1100p to=9100p
meas tran rep_min min v(rep) from=1100p to=9100p
meas tran pad_top max v(pad) from=650p to=1100p
meas tran pad_bottom min v(pad) from=650p to=1100p
let p20 = pad_bottom + 0.2*(pad_top - pad_bottom)
let p50 = pad_bottom + 0.5*(pad_top - pad_bottom)
let p80 = pad_bottom + 0.8*(pad_top - pad_bottom)
meas tran pad_r when v(pad)=$&p50 rise=1 td=$ty
set tp = "$&pad_r"
meas tran pad_f when v(pad)=$&p50 fall=1 td=$tp
meas tran pad_rise1 trig v(pad) val=$&p20 rise=1 td=$ty targ v(pad) val=$&p80 rise=1 td=$ty
meas tran pad_fall1 trig v(pad) val=$&p80 fall=1 td=$tp targ v(pad) val=$&p20 fall=1 td=$tp
meas tran ivdd avg i(vdd) from=1100p to=9100p
meas tran iclock avg i(vbench_clock) from=1100p to=9100p
let period = y_r2 - y_r
let y_high = y_f - y_r
let ck_high = ck_f - ck_r
let pad_high = pad_f - pad_r
let y_duty = (y_high - period/2)*1e12
let ck_duty = (ck_high - period/2)*1e12
let pad_duty = (pad_high - period/2)*1e12
let y_rise = (y_rise1 + y_rise2)/2*1e12
let y_fall = (y_fall1 + y_fall2)/2*1e12
let pad_rise = pad_rise1*1e12
let pad_fall = pad_fall1*1e12
let pad_swing = pad_max - pad_min
let rep_swing = rep_max - rep_min
let power = -ivdd*supply*1e3
let dynamic = power - static_mw
let clock_driver = -iclock*supply*1e3
let latency = pad_r - ck_r
set slat = "$&latency"
set sp50 = "$&p50"
echo "y_rise_ps = $&y_rise"
echo "y_fall_ps = $&y_fall"
echo "y_duty_error_ps = $&y_duty"
echo "clock_duty_error_ps = $&ck_duty"
echo "pad_rise_ps = $&pad_rise"
echo "pad_fall_ps = $&pad_fall"
echo "pad_duty_error_ps = $&pad_duty"
echo "pad_swing_v = $&pad_swing"
echo "rep_swing_v = $&rep_swing"
echo "power_mw = $&power"
echo "static_mw = $&static_mw"
echo "driver_static_mw = $&driver_static_mw"
echo "replica_load_static_mw = $&replica_load_static_mw"
echo "dynamic_mw = $&dynamic"
echo "clock_driver_mw = $&clock_driver"

* BIT CHECK: 128 PRBS bits at the pad, sampled a quarter period after each edge time (ck edge + latency)
linearize v(pad)
compose expect values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1 0
let errors = 0
let k = 0
while k < 128
  let ts = 100e-12 + (8 + floor(k/2))*125e-12 + (k - 2*floor(k/2))*62.5e-12 + $slat + 31.25e-12
  let index = floor(ts/1e-12 + 0.5)
  let bit = 0
  if v(pad)[index] > $sp50
    let bit = 1
  end
  if bit <> expect[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "bits_checked = 128"
echo "bit_errors = $&errors"
.endc
.end
