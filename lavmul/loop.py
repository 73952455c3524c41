"""Loop bench at 500 MHz (m = 10): fit and lock fit on the core, transistor run, settling run."""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import cosim, spice, waves
from .code import CODE_MAX
from .measure import average_power, cycle_counts, edges, lock_flag, period_pp, run_end
from .model import C_HI, Oscillator, lock_run_length
from .oscdeck import RESET_HOLD, Setting, measure, supplies
from .tuning import LOW, STEP_PS

M = 10
REFERENCE_S = 20e-9
RESET_NS = RESET_HOLD
FIRST_EDGE_NS = RESET_NS + 1.0
# Maximum time steps, each short of a whole number of femtoseconds. In quiet stretches the time points sit on
# a grid of whole steps from the last event, and an Icarus event lands on whole femtoseconds, so with round
# steps the two can meet within rounding and stop the run with a time step too small. The core's time points
# sit on this step nearly everywhere, so it sets the runs' CPU. The fit and the transistor run share 20 ps, as
# the relock bench does, and so share its small bias on the period.
STEP_LOOP_PS = 19.9993
STEP_SETTLE_PS = 9.9993
SETTLE_CYCLES = 36
# The first run after reset has cycles 1 to 3 up to 1.2 ns long. In a 20 ns reference period it overran, the
# controller restarted the ring, and the run after the restart had a first cycle 44 ps long at tt, so it read
# late and, with the overrun counted late as well, made a whole-code step. The reset run therefore gets the
# fit's longer first period, as in the lock fit, and the run after its idle gap is the second warm-up cycle.
WARM_CYCLES = 2
MEASURED_CYCLES = 10

# The last decision is read 0.4 ns after clk_ctl, which follows the reference by up to 0.5 ns at ss.
TAIL_NS = 2.0

# bbpd's offset budget. A decision on a J edge closer than this to the reference edge can go either way.
BBPD_OFFSET_S = 5e-12

# Only the steady cycles of the fit are used, so its reference is slow enough for any code near the guess.
# The first run after reset has its first three cycles up to 1.2 ns longer and is dropped; it gets a longer
# reference period, so that its last J edge never meets the next reference edge.
FIT_PERIOD_NS = 22.0
FIT_FIRST_NS = 30.0
FIT_SPAN = 8

# The lock fit runs at the loop's own reference, so that J_m lands near the next edge as in lock. The run
# after the reset run follows an idle gap of several ns and has a short first cycle, so it is a warm-up run
# as well. Its pins change where the controller's outputs do, half a ns after the reference edge, because n
# acts on the run in flight and a change late in a run would reach its last cycles.
LOCK_FIT_WARM = 2
LOCK_FIT_DECKS = 2
LOCK_FIT_CHANGE_NS = 0.5
LOCK_FIT_TAIL_NS = 1.0

# The fit's lock point lies a few lengths below the lock fit's (2116 against 2120 at tt, 1411 against 1412 at ss
# and 2428 against 2432 at ff in the clean-clone CI run of 2c82e2e, schematic), so the first lock-fit deck starts
# that far up and brackets the crossing on its own. A process not listed starts at the fit's own lock point.
LOCK_FIT_LEAD = {"tt": 4, "ss": 1, "ff": 4}


# Band and first guess

# Band and code near 500 MHz that first_guess gave on this tree's schematic (design runs of the loop bench, tt,
# ss and ff). They only place the fit's two codes, whose straight line and the lock fit then find the lock point
# on the core itself, so a few codes off cost nothing but a wider extrapolation. A process not listed is measured.
GUESSES = {"tt": (1, 212), "ss": (0, 145), "ff": (2, 243)}


def start_guess():
    """Band and first code of the fit: the listed guess of this corner's process, or first_guess's."""
    process = spice.corner()["process"]
    if process in GUESSES:
        band, code = GUESSES[process]
        print(f"note: band {band} and code {code} are the listed first guess for process {process}, not measured here")
        return band, code
    band, guess, _, _ = first_guess()
    return band, guess


def first_guess():
    """Band that the search would settle in and a code near 500 MHz, from the bare oscillator."""
    target = REFERENCE_S / M
    for band in range(4):
        slow = measure(Setting(band, C_HI), f"guess_b{band}_c{C_HI}", cycles=2, step_ps=STEP_PS)
        if slow.period >= target or band == 3:
            break
    fast = measure(Setting(band, LOW), f"guess_b{band}_c{LOW}", cycles=2, step_ps=STEP_PS)
    guess = LOW + (target - fast.period) * (C_HI - LOW) / (slow.period - fast.period)
    return band, int(round(guess)), (LOW, fast.period), (C_HI, slow.period)


# Pins of the core in open loop

@dataclass(frozen=True)
class Pins:
    code: int
    n: int = 0
    eps12: int = 0


def _pins(item):
    if isinstance(item, Pins):
        return item
    if isinstance(item, (int, np.integer)) and not isinstance(item, bool):
        return Pins(int(item))
    raise ValueError(f"{item!r} is neither a code nor pins")


def realise(lengths, start_code, m=M):
    """Pins that give each run its length, set as the controller sets them in tracking.

    Cycles 1 and 2 of a run take the code and eps12 of the run before (the registers' start_code for the
    first run), so a length is 2 c12 + (m-2) code + n with c12 = code + eps12 of the run before, and only
    lengths with n inside 0 to m-2 can follow.
    """
    pins, c12 = [], start_code
    for length in lengths:
        if not isinstance(length, (int, np.integer)) or isinstance(length, bool) or length < 0:
            raise ValueError(f"run length {length!r} is not a whole number of steps")
        code, remainder = divmod(int(length), m)
        n = remainder - 2 * (c12 - code)
        if code > CODE_MAX or not 0 <= n <= m - 2:
            raise ValueError(f"run length {length} cannot follow c12 = {c12} at m = {m}")
        eps12 = int(2 * remainder >= m)
        pins.append(Pins(code, n, eps12))
        c12 = code + eps12
    return pins


def run_lengths(pins, start_code, m=M):
    """Run length of each run as the lines take the pins."""
    lengths, c12 = [], start_code
    for item in map(_pins, pins):
        lengths.append(2 * c12 + (m - 2) * item.code + item.n)
        c12 = item.code + item.eps12
    return lengths


def code_levels(band, code, n=0):
    bits = Setting(band, code).bits
    return {name: bits[name] if name in bits else n >> int(name[1:]) & 1 for name in cosim.CODE_BITS}


def open_loop_deck(title, band, pins, starts_ns, stop_ns, change_ns, start_code, data):
    """The core in open loop, one run a reference edge, the pins of run k set change_ns from its edge."""
    pins = [_pins(item) for item in pins]
    lines = [spice.deck_head(title, ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0", *cosim.reference(starts_ns, 10.0)]

    # code, n and eps12
    levels = [{**code_levels(band, item.code, item.n), "eps12": item.eps12} for item in pins]
    names = list(cosim.CODE_BITS)
    if len({level["eps12"] for level in levels}) > 1:
        names.append("eps12")
    for name in names:
        points = [f"0 {'{vdd}' if levels[0][name] else '0'}"]
        for start, level in zip(starts_ns[1:], levels[1:]):
            value = "{vdd}" if level[name] else "0"
            change = start + change_ns
            points += [f"{change - 0.03:.3f}n {points[-1].split()[-1]}", f"{change:.3f}n {value}"]
        lines += [f"v{name}_src {name}_src 0 pwl({' '.join(points)})", f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # divider at m = 10, oscillator held in reset
    held = [("msel1", 0), ("msel0", 1)]
    if "eps12" not in names:
        held.insert(0, ("eps12", levels[0]["eps12"]))
    for name, level in held:
        lines += cosim.held(name, level)
    for name in ("osc_rst_n", "div_preset_n"):
        lines += [f"v{name}_src {name}_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.03}n {{vdd}})",
                  f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # the controller's input buffers as load
    lines += [f"xbin_{name} {name}_in {name} vddb 0 sg13g2_buf_1" for name in cosim.CONTROL_INPUTS]
    lines += [*cosim.core_instance(), cosim.register_start(band, start_code),
              ".option klu", spice.OP_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames",
              "save ckref a j sel_ref ckout", f"tran {STEP_LOOP_PS}p {stop_ns:.3f}n", "rusage time",
              f"wrdata {data} ckref a j sel_ref ckout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Fit on the core

@dataclass
class FitRun:
    length: int
    code: int
    periods: np.ndarray
    reference_to_a: float
    j_to_a: float
    j_error: float


def fit_deck(band, codes):
    """The fit's runs at fixed codes, the code of run k set in the idle time before its edge."""
    starts = [FIRST_EDGE_NS] + [FIRST_EDGE_NS + FIT_FIRST_NS + k * FIT_PERIOD_NS for k in range(len(codes) - 1)]
    stop = starts[-1] + FIT_PERIOD_NS
    text = open_loop_deck("loop fit: the core in open loop at fixed codes", band, codes, starts, stop, -5.0,
                          codes[0], "fit.data")
    return text, np.array(starts) * 1e-9


def fit_runs(data, vdd, pins, m=M, reference_s=REFERENCE_S, period_s=FIT_PERIOD_NS * 1e-9, start_code=None):
    """One FitRun a reference edge, from the pins (or codes) set for each run.

    Cycles 1 and 2 of a run keep the previous run's code and eps12 (the first run's come from the initial
    conditions, start_code with eps12 clear), so the run length is 2 c12_prev + (m-2) c + n. Cycles 3 to m-1
    run from J to A on this run's code alone, but cycle 3 still shows a few ps of the code change, so the
    steady cycles are taken from cycle 4.
    """
    pins = [_pins(item) for item in pins]
    if not pins:
        raise ValueError("no runs to read")
    lengths = run_lengths(pins, pins[0].code if start_code is None else start_code, m)
    time = data["time"]
    half = vdd / 2
    refs = edges(time, data["ckref"], half, "rise")
    rises_a = edges(time, data["a"], half, "rise")
    rises_j = edges(time, data["j"], half, "rise")
    if refs.size != len(pins):
        raise ValueError(f"{refs.size} reference edges for {len(pins)} runs")

    runs = []
    for k, (start, item, length) in enumerate(zip(refs, pins, lengths)):
        stop = refs[k + 1] if k + 1 < refs.size else start + period_s
        cycle = rises_a[(rises_a >= start) & (rises_a < stop)]
        if cycle.size != m:
            raise ValueError(f"run {k} from {start:.6g} s has {cycle.size} cycles, not {m}")
        j_steady = np.array([_only(rises_j, cycle[i - 1], cycle[i], f"run {k} cycle {i}") for i in range(4, m)])
        last = rises_j[(rises_j > cycle[-1]) & (rises_j < cycle[-1] + 1.5 * (cycle[-1] - cycle[-2]))]
        if not last.size:
            raise ValueError(f"run {k} has no mth J edge")
        runs.append(FitRun(length=length, code=item.code, periods=np.diff(cycle[3:]),
                           reference_to_a=cycle[0] - start, j_to_a=float(np.mean(cycle[4:] - j_steady)),
                           j_error=last[0] - start - reference_s))
    return runs


def _only(rises, after, before, what):
    inside = rises[(rises > after) & (rises < before)]
    if inside.size != 1:
        raise ValueError(f"{what}: {inside.size} J edges where one is expected")
    return inside[0]


def period_rows(runs):
    """Mean steady period at each code of the fit."""
    rows = {}
    for run in runs:
        rows.setdefault(run.code, []).extend(run.periods)
    if len(rows) < 2:
        raise ValueError("the fit needs two codes")
    return [(code, float(np.mean(periods))) for code, periods in sorted(rows.items())]


def oscillator(band, rows):
    """The model's oscillator, linear through the fitted rows, the same line in every band up to the one in use."""
    codes, periods = zip(*rows)
    slope, offset = np.polyfit(codes, periods, 1)
    line = offset + slope * np.arange(CODE_MAX + 2)
    return Oscillator(np.tile(line, (band + 1, 1)))


def fit(band, low, span=FIT_SPAN):
    """Runs at codes low and low + span. The first run, straight after reset, is slow to settle and is dropped."""
    codes = [low, low, low + span]
    text, _ = fit_deck(band, codes)
    spice.run("fit", text)
    data = waves.read_wrdata(spice.folder() / "fit.data", ["ckref", "a", "j"])
    return fit_runs(data, spice.corner()["vdd"], codes)[1:]


def fit_figures(band, runs):
    """Print the fit and return its rows and the reference-to-A and J-to-A delays."""
    rows = period_rows(runs)
    for code, period in rows:
        print(f"fit_band{band}_code{code}_ps = {period * 1e12:.3f}")
    d_ref_a = float(np.mean([run.reference_to_a for run in runs]))
    d_j_a = float(np.mean([run.j_to_a for run in runs]))
    print(f"fit_reference_to_a_ps = {d_ref_a * 1e12:.3f}")
    print(f"fit_j_to_a_ps = {d_j_a * 1e12:.3f}")
    for k, run in enumerate(runs):
        print(f"fit_run{k}_length = {run.length}")
        print(f"fit_run{k}_j_error_ps = {run.j_error * 1e12:.3f}")
    return rows, d_ref_a, d_j_a


# Lock fit at the loop's reference

def lock_fit_runs(band, lower, reference_s=REFERENCE_S, name="lockfit0"):
    """Runs at lengths lower and lower + 1, in that order and after a warm-up at lower + 1, as in the dither."""
    lengths = [lower + 1, lower + 1, lower, lower + 1]
    start_code = start_state(lengths[0])[2]
    pins = realise(lengths, start_code)
    period_ns = reference_s * 1e9
    starts = [FIRST_EDGE_NS, FIRST_EDGE_NS + FIT_FIRST_NS]
    starts += [starts[-1] + k * period_ns for k in range(1, len(lengths) - 1)]
    stop = starts[-1] + period_ns + LOCK_FIT_TAIL_NS
    text = open_loop_deck("loop lock fit: the core in open loop at the loop's reference", band, pins, starts, stop,
                          LOCK_FIT_CHANGE_NS, start_code, f"{name}.data")
    spice.run(name, text)
    data = waves.read_wrdata(spice.folder() / f"{name}.data", ["ckref", "a", "j"])
    runs = fit_runs(data, spice.corner()["vdd"], pins, M, reference_s, (period_ns + LOCK_FIT_TAIL_NS) * 1e-9,
                    start_code)[LOCK_FIT_WARM:]
    for k, run in enumerate(runs):
        print(f"{name}_run{k}_length = {run.length}")
        print(f"{name}_run{k}_j_error_ps = {run.j_error * 1e12:.3f}")
    return runs


def lock_bracket(points, slope):
    """Last early run length and whether two neighbouring lengths bracket the crossing of J with the edge.

    points are (run length, J error) pairs, and runs of one length are averaged. A J error of zero counts as
    late. Two neighbouring lengths bracket the crossing when the shorter is early and the longer late; among
    several such pairs the one nearest the edge is taken. Without one the crossing is extrapolated from the
    run nearest the edge with `slope`, the J error a step of run length (s), and then kept at or above an early
    length that lies below every late one, and below a late length that lies above every early one. At ff a
    lock-fit pair read -1.8 ps at 2431 and -2.4 ps at 2432, and the extrapolation from 2431 alone gave 2431,
    which 2432's own reading contradicts.
    """
    if not np.isfinite(slope) or slope <= 0:
        raise ValueError(f"slope {slope} is not a positive step")
    merged = {}
    for length, error in points:
        if not isinstance(length, (int, np.integer)) or isinstance(length, bool):
            raise ValueError(f"run length {length!r} is not a whole number of steps")
        if not np.isfinite(error):
            raise ValueError(f"run length {length} has no J error")
        merged.setdefault(int(length), []).append(float(error))
    if not merged:
        raise ValueError("no lock-fit runs")
    errors = {length: float(np.mean(values)) for length, values in merged.items()}

    pairs = [length for length in errors if length + 1 in errors and errors[length] < 0 <= errors[length + 1]]
    if pairs:
        return min(pairs, key=lambda length: abs(errors[length]) + abs(errors[length + 1])), True
    nearest = min(errors, key=lambda length: (abs(errors[length]), length))
    crossing = nearest - errors[nearest] / slope
    lock = math.ceil(crossing) - 1
    early = [length for length, error in errors.items() if error < 0]
    late = [length for length, error in errors.items() if error >= 0]
    below = [length for length in early if all(length < other for other in late)]
    above = [length for length in late if all(length > other for other in early)]
    if below:
        lock = max(lock, max(below))
    if above:
        lock = min(lock, min(above) - 1)
    return lock, False


def lock_fit_start(lock):
    """Lower length of the first lock-fit deck: the fit's lock point with this process's listed lead."""
    lead = LOCK_FIT_LEAD.get(spice.corner()["process"], 0)
    print(f"lockfit_lead = {lead}")
    return lock + lead


def lock_fit(band, estimate, slope):
    """Last early run length at the loop's reference, from lock-fit decks around the estimate."""
    points, lower = [], estimate
    for deck in range(LOCK_FIT_DECKS):
        runs = lock_fit_runs(band, lower, REFERENCE_S, f"lockfit{deck}")
        points += [(run.length, run.j_error) for run in runs]
        lock, bracketed = lock_bracket(points, slope)
        if bracketed:
            break
        print(f"note: lock-fit deck {deck} does not bracket the crossing, which is extrapolated to {lock} and "
              f"{lock + 1}")
        lower = lock
    print(f"lockfit_decks = {deck + 1}")
    print(f"lockfit_bracketed = {int(bracketed)}")
    return lock, bracketed


# Settling run: behavioural oscillator, transistor bbpd, controller RTL

SETTLE_BITS = cosim.CODE_BITS


def settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a, cycles=SETTLE_CYCLES, stop=None):
    edges_ns = [FIRST_EDGE_NS + k * REFERENCE_S * 1e9 for k in range(cycles + 1)]
    stop = stop or edges_ns[-1] + 1.0
    arguments = [f"+period_table:./{table.name}", f"+preset_r={start_length}", f"+preset_c_prev={start_code}",
                 f"+preset_band={band}", f"+preset_m={M}", f"+d_ref_a_ps={d_ref_a * 1e12:.3f}",
                 f"+d_j_a_ps={d_j_a * 1e12:.3f}", "+trace"]
    lines = [spice.deck_head("loop settling run: behavioural oscillator, transistor bbpd, controller RTL").rstrip(),
             *supplies(), "vss vss 0 0", *cosim.reference(edges_ns, 10.0), cosim.BRIDGES.rstrip(),
             f".model settle d_cosim simulation=\"ivlng\" delay=10p {cosim.sim_args(vvp, *arguments)}"]
    inputs = ["ckref", "clk_ctl", "early", "overrun"]
    outputs = ["a", "j", "sel_ref", "clr", "rst_n", "lock", "cal_error"]
    lines += cosim.to_logic(inputs)
    lines.append(f"acosim [{' '.join(f'{n}_d' for n in inputs)}] [{' '.join(f'{n}_d' for n in outputs)} "
                 + " ".join(f"{bit}_d" for bit in SETTLE_BITS) + "] settle")
    # j gets the reference's buffer, so that bbpd compares edges of one shape
    lines += cosim.to_analog(outputs, strong=["j"])
    lines += ["xpd ckref j a sel_ref clr rst_n early overrun clk_ctl vdd vss bbpd", spice.OP_OPTIONS,
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              "save ckref a j sel_ref early clk_ctl lock cal_error",
              f"tran {STEP_SETTLE_PS}p {stop:.3f}n", "wrdata settle.data ckref a j sel_ref early clk_ctl lock cal_error",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle(band, rows, d_ref_a, d_j_a, lock):
    folder = spice.folder()
    table = folder / "periods.txt"
    table.write_text("# band code period_ps, measured on the transistor core at this corner\n"
                     + "".join(f"{band} {code} {period * 1e12:.4f}\n" for code, period in rows))
    start_code = lock // M + 1
    start_length = lock + M
    vvp = cosim.compile_top("settle_top", ["osc_model.sv", "settle_top.sv"])

    # The bridges and kit buffers around the behavioural oscillator add a latency that the transistor
    # oscillator does not have. One short run measures it on the first edges of a and j, and the model's
    # delays are corrected by it.
    slope, offset = np.polyfit(*zip(*rows), 1)
    gap = offset + slope * start_code - d_j_a
    stop = FIRST_EDGE_NS + (d_ref_a + gap) * 1e9 + 1.0
    spice.run("bridges", settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a, 0, stop))
    first = waves.read_wrdata(folder / "settle.data", ["ckref", "a", "j"])
    latencies = bridge_latencies(first, spice.corner()["vdd"], d_ref_a, gap)
    d_ref_a, d_j_a = d_ref_a - latencies[0], d_j_a + latencies[1]

    log = spice.run("settle", settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a))
    data = waves.read_wrdata(folder / "settle.data", ["ckref", "lock"])
    return data, read_trace(log), start_length, latencies


def bridge_latencies(data, vdd, d_ref_a, gap):
    """Latency of a behind the reference, and the extra latency of j behind a, in the first run.

    The model puts a d_ref_a after the reference edge and the first j `gap` after that a.
    """
    time = data["time"]
    start = edges(time, data["ckref"], vdd / 2, "rise")[0]
    rises_a = edges(time, data["a"], vdd / 2, "rise")
    rises_j = edges(time, data["j"], vdd / 2, "rise")
    first_a = rises_a[rises_a > start]
    if not first_a.size:
        raise ValueError("a never rises after the reference edge")
    first_j = rises_j[rises_j > first_a[0]]
    if not first_j.size:
        raise ValueError("j never rises after a")
    return first_a[0] - start - d_ref_a, first_j[0] - first_a[0] - gap


TRACE = re.compile(r"settle ref (\d+): early (\d) overrun (\d) band (\d+) code (\d+) n (\d+) lock (\d) cal_error (\d)")


def read_trace(log):
    found = [tuple(map(int, match)) for match in TRACE.findall(log)]
    if not found:
        raise spice.SimulationError("the settling run printed no trace lines")
    return found


def lock_figures(data, vdd):
    refs = edges(data["time"], data["ckref"], vdd / 2, "rise")
    flag = lock_flag(data["time"], data["lock"], vdd / 2)
    if flag.time is None:
        return 0, len(refs)
    return int(flag.held), int(np.searchsorted(refs, flag.time))


# Transistor run

def start_state(length, m=M):
    """Code and eps12 that the lines and epsilon hold in lock at a run length, and the controller's c12."""
    code, remainder = divmod(length, m)
    eps12 = int(2 * remainder >= m)
    return code, eps12, code + eps12


def transistor_deck(vvp, band, length, reference_s=REFERENCE_S):
    code, eps12, c12 = start_state(length)
    cycles = WARM_CYCLES + MEASURED_CYCLES
    edges_ns = [FIRST_EDGE_NS] + [FIRST_EDGE_NS + FIT_FIRST_NS + k * reference_s * 1e9 for k in range(cycles)]
    stop = edges_ns[-1] + TAIL_NS
    arguments = [f"+preset_r={length}", f"+preset_c_prev={c12}", f"+preset_band={band}", f"+preset_m={M}",
                 f"+reset_ps={RESET_NS * 1e3:.0f}"]
    saves = ["ckref", "a", "j", "sel_ref", "early", "overrun", "clk_ctl", "ckout", "lock", "i(vdd)"]
    text = cosim.core_deck("loop on transistors: the core from its own lock point", vvp, arguments, band,
                           c12, edges_ns, 10.0, stop, saves, "core.data", STEP_LOOP_PS)
    return text, stop


def start_transistor_run(band, length, reference_s=REFERENCE_S):
    vvp = cosim.compile_top("core_top", ["core_top.sv"])
    text, stop = transistor_deck(vvp, band, length, reference_s)
    return spice.start("core", text), stop


def transistor_waves():
    return waves.read_wrdata(spice.folder() / "core.data", ["ckref", "a", "j", "sel_ref", "early", "clk_ctl",
                                                            "ckout", "lock", "i(vdd)"])


def run_figures(data, vdd, measured=MEASURED_CYCLES, m=M, reference_s=REFERENCE_S, offset=BBPD_OFFSET_S):
    """Figures of the last `measured` reference cycles: the runs that they start and the decisions on them.

    A decision on a J edge within `offset` of the reference edge is counted in close_decisions and not judged.
    """
    time = data["time"]
    half = vdd / 2
    refs = edges(time, data["ckref"], half, "rise")
    if refs.size < measured + 1:
        raise ValueError(f"{refs.size} reference edges where {measured + 1} are needed")
    refs = refs[-measured - 1:]
    rises_a = edges(time, data["a"], half, "rise")
    rises_j = edges(time, data["j"], half, "rise")
    clocks = edges(time, data["clk_ctl"], half, "rise")
    counts = cycle_counts(rises_a, refs)

    # The mth J of each run against the next reference edge. A run with no J near that edge, or with no
    # decision captured after it, cannot show the right sign and counts as a sign error.
    sign_errors, close, decisions, j_errors = 0, 0, [], []
    for start, stop in zip(refs[:-1], refs[1:]):
        j_edge = run_end(rises_j, start, stop, reference_s)
        clock = clocks[(clocks > stop) & (clocks < stop + 0.5 * reference_s)]
        if j_edge is None or not clock.size:
            sign_errors += 1
            decisions.append(None)
            j_errors.append(None)
            continue
        sample = np.searchsorted(time, clock[0] + 0.4e-9)
        if sample >= time.size:
            raise ValueError("the waveforms end before the last decision is captured")
        early = bool(data["early"][sample] > half)
        if abs(j_edge - stop) <= offset:
            close += 1
        else:
            sign_errors += early != (j_edge < stop)
        decisions.append(early)
        j_errors.append(j_edge - stop)

    # the last cycle of the last run ends at the first output edge after the last reference edge
    rises_out = edges(time, data["ckout"], half, "rise")
    spread = period_pp(rises_out, refs[0], refs[-1] + 0.5 * reference_s / m)
    power = average_power(time, data["i(vdd)"], vdd, refs[0], refs[-1])
    changes = sum(first is not None and second is not None and first != second
                  for first, second in zip(decisions, decisions[1:]))
    figures = {"count_errors": int(np.sum(counts != m)), "runs": len(counts), "sign_errors": int(sign_errors),
               "decisions": len(decisions), "close_decisions": close, "decision_changes": int(changes),
               "first_turn": first_turn(decisions), "identical_max": identical_max(decisions),
               "period_pp_ps": spread * 1e12,
               "power_mw": power * 1e3}
    for k, (early, error) in enumerate(zip(decisions, j_errors)):
        if error is not None:
            figures[f"run{k}_j_error_ps"] = error * 1e12
            figures[f"run{k}_early"] = int(early)
    return figures


def _decision_list(decisions):
    decisions = list(decisions)
    if not decisions:
        raise ValueError("no decisions")
    for decision in decisions:
        if decision is not None and not isinstance(decision, (bool, np.bool_)):
            raise ValueError(f"decision {decision!r} is neither early, late nor missing")
    return decisions


def first_turn(decisions):
    """Smallest k >= 1 at which decision k differs from decision k-1, or the number of decisions if none does.

    A missing decision (None) turns nothing.
    """
    decisions = _decision_list(decisions)
    for k in range(1, len(decisions)):
        if decisions[k] is not None and decisions[k - 1] is not None and decisions[k] != decisions[k - 1]:
            return k
    return len(decisions)


def identical_max(decisions):
    """Longest stretch of identical decisions in a row. A missing decision (None) ends a stretch."""
    longest = stretch = 0
    previous = None
    for decision in _decision_list(decisions):
        stretch = 0 if decision is None else stretch + 1 if decision == previous else 1
        longest = max(longest, stretch)
        previous = decision
    return longest


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    vdd = spice.corner()["vdd"]

    # fit
    band, guess = start_guess()
    print(f"guess_band = {band}")
    print(f"guess_code = {guess}")
    runs = fit(band, max(guess - FIT_SPAN // 2, 0))
    rows, d_ref_a, d_j_a = fit_figures(band, runs)

    # An oscillator that cannot reach 500 MHz in the band can never lock, and no run is made.
    try:
        lock = lock_run_length(oscillator(band, rows), M, REFERENCE_S, band, offset=d_ref_a - d_j_a)
    except ValueError as error:
        print(f"no lock point at 500 MHz: {error}", file=sys.stderr)
        print("locked = 0")
        return
    print(f"fit_lock_length = {lock}")

    # lock fit
    cpu = spice.cpu_seconds()
    step = (rows[-1][1] - rows[0][1]) / (rows[-1][0] - rows[0][0])
    lock_fitted, _ = lock_fit(band, lock_fit_start(lock), step)
    print(f"lockfit_lock_length = {lock_fitted}")
    print(f"lockfit_cpu_s = {spice.cpu_seconds() - cpu:.0f}")

    # The reset run ends early and moves R up one, and the run after its idle gap reads late and moves it back,
    # so the first measured run is at the start length after a run one above it, as in the lock fit.
    start = lock_fitted
    print(f"transistor_start_length = {start}")

    # The settling run, on the fitted model from its own lock point, needs only the fit, so it runs beside the
    # transistor run, whose CPU is read from its own process.
    with ThreadPoolExecutor(max_workers=1) as pool:
        settling = pool.submit(settle, band, rows, d_ref_a, d_j_a, lock)
        transistor, stop = start_transistor_run(band, start)
        _, cpu = spice.finish_timed(transistor)
        print(f"cpu_s_per_ns = {cpu / stop:.3f}")
        print(f"devices = {cosim.device_count(spice.folder() / 'core.sp')['transistors']}")
        print_figures(run_figures(transistor_waves(), vdd))
        data, trace, start_length, (latency, j_latency) = settling.result()
    print(f"settle_bridge_latency_ps = {latency * 1e12:.3f}")
    print(f"settle_j_latency_ps = {j_latency * 1e12:.3f}")
    locked, lock_cycles = lock_figures(data, vdd)
    print(f"settle_start_length = {start_length}")
    print(f"settle_end_code = {trace[-1][4]}")
    print(f"locked = {locked}")
    print(f"lock_cycles = {lock_cycles}")
    print(f"cpu_total_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
