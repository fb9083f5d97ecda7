"""PRBS7 (x^7 + x^6 + 1) sequences and the named seeds of the benches."""

SEEDS = {
    "own_data": 0b1111111,
    "far_data": 0b1010110,
    "far_clock_phase": 0,
    "near_aggressor_a": 0b0110011,
    "near_aggressor_b": 0b1100101,
    "far_aggressor_a": 0b0011101,
    "far_aggressor_b": 0b1001011,
}

PERIOD = 127


def prbs7(seed, count):
    """count bits of PRBS7 from a nonzero 7-bit state; the newest bit is fed back from taps 7 and 6."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 state of zero never leaves zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def is_prbs7(bits):
    """Whether every bit past the seventh follows the recurrence b[n] = b[n-7] ^ b[n-6]. All zeros, which also
    follow it, are a stuck lane and not PRBS7."""
    return len(bits) > 7 and any(bits) and all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits)))
