import json

import numpy as np
import pytest

from dael import lane_model, trim_sweep

STEP = -4e-3


def straight(offset=1e-3, step=STEP):
    return {str(code): offset + code * step for code in trim_sweep.TRIMS}


# TRIM CODES

def test_every_signed_code_maps_back_through_the_lane_model():
    for code in trim_sweep.TRIMS:
        assert lane_model.trim_code(trim_sweep.trim_field(code)) == code
    assert trim_sweep.trim_field(0) == 0
    assert trim_sweep.trim_field(-1) == 17
    assert trim_sweep.trim_field(15) == 15


def test_a_code_past_the_magnitude_fails():
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.trim_field(16)
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.trim_field(-16)


# STEPS

def test_a_straight_line_is_monotonic_with_its_own_step():
    figures = trim_sweep.summary(straight(), STEP)
    assert figures["monotonic"]
    assert figures["worst_reversal_v"] is None
    assert figures["mean_step_v"] == pytest.approx(STEP)
    assert figures["zero_v"] == pytest.approx(1e-3)
    assert figures["low_v"] == pytest.approx(1e-3 + 60e-3)
    assert figures["high_v"] == pytest.approx(1e-3 - 60e-3)
    assert figures["zero_to_one_v"] == pytest.approx(STEP)
    assert figures["carries_v"]["7_8"] == pytest.approx(STEP)


def test_a_step_against_the_characterised_sign_is_a_reversal():
    thresholds = straight()
    thresholds["8"] = thresholds["7"] + 9e-3
    figures = trim_sweep.summary(thresholds, STEP)
    assert not figures["monotonic"]
    assert figures["worst_reversal_v"] == pytest.approx(9e-3)
    assert [(low, high) for low, high, _ in figures["reversals"]] == [(7, 8)]
    assert figures["carries_v"]["7_8"] == pytest.approx(9e-3)
    assert figures["largest_step_v"] == pytest.approx(2 * STEP - 9e-3)


def test_the_sign_of_the_characterised_step_sets_the_direction():
    rising = straight(step=-STEP)
    assert trim_sweep.summary(rising, -STEP)["monotonic"]
    assert not trim_sweep.summary(rising, STEP)["monotonic"]


def test_the_worst_reversal_is_the_largest_either_way_round():
    for first, second in ((2e-3, 7e-3), (7e-3, 2e-3)):
        thresholds = straight()
        thresholds["-3"] = thresholds["-4"] + first
        thresholds["5"] = thresholds["4"] + second
        assert trim_sweep.summary(thresholds, STEP)["worst_reversal_v"] == pytest.approx(7e-3)


def test_a_flat_step_counts_as_a_reversal():
    thresholds = straight()
    thresholds["1"] = thresholds["0"]
    figures = trim_sweep.summary(thresholds, STEP)
    assert not figures["monotonic"]
    assert figures["zero_to_one_v"] == 0


def test_a_reading_off_the_line_is_found_with_its_sign():
    thresholds = straight()
    thresholds["-12"] += 1.2e-3
    figures = trim_sweep.summary(thresholds, STEP)
    assert figures["monotonic"]
    assert figures["line_departure_v"] == pytest.approx(1.2e-3, rel=0.15)
    thresholds["-12"] -= 2.4e-3
    assert trim_sweep.summary(thresholds, STEP)["line_departure_v"] == pytest.approx(-1.2e-3, rel=0.15)


def test_steps_at_the_sign_change_are_those_about_zero():
    thresholds = straight()
    thresholds["0"] += 1e-3
    figures = trim_sweep.summary(thresholds, STEP)
    assert figures["minus_one_to_zero_v"] == pytest.approx(STEP + 1e-3)
    assert figures["zero_to_one_v"] == pytest.approx(STEP - 1e-3)


# GARBLED RECORDS

def test_a_missing_code_fails():
    thresholds = straight()
    del thresholds["-15"]
    with pytest.raises(trim_sweep.SweepError, match="lack"):
        trim_sweep.summary(thresholds, STEP)


def test_a_garbled_or_infinite_threshold_fails():
    for value in ("n/a", float("nan"), None):
        thresholds = straight()
        thresholds["3"] = value
        with pytest.raises(trim_sweep.SweepError):
            trim_sweep.summary(thresholds, STEP)


def test_no_characterised_step_fails():
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.summary(straight(), 0.0)


def records(tmp_path, corners):
    path = tmp_path / "trims.json"
    path.write_text(json.dumps({"command": "test", "commit": "0" * 40, "corners": corners}))
    return trim_sweep.records(path)


def slicers(thresholds):
    return {slicer: {code: {"v": value} for code, value in thresholds.items()} for slicer in trim_sweep.SLICERS}


def test_the_table_has_a_row_a_slicer(tmp_path):
    data = records(tmp_path, {"ss": {"trim_step_v": STEP, "seeds": {"oak": slicers(straight()), "maple": slicers(straight())}}})
    lines = trim_sweep.table(data)
    assert len(lines) == 2 + 4
    assert lines[2].startswith("| ss | oak | even | +1.00 | +61.00 / -59.00 | -4.00 |")
    assert lines[2].endswith("| +0.00 | none |") or lines[2].endswith("| -0.00 | none |")


def test_a_report_without_corners_or_a_slicer_fails(tmp_path):
    with pytest.raises(trim_sweep.SweepError):
        records(tmp_path, {})
    data = records(tmp_path, {"ss": {"trim_step_v": STEP, "seeds": {"oak": {"even": slicers(straight())["even"]}}}})
    with pytest.raises(trim_sweep.SweepError, match="odd"):
        trim_sweep.table(data)
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(trim_sweep.SweepError):
        trim_sweep.records(tmp_path / "bad.json")


def test_the_bisection_reads_at_the_given_instant():
    text = trim_sweep.bisection(0.33, "q0", "q0b", ("slice_p", "slice_n"), -0.03, 0.03, 12, 150e-12)
    assert "repeat 12" in text
    assert "tran 2.500e-13 1.5000e-10 0 1.000e-12" in text
    assert "if dq[length(dq) - 1] gt 0\n    let hi = x" in text
    assert np.isclose(trim_sweep.READ, 150e-12) and trim_sweep.READ > trim_sweep.BENCH_READ


def test_sweeps_merge_with_a_started_corner_under_its_own_label(tmp_path):
    for folder, start in (("first", None), ("second", "low")):
        (tmp_path / folder).mkdir()
        record = {"trim_step_v": STEP, "start": start, "seeds": {"hazel": slicers(straight())}}
        (tmp_path / folder / "trims.json").write_text(json.dumps({"command": folder, "commit": "c", "corners": {"ff": record}}))
    data = trim_sweep.merged([tmp_path / "first" / "trims.json", tmp_path / "second" / "trims.json"])
    assert list(data["corners"]) == ["ff", "ff, q low"]
    assert data["command"] == "first; second"
    with pytest.raises(trim_sweep.SweepError, match="more than one"):
        trim_sweep.merged([tmp_path / "first" / "trims.json", tmp_path / "first" / "trims.json"])
