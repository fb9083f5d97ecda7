from sheet import Sheet, CELLS
sh = Sheet()
for i, (k, n) in enumerate([("in", "d0"), ("in", "d1"), ("in", "ck"), ("in", "ckb"), ("out", "y"), ("io", "vdd"), ("io", "vss")]):
    sh.port(k, n, i)
sh.comment(-700, -520, "HALF-RATE 2:1 MUX: y = d0 while ck = 1, y = d1 (held by the latch) while ck = 0")
sh.comment(-700, -480, "d0 and d1 change just after ck falls; the latch is open while ck = 1 and holds d1 while the mux shows it")
# LATCH
sh.comment(-300, -300, "LATCH ON d1 (open while ck = 1)")
why1 = "1 fin: the latch has half a period to settle"
x0, y0 = -300, -150
sh.fet(x0, y0, "p", "N1", "latch_in_p", "d1", "vdd", "vdd", 1, why1)
sh.fet(x0, y0+150, "p", "N2", "latch_n", "ckb", "latch_in_p", "vdd", 1, why1)
sh.fet(x0, y0+300, "n", "N3", "latch_n", "ck", "latch_in_n", "vss", 1, why1)
sh.fet(x0, y0+450, "n", "N4", "latch_in_n", "d1", "vss", "vss", 1, why1)
x0 = 200
sh.fet(x0, y0, "p", "N5", "latch", "latch_n", "vdd", "vdd", 1, "1 fin: drives the select1 stack and the feedback")
sh.fet(x0, y0+300, "n", "N6", "latch", "latch_n", "vss", "vss", 1, "1 fin: drives the select1 stack and the feedback")
x0 = 700
why2 = "1 fin: feedback only holds latch_n while ck = 0"
sh.fet(x0, y0, "p", "N7", "latch_fb_p", "latch", "vdd", "vdd", 1, why2)
sh.fet(x0, y0+150, "p", "N8", "latch_n", "ck", "latch_fb_p", "vdd", 1, why2)
sh.fet(x0, y0+300, "n", "N9", "latch_n", "ckb", "latch_fb_n", "vss", 1, why2)
sh.fet(x0, y0+450, "n", "N10", "latch_fb_n", "latch", "vss", "vss", 1, why2)
# MUX
sh.comment(1200, -300, "MUX (clocked inverters; the clock device next to mux_n, since ck is the late input)")
whyp = "3 fins: pmos stack as fast as the 2-fin nmos stack; one fin here moves the y duty about 3 ps"
whyn = "2 fins: mux_n falls within 5 ps of ck"
x0 = 1200
sh.fet(x0, y0, "p", "N11", "select0_p", "d0", "vdd", "vdd", 3, whyp)
sh.fet(x0, y0+150, "p", "N12", "mux_n", "ckb", "select0_p", "vdd", 3, whyp)
sh.fet(x0, y0+300, "n", "N13", "mux_n", "ck", "select0_n", "vss", 2, whyn)
sh.fet(x0, y0+450, "n", "N14", "select0_n", "d0", "vss", "vss", 2, whyn)
x0 = 1700
sh.fet(x0, y0, "p", "N15", "select1_p", "latch", "vdd", "vdd", 3, whyp)
sh.fet(x0, y0+150, "p", "N16", "mux_n", "ck", "select1_p", "vdd", 3, whyp)
sh.fet(x0, y0+300, "n", "N17", "mux_n", "ckb", "select1_n", "vss", 2, whyn)
sh.fet(x0, y0+450, "n", "N18", "select1_n", "latch", "vss", "vss", 2, whyn)
# BUFFER
sh.comment(-300, 500, "OUTPUT BUFFER (fan-out about 4; y drives 155 segment units, about 90 fF)")
y1 = 650
sh.fet(-300, y1, "p", "N19", "buffer1", "mux_n", "vdd", "vdd", 6, "6 fins: ratio 6:4 sets the y duty (one fin moves it about 2.5 ps)")
sh.fet(-300, y1+200, "n", "N20", "buffer1", "mux_n", "vss", "vss", 4, "4 fins: fan-out 4 from mux_n")
sh.fet(200, y1, "p", "N21", "buffer2", "buffer1", "vdd", "vdd", 28, "28 fins: fan-out 4 to the last stage")
sh.fet(200, y1+200, "n", "N22", "buffer2", "buffer1", "vss", "vss", 21, "21 fins: fan-out 4 to the last stage")
sh.fet(700, y1, "p", "N23", "y", "buffer2", "vdd", "vdd", 120, "120 fins: y rise under 15 ps at ss too (txedge)")
sh.fet(700, y1+200, "n", "N24", "y", "buffer2", "vss", "vss", 90, "90 fins: pmos/nmos 1.33 for equal y edges")
# WIRE LOADS
sh.comment(-300, 1050, "WIRE LOADS (cwire on every net but the supplies)")
nets = ["d0", "d1", "ck", "ckb", "y", "latch_in_p", "latch_in_n", "latch_n", "latch", "latch_fb_p", "latch_fb_n",
        "select0_p", "select0_n", "select1_p", "select1_n", "mux_n", "buffer1", "buffer2"]
for i, net in enumerate(nets):
    x = -300 + 150*(i % 9)
    y = 1200 + 150*(i // 9)
    sh.two(x, y, "capa.sym", "C%d" % (i+1), net, "vss", "\\{cwire*cscale\\}", "")
sh.write(CELLS / "txmux.sch", "tx/txmux.py")
