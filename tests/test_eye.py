import numpy as np
import pytest

from dael import eye, prbs

UI = 62.5e-12
STEP = 0.05e-12


def nrz(bits, amplitude, offset, ramp):
    """A wave of +-amplitude plus offset, each transition a linear ramp of the given length centred on its boundary."""
    time = np.arange(0, len(bits) * UI, STEP)
    level = np.array([amplitude if bit else -amplitude for bit in bits])
    index = np.minimum((time // UI).astype(int), len(bits) - 1)
    value = level[index].astype(float)
    for boundary in range(1, len(bits)):
        if bits[boundary] != bits[boundary - 1]:
            edge = boundary * UI
            near = np.abs(time - edge) < ramp / 2
            value[near] = level[boundary - 1] + (level[boundary] - level[boundary - 1]) * (time[near] - edge + ramp / 2) / ramp
    return time, value + offset


BITS = prbs.prbs7(prbs.SEEDS["far_data"], 140)
CENTRES = (np.arange(10, 130) + 0.5) * UI
CHECKED = np.array(BITS[10:130])


def test_height_of_a_known_eye():
    time, value = nrz(BITS, 0.1, 0.02, 20e-12)
    height = eye.eye_height(eye.sample(time, value, CENTRES), CHECKED)
    assert height == pytest.approx(0.2, abs=1e-6)


def test_height_shuts_when_one_bit_is_labelled_wrongly():
    time, value = nrz(BITS, 0.1, 0.0, 20e-12)
    flipped = CHECKED.copy()
    flipped[5] ^= 1
    assert eye.eye_height(eye.sample(time, value, CENTRES), flipped) == pytest.approx(0.0, abs=1e-6)


def test_width_of_a_known_eye():
    # An offset d moves each zero crossing of a ramp of length r by r*d/(2A): the eye loses r*d/A.
    time, value = nrz(BITS, 0.1, 0.02, 20e-12)
    width = eye.eye_width(time, value, CENTRES, CHECKED, UI, 0.25e-12)
    assert width == pytest.approx((62.5 - 20 * 0.02 / 0.1) / 62.5, abs=0.01)


def test_width_with_no_offset_is_one_ui():
    time, value = nrz(BITS, 0.1, 0.0, 20e-12)
    assert eye.eye_width(time, value, CENTRES, CHECKED, UI, 0.25e-12) == pytest.approx(1.0, abs=0.01)


def test_swapped_sign_gives_no_eye():
    time, value = nrz(BITS, 0.1, 0.0, 20e-12)
    assert eye.eye_width(time, -value, CENTRES, CHECKED, UI, 0.25e-12) == 0.0
    assert eye.eye_height(eye.sample(time, -value, CENTRES), CHECKED) == pytest.approx(-0.2, abs=1e-6)


def test_rising_crossings_of_a_clock():
    time = np.arange(0, 1e-9, 0.1e-12)
    clock = 0.35 + 0.35 * np.sin(2 * np.pi * 8e9 * time)
    edges = eye.rising_crossings(time, clock, 0.35)
    assert np.allclose(np.diff(edges), 125e-12, atol=0.05e-12)
    assert edges[0] == pytest.approx(125e-12, abs=0.05e-12)


def test_align_finds_the_lag_and_counts_errors():
    sent = prbs.prbs7(prbs.SEEDS["far_data"], 500)
    received = list(sent[37:37 + 254])
    assert eye.align(received, sent, period=127) == (37, 0)
    received[3] ^= 1
    received[200] ^= 1
    assert eye.align(received, sent, period=127) == (37, 2)


def test_a_stuck_lane_counts_errors():
    sent = prbs.prbs7(prbs.SEEDS["far_data"], 500)
    for level in (0, 1):
        lag, errors = eye.align([level] * 254, sent, period=127)
        assert errors >= 100


def test_worst_picks_the_smaller_in_either_order():
    assert eye.worst(0.05, 0.03) == 0.03
    assert eye.worst(0.03, 0.05) == 0.03
    assert eye.worst(2, 5, smaller_is_worse=False) == 5
    assert eye.worst(5, 2, smaller_is_worse=False) == 5


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
])
def test_garbled_traces_fail(time, value):
    with pytest.raises(eye.MeasureError):
        eye.sample(time, value, [0.5])


def test_instants_outside_the_run_fail():
    time, value = nrz(BITS, 0.1, 0.0, 20e-12)
    with pytest.raises(eye.MeasureError):
        eye.sample(time, value, [time[-1] + 1e-12])


def test_height_needs_both_ones_and_zeros():
    with pytest.raises(eye.MeasureError):
        eye.eye_height([0.1, 0.2], [1, 1])


def test_centre_of_an_eye_sampled_late():
    time, value = nrz(BITS, 0.1, 0.0, 20e-12)
    width, centre = eye.eye_span(time, value, CENTRES + 10e-12, CHECKED, UI, 0.25e-12)
    assert width == pytest.approx(1.0, abs=0.01)
    assert centre == pytest.approx(-10e-12, abs=0.3e-12)
