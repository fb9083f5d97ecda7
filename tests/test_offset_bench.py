import pickle
import re

import numpy as np
import pytest

from dael import lane_model, offset_bench, train
from test_lane_model import synthetic_params

CELLS = """.subckt slicer ip in q vdd vss
Ninp q ip tail vss nmos_lvt l=20n nfin=8
Ninn qb in tail vss nmos_lvt l=20n nfin=8
Nload q qb vdd vdd pmos_lvt l=20n nfin=2
+ pdeo='2 *5.4e-8'
Cw q vss {cwire*cscale} m=1
.ends
.subckt pad pad vss
Nclamp pad vss vss vss nmos_lvt l=20n nfin=1
.ends
.subckt rx ip in qe qo vdd vss
xeven ip in qe vdd vss slicer
xodd ip in qo vdd vss slicer
xpad ip vss pad
.ends rx
"""
LEVELS = {"xrx": "rx"}
SIGMA = 12e-3


def draws_of(text, cell):
    body = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends", text)[0]
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]


# DRAWS AND COPIES

def test_each_instance_gets_a_copy_with_its_own_draws():
    text, names, draws = offset_bench.instance_copies(CELLS, LEVELS, "alder", 4101, SIGMA)
    even, odd = names["xrx", "xeven"], names["xrx", "xodd"]
    assert (even, odd) == ("slicer_alder_xrx_xeven", "slicer_alder_xrx_xodd")
    assert len(draws_of(text, even)) == len(draws_of(text, odd)) == 3
    assert draws_of(text, even) != draws_of(text, odd)
    assert draws_of(text, even) == pytest.approx([draws[f"xrx.xeven.{device}"] for device in ("ninp", "ninn", "nload")], rel=1e-6)
    assert ("xrx", "xpad") not in names           # the pad cell draws nothing
    rx = re.search(r"(?ms)^\.subckt rx_alder .*?^\.ends", text)[0]
    assert "xeven ip in qe vdd vss slicer_alder_xrx_xeven" in rx
    assert "xodd ip in qo vdd vss slicer_alder_xrx_xodd" in rx
    assert "xpad ip vss pad" in rx
    assert "pdeo='2 *5.4e-8' delvtrand=" in text   # a continued line keeps its parameters


def test_the_seed_fixes_the_draws():
    first, _, _ = offset_bench.instance_copies(CELLS, LEVELS, "alder", 4101, SIGMA)
    again, _, _ = offset_bench.instance_copies(CELLS, LEVELS, "alder", 4101, SIGMA)
    other, _, _ = offset_bench.instance_copies(CELLS, LEVELS, "alder", 4102, SIGMA)
    assert first == again
    assert draws_of(first, "slicer_alder_xrx_xeven") != draws_of(other, "slicer_alder_xrx_xeven")


def test_the_draws_have_the_stated_sigma():
    values = np.array([offset_bench.device_draw(seed, f"xrx.xeven.n{index}", SIGMA)
                       for seed, _ in [(4101, 0), (4102, 0)] for index in range(2500)])
    # 5000 draws: the sample sigma lies within 3 % (three standard errors) and the mean near zero
    assert np.std(values) == pytest.approx(SIGMA, rel=0.03)
    assert abs(np.mean(values)) < 3 * SIGMA / np.sqrt(values.size)


def test_the_bench_table_has_twenty_named_distinct_seeds():
    names = [name for name, _ in offset_bench.SEEDS]
    numbers = [seed for _, seed in offset_bench.SEEDS]
    assert len(set(names)) == len(set(numbers)) == 20


def test_a_copy_placed_on_a_missing_instance_fails():
    deck = ".include /cells.spice\nxrx a b c rx\n.end"
    moved = offset_bench.placed(deck, "/cells.spice", "/copies.spice", {"xrx": "rx_alder"})
    assert moved.split("\n")[1:3] == [".include /copies.spice", "xrx a b c rx_alder"]
    with pytest.raises(offset_bench.OffsetError):
        offset_bench.placed(deck, "/cells.spice", "/copies.spice", {"xckrx": "ckrx_alder"})
    with pytest.raises(offset_bench.OffsetError):
        offset_bench.placed(deck, "/other.spice", "/copies.spice", {"xrx": "rx_alder"})


# FIGURES

@pytest.mark.parametrize("values", [[0.004, -0.011, 0.002], [-0.011, 0.004, 0.002], [0.002, 0.004, -0.011]])
def test_the_worst_is_the_largest_magnitude_in_any_order(values):
    assert offset_bench.worst(values)[1] == -0.011


def codes(**changes):
    base = {key: 0 for key in lane_model.CODE_KEYS} | {"eg": 16, "ph": 30}
    return base | changes


def record(chain, even, odd, skew, after=None, trained=None, cause=None):
    seed = {"before": {"chain_v": chain, "even_v": even, "odd_v": odd, "skew_ps": skew}}
    if trained is not None:
        seed.update(codes=trained, after=dict(zip(("chain_v", "even_v", "odd_v", "skew_ps"), after)))
    else:
        seed["cause"] = cause
    return seed


@pytest.mark.parametrize("order", [("birch", "alder"), ("alder", "birch")])
def test_the_figures_take_the_worst_seed_and_slicer_in_either_order(order):
    records = {
        "alder": record(0.050, 0.010, -0.020, 12.0, (0.003, 0.001, 0.0085, 2.0), codes(ofs=5, ofs_s=1, trim_odd=0x13, ckofs=9)),
        "birch": record(-0.030, 0.002, 0.004, -20.0, (-0.001, -0.005, 0.0, -0.5), codes(ofs=63, trim_even=4, ckofs=2, ckofs_s=1)),
    }
    result, ends = offset_bench.figures({name: records[name] for name in order})
    assert result["offset_mv"] == pytest.approx(5.5)           # alder's odd slicer: 3 - 8.5 mV
    assert result["offset_before_mv"] == pytest.approx(70.0)   # alder's odd slicer: 50 + 20 mV
    assert result["skew_before_ps"] == pytest.approx(20.0)
    assert result["skew_after_ps"] == pytest.approx(2.0)
    assert result["largest_ofs_code"] == 63 and result["largest_trim_code"] == 4 and result["largest_ckofs_code"] == 9
    assert ends == ["birch"] and result["end_code_seeds"] == 1


def test_a_failed_seed_counts_by_its_untrimmed_offset():
    records = {"alder": record(0.002, 0.001, 0.0, 1.0, (0.001, 0.0, 0.0, 0.5), codes()),
               "birch": record(0.090, 0.010, 0.020, 30.0, cause="TRIME_END")}
    result, ends = offset_bench.figures(records)
    assert result["offset_mv"] == pytest.approx(80.0)
    assert result["skew_after_ps"] == pytest.approx(30.0)
    assert result["failed_seeds"] == 1 and ends == ["birch"]


@pytest.mark.parametrize("log", ["", "chain = 1.2e-3x\n", "chain = nan\n", "chainage = 0.001\n"])
def test_a_missing_or_garbled_operating_point_fails(log):
    with pytest.raises(offset_bench.OffsetError):
        offset_bench.reading(log, "chain")


def test_an_operating_point_reads_back():
    assert offset_bench.reading("op done\nchain = -1.25e-03\n", "chain") == pytest.approx(-1.25e-3)


@pytest.mark.parametrize("window", [(-0.03, 0.03, 8), (0.002, 0.012, 6)])
def test_a_threshold_at_either_end_of_its_window_is_refused(window):
    low, high, steps = window
    width = (high - low) / 2 ** steps
    assert offset_bench.at_edge(low + width / 2, *window) and offset_bench.at_edge(high - width / 2, *window)
    assert not offset_bench.at_edge(low + 1.5 * width, *window) and not offset_bench.at_edge(high - 1.5 * width, *window)


# READINGS OF ONE SEED
# A stand-in for the transistor runs: the rxamp doubles its input step, each slicer's threshold at a signed trim
# lies at a step of its own, and the chain reads a plane in ofs and eg.

class StandIn:
    codes = {"ofs": 0, "ofs_s": 0, "eg": 16}
    amp_gain = 2.0
    trim_nodesets = {trim: f"nodesets{trim}" for trim in range(-15, 16)}

    def __init__(self, steps):
        self.steps = steps          # (slicer, trim): the threshold as an rxamp input step
        self.calls = []

    def step_for(self, volts):
        return volts / 2

    def volts_at(self, step):
        return 2 * step

    def measure_chain(self, name, copies, codes, run):
        self.calls.append(run)
        return 0.030 - 0.01 * lane_model.signed(codes["ofs"], codes["ofs_s"]) + 0.002 * (codes["eg"] - 16)

    def decide(self, name, copies, slicer, trim, step, nodesets, run):
        self.calls.append(run)
        return step > self.steps[slicer, trim]

    def bisect(self, name, copies, slicer, trim, low, high, steps, nodesets, run):
        self.calls.append(run)
        for _ in range(steps):
            middle = (low + high) / 2
            low, high = (low, middle) if middle > self.steps[slicer, trim] else (middle, high)
        return 2 * (low + high) / 2, (low + high) / 2


def readings(steps):
    return offset_bench.SeedReadings(StandIn(steps), "alder", ("copies.spice", {}))


def test_a_chain_reading_is_taken_once_for_each_ofs_and_eg():
    seed = readings({})
    assert seed.chain(-3, 17) == pytest.approx(0.030 + 0.030 + 0.002)
    seed.chain(-3, 17)
    seed.chain(3, 17)
    assert seed.bench.calls == ["chain1", "chain2"]


def test_a_decision_that_the_bounds_give_takes_no_run():
    seed = readings({("even", 2): 0.004})
    assert seed.decide("even", 2, 0.012)                  # step 6 mV, above 4 mV
    assert seed.decide("even", 2, 0.020)                  # given by the bound at 6 mV
    assert not seed.decide("even", 2, 0.004)              # step 2 mV
    assert not seed.decide("even", 2, -0.010)
    assert seed.bench.calls == ["decision1", "decision2"]
    assert seed.bounds["even", 2] == [0.002, 0.006]


def test_the_threshold_is_narrowed_to_the_width_asked_within_the_bounds():
    seed = readings({("odd", -5): -0.0123})
    seed.decide("odd", -5, -0.020)
    volts = seed.threshold("odd", -5, 0.25e-3)
    assert volts == pytest.approx(-0.0246, abs=0.25e-3)
    low, high = seed.bounds["odd", -5]
    assert low < -0.0123 < high and (high - low) * 2 <= 0.25e-3
    calls = len(seed.bench.calls)
    assert seed.threshold("odd", -5, 0.25e-3) == volts and len(seed.bench.calls) == calls


def test_a_threshold_far_past_the_window_is_refused():
    seed = readings({("even", 15): -0.2})
    with pytest.raises(offset_bench.OffsetError):
        seed.threshold("even", 15, 0.25e-3)


def test_the_readings_survive_a_pickle_with_a_new_lock():
    seed = readings({("even", 0): 0.001})
    seed.decide("even", 0, 0.0)
    again = pickle.loads(pickle.dumps(seed))
    assert again.bounds == seed.bounds and again.lock is not seed.lock
    with again.lock:
        pass


# LANES ON TRANSISTORS

def matrix(lanes=2, **changes):
    return {key: np.full(lanes, value) for key, value in codes(mid=1, **changes).items()}


def transistor_bank(tmp_path, steps):
    path = tmp_path / "readings.pickle"
    path.write_bytes(pickle.dumps({"alder": readings(steps)}))
    return offset_bench.TransistorBank(synthetic_params(), 2, [None, None], 0.0, 0, 1, draws=[GIVEN, None],
                                       transistors={"state": str(path), "leader": ["alder", None], "workers": 1},
                                       die="leader")


def test_a_quiet_lane_decides_on_its_transistors(tmp_path):
    # chain 30 mV at ofs 0: above the even slicer's threshold (20 mV), below the odd one's (40 mV)
    bank = transistor_bank(tmp_path, {("even", 0): 0.010, ("odd", 0): 0.020})
    quiet = np.zeros(2, np.uint16)
    bank.follow(matrix(), "COARSE", [1, 1], counting=0b01)
    words = bank.receive(matrix(), quiet, quiet, [1, 1])
    assert words[0] == 0x5555                             # ones on the even slicer's slots only


def test_a_lane_is_waited_for_only_when_its_window_counts(tmp_path):
    bank = transistor_bank(tmp_path, {("even", 0): 0.010, ("odd", 0): 0.020})
    bank.follow(matrix(), "COARSE", [1, 1], counting=0)
    assert 0 not in bank.values
    bank.follow(matrix(), "COARSE", [1, 1], counting=0b01)
    assert 0 in bank.values and bank.values[0][2] == (True, False)


def test_outside_the_quiet_steps_the_lane_model_takes_numbers(tmp_path):
    bank = transistor_bank(tmp_path, {("even", 1): 0.010, ("odd", 0): 0.020})
    bank.follow(matrix(trim_even=1), "PHSCAN", [0, 0], counting=0)
    chain, thresholds, decisions = bank.values[0]
    assert decisions is None and chain == pytest.approx(0.030)
    assert thresholds == pytest.approx((0.020, 0.040), abs=offset_bench.NUMBER_WIDTH / 2)
    assert bank.input_offset_v(matrix(trim_even=1))[0] == pytest.approx(0.030)
    assert bank.thresholds_v(matrix(trim_even=1))[0] == pytest.approx([0.020, 0.040], abs=offset_bench.NUMBER_WIDTH / 2)


def test_the_scenario_carries_the_transistor_lanes():
    transistors = {"state": "readings.pickle", "leader": ["alder", None], "follower": [None, "birch"]}
    description = train.scenario(synthetic_params(), lanes=2, seeds=[None, None], partner_seeds=[None, None],
                                 transistors=transistors)
    assert description["transistors"] == transistors


# EXPLICIT DRAWS

GIVEN = {"hyb_v": 0.0412, "slicer_even_v": -0.0137, "slicer_odd_v": 0.0221, "clock_skew_ps": -31.5}


def test_a_lane_given_draws_carries_exactly_them():
    bank = lane_model.LaneBank(synthetic_params(), 2, [None, None], 0.0, 0, 1, draws=[GIVEN, None])
    offsets = bank.offsets(0)
    assert {key: offsets[key] for key in GIVEN} == GIVEN
    assert all(bank.offsets(1)[key] == 0.0 for key in GIVEN)


def test_draws_with_a_seed_or_missing_a_key_are_refused():
    params = synthetic_params()
    with pytest.raises(ValueError):
        lane_model.LaneBank(params, 1, [3], 0.0, 0, 1, draws=[GIVEN])
    with pytest.raises(ValueError):
        lane_model.LaneBank(params, 1, [None], 0.0, 0, 1, draws=[{"hyb_v": 0.01}])
    with pytest.raises(ValueError):
        lane_model.LaneBank(params, 2, [None, None], 0.0, 0, 1, draws=[GIVEN])


def test_the_scenario_carries_the_draws_to_each_end():
    description = train.scenario(synthetic_params(), lanes=2, seeds=[None, None], partner_seeds=[None, None],
                                 draws=[GIVEN, None], partner_draws=[None, GIVEN])
    assert description["leader"]["draws"] == [GIVEN, None]
    assert description["follower"]["draws"] == [None, GIVEN]
    with pytest.raises(train.TrainError):
        train.scenario(synthetic_params(), lanes=2, seeds=[1, None], draws=[GIVEN, None])


# CHAIN COPY AND TRIM CODES

def test_the_chain_copy_leaves_the_slicers_out():
    text, names, _ = offset_bench.instance_copies(CELLS, LEVELS, "alder", 4101, SIGMA)
    chain = offset_bench.without_instances(text, "rx_alder", {"xeven", "xodd"}, "rx_alder_chain")
    assert chain.startswith(".subckt rx_alder_chain ip in qe qo vdd vss\n")
    assert "xpad ip vss pad" in chain and "xeven" not in chain and "xodd" not in chain
    with pytest.raises(offset_bench.OffsetError):
        offset_bench.without_instances(text, "rx_alder", {"xeven", "xmissing"}, "rx_alder_chain")


def test_a_signed_trim_reads_back_through_its_field():
    assert offset_bench.trim_field(-3) == 0x13 and offset_bench.trim_field(5) == 5
    assert [lane_model.trim_code(offset_bench.trim_field(trim)) for trim in range(-15, 16)] == list(range(-15, 16))


def test_the_transfer_is_carried_past_its_ends_with_the_end_slopes():
    points, values = [-0.03, 0.0, 0.03], [-0.09, 0.0, 0.06]
    assert offset_bench.interpolate(0.015, points, values) == pytest.approx(0.03)
    assert offset_bench.interpolate(0.05, points, values) == pytest.approx(0.06 + 0.02 * 2)
    assert offset_bench.interpolate(-0.04, points, values) == pytest.approx(-0.09 - 0.01 * 3)
