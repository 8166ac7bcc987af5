# =============================================================================
# test_lane_codes.py           Trained registers to the lane deck's pins
# =============================================================================

import json
from types import SimpleNamespace

import numpy as np
import pytest

from rx import deck
from rx.lane import (Codes, check_pins, codes_from_registers, data_sampler, headroom_ps, read_training, reference,
                     strobe_front, strobe_quarter, transition_offset)
from rx.spice import SimulationError

# Registers of a training on the tt fit: N1 = 3 on a falling crossing, stage 1
# at coarse 9 fine 0, base 22 with split 1 and one turn, Vref 24, odd trim 1.
TRAINED = {"STATUS": 0x600A02, "CAL_FAIL": 0, "STAGE1": 0x80090090, "STAGE2": 0x10116, "VREF": 24,
           "SLIP": 0xA0005, "TRIM_DQ": 0x100, "TRIM_PD1": 0}
PINS = {"dcdl": 144, "segments": [24, 21, 23, 21], "vref": 24, "trim_even": 0, "trim_odd": 1, "trim_pd1": 0,
        "gate_count": 10, "cal_en": 0}


def registers(**changes):
    return {**TRAINED, **changes}


# =============================================================================
# Register fields
# =============================================================================

def test_trained_registers_known_answer():
    found = codes_from_registers(TRAINED)
    assert found == {"vref_select": 24, "trim_even": 0, "trim_odd": 1, "trim_pd1": 0, "n1": 3, "falling": True,
                     "crossing": 2, "dcdl": 144, "segments": (24, 21, 23, 21), "gate_count": 10, "slip": 5}


def test_segments_with_negative_split_full_turn_and_low_d():
    # base 30, split -2, turn 3, d one below the base
    stage2 = 30 | (0b11110 << 8) | (3 << 16) | (0b111 << 20)
    found = codes_from_registers(registers(STAGE2=stage2))
    assert found["segments"] == (29, 33, 29, 31)
    # a and b leading one step below the base
    below = 30 | (2 << 16) | (1 << 18) | (0b111 << 20)
    assert codes_from_registers(registers(STAGE2=below))["segments"] == (29, 29, 30, 29)
    assert codes_from_registers(registers(STAGE2=below & ~(1 << 18)))["segments"] == (31, 31, 30, 29)
    # the split alone, in both signs
    assert codes_from_registers(registers(STAGE2=30 | (2 << 8)))["segments"] == (32, 28, 32, 28)


def test_signed_trims_of_dq0_and_pd1():
    found = codes_from_registers(registers(TRIM_DQ=0x20 | (0x1F << 8), TRIM_PD1=0x3E | (0x05 << 8)))
    assert (found["trim_even"], found["trim_odd"], found["trim_pd1"]) == (-32, 31, -2)


def test_n1_from_the_slip_whatever_the_crossing_count():
    rising = 0x600A02 & ~(1 << 11)
    assert codes_from_registers(registers(STATUS=rising, SLIP=0xA0006))["n1"] == 2
    assert codes_from_registers(registers(STATUS=rising, SLIP=0xA0004))["n1"] == 4
    # the first crossing above the floor at ss, falling, slip 5
    first = codes_from_registers(registers(STATUS=(0x600A02 & ~(7 << 8)) | (1 << 8)))
    assert (first["n1"], first["crossing"], first["falling"]) == (3, 1, True)


@pytest.mark.parametrize("changes, words", [
    ({"STATUS": 0x600A09}, "status 9"),
    ({"STATUS": 0x600A82}, "busy"),
    ({"STATUS": 0x600A02 | (1 << 14)}, "carry"),
    ({"STATUS": 0x600202}, "rising"),
    ({"SLIP": 0xA0003}, "N1 = 5"),
    ({"SLIP": 0xA0006}, "slip 6"),
    ({"SLIP": 0xA0007, "STATUS": 0x600202}, "N1 = 1"),
    ({"CAL_FAIL": 1 << 16}, "CAL_FAIL"),
    ({"STAGE1": 0x80090091}, "position"),
])
def test_registers_the_deck_cannot_take_fail(changes, words):
    with pytest.raises(SimulationError, match=words):
        codes_from_registers(registers(**changes))


def test_pins_against_registers():
    found = codes_from_registers(TRAINED)
    check_pins(found, PINS)
    for name, value in (("dcdl", 145), ("segments", [24, 21, 21, 23]), ("trim_odd", -1), ("cal_en", 1)):
        with pytest.raises(SimulationError, match="differ"):
            check_pins(found, {**PINS, name: value})


# =============================================================================
# Training record
# =============================================================================

def record(tmp_path, data):
    path = tmp_path / "training.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_training_record_reads_back(tmp_path):
    data = read_training(record(tmp_path, {"status": 2, "cycles": 6360.0, "registers": TRAINED, "pins": PINS}))
    assert data["registers"]["STAGE2"] == 0x10116 and data["cycles"] == 6360.0


def test_missing_truncated_or_garbled_record_fails(tmp_path):
    good = {"status": 2, "cycles": 6360.0, "registers": TRAINED, "pins": PINS}
    with pytest.raises(SimulationError, match="no training.json"):
        read_training(tmp_path / "training.json")
    with pytest.raises(SimulationError, match="cannot be read"):
        read_training(record(tmp_path, json.dumps(good)[:80]))
    with pytest.raises(SimulationError, match="VREF"):
        read_training(record(tmp_path, {**good, "registers": {k: v for k, v in TRAINED.items() if k != "VREF"}}))
    with pytest.raises(SimulationError, match="STAGE1"):
        read_training(record(tmp_path, {**good, "registers": {**TRAINED, "STAGE1": "0x80090090"}}))
    with pytest.raises(SimulationError, match="status 8"):
        read_training(record(tmp_path, {**good, "status": 8}))
    with pytest.raises(SimulationError, match="segments"):
        read_training(record(tmp_path, {**good, "pins": {k: v for k, v in PINS.items() if k != "segments"}}))
    with pytest.raises(SimulationError, match="cycles"):
        read_training(record(tmp_path, {k: v for k, v in good.items() if k != "cycles"}))


# =============================================================================
# Deck pins of a known code
# =============================================================================

def cell_pins(name):
    """Port names of a cell in the order of its .subckt line."""
    lines = (deck.ROOT / "cells" / f"{name}.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    return [token for token in text.split()[2:] if "=" not in token]


def instance_pins(text, instance):
    line = next(line for line in text.splitlines() if line.split() and line.split()[0] == instance)
    tokens = line.split()
    pins = cell_pins(tokens[-1])
    assert len(pins) == len(tokens) - 2, f"{instance} has {len(tokens) - 2} nodes for {len(pins)} pins"
    return dict(zip(pins, tokens[1:-1]))


def high(pins, prefix, rail):
    return sorted(int(name[len(prefix):]) for name, node in pins.items()
                  if name.startswith(prefix) and name[len(prefix):].isdigit() and node == rail)


def test_known_registers_reach_the_cell_pins():
    # stage 1 coarse 9 fine 3, segments 24 21 23 21 (coarse 1 fine 8, coarse 1 fine 5, ...)
    found = codes_from_registers(registers(STAGE1=0x83090093, TRIM_DQ=0x3E | (0x01 << 8), TRIM_PD1=0x05))
    codes = Codes(**found)

    front = strobe_front(codes)
    line = instance_pins(front, "xdcdl")
    assert high(line, "sel", "vdd_stb") == [9]
    assert high(line, "fine", "vdd_stb") == [0, 1, 2]
    gate = instance_pins(front, "xgate")
    assert high(gate, "len", "vdd_stb") == [1, 3]
    pd1 = instance_pins(front, "xpd1")
    assert high(pd1, "te", "vdd_stb") == [0, 2]

    quarter = strobe_quarter(codes)
    for instance, code in zip(("xseg_a", "xseg_b", "xseg_c", "xseg_d"), (24, 21, 23, 21)):
        pins = instance_pins(quarter, instance)
        assert high(pins, "sel", "vdd_stb") == [code // 16]
        assert high(pins, "fine", "vdd_stb") == list(range(code % 16))

    sampler = instance_pins(data_sampler(codes), "xsamp")
    assert high(sampler, "te", "vdd_dq") == [1, 2, 3, 4, 5]
    assert high(sampler, "to", "vdd_dq") == [0]
    taps = instance_pins(reference(codes), "xvref")
    assert high(taps, "sel", "vdd_dq") == [24]


def test_stage2_needs_four_segments():
    with pytest.raises(ValueError):
        strobe_quarter(Codes(segments=(22, 22, 22)))


# =============================================================================
# Slicer vernier and line headroom
# =============================================================================

def test_transition_offset_known_answer():
    offsets = [index * 10e-12 for index in range(12)]
    plan = SimpleNamespace(offsets_s=offsets, rises=[(index // 2) % 2 == 0 for index in range(12)])
    # each slicer takes the new bit up to its fourth own transition and the old one after it
    even = [rise if k < 4 else not rise for k, rise in enumerate(plan.rises[0::2])]
    odd = [rise if k < 3 else not rise for k, rise in enumerate(plan.rises[1::2])]
    result = {"even": {"decisions": [int(v) for v in even]}, "odd": {"decisions": [int(v) for v in odd]}}
    # even turns between 60 and 80 ps, odd between 50 and 70 ps
    assert transition_offset(result, plan) == pytest.approx(65e-12)

    result["odd"]["decisions"][5] ^= 1
    with pytest.raises(SimulationError):
        transition_offset(result, plan)


def test_headroom_either_side_of_the_lock_code():
    line = SimpleNamespace(codes=512, delay=lambda code, vdd, temp: 700e-12 + 2e-12 * code)
    low, high_side = headroom_ps(line, 100, 1.2, 27.0)
    assert (low, high_side) == (pytest.approx(200.0), pytest.approx(822.0))
    low, high_side = headroom_ps(line, 411, 1.2, 27.0)
    assert (low, high_side) == (pytest.approx(822.0), pytest.approx(200.0))


def test_slicer_instant_from_the_fits_at_nominal_and_its_own_vernier_elsewhere(monkeypatch, tmp_path):
    import rx.lane as lane
    fit = SimpleNamespace(values={"slicer_instant_s": 168e-12, "vref_tap_fit": 26})
    corner = SimpleNamespace(vdd=1.2, temp=27.0)
    assert lane.slicer_instant(corner, fit, tmp_path)[:1] == (168e-12,)

    plans = []
    monkeypatch.setattr(lane, "sampler_deck", lambda corner, condition, plan, tap: plans.append(plan) or "")
    monkeypatch.setattr(lane, "run_block", lambda text, folder, name, expect: ("", 2.0))
    monkeypatch.setattr(lane, "load_raw", lambda path: None)
    monkeypatch.setattr(lane, "transition_offset", lambda result, plan: 150e-12)
    monkeypatch.setattr(lane, "sampler_result", lambda raw, corner, vdd, plan, fit=True:
                        {"even": {"instant_s": 190e-12}, "odd": {"instant_s": 200e-12}})
    instant, how, cpu_s = lane.slicer_instant(SimpleNamespace(vdd=1.14, temp=105.0), fit, tmp_path)
    assert instant == pytest.approx(195e-12) and cpu_s == 4.0
    assert len(plans) == 2 and np.mean(plans[1].offsets_s) == pytest.approx(150e-12)
    assert "1.14 V" in how


def test_model_instants_from_the_eye_centre_wrapped():
    from rx.lane import model_instants
    ui = 625e-12
    plant = SimpleNamespace(eye=lambda code: (300e-12, 540e-12),
                            tap_instants=lambda dcdl, segments, vdd, temp: (3 * ui + 310e-12, 4 * ui + 280e-12),
                            wrap=lambda time_s: (time_s + ui / 2) % ui - ui / 2)
    even, odd = model_instants(plant, Codes(vref_select=24, dcdl=144, segments=(24, 21, 23, 21)), 1.2, 27.0)
    assert (even, odd) == (pytest.approx(10e-12), pytest.approx(-20e-12))
