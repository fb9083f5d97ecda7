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
# The lane, hardened once as a tile (flow/lane/config.mk) and placed sixteen times by the top.
TILE_STAGE = "asap7/d2d_lane/base"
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


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


def parse_tiles(text):
    """How many hardened tiles the top places, from dael_corners.rpt."""
    found = re.findall(r"^tiles (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError("the corner report gives no single count of tiles")
    return int(found[0])


def level(work, stage):
    """Every figure of one finished level of the flow (the top or the tile) under WORK_HOME work."""
    reports, logs = work / "reports" / stage, work / "logs" / stage
    corners = read(reports / "dael_corners.rpt")
    result = parse_corners(corners)
    result.update(parse_size(corners))
    result["tiles"] = parse_tiles(corners)
    result["derate_pct"] = parse_derate(read(reports / "dael_final.sdc"))
    result["route_violations"] = parse_route_violations(read(logs / "5_2_route.json"))
    return result


def combine(top, tile):
    """The flow's figures from its two levels: the worse of each slack, period and derate, the violations of
    both routes, and the cells of the top with those of every tile that it places."""
    if top["tiles"] < 1:
        raise FlowError("the top places no tile")
    if tile["tiles"] != 0:
        raise FlowError(f"the tile itself places {tile['tiles']} tiles")
    result = {"period_ns": max(top["period_ns"], tile["period_ns"]),
              "derate_pct": min(top["derate_pct"], tile["derate_pct"]),
              "route_violations": top["route_violations"] + tile["route_violations"],
              "tiles": top["tiles"]}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            key = f"{check}_slack_{corner}_ns"
            result[key] = min(top[key], tile[key])
            result[f"top_{key}"], result[f"tile_{key}"] = top[key], tile[key]
    result["top_cells"], result["tile_cells"] = top["cells"], tile["cells"]
    result["cells"] = top["cells"] + top["tiles"] * tile["cells"]
    result["cell_area_um2"] = top["cell_area_um2"] + top["tiles"] * tile["cell_area_um2"]
    result["core_area_um2"] = top["core_area_um2"]
    result["utilisation_pct"] = 100 * result["cell_area_um2"] / result["core_area_um2"]
    return result


def figures(work):
    """Every figure of a finished flow under WORK_HOME work: the top and the tile that it places."""
    return combine(level(work, STAGE), level(work, TILE_STAGE))


def run_flow(work, cores, timeout_s, log, script=SCRIPT, targets=("finish",), config=None):
    """Run the stock flow from scratch into work up to its make targets, on flow/config.mk or the configuration
    config; raise on a failed step or a time-out."""
    for folder in ("logs", "objects", "reports", "results"):
        for stage in (STAGE, TILE_STAGE):
            shutil.rmtree(work / folder / stage, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as output:
        env = dict(os.environ)
        if config is not None:
            env["FLOW_CONFIG"] = str(config)
        process = subprocess.Popen([str(script), str(work), str(cores), *targets], stdout=output,
                                   stderr=subprocess.STDOUT, cwd=ROOT, start_new_session=True, env=env)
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


def machine_cores():
    """The cores that this process may run on: a taskset or a container's share, not the machine's count."""
    if hasattr(os, "sched_getaffinity"):
        return len(os.sched_getaffinity(0))
    return os.cpu_count() or 1


def threads(requested=None, cores=None):
    """The flow's threads: those asked for, else the cores that the bench may use, at most four."""
    if requested is not None:
        if requested < 1:
            raise FlowError(f"the flow can't run on {requested} threads")
        return requested
    return min(4, machine_cores() if cores is None else cores)


def timeout_for(timeout_s, count):
    """The time-out on count threads, timeout_s being the one on four or more.

    The flow keeps about half its threads busy (its budget is 40 CPU-minutes in 20 minutes of wall on four), and
    never less than one, so its wall doubles from four threads to two and grows no further below."""
    return timeout_s * 4 / max(2, min(count, 4))


def arguments(prog, description, folder, timeout_s, argv):
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cores", type=int, default=os.environ.get("FLOW_CORES") or None)
    parser.add_argument("--timeout-s", type=float)
    parsed = parser.parse_args(argv)
    try:
        parsed.cores = threads(parsed.cores)
    except FlowError as error:
        parser.error(str(error))
    if parsed.timeout_s is None:
        parsed.timeout_s = timeout_for(timeout_s, parsed.cores)
    parsed.work = Path(parsed.out or ROOT / folder).resolve()
    return parsed


def measure(name, options, targets, collect, config=None):
    """A fresh run of the flow up to its targets, the figures that collect reads from it, its wall and CPU time."""
    start = time.monotonic()
    try:
        run_flow(options.work, options.cores, options.timeout_s, options.work / f"{name}.log", targets=targets,
                 config=config)
        result = collect(options.work)
    except (FlowError, OSError) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        return None
    result["wall_s"] = time.monotonic() - start
    result["cpu_s"] = cpu_seconds()
    return result


def main(argv=None):
    options = arguments("python3 -m dael.flow_bench", "d2d through the stock ORFS asap7 flow, the lane hardened once as a tile, timed at slow and fast.",
                        "build/flow", 2400, argv)
    result = measure("flow", options, ["finish"], figures)
    if result is None:
        return 1
    print(f"period_ns = {result['period_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    for level in ("", "top_", "tile_"):
        for corner in CORNERS:
            print(f"{level}setup_slack_{corner}_ns = {result[f'{level}setup_slack_{corner}_ns']:.4f}")
            print(f"{level}hold_slack_{corner}_ns = {result[f'{level}hold_slack_{corner}_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    print(f"cells = {result['cells']}")
    print(f"top_cells = {result['top_cells']}")
    print(f"tile_cells = {result['tile_cells']}")
    print(f"tiles = {result['tiles']}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {result['core_area_um2']:.1f}")
    print(f"utilisation_pct = {result['utilisation_pct']:.1f}")
    print(f"wall_s = {result['wall_s']:.0f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
