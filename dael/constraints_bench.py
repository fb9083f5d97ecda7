import re
import sys

from .flow_bench import NUMBER, STAGE, UNTIMED_NS, FlowError, arguments, measure, parse_derate, read

# OpenROAD writes the SDC in the time unit of the Liberty files, which is ps on asap7.
PS_PER_NS = 1000.0


def parse_period(text):
    """The period of clk in ns, from an SDC that OpenROAD wrote."""
    periods = []
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "set_units" and dict(zip(words[1::2], words[2::2])).get("-time") not in (None, "ps", "1ps"):
            raise FlowError(f"a time unit not read here: {line.strip()}")
        if words[0] != "create_clock":
            continue
        options = dict(zip(words[1::2], words[2::2]))
        if "-name" not in options or not re.fullmatch(NUMBER, options.get("-period", "")):
            raise FlowError(f"unreadable clock: {line.strip()}")
        if options["-name"] == "clk":
            periods.append(float(options["-period"]) / PS_PER_NS)
    if len(periods) != 1:
        raise FlowError(f"the SDC defines clk {len(periods)} times, not once")
    if not 0 < periods[0] < UNTIMED_NS:
        raise FlowError(f"the period of clk reads {periods[0]} ns")
    return periods[0]


def floorplan_sdc(work):
    return work / "results" / STAGE / "2_floorplan.sdc"


def targets(work):
    """The make goals of the run: the floorplan's database, which writes its SDC, then the copy that later steps read."""
    return [str(work / "results" / STAGE / "2_1_floorplan.odb"), str(floorplan_sdc(work))]


def figures(work):
    """Period and derate of the constraints that OpenROAD holds after the floorplan under WORK_HOME work."""
    text = read(floorplan_sdc(work))
    return {"period_ns": parse_period(text), "derate_pct": parse_derate(text)}


def main(argv=None):
    options = arguments("python3 -m dael.constraints_bench",
                        "d2d's constraints as OpenROAD holds them after the flow's synthesis and floorplan.",
                        "build/constraints", 540, argv)
    # The run stops after initialize_floorplan and its write_sdc. Macro placement, taps and the grid,
    # which the floorplan step goes on to add, change no constraint.
    result = measure("constraints", options, targets(options.work), figures)
    if result is None:
        return 1
    print(f"period_ns = {result['period_ns']:.4f}")
    print(f"derate_pct = {result['derate_pct']:.2f}")
    print(f"wall_s = {result['wall_s']:.0f}")
    print(f"cpu_s = {result['cpu_s']:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
