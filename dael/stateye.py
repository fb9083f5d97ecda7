import argparse
import json
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.special import ndtr

from . import lane_model, pulses as pulse_module

ROOT = Path(__file__).resolve().parent.parent
TARGET_BER = 1e-12
LEVEL_STEP_V = 25e-6  # densities
MAP_STEP_V = 0.1e-3  # BER map; edges are interpolated in log BER
TIME_STEP_PS = 0.25  # the reported eye; the Gaussian tail of the jitter needs it under a third of 1 ps
SWEEP_STEP_PS = 0.5  # eyes that only rank the phases
SMALLEST_CURSOR_V = 1e-7
PHASES = 16
WINDOW_UI = 0.75  # either side of the eye's middle
IMPAIRMENTS = ("far_isi", "chain", "residual_echo", "reflection", "next", "fext", "offset")
CONTOURS = (-15, -12, -9, -6, -3)


class EyeError(Exception):
    """The statistical eye can't be made from its inputs."""


# SOURCES
# A source adds sum_m b_m p(t - launch - m UI) to the slicer input, with independent bits b_m = +-1/2 and
# count independent copies (the two neighbours). The far data's bit 0 is the one decided: its cursor is the main
# cursor and the rest are ISI.

@dataclass
class Source:
    pulse: np.ndarray
    launch_ps: float = 0.0
    count: int = 1
    skip_main: bool = False


def cursors(source, t_ps, ui_ps, dt_ps):
    record = len(source.pulse) * dt_ps
    bits = np.arange(math.floor((t_ps - source.launch_ps - record) / ui_ps), math.floor((t_ps - source.launch_ps) / ui_ps) + 1)
    values = lane_model.pulse_at(source.pulse, dt_ps, t_ps - source.launch_ps - bits * ui_ps)
    if source.skip_main:
        values = values[bits != 0]
    return np.tile(values, source.count)


def lane_sources(pulses, own_to_far_ps, parts=None):
    """Sources at an own-to-far phase: every impairment (parts None), or the named ones alone."""
    own = own_to_far_ps
    table = {
        "far_isi": Source(pulses.far_channel, 0.0, 1, True),
        "chain": Source(pulses.far - pulses.far_channel, 0.0, 1, True),
        "residual_echo": Source(pulses.residual, own),
        "reflection": Source(pulses.reflection, own),
        "next": Source(pulses.next, own, 2),
        "fext": Source(pulses.fext, 0.0, 2),
    }
    if parts is None:
        return [Source(pulses.far, 0.0, 1, True)] + [table[name] for name in ("residual_echo", "reflection", "next", "fext")]
    return [table[name] for name in parts]


# DISTRIBUTIONS
# The ISI density is built by convolving each cursor's two-point density, (d(v - c/2) + d(v + c/2)) / 2, on a
# level grid, smallest cursor first so that the support stays short until the last few. A cursor that falls
# between levels is split linearly between them, which keeps its mean.

class Density:
    """Probabilities on levels first_v + i step_v; smear_v2 is the variance that splitting cursors added."""

    def __init__(self, probability, first_v, step_v, smear_v2=0.0):
        self.probability, self.first_v, self.step_v, self.smear_v2 = probability, first_v, step_v, smear_v2

    @property
    def levels_v(self):
        return self.first_v + np.arange(len(self.probability)) * self.step_v


def isi_density(values, step_v=LEVEL_STEP_V):
    probability, first, smear = np.ones(1), 0, 0.0
    for value in sorted(np.abs(values[np.abs(values) > SMALLEST_CURSOR_V])):
        half = value / 2 / step_v
        whole = math.floor(half)
        fraction = half - whole
        size = len(probability)
        pad = whole + 1
        out = np.zeros(size + 2 * pad)
        for shift, weight in ((whole, 1 - fraction), (whole + 1, fraction), (-whole, 1 - fraction), (-whole - 1, fraction)):
            out[pad + shift:pad + shift + size] += 0.5 * weight * probability
        probability, first = out, first - pad
        smear += fraction * (1 - fraction) * step_v ** 2
    return Density(probability, first * step_v, step_v, smear)


def with_noise(density, sigma_v):
    """The density plus Gaussian noise, less the variance that splitting cursors already added."""
    sigma_v = math.sqrt(max(sigma_v ** 2 - density.smear_v2, 0.0))
    if sigma_v == 0:
        return density
    step = density.step_v
    reach = math.ceil(9 * sigma_v / step)
    edges = (np.arange(-reach, reach + 2) - 0.5) * step
    kernel = np.diff(ndtr(edges / sigma_v))
    return Density(np.convolve(density.probability, kernel), density.first_v - reach * step, step)


def error_rates(density, main_v, levels_v):
    """BER of a slicer whose threshold is each level: (P(X < y - c0/2) + P(X > y + c0/2)) / 2.

    Both tails are summed from their own end, so that 1e-12 is not lost under 1 - CDF.
    """
    probability, grid = density.probability, density.levels_v
    below = np.cumsum(probability) - probability / 2
    above = np.cumsum(probability[::-1])[::-1] - probability / 2
    return 0.5 * (np.interp(levels_v - main_v / 2, grid, below, left=0.0, right=1.0)
                  + np.interp(levels_v + main_v / 2, grid, above, left=1.0, right=0.0))


def jittered(rates, sigma_ps, step_ps):
    """Each level's BER against time, averaged over a Gaussian sampling instant."""
    if sigma_ps <= 0:
        return rates
    reach = math.ceil(9 * sigma_ps / step_ps)
    offsets = np.arange(-reach, reach + 1) * step_ps
    kernel = np.exp(-0.5 * (offsets / sigma_ps) ** 2)
    kernel /= kernel.sum()
    padded = np.pad(rates, ((reach, reach), (0, 0)), mode="edge")
    out = np.zeros_like(rates)
    for index, weight in enumerate(kernel):
        out += weight * padded[index:index + len(rates)]
    return out


# EYE

@dataclass
class Eye:
    ui_ps: float
    times_ps: np.ndarray
    levels_v: np.ndarray
    ber: np.ndarray  # time, level
    instants_ps: dict = field(default_factory=dict)  # slicer: instant inside the window
    thresholds_v: dict = field(default_factory=dict)
    heights_v: dict = field(default_factory=dict)
    widths_ui: dict = field(default_factory=dict)
    height_v: float = 0.0
    width_ui: float = 0.0
    own_to_far_ps: float = 0.0

    def bathtub(self, threshold_v):
        """log10 BER against time at one threshold."""
        column = np.array([np.interp(threshold_v, self.levels_v, row) for row in self.ber])
        return np.log10(np.maximum(column, 1e-300))

    def column(self, instant_ps):
        """log10 BER against level at one instant."""
        row = np.array([np.interp(instant_ps, self.times_ps, column) for column in self.ber.T])
        return np.log10(np.maximum(row, 1e-300))


def open_span(axis, log_ber, target=TARGET_BER, around=None):
    """Width, left and right edge of the stretch of axis where log_ber < log10(target) that holds the best point
    (or the point nearest around). Edges are interpolated in log BER; a shut eye gives (0, nan, nan)."""
    limit = math.log10(target)
    index = int(np.argmin(log_ber)) if around is None else int(np.argmin(np.abs(axis - around)))
    if log_ber[index] >= limit:
        return 0.0, float("nan"), float("nan")
    left = index
    while left > 0 and log_ber[left - 1] < limit:
        left -= 1
    right = index
    while right < len(axis) - 1 and log_ber[right + 1] < limit:
        right += 1

    def crossing(inside, outside):
        if outside < 0 or outside >= len(axis):
            return axis[inside]
        fraction = (limit - log_ber[inside]) / (log_ber[outside] - log_ber[inside])
        return axis[inside] + fraction * (axis[outside] - axis[inside])

    low, high = crossing(left, left - 1), crossing(right, right + 1)
    return float(high - low), float(low), float(high)


def placement(eye, slicer):
    """Where the slicer's instant sits in its eye at 1e-12 along time: 0 at the left edge, 1 at the right, nan when
    the eye is shut there."""
    _, left, right = open_span(eye.times_ps, eye.bathtub(eye.thresholds_v[slicer]), around=eye.instants_ps[slicer])
    if not right > left:
        return float("nan")
    return float((eye.instants_ps[slicer] - left) / (right - left))


def window(pulses, step_ps):
    """Sampling times 0.75 UI either side of the middle of the far pulse's span above half its peak."""
    above = np.nonzero(pulses.far >= pulses.far.max() / 2)[0]
    centre = (above[0] + above[-1]) / 2 * pulses.dt_ps
    count = int(round(WINDOW_UI * pulses.ui_ps / step_ps))
    return centre + np.arange(-count, count + 1) * step_ps


def eye_map(pulses, sources, noise_v_rms, rj_ps_rms, step_ps=TIME_STEP_PS):
    """BER over sampling time and threshold, far bit 0 decided."""
    times_ps = window(pulses, step_ps)
    ui, dt = pulses.ui_ps, pulses.dt_ps
    mains = lane_model.pulse_at(pulses.far, dt, times_ps)
    values = [np.concatenate([cursors(source, t, ui, dt) for source in sources] or [np.zeros(0)]) for t in times_ps]
    span = (np.abs(mains).max() + max(np.abs(row).sum() for row in values)) / 2 + 10 * noise_v_rms
    half = math.ceil(span / MAP_STEP_V)
    levels = np.arange(-half, half + 1) * MAP_STEP_V
    ber = np.empty((len(times_ps), len(levels)))
    for row, t in enumerate(times_ps):
        ber[row] = error_rates(with_noise(isi_density(values[row]), noise_v_rms), mains[row], levels)
    return Eye(ui_ps=ui, times_ps=times_ps, levels_v=levels, ber=jittered(ber, rj_ps_rms, step_ps))


def measure(eye, instants_ps, thresholds_v):
    """Height at each slicer's instant and width at its threshold; the eye's figures are the worst slicer's."""
    ui = eye.ui_ps
    centre = (eye.times_ps[0] + eye.times_ps[-1]) / 2
    for slicer, instant in instants_ps.items():
        inside = instant - round((instant - centre) / ui) * ui
        eye.instants_ps[slicer] = inside
        eye.thresholds_v[slicer] = thresholds_v[slicer]
        eye.heights_v[slicer] = open_span(eye.levels_v, eye.column(inside), around=thresholds_v[slicer])[0]
        eye.widths_ui[slicer] = open_span(eye.times_ps, eye.bathtub(thresholds_v[slicer]))[0] / ui
    eye.height_v = min(eye.heights_v.values())
    eye.width_ui = min(eye.widths_ui.values())
    return eye


def lane_setting(params, codes):
    """The trained unseeded lane's sampling instants (ps from the far bit's edge start) and thresholds (V at the
    slicer input) for the even and odd slicer."""
    even = float(lane_model.even_delay_ps(params, codes["ph"], codes["ckofs"], codes["ckofs_s"]))
    odd = even + params["ui_ps"] + float(lane_model.odd_skew_ps(params, codes["ckofs"], codes["ckofs_s"]))
    shift = params["mid_offset_v"] + float(lane_model.ofsdac_shift_v(params, codes["ofs"], codes["ofs_s"]))
    return ({"even": even, "odd": odd},
            {"even": float(lane_model.trim_shift_v(params, codes["trim_even"])) - shift,
             "odd": float(lane_model.trim_shift_v(params, codes["trim_odd"])) - shift})


def statistical_eye(pulses, own_to_far_ps, instants_ps, thresholds_v, parts=None,
                    noise_v_rms=lane_model.NOISE_V_RMS, rj_ps_rms=lane_model.RJ_PS_RMS, step_ps=TIME_STEP_PS):
    eye = eye_map(pulses, lane_sources(pulses, own_to_far_ps, parts), noise_v_rms, rj_ps_rms, step_ps)
    eye.own_to_far_ps = own_to_far_ps
    return measure(eye, instants_ps, thresholds_v)


# PHASE SWEEP AND BUDGET

def worst(eyes):
    """The eye with the smallest height, then the smallest width."""
    if not eyes:
        raise EyeError("no eye to choose from")
    return min(eyes, key=lambda eye: (eye.height_v, eye.width_ui))


def sweep(pulses, instants_ps, thresholds_v, start_ps=0.0, phases=PHASES, **options):
    """Eyes at own-to-far phases spread over one UI from start_ps (coarse), and the worst of them (fine)."""
    eyes = [statistical_eye(pulses, start_ps + pulses.ui_ps * index / phases, instants_ps, thresholds_v,
                            step_ps=SWEEP_STEP_PS, **options) for index in range(phases)]
    phase = worst(eyes).own_to_far_ps
    return eyes, statistical_eye(pulses, phase, instants_ps, thresholds_v, **options)


def closures(pulses, own_to_far_ps, instants_ps, thresholds_v, **options):
    """Eye height lost to each impairment alone, against the far main cursor alone (V)."""
    options.setdefault("step_ps", SWEEP_STEP_PS)
    height = lambda parts: statistical_eye(pulses, own_to_far_ps, instants_ps, thresholds_v, parts=parts, **options).height_v
    alone = height(())
    result = {name: alone - height((name,)) for name in IMPAIRMENTS if name != "offset"}
    result["offset"] = 2 * max(abs(value) for value in thresholds_v.values())
    return result


# PLOTS

def plot_contour(eye, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    log_ber = np.log10(np.maximum(eye.ber, 1e-300)).T
    shown = axes.contour(eye.times_ps, 1e3 * eye.levels_v, log_ber, levels=list(CONTOURS), cmap="viridis")
    inside = eye.levels_v[np.min(log_ber, axis=1) < CONTOURS[-1]]
    if inside.size:
        reach = 1.3e3 * np.abs(inside).max()
        axes.set_ylim(-reach, reach)
    axes.clabel(shown, fmt=lambda level: f"1e{level:.0f}", fontsize=7)
    for slicer, instant in eye.instants_ps.items():
        axes.plot(instant, 1e3 * eye.thresholds_v[slicer], "x", color="black")
        axes.annotate(slicer, (instant, 1e3 * eye.thresholds_v[slicer]), xytext=(4, 4), textcoords="offset points", fontsize=7)
    axes.set_xlabel("sampling instant from the far source edge (ps)")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_bathtub(eye, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    for slicer, threshold in eye.thresholds_v.items():
        axes.plot(eye.times_ps, eye.bathtub(threshold), label=f"{slicer} slicer, threshold {1e3 * threshold:.1f} mV")
    axes.axhline(math.log10(TARGET_BER), color="grey", linewidth=0.8)
    axes.set_ylim(-18, 0)
    axes.set_xlabel("sampling instant from the far source edge (ps)")
    axes.set_ylabel("log10 BER (estimate)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# COMMAND LINE

def corner_names():
    limits = tomllib.loads((ROOT / "signoff/dael.limits.toml").read_text())
    return [corner["name"] for corner in limits["corner"]]


def read_codes(path, lane=0):
    """One lane's codes from the training's JSON (its result, or a list of code dicts, or one dict)."""
    path = Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise EyeError(f"cannot read the trained codes {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise EyeError(f"{path} is not valid JSON: {error}") from error
    if isinstance(table, dict) and "codes" in table:
        if table.get("state", "READY") != "READY":
            raise EyeError(f"{path}: training ended in {table.get('state')} ({table.get('cause')}), so there are no trained codes")
        table = table["codes"]
    if isinstance(table, list):
        if not 0 <= lane < len(table):
            raise EyeError(f"{path} holds {len(table)} lanes, not lane {lane}")
        table = table[lane]
    if not isinstance(table, dict):
        raise EyeError(f"{path} holds no code table")
    try:
        codes = lane_model.check_codes(table, 1)
    except (KeyError, ValueError, TypeError) as error:
        raise EyeError(f"{path}: {error}") from None
    return {key: int(value[0]) for key, value in codes.items()}


def report(eye, budget):
    rows = [f"est_width_ui = {eye.width_ui:.4f}", f"est_height_mv = {1e3 * eye.height_v:.2f}",
            f"worst_own_to_far_ps = {eye.own_to_far_ps:.2f}"]
    rows += [f"closure_{name}_mv = {1e3 * budget[name]:.2f}" for name in IMPAIRMENTS]
    return rows


def run(params, codes, corner, out, start_ps=0.0, phases=PHASES):
    """Sweep, budget at the worst phase and plots; returns the printed rows."""
    lane_pulses = pulse_module.build(params, codes)
    instants, thresholds = lane_setting(params, codes)
    eyes, worst_eye = sweep(lane_pulses, instants, thresholds, start_ps, phases)
    budget = closures(lane_pulses, worst_eye.own_to_far_ps, instants, thresholds)
    if out is not None:
        out = Path(out)
        out.mkdir(parents=True, exist_ok=True)
        title = (f"{corner}, estimate: own-to-far {worst_eye.own_to_far_ps:.1f} ps (worst), "
                 f"{1e3 * lane_model.NOISE_V_RMS:g} mV rms noise, {lane_model.RJ_PS_RMS:g} ps rms RJ\n"
                 f"python3 -m dael.stateye --corner {corner}")
        plot_contour(worst_eye, out / f"contour_{corner}.png", title)
        plot_bathtub(worst_eye, out / f"bathtub_{corner}.png", title)
    return report(worst_eye, budget)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.stateye",
                                     description="Statistical eye of one trained lane at its worst own-to-far phase.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--params", help="characterisation JSON; characterised here when left out")
    parser.add_argument("--codes", help="trained codes JSON; trained here when left out")
    parser.add_argument("--lane", type=int, default=0)
    parser.add_argument("--own-to-far-ps", type=float, default=0.0, help="first phase of the sweep")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--out", default=str(ROOT / "build/eye"))
    arguments = parser.parse_args(argv)

    try:
        if arguments.corner not in corner_names():
            raise EyeError(f"no corner {arguments.corner!r}: the corners are {', '.join(corner_names())}")
        if arguments.phases < 1:
            raise EyeError("--phases must be at least 1")
        if arguments.params is None or arguments.codes is None:
            from . import model_bench
            work = Path(arguments.out) / arguments.corner
            params, codes = model_bench.characterised_and_trained(arguments.corner, work, arguments.params, arguments.own_to_far_ps)
        else:
            params = lane_model.read_params(arguments.params)
            codes = read_codes(arguments.codes, arguments.lane)
        if params.get("corner") != arguments.corner:
            raise EyeError(f"the characterisation is of corner {params['corner']}, not {arguments.corner}")
        rows = run(params, codes, arguments.corner, arguments.out, arguments.own_to_far_ps, arguments.phases)
    except (EyeError, lane_model.ParamsError) as error:
        print(f"stateye: {error}", file=sys.stderr)
        return 2
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
