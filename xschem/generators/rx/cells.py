from sheet import Sheet
import sys
OUT = sys.argv[1] if len(sys.argv) > 1 else str(__import__('pathlib').Path(__file__).resolve().parents[2] / 'cells')

def ports(sh, ins, outs, ios, x=-900, y=-400):
    for net in ins:
        sh.port('ipin', x, y, net); y += 40
    for net in outs:
        sh.port('opin', x, y, net); y += 40
    for net in ios:
        sh.port('iopin', x, y, net); y += 40

# ---------------------------------------------------------------- HYB
FIXED = 13
LOAD = 44
CROSS = 27
def hyb():
    sh = Sheet()
    ports(sh, ['pad', 'rep', 'eg4', 'eg3', 'eg2', 'eg1', 'eg0'], ['op', 'on'], ['vdd', 'vss'])
    sh.title(-900, -520, 'hyb: pad inverter drives on, rep inverter drives op, so op - on = gain x (pad - rep)')
    # CONTROL
    X, Y = -400, -400
    sh.text(X - 60, Y - 80, 'CONTROL: eg bits and their complements for the P switches')
    for k in range(5):
        x = X + k * 520
        sh.fet(x, Y, f'Neg{k}_invert_n', 'n', f'eg{k}_bar', f'eg{k}', 'vss', 1, '1 fin: static control inverter')
        sh.fet(x, Y + 120, f'Neg{k}_invert_p', 'p', f'eg{k}_bar', f'eg{k}', 'vdd', 1, '1 fin: static control inverter')
    # INPUT SIDES
    for side, inp, out, y0 in (('rep', 'rep', 'op', -100), ('pad', 'pad', 'on', 700)):
        x = -400
        if side == 'rep':
            sh.text(x - 60, y0 - 80, 'REPLICA INPUT: 13 fixed units plus eg-weighted units; code 16 equals the pad side')
        else:
            sh.text(x - 60, y0 - 80, 'PAD INPUT: the same units as the replica side, switches tied to code 16, so both sides match in gm, caps and degeneration')
        sh.fet(x, y0, f'N{side}_fixed_n', 'n', out, inp, 'vss', FIXED,
               '13 fins: fixed units, 63 % of nominal gm (code 0 = -36 %)')
        sh.fet(x, y0 + 120, f'N{side}_fixed_p', 'p', out, inp, 'vdd', FIXED,
               '13 fins: 1:1 with N, trip point near vdd/2')
        for k in range(5):
            x = -400 + (k + 1) * 520
            if side == 'rep':
                gn, gp = f'eg{k}', f'eg{k}_bar'
            else:
                gn, gp = ('vdd', 'vss') if k == 4 else ('vss', 'vdd')
            sn = f'{side}_bit{k}_source_n'
            sp = f'{side}_bit{k}_source_p'
            if k == 0:
                sh.fet(x, y0, f'N{side}_bit0_n', 'n', out, inp, sn + '_a', 1, '1 fin: LSB unit, half gm by its stacked switch')
                sh.fet(x, y0 + 120, f'N{side}_bit0_switch_n_a', 'n', sn + '_a', gn, sn + '_b', 1, '1 fin, 2 stacked: degenerates the unit to half')
                sh.fet(x, y0 + 240, f'N{side}_bit0_switch_n_b', 'n', sn + '_b', gn, 'vss', 1, '1 fin: second of the stack')
                sh.fet(x, y0 + 360, f'N{side}_bit0_p', 'p', out, inp, sp + '_a', 1, '1 fin: LSB unit, P half')
                sh.fet(x, y0 + 480, f'N{side}_bit0_switch_p_a', 'p', sp + '_a', gp, sp + '_b', 1, '1 fin, 2 stacked: as the N side')
                sh.fet(x, y0 + 600, f'N{side}_bit0_switch_p_b', 'p', sp + '_b', gp, 'vdd', 1, '1 fin: second of the stack')
            else:
                w = 2 ** (k - 1)
                sh.fet(x, y0, f'N{side}_bit{k}_n', 'n', out, inp, sn, w, f'{w} fin{"s" if w > 1 else ""}: binary weight, {w} units')
                sh.fet(x, y0 + 120, f'N{side}_bit{k}_switch_n', 'n', sn, gn, 'vss', 8 * w, f'{8*w} fins: 8x the unit, 5 % degeneration in every weight')
                sh.fet(x, y0 + 360, f'N{side}_bit{k}_p', 'p', out, inp, sp, w, f'{w} fin{"s" if w > 1 else ""}: P half of the unit')
                sh.fet(x, y0 + 480, f'N{side}_bit{k}_switch_p', 'p', sp, gp, 'vdd', 8 * w, f'{8*w} fins: 8x the unit')
    # LOADS AND CROSS PAIR
    y0 = 1500
    sh.text(-460, y0 - 80, 'LOADS: shorted inverters; CROSS PAIR: inverters op to on and on to op')
    sh.fet(-400, y0, 'Nload_op_n', 'n', 'op', 'op', 'vss', LOAD, '44 fins: diode load about 2.1 g_in, DM gain 1 with the cross pair')
    sh.fet(-400, y0 + 120, 'Nload_op_p', 'p', 'op', 'op', 'vdd', LOAD, '44 fins: P half, 1:1')
    sh.fet(120, y0, 'Nload_on_n', 'n', 'on', 'on', 'vss', LOAD, '44 fins: as op')
    sh.fet(120, y0 + 120, 'Nload_on_p', 'p', 'on', 'on', 'vdd', LOAD, '44 fins: as op')
    sh.fet(640, y0, 'Ncross_op_n', 'n', 'op', 'on', 'vss', CROSS, '27 fins: about 1.3 g_in; CM gain 0.27')
    sh.fet(640, y0 + 120, 'Ncross_op_p', 'p', 'op', 'on', 'vdd', CROSS, '27 fins: P half')
    sh.fet(1160, y0, 'Ncross_on_n', 'n', 'on', 'op', 'vss', CROSS, '27 fins: as op')
    sh.fet(1160, y0 + 120, 'Ncross_on_p', 'p', 'on', 'op', 'vdd', CROSS, '27 fins: as op')
    sh.text(-460, y0 + 260, 'WIRE LOADS: cwire on every net but the supplies')
    sh.wirecaps(-400, y0 + 360)
    sh.write(f'{OUT}/hyb.sch')

# ---------------------------------------------------------------- RXAMP
AIN, ALOAD, ACROSS = 42, 32, 23
def rxamp():
    sh = Sheet()
    ports(sh, ['ip', 'in'], ['op', 'on'], ['vdd', 'vss'])
    sh.title(-900, -520, 'rxamp: ip inverter drives on, in inverter drives op, so op - on = gain x (ip - in)')
    y0 = -400
    sh.text(-460, y0 - 80, 'INPUTS')
    sh.fet(-400, y0, 'Nin_ip_n', 'n', 'on', 'ip', 'vss', AIN, '42 fins: gm for 14 GHz a stage at ss into two slicers')
    sh.fet(-400, y0 + 120, 'Nin_ip_p', 'p', 'on', 'ip', 'vdd', AIN, '42 fins: 1:1, trip near vdd/2 like the hyb')
    sh.fet(120, y0, 'Nin_in_n', 'n', 'op', 'in', 'vss', AIN, '42 fins: as ip')
    sh.fet(120, y0 + 120, 'Nin_in_p', 'p', 'op', 'in', 'vdd', AIN, '42 fins: as ip')
    y0 = -40
    sh.text(-460, y0 - 80, 'LOADS AND CROSS PAIR')
    sh.fet(-400, y0, 'Nload_op_n', 'n', 'op', 'op', 'vss', ALOAD, '32 fins: gL - gx + gds = g_in / 3')
    sh.fet(-400, y0 + 120, 'Nload_op_p', 'p', 'op', 'op', 'vdd', ALOAD, '32 fins: P half')
    sh.fet(120, y0, 'Nload_on_n', 'n', 'on', 'on', 'vss', ALOAD, '32 fins: as op')
    sh.fet(120, y0 + 120, 'Nload_on_p', 'p', 'on', 'on', 'vdd', ALOAD, '32 fins: as op')
    sh.fet(640, y0, 'Ncross_op_n', 'n', 'op', 'on', 'vss', ACROSS, '23 fins: gain 2.6-3.4 over corners and own levels')
    sh.fet(640, y0 + 120, 'Ncross_op_p', 'p', 'op', 'on', 'vdd', ACROSS, '23 fins: P half')
    sh.fet(1160, y0, 'Ncross_on_n', 'n', 'on', 'op', 'vss', ACROSS, '23 fins: as op')
    sh.fet(1160, y0 + 120, 'Ncross_on_p', 'p', 'on', 'op', 'vdd', ACROSS, '23 fins: as op')
    sh.text(-460, 280, 'WIRE LOADS: cwire on every net but the supplies')
    sh.wirecaps(-400, 380)
    sh.write(f'{OUT}/rxamp.sch')

# ---------------------------------------------------------------- OFSDAC
BN, BP, STEER = 2, 6, 96
def ofsdac():
    sh = Sheet()
    ports(sh, ['c5', 'c4', 'c3', 'c2', 'c1', 'c0', 's'], ['op', 'on'], ['vdd', 'vss'])
    sh.title(-900, -520, 'ofsdac: 63 binary units sunk from on (s = 1, op - on rises) or from op (s = 0)')
    y0 = -400
    sh.text(-460, y0 - 80, 'BIAS: shorted inverter near the trip point, so a leg tracks the hyb gm over corners; SIGN')
    sh.fet(-400, y0, 'Nbias_n', 'n', 'bias', 'bias', 'vss', BN, '2 fins: with 6 P fins, bias sits above the trip point')
    sh.fet(-400, y0 + 120, 'Nbias_p', 'p', 'bias', 'bias', 'vdd', BP, '6 fins: sets 2.4 mV a unit at the hyb out at tt')
    sh.fet(120, y0, 'Nsign_invert_n', 'n', 's_bar', 's', 'vss', 1, '1 fin: static control inverter')
    sh.fet(120, y0 + 120, 'Nsign_invert_p', 'p', 's_bar', 's', 'vdd', 1, '1 fin: static control inverter')
    y0 = -40
    sh.text(-460, y0 - 80, 'LEGS: a code bit switches its leg gate between bias and vss, so only the leg and one steering switch stand in the current path')
    for k in range(6):
        x = -400 + k * 520
        w = 2 ** k
        sh.fet(x, y0, f'Ncode{k}_invert_n', 'n', f'c{k}_bar', f'c{k}', 'vss', 1, '1 fin: static control inverter')
        sh.fet(x, y0 + 120, f'Ncode{k}_invert_p', 'p', f'c{k}_bar', f'c{k}', 'vdd', 1, '1 fin: static control inverter')
        sh.fet(x, y0 + 240, f'Npass{k}', 'n', f'gate{k}', f'c{k}', 'bias', 1, '1 fin: passes bias, no DC current')
        sh.fet(x, y0 + 360, f'Nclear{k}', 'n', f'gate{k}', f'c{k}_bar', 'vss', 1, '1 fin: holds the leg off')
        sh.fet(x, y0 + 480, f'Nleg{k}', 'n', 'sum', f'gate{k}', 'vss', w, f'{w} fin{"s" if w > 1 else ""}: binary weight, {w} unit{"s" if w > 1 else ""}')
    y0 = 680
    sh.text(-460, y0 - 80, 'STEERING')
    sh.fet(-400, y0, 'Nsteer_on', 'n', 'on', 's', 'sum', STEER, '96 fins: small drop at full scale, range holds at own high')
    sh.fet(120, y0, 'Nsteer_op', 'n', 'op', 's_bar', 'sum', STEER, '96 fins: as on')
    sh.text(-460, 840, 'WIRE LOADS: cwire on every net but the supplies')
    sh.wirecaps(-400, 940)
    sh.write(f'{OUT}/ofsdac.sch')

hyb(); rxamp(); ofsdac()
