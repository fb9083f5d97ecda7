import sys, json
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from sch import Sch

# DESIGN
STAGES = 12          # loaded nodes a line; even, so half the nodes fall and half rise on each input edge
BITS = 6
DRIVE = int(sys.argv[1]) if len(sys.argv) > 1 else 6        # fins of each stage inverter (N and P)
SWITCH = int(sys.argv[2]) if len(sys.argv) > 2 else 4       # fins of a unit's switch
CAP = int(sys.argv[3]) if len(sys.argv) > 3 else 8          # fins of a unit's PMOS capacitor
LSB_SWITCH = int(sys.argv[4]) if len(sys.argv) > 4 else 3   # the single bit-0 unit, on a rising node
LSB_CAP = int(sys.argv[5]) if len(sys.argv) > 5 else 6
OUT = sys.argv[6] if len(sys.argv) > 6 else __import__('os').path.join(__import__('os').path.dirname(__import__('os').path.abspath(__file__)), '..', '..', 'cells', 'ckdly.sch')

# UNIT PLACEMENT: each bit's units split evenly between falling (odd) and rising (even) stages,
# stage totals kept level; bit 0 is one unit on a rising node.
def place():
    load = [0] * (STAGES + 1)
    units = []   # (bit, stage)
    for b in range(BITS - 1, 0, -1):
        n = 2 ** b
        for parity in (1, 0):
            for _ in range(n // 2):
                cands = [k for k in range(1, STAGES + 1) if k % 2 == parity]
                k = min(cands, key=lambda k: (load[k], k))
                load[k] += 1
                units.append((b, k))
    cands = [k for k in range(2, STAGES + 1, 2)]
    k = min(cands, key=lambda k: (load[k], -k))
    load[k] += 1
    units.append((0, k))
    return units, load
units, load = place()

s = Sch([("ipin", "ck"), ("ipin", "ckb")] + [("ipin", f"ph{b}") for b in range(BITS - 1, -1, -1)]
        + [("opin", "cko"), ("opin", "ckbo"), ("iopin", "vdd"), ("iopin", "vss")],
        "ckdly: two identical lines of 12 capacitor-loaded inverters (ck to cko, ckb to ckbo); ph5..ph0 switch 63 equal MOS-capacitor units in")
nets = set()
def fet(x, y, kind, name, d, g, src, b, nfin, why):
    s.fet(x, y, kind, name, d, g, src, b, nfin, why)
    nets.update([d, g, src])

# CONTROL
s.text(-460, -480, "CONTROL: ph_bar = not ph; ph_on drives the unit switches (N) and ties (P), sized to the units it holds")
x0 = -400
for i, b in enumerate(range(BITS - 1, -1, -1)):
    x = x0 + i * 520
    on_fins = max(1, 2 ** b // 8)
    fet(x, -400, "nfet", f"Nph{b}_bar_n", f"ph{b}_bar", f"ph{b}", "vss", "vss", 1, "1 fin: static control")
    fet(x, -280, "pfet", f"Nph{b}_bar_p", f"ph{b}_bar", f"ph{b}", "vdd", "vdd", 1, "1 fin: static control")
    why = f"{on_fins} fin{'s' if on_fins > 1 else ''}: holds the switch gates of {2**b} unit{'s' if b else ''} a line against the clock's kick"
    fet(x + 240, -400, "nfet", f"Nph{b}_on_n", f"ph{b}_on", f"ph{b}_bar", "vss", "vss", on_fins, why)
    fet(x + 240, -280, "pfet", f"Nph{b}_on_p", f"ph{b}_on", f"ph{b}_bar", "vdd", "vdd", on_fins, why.split(":")[0] + ": as N")

# LINES
y0 = 0
for li, (line, inp, out) in enumerate((("ck", "ck", "cko"), ("ckb", "ckb", "ckbo"))):
    ybase = y0 + li * 4000
    s.text(-460, ybase - 120, f"LINE {line.upper()}: {inp} to {out}, {STAGES} loaded nodes, then two output inverters")
    prev = inp
    count = {}
    for k in range(1, STAGES + 1):
        x = -400 + (k - 1) * 760
        node = f"{line}_stage{k}"
        edge = "falls" if k % 2 else "rises"
        fet(x, ybase, "nfet", f"N{line}_stage{k}_drive_n", node, prev, "vss", "vss", DRIVE,
            f"{DRIVE} fins: {load[k]} units of 1.2 ps at ff on this node")
        fet(x, ybase + 120, "pfet", f"N{line}_stage{k}_drive_p", node, prev, "vdd", "vdd", DRIVE,
            f"{DRIVE} fins: as N, trip near vdd/2")
        j = 0
        for (b, kk) in units:
            if kk != k:
                continue
            count[(b, k)] = count.get((b, k), 0) + 1
            u = count[(b, k)]
            xn = f"{line}_stage{k}_bit{b}_unit{u}"
            sw, cp = (LSB_SWITCH, LSB_CAP) if b == 0 else (SWITCH, CAP)
            yy = ybase + 300 + j * 420
            note = "" if b else f" (bit 0 sized so that its step on this {edge} node is one unit)"
            fet(x, yy, "nfet", f"N{xn}_switch", node, f"ph{b}_on", xn, "vss", sw,
                f"{sw} fins: connects the capacitor while ph{b} is high{note}")
            fet(x, yy + 120, "pfet", f"N{xn}_capacitor", "vdd", xn, "vdd", "vdd", cp,
                f"{cp} fins: gate capacitance, thinner oxide at ff offsets its faster drive")
            fet(x, yy + 240, "pfet", f"N{xn}_tie", xn, f"ph{b}_on", "vdd", "vdd", 1,
                "1 fin: holds the idle unit at vdd, so no node floats")
            j += 1
        prev = node
    x = -400 + STAGES * 760
    fet(x, ybase, "nfet", f"N{line}_restore_n", f"{line}_restore", prev, "vss", "vss", 4, "4 fins: sharpens the last loaded edge")
    fet(x, ybase + 120, "pfet", f"N{line}_restore_p", f"{line}_restore", prev, "vdd", "vdd", 4, "4 fins: as N")
    fet(x + 380, ybase, "nfet", f"N{line}_out_n", out, f"{line}_restore", "vss", "vss", 8, "8 fins: slicer ck input and cw_ck, about 6 fF")
    fet(x + 380, ybase + 120, "pfet", f"N{line}_out_p", out, f"{line}_restore", "vdd", "vdd", 8, "8 fins: as N")

# WIRE LOADS
nets -= {"vdd", "vss"}
s.text(-460, 9000, "WIRE LOADS: cwire on every net but the supplies")
for i, n in enumerate(sorted(nets)):
    s.cap(-300 + (i % 12) * 420, 9200 + (i // 12) * 200, f"Cw{i+1}", "cwire*cscale", n, "vss", f"wire load of {n}")
s.write(OUT)
print("units a stage:", load[1:], "devices:", sum(1 for l in s.lines if l.startswith("C {devices")), "nets with cwire:", len(nets))
