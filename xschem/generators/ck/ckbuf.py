import sys
sys.path.insert(0, __import__("os").path.dirname(__import__("os").path.abspath(__file__)))
from sch import Sch
P = dict(n1=6, l1=4, x1=3, n2=6, x2=2, n3=6, x3=2, n4=8, x4=4)
for a in sys.argv[1:-1] if len(sys.argv) > 2 else []:
    k, v = a.split("="); P[k] = int(v)
OUT = sys.argv[-1] if len(sys.argv) > 1 else __import__('os').path.join(__import__('os').path.dirname(__import__('os').path.abspath(__file__)), '..', '..', 'cells', 'ckbuf.sch')
s = Sch([("ipin", "ip"), ("ipin", "in"), ("opin", "ck"), ("opin", "ckb"), ("iopin", "vdd"), ("iopin", "vss")],
        "ckbuf: pseudo-differential limiting buffer, rxamp copy out (80-250 mV peak differential) to rail-to-rail ck and ckb")
nets = set()
col = [0]
def inverter(name, a, y, fins, why_n, why_p, x=None, yrow=0):
    x = -400 + col[0] * 520 if x is None else x
    col[0] += 1
    s.fet(x, yrow, "nfet", f"N{name}_n", y, a, "vss", "vss", fins, why_n)
    s.fet(x, yrow + 120, "pfet", f"N{name}_p", y, a, "vdd", "vdd", fins, why_p)
    nets.update([a, y])
def section(title, y):
    col[0] = 0
    s.text(-460, y - 80, title)
    return y
y = section("STAGE 1: input inverters, shorted-inverter loads (common mode down) and a cross pair (differential gain up)", 0)
inverter("stage1_ip", "ip", "stage1_n", P["n1"], f"{P['n1']} fins: input gm, 1:1 like the rxamp so both trip at the same level", f"{P['n1']} fins: as N", yrow=y)
inverter("stage1_in", "in", "stage1_p", P["n1"], f"{P['n1']} fins: as the ip side", f"{P['n1']} fins: as N", yrow=y)
inverter("stage1_load_n", "stage1_n", "stage1_n", P["l1"], f"{P['l1']} fins: shorted load, holds the output common mode at the trip point", f"{P['l1']} fins: as N", yrow=y)
inverter("stage1_load_p", "stage1_p", "stage1_p", P["l1"], f"{P['l1']} fins: as the other load", f"{P['l1']} fins: as N", yrow=y)
inverter("stage1_cross_np", "stage1_n", "stage1_p", P["x1"], f"{P['x1']} fins: under the load, so gain without hysteresis", f"{P['x1']} fins: as N", yrow=y)
inverter("stage1_cross_pn", "stage1_p", "stage1_n", P["x1"], f"{P['x1']} fins: as the other half", f"{P['x1']} fins: as N", yrow=y)
y = section("STAGE 2", 500)
inverter("stage2_n", "stage1_n", "stage2_p", P["n2"], f"{P['n2']} fins: second gain stage", f"{P['n2']} fins: as N", yrow=y)
inverter("stage2_p", "stage1_p", "stage2_n", P["n2"], f"{P['n2']} fins: as the other side", f"{P['n2']} fins: as N", yrow=y)
inverter("stage2_cross_pn", "stage2_p", "stage2_n", P["x2"], f"{P['x2']} fins: pulls the two sides into opposite phase", f"{P['x2']} fins: as N", yrow=y)
inverter("stage2_cross_np", "stage2_n", "stage2_p", P["x2"], f"{P['x2']} fins: as the other half", f"{P['x2']} fins: as N", yrow=y)
y = section("STAGE 3", 1000)
inverter("stage3_p", "stage2_p", "stage3_n", P["n3"], f"{P['n3']} fins: limits to the rails", f"{P['n3']} fins: as N", yrow=y)
inverter("stage3_n", "stage2_n", "stage3_p", P["n3"], f"{P['n3']} fins: as the other side", f"{P['n3']} fins: as N", yrow=y)
inverter("stage3_cross_np", "stage3_n", "stage3_p", P["x3"], f"{P['x3']} fins: aligns the two edges", f"{P['x3']} fins: as N", yrow=y)
inverter("stage3_cross_pn", "stage3_p", "stage3_n", P["x3"], f"{P['x3']} fins: as the other half", f"{P['x3']} fins: as N", yrow=y)
y = section("OUTPUT: drives the first stage of a ckdly line, about 2.5 fF", 1500)
inverter("out_ck", "stage3_n", "ck", P["n4"], f"{P['n4']} fins: ckdly input and wire", f"{P['n4']} fins: as N", yrow=y)
inverter("out_ckb", "stage3_p", "ckb", P["n4"], f"{P['n4']} fins: as ck", f"{P['n4']} fins: as N", yrow=y)
inverter("out_cross_ck", "ck", "ckb", P["x4"], f"{P['x4']} fins: holds ck and ckb complementary, skew under 2 ps", f"{P['x4']} fins: as N", yrow=y)
inverter("out_cross_ckb", "ckb", "ck", P["x4"], f"{P['x4']} fins: as the other half", f"{P['x4']} fins: as N", yrow=y)
s.text(-460, 1920, "WIRE LOADS: cwire on every net but the supplies")
for i, n in enumerate(sorted(nets)):
    s.cap(-300 + i * 300, 2050, f"Cw{i+1}", "cwire*cscale", n, "vss", f"wire load of {n}")
s.write(OUT)
