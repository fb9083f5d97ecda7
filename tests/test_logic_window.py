import re
import subprocess

import pytest

from dael.train import ROOT

SOURCES = [ROOT / "rtl" / f"{name}.sv" for name in ("dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track", "lane")] + [ROOT / "tests/cases/lane_phase.sv"]
TESTBENCH = ROOT / "tests/cases/window_centre_tb.sv"
CASES = ("cut_scan_split_crossings", "same_crossing_skew", "no_skew")
# Icarus says sorry for constant part-selects in always_comb and simulates them correctly.
HARMLESS = re.compile(r"sorry: constant selects in always_\* processes are not fully supported")


@pytest.fixture(scope="module")
def windows(tmp_path_factory):
    """{case: (ph, signed ckofs)} after the testbench's window; every case starts at ckofs 0."""
    folder = tmp_path_factory.mktemp("window")
    image = folder / "window.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in SOURCES + [TESTBENCH]],
                              capture_output=True, text=True)
    messages = [line for line in compiled.stderr.splitlines() if not HARMLESS.search(line)]
    assert compiled.returncode == 0 and image.exists(), "\n".join(messages)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stderr
    assert "ERROR" not in run.stdout + run.stderr, run.stdout + run.stderr   # the lane's timing assertions
    found = re.findall(r"^case (\w+) ph (\d+) ckofs (-?\d+)$", run.stdout, re.MULTILINE)
    assert [name for name, *_ in found] == list(CASES), run.stdout
    return {name: (int(ph), int(ckofs)) for name, ph, ckofs in found}


# The window's scan runs 24 codes either side of ph (the register's reset value). The centre is the middle
# of the longest overlap of the two slicers' open runs, start + (length less one + 1) / 2 rounded down; with
# no whole scan since reset there is no UI to wrap by, nor to place a cut overlap by. ckofs then moves a
# code when the centres differ by more than half a code, read from both ends of the two runs that hold the
# overlap, or from the one end that the scan holds when the other is cut; with ck_pol set the odd crossing
# moves up with ckofs, so an odd eye late takes ckofs down.

def test_crossings_on_both_sides_of_a_scan_cut_at_code_0_centre_ph_and_move_ckofs_up(windows):
    # About 19 the scan's indices 0 to 5 all land on code 0 and only index 5's take counts: the even
    # slicer, erring at code 0 at the even indices alone, is open there. Even open 0..36, odd 0..32 (and
    # 42..43, where the even one is closed): the overlap 0..32 centres at 0 + 33 // 2 = 16. Both runs
    # start at the scan's first code, so the skew is read at their ends: 2 (32 - 36) = -8 half codes, the
    # odd eye early, and ckofs moves up a code.
    assert windows["cut_scan_split_crossings"] == (16, 1)


def test_a_skew_within_one_crossing_moves_ph_halfway_and_ckofs_down(windows):
    # Even eye 10..40, odd eye 14..44, both whole in the scan 0..47: overlap 14..40 centres at 14 + 27 // 2
    # = 27; the skew (14+44)-(10+40) = 8 half codes is positive, so ckofs goes down a code.
    assert windows["same_crossing_skew"] == (27, -1)


def test_equal_eyes_put_ph_at_their_centre_and_hold_ckofs(windows):
    # both eyes 10..40: 10 + 31 // 2 = 25, skew 0
    assert windows["no_skew"] == (25, 0)
