import numpy as np
import pytest

from lavmul.code import CODE_MAX, SELG_HIGH, SELG_LOW, SELG_MAX, Code, cycle_codes
from lavmul.model import (Controller, Crossings, Decision, LockPoint, Oscillator, Plant, Trace, cold_start,
                          cold_start_us, decision_pattern, drift_lock_held, lock_fraction, lock_point_sweep,
                          lock_run_length, ramp_lock_held, reference_edges, relock_cycles, simulate, steady_time)

PS = 1e-12
NS = 1e-9
T_REF = 20 * NS
STEP = 4 * PS
FIXED = 0.7 * NS

EARLY, LATE, OVERRUN = Decision.EARLY, Decision.LATE, Decision.OVERRUN


def nominal(seed=0, spread=0.5):
    return Oscillator.banded(FIXED, 3.5 * PS, band_ratio=1.4, spread=spread, seed=seed)


def reference_between(oscillator, m, length, band=0):
    """Reference period that reads run length `length` early and `length` + 1 late (no offset)."""
    return (steady_time(oscillator, m, band, length) + steady_time(oscillator, m, band, length + 1)) / 2


def tracking_loop(oscillator, m, length, t_ref, cycles, band=0, **options):
    controller = Controller.tracking(m, band, length)
    plant = Plant(oscillator, m, **options)
    plant.loaded = controller.code
    return simulate(plant, controller, reference_edges(cycles, t_ref))


def feed(controller, decisions):
    flags = []
    for decision in decisions:
        controller.clock(decision)
        flags.append(controller.lock)
    return flags


# oscillator

def test_linear_periods():
    oscillator = Oscillator.linear([1000 * PS, 1400 * PS], [4 * PS, 5.6 * PS])
    assert oscillator.period(0, 100) == pytest.approx(1400 * PS)
    assert oscillator.period(1, 100) == pytest.approx(1960 * PS)
    assert oscillator.period(0, CODE_MAX + 1) == pytest.approx((1000 + 512 * 4) * PS)
    assert oscillator.bands == 2


def test_banded_steps_stay_within_spread():
    oscillator = Oscillator.banded(FIXED, STEP, band_ratio=1.5, spread=0.5, seed=7)
    for band in range(4):
        steps = np.diff(oscillator.table[band]) / (STEP * 1.5 ** band)
        assert steps.min() >= 0.5 and steps.max() <= 1.5
        assert steps.min() < 0.6 and steps.max() > 1.4
        assert oscillator.table[band, 0] == pytest.approx(FIXED)
    same = Oscillator.banded(FIXED, STEP, band_ratio=1.5, spread=0.5, seed=7)
    assert np.array_equal(same.table, oscillator.table)


def test_supply_parabola():
    codes = np.arange(CODE_MAX + 2)
    table = (1000 + 4 * codes) * PS
    oscillator = Oscillator(table, low=table * 1.03, high=table * 0.98)
    assert oscillator.period(0, 10, supply=0.0) == pytest.approx(1040 * PS)
    assert oscillator.period(0, 10, supply=-0.03) == pytest.approx(1040 * 1.03 * PS)
    assert oscillator.period(0, 10, supply=0.03) == pytest.approx(1040 * 0.98 * PS)
    # the parabola through 1.03, 1, 0.98 at x = 0.5 is 1 - 0.0125 + 0.00125
    assert oscillator.period(0, 10, supply=0.015) == pytest.approx(1040 * 0.98875 * PS)
    assert oscillator.period(0, 10, ratio=1.4) == pytest.approx(1456 * PS)


def test_scaled():
    oscillator = nominal()
    hot = oscillator.scaled(1.4)
    assert hot.table == pytest.approx(oscillator.table * 1.4)


def test_from_points_extends_both_ends():
    oscillator = Oscillator.from_points({0: [(51, 1000 * PS), (460, 2636 * PS)],
                                         1: [(100, 2000 * PS), (51, 1700 * PS), (460, 4000 * PS)]})
    assert oscillator.period(0, 0) == pytest.approx(796 * PS)
    assert oscillator.period(0, 512) == pytest.approx(2844 * PS)
    assert oscillator.period(1, 280) == pytest.approx(3000 * PS)
    assert oscillator.period(1, 0) == pytest.approx((1700 - 51 * 300 / 49) * PS)


@pytest.mark.parametrize("points", [
    {0: [(51, 1 * NS)]},
    {0: [(51, 1 * NS), (51, 2 * NS)]},
    {1: [(51, 1 * NS), (460, 2 * NS)]},
    {0: [(51, 1 * NS), (460, float("nan"))]},
])
def test_from_points_bad_input(points):
    with pytest.raises(ValueError):
        Oscillator.from_points(points)


@pytest.mark.parametrize("table", [
    np.ones((1, CODE_MAX + 1)),
    np.ones((5, CODE_MAX + 2)),
    np.full((1, CODE_MAX + 2), np.nan),
    -np.ones((1, CODE_MAX + 2)),
    np.ones((1, 1, CODE_MAX + 2)),
])
def test_bad_table(table):
    with pytest.raises(ValueError):
        Oscillator(table)


def test_bad_supply_tables():
    table = np.ones((2, CODE_MAX + 2))
    with pytest.raises(ValueError):
        Oscillator(table, low=table)
    with pytest.raises(ValueError):
        Oscillator(table, low=table[:1], high=table[:1])
    with pytest.raises(ValueError):
        Oscillator(table, high_fraction=1.0)


# eps table and carry steps

def test_eps_table_defaults_to_the_next_code():
    codes = np.arange(CODE_MAX + 2)
    table = np.array([1000 + 4 * codes, 1400 + 5.6 * codes]) * PS
    oscillator = Oscillator(table, low=table * 1.03, high=table * 0.98)
    assert np.array_equal(oscillator.eps, table[:, 1:])
    assert oscillator.period(1, 100, eps=True) == oscillator.period(1, 101)
    assert oscillator.period(0, CODE_MAX, eps=True) == pytest.approx((1000 + 512 * 4) * PS)
    assert oscillator.period(0, 10, supply=0.015, eps=True) == oscillator.period(0, 11, supply=0.015)
    both = oscillator.period(0, np.array([10, 10, 11]), eps=np.array([False, True, False]))
    assert both == pytest.approx(np.array([1040, 1044, 1044]) * PS)
    hot = oscillator.scaled(1.4)
    assert hot.period(0, 10, eps=True) == pytest.approx(1044 * 1.4 * PS)
    assert hot.period(0, 10, supply=-0.03, eps=True) == pytest.approx(1044 * 1.4 * 1.03 * PS)


def test_given_eps_table_and_its_supply_ratio():
    codes = np.arange(CODE_MAX + 2)
    table = (1000 + 4 * codes) * PS
    eps = table[1:] - 1 * PS
    oscillator = Oscillator(table, low=table * 1.03, high=table * 0.98, eps=eps)
    assert oscillator.period(0, 100, eps=True) == pytest.approx(1403 * PS)
    assert oscillator.period(0, 101) == pytest.approx(1404 * PS)
    assert oscillator.period(0, 100, supply=0.03, eps=True) == pytest.approx(1403 * 0.98 * PS)
    # a run at R = 8C + 3 has three cycles with eps
    assert steady_time(oscillator, 8, 0, 803) == pytest.approx((8 * 1400 + 3 * 3) * PS)


CARRY = Crossings(carry_code_step=2 * STEP, carry_eps_step=-1 * STEP)


def test_carry_steps_land_where_asked():
    linear = Oscillator.linear([FIXED, 2 * FIXED], [STEP, 1.4 * STEP])
    oscillator = linear.with_crossings(CARRY)
    for band, step in ((0, STEP), (1, 1.4 * STEP)):
        table, eps = oscillator.table[band], oscillator.eps[band]
        assert table[16 * np.arange(SELG_MAX + 1)] == pytest.approx(linear.table[band, 16 * np.arange(32)],
                                                                  rel=1e-12)
        for selg in range(SELG_MAX):
            last = 16 * selg + 15
            steps = np.diff(table[16 * selg:last + 2])
            if (selg + 1) % 8:
                # the fifteen steps inside share what the carry step leaves of the selg's sixteen
                inner = (16 * step - 2 * STEP) / 15
                assert steps[:15] == pytest.approx([inner] * 15, abs=1e-6 * PS), (band, selg)
                assert steps[15] == pytest.approx(2 * STEP, abs=1e-6 * PS), (band, selg)
                assert eps[last] - table[last] == pytest.approx(-STEP, abs=1e-6 * PS)
            else:
                # rows keep the table's steps when no row step is given
                assert steps == pytest.approx([step] * 16, abs=1e-6 * PS), (band, selg)
                assert eps[last] == pytest.approx(table[last + 1], abs=1e-6 * PS)
            assert eps[16 * selg:last] == pytest.approx(table[16 * selg + 1:last + 1], abs=1e-6 * PS)
        # the last selg has no carry above it
        assert table[496:] == pytest.approx(linear.table[band, 496:], rel=1e-12)
        assert eps[CODE_MAX] == pytest.approx(linear.table[band, 512], rel=1e-12)


def test_row_steps_apart_from_carry_steps():
    crossings = Crossings(carry_code_step=2 * STEP, row_code_step=0.5 * STEP, row_eps_step=3 * STEP)
    oscillator = Oscillator.linear(FIXED, STEP).with_crossings(crossings)
    table, eps = oscillator.table[0], oscillator.eps[0]
    for last in (127, 255, 383):
        assert table[last + 1] - table[last] == pytest.approx(0.5 * STEP, abs=1e-6 * PS)
        assert eps[last] - table[last] == pytest.approx(3 * STEP, abs=1e-6 * PS)
    # the eps step at a plain carry stays the table's, one mean step
    assert table[160] - table[159] == pytest.approx(2 * STEP, abs=1e-6 * PS)
    assert eps[159] - table[159] == pytest.approx(STEP, abs=1e-6 * PS)
    assert oscillator.period(0, 383, eps=True) == pytest.approx(eps[383])


def test_carry_steps_keep_the_supply_ratio():
    base = Oscillator.linear(FIXED, STEP)
    oscillator = Oscillator(base.table, low=base.table * 1.05, high=base.table * 0.96).with_crossings(CARRY)
    assert oscillator.low == pytest.approx(oscillator.table * 1.05, rel=1e-12)
    assert oscillator.period(0, 159, supply=0.03, eps=True) == pytest.approx(oscillator.eps[0, 159] * 0.96,
                                                                            rel=1e-12)


def test_banded_carry_steps_off_the_mean_step():
    plain = Oscillator.banded(FIXED, STEP, band_ratio=1.5, spread=0.5, seed=7)
    oscillator = Oscillator.banded(FIXED, STEP, band_ratio=1.5, spread=0.5, seed=7, carry_code_lsb=-0.5,
                                   carry_eps_lsb=0.25)
    for band in range(4):
        mean = STEP * 1.5 ** band
        table, eps = oscillator.table[band], oscillator.eps[band]
        lasts = 16 * np.arange(SELG_MAX) + 15
        assert table[lasts + 1] - table[lasts] == pytest.approx(np.full(SELG_MAX, 0.5 * mean), abs=1e-6 * PS)
        assert eps[lasts] - table[lasts] == pytest.approx(np.full(SELG_MAX, 1.25 * mean), abs=1e-6 * PS)
        assert table[lasts + 1] == pytest.approx(plain.table[band, lasts + 1], rel=1e-12)


@pytest.mark.parametrize("options", [
    {"eps": np.ones((1, CODE_MAX + 2))},
    {"eps": np.ones((1, CODE_MAX))},
    {"eps": np.ones((2, CODE_MAX + 1))},
    {"eps": np.full((1, CODE_MAX + 1), np.nan)},
    {"eps": np.ones(CODE_MAX + 1), "eps_low": np.ones(CODE_MAX + 1)},
    {"eps": np.ones(CODE_MAX + 1), "eps_low": np.ones(CODE_MAX + 1), "eps_high": np.ones(CODE_MAX + 1)},
])
def test_bad_eps_table(options):
    with pytest.raises(ValueError):
        Oscillator(np.ones(CODE_MAX + 2), **options)


@pytest.mark.parametrize("fields", [
    {"carry_code_step": "2e-12"},
    {"carry_eps_step": float("nan")},
    {"row_code_step": True},
    {"first_carry_up": None},
    {"first_row_down": float("inf")},
    {"first_carry_down": [1e-12]},
])
def test_bad_crossings(fields):
    with pytest.raises(ValueError):
        Crossings(**fields)


def test_crossings_must_be_crossings():
    oscillator = Oscillator.linear(FIXED, STEP)
    with pytest.raises(TypeError):
        oscillator.with_crossings({"carry_code_step": STEP})
    with pytest.raises(TypeError):
        Plant(oscillator, 8, crossings={"first_carry_up": 3 * PS})


# run length at lock

@pytest.mark.parametrize("m", [8, 10, 12])
def test_lock_run_length(m):
    oscillator = Oscillator.linear(FIXED, STEP)
    target = m * 250 + 3
    t_ref = m * FIXED + (target + 0.5) * STEP
    assert lock_run_length(oscillator, m, t_ref) == target
    assert lock_run_length(oscillator, m, t_ref, offset=2 * STEP) == target - 2
    assert lock_run_length(oscillator, m, t_ref, offset=-2 * STEP) == target + 2


def test_lock_run_length_with_unequal_steps():
    # steps of 3 and 5 ps in turn: a run at 8C + r is 8 P(C) + r times the next step
    codes = np.arange(CODE_MAX + 2)
    table = FIXED + (4 * codes + np.where(codes % 2, -1, 0)) * PS
    oscillator = Oscillator(table)
    assert steady_time(oscillator, 8, 0, 8 * 100 + 3) == pytest.approx(8 * table[100] + 3 * 3 * PS)
    assert steady_time(oscillator, 8, 0, 8 * 101 + 3) == pytest.approx(8 * table[101] + 3 * 5 * PS)
    assert lock_run_length(oscillator, 8, 8 * table[101] + 10 * PS) == 8 * 101 + 1


def test_lock_run_length_out_of_range():
    with pytest.raises(ValueError, match="shortest"):
        lock_run_length(Oscillator.linear(3 * NS, STEP), 10, T_REF)
    with pytest.raises(ValueError, match="longest"):
        lock_run_length(Oscillator.linear(1 * NS, 0.1 * PS), 10, T_REF)


# plant

def test_run_periods_and_decision():
    oscillator = Oscillator.linear(1000 * PS, 4 * PS)
    plant = Plant(oscillator, 8, ref_to_a=150 * PS, j_to_a=250 * PS)
    plant.loaded = Code.from_fine(0, 100, eps12=1)
    plant.edge(0.0)
    assert plant.load_time == pytest.approx((150 + 1404 + 702) * PS)
    plant.load(Code.from_fine(0, 100, n=3))
    expected = np.array([1404] * 2 + [1400] * 3 + [1404] * 3) * PS
    assert plant.run.periods == pytest.approx(expected)

    # J_m is 100 ps before A would rise; a reference edge 50 ps after J reads early, 50 ps before it late
    j_m = (150 + expected.sum() * 1e12 - 250) * PS
    assert plant.run.j_m == pytest.approx(j_m)
    assert plant.edge(j_m + 50 * PS) == EARLY
    assert plant.error == pytest.approx(-50 * PS)


def test_late_between_fall_and_j():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8)
    plant.edge(0.0)
    plant.load(Code(0, 0, 0))
    run = plant.run
    assert plant.edge(run.j_m - 100 * PS) == LATE


def test_overrun_while_sel_ref_low_and_while_a_high():
    for share in (0.5, 0.99):
        plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8)
        plant.edge(0.0)
        plant.load(Code(0, 0, 0))
        run = plant.run
        moment = run.cycle_m + (share - 1) * 1000 * PS if share < 0.9 else run.fall_m - 1 * PS
        assert plant.edge(moment) == OVERRUN
        # the run goes on, and the next edge after J reads early and starts a run
        assert plant.run is run
        assert plant.edge(run.j_m + 1 * NS) == EARLY
        assert plant.run is not run


def test_offset_and_jitter_move_decision():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, offset=30 * PS)
    plant.edge(0.0)
    plant.load(Code(0, 0, 0))
    assert plant.edge(plant.run.j_m + 20 * PS) == LATE

    decisions = []
    for seed in (1, 1, 2):
        plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, jitter=50 * PS, seed=seed)
        plant.edge(0.0)
        plant.load(Code(0, 0, 0))
        plant.edge(plant.run.j_m)
        decisions.append(plant.error)
    assert decisions[0] == decisions[1] != decisions[2]


def test_count_lost_in_a_stopped_reference_is_an_overrun():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, count_hold=100 * NS, refdet=200 * NS)
    plant.edge(0.0)
    plant.load(Code(0, 0, 0))
    assert plant.edge(150 * NS) == OVERRUN
    assert plant.dead and plant.run is None
    assert plant.edge(170 * NS) == OVERRUN
    plant.clear(180 * NS)
    plant.release(189 * NS)
    assert plant.edge(190 * NS) == EARLY
    assert not plant.dead and plant.run is not None


def test_refdet_flags_after_200_ns_and_releases_after_an_edge():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8)
    plant.edge(0.0)
    plant.load(Code(0, 0, 0))
    assert not plant.no_ref(199 * NS)
    assert plant.no_ref(200 * NS)
    plant.edge(500 * NS)
    assert plant.run is None
    assert plant.no_ref(500.3 * NS)
    assert not plant.no_ref(501.5 * NS)
    plant.edge(520 * NS)
    assert plant.run is not None


def test_clear_before_load_keeps_old_code():
    plant = Plant(Oscillator.linear([1000 * PS, 1400 * PS], 4 * PS), 8)
    plant.loaded = Code.from_fine(1, 50)
    plant.edge(0.0)
    plant.load(Code.from_fine(0, 10))
    plant.clear(plant.run.load_time - 1 * PS)
    assert plant.loaded == Code.from_fine(1, 50)


def test_plant_bad_use():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8)
    with pytest.raises(RuntimeError):
        plant.load(Code(0, 0, 0))
    plant.edge(0.0)
    with pytest.raises(ValueError):
        plant.load(Code(0, 0, 0, n=7))
    with pytest.raises(RuntimeError):
        plant.edge(T_REF)
    with pytest.raises(ValueError):
        plant.edge(0.0)
    with pytest.raises(ValueError):
        Plant(Oscillator.linear(1000 * PS, 4 * PS), 9)
    with pytest.raises(ValueError):
        Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, jitter=-1 * PS)
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8)
    plant.loaded = Code(1, 0, 0)
    with pytest.raises(ValueError):
        plant.edge(0.0)


# plant: eps table and first cycles after a crossing

def next_run(plant, code):
    """Load `code` into the waiting run, then start the next run after its J."""
    plant.load(code)
    run = plant.run
    plant.edge(run.j_m + 1 * NS)
    return run


def first_cycle_errors(plant, fines, band=0):
    """Cycle 3 of each run less the steady period at its code, for runs loaded with `fines` in turn."""
    plant.loaded = Code.from_fine(band, fines[0])
    plant.edge(0.0)
    errors = []
    for fine in fines[1:]:
        run = next_run(plant, Code.from_fine(band, fine))
        steady = plant.oscillator.period(band, fine)
        errors.append((run.periods[2] - steady) / PS)
        assert run.periods[3:] == pytest.approx([steady] * (plant.m - 3), abs=1e-9 * PS)
        assert run.periods[:2] == pytest.approx(np.full(2, plant.oscillator.period(band, run.before.fine)),
                                                abs=1e-9 * PS)
    return errors


CROSSED = Crossings(first_carry_up=3 * PS, first_carry_down=-5 * PS, first_row_up=11 * PS, first_row_down=-13 * PS)


@pytest.mark.parametrize("fines, errors", [
    ([175, 176, 175], [3, -5]),
    ([176, 175, 176], [-5, 3]),
    ([127, 128, 127], [11, -13]),
    ([128, 127, 128], [-13, 11]),
    ([176, 177, 176, 176], [0, 0, 0]),
    ([175, 176, 176, 177], [3, 0, 0]),
    ([130, 127, 144, 143], [-13, 11, -5]),
])
def test_first_cycle_after_a_selg_change(fines, errors):
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, crossings=CROSSED)
    assert first_cycle_errors(plant, fines) == pytest.approx(errors, abs=1e-6)


def test_no_first_cycle_error_without_crossings_or_across_bands():
    assert first_cycle_errors(Plant(Oscillator.linear(1000 * PS, 4 * PS), 8), [175, 176, 175]) == \
        pytest.approx([0, 0], abs=1e-6)
    plant = Plant(Oscillator.linear([1000 * PS, 1400 * PS], 4 * PS), 8, crossings=CROSSED)
    plant.loaded = Code.from_fine(0, 175)
    plant.edge(0.0)
    run = next_run(plant, Code.from_fine(1, 176))
    assert run.periods[2] == pytest.approx((1400 + 176 * 4) * PS)
    assert plant.run.periods[:2] == pytest.approx(np.full(2, (1400 + 176 * 4) * PS))


def test_eps_cycles_take_the_eps_table():
    # eps at code 159 is 1 LSB long against code 160, which is 1 LSB short of a step above 159
    crossings = Crossings(carry_code_step=0 * PS, carry_eps_step=8 * PS, first_carry_up=3 * PS)
    oscillator = Oscillator.linear(1000 * PS, 4 * PS).with_crossings(crossings)
    p159, eps159, p160 = oscillator.table[0, 159], oscillator.eps[0, 159], oscillator.table[0, 160]
    assert (p160 - p159, eps159 - p159) == pytest.approx((0, 8 * PS), abs=1e-9 * PS)
    plant = Plant(oscillator, 8, crossings=crossings)
    plant.loaded = Code.from_fine(0, 159, eps12=1)
    plant.edge(0.0)
    run = next_run(plant, Code.from_fine(0, 160, n=2))
    expected = [eps159] * 2 + [p160 + 3 * PS] + [p160] * 3 + [oscillator.eps[0, 160]] * 2
    assert run.periods == pytest.approx(np.array(expected), abs=1e-9 * PS)
    run = next_run(plant, Code.from_fine(0, 159, n=6))
    assert run.periods == pytest.approx(np.array([p160] * 2 + [eps159] * 6), abs=1e-9 * PS)


def test_output_edges_of_a_run_and_a_stop():
    plant = Plant(Oscillator.linear(1000 * PS, 4 * PS), 8, ref_to_a=150 * PS)
    plant.loaded = Code.from_fine(0, 100, eps12=1)
    plant.edge(0.0)
    assert plant.output_edges == pytest.approx(np.array([150, 1554]) * PS)
    plant.load(Code.from_fine(0, 100, n=3))
    periods = np.array([1404] * 2 + [1400] * 3 + [1404] * 2) * PS
    starts = 150 * PS + np.concatenate([[0.0], np.cumsum(periods)])
    assert plant.output_edges == pytest.approx(starts)
    edge = plant.run.j_m + 1 * NS
    plant.edge(edge)
    assert plant.output_edges.size == 10
    assert plant.output_edges[-2:] == pytest.approx(edge + np.array([150, 1550]) * PS)

    # a clear inside cycle 5 of the next run keeps only the edges before it
    plant.load(Code.from_fine(0, 100))
    start = plant.output_edges[8]
    plant.clear(start + 4.5 * 1400 * PS)
    assert plant.output_edges.size == 8 + 5
    assert plant.output_edges[-1] == pytest.approx(start + 4 * 1400 * PS)


# controller: lock rule

def tracker(m=10, length=2000):
    controller = Controller.tracking(m, 0, length)
    controller.clock(None)
    return controller


def test_lock_after_eight_alternating_decisions():
    controller = tracker()
    controller.whole = False
    flags = feed(controller, [LATE] * 4 + [EARLY, LATE] * 4)
    # the last late of the run counts as the first of the eight
    assert flags.index(True) == 10
    assert flags[-1]


def test_seven_alternating_decisions_are_not_enough():
    controller = tracker()
    assert not any(feed(controller, [LATE, LATE] + [EARLY, LATE, EARLY, LATE, EARLY, LATE, LATE]))


def test_lock_drops_after_three_identical_decisions():
    controller = tracker()
    feed(controller, [EARLY, LATE] * 4)
    assert feed(controller, [LATE, LATE]) == [True, False]


def test_two_identical_decisions_keep_lock():
    controller = tracker()
    feed(controller, [EARLY, LATE] * 4)
    assert all(feed(controller, [LATE, EARLY, EARLY, LATE, LATE, EARLY]))


# controller: tracking

def test_decision_steps_run_length_by_one():
    controller = tracker(10, 1002)
    assert (controller.fine, controller.n, controller.eps12) == (100, 2, 0)
    feed(controller, [EARLY, EARLY])
    assert (controller.length, controller.fine, controller.n, controller.eps12) == (1004, 100, 4, 0)
    feed(controller, [LATE, LATE])
    assert (controller.length, controller.fine, controller.n) == (1002, 100, 2)


def test_eps12_across_a_carry():
    # after R = 10C+9, R = 10C+10 has cycles 1 and 2 at the new C, so n is 0
    controller = tracker(10, 1008)
    assert (controller.fine, controller.n, controller.eps12) == (100, 6, 1)
    controller.clock(EARLY)
    assert (controller.length, controller.fine, controller.n, controller.eps12) == (1009, 100, 7, 1)
    controller.clock(LATE)
    controller.clock(EARLY)
    controller.clock(EARLY)
    assert (controller.length, controller.fine, controller.n, controller.eps12) == (1010, 101, 0, 0)
    controller.clock(LATE)
    # after R = 10C+10, R = 10C+9 needs n = 7 with cycles 1 and 2 at C+1
    assert (controller.length, controller.fine, controller.n, controller.eps12) == (1009, 100, 7, 1)


def test_whole_code_steps_after_three_identical_decisions():
    controller = tracker(10, 2000)
    lengths = []
    for decision in [EARLY] * 5 + [LATE] * 3 + [EARLY]:
        controller.clock(decision)
        lengths.append(controller.length)
    # the third early and the ones after it step a whole code, and after the turn they stay off
    assert lengths == [2001, 2002, 2012, 2022, 2032, 2031, 2030, 2029, 2030]


def test_whole_code_steps_return_after_lock_or_2m_identical():
    controller = tracker(8, 2000)
    feed(controller, [EARLY] * 3 + [LATE] * 3)
    assert not controller.whole
    start = controller.length
    feed(controller, [EARLY] * 16)
    # the sixteenth identical decision (2m) steps a whole code again
    assert controller.length == start + 15 + 8

    controller = tracker(8, 2000)
    feed(controller, [EARLY] * 3 + [LATE] + [EARLY, LATE] * 4)
    assert controller.lock and controller.whole
    start = controller.length
    # in lock the third identical decision drops the flag with a single step, and the fourth steps a code
    assert feed(controller, [EARLY] * 4) == [True, True, False, False]
    assert controller.length == start + 3 + 8


def test_overrun_reads_late_and_drops_next_decision():
    controller = tracker(10, 2000)
    feed(controller, [EARLY, LATE] * 4)
    assert controller.lock
    length = controller.length
    controller.clock(OVERRUN)
    assert controller.length == length - 1
    assert controller.restart_oscillator
    assert not controller.lock and controller.alternating == 0
    controller.clock(EARLY)
    assert not controller.used and controller.length == length - 1

    # alternation starts again from nothing
    assert not any(feed(controller, [EARLY, LATE] * 3 + [EARLY]))
    assert feed(controller, [LATE]) == [True]


def test_overrun_counts_as_late_for_whole_code_steps():
    controller = tracker(10, 2000)
    for decision in [LATE, LATE, OVERRUN, EARLY]:
        controller.clock(decision)
    assert controller.length == 2000 - 2 - 10


def test_code_saturates_at_both_ends():
    controller = tracker(10, 3)
    controller.whole = False
    feed(controller, [LATE] * 5)
    assert (controller.fine, controller.n, controller.length) == (0, 0, 0)
    assert controller.causes == {"code out of range", "too fast"}

    controller = tracker(10, 10 * 512 - 2)
    feed(controller, [EARLY] * 3)
    assert (controller.fine, controller.length, controller.eps12) == (CODE_MAX, 10 * 512 - 1, 1)
    assert controller.causes == {"code out of range"}


def test_whole_code_step_stops_at_the_end_without_error():
    controller = tracker(10, 11)
    feed(controller, [LATE] * 3)
    assert (controller.length, controller.cal_error) == (0, False)
    controller.clock(LATE)
    assert controller.causes == {"code out of range", "too fast"}


def test_bad_decision():
    with pytest.raises(ValueError):
        tracker().clock(0)


# controller: search

def test_search_scans_selg_and_steps_band():
    controller = Controller(8)
    controller.clock(LATE)
    assert not controller.used and controller.code == Code(0, 0, 0)
    feed(controller, [EARLY] * SELG_HIGH)
    assert (controller.band, controller.selg) == (0, SELG_HIGH)
    controller.clock(EARLY)
    assert (controller.band, controller.selg, controller.seln) == (1, SELG_LOW, 0)


def test_search_steps_back_and_sets_seln_in_four_steps():
    controller = Controller(10, c_lo=0, c_hi=CODE_MAX)
    controller.clock(None)
    feed(controller, [EARLY] * 10 + [LATE])
    assert (controller.state, controller.selg, controller.seln) == ("seln", 9, 8)
    seln = []
    for decision in [EARLY, LATE, EARLY, LATE]:
        controller.clock(decision)
        seln.append(controller.seln)
    assert seln == [12, 10, 11, 10]
    assert controller.state == "track"
    assert (controller.fine, controller.length, controller.n, controller.eps12) == (154, 1540, 0, 0)


def test_search_moves_band_up_again_but_down_once():
    controller = Controller(10)
    controller.clock(None)
    feed(controller, [EARLY] * (SELG_HIGH + 1))
    feed(controller, [EARLY] * (25 - SELG_LOW) + [LATE] * 5)
    # code 384 is above the window, so the search scans band 2 from C = 0
    assert (controller.state, controller.band, controller.fine, controller.moved) == ("scan", 2, 0, "up")
    feed(controller, [EARLY] * 20 + [LATE] * 5)
    assert (controller.state, controller.band, controller.fine) == ("scan", 3, 0)
    # below the window after moving up, the code is taken
    feed(controller, [EARLY] * 2 + [LATE] * 5)
    assert (controller.state, controller.band, controller.fine) == ("track", 3, 16)

    controller = Controller(10)
    controller.clock(None)
    feed(controller, [EARLY] * (SELG_HIGH + 1) + [EARLY] + [LATE] * 5)
    assert (controller.state, controller.band, controller.moved) == ("scan", 0, "down")
    feed(controller, [EARLY] * 25 + [LATE] * 5)
    assert (controller.state, controller.band, controller.fine) == ("track", 0, 384)


def test_search_causes():
    controller = Controller(12)
    controller.clock(None)
    controller.clock(LATE)
    assert controller.causes == {"too fast"}
    assert (controller.state, controller.selg, controller.seln) == ("seln", 0, 8)

    controller = Controller(12)
    controller.clock(None)
    feed(controller, [EARLY] * (SELG_HIGH + 1 + 3 * (SELG_HIGH - SELG_LOW + 1)))
    # band 3 keeps scanning up to selg 31, and every early from selg 28 on is too slow
    assert (controller.band, controller.selg, controller.causes) == (3, SELG_HIGH + 1, {"too slow"})
    feed(controller, [EARLY] * 5)
    assert (controller.band, controller.selg) == (3, 31)


def test_search_decisions_count_towards_lock():
    controller = Controller(10, c_lo=0, c_hi=CODE_MAX)
    controller.clock(None)
    flags = feed(controller, [EARLY] * 10 + [LATE, EARLY, LATE, EARLY, LATE] + [EARLY, LATE, EARLY])
    assert controller.state == "track"
    assert flags.index(True) == 16


# controller: modes

def test_restart_clears_lock_and_discards_one_decision():
    for write in ({"restart": True}, {"m": 12}, {"bypass": True}):
        controller = tracker(10, 2000)
        feed(controller, [EARLY, LATE] * 4)
        assert controller.lock
        controller.write_ctrl(**write)
        controller.clock(EARLY)
        if write.get("bypass"):
            assert controller.state == "bypass" and not controller.lock
            assert controller.code.fine == 200
            feed(controller, [EARLY] * 30)
            assert controller.code.fine == 200
            controller.write_ctrl(bypass=False)
            controller.clock(EARLY)
        assert (controller.state, controller.code, controller.lock) == ("scan", Code(0, 0, 0), False)
        assert controller.restart_oscillator and not controller.used
        controller.clock(EARLY)
        assert not controller.used and controller.code == Code(0, 0, 0)
        controller.clock(EARLY)
        assert controller.used and controller.selg == 1


def test_bypass_holds_cal_error():
    controller = Controller(12)
    controller.clock(None)
    controller.clock(LATE)
    assert controller.cal_error
    controller.write_ctrl(bypass=True)
    feed(controller, [EARLY] * 5)
    assert controller.cal_error and not controller.lock


def test_open_loop_holds_code_set_and_releases_into_tracking():
    controller = tracker(10, 2000)
    controller.write_code_set(Code.from_fine(1, 150, n=3))
    controller.write_ctrl(open_loop=True)
    controller.clock(EARLY)
    assert controller.code == Code.from_fine(1, 150, n=3)
    flags = feed(controller, [LATE, EARLY] * 4)
    assert controller.code == Code.from_fine(1, 150, n=3)
    assert flags[-1]
    controller.write_ctrl(open_loop=False)
    controller.clock(EARLY)
    assert controller.state == "track" and controller.length == 1504
    assert controller.code == Code.from_fine(1, 150, n=4)


def test_open_loop_clamps_n():
    controller = tracker(8, 2000)
    controller.write_code_set(Code.from_fine(0, 150, n=15))
    controller.write_ctrl(open_loop=True)
    controller.clock(EARLY)
    assert controller.n == 6


def test_missing_reference():
    controller = tracker(10, 2000)
    feed(controller, [EARLY, LATE] * 4)
    controller.refdet(True)
    assert not controller.lock and controller.causes == {"missing reference"}
    controller.clock(EARLY, no_ref=True)
    controller.clock(EARLY)
    assert not controller.used
    controller.clock(EARLY)
    assert controller.used and controller.cal_error


def test_controller_bad_input():
    with pytest.raises(ValueError):
        Controller(9)
    with pytest.raises(ValueError):
        Controller(8, c_lo=300, c_hi=100)
    with pytest.raises(ValueError):
        Controller.tracking(8, 0, 8 * 512)
    with pytest.raises(ValueError):
        Controller().write_ctrl(m=11)
    with pytest.raises(TypeError):
        Controller().write_code_set(0x1234)


# trace

def trace_with(lock):
    lock = np.array(lock, dtype=bool)
    columns = {name: np.zeros(lock.size) for name in Trace.__dataclass_fields__}
    columns["lock"] = lock
    return Trace(**columns)


@pytest.mark.parametrize("lock, first, held", [
    ([0, 1, 0, 1, 1], 1, 3),
    ([0, 0, 1, 1, 1], 2, 2),
    ([1, 1, 1, 0, 0], 0, None),
    ([0, 0, 0, 0, 0], None, None),
    ([1, 1, 1, 1, 1], 0, 0),
])
def test_first_lock_and_held_lock(lock, first, held):
    trace = trace_with(lock)
    assert trace.lock_cycle == first
    assert trace.held_from == held


def test_reference_edges():
    edges = reference_edges(4, 20 * NS, gaps={2: 100 * NS})
    assert edges == pytest.approx(np.array([0, 20, 140, 160]) * NS)
    with pytest.raises(ValueError):
        reference_edges(4, 20 * NS, gaps={0: 100 * NS})
    with pytest.raises(ValueError):
        reference_edges(0)


# closed loop: lock points

@pytest.mark.parametrize("m", [8, 10, 12])
def test_decision_acts_on_the_run_at_the_same_edge(m):
    oscillator = Oscillator.linear(FIXED, STEP)
    t_ref = reference_between(oscillator, m, m * 250 + 4)
    trace = tracking_loop(oscillator, m, m * 250 + 4 - 3, t_ref, 12)
    trace_lengths = trace.lengths[1:-1]
    # every decision moves the very next run by one period step
    run_times = -trace.errors[2:]
    assert np.diff(run_times) == pytest.approx(-np.diff(trace_lengths) * STEP, abs=1e-3 * PS)


def lock_points(m):
    for residue in range(2 * m):
        for direction in (1, -1):
            yield residue, direction


@pytest.mark.parametrize("m", [8, 10, 12])
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_every_lock_point_locks_with_unequal_steps(m, seed):
    # every residue of n across two carries, one fine code above and below, steps within +-0.5 of a step
    oscillator = nominal(seed)
    for residue, direction in lock_points(m):
        lock = m * 250 + residue
        t_ref = reference_between(oscillator, m, lock)
        trace = tracking_loop(oscillator, m, lock + direction * m, t_ref, 80)
        assert trace.lock_cycle is not None and trace.lock_cycle <= 30, (residue, direction)
        assert trace.locked, (residue, direction)
        assert set(trace.lengths[-10:]) == {lock, lock + 1}
        assert not trace.cal_error.any()


def test_first_cut_failure_now_locks():
    # m = 8, steps of 1.16 and 0.88 at the lock code, a reference between the first cut's two runs at R = 1608
    codes = np.arange(CODE_MAX + 2)
    table = FIXED + codes * STEP
    table[201:] += 0.16 * STEP
    table[202:] -= 0.12 * STEP
    oscillator = Oscillator(table)
    steps = np.diff(table[200:203]) / STEP
    assert steps == pytest.approx([1.16, 0.88])

    def first_cut_run(code_prev):
        # R = 2 C_prev + 6 C + n with C from the remainder in radix m-2
        code, n = divmod(1608 - 2 * code_prev, 6)
        return table[cycle_codes(code_prev, code, n, 8)].sum()

    after_200, after_201 = first_cut_run(200), first_cut_run(201)
    assert after_201 - after_200 == pytest.approx(0.56 * STEP)
    t_ref = (after_200 + after_201) / 2
    assert steady_time(oscillator, 8, 0, 1608) == pytest.approx(8 * table[201])

    lock = lock_run_length(oscillator, 8, t_ref)
    for direction in (1, -1):
        trace = tracking_loop(oscillator, 8, 1608 + 8 * direction, t_ref, 80)
        assert trace.locked
        assert set(trace.lengths[-10:]) == {lock, lock + 1}


@pytest.mark.parametrize("m", [8, 10, 12])
def test_one_run_of_latency_never_locks(m):
    # review finding R1
    oscillator = nominal(4)
    for residue, direction in lock_points(m):
        lock = m * 250 + residue
        t_ref = reference_between(oscillator, m, lock)
        controller = Controller.tracking(m, 0, lock + direction * m)
        plant = Plant(oscillator, m)
        plant.loaded = controller.code
        trace = simulate(plant, controller, reference_edges(200, t_ref), latency=1)
        assert trace.lock_cycle is None, (residue, direction)


def test_bbpd_offset_moves_lock_point():
    oscillator = Oscillator.linear(FIXED, STEP)
    t_ref = reference_between(oscillator, 10, 2504)
    trace = tracking_loop(oscillator, 10, 2504, t_ref, 60, offset=2 * STEP)
    assert trace.locked
    assert set(trace.lengths[-10:]) == {2502, 2503}
    trace = tracking_loop(oscillator, 10, 2504, t_ref, 60, ref_to_a=250 * PS, j_to_a=150 * PS)
    assert set(trace.lengths[-10:]) == {2479, 2480}


# closed loop: relock and drift

@pytest.mark.parametrize("m", [8, 10, 12])
def test_relock_from_four_fine_codes(m):
    # 14 to 28 reference cycles at every lock point, from below and above
    counts = []
    for seed in (1, 2):
        oscillator = nominal(seed)
        for residue in range(2 * m):
            t_ref = reference_between(oscillator, m, m * 250 + residue)
            for codes in (4, -4):
                counts.append(relock_cycles(oscillator, m, codes, t_ref=t_ref, band=0))
    assert None not in counts
    assert 14 <= min(counts) and max(counts) <= 28


@pytest.mark.parametrize("m", [8, 12])
def test_relock_without_whole_code_steps_is_slower(m):
    # about 4m + 8 reference cycles with single steps alone
    oscillator = nominal(1)
    t_ref = reference_between(oscillator, m, m * 250 + 4)
    slow = relock_cycles(oscillator, m, 4, t_ref=t_ref, band=0, whole_steps=False)
    assert 4 * m + 4 <= slow <= 4 * m + 12
    assert relock_cycles(oscillator, m, 4, t_ref=t_ref, band=0) <= 28


@pytest.mark.parametrize("m", [8, 10, 12])
def test_drift_holds_lock(m):
    # lock hot and cool to -40 C, lock cold and heat, with D = 1.4 between the two tables
    hot = nominal(5).scaled(1.4 ** 0.5)
    cold = hot.scaled(1 / 1.4)
    assert drift_lock_held(hot, m, 1.0, 1 / 1.4)
    assert drift_lock_held(cold, m, 1.0, 1.4)


EPS_LONG = {"carry_code_lsb": -0.5, "carry_eps_lsb": 0.5}
EPS_SHORT = {"carry_code_lsb": 0.5, "carry_eps_lsb": -0.5}


@pytest.mark.parametrize("carries", [
    EPS_SHORT,
    pytest.param(EPS_LONG, marks=pytest.mark.xfail(strict=True, reason=(
        "with eps half a step long and the code half a step short at every carry, the run just below a carry "
        "outlasts the run at it by m - 1.5 steps, and the flag drops for 10 to 141 edges at every carry "
        "crossed (four identical decisions, a whole-code step and four back at each)"))),
])
def test_drift_holds_lock_with_carry_steps_at_the_limit(carries):
    base = Oscillator.banded(FIXED, 3.5 * PS, band_ratio=1.4, spread=0.5, seed=5, **carries)
    assert drift_lock_held(base.scaled(1.4 ** 0.5), 12, 1.0, 1 / 1.4)
    assert drift_lock_held(base.scaled(1.4 ** -0.5), 12, 1.0, 1.4)


def test_drift_past_the_window_is_caught():
    # a drift ratio of 2 takes a hot lock point past code 511
    hot = nominal(5).scaled(1.4 ** 0.5)
    assert not drift_lock_held(hot, 12, 1.0, 1 / 2.0, cycles=8000)


# closed loop: start-up and errors

@pytest.mark.parametrize("m, band", [(8, 2), (10, 1), (12, 0)])
def test_cold_start_locks(m, band):
    oscillator = nominal(6)
    trace = cold_start(oscillator, m, cycles=300)
    assert trace.locked and not trace.cal_error.any()
    assert trace.bands[-1] == band and 100 <= trace.codes[-1] <= 300
    assert set(trace.states[trace.held_from:]) == {"track"}
    assert 0.3 < cold_start_us(oscillator, m, cycles=300) < 3


def test_cold_start_locks_to_one_reference_period():
    # from C = 0 upwards the first late comes at the first lock point, never at twice the period
    trace = cold_start(nominal(6), 12, cycles=300)
    assert np.all(np.abs(trace.errors[-20:]) < 10 * PS)


def test_reference_twice_too_fast():
    # review finding R4: slow corner, m = 12, 100 MHz
    slow = nominal(6).scaled(1.49)
    trace = cold_start(slow, 12, t_ref=10 * NS, cycles=200)
    assert trace.lock_cycle is None
    assert trace.cal_error[-1]
    assert (trace.decisions == OVERRUN).sum() > 80
    assert trace.codes[-1] == 0 and trace.bands[-1] == 0
    assert cold_start_us(slow, 12, t_ref=10 * NS, cycles=200) is None


def test_reference_too_slow():
    trace = cold_start(nominal(6), 8, t_ref=60 * NS, cycles=200)
    assert trace.lock_cycle is None and trace.cal_error[-1]
    assert (trace.bands[-1], trace.codes[-1]) == (3, 16 * 31)


def test_code_set_ten_percent_long_never_locks_falsely():
    oscillator = nominal(6)
    m = 12
    lock = lock_run_length(oscillator, m, T_REF)
    long_code = int(np.searchsorted(oscillator.table[0], 1.1 * T_REF / m))
    controller = Controller.tracking(m, 0, lock)
    controller.write_code_set(Code.from_fine(0, long_code))
    controller.write_ctrl(open_loop=True)
    plant = Plant(oscillator, m)
    plant.loaded = controller.code
    release = {40: lambda controller, plant: controller.write_ctrl(open_loop=False)}
    trace = simulate(plant, controller, reference_edges(400, T_REF), events=release)
    assert (trace.decisions[:40] == OVERRUN).sum() >= 15
    assert not trace.lock[:40].any()
    overruns = np.flatnonzero(trace.decisions == OVERRUN)
    assert not trace.lock[:overruns[-1] + 1].any()
    assert trace.locked and not trace.cal_error.any()


def test_stopped_reference_and_its_return():
    oscillator = nominal(6)
    edges = reference_edges(400, T_REF, gaps={100: 150 * NS, 200: 1000 * NS})
    plant = Plant(oscillator, 12)
    controller = Controller(12)
    trace = simulate(plant, controller, edges)
    # a short stop loses the count and costs an overrun, a long one raises no_ref
    assert trace.decisions[100] == OVERRUN and not trace.cal_error[100]
    assert trace.lock[99] and not trace.lock[100]
    assert trace.cal_error[200] and not trace.lock[200]
    assert not trace.used[200] and not trace.used[201] and trace.used[202]
    assert trace.locked and trace.cal_error[-1]


def test_bypass_and_m_change_in_the_loop():
    oscillator = nominal(6)
    plant = Plant(oscillator, 10)
    controller = Controller(10)
    events = {150: lambda c, p: c.write_ctrl(bypass=True), 200: lambda c, p: c.write_ctrl(bypass=False),
              400: lambda c, p: c.write_ctrl(m=12)}
    trace = simulate(plant, controller, reference_edges(600, T_REF), events=events)
    assert trace.lock[149] and not trace.lock[150:200].any()
    assert len(set(trace.codes[150:200])) == 1
    assert trace.states[200] == "scan" and trace.lock[399]
    assert not trace.lock[400] and trace.states[400] == "scan"
    assert trace.locked and not trace.cal_error.any() and trace.bands[-1] == 0


# model bench calls

def test_supply_ramp():
    # 0.3 %/% holds lock through a 10 mV/us ramp, 1.5 %/% does not
    base = nominal(6)
    for sensitivity, held in ((0.3, True), (1.5, False)):
        share = sensitivity * 0.03 / 1.2
        oscillator = Oscillator(base.table, low=base.table * (1 + share), high=base.table * (1 - share))
        assert ramp_lock_held(oscillator, 10) == held
        assert ramp_lock_held(oscillator, 10, start=0.03, stop=-0.03) == held


def test_lock_fraction_with_jitter():
    oscillator = nominal(6)
    step = steady_time(oscillator, 10, 1, 2651) - steady_time(oscillator, 10, 1, 2650)
    assert lock_fraction(oscillator, 10, jitter=0.0, cycles=500) == 1.0
    quiet = lock_fraction(oscillator, 10, jitter=step / 3, cycles=3000)
    noisy = lock_fraction(oscillator, 10, jitter=step, cycles=3000)
    assert quiet > 0.5 > noisy


def test_bench_calls_reject_unknown_arguments():
    with pytest.raises(TypeError):
        cold_start_us(nominal(), 12, bbpd_offset=1 * PS)
    with pytest.raises(ValueError):
        ramp_lock_held(nominal(), 10, rate=0)
    with pytest.raises(ValueError):
        drift_lock_held(nominal(), 10, stop=0)


# lock-point sweep

@pytest.mark.parametrize("sequence, pattern", [
    ([EARLY, LATE] * 6, "+-"),
    ([LATE, EARLY] * 6, "+-"),
    ([LATE, EARLY, EARLY, EARLY, LATE, LATE] * 3, "+++---"),
    ([EARLY, EARLY, LATE, LATE] * 3 + [EARLY], "++--"),
    ([EARLY, EARLY, LATE, OVERRUN] * 2, "++-o"),
    ([EARLY, EARLY, LATE, EARLY, LATE], "++-+-"),
    ([LATE] * 5, "-"),
])
def test_decision_pattern(sequence, pattern):
    assert decision_pattern(sequence) == pattern


def test_decision_pattern_bad_input():
    with pytest.raises(ValueError):
        decision_pattern([])
    with pytest.raises(ValueError):
        decision_pattern([EARLY, 0, LATE])


@pytest.mark.parametrize("positions, share", [(4, 1.875), (1, 1.5)])
def test_sweep_of_a_linear_table_locks_everywhere(positions, share):
    # A run at R holds cycles at C and at C with eps, one step apart. The cycle across a reference edge is
    # the reference's position in the step longer than the last cycle, or a step less that much after a
    # run at R+1, and the last cycle of a run at R is long wherever R's n is above zero.
    oscillator = Oscillator.linear(FIXED, STEP)
    sweep = lock_point_sweep(oscillator, 0, [126, 127, 128], positions=positions)
    assert sweep.points == 3 * (8 + 10 + 12) * positions
    assert sweep.unlocked == []
    assert sweep.spread == pytest.approx(share * STEP, abs=1e-3 * PS)


def test_sweep_spread_takes_the_bbpd_offset():
    # the reference moves by the offset, so the cycle across its edge grows by it
    sweep = lock_point_sweep(Oscillator.linear(FIXED, STEP), 0, [175], ms=(10,), offset=2 * STEP)
    assert sweep.unlocked == []
    assert sweep.spread == pytest.approx(3.875 * STEP, abs=1e-3 * PS)


@pytest.mark.parametrize("error, held", [(6 * PS, False), (-6 * PS, True)])
def test_crossing_against_the_sense_never_locks(error, held):
    # review finding V1: m = 10, steps of 4 ps, the dither at R = 1759 crosses the carry 175 to 176
    crossings = Crossings(first_carry_up=-error, first_carry_down=error)
    sweep = lock_point_sweep(Oscillator.linear(FIXED, STEP), 0, range(174, 178), ms=(10,), crossings=crossings)
    if held:
        assert sweep.unlocked == []
    else:
        assert sweep.unlocked == [LockPoint(10, 1759, position, "+++---") for position in (0.125, 0.375, 0.625,
                                                                                           0.875)]


def test_small_crossing_error_against_the_sense():
    # 2 ps gives ++-- at every position, 0.5 ps only where the reference lies within 0.5 ps of a run length
    oscillator = Oscillator.linear(FIXED, STEP)
    for error, positions in ((2 * PS, [0.0625 + k / 8 for k in range(8)]), (0.5 * PS, [0.0625, 0.9375])):
        crossings = Crossings(first_carry_up=-error, first_carry_down=error)
        sweep = lock_point_sweep(oscillator, 0, [175, 176], ms=(10,), positions=8, crossings=crossings)
        assert sweep.unlocked == [LockPoint(10, 1759, position, "++--") for position in positions]


def test_row_crossing_against_the_sense_never_locks():
    crossings = Crossings(first_row_up=-6 * PS, first_row_down=6 * PS, first_carry_up=6 * PS,
                          first_carry_down=-6 * PS)
    sweep = lock_point_sweep(Oscillator.linear(FIXED, STEP), 0, [127, 143], positions=1, crossings=crossings)
    assert sweep.unlocked == [LockPoint(m, 128 * m - 1, 0.5, "+++---") for m in (8, 10, 12)]


def test_sweep_bad_input():
    oscillator = Oscillator.linear(FIXED, STEP)
    for codes in ([], [CODE_MAX], [-1, 5]):
        with pytest.raises(ValueError):
            lock_point_sweep(oscillator, 0, codes)
    with pytest.raises(TypeError):
        lock_point_sweep(oscillator, 0, [100.5])
    with pytest.raises(ValueError):
        lock_point_sweep(oscillator, 0, [100], positions=0)
    with pytest.raises(TypeError):
        lock_point_sweep(oscillator, 0, [100], jitter=1 * PS)
    with pytest.raises(ValueError):
        lock_point_sweep(oscillator, 0, [100], ms=(9,))

