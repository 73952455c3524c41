"""Random-jitter estimate of the output clock from charge kicks and .noise.

This is an estimate, never a noise simulation: ngspice has no periodic noise analysis and its devices are silent
in transient. We take the impulse sensitivity h(τ) of each kind of timing node from small charge kicks in one
transient (seconds of edge shift a coulomb, τ the kick time against the node's own crossing), and the noise
current that the devices put into that node from .noise at the bias point of its edge (the node held at half
supply with its driver on). One probe node stands for every node of its kind.

For each kind, Γ1 = ∫ h dτ and Γ2 = ∫ h² dτ. .noise splits the node's noise current (one-sided, A²/Hz) into a
white part S_w and flicker S_f(f). One crossing then gets a white delay error of variance S_w Γ2 / 2, new at every
crossing, and a slow error of one-sided spectrum Γ1² S_f(f).

A run of m cycles starts at the reference edge, so errors never build up past a run. Rising edge n = 0 ... m-1 of a
run carries x_n = Σ_l h_n(l) u_(k-l), where u is the per-cycle error of one source at the output rate f_o and
h_n(l) its pattern: 1 for l = 1 ... n for the delay lines and the gate (loop), 1 for l = 0 ... n for the set path
through refmux and srflop (edge), and 1 for l = 0 only for clkbuf (output). The time-averaged two-sided spectrum of
this periodically time-varying sequence is

    P_x(f) = Σ_(q=0..m-1) |A_q(f - q f_ref)|² P_u(f - q f_ref)
    A_q(f) = Σ_l a_q(l) exp(-j 2π f l / f_o),    a_q(l) = (1/m) Σ_n h_n(l) exp(-j 2π q n / m)
    P_u(f) = Σ_nodes [S_w Γ2 / (2 f_o) + Γ1² S_f(|f|) / 2]

with the single-sideband phase noise L(f) = (2π f_o)² P_x(f), and the rms jitter from 10 kHz to 25 MHz is

    σ = sqrt(2 ∫ L(f) df) / (2π f_o).

The sources are independent, so their variances add, and the split by source is the same integral per source.
"""

import re
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import trapezoid

from . import spice, waves
from .code import SELN_STEPS, selector_weights, split_fine
from .measure import edges
from .oscdeck import SELECT_PINS, Setting, decoded, decoded_line, driven

F_LOW = 10e3
F_HIGH = 25e6
F_OUT = 500e6
M = 10
SOURCES = ("chain", "selector", "interpolator", "flop and mux", "clkbuf")
ESTIMATE_NOTE = ("estimate: kick sensitivities and .noise at the edges' bias points; ngspice devices are silent "
                 "in transient, so no run here holds random noise")

# Lock codes at m = 10 of the model bench's fit, used when the estimate runs on its own.
START = {"tt": Setting(1, 210), "ss": Setting(0, 126), "ff": Setting(2, 252)}

# kick bench timing, ns
PERIOD = 2.0
FIRST_EDGE = 1.0
SETTLE_EDGES = 2
RESET_DELAY = 0.8
EDGE_NS = 0.03

# Kick times against the probe's crossing, in units of its ramp time (vdd over the slope at the crossing). h is
# taken as zero half a spacing beyond the outer kicks. A weakly held node keeps a kick's charge until its edge
# arrives, so the window reaches back about two ramps before the crossing and hardly one after it. Four kicks a
# probe keep the transient at 20 kicked edges; the set path is kicked on the same edges as the line.
LINE_OFFSETS = (-1.95, -1.05, -0.15, 0.75)
SET_OFFSETS = (-1.5, -0.7, 0.1, 0.9)
KICK_FC = 0.5
KICK_HALF_WIDTH_PS = 1.0

# 200 steps a cycle; every run carries the same kick sources and so the same breakpoints
MAX_STEP_PS = 10

# .noise sweep, wide enough for the flicker folded from f_ref multiples up to f_o / 2
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_POINTS = 10
FLICKER = re.compile(r"_(flicker|1overf)$")

# ngspice runs at once; the kicked run goes beside the reference when two are allowed
RUNS_AT_ONCE = 2

# Gmin stepping fails on the latches of the bench and costs a minute before source stepping succeeds.
OPTIONS = ".option method=trap gminsteps=0"


# Probe table
# Every node kind on the path of the rising edge, with the node that stands for it in the kick bench. The line
# is instance xline, so a new delay line needs only new rows here. {side} is the selector side with more
# interpolator units ('e' or 'o').

def chain_nodes(selg, seln):
    """Tap-chain nodes that an edge crosses in one line: the splitter and both interleaved chains up to the
    later of the two selected taps, y(selg + 1)."""
    return 2 + 2 * (selg + 2)


def weight_ratio(selg, seln):
    """Units on the weaker interpolator side over those on the stronger side."""
    units = sorted(selector_weights(selg, seln, 0))
    return units[0] / units[1]


def per_side(nodes):
    """Effective count of `nodes` a side when the probe is on the stronger side: the weaker side's nodes count
    with the square of the weight ratio."""
    return lambda selg, seln: nodes * (1 + weight_ratio(selg, seln) ** 2)


@dataclass(frozen=True)
class Probe:
    name: str
    source: str
    node: str
    observe: str
    pattern: str
    count: object
    hold: tuple = ()
    lines: int = 2
    timed: str = "last"

    def path(self, selg, seln):
        even, odd = selector_weights(selg, seln, 0)
        return self.node.format(side="e" if even >= odd else "o")

    def nodes_per_cycle(self, selg, seln):
        return self.lines * self.count(selg, seln)

    @property
    def offsets(self):
        return LINE_OFFSETS if self.observe == "lout" else SET_OFFSETS


# The chain carries a pulse of its own, so a tap-chain node crosses twice before the line's output rises and
# its timed edge is the first crossing. The output probe is the observed node itself, so every window runs a
# little past the observed edge.
WINDOW_PAST = 20e-12

# With the line's input held high at DC the chain's own pulse has ended and every tap is back low. The noise
# bench therefore holds the splitter in its firing state, so that the chain, the selector and the interpolator
# sit where they are during the edge and the probe's timed driver is the one that is on.
FIRING = (("xline.xcoarse.xm", "vss"), ("xline.xcoarse.ym", "vdd"))

PROBES = (
    Probe("chain", "chain", "xline.xcoarse.x0", "lout", "loop", chain_nodes, FIRING, timed="first"),
    Probe("pick", "selector", "xline.xcoarse.n{side}", "lout", "loop", per_side(1), FIRING),
    Probe("drive", "selector", "xline.{side}", "lout", "loop", per_side(1), FIRING),
    Probe("merge", "interpolator", "xline.xinterp.merge", "lout", "loop", lambda selg, seln: 1, FIRING),
    Probe("output", "interpolator", "lout", "lout", "loop", lambda selg, seln: 1, FIRING),
    Probe("refmux", "flop and mux", "se", "ae", "edge", lambda selg, seln: 2, lines=1),
    Probe("srflop", "flop and mux", "xflop.q", "ae", "edge", lambda selg, seln: 2, (("xflop.sdb", "vdd"),), lines=1),
    Probe("gate", "flop and mux", "xgate.g1", "bge", "loop", lambda selg, seln: 2, (("re", "vdd"),), lines=1),
    Probe("clkbuf", "clkbuf", "xout.c2", "cke", "output", lambda selg, seln: 4, (("ae", "vdd"),), lines=1),
)


# Accumulation over a run

def pattern_taps(pattern, m):
    """h_n(l) of a pattern as an (m, m) array, row n, column l."""
    taps = np.zeros((m, m))
    for n in range(m):
        if pattern == "loop":
            taps[n, 1:n + 1] = 1
        elif pattern == "edge":
            taps[n, :n + 1] = 1
        elif pattern == "output":
            taps[n, 0] = 1
        else:
            raise ValueError(f"unknown pattern {pattern!r}")
    return taps


def run_spectrum(frequency, cycle_spectrum, pattern, m, f_out):
    """Time-averaged two-sided spectrum P_x (s²/Hz) of the output edges for a per-cycle error of two-sided
    spectrum cycle_spectrum(f) (s²/Hz, f in Hz, any sign) that enters the run through `pattern`."""
    frequency = np.asarray(frequency, dtype=float)
    taps = pattern_taps(pattern, m)
    lags = np.arange(m)
    total = np.zeros_like(frequency)
    for q in range(m):
        coefficients = (np.exp(-2j * np.pi * q * lags / m) @ taps) / m
        shifted = (frequency - q * f_out / m + f_out / 2) % f_out - f_out / 2
        gain = np.exp(-2j * np.pi * np.outer(shifted / f_out, lags)) @ coefficients
        total += np.abs(gain) ** 2 * cycle_spectrum(shifted)
    return total


def run_end_spectrum(frequency, cycle_spectrum, pattern, m, f_out):
    """Two-sided spectrum (s²/Hz) of the error of the blocked mth J edge against the reference, once a run.

    Every source but clkbuf lies m times on its path, so the per-cycle error is summed over a run and sampled
    at f_ref = f_out / m, which folds the bands at multiples of f_ref onto each other.
    """
    if pattern == "output":
        return np.zeros_like(np.asarray(frequency, dtype=float))
    frequency = np.asarray(frequency, dtype=float)
    f_ref = f_out / m
    total = np.zeros_like(frequency)
    for k in range(m):
        shifted = (frequency + k * f_ref + f_out / 2) % f_out - f_out / 2
        gain = np.abs(np.exp(-2j * np.pi * np.outer(shifted / f_out, np.arange(m))).sum(axis=1)) ** 2
        total += gain * cycle_spectrum(shifted)
    return total


def rms_jitter(frequency, ssb, f_out, low=F_LOW, high=F_HIGH):
    """rms jitter in seconds from single-sideband phase noise L(f) (1/Hz, linear) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    ssb = np.asarray(ssb, dtype=float)
    if frequency.ndim != 1 or frequency.shape != ssb.shape or frequency.size < 2:
        raise ValueError("frequency and phase noise must be one-dimensional and alike, two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ssb))) or np.any(ssb < 0):
        raise ValueError("phase noise must be finite and not negative")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must rise")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                         f"not {low:.4g} to {high:.4g} Hz")
    inside = (frequency >= low) & (frequency <= high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.interp(np.log(grid), np.log(frequency), ssb)
    return float(np.sqrt(2 * trapezoid(values, grid)) / (2 * np.pi * f_out))


def grid(low=F_LOW, high=F_HIGH, points=2001):
    return np.geomspace(low, high, points)


# Sensitivity from kicks

def sensitivity_integrals(offsets, shifts, ramp):
    """Γ1 = ∫ h dτ and Γ2 = ∫ h² dτ from kicks at offsets (units of ramp, s) with sensitivities shifts (s/C).

    h is taken as zero half a spacing beyond the outer kicks.
    """
    offsets = np.asarray(offsets, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if offsets.ndim != 1 or offsets.shape != shifts.shape or offsets.size < 3:
        raise ValueError("need three kicks or more, with one shift each")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(shifts))) or not ramp > 0:
        raise ValueError("kick offsets, shifts and ramp must be finite, the ramp positive")
    order = np.argsort(offsets)
    offsets, shifts = offsets[order], shifts[order]
    if np.any(np.diff(offsets) <= 0):
        raise ValueError("two kicks at the same offset")
    spacing = np.median(np.diff(offsets))
    times = np.concatenate(([offsets[0] - spacing / 2], offsets, [offsets[-1] + spacing / 2])) * ramp
    values = np.concatenate(([0.0], shifts, [0.0]))
    return float(trapezoid(values, times)), float(trapezoid(values ** 2, times))


# Noise of one node

@dataclass
class NodeNoise:
    """Noise current into a held node: the spectrum (one-sided, A²/Hz) and its white part."""
    frequency: np.ndarray
    total: np.ndarray
    white: float

    def flicker(self, frequency):
        """Flicker part at |f|, log-log inside the sweep and falling as 1/f beyond it."""
        excess = np.clip(self.total - self.white, 0, None)
        floor = 1e-12 * self.total.max()
        logs = np.log(np.maximum(excess, floor))
        f = np.abs(np.asarray(frequency, dtype=float))
        inside = np.exp(np.interp(np.log(np.clip(f, self.frequency[0], self.frequency[-1])),
                                  np.log(self.frequency), logs))
        above = f > self.frequency[-1]
        inside[above] *= self.frequency[-1] / f[above]
        below = f < self.frequency[0]
        inside[below] *= self.frequency[0] / f[below]
        return np.where(inside > floor * 1.0001, inside, 0.0)

    def spectrum(self, frequency):
        return self.flicker(frequency) + self.white


def white_level(totals, band):
    """White level (A²/Hz) from .noise's integrated powers: everything that is not flicker, over the band."""
    if "total" not in totals:
        raise ValueError("the integrated noise has no total")
    flicker = sum(value for name, value in totals.items() if FLICKER.search(name))
    white = totals["total"] - flicker
    if white < -1e-6 * totals["total"]:
        raise ValueError(f"flicker {flicker:.4g} exceeds the total {totals['total']:.4g}")
    return max(white, 0.0) / (band[1] - band[0])


def read_totals(text):
    """Integrated noise powers (A²) from the onoise_total lines of one `print all`.

    ngspice prints each total as an rms value, so every value is squared. A device's flicker source can be
    printed twice under one name, once as zero, so powers under one name add. The per-device sums that carry no
    source name are left out, because the source terms already hold them.
    """
    totals = {}
    for name, value in re.findall(r"(?m)^onoise_total(\S*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", text):
        key = name.lstrip("_") or "total"
        totals[key] = totals.get(key, 0.0) + float(value) ** 2
    if "total" not in totals:
        raise spice.SimulationError("the noise run printed no onoise_total")
    return totals


# Kick bench

def bench_circuit(setting, stimulus):
    """One delay line driven by a kit buffer and loaded as line 1 is, beside the set path (refmux, srflop, gate,
    clkbuf) driven by kit buffers. `stimulus` maps lin, je, re to source values."""
    lines = [spice.deck_head("kick bench: one delay line and the set path", ["dline"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0"]
    for pin, bit in setting.bits.items():
        lines += driven(f"d_{pin}", "dc {vdd}" if bit else "dc 0")
    lines += driven("ld", "dc {vdd}")
    lines += driven("lin", stimulus["lin"], "sg13g2_buf_4")
    lines += driven("je", stimulus["je"], "sg13g2_buf_4")
    lines += driven("re", stimulus["re"], "sg13g2_buf_4")
    lines += driven("ckref_e", "dc 0")
    lines += driven("sel_e", "dc 0")
    lines += driven("rst_e", "dc {vdd}")

    # line and its load
    lines += ["xbias vbp vbn vdd vss ibias",
              *decoded_line("lin", "lout", SELECT_PINS),
              "xlgate lout lbg vdd vss gate",
              "xlreset lout vss cap_cmim w=2u l=2u",
              "xwlout lout vss cparasitic c={kwire*6f}",
              "xwlbg lbg vss cparasitic c={kwire*3f}",
              "xwvbp vbp vss cparasitic c={kwire*10f}",
              "xwvbn vbn vss cparasitic c={kwire*10f}"]

    # set path
    lines += ["xmux ckref_e je sel_e se vdd vss refmux",
              "xflop se re rst_e ae vdd vss srflop",
              "xgate re bge vdd vss gate",
              "xout ae cke vdd vss clkbuf",
              "xload cke vss cap_cmim w=8.1u l=8.1u",
              "xwae ae vss cparasitic c={kwire*8f}",
              "xwre re vss cparasitic c={kwire*6f}",
              "xwbge bge vss cparasitic c={kwire*3f}",
              "xwje je vss cparasitic c={kwire*6f}",
              "xwse se vss cparasitic c={kwire*2f}"]
    return lines


def code_levels(setting, vdd):
    return {pin: vdd * bit for pin, bit in decoded(setting).items()}


def code_holds(setting, vdd):
    """The line's register is bistable at a DC point, so each latch's storage node is held at the code."""
    return [f"vcode_{pin} xline.xreg.x{pin}.s 0 dc {level:.4f}" for pin, level in code_levels(setting, vdd).items()]


def square(first, period, high, count, delay=0.0):
    """PWL of `count` pulses of width `high` every `period` from `first` + `delay`, all in ns."""
    points = ["0 0"]
    for k in range(count):
        rise = first + delay + k * period
        points += [f"{rise:.4f}n 0", f"{rise + EDGE_NS:.4f}n {{vdd}}",
                   f"{rise + high:.4f}n {{vdd}}", f"{rise + high + EDGE_NS:.4f}n 0"]
    return "pwl(" + " ".join(points) + ")"


@dataclass(frozen=True)
class Kick:
    probe: str
    node: str
    edge: int
    time: float
    offset: float = 0.0
    charge: float = 0.0


def schedule():
    """Edges of each probe: line probes one after another, set-path probes beside them."""
    kicks_line = [probe for probe in PROBES if probe.observe == "lout"]
    kicks_set = [probe for probe in PROBES if probe.observe != "lout"]
    plan = {}
    edge = SETTLE_EDGES
    for probe in kicks_line:
        plan[probe.name] = list(range(edge, edge + len(probe.offsets)))
        edge += len(probe.offsets)
    line_edges = edge
    edge = SETTLE_EDGES
    for probe in kicks_set:
        plan[probe.name] = list(range(edge, edge + len(probe.offsets)))
        edge += len(probe.offsets)
    return plan, max(line_edges, edge)


def stimulus(edge_count):
    return {"lin": square(FIRST_EDGE, PERIOD, PERIOD / 2, edge_count),
            "je": square(FIRST_EDGE, PERIOD, PERIOD / 2, edge_count),
            "re": square(FIRST_EDGE, PERIOD, PERIOD / 2, edge_count, RESET_DELAY)}


def input_time(probe, edge):
    return 1e-9 * (FIRST_EDGE + edge * PERIOD + (RESET_DELAY if probe.observe == "bge" else 0.0))


def kick_deck(setting, kicks, scale, edge_count, saved, vdd, stop_edges=None):
    lines = bench_circuit(setting, stimulus(edge_count))
    for index, kick in enumerate(kicks):
        peak = scale * kick.charge / (KICK_HALF_WIDTH_PS * 1e-12)
        start, end = kick.time - KICK_HALF_WIDTH_PS * 1e-12, kick.time + KICK_HALF_WIDTH_PS * 1e-12
        lines.append(f"ikick{index} 0 {kick.node} pwl(0 0 {start:.6e} 0 {kick.time:.6e} {peak:.6e} {end:.6e} 0)")
    stop = FIRST_EDGE + (edge_count if stop_edges is None else stop_edges) * PERIOD + 1.0
    lines.append(".nodeset " + " ".join(f"v({pin})={level:.4f}" for pin, level in code_levels(setting, vdd).items()))
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(saved),
              f"tran 2p {stop:.3f}n 0 {MAX_STEP_PS}p",
              "wrdata kicks.data " + " ".join(saved), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def crossing(time, value, vdd, start, stop, which="last"):
    """First or last crossing of half supply inside (start, stop), either way, with the ramp time vdd / |slope|
    there."""
    inside = np.flatnonzero((time > start) & (time < stop))
    if inside.size < 2:
        raise spice.SimulationError(f"no samples between {start:.4g} and {stop:.4g} s")
    segment = value[inside] - vdd / 2
    changes = np.flatnonzero(np.sign(segment[:-1]) != np.sign(segment[1:]))
    if not changes.size:
        raise spice.SimulationError(f"node never crosses half supply between {start:.4g} and {stop:.4g} s")
    k = inside[changes[0 if which == "first" else -1]]
    fraction = (vdd / 2 - value[k]) / (value[k + 1] - value[k])
    moment = time[k] + fraction * (time[k + 1] - time[k])

    # slope over the central 40 % of this swing only
    low, high = k, k + 1
    while low > inside[0] and abs(value[low - 1] - vdd / 2) < 0.2 * vdd:
        low -= 1
    while high < inside[-1] and abs(value[high + 1] - vdd / 2) < 0.2 * vdd:
        high += 1
    near = [index for index in range(low, high + 1) if abs(value[index] - vdd / 2) < 0.2 * vdd]
    if len(near) < 2:
        slope = (value[k + 1] - value[k]) / (time[k + 1] - time[k])
    else:
        slope = np.polyfit(time[near], value[near], 1)[0]
    return moment, vdd / abs(slope)


def observed_rises(data, node, vdd):
    return edges(data["time"], data[node], vdd / 2, "rise", hysteresis=0.1 * vdd)


def after(rises, moment):
    later = rises[rises > moment]
    if not later.size:
        raise spice.SimulationError(f"no rising edge after {moment:.4g} s")
    return float(later[0])


@dataclass
class ProbeResult:
    probe: Probe
    node: str
    per_cycle: float
    offsets: list = field(default_factory=list)
    ramp: float = 0.0
    shifts: dict = field(default_factory=dict)
    gamma1: float = 0.0
    gamma2: float = 0.0
    noise: NodeNoise | None = None


def kick_plan(setting, pilot, vdd):
    """Kicks placed from the probes' crossings of the first edge after settling in a short pilot run. The edges
    repeat every PERIOD, so the later crossings follow from that one."""
    selg, seln = split_fine(setting.fine)
    plan, _ = schedule()
    kicks, results = [], {}
    for probe in PROBES:
        node = probe.path(selg, seln)
        results[probe.name] = ProbeResult(probe, node, probe.nodes_per_cycle(selg, seln))
        start = input_time(probe, SETTLE_EDGES)
        rises = observed_rises(pilot, probe.observe, vdd)
        moment, ramp = crossing(pilot["time"], pilot[node.lower()], vdd, start, after(rises, start) + WINDOW_PAST,
                                probe.timed)
        for edge, offset in zip(plan[probe.name], probe.offsets):
            time = moment + (edge - SETTLE_EDGES) * PERIOD * 1e-9 + offset * ramp
            kicks.append(Kick(probe.name, node, edge, time, offset, KICK_FC * 1e-15))
    return kicks, results


def place_kicks(kicks, reference, vdd, results):
    """Offsets of the kicks against the probes' own crossings in the reference run, in units of the mean ramp."""
    for probe in PROBES:
        result = results[probe.name]
        rises = observed_rises(reference, probe.observe, vdd)
        moments, ramps = [], []
        mine = [kick for kick in kicks if kick.probe == probe.name]
        for kick in mine:
            start = input_time(probe, kick.edge)
            moment, ramp = crossing(reference["time"], reference[result.node.lower()], vdd, start,
                                    after(rises, start) + WINDOW_PAST, probe.timed)
            moments.append(moment)
            ramps.append(ramp)
        result.ramp = float(np.mean(ramps))
        result.offsets = [(kick.time - moment) / result.ramp for kick, moment in zip(mine, moments)]


def kick_shifts(kicks, reference, runs, vdd, results):
    """Sensitivity of each kick (s/C) in every run against the reference run, and the largest
    shift of an observed edge that no kick of its own bench touched (the numerical floor)."""
    plan, edge_count = schedule()
    for probe in PROBES:
        rises_reference = observed_rises(reference, probe.observe, vdd)
        result = results[probe.name]
        mine = [kick for kick in kicks if kick.probe == probe.name]
        for scale, data in runs.items():
            rises = observed_rises(data, probe.observe, vdd)

            def shift(edge):
                start = input_time(probe, edge)
                return after(rises, start) - after(rises_reference, start)

            result.shifts[scale] = [shift(kick.edge) / (kick.charge * scale) for kick in mine]

    # edges of the set path after its own kicks
    floors = []
    last = max(edge for probe in PROBES if probe.observe != "lout" for edge in plan[probe.name])
    observed = {probe.observe: probe for probe in PROBES if probe.observe != "lout"}
    for data in runs.values():
        for node, probe in observed.items():
            rises, rises_reference = observed_rises(data, node, vdd), observed_rises(reference, node, vdd)
            for edge in range(last + 1, edge_count):
                start = input_time(probe, edge)
                floors.append(abs(after(rises, start) - after(rises_reference, start)))
    return max(floors) if floors else 0.0


def integrate_probes(results, scale):
    for result in results.values():
        result.gamma1, result.gamma2 = sensitivity_integrals(result.offsets, result.shifts[scale], result.ramp)


def linearity(results):
    """Largest relative change of Γ1 between the two kick sizes, over the kicked probes."""
    worst = 0.0
    for result in results.values():
        first, second = (np.asarray(result.shifts[scale]) for scale in (1, 2))
        g1 = sensitivity_integrals(result.offsets, first, result.ramp)[0]
        g2 = sensitivity_integrals(result.offsets, second, result.ramp)[0]
        worst = max(worst, abs(g2 - g1) / max(abs(g1), 1e-30))
    return worst


# Noise bench

def noise_deck(setting, line_probe, line_node, set_probe, set_node, vdd):
    """Both benches held in the state just after the edge, each probe at half supply through an ammeter."""
    lines = bench_circuit(setting, {"lin": "dc {vdd}", "je": "dc {vdd}", "re": "dc 0"}) + code_holds(setting, vdd)
    holds = {}
    for probe, node in ((line_probe, line_node), (set_probe, set_node)):
        if probe is None:
            continue
        for held, level in probe.hold:
            holds[held] = level
    names = []
    for index, (held, level) in enumerate(holds.items()):
        if held in (line_node, set_node):
            continue
        lines.append(f"vhold{index} {held} 0 dc {vdd if level == 'vdd' else 0.0:.6f}")
    for label, probe, node in (("line", line_probe, line_node), ("set", set_probe, set_node)):
        if probe is None:
            continue
        lines += [f"vsense_{label} {node} 0 dc {vdd / 2:.6f}", f"hsense_{label} isense_{label} 0 vsense_{label} 1"]
        names.append(label)
    lines += ["vac acin 0 dc 0 ac 1", "racin acin 0 1k"]

    # KLU breaks .noise, so the deck keeps the default sparse solver.
    lines += [OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for number, label in enumerate(names):
        spectra, totals = f"noise{2 * number + 1}", f"noise{2 * number + 2}"
        lines += [f"noise v(isense_{label}) vac dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1",
                  f"setplot {totals}", f"echo @@totals {label}", "print all", f"echo @@end {label}",
                  f"setplot {spectra}", f"wrdata noise_{label}.data onoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_noise(log, label, where):
    match = re.search(rf"@@totals {label}\s*\n(.*?)@@end {label}", log, re.S)
    if not match:
        raise spice.SimulationError(f"the noise run printed no totals for {label}")
    totals = read_totals(match.group(1))
    data = waves.read_wrdata(where / f"noise_{label}.data", ["onoise_spectrum"])
    frequency = data["frequency"] if "frequency" in data else data[next(iter(data))]
    total = data["onoise_spectrum"] ** 2
    return NodeNoise(frequency, total, white_level(totals, (frequency[0], frequency[-1])))


# Estimate

@dataclass
class Estimate:
    """Random-jitter estimate at one corner and code. Every figure is an estimate (see the module text)."""
    corner: str
    band: int
    fine: int
    rms_ps: float
    split_ps: dict
    white_ps: float
    flicker_ps: float
    run_end_ps: float
    frequency: np.ndarray
    ssb_dbc: np.ndarray
    probes: dict
    linearity_pct: float
    floor_fs: float
    cpu_s: float
    note: str = ESTIMATE_NOTE


def cycle_spectra(result, f_out):
    """Two-sided per-cycle spectra (white, slow) of one probe's nodes, as functions of f."""
    count = result.per_cycle
    noise = result.noise
    white = count * noise.white * result.gamma2 / (2 * f_out)
    slow = count * result.gamma1 ** 2
    return (lambda f: np.full_like(f, white)), (lambda f: slow * noise.flicker(f) / 2)


def accumulate(results, m=M, f_out=F_OUT, frequency=None):
    """Phase noise L(f) by source and part, and the rms jitter of each, from the probes' results."""
    frequency = grid() if frequency is None else frequency
    scale = (2 * np.pi * f_out) ** 2
    parts, run_end = {}, 0
    for result in results.values():
        white, slow = cycle_spectra(result, f_out)
        for part, spectrum in (("white", white), ("flicker", slow)):
            ssb = scale * run_spectrum(frequency, spectrum, result.probe.pattern, m, f_out)
            key = (result.probe.source, part)
            parts[key] = parts.get(key, 0) + ssb
            run_end = run_end + run_end_spectrum(frequency, spectrum, result.probe.pattern, m, f_out)
    total = sum(parts.values())
    split = {source: 1e12 * rms_jitter(frequency, sum(parts.get((source, part), 0 * frequency)
                                                      for part in ("white", "flicker")), f_out)
             for source in SOURCES}
    by_part = {part: 1e12 * rms_jitter(frequency, sum(value for (_, p), value in parts.items() if p == part), f_out)
               for part in ("white", "flicker")}
    by_part["run_end"] = 1e12 * rms_jitter(frequency, scale * run_end, f_out)
    by_source = {source: sum(parts.get((source, part), 0 * frequency) for part in ("white", "flicker"))
                 for source in SOURCES}
    return frequency, total, split, by_part, by_source


def estimate(band=None, fine=None, m=M, f_out=F_OUT, sizes=(1,)):
    """Random-jitter estimate at the corner that signoff set, for a band and fine code near 500 MHz.

    The model bench calls this with its lock code; without one, the code comes from START. Runs ngspice in
    spice.folder(): one reference kick run, the kick sizes side by side, and one .noise run a probe pair.
    sizes=(1, 2) adds a second kick size and with it the linearity check. No more than two ngspice runs go at
    once.
    """
    corner = spice.corner()
    setting = START.get(corner["process"], START["tt"]) if fine is None else Setting(band or 0, fine)
    vdd = corner["vdd"]
    where = spice.folder()
    cpu = spice.cpu_seconds()
    selg, seln = split_fine(setting.fine)
    _, edge_count = schedule()

    # pilot, then the reference beside the first kick size
    saved = sorted({"lin", "je", "re", "lout", "ae", "cke", "bge"} | {probe.path(selg, seln) for probe in PROBES})
    names = [name.lower() for name in saved]
    folders = {}
    for label in ("pilot", "reference", *[f"kick_{scale}" for scale in sizes]):
        folders[label] = where / label
        folders[label].mkdir(exist_ok=True)
    spice.run("pilot", kick_deck(setting, [], 0, edge_count, saved, vdd, SETTLE_EDGES + 1), folders["pilot"])
    pilot = waves.read_wrdata(folders["pilot"] / "kicks.data", names)
    kicks, results = kick_plan(setting, pilot, vdd)


    def start(label, scale):
        run = spice.start(label, kick_deck(setting, kicks, scale, edge_count, saved, vdd), folders[label])
        if RUNS_AT_ONCE < 2:
            spice.finish(run)
        return run

    reference = start("reference", 0)
    first = start(f"kick_{sizes[0]}", sizes[0])
    spice.finish(reference)
    later = [start(f"kick_{scale}", scale) for scale in sizes[1:2]]
    spice.finish(first)

    # .noise a probe pair, beside the last kick size
    line_probes = [probe for probe in PROBES if probe.observe == "lout"]
    set_probes = [probe for probe in PROBES if probe.observe != "lout"]
    for index, line_probe in enumerate(line_probes):
        set_probe = set_probes[index] if index < len(set_probes) else None
        line_node = line_probe.path(selg, seln)
        set_node = set_probe.path(selg, seln) if set_probe else None
        folder = where / f"noise_{index}"
        folder.mkdir(exist_ok=True)
        log = spice.run("noise", noise_deck(setting, line_probe, line_node, set_probe, set_node, vdd), folder)
        results[line_probe.name].noise = read_noise(log, "line", folder)
        if set_probe:
            results[set_probe.name].noise = read_noise(log, "set", folder)

    for run in later:
        spice.finish(run)
    reference = waves.read_wrdata(folders["reference"] / "kicks.data", names)
    runs = {scale: waves.read_wrdata(folders[f"kick_{scale}"] / "kicks.data", names) for scale in sizes}
    place_kicks(kicks, reference, vdd, results)
    floor = kick_shifts(kicks, reference, runs, vdd, results)
    integrate_probes(results, 1)
    spread = linearity(results) if 2 in runs else None

    frequency, ssb, split, by_part, by_source = accumulate(results, m, f_out)
    write_phase_noise(where / "jitter_phase_noise.csv", frequency, ssb, by_source)
    return Estimate(corner["name"], setting.band, setting.fine, 1e12 * rms_jitter(frequency, ssb, f_out), split,
                    by_part["white"], by_part["flicker"], by_part["run_end"], frequency, 10 * np.log10(ssb), results,
                    None if spread is None else 100 * spread, 1e15 * floor, spice.cpu_seconds() - cpu)


def write_phase_noise(path, frequency, ssb, by_source):
    """L(f) in dBc/Hz, in total and by source, for plots."""
    columns = [frequency, ssb, *by_source.values()]
    header = ",".join(["frequency_hz", "total_dbc"] + [f"{source.replace(' ', '_')}_dbc" for source in by_source])
    table = np.column_stack([columns[0]] + [10 * np.log10(np.maximum(column, 1e-300)) for column in columns[1:]])
    np.savetxt(path, table, delimiter=",", header=header, comments="", fmt="%.6g")


def report(result):
    """Figures of an estimate, one 'name = number' a line, with the words that say what they are."""
    lines = [f"note: random jitter is an {result.note}",
             f"note: band {result.band}, code {result.fine}, {F_OUT / 1e6:g} MHz with m of {M}, "
             f"{F_LOW / 1e3:g} kHz to {F_HIGH / 1e6:g} MHz",
             f"jitter_rms_ps = {result.rms_ps:.4f}",
             f"jitter_white_ps = {result.white_ps:.4f}",
             f"jitter_flicker_ps = {result.flicker_ps:.4f}",
             f"jitter_run_end_ps = {result.run_end_ps:.4f}"]
    lines += [f"jitter_{source.replace(' ', '_')}_ps = {value:.4f}" for source, value in result.split_ps.items()]
    for offset, label in ((1e5, "100khz"), (1e6, "1mhz"), (1e7, "10mhz")):
        lines.append(f"phase_noise_{label}_dbc = "
                     f"{np.interp(np.log(offset), np.log(result.frequency), result.ssb_dbc):.2f}")
    if result.linearity_pct is None:
        lines.append("note: one kick size only, linearity not checked in this run")
    else:
        lines.append(f"kick_linearity_pct = {result.linearity_pct:.3f}")
    lines += [f"kick_floor_fs = {result.floor_fs:.3f}",
              f"jitter_cpu_s = {result.cpu_s:.1f}"]
    return "\n".join(lines)


def main():
    sizes = (1, 2) if "--two-sizes" in sys.argv[1:] else (1,)
    result = estimate(sizes=sizes)
    for name, probe in result.probes.items():
        print(f"note: {name} {probe.node} x{probe.per_cycle:.2f} a cycle, gamma1 {probe.gamma1:.4g}, "
              f"gamma2 {probe.gamma2:.4g}, white {probe.noise.white:.4g} A2/Hz, "
              f"flicker at 1 MHz {float(probe.noise.flicker(np.array([1e6]))[0]):.4g} A2/Hz")
    print(report(result))


if __name__ == "__main__":
    main()
