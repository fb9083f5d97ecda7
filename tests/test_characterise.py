import os
import shutil

import numpy as np
import pytest

from dael import characterise as char

UI = char.UI
DT = char.DT


def ripple_and_pulse(edge, delay, amplitude, width):
    """A slicer input: a 2 UI periodic ripple from t = 0 that settles slowly, plus a raised-cosine pulse that
    starts delay after edge."""
    time = np.arange(0.0, edge + char.RECORD + 5 * UI, 0.25e-12)
    settling = 1 - np.exp(-time / (20 * UI))
    ripple = (2e-3 * np.sin(2 * np.pi * time / (2 * UI)) + 1e-3 * np.sign(np.sin(2 * np.pi * time / UI))) * settling
    start = edge + delay
    inside = (time >= start) & (time <= start + width)
    pulse = np.zeros_like(time)
    pulse[inside] = amplitude * 0.5 * (1 - np.cos(2 * np.pi * (time[inside] - start) / width))
    return time, ripple + 0.35 + 0.03 * settling, pulse


# PULSE EXTRACTION

def test_echo_from_recovers_a_known_pulse_under_a_settling_ripple():
    edge = char.ECHO_EDGE
    time, base, pulse = ripple_and_pulse(edge, 0.7 * UI, 0.12, 2 * UI)
    found = char.echo_from((time, base + pulse), (time, base))
    expected = np.interp(edge + np.arange(found.size) * DT, time, pulse)
    assert found.size == int(round(char.RECORD / DT)) + 1
    assert np.max(np.abs(found - expected)) < 0.1e-3
    assert found.max() == pytest.approx(0.12, rel=0.01)
    assert np.argmax(found) * DT == pytest.approx(1.7 * UI, abs=1.5e-12)


def test_echo_from_keeps_the_sign_and_the_size():
    edge = char.ECHO_EDGE
    time, base, pulse = ripple_and_pulse(edge, 0.5 * UI, 0.05, UI)
    negative = char.echo_from((time, base - pulse), (time, base))
    double = char.echo_from((time, base + 2 * pulse), (time, base))
    swapped = char.echo_from((time, base), (time, base + pulse))
    assert negative.min() == pytest.approx(-0.05, rel=0.01) and negative.max() < 1e-4
    assert double.max() == pytest.approx(0.10, rel=0.01)
    assert swapped.min() == pytest.approx(-0.05, rel=0.01)


def test_a_pulse_that_runs_past_the_waveform_fails():
    time, base, pulse = ripple_and_pulse(char.ECHO_EDGE, UI, 0.1, UI)
    short = time < char.ECHO_EDGE + 3 * UI
    with pytest.raises(char.CharacteriseError):
        char.echo_from((time[short], (base + pulse)[short]), (time, base))


def test_splice_keeps_the_short_run_and_the_full_tail():
    full, short = np.arange(10.0), -np.arange(4.0)
    assert char.splice(short, full).tolist() == [0, -1, -2, -3, 4, 5, 6, 7, 8, 9]


# CLOCK EDGES

def square(time, first_rise, delay, low=0.0, high=0.7, edge=5e-12):
    """A half-rate clock whose k-th rise is delay after far rising edge k (k from first_rise on)."""
    value = np.full_like(time, low)
    for index in range(first_rise, 40):
        start = char.far_rise(index) + delay
        ramp_up = np.clip((time - start) / edge, 0, 1)
        ramp_down = np.clip((time - start - UI) / edge, 0, 1)
        value = np.maximum(value, low + (high - low) * (ramp_up - ramp_down))
    return value


def test_clock_edges_give_the_delay_and_the_split():
    time = np.arange(0.0, 1.2e-9, 0.25e-12)
    data = {"time": time, "v(cke)": square(time, 0, 230e-12), "v(cko)": square(time, 0, 230e-12 + UI + 1.5e-12)}
    delays, splits, _, _ = char.clock_edges(data, 0.7, [1, 3], split=2)
    assert delays * 1e12 == pytest.approx([232.5, 232.5], abs=0.05)
    assert splits * 1e12 == pytest.approx([1.5, 1.5], abs=0.05)


def test_clock_edges_with_the_odd_clock_early_give_a_negative_split():
    time = np.arange(0.0, 1.2e-9, 0.25e-12)
    data = {"time": time, "v(cke)": square(time, 0, 230e-12), "v(cko)": square(time, 0, 230e-12 + UI - 2e-12)}
    _, splits, _, _ = char.clock_edges(data, 0.7, [1])
    assert splits[0] * 1e12 == pytest.approx(-2.0, abs=0.05)


def test_a_missing_clock_edge_fails():
    time = np.arange(0.0, 0.5e-9, 0.25e-12)
    data = {"time": time, "v(cke)": square(time, 0, 230e-12), "v(cko)": np.zeros_like(time)}
    with pytest.raises(char.CharacteriseError):
        char.clock_edges(data, 0.7, [0])
    with pytest.raises(char.CharacteriseError):
        char.clock_edges({"time": time, "v(cke)": square(time, 0, 230e-12)}, 0.7, [0])
    dead = {"time": time, "v(cke)": np.zeros_like(time), "v(cko)": np.zeros_like(time)}
    with pytest.raises(char.CharacteriseError):
        char.clock_edges(dead, 0.7, [0])


def test_crossing_slopes_and_the_skew_they_give():
    time = np.arange(0.0, 1.0e-9, 0.1e-12)
    rise = char.far_rise(1)
    # rising crossing at rise + 150 ps with 2 mV/ps, falling crossing 1 UI later with -4 mV/ps
    value = np.where(time < rise + 150e-12 + UI / 2, 2e9 * (time - rise - 150e-12), -4e9 * (time - rise - 150e-12 - UI))
    value = np.clip(value, -0.1, 0.1)
    up, down = char.crossing_slopes(time, value, rise, rise + 200e-12)
    assert up == pytest.approx(2e9, rel=0.02) and down == pytest.approx(-4e9, rel=0.02)
    # an offset d moves cke by -d/2 ps per mV and cko by +d/4 ps per mV
    assert 1e12 * (1 / up - 1 / down) == pytest.approx(750.0, rel=0.02)


# IMPEDANCE AND DRIFT

def test_nearest_codes_pick_each_leg_on_its_own():
    zcal = {"code": [20, 21, 22], "z_up_ohm": [55.0, 49.0, 46.0], "z_down_ohm": [51.0, 48.0, 45.0]}
    assert char.nearest_codes(zcal) == {"zu": 21, "zd": 20}
    zcal = {"code": [20, 21, 22], "z_up_ohm": [46.0, 49.0, 55.0], "z_down_ohm": [45.0, 48.0, 51.0]}
    assert char.nearest_codes(zcal) == {"zu": 21, "zd": 22}


class Corner:
    vdd, temp = 0.70, 25.0


def test_drift_slopes_from_the_pairs():
    supply, heat, points = char.drift_points(Corner)
    assert len(points) == 4
    runs = {supply[0]: (110.0, 1.0), supply[1]: (100.0, 0.3), heat[0]: (101.0, 0.0), heat[1]: (110.45, 0.0)}
    slopes = char.drift_figures(Corner, runs)
    assert slopes["delay_ps_per_v"] == pytest.approx(-10.0 / 0.07)
    assert slopes["delay_ps_per_c"] == pytest.approx(0.09)
    assert slopes["odd_minus_even_ps_per_v"] == pytest.approx(-10.0)


def test_a_corner_at_an_end_of_both_ranges_shares_a_run():
    class Slow:
        vdd, temp = 0.665, 105.0
    assert len(char.drift_points(Slow)[2]) == 3


# LOGS AND FILES

def test_printed_values_must_all_be_there_and_be_numbers():
    log = "junk\nmid = -1.2e-03\nofs_full = 3.5e-01\n"
    assert char.printed(log, ["mid", "ofs_full"]) == {"mid": -1.2e-3, "ofs_full": 0.35}
    with pytest.raises(char.CharacteriseError):
        char.printed(log, ["mid", "vdd_0"])
    with pytest.raises(char.CharacteriseError):
        char.printed("mid = nan\n", ["mid"])
    with pytest.raises(char.CharacteriseError):
        char.printed("mid = 1.2e-0x3\n", ["mid"])


def test_a_failing_task_stops_the_schedule():
    def good(value):
        return value

    def bad():
        raise char.CharacteriseError("no output")

    tasks = {"a": (good, [], lambda done: (1,)), "b": (bad, [], lambda done: ()), "c": (good, ["a", "b"], lambda done: (2,))}
    with pytest.raises(char.CharacteriseError, match="no output"):
        char.run_tasks(tasks)
    assert char.run_tasks({"a": (good, [], lambda done: (1,)), "c": (good, ["a"], lambda done: (done["a"] + 1,))}) == {"a": 1, "c": 2}


needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or "PDK_ROOT" not in os.environ,
                                   reason="ngspice and PDK_ROOT are needed to run a deck")


@needs_ngspice
@pytest.mark.filterwarnings("ignore:loadtxt")
def test_simulate_reads_a_good_deck_and_fails_on_an_error_or_missing_output(tmp_path):
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    log, _ = char.simulate(tmp_path / "good", good)
    assert char.printed(log, ["half"])["half"] == pytest.approx(0.5)
    with pytest.raises(char.CharacteriseError):
        char.simulate(tmp_path / "bad", good.replace("r2 b 0 1k", "r2 b 0 {nowhere}"))
    with pytest.raises(char.CharacteriseError):
        char.simulate(tmp_path / "nodata", good, "wave.dat")
    with pytest.raises(char.CharacteriseError):
        char.simulate(tmp_path / "short", good.replace("print half", "wrdata wave.dat v(b)"), "wave.dat")


# NETLIST

def test_code_pins_and_fields_come_from_the_lane():
    netlist = char.LaneNetlist(char.LANE_FILES, "")
    assert {"zu", "zd", "mid", "rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s"} <= set(netlist.fields())
    assert netlist.width("eg") == 5 and netlist.width("ph") == 6
    assert netlist.width("rc") == len(netlist.pins("rc"))
    codes = char.nominal_codes(netlist, 24, 25)
    assert codes["eg"] == 16 and codes["zu"] == 24 and codes["zd"] == 25 and codes["ofs"] == 0
    line = netlist.line("xtx", codes | {"mid": 1}, swept=("zu",))
    assert " zu4 " in line and " vdd " in line and line.endswith(" tx\n")


def test_field_of_a_pin():
    assert char.field_of("trim_even4") == "trim_even"
    assert char.field_of("rc0") == "rc"
    assert char.field_of("ofs_s") == "ofs_s"


def test_an_unknown_corner_fails(tmp_path, capsys):
    assert char.main(["--corner", "nokit", "--out", str(tmp_path)]) == 1
    assert "characterise failed" in capsys.readouterr().err
    assert not (tmp_path / "params.json").exists()


def test_an_impedance_table_that_has_not_settled_fails():
    good = {"code": [1, 2, 3, 4], "z_up_ohm": [400.0, 200.0, 133.0, 100.0], "z_down_ohm": [420.0, 210.0, 140.0, 105.0]}
    char.check_settled(good)
    for leg in ("up", "down"):
        bad = dict(good)
        bad[f"z_{leg}_ohm"] = list(good[f"z_{leg}_ohm"])
        bad[f"z_{leg}_ohm"][2] = bad[f"z_{leg}_ohm"][1] * 1.01
        with pytest.raises(char.CharacteriseError, match=f"{leg} leg reads no stronger at code 3"):
            char.check_settled(bad)
    for garbled in (-50.0, float("nan"), 0.0):
        bad = dict(good, z_up_ohm=[400.0, garbled, 133.0, 100.0])
        with pytest.raises(char.CharacteriseError):
            char.check_settled(bad)


def test_phase_figures_take_each_ckofs_shift_against_the_held_run_on_its_own_edge():
    held = {"delay": 260e-12, "split": 5e-12, "late_delay": 259.5e-12, "late_split": 5.5e-12, "skew_ps_per_v": -40.0}
    probe = {"delay": 264.8e-12, "split": -4.8e-12, "late_delay": 256.1e-12, "late_split": 17.5e-12}
    points = {63: {"delay": 370e-12}, 0: {"delay": 232e-12}, char.DRIFT_PH: held, 42: {"delay": 330e-12}}
    figures = char.phase_figures(points, probe)
    assert figures["ph"] == [0, char.DRIFT_PH, 42, 63]
    assert figures["delay_ps"] == pytest.approx([232.0, 260.0, 330.0, 370.0])
    assert figures["odd_minus_even_ps"] == pytest.approx(5.0)
    assert figures["ckofs_code"] == [-char.CKOFS_PROBE, 0, char.CKOFS_PROBE]
    assert figures["ckofs_even_ps"] == pytest.approx([-3.4, 0.0, 4.8])
    assert figures["ckofs_skew_ps"] == pytest.approx([12.0, 0.0, -9.8])
    assert figures["ckofs_skew_ps_per_code"] == pytest.approx(-21.8 / (2 * char.CKOFS_PROBE))
