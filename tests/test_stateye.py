import json
import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr, ndtri

from dael import channel, lane_model, pulses, stateye
from test_lane_model import synthetic_params

UI = 62.5
DT = 0.25
RECORD = np.arange(0, 1000, DT)
CENTRE = 200.0
EVEN = {"even": CENTRE}
ZERO = {"even": 0.0}
Z_1E12 = -ndtri(2e-12)  # the bathtub edge sits where BER = Phi(-z)/2


def trapezoid(height, rise, centre=CENTRE, width=UI):
    """A far bit of the given height, linear edges of length rise centred on its UI's boundaries."""
    edge = np.clip((width / 2 + rise / 2 - np.abs(RECORD - centre)) / rise, 0, 1)
    return height * edge


def steps(*levels, start=CENTRE - UI / 2):
    """A pulse flat over each UI from start: the main cursor, then each post-cursor."""
    pulse = np.zeros_like(RECORD)
    for index, level in enumerate(levels):
        pulse[(RECORD >= start + index * UI) & (RECORD < start + (index + 1) * UI)] = level
    return pulse


def lane_pulses(far, far_channel=None, residual=None, reflection=None, next_pulse=None, fext=None):
    zero = np.zeros_like(RECORD)
    return pulses.Pulses(ui_ps=UI, dt_ps=DT, far=far, far_channel=far if far_channel is None else far_channel,
                         residual=zero if residual is None else residual,
                         reflection=zero if reflection is None else reflection,
                         next=zero if next_pulse is None else next_pulse, fext=zero if fext is None else fext,
                         gain=1.0, chain_delay_ps=0.0, echo_main_ps=0.0)


# HEIGHT

def hand_height(main, post, sigma):
    """Inner eye at 1e-12 for a main cursor and one post-cursor with Gaussian noise: BER near the top is
    (Phi((y - (main - post)/2)/s) + Phi((y - (main + post)/2)/s)) / 4."""
    inner, outer = (main - post) / 2, (main + post) / 2
    rate = lambda y: (ndtr((y - inner) / sigma) + ndtr((y - outer) / sigma)) / 4 - 1e-12
    return 2 * brentq(rate, 0, inner)


@pytest.mark.parametrize("sigma", [0.5e-3, 1e-3])
def test_height_of_known_cursors_with_noise(sigma):
    eye = stateye.statistical_eye(lane_pulses(steps(0.1, 0.02)), 0.0, EVEN, ZERO, noise_v_rms=sigma)
    assert eye.height_v == pytest.approx(hand_height(0.1, 0.02, sigma), abs=0.1e-3)


def test_height_without_noise_is_main_less_twice_the_isi():
    eye = stateye.statistical_eye(lane_pulses(steps(0.1, 0.02, -0.01)), 0.0, EVEN, ZERO, noise_v_rms=0, rj_ps_rms=0)
    assert eye.height_v == pytest.approx(0.1 - 0.02 - 0.01, abs=0.25e-3)


def test_swapped_sign_shuts_the_eye():
    eye = stateye.statistical_eye(lane_pulses(-steps(0.1, 0.02)), 0.0, EVEN, ZERO)
    assert eye.height_v == 0.0 and eye.width_ui == 0.0


def test_height_is_taken_at_the_slicer_instant():
    far = trapezoid(0.1, 20.0)
    eye = stateye.statistical_eye(lane_pulses(far), 0.0, {"even": CENTRE, "odd": CENTRE + UI + 25.0}, {"even": 0.0, "odd": 0.0},
                                  noise_v_rms=0, rj_ps_rms=0)
    # 25 ps late the odd slicer sits u = 6.25 ps before the crossing of a 20 ps edge: the eye there is A 2u/20
    assert eye.heights_v["even"] == pytest.approx(0.1, abs=0.25e-3)
    assert eye.heights_v["odd"] == pytest.approx(0.0625, abs=0.3e-3)
    assert eye.height_v == eye.heights_v["odd"]


# WIDTH

@pytest.mark.parametrize("noise, rj", [(0.5e-3, 1.0), (0.5e-3, 0.0), (1e-3, 2.0)])
def test_noise_and_jitter_shrink_the_width_as_by_hand(noise, rj):
    # Edges of 20 ps through 100 mV: noise counts as 20 ps x noise / 100 mV of timing, added in quadrature.
    eye = stateye.statistical_eye(lane_pulses(trapezoid(0.1, 20.0)), 0.0, EVEN, ZERO, noise_v_rms=noise, rj_ps_rms=rj)
    spread = math.hypot(rj, 20.0 * noise / 0.1)
    assert eye.width_ui == pytest.approx((UI - 2 * Z_1E12 * spread) / UI, abs=0.003)


def test_bathtub_follows_the_gaussian_edge():
    eye = stateye.statistical_eye(lane_pulses(trapezoid(0.1, 20.0)), 0.0, EVEN, ZERO, noise_v_rms=0.5e-3, rj_ps_rms=1.0)
    spread = math.hypot(1.0, 0.1)
    bathtub = eye.bathtub(0.0)
    for offset in (-3.0, -5.0):  # ps inside the right edge
        at = np.argmin(np.abs(eye.times_ps - (CENTRE + UI / 2 + offset)))
        expected = math.log10(ndtr((eye.times_ps[at] - CENTRE - UI / 2) / spread) / 2)
        assert bathtub[at] == pytest.approx(expected, abs=0.1)  # 0.5 ps steps against a 1 ps Gaussian


def test_offset_threshold_narrows_the_width():
    # A threshold of 20 mV on 20 ps edges of 100 mV moves each crossing 4 ps inwards (the A/2 swing about 0).
    far = trapezoid(0.1, 20.0)
    centred = stateye.statistical_eye(lane_pulses(far), 0.0, EVEN, ZERO, noise_v_rms=0, rj_ps_rms=0)
    moved = stateye.statistical_eye(lane_pulses(far), 0.0, EVEN, {"even": 0.02}, noise_v_rms=0, rj_ps_rms=0)
    assert (centred.width_ui - moved.width_ui) * UI == pytest.approx(8.0, abs=0.6)


# PHASE SWEEP, BUDGET AND WORST

def narrow_echo(height=0.06, at=60.0):
    return height * np.clip(1 - np.abs(RECORD - at) / 10, 0, None)


def test_sweep_finds_the_phase_where_the_echo_lands():
    # own bit at 60 ps after its launch hits the 200 ps instant when own_to_far = 140 - 2 UI = 15 ps (modulo 1 UI)
    lane = lane_pulses(trapezoid(0.1, 20.0), residual=narrow_echo())
    eyes, worst = stateye.sweep(lane, EVEN, ZERO, 0.0, phases=16, rj_ps_rms=0)
    assert worst.own_to_far_ps == pytest.approx(15.625)
    assert min(eyes, key=lambda eye: eye.height_v).own_to_far_ps == worst.own_to_far_ps
    # the echo's cursor is 0.625 ps off its peak there; at the opposite phase it misses the instant
    assert worst.height_v == pytest.approx(hand_height(0.1, 0.06 * (1 - 0.625 / 10), 0.5e-3), abs=0.1e-3)
    opposite = stateye.statistical_eye(lane, -15.0, EVEN, ZERO, rj_ps_rms=0)
    assert opposite.height_v == pytest.approx(0.1 - 2 * -ndtri(1e-12) * 0.5e-3, abs=0.1e-3)


def test_worst_picks_the_smaller_in_either_order():
    small = stateye.Eye(ui_ps=UI, times_ps=np.zeros(1), levels_v=np.zeros(1), ber=np.zeros((1, 1)), height_v=0.03, width_ui=0.5)
    large = stateye.Eye(ui_ps=UI, times_ps=np.zeros(1), levels_v=np.zeros(1), ber=np.zeros((1, 1)), height_v=0.05, width_ui=0.3)
    assert stateye.worst([small, large]) is small
    assert stateye.worst([large, small]) is small
    narrow = stateye.Eye(ui_ps=UI, times_ps=np.zeros(1), levels_v=np.zeros(1), ber=np.zeros((1, 1)), height_v=0.03, width_ui=0.2)
    assert stateye.worst([small, narrow]) is narrow
    assert stateye.worst([narrow, small]) is narrow
    with pytest.raises(stateye.EyeError):
        stateye.worst([])


def test_closure_of_each_impairment():
    far = steps(0.1, 0.02)
    lane = lane_pulses(far, far_channel=steps(0.1, 0.012), residual=narrow_echo(0.01, 140.0 - 2 * UI + 60.0),
                       reflection=steps(0.0, 0.004, start=300.0), next_pulse=steps(0.002, start=100.0), fext=steps(0.0, 0.001, start=40.0))
    budget = stateye.closures(lane, 0.0, EVEN, {"even": -0.003}, noise_v_rms=0, rj_ps_rms=0)
    # Without noise each closure is twice the sum of the impairment's cursors at the instant times 1/2 each.
    expected = {"far_isi": 0.012, "chain": 0.008, "residual_echo": 0.01, "reflection": 0.004, "next": 0.004,
                "fext": 0.002, "offset": 0.006}
    for name, value in expected.items():
        assert budget[name] == pytest.approx(value, abs=0.3e-3), name


def test_lane_setting_reads_ph_ckofs_ofs_and_trims():
    params = synthetic_params()  # delay 200 ps at ph 32, 0.5 ps a ckofs code, 2 mV an ofs code, -4 mV a trim code
    codes = dict(zu=16, zd=16, mid=0, rc=0, eg=16, ofs=2, ofs_s=1, trim_even=0b10011, trim_odd=1, ph=32, ckofs=4, ckofs_s=0)
    instants, thresholds = stateye.lane_setting(params, codes)
    assert instants == pytest.approx({"even": 200.0, "odd": 200.0 + UI + 2.0})
    assert thresholds["even"] == pytest.approx(12e-3 - (1e-3 - 4e-3))
    assert thresholds["odd"] == pytest.approx(-4e-3 - (1e-3 - 4e-3))


# PULSES

def test_echo_split_at_one_ui_of_the_main_cursor():
    params = synthetic_params()
    t = np.arange(0, 1000, DT)
    reflection = 0.03 * np.clip(1 - np.abs(t - 330) / 15, 0, None)  # larger than the residual, a round trip later
    table = params["echo_pulse"]
    table["pulse"] = [[(np.array(pulse) + reflection).tolist() for pulse in row] for row in table["pulse"]]
    main = pulses.echo_main_ps(params, 0)
    assert main == pytest.approx(60.0)
    echo = lane_model.echo_pulse(params, 24, 0)
    residual, rest = pulses.split_echo(echo, DT, UI, main)
    assert np.allclose(residual + rest, echo)
    assert np.all(residual[np.abs(t - 60) > UI] == 0) and np.all(rest[np.abs(t - 60) <= UI] == 0)
    assert rest.max() == pytest.approx(0.03) and residual.max() == pytest.approx(0.02)


def test_pads_change_nothing_at_zero_capacitance():
    frequency, scattering = pulses.padded_scattering(0.0, frequency_step=1e9, frequency_top=20e9)
    bare = channel.scattering(channel.build_line(channel.read_parameters()), frequency, 3)
    assert np.allclose(scattering, bare)
    _, padded = pulses.padded_scattering(1.0, frequency_step=1e9, frequency_top=20e9)
    assert abs(padded[8, 4, 1]) < abs(bare[8, 4, 1])  # the pads cost loss at 8 GHz


def test_neighbours_referred_by_the_far_gain_and_delay():
    params = synthetic_params()
    lane = pulses.build(params, {"eg": 16, "rc": 0})
    frequency, scattering = pulses.padded_scattering(1.0)
    pad = pulses.port_pulse(frequency, scattering, "fv", "nv", 0.5, UI, DT, 1000)
    pad_peak, pad_time = pulses.peak(pad, DT)
    assert 0.15 < pad_peak < 0.25  # 0.25 V into a matched line, less the loss
    assert lane.gain == pytest.approx(0.08 / pad_peak)
    assert lane.chain_delay_ps == pytest.approx(200.0 - pad_time)
    channel_peak, channel_time = pulses.peak(lane.far_channel, DT)
    assert channel_peak == pytest.approx(0.08, abs=2e-4) and channel_time == pytest.approx(200.0, abs=0.5)
    next_pad = pulses.port_pulse(frequency, scattering, "na", "nv", 0.7, UI, DT, 1000)
    assert np.max(np.abs(lane.next)) == pytest.approx(lane.gain * np.max(np.abs(next_pad)), rel=0.01)
    assert 0.005 < np.max(np.abs(next_pad)) / 0.35 < 0.03  # NEXT of a few per cent of the line swing


# COMMAND LINE: INPUTS THAT MUST FAIL

def write_codes(path, state="READY"):
    codes = dict(zu=16, zd=16, mid=0, rc=0, eg=16, ofs=0, ofs_s=0, trim_even=0, trim_odd=0, ph=32, ckofs=0, ckofs_s=0)
    path.write_text(json.dumps({"codes": [codes], "state": state, "cause": "none" if state == "READY" else "ofs_end"}))


def test_missing_or_garbled_characterisation_fails_and_writes_nothing(tmp_path, capsys):
    write_codes(tmp_path / "codes.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    for params in (tmp_path / "missing.json", garbled):
        out = tmp_path / "eye"
        assert stateye.main(["--corner", "tt", "--params", str(params), "--codes", str(tmp_path / "codes.json"), "--out", str(out)]) == 2
        assert not out.exists()
        message = capsys.readouterr().err
        assert "cannot read the characterisation" in message or "not valid JSON" in message


def test_bad_corner_or_failed_training_stops(tmp_path, capsys):
    params = tmp_path / "params.json"
    params.write_text(json.dumps(synthetic_params()))
    write_codes(tmp_path / "codes.json")
    out = tmp_path / "eye"
    assert stateye.main(["--corner", "xx", "--params", str(params), "--codes", str(tmp_path / "codes.json"), "--out", str(out)]) == 2
    assert "no corner 'xx'" in capsys.readouterr().err
    write_codes(tmp_path / "failed.json", state="FAIL")
    assert stateye.main(["--corner", "tt", "--params", str(params), "--codes", str(tmp_path / "failed.json"), "--out", str(out)]) == 2
    assert "FAIL" in capsys.readouterr().err
    assert not out.exists()
