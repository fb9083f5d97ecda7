import argparse
import gc
import json
import os
import resource
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ["dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track", "lane", "zcal_ctl", "seq", "regs", "d2d"]
TOP = "d2d_pair"
MAX_LANES = 16
CODE_ORDER = ("zu", "zd", "mid", "rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s")
SEED = 1


class TrainError(Exception):
    """The logic could not be built or run, or the run gave no result."""


# BUILD AND RUN

def sources():
    return [ROOT / "tb" / f"{TOP}.vlt"] + [ROOT / "rtl" / f"{name}.sv" for name in RTL] + [ROOT / "tb" / f"{TOP}.sv"]


def build(folder):
    """The Verilator model of two d2d tops in folder/sim, rebuilt only when a source changed.

    Verilator is run here rather than through the cocotb runner, whose build makes every internal signal
    public: that multiplies the C++ of sixteen lanes on two dies and its compile time several times over.
    The control file makes only the bench top's ports public, which is all that the bench reads.
    """
    import hashlib
    import subprocess

    import cocotb_tools.config

    folder = Path(folder)
    sim = folder / "sim"
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in sources())).hexdigest()
    stamp = sim / "sources.sha256"
    if (sim / TOP).exists() and stamp.exists() and stamp.read_text() == digest:
        return
    sim.mkdir(parents=True, exist_ok=True)
    libs = cocotb_tools.config.libs_dir
    verilate = ["verilator", "-cc", "--exe", "-Mdir", str(sim), "--top-module", TOP, "--vpi", "--prefix", "Vtop",
                "-o", TOP, "-LDFLAGS", f"-Wl,-rpath,{libs} -L{libs} -lcocotbvpi_verilator",
                "-Wno-fatal", "--assert", "--x-assign", "fast", "--x-initial", "fast",
                str(cocotb_tools.config.share_dir / "lib" / "verilator" / "verilator.cpp")] + [str(p) for p in sources()]
    # the C++ compiles at -O0: the bench spends its time in Python, and -O1 doubles the compile
    compile_cpp = ["make", "-j2", "-C", str(sim), "-f", "Vtop.mk", "OPT_FAST=-O0", "OPT_SLOW=-O0", "OPT_GLOBAL=-O0"]
    log = folder / "build.log"
    with open(log, "w") as handle:
        for command in (verilate, compile_cpp):
            done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
            if done.returncode != 0:
                raise TrainError(f"the Verilator build failed at {command[0]} (exit {done.returncode}); see {log}")
    stamp.write_text(digest)


def run_scenario(scenario, folder):
    """One scenario of the cocotb bench tb/pair_bench.py; returns what the bench recorded."""
    from cocotb_tools.runner import get_runner

    # the simulator runs in its build folder, so every path handed to it is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build(folder)
    runner = get_runner("verilator")
    name = scenario.get("name", scenario["case"])
    scenario_path = folder / f"{name}.scenario.json"
    result_path = folder / f"{name}.result.json"
    result_path.unlink(missing_ok=True)
    scenario_path.write_text(json.dumps(scenario, default=lambda x: x.tolist() if hasattr(x, "tolist") else x))
    # the runner hands its own sys.path to the simulator's Python, so the bench module goes there
    for folder_on_path in (str(ROOT), str(ROOT / "tb")):
        if folder_on_path not in sys.path:
            sys.path.append(folder_on_path)
    environment = {"DAEL_SCENARIO": str(scenario_path), "DAEL_RESULT": str(result_path),
                   "COCOTB_RANDOM_SEED": str(scenario.get("cocotb_seed", SEED))}
    try:
        runner.test(test_module="pair_bench", hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=str(folder / "sim"),
                    test_dir=str(folder), extra_env=environment, results_xml=f"{name}.results.xml",
                    log_file=str(folder / f"{name}.log"))
    except Exception as error:
        raise TrainError(f"the cocotb run of {name} failed ({error}); see {folder / (name + '.log')}") from None
    if not result_path.exists():
        raise TrainError(f"the cocotb run of {name} wrote no result; see {folder / (name + '.log')}")
    # every code change as lists: no collection while parsing
    collecting = gc.isenabled()
    gc.disable()
    try:
        result = json.loads(result_path.read_text())
    finally:
        if collecting:
            gc.enable()
    if "error" in result:
        raise TrainError(f"the scenario {name} stopped: {result['error']}")
    return result


# SCENARIOS

def plain(params):
    """params with arrays as lists, so that the scenario file is JSON."""
    return json.loads(json.dumps(params, default=lambda x: x.tolist() if hasattr(x, "tolist") else x))


def scenario(params, lanes=16, seeds=None, own_to_far_ps=None, delay_bits=None, case="bringup",
             partner_params=None, partner_seeds=None, rng_seed=SEED, writes=(), limit=60000, draws=None,
             partner_draws=None, **options):
    """The bench description of one run: two ends, each with its lane bank, registers and case options.

    draws, partner_draws: per lane a dict of lane_model.DRAW_KEYS (the lane's mismatch, given outright), or None;
    a lane given draws must have no seed."""
    if not 1 <= lanes <= MAX_LANES:
        raise TrainError(f"lanes must be 1 to {MAX_LANES}, not {lanes}")
    seeds = list(seeds) if seeds is not None else list(range(lanes))
    if len(seeds) != lanes:
        raise TrainError(f"{len(seeds)} seeds for {lanes} lanes")
    if partner_seeds is None:
        partner_seeds = [None if s is None else 1000 + s for s in seeds]
    own_to_far = [float(x) for x in np.broadcast_to(np.asarray(0.0 if own_to_far_ps is None else own_to_far_ps, float), (lanes,))]
    delays = [int(x) for x in np.broadcast_to(np.asarray(0 if delay_bits is None else delay_bits, int), (lanes,))]
    lane_mask = (1 << lanes) - 1
    base_writes = [(0x06, lane_mask)] + [tuple(w) for w in writes]
    end = {"params": "nominal", "own_to_far_ps": own_to_far, "delay_bits": delays, "writes": base_writes}
    result = {
        "case": case, "lanes": lanes, "limit": limit,
        "params": {"nominal": plain(params), "partner": plain(partner_params or params)},
        "leader": dict(end, seeds=seeds, rng_seed=rng_seed, zcal_seed=None if seeds[0] is None else 7),
        "follower": dict(end, params="partner", seeds=partner_seeds, own_to_far_ps=[-x for x in own_to_far],
                         rng_seed=rng_seed + 1, zcal_seed=None if seeds[0] is None else 8),
    }
    for name, given in (("leader", draws), ("follower", partner_draws)):
        if given is not None:
            if len(given) != lanes:
                raise TrainError(f"{len(given)} {name} draws for {lanes} lanes")
            if any(entry is not None and seed is not None for entry, seed in zip(given, result[name]["seeds"])):
                raise TrainError(f"a {name} lane has both a seed and explicit draws")
            result[name]["draws"] = [None if entry is None else
                                     {key: float(value) for key, value in entry.items()}
                                     for entry in given]
    result.update(options)
    return result


def train(params, lanes=16, seeds=None, own_to_far_ps=None, delay_bits=None, case="bringup", workdir=None, **options):
    """Bring up two d2d tops (leader, follower) on lane models and return the leader's trained codes.

    seeds: per lane an int (its mismatch draw) or None (a lane without mismatch); the follower draws its own.
    Returns codes (one dict a lane, keys as the lane's code pins), partner_codes, state and cause of the leader,
    and the trace of states and codes of both ends.
    """
    description = scenario(params, lanes, seeds, own_to_far_ps, delay_bits, case, **options)
    if workdir is None:
        with tempfile.TemporaryDirectory(prefix="dael-train-") as folder:
            raw = run_scenario(description, folder)
    else:
        raw = run_scenario(description, workdir)
    return summarise(raw)


def summarise(raw):
    leader, follower = raw.get("leader", {}), raw.get("follower", {})
    trace = {name: {"states": raw[name]["states"], "codes": raw[name].get("code_trace", [])}
             for name in ("leader", "follower") if name in raw}
    return {"codes": leader.get("codes", []), "partner_codes": follower.get("codes", []),
            "state": leader.get("state"), "cause": None if leader.get("cause") in (None, "NONE") else leader.get("cause"),
            "partner_state": follower.get("state"), "trace": trace, "raw": raw}


# REPORT

def code_table(codes):
    lines = ["lane  " + " ".join(f"{key:>9}" for key in CODE_ORDER)]
    for lane, row in enumerate(codes):
        lines.append(f"{lane:4d}  " + " ".join(f"{row[key]:9d}" for key in CODE_ORDER))
    return lines


def signed(codes, key):
    sign = {"ofs": "ofs_s", "ckofs": "ckofs_s"}
    if key in sign:
        return codes[:, TRACE_KEYS.index(key)] * (1 - 2 * codes[:, TRACE_KEYS.index(sign[key])])
    if key.startswith("trim"):
        field = codes[:, TRACE_KEYS.index(key)]
        return (field & 15) * (1 - 2 * ((field >> 4) & 1))
    return codes[:, TRACE_KEYS.index(key)]


TRACE_KEYS = ("rc", "eg", "ofs", "ofs_s", "trim_even", "trim_odd", "ph", "ckofs", "ckofs_s")
PLOTTED = ("ofs", "eg", "rc", "trim_even", "trim_odd", "ckofs", "ph")


def plot_trace(raw, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    log = raw["leader"].get("code_trace", [])
    if not log:
        raise TrainError("the run recorded no code trace to plot")
    cycles = np.array([entry[0] for entry in log])
    codes = np.array([entry[1] for entry in log])    # entry, lane, key
    lanes = len(raw["leader"]["codes"])
    figure, axes = plt.subplots(len(PLOTTED), 1, figsize=(10, 12), sharex=True)
    for axis, key in zip(axes, PLOTTED):
        for lane in range(lanes):
            axis.step(cycles, signed(codes[:, lane, :], key), where="post", linewidth=0.7)
        axis.set_ylabel(key)
        for cycle, state in raw["leader"]["states"]:
            axis.axvline(cycle, color="0.85", linewidth=0.5, zorder=0)
    for cycle, state in raw["leader"]["states"]:
        axes[0].text(cycle, axes[0].get_ylim()[1], state, rotation=90, fontsize=6, va="top")
    axes[-1].set_xlabel("cycle (1 GHz)")
    axes[0].set_title(title)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def corner_names():
    with open(ROOT / "signoff/dael.limits.toml", "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.train",
                                     description="Train lanes with the bring-up logic in Verilator against the lane model.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--lanes", type=int, default=MAX_LANES)
    parser.add_argument("--params", help="characterisation JSON (default build/model/CORNER/params.json)")
    parser.add_argument("--json", help="write the trained codes and trace here")
    parser.add_argument("--plot", help="write the training trace PNG here")
    parser.add_argument("--workdir", help="folder for the Verilator build and the run (default build/train/CORNER)")
    parser.add_argument("--check", action="store_true", help="check the arguments only, as make train does first")
    arguments = parser.parse_args(argv)

    # arguments first, so that a bad one writes nothing
    corners = corner_names()
    if arguments.corner not in corners:
        parser.error(f"no corner {arguments.corner!r}: the corners are {', '.join(corners)}")
    if not 1 <= arguments.lanes <= MAX_LANES:
        parser.error(f"--lanes must be 1 to {MAX_LANES}, not {arguments.lanes}")
    if not os.environ.get("PDK_ROOT"):
        parser.error("PDK_ROOT is not set, so the corner's characterisation can't be made or trusted")
    if arguments.check:
        return 0
    params_path = Path(arguments.params or ROOT / "build/model" / arguments.corner / "params.json")
    if not params_path.is_file():
        parser.error(f"no characterisation at {params_path}: run make train CORNER={arguments.corner}, which makes it")

    from . import lane_model

    try:
        params = lane_model.read_params(params_path)
        if params.get("corner") not in (None, arguments.corner):
            raise TrainError(f"{params_path} is of corner {params.get('corner')}, not {arguments.corner}")
        lanes = arguments.lanes
        workdir = Path(arguments.workdir or ROOT / "build/train" / arguments.corner)
        result = train(params, lanes=lanes, seeds=list(range(lanes)), workdir=workdir)
    except (TrainError, lane_model.ParamsError) as error:
        print(f"train failed: {error}", file=sys.stderr)
        return 1

    raw = result["raw"]
    print(f"corner {arguments.corner}, {arguments.lanes} lanes, leader {result['state']}"
          + (f" ({result['cause']})" if result["cause"] else "")
          + f", follower {result['partner_state']}, {raw['leader'].get('cycles')} cycles to READY")
    print("\n".join(code_table(result["codes"])))
    if arguments.json:
        Path(arguments.json).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.json).write_text(json.dumps({key: result[key] for key in ("codes", "partner_codes", "state",
                                                                                  "cause", "partner_state", "trace")}))
    if arguments.plot:
        plot_trace(raw, arguments.plot, f"training trace, corner {arguments.corner}, leader, {arguments.lanes} lanes")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0 if result["state"] == "READY" else 1


if __name__ == "__main__":
    sys.exit(main())
