import re
import subprocess

import pytest

from dael.train import ROOT

SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track_pkg", "scan_unit", "lane", "cal_engine")] + [ROOT / "tests/cases/lane_engine.sv"]
TESTBENCH = ROOT / "tests/cases/window_centre_tb.sv"
CASES = ("cut_scan_split_crossings", "same_crossing_skew", "no_skew")


@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    """{case: (ph, signed ckofs)} after the testbench's window; every case starts at ckofs 0."""
    folder = tmp_path_factory.mktemp("window")
    image = folder / "window.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in SOURCES + [TESTBENCH]],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and image.exists(), compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    found = re.findall(r"^case (\w+) ph (\d+) ckofs (-?\d+)$", run.stdout, re.MULTILINE)
    assert [name for name, *_ in found] == list(CASES), run.stdout
    return {name: (int(ph), int(ckofs)) for name, ph, ckofs in found}


def test_crossings_on_both_sides_of_the_eye_leave_ph_in_the_eye(windows):
    # The even slicer's nearest crossing is the one-code crossing at code 0 and the odd one's is cut off
    # at 33..42. The odd eye lies 4 codes early, so ckofs may move up by one, never down.
    ph, ckofs = windows["cut_scan_split_crossings"]
    assert abs(ph - 18) <= 2
    assert 0 <= ckofs <= 1


def test_a_skew_within_one_crossing_moves_ph_halfway_and_ckofs_down(windows):
    # Eye centres 25 (even) and 29 (odd). With ck_pol set the odd crossing moves up with the ckofs code,
    # so an odd eye late by 4 codes takes ckofs down by one.
    ph, ckofs = windows["same_crossing_skew"]
    assert abs(ph - 27) <= 1
    assert ckofs == -1


def test_equal_eyes_put_ph_at_their_centre_and_hold_ckofs(windows):
    assert windows["no_skew"] == (25, 0)
