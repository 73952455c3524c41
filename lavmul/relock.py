"""Relock bench: the whole transistor deck at m = 8 started four fine codes below lock, against the model."""

import os
import re
import resource
import sys
import time

import numpy as np

from . import blocks, model, spice, waves
from .blocks import MeasurementError, Setting
from .code import BANDS, CODE_MAX
from .measure import edges

M = 8
MSEL = 0
CODES_BELOW = 4
REFERENCE_S = 20e-9
FIRST_EDGE_NS = 11.0
MAX_CYCLES = 40
RESET_PS = 10000

# The coarse table only picks the band and a first lock code, so it takes a 20 ps step. Its periods come out
# about 0.6 % long against the 10 ps of the transistor deck, which puts that first lock code 3 or 4 codes low,
# so the codes measured at 10 ps reach further above it than below.
COARSE_CODES = (0, 128, 256, 384, 511)
COARSE_STEP_PS = 20
DENSE_BELOW = 5
DENSE_ABOVE = 9
DENSE_CYCLES = 3

# controller ports in the order of the d_cosim top
CONTROL_INPUTS = ["clk_ctl", "early", "overrun", "no_ref"]
CONTROL_OUTPUTS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0",
                   "n3", "n2", "n1", "n0", "eps12", "msel1", "msel0", "osc_rst_n", "div_preset_n", "lock",
                   "cal_error"]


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


def agreement_pct(transistor, modelled):
    if not transistor > 0:
        raise MeasurementError(f"{transistor} transistor cycles cannot be compared")
    if modelled is None:
        raise MeasurementError("the model never raised the lock flag")
    return 100 * abs(modelled - transistor) / transistor


# Block measurements for the model of this run

def coarse_settings(bands):
    return sorted((Setting(band, code) for band in bands for code in COARSE_CODES), key=Setting.guess_ns)


def dense_settings(band, code):
    low, high = max(code - DENSE_BELOW, 0), min(code + DENSE_ABOVE, CODE_MAX)
    return [Setting(band, fine) for fine in range(low, high + 1)]


def oscillator(cycles):
    """The model's oscillator through every measured code, straight between them. Where a code was measured
    twice the later cycle counts, and a band measured anew replaces its earlier codes."""
    by_band = {}
    for cycle in cycles:
        by_band.setdefault(cycle.setting.band, {})[cycle.setting.fine] = cycle.period
    rows = {band: sorted(codes.items()) for band, codes in by_band.items()}
    high_fraction = float(np.mean([cycle.high_fraction for cycle in cycles]))
    return model.Oscillator.from_points(rows, high_fraction=high_fraction)


def lock_point(osc, timing, band):
    offset = timing["ref_to_a"] - timing["j_to_a"] + timing["offset"]
    return model.lock_run_length(osc, M, REFERENCE_S, band, offset)


def measure():
    """Coarse table and bbpd offset, then every code near the m = 8 lock point of the band the search picks."""
    first, second, offset = blocks.in_parallel([
        lambda: blocks.run_stepped("coarse_a", coarse_settings((0, 3)), step_ps=COARSE_STEP_PS),
        lambda: blocks.run_stepped("coarse_b", coarse_settings((1, 2)), step_ps=COARSE_STEP_PS),
        blocks.run_bbpd_offset])
    coarse = first[0] + second[0]
    rough = {"ref_to_a": (first[1]["ref_to_a"] + second[1]["ref_to_a"]) / 2,
             "j_to_a": float(np.mean([cycle.set_path for cycle in coarse])), "offset": offset}
    osc = oscillator(coarse)
    band = int(model.cold_start(osc, M, REFERENCE_S, **rough).bands[-1])
    guess = lock_point(osc, rough, band) // M

    # the dense codes replace the coarse ones of their band, and give the delays at the deck's own step
    settings = dense_settings(band, guess)
    half = len(settings) // 2
    parts = blocks.in_parallel([
        lambda: blocks.run_stepped("dense_a", settings[:half], cycles=DENSE_CYCLES),
        lambda: blocks.run_stepped("dense_b", settings[half:], cycles=DENSE_CYCLES)])
    dense = parts[0][0] + parts[1][0]
    timing = {"ref_to_a": (parts[0][1]["ref_to_a"] + parts[1][1]["ref_to_a"]) / 2,
              "j_to_a": float(np.mean([cycle.set_path for cycle in dense])), "offset": offset}
    others = [cycle for cycle in coarse if cycle.setting.band != band]
    osc = oscillator(others + dense)
    length = lock_point(osc, timing, band)
    codes = [cycle.setting.fine for cycle in dense]
    if not min(codes) <= length // M - CODES_BELOW and length // M + 2 <= max(codes):
        raise MeasurementError(f"the lock code {length // M} lies too near the edge of the codes measured near it "
                               f"({min(codes)} to {max(codes)})")
    return osc, timing, band, length, coarse, dense


# Transistor deck

def core_pins():
    """The core's ports, from the subcircuit line of circuit/core.spice."""
    text = (spice.ROOT / "circuit" / "core.spice").read_text()
    found = re.search(r"(?ims)^\.subckt\s+core\s+(.*?)\n(?!\+)", text)
    if not found:
        raise MeasurementError("circuit/core.spice has no .subckt core line")
    return found.group(1).replace("\n+", " ").split()


def transistor_deck(vvp, band, length, pins):
    from .loop import BRIDGES, buffered, register_start, sim_args

    code, _, c12 = start_point(length)
    stop = FIRST_EDGE_NS + (MAX_CYCLES + 1) * REFERENCE_S * 1e9
    arguments = [f"+preset_r={length}", f"+preset_c_prev={c12}", f"+preset_band={band}", f"+preset_m={M}",
                 f"+reset_ps={RESET_PS}"]
    outputs = [name for name in CONTROL_OUTPUTS if name in pins]
    inputs = [name for name in CONTROL_INPUTS if name in pins]
    absent = [name for name in CONTROL_INPUTS + CONTROL_OUTPUTS if name not in pins]

    # The supplies are up from the start here, so that the registers' initial conditions hold.
    lines = [spice.deck_head(f"relock: whole transistor deck at m = {M}, {CODES_BELOW} fine codes below lock",
                             ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0",
             f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - 0.015}n 30p 30p 9.97n 20n)",
             "xbref ckref ref_src vddb 0 sg13g2_buf_4", BRIDGES.rstrip(), register_start(band, c12),
             f".model control d_cosim simulation=\"ivlng\" delay=20p {sim_args(vvp, *arguments)}"]

    # A controller port that the core lacks still needs a digital node: inputs are held low, outputs left open.
    lines += buffered(inputs, [], "to_logic")
    held = [name for name in CONTROL_INPUTS if name not in pins]
    if held:
        lines += [f"vheld_{name} {name}_in 0 0" for name in held]
        lines.append(f"aheld [{' '.join(f'{name}_in' for name in held)}] [{' '.join(f'{name}_d' for name in held)}]"
                     " to_logic")
    lines.append(f"actrl [{' '.join(f'{name}_d' for name in CONTROL_INPUTS)}] "
                 f"[{' '.join(f'{name}_d' for name in CONTROL_OUTPUTS)}] control")
    lines += buffered([], outputs, "to_analog")

    # The flag for the stop and the count skips the kit buffer, whose output jumps at the start.
    lines.append("aflag [lock_d] [lock_flag] to_analog")
    lines += ["xcore " + " ".join(pins[:-2]) + " vdd vss core", "xload ckout vss cap_cmim w=8.1u l=8.1u"]
    saved = ["ckref", "a", "j", "early", "clk_ctl", "lock_flag"]
    lines += [".control", "set num_threads=1", "option klu", "set xtrtol=7", "set wr_singlescale",
              "set wr_vecnames", "save " + " ".join(saved), "stop when v(lock_flag) > 0.6",
              f"tran {blocks.STEP_PS}p {stop:.3f}n 0 {blocks.STEP_PS}p uic", "wrdata core.data " + " ".join(saved),
              ".endc", ".end"]
    if absent:
        print(f"note: controller ports without a core pin: {', '.join(absent)}")
    return "\n".join(lines) + "\n"


def run_transistors(band, length):
    """Start the deck; returns what finish_transistors needs."""
    from .loop import compile_top

    pins = core_pins()
    if pins[-2:] != ["vdd", "vss"]:
        raise MeasurementError(f"the core's last ports are {pins[-2:]}, not vdd and vss")
    vvp = compile_top("core_top", ["core_top.sv"])
    where = spice.folder() / "relock"
    where.mkdir(exist_ok=True)
    local = where / vvp.name
    vvp.replace(local)
    return spice.start("relock", transistor_deck(local, band, length, pins), where), time.time()


def finish_transistors(started):
    """Wait for the deck and return its cycle count, simulated ns, CPU seconds and wall seconds."""
    (process, deck, log), wall_start = started
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.time() - wall_start
    spice.finish((process, deck, log))
    data = waves.read_wrdata(deck.parent / "core.data", ["ckref", "lock_flag"])
    vdd = spice.corner()["vdd"]
    refs = edges(data["time"], data["ckref"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    up = np.flatnonzero(data["lock_flag"] > vdd / 2)
    lock_time = float(data["time"][up[0]]) if up.size else None
    cycles = lock_cycles(refs, lock_time)
    return cycles, float(data["time"][-1]) * 1e9, usage.ru_utime + usage.ru_stime, wall


# Model run on the same case

def model_cycles(osc, timing, band, length, cycles=MAX_CYCLES + 1):
    controller = model.Controller.tracking(M, band, length)
    plant = model.Plant(osc, M, **timing)
    plant.loaded = controller.code
    trace = model.simulate(plant, controller, model.reference_edges(cycles, REFERENCE_S))
    return trace.lock_cycle


def main():
    started = time.time()
    osc, timing, band, lock_length, cycles, dense = measure()
    for cycle in sorted(cycles + dense, key=lambda cycle: (cycle.setting.band, cycle.setting.fine)):
        print(f"period_band{cycle.setting.band}_code{cycle.setting.fine}_ps = {cycle.period * 1e12:.3f}")
    print(f"fit_ref_to_a_ps = {timing['ref_to_a'] * 1e12:.3f}")
    print(f"fit_j_to_a_ps = {timing['j_to_a'] * 1e12:.3f}")
    print(f"fit_offset_ps = {timing['offset'] * 1e12:.3f}")
    print(f"band = {band}")
    print(f"lock_length = {lock_length}")
    length = lock_length - CODES_BELOW * M
    code, remainder, c12 = start_point(length)
    print(f"start_length = {length}")
    print(f"start_code = {code}")

    deck = run_transistors(band, length)
    modelled = model_cycles(osc, timing, band, length)
    if modelled is not None:
        print(f"cycles_model = {modelled}")
    transistor, simulated_ns, cpu, wall = finish_transistors(deck)
    print(f"note: transistor figures from the whole schematic deck, model figures from the model fitted to "
          f"this corner's block benches")
    print(f"cycles_transistor = {transistor}")
    print(f"agreement_pct = {agreement_pct(transistor, modelled):.3f}")
    print(f"simulated_ns = {simulated_ns:.3f}")
    print(f"deck_cpu_s = {cpu:.1f}")
    print(f"deck_wall_s = {wall:.1f}")
    print(f"cpu_s_per_ns = {cpu / simulated_ns:.3f}")
    print(f"relock_wall_s = {time.time() - started:.1f}")
    print(f"relock_cpu_s = {_cpu():.1f}")


def _cpu():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime


if __name__ == "__main__":
    main()
