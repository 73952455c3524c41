"""Known-answer cases for the figures that the tuning and duty benches compute from waveforms."""

import numpy as np
import pytest

from lavmul.oscdeck import Edges
from lavmul.tuning import band_overlap_pct

VDD = 1.2
STEP = 1e-12


def square(time, rises, falls):
    """0/VDD levels with 20 ps linear edges at the given times."""
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 20e-12 + 0.5, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / 20e-12 + 0.5, 0, 1)
    return VDD * np.clip(level, 0, 1)


# Tuning

def test_overlap_known_answer():
    # band 1's top (520) lies 4 % above band 0's bottom (500)
    assert band_overlap_pct([(900, 500), (520, 300)]) == pytest.approx(4.0)


def test_overlap_picks_the_smallest_in_either_order():
    wide, narrow = [(900, 500), (600, 300)], [(300, 200), (210, 100)]
    first = band_overlap_pct([(900, 500), (600, 300), (310, 200), (205, 100)])
    second = band_overlap_pct([(900, 500), (510, 300), (400, 200), (300, 100)])
    assert first == pytest.approx(2.5)
    assert second == pytest.approx(2.0)
    assert band_overlap_pct(wide) == pytest.approx(20.0)
    assert band_overlap_pct(narrow) == pytest.approx(5.0)


def test_overlap_gap_is_negative():
    assert band_overlap_pct([(900, 500), (450, 300)]) == pytest.approx(-10.0)


def test_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        band_overlap_pct([(900, 500)])


# Oscillator edges

def oscillator_waves(period=2e-9, high=0.9e-9, start=1e-9, cycles=6, ref_to_a=150e-12, j_to_a=120e-12):
    time = np.arange(0, start + (cycles + 1) * period, STEP)
    rises = start + ref_to_a + period * np.arange(cycles)
    data = {"time": time,
            "ckref": square(time, [start], []),
            "a": square(time, rises, rises + high),
            "j": square(time, rises[1:] - j_to_a, rises[1:] - j_to_a + high),
            "ckout": square(time, rises + 30e-12, rises + 30e-12 + high)}
    return data, rises


def test_edges_known_delays_and_duty():
    data, rises = oscillator_waves()
    edges = Edges(rises[2:5] + 30e-12, rises[2:4] + 30e-12 + 0.9e-9, data, VDD, 2)
    assert edges.period == pytest.approx(2e-9, abs=0.1e-12)
    assert edges.duty == pytest.approx(0.45, abs=1e-4)
    assert edges.reference_to_a == pytest.approx(150e-12, abs=0.5e-12)
    assert edges.j_to_a == pytest.approx(120e-12, abs=0.5e-12)


def test_edges_without_j_fail():
    data, rises = oscillator_waves()
    data["j"] = np.zeros_like(data["time"])
    edges = Edges(rises[2:5], rises[2:4] + 0.9e-9, data, VDD, 2)
    with pytest.raises(Exception):
        edges.j_to_a
