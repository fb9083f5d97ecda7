import json
import math

import numpy as np
import pytest

from dael import lane_model, prbs

UI = 62.5
DT = 0.25
PEAK_PS = 200.0
FAR_PEAK_V = 0.1


def triangle(t, centre, half_width, height):
    return height * np.clip(1 - np.abs(t - centre) / half_width, 0, None)


def synthetic_params():
    """Narrow triangles, so that every pulse has one cursor: far bit s at 200 ps, own bit at 60 ps + rc ps."""
    t = np.arange(0, 1000, DT)
    far = triangle(t, PEAK_PS, 25, FAR_PEAK_V)
    echo = lambda eg, rc: triangle(t, 60 + rc, 25, 0.04 * (eg - 16) / 16)
    return {
        "corner": "tt", "process": "tt", "vdd": 0.7, "temp": 25, "rscale": 1.0, "cscale": 1.0,
        "ui_ps": UI, "dt_ps": DT, "package_mm": 20.0, "cpu_s": 1.0,
        "far_pulse": {"own_quiet": far.tolist(), "own_sending": (0.8 * far).tolist()},
        "far_gain": {"own_quiet": FAR_PEAK_V, "own_sending": 0.8 * FAR_PEAK_V},
        "echo_pulse": {"eg": [0, 16, 31], "rc": [0, 7],
                       "pulse": [[echo(eg, rc).tolist() for rc in (0, 7)] for eg in (0, 16, 31)]},
        "ofsdac_step_v": 2e-3, "ofs_range_v": 0.126, "trim_step_v": -4e-3, "mid_offset_v": 1e-3,
        "clock": {"ph": [0, 32, 63], "delay_ps": [168.0, 200.0, 231.0], "odd_minus_even_ps": 0.0,
                  "ckofs_code": [-4, 0, 4], "ckofs_even_ps": [0.0, 0.0, 0.0], "ckofs_skew_ps": [-2.0, 0.0, 2.0],
                  "ckofs_skew_ps_per_code": 0.5},
        "drift": {"delay_ps_per_v": -200.0, "delay_ps_per_c": 0.1, "hyb_offset_v_per_v": 0.5,
                  "hyb_offset_v_per_c": 1e-4, "odd_minus_even_ps_per_v": 50.0},
        "sigma": {"hyb_v": 0.035, "slicer_v": 0.02, "clock_skew_ps": 3.0},
        "zcal": {"code": [0, 8, 16, 24, 31], "z_up_ohm": [400.0, 90.0, 50.0, 35.0, 28.0],
                 "z_down_ohm": [380.0, 88.0, 49.0, 34.0, 27.0]},
    }


def base_codes(lanes, **changes):
    codes = {key: np.zeros(lanes, dtype=int) for key in lane_model.CODE_KEYS}
    codes.update(eg=np.full(lanes, 16), ph=np.full(lanes, 32), mid=np.ones(lanes, dtype=int))
    for key, value in changes.items():
        codes[key] = np.full(lanes, value)
    return codes


def stream_words(seed, cycles):
    bits = np.array(prbs.prbs7(seed, 16 * cycles)).reshape(cycles, 16)
    return lane_model.word_of(bits), bits.ravel()


def run(bank, codes, cycles, far=None, own=None, far_mid=False):
    zero = np.zeros(cycles, dtype=np.uint16)
    far = zero if far is None else far
    own = zero if own is None else own
    received = [bank.receive(codes, own[n], far[n], far_mid) for n in range(cycles)]
    return np.array(received)  # cycle, lane


def bits_of(words):
    """Received words of one lane as a bit stream, bit 0 first."""
    return lane_model.word_bits(words, len(words)).ravel()


# DECISIONS

@pytest.mark.parametrize("delay_bits", [0, 4])
def test_far_bits_come_out_late_by_the_latency(delay_bits):
    params = synthetic_params()
    bank = lane_model.LaneBank(params, 2, None, 0.0, delay_bits, 1, noise_v_rms=0, rj_ps_rms=0)
    words, sent = stream_words(prbs.SEEDS["far_data"], 40)
    received = run(bank, base_codes(2), 40, far=words)
    latency = bank.latency[0]
    assert latency == bank.ahead[0] + delay_bits
    stream = bits_of(received[:, 0])
    assert np.array_equal(stream[latency:], sent[:len(sent) - latency])


def test_echo_sign_and_lag():
    params = synthetic_params()
    # own bit m lands at 60 ps after its launch: with own_to_far 15 ps the sample at 200 ps sees own bit s + 2
    bank = lane_model.LaneBank(params, 2, None, 15.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    words, sent = stream_words(prbs.SEEDS["own_data"], 40)
    codes = base_codes(2, mid=0)
    codes["eg"] = np.array([31, 0])  # replica too strong, then too weak: opposite echo signs
    received = run(bank, codes, 40, own=words, far_mid=True)
    latency = bank.latency[0]
    expected = sent[2:len(sent) - latency + 2]
    assert np.array_equal(bits_of(received[:, 0])[latency:], expected)
    assert np.array_equal(bits_of(received[:, 1])[latency:], 1 - expected)


def test_quiet_own_end_sends_no_echo():
    params = synthetic_params()
    params["mid_offset_v"] = 1e-3
    bank = lane_model.LaneBank(params, 1, None, 15.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    words, _ = stream_words(prbs.SEEDS["own_data"], 20)
    received = run(bank, base_codes(1, eg=0, mid=1), 20, own=words, far_mid=True)
    assert np.all(received == 0xFFFF)


def test_far_pulse_follows_whether_own_sends():
    params = synthetic_params()
    params["mid_offset_v"] = -0.45 * FAR_PEAK_V  # between the two far pulses' half peaks
    ones = np.full(20, 0xFFFF, dtype=np.uint16)
    quiet = lane_model.LaneBank(params, 1, None, 0.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    sending = lane_model.LaneBank(params, 1, None, 0.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    assert run(quiet, base_codes(1, mid=1), 20, far=ones)[-1, 0] == 0xFFFF
    assert run(sending, base_codes(1, mid=0), 20, far=ones)[-1, 0] == 0


def test_odd_slicer_skew_moves_only_the_odd_instants():
    params = synthetic_params()
    params["mid_offset_v"] = -1e-3
    bank = lane_model.LaneBank(params, 1, None, 0.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    ones = np.full(20, 0xFFFF, dtype=np.uint16)
    # ckofs 60 at 0.5 ps a code puts the odd instant 30 ps late, off the 25 ps half-wide pulse
    received = run(bank, base_codes(1, ckofs=60), 20, far=ones)
    assert received[-1, 0] == 0x5555


# OFFSETS, CODES AND DRIFT

def test_ofsdac_and_trims_by_sign_and_slicer():
    params = synthetic_params()  # mid offset +1 mV, ofsdac 2 mV a code, trim threshold -4 mV a code
    cases = [
        (dict(), 0xFFFF),
        (dict(ofs=1, ofs_s=1), 0x0000),  # 1 - 2 mV
        (dict(ofs=1, ofs_s=0), 0xFFFF),
        (dict(trim_even=0b10001), 0xAAAA),  # even threshold +4 mV: even bits drop
        (dict(trim_odd=0b10001), 0x5555),
        (dict(ofs=2, ofs_s=1, trim_odd=0b00001), 0xAAAA),  # -3 mV against an odd threshold of -4 mV
    ]
    for changes, expected in cases:
        bank = lane_model.LaneBank(params, 1, None, 0.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
        received = run(bank, base_codes(1, **changes), 4, far_mid=True)
        assert received[-1, 0] == expected, changes


def test_offsets_report_the_draws_and_the_residual():
    params = synthetic_params()
    bank = lane_model.LaneBank(params, 3, [5, None, 5], 0.0, 0, 1)
    run(bank, base_codes(3, ofs=3, ofs_s=1, trim_even=0b10010), 1, far_mid=True)
    first, unseeded, again = bank.offsets(0), bank.offsets(1), bank.offsets(2)
    assert first == again
    assert unseeded["hyb_v"] == unseeded["slicer_even_v"] == unseeded["clock_skew_ps"] == 0.0
    assert unseeded["even_v"] == pytest.approx(1e-3 - 6e-3 - 8e-3)
    assert unseeded["odd_v"] == pytest.approx(1e-3 - 6e-3)
    assert first["even_v"] == pytest.approx(first["hyb_v"] + 1e-3 - 6e-3 - first["slicer_even_v"] - 8e-3)


def test_mismatch_draws_take_the_characterised_sigmas():
    params = synthetic_params()
    bank = lane_model.LaneBank(params, 400, range(400), 0.0, 0, 1)
    spread = bank.draws.std(axis=0)
    expected = [0.035, 0.02, 0.02, 3.0]
    assert spread == pytest.approx(expected, rel=0.12)


def test_sampling_instants_follow_ph_ckofs_and_condition():
    params = synthetic_params()
    bank = lane_model.LaneBank(params, 1, None, 0.0, 0, 1)
    codes = lane_model.check_codes(base_codes(1, ph=16, ckofs=20, ckofs_s=1), 1)
    delay, skew = bank.sampling_instants(codes)
    assert delay[0] == pytest.approx(184.0) and skew[0] == pytest.approx(-10.0)
    bank.set_condition(0.665, 125)
    delay, skew = bank.sampling_instants(codes)
    assert delay[0] == pytest.approx(184.0 + 7.0 + 10.0)
    assert skew[0] == pytest.approx(-10.0 - 1.75)
    assert bank.input_offset_v(codes)[0] == pytest.approx(1e-3 - 0.0175 + 0.01)


def test_ckofs_moves_each_edge_by_the_shift_of_its_own_sign():
    params = synthetic_params()
    params["clock"].update(ckofs_even_ps=[-3.0, 0.0, 5.0], ckofs_skew_ps=[8.0, 0.0, -10.0])
    bank = lane_model.LaneBank(params, 3, None, 0.0, 0, 1)
    codes = lane_model.check_codes(base_codes(3, ph=16) | {"ckofs": np.array([8, 8, 2]), "ckofs_s": np.array([0, 1, 1])}, 3)
    delay, skew = bank.sampling_instants(codes)
    assert delay == pytest.approx([184.0 + 10.0, 184.0 - 6.0, 184.0 - 1.5])
    assert skew == pytest.approx([-20.0, 16.0, 4.0])
    assert lane_model.even_delay_ps(params, 16, 8, 1) == pytest.approx(178.0)


def test_a_ckofs_table_of_unequal_length_or_order_fails():
    for change in ({"ckofs_even_ps": [0.0, 1.0]}, {"ckofs_code": [4, 0, -4]}):
        params = synthetic_params()
        params["clock"].update(change)
        with pytest.raises(lane_model.ParamsError, match="ckofs"):
            lane_model.check_params(params)


def test_condition_moves_the_decisions():
    params = synthetic_params()
    params["mid_offset_v"] = -1e-3
    params["drift"]["hyb_offset_v_per_c"] = 0.0
    bank = lane_model.LaneBank(params, 1, None, 0.0, 0, 1, noise_v_rms=0, rj_ps_rms=0)
    ones = np.full(10, 0xFFFF, dtype=np.uint16)
    assert run(bank, base_codes(1), 10, far=ones)[-1, 0] == 0xFFFF
    bank.set_condition(0.7, 25 + 300)  # 30 ps later: off the pulse
    assert run(bank, base_codes(1), 10, far=ones)[-1, 0] == 0


# NOISE AND JITTER

def fraction_of_ones(words):
    return float(np.mean(lane_model.word_bits(words.ravel(), words.size)))


def test_noise_is_half_a_millivolt_rms():
    params = synthetic_params()
    params["mid_offset_v"] = 0.5e-3  # one sigma: ones with odds Phi(1)
    bank = lane_model.LaneBank(params, 32, None, 0.0, 0, 7, rj_ps_rms=0)
    received = run(bank, base_codes(32), 200, far_mid=True)
    assert fraction_of_ones(received) == pytest.approx(0.5 * (1 + math.erf(1 / math.sqrt(2))), abs=0.01)


@pytest.mark.parametrize("rj, expected", [(1.0, 0.1587), (2.0, 0.3085)])
def test_jitter_through_a_known_slope(rj, expected):
    params = synthetic_params()
    t = np.arange(0, 1000, DT)
    ramp = np.where(np.abs(t - PEAK_PS) < 25, 1e-3 * (t - PEAK_PS), 0.0)  # 1 mV/ps through zero at the instant
    params["far_pulse"] = {"own_quiet": ramp.tolist(), "own_sending": ramp.tolist()}
    params["mid_offset_v"] = -0.5e-3  # ones only where 0.5 mV/ps x j > 0.5 mV: j > 1 ps
    bank = lane_model.LaneBank(params, 32, None, 0.0, 0, 3, noise_v_rms=0, rj_ps_rms=rj)
    received = run(bank, base_codes(32), 200, far=np.full(200, 0xFFFF, dtype=np.uint16))
    assert fraction_of_ones(received[4:]) == pytest.approx(expected, abs=0.01)


def test_fixed_seeds_repeat():
    params = synthetic_params()
    words, _ = stream_words(prbs.SEEDS["far_data"], 30)
    first = run(lane_model.LaneBank(params, 4, [1, 2, 3, 4], 10.0, 2, 9), base_codes(4, ofs=5), 30, far=words)
    second = run(lane_model.LaneBank(params, 4, [1, 2, 3, 4], 10.0, 2, 9), base_codes(4, ofs=5), 30, far=words)
    assert np.array_equal(first, second)


def test_a_pair_receives_as_each_bank_alone():
    params = synthetic_params()
    alone = [lane_model.LaneBank(params, 4, [1, 2, 3, 4], 10.0, 2, 9), lane_model.LaneBank(params, 4, [5, 6, 7, 8], -10.0, 2, 10)]
    paired = [lane_model.LaneBank(params, 4, [1, 2, 3, 4], 10.0, 2, 9), lane_model.LaneBank(params, 4, [5, 6, 7, 8], -10.0, 2, 10)]
    pair = lane_model.BankPair(*paired)
    rng = np.random.default_rng(4)
    codes = [base_codes(4, mid=0), base_codes(4, mid=0)]
    for cycle in range(200):
        end, lane = rng.integers(2), rng.integers(4)
        codes[end] = {key: value.copy() for key, value in codes[end].items()}
        codes[end]["ph"][lane] = rng.integers(28, 36)        # back and forth, as a phase search goes
        if cycle % 50 == 25:
            codes[end]["ofs"][lane], codes[end]["mid"][lane] = rng.integers(0, 64), rng.integers(0, 2)
        if cycle == 100:
            for bank in alone + paired:
                bank.set_condition(0.68, 60)
        words = rng.integers(0, 1 << 16, (2, 4)).astype(np.uint16)
        expected = [alone[0].receive(codes[0], words[0], words[1], codes[1]["mid"]),
                    alone[1].receive(codes[1], words[1], words[0], codes[0]["mid"])]
        matrices = [lane_model.code_matrix(end_codes, 4) for end_codes in codes]
        assert np.array_equal(pair.receive(matrices, words), expected)


def test_sampling_instants_are_the_clock_path_at_every_code():
    params = synthetic_params()
    bank = lane_model.LaneBank(params, 64, list(range(64)), 0.0, 0, 1)
    bank.set_condition(0.72, 40)
    for ckofs in range(64):
        for sign in (0, 1):
            codes = lane_model.check_codes(base_codes(64, ckofs=ckofs, ckofs_s=sign) | {"ph": np.arange(64)}, 64)
            delay, skew = bank.sampling_instants(codes)
            drift = params["drift"]
            assert np.array_equal(delay, lane_model.even_delay_ps(params, np.arange(64), ckofs, sign)
                                  + drift["delay_ps_per_v"] * (0.72 - 0.7) + drift["delay_ps_per_c"] * (40 - 25))
            assert np.array_equal(skew, lane_model.odd_skew_ps(params, ckofs, sign) + bank.draws[:, 3]
                                  + drift["odd_minus_even_ps_per_v"] * (0.72 - 0.7))


# INPUTS THAT MUST FAIL

def test_codes_missing_or_outside_their_field_fail():
    bank = lane_model.LaneBank(synthetic_params(), 2, None, 0.0, 0, 1)
    codes = base_codes(2)
    del codes["ckofs_s"]
    with pytest.raises(KeyError, match="ckofs_s"):
        bank.receive(codes, 0, 0, False)
    with pytest.raises(ValueError, match="ph"):
        bank.receive(base_codes(2, ph=64), 0, 0, False)


def test_odd_delay_bits_fail():
    with pytest.raises(ValueError, match="even"):
        lane_model.LaneBank(synthetic_params(), 1, None, 0.0, 3, 1)


def test_missing_or_garbled_characterisation_fails(tmp_path):
    with pytest.raises(lane_model.ParamsError, match="cannot read"):
        lane_model.read_params(tmp_path / "nothing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"ui_ps": 62.5, "dt_ps": ')
    with pytest.raises(lane_model.ParamsError, match="not valid JSON"):
        lane_model.read_params(garbled)

    good = tmp_path / "good.json"
    good.write_text(json.dumps(synthetic_params()))
    assert lane_model.read_params(good)["ui_ps"] == UI

    damaged = []
    params = synthetic_params()
    del params["clock"]["delay_ps"]
    damaged.append(params)
    params = synthetic_params()
    params["far_pulse"]["own_sending"][10] = float("nan")
    damaged.append(params)
    params = synthetic_params()
    params["echo_pulse"]["rc"] = [0, 3, 7]
    damaged.append(params)
    params = synthetic_params()
    params["sigma"]["hyb_v"] = "35 mV"
    damaged.append(params)
    for index, params in enumerate(damaged):
        path = tmp_path / f"damaged_{index}.json"
        path.write_text(json.dumps(params))
        with pytest.raises(lane_model.ParamsError):
            lane_model.read_params(path)


# ZCAL COMPARATOR

def test_zcal_decisions_and_chop():
    params = synthetic_params()
    zcal = lane_model.ZcalModel(params, None)
    assert zcal.impedance("up", 16) == pytest.approx(50.0)
    assert zcal.compare("up", 12, 0) == 1  # fewer units: weaker than 50 ohm
    assert zcal.compare("up", 20, 0) == 0
    assert zcal.compare("up", 12, 1) == 0  # chop inverts the decision
    assert zcal.compare("down", 15, 0) == 1
    assert zcal.compare("down", 17, 0) == 0
    assert zcal.compare("down", 16, 0, up_code=15) == 0  # the pull-up at 15 is weaker still
    with pytest.raises(ValueError):
        zcal.compare("sideways", 16, 0)


def test_zcal_offset_flips_with_chop():
    zcal = lane_model.ZcalModel(synthetic_params(), None)
    for offset in (0.05, -0.05):  # larger than a code's worth at 15 and 17
        zcal.offset_v = offset
        raw = {(code, chop): zcal.compare("up", code, chop) for code in (15, 17) for chop in (0, 1)}
        assert set(raw.values()) == {int(offset > 0)}


def test_zcal_offset_takes_the_slicer_sigma():
    params = synthetic_params()
    offsets = [lane_model.ZcalModel(params, seed).offset_v for seed in range(400)]
    assert np.std(offsets) == pytest.approx(0.02, rel=0.12)
