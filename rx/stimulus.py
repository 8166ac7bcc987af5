# =============================================================================
# stimulus.py                  PRBS7 read bursts as PWL sources
# =============================================================================

import argparse
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

from rx.prbs import prbs7

BURST_UNIT_BITS = 16
WORD_BITS       = 16
PREAMBLE_TCK    = 2
POSTAMBLE_UI    = 3
MIN_GAP_S       = 14e-9
GAP_S           = 20e-9
EDGE_S          = 150e-12


# -----------------------------------------------------------------------------
# Stream
# -----------------------------------------------------------------------------

@dataclass
class Burst:
    bits:        list
    preamble_s:  float
    first_bit_s: float
    dqs_rise_s:  list
    end_s:       float
    arm_rise_s:  float
    arm_fall_s:  float
    run_rise_s:  float
    run_fall_s:  float


@dataclass
class Stream:
    seed:    int
    gbps:    float
    vddq:    float
    edge_s:  float
    ui_s:    float
    stop_s:  float
    bursts:  list = field(default_factory=list)
    dq:      list = field(default_factory=list)
    dqs_t:   list = field(default_factory=list)
    dqs_c:   list = field(default_factory=list)


def _ramps(transitions, vddq, edge_s, stop_s):
    """PWL points with each transition centred on its time."""
    points = [(0.0, 0.0)]
    level = 0
    for time_s, new_level in transitions:
        if new_level == level:
            continue
        start = time_s - edge_s / 2
        if start < points[-1][0] - 1e-15:
            raise ValueError("transitions closer than one edge")
        points.append((start, level * vddq))
        points.append((time_s + edge_s / 2, new_level * vddq))
        level = new_level
    points.append((max(stop_s, points[-1][0] + edge_s), level * vddq))
    return points


def build_stream(seed=0x7F, gbps=1.6, vddq=0.6, burst_bits=(16, 256), gap_s=GAP_S,
                 lead_s=5e-9, edge_s=EDGE_S, dq_skew_s=0.0):
    """DQ, DQS_t and DQS_c for a row of seamless bursts separated by idle gaps.

    DQ is launched dq_skew_s after its place against the strobe (late when
    positive); the burst times stay those of the strobe.
    """
    if gbps <= 0 or vddq <= 0:
        raise ValueError("gbps and vddq must be positive")
    ui = 1e-9 / gbps
    if not 0 < edge_s < ui:
        raise ValueError("the edge must be shorter than one UI")
    if not burst_bits or any(n <= 0 or n % BURST_UNIT_BITS for n in burst_bits):
        raise ValueError("every burst must be a positive multiple of 16 bits")
    if gap_s < MIN_GAP_S - 1e-15:
        raise ValueError(f"the idle gap between bursts must be at least {MIN_GAP_S * 1e9:g} ns")
    if lead_s < 4 * edge_s:
        raise ValueError("the lead-in idle time is too short")
    if not abs(dq_skew_s) < ui / 2:
        raise ValueError("the DQ launch skew must be within half a UI")

    if not 1 <= seed <= 0x7F:
        raise ValueError("a PRBS7 seed must be a nonzero 7-bit state")
    data = prbs7(sum(burst_bits), state=seed)
    dq_transitions, true_transitions, comp_transitions = [], [], []
    bursts = []

    run_fall = 0.0
    preamble = lead_s
    used = 0
    for count in burst_bits:
        bits = data[used:used + count]
        used += count

        # preamble, data and postamble
        first_bit = preamble + 2 * PREAMBLE_TCK * ui
        postamble = first_bit + count * ui
        end = postamble + POSTAMBLE_UI * ui
        rises = [preamble + 2 * k * ui for k in range(PREAMBLE_TCK)]
        rises += [first_bit + 2 * k * ui for k in range(count // 2)]
        rises.append(postamble)

        for rise in rises:
            true_transitions += [(rise, 1), (rise + ui, 0)]
            comp_transitions += [(rise, 0), (rise + ui, 1)]

        # DQS_c holds high to the end of the postamble, then both legs idle low.
        comp_transitions.append((end, 0))

        for index, bit in enumerate(bits):
            dq_transitions.append((first_bit + index * ui + dq_skew_s, bit))
        dq_transitions.append((postamble + dq_skew_s, 0))

        # arm and deserialiser run window
        prepare = (run_fall + preamble) / 2
        arm_fall = first_bit + (count - BURST_UNIT_BITS // 2) * ui
        run_fall = end + WORD_BITS * ui

        bursts.append(Burst(bits=bits, preamble_s=preamble, first_bit_s=first_bit,
                            dqs_rise_s=rises, end_s=end, arm_rise_s=prepare,
                            arm_fall_s=arm_fall, run_rise_s=prepare, run_fall_s=run_fall))
        preamble = end + gap_s

    stop = run_fall
    return Stream(seed=seed, gbps=gbps, vddq=vddq, edge_s=edge_s, ui_s=ui, stop_s=stop,
                  bursts=bursts,
                  dq=_ramps(dq_transitions, vddq, edge_s, stop),
                  dqs_t=_ramps(true_transitions, vddq, edge_s, stop),
                  dqs_c=_ramps(comp_transitions, vddq, edge_s, stop))


# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------

def write_pwl(stream, folder):
    """Two-column PWL files (time in s, volts), one for each pin."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name in ("dq", "dqs_t", "dqs_c"):
        path = folder / f"{name}.pwl"
        path.write_text("".join(f"{t:.6e} {v:.6f}\n" for t, v in getattr(stream, name)))
        paths[name] = path
    return paths


def read_pwl(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no PWL file at {path}")
    points = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise ValueError(f"garbled PWL line in {path}: {line!r}")
        points.append((float(words[0]), float(words[1])))
    if not points or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"PWL file {path} is empty or its times do not increase")
    return points


def main():
    parser = argparse.ArgumentParser(description="PRBS7 read-burst PWL sources")
    parser.add_argument("folder")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=0x7F)
    parser.add_argument("--gbps", type=float, default=1.6)
    parser.add_argument("--vddq", type=float, default=0.6)
    parser.add_argument("--bursts", type=int, nargs="+", default=[16, 256])
    parser.add_argument("--gap-ns", type=float, default=20.0)
    arguments = parser.parse_args()

    stream = build_stream(seed=arguments.seed, gbps=arguments.gbps, vddq=arguments.vddq,
                          burst_bits=arguments.bursts, gap_s=arguments.gap_ns * 1e-9)
    write_pwl(stream, arguments.folder)
    summary = {key: value for key, value in asdict(stream).items() if key not in ("dq", "dqs_t", "dqs_c")}
    (Path(arguments.folder) / "stream.json").write_text(json.dumps(summary, indent=1))
    print(f"stop_ns = {stream.stop_s * 1e9:.3f}")


if __name__ == "__main__":
    main()
