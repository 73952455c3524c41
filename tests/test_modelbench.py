import numpy as np
import pytest

from lavmul import modelbench
from lavmul.blocks import Cycle, MeasurementError, Setting, tap_settings
from lavmul.code import CODE_MAX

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
        modelbench.supply_ratio(nominal, [cycle(0, 0, 1010 * PS)])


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
