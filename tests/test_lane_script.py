"""The lane script's deck, checking and eye measurement, on the behavioural stand-in of tests/cases."""

import re

import pytest

from dael import lane

ROOT = lane.ROOT
STANDIN = ROOT / "tests/cases/standin_lane.spice"
PACKAGE = ROOT / "build/channel/package.spice"
LOSSLESS = ROOT / "tests/cases/lossless_package.spice"


def run(tmp_path, lane_file, bits=130, codes=None, package=LOSSLESS):
    if codes is None:
        codes = tmp_path / "codes.toml"
        codes.write_text("")
    return lane.main(["--lane", str(lane_file), "--package", str(package), "--codes", str(codes),
                      "--out", str(tmp_path / "run"), "--bits", str(bits)])


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


def test_standin_lane_through_the_package_is_error_free(tmp_path, capsys):
    assert run(tmp_path, STANDIN, package=PACKAGE) == 0
    found = figures(capsys.readouterr().out)
    assert found["errors"] == 0 and found["bits"] == 130
    assert 100 < found["eye_height_mv"] < 900
    assert 0.4 < found["eye_width_ui"] <= 1.0


def test_a_swapped_slicer_input_gives_errors_and_no_eye(tmp_path, capsys):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(STANDIN.read_text().replace("bdiff diff vss v = v(ip, in)", "bdiff diff vss v = v(in, ip)"))
    assert run(tmp_path, swapped, bits=130) == 0
    found = figures(capsys.readouterr().out)
    assert found["errors"] > 40
    assert found["eye_width_ui"] == 0


def test_a_dead_clock_fails(tmp_path):
    dead = tmp_path / "dead.spice"
    dead.write_text(STANDIN.read_text().replace("(v(ckdelayed, vss) - 0.175)", "(0*v(ckdelayed, vss) - 0.175)"))
    assert run(tmp_path, dead, bits=20) == 1


def test_a_missing_codes_file_fails(tmp_path):
    assert run(tmp_path, STANDIN, bits=20, codes=tmp_path / "absent.toml") == 1


def test_code_pins_take_their_bits():
    codes = {"eg": 0b10110, "s": 1}
    assert [lane.code_level(f"eg{bit}", codes) for bit in range(5)] == ["0", "vdd", "vdd", "0", "vdd"]
    assert lane.code_level("s", codes) == "vdd"
    with pytest.raises(lane.LaneError):
        lane.code_level("zz3", codes)


def test_kit_driver_devices_are_named_for_the_model():
    text = lane.kit_cell(lane.DRIVER)
    devices = [line for line in text.split("\n") if re.match(r"(?i)[mn]\w*\s", line)]
    assert devices and all(line.startswith("N") and " W=" not in line.upper() for line in devices)
    assert re.search(rf"(?im)^\.subckt {lane.DRIVER} ", text)


def test_nrz_points_ramp_at_each_change():
    points = lane.nrz_pwl([0, 1, 1, 0], 0.0, 0.1, 0.6, 20e-12)
    assert points == [(0.0, 0.1), (lane.UI, 0.1), (lane.UI + 20e-12, 0.6), (3 * lane.UI, 0.6), (3 * lane.UI + 20e-12, 0.1)]


def test_a_corner_outside_the_limits_comes_from_signoff(monkeypatch):
    for key, value in {"SIGNOFF_CORNER": "ss_cold", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "0",
                       "SIGNOFF_RSCALE": "1.15", "SIGNOFF_CSCALE": "1.15"}.items():
        monkeypatch.setenv(key, value)
    corner = lane.corner_settings("ss_cold")
    assert corner["process"] == "ss" and corner["temp"] == 0 and corner["params"] == {"rscale": 1.15, "cscale": 1.15}
    assert lane.corner_settings("tt")["vdd"] == 0.70
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(lane.LaneError):
        lane.corner_settings("ss_cold")
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(lane.LaneError):
        lane.corner_settings("ss_cold")


def test_a_run_measured_again_needs_its_params_and_its_phase(tmp_path, capsys):
    folder = tmp_path / "finished"
    folder.mkdir()
    arguments = ["--lane", str(STANDIN), "--package", str(LOSSLESS), "--out", str(tmp_path / "run"), "--again", str(folder)]
    assert lane.main(arguments) == 1
    assert "needs --params" in capsys.readouterr().err
    from test_lane_model import synthetic_params
    import json
    params = tmp_path / "params.json"
    params.write_text(json.dumps(synthetic_params()))
    codes = {key: 0 for key in ("zu", "zd", "mid", "rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s")}
    (folder / "codes.json").write_text(json.dumps({"state": "READY", "codes": [codes]}))
    assert lane.main(arguments + ["--params", str(params)]) == 1
    assert "no own_to_far_ps" in capsys.readouterr().err
    (folder / "codes.json").write_text(json.dumps({"state": "READY", "codes": [codes], "own_to_far_ps": 0.0}))
    assert lane.main(arguments + ["--params", str(params)]) == 1
    assert "lane.dat was not written" in capsys.readouterr().err
