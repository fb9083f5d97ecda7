import numpy as np
import pytest

from dael import logic_bench, train


def codes(**changes):
    row = {"mid": 0, "rc": 3, "eg": 16, "ofs": 5, "ofs_s": 1, "trim_even": 2, "trim_odd": 17, "ph": 30,
           "ckofs": 4, "ckofs_s": 0, "zu": 24, "zd": 25}
    row.update(changes)
    return row


def test_a_failed_check_counts_and_a_case_that_cannot_run_fails():
    case = logic_bench.Case("example")
    case.check("holds", True)
    case.check("does not hold", False)
    case.check("does not hold either", False)
    assert case.failures == 2
    assert "failed: does not hold" in "\n".join(case.report())
    stopped = logic_bench.Case("stopped")
    stopped.error = "no simulator"
    assert stopped.failures == 1
    assert logic_bench.Case("nothing checked").failures == 0


def test_every_case_of_a_plan_that_raises_fails(tmp_path, monkeypatch):
    def refuse(*_):
        raise train.TrainError("the build failed")
    monkeypatch.setattr(train, "run_scenario", refuse)
    cases = logic_bench.run_cases({"ofsdac_step_v": 4e-3, "trim_step_v": 4e-3, "mid_offset_v": 0.0,
                                   "echo_pulse": {"eg": [8, 24], "rc": [0, 7], "pulse": [[[0.0]]]}}, tmp_path)
    assert len(cases) == 20
    assert all(case.error for case in cases)
    assert sum(case.failures for case in cases) == 20


@pytest.mark.parametrize("change, ends", [({}, []), ({"rc": 7}, ["rc"]), ({"rc": 0, "eg": 31}, ["rc", "eg"]),
                                          ({"ofs": 63}, ["ofs"]), ({"trim_odd": 31}, ["trim_odd"]),
                                          ({"trim_even": 15}, ["trim_even"]), ({"ckofs": 63, "ckofs_s": 1}, ["ckofs"])])
def test_codes_at_an_end_are_named(change, ends):
    assert logic_bench.at_end(codes(**change)) == ends


def test_signed_codes():
    row = codes()
    assert logic_bench.signed(row, "ofs") == -5
    assert logic_bench.signed(row, "trim_even") == 2
    assert logic_bench.signed(row, "trim_odd") == -1
    assert logic_bench.signed(row, "ckofs") == 4


@pytest.mark.parametrize("order", [(0.011, 0.004), (0.004, 0.011)])
def test_the_worst_slicer_offset_decides_in_either_order(order):
    raw = {name: {"offsets": [{"even_v": order[0], "odd_v": -0.002}, {"even_v": 0.001, "odd_v": -order[1]}]}
           for name in ("leader", "follower")}
    case = logic_bench.Case("offsets")
    logic_bench.check_offsets(case, raw, limit_v=0.010)
    assert case.failures == 2
    case = logic_bench.Case("offsets")
    logic_bench.check_offsets(case, raw, limit_v=0.012)
    assert case.failures == 0


def test_user_data_needs_words_and_no_errors():
    raw = {"leader": {"user_errors": [0] * 16, "user_words": 500},
           "follower": {"user_errors": [0] * 15 + [1], "user_words": 500}}
    case = logic_bench.Case("user")
    logic_bench.check_user(case, raw)
    assert case.failures == 1
    raw["follower"] = {"user_errors": [0] * 16, "user_words": 10}
    case = logic_bench.Case("user")
    logic_bench.check_user(case, raw)
    assert case.failures == 1


def test_lane_phases_are_even_and_within_a_ui():
    delay, own_to_far = logic_bench.random_lanes(np.random.default_rng(3))
    assert len(delay) == len(own_to_far) == 16
    assert all(d % 2 == 0 and 0 <= d <= 30 for d in delay)
    assert all(abs(x) <= 31.25 for x in own_to_far)
    assert len(set(delay)) > 4


def test_the_rc_optimum_moves_with_the_table_and_the_offset_adds():
    params = {"mid_offset_v": 0.004, "echo_pulse": {"eg": [8, 24], "rc": [0, 2, 4, 6], "pulse": [[[0.0]]]}}
    assert logic_bench.with_rc_shift(params, -1.5)["echo_pulse"]["rc"] == [-1.5, 0.5, 2.5, 4.5]
    assert params["echo_pulse"]["rc"] == [0, 2, 4, 6]
    assert logic_bench.with_offset(params, -0.010)["mid_offset_v"] == pytest.approx(-0.006)


def test_sixty_millivolts_at_the_hyb_output_reach_the_slicer_through_the_ofsdac_gain():
    # full scale 280 mV at the slicer for 140 mV at the hyb output: a gain of 2, either sign of step
    assert logic_bench.hyb_to_slicer({"ofs_range_v": 0.28, "ofsdac_step_v": 4e-3}) == pytest.approx(2.0)
    assert logic_bench.hyb_to_slicer({"ofsdac_step_v": -0.28 / 63}) == pytest.approx(2.0)


@pytest.mark.parametrize("optimum", [2.3, 5.8])
def test_the_rc_optimum_is_where_the_echo_vanishes(optimum):
    # pulse(rc) = (rc - optimum) x shape, linear between the two characterised rc codes
    shape = np.array([0.0, 0.01, 0.03, -0.02])
    row = [list(-optimum * shape), list((7 - optimum) * shape)]
    params = {"echo_pulse": {"eg": [0, 31], "rc": [0, 7], "pulse": [row, row]}}
    assert logic_bench.rc_optimum(params) == pytest.approx(optimum, abs=0.051)
    assert logic_bench.rc_optimum(logic_bench.with_rc_shift(params, 1.0)) == pytest.approx(optimum + 1, abs=0.051)


def window_run(leader=(0, 40), follower=(0, 35)):
    return {name: {"window_change_count": moved, "windows_checked": windows, "window_changes": [[100, 3]] * moved}
            for name, (moved, windows) in (("leader", leader), ("follower", follower))}


def test_a_code_moved_inside_its_own_window_fails_on_either_end():
    for raw in (window_run(leader=(1, 40)), window_run(follower=(2, 35))):
        case = logic_bench.Case("windows")
        logic_bench.check_windows([case], raw)
        assert case.failures == 1
    case = logic_bench.Case("windows")
    logic_bench.check_windows([case], window_run())
    assert case.failures == 0


def test_a_run_without_windows_passes_only_where_none_are_expected():
    quiet = window_run(leader=(0, 0), follower=(0, 0))
    case = logic_bench.Case("windows")
    logic_bench.check_windows([case], quiet)
    assert case.failures == 1
    case = logic_bench.Case("windows")
    logic_bench.check_windows([case], quiet, windows_expected=False)
    assert case.failures == 0
    case = logic_bench.Case("windows")
    logic_bench.check_windows([case], window_run(), windows_expected=False)
    assert case.failures == 1


def test_a_missing_window_count_fails():
    raw = window_run()
    del raw["leader"]["window_change_count"]
    case = logic_bench.Case("windows")
    logic_bench.check_windows([case], raw)
    assert case.failures == 1


def test_the_longest_stay_in_each_state_up_to_the_end():
    states = [(0, "IDLE"), (10, "SERVE"), (110, "PHSCAN"), (130, "SERVE"), (400, "READY")]
    assert logic_bench.step_cycles(states, 450) == {"IDLE": 10, "SERVE": 270, "PHSCAN": 20, "READY": 50}
    assert logic_bench.step_cycles(states, None) == {"IDLE": 10, "SERVE": 270, "PHSCAN": 20}


@pytest.mark.parametrize("serve, failures", [(logic_bench.ACK_LIMIT_CYCLES - 1, 0), (logic_bench.ACK_LIMIT_CYCLES, 1)])
def test_a_handshake_at_its_time_out_fails(serve, failures):
    states = [(0, "IDLE"), (10, "SERVE"), (10 + serve, "COARSE"), (11 + serve, "READY")]
    raw = {name: {"states": states, "ready_cycle": 11 + serve} for name in ("leader", "follower")}
    case = logic_bench.Case("steps")
    logic_bench.check_steps(case, raw)
    assert case.failures == 2 * failures
    assert any("ACK_LIMIT" in note for note in case.notes)


def test_a_step_over_the_step_limit_fails_where_a_handshake_would_not():
    long = logic_bench.STEP_LIMIT_CYCLES + 5
    states = [(0, "COARSE"), (long, "SERVE"), (long + 10, "READY")]
    raw = {name: {"states": states, "ready_cycle": long + 10} for name in ("leader", "follower")}
    case = logic_bench.Case("steps")
    logic_bench.check_steps(case, raw)
    assert case.failures == 2


# EYE CENTRING

def centred_run(leader_ph, follower_ph):
    from test_lane_model import synthetic_params  # delay 168 ps at ph 0 and 1 ps a code; far pulse peaks at 200 ps
    params = synthetic_params()
    quiet = {"even_v": 0.0, "odd_v": 0.0, "clock_skew_ps": 0.0}
    end = {"params": "nominal", "own_to_far_ps": [0.0] * len(leader_ph)}
    description = {"params": {"nominal": params}, "leader": end, "follower": end}
    raw = {name: {"codes": [codes(ph=ph, ckofs=0, eg=16, mid=0) for ph in phs], "offsets": [quiet] * len(phs)}
           for name, phs in (("leader", leader_ph), ("follower", follower_ph))}
    return description, raw


@pytest.mark.parametrize("leader_ph, follower_ph, failures", [([32, 32], [32, 31], 0), ([32, 16], [32, 32], 1),
                                                               ([32, 32], [16, 32], 1), ([48, 32], [32, 32], 1)])
def test_an_instant_outside_the_middle_third_of_its_eye_fails(leader_ph, follower_ph, failures):
    case = logic_bench.Case("eye_centred")
    logic_bench.check_centred(case, *centred_run(leader_ph, follower_ph), "test")
    assert case.failures == failures
    assert len(case.checks) == 2


def test_placements_follow_the_instant_across_the_eye():
    description, raw = centred_run([24, 32, 40], [32])
    params = description["params"]["nominal"]
    placed = logic_bench.eye_placements(params, raw["leader"]["codes"], raw["leader"]["offsets"], [0.0] * 3)
    evens = [entry["even"] for entry in placed]
    assert evens == sorted(evens) and evens[1] == pytest.approx(0.5, abs=0.03)
    assert evens[0] < 1 / 3 < 2 / 3 < evens[2]


def test_a_clock_span_stretches_the_delay_over_ph_from_its_first_code():
    params = {"clock": {"ph": [0, 21, 42, 63], "delay_ps": [200.0, 220.0, 250.0, 290.0]}}
    stretched = logic_bench.with_clock_span(params, 180.0, 5.0)["clock"]["delay_ps"]
    assert stretched == pytest.approx([205.0, 245.0, 305.0, 385.0])
    assert params["clock"]["delay_ps"] == [200.0, 220.0, 250.0, 290.0]


def test_the_state_at_a_cycle_is_the_last_entered_by_then():
    states = [(0, "IDLE"), (10, "CHECK"), (20, "PASS")]
    assert [logic_bench.state_at(states, c) for c in (0, 9, 10, 19, 20, 99)] == \
        ["IDLE", "IDLE", "CHECK", "CHECK", "PASS", "PASS"]


def test_a_clock_shift_moves_every_ph_code():
    params = {"clock": {"ph": [0, 63], "delay_ps": [200.0, 300.0]}}
    assert logic_bench.with_clock_shift(params, -24.0)["clock"]["delay_ps"] == [176.0, 276.0]
    assert params["clock"]["delay_ps"] == [200.0, 300.0]


def test_no_case_is_a_listed_miss():
    assert logic_bench.LISTED_MISSES == {}


def test_a_listed_miss_is_counted_apart_unless_it_could_not_run(monkeypatch):
    monkeypatch.setattr(logic_bench, "LISTED_MISSES", {"eye_centred_E9": "logic_eye_centre"})
    passed, failed, listed = logic_bench.Case("bringup_same_cycle"), logic_bench.Case("offset_order_R5"), \
        logic_bench.Case("eye_centred_E9")
    passed.check("fine", True)
    failed.check("broken", False)
    listed.check("outside the middle third", False)
    listed.check("again", False)
    failures, misses = logic_bench.tally([passed, failed, listed])
    assert failures == 1 and misses == [listed]
    crashed = logic_bench.Case("eye_centred_E9")
    crashed.error = "RuntimeError: no run"
    failures, misses = logic_bench.tally([passed, crashed])
    assert failures == 1 and misses == []


# LANE READS OVER THE BUS

def trace_row(ph=32, ofs=5, ofs_s=1, ckofs=9, ckofs_s=0):
    """One end's codes (lane, TRACE_KEYS), lane l's ph at ph + l."""
    return [[3, 16, ofs, ofs_s, 18, 2, ph + lane, ckofs, ckofs_s] for lane in range(16)]


def lane_reads(trace, start, lag=logic_bench.READ_LOAD_LAG):
    """Every field of every lane read as the RTL returns it, each write 20 cycles after the one before."""
    at = logic_bench.code_lookup(trace)
    reads = []
    for index, (field, lane) in enumerate((f, l) for f in range(7) for l in range(16)):
        written = start + 20 * index
        value = logic_bench.bus_code(at(written + lag), lane, field)
        reads.append({"lane": lane, "field": field, "written": written, "selected": field << 4 | lane,
                      "done": 22 - lane, "data": 1 << 15 | lane << 8 | value})
    return reads


def read_run(lag=logic_bench.READ_LOAD_LAG):
    # ph moves in the cycle of the load of lane 0's ph read (its write at 1000 + 20 x 80) and in the cycle
    # after the load of lane 1's
    trace = [(1, trace_row()), (2603, trace_row(ph=33)), (2624, trace_row(ph=34))]
    raw = {name: {"code_trace": trace, "ready_cycle": 5000, "states": [(0, "IDLE"), (900, "ECHOPH"), (5000, "READY")]}
           for name in ("leader", "follower")}
    raw["bus_reads"] = {"during": {name: lane_reads(trace, 1000, lag) for name in ("leader", "follower")},
                        "after": {name: lane_reads(trace, 5001, lag) for name in ("leader", "follower")}}
    return raw


def test_a_read_returns_signed_codes_as_sign_and_magnitude():
    row = trace_row(ofs=17, ofs_s=1, ckofs=40, ckofs_s=1)
    assert [logic_bench.bus_code(row, 4, field) for field in range(7)] == [3, 16, 64 + 17, 18, 2, 36, 64 + 40]


def test_reads_that_match_the_ports_at_the_load_pass():
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, read_run())
    assert case.failures == 0 and len(case.checks) == 20
    assert case.notes == ["bus reads compared: 224 during bring-up, 224 after READY (both ends), 0 differed; "
                          "2 loaded a code in the first cycle that it held, 2 in its last"]


@pytest.mark.parametrize("lag", [2, 4])
def test_reads_loaded_a_cycle_early_or_late_differ(lag):
    raw = read_run()
    trace = raw["leader"]["code_trace"]
    raw["bus_reads"]["during"]["leader"] = lane_reads(trace, 1000, lag)
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, raw)
    assert case.failures == 1
    assert "1 differed" in case.notes[0]


def broken(change):
    raw = read_run()
    change(raw["bus_reads"]["after"]["follower"])
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, raw)
    return case


def test_a_read_that_never_completes_fails():
    def time_out(reads):
        reads[5].update(done=None, data=None)
    case = broken(time_out)
    assert case.failures == 2
    assert any("follower, after READY: every read done" in what for what, passed in case.checks if not passed)


def test_a_done_bit_missing_from_lane_data_fails():
    def no_done(reads):
        reads[7]["data"] &= 0x7FFF
    assert broken(no_done).failures == 2


def test_a_read_of_another_lane_fails():
    def other_lane(reads):
        reads[9]["data"] ^= 1 << 8
    assert broken(other_lane).failures == 1

    def other_field(reads):
        reads[9]["selected"] ^= 1 << 4
    assert broken(other_field).failures == 1


def test_a_missing_or_repeated_read_fails():
    def drop(reads):
        del reads[30]
    assert broken(drop).failures == 2

    def repeat(reads):
        reads[30] = dict(reads[31])
    assert broken(repeat).failures == 1


def test_reads_outside_their_phase_fail():
    raw = read_run()
    raw["leader"]["ready_cycle"] = 2000
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, raw)
    assert case.failures == 1


def test_a_run_without_reads_fails():
    raw = read_run()
    del raw["bus_reads"]
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, raw)
    assert case.failures == 4
    raw = read_run()
    del raw["bus_reads"]["during"]["follower"]
    case = logic_bench.Case("reads")
    logic_bench.check_bus_reads(case, raw)
    assert case.failures == 1
