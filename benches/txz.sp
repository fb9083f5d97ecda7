txz: driver output impedance against code, holding 1 and holding 0; mid; segment capacitance at the pad
* Two-point V/I at the pad into 50 ohm to 0.30 V and to 0.40 V: z = -dV/dI about the 50 ohm operating point.
* zu and zd carry the same code k in the sweep (holding 1 uses only zu, holding 0 only zd).
* SOLVER: the project's one option set
.include ../spice/options.spice
.include ../spice/wire.spice
.include ../spice/tx.spice

* SUPPLIES
vdd vdd 0 {vdd}
vbench bench 0 {vdd}

* DATA AND CLOCK: kit inverters on the bench supply; ck held at 1, so y follows d0
vdata data_in 0 0
vclock clock_in 0 0
vclockb clockb_in 0 {vdd}
xdata0 0 bench data_in d0 INVx4_ASAP7_75t_L
xdata1 0 bench data_in d1 INVx4_ASAP7_75t_L
xclock 0 bench clock_in ck INVx4_ASAP7_75t_L
xclockb 0 bench clockb_in ckb INVx4_ASAP7_75t_L

* CODES (set by the sweep below)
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

* LOADS: the line as 50 ohm to a Thevenin source; replica node left to its own load
rline pad line 50
vline line 0 0.35
ipad 0 pad dc 0 ac 0

* REFERENCE: the pad cell and pad wire alone, to take out of the pad node capacitance
xpadref padref 0 pad
cwire_padref padref 0 {cw_pad*cscale}
rpadref padref 0 50
ipadref 0 padref dc 0 ac 0

xtx d0 d1 ck ckb zu4 zu3 zu2 zu1 zu0 zd4 zd3 zd2 zd1 zd0 mid rc2 rc1 rc0 pad rep vdd 0 tx

.control
set num_threads=1
op
let supply = v(vdd)
set vs = "$&supply"
setplot const
let supply = $vs
let zhigh = vector(32)*0
let zlow = vector(32)*0

* SWEEP codes 16..31
let code = 16
while code < 32
  let v4 = floor(code/16)*supply
  let v3 = (floor(code/8) - 2*floor(code/16))*supply
  let v2 = (floor(code/4) - 2*floor(code/8))*supply
  let v1 = (floor(code/2) - 2*floor(code/4))*supply
  let v0 = (code - 2*floor(code/2))*supply
  alter vzu4 dc=$&v4
  alter vzu3 dc=$&v3
  alter vzu2 dc=$&v2
  alter vzu1 dc=$&v1
  alter vzu0 dc=$&v0
  alter vzd4 dc=$&v4
  alter vzd3 dc=$&v3
  alter vzd2 dc=$&v2
  alter vzd1 dc=$&v1
  alter vzd0 dc=$&v0
  foreach level 1 0
    if $level = 1
      alter vdata dc=0
    else
      alter vdata dc=$vs
    end
    dc vline 0.30 0.40 0.10
    let zdc = -(v(pad)[1] - v(pad)[0])/((v(pad)[1] - 0.40)/50 - (v(pad)[0] - 0.30)/50)
    set zs = "$&zdc"
    setplot const
    if $level = 1
      let zhigh[code] = $zs
    else
      let zlow[code] = $zs
    end
  end
  set cs = "$&code"
  let zh = zhigh[code]
  let zl = zlow[code]
  echo "z_high_ohm_code$cs = $&zh"
  echo "z_low_ohm_code$cs = $&zl"
  let code = code + 1
end

* NEAREST CODES to 50 ohm at this corner
let bu = 16
let bd = 16
let code = 16
while code < 32
  if abs(zhigh[code] - 50) < abs(zhigh[bu] - 50)
    let bu = code
  end
  if abs(zlow[code] - 50) < abs(zlow[bd] - 50)
    let bd = code
  end
  let code = code + 1
end
let zh = zhigh[bu]
let zl = zlow[bd]
let step_high = 100*(zhigh[bu - 1] - zhigh[bu])/zhigh[bu]
let step_low = 100*(zlow[bd - 1] - zlow[bd])/zlow[bd]
echo "zu_code = $&bu"
echo "z_high_ohm = $&zh"
echo "z_high_step_pct = $&step_high"
echo "zd_code = $&bd"
echo "z_low_ohm = $&zl"
echo "z_low_step_pct = $&step_low"

* MID at the nearest codes: Thevenin impedance and voltage, data toggled to both levels
let v4 = floor(bu/16)*supply
let v3 = (floor(bu/8) - 2*floor(bu/16))*supply
let v2 = (floor(bu/4) - 2*floor(bu/8))*supply
let v1 = (floor(bu/2) - 2*floor(bu/4))*supply
let v0 = (bu - 2*floor(bu/2))*supply
alter vzu4 dc=$&v4
alter vzu3 dc=$&v3
alter vzu2 dc=$&v2
alter vzu1 dc=$&v1
alter vzu0 dc=$&v0
let v4 = floor(bd/16)*supply
let v3 = (floor(bd/8) - 2*floor(bd/16))*supply
let v2 = (floor(bd/4) - 2*floor(bd/8))*supply
let v1 = (floor(bd/2) - 2*floor(bd/4))*supply
let v0 = (bd - 2*floor(bd/2))*supply
alter vzd4 dc=$&v4
alter vzd3 dc=$&v3
alter vzd2 dc=$&v2
alter vzd1 dc=$&v1
alter vzd0 dc=$&v0
alter vmid dc=$vs
foreach level 1 0
  if $level = 1
    alter vdata dc=0
  else
    alter vdata dc=$vs
  end
  dc vline 0.30 0.40 0.10
  let i0 = (v(pad)[0] - 0.30)/50
  let zdc = -(v(pad)[1] - v(pad)[0])/((v(pad)[1] - 0.40)/50 - i0)
  let vth = v(pad)[0] + zdc*i0
  let vrep = v(rep)[0]
  let pquiet = -(i(vdd)[0] + i(vdd)[1])/2*supply*1e3
  echo "mid_power_mw_data$level = $&pquiet"
  echo "mid_z_ohm_data$level = $&zdc"
  echo "mid_open_v_data$level = $&vth"
  echo "mid_rep_v_data$level = $&vrep"
  setplot const
end
alter vmid dc=0

* SEGMENT CAPACITANCE AT THE PAD (main, 1 GHz): pad node C less the reference pad cell and wire;
* state 1 holding 1, state 0 holding 0, state 2 all legs off
let w = 2*pi*1e9
foreach level 1 0 2
  if $level = 1
    alter vdata dc=0
  end
  if $level = 0
    alter vdata dc=$vs
  end
  if $level = 2
    alter vzu4 dc=0
    alter vzu3 dc=0
    alter vzu2 dc=0
    alter vzu1 dc=0
    alter vzu0 dc=0
    alter vzd4 dc=0
    alter vzd3 dc=0
    alter vzd2 dc=0
    alter vzd1 dc=0
    alter vzd0 dc=0
  end
  alter ipad ac=1
  alter ipadref ac=1
  ac lin 1 1e9 1e9
  let cseg = (imag(1/v(pad)) - imag(1/v(padref)))/w*1e15
  echo "segment_c_ff_state$level = $&cseg"
  setplot const
end
.endc
.end
