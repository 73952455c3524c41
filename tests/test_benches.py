"""Known-answer cases for the figures that the tuning and duty benches compute from waveforms."""

import numpy as np
import pytest

from lavmul import oscdeck, spice
from lavmul.oscdeck import Edges, Setting, idle_times, pulse_widths
from lavmul.tuning import band_overlap_pct
from waveforms import square

VDD = 1.2
STEP = 1e-12



# Tuning

def test_overlap_known_answer():
    # band 1's top (520) lies 4 % above band 0's bottom (500)
    assert band_overlap_pct([(900, 500), (520, 300)]) == pytest.approx(4.0)


def test_overlap_picks_the_smallest_in_either_order():
    wide, narrow = [(900, 500), (600, 300)], [(300, 200), (210, 100)]
    first = band_overlap_pct([(900, 500), (600, 300), (310, 200), (205, 100)])
    second = band_overlap_pct([(900, 500), (510, 300), (400, 200), (300, 100)])
    assert first == pytest.approx(2.5)
    assert second == pytest.approx(2.0)
    assert band_overlap_pct(wide) == pytest.approx(20.0)
    assert band_overlap_pct(narrow) == pytest.approx(5.0)


def test_overlap_gap_is_negative():
    assert band_overlap_pct([(900, 500), (450, 300)]) == pytest.approx(-10.0)


def test_overlap_needs_two_bands():
    with pytest.raises(ValueError):
        band_overlap_pct([(900, 500)])


# Oscillator edges

def oscillator_waves(period=2e-9, high=0.9e-9, start=1e-9, cycles=6, ref_to_a=150e-12, j_to_a=120e-12):
    time = np.arange(0, start + (cycles + 1) * period, STEP)
    rises = start + ref_to_a + period * np.arange(cycles)
    data = {"time": time,
            "ckref": square(time, [start], []),
            "a": square(time, rises, rises + high),
            "j": square(time, rises[1:] - j_to_a, rises[1:] - j_to_a + high),
            "ckout": square(time, rises + 30e-12, rises + 30e-12 + high)}
    return data, rises


def test_edges_known_delays_and_duty():
    data, rises = oscillator_waves()
    edges = Edges(rises[2:5] + 30e-12, rises[2:4] + 30e-12 + 0.9e-9, data, VDD, 2)
    assert edges.period == pytest.approx(2e-9, abs=0.1e-12)
    assert edges.duty == pytest.approx(0.45, abs=1e-4)
    assert edges.reference_to_a == pytest.approx(150e-12, abs=0.5e-12)
    assert edges.j_to_a == pytest.approx(120e-12, abs=0.5e-12)


def test_edges_without_j_fail():
    data, rises = oscillator_waves()
    data["j"] = np.zeros_like(data["time"])
    edges = Edges(rises[2:5], rises[2:4] + 0.9e-9, data, VDD, 2)
    with pytest.raises(Exception):
        edges.j_to_a


def test_idle_times_known_answer():
    falls = np.array([1.3, 3.4, 5.2]) * 1e-9
    rises = np.array([0.0, 2.0, 4.0, 6.0]) * 1e-9
    assert idle_times(falls, rises) == pytest.approx(np.array([0.7, 0.6, 0.8]) * 1e-9)
    assert idle_times(falls[:2], rises[:3]) == pytest.approx(np.array([0.7, 0.6]) * 1e-9)


def test_idle_times_need_a_later_input():
    with pytest.raises(ValueError):
        idle_times([5e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        idle_times([1e-9], [])


def test_pulse_widths_known_answer():
    rises = np.array([1.0, 3.0, 5.0]) * 1e-9
    falls = np.array([1.2, 3.25, 5.1]) * 1e-9
    assert pulse_widths(rises, falls) == pytest.approx(np.array([0.2, 0.25, 0.1]) * 1e-9)
    assert pulse_widths(rises, falls[1:]) == pytest.approx(np.array([0.25, 0.1]) * 1e-9)
    with pytest.raises(ValueError):
        pulse_widths(rises, [])


def test_edges_pulses_and_idle():
    data, rises = oscillator_waves()
    data["b"] = square(data["time"], rises + 0.5e-9, rises + 0.7e-9)
    data["j"] = square(data["time"], rises[1:] - 0.12e-9, rises[1:] - 0.02e-9)
    edges = Edges(rises[1:5] + 30e-12, rises[1:4] + 30e-12 + 0.9e-9, data, VDD, 2)
    assert edges.pulses.max() == pytest.approx(0.2e-9, abs=0.5e-12)
    assert edges.pulses.min() == pytest.approx(0.1e-9, abs=0.5e-12)
    # line 1: a rises 2 ns after b fell 0.7 ns past it; line 2: b rises 0.52 ns after j falls
    assert edges.idle == pytest.approx(0.52e-9, abs=0.5e-12)


# duty bench: code for 500 MHz from two runs

def test_duty_code_for_target_known_line():
    from lavmul.duty import code_for_target
    # 2590 ps at 386 and 1976 ps at 258: 4.797 ps a code, so 2000 ps at code 263
    assert code_for_target((386, 2590e-12), (258, 1976e-12)) == 263
    assert code_for_target((258, 1976e-12), (386, 2590e-12)) == 263


def test_duty_code_for_target_rejects_bad_lines():
    from lavmul.duty import code_for_target
    with pytest.raises(ValueError):
        code_for_target((100, 2e-9), (100, 2.1e-9))
    with pytest.raises(ValueError):
        code_for_target((100, 2.1e-9), (200, 1.9e-9))
    with pytest.raises(ValueError):
        code_for_target((0, 5e-9), (100, 6e-9))


def test_duty_near_target():
    from lavmul.duty import near_target
    assert near_target(2.0e-9) and near_target(2.09e-9)
    assert not near_target(2.6e-9) and not near_target(1.0e-9)


# Transient sizing of open-loop runs

class Stop(Exception):
    pass


def stop_of_sweep(monkeypatch, process, settings):
    """The stop time (ns) of the first run that sweep() would make at a corner of this process."""
    seen = []
    monkeypatch.setattr(oscdeck.spice, "corner", lambda: {"process": process, "vdd": 1.2})

    def deck(schedule, stop, *rest):
        seen.append(stop)
        raise Stop

    monkeypatch.setattr(oscdeck, "oscillator", deck)
    with pytest.raises(Stop):
        oscdeck.sweep(settings, "sized", step_ps=20)
    return seen[0]


def test_one_code_runs_are_cut_at_the_faster_processes(monkeypatch):
    one = [Setting(0, 340)]
    slow = stop_of_sweep(monkeypatch, "ss", one)
    start = oscdeck.SELECT_LOOP
    # the start sequence, then 6.5 guessed periods of 3.30 ns at ss
    assert slow == pytest.approx(start + 6.5 * 1.5 * (0.95 + 340 * 0.0037), rel=1e-9)
    assert stop_of_sweep(monkeypatch, "ff", one) - start == pytest.approx(0.6 * (slow - start), rel=1e-9)
    assert stop_of_sweep(monkeypatch, "tt", one) - start == pytest.approx(0.8 * (slow - start), rel=1e-9)
    assert stop_of_sweep(monkeypatch, "nokit", one) == pytest.approx(slow, rel=1e-9)


def test_runs_of_several_codes_keep_their_change_instants(monkeypatch):
    two = [Setting(0, 460), Setting(0, 51)]
    assert stop_of_sweep(monkeypatch, "ff", two) == pytest.approx(stop_of_sweep(monkeypatch, "ss", two), rel=1e-9)


def test_oscillator_deck_starts_from_its_operating_point(monkeypatch):
    monkeypatch.setattr(oscdeck.spice, "deck_head", lambda title, parents=(): f"* {title}\n")
    text = oscdeck.oscillator(Setting(0, 100), 10.0, step_ps=20)
    assert "vdd vdd 0 {vdd}" in text and "vddb vddb 0 {vdd}" in text
    assert "tran 20p 10.000n\n" in text and "uic" not in text
    assert "vrst_n_src rst_n_src 0 pwl(0 0 2.0n 0 2.03n {vdd})" in text


# Logs that end a run

STEPPED_OP = """Warning: singular matrix:  check node n.xosc.xline2.xcoarse.xrb3.nsg13_lv_nmos#NOI

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Circuit: * deck
Initial Transient Solution
"""


def test_singular_matrix_in_the_operating_point_search_is_not_fatal():
    assert spice.fatal(STEPPED_OP) is None
    inside = "Note: Starting source stepping\nWarning: singular matrix:  check node a\nNote: source stepping completed\n"
    assert spice.fatal(inside) is None


def test_singular_matrix_outside_the_search_is_fatal():
    assert spice.fatal(STEPPED_OP + "Warning: singular matrix:  check node b\n") == "singular matrix"
    assert spice.fatal("Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node b\n") == \
        "singular matrix"


def test_a_failed_operating_point_search_is_fatal():
    failed = ("Note: Starting source stepping\nWarning: singular matrix:  check node a\n"
              "Warning: source stepping failed\nNote: Transient op started\n"
              "Error: Transient op failed, timestep too small\n")
    assert spice.fatal(failed) == "Error"
    assert spice.fatal("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n") == "Timestep too small"
    assert spice.fatal("") is None


class _Exited:
    """A stand-in for an ngspice process that exited with the given status."""

    def __init__(self, pid, code):
        self.pid, self.code = pid, code

    def wait(self):
        return self.code


def _fake_ngspice(monkeypatch, tmp_path, failing_logs):
    """Popen stand-in: a deck with .option klu writes the next failing log and exits 1; any other exits 0."""
    decks = []

    def popen(command, cwd, stdout, **keywords):
        text = (cwd / command[-1]).read_text()
        decks.append(text)
        if ".option klu" in text and failing_logs:
            stdout.write(failing_logs.pop(0))
            return _Exited(1000 + len(decks), 1)
        return _Exited(1000 + len(decks), 0)

    monkeypatch.setattr(spice.subprocess, "Popen", popen)
    return decks


def test_a_failed_operating_point_under_klu_runs_again_without_it(tmp_path, monkeypatch):
    log = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nTimestep too small\n"
    decks = _fake_ngspice(monkeypatch, tmp_path, [log])
    spice.run("deck", "* title\n.option klu\n.option rshunt=1e9\n.end\n", tmp_path)
    assert len(decks) == 2
    assert ".option klu" in decks[0] and ".option klu" not in decks[1]
    assert ".option rshunt=1e9" in decks[1]


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    decks = _fake_ngspice(monkeypatch, tmp_path, ["Error: no such vector ckref\n"])
    with pytest.raises(spice.SimulationError):
        spice.run("deck", "* title\n.option klu\n.end\n", tmp_path)
    assert len(decks) == 1
