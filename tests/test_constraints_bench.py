import pytest

from dael import constraints_bench, flow_bench
from dael.constraints_bench import STAGE
from dael.flow_bench import FlowError
from dael.train import ROOT

CASES = ROOT / "tests/cases"
CLOCK = "create_clock -name clk -period 1000.0000 [get_ports {clk}]"


def floorplan_sdc():
    return (CASES / "constraints_floorplan.sdc").read_text()


def write_floorplan(work, text, stat=None):
    results = work / "results" / STAGE
    results.mkdir(parents=True)
    (results / "2_floorplan.sdc").write_text(text)
    reports = work / "reports" / STAGE
    reports.mkdir(parents=True)
    (reports / "synth_stat.txt").write_text(synthesis_report() if stat is None else stat)


def synthesis_report():
    return (CASES / "synth_stat_lane.txt").read_text()


def test_period_and_derate_as_openroad_wrote_them(tmp_path):
    write_floorplan(tmp_path, floorplan_sdc())
    figures = constraints_bench.figures(tmp_path)
    assert figures["period_ns"] == pytest.approx(1.0)
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert (figures["cells"], figures["flip_flops"]) == (3602, 283)


def test_the_flip_flops_are_the_dff_rows_alone():
    text = synthesis_report().replace("      283  103.154   DFFHQx4_ASAP7_75t_L", "      282  103.154   DFFHQx4_ASAP7_75t_L")
    text = text.replace("     3602  427.529 cells", "     3601  427.529 cells")
    assert constraints_bench.parse_synthesis(text) == {"cells": 3601, "flip_flops": 282}


@pytest.mark.parametrize("old, new, message", [
    ("     3602  427.529 cells", "     3603  427.529 cells", "sum to 3602"),
    ("     3602  427.529 cells", "", "no total"),
    ("      283  103.154   DFFHQx4_ASAP7_75t_L", "      2x3  103.154   DFFHQx4_ASAP7_75t_L", "unreadable cell row"),
    ("=== lane ===", "=== d2d ===", "no section for lane")])
def test_a_garbled_or_inconsistent_synthesis_report_fails(old, new, message):
    with pytest.raises(FlowError, match=message):
        constraints_bench.parse_synthesis(synthesis_report().replace(old, new))


def test_a_missing_synthesis_report_fails(tmp_path):
    write_floorplan(tmp_path, floorplan_sdc())
    (tmp_path / "reports" / STAGE / "synth_stat.txt").unlink()
    with pytest.raises(FlowError, match="missing report"):
        constraints_bench.figures(tmp_path)


def test_an_eased_clock_reads_as_such():
    text = floorplan_sdc().replace(CLOCK, CLOCK.replace("1000.0000", "1250.0000"))
    assert constraints_bench.parse_period(text) == pytest.approx(1.25)


def test_a_waveform_is_read_past():
    text = floorplan_sdc().replace(CLOCK, CLOCK.replace("[get_ports", "-waveform {0.0000 500.0000} [get_ports"))
    assert constraints_bench.parse_period(text) == pytest.approx(1.0)


def test_a_garbled_period_fails():
    text = floorplan_sdc().replace(CLOCK, CLOCK.replace("1000.0000", "1000.00.00"))
    with pytest.raises(FlowError, match="unreadable clock"):
        constraints_bench.parse_period(text)


def test_a_clock_without_a_period_fails():
    text = floorplan_sdc().replace(CLOCK, "create_clock -name clk [get_ports {clk}]")
    with pytest.raises(FlowError, match="unreadable clock"):
        constraints_bench.parse_period(text)


def test_a_missing_or_repeated_clock_fails():
    with pytest.raises(FlowError, match="0 times"):
        constraints_bench.parse_period(floorplan_sdc().replace(CLOCK, ""))
    with pytest.raises(FlowError, match="2 times"):
        constraints_bench.parse_period(floorplan_sdc().replace(CLOCK, CLOCK + "\n" + CLOCK))


def test_a_time_unit_other_than_ps_fails():
    with pytest.raises(FlowError, match="time unit"):
        constraints_bench.parse_period("set_units -time ns\n" + floorplan_sdc())


def test_a_missing_derate_fails(tmp_path):
    write_floorplan(tmp_path, floorplan_sdc().replace("set_timing_derate -early 0.9500\n", ""))
    with pytest.raises(FlowError, match="no early derate"):
        constraints_bench.figures(tmp_path)


def test_a_run_without_the_floorplan_sdc_fails(tmp_path):
    (tmp_path / "results" / STAGE).mkdir(parents=True)
    with pytest.raises(FlowError, match="missing report .*2_floorplan.sdc"):
        constraints_bench.figures(tmp_path)


def test_the_time_out_follows_the_threads(monkeypatch):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.setattr(flow_bench, "machine_cores", lambda: 2)
    seen = {}

    def measure(name, options, targets, collect, config=None):
        seen.update(cores=options.cores, timeout_s=options.timeout_s)

    monkeypatch.setattr(constraints_bench, "measure", measure)
    assert constraints_bench.main(["--out", "unused"]) == 1
    assert seen == {"cores": 2, "timeout_s": 1080}
