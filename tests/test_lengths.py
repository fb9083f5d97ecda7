import copy
import json

import numpy as np
import pytest

from dael import channel, lane_model, lengths, pulses, stateye
from test_lane_model import DT, synthetic_params
from test_stateye import lane_pulses, steps

TAU_PS = 6.5  # the package's delay a mm


def params_with_reflection():
    """Synthetic params with pulses as smooth and wide as the package leaves them (80 ps at half height): a far
    pulse at 200 ps, and an echo that carries a round trip at 500 ps, well away from its main cursor at 60 ps + rc."""
    params = synthetic_params()
    t = np.arange(len(params["echo_pulse"]["pulse"][0][0])) * DT
    far = 0.1 * np.exp(-(((t - 200) / 48) ** 2))
    params["far_pulse"] = {"own_quiet": far.tolist(), "own_sending": (0.8 * far).tolist()}
    params["far_gain"] = {"own_quiet": 0.1, "own_sending": 0.08}
    reflection = 0.01 * np.exp(-(((t - 500) / 48) ** 2))
    table = params["echo_pulse"]
    table["pulse"] = [[(np.array(pulse) + reflection).tolist() for pulse in row] for row in table["pulse"]]
    return params


def peak_time(pulse):
    return float(np.argmax(np.abs(pulse)) * DT)


# THE MODEL MOVED TO ANOTHER LENGTH

def test_the_own_length_changes_nothing():
    params = params_with_reflection()
    same = lengths.at_length(params, 20.0)
    size = len(params["far_pulse"]["own_sending"])
    assert np.allclose(same["far_pulse"]["own_sending"][:size], params["far_pulse"]["own_sending"], atol=1e-12)
    assert np.allclose(np.array(same["echo_pulse"]["pulse"])[..., :size], params["echo_pulse"]["pulse"], atol=1e-12)
    assert same["clock"]["delay_ps"] == pytest.approx(params["clock"]["delay_ps"])


@pytest.mark.parametrize("length_mm", [16.0, 24.0])
def test_far_pulse_and_clock_move_once_and_the_reflection_twice(length_mm):
    params = params_with_reflection()
    moved = lengths.at_length(params, length_mm)
    change = (length_mm - 20.0) * TAU_PS
    far, far_moved = np.array(params["far_pulse"]["own_sending"]), np.array(moved["far_pulse"]["own_sending"])
    assert peak_time(far_moved) == pytest.approx(peak_time(far) + change, abs=2.0)
    # less line, less loss: a shorter package gives a higher far peak
    assert (far_moved.max() > far.max()) == (length_mm < 20.0)
    assert moved["far_gain"]["own_sending"] == pytest.approx(far_moved.max())
    assert moved["clock"]["delay_ps"] == pytest.approx([delay + change for delay in params["clock"]["delay_ps"]])
    assert moved["package_mm"] == length_mm

    echo, echo_moved = np.array(params["echo_pulse"]["pulse"][2][0]), np.array(moved["echo_pulse"]["pulse"][2][0])
    late = slice(int(250 / DT), None)
    assert peak_time(echo_moved[late]) == pytest.approx(peak_time(echo[late]) + 2 * change, abs=3.0)
    near = slice(0, int(150 / DT))
    assert np.allclose(echo_moved[near], echo[near], atol=1e-5)


def test_nonpositive_length_missing_length_or_another_channel_fails():
    params = synthetic_params()
    with pytest.raises(lane_model.ParamsError, match="positive"):
        lengths.at_length(params, 0.0)
    missing = copy.deepcopy(params)
    del missing["package_mm"]
    with pytest.raises(lane_model.ParamsError, match="package_mm"):
        lengths.at_length(missing, 18.0)
    other = dict(params, package_mm=18.0)
    with pytest.raises(lane_model.ParamsError, match="characterise again"):
        lengths.at_length(other, 16.0)


def test_the_line_cut_shorter_loses_in_proportion():
    line = channel.build_line(channel.read_parameters())
    half = channel.at_length(line, 10.0)
    assert half.capacitance == line.capacitance and half.skin_coefficient == line.skin_coefficient
    gamma = channel.propagation(line, [8e9])[0]
    assert 20 * np.log10(np.e) * gamma.real * 0.02 == pytest.approx(channel.insertion_loss_db(line, 8e9), rel=0.1)
    assert channel.insertion_loss_db(half, 8e9) == pytest.approx(channel.insertion_loss_db(line, 8e9) / 2, rel=0.1)
    with pytest.raises(channel.ParameterError):
        channel.at_length(line, -1.0)


def test_neighbours_follow_the_length():
    params = synthetic_params()
    near = pulses.build(params, {"eg": 16, "rc": 0})
    long = pulses.build(lengths.at_length(params, 24.0), {"eg": 16, "rc": 0})
    # FEXT arrives a line delay after its edge, so 4 mm more line moves it by about 26 ps
    assert peak_time(long.fext) - peak_time(near.fext) == pytest.approx(4 * TAU_PS, abs=3.0)


# PLACEMENT IN THE EYE

@pytest.mark.parametrize("instant, expected", [(200.0, 0.5), (190.0, None), (215.0, None)])
def test_placement_is_the_instant_across_the_open_span(instant, expected):
    eye = stateye.statistical_eye(lane_pulses(steps(0.1)), 0.0, {"even": instant}, {"even": 0.0}, noise_v_rms=0.5e-3)
    _, left, right = stateye.open_span(eye.times_ps, eye.bathtub(0.0), around=eye.instants_ps["even"])
    placed = stateye.placement(eye, "even")
    assert placed == pytest.approx((instant - left) / (right - left))
    if expected is not None:
        assert placed == pytest.approx(expected, abs=0.01)
    assert (placed < 0.5) == (instant < 200.0) or instant == 200.0


def test_placement_in_a_shut_eye_is_not_a_number():
    eye = stateye.statistical_eye(lane_pulses(steps(0.1, 0.2)), 0.0, {"even": 200.0}, {"even": 0.0})
    assert np.isnan(stateye.placement(eye, "even"))


# THE SWEEP'S COMMAND LINE

def test_a_params_file_of_another_corner_fails(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(synthetic_params()))
    assert lengths.main(["sweep", "--corner", "ss", "--params", str(path), "--json", str(tmp_path / "rows.json")]) == 1
    assert "not ss" in capsys.readouterr().err
    assert not (tmp_path / "rows.json").exists()


def sweep_file(path, corner, heights, states=None):
    rows = [{"length_mm": 16.0 + index, "state": (states or {}).get(index, "READY"), "est_height_mv": height,
             "est_width_ui": 0.5} for index, height in enumerate(heights)]
    path.write_text(json.dumps({"corner": corner, "rows": rows}))
    return str(path)


@pytest.mark.parametrize("ss_heights, states, failures", [([41.0, 60.0], None, 0), ([60.0, 39.9], None, 1),
                                                          ([39.9, 60.0], None, 1), ([60.0, 60.0], {1: "FAIL"}, 1)])
def test_the_report_fails_a_length_not_ready_or_under_40_mv_at_ss(tmp_path, capsys, ss_heights, states, failures):
    sweeps = [sweep_file(tmp_path / "tt.json", "tt", [30.0, 30.0]), sweep_file(tmp_path / "ss.json", "ss", ss_heights, states)]
    code = lengths.main(["report", *sweeps, "--table", str(tmp_path / "table.md"), "--plot", str(tmp_path / "margin.png")])
    out = capsys.readouterr().out
    assert f"failures = {failures}" in out and code == (1 if failures else 0)
    assert (tmp_path / "margin.png").stat().st_size > 0
    table = (tmp_path / "table.md").read_text().splitlines()
    assert table[0] == "| length | tt height | tt width | ss height | ss width |" and len(table) == 4


def test_a_garbled_sweep_fails(tmp_path, capsys):
    (tmp_path / "bad.json").write_text("{")
    assert lengths.main(["report", str(tmp_path / "bad.json"), "--table", str(tmp_path / "t.md"),
                         "--plot", str(tmp_path / "p.png")]) == 1
    assert "holds no sweep" in capsys.readouterr().err


def test_the_round_trip_weight_hands_over_in_the_ui_before_it():
    times = np.array([0.0, 100.0, 156.25, 187.5, 218.75, 250.0, 400.0])
    weight = lengths.round_trip_weight(times, 250.0, 62.5)
    assert weight == pytest.approx([0.0, 0.0, 0.0, 0.5, 1.0, 1.0, 1.0])
