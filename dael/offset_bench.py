"""Offsets after trim on transistors: twenty fixed mismatch draws, each trimmed by the logic on its own transistors' decisions."""

import argparse
import json
import math
import os
import pickle
import re
import sys
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import characterise, lane, lane_model, model_bench, train

ROOT = lane.ROOT
VT_SIGMA_MV = 12

# Each seed fixes the threshold draw of every transistor in the receive chain and the clock path.
SEEDS = (
    ("alder", 4101), ("birch", 4102), ("cedar", 4103), ("damson", 4104), ("elder", 4105),
    ("fir", 4106), ("ginkgo", 4107), ("hazel", 4108), ("holly", 4109), ("juniper", 4110),
    ("kauri", 4111), ("larch", 4112), ("maple", 4113), ("nutmeg", 4114), ("oak", 4115),
    ("pine", 4116), ("quince", 4117), ("rowan", 4118), ("spruce", 4119), ("teak", 4120),
)

DRAWN_CELLS = ("hyb", "ofsdac", "rxamp", "slicer", "ckterm", "ckbuf", "ckdly")
DRAWN_LEVELS = ("xrx", "xckrx")
END_CODES = {"ofs": 63, "trim_even": 15, "trim_odd": 15, "ckofs": 63}
END_CAUSES = ("COARSE_END", "FINE_END", "TRIME_END", "TRIMO_END", "CKOFS_END")
TRAINING_ROUNDS = 3
SLICERS = ("even", "odd")

# Steps in which both ends hold mid and the far end is quiet, so that a slicer decides on the chain's offset
# alone and the transistors' decision is the lane's.
QUIET_STEPS = ("COARSE", "FINE", "TRIME", "TRIMO")

# The rxamp's transfer is taken over WINDOW at its input (V). A threshold that no decision bounds yet is first
# sought at PROBE_START either side, then PROBE_STEP further out, at most PROBES times.
WINDOW = (-0.03, 0.03)
TRANSFER_POINTS = 13
PROBE_START = 0.01
PROBE_STEP = 0.01
PROBES = 6

# A threshold is narrowed to NUMBER_WIDTH where the lane model needs it as a number (steps with data on the
# line, whose eye is some hundred times wider), and to FIGURE_WIDTH for the residual.
NUMBER_WIDTH = 2e-3
FIGURE_WIDTH = 0.5e-3
WORKERS = 3

# A decision is read 80 ps after the clock driver's input edge. At 45 ps, as the characterisation reads the
# slicer, q - qb near the threshold showed the output stage's own mismatch, not yet the decision.
DECISION_READ = 80e-12


class OffsetError(Exception):
    """A step of the offset bench could not run or gave nothing to use."""


# DRAWS AND INSTANCE COPIES
# Every transistor draws its own threshold shift from the seed and its path in the lane, so a draw does not
# move when a device is added elsewhere. The netlist holds each cell once, so every drawn instance gets a copy
# of its cell with the draws as instance parameters, and the levels rx and ckrx get copies that place them.

def device_draw(seed, path, sigma_v):
    return float(np.random.default_rng([seed, zlib.crc32(path.encode())]).normal(0.0, sigma_v))


def drawn_instances(cells, levels):
    """(level instance, instance, cell) of every drawn instance; levels maps a lane instance to its cell."""
    found = []
    for level, level_cell in levels.items():
        for name, _, cell, _ in characterise.instances(cells, level_cell):
            if cell in DRAWN_CELLS:
                found.append((level, name, cell))
    if not found:
        raise OffsetError("the lane places no instance of a drawn cell")
    return found


def copy_name(seed_name, level, instance, cell):
    return f"{cell}_{seed_name}_{level}_{instance}"


def cell_copy(cells, cell, name, draw):
    """A copy of cell named name; draw(device) gives each transistor's delvtrand."""
    lines = [f".subckt {name} {' '.join(lane.subckt_ports(cells, cell))}"]
    for line in characterise.subckt_body(cells, cell):
        if line[:1] in "nN":
            line += f" delvtrand={draw(line.split()[0].lower()):.6e}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def replace_cells(lines, cells_by_instance):
    """Instance lines with their cell replaced where cells_by_instance names the instance; every one must occur."""
    placed, found = [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in cells_by_instance:
            last = max(index for index, word in enumerate(words) if "=" not in word)
            words[last] = cells_by_instance[name]
            line = " ".join(words)
            found.add(name)
        placed.append(line)
    missing = sorted(set(cells_by_instance) - found)
    if missing:
        raise OffsetError(f"no instance {', '.join(missing)} to place a copy on")
    return placed


def instance_copies(cells, levels, seed_name, seed, sigma_v):
    """The seed's copies as subcircuit text, their names {(level, instance): copy} and the draws {path: volts}."""
    draws, names, text = {}, {}, []
    placements = drawn_instances(cells, levels)
    for level, instance, cell in placements:
        name = copy_name(seed_name, level, instance, cell)

        def draw(device, prefix=f"{level}.{instance}"):
            draws[f"{prefix}.{device}"] = device_draw(seed, f"{prefix}.{device}", sigma_v)
            return draws[f"{prefix}.{device}"]

        text.append(cell_copy(cells, cell, name, draw))
        names[level, instance] = name
    for level, level_cell in levels.items():
        body = characterise.subckt_body(cells, level_cell)
        mine = {instance: names[level, instance] for placed_level, instance, _ in placements if placed_level == level}
        header = f".subckt {level_cell}_{seed_name} {' '.join(lane.subckt_ports(cells, level_cell))}"
        text.append("\n".join([header] + replace_cells(body, mine)) + "\n")
        names[level, None] = f"{level_cell}_{seed_name}"
    return "".join(text), names, draws


def placed(deck, netlist, include, cells_by_instance):
    """deck with include after the line that includes netlist, and the named instances on their copies."""
    lines = deck.split("\n")
    anchor = f".include {netlist}"
    if anchor not in lines:
        raise OffsetError(f"the deck does not include {netlist}")
    lines.insert(lines.index(anchor) + 1, f".include {include}")
    return "\n".join(replace_cells(lines, cells_by_instance))


# FIGURES

def worst(values):
    """(index, value) of the value of largest magnitude; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise OffsetError("no finite values to pick the worst of")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def signed_codes(codes):
    """ofs, the trims and ckofs as signed codes."""
    return {"ofs": int(lane_model.signed(codes["ofs"], codes["ofs_s"])),
            "trim_even": int(lane_model.trim_code(codes["trim_even"])),
            "trim_odd": int(lane_model.trim_code(codes["trim_odd"])),
            "ckofs": int(lane_model.signed(codes["ckofs"], codes["ckofs_s"]))}


def end_codes(codes):
    return [key for key, value in signed_codes(codes).items() if abs(value) >= END_CODES[key]]


def decision_run():
    return f"tran {lane.STEP:.3e} {characterise.SLICER_CLOCK_EDGE + DECISION_READ:.3e} 0 {lane.MAX_STEP:.3e}\n"


def bisection(middle, q, qb, inputs, low, high, steps):
    """Control lines that bisect the rxamp input step between low and high for the even slicer's decision, then
    print the step and the slicer input there."""
    return (f"let lo = {low}\nlet hi = {high}\nrepeat {steps}\n  let x = (lo + hi) / 2\n"
            f"  let xp = {middle} + x / 2\n  let xn = {middle} - x / 2\n  alter vamp_p dc = $&xp\n  alter vamp_n dc = $&xn\n"
            f"  {decision_run()}"
            f"  let dq = v({q}) - v({qb})\n  if dq[length(dq) - 1] gt 0\n    let hi = x\n  else\n    let lo = x\n  end\n"
            f"  destroy $curplot\nend\nlet x = (lo + hi) / 2\nlet xp = {middle} + x / 2\nlet xn = {middle} - x / 2\n"
            f"alter vamp_p dc = $&xp\nalter vamp_n dc = $&xn\nop\nlet threshold = v({inputs[0]}) - v({inputs[1]})\n"
            f"let step = const.x\nprint threshold step\ndestroy $curplot\n")


def at_edge(x, low, high, steps):
    """The bisection's last interval touches an end of its window, so the threshold may lie outside it."""
    return min(x - low, high - x) < (high - low) / 2 ** steps


def reading(log, name):
    """One printed value of a deck's log; a missing, garbled or infinite one fails."""
    try:
        return characterise.printed(log, [name])[name]
    except characterise.CharacteriseError as error:
        raise OffsetError(str(error)) from None


def residuals(measured):
    """Chain offset less each slicer's threshold: even, odd."""
    return [measured["chain_v"] - measured["even_v"], measured["chain_v"] - measured["odd_v"]]


def figures(seeds):
    """The bench's figures from each seed's record: before (chain, even, odd volts; skew ps), and after or cause."""
    before_offsets, after_offsets, before_skews, after_skews = [], [], [], []
    trained = [seed for seed in seeds.values() if "codes" in seed]
    for seed in seeds.values():
        before = residuals(seed["before"])
        after = residuals(seed["after"]) if "codes" in seed else before
        before_offsets += before
        after_offsets += after
        before_skews.append(seed["before"]["skew_ps"])
        after_skews.append(seed["after"]["skew_ps"] if "codes" in seed else seed["before"]["skew_ps"])
    largest = {key: max((abs(signed_codes(seed["codes"])[key]) for seed in trained), default=0) for key in END_CODES}
    ends = [name for name, seed in seeds.items()
            if ("codes" in seed and end_codes(seed["codes"])) or seed.get("cause") in END_CAUSES]
    return {
        "offset_mv": 1e3 * abs(worst(after_offsets)[1]),
        "seeds": len(seeds),
        "vt_sigma_mv": VT_SIGMA_MV,
        "largest_ofs_code": largest["ofs"],
        "largest_trim_code": max(largest["trim_even"], largest["trim_odd"]),
        "largest_ckofs_code": largest["ckofs"],
        "skew_after_ps": abs(worst(after_skews)[1]),
        "skew_before_ps": abs(worst(before_skews)[1]),
        "offset_before_mv": 1e3 * abs(worst(before_offsets)[1]),
        "end_code_seeds": len(ends),
        "failed_seeds": len(seeds) - len(trained),
    }, ends


# TRANSISTOR MEASUREMENTS
# Own end at mid, far end quiet. The chain offset is the slicer input at an operating point of the receive
# chain alone, its pad and rep held at their levels in the whole data path (as the characterisation's receiver
# bench). The chain's copy leaves its slicers out: they load it with gates only, and their latches sent every
# operating point through gmin stepping (0.65 CPU-s against 0.2). A slicer decides in the characterisation's
# slicer bench, the rxamp without mismatch: the odd slicer's copy is placed at the even slicer's position, so
# that one clocked bench serves both. The clock path's offset is taken at the ckbuf input by an operating point
# of the front of ckrx (hyb', ckofs, rxamp'), and turned into even/odd skew by the characterised skew per ckofs
# code over the volts per code there.

def trim_field(trim):
    """The trim pins' field of a signed trim code: four magnitude bits and the sign."""
    return abs(int(trim)) | (16 if trim < 0 else 0)


def without_instances(text, subckt, instances, name):
    """A copy of the subcircuit subckt of text, named name, without the lines of instances."""
    match = re.search(rf"(?ms)^\.subckt {re.escape(subckt)} .*?^\.ends[^\n]*", text)
    if match is None:
        raise OffsetError(f"no subcircuit {subckt} among the copies")
    lines = match[0].split("\n")
    kept = [line for line in lines if not line.split() or line.split()[0].lower() not in instances]
    if len(lines) - len(kept) != len(instances):
        raise OffsetError(f"the subcircuit {subckt} does not place exactly {', '.join(sorted(instances))}")
    kept[0] = kept[0].replace(f".subckt {subckt} ", f".subckt {name} ", 1)
    return "\n".join(kept) + "\n"


def interpolate(x, points, values):
    """Piecewise linear through (points, values), carried on past either end with the end step's slope."""
    points, values = np.asarray(points, float), np.asarray(values, float)
    if x < points[0]:
        return float(values[0] + (x - points[0]) * (values[1] - values[0]) / (points[1] - points[0]))
    if x > points[-1]:
        return float(values[-1] + (x - points[-1]) * (values[-1] - values[-2]) / (points[-1] - points[-2]))
    return float(np.interp(x, points, values))


class Bench:
    def __init__(self, corner, folder, params):
        self.params = params
        self.setup = setup = characterise.Setup(corner, folder)
        setup.package_ohm = characterise.package_resistance(setup)
        netlist = setup.lane
        bench_codes = params.get("bench_codes")
        if not isinstance(bench_codes, dict) or "zu" not in bench_codes or "zd" not in bench_codes:
            raise OffsetError("the characterisation gives no bench_codes")
        self.codes = characterise.nominal_codes(netlist, int(bench_codes["zu"]), int(bench_codes["zd"]))
        self.levels = {name: netlist.instances[name][1] for name in DRAWN_LEVELS}
        self.placements = drawn_instances(netlist.cells, self.levels)
        self.slicers = self.slicer_names()
        self.clock_front = [instance for level, instance, cell in self.placements
                            if level == "xckrx" and cell not in ("ckbuf", "ckdly")]
        self.memo = {}

    def once(self, key, measure):
        if key not in self.memo:
            self.memo[key] = measure()
        return self.memo[key]

    def slicer_names(self):
        """The even (clocked in the slicer bench) and odd slicer instances of rx."""
        _, even, _ = characterise.slicer_bench(self.setup, self.codes, (0.0, 0.0), "")
        others = [instance for level, instance, cell in self.placements if level == "xrx" and cell == "slicer" and instance != even[0]]
        if len(others) != 1:
            raise OffsetError("the receive chain does not hold exactly two slicers")
        return {"even": even[0], "odd": others[0]}

    def prepare(self):
        """Operating points without mismatch, as nodesets for every seed's decks, the rxamp's transfer in the slicer
        bench, and the clock path's volts per ckofs code."""
        setup, netlist = self.setup, self.setup.lane
        _, values = characterise.bootstrap(setup, self.codes, "mid")
        self.receiver_nodesets = characterise.nodeset_file(setup.folder / "receiver_nodesets.spice", values,
                                                           skip=("xtx.", "xd0_", "xd1_", "xck_", "xckb_"))
        self.pad_levels = {"pad": values["pad"], "rep": values["rep"]}
        amp = [f"xrx.{net}" for net in netlist.inner("xrx", "rxamp")[1][:2]]
        self.amp_levels = (values[amp[0]], values[amp[1]])

        deck, _, _ = characterise.slicer_bench(setup, self.codes | {"trim_even": 0}, self.amp_levels, "op\nprint all\n")
        log, _ = characterise.simulate(setup.folder / "slicer_op", deck)
        self.slicer_nodesets = characterise.nodeset_file(setup.folder / "slicer_op" / "nodesets.spice",
                                                         characterise.operating_point(log, netlist.code_pins))

        # Nodesets taken at trim 0 sent every slicer run at another trim through gmin stepping, which cost twice
        # the run itself; those of the slicer without mismatch at the same trim let a seed's runs start directly.
        # Its outputs start low in every run, as a slicer's do after a 0, and not balanced between the rails,
        # where a slicer with mismatch moved its threshold by up to 0.5 mV with the state they settled in.
        _, self.probe, self.middle = characterise.slicer_bench(setup, self.codes, self.amp_levels, "")
        trims = range(-END_CODES["trim_even"], END_CODES["trim_even"] + 1)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            self.trim_nodesets = dict(zip(trims, pool.map(self.nominal_nodesets, trims)))

        # rxamp transfer, from the step at its input to the slicer input
        inputs = self.probe[3]
        low, high = WINDOW
        steps = np.linspace(low, high, TRANSFER_POINTS)
        body = "".join(characterise.step_inputs(self.middle, step) + f"op\nlet u{index} = v({inputs[0]}) - v({inputs[1]})\n"
                       f"print u{index}\ndestroy all\n" for index, step in enumerate(steps))
        deck, _, _ = characterise.slicer_bench(setup, self.codes | {"trim_even": 0}, self.amp_levels, body, self.slicer_nodesets)
        log, _ = characterise.simulate(setup.folder / "rxamp_transfer", deck)
        volts = np.array([reading(log, f"u{index}") for index in range(len(steps))])
        if np.any(np.diff(volts) <= 0):
            raise OffsetError("the rxamp's transfer in the slicer bench does not rise over the whole window")
        self.transfer = (steps.tolist(), volts.tolist())
        self.amp_gain = float((volts[-1] - volts[0]) / (high - low))

        deck = characterise.clock_dc_deck(setup, self.codes, "op\nprint all\n")
        log, _ = characterise.simulate(setup.folder / "clock_op", deck)
        self.clock_nodesets = characterise.nodeset_file(setup.folder / "clock_op" / "nodesets.spice",
                                                        characterise.operating_point(log, netlist.code_pins))
        amp = characterise.ckbuf_inputs(netlist)
        quarter = (1 << netlist.width("ckofs")) // 4
        body = characterise.measure_op("base", amp)
        body += characterise.code_alters(netlist, self.codes | {"ckofs": quarter, "ckofs_s": 0}, ("ckofs", "ckofs_s"), setup.vdd)
        body += characterise.measure_op("quarter", amp)
        log, _ = characterise.simulate(setup.folder / "clock_nominal",
                                       characterise.clock_dc_deck(setup, self.codes, body, self.clock_nodesets))
        self.clock_base_v = reading(log, "base")
        volts_per_code = (reading(log, "quarter") - self.clock_base_v) / quarter
        if volts_per_code == 0:
            raise OffsetError("ckofs does not move the ckbuf input")
        self.skew_ps_per_v = self.params["clock"]["ckofs_skew_ps_per_code"] / volts_per_code

    def step_for(self, volts):
        """The rxamp input step that puts volts at the slicer input."""
        steps, values = self.transfer
        return interpolate(volts, values, steps)

    def volts_at(self, step):
        steps, values = self.transfer
        return interpolate(step, steps, values)

    def copies(self, name, seed):
        """The seed's copies file, the copy names and the draws; the chain's copy of rx, without its slicers, is
        among them as names["xrx", "chain"]."""
        folder = self.setup.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text, names, draws = instance_copies(self.setup.lane.cells, self.levels, name, seed, VT_SIGMA_MV * 1e-3)
        names["xrx", "chain"] = f"{names['xrx', None]}_chain"
        text += without_instances(text, names["xrx", None], set(self.slicers.values()), names["xrx", "chain"])
        path = folder / "copies.spice"
        path.write_text(f"* per-instance copies with threshold draws, seed {name} ({seed}), by dael.offset_bench\n" + text)
        return path, names, draws

    def chain_deck(self, codes, body, sources=None):
        """The receive chain alone, as the characterisation's receiver deck, with eg on sources besides ofs."""
        setup, netlist = self.setup, self.setup.lane
        fields = ("ofs", "ofs_s", "eg")
        return "".join([
            characterise.preamble(setup, "receive chain offset against ofs and eg"), f".include {self.receiver_nodesets}\n",
            sources or characterise.code_sources(netlist, codes, fields, setup.vdd),
            f"* PAD AND REPLICA at their levels in the whole path\nvpad pad 0 dc {self.pad_levels['pad']}\n"
            f"vrep rep 0 dc {self.pad_levels['rep']}\n",
            "* SLICER CLOCKS\n" + characterise.driver("cke", level="0") + characterise.driver("cko", level="vbench"),
            "* RECEIVE CHAIN\n" + netlist.line("xrx", codes | {"mid": 1}, fields),
            characterise.control_block(body) + ".end\n"])

    def measure_chain(self, name, copies, codes, run):
        path, names = copies
        deck = self.chain_deck(codes, characterise.measure_op("chain", characterise.slicer_nets(self.setup.lane)))
        log, _ = characterise.simulate(self.setup.folder / name / run,
                                       placed(deck, self.setup.netlist, path, {"xrx": names["xrx", "chain"]}))
        return reading(log, "chain")

    def slicer_deck(self, copies, slicer, trim, body, nodesets):
        """The slicer bench with the seed's slicer at the clocked position, at a signed trim, the other at trim 0."""
        path, names = copies
        other = "odd" if slicer == "even" else "even"
        codes = self.codes | {"trim_even": trim_field(trim), "trim_odd": 0}
        deck, (clocked, _, _, _, _), _ = characterise.slicer_bench(self.setup, codes, self.amp_levels, body, nodesets)
        if clocked != self.slicers["even"]:
            raise OffsetError(f"the slicer bench clocks {clocked}, not {self.slicers['even']}")
        return placed(deck, self.setup.netlist, path, {self.slicers["even"]: names["xrx", self.slicers[slicer]],
                                                       self.slicers["odd"]: names["xrx", self.slicers[other]]})

    def nominal_nodesets(self, trim):
        folder = self.setup.folder / f"slicer_trim{trim}"
        codes = self.codes | {"trim_even": trim_field(trim), "trim_odd": 0}
        deck, _, _ = characterise.slicer_bench(self.setup, codes, self.amp_levels, "op\nprint all\n", self.slicer_nodesets)
        log, _ = characterise.simulate(folder, deck)
        _, q, qb, _, _ = self.probe
        values = characterise.operating_point(log, self.setup.lane.code_pins) | {q: 0.0, qb: self.setup.vdd}
        return characterise.nodeset_file(folder / "nodesets.spice", values)

    def decide(self, name, copies, slicer, trim, step, nodesets, run):
        """The slicer's decision with step at the rxamp input: True where the input lies above its threshold."""
        _, q, qb, _, _ = self.probe
        body = (characterise.step_inputs(self.middle, step) + decision_run()
                + f"let dq = v({q}) - v({qb})\nlet decision = dq[length(dq) - 1]\nprint decision\n")
        log, _ = characterise.simulate(self.setup.folder / name / run, self.slicer_deck(copies, slicer, trim, body, nodesets))
        return reading(log, "decision") > 0

    def bisect(self, name, copies, slicer, trim, low, high, steps, nodesets, run):
        """(threshold at the slicer input, rxamp input step there) by bisection of the step between low and high."""
        _, q, qb, inputs, _ = self.probe
        body = bisection(self.middle, q, qb, inputs, low, high, steps)
        log, _ = characterise.simulate(self.setup.folder / name / run, self.slicer_deck(copies, slicer, trim, body, nodesets))
        return reading(log, "threshold"), reading(log, "step")

    def clock(self, name, copies, codes, run):
        key = ("clock", name, codes["ckofs"], codes["ckofs_s"])
        return self.once(key, lambda: self.measure_clock(name, copies, codes, run))

    def measure_clock(self, name, copies, codes, run):
        path, names = copies
        amp = characterise.ckbuf_inputs(self.setup.lane)
        deck = characterise.clock_dc_deck(self.setup, codes, characterise.measure_op("clock", amp), self.clock_nodesets)
        deck = placed(deck, self.setup.netlist, path, {instance: names["xckrx", instance] for instance in self.clock_front})
        log, _ = characterise.simulate(self.setup.folder / name / f"clock_{run}", deck)
        return reading(log, "clock")

    def skew_ps(self, volts):
        return self.params["clock"]["odd_minus_even_ps"] + (volts - self.clock_base_v) * self.skew_ps_per_v

    def measure(self, readings, codes_of, run):
        """{name: {chain_v, even_v, odd_v, clock_v, skew_ps}} at each seed's codes, the thresholds narrowed for the
        figure, WORKERS seeds at a time."""
        def one(name):
            seed, codes = readings[name], codes_of(name)
            signed = signed_codes(codes)
            with seed.lock:
                result = {"chain_v": seed.chain(signed["ofs"], codes["eg"])}
                for slicer in SLICERS:
                    result[f"{slicer}_v"] = seed.threshold(slicer, signed[f"trim_{slicer}"], FIGURE_WIDTH)
            result["clock_v"] = self.clock(name, seed.copies, codes, run)
            result["skew_ps"] = self.skew_ps(result["clock_v"])
            return result

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {name: pool.submit(one, name) for name in readings}
            return {name: future.result() for name, future in jobs.items()}


# READINGS OF ONE SEED
# Each reading is taken once and kept with the seed. A slicer's threshold at a trim is held as bounds on the
# rxamp input step, set by every decision taken there: a decision that the bounds already give costs nothing,
# and the threshold is bisected between them only as far as a figure or the lane model needs it.

class SeedReadings:
    def __init__(self, bench, name, copies):
        self.bench, self.name, self.copies = bench, name, copies
        self.chains = {}        # (signed ofs, eg): slicer-input volts
        self.bounds = {}        # (slicer, signed trim): [low, high] rxamp input step
        self.thresholds = {}    # (slicer, signed trim): (volts, width) of the last bisection
        self.runs = {"chain": 0, "decision": 0, "bisection": 0}
        self.lock = threading.RLock()

    def __getstate__(self):
        state = dict(self.__dict__)
        del state["lock"]
        return state

    def __setstate__(self, state):
        self.__dict__.update(state)
        self.lock = threading.RLock()

    def run(self, kind):
        self.runs[kind] += 1
        return f"{kind}{self.runs[kind]}"

    def chain(self, ofs, eg):
        key = (int(ofs), int(eg))
        if key not in self.chains:
            codes = self.bench.codes | {"ofs": abs(key[0]), "ofs_s": int(key[0] < 0), "eg": key[1]}
            self.chains[key] = self.bench.measure_chain(self.name, self.copies, codes, self.run("chain"))
        return self.chains[key]

    def bound(self, slicer, trim):
        return self.bounds.setdefault((slicer, int(trim)), [-math.inf, math.inf])

    def test(self, slicer, trim, step):
        """The decision at rxamp input step, from the bounds where they give it, else from a transient."""
        bounds = self.bound(slicer, trim)
        if step >= bounds[1]:
            return True
        if step <= bounds[0]:
            return False
        above = self.bench.decide(self.name, self.copies, slicer, trim, step, self.bench.trim_nodesets[trim], self.run("decision"))
        bounds[1 if above else 0] = step
        return above

    def decide(self, slicer, trim, volts):
        return self.test(slicer, trim, self.bench.step_for(volts))

    def threshold(self, slicer, trim, width):
        """The threshold at the slicer input, to within width."""
        bounds = self.bound(slicer, trim)
        for _ in range(2 * PROBES):
            if math.isfinite(bounds[0]) and math.isfinite(bounds[1]):
                break
            if not math.isfinite(bounds[0]):
                self.test(slicer, trim, min(-PROBE_START, bounds[1] - PROBE_STEP))
            else:
                self.test(slicer, trim, max(PROBE_START, bounds[0] + PROBE_STEP))
        else:
            raise OffsetError(f"seed {self.name}: the {slicer} slicer's threshold at trim {trim} lies beyond "
                              f"{PROBES} probes of {PROBE_STEP * 1e3:g} mV from {PROBE_START * 1e3:g} mV at the rxamp input")
        known = self.thresholds.get((slicer, trim))
        if known is not None and known[1] <= width:
            return known[0]
        span = (bounds[1] - bounds[0]) * self.bench.amp_gain
        if span <= width:
            return self.bench.volts_at((bounds[0] + bounds[1]) / 2)
        steps = math.ceil(math.log2(span / width))
        volts, step = self.bench.bisect(self.name, self.copies, slicer, trim, bounds[0], bounds[1], steps,
                                        self.bench.trim_nodesets[trim], self.run("bisection"))
        half = (bounds[1] - bounds[0]) / 2 ** (steps + 1)
        bounds[:] = [step - half, step + half]
        self.thresholds[slicer, trim] = (volts, 2 * half * self.bench.amp_gain)
        return volts

    def estimate(self, slicer, trim, volts):
        """The threshold as far as the bounds give it, without a run; volts where they give nothing."""
        low, high = self.bound(slicer, trim)
        finite = [value for value in (low, high) if math.isfinite(value)]
        return self.bench.volts_at(sum(finite) / len(finite)) if finite else volts

    def look(self, ofs, eg, trims, quiet):
        """(chain volts, thresholds, decisions) at the lane's codes: quiet, the slicers' decisions on the chain's
        offset; else the thresholds as numbers for the lane model."""
        with self.lock:
            chain = self.chain(ofs, eg)
            if quiet:
                decisions = tuple(self.decide(slicer, trim, chain) for slicer, trim in zip(SLICERS, trims))
                return chain, tuple(self.estimate(slicer, trim, chain) for slicer, trim in zip(SLICERS, trims)), decisions
            return chain, tuple(self.threshold(slicer, trim, NUMBER_WIDTH) for slicer, trim in zip(SLICERS, trims)), None

    def counts(self):
        return dict(self.runs, chains=len(self.chains), trims=len(self.bounds))


# LANES ON TRANSISTORS
# The bring-up runs on lane models whose seeded lanes ask their own transistors for the chain's offset at every
# ofs and eg that the logic sets, and, in the quiet steps, for each slicer's decision on it. The readings are
# asked for when a lane's codes change and waited for only when the lane's window counts, so that the seeds'
# runs go side by side.

CALIBRATION_STEPS = ("COARSE", "LAG", "ECHOPH", "EG", "RC", "FINE", "TRIME", "TRIMO")


class TransistorBank(lane_model.LaneBank):
    def __init__(self, params, lanes, seeds, own_to_far_ps, delay_bits, rng_seed, draws, transistors, die):
        super().__init__(params, lanes, seeds, own_to_far_ps, delay_bits, rng_seed, draws=draws)
        with open(transistors["state"], "rb") as handle:
            self.readings = pickle.load(handle)
        self.names = list(transistors[die])[:self.lanes]
        unknown = [name for name in self.names if name is not None and name not in self.readings]
        if unknown:
            raise OffsetError(f"no readings of seed {', '.join(unknown)}")
        self.pool = ThreadPoolExecutor(max_workers=int(transistors.get("workers", WORKERS)))
        self.keys, self.futures, self.values = {}, {}, {}

    def follow(self, codes, state, far_mid, counting):
        """Ask the seeded lanes' transistors for the codes they hold now; wait for the lanes whose window counts,
        and for every lane outside the calibration steps."""
        quiet_step = state in QUIET_STEPS
        for lane, name in enumerate(self.names):
            if name is None:
                continue
            quiet = quiet_step and bool(codes["mid"][lane]) and bool(far_mid[lane])
            key = (int(lane_model.signed(codes["ofs"][lane], codes["ofs_s"][lane])), int(codes["eg"][lane]),
                   (int(lane_model.trim_code(codes["trim_even"][lane])), int(lane_model.trim_code(codes["trim_odd"][lane]))),
                   quiet)
            if self.keys.get(lane) != key:
                self.keys[lane] = key
                self.futures[lane] = self.pool.submit(self.readings[name].look, *key)
        every = state not in CALIBRATION_STEPS
        for lane in list(self.futures):
            if every or (counting >> lane) & 1:
                self.values[lane] = self.futures.pop(lane).result()
                self.code_cache = None

    def input_offset_v(self, codes):
        static = super().input_offset_v(codes)
        drift = self.params["drift"]
        shift = (drift["hyb_offset_v_per_v"] * (self.vdd - self.params["vdd"])
                 + drift["hyb_offset_v_per_c"] * (self.temp - self.params["temp"]))
        for lane, (chain, _, _) in self.values.items():
            static[lane] = chain + shift
        return static

    def thresholds_v(self, codes):
        thresholds = super().thresholds_v(codes)
        for lane, (_, levels, _) in self.values.items():
            thresholds[lane] = levels
        return thresholds

    def receive(self, codes, own_words, far_words, far_mid):
        words = np.array(super().receive(codes, own_words, far_words, far_mid))
        for lane, (_, _, decisions) in self.values.items():
            if decisions is not None:
                words[lane] = lane_model.word_of(np.where(lane_model.PARITY == 0, *decisions))
        return words

    def dump(self, path):
        self.pool.shutdown(wait=True)
        with open(path, "wb") as handle:
            pickle.dump({name: self.readings[name] for name in self.names if name is not None}, handle)


# TRAINING
# The seeds go to the lanes of both ends of one bring-up, half to each, so that both ends' runs go side by side.
# A lane that fails its step fails the whole bring-up, so its seed is recorded with the cause and the others are
# trained again without it, on the readings taken so far.

def failing_lanes(raw, die, lanes):
    """Lanes that the die's own cause names (none for a die that failed only because its partner did)."""
    record = raw.get(die, {})
    if record.get("state") != "FAIL" or record.get("cause") == "PARTNER":
        return [], None
    mask = record.get("fail_mask") or 0
    found = [lane for lane in range(lanes) if (mask >> lane) & 1]
    return found or list(range(lanes)), record.get("cause")


def given_draws(before, params):
    """The lane model's draws of a seed: its clock skew, and its offsets at the bench codes until the lane's first
    readings come."""
    return {"hyb_v": before["chain_v"] - params["mid_offset_v"], "slicer_even_v": before["even_v"],
            "slicer_odd_v": before["odd_v"], "clock_skew_ps": before["skew_ps"] - params["clock"]["odd_minus_even_ps"]}


def train_seeds(params, readings, before, folder):
    """{name: codes} of the seeds trained to READY and {name: cause} of those that failed; readings gain what the
    bring-ups read."""
    lanes = train.MAX_LANES
    folder.mkdir(parents=True, exist_ok=True)
    state, dump = folder / "readings.pickle", folder / "readings_after"
    failed = {}
    for _ in range(TRAINING_ROUNDS):
        live = [name for name in readings if name not in failed]
        if len(live) > 2 * lanes:
            raise OffsetError(f"{len(live)} seeds do not fit the {2 * lanes} lanes of one bring-up")
        half = (len(live) + 1) // 2
        ends = {"leader": live[:half], "follower": live[half:]}
        with open(state, "wb") as handle:
            pickle.dump(readings, handle)
        given = {die: [given_draws(before[name], params) for name in names] + [None] * (lanes - len(names))
                 for die, names in ends.items()}
        transistors = {"state": str(state), "workers": WORKERS, "dump": str(dump),
                       **{die: names + [None] * (lanes - len(names)) for die, names in ends.items()}}
        result = train.train(params, lanes=lanes, seeds=[None] * lanes, own_to_far_ps=0.0, delay_bits=0, workdir=folder,
                             partner_seeds=[None] * lanes, draws=given["leader"], partner_draws=given["follower"],
                             transistors=transistors)
        for die in ends:
            path = Path(f"{dump}.{die}")
            if not path.exists():
                raise OffsetError(f"the bring-up left no readings of the {die}'s seeds")
            with open(path, "rb") as handle:
                readings.update(pickle.load(handle))
        if result["state"] == "READY" and result["partner_state"] == "READY":
            codes = {"leader": result["codes"], "follower": result["partner_codes"]}
            return {name: {key: int(codes[die][lane][key]) for key in lane_model.CODE_KEYS}
                    for die, names in ends.items() for lane, name in enumerate(names)}, failed
        newly = 0
        for die, names in ends.items():
            bad, cause = failing_lanes(result["raw"], die, lanes)
            for lane in bad:
                if lane < len(names):
                    failed[names[lane]] = cause
                    newly += 1
        if not newly:
            raise OffsetError(f"the bring-up ended in {result['state']} ({result['cause']}) on no seeded lane")
    raise OffsetError(f"the bring-up still failed after {TRAINING_ROUNDS} rounds")


# BENCH

def run(corner, folder, params_path=None):
    """Each seed's record, and the CPU seconds of each part of the bench."""
    folder.mkdir(parents=True, exist_ok=True)
    split, stamp = {}, [characterise.cpu_seconds()]

    def spent(part):
        now = characterise.cpu_seconds()
        split[part] = split.get(part, 0.0) + now - stamp[0]
        stamp[0] = now

    params = lane_model.read_params(params_path) if params_path else model_bench.characterise(corner, folder)
    spent("characterise")
    if params.get("corner") != corner:
        raise OffsetError(f"the characterisation is of corner {params.get('corner')}, not {corner}")
    bench = Bench(corner, (folder / "offset").resolve(), params)
    bench.prepare()
    readings, draws = {}, {}
    for name, seed in SEEDS:
        path, names, draws[name] = bench.copies(name, seed)
        readings[name] = SeedReadings(bench, name, (path, names))
    spent("prepare")

    start = bench.codes | {"trim_even": 0, "trim_odd": 0, "ofs": 0, "ofs_s": 0, "ckofs": 0, "ckofs_s": 0}
    before = bench.measure(readings, lambda name: start, "before")
    spent("before")
    codes, causes = train_seeds(params, readings, before, folder / "train")
    spent("train")
    after = bench.measure({name: readings[name] for name in codes}, lambda name: codes[name], "after")
    spent("after")

    seeds = {}
    for name, seed in SEEDS:
        seeds[name] = {"seed": seed, "before": before[name], "devices": len(draws[name]), "runs": readings[name].counts()}
        if name in codes:
            seeds[name].update(codes=codes[name], after=after[name])
        else:
            seeds[name]["cause"] = causes[name]
    (folder / "offset.json").write_text(json.dumps(seeds, indent=1) + "\n")
    return seeds, split


def seed_line(name, seed):
    before = seed["before"]
    text = (f"{name:8s} {1e3 * before['chain_v']:6.1f} {1e3 * before['even_v']:5.1f} {1e3 * before['odd_v']:5.1f} "
            f"{before['skew_ps']:5.1f} |")
    if "codes" not in seed:
        return text + f" training FAIL ({seed['cause']})"
    signed, after = signed_codes(seed["codes"]), seed["after"]
    even, odd = residuals(after)
    runs = seed["runs"]
    return (text + f" {signed['ofs']:4d} {seed['codes']['eg']:3d} {signed['trim_even']:4d} {signed['trim_odd']:4d}"
            f" {signed['ckofs']:5d} | {1e3 * even:5.1f} {1e3 * odd:5.1f} {after['skew_ps']:5.1f} |"
            f" {runs['chains']:3d} {runs['decision']:3d} {runs['bisection']:3d}")


def seed_lines(seeds):
    """A line a seed: offsets before trim, the trained codes, the residuals, and the transistor runs it took."""
    lines = ["seed      chain  even   odd  skew |  ofs  eg trim_e,o ckofs |  even   odd  skew | chains decisions bisections"
             " (mV, ps)"]
    return lines + [seed_line(name, seed) for name, seed in seeds.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.offset_bench", description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="a characterisation JSON of the corner to use instead of characterising it")
    arguments = parser.parse_args(argv)

    try:
        if "PDK_ROOT" not in os.environ:
            raise OffsetError("PDK_ROOT is not set")
        folder = Path(arguments.out or ROOT / "build/offset" / arguments.corner).resolve()
        seeds, split = run(arguments.corner, folder, arguments.params)
        result, ends = figures(seeds)
    except (OffsetError, characterise.CharacteriseError, lane.LaneError, lane_model.ParamsError, train.TrainError,
            model_bench.BenchError, OSError) as error:
        print(f"offset failed: {error}", file=sys.stderr)
        return 1

    print("\n".join(seed_lines(seeds)))
    for name in ends:
        seed = seeds[name]
        print(f"end code: seed {name}: " + (", ".join(end_codes(seed["codes"])) if "codes" in seed else seed["cause"]))
    for name, seed in seeds.items():
        if "codes" not in seed:
            print(f"training FAIL: seed {name}: {seed['cause']}, counted by its untrimmed offset")
    for key, value in result.items():
        print(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    for part, seconds in split.items():
        print(f"cpu_{part}_s = {seconds:.1f}")
    print(f"cpu_s = {characterise.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    # The bring-up's lane bank unpickles the seeds' readings by their class's module, so the bench runs from
    # dael.offset_bench and not from __main__, where the child process would not find SeedReadings.
    from dael import offset_bench
    sys.exit(offset_bench.main())
