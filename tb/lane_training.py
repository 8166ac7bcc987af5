# =============================================================================
# lane_training.py             Byte-lane training for the transistor lane
# =============================================================================

import json
import os
from pathlib import Path

import cocotb

from plant import DQ_COUNT, Conditions, read_codes
from test_logic import (CAL_FAIL, SLIP, STAGE1, STAGE2, STATUS, STATUS_DONE, TRIM, VREF, model_lane,
                        trained_lane)

LANE_DQ   = 0
PD1       = DQ_COUNT
WINDOW    = 0x070
SEED      = 31
REGISTERS = {"STATUS": STATUS, "CAL_FAIL": CAL_FAIL, "STAGE1": STAGE1, "STAGE2": STAGE2, "VREF": VREF,
             "SLIP": SLIP, "TRIM_DQ": TRIM + 4 * LANE_DQ, "TRIM_PD1": TRIM + 4 * PD1, "WINDOW": WINDOW}


def setting(name):
    value = os.environ.get(name)
    if value is None:
        raise AssertionError(f"{name} is not set")
    return value


def lane_under_test():
    """Seeded skews and offsets, with DQ 0 and PD1 as the transistor lane has them."""
    even, odd = (float(value) for value in setting("LANE_SLICER_OFFSETS_V").split(","))
    lane = model_lane(seed=SEED)
    skews = list(lane.skew_s)
    skews[LANE_DQ] = 0.0
    offsets = list(lane.offset_v)
    offsets[LANE_DQ] = (even, odd)
    offsets[PD1] = (even, odd)
    lane.skew_s = tuple(skews)
    lane.offset_v = tuple(offsets)
    return lane


@cocotb.test()
async def train_byte_lane(dut):
    from rx.board import read_board
    from rx.model import channel_network

    output = Path(setting("LANE_TRAINING_FILE"))
    vdd = float(setting("LANE_VDD"))
    temp = float(setting("LANE_TEMP"))
    conditions = Conditions(vdd=lambda time_ns: vdd, temp=lambda time_ns: temp)
    board = read_board(setting("LANE_BOARD"))
    network = channel_network(setting("LANE_CHANNEL_DIR"), board)

    # full training at the corner, on the lane's own board
    lane = lane_under_test()
    apb, plant, status, cycles = await trained_lane(dut, lane, conditions=conditions,
                                                    plant_options={"network": network, "dq_skew_s": board.dq_skew_s})

    # registers, then the pins they drive
    registers = {name: await apb.read(address) for name, address in REGISTERS.items()}
    pins = read_codes(dut)
    result = {
        "status": status & 0xF,
        "cycles": cycles,
        "registers": registers,
        "pins": {"dcdl": pins.stage1, "segments": list(pins.segments), "vref": pins.vref,
                 "trim_even": pins.trim_even[LANE_DQ], "trim_odd": pins.trim_odd[LANE_DQ],
                 "trim_pd1": pins.trim_even[PD1], "gate_count": int(dut.gate_len.value),
                 "cal_en": pins.cal_en},
        "lane": {"skew_s": list(lane.skew_s), "offset_v": [list(pair) for pair in lane.offset_v]},
        "board": board.describe(),
    }
    output.write_text(json.dumps(result, indent=1) + "\n")
    assert status & 0xF == STATUS_DONE, f"training ended with status {status & 0xF}"
