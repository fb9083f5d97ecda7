import re
import subprocess

import pytest

from dael import prbs
from dael.train import ROOT

WORDS = 40


def run_testbench(tmp_path, words):
    (tmp_path / "stimulus.hex").write_text("\n".join(f"{word:04x}" for word in words) + "\n")
    image = tmp_path / "prbs7.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/prbs7_chk.sv"),
                               str(ROOT / "rtl/prbs7_gen.sv"), str(ROOT / "tb/prbs7_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    output = subprocess.run(["vvp", "-n", str(image), f"+words={len(words)}"], capture_output=True, text=True,
                            cwd=tmp_path).stdout
    generated = re.findall(r"^gen ([0-9a-f]{4})$", output, re.MULTILINE)
    checked = [tuple(map(int, m)) for m in re.findall(r"^word \d+ bad (\d) (\d) (\d) locked (\d)$", output, re.MULTILINE)]
    errors = re.findall(r"^errors (\d+)$", output, re.MULTILINE)
    assert len(checked) == len(words) and len(errors) == 1 and len(generated) == 4
    return generated, checked, int(errors[0])


def lane_words(bits):
    """A lane's received words, sixteen bits a word, bit 0 first: bit 2j the even slicer's decision j."""
    return [sum(bit << i for i, bit in enumerate(bits[16 * k:16 * k + 16])) for k in range(len(bits) // 16)]


def first_word_misses(word):
    """Each slicer's misses of the first word against the reset history of zeros: b[n] = b[n-7] ^ b[n-6] in
    its own stream, which is bits 14 and 12 before it in the interleaved one."""
    stream = [0] * 14 + [word >> i & 1 for i in range(16)]
    return sum(stream[n] != stream[n - 14] ^ stream[n - 12] for n in range(14, 30))


def stream(count):
    return prbs.prbs7(prbs.SEEDS["far_data"], 16 * count)


def test_generator_matches_the_reference_sequence(tmp_path):
    generated, _, _ = run_testbench(tmp_path, lane_words(stream(WORDS)))
    bits = prbs.prbs7(0x7F, 64)
    expected = [f"{sum(b << i for i, b in enumerate(bits[16 * k:16 * k + 16])):04x}" for k in range(4)]
    assert generated == expected


def test_clean_prbs7_locks_without_errors(tmp_path):
    # the first word meets the reset history, so the count runs from the fourth word on
    words = lane_words(stream(WORDS))
    _, checked, errors = run_testbench(tmp_path, words)
    assert all(flags == (0, 0, 0, 1) for flags in checked[4:])
    assert all(flags[:3] == (0, 0, 0) for flags in checked[1:])
    assert errors == first_word_misses(words[0]) > 0


@pytest.mark.parametrize("position, slicer", [(16 * 20 + 6, 0), (16 * 20 + 7, 1)])
def test_one_flipped_bit_gives_three_misses_of_its_own_slicer(tmp_path, position, slicer):
    _, _, clean_errors = run_testbench(tmp_path, lane_words(stream(WORDS)))
    bits = stream(WORDS)
    bits[position] ^= 1          # x^7 + x^6 + 1: the bit itself and the two predictions that use it
    _, checked, errors = run_testbench(tmp_path, lane_words(bits))
    assert errors - clean_errors == 3
    assert checked[20][slicer] == 1 and checked[20][1 - slicer] == 0
    assert checked[21][3] == 0   # lock is dropped by the bad word


@pytest.mark.parametrize("stuck", [0x0000, 0xFFFF])
def test_a_stuck_lane_never_locks(tmp_path, stuck):
    _, checked, errors = run_testbench(tmp_path, [stuck] * WORDS)
    assert all(flags == (1, 1, 1, 0) for flags in checked)
    assert errors == 255           # sixteen errors a word, saturating


def test_one_stuck_slicer_counts_eight_errors_a_word(tmp_path):
    count = 20
    bits = stream(count)
    bits[0::2] = [0] * (len(bits) // 2)      # the even slicer held low
    words = lane_words(bits)
    _, checked, errors = run_testbench(tmp_path, words)
    assert all(flags[0] == 1 and flags[3] == 0 for flags in checked)
    assert all(flags[1] == 0 for flags in checked[1:])
    first = [0] * 14 + [words[0] >> i & 1 for i in range(16)]
    odd_misses = sum(first[n] != first[n - 14] ^ first[n - 12] for n in range(15, 30, 2))
    assert errors == 8 * count + odd_misses


def test_an_odd_slicer_a_ui_away_fails_the_interleaved_check_alone(tmp_path):
    # the odd slicer takes the odd bit one UI pair later: each slicer's stream is still PRBS7
    bits = stream(WORDS + 1)
    moved = list(bits[:16 * WORDS])
    moved[1::2] = bits[3:16 * WORDS + 2:2]
    _, checked, errors = run_testbench(tmp_path, lane_words(moved))
    assert all(flags[:3] == (0, 0, 1) and flags[3] == 0 for flags in checked[1:])
    assert errors >= WORDS - 1


def test_a_missing_stimulus_fails(tmp_path):
    image = tmp_path / "prbs7.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/prbs7_chk.sv"),
                    str(ROOT / "rtl/prbs7_gen.sv"), str(ROOT / "tb/prbs7_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image), "+words=4"], capture_output=True, text=True, cwd=tmp_path)
    assert "stimulus.hex" in done.stdout + done.stderr
