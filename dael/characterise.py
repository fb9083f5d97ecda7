"""Block characterisation at one corner: the pulses, steps, delays, slopes and sigmas that feed the lane model."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import channel, eye, lane, prbs

ROOT = lane.ROOT
UI = lane.UI
DT = 1e-12
OPTIONS = ROOT / "spice/options.spice"
PACKAGE = ROOT / "build/channel/package.spice"
LANE_FILES = [ROOT / name for name in lane.DEFAULT_LANE]
PARALLEL = 2

# PULSE BENCHES
# Far pulses start 1 UI in (they reach the slicer some 2 UI later). The own bit of the echo starts 4 UI in,
# clear of the own clock's first edges.
# Pulses are kept for 12 UI after their edge, past the round trip off the far end. The echo is simulated to
# the end at the first eg and rc codes only; the others stop ECHO_SHORT after their edge.
FAR_EDGE = 1 * UI
ECHO_EDGE = 4 * UI
RECORD = 12 * UI
FAR_MID = (lane.FAR_LOW + lane.FAR_HIGH) / 2
ECHO_EG = (8, 24)
ECHO_SHORT = 5 * UI
CODE_SWITCH = 5e-12

# CLOCK BENCHES
PH_POINTS = 4
DRIFT_PH = 21
DRIFT_VDD = (0.665, 0.735)
DRIFT_TEMP = (0.0, 105.0)

# STATIC BENCHES
ZCAL_LINE = (0.30, 0.40)
VT_SIGMA = 0.012

# SLICER BENCH
SLICER_CLOCK_EDGE = 20e-12
SLICER_READ = 45e-12


class CharacteriseError(Exception):
    """A bench could not be simulated, or its output could not be read."""


# SETUP

class Setup:
    """The corner, the models and cells to include, and the lane's level files."""

    def __init__(self, corner_name, folder):
        corner = lane.corner_settings(corner_name)
        self.corner = corner_name
        self.process = corner["process"]
        self.vdd = float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", corner["temp"]))
        self.params = {key: float(os.environ.get(f"SIGNOFF_{key.upper()}", value)) for key, value in corner.get("params", {}).items()}
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            self.header, self.netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.header, self.netlist = folder / "header.spice", folder / "cells.spice"
            self.header.write_text(lane.own_header(corner))
            self.netlist.write_text(lane.own_netlist())
        for path in [self.header, self.netlist, ROOT / "spice/wire.spice", PACKAGE] + LANE_FILES:
            if not path.exists():
                raise CharacteriseError(f"{path} is missing")
        self.lane = LaneNetlist(LANE_FILES, self.netlist.read_text())
        self.package_ohm = None


class LaneNetlist:
    """The lane subcircuit's code pins and instance lines, and the transistors under each instance."""

    def __init__(self, files, cells):
        self.text = "".join(path.read_text() for path in files)
        self.cells = cells + self.text
        ports = lane.subckt_ports(self.text, "lane")
        self.code_pins = [port for port in ports if port not in lane.SIGNALS and port != "vss"]
        self.instances = {name: (nets, cell) for name, nets, cell, _ in instances(self.text, "lane")}
        for name in ("xtx", "xrx", "xckrx"):
            if name not in self.instances:
                raise CharacteriseError(f"the lane has no instance {name}")

    def fields(self):
        return sorted({field_of(pin) for pin in self.code_pins})

    def width(self, field):
        return sum(1 for pin in self.code_pins if field_of(pin) == field)

    def line(self, name, codes, swept=()):
        """The instance line with each code pin tied to its level, or left on a net of its own name when swept."""
        nets, cell = self.instances[name]
        words = []
        for net in nets:
            if net == "vss":
                words.append("0")
            elif net in self.code_pins and field_of(net) not in swept:
                words.append(lane.code_level(net, codes))
            else:
                words.append(net)
        return f"{name} {' '.join(words)} {cell}\n"

    def pins(self, field):
        return [pin for pin in self.code_pins if field_of(pin) == field]

    def inner(self, instance, cell_wanted):
        """Nets of the first instance of cell_wanted inside the cell that instance places, and its path."""
        _, cell = self.instances[instance]
        for name, nets, child, _ in instances(self.cells, cell):
            if child == cell_wanted:
                return f"{instance}.{name}", nets
        raise CharacteriseError(f"{cell} places no {cell_wanted}")

    def devices(self, instance, cells):
        """ngspice names of the transistors inside the given cells under instance (one level down)."""
        _, cell = self.instances[instance]
        found = []
        for name, _, child, _ in instances(self.cells, cell):
            if child in cells:
                found += [f"n.{instance}.{name}.{device}" for device in transistors(self.cells, child)]
        if not found:
            raise CharacteriseError(f"no transistors of {', '.join(cells)} under {instance}")
        return found


def field_of(pin):
    match = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
    return match[1] if match else pin


def subckt_body(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends", text)
    if not match:
        raise CharacteriseError(f"no .subckt {name}")
    return match[0].replace("\n+", " ").split("\n")[1:]


def instances(text, name):
    """(instance, nets, cell, parameters) of each X line in a subcircuit."""
    found = []
    for line in subckt_body(text, name):
        words = line.split()
        if words and words[0][0] in "xX":
            nets = [word for word in words if "=" not in word]
            found.append((nets[0].lower(), nets[1:-1], nets[-1].lower(), [word for word in words if "=" in word]))
    return found


def transistors(text, name):
    return [line.split()[0].lower() for line in subckt_body(text, name) if line[:1] in "nN"]


# CODES

def code_value(pin, codes):
    return 1 if lane.code_level(pin, codes) == "vdd" else 0


def code_sources(netlist, codes, fields, vdd):
    return "".join(f"vc_{pin} {pin} 0 dc {vdd * code_value(pin, codes)}\n" for field in fields for pin in netlist.pins(field))


def code_alters(netlist, codes, fields, vdd):
    return "".join(f"alter vc_{pin} dc = {vdd * code_value(pin, codes)}\n" for field in fields for pin in netlist.pins(field))


def nominal_codes(netlist, zu, zd):
    """The codes every bench holds unless it sweeps them: nominal eg, the middle rc, nothing trimmed."""
    codes = {field: 0 for field in netlist.fields()}
    codes.update(zu=zu, zd=zd, eg=1 << (netlist.width("eg") - 1), rc=1 << (netlist.width("rc") - 1))
    return codes


# DECKS

def preamble(setup, title, package=False, vdd=None):
    lines = [f"* dael characterise: {title}\n", f".include {setup.header}\n", f".include {setup.netlist}\n", f".include {lane.wire_file()}\n"]
    lines += [f".include {path}\n" for path in LANE_FILES]
    if package:
        lines.append(f".include {PACKAGE}\n")
    if OPTIONS.exists():
        lines.append(f".include {OPTIONS}\n")
    else:
        lines.append("* The operating point fails at ff in the mux latch without KLU and a shunt; 1 Gohm loads each node by 1 nA/V.\n"
                     ".option klu rshunt=1e9\n")
    vdd = setup.vdd if vdd is None else vdd
    lines.append(f"* SUPPLIES: the lane's own, and the bench's\nvdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\n")
    return "".join(lines)


def driver(name, points=None, level=None):
    """A kit inverter on the bench supply drives name; its input is the complement, a PWL or a fixed net."""
    if points is not None:
        return lane.pwl_source(f"v{name}", f"{name}_in", points) + f"x{name}_driver 0 vbench {name}_in {name} {lane.DRIVER}\n"
    return f"x{name}_driver 0 vbench {level} {name} {lane.DRIVER}\n"


def own_sources(vdd, bits=None, clock=True, data_net=None):
    """Own data and clock. bits None holds d0 and d1 low, or on data_net when the bench switches them; without
    clock, ck is held high so that the mux passes d0."""
    lines = ["* OWN DATA AND CLOCK: kit inverters on the bench supply, each input the complement\n"]
    if bits is None:
        level = data_net or "vbench"
        lines += [driver("d0", level=level), driver("d1", level=level)]
    else:
        lines.append(driver("d0", lane.nrz_pwl([1 - bit for bit in bits[0::2]], lane.OWN_LAUNCH, 0.0, vdd, lane.BENCH_RAMP, 2 * UI)))
        lines.append(driver("d1", lane.nrz_pwl([1 - bit for bit in bits[1::2]], lane.OWN_LAUNCH, 0.0, vdd, lane.BENCH_RAMP, 2 * UI)))
    if clock:
        ticks = lane.clock_bits(int((RECORD + ECHO_EDGE) / UI) + 8)
        lines.append(driver("ck", lane.nrz_pwl([1 - tick for tick in ticks], 0.0, 0.0, vdd, lane.BENCH_RAMP)))
        lines.append(driver("ckb", lane.nrz_pwl(ticks, 0.0, 0.0, vdd, lane.BENCH_RAMP)))
    else:
        lines += [driver("ck", level="0"), driver("ckb", level="vbench")]
    return "".join(lines)


def quiet_lines(vdd, lines):
    """The package lines not in use, terminated at both ends at their quiet levels."""
    text = [f"* QUIET LINES: 50 ohm at both ends\nvquiet_near quiet_near 0 {vdd / 2}\nvquiet_far quiet_far 0 {FAR_MID}\n"]
    for near, far in lines:
        text.append(f"r{near}_end {near} quiet_near {lane.SOURCE_OHMS}\nr{far}_end {far} quiet_far {lane.SOURCE_OHMS}\n")
    return "".join(text)


PACKAGE_LINE = "xpackage aggressor_a pad aggressor_b ckpad far_a far_v far_b far_ck package\n"


def far_source(points=None, level=None):
    text = f"* FAR END\nrfar far_v far_v_in {lane.SOURCE_OHMS}\n"
    return text + (lane.pwl_source("vfar", "far_v_in", points) if points is not None else f"vfar far_v_in 0 dc {level}\n")


def data_deck(setup, title, codes, swept=(), own="", far="", control="", nodesets=None, code_lines=None, static=False):
    """The data path: transmitter and receive chain on the data pad, through the package to a far source. The
    slicers are held as rxac holds them, even evaluating (cke high) and odd resetting (cko low). A static deck
    (operating points only) puts the package's DC resistance in its place: an operating point iteration costs
    ten times as much with the package's coupled inductors in the circuit."""
    netlist = setup.lane
    lines = [preamble(setup, title, package=not static)]
    if nodesets:
        lines.append(f".include {nodesets}\n")
    lines.append(code_lines or code_sources(netlist, codes, swept, setup.vdd))
    lines.append(own)
    lines.append(far)
    if static:
        lines.append(f"* PACKAGE AT DC\nrpackage pad far_v {setup.package_ohm}\n")
    else:
        lines.append(quiet_lines(setup.vdd, [("aggressor_a", "far_a"), ("aggressor_b", "far_b"), ("ckpad", "far_ck")]))
        lines.append("* PACKAGE\n" + PACKAGE_LINE)
    lines.append("* SLICER CLOCKS\n" + driver("cke", level="0") + driver("cko", level="vbench"))
    lines.append("* LANE\n" + netlist.line("xtx", codes, swept) + netlist.line("xrx", codes, swept))
    lines.append(control)
    lines.append(".end\n")
    return "".join(lines)


def control_block(body):
    return ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n" + body + ".endc\n"


def transient(stop, vectors, data, max_step=lane.MAX_STEP):
    return (f".tran {lane.STEP:.3e} {stop:.4e} 0 {max_step:.3e}\n"
            + control_block(f"save {' '.join(vectors)}\nrun\nwrdata {data} {' '.join(vectors)}\n"))


# RUNNING

def simulate(folder, deck, data=None):
    """Run ngspice on deck in folder; return its log and, if data is named, the waveforms it wrote. The run's own
    CPU seconds go to folder/cpu_s."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    if data:
        (folder / data).unlink(missing_ok=True)
    with open(folder / "deck.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    (folder / "cpu_s").write_text(f"{usage.ru_utime + usage.ru_stime:.2f}\n")
    log = (folder / "deck.log").read_text(errors="replace")
    found = lane.NGSPICE_ERRORS.findall(log)
    if process.returncode != 0 or found:
        cause = found[0].strip() if found else "see deck.log"
        raise CharacteriseError(f"{folder.name}: ngspice failed (exit {process.returncode}): {cause}")
    if data is None:
        return log, None
    try:
        return log, lane.read_data(folder / data)
    except (lane.LaneError, ValueError) as error:
        raise CharacteriseError(f"{folder.name}: {error}") from None


def printed(log, names):
    """Values of the 'name = value' lines of a log for names, every one required and finite."""
    found = {match[1].lower(): match[2] for match in re.finditer(r"(?m)^([\w.]+) = (\S+)\s*$", log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"the log lacks {', '.join(missing[:5])}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise CharacteriseError(f"{name} = {found[name]} is not a number") from None
        if not np.isfinite(values[name]):
            raise CharacteriseError(f"{name} is not finite")
    return values


def trace(data, name):
    try:
        return data["time"], data[name]
    except KeyError as missing:
        raise CharacteriseError(f"the waveforms lack {missing}") from None


# OPERATING POINTS
# An operating point of the data path takes some 1500 Newton iterations of dynamic gmin stepping from
# scratch, since the off transmitter legs leave the matrix singular at first. The bootstrap solves it once,
# and every later deck of the same circuit starts from its node voltages as nodesets (about 5 iterations).

SOURCE_DRIVEN = re.compile(r".*_in|quiet_\w+|vdd|vbench|xpackage\..*")


def operating_point(log, code_pins):
    """Node voltages that 'print all' gave after an operating point, less source-driven nets and the package."""
    values = {name: float(value) for name, value in re.findall(r"(?m)^([\w.]+) = (\S+)\s*$", log)
              if name not in code_pins and not SOURCE_DRIVEN.fullmatch(name)}
    if len(values) < 10:
        raise CharacteriseError("the bootstrap printed no operating point")
    return values


def nodeset_file(path, values, skip=()):
    path.write_text("".join(f".nodeset v({name})={value:.9e}\n" for name, value in values.items()
                            if not any(name.startswith(prefix) for prefix in skip)))
    return path


def bootstrap(setup, codes, name):
    """The data path's operating point with the own end at mid (name "mid") or holding 0 ("low"), far end quiet
    and clocks still, for the decks that start there."""
    folder = setup.folder / f"bootstrap_{name}"
    deck = data_deck(setup, f"data path operating point, own end {name}", codes | {"mid": int(name == "mid")},
                     own=own_sources(setup.vdd, clock=False), far=far_source(level=FAR_MID), control=control_block("op\nprint all\n"),
                     static=True)
    log, _ = simulate(folder, deck)
    values = operating_point(log, setup.lane.code_pins)
    return nodeset_file(folder / "nodesets.spice", values), values


def package_resistance(setup):
    """The data line's DC resistance through the package, from 1 mA forced through it."""
    deck = preamble(setup, "package DC resistance", package=True)
    deck += quiet_lines(setup.vdd, [("aggressor_a", "far_a"), ("aggressor_b", "far_b"), ("ckpad", "far_ck")])
    deck += PACKAGE_LINE + "vnear pad 0 0\nitest 0 far_v dc 1m\n"
    deck += control_block("op\nlet package_ohm = v(far_v) / 1m\nprint package_ohm\n") + ".end\n"
    log, _ = simulate(setup.folder / "package", deck)
    ohm = printed(log, ["package_ohm"])["package_ohm"]
    if not 0 < ohm < lane.SOURCE_OHMS:
        raise CharacteriseError(f"the package's DC resistance reads {ohm} ohm")
    return ohm


# IMPEDANCE
# The main driver's legs alone (the transmitter's segments on the pad), their data input held at a rail by
# a bench source, into 50 ohm to a line source. Operating points of this circuit need gmin or source
# stepping from scratch at every code, so the codes and the line level are stepped in one transient
# instead, and z = dV/dI at the pad from the readings at the two line levels. A newly enabled leg takes some
# 45 ps at tt to reach the pad, and the code pins ramp over 30 ps: with 10 ps ramps the transient failed
# (timestep too small at the pad) where a leg turned on. d holds 1 for the pull-up leg and 0 for the
# pull-down leg.

ZCAL_SETTLE = 200e-12
ZCAL_HOLD = 120e-12
ZCAL_RAMP = 30e-12
ZCAL_LINE_RAMP = 10e-12
ZCAL_MAX_STEP = 10e-12


def pad_side(netlist):
    """The transmitter's elements on its pad (the main segments, the pad cell and its wire), with their nets
    named as at the lane's level."""
    tx_ports = lane.subckt_ports(netlist.text, "tx")
    to_lane = dict(zip(tx_ports, netlist.instances["xtx"][0]))
    found = []
    for line in subckt_body(netlist.text, "tx"):
        words = line.split()
        if not words or words[0][0] not in "xXcC":
            continue
        mapped = [to_lane.get(word, word) for word in words]
        if "pad" in mapped[1:]:
            found.append(mapped)
    if not any(words[-1].lower() == "txseg" or "txseg" in words for words in found):
        raise CharacteriseError("the transmitter has no segment on its pad")
    return found


def zcal_states(top):
    """(leg, code, line level, end time) of each step of the sweep. Codes go in Gray order, so one leg changes at
    a time; each code is read at the end of a long step, where it settles at one line level, and of a short one
    at the other level, and the next code starts at that level. The weakest codes settle slowest, and are held
    longer in proportion."""
    gray = [code ^ (code >> 1) for code in range(1, top + 1)]
    states, end, level = [], 0.0, 0
    for leg, order in (("up", gray), ("down", gray[::-1])):
        for code in order:
            slow = max(1.0, (top + 1) / 4 / code)
            for length in (ZCAL_SETTLE * slow, ZCAL_HOLD * slow):
                end += length
                states.append((leg, code, ZCAL_LINE[level], end))
                level = 1 - level
            level = 1 - level
    return states


def zcal_deck(setup, elements, states):
    netlist = setup.lane
    waves = {pin: [] for field in ("zu", "zd") for pin in netlist.pins(field)}
    waves["data"], waves["line"] = [], []
    start = 0.0
    for leg, code, line, end in states:
        levels = {pin: setup.vdd * code_value(pin, {"zu": code, "zd": code}) for pin in waves if pin not in ("data", "line")}
        levels["data"] = setup.vdd if leg == "up" else 0.0
        levels["line"] = line
        for pin, level in levels.items():
            if not waves[pin]:
                waves[pin].append((0.0, level))
            elif waves[pin][-1][1] != level:
                ramp = ZCAL_LINE_RAMP if pin == "line" else ZCAL_RAMP
                waves[pin] += [(start, waves[pin][-1][1]), (start + ramp, level)]
        start = end
    lines = [preamble(setup, "driver impedance against zu and zd")]
    lines += [lane.pwl_source(f"vc_{pin}", pin, points) for pin, points in waves.items() if pin not in ("data", "line")]
    lines.append(lane.pwl_source("vy", "y", waves["data"]))
    lines.append(lane.pwl_source("vline", "line", waves["line"]) + f"rline pad line {lane.SOURCE_OHMS}\n")
    for words in elements:
        nets = [word for word in words[1:] if "=" not in word and "{" not in word][:-1 if words[0][0] in "xX" else 2]
        tied = {net: "0" if net == "vss" or (net in netlist.code_pins and field_of(net) not in ("zu", "zd")) else
                net if net in netlist.code_pins or net in ("pad", "vdd") else "y" for net in nets}
        lines.append(" ".join([words[0]] + [tied.get(word, word) for word in words[1:]]) + "\n")
    lines.append(transient(states[-1][3], ["v(pad)", "v(line)"], "zcal.dat", max_step=ZCAL_MAX_STEP))
    lines.append(".end\n")
    return "".join(lines)


def impedance(setup):
    top = (1 << setup.lane.width("zu")) - 1
    states = zcal_states(top)
    _, data = simulate(setup.folder / "zcal", zcal_deck(setup, pad_side(setup.lane), states), "zcal.dat")
    time, pad = trace(data, "v(pad)")
    _, line = trace(data, "v(line)")
    instants = np.array([end for *_, end in states]) - 1e-12
    pads, lines = np.interp(instants, time, pad), np.interp(instants, time, line)
    current = (lines - pads) / lane.SOURCE_OHMS
    found = {}
    for index in range(0, len(states), 2):
        leg, code = states[index][:2]
        if current[index] == current[index + 1]:
            raise CharacteriseError(f"no current change at {leg} code {code}")
        found[leg, code] = float((pads[index] - pads[index + 1]) / (current[index] - current[index + 1]))
    codes = list(range(1, top + 1))
    table = {"code": codes, "z_up_ohm": [found["up", code] for code in codes], "z_down_ohm": [found["down", code] for code in codes]}
    check_settled(table)
    return table


def check_settled(table):
    """Each code adds units to the one below, so a leg that reads no stronger than the code below has not settled."""
    for leg in ("up", "down"):
        ohms = np.asarray(table[f"z_{leg}_ohm"], float)
        if np.any(~np.isfinite(ohms)) or np.any(ohms <= 0):
            raise CharacteriseError(f"the {leg} leg's impedance table holds a value that is not a positive number")
        steps = np.diff(1 / ohms)
        if np.any(steps <= 0):
            code = table["code"][int(np.argmin(steps)) + 1]
            raise CharacteriseError(f"the {leg} leg reads no stronger at code {code} than below it: the sweep has not settled")


def nearest_codes(zcal):
    """The codes nearest 50 ohm, one a leg."""
    pick = {}
    for leg, field in (("up", "zu"), ("down", "zd")):
        error = np.abs(np.array(zcal[f"z_{leg}_ohm"]) - lane.SOURCE_OHMS)
        pick[field] = zcal["code"][int(np.argmin(error))]
    return pick


# STATIC FIGURES
# Operating points with the own end at mid and the far end quiet. The whole data path gives the systematic
# offset at the slicer input and its value at the ends of the supply and temperature ranges (D1). The
# receive chain alone, its pad and rep held by bench sources at the levels the whole path gave them (the hyb
# draws no DC current there), gives the offset DAC's step and range, and the offset that a 12 mV threshold
# shift gives on each transistor of the hyb, the offset DAC and the rxamp, one at a time; an operating point
# of the chain alone costs a fifth of one of the whole path. A tf analysis of the data path crashed ngspice
# (exit -11), so no small-signal figure is taken that way.

def measure_op(key, slicer):
    plus, minus = slicer
    return f"op\nlet {key} = v({plus}) - v({minus})\nprint {key}\ndestroy all\n"


def slicer_nets(netlist):
    return tuple(f"xrx.{net}" for net in netlist.inner("xrx", "slicer")[1][:2])


def static_figures(setup, codes, nodesets):
    slicer = slicer_nets(setup.lane)
    body = [measure_op("mid", slicer)]
    for index, vdd in enumerate(DRIFT_VDD):
        body.append(f"alter vdd dc = {vdd}\nalter vbench dc = {vdd}\n" + measure_op(f"vdd_{index}", slicer))
    body.append(f"alter vdd dc = {setup.vdd}\nalter vbench dc = {setup.vdd}\n")
    for index, temp in enumerate(DRIFT_TEMP):
        body.append(f"option temp = {temp}\n" + measure_op(f"temp_{index}", slicer))
    deck = data_deck(setup, "data path offset against supply and temperature", codes | {"mid": 1}, own=own_sources(setup.vdd, clock=False),
                     far=far_source(level=FAR_MID), control=control_block("".join(body)), nodesets=nodesets, static=True)
    log, _ = simulate(setup.folder / "static", deck)
    values = printed(log, ["mid", "vdd_0", "vdd_1", "temp_0", "temp_1"])
    return {
        "mid_offset_v": values["mid"],
        "hyb_offset_v_per_v": (values["vdd_1"] - values["vdd_0"]) / (DRIFT_VDD[1] - DRIFT_VDD[0]),
        "hyb_offset_v_per_c": (values["temp_1"] - values["temp_0"]) / (DRIFT_TEMP[1] - DRIFT_TEMP[0]),
    }


def receiver_deck(setup, codes, nodesets, levels, body):
    netlist = setup.lane
    lines = [preamble(setup, "receive chain offsets and sensitivities"), f".include {nodesets}\n"]
    lines.append(code_sources(netlist, codes, ("ofs", "ofs_s"), setup.vdd))
    lines.append(f"* PAD AND REPLICA at their levels in the whole path\nvpad pad 0 dc {levels['pad']}\nvrep rep 0 dc {levels['rep']}\n")
    lines.append("* SLICER CLOCKS\n" + driver("cke", level="0") + driver("cko", level="vbench"))
    lines.append("* RECEIVE CHAIN\n" + netlist.line("xrx", codes, ("ofs", "ofs_s")))
    lines.append(control_block(body) + ".end\n")
    return "".join(lines)


def receiver_figures(setup, codes, operating):
    """ofs step (at a quarter of full code, where the nodesets still hold), range (full code), the sign check,
    and the slicer-referred sigma of the chain's offset."""
    netlist = setup.lane
    slicer = slicer_nets(netlist)
    devices = netlist.devices("xrx", ("hyb", "ofsdac", "rxamp"))
    top = (1 << netlist.width("ofs")) - 1
    quarter = (top + 1) // 4
    body = [measure_op("base", slicer)]
    for key, code, sign in (("ofs_quarter", quarter, 0), ("ofs_full", top, 0), ("ofs_reversed", quarter, 1)):
        body.append(code_alters(netlist, codes | {"ofs": code, "ofs_s": sign}, ("ofs", "ofs_s"), setup.vdd) + measure_op(key, slicer))
    body.append(code_alters(netlist, codes, ("ofs", "ofs_s"), setup.vdd))
    for index, device in enumerate(devices):
        body.append(f"alter @{device}[delvtrand] = {VT_SIGMA}\n" + measure_op(f"vt_{index}", slicer) + f"alter @{device}[delvtrand] = 0\n")
    nodesets = nodeset_file(setup.folder / "receiver_nodesets.spice", operating, skip=("xtx.", "xd0_", "xd1_", "xck_", "xckb_"))
    levels = {"pad": operating["pad"], "rep": operating["rep"]}
    log, _ = simulate(setup.folder / "receiver", receiver_deck(setup, codes | {"mid": 1}, nodesets, levels, "".join(body)))
    values = printed(log, ["base", "ofs_quarter", "ofs_full", "ofs_reversed"] + [f"vt_{index}" for index in range(len(devices))])
    base = values["base"]
    step = (values["ofs_quarter"] - base) / quarter
    if step * (values["ofs_reversed"] - base) >= 0:
        raise CharacteriseError("ofs_s does not reverse the offset DAC")
    sensitivities = np.array([values[f"vt_{index}"] - base for index in range(len(devices))]) / VT_SIGMA
    return {
        "ofsdac_step_v": step,
        "ofs_range_v": values["ofs_full"] - base,
        "hyb_sigma_v": float(VT_SIGMA * np.sqrt(np.sum(sensitivities ** 2))),
        "sensitivities": dict(zip(devices, sensitivities.tolist())),
    }


# PULSES
# Far pulse, own end quiet: the far source low-high-low for one UI behind 50 ohm, through the package, the own
# end at mid with its clock held (at mid the clock moves the pad by under a microvolt), less the operating
# point. Own sending (R10): two runs with the same own PRBS7, the far source at its mid level with one UI at
# the high level in one run and at the low level in the other; their difference is the response to a full
# low-high pulse while the own end swings, and the own signal cancels. Echo: one own bit high on d0 with the
# own clock running, far end quiet, less the same run with the bit low.
# The echo decks start at the bootstrap's eg and rc and switch to theirs 5 ps in, long before the baseline
# period: started at their own codes, each needed gmin stepping from the nodesets.

def far_points(level_before, level_bit):
    return [(0.0, level_before), (FAR_EDGE, level_before), (FAR_EDGE + lane.FAR_RAMP, level_bit), (FAR_EDGE + UI, level_bit),
            (FAR_EDGE + UI + lane.FAR_RAMP, level_before)]


def pulse_run(setup, name, codes, nodesets, stop, own_bits=None, clock=True, far=None, switched=None):
    """Slicer input (differential) against time from a pulse deck. switched: codes that the deck's code pins
    take CODE_SWITCH into the run, from those of codes (the bootstrap's), so that the operating point starts
    from its nodesets."""
    slicer = slicer_nets(setup.lane)
    vectors = [f"v({net})" for net in slicer]
    fields = sorted(key for key in (switched or {}) if switched[key] != codes[key])
    deck = data_deck(setup, name.replace("_", " "), codes, swept=fields, own=own_sources(setup.vdd, bits=own_bits, clock=clock),
                     far=far_source(points=far), control=transient(stop, vectors, "pulse.dat"), nodesets=nodesets,
                     code_lines=code_switches(setup, codes, switched, fields) if fields else None)
    _, data = simulate(setup.folder / name, deck, "pulse.dat")
    time, plus = trace(data, vectors[0])
    _, minus = trace(data, vectors[1])
    return time, plus - minus


def code_switches(setup, before, after, fields):
    lines = []
    for field in fields:
        for pin in setup.lane.pins(field):
            start, end = setup.vdd * code_value(pin, before), setup.vdd * code_value(pin, after)
            points = [(0.0, start), (CODE_SWITCH, start), (CODE_SWITCH + lane.BENCH_RAMP, end)]
            lines.append(lane.pwl_source(f"vc_{pin}", pin, points))
    return "".join(lines)


def resample(time, value, start, length):
    grid = start + np.arange(int(round(length / DT)) + 1) * DT
    if grid[0] < time[0] or grid[-1] > time[-1] + DT / 2:
        raise CharacteriseError("the run does not cover the pulse")
    return np.interp(grid, time, value)


def own_prbs(count):
    """Own PRBS7 from the lane's seed, started where two zeros are sent first, so that a run starts from the
    operating point with d0 and d1 low."""
    bits = prbs.prbs7(prbs.SEEDS["own_data"], count + prbs.PERIOD)
    start = next(index for index in range(prbs.PERIOD) if bits[index] == 0 and bits[index + 1] == 0)
    return bits[start:start + count]


def far_quiet(setup, codes, nodesets):
    stop = FAR_EDGE + RECORD
    time, value = pulse_run(setup, "far_quiet", codes | {"mid": 1}, nodesets, stop, clock=False,
                            far=far_points(lane.FAR_LOW, lane.FAR_HIGH))
    return resample(time, value, FAR_EDGE, RECORD) - resample(time, value, 0.0, FAR_EDGE).mean()


def far_sending(setup, codes, nodesets, level):
    """One run of the own-sending pair: the far source at mid with one UI at level."""
    stop = FAR_EDGE + RECORD
    time, value = pulse_run(setup, f"far_sending_{'high' if level > FAR_MID else 'low'}", codes, nodesets, stop,
                            own_prbs(int(stop / UI) + 2), True, far_points(FAR_MID, level))
    return resample(time, value, FAR_EDGE, RECORD)


def echo(setup, codes, nodesets, eg, rc, record=RECORD):
    """The run with the own bit less the same run without it. The own clock and the code switch start the
    circuit settling, over more than the clock period before the bit: at ss a baseline repeated from that
    period left a residue of 30 mV at the own edges that did not decay."""
    stop = ECHO_EDGE + record
    quiet = [0] * (int(stop / UI) + 2)
    bits = list(quiet)
    bits[int(round(ECHO_EDGE / UI))] = 1
    runs = [pulse_run(setup, name, codes, nodesets, stop, own, far=[(0.0, FAR_MID)], switched=codes | {"eg": eg, "rc": rc})
            for name, own in ((f"echo_eg{eg}_rc{rc}", bits), (f"echo_eg{eg}_rc{rc}_quiet", quiet))]
    return echo_from(*runs, length=record)


def echo_from(bit_run, quiet_run, edge=ECHO_EDGE, length=RECORD):
    """The (time, value) run with the own bit less the one without it, from the bit's edge."""
    return resample(*bit_run, edge, length) - resample(*quiet_run, edge, length)


def echo_codes(netlist):
    return list(ECHO_EG), [0, (1 << netlist.width("rc")) - 1]


def splice(short, full):
    """A short echo run carried on by the full run's tail: past ECHO_SHORT, eg and rc no longer matter (under
    0.15 mV between eg 8, rc 0 and eg 24, rc 7 at tt)."""
    return np.concatenate([short, full[short.size:]])


# CLOCK PATH
# The far clock behind 50 ohm through the package's clock line, ckrx on the clock pad, both slicers on its
# outputs as their load (inputs held 20 mV apart at the rxamp's output level, trims 0). Delays run from the
# start of a far rising edge to cke at vdd/2; odd_minus_even is cko's next rising edge less that cke edge
# less 1 UI.
#
# The far clock rests 50 mV under its mean at the operating point, where the limiter is railed at every
# supply and temperature; at the mean it sits at its switching point, where the operating point was not
# found. It falls 5 ps in, rises 1 UI later, then every 2 UI. The step of the line's mean settles over tens
# of UI: at tt the second full rising edge came out 0.56 ps late and the third 0.24 ps.
#
# Each ph code runs in its own deck, held from the operating point as the lane holds it, and is measured on
# the third full rising edge. A ph code switched on during a run does not load the delay line fully for many
# edges: at ss, ph 42 reached from ph 0 came out 17 ps early on its first edge (doc/notes/char-clock-switched-ph.md).
# The ckofs steps come from a deck at DRIFT_PH that holds ckofs at +CKOFS_PROBE from the operating point and
# switches it to -CKOFS_PROBE after the third edge, set against the DRIFT_PH deck edge by edge: at ff no
# operating point was found with a negative ckofs held, and the steps of the two signs differ by a third there.
# The supply and temperature runs use the first edge, whose error is common to both runs of a pair: at tt the
# supply slope from first edges was within 5 % of that from later edges.

CLOCK_START = 5e-12
CLOCK_REST = FAR_MID - 0.05
FIRST_MEASURED = 2
SLICER_SPLIT = 0.02
CHANNEL_MIN = 120e-12
PHASE_REACH = 420e-12  # beyond the slowest delay, ph 63 at ss (385 ps)
CKOFS_PROBE = 4  # about 10 ps of skew, inside the trained range
PROBE_SWITCH = 130e-12  # after the third far rising edge's falling half has passed the offset DAC
PROBE_MEASURED = FIRST_MEASURED + 3  # one edge after the switch to settle


def far_rise(index):
    return CLOCK_START + UI + 2 * UI * index


def far_clock(count):
    """The far clock from CLOCK_REST: low from CLOCK_START, rising 1 UI later and every 2 UI after."""
    points = lane.nrz_pwl(lane.clock_bits(count), CLOCK_START - UI, lane.FAR_LOW, lane.FAR_HIGH, lane.FAR_RAMP)
    fall = lane.FAR_RAMP * (CLOCK_REST - lane.FAR_LOW) / (lane.FAR_HIGH - lane.FAR_LOW)
    return [(0.0, CLOCK_REST), (CLOCK_START, CLOCK_REST), (CLOCK_START + fall, lane.FAR_LOW)] + points[3:]


def slicer_loads(setup, codes, levels):
    """The receive chain's slicers on the lane's clock nets, their inputs from bench sources."""
    netlist = setup.lane
    to_lane = dict(zip(lane.subckt_ports(netlist.text, "rx"), netlist.instances["xrx"][0]))
    inputs, lines = None, []
    for name, nets, cell, parameters in instances(netlist.cells, "rx"):
        if cell != "slicer":
            continue
        inputs = inputs or nets[:2]
        mapped = [to_lane.get(net, net) for net in nets]
        mapped = ["0" if net == "vss" else lane.code_level(net, codes) if net in netlist.code_pins else net for net in mapped]
        lines.append(f"{name} {' '.join(mapped)} {cell} {' '.join(parameters)}\n")
    if inputs is None:
        raise CharacteriseError("the receive chain places no slicer")
    middle = (levels[0] + levels[1]) / 2
    lines.insert(0, f"v{inputs[0]} {inputs[0]} 0 dc {middle + SLICER_SPLIT / 2}\n"
                    f"v{inputs[1]} {inputs[1]} 0 dc {middle - SLICER_SPLIT / 2}\n")
    return "".join(lines)


def ckbuf_inputs(netlist):
    return tuple(f"xckrx.{net}" for net in netlist.inner("xckrx", "ckbuf")[1][:2])


def clock_deck(setup, name, codes, levels, stop, vdd=None, temp=None, vectors=(), nodesets=None, control=None, switch=None):
    """A clock path run with every code held from the operating point; switch, if given, is (time, codes) for the
    fields to drive to new codes at that time."""
    netlist = setup.lane
    vdd = setup.vdd if vdd is None else vdd
    swept = tuple(switch[1]) if switch else ()
    lines = [preamble(setup, name.replace("_", " "), package=True, vdd=vdd)]
    if nodesets:
        lines.append(f".include {nodesets}\n")
    lines.append(quiet_lines(vdd, [("aggressor_a", "far_a"), ("aggressor_b", "far_b"), ("pad", "far_v")]))
    lines.append(f"* FAR CLOCK\nrfar_clock far_ck far_ck_in {lane.SOURCE_OHMS}\n")
    lines.append(lane.pwl_source("vfar_clock", "far_ck_in", far_clock(int(stop / UI) + 4)))
    if switch:
        time, after = switch
        lines.append("* SWITCHED CODES: kit inverters\n")
        for pin in (pin for field in swept for pin in netlist.pins(field)):
            before, level = vdd * (1 - code_value(pin, codes)), vdd * (1 - code_value(pin, codes | after))
            lines.append(driver(pin, [(0.0, before), (time, before), (time + lane.BENCH_RAMP, level)]))
    lines.append("* PACKAGE AND CLOCK RECEIVER\n" + PACKAGE_LINE + netlist.line("xckrx", codes, swept))
    lines.append("* SLICERS AS LOAD\n" + slicer_loads(setup, codes, levels))
    control = control or transient(stop, ["v(cke)", "v(cko)"] + list(vectors), "clock.dat")
    if temp is not None:
        control = control.replace("run\n", f"option temp = {temp}\nrun\n")
    lines.append(control + ".end\n")
    return "".join(lines)


def clock_edges(data, vdd, rises, split=1):
    """cke delay from each far rising edge in rises (by count: the k-th rising edge of cke answers the k-th far
    rising edge), and for the first split of them cko's next rising edge less that cke edge less 1 UI."""
    time, even = trace(data, "v(cke)")
    _, odd = trace(data, "v(cko)")
    even_edges = eye.rising_crossings(time, even, vdd / 2)
    odd_edges = eye.rising_crossings(time, odd, vdd / 2)
    if even_edges.size and even_edges[0] < CHANNEL_MIN:
        raise CharacteriseError("cke rose before the far clock could reach it")
    if np.any(np.diff(even_edges) < UI):
        raise CharacteriseError("cke rose twice within 1 UI")
    delays, splits = [], []
    for count, index in enumerate(rises):
        if index >= even_edges.size:
            raise CharacteriseError(f"cke has no rising edge for far rising edge {index}")
        edge = even_edges[index]
        delays.append(edge - far_rise(index))
        if count < split:
            after = odd_edges[(odd_edges > edge) & (odd_edges < edge + 2 * UI)]
            if not after.size:
                raise CharacteriseError(f"cko has no rising edge after cke edge {index}")
            splits.append(after[0] - edge - UI)
    return np.array(delays), np.array(splits), even_edges, odd_edges


def phase_codes(netlist):
    top = (1 << netlist.width("ph")) - 1
    codes = [round(top * index / (PH_POINTS - 1)) for index in range(PH_POINTS)]
    if DRIFT_PH not in codes:
        raise CharacteriseError(f"DRIFT_PH {DRIFT_PH} is not among the ph codes {codes}")
    return codes


def clock_bootstrap(setup, codes, levels):
    """The clock path's operating point at the corner with the far clock at its low level, as nodesets for the
    supply and temperature runs (doc/notes/char-operating-points.md)."""
    folder = setup.folder / "clock_op"
    deck = clock_deck(setup, "clock path operating point", codes | {"ph": DRIFT_PH}, levels, UI, control=control_block("op\nprint all\n"))
    log, _ = simulate(folder, deck)
    return nodeset_file(folder / "nodesets.spice", operating_point(log, setup.lane.code_pins))


def phase_point(setup, codes, levels, nodesets, ph, probe=False):
    """cke delay and the split on the third full rising edge and on the first, with ph held from the operating
    point. At DRIFT_PH also on edge PROBE_MEASURED and the skew per volt at the ckbuf input; with probe, ckofs is
    held at +CKOFS_PROBE and switched to -CKOFS_PROBE after the third edge."""
    netlist = setup.lane
    name = f"clock_ph{ph}" + ("_ckofs" if probe else "")
    held = ph == DRIFT_PH
    amp = ckbuf_inputs(netlist)
    measured = [FIRST_MEASURED, 0] + ([PROBE_MEASURED] if held else [])
    stop = far_rise(max(measured)) + PHASE_REACH + 1.5 * UI
    codes = codes | {"ph": ph, "ckofs": CKOFS_PROBE if probe else 0, "ckofs_s": 0}
    switch = (far_rise(FIRST_MEASURED + 1) + PROBE_SWITCH, {"ckofs": CKOFS_PROBE, "ckofs_s": 1}) if probe else None
    deck = clock_deck(setup, name, codes, levels, stop, vectors=[f"v({net})" for net in amp] if held and not probe else (),
                      nodesets=nodesets, switch=switch)
    _, data = simulate(setup.folder / name, deck, "clock.dat")
    delays, splits, even_edges, _ = clock_edges(data, setup.vdd, measured, split=len(measured))
    point = {"delay": delays[0], "split": splits[0], "first_delay": delays[1], "first_split": splits[1]}
    if held:
        point["late_delay"], point["late_split"] = delays[2], splits[2]
    if held and not probe:
        time, plus = trace(data, f"v({amp[0]})")
        _, minus = trace(data, f"v({amp[1]})")
        rising, falling = crossing_slopes(time, plus - minus, far_rise(FIRST_MEASURED), even_edges[FIRST_MEASURED])
        point["skew_ps_per_v"] = 1e12 * (1 / rising - 1 / falling)
    return point


def phase_figures(points, probe):
    """Delay against ph, the split at DRIFT_PH, and the shifts of the even edge and of the split at ckofs -CKOFS_PROBE,
    0 and +CKOFS_PROBE (ps), from {ph: phase_point} at ckofs 0 and the probe run at DRIFT_PH."""
    held = points[DRIFT_PH]
    ranked = sorted(points)
    even = [probe["late_delay"] - held["late_delay"], 0.0, probe["delay"] - held["delay"]]
    skew = [probe["late_split"] - held["late_split"], 0.0, probe["split"] - held["split"]]
    return {"ph": ranked, "delay_ps": [1e12 * points[code]["delay"] for code in ranked],
            "odd_minus_even_ps": 1e12 * held["split"], "skew_ps_per_v": held["skew_ps_per_v"],
            "ckofs_code": [-CKOFS_PROBE, 0, CKOFS_PROBE], "ckofs_even_ps": [1e12 * value for value in even],
            "ckofs_skew_ps": [1e12 * value for value in skew],
            "ckofs_skew_ps_per_code": 1e12 * (skew[2] - skew[0]) / (2 * CKOFS_PROBE)}


def crossing_slopes(time, value, rise, even_edge):
    """Slopes (V/s) of the ckbuf input at the zero crossings that make the measured cke edge and the cko edge
    after it."""
    rising = eye.rising_crossings(time, value, 0.0)
    falling = eye.rising_crossings(time, -value, 0.0)
    up = rising[(rising > rise) & (rising < even_edge)]
    down = falling[(falling > up[-1]) & (falling < up[-1] + 2 * UI)] if up.size else falling[:0]
    if not up.size or not down.size:
        raise CharacteriseError("the ckbuf input does not cross zero around the measured edges")
    slope = np.gradient(value, time)
    return float(np.interp(up[-1], time, slope)), float(np.interp(down[0], time, slope))


def drift_run(setup, codes, levels, nodesets, vdd, temp, nominal_delay, split=True):
    """cke delay at (vdd, temp) for the first far rising edge, and with split the odd_minus_even after it, the far
    clock starting from its low level. From mid, the limiter sits at its switching point at tt, and its operating
    point at 0.665 V was not found from nodesets taken at 0.70 V; from low it is railed the same way at every
    condition. The run stops 15 % past the nominal delay (the slow end is some 10 % slower), and 1 UI later for
    the split."""
    stop = far_rise(0) + 1.15 * nominal_delay + UI * split + 15e-12
    name = f"clock_{vdd:.3f}v_{temp:g}c".replace(".", "p")
    deck = clock_deck(setup, name, codes | {"ph": DRIFT_PH}, levels, stop, vdd=vdd, temp=temp, nodesets=nodesets)
    _, data = simulate(setup.folder / name, deck, "clock.dat")
    if not split:
        time, even = trace(data, "v(cke)")
        edges = eye.rising_crossings(time, even, vdd / 2)
        if not edges.size or edges[0] < CHANNEL_MIN:
            raise CharacteriseError(f"{name}: cke has no rising edge for the far clock")
        return 1e12 * (edges[0] - far_rise(0)), None
    delays, splits, _, _ = clock_edges(data, vdd, [0])
    return 1e12 * delays[0], 1e12 * splits[0]


# SLICER
# The rxamp and both slicers as in rx, the rxamp's inputs held by bench sources at the hyb output's levels
# (own end at mid) plus a differential step, the even slicer clocked once by a kit inverter and the odd one
# held in reset. Thresholds (trim 0, and full magnitude with sign 0) are found by bisection over the rxamp
# input, one decision a step, and read at the slicer input.
#
# The slicer's sigma is referred through characterised gains. The input pair's threshold shifts refer one
# to one. The trim pair's refer through the trim pair's gain, the threshold change per volt between its
# two gate nets, taken from the two thresholds and those nets' voltages there. Every other transistor is
# shifted at an operating point (clock low) and refers through the same gain by its change of the trim
# gate difference; that is exact for the trim decoder and the reference, and gives nothing for the latch,
# reset, tail and output transistors, whose effect only shows in a decision (doc/characterise.md).

BISECTION_STEPS = 12
THRESHOLD_SPAN = 0.03


def slicer_bench(setup, codes, levels, body, nodesets=None, edge=SLICER_CLOCK_EDGE):
    """(deck, even slicer (instance, q, qb, input nets, cell ports to nets), rxamp input level); cke rises at edge."""
    netlist = setup.lane
    to_lane = dict(zip(lane.subckt_ports(netlist.text, "rx"), netlist.instances["xrx"][0]))
    cell_ports = lane.subckt_ports(netlist.cells, "slicer")
    lines = [preamble(setup, "slicer thresholds and sensitivities")]
    if nodesets:
        lines.append(f".include {nodesets}\n")
    lines.append(code_sources(netlist, codes, ("trim_even",), setup.vdd))
    even, placed, amp_inputs = None, [], None
    for name, nets, cell, parameters in instances(netlist.cells, "rx"):
        if cell not in ("rxamp", "slicer"):
            continue
        mapped = [to_lane.get(net, net) for net in nets]
        if cell == "rxamp":
            amp_inputs = mapped[:2]
        else:
            ports = dict(zip(cell_ports, mapped))
            if ports["ck"] == "cke":
                even = (name, ports["q"], ports["qb"], mapped[:2], ports)
        mapped = ["0" if net == "vss" else net if net in netlist.code_pins and field_of(net) == "trim_even" else
                  lane.code_level(net, codes) if net in netlist.code_pins else net for net in mapped]
        placed.append(f"{name} {' '.join(mapped)} {cell} {' '.join(parameters)}\n")
    if even is None or amp_inputs is None:
        raise CharacteriseError("the receive chain has no rxamp, or no slicer on cke")
    middle = (levels[0] + levels[1]) / 2
    lines.append(f"* RXAMP INPUTS: the hyb output's common mode, with a differential step\n"
                 f"vamp_p {amp_inputs[0]} 0 dc {middle}\nvamp_n {amp_inputs[1]} 0 dc {middle}\n")
    lines.append("* CLOCKS: cke rises once, cko holds the odd slicer in reset\n")
    lines.append(driver("cke", [(0.0, setup.vdd), (edge, setup.vdd), (edge + lane.BENCH_RAMP, 0.0)]))
    lines.append(driver("cko", level="vbench"))
    lines.append("* RXAMP AND SLICERS\n" + "".join(placed))
    lines.append(control_block(body) + ".end\n")
    return "".join(lines), even, middle


def step_inputs(middle, step):
    return f"alter vamp_p dc = {middle + step / 2}\nalter vamp_n dc = {middle - step / 2}\n"


def bisection(middle, q, qb, inputs):
    """Control lines that find the rxamp input step at which the even slicer's decision changes, then print the
    slicer input there and every node voltage."""
    return (f"let lo = {-THRESHOLD_SPAN}\nlet hi = {THRESHOLD_SPAN}\nrepeat {BISECTION_STEPS}\n  let x = (lo + hi) / 2\n"
            f"  let xp = {middle} + x / 2\n  let xn = {middle} - x / 2\n  alter vamp_p dc = $&xp\n  alter vamp_n dc = $&xn\n"
            f"  tran {lane.STEP:.3e} {SLICER_CLOCK_EDGE + SLICER_READ:.3e} 0 {lane.MAX_STEP:.3e}\n"
            f"  let dq = v({q}) - v({qb})\n  if dq[length(dq) - 1] gt 0\n    let hi = x\n  else\n    let lo = x\n  end\n"
            f"  destroy $curplot\nend\nlet x = (lo + hi) / 2\nlet xp = {middle} + x / 2\nlet xn = {middle} - x / 2\n"
            f"alter vamp_p dc = $&xp\nalter vamp_n dc = $&xn\nop\nlet threshold = v({inputs[0]}) - v({inputs[1]})\n"
            f"let threshold_edge = abs(x) gt {0.999 * THRESHOLD_SPAN}\nprint threshold threshold_edge\nprint all\ndestroy $curplot\n")


def slicer_threshold(setup, codes, levels, magnitude):
    """The even slicer's threshold at trim magnitude (sign 0), every node voltage there, and the nodesets of its
    operating point before the bisection."""
    netlist = setup.lane
    codes = codes | {"trim_even": magnitude}
    folder = setup.folder / f"slicer_trim{magnitude}"
    first, even, middle = slicer_bench(setup, codes, levels, "op\nprint all\n")
    log, _ = simulate(folder / "op", first)
    nodesets = nodeset_file(folder / "nodesets.spice", operating_point(log, netlist.code_pins))
    name, q, qb, inputs, ports = even
    deck, _, _ = slicer_bench(setup, codes, levels, bisection(middle, q, qb, inputs), nodesets)
    log, _ = simulate(folder, deck)
    values = printed(log, ["threshold", "threshold_edge"])
    if values["threshold_edge"]:
        raise CharacteriseError(f"the slicer threshold at trim {magnitude} lies at the edge of the bisection window")
    after = log.split("threshold_edge =", 1)[1]
    voltages = {key: float(value) for key, value in re.findall(r"(?m)^([\w.]+) = (\S+)\s*$", after)}
    return values["threshold"], voltages, nodesets


def slicer_pairs(cells, ports):
    """The input pair (gates on the slicer's input ports) and the trim pair (the other transistors on the same
    drains and source), as transistor names, and the trim pair's two gate nets."""
    devices = [line.split() for line in subckt_body(cells, "slicer") if line[:1] in "nN"]
    inputs = [words for words in devices if words[2] in ("ip", "in")]
    if len(inputs) != 2:
        raise CharacteriseError("the slicer has no input pair on ip and in")
    drains, sources = {words[1] for words in inputs}, {words[3] for words in inputs}
    trims = [words for words in devices if words not in inputs and words[1] in drains and words[3] in sources and words[2] not in ports]
    if len(trims) != 2:
        raise CharacteriseError("the slicer has no trim pair beside its input pair")
    return [words[0].lower() for words in inputs], [words[0].lower() for words in trims], sorted(words[2] for words in trims)


def trim_magnitude(netlist):
    return (1 << (netlist.width("trim_even") - 1)) - 1


def slicer_figures(setup, codes, levels, zero_run, full_run):
    """trim_step_v, the slicer's own offset at trim 0, and its sigma with the sensitivities behind it, from the
    two threshold runs."""
    netlist = setup.lane
    codes = codes | {"trim_even": 0}
    magnitude = trim_magnitude(netlist)
    (zero, zero_nodes, nodesets), (full, full_nodes, _) = zero_run, full_run
    _, (name, *_), middle = slicer_bench(setup, codes, levels, "")
    inputs, trims, gates = slicer_pairs(netlist.cells, lane.subckt_ports(netlist.cells, "slicer"))
    gate_a, gate_b = (f"{name}.{net}" for net in gates)
    trim_gain = (full - zero) / ((full_nodes[gate_a] - full_nodes[gate_b]) - (zero_nodes[gate_a] - zero_nodes[gate_b]))

    devices = transistors(netlist.cells, "slicer")
    others = [device for device in devices if device not in inputs + trims]
    body = [step_inputs(middle, 0.0) + f"op\nlet gates_base = v({gate_a}) - v({gate_b})\nprint gates_base\ndestroy all\n"]
    for index, device in enumerate(others):
        path = f"n.{name}.{device}"
        body.append(f"alter @{path}[delvtrand] = {VT_SIGMA}\nop\nlet gates_{index} = v({gate_a}) - v({gate_b})\n"
                    f"print gates_{index}\ndestroy all\nalter @{path}[delvtrand] = 0\n")
    deck, _, _ = slicer_bench(setup, codes, levels, "".join(body), nodesets)
    log, _ = simulate(setup.folder / "slicer_sigma", deck)
    values = printed(log, ["gates_base"] + [f"gates_{index}" for index in range(len(others))])
    sensitivities = {device: 1.0 for device in inputs}
    sensitivities.update({device: abs(trim_gain) for device in trims})
    for index, device in enumerate(others):
        sensitivities[device] = trim_gain * (values[f"gates_{index}"] - values["gates_base"]) / VT_SIGMA
    return {"trim_step_v": (full - zero) / magnitude, "slicer_offset_v": zero, "trim_gain": trim_gain,
            "slicer_sigma_v": float(VT_SIGMA * np.sqrt(sum(value ** 2 for value in sensitivities.values()))),
            "slicer_sensitivities": sensitivities}


# CLOCK PATH AT DC
# ckrx up to the ckbuf input, the clock pad on the package's DC resistance and the far clock source at its
# mid level: the offset at the ckbuf input that a 12 mV threshold shift gives on each transistor of the hyb
# copy, ckofs and the rxamp copy. It goes to skew through the DRIFT_PH deck's slopes at the ckbuf input: an
# offset d there moves cke by -d/s_rise and cko by -d/s_fall, so odd_minus_even by d (1/s_rise - 1/s_fall).
# The ckofs step is not taken this way: at ss, DC volts a code through these slopes gave 1.78 ps of skew a
# code against 2.94 on a running clock.

def clock_front(netlist):
    """A subcircuit ckfront: ckrx up to the ckbuf input, with ckrx's ports. The limiter and the delay line only
    load it with their gates, and at DC the limiter sits at its switching point, where the operating point of
    each threshold shift would need gmin stepping."""
    lines = [line for line in subckt_body(netlist.cells, "ckrx")
             if not (line.split() and line.split()[0][0] in "xX" and line.split()[-1].lower() in ("ckdly", "ckbuf"))]
    ports = lane.subckt_ports(netlist.text, "ckrx")
    body = "\n".join(line for line in lines if not line.lower().startswith(".ends"))
    return f".subckt ckfront {' '.join(ports)}\n{body}\n.ends ckfront\n"


def clock_dc_deck(setup, codes, body, nodesets=None):
    netlist = setup.lane
    nets, _ = netlist.instances["xckrx"]
    words = ["0" if net == "vss" else net if net in netlist.code_pins and field_of(net) in ("ckofs", "ckofs_s") else
             lane.code_level(net, codes) if net in netlist.code_pins else net for net in nets]
    lines = [preamble(setup, "clock path offsets at DC"), clock_front(netlist)]
    if nodesets:
        lines.append(f".include {nodesets}\n")
    lines.append(code_sources(netlist, codes, ("ckofs", "ckofs_s"), setup.vdd))
    lines.append(f"* FAR CLOCK AT ITS MID LEVEL, PACKAGE AT DC\nvfar_clock far_ck_in 0 dc {FAR_MID}\n"
                 f"rfar_clock far_ck far_ck_in {lane.SOURCE_OHMS}\nrpackage ckpad far_ck {setup.package_ohm}\n")
    lines.append("xckrx " + " ".join(words) + " ckfront\n")
    lines.append(control_block(body) + ".end\n")
    return "".join(lines)


def clock_dc(setup, codes):
    netlist = setup.lane
    amp = ckbuf_inputs(netlist)
    first = clock_dc_deck(setup, codes, "op\nprint all\n")
    log, _ = simulate(setup.folder / "clock_dc_op", first)
    nodesets = nodeset_file(setup.folder / "clock_dc_op" / "nodesets.spice", operating_point(log, netlist.code_pins))
    devices = netlist.devices("xckrx", ("hyb", "ofsdac", "rxamp"))
    body = [measure_op("base", amp)]
    for index, device in enumerate(devices):
        body.append(f"alter @{device}[delvtrand] = {VT_SIGMA}\n" + measure_op(f"vt_{index}", amp) + f"alter @{device}[delvtrand] = 0\n")
    log, _ = simulate(setup.folder / "clock_dc", clock_dc_deck(setup, codes, "".join(body), nodesets))
    values = printed(log, ["base"] + [f"vt_{index}" for index in range(len(devices))])
    shifts = np.array([values[f"vt_{index}"] - values["base"] for index in range(len(devices))])
    return {"amp_sigma_v": float(np.sqrt(np.sum(shifts ** 2))), "amp_offset_v": values["base"]}


# DRIFT

def drift_points(setup):
    """Distinct (vdd, temp) runs: the supply pair at the corner's temperature, the temperature pair at its
    supply."""
    supply = [(vdd, setup.temp) for vdd in DRIFT_VDD]
    heat = [(setup.vdd, temp) for temp in DRIFT_TEMP]
    return supply, heat, sorted(set(supply + heat))


def drift_figures(setup, runs):
    """Slopes from the drift runs, {(vdd, temp): (delay_ps, odd_minus_even_ps)}."""
    supply, heat, _ = drift_points(setup)
    span_v, span_c = DRIFT_VDD[1] - DRIFT_VDD[0], DRIFT_TEMP[1] - DRIFT_TEMP[0]
    return {"delay_ps_per_v": (runs[supply[1]][0] - runs[supply[0]][0]) / span_v,
            "delay_ps_per_c": (runs[heat[1]][0] - runs[heat[0]][0]) / span_c,
            "odd_minus_even_ps_per_v": (runs[supply[1]][1] - runs[supply[0]][1]) / span_v}


# SCHEDULE
# Decks run as their inputs become ready, at most PARALLEL ngspice processes at once, longest first.

def run_tasks(tasks):
    """tasks: {name: (function, dependencies, arguments built from the results)}; returns {name: result}."""
    done, running, failed = {}, {}, None
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        while len(done) < len(tasks):
            for name, (function, needs, build) in tasks.items():
                ready = name not in done and name not in running and all(need in done for need in needs)
                if failed is None and ready and len(running) < PARALLEL:
                    running[name] = pool.submit(function, *build(done))
            if not running:
                raise failed or CharacteriseError("the benches depend on each other in a circle")
            finished, _ = wait(running.values(), return_when=FIRST_COMPLETED)
            for name in [name for name, future in running.items() if future in finished]:
                future = running.pop(name)
                if future.exception() is not None:
                    failed = failed or future.exception()
                else:
                    done[name] = future.result()
            if failed is not None and not running:
                raise failed
    return done


# CHARACTERISATION

def characterise(corner, folder):
    setup = Setup(corner, folder)
    netlist = setup.lane
    setup.package_ohm = package_resistance(setup)
    setup.package_mm = 1e3 * channel.read_parameters().length
    egs, rcs = echo_codes(netlist)
    magnitude = trim_magnitude(netlist)

    def codes(done):
        return nominal_codes(netlist, **nearest_codes(done["zcal"]))

    def levels(done, first, second):
        return done["boot_mid"][1][first], done["boot_mid"][1][second]

    slicer, amp = slicer_nets(netlist), tuple(f"xrx.{net}" for net in netlist.inner("xrx", "rxamp")[1][:2])
    tasks = {
        "zcal": (impedance, [], lambda done: (setup,)),
        "clock_dc": (clock_dc, [], lambda done: (setup, nominal_codes(netlist, 0, 0))),
        "boot_mid": (bootstrap, ["zcal"], lambda done: (setup, codes(done), "mid")),
        "clock_op": (clock_bootstrap, ["boot_mid"], lambda done: (setup, codes(done), levels(done, *slicer))),
        "clock_ckofs": (phase_point, ["clock_op"], lambda done: (
            setup, codes(done), levels(done, *slicer), done["clock_op"], DRIFT_PH, True)),
        "boot_low": (bootstrap, ["zcal"], lambda done: (setup, codes(done), "low")),
        "echo_full": (echo, ["boot_low"], lambda done: (setup, codes(done), done["boot_low"][0], egs[0], rcs[0])),
        "far_high": (far_sending, ["boot_low"], lambda done: (setup, codes(done), done["boot_low"][0], lane.FAR_HIGH)),
        "far_low": (far_sending, ["boot_low"], lambda done: (setup, codes(done), done["boot_low"][0], lane.FAR_LOW)),
        "far_quiet": (far_quiet, ["boot_mid"], lambda done: (setup, codes(done), done["boot_mid"][0])),
    }
    for eg in egs:
        for rc in rcs:
            if (eg, rc) != (egs[0], rcs[0]):
                tasks[f"echo_{eg}_{rc}"] = (echo, ["boot_low"], lambda done, eg=eg, rc=rc: (
                    setup, codes(done), done["boot_low"][0], eg, rc, ECHO_SHORT))
    for ph in phase_codes(netlist):
        tasks[f"clock_ph{ph}"] = (phase_point, ["clock_op"], lambda done, ph=ph: (
            setup, codes(done), levels(done, *slicer), done["clock_op"], ph))
    # the drift point at the corner's own supply and temperature is the DRIFT_PH deck's first edge
    supply, _, points = drift_points(setup)
    for point in points:
        if point == (setup.vdd, setup.temp):
            continue
        tasks[f"drift_{point}"] = (drift_run, [f"clock_ph{DRIFT_PH}"], lambda done, point=point: (
            setup, codes(done), levels(done, *slicer), done["clock_op"], *point, done[f"clock_ph{DRIFT_PH}"]["delay"], point in supply))
    tasks.update({
        "static": (static_figures, ["boot_mid"], lambda done: (setup, codes(done), done["boot_mid"][0])),
        "receiver": (receiver_figures, ["boot_mid"], lambda done: (setup, codes(done), done["boot_mid"][1])),
        "threshold_0": (slicer_threshold, ["boot_mid"], lambda done: (setup, codes(done) | {"trim_even": 0}, levels(done, *amp), 0)),
        "threshold_full": (slicer_threshold, ["boot_mid"], lambda done: (
            setup, codes(done) | {"trim_even": 0}, levels(done, *amp), magnitude)),
        "slicer": (slicer_figures, ["threshold_0", "threshold_full"], lambda done: (
            setup, codes(done), levels(done, *amp), done["threshold_0"], done["threshold_full"])),
    })
    done = run_tasks(tasks)

    bench_codes = codes(done)
    keys = ("zcal", "static", "receiver", "slicer", "clock_dc")
    zcal, static, receiver, slicer_result, dc = (done[key] for key in keys)
    phase = phase_figures({ph: done[f"clock_ph{ph}"] for ph in phase_codes(netlist)}, done["clock_ckofs"])
    held = done[f"clock_ph{DRIFT_PH}"]
    runs = {point: done[f"drift_{point}"] for point in points if point != (setup.vdd, setup.temp)}
    if (setup.vdd, setup.temp) in points:
        runs[setup.vdd, setup.temp] = (1e12 * held["first_delay"], 1e12 * held["first_split"])
    drift = drift_figures(setup, runs)
    far = {"own_quiet": done["far_quiet"], "own_sending": done["far_high"] - done["far_low"]}
    full = done["echo_full"]
    pulses = [[full if (eg, rc) == (egs[0], rcs[0]) else splice(done[f"echo_{eg}_{rc}"], full) for rc in rcs] for eg in egs]
    params = {
        "corner": corner, "process": setup.process, "vdd": setup.vdd, "temp": setup.temp,
        "rscale": setup.params.get("rscale", 1.0), "cscale": setup.params.get("cscale", 1.0),
        "ui_ps": round(1e12 * UI, 9), "dt_ps": round(1e12 * DT, 9), "package_mm": setup.package_mm,
        "far_pulse": {key: value.tolist() for key, value in far.items()},
        "far_gain": {key: float(value.max()) for key, value in far.items()},
        "echo_pulse": {"eg": egs, "rc": rcs, "pulse": [[pulse.tolist() for pulse in row] for row in pulses]},
        "ofsdac_step_v": receiver["ofsdac_step_v"], "ofs_range_v": receiver["ofs_range_v"],
        "trim_step_v": slicer_result["trim_step_v"], "mid_offset_v": static["mid_offset_v"],
        "clock": {"ph": phase["ph"], "delay_ps": phase["delay_ps"], "odd_minus_even_ps": phase["odd_minus_even_ps"],
                  "ckofs_code": phase["ckofs_code"], "ckofs_even_ps": phase["ckofs_even_ps"],
                  "ckofs_skew_ps": phase["ckofs_skew_ps"], "ckofs_skew_ps_per_code": phase["ckofs_skew_ps_per_code"]},
        "drift": {"delay_ps_per_v": drift["delay_ps_per_v"], "delay_ps_per_c": drift["delay_ps_per_c"],
                  "hyb_offset_v_per_v": static["hyb_offset_v_per_v"], "hyb_offset_v_per_c": static["hyb_offset_v_per_c"],
                  "odd_minus_even_ps_per_v": drift["odd_minus_even_ps_per_v"]},
        "sigma": {"hyb_v": receiver["hyb_sigma_v"], "slicer_v": slicer_result["slicer_sigma_v"],
                  "clock_skew_ps": dc["amp_sigma_v"] * abs(phase["skew_ps_per_v"])},
        "zcal": zcal,
        "bench_codes": bench_codes,
    }
    return params


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.characterise", description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", help="folder for params.json and the decks")
    parser.add_argument("--json", help="write the parameters here instead of OUT/params.json")
    arguments = parser.parse_args(argv)
    default = Path(arguments.json).parent if arguments.json else ROOT / "build/characterise" / arguments.corner
    folder = Path(arguments.out or os.environ.get("SIGNOFF_DIR") or default)
    target = Path(arguments.json) if arguments.json else folder / "params.json"
    try:
        if "PDK_ROOT" not in os.environ:
            raise CharacteriseError("PDK_ROOT is not set")
        params = characterise(arguments.corner, (folder / "decks").resolve())
    except (CharacteriseError, lane.LaneError, OSError) as error:
        print(f"characterise failed: {error}", file=sys.stderr)
        return 1
    params["cpu_s"] = round(cpu_seconds(), 1)
    decks = sorted((float(path.read_text()), path.parent.relative_to(folder / "decks")) for path in (folder / "decks").rglob("cpu_s"))
    (folder / "decks" / "cpu.txt").write_text("".join(f"{cpu:8.1f}  {name}\n" for cpu, name in reversed(decks)))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(params, indent=1) + "\n")
    print(f"cpu_s = {params['cpu_s']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
