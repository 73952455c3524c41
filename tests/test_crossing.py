"""Known-answer cases for the crossing decks' measurements."""

from pathlib import Path

import numpy as np
import pytest

from lavmul import crossing, waves
from lavmul.blocks import MeasurementError
from lavmul.crossing import Group, Run, Transition

PS = 1e-12
NS = 1e-9
M = crossing.M
CASES = Path(__file__).parent / "cases"

# carry from selg 13 to 14 in band 1
GROUP = Group("carry", 1, 13)
A = GROUP.carry


def table(code_step=4 * PS, eps_step=4 * PS, selg=13):
    """Steady period at every (code, eps): 1000 ps plus 4 ps a code, with the given steps at the carry of selg."""
    a = 16 * selg + 15
    periods = {}
    for code in range(512):
        period = 1000 * PS + 4 * PS * code + (code_step - 4 * PS) * (code > a)
        periods[(code, 0)] = period
        periods[(code, 1)] = period + 4 * PS
    periods[(a, 1)] = periods[(a, 0)] + eps_step
    return periods


def edges_of(runs, steady, third=None, m=M, ref_to_a=150 * PS, start=11 * NS, idle=0.3 * NS):
    """Reference and a edges of runs on a steady table, with `third` {run: ps} added to cycle 3."""
    third = third or {}
    refs, rises, time = [], [], start
    for k, cycles in enumerate(crossing.cycle_settings(runs, m)):
        periods = [steady[setting] for setting in cycles]
        periods[2] += third.get(k, 0.0)
        refs.append(time)
        rises += list(time + ref_to_a + np.concatenate(([0.0], np.cumsum(periods[:-1]))))
        time += ref_to_a + sum(periods) + idle
    return np.array(refs), np.array(rises)


def measured(runs, steady, third=None):
    periods = crossing.run_periods(*edges_of(runs, steady, third), len(runs))
    return periods, crossing.transitions(periods, runs)


def by_kind(found):
    return {item.kind: item.error for item in found if item.kind != "none"}


# What each cycle runs on

def test_group_runs_and_cycle_settings():
    runs = GROUP.runs()
    assert [run.code for run in runs] == [208, 208, A, A, A + 1, A + 1, A, A]
    settings = crossing.cycle_settings(runs)
    # cycles 1 and 2 on the register before, the rest on the run's own
    assert settings[4] == [(A, 0)] * 2 + [(A + 1, 0)] * 6
    # eps12 of run 6 gives cycles 1 and 2 of run 7 eps, and n = 6 the rest
    assert settings[7] == [(A, 1)] * 8
    assert settings[0] == [(208, 0)] * 8


def test_transition_kinds():
    kind = crossing.transition_kind
    assert kind(Run(223), Run(224)) == "carry_up"
    assert kind(Run(224), Run(223)) == "carry_down"
    assert kind(Run(127), Run(128)) == "row_up"
    assert kind(Run(128), Run(127)) == "row_down"
    assert kind(Run(15), Run(16)) == "carry_up"
    assert kind(Run(223), Run(223)) == "none"
    assert kind(Run(223, eps12=1), Run(223, n=M - 2)) == "none"
    assert kind(Run(208), Run(223)) == "other"
    assert kind(Run(220), Run(221)) == "other"
    assert kind(Run(223, eps12=1), Run(224)) == "other"
    assert kind(Run(223), Run(223, n=M - 2)) == "other"


def test_groups_pick_the_plain_carry_nearest_the_lock_code():
    assert [(group.name, group.selg) for group in crossing.groups(2, 224)] == [("carry", 13), ("row", 7), ("low", 0)]
    # 127/128 is the row group and 15/16 the low group, so the carry group steps past them
    assert crossing.groups(1, 130)[0].selg == 8
    assert crossing.groups(1, 20)[0].selg == 1
    # 231 lies 7.5 codes above the carry 223/224 and 8.5 below 239/240, and 232 the other way round
    assert crossing.groups(1, 231)[0].selg == 13
    assert crossing.groups(1, 232)[0].selg == 14
    # 255/256 is a row boundary
    assert crossing.groups(1, 250)[0].selg == 14


# First-cycle errors

def test_short_first_cycle_after_a_step_up_is_against_the_sense():
    periods, found = measured(GROUP.runs(), table(), {4: -3 * PS, 6: -2 * PS})
    errors = by_kind(found)
    assert errors["carry_up"] == pytest.approx(-3 * PS, abs=1e-16)
    assert errors["carry_down"] == pytest.approx(-2 * PS, abs=1e-16)
    against, with_, floor = crossing.sense_figures(found)
    assert against == pytest.approx(3 * PS, abs=1e-16)
    assert with_ == pytest.approx(2 * PS, abs=1e-16)
    assert floor == pytest.approx(0, abs=1e-16)


def test_long_first_cycle_after_a_step_down_is_against_the_sense():
    _, found = measured(GROUP.runs(), table(), {4: 2 * PS, 6: 3 * PS})
    against, with_, _ = crossing.sense_figures(found)
    assert against == pytest.approx(3 * PS, abs=1e-16)
    assert with_ == pytest.approx(2 * PS, abs=1e-16)


def test_errors_in_the_sense_read_zero_against():
    _, found = measured(GROUP.runs(), table(), {4: 3 * PS, 6: -3 * PS})
    against, with_, _ = crossing.sense_figures(found)
    assert against == 0
    assert with_ == pytest.approx(3 * PS, abs=1e-16)


def test_row_group_reads_row_steps():
    group = Group("row", 1, 7)
    _, found = measured(group.runs(), table(selg=7), {4: -5 * PS, 6: 1 * PS})
    assert by_kind(found) == pytest.approx({"row_up": -5 * PS, "row_down": 1 * PS, "other": 0.0}, abs=1e-16)


@pytest.mark.parametrize("first, second", [(1 * PS, 4 * PS), (4 * PS, 1 * PS)])
def test_worst_against_in_both_orders(first, second):
    found = [Transition(4, "carry_up", -first), Transition(5, "none", 0.1 * PS), Transition(6, "row_down", second),
             Transition(7, "carry_down", -0.5 * PS)]
    against, with_, floor = crossing.sense_figures(found)
    assert against == pytest.approx(4 * PS)
    assert with_ == pytest.approx(0.5 * PS)
    assert floor == pytest.approx(0.1 * PS)


@pytest.mark.parametrize("first, second", [(7 * PS, 2 * PS), (2 * PS, 7 * PS)])
def test_worst_with_in_both_orders(first, second):
    found = [Transition(4, "row_up", first), Transition(5, "none", 0.0), Transition(6, "carry_down", -second)]
    assert crossing.sense_figures(found)[1] == pytest.approx(7 * PS)


@pytest.mark.parametrize("first, second", [(0.2 * PS, -0.7 * PS), (-0.7 * PS, 0.2 * PS)])
def test_no_change_transitions_give_the_floor(first, second):
    # runs 3 (a to a) and 5 (b to b) change nothing
    periods, found = measured(GROUP.runs(), table(), {3: first, 5: second})
    assert {item.run for item in found if item.kind == "none"} == {1, 3, 5, 7}
    floor = crossing.sense_figures(found)[2]
    # the steady mean at each code moves by nothing, since cycle 3 is not a steady cycle
    assert floor == pytest.approx(0.7 * PS, abs=1e-16)


def test_figures_need_a_crossing_and_a_floor():
    with pytest.raises(MeasurementError):
        crossing.sense_figures([Transition(3, "none", 0.0)])
    with pytest.raises(MeasurementError):
        crossing.sense_figures([Transition(4, "carry_up", 0.0)])


# Carry steps

def test_carry_step_of_twice_the_mean_is_one_lsb_off():
    periods, _ = measured(GROUP.runs(), table(code_step=8 * PS, eps_step=2 * PS))
    steady = crossing.steady_periods(periods, GROUP.runs())
    steps = crossing.carry_steps(steady, GROUP.selg)
    assert steps.mean == pytest.approx(4 * PS, abs=1e-16)
    assert steps.code_lsb == pytest.approx(2.0)
    assert steps.eps_lsb == pytest.approx(0.5)
    assert crossing.carry_step_figure([steps]) == pytest.approx(1.0)


def test_falling_carry_step():
    periods, _ = measured(GROUP.runs(), table(code_step=-4 * PS))
    steps = crossing.carry_steps(crossing.steady_periods(periods, GROUP.runs()), GROUP.selg)
    assert steps.code_lsb == pytest.approx(-1.0)
    assert crossing.carry_step_figure([steps]) == pytest.approx(2.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_carry_step_in_both_orders(order):
    small = crossing.CarrySteps(4 * PS, 4.4 * PS, 3.0 * PS)
    large = crossing.CarrySteps(4 * PS, 1.2 * PS, 4.0 * PS)
    assert crossing.carry_step_figure([small, large][::order]) == pytest.approx(0.7)


def test_carry_steps_need_every_setting_and_a_rising_selg():
    steady = {(208, 0): 1000 * PS, (223, 0): 1060 * PS, (224, 0): 1064 * PS}
    with pytest.raises(MeasurementError):
        crossing.carry_steps(steady, 13)
    steady[(223, 1)] = 1064 * PS
    assert crossing.carry_steps(steady, 13).code_lsb == pytest.approx(1.0)
    steady[(223, 0)] = 1000 * PS
    with pytest.raises(MeasurementError):
        crossing.carry_steps(steady, 13)


def test_carry_step_figure_of_nothing_raises():
    with pytest.raises(MeasurementError):
        crossing.carry_step_figure([])


# Runs and periods

def test_run_periods_count_m_cycles():
    refs, rises = edges_of(GROUP.runs(), table())
    periods = crossing.run_periods(refs, rises, 8)
    assert periods.shape == (8, M - 1)
    assert periods[4][2] == pytest.approx(1000 * PS + 4 * PS * (A + 1))
    assert periods[4][0] == pytest.approx(1000 * PS + 4 * PS * A)


@pytest.mark.parametrize("drop, extra, cycles", [(20, None, M - 1), (None, 30.5, M + 1)])
def test_a_lost_or_extra_edge_raises(drop, extra, cycles):
    refs, rises = edges_of(GROUP.runs(), table())
    if drop is not None:
        rises = np.delete(rises, drop)
    if extra is not None:
        rises = np.sort(np.append(rises, extra * NS))
    run = int(np.searchsorted(refs, rises[drop] if drop is not None else extra * NS, side="right")) - 1
    with pytest.raises(crossing.CountError) as error:
        crossing.run_periods(refs, rises, 8)
    assert error.value.wrong == {run: cycles}


def test_a_missing_reference_edge_raises():
    refs, rises = edges_of(GROUP.runs(), table())
    with pytest.raises(MeasurementError):
        crossing.run_periods(np.delete(refs, 3), rises, 8)


@pytest.mark.parametrize("garble", ["nan", "order", "empty", "shape"])
def test_garbled_edges_raise(garble):
    refs, rises = edges_of(GROUP.runs(), table())
    if garble == "nan":
        rises[5] = np.nan
    elif garble == "order":
        rises[[5, 6]] = rises[[6, 5]]
    elif garble == "empty":
        rises = np.array([])
    else:
        rises = rises.reshape(-1, 2)
    with pytest.raises(MeasurementError):
        crossing.run_periods(refs, rises, 8)


def test_periods_of_the_wrong_shape_raise():
    with pytest.raises(MeasurementError):
        crossing.transitions(np.ones((7, M - 1)), GROUP.runs())
    with pytest.raises(MeasurementError):
        crossing.steady_periods(np.ones((8, M)), GROUP.runs())


def test_a_setting_without_a_run_that_changes_nothing_raises():
    steady = {(code, eps): 1000 * PS + 4 * PS * (code + eps) for code in (100, 101, 102) for eps in (0, 1)}
    runs = [Run(100), Run(100, eps12=1), Run(100, n=M - 2, eps12=1)]
    periods = crossing.run_periods(*edges_of(runs, steady), 3)
    assert crossing.steady_periods(periods, runs) == pytest.approx({(100, 0): 1400 * PS, (100, 1): 1404 * PS})
    # the eps run follows runs without eps12, so no run holds eps from cycle 1
    runs = [Run(100), Run(100), Run(100, n=M - 2)]
    periods = crossing.run_periods(*edges_of(runs, steady), 3)
    with pytest.raises(MeasurementError):
        crossing.transitions(periods, runs)


def test_cycle_four_after_a_step_stays_out_of_the_steady_period():
    refs, rises = edges_of(GROUP.runs(), table(), {4: 30 * PS, 6: 70 * PS})
    # the step down also leaves cycle 4 of run 6 3.7 ps long, which moves every later edge of that run
    run6 = int(np.searchsorted(rises, refs[6])) + 4
    rises[run6:run6 + 4] += 3.7 * PS
    periods = crossing.run_periods(refs, rises, 8)
    steady = crossing.steady_periods(periods, GROUP.runs())
    assert steady[(A, 0)] == pytest.approx(1000 * PS + 4 * PS * A, abs=1e-16)
    found = crossing.transitions(periods, GROUP.runs())
    assert crossing.sense_figures(found) == pytest.approx((70 * PS, 30 * PS, 0.0), abs=1e-16)


def test_runs_outside_the_code_raise():
    with pytest.raises(MeasurementError):
        crossing.cycle_settings([Run(100, n=M - 1)])
    with pytest.raises(MeasurementError):
        crossing.cycle_settings([Run(512)])
    with pytest.raises(MeasurementError):
        crossing.cycle_settings([Run(100, eps12=2)])
    with pytest.raises(MeasurementError):
        crossing.cycle_settings([])


def test_read_edges_of_a_garbled_file_raises():
    with pytest.raises(waves.WaveformError):
        crossing.read_edges(CASES / "crossing_garbled.data", 1.2)
    with pytest.raises(waves.WaveformError):
        crossing.read_edges(CASES / "crossing_missing.data", 1.2)


def test_read_edges_of_a_short_file():
    refs, rises = crossing.read_edges(CASES / "crossing_short.data", 1.2)
    assert refs == pytest.approx([1.0 * NS], abs=1e-15)
    assert rises == pytest.approx([1.2 * NS, 2.2 * NS], abs=1e-15)


# Deck

def test_intervals_from_the_table():
    row = 1000 * PS + 4 * PS * np.arange(513)
    runs = [Run(100), Run(100, eps12=1), Run(100, n=M - 2)]
    lengths = crossing.run_lengths_ns(row, runs, 150 * PS)
    assert lengths[1] == pytest.approx(0.15 + 8 * 1.4)
    # eps in every cycle takes code 101
    assert lengths[2] == pytest.approx(0.15 + 8 * 1.404)
    intervals = crossing.intervals_ns(row, runs, 150 * PS, margin=0.05, first_stretch=2.0)
    assert intervals == pytest.approx([lengths[0] * 1.05 * 2, lengths[1] * 1.05, lengths[2] * 1.05])


def test_deck_moves_every_pin_after_its_edge(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")
    row = 1000 * PS + 4 * PS * np.arange(513)
    text, starts = crossing.deck(GROUP, row, 150 * PS)
    assert len(starts) == 8
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    # n = 6 from the last run, eps12 from the one before
    last, before = starts[-1] + crossing.CHANGE_NS, starts[-2] + crossing.CHANGE_NS
    assert lines["vn2_src"] == f"vn2_src n2_src 0 pwl(0 0 {last - 0.03:.3f}n 0 {last:.3f}n {{vdd}})"
    assert lines["vn0_src"] == "vn0_src n0_src 0 0"
    assert lines["veps12_src"] == f"veps12_src eps12_src 0 pwl(0 0 {before - 0.03:.3f}n 0 {before:.3f}n {{vdd}})"
    # m = 8 and band 1
    assert lines["vmsel1_src"].endswith(" 0") and lines["vmsel0_src"].endswith(" 0")
    assert lines["vband0_src"] == "vband0_src band0_src 0 {vdd}"
    assert "tran 9.9993p" in text and "num_threads=1" in text
