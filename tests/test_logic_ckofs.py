import re
import subprocess

import pytest

from dael.train import ROOT

SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track", "lane")] + [ROOT / "tests/cases/lane_phase.sv"]
TESTBENCH = ROOT / "tests/cases/ckofs_search_tb.sv"
CASES = ("ff_no_skew_near_top", "ff_small_skew_near_top", "ff_past_top_at_start", "ff_small_skew_near_bottom",
         "tt_image_in_scan", "tt_large_skew_mid_range", "beyond_reach")
# Icarus says sorry for constant part-selects in always_comb and simulates them correctly.
HARMLESS = re.compile(r"sorry: constant selects in always_\* processes are not fully supported")


@pytest.fixture(scope="module")
def searches(tmp_path_factory):
    """{case: (ckofs, fail, residual skew in ph codes)} of the testbench's searches."""
    folder = tmp_path_factory.mktemp("ckofs")
    image = folder / "ckofs.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in SOURCES + [TESTBENCH]],
                              capture_output=True, text=True)
    messages = [line for line in compiled.stderr.splitlines() if not HARMLESS.search(line)]
    assert compiled.returncode == 0 and image.exists(), "\n".join(messages)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    assert "ERROR" not in run.stdout + run.stderr, run.stdout + run.stderr   # the lane's timing assertions
    found = re.findall(r"^case (\w+) ckofs (-?\d+) fail (\d) residual (-?[\d.]+)$", run.stdout, re.MULTILINE)
    assert [name for name, *_ in found] == list(CASES), run.stdout
    return {name: (int(code), int(fail), float(residual)) for name, code, fail, residual in found}


# Worked out by hand. A crossing at x closes the codes within 3 of x. Each step follows a whole scan: the
# longest overlap of the two slicers' open runs, and the skew (odd run's start and end less the even
# run's, in half codes) of the two runs that hold it, a run cut by the scan's end counting to code 63.
# The steps are 8, 8, 8, 4, 2 and 1 codes, each taken when |skew| is at least the step in ph codes, and
# with ck_pol set (the odd crossing moves up with ckofs) a positive skew takes ckofs down.
#
# ff_small_skew_near_top: even open 3..49 and 57..63; odd crossing at 49, odd open 0..45 and 53..63. Overlap
#   3..45 of the runs 3..49 and 0..45: skew (0+45)-(3+49) = -7, 3.5 codes: no step of 8 or 4, up 2. At 2
#   the odd runs are 2..49: skew (2+49)-(3+49) = -1, no step of 1. Residual -4 + 2 x 1.7 = -0.6.
# ff_past_top_at_start: the odd crossing at 72 has its image at 18, odd open 0..14 and 22..63. Overlap
#   22..49 of the runs 3..49 and 22..63: skew 33, down 8. At -8 odd open 8..55: skew (8+55)-(3+49) = 11,
#   5.5 codes: no 8, 8; down 4. At -12 odd open 1..48: skew (1+48)-(3+49) = -3: no 2; up 1, to -11.
#   Residual 19 - 11 x 1.7 = 0.3.
# ff_small_skew_near_bottom: even open 0..6 and 14..60, odd 0..9 and 17..63. Overlap 17..60: skew
#   (17+63)-(14+60) = 6, 3 codes: down 2. At -2 odd open 13..60: skew -1, no step of 1. Residual -0.4.
# tt_image_in_scan: even open 0..3, 11..49 and 57..63; the odd crossing at 68 has its image at 22, odd
#   open 0..18 and 26..63. Overlap 26..49: skew (26+63)-(11+49) = 29, down 8. At -8 odd open 14..53: skew
#   (14+53)-(11+49) = 7, 3.5 codes: no 8, 8, 4; down 2. At -10 odd open 11..50: skew 1. Residual 0.5.
# tt_large_skew_mid_range: even open 0..28 and 36..63; odd crossings at 12 and 58, odd open 0..8, 16..54
#   and 62..63. Overlap 36..54 of the runs 36..63 and 16..54: skew (16+54)-(36+63) = -29, up 8. At 8 odd
#   open 0..20 and 27..63: the overlap 36..63 outruns 0..20, both its runs end at the scan's end, skew
#   (27+63)-(36+63) = -9, 4.5 codes: no 8, 8; up 4. At 12 odd open 33..63: skew -3: no 2; up 1, to 13.
#   Residual -20 + 13 x 1.45 = -1.15: the runs cut at 63 show -4.5 codes where the eyes are -8.4 apart
#   at 8, and -1.5 for -2.6 at 12, so the step of 2 that would end at 14 (+0.3) is not taken.
STEPPED = {"ff_small_skew_near_top": (2, -0.6), "ff_past_top_at_start": (-11, 0.3),
           "ff_small_skew_near_bottom": (-2, -0.4), "tt_image_in_scan": (-10, 0.5),
           "tt_large_skew_mid_range": (13, -1.15)}


def test_a_lane_without_skew_holds_ckofs_at_zero_when_the_range_cuts_the_scan(searches):
    # both slicers closed on 0..2 and 50..56: overlap 3..49, skew 0 at every scan
    assert searches["ff_no_skew_near_top"] == (0, 0, 0.0)


@pytest.mark.parametrize("case", list(STEPPED))
def test_the_search_steps_ckofs_towards_equal_centres(searches, case):
    code, fail, residual = searches[case]
    assert (code, fail) == (STEPPED[case][0], 0)
    assert residual == pytest.approx(STEPPED[case][1], abs=0.005)


def test_a_skew_beyond_the_reach_fails_at_the_last_step(searches):
    # even open 0..28 and 36..63, odd crossings at 4 and 58. The even run 0..28 holds the overlap at every
    # scan: skews 34, 26, 18, 14, 12 and 11 half codes take ckofs down 8, 8, 8, 4, 2 and 1, to -31, and a
    # code beyond 30 at the last step fails the lane.
    code, fail, _ = searches["beyond_reach"]
    assert (code, fail) == (-31, 1)
