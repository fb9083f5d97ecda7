import json
import sys

import numpy as np
import pytest

from dael import train


def synthetic_params():
    """The fields of a characterisation that the scenario copies; values are of the right kind only."""
    return {"corner": "tt", "vdd": 0.70, "temp": 25.0, "ui_ps": 62.5, "dt_ps": 1.0,
            "echo_pulse": {"eg": [8, 24], "rc": [0, 7], "pulse": np.zeros((2, 2, 4))}}


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "xx"], "no corner 'xx'"),
    (["--lanes", "0"], "--lanes must be 1 to 16"),
    (["--lanes", "17"], "--lanes must be 1 to 16"),
])
def test_a_bad_argument_stops_and_writes_nothing(tmp_path, capsys, arguments, message):
    outputs = ["--json", str(tmp_path / "codes.json"), "--plot", str(tmp_path / "trace.png"),
               "--workdir", str(tmp_path / "work")]
    with pytest.raises(SystemExit) as stop:
        train.main(arguments + outputs)
    assert stop.value.code == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_no_pdk_root_stops_and_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit):
        train.main(["--json", str(tmp_path / "codes.json"), "--workdir", str(tmp_path / "work")])
    assert "PDK_ROOT" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_a_missing_characterisation_stops(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SystemExit):
        train.main(["--params", str(tmp_path / "none.json"), "--workdir", str(tmp_path / "work")])
    assert "no characterisation" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_the_follower_sees_the_opposite_phase_and_its_own_draws():
    description = train.scenario(synthetic_params(), lanes=3, seeds=[4, None, 6], own_to_far_ps=[5.0, -2.0, 0.0],
                                 delay_bits=[0, 2, 4])
    leader, follower = description["leader"], description["follower"]
    assert leader["own_to_far_ps"] == [5.0, -2.0, 0.0]
    assert follower["own_to_far_ps"] == [-5.0, 2.0, -0.0]
    assert leader["seeds"] == [4, None, 6]
    assert follower["seeds"] == [1004, None, 1006]
    assert (0x06, 0b111) in leader["writes"]
    json.dumps(description)         # arrays have become lists


def test_lanes_out_of_range_and_seed_count_are_refused():
    with pytest.raises(train.TrainError):
        train.scenario(synthetic_params(), lanes=17)
    with pytest.raises(train.TrainError):
        train.scenario(synthetic_params(), lanes=2, seeds=[1])


def test_the_code_table_has_a_row_a_lane_in_pin_order():
    codes = [dict(zip(train.CODE_ORDER, range(12))), dict(zip(train.CODE_ORDER, range(12, 24)))]
    lines = train.code_table(codes)
    assert lines[0].split() == ["lane"] + list(train.CODE_ORDER)
    assert lines[2].split() == ["1"] + [str(v) for v in range(12, 24)]


def test_signed_codes_of_the_trace():
    row = np.array([[3, 16, 5, 1, 0b10011, 0b00011, 20, 7, 0]])   # rc eg ofs ofs_s trim_e trim_o ph ckofs ckofs_s
    assert train.signed(row, "ofs")[0] == -5
    assert train.signed(row, "trim_even")[0] == -3
    assert train.signed(row, "trim_odd")[0] == 3
    assert train.signed(row, "ckofs")[0] == 7
    assert train.signed(row, "ph")[0] == 20


def test_the_trace_plot_is_written_and_an_empty_trace_fails(tmp_path):
    codes = [dict(zip(train.CODE_ORDER, [0] * 12))]
    raw = {"leader": {"codes": codes, "states": [[0, "IDLE"], [10, "ZCAL"]],
                      "code_trace": [[0, [[4, 16, 0, 0, 0, 0, 32, 0, 0]]], [20, [[3, 16, 2, 1, 0, 0, 30, 1, 0]]]]}}
    train.plot_trace(raw, tmp_path / "trace.png", "test")
    assert (tmp_path / "trace.png").stat().st_size > 1000
    raw["leader"]["code_trace"] = []
    with pytest.raises(train.TrainError):
        train.plot_trace(raw, tmp_path / "empty.png", "test")


def test_the_bench_unpacks_each_lane_code_from_the_observation():
    sys.path.append(str(train.ROOT / "tb"))
    import pair_bench
    rng = np.random.default_rng(3)
    codes = {name: rng.integers(0, 1 << width, pair_bench.LANES) for name, width in pair_bench.LANE_CODES}
    packed, start = 0, 0
    for name, width in pair_bench.LANE_CODES:
        for lane in range(pair_bench.LANES):
            packed |= int(codes[name][lane]) << (start + lane * width)
        start += width * pair_bench.LANES
    matrix = pair_bench.unpack_codes(packed.to_bytes(pair_bench.CODE_BITS // 8, "little"))
    assert matrix.tolist() == [codes[name].tolist() for name, _ in pair_bench.LANE_CODES]
