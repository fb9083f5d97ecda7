"""Slicer thresholds on the transistors at every signed trim code, for the offset bench's seeds at ss and ff."""

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, lane, offset_bench

ROOT = lane.ROOT

# The seeds whose correction round drew a wrong trim line: COARSE_END at ss, hazel's even slicer at ff.
SWEEP = {"ss": ("cedar", "kauri", "maple", "nutmeg", "oak"), "ff": ("hazel",)}
SLICERS = ("even", "odd")
TRIMS = tuple(range(-15, 16))
MAGNITUDE = 15
CARRIES = ((1, 2), (3, 4), (7, 8))
PARALLEL = 3

# Bisection over the rxamp input: 13 halvings of +-45 mV leave 11 uV there, about 35 uV at the slicer input. The
# offset bench's former +-30 mV window did not reach code 15 of every slicer (maple's odd slicer at ss: -92 mV).
WINDOW = (-0.045, 0.045)
STEPS = 13

# Each decision is read 150 ps after cke's input edge, about 117 ps after cke rises. The characterisation reads it
# 45 ps after that edge, as the offset bench once did, where at ss q and qb are still settling from the common-mode
# fall of an and ap and can show the output latch's own mismatch instead of the decision.
READ = 150e-12
BENCH_READ = characterise.SLICER_CLOCK_EDGE + characterise.SLICER_READ

# The direct check decides once from a fresh operating point (no nodesets), with the rxamp input these steps either
# side of the bisected one, and reads q - qb at the characterisation's instant, at READ and at LATE_READ. Within about
# 0.1 mV of the threshold (rxamp input) the decision flips from one nanovolt to the next, and the output latch's
# starting state moves it by up to 0.3 mV there, so agreement is judged at the widest step.
CHECK_SPANS = (0.03e-3, 0.1e-3, 0.3e-3)
LATE_READ = 300e-12


class SweepError(Exception):
    """The sweep could not run, or its records are missing or garbled."""


# TRIM CODES AND STEPS

def trim_field(signed):
    """The 5-bit trim field of a signed code: the magnitude in bits 3..0, bit 4 set for a negative code."""
    signed = int(signed)
    if abs(signed) > MAGNITUDE:
        raise SweepError(f"trim {signed} is outside +-{MAGNITUDE}")
    return abs(signed) | (16 if signed < 0 else 0)


def line(thresholds):
    """Codes and volts of one slicer's record {code: volts}, checked to be every code from -15 to +15."""
    try:
        codes = sorted(int(code) for code in thresholds)
        volts = np.array([float(thresholds[str(code)] if str(code) in thresholds else thresholds[code]) for code in codes])
    except (TypeError, ValueError, KeyError) as error:
        raise SweepError(f"garbled thresholds: {error}") from None
    if codes != list(TRIMS):
        missing = sorted(set(TRIMS) - set(codes))
        raise SweepError(f"thresholds lack codes {missing}" if missing else f"thresholds hold codes outside {TRIMS[0]}..{TRIMS[-1]}")
    if not np.all(np.isfinite(volts)):
        raise SweepError("a threshold is not finite")
    return np.array(codes), volts


def summary(thresholds, step_v):
    """One slicer's figures in volts: its steps code to code, the reversals against the characterised step's sign,
    and the steps at the sign change and at the binary carries of the magnitude."""
    if not np.isfinite(step_v) or step_v == 0:
        raise SweepError(f"the characterised trim step is {step_v}")
    codes, volts = line(thresholds)
    steps = np.diff(volts)
    at = {int(code): float(value) for code, value in zip(codes, volts)}
    step = {int(code): float(value) for code, value in zip(codes[:-1], steps)}
    forward = steps * np.sign(step_v)
    reversals = [(int(code), int(code) + 1, float(value)) for code, value, ahead in zip(codes[:-1], steps, forward) if ahead <= 0]
    worst = max(reversals, key=lambda reversal: abs(reversal[2]), default=None)
    slope, intercept = np.polyfit(codes, volts, 1)
    departures = volts - (intercept + slope * codes)
    carries = {}
    for low, high in CARRIES:
        carries[f"{low}_{high}"] = step[low]
        carries[f"-{high}_-{low}"] = step[-high]
    return {
        "zero_v": at[0], "low_v": at[-MAGNITUDE], "high_v": at[MAGNITUDE],
        "mean_step_v": float((at[MAGNITUDE] - at[-MAGNITUDE]) / (2 * MAGNITUDE)),
        "line_departure_v": float(departures[np.argmax(np.abs(departures))]),
        "smallest_step_v": float(steps[np.argmin(forward)]), "largest_step_v": float(steps[np.argmax(forward)]),
        "monotonic": not reversals, "reversals": reversals, "worst_reversal_v": None if worst is None else worst[2],
        "minus_one_to_zero_v": step[-1], "zero_to_one_v": step[0], "carries_v": carries,
    }


# TRANSISTOR MEASUREMENTS
# The offset bench's slicer bench: rxamp without mismatch and both slicer copies of the seed, the slicer under
# test placed at the even position and clocked once, the other at the odd position held in reset at trim 0.

def bisection(middle, q, qb, inputs, low, high, steps, read):
    """Control lines that bisect the rxamp input step between low and high for the even slicer's decision read at
    read, then print the step and the slicer input there."""
    return (f"let lo = {low}\nlet hi = {high}\nrepeat {steps}\n  let x = (lo + hi) / 2\n"
            f"  let xp = {middle} + x / 2\n  let xn = {middle} - x / 2\n  alter vamp_p dc = $&xp\n  alter vamp_n dc = $&xn\n"
            f"  tran {lane.STEP:.3e} {read:.4e} 0 {lane.MAX_STEP:.3e}\n"
            f"  let dq = v({q}) - v({qb})\n  if dq[length(dq) - 1] gt 0\n    let hi = x\n  else\n    let lo = x\n  end\n"
            f"  destroy $curplot\nend\nlet x = (lo + hi) / 2\nlet xp = {middle} + x / 2\nlet xn = {middle} - x / 2\n"
            f"alter vamp_p dc = $&xp\nalter vamp_n dc = $&xn\nop\nlet threshold = v({inputs[0]}) - v({inputs[1]})\n"
            f"let step = const.x\nprint threshold step\ndestroy $curplot\n")


class Sweep:
    def __init__(self, corner, folder, params):
        self.params = params
        self.setup = setup = characterise.Setup(corner, folder)
        netlist = setup.lane
        setup.package_ohm = characterise.package_resistance(setup)
        codes = params["bench_codes"]
        self.codes = characterise.nominal_codes(netlist, int(codes["zu"]), int(codes["zd"]))
        self.levels = {name: netlist.instances[name][1] for name in offset_bench.DRAWN_LEVELS}

        # rxamp input levels from the data path's operating point, own end at mid, far end quiet
        _, values = characterise.bootstrap(setup, self.codes, "mid")
        amp = [f"xrx.{net}" for net in netlist.inner("xrx", "rxamp")[1][:2]]
        self.amp_levels = (values[amp[0]], values[amp[1]])

        # nominal slicer operating point, the offset bench's nodesets at trim 0
        deck, even, self.middle = characterise.slicer_bench(setup, self.codes | {"trim_even": 0}, self.amp_levels, "op\nprint all\n")
        log, _ = characterise.simulate(setup.folder / "slicer_op", deck)
        self.slicer_nodesets = characterise.nodeset_file(setup.folder / "slicer_op" / "nodesets.spice",
                                                         characterise.operating_point(log, netlist.code_pins))
        clocked, self.q, self.qb, self.inputs, _ = even
        placements = offset_bench.drawn_instances(netlist.cells, self.levels)
        others = [instance for level, instance, cell in placements if level == "xrx" and cell == "slicer" and instance != clocked]
        if len(others) != 1:
            raise SweepError("the receive chain does not hold exactly two slicers")
        self.slicers = {"even": clocked, "odd": others[0]}
        self.copies = {}

    def seed(self, name):
        """The seed's instance copies with the offset bench's draws, written once."""
        if name not in self.copies:
            number = dict(offset_bench.SEEDS).get(name)
            if number is None:
                raise SweepError(f"the offset bench has no seed {name}")
            text, names, _ = offset_bench.instance_copies(self.setup.lane.cells, self.levels, name, number,
                                                          offset_bench.VT_SIGMA_MV * 1e-3)
            path = self.setup.folder / name / "copies.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"* per-instance copies with threshold draws, seed {name} ({number}), by dael.trim_sweep\n" + text)
            self.copies[name] = (path, names)
        return self.copies[name]

    def deck(self, name, slicer, trim, body, nodesets):
        path, names = self.seed(name)
        other = "odd" if slicer == "even" else "even"
        positions = {self.slicers["even"]: names["xrx", self.slicers[slicer]], self.slicers["odd"]: names["xrx", self.slicers[other]]}
        codes = self.codes | {"trim_even": trim_field(trim), "trim_odd": 0}
        deck, _, _ = characterise.slicer_bench(self.setup, codes, self.amp_levels, body, nodesets)
        return offset_bench.placed(deck, self.setup.netlist, path, positions)

    def run(self, folder, deck):
        log, _ = characterise.simulate(folder, deck)
        return log, float((folder / "cpu_s").read_text())

    def nodesets(self, name, slicer, trim, folder, own=False, start=None):
        """Nodesets of an operating point of the seed's deck at the trim, as the offset bench takes them (at trim 0
        those of the nominal slicer unless own); start 1 or 0 sets q of the slicer under test high or low."""
        cpu = 0.0
        if trim == 0 and not own:
            path = self.slicer_nodesets
        else:
            log, cpu = self.run(folder / "op", self.deck(name, slicer, trim, "op\nprint all\n", self.slicer_nodesets))
            values = characterise.operating_point(log, self.setup.lane.code_pins)
            path = characterise.nodeset_file(folder / "nodesets.spice", values)
        if start is None:
            return path, cpu
        high, low = (self.q, self.qb) if start else (self.qb, self.q)
        lines = [text for text in path.read_text().splitlines(keepends=True)
                 if not text.startswith((f".nodeset v({self.q})=", f".nodeset v({self.qb})="))]
        lines += [f".nodeset v({high})={self.setup.vdd}\n", f".nodeset v({low})=0\n"]
        started = folder / f"nodesets_q{start}.spice"
        started.parent.mkdir(parents=True, exist_ok=True)
        started.write_text("".join(lines))
        return started, cpu

    def threshold(self, name, slicer, trim, read=READ, window=WINDOW, steps=STEPS, own=False, start=None):
        """{v: threshold at the slicer input, x: rxamp input step there, cpu_s} at a signed trim code."""
        label = f"{slicer}{trim:+d}_{1e12 * read:.0f}ps" + ("_own" if own else "") + ("" if start is None else f"_q{start}")
        folder = self.setup.folder / name / label
        nodesets, cpu = self.nodesets(name, slicer, trim, folder, own, start)
        low, high = window
        body = bisection(self.middle, self.q, self.qb, self.inputs, low, high, steps, read)
        log, spent = self.run(folder, self.deck(name, slicer, trim, body, nodesets))
        x = offset_bench.reading(log, "step")
        if offset_bench.at_edge(x, low, high, steps):
            if read == READ:
                raise SweepError(f"{name} {slicer} trim {trim}: the threshold lies at the edge of the window")
            return {"v": None, "x": x, "edge": True, "cpu_s": cpu + spent}
        return {"v": offset_bench.reading(log, "threshold"), "x": x, "cpu_s": cpu + spent}

    def decision(self, name, slicer, trim, x, folder):
        """q - qb of one decision from a fresh operating point at rxamp input step x, at BENCH_READ, READ and
        LATE_READ."""
        instants = {"bench": BENCH_READ, "read": READ, "late": LATE_READ}
        body = characterise.step_inputs(self.middle, x) + f"tran {lane.STEP:.3e} {LATE_READ:.3e} 0 {lane.MAX_STEP:.3e}\n"
        body += f"meas tran clock_rise when v(cke)={self.setup.vdd / 2} rise=1\nprint clock_rise\n"
        for key, instant in instants.items():
            body += (f"meas tran q_{key} find v({self.q}) at={instant:.4e}\nmeas tran qb_{key} find v({self.qb}) at={instant:.4e}\n"
                     f"let {key} = q_{key} - qb_{key}\nprint {key}\n")
        log, _ = self.run(folder, self.deck(name, slicer, trim, body, None))
        return {key: offset_bench.reading(log, key) for key in list(instants) + ["clock_rise"]}


def sweep(corner, names, folder, params, reads=(READ,), start=None):
    """{read in ps: {seed: {slicer: {code: record}}}} over every signed trim code, PARALLEL ngspice runs at a time;
    start 1 or 0 begins each decision with q high or low instead of at the operating point's q = qb."""
    bench = Sweep(corner, folder, params)
    for name in names:
        bench.seed(name)
    options = {} if start is None else {"own": True, "start": start}
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        jobs = {(read, name, slicer, trim): pool.submit(bench.threshold, name, slicer, trim, read, **options)
                for read in reads for name in names for slicer in SLICERS for trim in TRIMS}
        found = {key: job.result() for key, job in jobs.items()}
    return {f"{1e12 * read:.0f}": {name: {slicer: {str(trim): found[read, name, slicer, trim] for trim in TRIMS} for slicer in SLICERS}
                                   for name in names} for read in reads}


def check(corner, name, slicer, trim, folder, params):
    """Bisections at the trim read at READ and at the characterisation's instant, and single decisions from a fresh
    operating point either side of the first; agreement is judged at READ and LATE_READ."""
    bench = Sweep(corner, folder, params)
    found = bench.threshold(name, slicer, trim)
    lines = [f"{corner} {name} {slicer} trim {trim:+d}: threshold {1e3 * found['v']:.3f} mV (rxamp step {1e3 * found['x']:.4f} mV, "
             f"{found['cpu_s']:.1f} CPU-s) read at {1e12 * READ:.0f} ps"]
    variants = {f"read at {1e12 * BENCH_READ:.0f} ps": {"read": BENCH_READ},
                "nodesets of the seed's own operating point": {"own": True},
                "q started high": {"own": True, "start": 1}, "q started low": {"own": True, "start": 0}}
    for label, options in variants.items():
        other = bench.threshold(name, slicer, trim, **options)
        volts = "outside the window" if other["v"] is None else f"{1e3 * other['v']:.3f} mV"
        lines.append(f"  {label}: {volts} ({other['cpu_s']:.1f} CPU-s)")
    agree = True
    for span in CHECK_SPANS:
        for side in (-1, 1):
            x = found["x"] + side * span
            read = bench.decision(name, slicer, trim, x, bench.setup.folder / name / f"check{trim:+d}_{slicer}_{side * 1e6 * span:+.0f}uV")
            if span == CHECK_SPANS[-1]:
                agree &= (read["read"] > 0) == (side > 0) and (read["late"] > 0) == (side > 0)
            lines.append(f"  step {1e3 * x:+.4f} mV ({side * 1e3 * span:+.2f}): q - qb " + ", ".join(
                f"{value:+.3f} V at {1e12 * instant:.0f} ps" for value, instant in
                ((read["bench"], BENCH_READ), (read["read"], READ), (read["late"], LATE_READ))))
    lines.append(f"  cke rises through vdd/2 at {1e12 * read['clock_rise']:.1f} ps")
    return lines, agree


# REPORT

def records(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"cannot read {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
        raise SweepError(f"{path} holds no corners")
    return data


def merged(paths):
    """The records of several sweeps, a corner swept with q started at a rail labelled with it."""
    data = {"command": [], "commit": [], "corners": {}}
    for path in paths:
        found = records(path)
        data["command"].append(found.get("command", "?"))
        data["commit"].append(found.get("commit", "?"))
        for corner, record in found["corners"].items():
            label = corner if record.get("start") is None else f"{corner}, q {record['start']}"
            if label in data["corners"]:
                raise SweepError(f"corner {label} is in more than one sweep")
            data["corners"][label] = record
    data["command"] = "; ".join(dict.fromkeys(data["command"]))
    data["commit"] = "; ".join(dict.fromkeys(data["commit"]))
    return data


def slicer_rows(data):
    """(corner, seed, slicer, {code: volts}, characterised step) of every slicer swept."""
    rows = []
    for corner, record in data["corners"].items():
        step = record.get("trim_step_v")
        if not isinstance(step, (int, float)):
            raise SweepError(f"corner {corner} has no trim_step_v")
        for name, slicers in record.get("seeds", {}).items():
            for slicer in SLICERS:
                if slicer not in slicers:
                    raise SweepError(f"{corner} {name} has no {slicer} slicer")
                rows.append((corner, name, slicer, {code: entry["v"] for code, entry in slicers[slicer].items()}, float(step)))
    if not rows:
        raise SweepError("no slicer swept")
    return rows


def millivolts(value):
    return "" if value is None else f"{1e3 * value:+.2f}"


def table(data):
    header = ("| corner | seed | slicer | code 0 | -15 / +15 | mean step | smallest / largest step | -1 to 0 | 0 to +1 "
              "| 1 to 2, 3 to 4, 7 to 8 | -2 to -1, -4 to -3, -8 to -7 | off a straight line | worst reversal |")
    lines = [header, "|" + "---|" * (header.count("|") - 1)]
    for corner, name, slicer, thresholds, step in slicer_rows(data):
        figures = summary(thresholds, step)
        carries = figures["carries_v"]
        up = ", ".join(millivolts(carries[f"{low}_{high}"]) for low, high in CARRIES)
        down = ", ".join(millivolts(carries[f"-{high}_-{low}"]) for low, high in CARRIES)
        worst = "none" if figures["monotonic"] else (
            f"{millivolts(figures['worst_reversal_v'])} ({', '.join(f'{a} to {b}' for a, b, _ in figures['reversals'])})")
        lines.append(f"| {corner} | {name} | {slicer} | {millivolts(figures['zero_v'])} | {millivolts(figures['low_v'])} / "
                     f"{millivolts(figures['high_v'])} | {millivolts(figures['mean_step_v'])} | "
                     f"{millivolts(figures['smallest_step_v'])} / {millivolts(figures['largest_step_v'])} | "
                     f"{millivolts(figures['minus_one_to_zero_v'])} | {millivolts(figures['zero_to_one_v'])} | {up} | {down} | "
                     f"{millivolts(figures['line_departure_v'])} | {worst} |")
    return lines


def plot(data, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = slicer_rows(data)
    columns = 4
    figure, axes = plt.subplots((len(rows) + columns - 1) // columns, columns, figsize=(8, 5.6), dpi=90,
                                sharex=True, sharey=True, squeeze=False)
    for axis, (corner, name, slicer, thresholds, step) in zip(axes.flat, rows):
        codes, volts = line(thresholds)
        axis.plot(codes, 1e3 * (volts[MAGNITUDE] + codes * step), color="grey", linewidth=0.8, label="characterised step")
        early = data["corners"][corner].get("bench_read", {}).get(name, {}).get(slicer)
        if early:
            read = [(int(code), 1e3 * entry["v"]) for code, entry in early.items() if entry.get("v") is not None]
            axis.plot(*zip(*sorted(read)), "x", color="tab:red", markersize=2.5,
                      label=f"read at {data['corners'][corner]['bench_read_ps']:.0f} ps")
        axis.plot(codes, 1e3 * volts, ".", color="tab:blue", markersize=3,
                  label=f"read at {data['corners'][corner].get('read_ps', 1e12 * READ):.0f} ps")
        axis.set_title(f"{name} {slicer}, {corner}", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(linewidth=0.3)
    for axis in axes.flat[len(rows):]:
        axis.set_visible(False)
    for axis in axes[-1]:
        axis.set_xlabel("signed trim code", fontsize=7)
    for axis in axes[:, 0]:
        axis.set_ylabel("threshold (mV)", fontsize=7)
    axes.flat[0].legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND

def read_params(path, corner):
    """The figures of a corner's characterisation that the sweep uses: the corner, the bench codes and the trim step."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SweepError(f"cannot read the characterisation {path}: {error}") from None
    if not isinstance(params, dict) or params.get("corner") != corner:
        raise SweepError(f"{path} is not a characterisation of corner {corner}")
    codes, step = params.get("bench_codes"), params.get("trim_step_v")
    if not isinstance(codes, dict) or not all(isinstance(codes.get(key), int) for key in ("zu", "zd")):
        raise SweepError(f"{path} gives no bench_codes zu and zd")
    if not isinstance(step, (int, float)) or not np.isfinite(step) or step == 0:
        raise SweepError(f"{path} gives no trim_step_v")
    return params


def revision():
    """The commit, with a note of uncommitted changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SweepError(f"git gives no commit: {error}") from None
    return head + (" with uncommitted changes" if dirty.strip() else "")


def measure(arguments):
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corners = arguments.corners.split(",")
    data = {"command": " ".join(["python3 -m dael.trim_sweep"] + sys.argv[1:]), "commit": revision(), "corners": {}}
    start = characterise.cpu_seconds()
    for corner in corners:
        if corner not in SWEEP:
            raise SweepError(f"no seeds to sweep at corner {corner}")
        params = read_params(Path(arguments.models) / corner / "params.json", corner)
        reads = (READ, BENCH_READ) if arguments.bench_read else (READ,)
        start = {"high": 1, "low": 0}.get(arguments.start)
        found = sweep(corner, SWEEP[corner], out / corner, params, reads, start)
        data["corners"][corner] = {"trim_step_v": params["trim_step_v"], "read_ps": 1e12 * READ, "start": arguments.start,
                                   "seeds": found.pop(f"{1e12 * READ:.0f}")}
        if found:
            data["corners"][corner].update(bench_read_ps=1e12 * BENCH_READ, bench_read=found[f"{1e12 * BENCH_READ:.0f}"])
    data["cpu_s"] = round(characterise.cpu_seconds() - start, 1)
    (out / "trims.json").write_text(json.dumps(data, indent=1) + "\n")
    print(f"cpu_s = {data['cpu_s']}")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.trim_sweep", description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/trims"))
    parser.add_argument("--models", default=str(ROOT / "build/model"), help="folder of each corner's params.json")
    parser.add_argument("--corners", default="ss,ff")
    parser.add_argument("--report", action="store_true",
                        help="report OUT/trims.json without simulating; OUT may name several folders, comma-separated")
    parser.add_argument("--start", choices=("high", "low"),
                        help="begin each decision with q high or low instead of at the operating point's q = qb")
    parser.add_argument("--bench-read", action="store_true",
                        help="sweep again with the decision read where the characterisation reads it, as the offset bench once did")
    parser.add_argument("--plot", help="PNG of threshold against trim code")
    parser.add_argument("--check", metavar="CORNER,SEED,SLICER,TRIM",
                        help="a bisection at one trim against single decisions either side of it")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.report and "PDK_ROOT" not in os.environ:
            raise SweepError("PDK_ROOT is not set")
        if arguments.check:
            corner, name, slicer, trim = arguments.check.split(",")
            params = read_params(Path(arguments.models) / corner / "params.json", corner)
            lines, agree = check(corner, name, slicer, int(trim), Path(arguments.out).resolve() / "check" / corner, params)
            print("\n".join(lines))
            print(f"agree = {int(agree)}")
            return 0 if agree else 1
        if arguments.report:
            data = merged([Path(folder) / "trims.json" for folder in arguments.out.split(",")])
        else:
            data = measure(arguments)
        print(f"commit {data['commit']}; {data['command']}")
        print("\n".join(table(data)))
        if arguments.plot:
            plot(data, arguments.plot)
    except (SweepError, offset_bench.OffsetError, characterise.CharacteriseError, lane.LaneError,
            OSError, ValueError) as error:
        print(f"trim sweep failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
