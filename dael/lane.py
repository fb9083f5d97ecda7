"""The transistor lane: both ends send PRBS7 through the package; received bits are checked against the far end's."""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from . import eye, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 62.5e-12
BIT_RATE = 1 / UI
KIT_NETLIST = "asap7/netlist/asap7sc7p5t_28_L.sp"
DRIVER = "INVx4_ASAP7_75t_L"

# FAR END AND NEIGHBOURS
FAR_LOW, FAR_HIGH = 0.10, 0.60
FAR_RAMP = 20e-12
NEAR_RAMP = 20e-12
BENCH_RAMP = 15e-12
# Both data inputs change 20 ps after ck falls: the txmux passes d0 while ck is high, and its latch on d1
# closes as ck falls, so a d1 that changes on that edge loses the race and goes out a pair late.
OWN_LAUNCH = UI + 20e-12
SOURCE_OHMS = 50.0

# CHECKING
SETTLE = 3.0e-9
DECISION_DELAY = 1.6 * UI
WIDTH_STEP = 0.25e-12
BITS = 260
STEP = 0.25e-12
MAX_STEP = 1e-12

# PROBES (lane-level nets)
SLICER_PLUS, SLICER_MINUS = "xlane.xrx.slice_p", "xlane.xrx.slice_n"
CLOCK_EVEN, CLOCK_ODD = "xlane.cke", "xlane.cko"


class LaneError(Exception):
    """The lane could not be simulated or measured."""


# CORNERS AND CODES

PASSIVE_SCALES = ("rscale", "cscale")


def corner_settings(name):
    """A locked corner by name, or the corner that sign-off runs the bench at (a crossed corner, say)."""
    limits = tomllib.loads((ROOT / "signoff/dael.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    if os.environ.get("SIGNOFF_CORNER") == name and os.environ.get("SIGNOFF_PROCESS"):
        try:
            return {"name": name, "process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                    "temp": float(os.environ["SIGNOFF_TEMP"]),
                    "params": {key: float(os.environ[f"SIGNOFF_{key.upper()}"]) for key in PASSIVE_SCALES}}
        except (KeyError, ValueError) as error:
            raise LaneError(f"sign-off's corner {name} lacks a usable {error}") from None
    raise LaneError(f"no corner {name} in signoff/dael.limits.toml")


def codes_from(path):
    """Codes from a file: the training's JSON (lane 0) or a TOML table of fields."""
    path = Path(path)
    if not path.exists():
        raise LaneError(f"the codes file {path} is missing")
    if path.suffix == ".json":
        from . import stateye
        try:
            return stateye.read_codes(path)
        except stateye.EyeError as error:
            raise LaneError(str(error)) from None
    return tomllib.loads(path.read_text())


def code_level(pin, codes):
    """The level ('vdd' or '0') of a code pin: field name plus bit index (eg3), or a one-bit field (s)."""
    if pin in codes:
        value = codes[pin]
        if value not in (0, 1):
            raise LaneError(f"code {pin} is one bit, not {value}")
        return "vdd" if value else "0"
    match = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
    if not match or match[1] not in codes:
        raise LaneError(f"lane pin {pin} is neither a signal nor a code in the codes file")
    return "vdd" if (int(codes[match[1]]) >> int(match[2])) & 1 else "0"


# NETLISTS

def subckt_ports(text, name):
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+((?:[^\n]|\n\+)*)", text)
    if not match:
        raise LaneError(f"no .subckt {name}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def kit_cell(name):
    """A kit cell and the parasitic subcircuits under it, from the kit's SPICE netlist, with its devices named as
    the OSDI model needs (N first, no W)."""
    text = (Path(os.environ["PDK_ROOT"]) / KIT_NETLIST).read_text()
    parts = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt (\S+) .*?^\.ends", text)}
    wanted, found = [name.lower()], []
    while wanted:
        key = wanted.pop()
        if key in found:
            continue
        if key not in parts:
            raise LaneError(f"the kit has no cell {key}")
        found.append(key)
        wanted += [words[-1].lower() for words in (line.split() for line in parts[key].replace("\n+", " ").split("\n"))
                   if words and words[0][0] in "xX"]
    lines = []
    for key in reversed(found):
        for line in parts[key].replace("\n+", " ").split("\n"):
            line = re.sub(r"\s\$.*", "", line)
            if re.match(r"(?i)m\w*\s", line):
                line = "N" + re.sub(r"\s+[wW]=\S+", "", line)
            lines.append(line)
    return "\n".join(lines) + "\n"


def own_header(corner):
    models = Path(os.environ["PDK_ROOT"]) / f"asap7/models/ngspice/7nm_{corner['process'].upper()}.pm"
    lines = [f".include {models}", ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def own_netlist():
    """The cells as built by make netlists; a lane that needs one that is missing fails in ngspice."""
    cells = sorted((ROOT / "build/xschem").glob("*.spice"))
    return "".join(path.read_text() for path in cells) + kit_cell(DRIVER)


# SOURCES

def nrz_pwl(bits, start, low, high, ramp, ui=UI):
    """Points of an NRZ wave whose bit k starts ramping at start + k*ui and settles ramp later."""
    points = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            edge = start + index * ui
            points += [(edge, high if bits[index - 1] else low), (edge + ramp, high if bits[index] else low)]
    return points


def clock_bits(count):
    """A half-rate clock as bits: high in even UIs, so its edges line up with the data's."""
    return [1 - index % 2 for index in range(count)]


def pwl_source(name, node, points):
    body = " ".join(f"{time:.5e} {value if isinstance(value, str) else f'{value:.4f}'}" for time, value in points)
    return f"{name} {node} 0 pwl({body})\n"


def sources(own_bits, far_bits, aggressors, own_skew, quiet=()):
    """Bench sources: own data and clock through kit inverters, the far end and the neighbours through 50 ohm.

    A quiet far end or neighbour holds the middle of its swing; a quiet own end holds its data still, and its
    codes put the transmitter at mid. The far end's forwarded clock always runs.
    """
    if "own" in quiet:
        own_bits = [0] * len(own_bits)
    if "far" in quiet:
        far_bits = None
    lines = ["* OWN DATA AND CLOCK: kit inverters on the bench supply, so each input is driven with the complement\n"]
    even, odd = own_bits[0::2], own_bits[1::2]
    ticks = clock_bits(len(own_bits))
    waves = {
        "d0": nrz_pwl([1 - bit for bit in even], own_skew + OWN_LAUNCH, 0.0, "{vdd}", BENCH_RAMP, 2 * UI),
        "d1": nrz_pwl([1 - bit for bit in odd], own_skew + OWN_LAUNCH, 0.0, "{vdd}", BENCH_RAMP, 2 * UI),
        "ck": nrz_pwl([1 - tick for tick in ticks], own_skew, 0.0, "{vdd}", BENCH_RAMP),
        "ckb": nrz_pwl(ticks, own_skew, 0.0, "{vdd}", BENCH_RAMP),
    }
    for name, points in waves.items():
        lines.append(pwl_source(f"v{name}", f"{name}_in", points))
        lines.append(f"x{name}_driver 0 vbench {name}_in {name} {DRIVER}\n")

    lines.append("* FAR END: data and its forwarded clock, edge-aligned\n")
    lines.append(f"rfar far_v far_v_in {SOURCE_OHMS}\n")
    middle = (FAR_LOW + FAR_HIGH) / 2
    lines.append(f"vfar far_v_in 0 {middle}\n" if far_bits is None else pwl_source("vfar", "far_v_in", nrz_pwl(far_bits, 0.0, FAR_LOW, FAR_HIGH, FAR_RAMP)))
    lines.append(f"rfar_clock far_ck far_ck_in {SOURCE_OHMS}\n")
    lines.append(pwl_source("vfar_clock", "far_ck_in", nrz_pwl(clock_bits(len(own_bits)), 0.0, FAR_LOW, FAR_HIGH, FAR_RAMP)))

    lines.append("* NEIGHBOURS: own PRBS7 at both ends\n")
    for side in ("a", "b"):
        near, far = aggressors[side]
        lines.append(f"rnear_{side} aggressor_{side} near_{side}_in {SOURCE_OHMS}\n")
        lines.append(f"rfar_{side} far_{side} far_{side}_in {SOURCE_OHMS}\n")
        if "neighbours" in quiet:
            lines.append(f"vnear_{side} near_{side}_in 0 {{vdd/2}}\nvfar_{side} far_{side}_in 0 {middle}\n")
            continue
        lines.append(pwl_source(f"vnear_{side}", f"near_{side}_in", nrz_pwl(near, own_skew, 0.0, "{vdd}", NEAR_RAMP)))
        lines.append(pwl_source(f"vfar_{side}", f"far_{side}_in", nrz_pwl(far, 0.0, FAR_LOW, FAR_HIGH, FAR_RAMP)))
    return "".join(lines)


# DECK

SIGNALS = {"d0", "d1", "ck", "ckb", "pad", "ckpad", "q0", "q0b", "q1", "q1b", "vdd"}
SAVED = ["v(q0)", "v(q1)", f"v({SLICER_PLUS})", f"v({SLICER_MINUS})", f"v({CLOCK_EVEN})", f"v({CLOCK_ODD})", "v(pad)", "i(vdd)"]


def wire_file():
    """The wire loads that decks include: spice/wire.spice, or a copy at DAEL_WIRESCALE (make wireload)."""
    scale = os.environ.get("DAEL_WIRESCALE")
    source = ROOT / "spice/wire.spice"
    if not scale:
        return source
    try:
        value = float(scale)
    except ValueError:
        raise LaneError(f"DAEL_WIRESCALE must be a number, not {scale!r}") from None
    if not value > 0:
        raise LaneError(f"DAEL_WIRESCALE must be positive, not {scale}")
    text, count = re.subn(r"(?m)^\.param wirescale = \S+$", f".param wirescale = {value:g}", source.read_text())
    if count != 1:
        raise LaneError(f"{source} has no single '.param wirescale' line to scale")
    if value == 1:
        return source
    target = ROOT / "build/wire" / f"wire_{value:g}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    # the characterisation's threads and parallel benches write it at once: each through its own file
    handle, part = tempfile.mkstemp(suffix=".part", dir=target.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(part, target)
    return target


def deck_text(header, netlist, package, lane_files, ports, codes, stop, waves):
    nodes = ["0" if port == "vss" else port if port in SIGNALS else code_level(port, codes) for port in ports]
    lines = ["* dael lane\n", f".include {header}\n", f".include {netlist}\n",
             f".include {wire_file()}\n", f".include {package}\n"]
    lines += [f".include {path}\n" for path in lane_files]
    lines.append(f".include {ROOT / 'spice/options.spice'}\n")
    lines.append("* SUPPLIES: the lane's own, and the bench's\nvdd vdd 0 {vdd}\nvbench vbench 0 {vdd}\n")
    lines.append("xlane " + " ".join(nodes) + " lane\n")
    lines.append("* PACKAGE\nxpackage aggressor_a pad aggressor_b ckpad far_a far_v far_b far_ck package\n")
    lines.append(waves)
    lines.append(f".tran {STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}\n")
    lines.append(".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\nsave " + " ".join(SAVED) + "\nrun\n")
    lines.append(f"linearize {' '.join(SAVED)}\nwrdata lane.dat {' '.join(SAVED)}\n.endc\n.end\n")
    return "".join(lines)


# RUN

# The lines that void a run, as sign-off reads them. A singular-matrix warning at the operating point is
# not among them: ngspice then steps gmin and goes on.
NGSPICE_ERRORS = re.compile(r"(?m)^\s*((?:Error|ERROR|Fatal|FATAL)\b(?!\s*=).*|error:.*|.*simulation\(s\) aborted.*|.*interrupted due to error.*|"
                            r".*Timestep too small.*|.*no such command.*|.*is not a valid .* line, ignored.*|Undefined parameter.*|"
                            r".*Unable to open input file.*|Too (?:few|many) parameters for subcircuit.*)$")


def simulate(folder, deck):
    """Run ngspice on the deck in folder; return the waveforms. Any error or missing output raises."""
    (folder / "lane.sp").write_text(deck)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    (folder / "lane.dat").unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "lane.log").write_text(log)
    found = NGSPICE_ERRORS.findall(log)
    if done.returncode != 0 or found:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {found[0].strip() if found else 'see lane.log'}")
    return read_data(folder / "lane.dat")


def read_data(path):
    if not path.exists():
        raise LaneError(f"{path.name} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if table.shape[1] != len(names) or table.shape[0] < 100:
        raise LaneError(f"{path.name} is malformed: {table.shape} against {len(names)} names")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


# MEASURE

def measure(data, far_bits, vdd, bits_wanted, settle=SETTLE):
    """errors, bits, eye height (V), eye width (UI), energy (J/bit) and the lag found. With the far end quiet
    (far_bits None) there is nothing to check: the spread of the slicer input over the sampling instants is the
    eye closure that the other impairments cause."""
    try:
        time = data["time"]
        plus, minus = data[f"v({SLICER_PLUS})"], data[f"v({SLICER_MINUS})"]
        clocks = {"even": data[f"v({CLOCK_EVEN})"], "odd": data[f"v({CLOCK_ODD})"]}
        outputs = {"even": data["v(q0)"], "odd": data["v(q1)"]}
        current = data["i(vdd)"]
    except KeyError as missing:
        raise eye.MeasureError(f"the waveforms lack {missing}") from None

    last = time[-1] - DECISION_DELAY - UI
    instants = sorted((edge, slicer) for slicer, clock in clocks.items() for edge in eye.rising_crossings(time, clock, vdd / 2)
                      if settle <= edge <= last)[:bits_wanted]
    if len(instants) < 2:
        raise eye.MeasureError("the slicer clocks gave fewer than two sampling instants")
    times = np.array([edge for edge, _ in instants])
    spacing = np.diff(times)
    if np.any(np.abs(spacing - UI) > 0.3 * UI) or any(a[1] == b[1] for a, b in zip(instants, instants[1:])):
        raise eye.MeasureError("the even and odd sampling instants do not alternate one UI apart")

    difference = plus - minus
    window = (time >= times[0]) & (time <= times[-1])
    power = -vdd * float(np.mean(current[window]))
    if far_bits is None:
        sampled = eye.sample(time, difference, times)
        return {"closure": float(sampled.max() - sampled.min()), "bits": len(times), "energy": power / BIT_RATE, "times": times}

    decisions = [int(eye.sample(time, outputs[slicer], [edge + DECISION_DELAY])[0] > vdd / 2) for edge, slicer in instants]
    lag, errors = eye.align(decisions, far_bits, period=prbs.PERIOD)
    expected = np.array(far_bits[lag:lag + len(decisions)])
    height = eye.eye_height(eye.sample(time, difference, times), expected)
    width, centre = eye.eye_span(time, difference, times, expected, UI, WIDTH_STEP)
    return {"errors": errors, "bits": len(decisions), "eye_height": height, "eye_width": width, "eye_centre": centre,
            "energy": power / BIT_RATE, "lag": lag, "times": times, "expected": expected}


def plot_eye(data, result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    time = data["time"]
    difference = 1e3 * (data[f"v({SLICER_PLUS})"] - data[f"v({SLICER_MINUS})"])
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for edge in result["times"]:
        window = (time >= edge - UI) & (time <= edge + UI)
        axes.plot(1e12 * (time[window] - edge), difference[window], color="tab:blue", alpha=0.15, linewidth=0.6)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# TRAINING
# The lane runs on the codes that the logic finds on the model of its own corner: characterise the blocks,
# train one unseeded lane, find the model's worst own-to-far phase over one UI, and train again there.

def trained(corner, folder, params_path=None, length_mm=None):
    """(params, codes, own_to_far_ps) for the corner, from its characterisation (made here unless given) and
    training, the model moved to length_mm when given."""
    from . import lane_model, lengths, model_bench, pulses, stateye
    try:
        params = lane_model.read_params(params_path) if params_path else model_bench.characterise(corner, folder)
        if params.get("corner") != corner:
            raise LaneError(f"the characterisation is of corner {params.get('corner')}, not {corner}")
        if length_mm is not None:
            params = lengths.at_length(params, length_mm)
        codes = model_bench.train_unseeded(params, 0.0)
        instants, thresholds = stateye.lane_setting(params, codes)
        _, worst = stateye.sweep(pulses.build(params, codes), instants, thresholds)
        phase = float(worst.own_to_far_ps) % params["ui_ps"]
        codes = model_bench.train_unseeded(params, phase)
    except (stateye.EyeError, lane_model.ParamsError) as error:
        raise LaneError(str(error)) from None
    (folder / "codes.json").write_text(json.dumps({"state": "READY", "codes": [codes], "own_to_far_ps": phase}, indent=1))
    return params, codes, phase


def against_model(params, codes, result, own_bits, far_bits, aggressors, own_to_far_ps):
    from . import compare
    try:
        return compare.compare(params, codes, own_bits, far_bits, own_to_far_ps, 1e12 * result["times"],
                               result["eye_height"], 1e12 * result["eye_centre"], aggressors)
    except compare.CompareError as error:
        raise LaneError(f"the model can't be set against the deck: {error}") from None


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# MAIN

DEFAULT_LANE = ["spice/tx.spice", "spice/rx.spice", "spice/ckrx.spice", "spice/lane.spice"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.lane", description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bits", type=int, default=BITS)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--codes", help="run on these codes (training JSON or TOML fields) instead of training them")
    parser.add_argument("--lane", nargs="+", default=DEFAULT_LANE, help="SPICE files that define the subcircuit lane")
    parser.add_argument("--own-skew-ps", type=float, help="own clock and data delay against the far end's "
                        "(default: the model's worst phase when training, else 0)")
    parser.add_argument("--package", default="build/channel/package.spice", help="the channel's ngspice subcircuit")
    parser.add_argument("--params", help="train on this characterisation of the corner instead of characterising it")
    parser.add_argument("--length-mm", type=float, help="the package line cut to this length, its loss scaled with it, "
                        "in the deck (a ladder written to the run folder) and in the model")
    parser.add_argument("--again", metavar="FOLDER", help="measure a finished run's lane.dat in FOLDER on its codes.json "
                        "and set the model of --params against it, simulating nothing")
    parser.add_argument("--quiet", nargs="*", default=[], choices=["own", "far", "neighbours"],
                        help="hold these sources quiet, to see one impairment at a time")
    parser.add_argument("--plot", help="write an eye PNG here")
    arguments = parser.parse_args(argv)

    try:
        corner = corner_settings(arguments.corner)
        if arguments.bits < 2:
            raise LaneError("--bits must be at least 2")
        folder = Path(arguments.out or ROOT / "build/lane" / arguments.corner).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if os.environ.get("SIGNOFF_HEADER"):
            header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        else:
            header, netlist = folder / "header.spice", folder / "cells.spice"
            header.write_text(own_header(corner))
            netlist.write_text(own_netlist())
        vdd = float(os.environ.get("SIGNOFF_VDD", corner["vdd"]))
        lane_files = [ROOT / name for name in arguments.lane]
        ports = subckt_ports("".join(path.read_text() for path in lane_files), "lane")
        package = ROOT / arguments.package
        if arguments.length_mm is not None:
            from . import channel
            package = folder / f"package_{arguments.length_mm:g}mm.spice"
            try:
                channel.write_ladder(package, length_mm=arguments.length_mm)
            except channel.ParameterError as error:
                raise LaneError(str(error)) from None
        params = None
        if arguments.again:
            from . import lane_model, lengths
            if not arguments.params:
                raise LaneError("--again sets a model against the run, so it needs --params")
            codes = codes_from(Path(arguments.again) / "codes.json")
            own_skew = json.loads((Path(arguments.again) / "codes.json").read_text()).get("own_to_far_ps")
            if not isinstance(own_skew, (int, float)):
                raise LaneError(f"{arguments.again}/codes.json gives no own_to_far_ps")
            try:
                params = lane_model.read_params(arguments.params)
                if arguments.length_mm is not None:
                    params = lengths.at_length(params, arguments.length_mm)
            except lane_model.ParamsError as error:
                raise LaneError(str(error)) from None
        elif arguments.codes:
            codes, own_skew = codes_from(arguments.codes), arguments.own_skew_ps or 0.0
        else:
            params, codes, own_skew = trained(arguments.corner, folder, arguments.params, arguments.length_mm)
            if arguments.own_skew_ps is not None:
                own_skew = arguments.own_skew_ps
        if "own" in arguments.quiet:
            codes = codes | codes.get("quiet", {"mid": 1})
        codes.pop("quiet", None)

        stop = SETTLE + (arguments.bits + 4) * UI + DECISION_DELAY + 2 * UI
        count = int(stop / UI) + 2 * prbs.PERIOD
        far_bits = prbs.prbs7(prbs.SEEDS["far_data"], count)
        own_bits = prbs.prbs7(prbs.SEEDS["own_data"], count)
        aggressors = {side: (prbs.prbs7(prbs.SEEDS[f"near_aggressor_{side}"], count), prbs.prbs7(prbs.SEEDS[f"far_aggressor_{side}"], count))
                      for side in ("a", "b")}
        waves = sources(own_bits, far_bits, aggressors, own_skew * 1e-12, arguments.quiet)
        if arguments.again:
            data = read_data(Path(arguments.again) / "lane.dat")
        else:
            data = simulate(folder, deck_text(header, netlist, package, lane_files, ports, codes, stop, waves))
        result = measure(data, None if "far" in arguments.quiet else far_bits, vdd, arguments.bits)
        model = None
        if params is not None and "closure" not in result and not arguments.quiet:
            model = against_model(params, codes, result, own_bits, far_bits, aggressors, own_skew)
    except (LaneError, eye.MeasureError, OSError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1

    if "closure" in result:
        print(f"bits = {result['bits']}")
        print(f"closure_mv = {1e3 * result['closure']:.2f}")
        print(f"energy_pj_per_bit = {1e12 * result['energy']:.4f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 0
    print(f"errors = {result['errors']}")
    print(f"bits = {result['bits']}")
    print(f"eye_height_mv = {1e3 * result['eye_height']:.2f}")
    print(f"eye_width_ui = {result['eye_width']:.3f}")
    print(f"energy_pj_per_bit = {1e12 * result['energy']:.4f}")
    print(f"own_skew_ps = {own_skew:.2f}")
    if math.isfinite(result["eye_centre"]):
        print(f"eye_centre_ps = {1e12 * result['eye_centre']:.2f}")
    if model is not None:
        for name in ("model_eye_height_mv", "model_error_pct", "model_timing_error_ps"):
            print(f"{name} = {model[name]:.2f}")
    for field in ("zu", "zd", "rc", "eg", "ph"):
        if field in codes:
            print(f"code_{field} = {int(codes[field])}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if arguments.plot:
        plot_eye(data, result, arguments.plot, f"{arguments.corner}: {result['bits']} bits, {result['errors']} errors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
