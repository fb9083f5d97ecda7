"""Writes xschem .sch text: devices on a grid with lab_pins on their pins."""
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sch:
    def __init__(self, ports, title):
        self.lines = [HEAD.rstrip("\n")]
        self.n = 0
        y = -400
        for i, (kind, name) in enumerate(ports):
            self.lines.append(f"C {{{kind}.sym}} -900 {y + 40*i} 0 0 {{name=p{i+1} lab={name}}}")
        self.lines.append(f"T {{{title}}} -900 {y - 120} 0 0 0.4 0.4 {{}}")
    def lab(self, x, y, net, flip=1):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.n} lab={net}}}")
    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")
    def fet(self, x, y, kind, name, d, g, s, b, nfin, why):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name={name} model={kind[0]}mos_lvt l=20n nfin={nfin}}}")
        self.lab(x + 20, y - 30, d)
        self.lab(x - 20, y, g, 0)
        self.lab(x + 20, y + 30, s)
        self.lab(x + 20, y, b)
        self.text(x + 40, y - 10, why)
    def two(self, x, y, sym, name, value, a, b, why):
        self.lines.append(f'C {{{sym}.sym}} {x} {y} 0 0 {{name={name} value="\\{{{value}\\}}" m=1}}')
        self.lab(x, y - 30, a)
        self.lab(x, y + 30, b)
        if why:
            self.text(x - 60, y + 45, why)
    def res(self, x, y, name, value, a, b, why):
        self.two(x, y, "res", name, value, a, b, why)
    def cap(self, x, y, name, value, a, b, why):
        self.two(x, y, "capa", name, value, a, b, why)
    def write(self, path):
        source = __import__("os").path.basename(__import__("sys").argv[0])
        self.text(-900, -640, f"Written by xschem/generators/ck/{source}: edit the generator and rerun it", 0.4)
        open(path, "w").write("\n".join(self.lines) + "\n")
