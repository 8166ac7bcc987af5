# =============================================================================
# test_prbs.py                 PRBS7 sequence tests
# =============================================================================

import pytest

from rx.prbs import PRBS7_PERIOD_BITS, prbs7


def test_first_bits():
    # b[n] = b[n-6] XOR b[n-7] worked by hand from seven ones
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_period_and_balance():
    bits = prbs7(3 * PRBS7_PERIOD_BITS)
    period = bits[:PRBS7_PERIOD_BITS]

    assert PRBS7_PERIOD_BITS == 127
    assert bits[PRBS7_PERIOD_BITS:2 * PRBS7_PERIOD_BITS] == period
    assert sum(period) == 64
    for shift in range(1, PRBS7_PERIOD_BITS):
        assert bits[shift:shift + PRBS7_PERIOD_BITS] != period


def test_recurrence():
    bits = prbs7(300)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 6] ^ bits[n - 7]


def test_state_holds_last_seven_bits_newest_in_bit_0():
    bits = prbs7(40)
    state = 0
    for bit in bits[:7]:
        state = (state << 1) | bit

    assert prbs7(33, state=state) == bits[7:]


def test_other_seed_is_a_shift():
    bits = prbs7(2 * PRBS7_PERIOD_BITS)
    later = prbs7(20, state=0x01)
    assert later != bits[:20]
    assert any(bits[shift:shift + 20] == later for shift in range(PRBS7_PERIOD_BITS))


def test_zero_count():
    assert prbs7(0) == []


@pytest.mark.parametrize("state", [0, 0x80, -1, 1.0, True])
def test_bad_state_raises(state):
    with pytest.raises(ValueError):
        prbs7(10, state=state)


@pytest.mark.parametrize("count", [-1, 2.5, "8", None])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)
