import re
import subprocess

import pytest

from dael import prbs
from dael.train import ROOT

WORDS = 40


def run_testbench(tmp_path, words):
    (tmp_path / "stimulus.hex").write_text("\n".join(f"{word:02x}" for word in words) + "\n")
    image = tmp_path / "prbs7.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/prbs7_chk.sv"),
                               str(ROOT / "rtl/prbs7_gen.sv"), str(ROOT / "tb/prbs7_tb.sv")], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    output = subprocess.run(["vvp", "-n", str(image), f"+words={len(words)}"], capture_output=True, text=True,
                            cwd=tmp_path).stdout
    generated = re.findall(r"^gen ([0-9a-f]{4})$", output, re.MULTILINE)
    checked = [tuple(map(int, m)) for m in re.findall(r"^word \d+ bad (\d) locked (\d)$", output, re.MULTILINE)]
    errors = re.findall(r"^errors (\d+)$", output, re.MULTILINE)
    assert len(checked) == len(words) and len(errors) == 1 and len(generated) == 4
    return generated, checked, int(errors[0])


def slicer_words(bits):
    """One slicer's decisions, eight a word, bit 0 first."""
    return [sum(bit << i for i, bit in enumerate(bits[8 * k:8 * k + 8])) for k in range(len(bits) // 8)]


def first_word_misses(word):
    """Misses of the first word against the reset history of zeros: b[n] = b[n-7] ^ b[n-6]."""
    stream = [0] * 7 + [word >> i & 1 for i in range(8)]
    return sum(stream[n] != stream[n - 7] ^ stream[n - 6] for n in range(7, 15))


def even_stream(count):
    return prbs.prbs7(prbs.SEEDS["far_data"], 2 * 8 * count)[0::2]


def test_generator_matches_the_reference_sequence(tmp_path):
    generated, _, _ = run_testbench(tmp_path, slicer_words(even_stream(WORDS)))
    bits = prbs.prbs7(0x7F, 64)
    expected = [f"{sum(b << i for i, b in enumerate(bits[16 * k:16 * k + 16])):04x}" for k in range(4)]
    assert generated == expected


def test_clean_prbs7_locks_without_errors(tmp_path):
    # the first word meets the reset history, so the count runs from the fourth word on
    words = slicer_words(even_stream(WORDS))
    _, checked, errors = run_testbench(tmp_path, words)
    assert all(bad == 0 for bad, _ in checked[1:])
    assert all(locked == 1 for _, locked in checked[4:])
    assert errors == first_word_misses(words[0]) > 0


def test_one_flipped_bit_gives_three_misses(tmp_path):
    clean = slicer_words(even_stream(WORDS))
    _, _, clean_errors = run_testbench(tmp_path, clean)
    bits = even_stream(WORDS)
    bits[8 * 20 + 3] ^= 1          # x^7 + x^6 + 1: the bit itself and the two predictions that use it
    _, checked, errors = run_testbench(tmp_path, slicer_words(bits))
    assert errors - clean_errors == 3
    assert checked[20][0] == 1 and checked[21][1] == 0   # lock is dropped by the bad word


@pytest.mark.parametrize("stuck", [0x00, 0xFF])
def test_stuck_slicer_never_locks(tmp_path, stuck):
    _, checked, errors = run_testbench(tmp_path, [stuck] * WORDS)
    assert all(bad == 1 and locked == 0 for bad, locked in checked)
    assert errors == 255           # eight errors a word, saturating


def test_a_missing_stimulus_fails(tmp_path):
    image = tmp_path / "prbs7.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/prbs7_chk.sv"),
                    str(ROOT / "rtl/prbs7_gen.sv"), str(ROOT / "tb/prbs7_tb.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(image), "+words=4"], capture_output=True, text=True, cwd=tmp_path)
    assert "stimulus.hex" in done.stdout + done.stderr
