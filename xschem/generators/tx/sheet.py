"""Writes the xschem text of the tx cells: devices with lab_pins on their pins and the reason for each size."""
import sys

CELLS = __import__('pathlib').Path(__file__).resolve().parents[2] / 'cells'

HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\n"

class Sheet:
    def __init__(self, spice_extra=""):
        self.lines = []
        self.n = 0
        self.spice_extra = spice_extra
        self.col = 0
        self.row = 0
    def lab(self, x, y, net, right=True):
        self.n += 1
        self.lines.append("C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" % (x, y, 1 if right else 0, self.n, net))
    def text(self, x, y, s, size=0.2):
        self.lines.append("T {%s} %d %d 0 0 %s %s {}" % (s, x, y, size, size))
    def comment(self, x, y, s):
        self.text(x, y, s, 0.4)
    def port(self, kind, net, i):
        y = -400 + 40*i
        x = -700
        sym = {"in": "ipin.sym", "out": "opin.sym", "io": "iopin.sym"}[kind]
        self.lines.append("C {%s} %d %d 0 0 {name=p%d lab=%s}" % (sym, x, y, i+1, net))
    def fet(self, x, y, kind, name, d, g, s, b, nfin, why):
        sym = "devices/nfet.sym" if kind == "n" else "devices/pfet.sym"
        model = "nmos_lvt" if kind == "n" else "pmos_lvt"
        self.lines.append("C {%s} %d %d 0 0 {name=%s model=%s l=20n nfin=%s}" % (sym, x, y, name, model, nfin))
        self.lab(x+20, y-30, d)
        self.lab(x-20, y, g, right=False)
        self.lab(x+20, y+30, s)
        self.lab(x+20, y, b)
        self.text(x-60, y+45, why)
    def two(self, x, y, sym, name, a, b, value, why):
        self.lines.append('C {%s} %d %d 0 0 {name=%s value="%s" m=1}' % (sym, x, y, name, value))
        self.lab(x, y-30, a)
        self.lab(x, y+30, b)
        if why:
            self.text(x-60, y+45, why)
    def write(self, fn, source):
        self.comment(-700, -600, "Written by xschem/generators/%s: edit the generator and rerun it" % source)
        s = HEAD + "S {%s}\nE {}\n" % self.spice_extra + "\n".join(self.lines) + "\n"
        open(fn, "w").write(s)
