"""The package channel: RLGC model in scikit-rf, and the ngspice ladder generated from the same parameters."""

import argparse
import dataclasses
import math
import os
import resource
import subprocess
import sys
import tempfile
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import brentq, minimize, nnls

ROOT = Path(__file__).resolve().parents[1]
PARAMETER_FILE = ROOT / "channel" / "package.toml"
LADDER_FILE = ROOT / "build" / "channel" / "package.spice"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"

SUBCIRCUIT = "package"
COUPLED_LINES = ("a", "v", "b")
LINES = COUPLED_LINES + ("ck",)
PORTS = tuple(f"n{line}" for line in LINES) + tuple(f"f{line}" for line in LINES)
PORT_IMPEDANCE = 50.0
DB_PER_NEPER = 20.0 / math.log(10.0)
UNIT_INTERVAL = 62.5e-12


# PARAMETERS

class ParameterError(ValueError):
    """The parameter file is missing, not TOML, or lacks or garbles a value."""


SCHEMA = {
    "line": {"impedance_ohm": float, "delay_ps_per_mm": float, "length_mm": float, "reference_ghz": float},
    "loss": {
        "total_db": float,
        "conductor_db": float,
        "dielectric_db": float,
        "dc_resistance_ohm_per_mm": float,
        "dielectric_low_ghz": float,
        "dielectric_high_ghz": float,
    },
    "coupling": {"inductive": float, "capacitive": float},
    "ladder": {
        "section_max_mm": float,
        "skin_branches": int,
        "dielectric_branches": int,
        "fit_low_ghz": float,
        "fit_high_ghz": float,
    },
}


@dataclass(frozen=True)
class Parameters:
    """The file's values in SI units: ohm, s/m, m, Hz, ohm/m."""

    impedance: float
    delay: float
    length: float
    reference_frequency: float
    total_loss_db: float
    conductor_loss_db: float
    dielectric_loss_db: float
    dc_resistance: float
    dielectric_low: float
    dielectric_high: float
    inductive_coupling: float
    capacitive_coupling: float
    section_max: float
    skin_branches: int
    dielectric_branches: int
    fit_low: float
    fit_high: float


def read_parameters(path=PARAMETER_FILE):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the channel parameter file {path}: {error}") from error
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path} is not valid TOML: {error}") from error

    values = {}
    for section, keys in SCHEMA.items():
        if not isinstance(table.get(section), dict):
            raise ParameterError(f"{path}: section [{section}] is missing")
        unknown = set(table[section]) - set(keys)
        if unknown:
            raise ParameterError(f"{path}: unknown keys in [{section}]: {', '.join(sorted(unknown))}")
        for key, kind in keys.items():
            if key not in table[section]:
                raise ParameterError(f"{path}: [{section}] {key} is missing")
            value = table[section][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ParameterError(f"{path}: [{section}] {key} must be a number, not {value!r}")
            if kind is int and not isinstance(value, int):
                raise ParameterError(f"{path}: [{section}] {key} must be an integer, not {value!r}")
            if not math.isfinite(value):
                raise ParameterError(f"{path}: [{section}] {key} must be finite")
            values[(section, key)] = kind(value)

    parameters = Parameters(
        impedance=values["line", "impedance_ohm"],
        delay=values["line", "delay_ps_per_mm"] * 1e-12 / 1e-3,
        length=values["line", "length_mm"] * 1e-3,
        reference_frequency=values["line", "reference_ghz"] * 1e9,
        total_loss_db=values["loss", "total_db"],
        conductor_loss_db=values["loss", "conductor_db"],
        dielectric_loss_db=values["loss", "dielectric_db"],
        dc_resistance=values["loss", "dc_resistance_ohm_per_mm"] / 1e-3,
        dielectric_low=values["loss", "dielectric_low_ghz"] * 1e9,
        dielectric_high=values["loss", "dielectric_high_ghz"] * 1e9,
        inductive_coupling=values["coupling", "inductive"],
        capacitive_coupling=values["coupling", "capacitive"],
        section_max=values["ladder", "section_max_mm"] * 1e-3,
        skin_branches=values["ladder", "skin_branches"],
        dielectric_branches=values["ladder", "dielectric_branches"],
        fit_low=values["ladder", "fit_low_ghz"] * 1e9,
        fit_high=values["ladder", "fit_high_ghz"] * 1e9,
    )
    check_parameters(parameters, path)
    return parameters


def check_parameters(parameters, path="parameters"):
    p = parameters
    positive = {
        "impedance_ohm": p.impedance,
        "delay_ps_per_mm": p.delay,
        "length_mm": p.length,
        "reference_ghz": p.reference_frequency,
        "section_max_mm": p.section_max,
        "dielectric_low_ghz": p.dielectric_low,
        "fit_low_ghz": p.fit_low,
    }
    for name, value in positive.items():
        if value <= 0:
            raise ParameterError(f"{path}: {name} must be positive")
    for name, value in {
        "total_db": p.total_loss_db,
        "conductor_db": p.conductor_loss_db,
        "dielectric_db": p.dielectric_loss_db,
        "dc_resistance_ohm_per_mm": p.dc_resistance,
    }.items():
        if value < 0:
            raise ParameterError(f"{path}: {name} must not be negative")
    if p.total_loss_db > 0 and p.conductor_loss_db + p.dielectric_loss_db == 0:
        raise ParameterError(f"{path}: a total loss needs a conductor or dielectric share")
    if p.dielectric_high <= p.dielectric_low or p.fit_high <= p.fit_low:
        raise ParameterError(f"{path}: each band's high edge must lie above its low edge")
    for name, value in {"inductive": p.inductive_coupling, "capacitive": p.capacitive_coupling}.items():
        if not 0 <= value < 0.5:
            raise ParameterError(f"{path}: coupling {name} must lie in [0, 0.5)")
    if p.skin_branches < 1 or p.dielectric_branches < 1:
        raise ParameterError(f"{path}: the ladder needs at least one skin and one dielectric branch")


# LINE MODEL
# Per unit length, for n lines side by side:
#   Z(f) = Zi(f) I + j w Lext (I + kL A)          Zi(f) = sqrt(Rdc^2 + 2j Rs^2 f) -> (1 + j) Rs sqrt(f)
#   Y(f) = j w C e(f) (I - kC A)                  e(f) = Djordjevic-Sarkar permittivity over its value at fref
# with A the adjacency of the lines. Both are causal: the skin effect brings its internal inductance,
# and a loss tangent that is constant over a band brings a permittivity that falls with frequency.

@dataclass(frozen=True)
class Line:
    parameters: Parameters
    skin_coefficient: float  # Rs, ohm/m per sqrt(Hz)
    loss_tangent: float  # at the reference frequency
    external_inductance: float  # H/m
    capacitance: float  # F/m, real part at the reference frequency

    def internal_impedance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        rdc = self.parameters.dc_resistance
        return np.sqrt(rdc**2 + 2j * self.skin_coefficient**2 * frequency + 0j)

    def permittivity(self, frequency):
        """Relative to its real part at the reference frequency; imaginary part negative (lossy)."""
        frequency = np.asarray(frequency, dtype=float)
        p = self.parameters
        shape = lambda f: np.log10((p.dielectric_high + 1j * f) / (p.dielectric_low + 1j * f))
        at_reference = shape(p.reference_frequency)
        slope = self.loss_tangent / -at_reference.imag
        return 1 + slope * (shape(frequency) - at_reference.real)


def make_line(parameters, skin_coefficient, loss_tangent):
    p = parameters
    probe = Line(p, skin_coefficient, loss_tangent, 0.0, 0.0)
    omega = 2 * math.pi * p.reference_frequency
    internal_inductance = probe.internal_impedance(p.reference_frequency).imag / omega
    external_inductance = p.impedance * p.delay - internal_inductance
    if external_inductance <= 0:
        raise ParameterError("the skin effect's internal inductance exceeds the line's inductance: loss too high")
    return Line(p, skin_coefficient, loss_tangent, external_inductance, p.delay / p.impedance)


def build_line(parameters):
    """The line whose loss between 50 ohm ports at the reference frequency is the file's total."""
    p = parameters
    if p.total_loss_db == 0:
        return make_line(p, 0.0, 0.0)
    # First-order shares: alpha_c = R/(2 Z0), alpha_d = w C tan(d) Z0 / 2 = w tan(d) delay / 2.
    conductor_neper = p.conductor_loss_db / DB_PER_NEPER / p.length
    dielectric_neper = p.dielectric_loss_db / DB_PER_NEPER / p.length
    skin_coefficient = 2 * p.impedance * conductor_neper / math.sqrt(p.reference_frequency)
    loss_tangent = 2 * dielectric_neper / (2 * math.pi * p.reference_frequency * p.delay)

    def excess(scale):
        line = make_line(p, scale * skin_coefficient, scale * loss_tangent)
        return insertion_loss_db(line, p.reference_frequency) - p.total_loss_db

    scale = brentq(excess, 0.05, 5.0, xtol=1e-10)
    return make_line(p, scale * skin_coefficient, scale * loss_tangent)


def at_length(line, length_mm):
    """The same line, per unit length, cut to another length: its loss scales with the length."""
    if not length_mm > 0:
        raise ParameterError(f"a package length must be positive, not {length_mm}")
    parameters = dataclasses.replace(line.parameters, length=length_mm * 1e-3,
                                     total_loss_db=line.parameters.total_loss_db * length_mm * 1e-3 / line.parameters.length)
    return dataclasses.replace(line, parameters=parameters)


def propagation(line, frequency):
    """gamma (1/m) of one uncoupled line."""
    impedance, admittance = line_matrices(line, frequency, 1)
    return np.sqrt(impedance[:, 0, 0] * admittance[:, 0, 0])


def line_matrices(medium, frequency, count):
    """Z and Y per unit length, shape (frequencies, count, count)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    p = medium.parameters
    omega = 2 * math.pi * frequency[:, None, None]
    adjacency = np.eye(count, k=1) + np.eye(count, k=-1)
    inductance = medium.external_inductance * (np.eye(count) + p.inductive_coupling * adjacency)
    capacitance = medium.capacitance * (np.eye(count) - p.capacitive_coupling * adjacency)
    internal = medium.internal_impedance(frequency)[:, None, None] * np.eye(count)
    impedance = internal + 1j * omega * inductance
    admittance = 1j * omega * medium.permittivity(frequency)[:, None, None] * capacitance
    return impedance, admittance


def chain_matrix(impedance, admittance, length):
    """[V(0); I(0)] = T [V(l); I(l)] for dV/dz = -Z I, dI/dz = -Y V: T = expm(G l), G = [[0, Z], [Y, 0]]."""
    count = impedance.shape[-1]
    generator = np.zeros(impedance.shape[:-2] + (2 * count, 2 * count), dtype=complex)
    generator[..., :count, count:] = impedance
    generator[..., count:, :count] = admittance
    # By eigenvalues (the modes); at DC Y = 0, G is nilpotent and expm(G l) = I + G l exactly.
    direct = np.all(admittance == 0, axis=(-2, -1))
    chain = np.empty_like(generator)
    chain[direct] = np.eye(2 * count) + generator[direct] * length
    values, vectors = np.linalg.eig(generator[~direct] * length)
    chain[~direct] = (vectors * np.exp(values)[..., None, :]) @ np.linalg.inv(vectors)
    return chain


def chain_to_scattering(chain, reference=PORT_IMPEDANCE):
    """S of the 2n ports (near ends, then far ends), currents into the ports, real reference impedance."""
    count = chain.shape[-1] // 2
    a = chain[..., :count, :count]
    b = chain[..., :count, count:] / reference
    c = chain[..., count:, :count] * reference
    d = chain[..., count:, count:]
    identity = np.broadcast_to(np.eye(count), a.shape)
    left = np.block([[identity, -(a + b)], [-identity, -(c + d)]])
    right = np.block([[-identity, a - b], [-identity, c - d]])
    return np.linalg.solve(left, right)


def scattering(medium, frequency, count):
    impedance, admittance = line_matrices(medium, frequency, count)
    return chain_to_scattering(chain_matrix(impedance, admittance, medium.parameters.length))


def insertion_loss_db(medium, frequency):
    s = scattering(medium, [frequency], 1)
    return -20 * math.log10(abs(s[0, 1, 0]))


def line_network(medium, frequency):
    """2-port of one uncoupled line (the clock line): port 1 near end, port 2 far end."""
    frequency = np.asarray(frequency, dtype=float)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=scattering(medium, frequency, 1), z0=PORT_IMPEDANCE, name="ck")


def coupled_network(medium, frequency):
    """6-port of the coupled lines: ports na nv nb fa fv fb (0-based indices 0..5)."""
    frequency = np.asarray(frequency, dtype=float)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"),
                        s=scattering(medium, frequency, 3), z0=PORT_IMPEDANCE, name="a v b")


def coupled_port(name):
    line, end = name[1:], name[0]
    return COUPLED_LINES.index(line) + (3 if end == "f" else 0)


# LADDER FITS
# Skin:       Zi(s) ~ Rdc + sum Rk s / (s + wk)     each term a resistor Rk parallel to Lk = Rk / wk
# Dielectric: e(s)  ~ e_inf + sum ek / (1 + s tk)   each term a capacitor ek C in series with tk / (ek C)
# Both fits hold the error of the whole line's propagation, |d(gamma l)| = |gamma l| / 2 |dZ / Z| (or
# |de / e|), to a minimax over the fit band: the corners by a simplex search, the branch weights by
# non-negative least squares, with the reference frequency held tightly so that the ladder keeps its loss.

@dataclass(frozen=True)
class SkinFit:
    dc_resistance: float  # ohm/m
    resistances: tuple  # ohm/m
    corners: tuple  # rad/s

    def impedance(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.dc_resistance + sum(r * s / (s + w) for r, w in zip(self.resistances, self.corners))


@dataclass(frozen=True)
class DielectricFit:
    high_frequency: float
    weights: tuple
    time_constants: tuple  # s

    def permittivity(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.high_frequency + sum(e / (1 + s * t) for e, t in zip(self.weights, self.time_constants))


@dataclass(frozen=True)
class LadderLine:
    """The line as the ladder sees it in the limit of short sections: the model with the fitted branches."""

    line: Line
    skin: SkinFit
    dielectric: DielectricFit

    @property
    def parameters(self):
        return self.line.parameters

    @property
    def external_inductance(self):
        return self.line.external_inductance

    @property
    def capacitance(self):
        return self.line.capacitance

    def internal_impedance(self, frequency):
        return self.skin.impedance(frequency)

    def permittivity(self, frequency):
        return self.dielectric.permittivity(frequency)


REFERENCE_WEIGHT = 30.0


def fit_points(parameters):
    """The fit band, log-spaced, with the reference frequency appended as the last point."""
    band = np.logspace(math.log10(parameters.fit_low), math.log10(parameters.fit_high), 240)
    return np.append(band, parameters.reference_frequency)


def fit_branches(points, target, weight, columns, offset, count, band):
    """Corners (rad/s) and non-negative coefficients of offset + columns(points, corners) @ coefficients."""
    held = weight.copy()
    held[-1] *= REFERENCE_WEIGHT

    def solve(log_corners):
        corners = 2 * math.pi * 10.0 ** np.asarray(log_corners)
        matrix = columns(points, corners)
        scaled = matrix * held[:, None]
        goal = (target - offset) * held
        coefficients, _ = nnls(np.vstack([scaled.real, scaled.imag]), np.concatenate([goal.real, goal.imag]))
        error = np.max(np.abs(offset + matrix @ coefficients - target)[:-1] * weight[:-1])
        return corners, coefficients, error

    low, high = math.log10(band[0]), math.log10(band[1])
    start = np.linspace(low + 0.2, high + 0.4, count)
    best = minimize(lambda x: solve(x)[2], start, method="Nelder-Mead",
                    options={"maxiter": 800 * count, "xatol": 1e-4, "fatol": 1e-9})
    return solve(best.x)


def propagation_length(line, frequency):
    impedance, admittance = line_matrices(line, frequency, 1)
    return np.abs(np.sqrt(impedance[:, 0, 0] * admittance[:, 0, 0])) * line.parameters.length


def fit_skin(line):
    p = line.parameters
    count = p.skin_branches
    if line.skin_coefficient == 0:
        return SkinFit(p.dc_resistance, (0.0,) * count, (2 * math.pi * p.fit_high,) * count)
    points = fit_points(p)
    target = line.internal_impedance(points)
    series = target + 2j * math.pi * points * line.external_inductance
    weight = propagation_length(line, points) / 2 / np.abs(series)

    def columns(f, corners):
        s = 2j * math.pi * f[:, None]
        return s / (s + corners[None, :])

    corners, resistances, _ = fit_branches(points, target, weight, columns, p.dc_resistance, count,
                                           (p.fit_low, p.fit_high))
    return SkinFit(p.dc_resistance, tuple(resistances), tuple(corners))


def fit_dielectric(line):
    p = line.parameters
    count = p.dielectric_branches
    if line.loss_tangent == 0:
        return DielectricFit(1.0, (0.0,) * count, (1 / (2 * math.pi * p.fit_high),) * count)
    points = fit_points(p)
    target = line.permittivity(points)
    weight = propagation_length(line, points) / 2 / np.abs(target)

    def columns(f, corners):
        s = 2j * math.pi * f[:, None]
        return np.hstack([np.ones((len(f), 1)), 1 / (1 + s / corners[None, :])])

    corners, coefficients, _ = fit_branches(points, target, weight, columns, 0.0, count,
                                            (p.fit_low, p.fit_high))
    return DielectricFit(coefficients[0], tuple(coefficients[1:]), tuple(1 / corners))


def build_ladder_line(line):
    return LadderLine(line, fit_skin(line), fit_dielectric(line))


# LADDER
# Pi sections: each section's series arm (Lext with K to the neighbours, the skin cells, Rdc), and at
# each node the shunt capacitors, ground and coupling, each with its dielectric branches; the end nodes
# carry half. Bench elements: no rscale or cscale.

def section_count(parameters):
    return max(1, math.ceil(parameters.length / parameters.section_max - 1e-9))


def node_name(line, index, sections):
    if index == 0:
        return f"n{line}"
    if index == sections:
        return f"f{line}"
    return f"{line}_{index}"


def number(value):
    return f"{value:.6e}"


def neighbours(line):
    if line not in COUPLED_LINES:
        return ()
    position = COUPLED_LINES.index(line)
    return tuple(COUPLED_LINES[i] for i in (position - 1, position + 1) if 0 <= i < len(COUPLED_LINES))


def shunt_capacitor(lines, name, first, second, capacitance, dielectric):
    """A capacitor with the dielectric's series R-C branches beside it."""
    lines.append(f"c{name} {first} {second} {number(capacitance * dielectric.high_frequency)}")
    for branch, (weight, time_constant) in enumerate(zip(dielectric.weights, dielectric.time_constants), 1):
        if weight <= 0:
            continue
        inner = f"{name}_d{branch}"
        branch_capacitance = capacitance * weight
        lines.append(f"cd{name}_{branch} {first} {inner} {number(branch_capacitance)}")
        lines.append(f"rd{name}_{branch} {inner} {second} {number(time_constant / branch_capacitance)}")


def ladder_text(ladder_line):
    p = ladder_line.parameters
    sections = section_count(p)
    step = p.length / sections
    skin = ladder_line.skin
    dielectric = ladder_line.dielectric
    capacitance = ladder_line.capacitance
    coupling = p.capacitive_coupling
    text = [
        "* PACKAGE CHANNEL LADDER: written by python3 -m dael.channel ladder from channel/package.toml; do not edit",
        f"* {p.length * 1e3:g} mm in {sections} pi sections of {step * 1e3:g} mm; lines a v b coupled "
        f"(kL {p.inductive_coupling:g}, kC {coupling:g}), ck alone",
        f"* per metre: Lext {ladder_line.external_inductance:.5e} H, C {capacitance:.5e} F at "
        f"{p.reference_frequency / 1e9:g} GHz, Rdc {p.dc_resistance:g} ohm, "
        f"Rs {ladder_line.line.skin_coefficient:.5e} ohm/sqrt(Hz), tan(d) {ladder_line.line.loss_tangent:.5f}",
        f"* {p.skin_branches} skin cells, {p.dielectric_branches} dielectric branches per capacitor; "
        "bench elements (no rscale/cscale)",
        f".subckt {SUBCIRCUIT} {' '.join(PORTS)}",
    ]
    for index in range(1, sections + 1):
        text.append(f"* SECTION {index}")
        for line in LINES:
            start = node_name(line, index - 1, sections)
            end = node_name(line, index, sections)
            name = f"{line}_{index}"
            after = f"{name}_s0"
            text.append(f"l{name} {start} {after} {number(ladder_line.external_inductance * step)}")
            for cell, (resistance, corner) in enumerate(zip(skin.resistances, skin.corners), 1):
                if resistance <= 0:
                    continue
                before, after = after, f"{name}_s{cell}"
                text.append(f"rs{name}_{cell} {before} {after} {number(resistance * step)}")
                text.append(f"ls{name}_{cell} {before} {after} {number(resistance / corner * step)}")
            if p.dc_resistance > 0:
                text.append(f"r{name} {after} {end} {number(p.dc_resistance * step)}")
            else:  # a lossless line still needs an element to its end node
                text.append(f"r{name} {after} {end} 1e-6")
        for first, second in zip(COUPLED_LINES, COUPLED_LINES[1:]):
            if p.inductive_coupling > 0:
                text.append(f"k{first}{second}_{index} l{first}_{index} l{second}_{index} {p.inductive_coupling:g}")
    for index in range(sections + 1):
        share = 0.5 if index in (0, sections) else 1.0
        text.append(f"* SHUNT {index}")
        for line in LINES:
            ground = capacitance * (1 - coupling * len(neighbours(line))) * step * share
            shunt_capacitor(text, f"{line}_{index}", node_name(line, index, sections), "0", ground, dielectric)
        if coupling > 0:
            for first, second in zip(COUPLED_LINES, COUPLED_LINES[1:]):
                shunt_capacitor(text, f"m{first}{second}_{index}", node_name(first, index, sections),
                                node_name(second, index, sections), capacitance * coupling * step * share,
                                dielectric)
    text.append(f".ends {SUBCIRCUIT}")
    return "\n".join(text) + "\n"


def write_ladder(path=LADDER_FILE, parameters_path=PARAMETER_FILE, length_mm=None):
    line = build_line(read_parameters(parameters_path))
    ladder_line = build_ladder_line(line if length_mm is None else at_length(line, length_mm))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ladder_text(ladder_line))
    return ladder_line


# NGSPICE BENCHES
# Every port not driven ends in 50 ohm to ground; a driven port sees its source through 50 ohm.

def run_ngspice(deck, folder):
    """Run a deck in batch mode in folder with its own start-up file; returns the output text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.cir").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    failures = [row for row in output.splitlines()
                if row.lower().startswith(("error", "fatal")) or "aborted" in row.lower()
                or "timestep too small" in row.lower()]
    if result.returncode != 0 or failures:
        raise RuntimeError(f"ngspice failed in {folder}:\n" + "\n".join(failures or output.splitlines()[-20:]))
    return output


def bench_deck(ladder_path, sources, analysis, outputs, title="package channel bench"):
    """sources: {port: spice source value}; outputs: ports written to out.txt by wrdata."""
    rows = [title, f".include {Path(ladder_path).resolve()}",
            f"xchannel {' '.join(f'p_{port}' for port in PORTS)} {SUBCIRCUIT}"]
    for port in PORTS:
        if port in sources:
            rows.append(f"vsource_{port} s_{port} 0 {sources[port]}")
            rows.append(f"rsource_{port} s_{port} p_{port} {PORT_IMPEDANCE:g}")
        else:
            rows.append(f"rload_{port} p_{port} 0 {PORT_IMPEDANCE:g}")
    rows += [".control", analysis, "set wr_singlescale", "set wr_vecnames",
             "wrdata out.txt " + " ".join(f"v(p_{port})" for port in outputs), ".endc", ".end"]
    return "\n".join(rows) + "\n"


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return names, data


def ladder_ac(ladder_path, drive, outputs, frequency_low, frequency_high, points, folder):
    """S(output, drive) of the ladder for each output port: 2 V(output) for 1 V behind 50 ohm."""
    deck = bench_deck(ladder_path, {drive: "dc 0 ac 1"},
                      f"ac lin {points} {frequency_low:g} {frequency_high:g}", outputs)
    run_ngspice(deck, folder)
    names, data = read_wrdata(Path(folder) / "out.txt")
    frequency = data[:, 0]
    # Complex vectors come as real and imaginary columns after the scale.
    values = data[:, 1::2] + 1j * data[:, 2::2]
    return frequency, {port: 2 * values[:, i] for i, port in enumerate(outputs)}


def trapezoid_pwl(start, width, edge, amplitude, stop):
    """PWL text of one trapezoid pulse: width between the 50 % points, linear edges."""
    corners = [(0, 0), (start, 0), (start + edge, amplitude), (start + width, amplitude),
               (start + width + edge, 0), (stop, 0)]
    return "pwl(" + " ".join(f"{t:.6e} {v:.6e}" for t, v in corners) + ")"


def ladder_transient(ladder_path, sources, outputs, stop, maximum_step, folder):
    """Node voltages at the outputs: returns time and {port: voltage}."""
    deck = bench_deck(ladder_path, sources, f"tran {maximum_step:g} {stop:g} 0 {maximum_step:g}", outputs)
    run_ngspice(deck, folder)
    names, data = read_wrdata(Path(folder) / "out.txt")
    return data[:, 0], {port: data[:, 1 + i] for i, port in enumerate(outputs)}


# TIME RESPONSE OF THE MODEL
# v(t) at a 50 ohm load = IFFT( S(f) Vsource(f) / 2 ), Vsource the open-circuit trapezoid's spectrum.

def trapezoid_spectrum(frequency, start, width, edge, amplitude):
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * math.pi * frequency * centre))


def model_transient(medium, drive, sense, start, width, edge, amplitude, times,
                    frequency_step=20e6, frequency_top=200e9, time_step=0.25e-12):
    """Voltage at port sense (50 ohm load) for a trapezoid behind 50 ohm at port drive, coupled lines."""
    frequency = np.arange(0, frequency_top + frequency_step / 2, frequency_step)
    s = coupled_network(medium, frequency).s[:, coupled_port(sense), coupled_port(drive)]
    spectrum = s * trapezoid_spectrum(frequency, start, width, edge, amplitude) / 2
    samples = 2 * round(1 / (frequency_step * time_step) / 2)
    padded = np.zeros(samples // 2 + 1, dtype=complex)
    padded[:len(spectrum)] = spectrum
    waveform = np.fft.irfft(padded * frequency_step * samples, n=samples)
    grid = np.arange(samples) / (samples * frequency_step)
    return np.interp(times, grid, waveform)


def peak(times, values):
    """Largest value and its time, refined by a parabola through the three samples around it."""
    index = int(np.argmax(values))
    if 0 < index < len(values) - 1:
        before, here, after = values[index - 1:index + 2]
        curvature = before - 2 * here + after
        shift = 0.5 * (before - after) / curvature if curvature != 0 else 0.0
        step = times[index + 1] - times[index]
        return here - 0.25 * (before - after) * shift, times[index] + shift * step
    return values[index], times[index]


# COST OF A LANE-LENGTH RUN
# The ladder alone, every line driven as in the lane: our end 0.7 V behind 50 ohm, the far end
# 0.1/0.6 V behind 50 ohm, each with its own PRBS7; the far die's 8 GHz clock on ck.

def bit_pwl(bits, low, high, edge, stop):
    corners = [(0.0, high if bits[0] else low)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            time_start = index * UNIT_INTERVAL - edge / 2
            corners.append((time_start, high if bits[index - 1] else low))
            corners.append((time_start + edge, high if bits[index] else low))
    corners.append((stop, corners[-1][1]))
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in corners) + ")"


def cost_run(ladder_path, folder, bit_count=300, edge=20e-12, maximum_step=0.5e-12):
    """Child CPU seconds of one transient of bit_count bits of the ladder alone."""
    from dael.prbs import SEEDS, prbs7

    stop = bit_count * UNIT_INTERVAL
    near = {"na": "near_aggressor_a", "nv": "own_data", "nb": "near_aggressor_b"}
    far = {"fa": "far_aggressor_a", "fv": "far_data", "fb": "far_aggressor_b"}
    sources = {port: bit_pwl(prbs7(SEEDS[seed], bit_count), 0.0, 0.7, edge, stop) for port, seed in near.items()}
    sources.update({port: bit_pwl(prbs7(SEEDS[seed], bit_count), 0.1, 0.6, edge, stop) for port, seed in far.items()})
    sources["fck"] = bit_pwl([index % 2 for index in range(bit_count)], 0.1, 0.6, edge, stop)
    deck = bench_deck(ladder_path, sources, f"tran {maximum_step:g} {stop:g} 0 {maximum_step:g}\nrusage",
                      ["na", "nv", "nb", "nck"], title="package channel cost run")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    output = run_ngspice(deck, folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    points = sum(1 for _ in open(Path(folder) / "out.txt")) - 1
    return {"cpu_s": cpu, "wall_s": time.monotonic() - wall, "time_points": points, "bits": bit_count,
            "ngspice": [row for row in output.splitlines() if "time" in row.lower() and "=" in row]}


# LADDER AGAINST MODEL
# The figures that the tests hold and doc/channel.md quotes.

PULSE_START = 20e-12
PULSE_EDGE = 20e-12
COMPARE_WINDOW = 1e-9
COMPARE_STEP = 0.25e-12


def compare_loss(ladder_path, medium, folder, frequency):
    """Loss in dB of the victim and the clock line at one frequency: ladder (ngspice AC) and model."""
    ladder = {}
    for line in ("v", "ck"):
        _, s = ladder_ac(ladder_path, f"n{line}", [f"f{line}"], frequency, 2 * frequency, 2,
                         Path(folder) / f"loss_{line}")
        ladder[line] = -20 * math.log10(abs(s[f"f{line}"][0]))
    model_victim = -20 * math.log10(abs(scattering(medium, [frequency], 3)[0, 4, 1]))
    return {"ladder_victim_db": ladder["v"], "ladder_clock_db": ladder["ck"],
            "model_victim_db": model_victim, "model_clock_db": insertion_loss_db(medium, frequency)}


def compare_pulse(ladder_path, medium, folder, edge=PULSE_EDGE):
    """1 UI pulse of 1 V behind 50 ohm into nv, every other port 50 ohm: fv of the ladder and of the model."""
    times = np.arange(0, COMPARE_WINDOW, COMPARE_STEP)
    source = trapezoid_pwl(PULSE_START, UNIT_INTERVAL, edge, 1.0, COMPARE_WINDOW + 0.2e-9)
    ladder_times, voltages = ladder_transient(ladder_path, {"nv": source}, ["fv"], COMPARE_WINDOW + 0.1e-9,
                                              COMPARE_STEP, folder)
    ladder = np.interp(times, ladder_times, voltages["fv"])
    model = model_transient(medium, "nv", "fv", PULSE_START, UNIT_INTERVAL, edge, 1.0, times)
    ladder_peak, ladder_time = peak(times, ladder)
    model_peak, model_time = peak(times, model)
    return {
        "times": times, "ladder": ladder, "model": model,
        "ladder_peak_v": ladder_peak, "model_peak_v": model_peak,
        "ladder_peak_ps": ladder_time * 1e12, "model_peak_ps": model_time * 1e12,
        "peak_error_pct": 100 * (ladder_peak / model_peak - 1),
        "time_error_ps": (ladder_time - model_time) * 1e12,
        "rms_error_pct": 100 * float(np.sqrt(np.mean((ladder - model) ** 2))) / model_peak,
        "largest_error_pct": 100 * float(np.max(np.abs(ladder - model))) / model_peak,
    }


def compare_crosstalk(ladder_path, medium, folder, edge=PULSE_EDGE):
    """Step of 1 V behind 50 ohm (0.5 V on the line) into na: NEXT at nv and FEXT at fv, in % of 0.5 V."""
    times = np.arange(0, COMPARE_WINDOW, COMPARE_STEP)
    width = 2 * COMPARE_WINDOW  # a pulse longer than the window is a step inside it
    source = trapezoid_pwl(PULSE_START, width, edge, 1.0, 3 * COMPARE_WINDOW)
    ladder_times, voltages = ladder_transient(ladder_path, {"na": source}, ["nv", "fv"], COMPARE_WINDOW,
                                              2 * COMPARE_STEP, folder)
    result = {"times": times}
    for name, port in (("next", "nv"), ("fext", "fv")):
        ladder = np.interp(times, ladder_times, voltages[port]) / 0.5
        model = model_transient(medium, "na", port, PULSE_START, width, edge, 1.0, times) / 0.5
        result[f"ladder_{name}"] = ladder
        result[f"model_{name}"] = model
        result[f"ladder_{name}_pct"] = 100 * float(ladder[np.argmax(np.abs(ladder))])
        result[f"model_{name}_pct"] = 100 * float(model[np.argmax(np.abs(model))])
    return result


# PLOT

def plot(ladder_path, medium, folder, path=PLOT_FILE):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    frequency, ladder = ladder_ac(ladder_path, "nv", ["fv", "na", "fa"], 0.05e9, 40e9, 400, folder)
    model = coupled_network(medium, frequency)
    figure, axis = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    gigahertz = frequency / 1e9
    axis.plot(gigahertz, model.s_db[:, 4, 1], color="tab:blue", label="victim S21, scikit-rf model")
    axis.plot(gigahertz, 20 * np.log10(np.abs(ladder["fv"])), "--", color="tab:orange",
              label="victim S21, ngspice ladder")
    axis.plot(gigahertz, model.s_db[:, 0, 1], color="tab:green", label="NEXT a to v, model")
    axis.plot(gigahertz, 20 * np.log10(np.abs(ladder["na"])), "--", color="tab:red", label="NEXT a to v, ladder")
    axis.plot(gigahertz, model.s_db[:, 3, 1], color="tab:purple", linewidth=0.8, label="FEXT a to v, model")
    axis.plot(gigahertz, 20 * np.log10(np.abs(ladder["fa"])), ":", color="black", linewidth=0.8,
              label="FEXT a to v, ladder")
    reference = medium.parameters.reference_frequency / 1e9
    loss = -float(np.interp(reference, gigahertz, model.s_db[:, 4, 1]))
    axis.axvline(reference, color="grey", linewidth=0.8)
    axis.annotate(f"{reference:g} GHz: {loss:.2f} dB", (reference, -loss), xytext=(reference + 2, -loss + 4),
                  arrowprops={"arrowstyle": "->", "color": "grey"}, fontsize=8)
    axis.set_xlim(0, 40)
    axis.set_ylim(-70, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB (50 ohm ports)")
    axis.set_title("Package channel, 20 mm: model and generated ladder", fontsize=9)
    axis.grid(True, linewidth=0.4)
    axis.legend(fontsize=6.5, loc="lower left", ncol=2)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


# COMMAND LINE

def summary(ladder_line, ladder_path, folder):
    p = ladder_line.parameters
    line = ladder_line.line
    conductor_only = make_line(p, line.skin_coefficient, 0.0)
    dielectric_only = make_line(dataclasses.replace(p, dc_resistance=0.0), 0.0, line.loss_tangent)
    internal_inductance = line.internal_impedance(p.reference_frequency).imag / (2 * math.pi * p.reference_frequency)
    rows = [
        f"sections = {section_count(p)}",
        f"section_mm = {p.length / section_count(p) * 1e3:g}",
        f"external_inductance_nh_per_mm = {line.external_inductance * 1e6:.5f}",
        f"capacitance_pf_per_mm = {line.capacitance * 1e9:.5f}",
        f"skin_coefficient_ohm_per_mm_sqrt_ghz = {line.skin_coefficient * math.sqrt(1e9) / 1e3:.5f}",
        f"loss_tangent = {line.loss_tangent:.5f}",
        f"model_conductor_loss_db = {insertion_loss_db(conductor_only, p.reference_frequency):.3f}",
        f"model_dielectric_loss_db = {insertion_loss_db(dielectric_only, p.reference_frequency):.3f}",
        f"internal_share_of_inductance_at_reference = {internal_inductance / (p.impedance * p.delay):.4f}",
        "skin_corners_ghz = " + " ".join(f"{w / 2 / math.pi / 1e9:.3g}" for w in ladder_line.skin.corners),
        "dielectric_corners_ghz = " + " ".join(f"{1 / t / 2 / math.pi / 1e9:.3g}"
                                               for t in ladder_line.dielectric.time_constants),
    ]
    for gigahertz in (1, 8, 16):
        frequency = np.linspace(gigahertz * 1e9 / 400, gigahertz * 1e9, 400)
        phase = np.unwrap(np.angle(scattering(line, frequency, 1)[:, 1, 0]))
        rows.append(f"model_phase_delay_ps_{gigahertz}ghz = {-phase[-1] / (2 * math.pi * frequency[-1]) * 1e12:.2f}")
    loss = compare_loss(ladder_path, line, Path(folder) / "loss", p.reference_frequency)
    rows += [f"{key} = {value:.3f}" for key, value in loss.items()]
    frequency, ladder = ladder_ac(ladder_path, "nv", ["fv"], 1e9, 40e9, 40, Path(folder) / "sweep")
    model = scattering(line, frequency, 3)[:, 4, 1]
    for gigahertz in (1, 4, 16, 24, 40):
        index = int(np.argmin(np.abs(frequency - gigahertz * 1e9)))
        ratio = ladder["fv"][index] / model[index]
        rows.append(f"victim_ladder_minus_model_db_{gigahertz}ghz = {20 * math.log10(abs(ratio)):.3f}")
        rows.append(f"victim_ladder_minus_model_degrees_{gigahertz}ghz = {math.degrees(np.angle(ratio)):.2f}")
    for edge in (PULSE_EDGE, 10e-12):
        pulse = compare_pulse(ladder_path, line, Path(folder) / f"pulse_{edge * 1e12:g}", edge)
        rows += [f"pulse_{edge * 1e12:g}ps_{key} = {value:.3f}" for key, value in pulse.items()
                 if not isinstance(value, np.ndarray)]
    crosstalk = compare_crosstalk(ladder_path, line, Path(folder) / "crosstalk")
    rows += [f"{key} = {value:.3f}" for key, value in crosstalk.items() if not isinstance(value, np.ndarray)]
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.channel", description=__doc__)
    parser.add_argument("command", choices=["ladder", "plot", "summary", "cost"],
                        help="ladder: write build/channel/package.spice; plot: doc/plots/channel_loss.png; "
                             "summary: model figures and ladder-against-model figures; "
                             "cost: CPU time of a 300-bit transient of the ladder alone")
    parser.add_argument("--parameters", default=PARAMETER_FILE, type=Path)
    parser.add_argument("--ladder", default=LADDER_FILE, type=Path)
    parser.add_argument("--bits", default=300, type=int)
    parser.add_argument("--length-mm", type=float, help="ladder: the same line cut to this length, its loss scaled with it")
    options = parser.parse_args(arguments)
    try:
        if options.command == "ladder":
            write_ladder(options.ladder, options.parameters, options.length_mm)
            print(f"wrote {options.ladder}")
            return 0
        with tempfile.TemporaryDirectory(prefix="channel_") as folder:
            ladder_path = Path(folder) / "package.spice"
            ladder_line = write_ladder(ladder_path, options.parameters)
            if options.command == "plot":
                plot(ladder_path, ladder_line.line, Path(folder) / "plot")
                print(f"wrote {PLOT_FILE}")
            elif options.command == "summary":
                print("\n".join(summary(ladder_line, ladder_path, folder)))
            else:
                result = cost_run(ladder_path, Path(folder) / "cost", bit_count=options.bits)
                print(f"bits = {result['bits']}")
                print(f"time_points = {result['time_points']}")
                print(f"cpu_s = {result['cpu_s']:.1f}")
                print(f"cpu_s_per_bit = {result['cpu_s'] / result['bits']:.3f}")
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
