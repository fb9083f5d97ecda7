"""make datasheet: doc/datasheet.md and its plots, from a sign-off run and the design documents."""

import argparse
import csv
import hashlib
import io
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from . import eye, lane, prbs

ROOT = lane.ROOT
BUILD = ROOT / "build/signoff/dael"
OUT = ROOT / "doc/datasheet.md"
PLOT_LIMIT_BYTES = 200_000
EYE_CORNERS = ("tt", "ss")
MODEL_CORNER = "ss"
STEP_CORNER = "tt"
SPEC_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RELATIVE_TOLERANCE = 1e-4  # table.md rounds to five significant digits


class DatasheetError(Exception):
    """An input is missing or garbled, or disagrees with the rest of the run."""


# FILES

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def close(a, b):
    return math.isclose(a, b, rel_tol=RELATIVE_TOLERANCE, abs_tol=1e-9)


# MARKDOWN

def cells(line):
    """The cells of one table row; an escaped bar stays in its cell."""
    line = line.strip()
    if len(line) < 2 or not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"not a table row: '{line[:60]}'")
    return [part.strip().replace("\\|", "|") for part in re.split(r"(?<!\\)\|", line[1:-1])]


def tables(lines):
    """Every table in lines as (header, rows), rows unchecked."""
    found, index = [], 0
    while index < len(lines):
        if not lines[index].lstrip().startswith("|"):
            index += 1
            continue
        block = []
        while index < len(lines) and lines[index].lstrip().startswith("|"):
            block.append(lines[index])
            index += 1
        rule = block[1].strip() if len(block) > 1 else ""
        if re.fullmatch(r"\|(\s*:?-{3,}:?\s*\|)+", rule):
            found.append((cells(block[0]), [cells(line) for line in block[2:]]))
    return found


def section(text, heading, source):
    """The lines under a heading, up to the next heading of the same or a higher level."""
    level = len(heading) - len(heading.lstrip("#"))
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line.strip() == heading:
            body = []
            for line in lines[start + 1:]:
                match = re.match(r"(#+)\s", line)
                if match and len(match[1]) <= level:
                    break
                body.append(line)
            return body
    raise DatasheetError(f"{source} has no section '{heading}'")


def table_under(document, heading, first_column, index=0):
    """The index-th table under a heading whose header begins with first_column, every row checked."""
    found = [(header, rows) for header, rows in tables(section(document["text"], heading, document["path"]))
             if header[0] == first_column]
    if len(found) <= index:
        raise DatasheetError(f"{document['path']}, '{heading}': no table headed '{first_column}'")
    header, rows = found[index]
    for row in rows:
        if len(row) != len(header):
            raise DatasheetError(f"{document['path']}, '{heading}': a row has {len(row)} cells against "
                                 f"{len(header)}: {' | '.join(row)[:80]}")
    if not rows:
        raise DatasheetError(f"{document['path']}, '{heading}': the table headed '{first_column}' has no rows")
    return header, rows


def table_cell(document, heading, label, column):
    """The cell of a results table in the row labelled label and the column headed column."""
    for header, rows in tables(section(document["text"], heading, document["path"])):
        if column not in header:
            continue
        for row in rows:
            if row and row[0] == label:
                if len(row) != len(header):
                    raise DatasheetError(f"{document['path']}: the row '{label}' has {len(row)} cells against {len(header)}")
                return row[header.index(column)]
    raise DatasheetError(f"{document['path']}, '{heading}': no row '{label}' with a column '{column}'")


def markdown_table(header, rows):
    def escaped(cell):
        return str(cell).replace("|", "\\|")
    lines = ["| " + " | ".join(escaped(cell) for cell in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escaped(cell) for cell in row) + " |" for row in rows]
    return lines


def read_document(tree, name):
    path = tree / "doc" / name
    text = read_text(path)
    title = text.splitlines()[0] if text else ""
    if not title.startswith("# "):
        raise DatasheetError(f"{path} does not begin with a title")
    return {"path": path, "text": text, "title": title[2:].strip()}


def cited(document, heading):
    return f"*{document['title']}*, section {heading.lstrip('#').strip()}"


# SIGN-OFF RUN

def read_spec_table(path):
    """The rows of spec/table.md: about, limit, worst, unit, where, least, greatest, status."""
    found = tables(read_text(path).splitlines())
    if not found:
        raise DatasheetError(f"{path} holds no table")
    header, rows = found[0]
    if header != SPEC_HEADER:
        raise DatasheetError(f"{path}: the header is {header}, not {SPEC_HEADER}")
    entries = []
    for row in rows:
        if len(row) != len(SPEC_HEADER):
            raise DatasheetError(f"{path}: a row has {len(row)} cells: {' | '.join(row)[:80]}")
        entry = dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), row))
        if not entry["about"] or not entry["status"] or not entry["limit"]:
            raise DatasheetError(f"{path}: a row lacks its text, limit or status: {' | '.join(row)[:80]}")
        for key in ("worst", "least", "greatest"):
            entry[key] = number(entry[key], f"{path}, {key} of '{entry['about'][:40]}'") if entry[key] else None
        if (entry["worst"] is None) != (entry["where"] == ""):
            raise DatasheetError(f"{path}: the row '{entry['about'][:40]}' gives a worst without its corner or the other way")
        entries.append(entry)
    if not entries:
        raise DatasheetError(f"{path}: the table has no rows")
    return entries


def read_values(path):
    """spec/values.csv as {row: {corner: (value, unit, netlist)}}."""
    reader = csv.reader(io.StringIO(read_text(path)))
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line, row in enumerate(reader, 2):
        if len(row) != len(VALUES_HEADER) or not all(row[:2]):
            raise DatasheetError(f"{path}, line {line}: garbled row {row}")
        name, corner, value, unit, netlist = row
        if corner in values.get(name, {}):
            raise DatasheetError(f"{path}, line {line}: {name} at {corner} a second time")
        values.setdefault(name, {})[corner] = (number(value, f"{path}, line {line}"), unit, netlist)
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_report(path):
    report = read_json(path)
    for key in ("verdict", "figures", "checks"):
        if not isinstance(report, dict) or key not in report:
            raise DatasheetError(f"{path} lacks {key}")
    items = report["checks"].get("spec", {}).get("items")
    if not isinstance(items, list) or not all(isinstance(item, dict) and "name" in item for item in items):
        raise DatasheetError(f"{path}: the spec check's items are missing or garbled")
    return report


def source_of(about):
    """What the row's figure comes from, as its own text says in its closing parentheses, or None."""
    match = re.search(r"\(([^()]*)\)\s*$", about)
    return match[1] if match else None


def spec_rows(table, values, limits, report):
    """The table's rows joined to their names, limits, values at each corner and the report's words."""
    by_about = {row["about"]: row for row in limits}
    items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    for note in report["checks"]["spec"].get("notes", []):
        match = re.match(r"stretch row (\w+), [^:]*: (.*)", note)
        if match and match[1] not in items:
            items[match[1]] = {"name": match[1], "text": match[2]}
    rows = []
    for entry in table:
        limit = by_about.get(entry["about"])
        if limit is None:
            raise DatasheetError(f"table.md row '{entry['about'][:60]}' is no row of the limits")
        name = limit["name"]
        found = values.get(name, {})
        if entry["worst"] is not None:
            at = found.get(entry["where"])
            if at is None or not close(at[0], entry["worst"]):
                raise DatasheetError(f"{name}: table.md gives {entry['worst']:g} at {entry['where']}, "
                                     f"values.csv {'nothing' if at is None else f'{at[0]:g}'}")
            reported = report["figures"].get(f"spec.{name}")
            if reported is None or not close(reported, entry["worst"]):
                raise DatasheetError(f"{name}: table.md gives {entry['worst']:g}, report.json {reported}")
        source = source_of(entry["about"])
        what = entry["about"][:entry["about"].rindex("(")].strip() if source else entry["about"]
        rows.append({"name": name, "what": what, "source": source, "limit": entry["limit"], "unit": entry["unit"],
                     "worst": entry["worst"], "where": entry["where"], "status": entry["status"],
                     "values": {corner: value for corner, (value, _, _) in found.items()},
                     "netlists": sorted({netlist for _, _, netlist in found.values()}),
                     "stretch": bool(limit.get("stretch")), "text": items.get(name, {}).get("text", ""),
                     "pending": items.get(name, {}).get("pending")})
    absent = [row["name"] for row in limits if row["about"] not in {entry["about"] for entry in table}]
    if absent:
        raise DatasheetError(f"table.md has no row for {', '.join(absent)}")
    return rows


def bench_figures(path):
    """The 'name = value' lines of a bench's command.log."""
    figures = {}
    for line in read_text(path).splitlines():
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*) = (\S+)", line.strip())
        if match:
            figures[match[1]] = number(match[2], f"{path}, {match[1]}")
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def figure(figures, name, path):
    if name not in figures:
        raise DatasheetError(f"{path} gives no {name}")
    return figures[name]


def bench_folders(build, config, corners):
    """Every run folder that the configuration's benches leave; a missing one fails."""
    absent = []
    for bench in config.get("bench", []):
        for corner in (["tt"] if "no_corners" in bench else corners):
            if not (build / "spec" / bench["name"] / corner).is_dir():
                absent.append(f"{bench['name']}/{corner}")
    if absent:
        raise DatasheetError(f"{build / 'spec'} lacks the run folders {', '.join(absent)}")


def read_pending(path):
    """signoff/pending as [(heading, [(key, reason)])]; the headings are its comments in capitals."""
    groups = []
    for line in read_text(path).splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("#"):
            words = stripped.lstrip("#").strip()
            if re.match(r"[A-Z]{2,}\b", words):
                heading = re.sub(r"\b[A-Z]{2,}\b", lambda match: match[0].lower(), words)
                groups.append((heading[0].upper() + heading[1:], []))
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", stripped)
        if not match:
            raise DatasheetError(f"{path}: '{stripped[:60]}' has no reason")
        if not groups:
            groups.append(("Other", []))
        groups[-1][1].append((match[1], match[2]))
    return [(heading, entries) for heading, entries in groups if entries]


# RUN IDENTITY

def git(tree, *arguments):
    done = subprocess.run(["git", "--no-optional-locks", "-C", str(tree), *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {tree} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def run_tree(build):
    """The work tree that the run's benches ran in, which must be the one that holds the build."""
    command = build / "spec/lane/tt/command.log.cmd"
    match = re.match(r"cd (\S+) &&", read_text(command))
    if not match:
        raise DatasheetError(f"{command} does not name the folder that the bench ran in")
    tree = Path(git(build, "rev-parse", "--show-toplevel")).resolve()
    if Path(match[1]).resolve() != tree:
        raise DatasheetError(f"the run's benches ran in {match[1]}, but its build lies in the tree {tree}, "
                             "so the commit that it ran on can't be named")
    return tree


def inputs_changed(tree, report):
    """The inputs that the report hashed and that are missing or differ in the tree now: (missing, changed)."""
    missing, changed = [], []
    for name, digest in report.get("inputs", {}).items():
        path = (tree / name).resolve()
        if not path.is_file():
            missing.append(name)
        elif hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return missing, changed


# CODES

def lane_ports(text):
    """The lane subcircuit's pins, a bus (eg4 .. eg0) as one port: [(name, width)] in port order."""
    try:
        pins = lane.subckt_ports(text, "lane")
    except lane.LaneError as error:
        raise DatasheetError(str(error)) from None
    ports, run = [], []

    def close_run():
        if len(run) > 1 and run[-1][2] == 0:
            ports.append((run[0][1], len(run)))
        else:
            ports.extend((pin, 1) for pin, _, _ in run)
        run.clear()

    for pin in pins:
        match = re.fullmatch(r"([a-z_]+?)(\d+)", pin)
        if match and run and run[-1][1] == match[1] and run[-1][2] == int(match[2]) + 1:
            run.append((pin, match[1], int(match[2])))
            continue
        close_run()
        if match:
            run.append((pin, match[1], int(match[2])))
        else:
            ports.append((pin, 1))
    close_run()
    return ports


LANE_PORTS = {
    "d0": ("in", "even bit of the own data at 8 Gb/s, sent while ck is high"),
    "d1": ("in", "odd bit of the own data at 8 Gb/s, sent while ck is low"),
    "ck": ("in", "own 8 GHz transmit clock"),
    "ckb": ("in", "its complement"),
    "zu": ("in", "driver pull-up code, the number of enabled units (a higher code is a lower impedance)"),
    "zd": ("in", "driver pull-down code"),
    "mid": ("in", "quiet driver: when 1, it holds the pad near vdd/2 through about 50 ohm and ignores data"),
    "rc": ("in", "replica node capacitor trim"),
    "eg": ("in", "replica-side gain of the hybrid, 16 nominal"),
    "ofs": ("in", "offset DAC magnitude at the hybrid output"),
    "ofs_s": ("in", "offset DAC sign, 1 raising the slicer input"),
    "trim_even": ("in", "even slicer threshold trim, bit 4 the sign"),
    "trim_odd": ("in", "odd slicer threshold trim, bit 4 the sign"),
    "ph": ("in", "sampling phase, the delay of both slicer clocks"),
    "ckofs": ("in", "clock-path offset DAC magnitude, which sets the even/odd clock skew"),
    "ckofs_s": ("in", "clock-path offset DAC sign"),
    "pad": ("inout", "data pad on the package wire, both directions at once"),
    "ckpad": ("in", "forwarded clock pad, the far die's 8 GHz clock on its own wire"),
    "q0": ("out", "even slicer decision"),
    "q0b": ("out", "its complement"),
    "q1": ("out", "odd slicer decision"),
    "q1b": ("out", "its complement"),
    "vdd": ("supply", "0.70 V"),
    "vss": ("supply", "ground"),
}
CODES = ("zu", "zd", "mid", "rc", "eg", "ofs", "trim_even", "trim_odd", "ph", "ckofs")
SIGNS = {"ofs": "ofs_s", "ckofs": "ckofs_s"}
SIGN_BIT = ("trim_even", "trim_odd")


def code_range(name, width):
    if name in SIGNS:
        return f"-{2 ** width - 1} to +{2 ** width - 1} ({name} with {SIGNS[name]})"
    if name in SIGN_BIT:
        return f"-{2 ** (width - 1) - 1} to +{2 ** (width - 1) - 1}"
    return f"0 to {2 ** width - 1}"


def impedance_step(zcal, side):
    """(code nearest 50 ohm, its impedance, step in % of it) from the characterisation's sweep."""
    codes, ohms = list(zcal["code"]), list(zcal[f"z_{side}_ohm"])
    if len(codes) != len(ohms) or len(codes) < 3:
        raise DatasheetError(f"the impedance sweep of z_{side} is garbled")
    nearest = min(range(1, len(codes) - 1), key=lambda index: abs(ohms[index] - 50.0))
    step = (ohms[nearest - 1] - ohms[nearest + 1]) / (codes[nearest + 1] - codes[nearest - 1])
    return codes[nearest], ohms[nearest], 100 * step / ohms[nearest]


def phase_step(clock):
    """Mean delay step of ph in ps, a line through the characterised codes."""
    codes, delays = np.asarray(clock["ph"], float), np.asarray(clock["delay_ps"], float)
    if codes.shape != delays.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise DatasheetError("the characterised clock delay against ph is garbled")
    return float(np.polyfit(codes, delays, 1)[0])


def characterised_steps(params):
    """Step at the corner of each code that the characterisation measures: {code: text}."""
    try:
        steps = {}
        for side, code in (("up", "zu"), ("down", "zd")):
            nearest, ohms, percent = impedance_step(params["zcal"], side)
            steps[code] = f"{percent:.1f} % of the impedance at code {nearest} ({ohms:.1f} ohm)"
        steps["ofs"] = f"{1e3 * abs(params['ofsdac_step_v']):.2f} mV at the slicer input, at a quarter of full code"
        for trim in SIGN_BIT:
            steps[trim] = f"{1e3 * abs(params['trim_step_v']):.2f} mV of threshold"
        steps["ph"] = f"{phase_step(params['clock']):.3f} ps of delay"
        steps["ckofs"] = f"{abs(params['clock']['ckofs_skew_ps_per_code']):.3f} ps of even/odd skew"
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"the characterisation lacks {error}") from None
    return steps


def deck_steps(documents):
    """Steps of rc and eg from the block decks' results: {code: (text, citation)}."""
    tx, rx = documents["tx.md"], documents["rx.md"]
    header, rows = table_under(tx, "## Replica trim", "tau_rep - tau_pad (ps) at rc")
    row = next((row for row in rows if row[0].split()[0] == STEP_CORNER), None)
    if row is None:
        raise DatasheetError(f"{tx['path']}: the replica trim table has no {STEP_CORNER} row")
    taus = [number(cell.strip("*"), f"{tx['path']}, replica trim") for cell in row[1:]]
    rc_step = (taus[-1] - taus[0]) / (len(taus) - 1)
    eg = table_cell(rx, "## Results", "eg_step_max_pct / eg_step_min_pct (hybdc)", STEP_CORNER).split("/")
    if len(eg) != 2:
        raise DatasheetError(f"{rx['path']}: the eg step cell is not 'max / min'")
    largest, smallest = (number(part.strip(), f"{rx['path']}, eg step") for part in eg)
    return {"rc": (f"{rc_step:.2f} ps of replica time constant (2.5 fF x cscale)", f"deck reptau, {cited(tx, '## Replica trim')}"),
            "eg": (f"{smallest:.2f} to {largest:.2f} % of the replica gain, small signal", f"deck hybdc, {cited(rx, '## Results')}")}


# POWER

BLOCK_POWER = [
    # block, document, row label, part of an 'a / b' cell, unit, deck, times counted in the sum
    ("transmitter: mux, driver, replica and load, sending PRBS7", "tx.md", "tx power, PRBS (mW)", 0, "mW", "txedge", 1),
    ("of it: driver, static", "tx.md", "of it: driver, static (mW)", 0, "mW", "txedge", 0),
    ("of it: replica and load, static", "tx.md", "of it: replica and load, static (mW)", 0, "mW", "txedge", 0),
    ("of it: the rest", "tx.md", "of it: the rest (mux, segment gates, clock loads, node charging) (mW)", 0, "mW", "txedge", 0),
    ("hybrid (hyb)", "rx.md", "power_hyb_mw / power_rxamp_mw (hybdc)", 0, "mW", "hybdc", 1),
    ("second stage (rxamp)", "rx.md", "power_hyb_mw / power_rxamp_mw (hybdc)", 1, "mW", "hybdc", 1),
    ("offset DAC bias", "rx.md", "power_bias_uw / power_full_mw (ofsdac)", 0, "uW", "ofsdac", 1),
    ("offset DAC legs at full scale", "rx.md", "power_bias_uw / power_full_mw (ofsdac)", 1, "mW", "ofsdac", 0),
    ("slicer, each of two", "slicer.md", "power at 8 GHz (uW)", 0, "uW", "slicer", 2),
    ("forwarded-clock receiver, far clock running, ph 32", "ckrx.md", "power_mw, whole ckrx, far clock running, ph 32 (ckterm)", 0, "mW", "ckterm", 1),
]


def block_power(documents):
    """[(block, mW, deck, citation, count in the sum)] at the step corner, from the block documents' results."""
    rows = []
    for block, name, label, part, unit, deck, counted in BLOCK_POWER:
        document = documents[name]
        parts = table_cell(document, "## Results", label, STEP_CORNER).split("/")
        if part >= len(parts):
            raise DatasheetError(f"{document['path']}: '{label}' has no part {part + 1}")
        value = number(parts[part].strip(), f"{document['path']}, {label}")
        rows.append((block, value / 1e3 if unit == "uW" else value, deck, cited(document, "## Results"), counted))
    return rows


# PLOT INPUTS

def far_bit_count(bits):
    # As dael.lane sizes its far stream, so that the alignment sees the same lags.
    stop = lane.SETTLE + (bits + 4) * lane.UI + lane.DECISION_DELAY + 2 * lane.UI
    return int(stop / lane.UI) + 2 * prbs.PERIOD


def redrawn_eye(folder, vdd):
    """The lane bench's waveforms measured again as the bench did; they must give the figures that it printed."""
    printed = bench_figures(folder / "command.log")
    bits = int(figure(printed, "bits", folder / "command.log"))
    try:
        data = lane.read_data(folder / "lane.dat")
        far = prbs.prbs7(prbs.SEEDS["far_data"], far_bit_count(bits))
        result = lane.measure(data, far, vdd, bits)
    except (lane.LaneError, eye.MeasureError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    found = {"errors": result["errors"], "bits": result["bits"], "eye_height_mv": 1e3 * result["eye_height"],
             "eye_width_ui": result["eye_width"]}
    for name, tolerance in (("errors", 0), ("bits", 0), ("eye_height_mv", 0.006), ("eye_width_ui", 0.0006)):
        wanted = figure(printed, name, folder / "command.log")
        if abs(found[name] - wanted) > tolerance:
            raise DatasheetError(f"{folder}: the waveforms give {name} {found[name]:g}, the bench printed {wanted:g}")
    return data, result, printed


def trimmed_trace(path):
    """The leader's side of a logic bench run, cut at its first READY, and both ends' READY cycles."""
    raw = read_json(path)
    try:
        leader, follower = raw["leader"], raw["follower"]
        ready, follower_ready = int(leader["ready_cycle"]), int(follower["ready_cycle"])
        trace = [entry for entry in leader["code_trace"] if entry[0] <= ready]
        states = [entry for entry in leader["states"] if entry[0] <= ready]
        lanes = len(leader["codes"])
    except (KeyError, TypeError, ValueError, IndexError) as error:
        raise DatasheetError(f"{path} lacks a usable {error}") from None
    if not trace or not lanes or not states or states[-1][1] != "READY":
        raise DatasheetError(f"{path}: the leader's trace does not reach READY")
    return dict(leader, code_trace=trace, states=states), ready, follower_ready


def checked_size(path):
    size = Path(path).stat().st_size
    if size >= PLOT_LIMIT_BYTES:
        raise DatasheetError(f"{path} is {size} bytes, over the {PLOT_LIMIT_BYTES} that a datasheet plot may take")
    return size


def channel_plot(tree, path, folder):
    from . import channel
    try:
        ladder = channel.write_ladder(folder / "package.spice", tree / "channel/package.toml")
        channel.plot(folder / "package.spice", ladder.line, folder / "ac", path)
    except (channel.ParameterError, RuntimeError) as error:
        raise DatasheetError(f"the channel plot failed: {error}") from None


# RUN

def gather(build):
    """Everything that the datasheet states, read and checked before anything is drawn or written."""
    if not build.is_dir():
        raise DatasheetError(f"there is no sign-off run in {build}: run `make test` first")
    report = read_report(build / "report.json")
    table = read_spec_table(build / "spec/table.md")
    values = read_values(build / "spec/values.csv")

    tree = run_tree(build)
    limits = tomllib.loads(read_text(tree / "signoff/dael.limits.toml"))
    config = tomllib.loads(read_text(tree / "signoff/dael.toml"))
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if STEP_CORNER not in corners or not set(EYE_CORNERS + (MODEL_CORNER,)) <= set(corners):
        raise DatasheetError(f"the limits' corners {corners} lack one that the datasheet shows")
    bench_folders(build, config, corners)
    rows = spec_rows(table, values, limits.get("spec", []), report)

    documents = {name: read_document(tree, name) for name in ("logic.md", "tx.md", "rx.md", "slicer.md", "ckrx.md", "wireload.md",
                                                               "lengths.md")}
    ports = lane_ports(read_text(tree / "spice/lane.spice"))
    if sorted(name for name, _ in ports) != sorted(LANE_PORTS):
        raise DatasheetError(f"the lane subcircuit's ports {[name for name, _ in ports]} are not those that the datasheet "
                             f"describes {list(LANE_PORTS)}")
    lanes = build / "spec/lane"
    steps = {"run": characterised_steps(read_json(lanes / STEP_CORNER / "characterise.json")), "decks": deck_steps(documents)}

    lane_power = []
    for corner in corners:
        log = lanes / corner / "command.log"
        figures = bench_figures(log)
        energy = figure(figures, "energy_pj_per_bit", log)
        lane_power.append((corner, energy, energy * 1e-12 / lane.UI * 1e3, figure(figures, "bits", log)))

    modified = [line for line in git(tree, "status", "--porcelain", "--untracked-files=no").splitlines()
                if not re.search(r"doc/(datasheet\.md|plots/datasheet_)", line)]
    leader, ready, follower_ready = trimmed_trace(build / "spec/logic/tt/runs/bringup.result.json")
    return {"build": build, "tree": tree, "report": report, "rows": rows, "corners": corners, "documents": documents,
            "ports": ports, "steps": steps, "lane_power": lane_power, "blocks": block_power(documents),
            "vdd": {corner["name"]: float(corner["vdd"]) for corner in limits["corner"]},
            "commit": git(tree, "rev-parse", "--short", "HEAD"), "head": git(ROOT, "rev-parse", "--short", "HEAD"),
            "modified": len(modified), "changed": inputs_changed(tree, report),
            "leader": leader, "ready": (ready, follower_ready), "pending": read_pending(tree / "signoff/pending")}


# PLOTS

def draw(run, scratch):
    """Every plot into scratch: ({file name: path}, the Plots section's lines)."""
    commit, build = run["commit"], run["build"]
    made, lines = {}, []

    name = "datasheet_channel_loss.png"
    made[name] = scratch / name
    channel_plot(run["tree"], made[name], scratch / "channel")
    lines += ["### Package channel", "", f"![Package channel loss and crosstalk](plots/{name})", "",
              "Victim loss, NEXT and FEXT of the package model (scikit-rf) and of the ngspice ladder written from the",
              f"same parameter file, that of commit {commit}. Drawn by `make datasheet` with dael.channel's plot. Source:",
              "the channel model, no transistors.", ""]

    lines += ["### Eyes at the slicer input", ""]
    for corner in EYE_CORNERS:
        folder = build / "spec/lane" / corner
        data, result, printed = redrawn_eye(folder, run["vdd"][corner])
        shown = {key: figure(printed, key, folder / "command.log")
                 for key in ("errors", "bits", "eye_height_mv", "eye_width_ui", "own_skew_ps", "code_zu", "code_zd",
                             "code_rc", "code_eg", "code_ph")}
        name = f"datasheet_eye_{corner}.png"
        made[name] = scratch / name
        lane.plot_eye(data, result, made[name], f"slicer input at {corner}, {shown['bits']:g} bits, sign-off run on {commit}")
        lines += [f"![Eye at {corner}](plots/{name})", "",
                  f"The sign-off lane bench at {corner} on commit {commit}, both ends sending PRBS7: {shown['errors']:g} errors",
                  f"in {shown['bits']:g} bits, {shown['eye_height_mv']:.1f} mV and {shown['eye_width_ui']:.3f} UI at an "
                  f"own-to-far phase of {shown['own_skew_ps']:.1f} ps,",
                  f"on the trained codes zu {shown['code_zu']:g}, zd {shown['code_zd']:g}, rc {shown['code_rc']:g}, "
                  f"eg {shown['code_eg']:g} and ph {shown['code_ph']:g}. Drawn by dael.lane's plot_eye from the",
                  "run's waveforms, which give the figures that the bench printed when measured again. Source:",
                  "transistors (schematic netlists).", ""]

    folder = build / "spec/model" / MODEL_CORNER
    log = folder / "command.log"
    model = bench_figures(log)
    lines += [f"### Statistical eye at {MODEL_CORNER}", ""]
    for kind in ("contour", "bathtub"):
        name = f"datasheet_{kind}_{MODEL_CORNER}.png"
        made[name] = scratch / name
        original = folder / "eye" / f"{kind}_{MODEL_CORNER}.png"
        if not original.is_file():
            raise DatasheetError(f"{original} is missing")
        shutil.copyfile(original, made[name])
        lines += [f"![Statistical eye, {kind} at {MODEL_CORNER}](plots/{name})", ""]
    lines += [f"Contour and bathtub of the sign-off model bench at {MODEL_CORNER} on commit {commit}, copied from its run folder.",
              f"The estimated eye at 1e-12 is {figure(model, 'est_height_mv', log):.1f} mV high and "
              f"{figure(model, 'est_width_ui', log):.3f} UI wide at the worst own-to-far",
              f"phase, {figure(model, 'worst_own_to_far_ps', log):.1f} ps, on the trained codes. Source: the model, "
              "an estimate with 0.5 mV rms noise",
              "and 1 ps rms random jitter.", ""]

    from . import train
    name = "datasheet_training_tt.png"
    made[name] = scratch / name
    leader = run["leader"]
    try:
        train.plot_trace({"leader": leader}, made[name],
                         f"training trace, leader, {len(leader['codes'])} lanes, sign-off logic bench on {commit}")
    except train.TrainError as error:
        raise DatasheetError(str(error)) from None
    lines += ["### Training", "", f"![Training trace](plots/{name})", "",
              f"Every code of the leader's {len(leader['codes'])} lanes against the cycle up to READY at cycle "
              f"{grouped(run['ready'][0])}, with the steps marked.",
              f"From the bring-up case of the sign-off logic bench on commit {commit}, drawn by dael.train's plot_trace.",
              "Source: the logic in Verilator against the model of the tt corner.", ""]

    lines += ["### Routed logic", ""]
    layout = run["tree"] / "doc/plots/flow_layout.png"
    if layout.is_file():
        checked_size(layout)
        tracked = subprocess.run(["git", "--no-optional-locks", "-C", str(run["tree"]), "ls-files", "--error-unmatch",
                                  "doc/plots/flow_layout.png"], capture_output=True).returncode == 0
        origin = (f"as committed in {git(run['tree'], 'log', '-1', '--format=%h', '--', 'doc/plots/flow_layout.png')}"
                  if tracked else "not committed")
        lines += ["![Routed logic](plots/flow_layout.png)", "",
                  f"The routed d2d that `make flow` drew in doc/plots/flow_layout.png, {origin}. Source: the routed logic."]
        print("datasheet: the routed logic's layout is doc/plots/flow_layout.png")
    else:
        lines += ["The routed logic's layout is not shown: no doc/plots/flow_layout.png from the flow stands in this tree."]
        print("datasheet: doc/plots/flow_layout.png is absent, so the datasheet shows no layout of the routed logic")
    return made, lines


# DOCUMENT

def grouped(count):
    return f"{int(count):,}".replace(",", " ")


def value_text(value):
    return "" if value is None else f"{value:.5g}"


def run_text(run):
    report = run["report"]
    lines = [f"Every figure of the results comes from one sign-off run (`signoff run signoff/dael.toml`, the end of",
             f"`make test`) in {run['build']}. It ran in a tree at commit {run['commit']}"
             + (f", which at make time held uncommitted changes to {run['modified']} tracked files." if run["modified"] else "."),
             f"Its report (version {report.get('version', 'not given')}) gives the verdict {report['verdict']}, "
             f"{'with' if report.get('release') else 'without'} a release."]
    missing, changed = run["changed"]
    if missing or changed:
        lines.append("Of the input files that the report hashed, "
                     + " and ".join(f"{', '.join(names)} {verb}" for names, verb in ((missing, "are missing"), (changed, "differ"))
                                    if names) + " in that tree now.")
    else:
        lines.append(f"The {len(report.get('inputs', {}))} input files that the report hashed match that tree.")
    lines.append(f"This page was written by `make datasheet` at commit {run['head']}.")
    return lines


def modes_text(run):
    logic = run["documents"]["logic.md"]
    lines = ["The mode is CTRL[1:0], and both ends must be set to modes that match.", ""]
    lines += markdown_table(*table_under(logic, "### Modes and mode changes", "mode (CTRL[1:0])"))
    lines += ["", "Bring-up starts with a write of CTRL.start. Each end calibrates its driver impedance first. Then each",
              "end in turn, the leader first, trains its coarse offset, the echo canceller (lag, phase, eg, rc), the",
              "fine offset and the slicer trims while the partner holds its driver at mid. After the first barrier",
              "both ends send PRBS7 while each scans ph, trims ckofs until the two slicers' crossings meet and centres",
              "ph. A PRBS check and a second barrier lead to READY, or to FAIL with a cause.", "",
              "In READY the user words pass (tx_ready, rx_valid) and link_ready is asserted. In the bring-up case of",
              f"the sign-off logic bench, sixteen lanes on the tt model, the leader reached READY at cycle {grouped(run['ready'][0])}",
              f"and the follower at cycle {grouped(run['ready'][1])}.", "",
              "With CTRL.recentre set, an end in READY asks for a window every INTERVAL x 64 cycles. In a window both",
              "ends send PRBS7, and each receiving end re-centres ph, steps ckofs by one code and re-centres the",
              "offset DAC. ph wraps by one UI near an end of its range, and the user word moves by one bit to keep",
              "its alignment. A mode change stops the step in progress, keeps the codes and re-runs only the steps",
              "that the new mode needs."]
    return lines


def ports_text(run):
    logic = run["documents"]["logic.md"]
    lines = ["### Logic (d2d)", ""] + markdown_table(*table_under(logic, "## Ports of d2d", "port"))
    lines += ["", "The sideband carries one level a flag.", ""] + markdown_table(*table_under(logic, "## Ports of d2d", "bit"))
    lines += ["", "### Analog lane, one end (subcircuit lane)", ""]
    lines += markdown_table(["port", "dir", "width", "meaning"],
                            [[name, LANE_PORTS[name][0], width, LANE_PORTS[name][1]] for name, width in run["ports"]])
    return lines


def codes_text(run):
    lines = [f"The characterisation that the sign-off lane bench ran at {STEP_CORNER} gives most steps, and the block decks",
             "of the documents named give the others.", ""]
    rows = []
    for name, width in run["ports"]:
        if name not in CODES:
            continue
        if name in run["steps"]["run"]:
            step, source = run["steps"]["run"][name], f"characterisation, sign-off lane bench at {STEP_CORNER}"
        elif name in run["steps"]["decks"]:
            step, source = run["steps"]["decks"][name]
        else:
            step, source = "", ""
        rows.append([name, width + (1 if name in SIGNS else 0), code_range(name, width), step, source])
    return lines + markdown_table(["code", "bits", "range", f"step at {STEP_CORNER}", "from"], rows)


def results_text(run):
    lines = ["Each row of the specification as the sign-off run judged it. The last column gives what the figure",
             "comes from, as the row states it. A row with one corner is held at that corner alone.", ""]
    table = []
    for row in run["rows"]:
        worst = "" if row["worst"] is None else f"{row['worst']:.5g} at {row['where']}"
        source = row["source"] or "not stated" + (f" ({', '.join(row['netlists'])} netlist)" if row["netlists"] else "")
        table.append([row["name"], row["what"], f"{row['limit']} {row['unit']}".strip()]
                     + [value_text(row["values"].get(corner)) for corner in run["corners"]]
                     + [worst, row["status"], source])
    lines += markdown_table(["row", "what", "limit"] + run["corners"] + ["worst", "status", "from"], table)
    if any(row["worst"] is None for row in run["rows"]):
        lines += ["", "A row without a figure stands under Pending with the run's reason."]
    faults = run["report"]["checks"].get("faults", {}).get("items", [])
    if faults:
        lines += ["", "Planted faults, each a patch on a copy of the tree that the run built and ran:", ""]
        lines += markdown_table(["fault", "status", "result"], [[item["name"], item.get("status", ""), item.get("text", "")]
                                                                for item in faults])
    return lines


def power_text(run):
    lines = ["No run splits the lane's power by block. The lane bench measures the mean power of the lane's one vdd",
             "source over its checked bits, the transmitter, receive chain and clock receiver together. The totals",
             "below are that power (the energy per bit times 16 Gb/s) from the lane bench of the sign-off run.", ""]
    lines += markdown_table(["corner", "energy", "power", "bits"],
                            [[corner, f"{energy:.4f} pJ/bit", f"{power:.2f} mW", f"{bits:g}"]
                             for corner, energy, power, bits in run["lane_power"]])
    lines += ["", f"Each block's own design deck at {STEP_CORNER} measures the block alone, on its own bench and loads. These",
              "figures come from the documents named, not from the sign-off run, and they are no split of the lane.", ""]
    lines += markdown_table(["block", f"power at {STEP_CORNER}", "deck", "document"],
                            [[block, f"{value:.3g} mW", deck, citation] for block, value, deck, citation, _ in run["blocks"]])
    total = sum(value * count for _, value, _, _, count in run["blocks"])
    whole = next(power for corner, _, power, _ in run["lane_power"] if corner == STEP_CORNER)
    lines += ["", f"The blocks sum to {total:.2f} mW, counting the transmitter by its total, the slicer twice and the offset",
              f"DAC at its bias alone, against {whole:.2f} mW for the whole lane at {STEP_CORNER}."]
    return lines


def wireload_text(run):
    document, heading = run["documents"]["wireload.md"], "## Result"
    body = section(document["text"], heading, document["path"])
    first_table = next((index for index, line in enumerate(body) if line.startswith("|")), 0)
    match = re.match(r"(.+?\.)(\s|$)", " ".join(line.strip() for line in body[:first_table] if line.strip()))
    if not match:
        raise DatasheetError(f"{document['path']}, '{heading}': no sentence before the table names the run")
    header, table = table_under(document, heading, "row")
    sources = {row["name"]: row["source"] or "not stated" for row in run["rows"]}
    found = []
    for row in table:
        name = row[0].replace("(stretch)", "").strip()
        if name not in sources:
            raise DatasheetError(f"{document['path']}, '{heading}': '{row[0]}' is no row of the specification")
        found.append(row + [sources[name]])
    lines = [f"Each row's figure and its margin to the limit with every wire load at 1x and at 2x, from",
             f"{cited(document, heading)}. Its run: {match[1]}", ""]
    return lines + markdown_table(header + ["from"], found)


LENGTHS_PLOT = "plots/lengths_margin.png"


def lengths_text(run):
    """The margin scan over package lengths, as doc/lengths.md records it, and its plot."""
    document, heading = run["documents"]["lengths.md"], "## Result"
    body = section(document["text"], heading, document["path"])
    first_table = next((index for index, line in enumerate(body) if line.startswith("|")), 0)
    match = re.match(r"(.+?\.)(\s|$)", " ".join(line.strip() for line in body[:first_table] if line.strip()))
    if not match:
        raise DatasheetError(f"{document['path']}, '{heading}': no sentence before the table names the run")
    header, rows = table_under(document, heading, "length")
    plot = run["tree"] / "doc" / LENGTHS_PLOT
    if not plot.is_file():
        raise DatasheetError(f"{plot} is missing: make lengths draws it")
    checked_size(plot)
    lines = ["Estimated eye height and width at 1e-12 over the package length, the loss scaled with length, from",
             f"{cited(document, heading)}. Its run: {match[1]}", ""]
    lines += markdown_table(header, rows)
    lines += ["", f"![Margin over package length]({LENGTHS_PLOT})", "",
              "Source: the model, an estimate with 0.5 mV rms noise and 1 ps rms random jitter."]
    return lines


def pending_text(run):
    unmet = [row for row in run["rows"] if not row["status"].startswith("met")]
    lines = ["Rows that this sign-off run did not meet:", ""]
    lines += markdown_table(["row", "status", "the run", "pending reason"],
                            [[row["name"], row["status"], row["text"], row["pending"] or ""] for row in unmet])
    lines += ["", "The pending list of the tree (signoff/pending), which CI prints, follows.", ""]
    for heading, entries in run["pending"]:
        lines += [f"### {heading}", ""] + markdown_table(["item", "reason"], entries) + [""]
    return lines[:-1]


INTRODUCTION = """\
Dael is a simultaneous bidirectional die-to-die lane for chiplets on an organic package. Each package
wire carries 16 Gb/s NRZ in both directions at once, on ASAP7 low-threshold FinFETs at 0.70 V. The
transmitter is a half-rate 2:1 mux into a segmented 50 ohm SST driver with impedance calibration. A
quarter-scale replica of the driver feeds a pseudo-differential inverter hybrid, which subtracts the own
signal at the pad, so the receiver sees the far end's data. An offset DAC and a second inverter stage
follow, and two StrongARM slicers sample at half rate on the far die's 8 GHz forwarded clock, which
arrives on its own wire and is delayed by a trained phase code. The bring-up logic (d2d) trains the
driver impedance, the echo canceller, the offsets and the sampling phase of sixteen lanes, in step with
the partner die over an eight-flag sideband.

This is a pre-layout design on predictive models. One end's data bit and its forwarded-clock receiver
are transistor circuits (schematic netlists with junction areas and estimated wire loads), and sixteen
lanes are logic and a statistical model fed by block simulations of the same corner. Nothing analog is
drawn."""


def render(run, plots):
    logic = run["documents"]["logic.md"]
    sections = [("Sign-off run", run_text(run)), ("Modes", modes_text(run)), ("Ports", ports_text(run)),
                ("Codes", codes_text(run)), ("Registers", markdown_table(*table_under(logic, "## Registers", "addr"))),
                ("FAIL causes", ["CAUSE[4:0] holds the cause of a FAIL and CAUSE[11:8] the first failing lane.", ""]
                 + markdown_table(*table_under(logic, "## Causes", "code"))),
                ("Results", results_text(run)), ("Power", power_text(run)), ("Plots", plots),
                ("Doubled wire loads", wireload_text(run)), ("Package length", lengths_text(run)),
                ("Pending", pending_text(run))]
    lines = ["<!-- Generated by dael/datasheet.py (make datasheet) from a sign-off run: edit the generator, not this file. -->",
             "# Dael datasheet", "", INTRODUCTION]
    for heading, body in sections:
        lines += ["", f"## {heading}", ""] + body
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.datasheet", description=__doc__)
    parser.add_argument("--build", default=str(BUILD), help="the sign-off run's folder (build/signoff/dael)")
    parser.add_argument("--out", default=str(OUT), help="the datasheet; its plots go to plots/ beside it")
    arguments = parser.parse_args(argv)
    build, out = Path(arguments.build).resolve(), Path(arguments.out).resolve()
    plots_folder = out.parent / "plots"

    try:
        run = gather(build)
        with tempfile.TemporaryDirectory(prefix="datasheet-") as scratch:
            made, plots = draw(run, Path(scratch))
            sizes = {name: checked_size(path) for name, path in made.items()}
            text = render(run, plots)
            plots_folder.mkdir(parents=True, exist_ok=True)
            for name, path in made.items():
                shutil.copyfile(path, plots_folder / name)
        partial = out.with_name(out.name + ".part")
        partial.write_text(text)
        partial.replace(out)
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1

    print(f"wrote {out}")
    for name, size in sizes.items():
        print(f"wrote {plots_folder / name} ({size // 1000} kB)")
    print(f"run: {build}, commit {run['commit']}, verdict {run['report']['verdict']}")
    for row in run["rows"]:
        worst = "no figure" if row["worst"] is None else f"{row['worst']:g} {row['unit']} at {row['where']}"
        print(f"{row['name']}: {worst}, {row['status']}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
