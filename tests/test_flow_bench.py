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


def test_the_count_of_tiles():
    assert flow_bench.parse_tiles((CASES / "flow_corners.rpt").read_text()) == 16
    assert flow_bench.parse_tiles((CASES / "flow_tile_corners.rpt").read_text()) == 0
    with pytest.raises(flow_bench.FlowError, match="tiles"):
        flow_bench.parse_tiles((CASES / "flow_corners_garbled.rpt").read_text())


def stage(name):
    text = (CASES / name).read_text()
    result = flow_bench.parse_corners(text)
    result.update(flow_bench.parse_size(text))
    result.update(derate_pct=5.0, route_violations=3)
    return result


def test_the_lower_slack_of_top_and_tile_counts_in_either_order():
    top, tile = stage("flow_corners.rpt"), stage("flow_tile_corners.rpt")
    both = flow_bench.combine(top, tile, 16)
    assert both["setup_slack_slow_ns"] == -1.1367
    assert both["setup_slack_fast_ns"] == -0.2269
    assert both["hold_slack_slow_ns"] == 0.0175
    assert both["hold_slack_fast_ns"] == 0.0082
    swapped = flow_bench.combine(tile, top, 16)
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        assert swapped[name] == both[name]


def test_the_layout_adds_sixteen_tiles_to_the_top():
    top, tile = stage("flow_corners.rpt"), stage("flow_tile_corners.rpt")
    tile.update(derate_pct=4.0, route_violations=2)
    both = flow_bench.combine(top, tile, 16)
    assert both["cells"] == 91234 + 16 * 5021
    assert both["cell_area_um2"] == pytest.approx(10512.3 + 16 * 612.4)
    assert both["core_area_um2"] == pytest.approx(20601.4)
    assert both["route_violations"] == 5
    assert both["derate_pct"] == 4.0


def test_the_layout_takes_the_longer_period_of_its_levels():
    top, tile = stage("flow_corners.rpt"), stage("flow_tile_corners.rpt")
    tile["period_ns"] = 2.0
    assert flow_bench.combine(top, tile, 16)["period_ns"] == 2.0
    tile["period_ns"], top["period_ns"] = 1.0, 1.25
    assert flow_bench.combine(top, tile, 16)["period_ns"] == 1.25


def test_a_run_without_the_tile_reports_fails(tmp_path):
    reports = tmp_path / "reports" / flow_bench.STAGE
    logs = tmp_path / "logs" / flow_bench.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "dael_corners.rpt").write_text((CASES / "flow_corners.rpt").read_text())
    (reports / "dael_final.sdc").write_text((CASES / "flow_final.sdc").read_text())
    (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())
    with pytest.raises(flow_bench.FlowError, match="missing report .*d2d_lane_cal.*dael_corners.rpt"):
        flow_bench.figures(tmp_path)


def test_a_top_without_tiles_fails(tmp_path):
    reports = tmp_path / "reports" / flow_bench.STAGE
    logs = tmp_path / "logs" / flow_bench.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "dael_corners.rpt").write_text((CASES / "flow_tile_corners.rpt").read_text())
    (reports / "dael_final.sdc").write_text((CASES / "flow_final.sdc").read_text())
    (logs / "5_2_route.json").write_text((CASES / "flow_route.json").read_text())
    with pytest.raises(flow_bench.FlowError, match="no lane_cal tile"):
        flow_bench.figures(tmp_path)


def test_a_run_starts_the_tile_from_nothing(tmp_path):
    stale = tmp_path / "work" / "results" / flow_bench.TILE_STAGE / "lane_cal.lef"
    stale.parent.mkdir(parents=True)
    stale.write_text("MACRO lane_cal\n")
    script = tmp_path / "passes.sh"
    script.write_text("#!/bin/sh\nexit 0\n")
    script.chmod(0o755)
    flow_bench.run_flow(tmp_path / "work", 1, 60, tmp_path / "flow.log", script)
    assert not stale.exists()
