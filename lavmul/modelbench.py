"""Model bench: block benches at the corner, the event-driven model fitted to them, and its figures."""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from . import blocks, crossing, jitter, model, spice
from .blocks import EXTREMES, MeasurementError, Setting
from .code import BANDS, CODE_MAX, SELG_MAX, SELN_STEPS
from .model import ROW_SELG

# The line's period is close to straight in the code, so two codes a band carry the table, and band 0, where
# the cold start at m = 12 settles, gets a third. The upper bands stop at code 256 because a search moves up a
# band above C_HI (300) and their longest periods cost the most to simulate.
NOMINAL_CODES = {0: (0, 256, 511), 1: (0, 256), 2: (0, 256), 3: (0, 256)}

# The supply moves the period by nearly the same share at every code (5.26 and 5.47 % at codes 0 and 511 of
# band 0 at tt), so one code in the middle of the range gives the ratio for the whole table.
SUPPLY_SETTINGS = (Setting(0, 256),)
SUPPLY_STEP = 0.03
DRIFT_SETTINGS = (Setting(0, 256),)

# Drift decks hold one code, and four cycles after the start move D by less than 0.1 % against six.
DRIFT_CYCLES = 4

# The tables take a 20 ps step, as the tuning bench and the loop and relock runs do, so they share its bias on
# the period (about 0.6 % against 10 ps). The cold start moves by a reference cycle for 0.1 ps at code 256 of the
# band it settles in, so its figure belongs to exactly these decks, and a change to their step, order or cycles
# moves it.
TABLE_STEP_PS = 20

# The interpolator's weights are four codes apart and the ring keeps running, so the period has settled one
# cycle after each step and one kept period a weight does. The first weight follows the start and needs five.
TAP_CYCLES = 2
TAP_KEPT = 1
TAP_START_CYCLES = 5

# The crossing decks wait for the lock code, so the bench runs at most three decks at once and starts the long
# crossing decks first.
RUNS_AT_ONCE = 3

COLD_START_M = 12
REFERENCE_PERIOD = 20e-9

# The cold start runs for twice the row's 20 us, so that a start that never locks reads as a failing bound.
COLD_START_CYCLES = 2000
RAMP_M = 10
SHARE_M = 10

# lock points without lock that the sweep lists by name
UNLOCKED_SHOWN = 8


@dataclass
class Blocks:
    """Everything the model takes from the block benches at one corner, in seconds and volts."""

    nominal: list
    low: list
    high: list
    slow: list
    fast: list
    tap: list
    reference: dict
    offset: float
    crossings: list = field(default_factory=list)   # GroupResult, or CountError for a deck that lost an edge


# Fit

def band_points(cycles, band):
    points = sorted((cycle.setting.fine, cycle.period) for cycle in cycles
                    if cycle.setting.band == band and not cycle.setting.eps)
    if len(points) < 2 or len({code for code, _ in points}) != len(points):
        raise MeasurementError(f"band {band} has {len(points)} distinct measured codes, not two or more")
    return points


def period_row(points, profile=None, selg=None):
    """Period at every code 0 to 512 of one band, straight between the measured codes.

    With a measured interpolator profile, the sixteen codes of tap `selg` follow it instead. A band whose period
    falls with the code (a broken selector) would run below zero when extended, so no code is given a period
    shorter than the shortest measured in its band.
    """
    codes, periods = np.array(points).T
    every = np.arange(CODE_MAX + 2)
    row = np.interp(every, codes, periods)
    low = (periods[1] - periods[0]) / (codes[1] - codes[0])
    high = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
    row = np.where(every < codes[0], periods[0] + (every - codes[0]) * low, row)
    row = np.where(every > codes[-1], periods[-1] + (every - codes[-1]) * high, row)
    row = np.maximum(row, periods.min())
    if profile is not None:
        profile = np.asarray(profile, dtype=float)
        if profile.shape != (SELN_STEPS + 1,) or abs(profile[0]) > 1e-9 or abs(profile[-1] - SELN_STEPS) > 1e-9:
            raise MeasurementError("an interpolator profile must run from 0 to 16 over 17 weights")
        first = SELN_STEPS * selg
        start, stop = row[first], row[first + SELN_STEPS]
        row[first:first + SELN_STEPS] = start + (stop - start) * profile[:-1] / SELN_STEPS
    return row


def supply_ratio(nominal, other):
    """Period at the other supply over the nominal period, as (nominal periods, ratios) in rising period."""
    mine = {cycle.setting: cycle.period for cycle in nominal}
    missing = [cycle.setting for cycle in other if cycle.setting not in mine]
    if missing or not other:
        raise MeasurementError(f"settings {missing} were measured off nominal supply only" if missing else
                               "no setting was measured off nominal supply")
    pairs = sorted((mine[cycle.setting], cycle.period / mine[cycle.setting]) for cycle in other)
    periods, ratios = map(np.array, zip(*pairs))
    if np.any(np.diff(periods) <= 0):
        raise MeasurementError("two supply settings share a nominal period")
    return periods, ratios


def drift_ratio(slow, fast):
    """Delay ratio of the lines between the slow and the fast extreme, the largest over the codes measured.

    Returns D and the ratio at each setting.
    """
    fast_by_setting = {cycle.setting: cycle for cycle in fast}
    ratios = {}
    for cycle in slow:
        other = fast_by_setting.get(cycle.setting)
        if other is None:
            raise MeasurementError(f"band {cycle.setting.band} code {cycle.setting.fine} lacks its fast run")
        ratio = (cycle.line1 + cycle.line2) / (other.line1 + other.line2)
        if not ratio > 1:
            raise MeasurementError(f"band {cycle.setting.band} code {cycle.setting.fine}: the slow extreme is "
                                   f"not slower ({ratio:.4f})")
        ratios[cycle.setting] = ratio
    if not ratios or len(ratios) != len(fast_by_setting):
        raise MeasurementError("the slow and fast runs hold different settings")
    return max(ratios.values()), ratios


def tap_profile(tap):
    """The interpolator's step profile over the measured tap, or None when the period does not grow across it.

    A broken tap selector can put the next tap below this one. The model then keeps that tap straight, because
    the interpolator has its own bench and rows, and the model's rows still need a table. No tap is measured
    when the loop finds no lock point.
    """
    if not tap or tap[-1].period <= tap[0].period:
        return None
    return blocks.step_profile(tap)


def fit(measured):
    """The model's oscillator and plant timing from the block benches."""
    profile = tap_profile(measured.tap)
    tap_band = tap_selg = None
    if profile is not None:
        tap_band, tap_selg = measured.tap[0].setting.band, measured.tap[0].setting.fine // SELN_STEPS
    low_ratio, high_ratio = supply_ratio(measured.nominal, measured.low), supply_ratio(measured.nominal, measured.high)
    rows, low_rows, high_rows = [], [], []
    for band in range(BANDS):
        points = band_points(measured.nominal, band)
        row = period_row(points, profile, tap_selg) if band == tap_band and profile is not None else period_row(points)
        rows.append(row)
        low_rows.append(row * np.interp(row, *low_ratio))
        high_rows.append(row * np.interp(row, *high_ratio))

    high_fraction = float(np.mean([cycle.high_fraction for cycle in measured.nominal]))
    oscillator = model.Oscillator(np.array(rows), np.array(low_rows), np.array(high_rows), SUPPLY_STEP, high_fraction)
    timing = {"ref_to_a": measured.reference["ref_to_a"],
              "j_to_a": float(np.mean([cycle.set_path for cycle in measured.nominal])),
              "offset": measured.offset}
    return oscillator, timing


# Measurement

def nominal_settings(bands):
    return sorted((Setting(band, code) for band in bands for code in NOMINAL_CODES[band]), key=blocks.guess_ns)


def measure():
    """Every block run of the bench in one pool. The runs that need no table start with the nominal tables. The
    interpolator tap and the crossing decks sit at the m = 10 lock code of the straight table, so they go in once
    both nominal decks are done."""
    vdd = spice.corner()["vdd"]

    def stepped(name, settings, *options, **keywords):
        return blocks.run_stepped(name, sorted(settings, key=blocks.guess_ns), *options, **keywords)[0]

    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        first = pool.submit(blocks.run_stepped, "nominal_a", nominal_settings((0, 3)), step_ps=TABLE_STEP_PS)
        second = pool.submit(blocks.run_stepped, "nominal_b", nominal_settings((1, 2)), step_ps=TABLE_STEP_PS)
        supply = [pool.submit(stepped, f"supply_{name}", SUPPLY_SETTINGS, vdd + sign * SUPPLY_STEP,
                              step_ps=TABLE_STEP_PS) for name, sign in (("low", -1), ("high", 1))]
        drift = [pool.submit(stepped, f"drift_{name}", DRIFT_SETTINGS, *EXTREMES[name], step_ps=TABLE_STEP_PS,
                             cycles=DRIFT_CYCLES, start_cycles=DRIFT_CYCLES) for name in ("slow", "fast")]
        offset = pool.submit(blocks.run_bbpd_offset)

        nominal = first.result()[0] + second.result()[0]
        reference = {name: (first.result()[1][name] + second.result()[1][name]) / 2 for name in first.result()[1]}
        settled = lock_code(nominal, reference, RAMP_M)
        crossings, tap = [], None
        if settled is None:
            print(f"note: no lock at m = {RAMP_M} on the straight table, so the interpolator tap and the crossings "
                  f"are not measured")
        else:
            band, code = settled
            row = period_row(band_points(nominal, band))
            crossings = [pool.submit(run_crossing, group, row, reference["ref_to_a"])
                         for group in crossing.groups(band, code)]
            settings = blocks.tap_settings(band, min(code // SELN_STEPS, SELG_MAX))
            tap = pool.submit(stepped, "tap", settings, cycles=TAP_CYCLES, kept=TAP_KEPT, start_cycles=TAP_START_CYCLES)

        low, high = (future.result() for future in supply)
        slow, fast = (future.result() for future in drift)
        return Blocks(nominal, low, high, slow, fast, tap.result() if tap else [], reference, offset.result(),
                      [future.result() for future in crossings])


def run_crossing(group, row, reference_to_a):
    """One crossing deck, or its CountError when a run lost or gained an output edge."""
    try:
        return crossing.run_group(group, row, reference_to_a, step_ps=crossing.STEP_PS)
    except crossing.CountError as error:
        return error


def lock_code(nominal, reference, m):
    """Band and code where a cold start at m settles, on the straight-line table of the nominal codes, or None
    when it never holds lock there."""
    oscillator = model.Oscillator(np.array([period_row(band_points(nominal, band)) for band in range(BANDS)]))
    timing = {"ref_to_a": reference["ref_to_a"], "j_to_a": float(np.mean([cycle.set_path for cycle in nominal]))}
    return settled_code(model.cold_start(oscillator, m, **timing))


def settled_code(trace):
    """Band and code at the end of a cold start that holds lock to its end without cal_error, else None."""
    if not trace.locked or trace.cal_error[-1]:
        return None
    return int(trace.bands[-1]), int(trace.codes[-1])


def cold_start_figure(trace, causes, t_ref=REFERENCE_PERIOD, m=COLD_START_M):
    """coldstart_us from a cold-start trace, and a note when the flag never held.

    Without a held flag the figure is the horizon of the trace, a lower bound on the time to lock, with a note
    that gives the reason (cal_error and its causes, or a flag that rose and fell again).
    """
    if trace.times.size == 0:
        raise MeasurementError("the cold-start trace holds no reference edge")
    if trace.held_from is not None and not trace.cal_error[-1]:
        return float(trace.times[trace.held_from] * 1e6), None
    horizon = float((trace.times[-1] + t_ref) * 1e6)
    if trace.cal_error[-1]:
        raised = int(np.flatnonzero(trace.cal_error)[0])
        why = (f"cal_error is up from reference cycle {raised} "
               f"({', '.join(sorted(causes)) if causes else 'no cause recorded'})")
    elif trace.lock.any():
        why = "the flag rose but did not stay up to the end"
    else:
        why = f"the search ended in band {int(trace.bands[-1])} code {int(trace.codes[-1])} without a lock"
    return horizon, (f"the lock flag never held in {horizon:g} us of the model's cold start at m = {m}, because "
                     f"{why}. coldstart_us gives that horizon as a lower bound")


def report_blocks(measured):
    for cycle in sorted(measured.nominal, key=lambda cycle: (cycle.setting.band, cycle.setting.fine)):
        name = f"band{cycle.setting.band}_code{cycle.setting.fine}"
        print(f"period_{name}_ps = {cycle.period * 1e12:.3f}")
        print(f"line_{name}_ps = {(cycle.line1 + cycle.line2) * 1e12 / 2:.3f}")
    for label, cycles in (("low", measured.low), ("high", measured.high)):
        for cycle in cycles:
            print(f"period_{label}_band{cycle.setting.band}_code{cycle.setting.fine}_ps = {cycle.period * 1e12:.3f}")
    for cycle in measured.tap:
        print(f"period_tap_code{cycle.setting.fine}_eps{cycle.setting.eps}_ps = {cycle.period * 1e12:.3f}")
    profile = tap_profile(measured.tap)
    if profile is None and measured.tap:
        first, last = measured.tap[0].setting, measured.tap[-1].setting
        print(f"note: the period falls from band {first.band} code {first.fine} to code {last.fine} with eps, so "
              f"the model keeps that tap straight and no interpolator step is given")
    elif profile is not None:
        steps = np.diff(profile[list(blocks.TAP_WEIGHTS)]) / np.diff(blocks.TAP_WEIGHTS)
        print(f"interp_step_min_lsb = {steps.min():.4f}")
        print(f"interp_step_max_lsb = {steps.max():.4f}")
    cycles = measured.nominal
    for name in ("gate", "reset", "set_path", "high_fraction"):
        scale = 1 if name == "high_fraction" else 1e12
        unit = "" if name == "high_fraction" else "_ps"
        print(f"{name}{unit} = {np.mean([getattr(cycle, name) for cycle in cycles]) * scale:.4f}")
    for name, value in measured.reference.items():
        print(f"{name}_ps = {value * 1e12:.3f}")
    print(f"refmux_mismatch_ps = {(measured.reference['ref_to_s'] - measured.reference['j_to_s']) * 1e12:.3f}")
    print(f"bbpd_offset_ps = {measured.offset * 1e12:.3f}")


# Crossings and supply sensitivity

def crossing_figures(results):
    """Figures of the crossing decks, {name: value} in the units of their names, and the model's Crossings.

    The model takes the carry group's errors and steps at every selg carry and the row group's at every row
    boundary. A deck whose run lost or gained an output edge counts in crossing_count_errors, and then neither
    the worst figures nor the Crossings are given.
    """
    if not results:
        raise MeasurementError("no crossing deck ran")
    figures = {"crossing_count_errors": sum(len(item.wrong) for item in results
                                            if isinstance(item, crossing.CountError))}
    measured = {item.group.name: item for item in results if not isinstance(item, crossing.CountError)}
    figures["crossing_cpu_s"] = sum(item.cpu for item in results)
    for item in results:
        figures[f"crossing_{item.group.name}_cpu_s"] = item.cpu
    for name, item in measured.items():
        figures[f"crossing_{name}_code"] = item.group.carry
        for sense in (crossing.UP, crossing.DOWN):
            figures[f"crossing_{name}_{sense}_ps"] = item.error(sense) * 1e12
        figures[f"{name}_mean_step_ps"] = item.steps.mean * 1e12
        figures[f"{name}_code_step_lsb"] = item.steps.code_lsb
        figures[f"{name}_eps_step_lsb"] = item.steps.eps_lsb
    if figures["crossing_count_errors"] or set(measured) != set(crossing.GROUP_NAMES):
        return figures, None

    against, with_, floor = crossing.sense_figures([change for item in measured.values() for change in item.transitions])
    figures["crossing_against_ps"] = against * 1e12
    figures["crossing_with_ps"] = with_ * 1e12
    figures["carry_step_lsb"] = crossing.carry_step_figure(item.steps for item in measured.values())
    figures["crossing_floor_ps"] = floor * 1e12
    carry, row = measured["carry"], measured["row"]
    crossings = model.Crossings(first_carry_up=carry.error(crossing.UP), first_carry_down=carry.error(crossing.DOWN),
                                first_row_up=row.error(crossing.UP), first_row_down=row.error(crossing.DOWN),
                                carry_code_step=carry.steps.code_step, carry_eps_step=carry.steps.eps_step,
                                row_code_step=row.steps.code_step, row_eps_step=row.steps.eps_step)
    return figures, crossings


def sweep_codes(carry, lock):
    """Codes of the lock-point sweep: from the carry group's code a to the row boundary nearest the lock code,
    reaching one selg further from the row when only one plain carry lies between them, and the code above the
    last carry."""
    row = min((ROW_SELG * SELN_STEPS * k - 1 for k in range(1, SELG_MAX // ROW_SELG + 1)),
              key=lambda code: abs(code + 0.5 - lock))
    low, high = sorted((carry, row))
    plain = [code for code in range(low, high + 1)
             if code % SELN_STEPS == SELN_STEPS - 1 and (code + 1) % (ROW_SELG * SELN_STEPS)]
    if len(plain) < 2:
        low, high = (low, high + SELN_STEPS) if carry > row else (low - SELN_STEPS, high)
    return range(low, high + 2)


def supply_sensitivity(low, high, vdd, step=SUPPLY_STEP):
    """Fall of the period in percent for a rise of the supply by one percent, from the periods at vdd - step
    and vdd + step."""
    if not (low > 0 and high > 0 and vdd > 0 and step > 0):
        raise MeasurementError(f"periods {low!r} and {high!r} s at {vdd!r} V +- {step!r} V are not all positive")
    return (low - high) / ((low + high) / 2) / (2 * step / vdd)


# Figures

def report_supply_sensitivity(measured, vdd):
    """The lines' supply sensitivity from the supply table's own runs; the share is nearly the same at every code."""
    low, high = measured.low[0], measured.high[0]
    if low.setting != high.setting:
        raise MeasurementError(f"the supply runs hold {low.setting} and {high.setting}, not one setting")
    print(f"note: supply sensitivity from the bare oscillator (schematic) at band {low.setting.band} code "
          f"{low.setting.fine}, {vdd - SUPPLY_STEP:.3f} and {vdd + SUPPLY_STEP:.3f} V")
    print(f"supply_sensitivity_pct = {supply_sensitivity(low.period, high.period, vdd):.4f}")


def report_crossings(measured, oscillator, timing, corner):
    """Crossing figures and the lock-point sweep with the measured crossings."""
    if not measured.crossings:
        return

    band = measured.crossings[0].group.band
    print(f"note: crossing figures from the schematic core in open loop at {corner['name']}, m = {crossing.M}, "
          f"band {band}, {crossing.STEP_PS:.4g} ps maximum step")
    for item in measured.crossings:
        if isinstance(item, crossing.CountError):
            print(f"note: the crossing deck of the {item.group.name} group (codes {item.group.carry} and "
                  f"{item.group.carry + 1}) lost or gained an output edge: {item}")
    figures, crossings = crossing_figures(measured.crossings)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    if crossings is None:
        print("note: a crossing deck lost or gained an edge, so the worst crossing figures and the lock-point "
              "sweep are not given")
        return

    lock = settled_code(model.cold_start(oscillator, SHARE_M, **timing))
    codes = sweep_codes(figures["crossing_carry_code"], lock[1] if lock else figures["crossing_carry_code"])
    started = time.time()
    swept = model.lock_point_sweep(oscillator.with_crossings(crossings), band, codes, crossings=crossings, **timing)
    print(f"note: lock-point sweep on the model fitted to the schematic with the measured crossings, band {band}, "
          f"codes {codes.start} to {codes.stop - 1}, m = 8, 10 and 12, {swept.points} points, "
          f"{time.time() - started:.0f} s")
    print(f"period_pp_worst_ps = {swept.spread * 1e12:.3f}")
    print(f"period_pp_worst_m = {swept.worst.m}")
    print(f"period_pp_worst_length = {swept.worst.length}")
    print(f"never_locked = {len(swept.unlocked)}")
    for point in swept.unlocked[:UNLOCKED_SHOWN]:
        print(f"note: no lock at m = {point.m}, R = {point.length}, reference at {point.position:.3f} of the step: "
              f"decisions {point.pattern}")


def main():
    started, cpu_before = time.time(), spice.cpu_seconds(own=True)
    corner = spice.corner()
    measured = measure()
    report_blocks(measured)
    oscillator, timing = fit(measured)
    print(f"note: model fitted to the schematic block benches at {corner['name']}")
    print(f"fit_ref_to_a_ps = {timing['ref_to_a'] * 1e12:.3f}")
    print(f"fit_j_to_a_ps = {timing['j_to_a'] * 1e12:.3f}")
    print(f"fit_offset_ps = {timing['offset'] * 1e12:.3f}")
    print(f"fit_high_fraction = {oscillator.high_fraction:.4f}")

    drift, ratios = drift_ratio(measured.slow, measured.fast)
    for setting, ratio in sorted(ratios.items(), key=lambda item: (item[0].band, item[0].fine)):
        print(f"drift_band{setting.band}_code{setting.fine} = {ratio:.4f}")
    print(f"drift_ratio = {drift:.4f}")

    report_supply_sensitivity(measured, corner["vdd"])
    report_crossings(measured, oscillator, timing, corner)

    cold, causes = model.cold_start_causes(oscillator, COLD_START_M, REFERENCE_PERIOD, COLD_START_CYCLES, **timing)
    cold_us, note = cold_start_figure(cold, causes)
    if note:
        print(f"note: {note}")
    else:
        print(f"coldstart_band = {int(cold.bands[-1])}")
    print(f"coldstart_us = {cold_us:.4f}")

    print(f"ramp_lock_held = {int(model.ramp_lock_held(oscillator, RAMP_M, **timing))}")

    # Random jitter, an estimate from the delay cells' impulse sensitivity and .noise, at the m = 10 lock code.
    # Without a lock point there is no operating point for it, and the jitter rows are left without a figure.
    settled = settled_code(model.cold_start(oscillator, SHARE_M, **timing))
    if settled is None:
        print(f"note: the model never holds lock at m = {SHARE_M}, so no jitter estimate and no lock share")
    else:
        estimate = jitter.estimate(*settled, SHARE_M)
        print(jitter.report(estimate))
        print(f"note: lock share with the estimated random jitter of J_m, {estimate.run_end_ps:.3f} ps rms")
        share_jitter = estimate.run_end_ps * 1e-12
        print(f"lock_share = {model.lock_fraction(oscillator, SHARE_M, jitter=share_jitter, **timing):.4f}")

    print(f"model_wall_s = {time.time() - started:.1f}")
    print(f"model_cpu_s = {spice.cpu_seconds(own=True) - cpu_before:.1f}")


if __name__ == "__main__":
    main()
