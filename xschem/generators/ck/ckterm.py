import sys
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from sch import Sch
s = Sch([("iopin", "ckpad"), ("opin", "ckin"), ("iopin", "vdd"), ("iopin", "vss")],
        "ckterm: 50 ohm Thevenin termination at vdd/2 on the clock pad; ckin, a quiet vdd/2 reference for the replica input of the clock hyb")
s.text(-460, -480, "TERMINATION")
s.res(-300, -300, "R1", "100*rscale", "vdd", "ckpad", "100 ohm: with R2, 50 ohm at vdd/2")
s.res(-300, -100, "R2", "100*rscale", "ckpad", "vss", "100 ohm: as R1")
s.text(140, -480, "REFERENCE")
s.res(300, -300, "R3", "10k*rscale", "vdd", "ckin", "10 kohm: 35 uA divider")
s.res(300, -100, "R4", "10k*rscale", "ckin", "vss", "10 kohm: as R3")
s.cap(600, -100, "C1", "1p*cscale", "ckin", "vss", "1 pF: 20 ohm at 8 GHz against the hyb input's kickback, 32 MHz corner with the 5 kohm divider")
s.text(-460, 80, "WIRE LOADS: cwire on every net but the supplies")
s.cap(-300, 200, "Cw1", "cwire*cscale", "ckpad", "vss", "wire load of ckpad")
s.cap(300, 200, "Cw2", "cwire*cscale", "ckin", "vss", "wire load of ckin")
s.write(__import__('os').path.join(__import__('os').path.dirname(__import__('os').path.abspath(__file__)), '..', '..', 'cells', 'ckterm.sch'))
