# =============================================================================
# trace_loop.py                Loop traces of the model cases
# =============================================================================

import os

import cocotb
from cocotb.triggers import RisingEdge

import test_logic
from test_logic import bench_folder

CASES = ("tracking_settled_grid", "tracking_ramp_bursty", "tracking_ramp_stream", "tracking_ramp_reverse", "stream_dither",
         "centring_with_duty_error_and_skew", "centring_split_near_six", "full_training")


class Tracer:
    """Votes as the loop filter takes them and codes as they change, one line each."""

    def __init__(self, dut, path):
        self.dut = dut
        self.handle = open(path, "w")

    async def run(self):
        dut = self.dut
        loop = dut.loop
        last = None
        while True:
            await RisingEdge(dut.clk)
            now = cocotb.utils.get_sim_time("ns")
            if not int(dut.rst_n.value) or not loop.split.value.is_resolvable:
                continue
            if int(dut.train.step.value) == 4 and int(dut.train.phase.value) == 12:
                self.handle.write(f"{now:10.1f} edge upper {int(dut.train.upper_edge.value)} "
                                  f"split {loop.split.value.to_signed()} errors {int(dut.train.error_total.value)}\n")
            if int(loop.vote_valid.value):
                self.handle.write(f"{now:10.1f} vote pd1 {int(loop.pd1_ones.value)} pd2 {int(loop.pd2_ones.value)} "
                                  f"fresh {int(loop.stage1_fresh.value)}{int(loop.stage2_fresh.value)} "
                                  f"use {int(loop.use1.value)}{int(loop.use2.value)} "
                                  f"double {int(loop.double1.value)}\n")
            state = (int(loop.stage1_position.value), int(loop.dcdl_coarse.value), int(loop.dcdl_fine.value),
                     int(loop.stage2_base.value), int(loop.stage2_turn.value), int(loop.segment_coarse.value),
                     int(loop.segment_fine.value), int(loop.split.value), int(loop.stage2_below.value),
                     int(loop.last_level.value), int(dut.train.step.value), int(dut.train.phase.value))
            if state != last:
                self.handle.write(f"{now:10.1f} codes position {state[0]} dcdl {state[1]}/{state[2]} "
                                  f"base {state[3]} turn {state[4]} segments "
                                  + " ".join(f"{(state[5] >> (2 * k)) & 3}/{(state[6] >> (4 * k)) & 15}"
                                             for k in range(4)) + f" split {state[7]} below {state[8]} "
                                  f"last {state[9]} step {state[10]}/{state[11]}\n")
                last = state


def traced(name):
    case = getattr(test_logic, name).func

    async def body(dut):
        tracer = Tracer(dut, bench_folder() / f"{name}.trace")
        task = cocotb.start_soon(tracer.run())
        original = test_logic.Plant.errors

        group = {}

        def errors(self, dq, codes, even_s, odd_s):
            result = original(self, dq, codes, even_s, odd_s)
            group[dq] = result
            if dq == len(self.lane.skew_s) - 1:
                even = [values[0] * 1e12 for values in group.values()]
                odd = [values[1] * 1e12 for values in group.values()]
                tracer.handle.write(f"{cocotb.utils.get_sim_time('ns'):10.1f} sample even {min(even):+.1f} {max(even):+.1f} "
                                    f"odd {min(odd):+.1f} {max(odd):+.1f} vdd {self.conditions.vdd(self.now_ns()):.3f} "
                                    f"temp {self.conditions.temp(self.now_ns()):.1f}\n")
                group.clear()
            return result

        test_logic.Plant.errors = errors
        try:
            await case(dut)
        finally:
            test_logic.Plant.errors = original
            task.cancel()
            tracer.handle.close()

    body.__name__ = name
    body.__qualname__ = name
    return body


for _name in CASES:
    if os.environ.get("TRACE_CASE", _name) == _name:
        globals()[_name] = cocotb.test()(traced(_name))
