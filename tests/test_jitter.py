from pathlib import Path

import numpy as np
import pytest

from lavmul import jitter, spice
from lavmul.waves import WaveformError

CASES = Path(__file__).parent / "cases"

PS = 1e-12
FC = 1e-15
F_OUT = 500e6


# kick response

def ramp_wave(time, moment, ramp, rising=True, vdd=1.2):
    """A node that crosses half supply at `moment` with a linear ramp of `ramp` seconds from rail to rail."""
    value = np.clip(0.5 + (time - moment) / ramp, 0, 1) * vdd
    return value if rising else vdd - value


def test_crossing_finds_time_and_ramp():
    time = np.arange(0, 2e-9, 1 * PS)
    value = ramp_wave(time, 1.0005e-9, 40 * PS, rising=False)
    moment, ramp = jitter.crossing(time, value, 1.2, 0.5e-9, 1.5e-9)
    assert moment == pytest.approx(1.0005e-9, abs=0.01 * PS)
    assert ramp == pytest.approx(40 * PS, rel=1e-3)


def test_crossing_picks_the_first_or_last_of_a_pulse():
    time = np.arange(0, 2e-9, 1 * PS)
    pulse = ramp_wave(time, 0.8e-9, 30 * PS, rising=False) + ramp_wave(time, 1.0e-9, 60 * PS)
    first, first_ramp = jitter.crossing(time, pulse, 1.2, 0.5e-9, 1.5e-9, "first")
    last, last_ramp = jitter.crossing(time, pulse, 1.2, 0.5e-9, 1.5e-9)
    assert first == pytest.approx(0.8e-9, abs=0.01 * PS) and first_ramp == pytest.approx(30 * PS, rel=1e-3)
    assert last == pytest.approx(1.0e-9, abs=0.01 * PS) and last_ramp == pytest.approx(60 * PS, rel=1e-3)


def test_crossing_without_an_edge_fails():
    time = np.arange(0, 2e-9, 1 * PS)
    with pytest.raises(spice.SimulationError):
        jitter.crossing(time, np.zeros_like(time), 1.2, 0.5e-9, 1.5e-9)


def clock_runs(shifts, probe_names=("chain",)):
    """Reference and kicked waveforms of every observed node, rising edges 300 ps after each input edge, with
    `shifts` (edge: seconds) added to lout in the kicked run."""
    _, count = jitter.schedule()
    time = np.arange(0, (jitter.FIRST_EDGE + (count + 1) * jitter.PERIOD) * 1e-9, 0.5 * PS)
    reference, kicked = {"time": time}, {"time": time}
    for node in ("lout", "ae", "cke", "bge"):
        probe = next(p for p in jitter.PROBES if p.observe == node)
        wave, moved = np.zeros_like(time), np.zeros_like(time)
        for edge in range(count):
            rise = jitter.input_time(probe, edge) + 300 * PS
            fall = rise + 0.5e-9
            delta = shifts.get(edge, 0.0) if node == "lout" else 0.0
            wave += ramp_wave(time, rise, 30 * PS) - ramp_wave(time, fall, 30 * PS)
            moved += ramp_wave(time, rise + delta, 30 * PS) - ramp_wave(time, fall, 30 * PS)
        reference[node], kicked[node] = wave, moved
    return reference, kicked


def test_kick_shift_gives_seconds_a_coulomb():
    plan, _ = jitter.schedule()
    edge = plan["chain"][2]
    reference, kicked = clock_runs({edge: -1.5 * PS})
    kicks = [jitter.Kick("chain", "xline.xcoarse.y1", e, 0.0, offset, 0.5 * FC)
             for e, offset in zip(plan["chain"], jitter.LINE_OFFSETS)]
    results = {probe.name: jitter.ProbeResult(probe, probe.node, 1.0) for probe in jitter.PROBES}
    floor = jitter.kick_shifts(kicks, reference, {1: kicked}, 1.2, results)
    shifts = results["chain"].shifts[1]
    assert shifts[2] == pytest.approx(-1.5 * PS / (0.5 * FC), rel=1e-3)
    assert np.abs(np.delete(shifts, 2)).max() < 1e-3 * PS / (0.5 * FC)
    assert floor < 1e-3 * PS


def test_sensitivity_integrals_of_a_flat_response():
    # flat h from -1.5 to 0.9 ramps, falling to zero 0.4 ramps outside: 2.8 ramps wide
    offsets, height, ramp = (-1.5, -0.7, 0.1, 0.9), 4e3, 20 * PS
    gamma1, gamma2 = jitter.sensitivity_integrals(offsets, [height] * len(offsets), ramp)
    assert gamma1 == pytest.approx(2.8 * height * ramp)
    assert gamma2 == pytest.approx(2.8 * height ** 2 * ramp)


def test_sensitivity_integrals_of_a_triangle_are_exact_for_gamma1():
    offsets = np.array([-2.1, -1.5, -0.9, -0.3, 0.3, 0.9])
    ends = offsets[0] - 0.3, offsets[-1] + 0.3
    peak = 0.3
    shape = np.interp(offsets, [ends[0], peak, ends[1]], [0, 1, 0])
    gamma1, _ = jitter.sensitivity_integrals(offsets, 5e3 * shape, 1.0)
    assert gamma1 == pytest.approx(5e3 * (ends[1] - ends[0]) / 2)


def test_sensitivity_integrals_reject_bad_kicks():
    with pytest.raises(ValueError):
        jitter.sensitivity_integrals([0.0, 0.5], [1.0, 2.0], 1.0)
    with pytest.raises(ValueError):
        jitter.sensitivity_integrals([0.0, 0.5, 0.5], [1.0, 2.0, 3.0], 1.0)
    with pytest.raises(ValueError):
        jitter.sensitivity_integrals([0.0, 0.5, 1.0], [1.0, np.nan, 3.0], 1.0)


# integration

def test_flat_phase_noise_gives_known_rms():
    frequency = jitter.grid()
    ssb = np.full_like(frequency, 1e-12)
    expected = np.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * np.pi * F_OUT)
    assert jitter.rms_jitter(frequency, ssb, F_OUT) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(2.2504 * PS, rel=1e-4)


def test_one_over_f_phase_noise_gives_known_rms():
    frequency = jitter.grid(points=20001)
    ssb = 1e-6 / frequency
    expected = np.sqrt(2 * 1e-6 * np.log(25e6 / 10e3)) / (2 * np.pi * F_OUT)
    assert jitter.rms_jitter(frequency, ssb, F_OUT) == pytest.approx(expected, rel=1e-4)


def test_integration_needs_the_whole_band():
    frequency = np.geomspace(1e5, 25e6, 100)
    with pytest.raises(ValueError):
        jitter.rms_jitter(frequency, np.ones_like(frequency) * 1e-12, F_OUT)
    frequency = jitter.grid()
    with pytest.raises(ValueError):
        jitter.rms_jitter(frequency, -np.ones_like(frequency), F_OUT)


def white(level):
    return lambda f: np.full_like(f, level)


def test_output_pattern_passes_a_spectrum_unchanged():
    frequency = np.geomspace(1e4, 2.4e8, 50)
    spectrum = lambda f: 1e-30 / np.abs(f)
    result = jitter.run_spectrum(frequency, spectrum, "output", 10, F_OUT)
    assert result == pytest.approx(spectrum(frequency), rel=1e-9)


@pytest.mark.parametrize("m", [8, 10, 12])
def test_loop_pattern_of_white_noise_has_known_variance_and_low_end(m):
    # white per-cycle error of variance s2: edge n of a run holds n of them
    s2 = (0.1 * PS) ** 2
    frequency = np.linspace(-F_OUT / 2, F_OUT / 2, 40001)[:-1]
    result = jitter.run_spectrum(frequency, white(s2 / F_OUT), "loop", m, F_OUT)
    variance = np.sum(result) * (frequency[1] - frequency[0])
    assert variance == pytest.approx(s2 * (m - 1) / 2, rel=1e-6)
    low = jitter.run_spectrum(np.array([10.0]), white(s2 / F_OUT), "loop", m, F_OUT)[0]
    assert low == pytest.approx(s2 / F_OUT * (m - 1) * (2 * m - 1) / 6, rel=1e-6)


def test_edge_pattern_holds_one_more_crossing_than_loop():
    s2, m = (0.1 * PS) ** 2, 10
    frequency = np.linspace(-F_OUT / 2, F_OUT / 2, 40001)[:-1]
    result = jitter.run_spectrum(frequency, white(s2 / F_OUT), "edge", m, F_OUT)
    variance = np.sum(result) * (frequency[1] - frequency[0])
    assert variance == pytest.approx(s2 * (m + 1) / 2, rel=1e-6)


def test_unknown_pattern_fails():
    with pytest.raises(ValueError):
        jitter.pattern_taps("ring", 10)


# noise

def test_white_level_from_integrated_totals():
    totals = jitter.read_totals((CASES / "noise_inverter.txt").read_text())
    band = (1e3, 1e10)
    expected = (4.5204431791e-07 ** 2 - 2.6231094209e-07 ** 2 - 1.9796401277e-14 ** 2) / (band[1] - band[0])
    assert jitter.white_level(totals, band) == pytest.approx(expected, rel=1e-9)
    # the same from the white source terms alone
    terms = sum(value for name, value in totals.items()
                if name != "total" and not jitter.FLICKER.search(name) and name.count("_") > 2)
    assert jitter.white_level(totals, band) == pytest.approx(terms / (band[1] - band[0]), rel=0.01)


def test_missing_total_fails():
    text = (CASES / "noise_inverter.txt").read_text()
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith("onoise_total ="))
    with pytest.raises(spice.SimulationError):
        jitter.read_totals(garbled)
    with pytest.raises(spice.SimulationError):
        jitter.read_totals("")


def test_flicker_above_total_fails():
    with pytest.raises(ValueError):
        jitter.white_level({"total": 1.0, "m1_flicker": 2.0}, (1e3, 1e9))


def test_node_noise_splits_flicker_from_white():
    frequency = np.geomspace(1e3, 1e9, 61)
    noise = jitter.NodeNoise(frequency, 1e-23 + 1e-15 / frequency, 1e-23)
    assert noise.flicker(np.array([1e6, -1e6]))[0] == pytest.approx(1e-21, rel=1e-6)
    assert noise.flicker(np.array([-1e6]))[0] == pytest.approx(1e-21, rel=1e-6)
    assert noise.flicker(np.array([4e9]))[0] == pytest.approx(2.5e-25, rel=1e-3)
    assert noise.spectrum(np.array([1e6]))[0] == pytest.approx(1.01e-21, rel=1e-6)


def test_garbled_noise_spectrum_fails(tmp_path):
    (tmp_path / "noise_line.data").write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 x\n")
    with pytest.raises(WaveformError):
        jitter.read_noise("@@totals line\nonoise_total = 1e-7\n@@end line\n", "line", tmp_path)


def test_missing_noise_spectrum_fails(tmp_path):
    with pytest.raises(WaveformError):
        jitter.read_noise("@@totals line\nonoise_total = 1e-7\n@@end line\n", "line", tmp_path)


# picking the stronger side and the worst

@pytest.mark.parametrize("seln, stronger", [(4, "e"), (12, "o")])
def test_probe_follows_the_stronger_side(seln, stronger):
    pick = next(probe for probe in jitter.PROBES if probe.name == "pick")
    drive = next(probe for probe in jitter.PROBES if probe.name == "drive")
    assert pick.path(2, seln) == f"xline.xcoarse.n{stronger}"
    assert drive.path(2, seln) == f"xline.{stronger}"
    assert jitter.weight_ratio(2, seln) == pytest.approx(4 / 12)
    assert jitter.weight_ratio(3, seln) == pytest.approx(4 / 12)


@pytest.mark.parametrize("selg, seln, stronger", [(3, 4, "o"), (3, 12, "e")])
def test_odd_selg_puts_the_late_tap_on_the_even_side(selg, seln, stronger):
    pick = next(probe for probe in jitter.PROBES if probe.name == "pick")
    assert pick.path(selg, seln) == f"xline.xcoarse.n{stronger}"


def test_chain_count_follows_selg():
    assert jitter.chain_nodes(0, 4) == 6
    assert jitter.chain_nodes(14, 9) == 34


def spread_results(first, second):
    results = {}
    for name, (g1, g2) in (("a", first), ("b", second)):
        probe = jitter.Probe(name, "chain", "n", "lout", "loop", lambda selg, seln: 1)
        result = jitter.ProbeResult(probe, "n", 1.0, offsets=list(jitter.SET_OFFSETS), ramp=1e-11)
        result.shifts = {1: [g1] * len(jitter.SET_OFFSETS), 2: [g2] * len(jitter.SET_OFFSETS)}
        results[name] = result
    return results


@pytest.mark.parametrize("order", [0, 1])
def test_linearity_picks_the_worst_probe_in_either_order(order):
    pairs = [(1.0e3, 1.02e3), (2.0e3, 2.2e3)]
    if order:
        pairs.reverse()
    assert jitter.linearity(spread_results(*pairs)) == pytest.approx(0.1)


@pytest.mark.parametrize("m", [8, 10, 12])
def test_run_end_of_white_noise_holds_m_crossings(m):
    s2 = (0.1 * PS) ** 2
    frequency = np.geomspace(1e4, F_OUT / m / 2, 30)
    result = jitter.run_end_spectrum(frequency, white(s2 / F_OUT), "loop", m, F_OUT)
    assert result == pytest.approx(np.full_like(frequency, m * s2 / (F_OUT / m)), rel=1e-9)
    assert not jitter.run_end_spectrum(frequency, white(s2 / F_OUT), "output", m, F_OUT).any()


def test_accumulate_white_clkbuf_noise_gives_known_rms():
    probe = next(p for p in jitter.PROBES if p.name == "clkbuf")
    frequency = np.geomspace(1e3, 1e9, 61)
    result = jitter.ProbeResult(probe, probe.node, 4.0, gamma1=2e-7, gamma2=2e-4)
    result.noise = jitter.NodeNoise(frequency, np.full_like(frequency, 5e-23), 5e-23)
    _, ssb, split, by_part, by_source = jitter.accumulate({"clkbuf": result})
    per_edge = 4.0 * 5e-23 * 2e-4 / 2
    expected = np.sqrt(2 * per_edge / F_OUT * (25e6 - 10e3))
    assert split["clkbuf"] == pytest.approx(1e12 * expected, rel=1e-4)
    assert by_part["white"] == pytest.approx(1e12 * expected, rel=1e-4)
    assert by_part["flicker"] == 0
    assert set(split) == set(jitter.SOURCES) and split["chain"] == 0
    assert 10 * np.log10(by_source["clkbuf"][0]) == pytest.approx(
        10 * np.log10((2 * np.pi * F_OUT) ** 2 * per_edge / F_OUT), abs=1e-6)


@pytest.mark.parametrize("linearity", [None, 3.2])
def test_report_prints_figures_and_notes_without_equals(linearity):
    frequency = jitter.grid()
    result = jitter.Estimate("tt_1p20V_25C", 0, 36, 1.5, dict.fromkeys(jitter.SOURCES, 0.1), 1.1, 0.9, 2.9,
                             frequency, np.full_like(frequency, -120.0), {}, linearity, 0.5, 10.0)
    lines = jitter.report(result).splitlines()
    notes = [line for line in lines if line.startswith("note:")]
    figures = dict(line.split(" = ") for line in lines if not line.startswith("note:"))
    assert all("=" not in line for line in notes) and "estimate" in notes[0]
    assert float(figures["jitter_rms_ps"]) == 1.5
    assert float(figures["phase_noise_1mhz_dbc"]) == -120.0
    assert ("kick_linearity_pct" in figures) == (linearity is not None)
    assert all("." not in name for name in figures)
