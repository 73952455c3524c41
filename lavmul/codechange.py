"""Code-change bench: one delay line with its latches, driven by a flop that the line itself resets.

A first run sets the cycle (three times the line delay, as in the oscillator at small codes) and measures the
carry at a mid-range selg. The second run changes the code, then eps, once a cycle at a phase that steps by
20 ps across the whole cycle, and counts the cycles that give no output edge or more than one.
"""

import numpy as np

from . import spice, waves
from .measure import edges
from .oscdeck import CODE_PINS, RESET_HOLD, SELECT_PINS, Setting, code_source, decoded_line

PHASE_STEP_PS = 20

# the sweeps run at the shortest idle window, a carry of selg 0 into 1
SWEEP_CODES = (Setting(0, 15), Setting(0, 16))

# carry at a mid-range selg: w = 15, w = 16 through eps, w = 0 at the next selg
CARRY = (Setting(0, 143), Setting(0, 143, eps=1), Setting(0, 144))
CARRY_CYCLES = 4

# the oscillator loads line 1 when ld rises, 100 ps after a rises, and eps arrives 120 to 230 ps after a rises
LOAD_USED_PS = (100, 100)
EPS_USED_PS = (120, 230)
SPARE_PS = 50

CALIBRATION_PERIOD_NS = 3.0
STEP_PS = 20

START_NS = RESET_HOLD


def deck(schedule, set_times_ns, stop_ns, title):
    """One line fed by an srflop: s pulses at `set_times_ns`, the line's output resets the flop.

    rst_n holds the flop and the line in reset until START_NS, so that the operating point has the line idle.
    Without it the operating point at ss put the flop's output high and the line's low, and no set ever rose.
    """
    lines = [spice.deck_head(title, ["dline"]).rstrip(), "vdd vdd 0 {vdd}", "vss vss 0 0"]
    points = ["0 0"]
    for time in set_times_ns:
        points += [f"{time:.4f}n 0", f"{time + 0.03:.4f}n {{vdd}}", f"{time + 0.15:.4f}n {{vdd}}",
                   f"{time + 0.18:.4f}n 0"]
    lines += [f"vset set_src 0 pwl({' '.join(points)})", "xbset s set_src vdd vss sg13g2_buf_4",
              f"vrst rst_n 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.03}n {{vdd}})", "xflop s out rst_n in vdd vss srflop",
              "xwin in vss cparasitic c={kwire*8f}",
              "vld ld_src 0 {vdd}", "xbld ld ld_src vdd vss sg13g2_buf_1", "xbias vbp vbn vdd vss ibias",
              "xwvbp vbp vss cparasitic c={kwire*5f}", "xwvbn vbn vss cparasitic c={kwire*5f}"]
    for pin in CODE_PINS:
        levels = [(start, setting.bits[pin]) for start, setting in schedule]
        lines += [f"vd_{pin} d_{pin}_src 0 {code_source(levels)}", f"xbd_{pin} d_{pin} d_{pin}_src vdd vss sg13g2_buf_1"]
    lines += decoded_line("in", "out", [f"q_{pin}" for pin in SELECT_PINS])
    lines += ["xwout out vss cparasitic c={kwire*6f}"]
    lines += [spice.OP_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save in out", f"tran {STEP_PS}p {stop_ns:.3f}n", "wrdata line.data in out", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, schedule, set_times_ns, stop_ns):
    spice.run(name, deck(schedule, set_times_ns, stop_ns, f"{name}: one line, code changes"))
    data = waves.read_wrdata(spice.folder() / "line.data", ["in", "out"])
    vdd = spice.corner()["vdd"]
    return (edges(data["time"], data["in"], vdd / 2, "rise", 0.1 * vdd),
            edges(data["time"], data["out"], vdd / 2, "rise", 0.1 * vdd))


def edges_per_cycle(input_rises, output_rises):
    """Output rising edges from each input rising edge to the next; the last cycle ends one mean period on."""
    input_rises = np.asarray(input_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if input_rises.ndim != 1 or input_rises.size < 2 or np.any(np.diff(input_rises) <= 0):
        raise ValueError("input rises must be two or more increasing times")
    ends = np.append(input_rises[1:], input_rises[-1] + np.mean(np.diff(input_rises)))
    return np.array([np.count_nonzero((output_rises >= start) & (output_rises < end))
                     for start, end in zip(input_rises, ends)])


def delays(input_rises, output_rises):
    """Delay from each input rise to the first output rise before the next input rise; nan where none."""
    counts = edges_per_cycle(input_rises, output_rises)
    output_rises = np.asarray(output_rises, dtype=float)
    found = []
    for start, count in zip(input_rises, counts):
        found.append(output_rises[output_rises >= start][0] - start if count else np.nan)
    return np.array(found)


def margin(phases, failing, used):
    """Distance from the used interval (low, high) to the nearest failing phase, in the units of `phases`.

    Returns inf when no phase fails and 0 when a failing phase lies inside the used interval.
    """
    phases = np.asarray(phases, dtype=float)
    failing = np.asarray(failing, dtype=bool)
    if phases.shape != failing.shape or phases.ndim != 1 or phases.size == 0:
        raise ValueError("phases and failing must be one-dimensional and alike")
    low, high = used
    if not low <= high:
        raise ValueError(f"used interval ({low}, {high}) is empty")
    bad = phases[failing]
    if bad.size == 0:
        return float("inf")
    inside = (bad >= low) & (bad <= high)
    if inside.any():
        return -0.0
    return float(np.min(np.where(bad < low, low - bad, bad - high)))


def bad_instants(phases, failing, used, spare=SPARE_PS):
    """Failing phases inside the used interval widened by `spare` on each side."""
    phases = np.asarray(phases, dtype=float)
    failing = np.asarray(failing, dtype=bool)
    if phases.shape != failing.shape or phases.ndim != 1 or phases.size == 0:
        raise ValueError("phases and failing must be one-dimensional and alike")
    low, high = used
    if not low <= high or not spare >= 0:
        raise ValueError(f"used interval ({low}, {high}) with spare {spare} is empty")
    if phases.max() - phases.min() < high - low + 2 * spare:
        raise ValueError("the phases do not cover the used interval and its spare")
    return int(np.count_nonzero(failing & (phases >= low - spare) & (phases <= high + spare)))


def main():
    # cycle length from the line delay at the sweep codes
    calibration = [(0.0, setting) for setting in SWEEP_CODES[:1]] + [(START_NS + 8.0, CARRY[0])]
    sets = ([START_NS + 1.0 + CALIBRATION_PERIOD_NS * k for k in range(2)]
            + [START_NS + 9.0 + CALIBRATION_PERIOD_NS * k for k in range(2)])
    rises_in, rises_out = run("calibrate", calibration, sets, START_NS + 15.0)
    delay = delays(rises_in, rises_out)
    short, long = delay[1], delay[3]
    if not (np.isfinite(short) and np.isfinite(long)):
        raise spice.SimulationError(f"calibration gave no output edge: delays {delay}")
    period_ns = round(3 * short * 1e9, 3)
    carry_period_ns = round(3 * long * 1e9, 3)

    # schedule: carry codes, then the code sweep, then the eps sweep
    phases_ps = np.arange(0, period_ns * 1e3, PHASE_STEP_PS)
    schedule, sets, time = [], [], START_NS + 1.0
    for setting in CARRY:
        schedule.append((time - 0.5, setting))
        for _ in range(CARRY_CYCLES):
            sets.append(time)
            time += carry_period_ns
    carry_last = [CARRY_CYCLES * (k + 1) - 1 for k in range(len(CARRY))]

    sweep_start = len(sets)
    schedule.append((time - 0.5, SWEEP_CODES[0]))
    for _ in range(2):
        sets.append(time)
        time += period_ns
    for kind in ("code", "eps"):
        for k, phase in enumerate(phases_ps):
            sets.append(time)
            if kind == "code":
                setting = SWEEP_CODES[(k + 1) % 2]
            else:
                setting = Setting(SWEEP_CODES[0].band, SWEEP_CODES[0].fine, eps=(k + 1) % 2)
            schedule.append((time + phase * 1e-3, setting))
            time += period_ns
        schedule.append((time + 0.5 * period_ns, SWEEP_CODES[0]))
        sets.append(time)
        time += period_ns
    stop = time + period_ns

    rises_in, rises_out = run("codechange", schedule, sets, stop)
    counts = edges_per_cycle(rises_in, rises_out)
    if counts.size != len(sets):
        raise spice.SimulationError(f"{counts.size} input edges where {len(sets)} set pulses were given")
    delay = delays(rises_in, rises_out) * 1e12
    w15, w16, next0 = (delay[k] for k in carry_last)

    # a change at phase k acts on the cycles after it; either of them going wrong marks the phase
    results = {}
    first = sweep_start + 2
    for kind in ("code", "eps"):
        cycle = counts[first:first + phases_ps.size + 2]
        failing = np.array([(cycle[k] != 1) or (cycle[k + 1] != 1) for k in range(phases_ps.size)])
        results[kind] = failing
        first += phases_ps.size + 1

    # phases are taken from the set pulse; the used instants are given from the rise of in
    offset_ps = float(np.median(rises_in[sweep_start:] - np.array(sets[sweep_start:]) * 1e-9)) * 1e12
    phases_in = phases_ps - offset_ps

    extra = int(np.sum(np.clip(counts - 1, 0, None)))
    missing = int(np.sum(counts == 0))
    bad = (bad_instants(phases_in, results["code"], LOAD_USED_PS)
           + bad_instants(phases_in, results["eps"], EPS_USED_PS))

    print(f"bad_instants = {bad}")
    print(f"cycle_ps = {period_ns * 1e3:.1f}")
    print(f"extra_edges = {extra}")
    print(f"missing_edges = {missing}")
    print(f"failing_code_phases = {int(results['code'].sum())}")
    print(f"failing_eps_phases = {int(results['eps'].sum())}")
    print(f"load_margin_ps = {min(margin(phases_in, results['code'], LOAD_USED_PS), 9999):.1f}")
    print(f"eps_margin_ps = {min(margin(phases_in, results['eps'], EPS_USED_PS), 9999):.1f}")
    print(f"carry_eps_ps = {w16 - w15:.3f}")
    print(f"carry_code_ps = {next0 - w15:.3f}")
    print(f"carry_continuity_ps = {next0 - w16:.3f}")


if __name__ == "__main__":
    main()
