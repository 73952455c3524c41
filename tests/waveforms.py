"""Waveforms with known edges for the measurement tests."""

import numpy as np


def square(time, rises, falls, vdd=1.2):
    """0/vdd levels with 20 ps linear edges at the given times."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return vdd * np.clip(level, 0, 1)
