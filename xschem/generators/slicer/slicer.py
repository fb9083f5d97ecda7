#!/usr/bin/env python3
"""Writes the text of xschem/cells/slicer.sch, from a device table, to standard output."""
import sys

P = dict(
    ntail=8, ninp=8, nlat=4, plat=3, prst_a=2, prst_x=1,
    ntrim=6, rdac=1280000, rref=6100, nref=2, cdec=8, drv3=4, drv2=2, buf_p=2, buf_n=2, drv_p=3, drv_n=3, keep=1, inv_n=1, inv_p=1,
)
P.update({k: int(v) for k, v in (a.split('=') for a in sys.argv[2:])})

out = []
def line(s): out.append(s)

line('v {xschem version=3.4.7 file_version=1.2}')
line('G {}')
line('K {}')
line('V {}')
line('S {}')
line('E {}')

nets = set()
def lab(x, y, net, flip=1, name=None):
    nets.add(net)
    lab.n += 1
    line(f'C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{lab.n} lab={net}}}')
lab.n = 0

def dev(kind, name, x, y, d, g, s, b, nfin, why):
    model = 'nmos_lvt' if kind == 'n' else 'pmos_lvt'
    sym = 'devices/nfet.sym' if kind == 'n' else 'devices/pfet.sym'
    line(f'C {{{sym}}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}')
    line(f'T {{{why}}} {x+60} {y-10} 0 0 0.2 0.2 {{}}')
    lab(x + 20, y - 30, d)
    lab(x - 20, y, g, flip=0)
    lab(x + 20, y + 30, s)
    lab(x + 20, y, b)

def section(title, x, y):
    line(f'T {{{title}}} {x} {y} 0 0 0.4 0.4 {{}}')

# PORTS (order = .subckt order)
section('PORTS', -400, -140)
ports = [('ipin', 'ip'), ('ipin', 'in'), ('ipin', 'ck'), ('ipin', 't4'), ('ipin', 't3'),
         ('ipin', 't2'), ('ipin', 't1'), ('ipin', 't0'), ('opin', 'q'), ('opin', 'qb'),
         ('iopin', 'vdd'), ('iopin', 'vss')]
for i, (kind, net) in enumerate(ports):
    line(f'C {{{kind}.sym}} -400 {-100 + 40*i} 0 0 {{name=p{i+1} lab={net}}}')

col = 0
def place(items, title, y0):
    section(title, 0, y0 - 80)
    for i, it in enumerate(items):
        dev(*it[:2], 500 * (i % 4), y0 + 200 * (i // 4), *it[2:])
    return y0 + 200 * ((len(items) + 3) // 4) + 150

y = 0
y = place([
    ('p', 'NRSTAN', 'an', 'ck', 'vdd', 'vdd', P['prst_a'], f"{P['prst_a']} fins: resets an within the 62 ps low phase"),
    ('p', 'NRSTAP', 'ap', 'ck', 'vdd', 'vdd', P['prst_a'], f"{P['prst_a']} fins: as NRSTAN"),
    ('p', 'NRSTXP', 'xp', 'ck', 'vdd', 'vdd', P['prst_x'], f"{P['prst_x']} fin: xp reset, so no memory of the last decision"),
    ('p', 'NRSTXN', 'xn', 'ck', 'vdd', 'vdd', P['prst_x'], f"{P['prst_x']} fin: as NRSTXP"),
    ('p', 'NLATPP', 'an', 'ap', 'vdd', 'vdd', P['plat'], f"{P['plat']} fins: latch pull-up"),
    ('p', 'NLATPN', 'ap', 'an', 'vdd', 'vdd', P['plat'], f"{P['plat']} fins: as NLATPP"),
    ('n', 'NLATNP', 'an', 'ap', 'xp', 'vss', P['nlat'], f"{P['nlat']} fins: latch pull-down, regeneration gm"),
    ('n', 'NLATNN', 'ap', 'an', 'xn', 'vss', P['nlat'], f"{P['nlat']} fins: as NLATNP"),
    ('n', 'NINP', 'xp', 'ip', 'tail', 'vss', P['ninp'], f"{P['ninp']} fins: input pair; 0.56 fF a side decided, 30 ps at 5 mV (tt)"),
    ('n', 'NINN', 'xn', 'in', 'tail', 'vss', P['ninp'], f"{P['ninp']} fins: as NINP"),
    ('n', 'NTAIL', 'tail', 'ck', 'vss', 'vss', P['ntail'], f"{P['ntail']} fins: tail, fires on the rising edge of ck; evaluates both pairs"),
], 'STRONGARM', 0)

trim = [
    ('n', 'NTRIMP', 'xp', 'gp', 'tail', 'vss', P['ntrim'], f"{P['ntrim']} fins: trim pair, 3/4 of the input pair: 5.8 mV at gn - gp is a 4.3 mV step"),
    ('n', 'NTRIMN', 'xn', 'gn', 'tail', 'vss', P['ntrim'], f"{P['ntrim']} fins: as NTRIMP"),
    ('p', 'NREFP', 'vref', 'vref', 'vdd', 'vdd', P['nref'], f"{P['nref']} fins: shorted inverter, vref at the trip point, where the rxamp holds its output"),
    ('n', 'NREFN', 'vref', 'vref', 'vss', 'vss', P['nref'], f"{P['nref']} fins: as NREFP, 1:1 like the rxamp's devices"),
    ('p', 'NSIGNP', 't4b', 't4', 'vdd', 'vdd', 1, "1 fin: sign inverter, static"),
    ('n', 'NSIGNN', 't4b', 't4', 'vss', 'vss', 1, "1 fin: sign inverter, static"),
]
for k in range(4):
    f = P['drv3'] if k == 3 else P['drv2'] if k == 2 else 1
    why = f"{f} fin{'s' if f > 1 else ''}: static, output resistance well under the {P['rdac']//2**k//1000} k leg"
    trim += [
        ('p', f'NUPPA{k}', f'upb{k}', f't{k}', 'vdd', 'vdd', f, why),
        ('p', f'NUPPB{k}', f'upb{k}', 't4', 'vdd', 'vdd', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4)"),
        ('n', f'NUPNA{k}', f'upb{k}', f't{k}', f'upm{k}', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4)"),
        ('n', f'NUPNB{k}', f'upm{k}', 't4', 'vss', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4)"),
        ('p', f'NUPIP{k}', f'up{k}', f'upb{k}', 'vdd', 'vdd', f, f"{f} fin{'s' if f > 1 else ''}: up{k} = t{k} and t4"),
        ('n', f'NUPIN{k}', f'up{k}', f'upb{k}', 'vss', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: up{k} = t{k} and t4"),
        ('p', f'NDNPA{k}', f'dnb{k}', f't{k}', 'vdd', 'vdd', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4b)"),
        ('p', f'NDNPB{k}', f'dnb{k}', 't4b', 'vdd', 'vdd', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4b)"),
        ('n', f'NDNNA{k}', f'dnb{k}', f't{k}', f'dnm{k}', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4b)"),
        ('n', f'NDNNB{k}', f'dnm{k}', 't4b', 'vss', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: NAND(t{k}, t4b)"),
        ('p', f'NDNIP{k}', f'dn{k}', f'dnb{k}', 'vdd', 'vdd', f, f"{f} fin{'s' if f > 1 else ''}: dn{k} = t{k} and not t4"),
        ('n', f'NDNIN{k}', f'dn{k}', f'dnb{k}', 'vss', 'vss', f, f"{f} fin{'s' if f > 1 else ''}: dn{k} = t{k} and not t4"),
    ]
y = place(trim, 'OFFSET TRIM', y + 80)

# TRIM DAC: two legs a bit on each gate node, bridge between them, decoupling
section('TRIM DAC', 0, y)
res_items = []
for k in range(4):
    r = P['rdac'] // 2 ** k
    res_items += [(f'RGNU{k}', 'gn', f'up{k}', r, f'{r//1000} k: bit {k} leg, gn up when t{k} and t4'),
                  (f'RGND{k}', 'gn', f'dnb{k}', r, f'{r//1000} k: bit {k} leg, gn down when t{k} and not t4'),
                  (f'RGPU{k}', 'gp', f'dn{k}', r, f'{r//1000} k: bit {k} leg, gp up when t{k} and not t4'),
                  (f'RGPD{k}', 'gp', f'upb{k}', r, f'{r//1000} k: bit {k} leg, gp down when t{k} and t4')]
res_items.append(('RREFP', 'gp', 'vref', P['rref'], f"{P['rref']} ohm: holds gp at vref; with the legs it sets the step"))
res_items.append(('RREFN', 'gn', 'vref', P['rref'], f"{P['rref']} ohm: as RREFP"))
for i, (name, a, b, r, why) in enumerate(res_items):
    x, yy = 400 * (i % 4), y + 100 + 160 * (i // 4)
    line(f'C {{res.sym}} {x} {yy} 0 0 {{name={name} value="\\{{{r}*rscale\\}}" m=1}}')
    line(f'T {{{why}}} {x+30} {yy-10} 0 0 0.2 0.2 {{}}')
    lab(x, yy - 30, a)
    lab(x, yy + 30, b)
y += 100 + 160 * ((len(res_items) + 3) // 4)
for i, net in enumerate(['gp', 'gn', 'vref']):
    x, yy = 400 * i, y + 60
    cdec = P['cdec']
    line(f'C {{capa.sym}} {x} {yy} 0 0 {{name=CDEC{i+1} value="\\{{{cdec}f*cscale\\}}" m=1}}')
    line(f'T {{{cdec} fF: holds {net} against kickback from the trim pair}} {x+30} {yy-10} 0 0 0.2 0.2 {{}}')
    lab(x, yy - 30, net)
    lab(x, yy + 30, 'vss')
y += 200

sr = [
    ('p', 'NBUFPP', 'anb', 'an', 'vdd', 'vdd', P['buf_p'], f"{P['buf_p']} fins: an inverted, for the pull-down of qb"),
    ('n', 'NBUFNP', 'anb', 'an', 'vss', 'vss', P['buf_n'], f"{P['buf_n']} fins: as NBUFPP"),
    ('p', 'NBUFPN', 'apb', 'ap', 'vdd', 'vdd', P['buf_p'], f"{P['buf_p']} fins: ap inverted, for the pull-down of q"),
    ('n', 'NBUFNN', 'apb', 'ap', 'vss', 'vss', P['buf_n'], f"{P['buf_n']} fins: as NBUFPN"),
    ('p', 'NSETP', 'q', 'an', 'vdd', 'vdd', P['drv_p'], f"{P['drv_p']} fins: q up as soon as an falls"),
    ('n', 'NSETN', 'qb', 'anb', 'vss', 'vss', P['drv_n'], f"{P['drv_n']} fins: qb down when an falls"),
    ('p', 'NRESP', 'qb', 'ap', 'vdd', 'vdd', P['drv_p'], f"{P['drv_p']} fins: qb up as soon as ap falls"),
    ('n', 'NRESN', 'q', 'apb', 'vss', 'vss', P['drv_n'], f"{P['drv_n']} fins: q down when ap falls"),
    ('p', 'NKEEPPQ', 'q', 'qb', 'vdd', 'vdd', P['keep'], f"{P['keep']} fin: keeper, holds q while an and ap are reset"),
    ('n', 'NKEEPNQ', 'q', 'qb', 'vss', 'vss', P['keep'], f"{P['keep']} fin: keeper, weaker than the drivers"),
    ('p', 'NKEEPPB', 'qb', 'q', 'vdd', 'vdd', P['keep'], f"{P['keep']} fin: keeper for qb"),
    ('n', 'NKEEPNB', 'qb', 'q', 'vss', 'vss', P['keep'], f"{P['keep']} fin: keeper for qb"),
]
y = place(sr, 'SR LATCH', y + 80)

# WIRE CAPACITORS
section('WIRE CAPACITORS', 0, y)
wnets = sorted(n for n in nets if n not in ('vdd', 'vss'))
for i, net in enumerate(wnets):
    x, yy = 120 * (i % 10), y + 100 + 140 * (i // 10)
    line(f'C {{capa.sym}} {x} {yy} 0 0 {{name=CW{i+1} value="\\{{cwire*cscale\\}}" m=1}}')
    lab(x, yy - 30, net)
    lab(x, yy + 30, 'vss')

out.append('T {Written by xschem/generators/slicer/slicer.py: edit the generator and rerun it} -900 -700 0 0 0.4 0.4 {}')
sys.stdout.write('\n'.join(out) + '\n')
sys.stderr.write(f'{len(wnets)} wire caps\n')
