"""Loop bench at 500 MHz (m = 10): fit, settling run, then ten reference cycles on transistors.

The whole loop on transistors takes hours a corner, so it runs in two parts. The oscillator is measured on
transistors near 500 MHz, and a behavioural oscillator fitted to it closes the loop with the transistor bbpd and
the controller's RTL (the settling run: locked, lock_cycles). The transistor core runs ten reference cycles from
the lock point of the model fitted to the same measurements, beside the settling run (period_pp_ps, power_mw,
count_errors, sign_errors).
"""

import re
import subprocess
import sys

import numpy as np

from . import spice, waves
from .code import CODE_MAX
from .measure import average_power, cycle_counts, edges, lock_flag, period_pp
from .model import Oscillator, lock_run_length
from .oscdeck import Setting, measure, supplies
from .tuning import HIGH, LOW, STEP_PS

M = 10
MSEL = 1
REFERENCE_S = 20e-9
FIRST_EDGE_NS = 11.0
SETTLE_CYCLES = 36
TRANSISTOR_CYCLES = 10

# d_cosim's delay must exceed the largest time step, or an output that lands on a step's end can stop the run
# with a time step too small.
BRIDGES = """\
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
"""
CODE_BITS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0",
             "n3", "n2", "n1", "n0"]


# Fit

def fit():
    """Band and period table near 500 MHz on transistors, with the set-path delays."""
    target = REFERENCE_S / M
    for band in range(4):
        slow = measure(Setting(band, HIGH), f"fit_b{band}_c{HIGH}", step_ps=STEP_PS)
        if slow.period >= target:
            break
    else:
        raise spice.SimulationError(f"no band is slower than 500 MHz at code {HIGH}")
    fast = measure(Setting(band, LOW), f"fit_b{band}_c{LOW}", step_ps=STEP_PS)
    guess = LOW + (target - fast.period) * (HIGH - LOW) / (slow.period - fast.period)
    # the loop may lock outside the 10 % to 90 % range that the tuning rows hold
    guess = int(min(max(round(guess), 1), CODE_MAX - 1))
    # The level comes from a run with the transistor run's own time step, the slope from the coarser pair.
    near = measure(Setting(band, guess), f"fit_b{band}_c{guess}", cycles=4)
    slope = (slow.period - fast.period) / (HIGH - LOW)
    rows = [(0, near.period - guess * slope), (guess, near.period), (CODE_MAX + 1, near.period + (CODE_MAX + 1 - guess) * slope)]
    return band, rows, near.reference_to_a, near.j_to_a


def oscillator(band, rows):
    """The model's oscillator, the same table in every band up to the one in use."""
    known, periods = zip(*rows)
    line = np.interp(np.arange(CODE_MAX + 2), known, periods)
    return Oscillator(np.tile(line, (band + 1, 1)))


# Co-simulation

def compile_top(top, sources):
    folder = spice.folder()
    target = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(target), "-s", top, "-I", str(spice.ROOT / "benches/verilog")]
    command += sorted(str(path) for path in (spice.ROOT / "rtl").glob("*.sv"))
    command += [str(spice.ROOT / "benches/verilog" / name) for name in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise spice.SimulationError(f"iverilog failed on {top}: {done.stderr.strip()}")
    return target


def sim_args(vvp, *arguments):
    """ngspice lowers the case of sim_args, so files are named relative to the run folder, in lower case."""
    return "sim_args=[" + " ".join(f'"{word}"' for word in (f"./{vvp.name}", *arguments)) + "]"


def buffered(inputs, outputs, model, supply="vddb"):
    """adc or dac bridges with a kit buffer between each bridge and the block."""
    lines = []
    if model == "to_logic":
        for name in inputs:
            lines.append(f"xbin_{name} {name}_in {name} {supply} 0 sg13g2_buf_1")
        lines.append(f"ain [{' '.join(f'{n}_in' for n in inputs)}] [{' '.join(f'{n}_d' for n in inputs)}] to_logic")
    else:
        lines.append(f"aout [{' '.join(f'{n}_d' for n in outputs)}] [{' '.join(f'{n}_x' for n in outputs)}] to_analog")
        for name in outputs:
            lines.append(f"xbout_{name} {name} {name}_x {supply} 0 sg13g2_buf_1")
    return lines


def reference(cycles):
    stop = FIRST_EDGE_NS + cycles * REFERENCE_S * 1e9 + 1.0
    return [f"vref ref_src 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - 0.015}n 30p 30p 9.97n 20n)",
            "xbref ckref ref_src vddb 0 sg13g2_buf_4"], stop


# Settling run: behavioural oscillator, transistor bbpd, controller RTL

def settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a, cycles=SETTLE_CYCLES):
    source, stop = reference(cycles)
    arguments = [f"+period_table:./{table.name}", f"+preset_r={start_length}", f"+preset_c_prev={start_code}",
                 f"+preset_band={band}", f"+preset_m={M}", f"+d_ref_a_ps={d_ref_a * 1e12:.3f}",
                 f"+d_j_a_ps={d_j_a * 1e12:.3f}", "+trace"]
    lines = [spice.deck_head("loop settling run: behavioural oscillator, transistor bbpd, controller RTL").rstrip(),
             *supplies(), "vss vss 0 0", *source, BRIDGES.rstrip(),
             f".model settle d_cosim simulation=\"ivlng\" delay=10p {sim_args(vvp, *arguments)}"]
    inputs = ["ckref", "clk_ctl", "early", "overrun"]
    outputs = ["a", "j", "sel_ref", "clr", "rst_n", "lock", "cal_error"]
    lines += buffered(inputs, [], "to_logic")
    lines.append(f"acosim [{' '.join(f'{n}_d' for n in inputs)}] [{' '.join(f'{n}_d' for n in outputs)} "
                 + " ".join(f"{bit}_d" for bit in CODE_BITS) + "] settle")
    lines += buffered([], outputs, "to_analog")
    lines += ["xpd ckref j a sel_ref clr rst_n early overrun clk_ctl vdd vss bbpd",
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              "save ckref a j sel_ref early clk_ctl lock cal_error",
              f"tran 5p {stop:.3f}n uic", "wrdata settle.data ckref a j sel_ref early clk_ctl lock cal_error",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle(band, rows, d_ref_a, d_j_a, lock_length):
    folder = spice.folder()
    table = folder / "periods.txt"
    table.write_text("# band code period_ps, measured on transistors at this corner\n"
                     + "".join(f"{band} {code} {period * 1e12:.4f}\n" for code, period in rows))
    start_code = lock_length // M + 1
    start_length = lock_length + M
    vvp = compile_top("settle_top", ["osc_model.sv", "settle_top.sv"])

    # The bridges and kit buffers around the behavioural oscillator add a latency that the transistor
    # oscillator does not have. One short run measures it from the first edge of a, and the model's
    # reference-to-a delay is shortened by it.
    spice.run("bridges", settle_deck(vvp, table, band, start_length, start_code, d_ref_a, d_j_a, cycles=0))
    first = waves.read_wrdata(folder / "settle.data", ["ckref", "a"])
    vdd = spice.corner()["vdd"]
    start = edges(first["time"], first["ckref"], vdd / 2, "rise")[0]
    rises_a = edges(first["time"], first["a"], vdd / 2, "rise")
    latency = rises_a[rises_a > start][0] - start - d_ref_a
    print(f"settle_bridge_latency_ps = {latency * 1e12:.3f}")

    log = spice.run("settle", settle_deck(vvp, table, band, start_length, start_code, d_ref_a - latency, d_j_a))
    data = waves.read_wrdata(folder / "settle.data", ["ckref", "lock"])
    return data, read_trace(log), start_length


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

REGISTER_BITS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0"]


def register_start(band, code):
    """Initial conditions that put (band, code) and eps 0 into both lines' code registers.

    The registers have no reset and load only in cycle 2, so cycles 1 and 2 of the first run would otherwise run
    on the power-up state. A bit's slave node holds its complement.
    """
    word = [band >> 1 & 1, band & 1, *[(code >> 4) >> bit & 1 for bit in range(4, -1, -1)],
            *[(code & 15) >> bit & 1 for bit in range(3, -1, -1)]]
    nodes = []
    for line in ("xline1", "xline2"):
        nodes += [f"v(xcore.xosc.{line}.xreg.x{name}.xff.sn)={{{'0' if bit else 'vdd'}}}"
                  for name, bit in zip(REGISTER_BITS, word)]
        nodes.append(f"v(xcore.xosc.{line}.xreg.xeps.sn)={{vdd}}")
    return ".ic " + " ".join(nodes)


def transistor_deck(vvp, band, start_length, start_code):
    source, stop = reference(TRANSISTOR_CYCLES)
    arguments = [f"+preset_r={start_length}", f"+preset_c_prev={start_code}", f"+preset_band={band}",
                 f"+preset_m={M}", "+reset_ps=10000"]
    outputs = CODE_BITS + ["msel1", "msel0", "osc_rst_n", "div_preset_n", "lock", "cal_error"]
    # The supplies are up from the start here, so that the registers' initial conditions hold.
    lines = [spice.deck_head("loop on transistors: ten reference cycles from lock", ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0", *source, BRIDGES.rstrip(),
             register_start(band, start_code),
             f".model control d_cosim simulation=\"ivlng\" delay=20p {sim_args(vvp, *arguments)}"]
    lines += buffered(["clk_ctl", "early", "overrun"], [], "to_logic")
    lines.append("actrl [clk_ctl_d early_d overrun_d] [" + " ".join(f"{n}_d" for n in outputs) + "] control")
    lines += buffered([], outputs, "to_analog")
    lines += ["xcore ckref " + " ".join(CODE_BITS) + " msel1 msel0 osc_rst_n div_preset_n early overrun clk_ctl ckout"
              " a j sel_ref vdd vss core",
              "xload ckout vss cap_cmim w=8.1u l=8.1u",
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              "save ckref a j sel_ref early clk_ctl ckout lock i(vdd)",
              f"tran 10p {stop:.3f}n uic", "wrdata core.data ckref a j sel_ref early clk_ctl ckout lock i(vdd)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def start_transistor_run(band, start_length, start_code):
    vvp = compile_top("core_top", ["core_top.sv"])
    return spice.start("core", transistor_deck(vvp, band, start_length, start_code))


def transistor_waves():
    return waves.read_wrdata(spice.folder() / "core.data", ["ckref", "a", "j", "sel_ref", "early", "clk_ctl",
                                                            "ckout", "lock", "i(vdd)"])


def run_figures(data, vdd):
    """Figures of every complete run, from the first reference edge to the last."""
    time = data["time"]
    half = vdd / 2
    refs = edges(time, data["ckref"], half, "rise")
    rises_a = edges(time, data["a"], half, "rise")
    rises_j = edges(time, data["j"], half, "rise")
    clocks = edges(time, data["clk_ctl"], half, "rise")
    counts = cycle_counts(rises_a, refs)

    # The m-th J of each run against the next reference edge. A run with no J near that edge, or with no
    # decision captured after it, cannot show the right sign and counts as a sign error.
    sign_errors, decided, decisions = 0, 0, []
    for start, stop in zip(refs[:-1], refs[1:]):
        last = rises_j[(rises_j > start + 0.5 * REFERENCE_S) & (rises_j < stop + 0.5 * REFERENCE_S)]
        clock = clocks[(clocks > stop) & (clocks < stop + 0.5 * REFERENCE_S)]
        decided += 1
        if not last.size or not clock.size:
            sign_errors += 1
            continue
        j_edge = last[np.argmin(abs(last - stop))]
        sample = np.searchsorted(time, clock[0] + 0.4e-9)
        early = data["early"][sample] > half
        sign_errors += early != (j_edge < stop)
        decisions.append(early)

    # the last cycle of the last run ends at the first output edge after the last reference edge
    rises_out = edges(time, data["ckout"], half, "rise")
    spread = period_pp(rises_out, refs[0], refs[-1] + 0.5 * REFERENCE_S / M)
    power = average_power(time, data["i(vdd)"], vdd, refs[0], refs[-1])
    changes = sum(first != second for first, second in zip(decisions, decisions[1:]))
    return {"count_errors": int(np.sum(counts != M)), "runs": len(counts), "sign_errors": int(sign_errors),
            "decisions": decided, "decision_changes": int(changes), "period_pp_ps": spread * 1e12,
            "power_mw": power * 1e3}


def main():
    vdd = spice.corner()["vdd"]
    band, rows, d_ref_a, d_j_a = fit()
    for code, period in rows:
        print(f"fit_band{band}_code{code}_ps = {period * 1e12:.3f}")
    print(f"fit_reference_to_a_ps = {d_ref_a * 1e12:.3f}")
    print(f"fit_j_to_a_ps = {d_j_a * 1e12:.3f}")

    # An oscillator that cannot reach 500 MHz in the band can never lock, and no run is made.
    try:
        lock_length = lock_run_length(oscillator(band, rows), M, REFERENCE_S, band, offset=d_ref_a - d_j_a)
    except ValueError as error:
        print(f"no lock point at 500 MHz: {error}", file=sys.stderr)
        print("locked = 0")
        return
    print(f"model_lock_length = {lock_length}")

    # The transistor run starts from the model's lock point and runs beside the settling run.
    transistor = start_transistor_run(band, lock_length, lock_length // M)
    data, trace, start_length = settle(band, rows, d_ref_a, d_j_a, lock_length)
    locked, lock_cycles = lock_figures(data, vdd)
    print(f"settle_start_length = {start_length}")
    print(f"settle_end_code = {trace[-1][4]}")
    print(f"locked = {locked}")
    print(f"lock_cycles = {lock_cycles}")

    spice.finish(transistor)
    figures = run_figures(transistor_waves(), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
