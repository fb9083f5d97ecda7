import pytest

from dael import flow_bench
from dael.train import ROOT

CASES = ROOT / "tests/cases"


def test_corner_report_reads_each_corner_and_keeps_a_negative_slack():
    figures = flow_bench.parse_corners((CASES / "flow_corners.rpt").read_text())
    assert figures == {"period_ns": 1.0,
                       "setup_slack_slow_ns": -0.042, "hold_slack_slow_ns": 0.0175,
                       "setup_slack_fast_ns": 0.331, "hold_slack_fast_ns": 0.0082}


def test_a_garbled_slack_fails():
    with pytest.raises(flow_bench.FlowError, match="fast corner"):
        flow_bench.parse_corners((CASES / "flow_corners_garbled.rpt").read_text())


def test_a_missing_corner_fails():
    text = (CASES / "flow_corners.rpt").read_text()
    without_slow = "\n".join(line for line in text.splitlines() if "slow" not in line)
    with pytest.raises(flow_bench.FlowError, match="slow corner"):
        flow_bench.parse_corners(without_slow)


def test_an_untimed_corner_fails():
    with pytest.raises(flow_bench.FlowError, match="timed no path"):
        flow_bench.parse_corners((CASES / "flow_corners_untimed.rpt").read_text())


def test_a_missing_period_fails():
    text = (CASES / "flow_corners.rpt").read_text().replace("clock clk period_ns", "clock core period_ns")
    with pytest.raises(flow_bench.FlowError, match="period"):
        flow_bench.parse_corners(text)


def test_derate_as_write_sdc_merges_it():
    assert flow_bench.parse_derate((CASES / "flow_final.sdc").read_text()) == pytest.approx(5.0)


def test_the_smallest_derate_counts_in_either_order():
    lines = (CASES / "flow_final_split.sdc").read_text().splitlines()
    assert flow_bench.parse_derate("\n".join(lines)) == pytest.approx(3.0)
    assert flow_bench.parse_derate("\n".join(reversed(lines))) == pytest.approx(3.0)
    cell_worst = "\n".join(lines).replace("-cell_delay -late 1.0800", "-cell_delay -late 1.0200")
    assert flow_bench.parse_derate(cell_worst) == pytest.approx(2.0)


def test_a_derate_on_one_side_only_fails():
    with pytest.raises(flow_bench.FlowError, match="no early derate"):
        flow_bench.parse_derate((CASES / "flow_final_late_only.sdc").read_text())


def test_a_derate_on_data_only_fails():
    text = "set_timing_derate -data -early 0.9500\nset_timing_derate -data -late 1.0500\n"
    with pytest.raises(flow_bench.FlowError, match="clock"):
        flow_bench.parse_derate(text)


def test_an_unreadable_derate_fails():
    with pytest.raises(flow_bench.FlowError, match="unreadable"):
        flow_bench.parse_derate("set_timing_derate -early\n")


def test_route_violations_from_the_router_metrics():
    assert flow_bench.parse_route_violations((CASES / "flow_route.json").read_text()) == 3


def test_route_metrics_without_the_count_fail():
    with pytest.raises(flow_bench.FlowError, match="drc_errors"):
        flow_bench.parse_route_violations((CASES / "flow_route_without_count.json").read_text())
    with pytest.raises(flow_bench.FlowError, match="not JSON"):
        flow_bench.parse_route_violations("{\"detailedroute__route__drc_errors\": ")


def test_a_run_with_a_missing_report_fails(tmp_path):
    reports = tmp_path / "reports" / flow_bench.STAGE
    reports.mkdir(parents=True)
    (reports / "dael_corners.rpt").write_text((CASES / "flow_corners.rpt").read_text())
    with pytest.raises(flow_bench.FlowError, match="missing report .*dael_final.sdc"):
        flow_bench.figures(tmp_path)


def test_a_failed_flow_step_fails(tmp_path):
    script = tmp_path / "fails.sh"
    script.write_text("#!/bin/sh\necho '[ERROR GRT-0118] routing congestion too high'\nexit 2\n")
    script.chmod(0o755)
    with pytest.raises(flow_bench.FlowError, match="exit 2(.|\n)*GRT-0118"):
        flow_bench.run_flow(tmp_path / "work", 1, 60, tmp_path / "flow.log", script)


def test_a_flow_past_its_time_fails(tmp_path):
    script = tmp_path / "hangs.sh"
    script.write_text("#!/bin/sh\nsleep 30\n")
    script.chmod(0o755)
    with pytest.raises(flow_bench.FlowError, match="stopped"):
        flow_bench.run_flow(tmp_path / "work", 1, 1, tmp_path / "flow.log", script)


def test_size_of_the_routed_design():
    size = flow_bench.parse_size((CASES / "flow_corners.rpt").read_text())
    assert size["cells"] == 91234
    assert size["cell_area_um2"] == pytest.approx(10512.3)
    assert size["utilisation_pct"] == pytest.approx(51.03, abs=0.01)


def test_a_missing_size_fails():
    with pytest.raises(flow_bench.FlowError, match="size"):
        flow_bench.parse_size((CASES / "flow_corners_garbled.rpt").read_text())


def write_run(work, corners="flow_corners.rpt", tile_corners="flow_tile_corners.rpt"):
    for stage, report in ((flow_bench.STAGE, corners), (flow_bench.TILE_STAGE, tile_corners)):
        reports = work / "reports" / stage
        logs = work / "logs" / stage
        reports.mkdir(parents=True)
        logs.mkdir(parents=True)
        (reports / "dael_corners.rpt").write_text((CASES / report).read_text())
        (reports / "dael_final.sdc").write_text((CASES / "flow_final.sdc").read_text())
        (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())


def test_the_figures_of_a_finished_run(tmp_path):
    write_run(tmp_path)
    figures = flow_bench.figures(tmp_path)
    assert figures["period_ns"] == 1.0
    assert figures["setup_slack_slow_ns"] == -0.042
    assert figures["top_setup_slack_slow_ns"] == -0.042
    assert figures["tile_setup_slack_slow_ns"] == 0.012
    assert figures["hold_slack_fast_ns"] == 0.006
    assert figures["derate_pct"] == pytest.approx(5.0)
    assert figures["route_violations"] == 6
    assert figures["tiles"] == 16
    assert figures["cells"] == 91234 + 16 * 4230
    assert figures["utilisation_pct"] == pytest.approx(100 * (10512.3 + 16 * 520.4) / 20601.4)


def test_a_top_without_tiles_fails(tmp_path):
    write_run(tmp_path, tile_corners="flow_corners.rpt")
    with pytest.raises(flow_bench.FlowError, match="the tile itself places 16 tiles"):
        flow_bench.figures(tmp_path)


def test_a_report_without_its_count_of_tiles_fails():
    with pytest.raises(flow_bench.FlowError, match="count of tiles"):
        flow_bench.parse_tiles((CASES / "flow_corners_garbled.rpt").read_text())


def test_a_run_without_the_tile_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "reports" / flow_bench.TILE_STAGE / "dael_corners.rpt").unlink()
    with pytest.raises(flow_bench.FlowError, match="missing report .*d2d_lane.*dael_corners.rpt"):
        flow_bench.figures(tmp_path)


def test_a_run_without_the_route_metrics_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "logs" / flow_bench.STAGE / "5_2_route.json").unlink()
    with pytest.raises(flow_bench.FlowError, match="missing report .*5_2_route.json"):
        flow_bench.figures(tmp_path)


def test_a_run_starts_from_nothing_and_stops_at_its_target(tmp_path):
    stale = tmp_path / "work" / "results" / flow_bench.STAGE / "6_final.odb"
    stale.parent.mkdir(parents=True)
    stale.write_text("stale")
    stale_tile = tmp_path / "work" / "results" / flow_bench.TILE_STAGE / "lane.lef"
    stale_tile.parent.mkdir(parents=True)
    stale_tile.write_text("stale")
    script = tmp_path / "passes.sh"
    script.write_text("#!/bin/sh\nshift 2\necho \"targets $*\"\n")
    script.chmod(0o755)
    flow_bench.run_flow(tmp_path / "work", 1, 60, tmp_path / "flow.log", script, ["synth", "floorplan"])
    assert not stale.exists()
    assert not stale_tile.exists()
    assert (tmp_path / "flow.log").read_text() == "targets synth floorplan\n"


@pytest.mark.parametrize("requested, cores, expected", [
    (None, 8, 4), (None, 4, 4), (None, 2, 2), (None, 1, 1), (2, 8, 2), (6, 8, 6), (3, 1, 3)])
def test_threads_follow_the_cores_unless_asked(requested, cores, expected):
    assert flow_bench.threads(requested, cores) == expected


def test_no_threads_fails():
    with pytest.raises(flow_bench.FlowError, match="0 threads"):
        flow_bench.threads(0, 8)


@pytest.mark.parametrize("count, expected", [(8, 2400), (4, 2400), (3, 3200), (2, 4800), (1, 4800)])
def test_the_time_out_grows_on_fewer_threads(count, expected):
    assert flow_bench.timeout_for(2400, count) == pytest.approx(expected)


def test_the_bench_takes_its_threads_from_the_machine(monkeypatch):
    monkeypatch.delenv("FLOW_CORES", raising=False)
    monkeypatch.setattr(flow_bench, "machine_cores", lambda: 2)
    options = flow_bench.arguments("bench", "", "build/flow", 2400, [])
    assert (options.cores, options.timeout_s) == (2, 4800)
    monkeypatch.setattr(flow_bench, "machine_cores", lambda: 8)
    options = flow_bench.arguments("bench", "", "build/flow", 2400, [])
    assert (options.cores, options.timeout_s) == (4, 2400)


def test_cores_asked_for_set_threads_and_time_out(monkeypatch):
    monkeypatch.setattr(flow_bench, "machine_cores", lambda: 8)
    monkeypatch.setenv("FLOW_CORES", "2")
    assert flow_bench.arguments("bench", "", "build/flow", 2400, []).cores == 2
    options = flow_bench.arguments("bench", "", "build/flow", 2400, ["--cores", "1"])
    assert (options.cores, options.timeout_s) == (1, 4800)
    options = flow_bench.arguments("bench", "", "build/flow", 2400, ["--cores", "1", "--timeout-s", "60"])
    assert (options.cores, options.timeout_s) == (1, 60)
