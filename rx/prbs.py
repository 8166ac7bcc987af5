# =============================================================================
# prbs.py                      PRBS7 reference sequence
# =============================================================================

PRBS7_PERIOD_BITS = 127


def prbs7(count, state=0x7F):
    """Return `count` bits of PRBS7 (x^7 + x^6 + 1) as a list of 0 and 1.

    The generator is a Fibonacci LFSR of seven bits. At each step the
    feedback bit 6 XOR bit 5 is shifted into bit 0 and is also the output
    bit, so the state always holds the last seven bits sent with the newest
    in bit 0. Every output therefore obeys b[n] = b[n-6] XOR b[n-7], with the
    seed standing for the seven bits before the first one.
    """
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {count!r}")
    if isinstance(state, bool) or not isinstance(state, int):
        raise ValueError(f"PRBS7 state must be an integer, got {state!r}")
    if not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1 to 0x7F, got {state:#x}")

    bits = []
    for _ in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits.append(feedback)
    return bits
