from sheet import Sheet, CELLS
# REPLICA LOAD
sh = Sheet()
for i, (k, n) in enumerate([("io", "rep"), ("in", "rc1"), ("in", "rc0"), ("io", "vdd"), ("io", "vss")]):
    sh.port(k, n, i)
sh.comment(-700, -520, "REPLICA LOAD: 400 ohm to vdd and to vss (200 ohm at vdd/2) with the node capacitor and its 2-bit trim")
sh.comment(-700, -480, "rc = 0..3 adds 0, 2.75, 5.5, 8.25 fF (times cscale): the trim follows rscale, since the line's 50 ohm does not spread")
sh.two(-300, -100, "res.sym", "R1", "vdd", "rep", "\\{400*rscale\\}", "400 ohm: with R2, 200 ohm at vdd/2, a quarter-scale line")
sh.two(-50, -100, "res.sym", "R2", "rep", "vss", "\\{400*rscale\\}", "400 ohm: as R1")
sh.two(200, -100, "capa.sym", "C1", "rep", "vss", "\\{30f*cscale\\}",
       "30 fF, not 37.5: the hyb input is 5 fF here, not a quarter of 5 (3.75 fF too much), and the trim adds 4.1 fF at mid range")
sh.two(500, -100, "capa.sym", "C2", "rep", "trim1", "\\{5.5f*cscale\\}", "5.5 fF: trim bit 1")
sh.fet(500, 150, "n", "N1", "trim1", "rc1", "vss", "vss", 30, "30 fins: 180 ohm, 1 ps with 5.5 fF, short against the 5 ps node")
sh.two(800, -100, "capa.sym", "C3", "rep", "trim0", "\\{2.75f*cscale\\}", "2.75 fF: trim bit 0, 0.25 ps a step at tt")
sh.fet(800, 150, "n", "N2", "trim0", "rc0", "vss", "vss", 15, "15 fins: 360 ohm, 1 ps with 2.75 fF")
sh.comment(-300, 400, "WIRE LOADS")
for i, net in enumerate(["rep", "rc1", "rc0", "trim1", "trim0"]):
    sh.two(-300 + 150*i, 550, "capa.sym", "C%d" % (i+4), net, "vss", "\\{cwire*cscale\\}", "")
sh.write(CELLS / "repload.sch", "tx/repload_pad.py")
# PAD
sh = Sheet()
for i, (k, n) in enumerate([("io", "pad"), ("io", "vss")]):
    sh.port(k, n, i)
sh.comment(-700, -520, "PAD AND ESD AS A CAPACITOR: the kit has no pad or ESD device, so this cell is their estimated load alone")
sh.two(-300, -100, "capa.sym", "C1", "pad", "vss", "\\{150f*cscale\\}", "150 fF: bond pad and ESD estimate (architecture row)")
sh.two(0, -100, "capa.sym", "C2", "pad", "vss", "\\{cwire*cscale\\}", "wire load of the pad net")
sh.write(CELLS / "pad.sch", "tx/repload_pad.py")
