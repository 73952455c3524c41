"""Known-answer cases for the osc_overlap bench's calibration, plan, restart count and coverage."""

import numpy as np
import pytest

from lavmul import overlap
from waveforms import square

VDD = 1.2
PS = 1e-12
NS = 1e-9
PERIOD = 800 * PS
HIGH = 380 * PS
REF_TO_A = 150 * PS



def sweep_waves(refs, starts, cycles=None, stop=None):
    """A runs of m cycles from the reference edges marked in `starts`; `cycles` overrides a run's count."""
    m = overlap.M
    rises = []
    for k, (ref, start) in enumerate(zip(refs, starts)):
        if start:
            count = m if cycles is None or cycles[k] is None else cycles[k]
            rises += list(ref + REF_TO_A + PERIOD * np.arange(count))
    rises = np.array(rises)
    stop = stop if stop is not None else refs[-1] + 8 * NS
    time = np.arange(0, stop, 2 * PS)
    return {"time": time, "ckref": square(time, refs, np.array(refs) + 2 * NS),
            "a": square(time, rises, rises + HIGH)}


FALL = REF_TO_A + (overlap.M - 1) * PERIOD + HIGH


def test_calibration_known_delays():
    found = overlap.calibration(sweep_waves([11 * NS], [True]), VDD)
    assert found.reference_to_a == pytest.approx(REF_TO_A, abs=0.05 * PS)
    assert found.fall == pytest.approx(FALL, abs=0.05 * PS)
    assert found.period == pytest.approx(PERIOD, abs=0.05 * PS)


def test_calibration_reads_the_last_run():
    # the first run is made 300 ps longer in every cycle, as after reset
    refs = [11 * NS, 20 * NS]
    time = np.arange(0, 29 * NS, 2 * PS)
    slow = refs[0] + REF_TO_A + (PERIOD + 300 * PS) * np.arange(overlap.M)
    fast = refs[1] + REF_TO_A + PERIOD * np.arange(overlap.M)
    rises = np.concatenate([slow, fast])
    data = {"time": time, "ckref": square(time, refs, np.array(refs) + 2 * NS), "a": square(time, rises, rises + HIGH)}
    found = overlap.calibration(data, VDD)
    assert found.fall == pytest.approx(FALL, abs=0.05 * PS)
    assert found.period == pytest.approx(PERIOD, abs=0.05 * PS)


def test_calibration_short_run_fails():
    with pytest.raises(ValueError):
        overlap.calibration(sweep_waves([11 * NS], [True], cycles=[6]), VDD)


def test_plan_spare_after_every_offset():
    moments = overlap.plan(6.0, [-50, 30, 5])
    steps = np.round(np.diff(moments), 4)
    assert list(steps) == [5.95, 6.6, 6.03, 6.6, 6.005, 6.6]
    assert moments[0] == overlap.FIRST_EDGE_NS


def test_plan_starts_with_the_calibration_edges():
    moments = overlap.plan(6.0, [30], second_ns=19.5)
    assert moments[:2] == [overlap.FIRST_EDGE_NS, 19.5]
    assert list(np.round(np.diff(moments[1:]), 4)) == [6.03, 6.6]


def test_deck_holds_the_code_at_the_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(overlap.spice, "deck_head", lambda title, parents=(): f"* {title}\n")
    text = overlap.deck(tmp_path / "core_top.vvp", [11.0], 2.0, 20.0, "test")
    assert "xbband0 band0 band0_src" in text
    assert "vband0_src band0_src 0 0" in text
    assert "band0_x" not in text
    assert "xbout_osc_rst_n osc_rst_n osc_rst_n_x" in text
    assert "seln0_d" in text.split("aopen [")[1].split("]")[0]


def test_sweep_every_restart_in_time():
    fall = FALL
    # whole run, overrun at -100 ps, spare restarts, test at +50 ps starts, spare tests +200 ps
    refs = np.cumsum([11 * NS, fall - 100 * PS, fall + 200 * PS, fall + 50 * PS, fall + 200 * PS])
    figures = overlap.sweep_figures(sweep_waves(refs, [True, False, True, True, True]), VDD, REF_TO_A)
    assert figures["failures"] == 0
    assert figures["whole_runs"] == 4
    assert figures["edges"] == 5
    assert np.sort(figures["offsets"]) == pytest.approx([-100 * PS, 50 * PS, 200 * PS], abs=0.05 * PS)


def test_sweep_two_missed_starts_fail():
    fall = FALL
    refs = np.cumsum([11 * NS, fall - 100 * PS, fall + 200 * PS, fall + 200 * PS])
    figures = overlap.sweep_figures(sweep_waves(refs, [True, False, False, True]), VDD, REF_TO_A)
    assert figures["failures"] == 1


def test_sweep_broken_run_is_not_a_restart():
    # the spare starts a run one cycle short, and so does the edge after it
    fall = FALL
    refs = np.cumsum([11 * NS, fall - 100 * PS, fall + 200 * PS, fall + 200 * PS])
    data = sweep_waves(refs, [True, False, True, True], cycles=[None, None, 7, None])
    figures = overlap.sweep_figures(data, VDD, REF_TO_A)
    assert figures["failures"] == 1
    assert figures["whole_runs"] == 2


def test_sweep_last_edge_must_start():
    fall = FALL
    refs = np.cumsum([11 * NS, fall + 100 * PS])
    figures = overlap.sweep_figures(sweep_waves(refs, [True, False]), VDD, REF_TO_A)
    assert figures["failures"] == 1


def test_sweep_without_reference_edges_fails():
    data = sweep_waves([11 * NS], [True])
    with pytest.raises(ValueError):
        overlap.sweep_figures(data, VDD, REF_TO_A)


def test_coverage_accepts_a_wide_sweep():
    overlap.coverage(np.array(overlap.OFFSETS_PS + [200]) * PS)


@pytest.mark.parametrize("offsets", [[-150, -60, -25, -10, -3, 3, 10, 25, 60],
                                     [-60, -25, -10, -3, 3, 10, 25, 60, 150, 200],
                                     [-150, -60, -25, -10, -3, 3, 10, 25, 60, 90, 400]])
def test_coverage_rejects_a_short_or_one_sided_sweep(offsets):
    with pytest.raises(ValueError):
        overlap.coverage(np.array(offsets) * PS)
