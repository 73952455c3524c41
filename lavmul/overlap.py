"""osc_overlap bench: the reference edge swept across the fall of A in cycle m, on the whole core."""

from dataclasses import dataclass

import numpy as np

from . import cosim, spice, waves
from .measure import edges
from .loop import STEP_LOOP_PS, code_levels
from .oscdeck import RESET_HOLD, Setting, guess_period_ns, sizing

M = 8
BAND = 0
CODE = 0
RESET_NS = RESET_HOLD
FIRST_EDGE_NS = RESET_NS + 1.0
STEP_PS = STEP_LOOP_PS

# Offsets of the reference edge from the fall of A in cycle m. Every tested edge is followed by a spare
# edge 600 ps after the fall, past J_m, which starts a run whether or not the tested edge did. Edges up to
# at least 150 ps after the fall can start no run, so a spare closer than J_m is not safe.
OFFSETS_PS = [-150, -60, -25, -10, -3, 3, 10, 25, 60, 150]
SPARE_PS = 600
HIGH_NS = 2.0

# the sweep must cover at least this, on both sides of the fall
POSITIONS = 10
MARGIN_PS = 100


@dataclass
class Calibration:
    reference_to_a: float
    fall: float
    period: float


def deck(vvp, edges_ns, high_ns, stop_ns, title):
    """The core at a fixed code. The controller's restart and divider outputs drive the core, but its code
    outputs do not, because its tracking would step the code on every decision and move the fall of A
    between the calibration and the sweep."""
    arguments = [f"+preset_r={M * CODE}", f"+preset_c_prev={CODE}", f"+preset_band={BAND}", f"+preset_m={M}",
                 f"+reset_ps={RESET_NS * 1e3:.0f}"]
    saves = ["ckref", "a", "j", "sel_ref", "early", "overrun", "clk_ctl", "osc_rst_n"]
    return cosim.core_deck(title, vvp, arguments, BAND, CODE, edges_ns, high_ns, stop_ns, saves, "overlap.data",
                           STEP_PS, {**code_levels(BAND, CODE), "eps12": 0})


def calibration(data, vdd, m=M):
    """Delay from the last reference edge to A, and to the fall of A in cycle m, with the mean period."""
    time = data["time"]
    start = edges(time, data["ckref"], vdd / 2, "rise")[-1]
    rises = edges(time, data["a"], vdd / 2, "rise")
    falls = edges(time, data["a"], vdd / 2, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if rises.size < m or falls.size < m:
        raise ValueError(f"the first run shows {rises.size} rising and {falls.size} falling edges of A, not {m}")
    return Calibration(reference_to_a=rises[0] - start, fall=falls[m - 1] - start,
                       period=float(np.mean(np.diff(rises[2:m]))))


def plan(fall_ns, offsets_ps=OFFSETS_PS, second_ns=None):
    """Reference edges in ns: the calibration's edges, then each offset in turn, each followed by a spare."""
    moments = [FIRST_EDGE_NS] + ([second_ns] if second_ns else [])
    for offset in offsets_ps:
        moments.append(moments[-1] + fall_ns + offset * 1e-3)
        moments.append(moments[-1] + fall_ns + SPARE_PS * 1e-3)
    return moments


def sweep_figures(data, vdd, reference_to_a, m=M):
    """Failed restarts and the offsets tested, from the waveforms of a sweep.

    A reference edge starts a whole run when A rises soon after it and rises exactly m times before the next
    edge (the end of the data for the last one). Every edge that does not must be followed by one that does.
    An edge after a whole run tests the offset from that run's expected fall of A in cycle m, taken as the mth
    rise plus the high time of cycle m-1.
    """
    time = data["time"]
    half = vdd / 2
    refs = edges(time, data["ckref"], half, "rise")
    rises = edges(time, data["a"], half, "rise")
    falls = edges(time, data["a"], half, "fall")
    bounds = np.append(refs, time[-1])
    if refs.size < 2:
        raise ValueError(f"{refs.size} reference edges; a sweep needs at least two")

    started, expected_falls = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        run = rises[(rises >= start) & (rises < stop)]
        whole = run.size == m and run[0] - start < reference_to_a + 0.5 * np.mean(np.diff(run))
        started.append(bool(whole))
        if whole:
            high = falls[(falls > run[m - 2]) & (falls < run[m - 1])]
            expected_falls.append(run[m - 1] + high[0] - run[m - 2] if high.size == 1 else np.nan)
        else:
            expected_falls.append(np.nan)

    failures = sum(not first and not second for first, second in zip(started, started[1:]))
    if not started[-1]:
        failures += 1
    offsets = [edge - fall for edge, fall, whole in zip(refs[1:], expected_falls, started) if whole]
    if any(np.isnan(offsets)):
        raise ValueError("a whole run shows no single fall of A in cycle m-1")
    return {"failures": int(failures), "edges": int(refs.size), "whole_runs": int(sum(started)),
            "offsets": np.array(offsets)}


def coverage(offsets, positions=POSITIONS, margin=MARGIN_PS * 1e-12):
    """Raise unless enough offsets were tested and they reach the margin on both sides of the fall."""
    inside = offsets[np.abs(offsets) <= 2 * margin]
    if inside.size < positions or inside.min() > -margin or inside.max() < margin:
        raise ValueError(f"the sweep tested {inside.size} offsets within {2 * margin * 1e12:.0f} ps of the fall, "
                         f"from {inside.min() * 1e12:.1f} to {inside.max() * 1e12:.1f} ps; {positions} from "
                         f"-{margin * 1e12:.0f} to {margin * 1e12:.0f} ps are needed")


def main():
    vdd = spice.corner()["vdd"]
    folder = spice.folder()
    vvp = cosim.compile_top("core_top", ["core_top.sv"])

    # Calibration on the second run. The first run after reset is several hundred ps longer than the
    # later ones, which follow each other as in the sweep.
    length = (M + 1) * guess_period_ns(Setting(BAND, CODE)) * sizing()
    for _ in range(3):
        second = FIRST_EDGE_NS + length + 1.0
        text = deck(vvp, [FIRST_EDGE_NS, second], HIGH_NS, second + length, "osc_overlap calibration: two runs")
        spice.run("calibration", text)
        try:
            found = calibration(waves.read_wrdata(folder / "overlap.data", ["ckref", "a"]), vdd)
            break
        except ValueError:
            length *= 1.5
    else:
        raise spice.SimulationError(f"the second run did not end within {length:.1f} ns")
    print(f"reference_to_a_ps = {found.reference_to_a * 1e12:.3f}")
    print(f"fall_ns = {found.fall * 1e9:.4f}")
    print(f"period_ps = {found.period * 1e12:.3f}")

    # sweep
    moments = plan(found.fall * 1e9, second_ns=second)
    stop = moments[-1] + found.fall * 1e9 + 0.3
    cpu = spice.cpu_seconds()
    spice.run("sweep", deck(vvp, moments, HIGH_NS, stop, "osc_overlap: reference edge across the fall of A"))
    cpu = spice.cpu_seconds() - cpu
    print(f"cpu_s_per_ns = {cpu / stop:.3f}")
    print(f"devices = {cosim.device_count(folder / 'sweep.sp')['transistors']}")

    figures = sweep_figures(waves.read_wrdata(folder / "overlap.data", ["ckref", "a"]), vdd, found.reference_to_a)
    offsets = figures.pop("offsets")
    print("offsets tested, ps: " + " ".join(f"{offset * 1e12:.1f}" for offset in sorted(offsets)))
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_total_s = {spice.cpu_seconds():.0f}")

    # A sweep that failed has shown what it must; one that passed must have covered the fall.
    if not figures["failures"]:
        coverage(offsets)


if __name__ == "__main__":
    main()
