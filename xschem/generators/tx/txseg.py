from sheet import Sheet, CELLS
W = "weight"
def nf(k):
    return "\\{%d*weight\\}" % k
sh = Sheet(spice_extra=".param weight=1")
for i, (k, n) in enumerate([("in", "d"), ("in", "zu"), ("in", "zd"), ("in", "mid"), ("out", "out"), ("io", "vdd"), ("io", "vss")]):
    sh.port(k, n, i)
sh.comment(-700, -520, "SST SEGMENT, ONE UNIT x weight (weight: binary bit weight from the parent; m= is not used, ngspice drops it on OSDI devices)")
sh.comment(-700, -480, "mid = 1: half a holds up (zu), half b holds down (zd), whatever d is: 100 ohm up || 100 ohm down at the main's calibrated codes")
# STATIC DECODE
sh.comment(-300, -300, "STATIC DECODE")
why1 = "1 fin: static code decode"
x0, y0 = -300, -150
sh.fet(x0, y0, "p", "N1", "zu_n", "zu", "vdd", "vdd", nf(1), why1)
sh.fet(x0, y0+200, "n", "N2", "zu_n", "zu", "vss", "vss", nf(1), why1)
sh.fet(x0+200, y0, "p", "N3", "zd_n", "zd", "vdd", "vdd", nf(1), why1)
sh.fet(x0+200, y0+200, "n", "N4", "zd_n", "zd", "vss", "vss", nf(1), why1)
sh.fet(x0+400, y0, "p", "N5", "mid_n", "mid", "vdd", "vdd", nf(1), why1)
sh.fet(x0+400, y0+200, "n", "N6", "mid_n", "mid", "vss", "vss", nf(1), why1)
# up_en = nor(zu_n, mid) = zu & !mid
x0 = 400
sh.fet(x0, y0, "p", "N7", "stack_up_en", "zu_n", "vdd", "vdd", nf(1), why1)
sh.fet(x0, y0+150, "p", "N8", "up_en", "mid", "stack_up_en", "vdd", nf(1), "up_en = zu and not mid")
sh.fet(x0, y0+300, "n", "N9", "up_en", "zu_n", "vss", "vss", nf(1), why1)
sh.fet(x0+200, y0+300, "n", "N10", "up_en", "mid", "vss", "vss", nf(1), why1)
# down_en_n = nand(zd, mid_n)
x0 = 900
sh.fet(x0, y0, "p", "N11", "down_en_n", "zd", "vdd", "vdd", nf(1), why1)
sh.fet(x0+200, y0, "p", "N12", "down_en_n", "mid_n", "vdd", "vdd", nf(1), why1)
sh.fet(x0, y0+150, "n", "N13", "down_en_n", "zd", "stack_down_en", "vss", nf(1), "down_en_n = not (zd and not mid)")
sh.fet(x0, y0+300, "n", "N14", "stack_down_en", "mid_n", "vss", "vss", nf(1), why1)
# hold_up_n = nand(zu, mid)
x0 = 1400
sh.fet(x0, y0, "p", "N15", "hold_up_n", "zu", "vdd", "vdd", nf(1), why1)
sh.fet(x0+200, y0, "p", "N16", "hold_up_n", "mid", "vdd", "vdd", nf(1), why1)
sh.fet(x0, y0+150, "n", "N17", "hold_up_n", "zu", "stack_hold_up", "vss", nf(1), "hold_up_n = not (zu and mid)")
sh.fet(x0, y0+300, "n", "N18", "stack_hold_up", "mid", "vss", "vss", nf(1), why1)
# hold_down = nor(zd_n, mid_n) = zd & mid
x0 = 1900
sh.fet(x0, y0, "p", "N19", "stack_hold_down", "zd_n", "vdd", "vdd", nf(1), why1)
sh.fet(x0, y0+150, "p", "N20", "hold_down", "mid_n", "stack_hold_down", "vdd", nf(1), "hold_down = zd and mid")
sh.fet(x0, y0+300, "n", "N21", "hold_down", "zd_n", "vss", "vss", nf(1), why1)
sh.fet(x0+200, y0+300, "n", "N22", "hold_down", "mid_n", "vss", "vss", nf(1), why1)
# PREDRIVER
sh.comment(-300, 350, "PREDRIVER (d path, one stage; the enable sits at the rail side of each stack)")
y1 = 500
x0 = -300
sh.fet(x0, y1, "p", "N23", "pull_up_n", "d", "vdd", "vdd", nf(1), "1 fin: d input kept small, y drives 155 units")
sh.fet(x0+200, y1, "p", "N24", "pull_up_n", "up_en", "vdd", "vdd", nf(1), "1 fin: holds pull_up_n high when off")
sh.fet(x0, y1+150, "n", "N25", "pull_up_n", "d", "stack_pull_up", "vss", nf(1), "1 fin: d input kept small")
sh.fet(x0, y1+300, "n", "N26", "stack_pull_up", "up_en", "vss", "vss", nf(2), "2 fins: static, speeds the pull-up turn-on so that pad rise and fall delays match (1 fin: pad duty 2 ps below y duty)")
x0 = 400
sh.fet(x0, y1, "p", "N27", "stack_pull_down", "down_en_n", "vdd", "vdd", nf(2), "2 fins: static, with N28 sets the pull-down turn-on")
sh.fet(x0, y1+150, "p", "N28", "pull_down", "d", "stack_pull_down", "vdd", nf(2), "2 fins: series pair, pull_down rise in step with pull_up_n fall")
sh.fet(x0, y1+300, "n", "N29", "pull_down", "d", "vss", "vss", nf(1), "1 fin: d input kept small")
sh.fet(x0+200, y1+300, "n", "N30", "pull_down", "down_en_n", "vss", "vss", nf(1), "1 fin: holds pull_down low when off")
# OUTPUT HALVES
sh.comment(1000, 350, "OUTPUT: two half legs, each (device + 7 kohm)/weight; a unit is 4.8 kohm at tt, main 50 ohm at 4 x 24 units")
y2 = 500
x0 = 1000
whyp = "3 fins: 2.5 kohm, a quarter of the half leg at tt, so the code spans 20-30 over the corners"
whyn = "2 fins: 2.7 kohm, as the pull-up"
sh.fet(x0, y2, "p", "N31", "leg_a", "pull_up_n", "vdd", "vdd", nf(3), whyp)
sh.fet(x0, y2+200, "n", "N32", "leg_a", "pull_down", "vss", "vss", nf(2), whyn)
sh.fet(x0+200, y2, "p", "N33", "leg_a", "hold_up_n", "vdd", "vdd", nf(3), "3 fins: as N31, holds half a up in mid")
sh.fet(x0+450, y2, "p", "N34", "leg_b", "pull_up_n", "vdd", "vdd", nf(3), whyp)
sh.fet(x0+450, y2+200, "n", "N35", "leg_b", "pull_down", "vss", "vss", nf(2), whyn)
sh.fet(x0+650, y2+200, "n", "N36", "leg_b", "hold_down", "vss", "vss", nf(2), "2 fins: as N35, holds half b down in mid")
whyr = "7 kohm/weight: 74 % of the half leg, so the code span stays within 5 bits over the corners"
sh.two(x0+900, y2+100, "res.sym", "R1", "leg_a", "out", "\\{7000*rscale/weight\\}", whyr)
sh.two(x0+1150, y2+100, "res.sym", "R2", "leg_b", "out", "\\{7000*rscale/weight\\}", whyr)
# WIRE LOADS
sh.comment(-300, 1000, "WIRE LOADS (cwire on every net but the supplies, times weight)")
nets = ["d", "zu", "zd", "mid", "out", "zu_n", "zd_n", "mid_n", "up_en", "stack_up_en", "down_en_n", "stack_down_en",
        "hold_up_n", "stack_hold_up", "hold_down", "stack_hold_down", "pull_up_n", "stack_pull_up", "pull_down",
        "stack_pull_down", "leg_a", "leg_b"]
for i, net in enumerate(nets):
    x = -300 + 150*(i % 11)
    y = 1150 + 150*(i // 11)
    sh.two(x, y, "capa.sym", "C%d" % (i+1), net, "vss", "\\{cwire*cscale*weight\\}", "")
sh.write(CELLS / "txseg.sch", "tx/txseg.py")
