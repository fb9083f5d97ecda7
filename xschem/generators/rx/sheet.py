# Writes the xschem text of the rx cells: devices with lab_pins on their pins and the reason for each size.
HEAD = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

class Sheet:
    def __init__(self):
        self.lines = []
        self.n = 0
        self.nets = []
    def lab(self, x, y, net, right):
        self.n += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{self.n} lab={net}}}")
        if net not in ('vdd', 'vss') and net not in self.nets:
            self.nets.append(net)
    def port(self, kind, x, y, net):
        self.n += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.n} lab={net}}}")
        if net not in ('vdd', 'vss') and net not in self.nets:
            self.nets.append(net)
    def text(self, x, y, s):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}")
    def title(self, x, y, s):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 0.4 0.4 {{}}")
    def fet(self, x, y, name, kind, d, g, s, nfin, note):
        model = 'nmos_lvt' if kind == 'n' else 'pmos_lvt'
        b = 'vss' if kind == 'n' else 'vdd'
        self.lines.append(f"C {{devices/{kind}fet.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
        self.lab(x + 20, y - 30, d, True)
        self.lab(x - 20, y, g, False)
        self.lab(x + 20, y + 30, s, True)
        self.lab(x + 20, y, b, True)
        self.text(x + 40, y - 10, note)
    def wirecaps(self, x0, y0, per_row=10):
        for i, net in enumerate(self.nets):
            x = x0 + (i % per_row) * 120
            y = y0 + (i // per_row) * 120
            self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=Cw_{net} value=\"\\{{cwire*cscale\\}}\" m=1}}")
            self.n += 1
            self.lines.append(f"C {{lab_pin.sym}} {x} {y-30} 0 0 {{name=l{self.n} lab={net}}}")
            self.n += 1
            self.lines.append(f"C {{lab_pin.sym}} {x} {y+30} 0 0 {{name=l{self.n} lab=vss}}")
    def write(self, path):
        self.lines.append("T {Written by xschem/generators/rx/cells.py: edit the generator and rerun it} -900 -640 0 0 0.4 0.4 {}")
        open(path, 'w').write(HEAD + "\n".join(self.lines) + "\n")
