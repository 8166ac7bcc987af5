# =============================================================================
# waveforms.py                 Trapezoid pulse trains for bench tests
# =============================================================================

import numpy as np


def pulses(rises, width, stop, vdd=1.2, step=1e-12, edge=40e-12):
    """Time axis and a train of pulses from 0 to vdd, each crossing vdd/2 at its rise and fall."""
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for rise in rises:
        volts = np.maximum(volts, np.clip((time - rise) / edge + 0.5, 0, 1) * np.clip((rise + width - time) / edge + 0.5, 0, 1))
    return time, volts * vdd
