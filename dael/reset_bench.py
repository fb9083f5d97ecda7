import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ["dael_pkg", "prbs7_gen", "prbs7_chk", "scan_track", "lane", "zcal_ctl", "seq", "regs", "d2d"]
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
# Icarus says sorry for constant part-selects in always_comb and simulates them correctly.
HARMLESS = re.compile(r"sorry: constant selects in always_\* processes are not fully supported")


class ResetError(Exception):
    """The reset test could not be compiled or run, or printed no count."""


def run(folder, sources=None, testbench=TESTBENCH):
    """Compile with Icarus and run the reset testbench; the number of outputs ever unknown."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sources or [ROOT / "rtl" / f"{name}.sv" for name in RTL]
    image = folder / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(p) for p in sources] + [str(testbench)],
                              capture_output=True, text=True)
    messages = [line for line in (compiled.stdout + compiled.stderr).splitlines() if line and not HARMLESS.search(line)]
    (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise ResetError(f"iverilog failed (exit {compiled.returncode}): {messages[-1] if messages else 'no message'}")
    if messages:
        raise ResetError(f"iverilog warned: {messages[0]}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(simulated.stdout + simulated.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", simulated.stdout, re.MULTILINE)
    checks = re.findall(r"^checks = (\d+)$", simulated.stdout, re.MULTILINE)
    if simulated.returncode != 0 or len(found) != 1 or len(checks) != 1:
        raise ResetError(f"the reset testbench did not finish with one count (exit {simulated.returncode})")
    if int(checks[0]) == 0:
        raise ResetError("the reset testbench checked no cycle")
    unknown = [line for line in simulated.stdout.splitlines() if line.startswith("unknown output")]
    return int(found[0]), int(checks[0]), unknown


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.reset_bench",
                                     description="Icarus reset test of d2d: every output known from reset on.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build/reset").resolve()
    try:
        count, checks, unknown = run(folder)
    except (ResetError, OSError) as error:
        print(f"reset failed: {error}", file=sys.stderr)
        return 1
    for line in unknown:
        print(line)
    print(f"checked_cycles = {checks}")
    print(f"unknown_outputs = {count}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
