"""Block measurements at the corner in hand, for the event-driven model."""

import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from . import cosim, spice, waves
from .code import SELG_MAX, SELN_STEPS
from .measure import edges
from .oscdeck import CODE_PINS, RESET_HOLD, Setting, driven, supplies

# Default maximum step of the stepped decks, which the model bench's interpolator tap keeps. Against a 2 ps step
# it reads a period about 4 ps long at tt. The tables, the relock deck and the loop runs take 20 ps.
STEP_PS = 10

# Start ticks, ns. A start edge is the high phase of a tick, a short pulse, so that refmux never holds a high
# reference when the first j edge comes. sel_ref turns to j as the pulse ends. The deck starts from its operating
# point at its own supply and temperature, so the first start waits only oscdeck.RESET_HOLD.
TICK = 0.5
TICK_FIRST = 0.2
TICK_HIGH = 0.12
FIRST_HOLD = round(RESET_HOLD / TICK)

# code stepping: cycles a code and periods kept at its end
CYCLES_A_CODE = 6
KEPT = 2

# A jump of many codes in a free-running oscillator can leave both lines in a fast mode (a deep tap still high
# when the line's input rises again), which holds until the ring stops. Such a step therefore stops the ring,
# loads the code while the lines are idle and starts it again with a new start edge.
RESTART_CODES = 16

# Kept periods must agree within half the time step. At 20 ps a settled period still wanders by up to 7 ps from
# cycle to cycle (tt, band 1, code 0: 971.4 and 978.6 ps), while a lost load or a glitch moves it by tens.
AGREEMENT = 0.5

# at most two ngspice runs at once
RUNS_AT_ONCE = 2

# A ring that stops (two edges colliding in a line) would otherwise idle to the end of the transient. The
# sequencer ends the run once no ckout edge has come for this many guessed periods of the running code.
STALL_GUESSES = 4

# The deck stops at the first time point with done above this level, so a finished run is read at the same level.
# At vdd / 2 a run at 1.29 V (ff, supply table) that stopped with done at 0.602 V read as unfinished three times.
DONE_STOP_V = 0.6


# Reruns of the codes that a stepped run left unmeasured, each sized from the periods it did measure
RERUNS = 2

EXTREMES = {"slow": (1.14, 125.0), "fast": (1.26, -40.0)}


class MeasurementError(ValueError):
    pass


# Decks

def deck_head(title, parents=(), supply=None, temp=None):
    """Title, corner and cells, with the supply parameter and temperature overridden where given."""
    lines = [spice.deck_head(title, parents).rstrip()]
    if supply is not None:
        lines.append(f".param vdd={supply:.4f}")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines) + "\n"


def control(saved, stop_ns, data, stop_when=None, step_ps=STEP_PS):
    lines = [spice.OP_OPTIONS, ".control", "set num_threads=1", "option klu", "set xtrtol=7", "set wr_singlescale",
             "set wr_vecnames", "save " + " ".join(saved)]
    if stop_when:
        lines.append(f"stop when {stop_when}")
    lines += [f"tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p", f"wrdata {data} " + " ".join(saved),
              ".endc", ".end"]
    return lines


# Open-loop oscillator with its code stepped

def guess_ns(setting):
    """A generous period, to size the transient; the run stops once the last code is done."""
    return 2 * (0.4 + (setting.fine + setting.eps) / 16 * 0.05 * 1.5 ** setting.band) + 0.5


def guesses_for(settings, guesses=None):
    return [guess_ns(setting) for setting in settings] if guesses is None else list(guesses)


def restarts(settings):
    return [False] + [new.band != old.band or abs(new.fine - old.fine) > RESTART_CODES
                      for old, new in zip(settings, settings[1:])]


def hold_ticks(settings, guesses=None, first_hold=None):
    """Start ticks to wait before a restart: long enough for an edge still in a line to leave it."""
    holds = [FIRST_HOLD if first_hold is None else first_hold]
    for guess in guesses_for(settings, guesses)[:-1]:
        holds.append(max(2, int(np.ceil(guess / 2 / TICK)) + 1))
    return holds


def stall_ticks(settings, guesses=None):
    return [max(8, int(np.ceil(STALL_GUESSES * guess / TICK))) for guess in guesses_for(settings, guesses)]


def code_cycles(settings, cycles=CYCLES_A_CODE, start_cycles=CYCLES_A_CODE):
    """Rising ckout edges that the sequencer counts for each setting."""
    restart = restarts(settings)
    counts = [max(cycles, start_cycles) if index == 0 or flag else cycles for index, flag in enumerate(restart)]

    # A code on the running ring gets its last rise from the cycle in which the next change lands, so the last
    # such code runs one cycle more instead.
    if len(settings) > 1 and not restart[-1]:
        counts[-1] += 1
    return counts


def sequencer(settings, cycles=CYCLES_A_CODE, guesses=None, start_cycles=CYCLES_A_CODE, first_hold=None):
    """Verilog that runs each setting for `cycles` rising ckout edges and toggles `mark` at every change.

    The ring starts from reset on the first setting. A change that restarts it holds rst_n low and sel_ref high,
    loads the code, lets rst_n go after hold_ticks ticks and gives one tick's high phase as the start edge. The
    other changes take effect on the running ring. A setting that starts the ring runs at least start_cycles
    cycles, since the first periods after a start run long. `done` rises once the last setting has run, or
    once the ring has stopped for stall_ticks ticks.
    """
    restart, holds = restarts(settings), hold_ticks(settings, guesses, first_hold)
    stalls = stall_ticks(settings, guesses)
    counts = code_cycles(settings, cycles, start_cycles)
    lines = ["`timescale 1ps/1fs", "", "module stepper (", "  input logic clk,", "  input logic tick,",
             *[f"  output logic {pin}," for pin in CODE_PINS],
             "  output logic rst_n,", "  output logic sel_ref,", "  output logic ckref,", "  output logic mark,",
             "  output logic done", ");", "",
             "  int rises = 0;", "  int ticks = 0;", "  int quiet = 0;", "  int index = 0;", "  logic hold = 1'b1;",
             "  logic arm = 1'b0;",
             "", "  assign ckref = tick & arm;", ""]
    lines += ["  task automatic put(input int which);", "    case (which)"]
    for index, setting in enumerate(settings):
        lines.append(f"      {index}: begin " + " ".join(f"{pin} = 1'b{bit};" for pin, bit in setting.bits.items()) + " end")
    lines += ["      default: ;", "    endcase", "  endtask", ""]
    lines += ["  function automatic int hold_of(input int which);", "    case (which)"]
    lines += [f"      {index}: return {hold};" for index, hold in enumerate(holds)]
    lines += ["      default: return 2;", "    endcase", "  endfunction", ""]
    lines += ["  function automatic int cycles_of(input int which);", "    case (which)"]
    lines += [f"      {index}: return {count};" for index, count in enumerate(counts)]
    lines += ["      default: return 1;", "    endcase", "  endfunction", ""]
    lines += ["  function automatic int stall_of(input int which);", "    case (which)"]
    lines += [f"      {index}: return {stall};" for index, stall in enumerate(stalls)]
    lines += ["      default: return 8;", "    endcase", "  endfunction", ""]
    lines += ["  function automatic bit restart_of(input int which);", "    case (which)"]
    lines += [f"      {index}: return 1'b1;" for index, flag in enumerate(restart) if flag]
    lines += ["      default: return 1'b0;", "    endcase", "  endfunction", ""]
    lines += ["  initial begin", "    put(0);", "    mark = 1'b0;", "    done = 1'b0;", "    rst_n = 1'b0;",
              "    sel_ref = 1'b1;", "  end", "",
              "  always @(posedge tick) begin", "    if (hold) begin", "      ticks = ticks + 1;",
              "      if (ticks == hold_of(index))", "        rst_n = 1'b1;",
              "      else if (ticks == hold_of(index) + 1)", "        arm = 1'b1;", "    end",
              "    else if (!done) begin", "      quiet = quiet + 1;", "      if (quiet >= stall_of(index))",
              "        done = 1'b1;", "    end", "  end", "",
              "  always @(negedge tick) begin", "    if (arm) begin", "      arm = 1'b0;", "      sel_ref = 1'b0;",
              "      hold = 1'b0;", "      ticks = 0;", "      rises = 0;", "      quiet = 0;", "    end", "  end", "",
              "  always @(posedge clk) begin", "    if (!hold && !done) begin", "      rises = rises + 1;",
              "      quiet = 0;",
              "      if (rises == cycles_of(index)) begin", f"        if (index == {len(settings) - 1})",
              "          done = 1'b1;", "        else begin", "          index = index + 1;", "          put(index);",
              "          mark = ~mark;", "          rises = 0;", "          if (restart_of(index)) begin",
              "            hold = 1'b1;", "            rst_n = 1'b0;", "            sel_ref = 1'b1;", "          end",
              "        end", "      end", "    end", "  end", "", "endmodule", ""]
    return "\n".join(lines)


def stepped_deck(settings, vvp, title, supply=None, temp=None, cycles=CYCLES_A_CODE, step_ps=STEP_PS,
                 guesses=None, start_cycles=CYCLES_A_CODE, first_hold=None):
    ticks = hold_ticks(settings, guesses, first_hold)
    holds = sum(hold for hold, flag in zip(ticks, restarts(settings)) if flag) + ticks[0]
    stop = 2 * (holds * TICK + (max(cycles, start_cycles) + 1) * sum(guesses_for(settings, guesses)))
    lines = [deck_head(title, ["dline", "osc"], supply, temp).rstrip(), *supplies(), "vss vss 0 0"]
    lines += driven("ld", "dc {vdd}")

    # Code sequencer, clocked by the output clock so that the oscillator's own nodes carry no bridge load, and
    # by a bench tick while the ring is stopped. mark and done feed no block, so they skip the kit buffers,
    # whose outputs jump at the start. The sequencer's delay is kept above the time step, as in the loop runs.
    tick = f"pulse(0 {{vdd}} {TICK_FIRST}n 30p 30p {TICK_HIGH}n {TICK}n)"
    pins = [f"d_{pin}" for pin in CODE_PINS] + ["rst_n", "sel_ref", "ckref"]
    lines += [f"vtick tick 0 {tick}", cosim.BRIDGES.rstrip(),
              f".model stepper d_cosim simulation=\"ivlng\" delay={2 * step_ps}p {cosim.sim_args(vvp)}"]
    lines += cosim.to_logic(["ckout", "tick"])
    lines.append(f"astep [ckout_d tick_d] [{' '.join(f'{name}_d' for name in pins)} mark_d done_d] stepper")
    lines += cosim.to_analog(pins, strong=("ckref",))
    lines.append("aflags [mark_d done_d] [mark done] to_analog")

    lines += ["xosc ckref sel_ref rst_n ld " + " ".join(f"d_{pin}" for pin in CODE_PINS) + " a b j ckout vdd vss osc",
              "xload ckout vss cap_cmim w=8.1u l=8.1u"]
    saved = ["ckref", "a", "b", "j", "ckout", "xosc.s", "xosc.bg", "mark", "done"]
    lines += control(saved, stop, "osc.data", f"v(done) > {DONE_STOP_V}", step_ps)
    return "\n".join(lines) + "\n"


@dataclass
class Cycle:
    """One code's kept cycles: mean period and the delays that make it up, in seconds."""

    setting: Setting
    period: float
    spread: float
    line1: float
    line2: float
    gate: float
    reset: float
    set_path: float
    high_fraction: float


def segment_rises(rises, changes, kept=KEPT, restart=None, count=None):
    """The last kept + 1 rising edges of each code, a list with one array a code, for the first `count` codes
    (all of them by default).

    A code put out at changes[k] runs from the first rise after that instant. The cycle in which the next
    change lands still runs this code, so the rise that ends it belongs here too, unless that change restarts
    the ring. Every code must have run at least kept + 1 whole cycles, the first of which is dropped, because
    the line registers may load the new code one cycle late.
    """
    rises = np.asarray(rises, dtype=float)
    changes = np.asarray(changes, dtype=float)
    restart = [False] * (changes.size + 1) if restart is None else list(restart)
    if rises.ndim != 1 or rises.size < 2 or np.any(np.diff(rises) <= 0):
        raise MeasurementError("rising edges missing or out of order")
    if changes.size and np.any(np.diff(changes) <= 0):
        raise MeasurementError("code changes out of order")
    if len(restart) != changes.size + 1:
        raise MeasurementError(f"{changes.size} code changes for {len(restart)} settings")
    starts = np.concatenate(([rises[0] - 1.0], changes))
    count = starts.size if count is None else count
    if not 0 < count <= starts.size:
        raise MeasurementError(f"{count} codes asked of a run with {starts.size}")
    found = []
    for index, start in enumerate(starts[:count]):
        first = np.searchsorted(rises, start, side="right")
        if index + 1 < starts.size:
            last = np.searchsorted(rises, starts[index + 1], side="right") - int(restart[index + 1])
        else:
            last = rises.size - 1
        segment = rises[first:last + 1]
        if segment.size < kept + 2:
            raise MeasurementError(f"code {index} ran {max(segment.size - 1, 0)} cycles, not {kept + 1}")
        found.append(segment[-(kept + 1):])
    return found


def code_changes(data, vdd):
    changes = []
    for kind in ("rise", "fall"):
        try:
            changes += list(edges(data["time"], data["mark"], vdd / 2, kind, hysteresis=0.1 * vdd))
        except ValueError:
            pass
    return np.sort(changes)


def stepped_cycles(data, settings, vdd, agreement=AGREEMENT * STEP_PS * 1e-12, kept=KEPT, count=None):
    """Period and delays of every setting of a stepped oscillator run, or of its first `count` settings when
    the run stopped early."""
    half, time = vdd / 2, data["time"]

    def at(node, edge="rise"):
        try:
            return edges(time, data[node], half, edge, hysteresis=0.1 * vdd)
        except ValueError:
            raise MeasurementError(f"no {edge} on {node}") from None

    rises_a, falls_a = at("a"), at("a", "fall")
    rises_b, rises_j, rises_bg = at("b"), at("j"), at("xosc.bg")
    changes = code_changes(data, vdd)
    if count is None and changes.size != len(settings) - 1:
        raise MeasurementError(f"{changes.size} code changes seen where {len(settings) - 1} were put out")
    if count is not None and not count - 1 <= changes.size <= len(settings) - 1:
        raise MeasurementError(f"{changes.size} code changes seen for {count} finished codes")
    restart = restarts(settings)[:changes.size + 1]

    found = []
    for setting, kept in zip(settings, segment_rises(rises_a, changes, kept, restart, count)):
        periods = np.diff(kept)
        if periods.max() - periods.min() > agreement:
            raise MeasurementError(f"band {setting.band} code {setting.fine}: kept periods "
                                   f"{', '.join(f'{p * 1e12:.2f}' for p in periods)} ps disagree")
        line1, line2, gate, reset, set_path, high = [], [], [], [], [], []
        for start, stop in zip(kept[:-1], kept[1:]):
            b = _after(rises_b, start, stop, "b")
            bg = _after(rises_bg, b, stop, "bg")
            j = _after(rises_j, bg, stop, "j")
            fall = _after(falls_a, b, stop, "a falling")
            line1.append(b - start)
            gate.append(bg - b)
            line2.append(j - bg)
            reset.append(fall - b)
            set_path.append(stop - j)
            high.append((fall - start) / (stop - start))
        found.append(Cycle(setting, float(periods.mean()), float(np.ptp(periods)), *map(_mean, (
            line1, line2, gate, reset, set_path, high))))
    return found


def reference_path(data, vdd):
    """Delays from the starting reference edge to s and to a, and from the next j edge to s and to a."""
    half, time = vdd / 2, data["time"]
    try:
        ref = edges(time, data["ckref"], half, "rise", hysteresis=0.1 * vdd)[0]
        rises_s = edges(time, data["xosc.s"], half, "rise", hysteresis=0.1 * vdd)
        rises_a = edges(time, data["a"], half, "rise", hysteresis=0.1 * vdd)
        rises_j = edges(time, data["j"], half, "rise", hysteresis=0.1 * vdd)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    s_ref = _after(rises_s, ref, ref + 2e-9, "s")
    a_ref = _after(rises_a, ref, ref + 2e-9, "a")
    j = _after(rises_j, a_ref, a_ref + 20e-9, "j")
    s_j = _after(rises_s, j, j + 2e-9, "s")
    a_j = _after(rises_a, j, j + 2e-9, "a")
    return {"ref_to_s": s_ref - ref, "ref_to_a": a_ref - ref, "j_to_s": s_j - j, "j_to_a": a_j - j}


def _after(times, start, stop, what):
    inside = times[(times > start) & (times < stop)]
    if not inside.size:
        raise MeasurementError(f"no {what} edge between {start * 1e9:.4f} and {stop * 1e9:.4f} ns")
    return float(inside[0])


def _mean(values):
    return float(np.mean(values))


# Running

_compile_lock = threading.Lock()


def compile_stepper(name, settings, cycles=CYCLES_A_CODE, guesses=None, start_cycles=CYCLES_A_CODE, first_hold=None):
    source = spice.folder() / f"{name}_stepper.sv"
    source.write_text(sequencer(settings, cycles, guesses, start_cycles, first_hold))
    with _compile_lock:
        vvp = cosim.compile_top("stepper", [str(source)])
        target = vvp.with_name(f"{name.lower()}_stepper.vvp")
        vvp.replace(target)
    return target


def finished_codes(data, settings, vdd, cycles=CYCLES_A_CODE, start_cycles=CYCLES_A_CODE):
    """How many settings of a stepped run, from the first, ran to the end.

    Every change of `mark` closes a code. The last code is closed by `done`, unless done came from the stall
    timer, which leaves that code with fewer rises of a than the sequencer counts.
    """
    try:
        rises = edges(data["time"], data["a"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    except ValueError:
        rises = np.array([])
    changes = code_changes(data, vdd)
    if changes.size > len(settings) - 1:
        raise MeasurementError(f"{changes.size} code changes seen where {len(settings) - 1} were put out")
    closed = changes.size
    start = changes[-1] if changes.size else -1.0
    if closed == len(settings) - 1 and data["done"][-1] > DONE_STOP_V:
        finish = data["time"][np.argmax(data["done"] > DONE_STOP_V)]
        if np.count_nonzero((rises > start) & (rises <= finish)) >= code_cycles(settings, cycles, start_cycles)[-1]:
            return len(settings)
    return closed


def rerun_guesses(data, settings, vdd, later):
    """Guessed periods (ns) for the settings `later`, scaled up by twice the most that a period of this run
    exceeded its own guess. The guess is about 2 T + 0.5 ns at tt.

    The factor of two is for the holds. The last period seen before a ring stops is often a short, mixed one
    (3.76 ns where the code runs 6.67 ns, ss, broken row decode), and a hold sized from it let the old pulse
    disturb the next start.
    """
    try:
        rises = edges(data["time"], data["a"], vdd / 2, "rise", hysteresis=0.1 * vdd)
    except ValueError:
        rises = np.array([])
    bounds = np.concatenate(([-1.0], code_changes(data, vdd), [np.inf]))
    scale = 1.0
    for setting, start, stop in zip(settings, bounds[:-1], bounds[1:]):
        periods = np.diff(rises[(rises > start) & (rises <= stop)]) * 1e9
        if periods.size:
            scale = max(scale, (2 * periods.max() + 0.5) / guess_ns(setting))
    return [2 * scale * guess_ns(setting) for setting in later]


def run_stepped(name, settings, supply=None, temp=None, cycles=CYCLES_A_CODE, step_ps=STEP_PS, kept=KEPT,
                start_cycles=CYCLES_A_CODE, first_hold=None):
    """Run one stepped oscillator deck and return its cycles and the reference path delays.

    Codes that a run leaves unmeasured, because it reached its stop time or the ring stopped, are run again in
    a deck of their own, at most RERUNS times, with guesses sized from the periods measured so far. The first
    start waits first_hold ticks where given, else FIRST_HOLD.
    """
    vdd = spice.corner()["vdd"] if supply is None else supply
    if first_hold is None:
        first_hold = FIRST_HOLD
    agreement = AGREEMENT * step_ps * 1e-12
    found, reference, remaining, guesses = [], None, list(settings), None
    for attempt in range(RERUNS + 1):
        label = name if attempt == 0 else f"{name}_rerun{attempt}"
        where = spice.folder() / label
        where.mkdir(exist_ok=True)
        vvp = compile_stepper(label, remaining, cycles, guesses, start_cycles, first_hold=first_hold)
        local = where / vvp.name
        vvp.replace(local)
        title = f"{label}: open-loop oscillator, code stepped every {cycles} cycles"
        deck = stepped_deck(remaining, local, title, supply, temp, cycles, step_ps, guesses, start_cycles, first_hold)
        spice.run(label, deck, where)
        data = waves.read_wrdata(where / "osc.data", ["ckref", "a", "b", "j", "xosc.s", "xosc.bg", "mark", "done"])

        count = finished_codes(data, remaining, vdd, cycles, start_cycles)
        if count:
            found += stepped_cycles(data, remaining, vdd, agreement, kept, count)
            if reference is None:
                reference = reference_path(data, vdd)
        if count == len(remaining):
            return found, reference
        if attempt == RERUNS:
            break
        guesses = rerun_guesses(data, remaining, vdd, remaining[count:])
        remaining = remaining[count:]
        print(f"note: {label} ended before band {remaining[0].band} code {remaining[0].fine} was done, so "
              f"{len(remaining)} codes go to a rerun with guesses up to {max(guesses):.2f} ns")
    raise MeasurementError(f"{name}: {len(remaining) - count} codes still unmeasured after {RERUNS} reruns")


def in_parallel(jobs):
    """Call every job (a function of no arguments), at most RUNS_AT_ONCE at a time, and return their results."""
    with ThreadPoolExecutor(max_workers=RUNS_AT_ONCE) as pool:
        futures = [pool.submit(job) for job in jobs]
        return [future.result() for future in futures]


# Interpolator steps, in the oscillator: weights of one tap, the last through eps onto the next tap

TAP_WEIGHTS = (0, 4, 8, 12, 16)


def tap_settings(band, selg, weights=TAP_WEIGHTS):
    """Codes 16 selg + w for every weight w below 16, and w = 16 as code 16 selg + 15 with eps, which puts every
    unit on the next tap."""
    if not 0 <= selg <= SELG_MAX:
        raise ValueError(f"selg {selg} out of range")
    if list(weights) != sorted(set(weights)) or weights[0] != 0 or weights[-1] != SELN_STEPS:
        raise ValueError(f"weights {weights} must rise from 0 to {SELN_STEPS}")
    return [Setting(band, SELN_STEPS * selg + weight) for weight in weights[:-1]] + \
        [Setting(band, SELN_STEPS * selg + SELN_STEPS - 1, 1)]


def step_profile(cycles, weights=TAP_WEIGHTS):
    """Period against the interpolator weight w = 0 to 16 over one tap, scaled to run from 0 to 16, at every
    weight, straight between the measured ones.

    `cycles` are the tap's settings in the order of tap_settings.
    """
    if len(cycles) != len(weights):
        raise MeasurementError(f"{len(cycles)} settings where the tap was measured at {len(weights)} weights")
    expected = tap_settings(cycles[0].setting.band, cycles[0].setting.fine // SELN_STEPS, weights)
    if [cycle.setting for cycle in cycles] != expected:
        raise MeasurementError("the settings are not the measured weights of one tap in order")
    periods = np.array([cycle.period for cycle in cycles])
    span = periods[-1] - periods[0]
    if not span > 0:
        raise MeasurementError(f"the period across the tap does not grow ({span * 1e12:.2f} ps)")
    measured = SELN_STEPS * (periods - periods[0]) / span
    return np.interp(np.arange(SELN_STEPS + 1), weights, measured)


# bbpd offset: the mth J edge moved across the reference edge at 10 ns

BBPD_SOURCES = """\
vref ckref_src 0 pulse(0 {{vdd}} 10n 40p 40p 9.96n 20n)
vrst rst_src 0 pwl(0 0 2n 0 2.04n {{vdd}})
vj j_src 0 pwl(0 0 5995p 0 6035p {{vdd}} 6995p {{vdd}} 7035p 0 7995p 0 8035p {{vdd}} 8995p {{vdd}} 9035p 0
+ {j_rise:.4f}p 0 {j_top:.4f}p {{vdd}})
va a_src 0 pwl(0 0 6055p 0 6095p {{vdd}} 7055p {{vdd}} 7095p 0 8055p 0 8095p {{vdd}} 9055p {{vdd}} 9095p 0
+ 10060p 0 10100p {{vdd}})
vsel sel_ref_src 0 pwl(0 0 8095p 0 8135p {{vdd}} 10200p {{vdd}} 10240p 0)
vclr clr_src 0 0
"""
BBPD_EDGE_PS = 10000.0
BBPD_SAMPLE_NS = 11.1


def bbpd_deck(skew, title="bbpd: the mth J edge against the reference edge"):
    """skew moves the third J edge from the reference edge at 10 ns (positive: J later)."""
    j_rise = BBPD_EDGE_PS + skew * 1e12
    lines = [deck_head(title).rstrip(), "vdd vdd 0 {vdd}", "vss vss 0 0",
             BBPD_SOURCES.format(j_rise=j_rise, j_top=j_rise + 40).rstrip(),
             "xbref ckref ckref_src vdd 0 sg13g2_buf_2", "xbj j j_src vdd 0 sg13g2_buf_2",
             "xba a a_src vdd 0 sg13g2_buf_1", "xbsel sel_ref sel_ref_src vdd 0 sg13g2_buf_1",
             "xbclr clr clr_src vdd 0 sg13g2_buf_1", "xbrst rst_n rst_src vdd 0 sg13g2_buf_1",
             "xwref ckref 0 cparasitic c={kwire*8f}", "xwj j 0 cparasitic c={kwire*8f}",
             "xwa a 0 cparasitic c={kwire*8f}",
             "xdut ckref j a sel_ref clr rst_n early overrun clk_ctl vdd 0 bbpd",
             "xlearly early_in early vdd 0 sg13g2_buf_1", "xloverrun overrun_in overrun vdd 0 sg13g2_buf_1",
             "xlclk clk_ctl_in clk_ctl vdd 0 sg13g2_buf_1"]
    lines += control(["ckref", "j", "early"], BBPD_SAMPLE_NS + 0.1, "bbpd.data")
    return "\n".join(lines) + "\n"


def bbpd_reading(data, vdd):
    """The decision captured for the third J edge (True: early) and the pin skew J minus reference (s)."""
    half, time = vdd / 2, data["time"]
    try:
        ref = edges(time, data["ckref"], half, "rise", hysteresis=0.1 * vdd)
        rises_j = edges(time, data["j"], half, "rise", hysteresis=0.1 * vdd)
    except ValueError as error:
        raise MeasurementError(str(error)) from None
    if ref.size != 1 or rises_j.size != 3:
        raise MeasurementError(f"{ref.size} reference and {rises_j.size} J edges, not 1 and 3")
    sample = BBPD_SAMPLE_NS * 1e-9
    if time[-1] < sample:
        raise MeasurementError("the run ended before the decision was sampled")
    early = float(np.interp(sample, time, data["early"])) > half
    return early, float(rises_j[2] - ref[0])


def bisect_offset(read, low=-40e-12, high=40e-12, steps=8):
    """Offset of a decision: the J-minus-reference skew at which the decision turns from early to late.

    read(skew) runs the comparator with the J edge moved by skew and returns (early, pin skew). J well before
    the reference must read early and well after it late. The returned offset follows the model's sign:
    positive when J is seen later than it arrives, so that it reads late while still leading.
    """
    early_low, skew_low = read(low)
    early_high, skew_high = read(high)
    if not early_low or early_high:
        raise MeasurementError(f"the decision does not turn between {low * 1e12:.1f} and {high * 1e12:.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        early, skew = read(middle)
        if early:
            low, skew_low = middle, skew
        else:
            high, skew_high = middle, skew
    return -(skew_low + skew_high) / 2


def run_bbpd_offset(name="bbpd"):
    where = spice.folder() / name
    where.mkdir(exist_ok=True)
    vdd = spice.corner()["vdd"]
    count = iter(range(100))

    def read(skew):
        run = f"{name}_{next(count)}"
        spice.run(run, bbpd_deck(skew), where)
        data = waves.read_wrdata(where / "bbpd.data", ["ckref", "j", "early"])
        return bbpd_reading(data, vdd)

    return bisect_offset(read)
