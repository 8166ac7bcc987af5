# =============================================================================
# deck.py                      Netlist pieces of the read lane
# =============================================================================

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

DCDL_COARSE = 32
DCDL_Q_COARSE = 4
FINE_LOADS = 15
TRIM_BITS = 6
VREF_TAPS = 64


# -----------------------------------------------------------------------------
# Static codes
# -----------------------------------------------------------------------------

def rails(bits_msb_first, high):
    """Code inputs tied to the supply rails of their block."""
    return " ".join(high if bit else "0" for bit in bits_msb_first)


def binary(value, width):
    if not 0 <= value < (1 << width):
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def signed(value, width):
    low, high = -(1 << (width - 1)), (1 << (width - 1)) - 1
    if not low <= value <= high:
        raise ValueError(f"trim {value} outside {low}..{high}")
    return binary(value & ((1 << width) - 1), width)


def one_hot(index, width):
    if not 0 <= index < width:
        raise ValueError(f"select {index} outside 0..{width - 1}")
    return [1 if bit == index else 0 for bit in reversed(range(width))]


def thermometer(count, width):
    if not 0 <= count <= width:
        raise ValueError(f"fine code {count} outside 0..{width}")
    return [1 if bit < count else 0 for bit in reversed(range(width))]


def line_code(code, coarse_cells, high):
    """sel and fine inputs of a delay line for code = 16 * coarse + fine."""
    coarse, fine = divmod(code, FINE_LOADS + 1)
    return rails(one_hot(coarse, coarse_cells), high) + " " + rails(thermometer(fine, FINE_LOADS), high)


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def continued(items, separator, per_line=6):
    """Continuation lines of a statement, per_line items on each."""
    return ["+ " + separator.join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


def pwl_source(name, node, points):
    pairs = [f"{time_s:.5e} {volts:.5f}" for time_s, volts in points]
    return "\n".join([f"{name} {node} 0 pwl(", *continued(pairs, " "), "+ )"])


def pwl_expression(name, node, points):
    """The same waveform as pwl_source from a B source, which sets no breakpoints."""
    pairs = [f"{time_s:.5e}, {volts:.5f}" for time_s, volts in points]
    rows = continued(pairs, ", ")
    return "\n".join([f"{name} {node} 0 v=pwl(time,", *[row + "," for row in rows[:-1]], *rows[-1:], "+ )"])


def logic_pwl(windows, vdd, edge_s=100e-12):
    """Logic-level PWL that is high inside each (rise, fall) window."""
    points = [(0.0, 0.0)]
    for rise, fall in windows:
        points += [(rise, 0.0), (rise + edge_s, vdd), (fall, vdd), (fall + edge_s, 0.0)]
    return points


# -----------------------------------------------------------------------------
# Far end and channel
# -----------------------------------------------------------------------------

def far_end(stream, pins=("dq", "dqs_t", "dqs_c"), breakpoints=True, channel="channel"):
    """Bench DRAM drivers and channels up to the pad nets pad_<pin>."""
    lines = ["* bench DRAM drivers and channels"]
    for pin in pins:
        if breakpoints:
            lines.append(pwl_source(f"vsrc_{pin}", f"src_{pin}", getattr(stream, pin)))
        else:
            lines.append(pwl_expression(f"bsrc_{pin}", f"src_{pin}", getattr(stream, pin)))
        lines.append(f"xdrv_{pin} src_{pin} far_{pin} 0 dram_driver")
        lines.append(f"xch_{pin} far_{pin} pad_{pin} {channel}")
    return "\n".join(lines)


def bench_includes(board=None):
    """The sign-off channel and the DRAM driver, and the board's own channel deck."""
    decks = [ROOT / "channel" / "channel.sp", ROOT / "channel" / "dram_driver.sp"]
    if board is not None and board.deck not in decks:
        decks.append(board.deck)
    return "\n".join(f".include {path}" for path in decks)
