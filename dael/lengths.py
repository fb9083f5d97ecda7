import argparse
import copy
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

from . import channel, lane_model, pulses as pulse_module, stateye

LENGTHS_MM = tuple(range(16, 25))
RECORD_SLACK_UI = 2  # room at the end of each pulse for the longest package's extra delay


# THE MODEL AT ANOTHER PACKAGE LENGTH
# The characterisation holds the package at its own length. The same line cut to length L changes each path by
# P(f) = exp(-gamma(f) (L - L0)) once through the line: the far data and the forwarded clock pass it once, the
# echo's round trip off the far end twice. The echo is the near end's own until its round trip arrives, 2 L0 tau
# after its main cursor; a raised cosine over the UI before (less half a UI) hands it to the reflection w(t).
#
#   far_L(t)  = IFFT( FAR(f) P(f) )
#   echo_L(t) = (1 - w(t)) echo(t) + IFFT( FFT(w echo)(f) P(f)^2 )
#   delay_L(ph) = delay(ph) + (L - L0) tau,   tau the line's delay a mm at the reference frequency
#
# NEXT and FEXT come from the coupled lines at L (pulses.build).

def through(pulse, dt_ps, gamma_per_m, change_m, passes, length):
    """pulse after passes more passes through change_m of line, on length samples."""
    size = 2 ** math.ceil(math.log2(2 * max(len(pulse), length)))
    frequency = np.fft.rfftfreq(size, dt_ps * 1e-12)
    factor = np.exp(-passes * gamma_per_m(frequency) * change_m)
    moved = np.fft.irfft(np.fft.rfft(pulse, size) * factor, size)[:length]
    if not np.all(np.isfinite(moved)):
        raise lane_model.ParamsError("the pulse moved to the new package length is not finite")
    return moved


def round_trip_weight(times_ps, arrival_ps, ui_ps):
    """0 before the UI and a half that precede the round trip's arrival, 1 from half a UI before it, a raised cosine
    between."""
    phase = np.clip((times_ps - (arrival_ps - 1.5 * ui_ps)) / ui_ps, 0.0, 1.0)
    return 0.5 - 0.5 * np.cos(np.pi * phase)


def at_length(params, length_mm):
    """The characterisation of params moved from its package length to length_mm (loss scaled with length)."""
    lane_model.check_params(params)
    if not length_mm > 0:
        raise lane_model.ParamsError(f"a package length must be positive, not {length_mm}")
    base_mm = params["package_mm"]
    line = channel.build_line(channel.read_parameters())
    if not math.isclose(1e3 * line.parameters.length, base_mm, rel_tol=1e-9):
        raise lane_model.ParamsError(f"the characterisation is of a {base_mm} mm package, the channel file of "
                                     f"{1e3 * line.parameters.length:g} mm: characterise again")
    change_m = (length_mm - base_mm) * 1e-3
    gamma = lambda frequency: channel.propagation(line, frequency)
    ui, dt = params["ui_ps"], params["dt_ps"]
    moved = copy.deepcopy(params)

    far = {key: np.asarray(value, float) for key, value in params["far_pulse"].items()}
    length = max(len(value) for value in far.values()) + int(round(RECORD_SLACK_UI * ui / dt))
    for key, value in far.items():
        moved["far_pulse"][key] = through(value, dt, gamma, change_m, 1, length).tolist()
        moved["far_gain"][key] = float(np.max(moved["far_pulse"][key]))

    tau_ps = 1e12 * line.parameters.delay * 1e-3
    table = params["echo_pulse"]
    pulses = np.asarray(table["pulse"], float)
    length = pulses.shape[-1] + int(round(RECORD_SLACK_UI * ui / dt))
    times = np.arange(pulses.shape[-1]) * dt
    rows = []
    for row in pulses:
        out = []
        for rc, echo in zip(table["rc"], row):
            weight = round_trip_weight(times, pulse_module.echo_main_ps(params, rc) + 2 * base_mm * tau_ps, ui)
            near = np.pad((1 - weight) * echo, (0, length - len(echo)))
            out.append((near + through(weight * echo, dt, gamma, change_m, 2, length)).tolist())
        rows.append(out)
    moved["echo_pulse"]["pulse"] = rows

    moved["clock"]["delay_ps"] = [delay + (length_mm - base_mm) * tau_ps for delay in params["clock"]["delay_ps"]]
    moved["package_mm"] = float(length_mm)
    return lane_model.check_params(moved)


# SWEEP
# One characterisation a corner, then at each length: train one unseeded lane, and its statistical eye over the
# own-to-far phase.

def length_row(params, length_mm, workdir, phases=stateye.PHASES, shift_ps=0.0):
    """One lane trained on the model at length_mm, its clock path shift_ps slower at every ph, and its worst eye."""
    from . import model_bench
    at = at_length(params, length_mm)
    at["clock"]["delay_ps"] = [delay + shift_ps for delay in at["clock"]["delay_ps"]]
    try:
        codes = model_bench.train_unseeded(at, 0.0, workdir)
    except stateye.EyeError as error:
        return {"length_mm": length_mm, "shift_ps": shift_ps, "state": "FAIL", "cause": str(error)}
    lane_pulses = pulse_module.build(at, codes)
    instants, thresholds = stateye.lane_setting(at, codes)
    _, worst = stateye.sweep(lane_pulses, instants, thresholds, phases=phases)
    return {"length_mm": length_mm, "shift_ps": shift_ps, "state": "READY", "codes": codes, "est_height_mv": 1e3 * worst.height_v,
            "est_width_ui": worst.width_ui, "worst_own_to_far_ps": worst.own_to_far_ps,
            "placement": {slicer: stateye.placement(worst, slicer) for slicer in worst.instants_ps}}


HEIGHT_CORNER, LEAST_HEIGHT_MV = "ss", 40.0  # the specification's eye height at the slow corner


def verdicts(tables):
    """Failures of the sweep: a length that did not reach READY, or an eye under LEAST_HEIGHT_MV at HEIGHT_CORNER."""
    failures = []
    for corner, rows in tables.items():
        for row in rows:
            if row["state"] != "READY":
                failures.append(f"{corner} {row['length_mm']:g} mm: {row['state']} ({row.get('cause')})")
            elif corner == HEIGHT_CORNER and not row["est_height_mv"] >= LEAST_HEIGHT_MV:
                failures.append(f"{corner} {row['length_mm']:g} mm: {row['est_height_mv']:.1f} mV under {LEAST_HEIGHT_MV:g} mV")
    return failures


def table(tables):
    """Markdown rows: length, then height and width at each corner."""
    corners = list(tables)
    lengths = sorted({row["length_mm"] for rows in tables.values() for row in rows})
    header = ["length"] + [f"{corner} {kind}" for corner in corners for kind in ("height", "width")]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for length in lengths:
        cells = [f"{length:g} mm"]
        for corner in corners:
            row = next((row for row in tables[corner] if row["length_mm"] == length), None)
            if row is None or row["state"] != "READY":
                cells += [row["state"] if row else "not run", ""]
            else:
                cells += [f"{row['est_height_mv']:.1f} mV", f"{row['est_width_ui']:.3f} UI"]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.0), dpi=100, sharex=True)
    for corner, table in rows.items():
        lengths = [row["length_mm"] for row in table]
        upper.plot(lengths, [row.get("est_height_mv", 0.0) for row in table], "o-", label=corner)
        lower.plot(lengths, [row.get("est_width_ui", 0.0) for row in table], "o-", label=corner)
    upper.axhline(40, color="grey", linewidth=0.8)
    lower.axhline(0.25, color="grey", linewidth=0.8)
    upper.set_ylabel("est. height at 1e-12 (mV)")
    lower.set_ylabel("est. width at 1e-12 (UI)")
    lower.set_xlabel("package length (mm), loss scaled with length")
    upper.set_title(title, fontsize=8)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_rows(path):
    try:
        sweep = json.loads(Path(path).read_text())
        return sweep["corner"], sweep["rows"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise lane_model.ParamsError(f"{path} holds no sweep: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.lengths",
                                     description="Train and the statistical eye of one lane over package lengths.")
    commands = parser.add_subparsers(dest="command", required=True)
    sweep = commands.add_parser("sweep", help="one corner over the lengths")
    sweep.add_argument("--corner", required=True)
    sweep.add_argument("--params", required=True, help="the corner's characterisation JSON")
    sweep.add_argument("--lengths", type=float, nargs="+", default=list(LENGTHS_MM))
    sweep.add_argument("--phases", type=int, default=stateye.PHASES, help="own-to-far phases over one UI; 1 takes 0 alone")
    sweep.add_argument("--shifts-ps", type=float, nargs="+", default=[0.0],
                       help="the clock path made this much slower at every ph, to move the eye through the range of ph")
    sweep.add_argument("--json", required=True, help="write the rows here")
    sweep.add_argument("--workdir", help="folder for the Verilator build and the runs (default beside --json)")
    report = commands.add_parser("report", help="the table and the margin plot of the corners' sweeps")
    report.add_argument("sweeps", nargs="+", help="the sweeps' JSON files")
    report.add_argument("--table", required=True)
    report.add_argument("--plot", required=True)
    report.add_argument("--title", default="python3 -m dael.lengths")
    arguments = parser.parse_args(argv)
    if arguments.command == "report":
        return report_command(arguments)

    try:
        params = lane_model.read_params(arguments.params)
        if params.get("corner") != arguments.corner:
            raise lane_model.ParamsError(f"{arguments.params} is of corner {params.get('corner')}, not {arguments.corner}")
        workdir = Path(arguments.workdir or Path(arguments.json).parent / f"train_{arguments.corner}")
        rows = []
        for length in arguments.lengths:
            for shift in arguments.shifts_ps:
                row = length_row(params, length, workdir, arguments.phases, shift)
                rows.append(row)
                shown = (f"{row['est_height_mv']:.1f} mV {row['est_width_ui']:.3f} UI ph {row['codes']['ph']}, instants at "
                         + " and ".join(f"{value:.2f}" for value in row["placement"].values()) + " of the eye"
                         if row["state"] == "READY" else row["cause"])
                print(f"{arguments.corner} {length:g} mm, clock {shift:+g} ps: {row['state']} {shown}", flush=True)
    except (stateye.EyeError, lane_model.ParamsError, channel.ParameterError) as error:
        print(f"lengths failed: {error}", file=sys.stderr)
        return 1
    Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
    # a length that failed is a result: the report gives the verdict once every corner is in
    Path(arguments.json).write_text(json.dumps({"corner": arguments.corner, "rows": rows, "cpu_s": round(cpu_seconds(), 1)}, indent=1))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


def report_command(arguments):
    try:
        tables = dict(read_rows(path) for path in arguments.sweeps)
    except lane_model.ParamsError as error:
        print(f"lengths failed: {error}", file=sys.stderr)
        return 1
    lines = table(tables)
    Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.table).write_text("\n".join(lines) + "\n")
    plot(tables, arguments.plot, arguments.title)
    print("\n".join(lines))
    failures = verdicts(tables)
    for failure in failures:
        print(f"failed: {failure}")
    print(f"failures = {len(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
