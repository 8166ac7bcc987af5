# =============================================================================
# analog.py                    Model lane seen by the logic bench
# =============================================================================

from functools import lru_cache

import numpy as np

from rx.model import STEP_S, Codes as ModelCodes


class ModelAnalog:
    """The strobe path and slicers of rx.model's Plant at the codes on the pins.

    Levels and thresholds are at the preamp output. Instants are absolute,
    after the rising source edge of the strobe.
    """

    jitter_s = 2e-12

    def __init__(self, plant, cursors=8, vref_code=26):
        self.plant = plant
        self.vref_code = vref_code
        self.ui_s = plant.ui_s
        self.memory = cursors
        self.noise_v = plant.sigma_n_v
        self.trim_step_v = plant.trim_step_v
        self.eye_centre_s = lru_cache(maxsize=64)(self._eye_centre_s)

    def _eye_centre_s(self, vref_code):
        centre, width = self.plant.eye(vref_code)
        if not width > 0:
            return self.plant.eye(self.vref_code)[0]
        return centre

    def pd1_level(self, codes, offset_v, extra_s, vdd, temp):
        """PD1's decision, with extra_s of strobe path ahead of the line."""
        plant = self.plant
        instant = (plant.dqs_edge_s(ModelCodes(dcdl=codes.stage1), vdd, temp) + extra_s
                   + plant.clkbuf.at(vdd, temp) + plant.instant.at(vdd, temp))
        threshold = plant.gain * (offset_v + codes.trim_even[-1] * plant.trim_step_v)
        return int(plant.strobe_level(instant) > threshold)

    def pd2_level(self, segments, vdd, temp):
        plant = self.plant
        line = sum(plant.segment_delays(segments, vdd, temp))
        lead = 2 * self.ui_s - line + plant.pd2_instant.at(vdd, temp)
        return int(lead % (2 * self.ui_s) < self.ui_s + plant.duty_error_s)

    def instants(self, codes, vdd, temp):
        return self.plant.tap_instants(codes.stage1, codes.segments, vdd, temp)

    def taps(self, error_s):
        """h(t + k UI) for k = -1 (the next bit) up to memory - 2 (older bits)."""
        plant = self.plant
        index = int(round((self.eye_centre_s(self.vref_code) + error_s) / STEP_S))
        step = plant.samples_per_ui
        values = []
        for k in range(-1, self.memory - 1):
            at = index + k * step
            values.append(plant.h_pre[at] if 0 <= at < len(plant.h_pre) else 0.0)
        return np.array(values)

    def level_v(self, window, error_s):
        """Preamp output for bits (next, current, previous, ...) at the instant."""
        return float(np.dot(self.taps(error_s), window))

    def threshold_v(self, vref_code, offset_v):
        if vref_code is None:
            return self.plant.gain * offset_v
        return self.plant.threshold_v(vref_code, offset_v)
