from pathlib import Path

import numpy as np
import pytest

from lavmul import cosim, model, relock
from lavmul.blocks import Cycle, MeasurementError, Setting

PS = 1e-12
NS = 1e-9


def test_start_point_follows_the_eps12_rule():
    # R = 8 * 200 + 3: r below m/2, so cycles 1 and 2 stay at C
    assert relock.start_point(8 * 200 + 3) == (200, 3, 200)
    # r = 4 = m/2 sets eps12, so cycles 1 and 2 run at C+1
    assert relock.start_point(8 * 200 + 4) == (200, 4, 201)
    with pytest.raises(ValueError):
        relock.start_point(8 * 512)


def test_lock_cycles_counts_edges_after_the_first():
    refs = 11 * NS + np.arange(30) * 20 * NS
    # the flag rises 0.6 ns after edge 17
    assert relock.lock_cycles(refs, refs[17] + 0.6 * NS) == 17
    assert relock.lock_cycles(refs, refs[1] + 0.6 * NS) == 1


def test_lock_cycles_without_a_flag_fails():
    refs = np.arange(10) * 20 * NS
    with pytest.raises(MeasurementError):
        relock.lock_cycles(refs, None)
    with pytest.raises(MeasurementError):
        relock.lock_cycles(refs, -1 * NS)
    with pytest.raises(MeasurementError):
        relock.lock_cycles(refs[::-1], 50 * NS)


def test_agreement_both_ways():
    assert relock.agreement_pct(20, 23) == pytest.approx(15.0)
    assert relock.agreement_pct(20, 17) == pytest.approx(15.0)
    assert relock.agreement_pct(16, 24) == pytest.approx(50.0)
    with pytest.raises(MeasurementError):
        relock.agreement_pct(0, 3)
    with pytest.raises(MeasurementError):
        relock.agreement_pct(20, None)


def test_dense_settings_stay_in_range():
    settings = relock.dense_settings(2, 3)
    assert settings[0] == Setting(2, 0)
    assert settings[-1] == Setting(2, 3 + relock.DENSE_ABOVE)
    settings = relock.dense_settings(1, 509)
    assert [setting.fine for setting in settings] == list(range(509 - relock.DENSE_BELOW, 512))


def test_transistor_deck_starts_at_the_preset(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/cells.spice")
    text = relock.transistor_deck(Path("/run/core_top.vvp"), 2, 8 * 216 + 5)
    assert '"+preset_r=1733" "+preset_c_prev=217" "+preset_band=2" "+preset_m=8"' in text
    assert "stop when v(lock_flag) > 0.6" in text
    assert "xcore " + " ".join(cosim.core_pins()) + " core" in text
    assert text.count("d_cosim") == 1
    # the latches start on code 217 (selg 13, seln 9) in band 2, in both lines: row 1, column 2, odd, z = 0110
    assert "v(xcore.xosc.xline1.xreg.xband1.s)={vdd} v(xcore.xosc.xline1.xreg.xband1.ns)={0} v(xcore.xosc.band1)={vdd}" in text
    assert "v(xcore.xosc.xline2.xreg.xband0.s)={0} v(xcore.xosc.xline2.xreg.xband0.ns)={vdd} v(xcore.xosc.copy_band0)={0}" in text
    assert "v(xcore.xosc.row1)={vdd}" in text and "v(xcore.xosc.copy_row0)={0}" in text
    assert "v(xcore.xosc.col2)={vdd}" in text and "v(xcore.xosc.copy_col3)={0}" in text
    assert "v(xcore.xosc.par)={vdd} v(xcore.xosc.xline1.npar)={0}" in text
    assert "v(xcore.xosc.copy_z3)={0} v(xcore.xosc.xline2.nz3)={vdd}" in text
    assert "v(xcore.xosc.z2)={vdd} v(xcore.xosc.xline1.nz2)={0}" in text
    assert "v(xcore.xosc.xline1.xreg.gld)={0}" in text


def cycle(band, fine, period):
    return Cycle(Setting(band, fine), period, 0.0, 0.4 * period, 0.4 * period, 40 * PS, 150 * PS, 200 * PS, 0.5)


def test_oscillator_through_measured_codes():
    cycles = [cycle(band, code, (800 + code * 4 * 1.4 ** band) * PS) for band in range(4) for code in (0, 511)]
    cycles.append(cycle(1, 300, (800 + 300 * 5.6 + 2) * PS))
    osc = relock.oscillator(cycles)
    assert osc.period(0, 100) == pytest.approx(1200 * PS)
    assert osc.period(1, 300) == pytest.approx((800 + 300 * 5.6 + 2) * PS)
    assert osc.high_fraction == pytest.approx(0.5)
    with pytest.raises(ValueError):
        relock.oscillator(cycles[:3])


def test_model_cycles_from_four_codes_below():
    # the run at R = 8 * 216 + 2 is the last that ends before the reference period
    osc = model.Oscillator.linear(2500 * PS - 216.3 * 4 * PS, 4 * PS)
    timing = {"ref_to_a": 200 * PS, "j_to_a": 200 * PS, "offset": 0.0}
    lock = relock.lock_point(osc, timing, 0)
    assert lock // 8 == 216
    cycles = relock.model_cycles(osc, timing, 0, lock - 4 * 8)
    assert 10 <= cycles <= 30


def test_missing_codes_around_the_lock_code():
    # lock code 138: the relock visits 132 to 141
    assert relock.missing_codes(8 * 138 + 5, range(136, 149)) == [132, 133, 134, 135]
    assert relock.missing_codes(8 * 138 + 5, range(130, 140)) == [140, 141]
    assert relock.missing_codes(8 * 138, range(120, 150)) == []
    assert relock.missing_codes(8 * 3, range(0, 4)) == [4, 5, 6]
