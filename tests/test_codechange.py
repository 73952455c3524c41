"""Known-answer cases for the code-change bench and the oscillator deck's code sources."""

import math

import numpy as np
import pytest

from lavmul.codechange import bad_instants, delays, edges_per_cycle, margin
from lavmul.oscdeck import Setting, code_source, segments

NS = 1e-9


# Output edges per input cycle

def test_one_edge_a_cycle():
    inputs = np.array([0, 2, 4, 6]) * NS
    outputs = inputs + 0.7 * NS
    assert list(edges_per_cycle(inputs, outputs)) == [1, 1, 1, 1]


def test_extra_and_missing_edges_are_counted_where_they_fall():
    inputs = np.array([0, 2, 4, 6]) * NS
    outputs = np.array([0.7, 1.1, 4.7, 6.7]) * NS
    assert list(edges_per_cycle(inputs, outputs)) == [2, 0, 1, 1]


def test_edge_after_the_last_input_counts_within_one_period():
    inputs = np.array([0, 2, 4]) * NS
    outputs = np.array([0.5, 2.5, 4.5, 5.9, 6.1]) * NS
    assert list(edges_per_cycle(inputs, outputs)) == [1, 1, 2]


def test_delays_known_values_and_a_gap():
    inputs = np.array([0, 2, 4]) * NS
    outputs = np.array([0.3, 4.9]) * NS
    found = delays(inputs, outputs)
    assert found[0] == pytest.approx(0.3 * NS)
    assert math.isnan(found[1])
    assert found[2] == pytest.approx(0.9 * NS)


@pytest.mark.parametrize("inputs", [[1.0], [2.0, 1.0], [[0.0, 1.0]]])
def test_edges_per_cycle_bad_inputs(inputs):
    with pytest.raises(ValueError):
        edges_per_cycle(inputs, [0.5])


# Margin of the used phases

def test_margin_to_the_nearest_failing_phase_on_either_side():
    phases = np.arange(0, 400, 20)
    failing = (phases == 20) | (phases == 300)
    assert margin(phases, failing, (100, 100)) == pytest.approx(80)
    assert margin(phases, failing, (120, 230)) == pytest.approx(70)


def test_margin_picks_the_closer_side_in_either_order():
    phases = np.arange(0, 400, 20)
    early = (phases == 60)
    late = (phases == 160)
    assert margin(phases, early | late, (100, 100)) == pytest.approx(40)
    assert margin(phases, (phases == 40) | (phases == 120), (100, 100)) == pytest.approx(20)


def test_margin_without_failures_is_infinite_and_inside_is_zero():
    phases = np.arange(0, 400, 20)
    assert margin(phases, np.zeros(phases.size, bool), (100, 100)) == math.inf
    assert margin(phases, phases == 140, (120, 230)) == 0


@pytest.mark.parametrize("phases, failing, used", [([0, 20], [True], (0, 0)), ([], [], (0, 0)),
                                                    ([0, 20], [False, True], (50, 10))])
def test_margin_bad_inputs(phases, failing, used):
    with pytest.raises(ValueError):
        margin(phases, failing, used)


# Failing instants near the used ones

def test_bad_instants_count_only_within_the_spare():
    phases = np.arange(-200, 600, 20)
    failing = np.isin(phases, [40, 60, 140, 300])
    assert bad_instants(phases, failing, (100, 100)) == 2
    assert bad_instants(phases, failing, (120, 230)) == 1
    assert bad_instants(phases, failing, (100, 100), spare=0) == 0


def test_bad_instants_in_either_order_of_the_failures():
    phases = np.arange(0, 400, 20)
    assert bad_instants(phases, phases == 40, (100, 100)) == 0
    assert bad_instants(phases, phases == 60, (100, 100)) == 1
    assert bad_instants(phases, phases == 140, (100, 100)) == 1
    assert bad_instants(phases, phases == 160, (100, 100)) == 0


@pytest.mark.parametrize("phases, failing, used", [([0, 20], [True], (0, 0)), ([], [], (0, 0)),
                                                    (np.arange(0, 400, 20), np.zeros(20, bool), (50, 10)),
                                                    ([0, 20, 40], [False] * 3, (100, 100))])
def test_bad_instants_bad_inputs(phases, failing, used):
    with pytest.raises(ValueError):
        bad_instants(phases, failing, used)


# Code sources of the oscillator deck

def test_code_source_switches_only_where_the_bit_changes():
    source = code_source([(0.0, 1), (5.0, 1), (9.0, 0)])
    assert source == "pwl(0 {vdd} 9.000n {vdd} 9.030n 0)"
    assert code_source([(0.0, 0), (3.0, 0)]) == "dc 0"


def test_segments_follow_the_period_guess():
    starts, stop = segments([Setting(0, 0), Setting(3, 460)], cycles=2, settle=2)
    assert starts[0] < starts[1] < stop
    # the second segment holds 5.5 of its own periods and one of the first code's
    slow, fast = 1.5 * (0.95 + 460 * 0.0037 * 1.42 ** 3), 1.5 * 0.95
    assert starts[1] - starts[0] == pytest.approx(5.5 * fast)
    assert stop - starts[1] == pytest.approx(5.5 * slow + fast)
    starts, stop = segments([Setting(3, 460), Setting(0, 0)], cycles=2, settle=2)
    assert stop - starts[1] == pytest.approx(5.5 * fast + slow)
