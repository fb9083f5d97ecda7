import pytest

from dael import reset_bench
from dael.train import ROOT

CASES = ROOT / "tests/cases"
SMALL_TB = CASES / "reset_small_tb.sv"


def test_every_output_reset_counts_none(tmp_path):
    count, checks, unknown = reset_bench.run(tmp_path, [CASES / "reset_clean.sv"], SMALL_TB)
    assert (count, unknown) == (0, [])
    assert checks > 8


def test_an_output_without_reset_counts_one(tmp_path):
    count, _, _ = reset_bench.run(tmp_path, [CASES / "reset_unknown.sv"], SMALL_TB)
    assert count == 1


def test_a_compile_failure_fails(tmp_path):
    with pytest.raises(reset_bench.ResetError, match="iverilog"):
        reset_bench.run(tmp_path, [CASES / "reset_broken.sv"], SMALL_TB)


def test_a_testbench_without_its_count_fails(tmp_path):
    silent = tmp_path / "silent_tb.sv"
    silent.write_text(SMALL_TB.read_text().replace('$display("unknown_outputs', '$display("nothing'))
    with pytest.raises(reset_bench.ResetError, match="one count"):
        reset_bench.run(tmp_path, [CASES / "reset_clean.sv"], silent)


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(reset_bench.ResetError):
        reset_bench.run(tmp_path, [CASES / "no_such_block.sv"], SMALL_TB)
