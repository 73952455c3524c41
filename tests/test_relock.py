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


def curve_ps(code):
    """A band's period near code 226, its step rising by 0.6 ps a code as at ff."""
    return 2400 + 6.3 * (code - 226) + 0.3 * (code - 226) ** 2


def test_oscillator_through_the_fitted_codes():
    cycles = [cycle(1, code, curve_ps(code) * PS) for code in range(220, 233)]
    osc = relock.oscillator(cycles)
    assert osc.period(relock.MODEL_BAND, 229) == pytest.approx(curve_ps(229) * PS)
    assert osc.period(relock.MODEL_BAND, 230) - osc.period(relock.MODEL_BAND, 229) == pytest.approx(8.4 * PS)
    assert osc.high_fraction == pytest.approx(0.5)

    # a later measurement of the middle code replaces the first and moves the fit there by its leverage, 1/13
    # plus 196/2002 for a quadratic through 13 codes
    osc = relock.oscillator(cycles + [cycle(1, 226, (curve_ps(226) + 13) * PS)])
    assert osc.period(relock.MODEL_BAND, 226) == pytest.approx((curve_ps(226) + 13 * 0.1748) * PS, abs=0.01 * PS)


def test_fit_takes_the_scatter_out_of_the_steps():
    # code 229 reads 1.2 ps low and 230 1.5 ps high, as at ff: the table would step 9.3 ps from 229 to 230
    scatter = {229: -1.2, 230: 1.5}
    cycles = [cycle(3, code, (curve_ps(code) + scatter.get(code, 0.0)) * PS) for code in range(225, 238)]
    fitted = relock.fitted_periods(cycles)
    assert sorted(fitted) == list(range(225, 238))
    steps = {code: (fitted[code + 1] - fitted[code]) / PS for code in range(228, 232)}
    for code, step in steps.items():
        assert step == pytest.approx(curve_ps(code + 1) - curve_ps(code), abs=0.5)
    assert fitted[230] / PS == pytest.approx(curve_ps(230), abs=0.7)
    # a straight line leaves the curve's own rise out of the steps
    straight = relock.fitted_periods(cycles, degree=1)
    assert (straight[232] - straight[231]) - (straight[229] - straight[228]) == pytest.approx(0.0, abs=1e-15)


def test_fit_needs_enough_good_codes():
    with pytest.raises(MeasurementError):
        relock.fitted_periods([cycle(1, code, curve_ps(code) * PS) for code in (225, 226, 227)])
    cycles = [cycle(1, code, curve_ps(code) * PS) for code in range(225, 230)]
    cycles[2] = cycle(1, 227, np.nan)
    with pytest.raises(MeasurementError):
        relock.fitted_periods(cycles)
    cycles[2] = cycle(1, 227, -1 * PS)
    with pytest.raises(MeasurementError):
        relock.fitted_periods(cycles)


def test_model_cycles_from_four_codes_below():
    # the run at R = 8 * 216 + 2 is the last that ends before the reference period
    osc = model.Oscillator.linear(2500 * PS - 216.3 * 4 * PS, 4 * PS)
    timing = {"ref_to_a": 200 * PS, "j_to_a": 200 * PS, "offset": 0.0}
    lock = relock.lock_point(osc, timing)
    assert lock // 8 == 216
    cycles = relock.model_cycles(osc, timing, lock - 4 * 8)
    assert 10 <= cycles <= 30


def test_missing_codes_around_the_lock_code():
    # lock code 138: the relock visits 132 to 141
    assert relock.missing_codes(8 * 138 + 5, range(136, 149)) == [132, 133, 134, 135]
    assert relock.missing_codes(8 * 138 + 5, range(130, 140)) == [140, 141]
    assert relock.missing_codes(8 * 138, range(120, 150)) == []
    assert relock.missing_codes(8 * 3, range(0, 4)) == [4, 5, 6]


def run_edges(refs, lengths, m=8):
    """j rises of runs from each reference edge: m cycles of length/m each, the mth ending at start + length."""
    rises = []
    for start, length in zip(refs, lengths):
        rises += list(start + np.arange(1, m + 1) * length / m)
    return np.array(rises)


def test_run_j_error_early_and_late():
    refs = 11 * NS + np.arange(4) * 20 * NS
    # run 1 is 3 ps short of the reference period: early by 3 ps
    rises = run_edges(refs, [20 * NS + 9 * PS, 20 * NS - 3 * PS, 20 * NS])
    assert relock.run_j_error(refs, rises) == pytest.approx(-3 * PS, abs=1e-15)
    # 7 ps long: late by 7 ps, though the next run's own J edges follow it
    rises = run_edges(refs, [20 * NS, 20 * NS + 7 * PS, 20 * NS + 7 * PS])
    assert relock.run_j_error(refs, rises) == pytest.approx(7 * PS, abs=1e-15)


def test_run_j_error_reads_its_own_run():
    refs = 11 * NS + np.arange(4) * 20 * NS
    # run 0 is 26 ps long and run 1 5 ps short: each is read by its index
    rises = run_edges(refs, [20 * NS + 26 * PS, 20 * NS - 5 * PS, 20 * NS - 40 * PS])
    assert relock.run_j_error(refs, rises, run=0) == pytest.approx(26 * PS, abs=1e-15)
    assert relock.run_j_error(refs, rises, run=1) == pytest.approx(-5 * PS, abs=1e-15)
    assert relock.run_j_error(refs, rises, run=2) == pytest.approx(-40 * PS, abs=1e-15)


def test_run_j_error_without_edges_fails():
    refs = 11 * NS + np.arange(4) * 20 * NS
    with pytest.raises(MeasurementError):
        relock.run_j_error(refs, [])
    with pytest.raises(MeasurementError):
        relock.run_j_error(refs[:2], run_edges(refs, [20 * NS] * 4))
    with pytest.raises(MeasurementError):
        relock.run_j_error(refs[::-1], run_edges(refs, [20 * NS] * 4))
    # j only early in run 1: nothing near its end
    with pytest.raises(MeasurementError):
        relock.run_j_error(refs, [refs[1] + 1 * NS])


def test_run_j_errors_of_every_run():
    refs = 11 * NS + np.arange(5) * 20 * NS
    rises = run_edges(refs, [20 * NS + 26 * PS, 20 * NS - 5 * PS, 20 * NS + 12 * PS, 20 * NS - 40 * PS])
    errors = relock.run_j_errors(refs, rises, 3)
    assert np.array(errors) / PS == pytest.approx([-5, 12, -40], abs=1e-3)
    with pytest.raises(MeasurementError):
        relock.run_j_errors(refs, rises, 4)


def test_largest_gap_picks_the_worst_run():
    transistor = [-111 * PS, -106 * PS, -56 * PS, -3 * PS, 54 * PS]
    modelled = [-111 * PS, -106 * PS, -46 * PS, 12 * PS, 12 * PS]
    assert relock.largest_gap(transistor, modelled) == (5, pytest.approx(42 * PS))
    assert relock.largest_gap(modelled, transistor) == (5, pytest.approx(42 * PS))
    # compared as far as both go, a late gap on one side alone is not read
    assert relock.largest_gap(transistor[:4], modelled) == (4, pytest.approx(15 * PS))
    assert relock.largest_gap([0.0, 30 * PS], [20 * PS, 0.0]) == (2, pytest.approx(30 * PS))
    assert relock.largest_gap([30 * PS, 0.0], [0.0, 20 * PS]) == (1, pytest.approx(30 * PS))
    with pytest.raises(MeasurementError):
        relock.largest_gap([], modelled)
    with pytest.raises(MeasurementError):
        relock.largest_gap([np.nan], [0.0])


def test_matched_reference_moves_the_period_by_the_difference():
    # the model's run ends 150 ps earlier than the transistors' against the same reference edge: its reference
    # comes 150 ps earlier, so that its run reads as late as theirs
    assert relock.matched_reference(-250 * PS, -100 * PS) == pytest.approx(20 * NS - 150 * PS)
    assert relock.matched_reference(-100 * PS, -250 * PS) == pytest.approx(20 * NS + 150 * PS)
    with pytest.raises(MeasurementError):
        relock.matched_reference(np.nan, -100 * PS)
    with pytest.raises(MeasurementError):
        relock.matched_reference(-100 * PS, 2 * NS)


def model_case():
    osc = model.Oscillator.linear(2500 * PS - 216.3 * 4 * PS, 4 * PS)
    timing = {"ref_to_a": 200 * PS, "j_to_a": 200 * PS, "offset": 0.0}
    return osc, timing, relock.lock_point(osc, timing)


def test_preset_holds_the_first_decision():
    osc, timing, lock = model_case()
    trace = relock.model_trace(osc, timing, lock - 32, cycles=6)
    # runs 0 and 1 at the start length, then one step, then whole codes after the third early decision
    assert list(trace.lengths[:5]) == [lock - 32, lock - 32, lock - 31, lock - 23, lock - 15]
    assert trace.errors[2] == pytest.approx(trace.errors[1], abs=1e-15)
    plain = model.Controller.tracking(8, 0, lock - 32)
    plant = model.Plant(osc, 8, **timing)
    plant.loaded = plain.code
    untouched = model.simulate(plant, plain, model.reference_edges(3, relock.REFERENCE_S))
    assert list(untouched.lengths[:3]) == [lock - 32, lock - 31, lock - 30]


def test_model_j_errors_run_by_run():
    osc, timing, lock = model_case()
    errors = relock.model_j_errors(osc, timing, lock - 32, 5)
    assert len(errors) == 5
    assert errors[0] == pytest.approx(relock.model_j_error(osc, timing, lock - 32), abs=1e-15)
    assert errors[1] == pytest.approx(relock.model_j_error(osc, timing, lock - 32, run=2), abs=1e-15)
    # run 2 is the first that moves, one length, later by one 4 ps step
    assert errors[1] - errors[0] == pytest.approx(4 * PS, rel=0.2)


def test_model_j_error_grows_a_step_a_length():
    osc, timing, lock = model_case()
    below = relock.model_j_error(osc, timing, lock - 32)
    above = relock.model_j_error(osc, timing, lock - 31)
    # one run-length step is one 4 ps step of the line, later with the longer run
    assert above - below == pytest.approx(4 * PS, rel=0.2)
    assert -140 * PS < below < -110 * PS


def test_model_cycles_follow_the_matched_reference():
    osc, timing, lock = model_case()
    # a transistor run that ended 48 ps (twelve 4 ps steps) later than the model's from the same start: the
    # model's reference is 48 ps shorter, and it relocks as it would from twelve steps nearer its own lock
    start = lock - 32
    own = relock.model_j_error(osc, timing, start)
    near = relock.matched_reference(own, own + 48 * PS)
    assert near == pytest.approx(relock.REFERENCE_S - 48 * PS)
    assert relock.model_cycles(osc, timing, start, near) != relock.model_cycles(osc, timing, start)
    assert relock.model_cycles(osc, timing, start, near) == relock.model_cycles(osc, timing, start + 12)


def test_relock_holds_reset_as_long_as_its_block_decks():
    assert relock.RESET_PS == 2000
    assert relock.FIRST_EDGE_NS == pytest.approx(3.0)
    assert relock.FIRST_HOLD == 4 == relock.blocks.FIRST_HOLD


def corner(monkeypatch, process):
    for name, value in (("SIGNOFF_CORNER", f"{process}_1p20V_25C"), ("SIGNOFF_PROCESS", process),
                        ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "25")):
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("process, decks", [("sf", ["coarse_a", "coarse_b"]), ("tt", ["dense_a", "dense_b"])])
def test_the_tables_block_decks_take_the_relock_hold_and_step(monkeypatch, capsys, process, decks):
    assert relock.stepped.func is relock.blocks.run_stepped
    assert relock.stepped.keywords == {"step_ps": 20, "first_hold": 4}

    # measure() runs its block decks through stepped, not through blocks.run_stepped with its own options. A
    # listed process starts at its listed band and code, any other from the coarse table.
    corner(monkeypatch, process)
    names, settings_seen = [], []

    class Stop(Exception):
        pass

    def recorder(name, settings, **options):
        names.append(name)
        settings_seen.extend(settings)
        raise Stop

    monkeypatch.setattr(relock, "stepped", recorder)
    monkeypatch.setattr(relock.blocks, "run_stepped", lambda *args, **options: pytest.fail("run_stepped called"))
    monkeypatch.setattr(relock.blocks, "run_bbpd_offset", lambda: 0.0)
    with pytest.raises(Stop):
        relock.measure(relock.start_band())
    assert sorted(names) == decks
    if process in relock.STARTS:
        band, code = relock.STARTS[process][0], relock.STARTS[process][1] // relock.M
        assert {setting.band for setting in settings_seen} == {band}
        assert min(setting.fine for setting in settings_seen) == code - relock.DENSE_BELOW
        assert max(setting.fine for setting in settings_seen) == code + relock.DENSE_ABOVE
        assert "not measured here" in capsys.readouterr().out


def test_the_model_takes_one_band():
    cycles = [cycle(2, code, (800 + code * 8) * PS) for code in (200, 201, 202, 203)]
    osc = relock.oscillator(cycles)
    assert osc.period(relock.MODEL_BAND, 201) == pytest.approx((800 + 201 * 8) * PS)
    with pytest.raises(MeasurementError):
        relock.oscillator(cycles + [cycle(1, 200, 2000 * PS)])


def test_measure_from_the_listed_start(monkeypatch, capsys):
    # dense codes on a straight table whose m = 8 lock point lies at the listed code
    corner(monkeypatch, "tt")
    band, code = relock.STARTS["tt"][0], relock.STARTS["tt"][1] // relock.M
    period = 2500 * PS
    names = []

    def fake(name, settings, **options):
        names.append(name)
        return [cycle(setting.band, setting.fine, period + (setting.fine - code - 0.5) * 7 * PS)
                for setting in settings], {"ref_to_a": 150 * PS}

    monkeypatch.setattr(relock, "stepped", fake)
    monkeypatch.setattr(relock.blocks, "run_bbpd_offset", lambda: 1.5 * PS)
    osc, timing, found_band, length, coarse, dense = relock.measure(relock.start_band())
    assert sorted(names) == ["dense_a", "dense_b"]
    assert found_band == band and coarse == []
    assert timing["offset"] == pytest.approx(1.5 * PS)
    assert abs(length // relock.M - code) <= 1
    assert {cycle.setting.fine for cycle in dense} == set(range(code - relock.DENSE_BELOW, code + relock.DENSE_ABOVE + 1))


def test_the_listed_start_runs_the_deck_beside_the_tables(monkeypatch, capsys):
    corner(monkeypatch, "ff")
    order = []

    class Stop(Exception):
        pass

    def deck(band, length):
        order.append(("deck", band, length))
        return None, {}

    def tables(listed):
        order.append(("tables", listed))
        raise Stop

    monkeypatch.setattr(relock, "run_transistors", deck)
    monkeypatch.setattr(relock, "measure", tables)
    with pytest.raises(Stop):
        relock.main()
    band, length = relock.STARTS["ff"]
    assert order == [("deck", band, length - 4 * 8), ("tables", (band, length))]


# The ff relock case as the bench ran it

FF_CASE = Path(__file__).parent / "cases" / "relock_ff_1p26V_m40C.log"


def bench_output(path):
    values = {}
    for line in path.read_text().splitlines():
        if not line or line.startswith(("#", "note:")):
            continue
        key, equals, value = line.partition(" = ")
        if not equals:
            raise ValueError(f"unparsed line {line!r} in {path}")
        values[key] = value
    return values


def ff_case(table=relock.oscillator):
    """Model J_m errors of runs 1 to the transistor count less one from the case's start, the transistor run's,
    and both counts."""
    values = bench_output(FF_CASE)
    band = int(values["band"])
    prefix = f"period_band{band}_code"
    cycles = [cycle(band, int(key[len(prefix):-3]), float(value) * PS)
              for key, value in values.items() if key.startswith(prefix)]
    osc = table(cycles)
    timing = {name: float(values[f"fit_{name}_ps"]) * PS for name in ("ref_to_a", "j_to_a", "offset")}
    start, transistor = int(values["start_length"]), int(values["cycles_transistor"])
    theirs = [float(values[f"run{run}_j_error_transistor_ps"]) * PS for run in range(1, transistor)]
    reference = relock.matched_reference(relock.model_j_error(osc, timing, start), theirs[0])
    ours = relock.model_j_errors(osc, timing, start, transistor - 1, reference)
    return values, ours, theirs, relock.model_cycles(osc, timing, start, reference), transistor


def straight_through(cycles):
    return model.Oscillator.from_points({relock.MODEL_BAND: sorted((one.setting.fine, one.period) for one in cycles)})


def test_ff_case_is_the_run_that_missed():
    values, _, theirs, _, transistor = ff_case()
    assert (int(values["start_length"]), int(values["lock_length"]), values["band"]) == (1830, 1862, "3")
    assert transistor == 21
    assert np.array(theirs[:5]) / PS == pytest.approx([-111.3, -106.3, -55.7, -3.4, 53.7])


def test_ff_case_model_follows_the_transistor_run():
    values, ours, theirs, modelled, transistor = ff_case()
    _, gap = relock.largest_gap(theirs, ours)
    assert gap < 12 * PS
    assert modelled == 21
    assert relock.agreement_pct(transistor, modelled) <= 20
    # the bench printed the same
    assert int(values["cycles_model"]) == modelled
    printed = [float(values[f"run{run}_j_error_model_ps"]) * PS for run in range(1, transistor)]
    assert np.array(ours) == pytest.approx(printed, abs=0.2 * PS)


def test_ff_case_table_straight_through_the_scatter_parts_at_the_second_step():
    _, ours, theirs, modelled, transistor = ff_case(straight_through)
    # lands 12.5 ps late after two whole steps where the transistors were still 3.4 ps early
    assert ours[3] / PS == pytest.approx(12.5, abs=0.2)
    run, gap = relock.largest_gap(theirs, ours)
    assert (run, round(gap / PS)) == (6, 47)
    assert modelled == 14
    assert relock.agreement_pct(transistor, modelled) > 20
