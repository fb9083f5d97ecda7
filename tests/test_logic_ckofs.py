import re
import subprocess

import pytest

from dael.train import ROOT

SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track_pkg", "scan_unit", "lane", "cal_engine")] + [ROOT / "tests/cases/lane_engine.sv"]
TESTBENCH = ROOT / "tests/cases/ckofs_search_tb.sv"
CASES = ("ff_no_skew_near_top", "ff_small_skew_near_top", "ff_past_top_at_start", "ff_small_skew_near_bottom",
         "tt_image_in_scan", "tt_large_skew_mid_range", "beyond_reach")


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """{case: (ckofs, fail, residual skew in ph codes)} of the testbench's searches."""
    folder = tmp_path_factory.mktemp("ckofs")
    image = folder / "ckofs.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in SOURCES + [TESTBENCH]],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and image.exists(), compiled.stderr
    output = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder).stdout
    found = re.findall(r"^case (\w+) ckofs (-?\d+) fail (\d) residual (-?[\d.]+)$", output, re.MULTILINE)
    assert [name for name, *_ in found] == list(CASES), output
    return {name: (int(code), int(fail), float(residual)) for name, code, fail, residual in found}


def test_a_lane_without_skew_keeps_ckofs_near_zero_when_the_range_cuts_the_scan(searches):
    code, fail, residual = searches["ff_no_skew_near_top"]
    assert (fail, abs(code) <= 1, abs(residual) <= 1.5) == (0, True, True)


@pytest.mark.parametrize("case, code", [("ff_small_skew_near_top", 2), ("ff_past_top_at_start", -11),
                                        ("ff_small_skew_near_bottom", -2), ("tt_image_in_scan", -10),
                                        ("tt_large_skew_mid_range", 14)])
def test_the_search_ends_at_zero_skew_on_the_near_solution(searches, case, code):
    trained, fail, residual = searches[case]
    assert fail == 0
    assert abs(residual) <= 1.5
    assert abs(trained - code) <= 1


def test_a_skew_beyond_the_reach_fails_at_31(searches):
    code, fail, _ = searches["beyond_reach"]
    assert (abs(code), fail) == (31, 1)
