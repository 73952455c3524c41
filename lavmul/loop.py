"""Loop bench at 500 MHz (m = 10): fit on the core, ten reference cycles on transistors, then the settling run."""

import re
import sys
from dataclasses import dataclass

import numpy as np

from . import cosim, spice, waves
from .code import CODE_MAX
from .measure import average_power, cycle_counts, edges, lock_flag, period_pp
from .model import C_HI, Oscillator, lock_run_length
from .oscdeck import Setting, measure, supplies
from .tuning import LOW, STEP_PS

M = 10
REFERENCE_S = 20e-9
FIRST_EDGE_NS = 11.0
RESET_NS = 10.0
# Maximum time steps, each short of a whole number of femtoseconds. In quiet stretches the time points sit on
# a grid of whole steps from the last event, and an Icarus event lands on whole femtoseconds, so with round
# steps the two can meet within rounding and stop the run with a time step too small. The core's time points
# sit on this step nearly everywhere, so it sets the runs' CPU. The fit and the transistor run share 20 ps, as
# the relock bench does, and so share its small bias on the period.
STEP_LOOP_PS = 19.9993
STEP_SETTLE_PS = 9.9993
SETTLE_CYCLES = 36
# The first run after reset has cycles 1 to 3 up to 1.1 ns long, overruns and is restarted, so the second
# edge starts no run. Two warm-up cycles keep that restart out of the measured runs.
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


# Band and first guess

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


# Fit on the core

@dataclass
class FitRun:
    length: int
    code: int
    periods: np.ndarray
    reference_to_a: float
    j_to_a: float
    j_error: float


def code_levels(band, code, n=0):
    bits = Setting(band, code).bits
    return {name: bits[name] if name in bits else n >> int(name[1:]) & 1 for name in cosim.CODE_BITS}


def fit_deck(band, codes):
    """The core in open loop, one run a reference edge, the code of run k set before its cycle 2."""
    starts = [FIRST_EDGE_NS] + [FIRST_EDGE_NS + FIT_FIRST_NS + k * FIT_PERIOD_NS for k in range(len(codes) - 1)]
    stop = starts[-1] + FIT_PERIOD_NS
    lines = [spice.deck_head("loop fit: the core in open loop at fixed codes", ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0", *cosim.reference(starts, 10.0)]

    # code, changed in the previous run's idle time
    levels = [code_levels(band, code) for code in codes]
    for name in cosim.CODE_BITS:
        points = [f"0 {'{vdd}' if levels[0][name] else '0'}"]
        for start, level in zip(starts[1:], levels[1:]):
            value = "{vdd}" if level[name] else "0"
            points += [f"{start - 5.03:.3f}n {points[-1].split()[-1]}", f"{start - 5.0:.3f}n {value}"]
        lines += [f"v{name}_src {name}_src 0 pwl({' '.join(points)})", f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # divider at m = 10, no eps12, oscillator held until the bias has settled
    for name, level in (("eps12", 0), ("msel1", 0), ("msel0", 1)):
        lines += cosim.held(name, level)
    for name in ("osc_rst_n", "div_preset_n"):
        lines += [f"v{name}_src {name}_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.03}n {{vdd}})",
                  f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # the controller's input buffers as load
    lines += [f"xbin_{name} {name}_in {name} vddb 0 sg13g2_buf_1" for name in cosim.CONTROL_INPUTS]
    lines += [*cosim.core_instance(), cosim.register_start(band, codes[0]),
              ".option klu", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save ckref a j sel_ref ckout", f"tran {STEP_LOOP_PS}p {stop:.3f}n uic", "rusage time",
              "wrdata fit.data ckref a j sel_ref ckout", ".endc", ".end"]
    return "\n".join(lines) + "\n", np.array(starts) * 1e-9


def fit_runs(data, vdd, codes, m=M, reference_s=REFERENCE_S, period_s=FIT_PERIOD_NS * 1e-9):
    """One FitRun a reference edge, the codes being those set for each run.

    Cycles 1 and 2 of a run keep the previous run's code (the first run's comes from the initial conditions),
    so the run length is 2 c_prev + (m-2) c. Cycles 3 to m-1 run from J to A on this run's code alone, but
    cycle 3 still shows a few ps of the code change, so the steady cycles are taken from cycle 4.
    """
    time = data["time"]
    half = vdd / 2
    refs = edges(time, data["ckref"], half, "rise")
    rises_a = edges(time, data["a"], half, "rise")
    rises_j = edges(time, data["j"], half, "rise")
    if refs.size != len(codes):
        raise ValueError(f"{refs.size} reference edges for {len(codes)} codes")

    runs = []
    for k, (start, code) in enumerate(zip(refs, codes)):
        stop = refs[k + 1] if k + 1 < refs.size else start + period_s
        cycle = rises_a[(rises_a >= start) & (rises_a < stop)]
        if cycle.size != m:
            raise ValueError(f"run {k} from {start:.6g} s has {cycle.size} cycles, not {m}")
        j_steady = np.array([_only(rises_j, cycle[i - 1], cycle[i], f"run {k} cycle {i}") for i in range(4, m)])
        last = rises_j[(rises_j > cycle[-1]) & (rises_j < cycle[-1] + 1.5 * (cycle[-1] - cycle[-2]))]
        if not last.size:
            raise ValueError(f"run {k} has no mth J edge")
        previous = codes[k - 1] if k else code
        runs.append(FitRun(length=2 * previous + (m - 2) * code, code=code, periods=np.diff(cycle[3:]),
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


def fit(band, guess):
    """Runs at two codes near the guess. The first run, straight after reset, is slow to settle and is dropped."""
    low = max(guess - FIT_SPAN // 2, 0)
    codes = [low, low, low + FIT_SPAN]
    text, _ = fit_deck(band, codes)
    spice.run("fit", text)
    data = waves.read_wrdata(spice.folder() / "fit.data", ["ckref", "a", "j"])
    return fit_runs(data, spice.corner()["vdd"], codes)[1:]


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
    lines += ["xpd ckref j a sel_ref clr rst_n early overrun clk_ctl vdd vss bbpd",
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              "save ckref a j sel_ref early clk_ctl lock cal_error",
              f"tran {STEP_SETTLE_PS}p {stop:.3f}n uic", "wrdata settle.data ckref a j sel_ref early clk_ctl lock cal_error",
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
    latency, j_latency = bridge_latencies(first, spice.corner()["vdd"], d_ref_a, gap)
    print(f"settle_bridge_latency_ps = {latency * 1e12:.3f}")
    print(f"settle_j_latency_ps = {j_latency * 1e12:.3f}")
    d_ref_a, d_j_a = d_ref_a - latency, d_j_a + j_latency

    log = spice.run("settle", settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a))
    data = waves.read_wrdata(folder / "settle.data", ["ckref", "lock"])
    return data, read_trace(log), start_length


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


def transistor_deck(vvp, band, length):
    code, eps12, c12 = start_state(length)
    cycles = WARM_CYCLES + MEASURED_CYCLES
    edges_ns = [FIRST_EDGE_NS + k * REFERENCE_S * 1e9 for k in range(cycles + 1)]
    stop = edges_ns[-1] + TAIL_NS
    arguments = [f"+preset_r={length}", f"+preset_c_prev={c12}", f"+preset_band={band}", f"+preset_m={M}",
                 f"+reset_ps={RESET_NS * 1e3:.0f}"]
    saves = ["ckref", "a", "j", "sel_ref", "early", "overrun", "clk_ctl", "ckout", "lock", "i(vdd)"]
    text = cosim.core_deck("loop on transistors: the core from its own lock point", vvp, arguments, band,
                           c12, edges_ns, 10.0, stop, saves, "core.data", STEP_LOOP_PS)
    return text, stop


def start_transistor_run(band, length):
    vvp = cosim.compile_top("core_top", ["core_top.sv"])
    text, stop = transistor_deck(vvp, band, length)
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
    sign_errors, close, decisions = 0, 0, []
    for start, stop in zip(refs[:-1], refs[1:]):
        last = rises_j[(rises_j > start + 0.5 * reference_s) & (rises_j < stop + 0.5 * reference_s)]
        clock = clocks[(clocks > stop) & (clocks < stop + 0.5 * reference_s)]
        if not last.size or not clock.size:
            sign_errors += 1
            decisions.append(None)
            continue
        j_edge = last[np.argmin(abs(last - stop))]
        sample = np.searchsorted(time, clock[0] + 0.4e-9)
        if sample >= time.size:
            raise ValueError("the waveforms end before the last decision is captured")
        early = bool(data["early"][sample] > half)
        if abs(j_edge - stop) <= offset:
            close += 1
        else:
            sign_errors += early != (j_edge < stop)
        decisions.append(early)

    # the last cycle of the last run ends at the first output edge after the last reference edge
    rises_out = edges(time, data["ckout"], half, "rise")
    spread = period_pp(rises_out, refs[0], refs[-1] + 0.5 * reference_s / m)
    power = average_power(time, data["i(vdd)"], vdd, refs[0], refs[-1])
    changes = sum(first is not None and second is not None and first != second
                  for first, second in zip(decisions, decisions[1:]))
    return {"count_errors": int(np.sum(counts != m)), "runs": len(counts), "sign_errors": int(sign_errors),
            "decisions": len(decisions), "close_decisions": close, "decision_changes": int(changes),
            "period_pp_ps": spread * 1e12,
            "power_mw": power * 1e3}


def main():
    vdd = spice.corner()["vdd"]

    # fit
    band, guess, fast, slow = first_guess()
    print(f"guess_band = {band}")
    print(f"guess_code = {guess}")
    runs = fit(band, guess)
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

    # An oscillator that cannot reach 500 MHz in the band can never lock, and no run is made.
    try:
        lock = lock_run_length(oscillator(band, rows), M, REFERENCE_S, band, offset=d_ref_a - d_j_a)
    except ValueError as error:
        print(f"no lock point at 500 MHz: {error}", file=sys.stderr)
        print("locked = 0")
        return
    print(f"fit_lock_length = {lock}")

    # transistor run from its own lock point
    cpu = spice.cpu_seconds()
    transistor, stop = start_transistor_run(band, lock)
    spice.finish(transistor)
    cpu = spice.cpu_seconds() - cpu
    print(f"cpu_s_per_ns = {cpu / stop:.3f}")
    print(f"devices = {cosim.device_count(spice.folder() / 'core.sp')['transistors']}")
    figures = run_figures(transistor_waves(), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")

    # settling run
    data, trace, start_length = settle(band, rows, d_ref_a, d_j_a, lock)
    locked, lock_cycles = lock_figures(data, vdd)
    print(f"settle_start_length = {start_length}")
    print(f"settle_end_code = {trace[-1][4]}")
    print(f"locked = {locked}")
    print(f"lock_cycles = {lock_cycles}")
    print(f"cpu_total_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
