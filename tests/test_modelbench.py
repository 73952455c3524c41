import dataclasses

import numpy as np
import pytest

from lavmul import crossing, model, modelbench
from lavmul.blocks import Cycle, MeasurementError, Setting, tap_settings
from lavmul.code import CODE_MAX
from lavmul.crossing import Transition

PS = 1e-12


def cycle(band, fine, period, line=None):
    line = period * 0.4 if line is None else line
    return Cycle(Setting(band, fine), period, 0.0, line, line, 40 * PS, 150 * PS, 200 * PS, 0.5)


LINEAR = np.arange(17, dtype=float)


# Table

def test_period_row_straight_through_points():
    points = [(0, 800 * PS), (256, 1824 * PS), (511, 2844 * PS)]
    row = modelbench.period_row(points)
    assert row.shape == (CODE_MAX + 2,)
    assert row[0] == pytest.approx(800 * PS)
    assert row[100] == pytest.approx(1200 * PS)
    assert row[511] == pytest.approx(2844 * PS)
    assert row[512] == pytest.approx(2848 * PS)


def test_period_row_follows_the_profile_on_its_tap():
    points = [(0, 1000 * PS), (512, 1000 * PS + 512 * 4 * PS)]
    bent = LINEAR.copy()
    bent[8] = 10.0
    row = modelbench.period_row(points, bent, selg=2)
    # tap 2 bends at seln 8 by two sixteenths of its 64 ps; the taps beside it stay straight
    assert row[32 + 8] == pytest.approx(1000 * PS + (32 + 10) * 4 * PS)
    assert row[32 + 7] == pytest.approx(1000 * PS + (32 + 7) * 4 * PS)
    assert row[16 + 8] == pytest.approx(1000 * PS + 24 * 4 * PS)
    assert row[48 + 8] == pytest.approx(1000 * PS + 56 * 4 * PS)


def test_period_row_of_a_falling_band_stops_at_its_shortest_period():
    # extended straight, code 512 would reach 0 ps
    row = modelbench.period_row([(0, 2000 * PS), (256, 1000 * PS)])
    assert row[128] == pytest.approx(1500 * PS)
    assert row[300] == pytest.approx(1000 * PS) and row[512] == pytest.approx(1000 * PS)


def test_period_row_rejects_a_garbled_profile():
    points = [(0, 1000 * PS), (511, 3000 * PS)]
    with pytest.raises(MeasurementError):
        modelbench.period_row(points, LINEAR[:-1], 3)
    with pytest.raises(MeasurementError):
        modelbench.period_row(points, LINEAR * 2, 3)


def test_band_points_needs_two_codes():
    cycles = [cycle(0, 0, 800 * PS), cycle(0, 511, 2800 * PS), cycle(1, 0, 900 * PS)]
    assert modelbench.band_points(cycles, 0) == [(0, 800 * PS), (511, 2800 * PS)]
    with pytest.raises(MeasurementError):
        modelbench.band_points(cycles, 1)
    with pytest.raises(MeasurementError):
        modelbench.band_points(cycles, 2)


def test_supply_ratio_against_the_nominal_period():
    nominal = [cycle(0, 0, 1000 * PS), cycle(0, 256, 2000 * PS), cycle(0, 511, 3000 * PS)]
    low = [cycle(0, 511, 3060 * PS), cycle(0, 0, 1010 * PS)]
    periods, ratios = modelbench.supply_ratio(nominal, low)
    assert periods == pytest.approx([1000 * PS, 3000 * PS])
    assert ratios == pytest.approx([1.01, 1.02])
    with pytest.raises(MeasurementError):
        modelbench.supply_ratio(nominal, [cycle(0, 0, 1010 * PS), cycle(0, 100, 1500 * PS)])
    with pytest.raises(MeasurementError):
        modelbench.supply_ratio(nominal, [])


def test_supply_ratio_from_one_setting_holds_at_every_period():
    nominal = [cycle(0, 0, 1000 * PS), cycle(0, 256, 2000 * PS), cycle(0, 511, 3000 * PS)]
    periods, ratios = modelbench.supply_ratio(nominal, [cycle(0, 256, 2100 * PS)])
    assert periods == pytest.approx([2000 * PS])
    assert np.interp([900 * PS, 3100 * PS], periods, ratios) == pytest.approx([1.05, 1.05])


# Drift ratio

def test_drift_ratio_picks_the_largest_in_either_order():
    fast = [cycle(0, 0, 1000 * PS, 300 * PS), cycle(0, 256, 2000 * PS, 800 * PS)]
    slow = [cycle(0, 0, 1500 * PS, 450 * PS), cycle(0, 256, 2900 * PS, 1280 * PS)]
    ratio, each = modelbench.drift_ratio(slow, fast)
    assert ratio == pytest.approx(1.6)
    assert each[Setting(0, 0)] == pytest.approx(1.5)
    ratio, _ = modelbench.drift_ratio(slow[::-1], fast[::-1])
    assert ratio == pytest.approx(1.6)


def test_drift_ratio_rejects_swapped_or_missing_runs():
    fast = [cycle(0, 0, 1000 * PS, 300 * PS)]
    slow = [cycle(0, 0, 1500 * PS, 450 * PS)]
    with pytest.raises(MeasurementError):
        modelbench.drift_ratio(fast, slow)
    with pytest.raises(MeasurementError):
        modelbench.drift_ratio(slow + [cycle(3, 256, 4000 * PS)], fast)
    with pytest.raises(MeasurementError):
        modelbench.drift_ratio(slow, fast + [cycle(3, 256, 4000 * PS)])


# Fit, end to end on made-up block results

def made_up_blocks():
    nominal, low, high = [], [], []
    for band in range(4):
        step = 4 * PS * 1.4 ** band
        for code in modelbench.NOMINAL_CODES[band]:
            nominal.append(cycle(band, code, 800 * PS + code * step))
    for setting in modelbench.SUPPLY_SETTINGS:
        period = 800 * PS + setting.fine * 4 * PS * 1.4 ** setting.band
        low.append(cycle(setting.band, setting.fine, period * 1.008))
        high.append(cycle(setting.band, setting.fine, period * 0.992))
    slow = [cycle(0, 256, 1800 * PS, 600 * PS), cycle(3, 256, 3000 * PS, 1100 * PS)]
    fast = [cycle(0, 256, 1300 * PS, 450 * PS), cycle(3, 256, 2100 * PS, 800 * PS)]
    # tap 6 of band 2, with its first measured step (four codes) twice the others
    rises = np.array([0, 8, 12, 16, 20]) * 16 / 20
    tap = [Cycle(setting, (800 + (96 + rise) * 7.84) * PS, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.5)
           for setting, rise in zip(tap_settings(2, 6), rises)]
    reference = {"ref_to_s": 60 * PS, "ref_to_a": 150 * PS, "j_to_s": 62 * PS, "j_to_a": 152 * PS}
    return modelbench.Blocks(nominal, low, high, slow, fast, tap, reference, -1.5 * PS)


def test_fit_made_up_blocks():
    oscillator, timing = modelbench.fit(made_up_blocks())
    assert oscillator.table.shape == (4, CODE_MAX + 2)
    assert oscillator.period(1, 200) == pytest.approx(800 * PS + 200 * 5.6 * PS)
    assert oscillator.period(2, 150, supply=-0.03) == pytest.approx((800 * PS + 150 * 7.84 * PS) * 1.008)
    assert oscillator.period(2, 150, supply=0.03) == pytest.approx((800 * PS + 150 * 7.84 * PS) * 0.992)
    assert oscillator.period(2, 96 + 2) == pytest.approx(800 * PS + (96 + 4 * 16 / 20) * 7.84 * PS)
    assert oscillator.period(2, 96 + 4) == pytest.approx(800 * PS + (96 + 8 * 16 / 20) * 7.84 * PS)
    assert oscillator.period(2, 96 + 12) == pytest.approx(800 * PS + (96 + 16 * 16 / 20) * 7.84 * PS)
    assert timing == {"ref_to_a": 150 * PS, "j_to_a": 200 * PS, "offset": -1.5 * PS}
    assert oscillator.high_fraction == pytest.approx(0.5)


def test_fit_keeps_a_falling_tap_straight():
    blocks = made_up_blocks()
    falling = [dataclasses.replace(cycle, period=2000 * PS - index * 10 * PS) for index, cycle in enumerate(blocks.tap)]
    assert modelbench.tap_profile(falling) is None
    oscillator, _ = modelbench.fit(dataclasses.replace(blocks, tap=falling))
    assert oscillator.period(2, 96 + 2) == pytest.approx(800 * PS + (96 + 2) * 7.84 * PS)
    with pytest.raises(MeasurementError):
        modelbench.tap_profile(blocks.tap[::-1][1:] + blocks.tap[-1:])


# Cold-start figure

def trace(cycles, lock=(), cal_error=(), band=0, code=0):
    """A cold-start trace of `cycles` edges 20 ns apart, with the flag and cal_error up on the given edges."""
    flag, error = np.zeros(cycles, dtype=bool), np.zeros(cycles, dtype=bool)
    flag[list(lock)] = True
    error[list(cal_error)] = True
    zeros, whole = np.zeros(cycles), np.zeros(cycles, dtype=int)
    return model.Trace(np.arange(cycles) * 20e-9, whole, zeros.astype(bool), zeros, whole + band, whole + code, whole,
                       whole, zeros, flag, error, np.array(["track"] * cycles, dtype=object))


def test_cold_start_figure_is_the_edge_from_which_the_flag_stays_up():
    held = trace(2000, lock=range(34, 2000))
    assert modelbench.cold_start_figure(held, set()) == (pytest.approx(0.68), None)
    # a flag that rose early and dropped again counts from its last rise
    again = trace(2000, lock=[*range(10, 20), *range(60, 2000)])
    assert modelbench.cold_start_figure(again, set())[0] == pytest.approx(1.2)


def test_cold_start_figure_without_lock_is_a_failing_bound():
    failed = trace(2000, cal_error=range(3, 2000))
    figure, note = modelbench.cold_start_figure(failed, {"too fast"})
    assert figure == pytest.approx(40.0)
    assert figure > 20
    assert "too fast" in note and "cycle 3" in note and "lower bound" in note


@pytest.mark.parametrize("lock, cal_error, words", [
    (range(50, 2000), [1999], "cal_error"),
    (range(50, 900), [], "did not stay up"),
    ([], [], "band 2 code 77"),
])
def test_cold_start_figure_bound_gives_its_reason(lock, cal_error, words):
    figure, note = modelbench.cold_start_figure(trace(2000, lock, cal_error, band=2, code=77), set())
    assert figure == pytest.approx(40.0)
    assert words in note


def test_cold_start_figure_of_an_empty_trace_fails():
    with pytest.raises(MeasurementError):
        modelbench.cold_start_figure(trace(0), set())


def test_settled_code_needs_a_held_flag_without_cal_error():
    assert modelbench.settled_code(trace(2000, lock=range(40, 2000), band=1, code=230)) == (1, 230)
    assert modelbench.settled_code(trace(2000, lock=range(40, 1990), band=1, code=230)) is None
    assert modelbench.settled_code(trace(2000, lock=range(40, 2000), cal_error=[1999], band=1, code=230)) is None


def test_fit_without_a_measured_tap_keeps_every_band_straight():
    blocks = dataclasses.replace(made_up_blocks(), tap=[])
    oscillator, _ = modelbench.fit(blocks)
    assert oscillator.period(2, 96 + 2) == pytest.approx(800 * PS + (96 + 2) * 7.84 * PS)


def test_cold_start_of_a_line_too_slow_at_code_zero_ends_in_cal_error():
    # m = 12 needs a period of at most 1667 ps; 2271 ps at band 0 code 0 reads late there
    slow = model.Oscillator.linear([2271e-12] * 4, [4e-12] * 4)
    cold, causes = model.cold_start_causes(slow, 12, modelbench.REFERENCE_PERIOD, modelbench.COLD_START_CYCLES,
                                           ref_to_a=165e-12, j_to_a=165e-12)
    figure, note = modelbench.cold_start_figure(cold, causes)
    assert "too fast" in causes
    assert figure == pytest.approx(40.0) and "too fast" in note


def test_cold_start_of_a_good_line_matches_the_model():
    good = model.Oscillator.linear([900e-12, 1000e-12, 1100e-12, 1200e-12], [3.4e-12, 4.5e-12, 6e-12, 8e-12])
    timing = {"ref_to_a": 165e-12, "j_to_a": 165e-12}
    cold, causes = model.cold_start_causes(good, 12, modelbench.REFERENCE_PERIOD, modelbench.COLD_START_CYCLES,
                                           **timing)
    figure, note = modelbench.cold_start_figure(cold, causes)
    assert note is None and not causes
    assert figure == pytest.approx(model.cold_start_us(good, 12, **timing))
    assert 0 < figure < 20


# Crossings

def group_result(name, selg, up, down, still, mean=4 * PS, code_step=4 * PS, eps_step=4 * PS, cpu=100.0):
    group = crossing.Group(name, 1, selg)
    found = [Transition(1, "none", still), Transition(2, "other", 0.0), Transition(3, "none", 0.0),
             Transition(4, f"{'row' if name == 'row' else 'carry'}_up", up), Transition(5, "none", -still / 2),
             Transition(6, f"{'row' if name == 'row' else 'carry'}_down", down), Transition(7, "none", 0.0)]
    return crossing.GroupResult(group, group.runs(), np.zeros((8, 7)), found,
                                crossing.CarrySteps(mean, code_step, eps_step), cpu)


def three_groups(carry_up=-3 * PS, row_down=1 * PS):
    return [group_result("carry", 13, carry_up, 5 * PS, 0.2 * PS, code_step=-2 * PS, eps_step=6 * PS),
            group_result("row", 7, -8 * PS, row_down, -0.4 * PS, mean=5 * PS, code_step=4 * PS, eps_step=5 * PS),
            group_result("low", 0, 2 * PS, -1 * PS, 0.1 * PS, mean=3 * PS, code_step=3 * PS, eps_step=3 * PS)]


def test_crossing_figures_of_three_groups():
    figures, crossings = modelbench.crossing_figures(three_groups())
    assert figures["crossing_count_errors"] == 0
    assert figures["crossing_carry_code"] == 223 and figures["crossing_row_code"] == 127
    assert figures["crossing_carry_up_ps"] == pytest.approx(-3)
    assert figures["crossing_row_down_ps"] == pytest.approx(1)
    # against: 3 ps short after the carry's step up, 8 after the row's; with: the carry's 5 ps long going down
    assert figures["crossing_against_ps"] == pytest.approx(8)
    assert figures["crossing_with_ps"] == pytest.approx(2)
    assert figures["crossing_floor_ps"] == pytest.approx(0.4)
    # -0.5 LSB through the code at the carry is 1.5 LSB off the mean step
    assert figures["carry_code_step_lsb"] == pytest.approx(-0.5)
    assert figures["carry_eps_step_lsb"] == pytest.approx(1.5)
    assert figures["carry_step_lsb"] == pytest.approx(1.5)
    assert figures["crossing_cpu_s"] == pytest.approx(300)
    assert figures["crossing_low_cpu_s"] == pytest.approx(100)
    assert crossings == model.Crossings(first_carry_up=-3 * PS, first_carry_down=5 * PS, first_row_up=-8 * PS,
                                        first_row_down=1 * PS, carry_code_step=-2 * PS, carry_eps_step=6 * PS,
                                        row_code_step=4 * PS, row_eps_step=5 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_crossing_figures_take_the_worst_group_in_either_order(order):
    results = three_groups(carry_up=-9 * PS, row_down=12 * PS)[::order]
    figures, _ = modelbench.crossing_figures(results)
    assert figures["crossing_against_ps"] == pytest.approx(12)
    assert figures["crossing_with_ps"] == pytest.approx(2)


def test_a_deck_that_lost_an_edge_is_counted_and_stops_the_worst_figures():
    results = three_groups()
    lost = crossing.CountError({4: 7, 5: 7}, 8, crossing.Group("row", 1, 7), 50.0)
    results[1] = lost
    figures, crossings = modelbench.crossing_figures(results)
    assert figures["crossing_count_errors"] == 2
    assert figures["crossing_cpu_s"] == pytest.approx(250)
    assert figures["crossing_row_cpu_s"] == pytest.approx(50)
    assert "crossing_carry_up_ps" in figures and "crossing_row_up_ps" not in figures
    assert "crossing_against_ps" not in figures and crossings is None


def test_crossing_figures_need_every_group():
    figures, crossings = modelbench.crossing_figures(three_groups()[:2])
    assert "crossing_against_ps" not in figures and crossings is None
    with pytest.raises(MeasurementError):
        modelbench.crossing_figures([])


@pytest.mark.parametrize("carry, lock, codes", [
    (223, 229, (223, 256)),    # carries 223 and 239 and the row boundary 255
    (143, 130, (127, 160)),    # only 143 between the row 127 and the carry, so 159 too
    (95, 100, (95, 128)),
    (367, 370, (351, 384)),
    (31, 20, (31, 128)),
    (495, 505, (383, 496)),
])
def test_sweep_codes_cross_two_carries_and_the_nearest_row(carry, lock, codes):
    found = modelbench.sweep_codes(carry, lock)
    assert (found.start, found.stop - 1) == codes


def test_supply_sensitivity_known_answer():
    # 10 % of the period over 5 % of the supply
    assert modelbench.supply_sensitivity(1.05e-9, 0.95e-9, 1.2, 0.03) == pytest.approx(2.0)
    assert modelbench.supply_sensitivity(0.95e-9, 1.05e-9, 1.2, 0.03) == pytest.approx(-2.0)
    with pytest.raises(MeasurementError):
        modelbench.supply_sensitivity(0.0, 1.05e-9, 1.2)
    with pytest.raises(MeasurementError):
        modelbench.supply_sensitivity(float("nan"), 1.05e-9, 1.2)


def test_supply_sensitivity_is_read_from_the_supply_table(capsys):
    # periods 0.8 % long and short at 30 mV either side of 1.2 V: 1.6 % over 5 % of the supply, 0.32 %/%
    modelbench.report_supply_sensitivity(made_up_blocks(), 1.2)
    printed = capsys.readouterr().out
    value = float(printed.split("supply_sensitivity_pct = ")[1].split()[0])
    assert value == pytest.approx(0.32, abs=1e-4)
    assert "band 0 code 256" in printed


def test_supply_sensitivity_refuses_two_settings():
    measured = made_up_blocks()
    measured.high = [cycle(3, 256, 3000 * PS)]
    with pytest.raises(MeasurementError):
        modelbench.report_supply_sensitivity(measured, 1.2)
