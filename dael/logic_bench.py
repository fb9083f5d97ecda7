import argparse
import bisect
import copy
import os
import resource
import subprocess
import sys
import traceback
from pathlib import Path

import numpy as np

from . import train

ROOT = train.ROOT
LANES = 16
CORNER = "tt"
SEED = 20
COLD = (0.735, 0.0)    # supply and temperature at training for the drift case
HOT = (0.665, 105.0)
HYB_FULL_SCALE_V = 0.140   # ofsdac full scale at the hyb output, design value
STEPS = {"zcal": 0x01, "coarse": 0x02, "echo": 0x04, "fine": 0x08, "phase": 0x10, "check": 0x20, "window": 0x40}
ENDS = {"rc": (0, 7), "eg": (0, 31)}
# time-outs at their register reset values (64 cycles a unit): the handshakes wait up to ACK_LIMIT,
# every other step up to STEP_LIMIT
ACK_LIMIT_CYCLES = 255 * 64
STEP_LIMIT_CYCLES = 128 * 64
HANDSHAKES = ("SYNC", "REQ", "SERVE", "PASS", "WINDOW")
MIDDLE = (1 / 3, 2 / 3)  # of the eye's width at 1e-12, where a trained instant must sit

# Cases that fail on this RTL and stand in signoff/pending: their failed checks are printed and counted apart,
# not in failures. A listed case that could not run still counts as a failure.
LISTED_MISSES = {}
EYE_STEP_PS = 1.0  # the placement moves by under 0.01 of the eye between this and the model's 0.25 ps
EYE_SHIFTS_PS = (24.0, -56.0)  # clock path later and earlier: at tt the eye lands near ph 0 and near ph 63
DOUBLE_EYE_SPAN_PS = 113.0     # the clock path's span over the range of ph at ss (1.81 UI)
DOUBLE_EYE_START_PS = (0.0, 12.0)   # the follower's clock path later by 12 ps at every ph
DOUBLE_EYE_HALF_CODES = 10     # half an eye's width at 1e-12 at that span, about 0.3 UI

# LANE READS OVER THE BUS
# The lanes load the read-back chain from the codes their ports show three cycles after the bench cycle
# that drives LANE_READ's write: regs registers the write, raises rd_load a cycle later, and every lane
# registers rd_load and loads its field at the next edge. On the bring-up run with ph read 105 times on
# each end through its echo phase step, none differed at three cycles, 9 to 10 at two and 6 at four.
READ_LOAD_LAG = 3
READ_FIELDS = (("rc", None), ("eg", None), ("ofs", "ofs_s"), ("trim_even", None), ("trim_odd", None), ("ph", None),
               ("ckofs", "ckofs_s"))
READ_STATE = "ECHOPH"   # the step of each end in which its reads during bring-up start
READ_LIMIT = 40         # cycles from the write to LANE_DATA, as tb/pair_bench.py bounds a read


class BenchError(Exception):
    """The bench could not run its characterisation."""


class Case:
    """One case of the bench: its checks, each counted, and whether it ran."""

    def __init__(self, name):
        self.name, self.checks, self.error, self.notes = name, [], None, []

    def check(self, what, passed):
        self.checks.append((what, bool(passed)))
        return bool(passed)

    @property
    def failures(self):
        return 1 if self.error else sum(1 for _, passed in self.checks if not passed)

    def report(self):
        if self.error:
            return [f"case {self.name}: could not run: {self.error}"]
        lines = [f"case {self.name}: {'pass' if self.failures == 0 else 'FAIL'} ({len(self.checks)} checks)"]
        lines += [f"    {note}" for note in self.notes]
        lines += [f"    failed: {what}" for what, passed in self.checks if not passed]
        return lines


# cycles from the same-cycle start to READY at each end, which the bench prints
BRINGUP_CYCLES = []


# SCENARIO PIECES

def random_lanes(rng, lanes=LANES):
    """A word phase and latency for each lane (even bits: the word keeps q0 in its even bits) and an
    own-to-far phase within one UI."""
    delay = 2 * rng.integers(0, 8, lanes) + 16 * rng.integers(0, 2, lanes)
    own_to_far = rng.uniform(-31.25, 31.25, lanes)
    return [int(d) for d in delay], [float(x) for x in own_to_far]


def base(params, rng, case, **options):
    delay, own_to_far = random_lanes(rng)
    description = train.scenario(params, LANES, list(range(LANES)), own_to_far, delay, case, **options)
    description["follower"]["delay_bits"] = random_lanes(rng)[0]
    return description


def with_offset(params, volts):
    shifted = copy.deepcopy(params)
    shifted["mid_offset_v"] = params["mid_offset_v"] + volts
    return shifted


def with_clock_shift(params, shift_ps):
    """The clock path shift_ps slower at every ph, so that the eye lands elsewhere in the range of ph."""
    shifted = copy.deepcopy(params)
    shifted["clock"]["delay_ps"] = [delay + shift_ps for delay in params["clock"]["delay_ps"]]
    return shifted


def with_rc_shift(params, codes):
    """The echo table relabelled so that rc's optimum moves up by codes."""
    shifted = copy.deepcopy(params)
    shifted["echo_pulse"]["rc"] = [float(rc) + codes for rc in params["echo_pulse"]["rc"]]
    return shifted


def rc_optimum(params):
    """rc (to a tenth of a code) of least residual echo energy with eg free, from the characterised table,
    interpolated as the lane model does."""
    table = params["echo_pulse"]
    pulses = np.asarray(table["pulse"], float)
    eg_codes, rc_codes = np.asarray(table["eg"], float), np.asarray(table["rc"], float)
    rc_grid = np.arange(0.0, 7.0001, 0.1)
    eg_grid = np.arange(0.0, 31.0001, 0.5)

    def weights(points, grid):
        # linear between the characterised codes, extended past both ends, as lane_model.interpolate
        matrix = np.zeros((grid.size, points.size))
        if points.size == 1:
            matrix[:, 0] = 1.0
            return matrix
        right = np.clip(np.searchsorted(points, grid), 1, points.size - 1)
        fraction = (grid - points[right - 1]) / (points[right] - points[right - 1])
        matrix[np.arange(grid.size), right - 1] = 1 - fraction
        matrix[np.arange(grid.size), right] = fraction
        return matrix

    by_rc = np.einsum("br,ers->ebs", weights(rc_codes, rc_grid), pulses)
    energy = np.einsum("ae,ebs->abs", weights(eg_codes, eg_grid), by_rc)
    energy = np.sum(energy ** 2, axis=-1)
    return float(rc_grid[np.unravel_index(np.argmin(energy), energy.shape)[1]])


def hyb_to_slicer(params):
    """Slicer-input volts for one volt at the hyb output, from the ofsdac's characterised full scale."""
    full_scale = params.get("ofs_range_v", 63 * abs(params["ofsdac_step_v"]))
    return abs(full_scale) / HYB_FULL_SCALE_V


def signed(codes, key):
    if key in ("ofs", "ckofs"):
        return codes[key] * (1 - 2 * codes[key + "_s"])
    if key.startswith("trim"):
        return (codes[key] & 15) * (1 - 2 * ((codes[key] >> 4) & 1))
    return codes[key]


def at_end(codes):
    """Keys whose code rests on an end of its range."""
    ends = [key for key, (low, high) in ENDS.items() if codes[key] in (low, high)]
    ends += [key for key in ("ofs", "ckofs") if codes[key] == 63]
    ends += [key for key in ("trim_even", "trim_odd") if codes[key] & 15 == 15]
    return ends


# CHECKS SHARED BY THE CASES

def check_ready(case, raw, who=("leader", "follower")):
    for name in who:
        case.check(f"{name} READY (is {raw[name]['state']}, cause {raw[name]['cause']})", raw[name]["state"] == "READY")


def check_codes(case, raw):
    for name in ("leader", "follower"):
        ends = {lane: at_end(codes) for lane, codes in enumerate(raw[name]["codes"])}
        ends = {lane: keys for lane, keys in ends.items() if keys}
        case.check(f"{name}: no trained code at an end of its range {ends}", not ends)


def check_offsets(case, raw, limit_v=12e-3):
    for name in ("leader", "follower"):
        worst = max(max(abs(o["even_v"]), abs(o["odd_v"])) for o in raw[name]["offsets"])
        case.check(f"{name}: slicer-referred offset after trim {1e3 * worst:.1f} mV within {1e3 * limit_v:.0f} mV", worst <= limit_v)


def check_user(case, raw, who=("leader", "follower"), least=100):
    for name in who:
        errors, words = sum(raw[name]["user_errors"]), raw[name]["user_words"]
        case.check(f"{name}: user data {errors} bit errors in {words} words", errors == 0 and words >= least)


def check_windows(cases, raw, windows_expected=True):
    """E2: no lane's code moves inside the lane's own settle or count, on either end. An end that never
    opened a window (a partner that never started) has nothing to show, but a run that trains must show
    some, and one that waits for an acknowledge must show none."""
    counts = {name: (raw[name].get("window_change_count"), raw[name].get("windows_checked"),
                     raw[name].get("window_changes", [])[:3]) for name in ("leader", "follower") if name in raw}
    seen = sum(windows or 0 for _, windows, _ in counts.values())
    for case in cases:
        if windows_expected:
            case.check(f"the run shows lane windows ({seen})", seen > 0)
        else:
            case.check(f"no lane opened a window ({seen})", seen == 0)
        for name, (moved, windows, first) in counts.items():
            case.check(f"{name}: no code moved inside its own lane's settle or count ({moved} in {windows} windows, "
                       f"first {first})", moved == 0)


def step_cycles(states, end=None):
    """The longest stay in each state, in cycles, up to the cycle end."""
    longest = {}
    for (cycle, state), (next_cycle, _) in zip(states, states[1:] + [(end, None)]):
        if next_cycle is None:
            continue
        longest[state] = max(longest.get(state, 0), next_cycle - cycle)
    return longest


def check_steps(case, raw):
    """Each step's longest stay against its time-out, printed with the case."""
    for name in ("leader", "follower"):
        states = raw[name]["states"]
        ready = raw[name]["ready_cycle"] or raw.get("cycles_run")
        longest = step_cycles(states, ready)
        quiet = [cycle for cycle, state in states if state in ("COARSE", "SERVE")]
        case.notes.append(f"{name} steps to READY (longest stay, cycles): "
                          + ", ".join(f"{state} {cycles}" for state, cycles in longest.items())
                          + f"; handshakes against ACK_LIMIT {ACK_LIMIT_CYCLES}, other steps against STEP_LIMIT "
                          f"{STEP_LIMIT_CYCLES}; READY at cycle {raw[name]['ready_cycle']}")
        over = {state: cycles for state, cycles in longest.items() if state not in ("IDLE", "READY", "FAIL")
                and cycles >= (ACK_LIMIT_CYCLES if state in HANDSHAKES else STEP_LIMIT_CYCLES)}
        case.check(f"{name}: every step within its time-out {over}", not over and bool(quiet))


def first_index(states, name, after=0):
    for index, (cycle, state) in enumerate(states):
        if index >= after and state == name:
            return index
    return None


def eye_placements(params, codes, offsets, own_to_far_ps):
    """Each lane's even and odd instants in the model's statistical eye at its trained codes, its own-to-far phase
    and its mismatch (0 at the eye's left edge at 1e-12, 1 at its right, nan where it is shut)."""
    from . import lane_model, pulses, stateye
    built, placements = {}, []
    for lane, (lane_codes, lane_offsets) in enumerate(zip(codes, offsets)):
        key = (lane_codes["eg"], lane_codes["rc"])
        if key not in built:
            built[key] = pulses.build(params, lane_codes)
        even = float(lane_model.even_delay_ps(params, lane_codes["ph"], lane_codes["ckofs"], lane_codes["ckofs_s"]))
        odd = (even + params["ui_ps"] + float(lane_model.odd_skew_ps(params, lane_codes["ckofs"], lane_codes["ckofs_s"]))
               + lane_offsets["clock_skew_ps"])
        # a lane decides 1 when its input plus its offset exceeds 0, so the pulses' threshold is minus the offset
        thresholds = {"even": -lane_offsets["even_v"], "odd": -lane_offsets["odd_v"]}
        eye = stateye.statistical_eye(built[key], own_to_far_ps[lane], {"even": even, "odd": odd}, thresholds,
                                      step_ps=EYE_STEP_PS)
        placements.append({slicer: stateye.placement(eye, slicer) for slicer in ("even", "odd")})
    return placements


def check_centred(case, description, raw, label):
    for name in ("leader", "follower"):
        end = description[name]
        params = description["params"][end["params"]]
        placements = eye_placements(params, raw[name]["codes"], raw[name]["offsets"], end["own_to_far_ps"])
        outside = {lane: {slicer: round(value, 2) for slicer, value in placed.items()
                          if not MIDDLE[0] <= value <= MIDDLE[1]}
                   for lane, placed in enumerate(placements)}
        outside = {lane: placed for lane, placed in outside.items() if placed}
        worst = max(abs(value - 0.5) for placed in placements for value in placed.values())
        case.notes.append(f"{label}, {name}: instants from {0.5 - worst:.2f} to {0.5 + worst:.2f} of the eye's width")
        case.check(f"{label}, {name}: every trained instant in the middle third of its eye (outside: {outside})",
                   not outside)


def code_lookup(trace):
    """The codes (lane, TRACE_KEYS) of a code trace as the ports show them at a cycle."""
    cycles = [cycle for cycle, _ in trace]

    def at(cycle):
        index = bisect.bisect_right(cycles, cycle) - 1
        return trace[index][1] if index >= 0 else None
    return at


def bus_code(codes, lane, field):
    """A lane's code as LANE_DATA returns field f: ofs and ckofs as {sign, magnitude} in 7 bits."""
    key, sign = READ_FIELDS[field]
    row = codes[lane]
    value = int(row[train.TRACE_KEYS.index(key)])
    if sign:
        value |= int(row[train.TRACE_KEYS.index(sign)]) << 6
    return value


def compare_bus_reads(reads, trace):
    """Each read of one end against its code ports at the load; the misses named by (lane, field), and how many
    reads loaded a code in the first or the last cycle that it held."""
    at = code_lookup(trace)
    wanted = {(lane, field) for lane in range(LANES) for field in range(len(READ_FIELDS))}
    found = {"missing": sorted(wanted - {(entry["lane"], entry["field"]) for entry in reads}),
             "incomplete": [], "wrong_lane": [], "differ": [], "compared": 0, "first": 0, "last": 0,
             "loads": [entry["written"] + READ_LOAD_LAG for entry in reads]}
    for entry in reads:
        lane, field, data = entry["lane"], entry["field"], entry["data"]
        if entry["done"] is None or data is None or not data >> 15 & 1:
            found["incomplete"].append((lane, field, entry["done"], data))
            continue
        if (data >> 8) & 15 != lane or entry["selected"] != (field << 4 | lane):
            found["wrong_lane"].append((lane, field, entry["selected"], data))
        load = entry["written"] + READ_LOAD_LAG
        codes = at(load)
        expected = None if codes is None else bus_code(codes, lane, field)
        found["compared"] += 1
        if data & 0xFF != expected:
            found["differ"].append((lane, field, load, data & 0xFF, expected))
            continue
        for key, cycle in (("first", load - 1), ("last", load + 1)):
            if at(cycle) is not None and bus_code(at(cycle), lane, field) != expected:
                found[key] += 1
    return found


def check_bus_reads(case, raw):
    """V6: every code of every lane read over the bus on both ends, during bring-up and after READY, against
    the code ports at the cycle at which the lanes loaded the read-back chain."""
    reads = raw.get("bus_reads") or {}
    wanted = LANES * len(READ_FIELDS)
    ready = {name: raw[name].get("ready_cycle") for name in ("leader", "follower")}
    counts = {"during": 0, "after": 0, "differ": 0, "first": 0, "last": 0}
    for phase, label in (("during", "during bring-up"), ("after", "after READY")):
        for name in ("leader", "follower"):
            entries = reads.get(phase, {}).get(name)
            if not entries:
                case.check(f"{name}, {label}: the reads ran", False)
                continue
            found = compare_bus_reads(entries, raw[name]["code_trace"])
            counts[phase] += found["compared"]
            counts["differ"] += len(found["differ"])
            counts["first"] += found["first"]
            counts["last"] += found["last"]
            case.check(f"{name}, {label}: fields 0 to 6 of every lane read once ({len(entries)} reads, missing "
                       f"{found['missing'][:4]})", len(entries) == wanted and not found["missing"])
            first, last = min(found["loads"]), max(found["loads"])
            states = raw[name]["states"]
            if phase == "during":
                inside = ready[name] is not None and last < ready[name]
            else:
                inside = None not in ready.values() and first >= max(ready.values())
            case.check(f"{name}, {label}: loads at cycles {first} ({state_at(states, first)}) to {last} "
                       f"({state_at(states, last)}), READY at {ready[name]}", inside)
            case.check(f"{name}, {label}: every read done within {READ_LIMIT} cycles with LANE_DATA's done bit set "
                       f"({len(found['incomplete'])} not, first {found['incomplete'][:3]})", not found["incomplete"])
            case.check(f"{name}, {label}: LANE_DATA's lane and LANE_READ read back as written "
                       f"({len(found['wrong_lane'])} not, first {found['wrong_lane'][:3]})", not found["wrong_lane"])
            case.check(f"{name}, {label}: LANE_DATA equals the code port {READ_LOAD_LAG} cycles after the write "
                       f"({len(found['differ'])} of {found['compared']} differ, first (lane, field, cycle, read, port) "
                       f"{found['differ'][:3]})", found["compared"] == wanted and not found["differ"])
    case.notes.append(f"bus reads compared: {counts['during']} during bring-up, {counts['after']} after READY "
                      f"(both ends), {counts['differ']} differed; {counts['first']} loaded a code in the first cycle "
                      f"that it held, {counts['last']} in its last")


# CASES

def run_bringup(params, workdir, rng):
    """Same-cycle start, random lane phases, every code of every lane read over the bus from each end's echo
    phase step on and again after READY, user data from READY on, then one-way modes and back."""
    same, order, release, modes, phases, reads = Case("bringup_same_cycle"), Case("offset_order_R5"), \
        Case("release_together_S3"), Case("mode_change"), Case("random_phase_S1"), Case("bus_read_back_V6")
    description = base(params, rng, "mode", name="bringup", read_codes_in=READ_STATE,
                       modes=[{"leader": 1, "follower": 2}, {"leader": 0, "follower": 0}])
    raw = train.run_scenario(description, workdir)

    for name in ("leader", "follower"):
        state = raw.get("initial", {}).get(name)
        same.check(f"{name} READY after the same-cycle start ({state})", state == "READY")
    BRINGUP_CYCLES.extend(raw[name]["ready_cycle"] for name in ("leader", "follower") if raw[name]["ready_cycle"])
    check_codes(same, raw)
    check_offsets(same, raw)

    for name in ("leader", "follower"):
        states = raw[name]["states"]
        steps = [first_index(states, s) for s in ("COARSE", "LAG", "ECHOPH", "EG", "RC", "FINE", "TRIME", "TRIMO")]
        order.check(f"{name}: coarse offset, lag, echo phase, eg, rc, fine offset, trims in order {steps}",
                    None not in steps and steps == sorted(steps))
        fine_end = first_index(states, "TRIME")
        trims_end = first_index(states, "SERVE", fine_end or 0)
        if fine_end is not None and trims_end is not None:
            start, stop = states[fine_end][0], states[trims_end][0]
            trace = [(cycle, codes) for cycle, codes in raw[name]["code_trace"] if start <= cycle < stop]
            # ofs (key 2, 3) must not move while the trims are trained; trims start at mid
            frozen = len({(tuple(c[2] for c in codes), tuple(c[3] for c in codes)) for _, codes in trace}) <= 1
            order.check(f"{name}: ofsdac frozen while each slicer trim is trained", frozen)
            fine_start = states[first_index(states, "FINE")][0]
            at_fine = [codes for cycle, codes in raw[name]["code_trace"] if fine_start <= cycle < start]
            mid_trims = bool(at_fine) and all(c[4] == 0 and c[5] == 0 for c in at_fine[-1])
            order.check(f"{name}: slicer trims at mid when the fine ofsdac is frozen", mid_trims)
        else:
            order.check(f"{name}: trims and the first barrier reached", False)

    for name, partner in (("leader", "follower"), ("follower", "leader")):
        release.check(f"{name}: partner had passed its PRBS check when READY rose (partner {raw[name]['partner_at_ready']})",
                      raw[name]["partner_at_ready"] in ("PASS", "READY"))
    release.check("no end failed after READY with user data sent from its first cycle",
                  all("FAIL" not in [s for _, s in raw[name]["states"]] for name in ("leader", "follower")))

    expected = [{"leader": 0, "follower": STEPS["phase"] | STEPS["check"]},
                {"leader": STEPS["phase"] | STEPS["check"], "follower": STEPS["phase"] | STEPS["check"]}]
    for phase, steps in zip(raw.get("phases", []), expected):
        label = f"leader mode {phase['modes']['leader']}, follower mode {phase['modes']['follower']}"
        modes.check(f"{label}: both READY ({phase['leader']['state']}, {phase['follower']['state']})", phase["ready"])
        for name in ("leader", "follower"):
            modes.check(f"{label}: {name} re-ran steps {phase[name]['steps']:#x}, expected {steps[name]:#x}",
                        phase[name]["steps"] == steps[name])
        receivers = [name for name in ("leader", "follower") if phase["modes"][name] != 1]
        for name in receivers:
            modes.check(f"{label}: {name} user data {phase[name]['user_errors']} errors in {phase[name]['user_words']} words",
                        phase[name]["user_errors"] == 0 and phase[name]["user_words"] >= 100)
        quiet = [name for name in ("leader", "follower") if phase["modes"][name] == 2]
        for name in quiet:
            modes.check(f"{label}: {name} holds mid on every lane", all(phase[name]["mid"]))
    modes.check("two mode changes ran", len(raw.get("phases", [])) == 2)

    phases.check("every lane of both ends trained with its own word phase and latency",
                 raw["leader"]["state"] in ("READY",) and raw["follower"]["state"] in ("READY",))
    check_user(phases, raw)
    check_steps(same, raw)
    check_bus_reads(reads, raw)
    check_windows([same, order, release, modes, phases, reads], raw)
    return [same, order, release, modes, phases, reads], (description, raw)


def run_centred(params, workdir, rng, bringup):
    """E9: the trained instant sits in the middle of the model's eye wherever the eye lands in the range of ph: the
    bring-up run's lanes, then a run whose ends see their clock paths moved towards either end of the range."""
    case = Case("eye_centred_E9")
    if bringup is None:
        case.check("the bring-up run gave codes to place", False)
    else:
        description, raw = bringup
        check_centred(case, description, raw, "bring-up run")
    description = base(params, rng, "bringup", name="centred")
    description["params"]["nominal"] = train.plain(with_clock_shift(params, EYE_SHIFTS_PS[0]))
    description["params"]["partner"] = train.plain(with_clock_shift(params, EYE_SHIFTS_PS[1]))
    raw = train.run_scenario(description, workdir)
    check_ready(case, raw)
    for name, shift in zip(("leader", "follower"), EYE_SHIFTS_PS):
        case.notes.append(f"clock path {shift:+g} ps, {name}: ph {[codes['ph'] for codes in raw[name]['codes']]}")
    if all(raw[name]["state"] == "READY" for name in ("leader", "follower")):
        check_centred(case, description, raw, "clock paths moved")
    check_windows([case], raw)
    return [case], raw


def with_clock_span(params, span_ps, start_ps):
    """The clock path's delay over the range of ph stretched to span_ps, starting start_ps later."""
    shifted = copy.deepcopy(params)
    delays = np.asarray(params["clock"]["delay_ps"], float)
    stretched = (delays - delays[0]) * span_ps / (delays[-1] - delays[0]) + delays[0] + start_ps
    shifted["clock"]["delay_ps"] = [float(delay) for delay in stretched]
    return shifted


def run_double_eye(params, workdir, rng):
    """Both ends' clock paths span 1.81 UI of ph as at ss, so that an eye opening in the first codes appears
    whole a second time a UI later; at tt the lanes' eyes then lie near ph 12, and 7 at the follower, whose
    clock path is 12 ps later."""
    case = Case("double_eye_F7")
    description = base(params, rng, "bringup", name="double_eye")
    for end, start_ps in (("nominal", DOUBLE_EYE_START_PS[0]), ("partner", DOUBLE_EYE_START_PS[1])):
        description["params"][end] = train.plain(with_clock_span(params, DOUBLE_EYE_SPAN_PS, start_ps))
    raw = train.run_scenario(description, workdir)
    check_ready(case, raw)
    twice = {}
    for name in ("leader", "follower"):
        end = description[name]
        shifted = description["params"][end["params"]]
        ui_codes = params["ui_ps"] * 63 / DOUBLE_EYE_SPAN_PS
        placements = eye_placements(shifted, raw[name]["codes"], raw[name]["offsets"], end["own_to_far_ps"]) \
            if raw[name]["state"] == "READY" else []
        for lane, codes in enumerate(raw[name]["codes"]):
            ph = codes["ph"]
            if ph - ui_codes - DOUBLE_EYE_HALF_CODES >= 0 or ph + ui_codes + DOUBLE_EYE_HALF_CODES <= 63:
                twice.setdefault(name, []).append(lane)
        inside = [lane for lane, placed in enumerate(placements) if all(0.0 < v < 1.0 for v in placed.values())]
        case.notes.append(f"{name}: lanes whose eye appears twice in the range {twice.get(name, [])}, "
                          f"ph {[codes['ph'] for codes in raw[name]['codes']]}")
        case.check(f"{name}: both slicers of every lane sample inside their eyes at 1e-12 "
                   f"({len(inside)} of {len(placements)})", placements and len(inside) == len(placements))
    case.check(f"a lane of either end has its eye twice in the range ({twice})", any(twice.values()))
    check_user(case, raw)
    check_windows([case], raw)
    return [case], raw


def run_skew_drift(params, workdir, rng):
    skewed, follow, off = Case("bringup_skewed_start"), Case("drift_recentred_D1"), Case("drift_without_recentring_D1")
    description = base(params, rng, "drift", name="drift", skew=1500, first="follower",
                       interval=8, steps=8, step_cycles=768,
                       ramps=[{"recentre": True, "from": COLD, "to": HOT}, {"recentre": False, "from": HOT, "to": COLD}])
    for name in ("leader", "follower"):
        description[name]["condition"] = list(COLD)
    raw = train.run_scenario(description, workdir)
    ramps = raw.get("ramps", [])
    skewed.check("the leader started 1500 cycles after the follower and both came up",
                 len(ramps) == 2 or all(raw[n]["ready_cycle"] for n in ("leader", "follower")))
    check_windows([skewed, follow, off], raw)
    if len(ramps) != 2:
        follow.check("both ramps ran", False)
        off.check("both ramps ran", False)
        return [skewed, follow, off], raw
    on, without = ramps
    for name in ("leader", "follower"):
        follow.check(f"{name}: link up through the move to {HOT[0]} V {HOT[1]:.0f} C ({on[name]['state']})",
                     on[name]["state"] in ("READY", "WINDOW"))
        follow.check(f"{name}: {on[name]['windows']} re-centring windows", on[name]["windows"] >= 4)
        follow.check(f"{name}: user data {on[name]['user_errors']} errors in {on[name]['user_words']} words",
                     on[name]["user_errors"] == 0 and on[name]["user_words"] >= 1000)
    follow.check(f"ph followed the drift (largest move {max(on[n]['ph_moved'] for n in ('leader', 'follower'))} codes)",
                 max(on[n]["ph_moved"] for n in ("leader", "follower")) >= 2)
    # the move adds this much even/odd skew, which ckofs must track down a step a window
    untracked = abs(params["drift"]["odd_minus_even_ps_per_v"] * (HOT[0] - COLD[0]))
    worst = max(float(np.abs(on[n]["skew_ps"]).max()) for n in ("leader", "follower"))
    follow.check(f"ckofs tracked the skew: worst {worst:.1f} ps against {untracked:.1f} ps untracked", worst < untracked)
    errors = sum(without[name]["user_errors"] for name in ("leader", "follower"))
    off.check(f"no re-centring window with it disabled ({without['leader']['windows']}, {without['follower']['windows']})",
              without["leader"]["windows"] == 0 and without["follower"]["windows"] == 0)
    off.check(f"the move back to {COLD[0]} V {COLD[1]:.0f} C without re-centring gives errors ({errors})", errors > 0)
    return [skewed, follow, off], raw


def run_no_ack(params, workdir, rng):
    case = Case("partner_never_acks_R8")
    # the partner never starts, so a short acknowledge time-out (3072 cycles) shows the same
    description = base(params, rng, "no_ack", name="no_ack", writes=[(0x09, 48)])
    raw = train.run_scenario(description, workdir)
    leader = raw["leader"]
    case.check(f"leader FAIL ({leader['state']})", leader["state"] == "FAIL")
    case.check(f"cause ACK_TIME ({leader['cause']})", leader["cause"] == "ACK_TIME")
    case.check("request dropped after the time-out", not leader["flags"]["REQ"])
    case.check("leader holds mid on every lane", all(c["mid"] for c in leader["codes"]))
    case.check("follower never left IDLE", raw["follower"]["state"] == "IDLE")
    check_windows([case], raw, windows_expected=False)
    return [case], raw


def run_offset_beyond(params, workdir, rng):
    case = Case("offset_beyond_range")
    # past the ofsdac and trim ranges by four sigma of every lane's own offset
    sigma = params["sigma"]
    beyond = 63 * abs(params["ofsdac_step_v"]) + 15 * abs(params["trim_step_v"]) + 4 * (sigma["hyb_v"] + sigma["slicer_v"]) + 0.02
    description = base(params, rng, "bringup", name="offset_beyond", limit=8000, after=100)
    description["params"]["nominal"] = train.plain(with_offset(params, beyond))
    raw = train.run_scenario(description, workdir)
    leader = raw["leader"]
    case.check(f"leader FAIL ({leader['state']})", leader["state"] == "FAIL")
    case.check(f"cause COARSE_END ({leader['cause']})", leader["cause"] == "COARSE_END")
    case.check(f"every lane in the fail mask ({leader['fail_mask']:#06x})", leader["fail_mask"] == 0xFFFF)
    case.check("request dropped", not leader["flags"]["REQ"])
    check_windows([case], raw)
    return [case], raw


def run_offset_rc(params, workdir, rng):
    d9, d8 = Case("offset_60mv_at_start_D9"), Case("rc_optimum_near_ends_D8")
    offset = 0.060 * hyb_to_slicer(params)
    optimum = rc_optimum(params)
    low, high = 1.5 - optimum, 5.5 - optimum
    description = base(params, rng, "bringup", name="offset_rc")
    description["params"]["nominal"] = train.plain(with_rc_shift(with_offset(params, offset), low))
    description["params"]["partner"] = train.plain(with_rc_shift(with_offset(params, -offset), high))
    raw = train.run_scenario(description, workdir)
    check_ready(d9, raw)
    check_user(d9, raw)
    for name, (least, most) in (("leader", (1, 2)), ("follower", (5, 6))):
        codes = [c["rc"] for c in raw[name]["codes"]]
        d8.check(f"{name}: rc trained to {least} or {most} with its optimum moved there ({codes})",
                 all(least <= rc <= most for rc in codes))
    check_ready(d8, raw)
    check_windows([d9, d8], raw)
    return [d9, d8], raw


def state_at(states, cycle):
    """The state of a log of (cycle, state) at a cycle."""
    now = states[0][1]
    for when, name in states:
        if when > cycle:
            break
        now = name
    return now


def run_stuck(params, workdir, rng):
    case, partner = Case("stuck_lanes_R9"), Case("partner_fails_check_F12")
    start = base(params, rng, "bringup", name="stuck_start", limit=8000, after=100)
    start["leader"]["stuck"] = {"3": 0, "9": 1}
    raw = train.run_scenario(start, workdir)
    leader = raw["leader"]
    case.check(f"stuck from the start: leader FAIL with COARSE_END ({leader['state']}, {leader['cause']})",
               leader["state"] == "FAIL" and leader["cause"] == "COARSE_END")
    case.check(f"stuck from the start: lanes 3 and 9 in the fail mask ({leader['fail_mask']:#06x})",
               leader["fail_mask"] == (1 << 3) | (1 << 9))
    check_windows([case], raw)
    # the follower counts 512 words, so that it is still checking when the leader fails its own check
    check = base(params, rng, "stuck_at_check", name="stuck_check", stuck_at_check={"leader": {"5": 0, "10": 1}})
    check["follower"]["writes"] = check["follower"].get("writes", []) + [(0x0A, 32)]
    raw = train.run_scenario(check, workdir)
    leader = raw["leader"]
    case.check(f"stuck at the PRBS check: leader FAIL with PRBS ({leader['state']}, {leader['cause']})",
               leader["state"] == "FAIL" and leader["cause"] == "PRBS")
    case.check(f"stuck at the PRBS check: lanes 5 and 10 in the fail mask ({leader['fail_mask']:#06x})",
               leader["fail_mask"] == (1 << 5) | (1 << 10))

    # the same run seen from the follower, which checks while the leader fails its check and stops sending
    follower = raw["follower"]
    failed = [cycle for cycle, name in leader["states"] if name == "FAIL"]
    during = state_at(follower["states"], failed[0]) if failed else None
    partner.notes.append(f"leader FAIL at cycle {failed[0] if failed else None}, follower then in {during}")
    partner.check(f"the follower was checking when the leader failed ({during})", during == "CHECK")
    partner.check(f"follower FAIL with PARTNER ({follower['state']}, {follower['cause']})",
                  follower["state"] == "FAIL" and follower["cause"] == "PARTNER")
    partner.check(f"follower's fail mask empty ({follower['fail_mask']:#06x})", follower["fail_mask"] == 0)
    check_windows([case, partner], raw)
    return [case, partner], raw


def run_reset(params, workdir, rng):
    case = Case("reset_during_training")
    description = base(params, rng, "reset", name="reset", reset_in="EG")
    delay, own_to_far = random_lanes(rng)
    description["leader_restart"] = dict(description["leader"], delay_bits=delay, own_to_far_ps=own_to_far)
    raw = train.run_scenario(description, workdir)
    after = raw["after_reset"]
    case.check(f"reset hit the leader in EG ({raw['reset_state']})", raw["reset_state"] == "EG")
    case.check(f"leader IDLE right after reset ({after['state']})", after["state"] == "IDLE")
    case.check(f"sideband flags down right after reset ({after['flags']:#04x})", after["flags"] == 0)
    case.check("mid on every lane and ph at its reset code after reset",
               all(after["mid"]) and all(p == 32 for p in after["ph"]))
    check_ready(case, raw)
    check_user(case, raw)
    check_steps(case, raw)
    check_windows([case], raw)
    return [case], raw


def run_stop_search(params, workdir, rng, action):
    """E3: a search stopped by a mode write or the partner's reset puts back the code it started from."""
    case = Case(f"stopped_search_{action}_E3")
    events = [{"die": "leader", "at": "up", "action": action}, {"die": "leader", "at": "down", "action": action}]
    description = base(params, rng, "stop_search", name=f"stop_{action}", interval=8, events=events)
    raw = train.run_scenario(description, workdir)
    ran = raw.get("events", [])
    case.check(f"both events ran ({len(ran)})", len(ran) == 2)
    for entry in ran:
        what = f"{entry['event']['action']} at the {'+63' if entry['event']['at'] == 'up' else '-63 (downward)'} window"
        if not case.check(f"{what}: the window was met", entry["triggered"]):
            continue
        case.notes.append(f"{what}: cycle {entry['probe_cycle']}, lanes at the probe {entry['probed_lanes']}")
        case.check(f"{what}: both ends READY again ({entry['states']})", entry["ready"])
        case.check(f"{what}: ofs within one code of its value before the window (largest move {entry['ofs_moved']})",
                   entry["ofs_moved"] <= 1)
        receivers = ["leader"] if entry["event"]["action"] == "mode" else ["leader", "follower"]
        for name in receivers:
            errors, words = entry["user_errors"][name], entry["user_words"][name]
            case.check(f"{what}: {name} user data {errors} errors in {words} words", errors == 0 and words >= 100)
        if entry["event"]["action"] == "mode":
            case.check(f"{what}: both READY back in full duplex", entry.get("back_to_duplex"))
    check_windows([case], raw)
    return [case], raw


# BENCH

def characterise(folder):
    """The tt characterisation, with the header and netlist that the script writes itself, as make lane does.

    The bench simulates no corner, so sign-off hands it no cells: its SIGNOFF_ variables are dropped."""
    path = folder / "params.json"
    path.unlink(missing_ok=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "dael.characterise", "--corner", CORNER, "--json", str(path)],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "characterise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stderr or done.stdout).strip().splitlines()[-1:] or ["no output"]
        raise BenchError(f"the characterisation failed (exit {done.returncode}): {last[0]}")
    return path


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run_cases(params, workdir, only=None):
    rng = np.random.default_rng(SEED)
    cases, runs = [], {}
    plans = [("bringup", lambda: run_bringup(params, workdir, rng)),
             ("drift", lambda: run_skew_drift(params, workdir, rng)),
             ("no_ack", lambda: run_no_ack(params, workdir, rng)),
             ("offset_beyond", lambda: run_offset_beyond(params, workdir, rng)),
             ("offset_rc", lambda: run_offset_rc(params, workdir, rng)),
             ("stuck", lambda: run_stuck(params, workdir, rng)),
             ("reset", lambda: run_reset(params, workdir, rng)),
             ("stop_mode", lambda: run_stop_search(params, workdir, rng, "mode")),
             ("stop_reset", lambda: run_stop_search(params, workdir, rng, "reset")),
             ("centred", lambda: run_centred(params, workdir, rng, runs.get("bringup"))),
             ("double_eye", lambda: run_double_eye(params, workdir, rng))]
    names = {"bringup": ["bringup_same_cycle", "offset_order_R5", "release_together_S3", "mode_change", "random_phase_S1",
                         "bus_read_back_V6"],
             "drift": ["bringup_skewed_start", "drift_recentred_D1", "drift_without_recentring_D1"],
             "no_ack": ["partner_never_acks_R8"], "offset_beyond": ["offset_beyond_range"],
             "offset_rc": ["offset_60mv_at_start_D9", "rc_optimum_near_ends_D8"],
             "stuck": ["stuck_lanes_R9", "partner_fails_check_F12"], "reset": ["reset_during_training"],
             "stop_mode": ["stopped_search_mode_E3"], "stop_reset": ["stopped_search_reset_E3"],
             "centred": ["eye_centred_E9"], "double_eye": ["double_eye_F7"]}
    for plan, run in plans:
        if only and plan not in only:
            continue
        try:
            result, runs[plan] = run()
            cases += result
        except Exception as error:  # a case that can't run fails
            for name in names[plan]:
                case = Case(name)
                case.error = f"{type(error).__name__}: {error}"
                cases.append(case)
            (Path(workdir) / f"{plan}.traceback").write_text(traceback.format_exc())
    return cases


def tally(cases):
    """Failed checks of every case but the listed misses that ran, and those listed cases."""
    listed = [case for case in cases if case.name in LISTED_MISSES and not case.error]
    return sum(case.failures for case in cases if case not in listed), listed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dael.logic_bench",
                                     description="Self-checking bench of the bring-up logic: two d2d tops over 16 lane models.")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--params", help="a characterisation to use instead of running one (outside sign-off)")
    parser.add_argument("--only", nargs="+", help="run these runs alone, for the logic's design (outside sign-off)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.out or ROOT / "build/logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    from . import lane_model

    try:
        path = Path(arguments.params) if arguments.params else characterise(folder)
        params = lane_model.read_params(path)
    except (BenchError, lane_model.ParamsError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1

    cases = run_cases(params, folder / "runs", arguments.only)
    for case in cases:
        print("\n".join(case.report()))
    failures, listed = tally(cases)
    for case in listed:
        if case.failures:
            print(f"listed miss: {case.name}, {case.failures} failed checks (signoff/pending {LISTED_MISSES[case.name]})")
    if BRINGUP_CYCLES:
        print(f"bringup_cycles = {max(BRINGUP_CYCLES)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {sum(case.failures for case in listed)}")
    print(f"cases = {len(cases)}")
    print(f"lanes = {LANES}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
