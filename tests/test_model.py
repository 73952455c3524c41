import numpy as np
import pytest

from lavmul.code import CODE_MAX, next_code
from lavmul.model import Controller, Decision, Oscillator, lock_run_length, simulate

PS = 1e-12
NS = 1e-9
T_REF = 20 * NS
STEP = 4 * PS

EARLY, LATE, OVERRUN = Decision.EARLY, Decision.LATE, Decision.OVERRUN


def oscillator_for(m, target):
    """Linear oscillator whose run matches the reference at run length `target` (a fraction avoids ties)."""
    return Oscillator.linear((T_REF - target * STEP) / m, STEP)


def start_at(length, m):
    code_prev = length // m
    code, n = next_code(length, code_prev, m)
    return dict(code=code, n=n, code_prev=code_prev)


# oscillator

def test_linear_periods():
    oscillator = Oscillator.linear([1000 * PS, 1400 * PS], [4 * PS, 5.6 * PS])
    assert oscillator.period(0, 100) == pytest.approx(1400 * PS)
    assert oscillator.period(0, 100, eps=1) == pytest.approx(1404 * PS)
    assert oscillator.period(1, 0) == pytest.approx(1400 * PS)
    assert oscillator.period(0, CODE_MAX, eps=1) == pytest.approx((1000 + 512 * 4) * PS)


def test_run_periods_known_run():
    oscillator = Oscillator.linear(1000 * PS, 4 * PS)
    periods = oscillator.run_periods(10, 0, 100, 0, 101, 2)
    expected = np.array([1400] * 2 + [1404] * 6 + [1408] * 2) * PS
    assert periods == pytest.approx(expected)
    assert periods.sum() == pytest.approx((10 * 1000 + 1010 * 4) * PS)


def test_run_periods_from_table():
    # each code one picosecond plus its own square, so a misplaced index shows
    codes = np.arange(CODE_MAX + 2)
    oscillator = Oscillator((1000 + codes + codes ** 2 / 1000) * PS)
    periods = oscillator.run_periods(8, 0, 300, 0, 301, 3)
    expected = [oscillator.table[0, 300]] * 2 + [oscillator.table[0, 301]] * 3 + [oscillator.table[0, 302]] * 3
    assert periods == pytest.approx(expected)


def test_cycles_one_and_two_keep_previous_band():
    oscillator = Oscillator.linear([1000 * PS, 1400 * PS], 4 * PS)
    periods = oscillator.run_periods(8, 1, 3, 0, 3, 0)
    assert periods[:2] == pytest.approx([1412 * PS] * 2)
    assert periods[2:] == pytest.approx([1012 * PS] * 6)


@pytest.mark.parametrize("table", [
    np.ones((1, CODE_MAX + 1)),
    np.ones((5, CODE_MAX + 2)),
    np.full((1, CODE_MAX + 2), np.nan),
    -np.ones((1, CODE_MAX + 2)),
])
def test_bad_table(table):
    with pytest.raises(ValueError):
        Oscillator(table)


@pytest.mark.parametrize("m", [8, 10, 12])
def test_lock_run_length(m):
    assert lock_run_length(oscillator_for(m, m * 250 + 3.5), m, T_REF) == m * 250 + 3
    assert lock_run_length(oscillator_for(m, m * 250 + 3.5), m, T_REF, offset=2 * STEP) == m * 250 + 1


def test_lock_run_length_out_of_range():
    with pytest.raises(ValueError, match="shortest"):
        lock_run_length(Oscillator.linear(3 * NS, STEP), 10, T_REF)
    with pytest.raises(ValueError, match="longest"):
        lock_run_length(Oscillator.linear(1 * NS, 0.1 * PS), 10, T_REF)


# controller rules

def feed(controller, decisions):
    flags = []
    for decision in decisions:
        controller.update(decision)
        flags.append(controller.lock)
    return flags


def test_lock_after_eight_alternating_decisions():
    controller = Controller(10, 0, 200)
    flags = feed(controller, [LATE] * 4 + [EARLY, LATE] * 4)
    # the last late of the run counts as the first of the eight
    assert flags.index(True) == 10
    assert flags[-1]


def test_seven_alternating_decisions_are_not_enough():
    controller = Controller(10, 0, 200)
    assert not any(feed(controller, [LATE, LATE] + [EARLY, LATE, EARLY, LATE, EARLY, LATE, LATE]))


def test_lock_drops_after_three_identical_decisions():
    controller = Controller(10, 0, 200)
    feed(controller, [EARLY, LATE] * 4)
    assert feed(controller, [LATE, LATE]) == [True, False]


def test_two_identical_decisions_keep_lock():
    controller = Controller(10, 0, 200)
    feed(controller, [EARLY, LATE] * 4)
    assert all(feed(controller, [LATE, EARLY, EARLY, LATE, LATE, EARLY]))


def test_decision_steps_run_length_by_one():
    controller = Controller(10, 0, 100, 2)
    assert controller.length == 1002
    feed(controller, [EARLY, EARLY])
    assert (controller.length, controller.code, controller.n) == (1004, 100, 4)
    feed(controller, [LATE] * 5)
    assert (controller.length, controller.code, controller.n) == (999, 99, 7)


def test_overrun_reads_late_and_drops_next_decision():
    controller = Controller(10, 0, 200)
    feed(controller, [EARLY, LATE] * 3 + [EARLY])
    length = controller.length
    assert controller.update(OVERRUN)
    assert controller.length == length - 1
    assert not controller.update(EARLY)
    assert controller.length == length - 1

    # alternation starts again from nothing
    assert not any(feed(controller, [EARLY, LATE] * 3 + [EARLY]))
    assert feed(controller, [LATE]) == [True]


def test_overrun_never_completes_an_alternation():
    controller = Controller(10, 0, 200)
    # seven alternating decisions, then an overrun where a late would be the eighth
    assert feed(controller, [EARLY, EARLY] + [LATE, EARLY] * 3 + [OVERRUN]) == [False] * 9


def test_overrun_counts_as_late_for_unlock():
    controller = Controller(10, 0, 200)
    feed(controller, [EARLY, LATE] * 4)
    assert feed(controller, [LATE, OVERRUN]) == [True, False]


def test_overrun_at_minimum_is_a_calibration_error():
    controller = Controller(12, 0, 0)
    controller.update(OVERRUN)
    assert controller.cal_error
    assert controller.cause == "reference too fast"


def test_code_saturates_at_both_ends():
    controller = Controller(10, 0, 0)
    feed(controller, [LATE] * 3)
    assert (controller.code, controller.n, controller.cal_error) == (0, 0, True)
    assert controller.cause == "code out of range"

    controller = Controller(10, 0, CODE_MAX, 7)
    feed(controller, [EARLY] * 3)
    assert (controller.code, controller.n, controller.cal_error) == (CODE_MAX, 7, True)


def test_bad_decision():
    with pytest.raises(ValueError):
        Controller(10, 0, 100).update(0)


# closed loop

@pytest.mark.parametrize("m", [8, 10, 12])
def test_decision_acts_on_the_run_at_the_same_edge(m):
    lock = m * 250 + 4
    oscillator = oscillator_for(m, lock + 0.5)
    trace = simulate(oscillator, m, T_REF, 40, 0, **start_at(lock + m, m))
    # every decision moves the very next run by one period step
    assert np.diff(trace.errors) == pytest.approx(trace.decisions[:-1] * STEP, abs=1e-3 * PS)


def lock_points(m):
    # every residue of n across two carries, each from one fine code above and below
    for residue in range(2 * m):
        for direction in (1, -1):
            yield residue, direction


@pytest.mark.parametrize("m", [8, 10, 12])
def test_locks_from_one_fine_code_away(m):
    for residue, direction in lock_points(m):
        lock = m * 250 + residue
        oscillator = oscillator_for(m, lock + 0.4)
        trace = simulate(oscillator, m, T_REF, 60, 0, **start_at(lock + direction * m, m))
        assert trace.lock_cycle is not None and trace.lock_cycle <= 30, (residue, direction)
        assert trace.locked
        assert set(trace.run_lengths[-10:]) == {lock, lock + 1}
        assert not trace.cal_error.any()


@pytest.mark.parametrize("m", [8, 10, 12])
def test_one_run_of_latency_never_locks(m):
    for residue, direction in lock_points(m):
        lock = m * 250 + residue
        oscillator = oscillator_for(m, lock + 0.4)
        trace = simulate(oscillator, m, T_REF, 200, 0, **start_at(lock + direction * m, m), latency=1)
        assert trace.lock_cycle is None, (residue, direction)


def test_latency_gives_runs_of_like_decisions():
    oscillator = oscillator_for(10, 2504.4)
    trace = simulate(oscillator, 10, T_REF, 100, 0, **start_at(2514, 10), latency=1)
    runs = np.split(trace.decisions[-40:], np.flatnonzero(np.diff(trace.decisions[-40:])) + 1)
    assert {len(run) for run in runs[1:-1]} <= {2, 3}


def test_bbpd_offset_moves_lock_point():
    oscillator = oscillator_for(10, 2504.5)
    trace = simulate(oscillator, 10, T_REF, 60, 0, **start_at(2504, 10), offset=2 * STEP)
    assert trace.locked
    assert set(trace.run_lengths[-10:]) == {2502, 2503}


def test_reference_too_fast_overruns_without_lock():
    # m = 12, runs of about 22 ns against a 10 ns reference
    oscillator = Oscillator.linear(1.8 * NS, STEP)
    trace = simulate(oscillator, 12, 10 * NS, 80, 0, 4)
    assert (trace.decisions == OVERRUN).sum() > 40
    assert np.all(np.isnan(trace.errors[trace.decisions == OVERRUN]))

    # the decision after each burst of overruns is the one that is dropped
    after = np.flatnonzero((trace.decisions[:-1] == OVERRUN) & (trace.decisions[1:] != OVERRUN)) + 1
    assert np.array_equal(np.flatnonzero(trace.ignored), after)

    assert trace.lock_cycle is None
    assert trace.cal_error[-1]
    assert trace.codes[-1] == 0


def test_reference_too_slow_saturates():
    oscillator = Oscillator.linear(1 * NS, 1 * PS)
    trace = simulate(oscillator, 10, T_REF, 100, 0, 505)
    assert trace.cal_error[-1] and not trace.cal_error[0]
    assert (trace.codes[-1], trace.ns[-1]) == (CODE_MAX, 7)
    assert trace.lock_cycle is None


def test_trace_lengths():
    trace = simulate(oscillator_for(8, 2003.5), 8, T_REF, 25, 0, 250)
    for column in (trace.decisions, trace.ignored, trace.errors, trace.bands, trace.codes, trace.ns,
                   trace.run_lengths, trace.lock, trace.cal_error):
        assert len(column) == 25
