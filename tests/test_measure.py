from pathlib import Path

import numpy as np
import pytest

from lavmul import measure
from lavmul.waves import read_wrdata

SAMPLE = Path(__file__).parent / "cases" / "wrdata_pulse.txt"

PS = 1e-12
NS = 1e-9
HIGH = 1.2


def clock(rises, falls, ramp=40 * PS, step=1 * PS, stop=None):
    """0 to 1.2 V clock whose 0.6 V crossings fall exactly at the given times, sampled every step."""
    corners = [(0.0, 0.0)]
    for moment, level in sorted([(t, HIGH) for t in rises] + [(t, 0.0) for t in falls]):
        corners += [(moment - ramp / 2, HIGH - level), (moment + ramp / 2, level)]
    stop = stop if stop is not None else corners[-1][0] + 1 * NS
    corners.append((stop, corners[-1][1]))
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, *zip(*corners))


def regular(period=2 * NS, duty=0.3, cycles=5, first=0.5 * NS):
    rises = first + period * np.arange(cycles)
    return rises, rises + duty * period


# edges

def test_edges_rise_and_fall_at_known_times():
    rises, falls = regular()
    time, value = clock(rises, falls)
    assert measure.edges(time, value, 0.6, "rise") == pytest.approx(rises, abs=1e-3 * PS)
    assert measure.edges(time, value, 0.6, "fall") == pytest.approx(falls, abs=1e-3 * PS)


def test_edges_interpolate_between_samples():
    time = np.array([0, 10, 20, 30]) * PS
    value = np.array([0.0, 0.2, 1.0, 1.2])
    assert measure.edges(time, value, 0.6, hysteresis=0.1)[0] == pytest.approx(15 * PS)
    assert measure.edges(time[::-1] * -1 + 30 * PS, value[::-1], 0.6, "fall")[0] == pytest.approx(15 * PS)


def test_edges_from_ngspice_sample():
    waves = read_wrdata(SAMPLE)
    rises = measure.edges(waves["time"], waves["v(clk)"], 0.6, "rise")
    falls = measure.edges(waves["time"], waves["v(clk)"], 0.6, "fall")
    assert rises == pytest.approx([125 * PS, 2125 * PS, 4125 * PS], abs=0.01 * PS)
    assert falls == pytest.approx([725 * PS, 2725 * PS], abs=0.01 * PS)


def ripple_ramp():
    # slow ramp through the threshold with a 30 mV, 50 GHz ripple on it
    time = np.arange(0, 2 * NS, 0.5 * PS)
    ramp = np.clip((time - 0.5 * NS) / NS * HIGH, 0, HIGH)
    return time, ramp + 0.03 * np.sin(2 * np.pi * 50e9 * time)


def test_hysteresis_counts_a_noisy_edge_once():
    time, value = ripple_ramp()
    found = measure.edges(time, value, 0.6, hysteresis=0.1)
    assert len(found) == 1
    # 0.57 V to 0.63 V on the bare ramp
    assert 0.975 * NS <= found[0] <= 1.025 * NS


def test_edge_time_is_last_threshold_crossing_in_band():
    # up through 0.6 V at 15 ps, back under it at 25 ps, up again at 45 ps, then clear of the band
    time = np.arange(7) * 10 * PS
    value = np.array([0.0, 0.5, 0.7, 0.5, 0.5, 0.7, 1.2])
    assert measure.edges(time, value, 0.6, hysteresis=0.4) == pytest.approx([45 * PS])


def test_without_hysteresis_noise_adds_edges():
    time, value = ripple_ramp()
    assert len(measure.edges(time, value, 0.6, hysteresis=0.0)) > 1


def test_starting_level_is_no_edge():
    time = np.arange(0, 100) * PS
    value = np.where(time < 50 * PS, HIGH, 0.0)
    with pytest.raises(ValueError, match="no rise edge"):
        measure.edges(time, value, 0.6)
    assert len(measure.edges(time, value, 0.6, "fall")) == 1


@pytest.mark.parametrize("time, value, message", [
    (np.arange(10.0), np.full(10, 0.2), "no rise edge"),
    (np.arange(10.0), np.r_[np.zeros(5), np.nan, np.ones(4)], "not finite"),
    (np.arange(10.0), np.zeros(9), "alike"),
    (np.r_[0.0, 2.0, 1.0, 3.0], np.r_[0.0, 0.0, 1.2, 1.2], "backwards"),
    (np.array([0.0]), np.array([0.0]), "fewer than two"),
])
def test_edges_bad_input(time, value, message):
    with pytest.raises(ValueError, match=message):
        measure.edges(time, value, 0.6)


def test_edges_bad_options():
    time, value = clock(*regular())
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        measure.edges(time, value, 0.6, "rising")
    with pytest.raises(ValueError, match="hysteresis"):
        measure.edges(time, value, 0.6, hysteresis=-0.1)


# periods and frequency

def test_periods_and_frequency():
    rises = np.array([0.0, 2.0, 4.1, 5.9]) * NS
    assert measure.periods(rises) == pytest.approx(np.array([2.0, 2.1, 1.8]) * NS)
    assert measure.frequency(rises) == pytest.approx(3 / (5.9 * NS))
    assert measure.frequency(rises, 1.9 * NS, 6 * NS) == pytest.approx(2 / (3.9 * NS))


def test_frequency_of_a_clock():
    time, value = clock(*regular(period=2 * NS, cycles=20))
    assert measure.frequency(measure.edges(time, value, 0.6)) == pytest.approx(500e6, rel=1e-9)


@pytest.mark.parametrize("edges", [[1.0], [], [1.0, 3.0, 2.0], [1.0, 1.0], [1.0, np.nan]])
def test_periods_bad_edges(edges):
    with pytest.raises(ValueError):
        measure.periods(np.array(edges) * NS)


def test_frequency_window_outside_edges():
    rises = np.arange(10) * 2 * NS
    with pytest.raises(ValueError, match="in the window"):
        measure.frequency(rises, 30 * NS, 40 * NS)
    with pytest.raises(ValueError, match="empty"):
        measure.frequency(rises, 10 * NS, 5 * NS)


# peak-to-peak period

def edges_of(spans, first=1 * NS):
    return first + np.concatenate(([0.0], np.cumsum(spans)))


@pytest.mark.parametrize("spans", [
    [2.05, 2.0, 1.97, 2.0, 2.0],
    [1.97, 2.0, 2.05, 2.0, 2.0],
    [2.0, 2.0, 2.0, 1.97, 2.05],
    [2.0, 2.0, 2.0, 2.05, 1.97],
])
def test_period_pp_long_and_short_in_any_order(spans):
    assert measure.period_pp(edges_of(np.array(spans) * NS)) == pytest.approx(80 * PS)


def test_period_pp_only_inside_window():
    spans = np.array([2.3, 2.0, 2.01, 2.0, 1.6]) * NS
    rises = edges_of(spans)
    assert measure.period_pp(rises) == pytest.approx(700 * PS)
    assert measure.period_pp(rises, rises[1], rises[4]) == pytest.approx(10 * PS)


def test_period_pp_needs_two_periods():
    rises = edges_of(np.full(5, 2 * NS))
    with pytest.raises(ValueError):
        measure.period_pp(rises[:2])
    with pytest.raises(ValueError, match="in the window"):
        measure.period_pp(rises, rises[-1] + 1 * NS, rises[-1] + 10 * NS)


# duty cycle

def test_duty_30_percent_reads_30():
    rises, falls = regular(duty=0.3, cycles=6)
    time, value = clock(rises, falls)
    found = measure.duty_cycle(measure.edges(time, value, 0.6, "rise"), measure.edges(time, value, 0.6, "fall"))
    assert found == pytest.approx(0.3, abs=1e-6)


def test_duty_per_cycle():
    rises = np.array([0.0, 2.0, 4.0, 6.0]) * NS
    falls = np.array([0.6, 3.2, 5.0]) * NS
    assert measure.duty_cycles(rises, falls) == pytest.approx([0.3, 0.6, 0.5])
    assert measure.duty_cycle(rises, falls) == pytest.approx(1.4 / 3)


def test_duty_ignores_falls_outside_whole_cycles():
    rises = np.array([1.0, 3.0, 5.0]) * NS
    falls = np.array([0.5, 1.5, 3.5, 5.5]) * NS
    assert measure.duty_cycles(rises, falls) == pytest.approx([0.25, 0.25])


def test_duty_from_ngspice_sample():
    waves = read_wrdata(SAMPLE)
    rises = measure.edges(waves["time"], waves["v(clk)"], 0.6, "rise")
    falls = measure.edges(waves["time"], waves["v(clk)"], 0.6, "fall")
    assert measure.duty_cycles(rises, falls) == pytest.approx([0.3, 0.3], abs=1e-5)


@pytest.mark.parametrize("falls, message", [
    ([0.6, 4.6], "0 falling edges"),
    ([0.6, 2.5, 2.7, 4.6], "2 falling edges"),
    ([], "0 falling edges"),
])
def test_duty_lost_or_extra_edge(falls, message):
    rises = np.array([0.0, 2.0, 4.0]) * NS
    with pytest.raises(ValueError, match=message):
        measure.duty_cycles(rises, np.array(falls) * NS)


def test_duty_needs_a_whole_cycle():
    with pytest.raises(ValueError):
        measure.duty_cycles(np.array([1.0]) * NS, np.array([1.5]) * NS)


# cycle counts

def test_cycle_counts_per_run():
    output = np.concatenate([0.3 * NS + 2 * NS * np.arange(10),
                             20.3 * NS + 2.2 * NS * np.arange(9),
                             40.3 * NS + 1.8 * NS * np.arange(11)])
    markers = np.array([0.0, 20.0, 40.0, 60.0]) * NS
    assert measure.cycle_counts(output, markers).tolist() == [10, 9, 11]


def test_cycle_count_edge_on_marker_belongs_to_later_run():
    assert measure.cycle_counts(np.array([1.0, 2.0, 3.0]), np.array([0.0, 2.0, 4.0])).tolist() == [1, 2]


def test_cycle_counts_bad_input():
    with pytest.raises(ValueError):
        measure.cycle_counts(np.array([]), np.array([0.0, 1.0]))
    with pytest.raises(ValueError):
        measure.cycle_counts(np.array([0.5]), np.array([0.0]))


def test_edges_before():
    reference = np.arange(40) * 20 * NS
    assert measure.edges_before(reference, 300.3 * NS) == 16
    assert measure.edges_before(reference, 300 * NS) == 15
    with pytest.raises(ValueError):
        measure.edges_before(reference, np.nan)


# lock flag

def flag(rise=None, fall=None, stop=1000 * NS):
    time = np.arange(0, stop, 0.1 * NS)
    up = np.zeros_like(time)
    if rise is not None:
        up = np.interp(time, [rise - 0.05 * NS, rise + 0.05 * NS], [0, HIGH])
    if fall is not None:
        up = up * np.interp(time, [fall - 0.05 * NS, fall + 0.05 * NS], [1, 0])
    return time, up


def test_lock_rises_and_holds():
    found = measure.lock_flag(*flag(rise=412.3 * NS))
    assert found.time == pytest.approx(412.3 * NS, abs=1e-3 * NS)
    assert found.held


def test_lock_rises_and_drops():
    found = measure.lock_flag(*flag(rise=412.3 * NS, fall=800 * NS))
    assert found.time == pytest.approx(412.3 * NS, abs=1e-3 * NS)
    assert not found.held


def test_lock_drops_and_returns():
    time, up = flag(rise=412.3 * NS)
    up[(time > 600 * NS) & (time < 650 * NS)] = 0.0
    found = measure.lock_flag(time, up)
    assert found.time == pytest.approx(412.3 * NS, abs=1e-3 * NS)
    assert not found.held


def test_lock_never_rises():
    assert measure.lock_flag(*flag()) == measure.Lock(None, False)


def test_lock_up_from_first_sample():
    time = np.arange(10.0) * NS
    found = measure.lock_flag(time, np.full(10, HIGH))
    assert found == measure.Lock(0.0, True)


def test_lock_bad_input():
    time, up = flag(rise=100 * NS)
    up[50] = np.nan
    with pytest.raises(ValueError):
        measure.lock_flag(time, up)


# supply power

def test_power_constant_supply():
    time = np.linspace(0, 100 * NS, 1001)
    current = np.full_like(time, -2.5e-3)
    assert measure.average_power(time, current, 1.2, 10 * NS, 90 * NS) == pytest.approx(3e-3)


def test_power_pulsed_current():
    # 10 mA for 30 % of every 2 ns cycle over 1 mA, sampled finely with steep steps
    time, shape = clock(*regular(period=2 * NS, duty=0.3, cycles=50, first=0.0), ramp=2 * PS, step=0.5 * PS)
    current = -(1e-3 + 9e-3 * shape / HIGH)
    voltage = np.full_like(time, 1.2)
    found = measure.average_power(time, current, voltage, 10 * NS, 90 * NS)
    assert found == pytest.approx(1.2 * (1e-3 + 0.3 * 9e-3), rel=1e-4)


def test_power_window_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    current = -np.array([0.0, 1.0, 1.0, 0.0]) * 1e-3
    # the window edges sit half a step inside the ramps
    assert measure.average_power(time, current, 1.0, 0.5 * NS, 2.5 * NS) == pytest.approx(0.875e-3)


def test_power_from_ngspice_sample():
    waves = read_wrdata(SAMPLE)
    assert measure.average_power(waves["time"], waves["i(vdd)"], 1.2, 1 * NS, 4 * NS) == pytest.approx(0.72e-3)


@pytest.mark.parametrize("start, stop, message", [
    (-1 * NS, 50 * NS, "outside the data"),
    (50 * NS, 101 * NS, "outside the data"),
    (60 * NS, 50 * NS, "empty"),
    (50 * NS, np.nan, "empty"),
])
def test_power_bad_window(start, stop, message):
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError, match=message):
        measure.average_power(time, np.full_like(time, -1e-3), 1.2, start, stop)


def test_power_wrong_sign_raises():
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(ValueError, match="absorbs"):
        measure.average_power(time, np.full_like(time, 1e-3), 1.2, 0, 100 * NS)


def test_power_garbled_input():
    time = np.linspace(0, 100 * NS, 101)
    current = np.full_like(time, -1e-3)
    current[7] = np.nan
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.2, 0, 100 * NS)
    with pytest.raises(ValueError):
        measure.average_power(time, np.full_like(time, -1e-3), np.full(50, 1.2), 0, 100 * NS)


def test_run_end_picks_the_j_edge_nearest_the_next_reference_edge():
    run_end = measure.run_end
    ns, ps = 1e-9, 1e-12
    # a run from 10 ns to 30 ns: J edges every 2.5 ns, the mth 4 ps early, then the next run's first J
    rises = list(10 * ns + np.arange(1, 8) * 2.5 * ns) + [30 * ns - 4 * ps, 32.5 * ns]
    assert run_end(rises, 10 * ns, 30 * ns, 20 * ns) == pytest.approx(30 * ns - 4 * ps, abs=1e-16)
    # the same run 6 ps late: the late edge is nearer than the next run's first
    rises = list(10 * ns + np.arange(1, 8) * 2.5 * ns) + [30 * ns + 6 * ps, 32.5 * ns + 6 * ps]
    assert run_end(rises, 10 * ns, 30 * ns, 20 * ns) == pytest.approx(30 * ns + 6 * ps, abs=1e-16)
    # J edges only in the run's first half, or after its window: none ends it
    assert run_end([11 * ns, 19 * ns], 10 * ns, 30 * ns, 20 * ns) is None
    assert run_end([41 * ns], 10 * ns, 30 * ns, 20 * ns) is None
    assert run_end([], 10 * ns, 30 * ns, 20 * ns) is None
