import dataclasses
import math
import re

import numpy as np
import pytest
import skrf
from skrf.media import DefinedGammaZ0

from dael import channel

# TOLERANCES
LOSS_TOLERANCE_DB = 0.25  # ladder loss at 8 GHz against the file's 5.0 dB
PEAK_TOLERANCE_PCT = 5.0  # ladder pulse peak against the IFFT of the model's S21
PEAK_TIME_TOLERANCE_PS = 2.0
RMS_TOLERANCE_PCT = 3.0  # of the model's peak, over 0..1 ns
NEXT_TOLERANCE_PCT = 10.0  # of k/2, relative
NEXT_MODEL_TOLERANCE_PCT = 5.0  # ladder against model, relative
FEXT_MODEL_TOLERANCE_POINTS = 0.1  # ladder against model, percentage points of the step
FEXT_LIMIT_PCT = 1.0  # skin loss is not shared between lines, so FEXT is small but not zero
DELAY_TOLERANCE_PS = 1.0


@pytest.fixture(scope="module")
def parameters():
    return channel.read_parameters()


@pytest.fixture(scope="module")
def line(parameters):
    return channel.build_line(parameters)


@pytest.fixture(scope="module")
def ladder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    path = folder / "package.spice"
    ladder_line = channel.write_ladder(path)
    return path, ladder_line, folder


def lossless(parameters):
    return dataclasses.replace(parameters, total_loss_db=0.0, conductor_loss_db=0.0, dielectric_loss_db=0.0,
                               dc_resistance=0.0)


# PARAMETER FILE

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(channel.ParameterError, match="cannot read"):
        channel.read_parameters(tmp_path / "absent.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[line]", "[line"), "not valid TOML"),
    (lambda text: re.sub(r"\nlength_mm = .*", "", text), "length_mm is missing"),
    (lambda text: re.sub(r"total_db = [0-9.]+", 'total_db = "five"', text), "must be a number"),
    (lambda text: re.sub(r"skin_branches = \d+", "skin_branches = 2.5", text), "must be an integer"),
    (lambda text: re.sub(r"section_max_mm = [0-9.]+", "section_max_mm = -0.5", text), "must be positive"),
    (lambda text: text + "\n[extra]\nvalue = 1\n", None),
    (lambda text: text.replace("inductive = 0.035", "inductive = 0.035\ninductance = 1.0"), "unknown keys"),
])
def test_garbled_parameter_file_fails(tmp_path, edit, message):
    path = tmp_path / "package.toml"
    path.write_text(edit(channel.PARAMETER_FILE.read_text()))
    if message is None:  # an extra section is ignored; the channel still builds
        channel.read_parameters(path)
        return
    with pytest.raises(channel.ParameterError, match=message):
        channel.read_parameters(path)


def test_command_line_reports_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "package.toml"
    path.write_text("[line]\nimpedance_ohm = 50\n")
    assert channel.main(["ladder", "--parameters", str(path), "--ladder", str(tmp_path / "x.spice")]) == 2
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "x.spice").exists()


# MODEL: KNOWN ANSWERS

def test_lossless_model_delay(parameters):
    medium = channel.build_line(lossless(parameters))
    frequency = np.linspace(0.01e9, 1e9, 100)
    phase = np.unwrap(np.angle(channel.line_network(medium, frequency).s[:, 1, 0]))
    delay = -phase[-1] / (2 * math.pi * frequency[-1])
    expected = parameters.length / 1e-3 * 6.5e-12
    assert abs(delay - expected) < DELAY_TOLERANCE_PS * 1e-12
    assert channel.insertion_loss_db(medium, 8e9) < 1e-9


def test_chain_matrix_against_scikit_rf_line(line):
    frequency = np.linspace(0.1e9, 40e9, 50)
    impedance, admittance = channel.line_matrices(line, frequency, 1)
    series, shunt = impedance[:, 0, 0], admittance[:, 0, 0]
    media = DefinedGammaZ0(skrf.Frequency.from_f(frequency, unit="hz"), z0_port=50,
                           z0=np.sqrt(series / shunt), gamma=np.sqrt(series * shunt))
    reference = media.line(line.parameters.length, unit="m")
    assert np.allclose(channel.line_network(line, frequency).s, reference.s, atol=1e-9)


def test_model_loss_and_split(line, parameters):
    assert channel.insertion_loss_db(line, 8e9) == pytest.approx(5.0, abs=1e-6)
    conductor = channel.make_line(parameters, line.skin_coefficient, 0.0)
    dielectric = channel.make_line(dataclasses.replace(parameters, dc_resistance=0.0), 0.0, line.loss_tangent)
    assert channel.insertion_loss_db(conductor, 8e9) == pytest.approx(3.0, abs=0.1)
    assert channel.insertion_loss_db(dielectric, 8e9) == pytest.approx(2.0, abs=0.1)


def test_loss_laws(line):
    # Skin resistance doubles from 8 to 32 GHz; the dielectric conductance doubles from 8 to 16 GHz.
    resistance = line.internal_impedance([8e9, 32e9]).real
    assert resistance[1] / resistance[0] == pytest.approx(2.0, rel=0.01)
    conductance = -(2 * math.pi * np.array([8e9, 16e9]) * line.permittivity([8e9, 16e9])).imag
    assert conductance[1] / conductance[0] == pytest.approx(2.0, rel=0.05)


def test_fitted_branches_follow_the_model(ladder):
    _, ladder_line, _ = ladder
    line = ladder_line.line
    frequency = np.logspace(8, math.log10(40e9), 60)
    skin = ladder_line.skin.impedance(frequency)
    target = line.internal_impedance(frequency)
    assert np.max(np.abs(skin.real / target.real - 1)) < 0.15
    permittivity = ladder_line.dielectric.permittivity(frequency)
    assert np.max(np.abs(permittivity.real / line.permittivity(frequency).real - 1)) < 0.02
    for f in (1e9, 8e9, 16e9, 40e9):
        assert channel.insertion_loss_db(ladder_line, f) == pytest.approx(channel.insertion_loss_db(line, f), abs=0.1)


# LADDER

def test_ladder_structure(ladder, parameters):
    path, _, _ = ladder
    text = path.read_text()
    assert ".subckt package na nv nb nck fa fv fb fck" in text
    sections = channel.section_count(parameters)
    assert parameters.length / sections <= 0.5e-3 + 1e-12
    elements = [row.split() for row in text.splitlines() if row and row[0] not in "*."]
    nodes = {node for row in elements for node in row[1:3]}
    assert "eq" not in nodes
    values = " ".join(" ".join(row[3:]) for row in elements)
    assert "rscale" not in values and "cscale" not in values
    mutual = [row for row in elements if row[0].startswith("k")]
    assert len(mutual) == 2 * sections and all(row[3] == "0.035" for row in mutual)
    assert sum(1 for row in elements if row[0].startswith("lck_")) == sections


def test_lossless_ladder_delay(tmp_path, parameters):
    path = tmp_path / "lossless.spice"
    path.write_text(channel.ladder_text(channel.build_ladder_line(channel.build_line(lossless(parameters)))))
    frequency, s = channel.ladder_ac(path, "nck", ["fck"], 0.1e9, 1e9, 10, tmp_path / "run")
    phase = np.unwrap(np.angle(s["fck"]))
    delay = -phase[-1] / (2 * math.pi * frequency[-1])
    assert abs(delay - parameters.length / 1e-3 * 6.5e-12) < DELAY_TOLERANCE_PS * 1e-12


def test_ladder_loss_at_reference(ladder):
    path, ladder_line, folder = ladder
    loss = channel.compare_loss(path, ladder_line.line, folder / "loss", 8e9)
    assert loss["ladder_victim_db"] == pytest.approx(5.0, abs=LOSS_TOLERANCE_DB)
    assert loss["ladder_clock_db"] == pytest.approx(5.0, abs=LOSS_TOLERANCE_DB)


def test_ladder_pulse_against_model(ladder):
    path, ladder_line, folder = ladder
    pulse = channel.compare_pulse(path, ladder_line.line, folder / "pulse")
    assert abs(pulse["peak_error_pct"]) < PEAK_TOLERANCE_PCT
    assert abs(pulse["time_error_ps"]) < PEAK_TIME_TOLERANCE_PS
    assert pulse["rms_error_pct"] < RMS_TOLERANCE_PCT


def test_ladder_crosstalk(ladder, parameters):
    path, ladder_line, folder = ladder
    crosstalk = channel.compare_crosstalk(path, ladder_line.line, folder / "crosstalk")
    expected = 100 * (parameters.inductive_coupling + parameters.capacitive_coupling) / 4
    assert crosstalk["ladder_next_pct"] == pytest.approx(expected, rel=NEXT_TOLERANCE_PCT / 100)
    assert crosstalk["ladder_next_pct"] == pytest.approx(crosstalk["model_next_pct"],
                                                         rel=NEXT_MODEL_TOLERANCE_PCT / 100)
    assert crosstalk["ladder_fext_pct"] == pytest.approx(crosstalk["model_fext_pct"],
                                                         abs=FEXT_MODEL_TOLERANCE_POINTS)
    assert abs(crosstalk["ladder_fext_pct"]) < FEXT_LIMIT_PCT
