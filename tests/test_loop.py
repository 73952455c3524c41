"""Known-answer cases for the loop bench's fit, lock fit, start point and transistor-run figures."""

import numpy as np
import pytest

from lavmul import cosim, loop
from waveforms import square

VDD = 1.2
PS = 1e-12
NS = 1e-9



# Fit

def period_of(code):
    return 1900 * PS + 3.5 * PS * code


def fit_waves(codes, ref_to_a=180 * PS, j_to_a=150 * PS, m=loop.M, first_code=None, start=11 * NS, third=0.0,
              first_gap=None, first_slow=0.0):
    """Runs of m cycles, one a fit reference period, cycles 1 and 2 on the previous run's code.

    `third` is added to cycle 3 of every run, `first_slow` to cycles 1 to 3 of the first run, whose reference
    period is `first_gap` (default: the fit's period).
    """
    period_s = loop.FIT_PERIOD_NS * NS
    first_gap = period_s if first_gap is None else first_gap
    refs = start + np.concatenate(([0.0], first_gap + period_s * np.arange(len(codes) - 1)))
    rises_a, rises_j = [], []
    for k, (ref, code) in enumerate(zip(refs, codes)):
        previous = codes[k - 1] if k else (code if first_code is None else first_code)
        cycles = [period_of(previous)] * 2 + [period_of(code) + third] + [period_of(code)] * (m - 3)
        if k == 0:
            cycles = [cycle + first_slow for cycle in cycles[:3]] + cycles[3:]
        run = ref + ref_to_a + np.concatenate(([0], np.cumsum(cycles)))
        rises_a += list(run[:-1])
        rises_j += list(run[1:] - j_to_a)
    time = np.arange(0, refs[-1] + period_s, 2 * PS)
    rises_a, rises_j = np.array(rises_a), np.array(rises_j)
    return {"time": time, "ckref": square(time, refs, refs + 10 * NS),
            "a": square(time, rises_a, rises_a + 0.9 * NS), "j": square(time, rises_j, rises_j + 0.9 * NS)}


def test_fit_runs_known_delays_and_lengths():
    codes = [30, 30, 38]
    runs = loop.fit_runs(fit_waves(codes), VDD, codes)
    assert [run.length for run in runs] == [300, 300, 364]
    assert runs[2].periods == pytest.approx([period_of(38)] * 6, abs=0.05 * PS)
    assert runs[0].periods == pytest.approx([period_of(30)] * 6, abs=0.05 * PS)
    for run in runs:
        assert run.reference_to_a == pytest.approx(180 * PS, abs=0.05 * PS)
        assert run.j_to_a == pytest.approx(150 * PS, abs=0.05 * PS)
    # 180 ps + 8 cycles at 2033 ps + 2 at 2005 ps - 150 ps - 20 ns
    assert runs[2].j_error == pytest.approx((30 + 8 * 2033 + 2 * 2005 - 20000) * PS, abs=0.05 * PS)


def test_fit_runs_skip_cycle_three():
    codes = [30, 30, 38]
    runs = loop.fit_runs(fit_waves(codes, third=-4 * PS), VDD, codes)
    assert runs[2].periods == pytest.approx([period_of(38)] * 6, abs=0.05 * PS)
    assert runs[2].j_to_a == pytest.approx(150 * PS, abs=0.05 * PS)


def test_fit_runs_first_run_keeps_the_initial_code():
    codes = [30, 30, 38]
    runs = loop.fit_runs(fit_waves(codes), VDD, codes)
    assert runs[0].j_error == pytest.approx(runs[1].j_error, abs=0.05 * PS)


def test_fit_runs_slow_first_run_in_its_longer_period():
    # cycles 1 to 3 of the first run 1.2 ns long each: that run lasts 23.3 ns, past the 22 ns of the others
    codes = [30, 30, 38]
    runs = loop.fit_runs(fit_waves(codes, first_gap=loop.FIT_FIRST_NS * NS, first_slow=1.2 * NS), VDD, codes)
    assert [run.length for run in runs] == [300, 300, 364]
    assert runs[2].periods == pytest.approx([period_of(38)] * 6, abs=0.05 * PS)
    assert runs[1].j_error == pytest.approx(runs[0].j_error - 3.6 * NS, abs=0.05 * PS)


def test_fit_runs_slow_first_run_in_a_short_period_fails():
    codes = [30, 30, 38]
    with pytest.raises(ValueError, match="cycles"):
        loop.fit_runs(fit_waves(codes, first_slow=1.2 * NS), VDD, codes)


def test_fit_runs_wrong_cycle_count_fails():
    codes = [30, 30, 38]
    with pytest.raises(ValueError, match="cycles"):
        loop.fit_runs(fit_waves(codes, m=8), VDD, codes)


def test_fit_runs_missing_reference_edge_fails():
    codes = [30, 30, 38]
    with pytest.raises(ValueError, match="reference edges"):
        loop.fit_runs(fit_waves(codes[:2]), VDD, codes)


def test_fit_runs_missing_j_fails():
    codes = [30, 30, 38]
    data = fit_waves(codes)
    data["j"] = np.zeros_like(data["time"])
    with pytest.raises(ValueError):
        loop.fit_runs(data, VDD, codes)


def test_period_rows_mean_by_code():
    runs = [loop.FitRun(300, 30, np.array([2.0, 2.2]) * NS, 0, 0, 0),
            loop.FitRun(364, 38, np.array([2.4]) * NS, 0, 0, 0),
            loop.FitRun(300, 30, np.array([2.1]) * NS, 0, 0, 0)]
    assert loop.period_rows(runs) == [(30, pytest.approx(2.1 * NS)), (38, pytest.approx(2.4 * NS))]


def test_period_rows_need_two_codes():
    with pytest.raises(ValueError):
        loop.period_rows([loop.FitRun(300, 30, np.array([2.0]) * NS, 0, 0, 0)])


def test_oscillator_is_the_line_through_the_rows():
    model = loop.oscillator(1, [(30, period_of(30)), (38, period_of(38))])
    assert model.table.shape == (2, 513)
    assert model.table[1, 0] == pytest.approx(1900 * PS)
    assert model.table[1, 512] == pytest.approx(period_of(512))



# Lock fit

def linear_period(code, eps=0, base_ps=1890.11, step_ps=3.5):
    return (base_ps + step_ps * (code + eps)) * PS


def pin_waves(pins, starts, start_code, period=linear_period, ref_to_a=180 * PS, j_to_a=150 * PS, m=loop.M,
              tail=1 * NS):
    """Runs from reference edges at `starts` (s), as the lines take the pins: cycles 1 and 2 at the previous
    run's code plus its eps12, the rest at the run's code with eps in the last n of them."""
    rises_a, rises_j = [], []
    previous = loop.Pins(start_code)
    for start, pins_now in zip(starts, pins):
        cycles = [period(previous.code, previous.eps12)] * 2
        cycles += [period(pins_now.code, int(k >= m - 2 - pins_now.n)) for k in range(m - 2)]
        run = start + ref_to_a + np.concatenate(([0], np.cumsum(cycles)))
        rises_a += list(run[:-1])
        rises_j += list(run[1:] - j_to_a)
        previous = pins_now
    time = np.arange(0, starts[-1] + loop.REFERENCE_S + tail, 2 * PS)
    starts, rises_a, rises_j = np.array(starts), np.array(rises_a), np.array(rises_j)
    return {"time": time, "ckref": square(time, starts, starts + 10 * NS),
            "a": square(time, rises_a, rises_a + 0.9 * NS), "j": square(time, rises_j, rises_j + 0.9 * NS)}


def fake_lock_fit(monkeypatch, tmp_path, period=linear_period):
    """lock_fit_runs with its decks replaced by known waveforms. Returns each deck's pins, edges and name."""
    decks = []

    def deck(title, band, pins, starts_ns, stop_ns, change_ns, start_code, data):
        decks.append({"pins": pins, "starts": np.array(starts_ns) * NS, "start_code": start_code, "data": data,
                      "change_ns": change_ns, "stop_ns": stop_ns})
        return ""

    def read(path, names):
        last = decks[-1]
        assert path.name == last["data"]
        return pin_waves(last["pins"], last["starts"], last["start_code"], period)

    monkeypatch.setattr(loop, "open_loop_deck", deck)
    monkeypatch.setattr(loop.spice, "run", lambda name, text: "")
    monkeypatch.setattr(loop.spice, "corner", lambda: {"vdd": VDD})
    monkeypatch.setattr(loop.spice, "folder", lambda: tmp_path)
    monkeypatch.setattr(loop.waves, "read_wrdata", read)
    return decks


def j_error_ps(length):
    # 180 ps to A, ten cycles of 1890.11 ps plus 3.5 ps a step of run length, 150 ps back to J, against 20 ns
    return 180 + loop.M * 1890.11 + 3.5 * length - 150 - 20000


def test_realise_follows_the_controller_across_eps12():
    # 2305 has r = 5: cycles 1 and 2 at 231 through eps12; after it 2304 needs n = 4 - 2 = 2, and 2305 after
    # 2304 (eps12 clear) needs n = 5
    pins = loop.realise([2305, 2305, 2304, 2305], 231)
    assert pins == [loop.Pins(230, 3, 1), loop.Pins(230, 3, 1), loop.Pins(230, 2, 0), loop.Pins(230, 5, 1)]
    assert loop.run_lengths(pins, 231) == [2305, 2305, 2304, 2305]


def test_realise_across_a_code():
    pins = loop.realise([2300, 2300, 2299, 2300], 230)
    assert pins == [loop.Pins(230), loop.Pins(230), loop.Pins(229, 7, 1), loop.Pins(230)]
    assert loop.run_lengths(pins, 230) == [2300, 2300, 2299, 2300]


@pytest.mark.parametrize("lengths, start", [([2309], 230), ([2300, 2290], 230), ([-1], 0), ([2300.0], 230),
                                            ([True], 0)])
def test_realise_unreachable_lengths_fail(lengths, start):
    with pytest.raises(ValueError):
        loop.realise(lengths, start)


def test_fit_runs_take_n_and_eps12():
    pins = loop.realise([306, 306, 305, 306], 31)
    starts = 11 * NS + NS * np.array([0.0, 30.0, 50.0, 70.0])
    runs = loop.fit_runs(pin_waves(pins, starts, 31), VDD, pins, period_s=21 * NS, start_code=31)
    assert [run.length for run in runs] == [306, 306, 305, 306]
    for run in runs:
        assert run.j_error == pytest.approx(j_error_ps(run.length) * PS, abs=0.05 * PS)


def test_fit_runs_garbled_pins_fail():
    with pytest.raises(ValueError):
        loop.fit_runs(fit_waves([30, 30, 38]), VDD, [30, "30", 38])
    with pytest.raises(ValueError):
        loop.fit_runs(fit_waves([30, 30, 38]), VDD, [])


def test_lock_bracket_between_neighbours_in_both_orders():
    pair = [(305, -1.4 * PS), (306, 2.1 * PS)]
    for points in (pair, pair[::-1]):
        assert loop.lock_bracket(points, 3.5 * PS) == (305, True)


def test_lock_bracket_zero_error_is_late():
    assert loop.lock_bracket([(305, -3.5 * PS), (306, 0.0)], 3.5 * PS) == (305, True)
    # 305 on the edge is not early, so the crossing is 305.0 and 304 the last early length
    assert loop.lock_bracket([(305, 0.0), (306, 3.5 * PS)], 3.5 * PS) == (304, False)


@pytest.mark.parametrize("points, expected", [
    ([(300, -18.9 * PS), (301, -15.4 * PS)], 305),
    ([(311, 19.6 * PS), (310, 16.1 * PS)], 305),
    ([(305, 2.0 * PS), (306, -3.0 * PS)], 304),
])
def test_lock_bracket_pair_that_does_not_bracket(points, expected):
    assert loop.lock_bracket(points, 3.5 * PS) == (expected, False)


def test_lock_bracket_extrapolation_keeps_to_the_measured_sides():
    # the lock fit at ff: every run early, the longest not the nearest the edge
    early = [(2428, -26.6 * PS), (2429, -12.05 * PS), (2431, -1.78 * PS), (2432, -2.37 * PS)]
    late = [(2431, 2.37 * PS), (2432, 1.78 * PS)]
    for order in (early, early[::-1]):
        assert loop.lock_bracket(order, 4.8 * PS) == (2432, False)
    for order in (late, late[::-1]):
        assert loop.lock_bracket(order, 4.8 * PS) == (2430, False)


def test_lock_bracket_takes_the_pair_nearest_the_edge():
    points = [(300, -1.0 * PS), (301, 9.0 * PS), (306, -2.0 * PS), (307, 1.0 * PS)]
    for order in (points, points[::-1]):
        assert loop.lock_bracket(order, 3.5 * PS) == (306, True)


def test_lock_bracket_averages_runs_of_one_length():
    assert loop.lock_bracket([(305, -4 * PS), (305, 2 * PS), (306, 3 * PS)], 3.5 * PS) == (305, True)


@pytest.mark.parametrize("points, slope", [
    ([], 3.5 * PS),
    ([(305, float("nan")), (306, 2 * PS)], 3.5 * PS),
    ([(305.5, -1 * PS), (306, 2 * PS)], 3.5 * PS),
    ([(True, -1 * PS), (306, 2 * PS)], 3.5 * PS),
    ([(305, -1 * PS), (306, 2 * PS)], 0.0),
    ([(305, -1 * PS), (306, 2 * PS)], -3.5 * PS),
    ([(305, -1 * PS), (306, 2 * PS)], float("nan")),
])
def test_lock_bracket_garbled_points_fail(points, slope):
    with pytest.raises(ValueError):
        loop.lock_bracket(points, slope)


def test_lock_fit_brackets_in_one_deck(monkeypatch, tmp_path, capsys):
    decks = fake_lock_fit(monkeypatch, tmp_path)
    assert loop.lock_fit(1, 305, 3.5 * PS) == (305, True)
    assert len(decks) == 1
    assert loop.run_lengths(decks[0]["pins"], decks[0]["start_code"]) == [306, 306, 305, 306]
    first = loop.FIRST_EDGE_NS
    assert decks[0]["starts"] / NS == pytest.approx([first, first + 30, first + 50, first + 70])
    assert decks[0]["change_ns"] == loop.LOCK_FIT_CHANGE_NS
    assert decks[0]["stop_ns"] == pytest.approx(first + 91)
    out = capsys.readouterr().out
    assert "lockfit0_run0_j_error_ps = -1.400" in out
    assert "lockfit0_run1_j_error_ps = 2.100" in out
    assert "lockfit_decks = 1" in out


@pytest.mark.parametrize("estimate", [300, 311])
def test_lock_fit_second_deck_at_the_extrapolated_pair(monkeypatch, tmp_path, capsys, estimate):
    decks = fake_lock_fit(monkeypatch, tmp_path)
    assert loop.lock_fit(1, estimate, 3.5 * PS) == (305, True)
    assert [loop.run_lengths(deck["pins"], deck["start_code"])[2] for deck in decks] == [estimate, 305]
    assert [deck["data"] for deck in decks] == ["lockfit0.data", "lockfit1.data"]
    out = capsys.readouterr().out
    assert "does not bracket" in out
    assert "lockfit_decks = 2" in out


def test_lock_fit_stops_after_its_last_deck(monkeypatch, tmp_path, capsys):
    # a slope twice the real one leaves both decks early: 281 + 85.4 / 7 puts the second at 293, and
    # 294 + 39.9 / 7 = 299.7 is the extrapolation that remains
    decks = fake_lock_fit(monkeypatch, tmp_path)
    assert loop.lock_fit(1, 280, 7.0 * PS) == (299, False)
    assert len(decks) == loop.LOCK_FIT_DECKS
    assert "lockfit_bracketed = 0" in capsys.readouterr().out


def test_open_loop_deck_sets_the_pins_after_each_edge(monkeypatch):
    monkeypatch.setattr(loop.spice, "deck_head", lambda title, parents=(): f"* {title}\n")
    monkeypatch.setattr(loop.cosim, "core_instance", lambda: [])
    pins = loop.realise([305, 305, 304, 305], 31)
    text = loop.open_loop_deck("lock fit", 1, pins, [11.0, 41.0, 61.0, 81.0], 102.0, 0.5, 31, "lockfit0.data")
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("v")}
    # eps12 set for 305 (r = 5) and clear for 304; n = 3, 3, 4 - 2 and then 5 after 304
    assert sources["veps12_src"] == ("veps12_src eps12_src 0 pwl(0 {vdd} 41.470n {vdd} 41.500n {vdd} "
                                     "61.470n {vdd} 61.500n 0 81.470n 0 81.500n {vdd})")
    assert sources["vn0_src"] == sources["veps12_src"].replace("eps12", "n0")
    assert sources["vn1_src"].endswith("61.470n {vdd} 61.500n {vdd} 81.470n {vdd} 81.500n 0)")
    assert sources["vn2_src"].endswith("61.470n 0 61.500n 0 81.470n 0 81.500n {vdd})")
    assert "tran 19.9993p 102.000n\n" in text and "uic" not in text
    assert "wrdata lockfit0.data " in text
    fit_text, _ = loop.fit_deck(1, [30, 30, 38])
    assert "veps12_src eps12_src 0 0" in fit_text
    first = loop.FIRST_EDGE_NS
    assert (f"pwl(0 0 {first + 24.97:.3f}n 0 {first + 25:.3f}n 0 {first + 46.97:.3f}n 0 {first + 47:.3f}n {{vdd}})"
            in fit_text)


# Start point

@pytest.mark.parametrize("length, state", [(340, (34, 0, 34)), (344, (34, 0, 34)), (345, (34, 1, 35)),
                                           (349, (34, 1, 35))])
def test_start_state_follows_the_eps12_rule(length, state):
    assert loop.start_state(length) == state


def test_code_levels_bits():
    levels = loop.code_levels(2, 16 * 5 + 9, n=6)
    word = "".join(str(levels[name]) for name in cosim.CODE_BITS)
    assert word == "10" + "00101" + "1001" + "0110"


# Transistor run

def core_waves(j_offsets, early, counts=None, current=-5e-3, start=2 * NS):
    """Runs of m cycles from reference edges 20 ns apart; the mth J of run k lands j_offsets[k] from edge k+1."""
    m = loop.M
    refs = start + loop.REFERENCE_S * np.arange(len(j_offsets) + 1)
    time = np.arange(0, refs[-1] + 3 * NS, 2 * PS)
    rises, j_rises, clocks = [], [], refs + 0.3 * NS
    for run, begin in enumerate(refs[:-1]):
        cycles = m if counts is None else counts[run]
        last = refs[run + 1] + j_offsets[run]
        step = (last - begin) / m
        rises += list(begin + 0.1 * NS + step * np.arange(cycles))
        j_rises += list(begin + step * np.arange(1, m)) + [last]
    rises = np.array(rises + [refs[-1] + 0.1 * NS])
    early_level = np.zeros_like(time)
    for clock, decision in zip(clocks[1:], early):
        early_level[time >= clock + 0.1 * NS] = VDD * decision
    return {"time": time,
            "ckref": square(time, refs, refs + 10 * NS),
            "a": square(time, rises, rises + 0.8 * NS),
            "j": square(time, j_rises, np.array(j_rises) + 0.8 * NS),
            "sel_ref": np.zeros_like(time),
            "early": early_level,
            "clk_ctl": square(time, clocks, clocks + 10 * NS),
            "ckout": square(time, rises, rises + 0.8 * NS),
            "i(vdd)": np.full_like(time, current)}


OFFSETS = [-8 * PS, 9 * PS, -7 * PS, 10 * PS]


def test_run_figures_right_signs_and_counts():
    figures = loop.run_figures(core_waves(OFFSETS, [1, 0, 1, 0]), VDD, measured=4)
    assert figures["sign_errors"] == 0
    assert figures["decisions"] == 4
    assert figures["decision_changes"] == 3
    assert figures["count_errors"] == 0
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_run_figures_swapped_sign_is_counted():
    figures = loop.run_figures(core_waves(OFFSETS, [0, 1, 1, 0]), VDD, measured=4)
    assert figures["sign_errors"] == 2
    assert figures["decision_changes"] == 2


def test_run_figures_turns_and_stretches():
    figures = loop.run_figures(core_waves(OFFSETS, [1, 0, 1, 0]), VDD, measured=4)
    assert (figures["first_turn"], figures["identical_max"]) == (1, 1)
    assert [figures[f"run{k}_j_error_ps"] for k in range(4)] == pytest.approx([-8, 9, -7, 10], abs=0.05)
    assert [figures[f"run{k}_early"] for k in range(4)] == [1, 0, 1, 0]
    held = loop.run_figures(core_waves(OFFSETS, [1, 1, 1, 0]), VDD, measured=4)
    assert (held["first_turn"], held["identical_max"]) == (3, 3)


def test_run_figures_close_decisions_are_not_judged():
    # J 3 ps early read late, and 4 ps late read early: both inside bbpd's offset budget
    offsets = [-3 * PS, 4 * PS, -8 * PS, 9 * PS]
    figures = loop.run_figures(core_waves(offsets, [0, 1, 1, 0]), VDD, measured=4)
    assert figures["sign_errors"] == 0
    assert figures["close_decisions"] == 2
    swapped = loop.run_figures(core_waves(offsets, [0, 1, 0, 1]), VDD, measured=4)
    assert swapped["sign_errors"] == 2
    assert swapped["close_decisions"] == 2


def test_run_figures_wrong_count():
    figures = loop.run_figures(core_waves(OFFSETS, [1, 0, 1, 0], counts=[10, 9, 10, 10]), VDD, measured=4)
    assert figures["count_errors"] == 1


def test_run_figures_period_spread():
    # In a run whose J lands off ps late, nine cycles last 2 ns + off/10 and the last one, which the next
    # reference edge ends, 2 ns - 9 off/10. Longest: 2 ns + 7.2 ps (off = -8 ps); shortest 2 ns - 9 ps.
    figures = loop.run_figures(core_waves(OFFSETS, [1, 0, 1, 0]), VDD, measured=4)
    assert figures["period_pp_ps"] == pytest.approx(16.2, abs=0.1)


def test_run_figures_read_only_the_last_cycles():
    # A first run 60 ps off and with a wrong count lies before the window, so neither shows.
    offsets = [60 * PS, *OFFSETS]
    figures = loop.run_figures(core_waves(offsets, [1, 1, 0, 1, 0], counts=[9, 10, 10, 10, 10]), VDD, measured=4)
    assert figures["period_pp_ps"] == pytest.approx(16.2, abs=0.1)
    assert figures["count_errors"] == 0
    assert figures["decision_changes"] == 3
    wide = loop.run_figures(core_waves(offsets, [1, 1, 0, 1, 0], counts=[9, 10, 10, 10, 10]), VDD, measured=5)
    assert wide["count_errors"] == 1
    assert wide["period_pp_ps"] > 50


def test_run_figures_positive_current_fails():
    with pytest.raises(ValueError):
        loop.run_figures(core_waves(OFFSETS[:2], [1, 0], current=5e-3), VDD, measured=2)


def test_run_figures_too_few_reference_edges_fail():
    with pytest.raises(ValueError):
        loop.run_figures(core_waves(OFFSETS, [1, 0, 1, 0]), VDD, measured=10)


def test_run_figures_missing_j_is_a_sign_error():
    data = core_waves(OFFSETS, [1, 0, 1, 0])
    # take away the mth J of the second run
    time = data["time"]
    gone = (time > 2 * NS + 2 * loop.REFERENCE_S - 0.5 * NS) & (time < 2 * NS + 2 * loop.REFERENCE_S + 1 * NS)
    data["j"][gone] = 0
    figures = loop.run_figures(data, VDD, measured=4)
    assert figures["sign_errors"] == 1
    assert figures["decisions"] == 4
    assert figures["decision_changes"] == 3


EARLY, LATE = True, False


@pytest.mark.parametrize("decisions, expected", [
    ([EARLY, LATE] * 5, 1),
    ([LATE, LATE, LATE, EARLY, LATE, EARLY, LATE, EARLY, LATE, EARLY], 3),
    ([EARLY] * 10, 10),
    ([LATE] * 10, 10),
    ([None, EARLY, LATE], 2),
    ([EARLY, None, LATE, LATE], 4),
    ([np.bool_(True), np.bool_(False)], 1),
])
def test_first_turn_known_lists(decisions, expected):
    assert loop.first_turn(decisions) == expected


@pytest.mark.parametrize("decisions, expected", [
    ([EARLY, EARLY, LATE, LATE, LATE], 3),
    ([EARLY, EARLY, EARLY, LATE, LATE], 3),
    ([LATE, LATE, EARLY, EARLY, EARLY, EARLY], 4),
    ([LATE, LATE, LATE, LATE, EARLY, EARLY], 4),
    ([EARLY, LATE] * 5, 1),
    ([EARLY, EARLY, None, EARLY, EARLY], 2),
    ([None, None], 0),
])
def test_identical_max_known_lists(decisions, expected):
    assert loop.identical_max(decisions) == expected


@pytest.mark.parametrize("decisions", [[], [1, 0], [EARLY, "late"], [EARLY, 0.0]])
def test_turns_and_stretches_of_garbled_decisions_fail(decisions):
    with pytest.raises(ValueError):
        loop.first_turn(decisions)
    with pytest.raises(ValueError):
        loop.identical_max(decisions)


def test_lock_figures_known_cycle():
    time = np.arange(0, 202 * NS, 10 * PS)
    refs = 2 * NS + 20 * NS * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10 * NS), "lock": square(time, [95 * NS], [])}
    # edges at 2, 22, ..., 82 ns come before the flag: five of them
    assert loop.lock_figures(data, VDD) == (1, 5)


def test_lock_figures_flag_that_drops_is_not_locked():
    time = np.arange(0, 202 * NS, 10 * PS)
    refs = 2 * NS + 20 * NS * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10 * NS), "lock": square(time, [95 * NS], [150 * NS])}
    assert loop.lock_figures(data, VDD)[0] == 0


def test_lock_figures_never_up():
    time = np.arange(0, 202 * NS, 10 * PS)
    refs = 2 * NS + 20 * NS * np.arange(10)
    data = {"time": time, "ckref": square(time, refs, refs + 10 * NS), "lock": np.zeros_like(time)}
    assert loop.lock_figures(data, VDD) == (0, 10)


# Deck helpers

CELLS = """\
* two cells
.subckt inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ pull-up
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt buf a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss
+ inv
xw m vss cparasitic c={kwire*2f}
* xghost m vss missing
.ends buf
"""


def test_device_count_through_subcircuits_and_includes(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    deck = tmp_path / "top.sp"
    deck.write_text(f'* top\n.include "{tmp_path / "cells.spice"}"\nxb1 a b vdd 0 buf\nxb2 b c vdd 0 buf\n'
                    "xi c d vdd 0 inv\nxc d 0 cap_cmim w=8u l=8u\nvdd vdd 0 1.2\n.end\n")
    assert cosim.device_count(deck) == {"transistors": 10, "wires": 2, "capacitors": 1}


def test_device_count_unknown_subcircuit_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("* top\nxb1 a b vdd 0 nothing\n.end\n")
    with pytest.raises(Exception, match="nothing"):
        cosim.device_count(deck)


def test_reference_edges_and_high_time():
    source = cosim.reference([11.0, 31.0], 10.0)[0]
    assert source.startswith("vref ref_src 0 pwl(0 0 10.9850n 0 11.0150n {vdd} 20.9850n {vdd} 21.0150n 0 ")
    assert source.endswith("30.9850n 0 31.0150n {vdd} 40.9850n {vdd} 41.0150n 0)")



# Settling run

def test_bridge_latencies_known_delays():
    time = np.arange(0, 20 * NS, 2 * PS)
    ref, a, j = 11 * NS, 11 * NS + 280 * PS, 11 * NS + 280 * PS + 1850 * PS
    data = {"time": time, "ckref": square(time, [ref], []), "a": square(time, [a], [a + NS]),
            "j": square(time, [j], [j + NS])}
    latency, j_latency = loop.bridge_latencies(data, VDD, 160 * PS, 1830 * PS)
    assert latency == pytest.approx(120 * PS, abs=0.05 * PS)
    assert j_latency == pytest.approx(20 * PS, abs=0.05 * PS)


def test_bridge_latencies_without_j_fail():
    time = np.arange(0, 20 * NS, 2 * PS)
    data = {"time": time, "ckref": square(time, [11 * NS], []), "a": square(time, [11.3 * NS], [12.3 * NS]),
            "j": square(time, [10 * NS], [10.5 * NS])}
    with pytest.raises(ValueError):
        loop.bridge_latencies(data, VDD, 160 * PS, 1830 * PS)


def test_transistor_deck_at_a_given_reference(monkeypatch):
    captured = {}

    def deck(title, vvp, arguments, band, code, edges_ns, *rest):
        captured.update(edges=edges_ns, arguments=arguments, code=code)
        return ""

    monkeypatch.setattr(loop.cosim, "core_deck", deck)
    loop.transistor_deck("core_top.vvp", 1, 2240, 20.0734e-9)
    assert len(captured["edges"]) == loop.WARM_CYCLES + loop.MEASURED_CYCLES + 1
    assert captured["edges"][1] - captured["edges"][0] == pytest.approx(loop.FIT_FIRST_NS)
    assert np.diff(captured["edges"][1:]) == pytest.approx(20.0734)
    assert "+preset_r=2240" in captured["arguments"] and "+preset_c_prev=224" in captured["arguments"]
    assert captured["code"] == 224


def test_transistor_deck_outlasts_the_last_decision(monkeypatch):
    monkeypatch.setattr(loop.cosim, "core_deck", lambda *arguments: "")
    _, stop = loop.transistor_deck("core_top.vvp", 1, 2129)
    last_edge = (loop.FIRST_EDGE_NS + loop.FIT_FIRST_NS
                 + (loop.WARM_CYCLES + loop.MEASURED_CYCLES - 1) * loop.REFERENCE_S * 1e9)
    assert stop - last_edge >= 0.15 + 0.5 + 0.4


def set_corner(monkeypatch, name, process, vdd, temp):
    for key, value in (("SIGNOFF_CORNER", name), ("SIGNOFF_PROCESS", process), ("SIGNOFF_VDD", vdd),
                       ("SIGNOFF_TEMP", temp)):
        monkeypatch.setenv(key, value)


def test_start_guess_takes_the_listed_guess_of_the_process(monkeypatch, capsys):
    set_corner(monkeypatch, "ff_1p26V_m40C", "ff", "1.26", "-40")
    monkeypatch.setattr(loop, "first_guess", lambda: pytest.fail("a listed process must not be measured"))
    assert loop.start_guess() == loop.GUESSES["ff"]
    assert "not measured here" in capsys.readouterr().out


def test_start_guess_measures_a_process_that_is_not_listed(monkeypatch):
    set_corner(monkeypatch, "sf_1p20V_25C", "sf", "1.2", "25")
    monkeypatch.setattr(loop, "first_guess", lambda: (3, 101, (51, 1e-9), (300, 3e-9)))
    assert loop.start_guess() == (3, 101)


@pytest.mark.parametrize("process, corner, start", [("tt", "tt_1p20V_25C", 2120), ("ss", "ss_1p14V_125C", 2117),
                                                    ("sf", "sf_1p20V_25C", 2116)])
def test_lock_fit_starts_at_the_listed_lead(monkeypatch, capsys, process, corner, start):
    set_corner(monkeypatch, corner, process, "1.2", "25")
    assert loop.lock_fit_start(2116) == start
    assert f"lockfit_lead = {start - 2116}" in capsys.readouterr().out
