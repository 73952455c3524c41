"""Known-answer cases for the figures that the tuning, duty and loop benches compute from waveforms."""

import numpy as np
import pytest

from lavmul import loop
from lavmul.oscdeck import Edges, idle_times, pulse_widths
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


def test_idle_times_known_answer():
    falls = np.array([1.3, 3.4, 5.2]) * 1e-9
    rises = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-9
    assert idle_times(falls, rises) == pytest.approx(np.array([0.7, 0.6, 0.8]) * 1e-9)
    assert idle_times(falls[:2], rises[:3]) == pytest.approx(np.array([0.7, 0.6]) * 1e-9)


def test_idle_times_need_a_later_input():
    with pytest.raises(ValueError):
        idle_times([5e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        idle_times([1e-9], [])


def test_pulse_widths_known_answer():
    rises = np.array([1.0, 3.0, 5.0]) * 1e-9
    falls = np.array([1.2, 3.25, 5.1]) * 1e-9
    assert pulse_widths(rises, falls) == pytest.approx(np.array([0.2, 0.25, 0.1]) * 1e-9)
    assert pulse_widths(rises, falls[1:]) == pytest.approx(np.array([0.25, 0.1]) * 1e-9)
    with pytest.raises(ValueError):
        pulse_widths(rises, [])


def test_edges_pulses_and_idle():
    data, rises = oscillator_waves()
    data["b"] = square(data["time"], rises + 0.5e-9, rises + 0.7e-9)
    data["j"] = square(data["time"], rises[1:] - 0.12e-9, rises[1:] - 0.02e-9)
    edges = Edges(rises[1:5] + 30e-12, rises[1:4] + 30e-12 + 0.9e-9, data, VDD, 2)
    assert edges.pulses.max() == pytest.approx(0.2e-9, abs=0.5e-12)
    assert edges.pulses.min() == pytest.approx(0.1e-9, abs=0.5e-12)
    # line 1: a rises 2 ns after b fell 0.7 ns past it; line 2: b rises 0.52 ns after j falls
    assert edges.idle == pytest.approx(0.52e-9, abs=0.5e-12)


# Loop

def test_lock_figures_known_cycle():
    time = np.arange(0, 202e-9, 10e-12)
    refs = 2e-9 + 20e-9 * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10e-9), "lock": square(time, [95e-9], [])}
    # edges at 2, 22, ..., 82 ns come before the flag: five of them
    assert loop.lock_figures(data, VDD) == (1, 5)


def test_lock_figures_flag_that_drops_is_not_locked():
    time = np.arange(0, 202e-9, 10e-12)
    refs = 2e-9 + 20e-9 * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10e-9), "lock": square(time, [95e-9], [150e-9])}
    assert loop.lock_figures(data, VDD)[0] == 0


def test_lock_figures_never_up():
    time = np.arange(0, 202e-9, 10e-12)
    refs = 2e-9 + 20e-9 * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10e-9), "lock": np.zeros_like(time)}
    assert loop.lock_figures(data, VDD) == (0, 10)


def core_waves(j_offsets, early, counts=None, period=2e-9, current=-5e-3):
    """Runs of m cycles from reference edges 20 ns apart; the m-th J of run k lands j_offsets[k] from edge k+1."""
    m = loop.M
    refs = 2e-9 + loop.REFERENCE_S * np.arange(len(j_offsets) + 1)
    time = np.arange(0, refs[-1] + 3e-9, 2e-12)
    rises, j_rises, clocks = [], [], refs + 0.3e-9
    for run, start in enumerate(refs[:-1]):
        cycles = m if counts is None else counts[run]
        last = refs[run + 1] + j_offsets[run]
        step = (last - start) / m
        rises += list(start + 0.1e-9 + step * np.arange(cycles))
        j_rises += list(start + step * np.arange(1, m)) + [last]
    rises = np.array(rises + [refs[-1] + 0.1e-9])
    early_level = np.zeros_like(time)
    for clock, decision in zip(clocks[1:], early):
        early_level[time >= clock + 0.1e-9] = VDD * decision
    return {"time": time,
            "ckref": square(time, refs, refs + 10e-9),
            "a": square(time, rises, rises + 0.8e-9),
            "j": square(time, j_rises, np.array(j_rises) + 0.8e-9),
            "sel_ref": np.zeros_like(time),
            "early": early_level,
            "clk_ctl": square(time, clocks, clocks + 10e-9),
            "ckout": square(time, rises, rises + 0.8e-9),
            "i(vdd)": np.full_like(time, current)}


def test_run_figures_right_signs_and_counts():
    offsets = [-3e-12, 4e-12, -2e-12, 5e-12]
    figures = loop.run_figures(core_waves(offsets, [1, 0, 1, 0]), VDD)
    assert figures["sign_errors"] == 0
    assert figures["decisions"] == 4
    assert figures["decision_changes"] == 3
    assert figures["count_errors"] == 0
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_run_figures_swapped_sign_is_counted():
    offsets = [-3e-12, 4e-12, -2e-12, 5e-12]
    figures = loop.run_figures(core_waves(offsets, [0, 1, 1, 0]), VDD)
    assert figures["sign_errors"] == 2
    assert figures["decision_changes"] == 2


def test_run_figures_wrong_count():
    offsets = [-3e-12, 4e-12, -2e-12, 5e-12]
    figures = loop.run_figures(core_waves(offsets, [1, 0, 1, 0], counts=[10, 9, 10, 10]), VDD)
    assert figures["count_errors"] == 1


def test_run_figures_period_spread():
    # In a run whose J lands off ps late, nine cycles last 2 ns + off/10 and the last one, which the next
    # reference edge ends, 2 ns - 9 off/10. Longest: 2 ns + 2.7 ps (off = -3 ps); shortest 2 ns - 4.5 ps.
    offsets = [-3e-12, 4e-12, -2e-12, 5e-12]
    figures = loop.run_figures(core_waves(offsets, [1, 0, 1, 0]), VDD)
    assert figures["period_pp_ps"] == pytest.approx(7.2, abs=0.1)


def test_run_figures_positive_current_fails():
    offsets = [-3e-12, 4e-12]
    with pytest.raises(ValueError):
        loop.run_figures(core_waves(offsets, [1, 0], current=5e-3), VDD)


def test_run_figures_missing_j_is_a_sign_error():
    offsets = [-3e-12, 4e-12, -2e-12, 5e-12]
    data = core_waves(offsets, [1, 0, 1, 0])
    # take away the m-th J of the second run
    time = data["time"]
    gone = (time > 2e-9 + 2 * loop.REFERENCE_S - 0.5e-9) & (time < 2e-9 + 2 * loop.REFERENCE_S + 1e-9)
    data["j"][gone] = 0
    figures = loop.run_figures(data, VDD)
    assert figures["sign_errors"] == 1
    assert figures["decisions"] == 4
