"""Relock bench: the whole transistor deck at m = 8 started four fine codes below the model's lock point, against
the model.

With whole-code steps the relock count is a sawtooth in the start's offset from lock, so the model starts from
the offset that the transistor run had (architecture.md, Budgets): at the same start length, with its reference
period moved by the difference between its own J_m error and the transistor run's, so that both runs start the
same number of steps from lock and walk through the same codes.
"""

import time
from functools import partial

import numpy as np

from . import blocks, cosim, model, oscdeck, spice, waves
from .blocks import MeasurementError, Setting
from .code import CODE_MAX
from .measure import edges, run_end
M = 8
CODES_BELOW = 4
REFERENCE_S = 20e-9

# The deck and the block decks of the model's table start from their operating points and let reset go after
# the same hold. The count is a sawtooth in the start's offset and the run starts right at release, so both
# start with ibias settled: a 20 ns hold from a supply ramp at tt had moved run 1's J_m error by 5.6 ps against
# a 30 ns hold, and the count from 14 to 22 cycles (design run, schematic; doc/failures.rst).
HOLD_NS = oscdeck.RESET_HOLD
FIRST_EDGE_NS = HOLD_NS + 1.0
MAX_CYCLES = 40
RESET_PS = round(HOLD_NS * 1e3)
FIRST_HOLD = round(HOLD_NS / blocks.TICK)

# The whole deck costs about twice the oscillator's CPU a simulated ns, so everything here runs at a 20 ps step,
# the measured codes included, so that the model and the deck share the step's bias on the period.
STEP_PS = 20

# The block decks of the model's table, with the deck's step and hold
stepped = partial(blocks.run_stepped, step_ps=STEP_PS, first_hold=FIRST_HOLD)

# The run whose J_m error places the model's start. The preset holds runs 0 and 1 at the start length, and run 0,
# the first after reset, reads long on transistors (14, 26 and 0 ps at tt, ss and ff in the CI run of 2252a34,
# the bias's last settling), so run 1 gives the offset of the start length itself.
HELD_RUN = 1

# Band and lock length at m = 8 of the processes of the corners, as the dense codes gave them in the clean-clone
# CI run of c7f07ef (schematic). The transistor deck starts four codes below the listed length at once, beside
# the tables, since the relock at ff had ended CI's time by itself. The dense codes are placed around it and
# give the model's own lock point, which the bench prints. The model holds the lock band alone, as its band
# MODEL_BAND.
STARTS = {"tt": (2, 1742), "ss": (0, 1879), "ff": (3, 1862)}
MODEL_BAND = 0

# The coarse codes are the ends of the search's lock window, which is all the band choice needs, and a straight
# line between them places the lock code within a few codes.
COARSE_CODES = (model.C_LO, model.C_HI)
DENSE_BELOW = 7
DENSE_ABOVE = 5
DENSE_CYCLES = 3

# Three cycles a code at the 20 ps step scatter by about 1.5 ps around the band's curve, and a whole-code step
# moves J_m by m code steps, so the model goes through a quadratic fitted to the band's measured codes.
FIT_DEGREE = 2

# Start point

def start_point(length, m=M):
    """Preset of a run at R = length held by the eps12 rule: (C, r, c12), c12 being the code of cycles 1 and 2."""
    code, remainder = divmod(length, m)
    if not 0 <= code <= CODE_MAX:
        raise ValueError(f"run length {length} has code {code} outside 0 to {CODE_MAX}")
    return code, remainder, code + int(2 * remainder >= m)


def lock_cycles(refs, lock_time):
    """Reference cycles from the starting edge to the lock flag: the edges after the first, up to and including
    the one whose decision raised the flag."""
    refs = np.asarray(refs, dtype=float)
    if refs.ndim != 1 or refs.size < 2 or np.any(np.diff(refs) <= 0):
        raise MeasurementError("reference edges missing or out of order")
    if lock_time is None or not np.isfinite(lock_time):
        raise MeasurementError("the lock flag never rose")
    if lock_time <= refs[0]:
        raise MeasurementError("the lock flag was up before the first reference edge")
    return int(np.searchsorted(refs, lock_time, side="left")) - 1


def run_j_error(refs, rises_j, run=1, reference_s=REFERENCE_S):
    """J_m of run `run` (the run that starts at reference edge `run`) against the next reference edge (s,
    negative when early), J_m being measure.run_end's edge."""
    refs = np.asarray(refs, dtype=float)
    if refs.ndim != 1 or refs.size < run + 2 or np.any(np.diff(refs[:run + 2]) <= 0):
        raise MeasurementError(f"reference edges {run} and {run + 1} are missing or out of order")
    j_m = run_end(rises_j, refs[run], refs[run + 1], reference_s)
    if j_m is None:
        raise MeasurementError(f"j never rose near the end of run {run}")
    return j_m - refs[run + 1]


def run_j_errors(refs, rises_j, last, reference_s=REFERENCE_S):
    """J_m errors of runs 1 to `last` (s)."""
    return [run_j_error(refs, rises_j, run, reference_s) for run in range(1, last + 1)]


def largest_gap(transistor, modelled):
    """(run, gap) of the run whose model J_m error lies furthest from the transistor run's, runs counted from 1
    and compared as far as both go."""
    count = min(len(transistor), len(modelled))
    if count == 0:
        raise MeasurementError("no run to compare")
    gaps = np.abs(np.asarray(modelled[:count], dtype=float) - np.asarray(transistor[:count], dtype=float))
    if not np.all(np.isfinite(gaps)):
        raise MeasurementError("a J_m error is not a number")
    worst = int(np.argmax(gaps))
    return worst + 1, float(gaps[worst])


def agreement_pct(transistor, modelled):
    if not transistor > 0:
        raise MeasurementError(f"{transistor} transistor cycles cannot be compared")
    if modelled is None:
        raise MeasurementError("the model never raised the lock flag")
    return 100 * abs(modelled - transistor) / transistor


# Block measurements for the model of this run

def coarse_settings(bands):
    return sorted((Setting(band, code) for band in bands for code in COARSE_CODES), key=blocks.guess_ns)


def dense_settings(band, code):
    low, high = max(code - DENSE_BELOW, 0), min(code + DENSE_ABOVE, CODE_MAX)
    return [Setting(band, fine) for fine in range(low, high + 1)]


def fitted_periods(cycles, degree=FIT_DEGREE):
    """{code: period} of the least-squares polynomial through the measured codes of one band. Where a code was
    measured twice the later cycle counts."""
    bands = {cycle.setting.band for cycle in cycles}
    if len(bands) != 1:
        raise MeasurementError(f"the relock model takes the codes of one band, not of bands {sorted(bands)}")
    measured = {cycle.setting.fine: cycle.period for cycle in cycles}
    if len(measured) < degree + 2:
        raise MeasurementError(f"{len(measured)} codes cannot place a polynomial of degree {degree} with a residual")
    codes = np.array(sorted(measured), dtype=float)
    periods = np.array([measured[code] for code in sorted(measured)])
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasurementError("a measured period is not a positive number")
    centre = codes.mean()
    curve = np.polynomial.Polynomial.fit(codes - centre, periods, degree)
    return {int(code): float(curve(code - centre)) for code in codes}


def oscillator(cycles):
    """The model's oscillator through the fitted periods of one band's measured codes, as its band MODEL_BAND,
    straight between them."""
    fitted = fitted_periods(cycles)
    high_fraction = float(np.mean([cycle.high_fraction for cycle in cycles]))
    return model.Oscillator.from_points({MODEL_BAND: sorted(fitted.items())}, high_fraction=high_fraction)


def lock_point(osc, timing, band=MODEL_BAND):
    offset = timing["ref_to_a"] - timing["j_to_a"] + timing["offset"]
    return model.lock_run_length(osc, M, REFERENCE_S, band, offset)


def missing_codes(length, codes):
    """Codes that the relock may visit and that were not measured: from the start code less two to the lock
    code plus three (whole-code steps can overshoot by a code, and a run at C+1 uses C+2 in its eps cycles)."""
    lock = length // M
    wanted = range(max(lock - CODES_BELOW - 2, 0), min(lock + 3, CODE_MAX) + 1)
    return [code for code in wanted if code not in set(codes)]


def start_band():
    """Band and lock length of the listed start of this corner's process, or None where none is listed."""
    process = spice.corner()["process"]
    if process not in STARTS:
        return None
    band, length = STARTS[process]
    print(f"note: band {band} and lock length {length} are the listed start for process {process}, not measured "
          f"here")
    return band, length


def coarse_start():
    """Coarse table over every band and the bbpd offset: the band that the search picks and its lock code."""
    first, second, offset = blocks.in_parallel([
        lambda: stepped("coarse_a", coarse_settings((0, 3))),
        lambda: stepped("coarse_b", coarse_settings((1, 2))),
        blocks.run_bbpd_offset])
    coarse = first[0] + second[0]
    rough = {"ref_to_a": (first[1]["ref_to_a"] + second[1]["ref_to_a"]) / 2,
             "j_to_a": float(np.mean([cycle.set_path for cycle in coarse])), "offset": offset}
    rows = {band: sorted((cycle.setting.fine, cycle.period) for cycle in coarse if cycle.setting.band == band)
            for band in {cycle.setting.band for cycle in coarse}}
    osc = model.Oscillator.from_points(rows)
    band = int(model.cold_start(osc, M, REFERENCE_S, **rough).bands[-1])
    return band, lock_point(osc, rough, band) // M, offset, coarse


def measure(listed=None):
    """bbpd offset and every code near the m = 8 lock point of the band that the search picks.

    `listed` is the listed band and lock length of the corner's process; without it a coarse table over every
    band gives them. The model holds the lock band alone (MODEL_BAND), because a relock from four codes below
    stays in tracking in that band.
    """
    if listed is None:
        band, guess, offset, coarse = coarse_start()
        jobs = []
    else:
        band, guess, coarse = listed[0], listed[1] // M, []
        jobs = [blocks.run_bbpd_offset]

    # Where the lock code lies near the edge of the dense codes, the missing codes are measured too, at most twice.
    settings = dense_settings(band, guess)
    half = len(settings) // 2
    parts = blocks.in_parallel([
        lambda: stepped("dense_a", settings[:half], cycles=DENSE_CYCLES),
        lambda: stepped("dense_b", settings[half:], cycles=DENSE_CYCLES), *jobs])
    if jobs:
        offset = parts.pop()
    dense = parts[0][0] + parts[1][0]
    references = [part[1] for part in parts]
    for attempt in range(3):
        timing = {"ref_to_a": float(np.mean([found["ref_to_a"] for found in references])),
                  "j_to_a": float(np.mean([cycle.set_path for cycle in dense])), "offset": offset}
        osc = oscillator(dense)
        length = lock_point(osc, timing)
        missing = missing_codes(length, [cycle.setting.fine for cycle in dense])
        if not missing:
            return osc, timing, band, length, coarse, dense
        if attempt == 2:
            break
        extra = [Setting(band, code) for code in missing]
        found, reference = stepped(f"dense_{'cde'[attempt]}", extra, cycles=DENSE_CYCLES)
        dense += found
        references.append(reference)
    raise MeasurementError(f"codes {missing} near the lock code {length // M} are still unmeasured")


# Transistor deck

def transistor_deck(vvp, band, length):
    """The whole core from the start point, its controller in d_cosim; the run stops when the flag rises."""
    code, _, c12 = start_point(length)
    edges_ns = FIRST_EDGE_NS + REFERENCE_S * 1e9 * np.arange(MAX_CYCLES + 1)
    stop = edges_ns[-1] + REFERENCE_S * 1e9
    arguments = [f"+preset_r={length}", f"+preset_c_prev={c12}", f"+preset_band={band}", f"+preset_m={M}",
                 f"+reset_ps={RESET_PS}"]

    # The transient starts from the operating point with the registers' initial conditions held.
    lines = [spice.deck_head(f"relock: whole transistor deck at m = {M}, {CODES_BELOW} fine codes below lock",
                             ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0",
             *cosim.reference(edges_ns, REFERENCE_S * 0.5e9), cosim.BRIDGES.rstrip(), cosim.register_start(band, c12),
             f".model control d_cosim simulation=\"ivlng\" delay={2 * STEP_PS}p {cosim.sim_args(vvp, *arguments)}"]
    lines += cosim.to_logic(cosim.CONTROL_INPUTS)
    lines.append(f"actrl [{' '.join(f'{name}_d' for name in cosim.CONTROL_INPUTS)}] "
                 f"[{' '.join(f'{name}_d' for name in cosim.CONTROL_OUTPUTS)}] control")
    lines += cosim.to_analog(cosim.CONTROL_OUTPUTS)

    # The flag for the stop and the count skips the kit buffer, whose output jumps at the start.
    lines += ["aflag [lock_d] [lock_flag] to_analog", *cosim.core_instance()]
    saved = ["ckref", "a", "j", "early", "clk_ctl", "lock_flag"]
    lines += [spice.OP_OPTIONS, ".control", "set num_threads=1", "option klu", "set xtrtol=7", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(saved), "stop when v(lock_flag) > 0.6",
              f"tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p", "wrdata core.data " + " ".join(saved),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_transistors(band, length):
    """Start the deck; returns what finish_transistors needs and the deck's kit devices by kind."""
    vvp = cosim.compile_top("core_top", ["core_top.sv"])
    where = spice.folder() / "relock"
    where.mkdir(exist_ok=True)
    local = where / vvp.name
    vvp.replace(local)
    started = spice.start("relock", transistor_deck(local, band, length), where)
    return (started, time.time()), cosim.device_count(started[1])


def finish_transistors(started):
    """Wait for the deck; returns the reference edges, the rising edges of j, the lock flag's rise (None if it
    never rose), the simulated ns, the CPU seconds and the wall seconds."""
    (process, deck, log), wall_start = started
    _, cpu = spice.finish_timed((process, deck, log))
    wall = time.time() - wall_start
    data = waves.read_wrdata(deck.parent / "core.data", ["ckref", "j", "lock_flag"])
    vdd = spice.corner()["vdd"]
    refs = edges(data["time"], data["ckref"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    rises_j = edges(data["time"], data["j"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    up = np.flatnonzero(data["lock_flag"] > vdd / 2)
    lock_time = float(data["time"][up[0]]) if up.size else None
    return refs, rises_j, lock_time, float(data["time"][-1]) * 1e9, cpu, wall


# Model run on the same case

class Preset(model.Controller):
    """The controller as the transistor deck's start preset leaves it (benches/verilog/start_preset.svh):
    tracking at R with its first decision ignored and both candidates of the next edge at R, so that the first
    decision it takes is counted and steps nothing, and runs 0 and 1 have the same length."""

    def __init__(self, *args, **options):
        super().__init__(*args, **options)
        self.held = True

    def _step(self, early, locked):
        if self.held:
            self.held = False
            return
        super()._step(early, locked)


def model_trace(osc, timing, length, cycles=MAX_CYCLES + 1, reference_s=REFERENCE_S):
    controller = Preset.tracking(M, MODEL_BAND, length)
    plant = model.Plant(osc, M, **timing)
    plant.loaded = controller.code
    return model.simulate(plant, controller, model.reference_edges(cycles, reference_s))


def model_j_error(osc, timing, length, run=HELD_RUN):
    """The model's J_m error of run `run` from a start at `length` (s)."""
    return model_j_errors(osc, timing, length, run)[-1]


def model_cycles(osc, timing, length, reference_s=REFERENCE_S):
    return model_trace(osc, timing, length, reference_s=reference_s).lock_cycle


def model_j_errors(osc, timing, length, last, reference_s=REFERENCE_S):
    """The model's J_m errors of runs 1 to `last` from a start at `length` (s)."""
    return [float(error) for error in model_trace(osc, timing, length, last + 2, reference_s).errors[2:last + 2]]


def matched_reference(model_error, transistor_error, reference_s=REFERENCE_S):
    """The model's reference period that puts its J_m error where the transistor run's was: a longer period
    makes every run end earlier against its reference edge by the same amount."""
    for value in (model_error, transistor_error):
        if not np.isfinite(value):
            raise MeasurementError(f"J_m error {value} cannot place the model's start")
    shifted = reference_s + model_error - transistor_error
    if abs(shifted - reference_s) > 0.05 * reference_s:
        raise MeasurementError(f"the model's run ends {(model_error - transistor_error) * 1e12:.0f} ps from the "
                               "transistor run's, beyond 5 % of the reference period")
    return shifted


def main():
    started = time.time()
    listed = start_band()
    if listed is not None:
        length = listed[1] - CODES_BELOW * M
        deck, devices = run_transistors(listed[0], length)
    osc, timing, band, lock_length, cycles, dense = measure(listed)
    for cycle in sorted(cycles + dense, key=lambda cycle: (cycle.setting.band, cycle.setting.fine)):
        print(f"period_band{cycle.setting.band}_code{cycle.setting.fine}_ps = {cycle.period * 1e12:.3f}")
    measured = {cycle.setting.fine: cycle.period for cycle in dense}
    residuals = []
    for code, period in sorted(fitted_periods(dense).items()):
        print(f"period_fit_code{code}_ps = {period * 1e12:.3f}")
        residuals.append(measured[code] - period)
    print(f"period_fit_residual_rms_ps = {np.sqrt(np.mean(np.square(residuals))) * 1e12:.3f}")
    print(f"period_fit_residual_max_ps = {np.max(np.abs(residuals)) * 1e12:.3f}")
    print(f"fit_ref_to_a_ps = {timing['ref_to_a'] * 1e12:.3f}")
    print(f"fit_j_to_a_ps = {timing['j_to_a'] * 1e12:.3f}")
    print(f"fit_offset_ps = {timing['offset'] * 1e12:.3f}")
    print(f"band = {band}")
    print(f"lock_length = {lock_length}")
    if listed is None:
        length = lock_length - CODES_BELOW * M
        deck, devices = run_transistors(band, length)
    code, remainder, c12 = start_point(length)
    print(f"start_length = {length}")
    print(f"start_code = {code}")
    print(f"start_below_lock = {lock_length - length}")
    for kind, count in sorted(devices.items()):
        print(f"deck_{kind} = {count}")
    refs, rises_j, lock_time, simulated_ns, cpu, wall = finish_transistors(deck)
    print(f"simulated_ns = {simulated_ns:.3f}")
    print(f"deck_cpu_s = {cpu:.1f}")
    print(f"deck_wall_s = {wall:.1f}")
    print(f"cpu_s_per_ns = {cpu / simulated_ns:.3f}")
    print(f"relock_wall_s = {time.time() - started:.1f}")
    print(f"relock_cpu_s = {spice.cpu_seconds(own=True):.1f}")

    # the model starts from the transistor run's own offset, read from its held run
    j_error = run_j_error(refs, rises_j, HELD_RUN)
    own_error = model_j_error(osc, timing, length)
    step = model_j_error(osc, timing, length + 1) - own_error
    reference = matched_reference(own_error, j_error)
    print(f"transistor_j_error_ps = {j_error * 1e12:.3f}")
    print(f"model_j_error_ps = {own_error * 1e12:.3f}")
    print(f"model_step_ps = {step * 1e12:.3f}")
    print(f"start_offset_steps = {j_error / step:.2f}")
    print(f"model_reference_shift_ps = {(reference - REFERENCE_S) * 1e12:.3f}")
    modelled = model_cycles(osc, timing, length, reference)
    if modelled is not None:
        print(f"cycles_model = {modelled}")

    transistor = lock_cycles(refs, lock_time)
    runs = transistor - 1
    transistor_errors = run_j_errors(refs, rises_j, runs)
    model_errors = model_j_errors(osc, timing, length, runs, reference)
    for run, (on_transistors, in_model) in enumerate(zip(transistor_errors, model_errors), start=1):
        print(f"run{run}_j_error_transistor_ps = {on_transistors * 1e12:.1f}")
        print(f"run{run}_j_error_model_ps = {in_model * 1e12:.1f}")
    worst, gap = largest_gap(transistor_errors, model_errors)
    print(f"j_error_gap_max_ps = {gap * 1e12:.1f}")
    print(f"j_error_gap_run = {worst}")
    print("note: cycles_transistor from the whole schematic deck, cycles_model from the model fitted to this "
          "corner's block benches, started at the same length with the transistor run's J_m error")
    print(f"cycles_transistor = {transistor}")
    print(f"agreement_pct = {agreement_pct(transistor, modelled):.3f}")


if __name__ == "__main__":
    main()
