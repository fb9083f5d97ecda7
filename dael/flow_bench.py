import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = "asap7/d2d/base"
# Every lane_cal is a hardened tile with its own run (flow/lane_cal), under the top's nickname.
TILE_STAGE = "asap7/d2d_lane_cal/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A worst slack this large means that no path was timed at all (OpenSTA reports INF).
UNTIMED_NS = 1e3


class FlowError(Exception):
    """The flow failed, timed out, or left a report missing or unreadable."""


def parse_corners(text):
    """The period and the worst setup and hold slack of each corner, in ns, from dael_corners.rpt."""
    period = re.findall(rf"^clock clk period_ns ({NUMBER})$", text, re.MULTILINE)
    if len(period) != 1:
        raise FlowError("the corner report names no single period of clk")
    figures = {"period_ns": float(period[0])}
    for corner in CORNERS:
        found = re.findall(rf"^corner {corner} setup_slack_ns ({NUMBER}) hold_slack_ns ({NUMBER})$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"the corner report has no single line for the {corner} corner")
        for check, value in zip(("setup", "hold"), found[0]):
            slack = float(value)
            if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
                raise FlowError(f"{check} at the {corner} corner timed no path (worst slack {value} ns)")
            figures[f"{check}_slack_{corner}_ns"] = slack
    if not 0 < figures["period_ns"] < UNTIMED_NS:
        raise FlowError(f"the period of clk reads {period[0]} ns")
    return figures


def parse_derate(text):
    """The derate in force in percent: the smallest of the early and late derates on cells and nets."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if len(words) < 2 or not re.fullmatch(NUMBER, words[-1]):
            raise FlowError(f"unreadable derate: {line.strip()}")
        flags = set(words[1:-1])
        if flags - {"-early", "-late", "-cell_delay", "-net_delay", "-clock", "-data", "-rise", "-fall"}:
            raise FlowError(f"derate of a kind not read here: {line.strip()}")
        if len(flags & {"-early", "-late"}) != 1:
            raise FlowError(f"derate neither early nor late: {line.strip()}")
        kinds = flags & {"-cell_delay", "-net_delay"} or {"-cell_delay", "-net_delay"}
        paths = flags & {"-clock", "-data"} or {"-clock", "-data"}
        edges = flags & {"-rise", "-fall"} or {"-rise", "-fall"}
        side = "early" if "-early" in flags else "late"
        factor = float(words[-1])
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    found[(side, kind, path, edge)] = factor
    margins = []
    for side in ("early", "late"):
        for kind in ("-cell_delay", "-net_delay"):
            for path in ("-clock", "-data"):
                for edge in ("-rise", "-fall"):
                    if (side, kind, path, edge) not in found:
                        raise FlowError(f"no {side} derate on {kind[1:]} ({path[1:]}, {edge[1:]}) in the flow's SDC")
                    factor = found[(side, kind, path, edge)]
                    margins.append(1 - factor if side == "early" else factor - 1)
    return 100 * min(margins)


def parse_route_violations(text):
    """The detailed router's count of violations left, from its metrics (5_2_route.json)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the route metrics are not JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError("the route metrics give no count of detailedroute__route__drc_errors")
    return count


def parse_size(text):
    """Cell count, cell area and utilisation of the routed design, from dael_corners.rpt."""
    found = re.findall(rf"^size cells (\d+) cell_area_um2 ({NUMBER}) core_area_um2 ({NUMBER})$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the corner report has no single size line")
    cells, area, core = int(found[0][0]), float(found[0][1]), float(found[0][2])
    if cells == 0 or area <= 0 or core <= 0:
        raise FlowError(f"the corner report gives an empty design ({cells} cells, {area} um2 in {core} um2)")
    return {"cells": cells, "cell_area_um2": area, "core_area_um2": core, "utilisation_pct": 100 * area / core}


def parse_tiles(text):
    """How many hardened tiles the top places, from dael_corners.rpt."""
    found = re.findall(r"^tiles (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the corner report has no single count of tiles")
    return int(found[0])


def combine(top, tile, tiles):
    """The figures of the whole layout: the top's, and those of the tile that it places tiles times.

    The top times the paths into and out of each tile from the tile's Liberty model, but the paths
    inside a tile only appear in the tile's own run, so each worst slack is the lower of the two. The
    layout closes no faster than its slower level, so the period is the longer of the two.
    """
    result = {"period_ns": max(top["period_ns"], tile["period_ns"])}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            result[name] = min(top[name], tile[name])
    result["derate_pct"] = min(top["derate_pct"], tile["derate_pct"])
    result["route_violations"] = top["route_violations"] + tile["route_violations"]
    result["tiles"] = tiles
    result["cells"] = top["cells"] + tiles * tile["cells"]
    result["cell_area_um2"] = top["cell_area_um2"] + tiles * tile["cell_area_um2"]
    result["core_area_um2"] = top["core_area_um2"]
    result["utilisation_pct"] = 100 * result["cell_area_um2"] / result["core_area_um2"]
    return result


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def stage_figures(work, stage):
    """The figures of one finished run of the flow: the top's or the tile's."""
    reports, logs = work / "reports" / stage, work / "logs" / stage
    corners = read(reports / "dael_corners.rpt")
    result = parse_corners(corners)
    result.update(parse_size(corners))
    result["tiles"] = parse_tiles(corners)
    result["derate_pct"] = parse_derate(read(reports / "dael_final.sdc"))
    result["route_violations"] = parse_route_violations(read(logs / "5_2_route.json"))
    return result


def figures(work):
    """Every figure of a finished flow under WORK_HOME work."""
    top = stage_figures(work, STAGE)
    if top["tiles"] == 0:
        raise FlowError("the top places no lane_cal tile")
    return combine(top, stage_figures(work, TILE_STAGE), top["tiles"])


def run_flow(work, cores, timeout_s, log, script=SCRIPT):
    """Run the stock flow from scratch into work; raise on a failed step or a time-out."""
    # The top's make takes the tile's abstract as it finds it, so both runs start from nothing.
    for folder in ("logs", "objects", "reports", "results"):
        for stage in (STAGE, TILE_STAGE):
            shutil.rmtree(work / folder / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        process = subprocess.Popen([str(script), str(work), str(cores)], stdout=output, stderr=subprocess.STDOUT,
                                   cwd=ROOT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"the flow ran past {timeout_s:.0f} s and was stopped (log {log})") from None
    if code != 0:
        tail = [line for line in log.read_text().splitlines() if line.strip()][-5:]
        raise FlowError(f"the flow failed (exit {code}, log {log}):\n" + "\n".join(tail))


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.flow_bench",
                                     description="d2d through the stock ORFS asap7 flow, timed at slow and fast.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "6")))
    parser.add_argument("--timeout-s", type=float, default=7200)
    arguments = parser.parse_args(argv)
    work = Path(arguments.out or ROOT / "build/flow").resolve()
    start = time.monotonic()
    try:
        run_flow(work, arguments.cores, arguments.timeout_s, work / "flow.log")
        result = figures(work)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    print(f"period_ns = {result['period_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {result[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {result[f'hold_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"tiles = {result['tiles']}")
    print(f"cells = {result['cells']}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {result['core_area_um2']:.1f}")
    print(f"utilisation_pct = {result['utilisation_pct']:.1f}")
    print(f"wall_s = {time.monotonic() - start:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
