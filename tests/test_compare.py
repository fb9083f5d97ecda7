import numpy as np
import pytest

from dael import compare, prbs
from test_lane_model import FAR_PEAK_V, PEAK_PS, UI, synthetic_params

BITS = 300
FAR = prbs.prbs7(prbs.SEEDS["far_data"], BITS)
OWN = prbs.prbs7(prbs.SEEDS["own_data"], BITS)
CODES = dict(zu=16, zd=16, mid=0, rc=0, eg=16, ofs=0, ofs_s=0, trim_even=0, trim_odd=0, ph=32, ckofs=0, ckofs_s=0)


def instants(offset_ps=0.0, first=60, count=200):
    """Slot instants from slot first, the far pulse's peak (200 ps at ph 32) plus offset."""
    return (np.arange(first, first + count) * UI + PEAK_PS + offset_ps)


def test_height_of_the_model_at_the_deck_instants():
    params = synthetic_params()
    # the own end sends, so the far pulse is the own_sending one, 0.8 of the peak
    result = compare.compare(params, CODES, OWN, FAR, 0.0, instants(), 0.064, 0.0)
    assert result["model_eye_height_mv"] == pytest.approx(0.8e3 * FAR_PEAK_V, abs=0.01)
    assert result["model_error_pct"] == pytest.approx(25.0, abs=0.05)  # 80 mV against 64 mV
    assert result["bits"] == 200
    # 12.5 ps off the 25 ps half-wide triangle: half the height
    late = compare.compare(params, CODES, OWN, FAR, 0.0, instants(12.5), 0.064, 0.0)
    assert late["model_eye_height_mv"] == pytest.approx(40.0, abs=0.01)


def test_echo_closes_the_model_eye_at_its_phase():
    params = synthetic_params()
    codes = dict(CODES, eg=31)  # echo of 37.5 mV at 60 ps after the own edge
    hit = compare.compare(params, codes, OWN, FAR, 15.0, instants(), 0.08, 0.0)
    miss = compare.compare(params, codes, OWN, FAR, 47.0, instants(), 0.08, 0.0)
    assert hit["model_eye_height_mv"] == pytest.approx(80.0 - 37.5, abs=0.01)
    assert miss["model_eye_height_mv"] == pytest.approx(80.0, abs=0.01)


def test_timing_error_has_the_deck_minus_model_sign():
    params = synthetic_params()
    for shift in (1.5, -2.0):
        flat = compare.compare(params, CODES, OWN, FAR, 0.0, instants(shift), 0.1, 0.0)
        assert flat["model_timing_error_ps"] == pytest.approx(shift)
        times = instants(shift)
        split = {"even": times[0::2], "odd": times[1::2]}
        by_slicer = compare.compare(params, CODES, OWN, FAR, 0.0, split, 0.1, 0.0)
        assert by_slicer["model_timing_error_ps"] == pytest.approx(shift)


def test_odd_skew_is_in_the_predicted_instants():
    params = synthetic_params()  # 0.5 ps a ckofs code
    codes = dict(CODES, ckofs=8)  # odd slicer 4 ps late
    times = instants()
    times[1::2] += 4.0
    assert compare.compare(params, codes, OWN, FAR, 0.0, times, 0.1, 0.0)["model_timing_error_ps"] == pytest.approx(0.0)
    split = {"even": times[0::2], "odd": times[1::2]}
    assert compare.compare(params, codes, OWN, FAR, 0.0, split, 0.1, 0.0)["model_timing_error_ps"] == pytest.approx(0.0)


def test_eye_centre_against_the_instants():
    params = synthetic_params()
    early = compare.compare(params, CODES, OWN, FAR, 0.0, instants(-5.0), 0.1, -4.0)
    assert early["model_eye_centre_ps"] == pytest.approx(5.0, abs=0.3)
    assert early["model_centre_error_ps"] == pytest.approx(9.0, abs=0.3)


def test_neighbours_enter_when_given():
    params = synthetic_params()
    aggressors = {side: (prbs.prbs7(prbs.SEEDS[f"near_aggressor_{side}"], BITS), prbs.prbs7(prbs.SEEDS[f"far_aggressor_{side}"], BITS))
                  for side in ("a", "b")}
    alone = compare.compare(params, CODES, OWN, FAR, 0.0, instants(), 0.1, 0.0)
    crowded = compare.compare(params, CODES, OWN, FAR, 0.0, instants(), 0.1, 0.0, aggressors=aggressors)
    assert 0.5 < alone["model_eye_height_mv"] - crowded["model_eye_height_mv"] < 10.0


def test_inputs_that_make_no_figure_fail():
    params = synthetic_params()
    for height in (0.0, -0.01, float("nan")):
        with pytest.raises(compare.CompareError, match="not open"):
            compare.compare(params, CODES, OWN, FAR, 0.0, instants(), height, 0.0)
    with pytest.raises(compare.CompareError, match="fewer than two"):
        compare.compare(params, CODES, OWN, FAR, 0.0, [], 0.1, 0.0)
    with pytest.raises(compare.CompareError, match="outside"):
        compare.compare(params, CODES, OWN, FAR[:100], 0.0, instants(), 0.1, 0.0)
    broken = synthetic_params()
    del broken["far_pulse"]
    with pytest.raises(Exception, match="far_pulse"):
        compare.compare(broken, CODES, OWN, FAR, 0.0, instants(), 0.1, 0.0)
