import argparse
import importlib.util
import os
import resource
import subprocess
import sys
from pathlib import Path

from . import lane_model, stateye

ROOT = Path(__file__).resolve().parent.parent


class BenchError(stateye.EyeError):
    """A step of the model bench could not run or gave nothing to use."""


# CHARACTERISATION AND TRAINING

def characterise(corner, folder):
    """The corner's block characterisation (python3 -m dael.characterise) into folder, read back and checked."""
    if importlib.util.find_spec("dael.characterise") is None:
        raise BenchError("dael.characterise is not in this tree, so the corner can't be characterised")
    path = folder / "characterise.json"
    path.unlink(missing_ok=True)
    done = subprocess.run([sys.executable, "-m", "dael.characterise", "--corner", corner, "--json", str(path)],
                          cwd=ROOT, capture_output=True, text=True)
    (folder / "characterise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"the characterisation failed (exit {done.returncode}): {last[0]}")
    return lane_model.read_params(path)


def train_unseeded(params, own_to_far_ps=0.0, workdir=None):
    """Codes of one lane without mismatch, as the logic trains it on the model; workdir keeps the Verilator build."""
    if importlib.util.find_spec("dael.train") is None:
        raise BenchError("dael.train is not in this tree, so there are no trained codes")
    from .train import train

    result = train(params, lanes=1, seeds=[None], own_to_far_ps=[own_to_far_ps], delay_bits=[0], case="bringup", workdir=workdir)
    if result.get("state") != "READY":
        raise BenchError(f"training ended in {result.get('state')} ({result.get('cause')}), so there are no trained codes")
    codes = result["codes"][0]
    missing = [key for key in lane_model.CODE_KEYS if key not in codes]
    if missing:
        raise BenchError(f"the trained codes lack {', '.join(missing)}")
    return {key: int(codes[key]) for key in lane_model.CODE_KEYS}


def characterised_and_trained(corner, folder, params_path=None, own_to_far_ps=0.0):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params = lane_model.read_params(params_path) if params_path else characterise(corner, folder)
    return params, train_unseeded(params, own_to_far_ps)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.model_bench",
                                     description="Characterise a corner, train one lane on the model, and its statistical eye.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--phases", type=int, default=stateye.PHASES)
    arguments = parser.parse_args(argv)

    try:
        if arguments.corner not in stateye.corner_names():
            raise BenchError(f"no corner {arguments.corner!r}: the corners are {', '.join(stateye.corner_names())}")
        if arguments.phases < 1:
            raise BenchError("--phases must be at least 1")
        folder = Path(arguments.out or ROOT / "build/model" / arguments.corner).resolve()
        params, codes = characterised_and_trained(arguments.corner, folder)
        if params.get("corner") != arguments.corner:
            raise BenchError(f"the characterisation is of corner {params.get('corner')}, not {arguments.corner}")
        rows = stateye.run(params, codes, arguments.corner, folder / "eye", phases=arguments.phases)
    except (stateye.EyeError, lane_model.ParamsError, OSError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
