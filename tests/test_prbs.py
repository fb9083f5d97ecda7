import pytest

from dael import prbs


def test_period_and_balance():
    bits = prbs.prbs7(prbs.SEEDS["far_data"], 3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))


def test_longest_runs_are_seven_ones_and_six_zeros():
    bits = prbs.prbs7(prbs.SEEDS["far_data"], 254)
    text = "".join(map(str, bits))
    assert "1" * 7 in text and "1" * 8 not in text
    assert "0" * 6 in text and "0" * 7 not in text


def test_named_seeds_give_different_sequences():
    sequences = {name: tuple(prbs.prbs7(seed, 127)) for name, seed in prbs.SEEDS.items() if seed}
    assert len(set(sequences.values())) == len(sequences)


def test_recurrence_check():
    bits = prbs.prbs7(prbs.SEEDS["own_data"], 40)
    assert prbs.is_prbs7(bits)
    bits[20] ^= 1
    assert not prbs.is_prbs7(bits)
    assert not prbs.is_prbs7([0] * 40)


def test_zero_seed_fails():
    with pytest.raises(ValueError):
        prbs.prbs7(0, 10)
