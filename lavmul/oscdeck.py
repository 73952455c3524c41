"""Decks for the open-loop oscillator: refmux held on J after one reference edge starts it."""

from dataclasses import dataclass

import numpy as np

from . import spice, waves
from .code import Code
from .measure import duty_cycle as measure_duty, edges

NODES = ["ckref", "a", "b", "j", "ckout"]

CODE_PINS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0", "eps"]

# the decoder's inputs, and the select lines that a line's register takes and hands to the next line
DECODER_INPUTS = ["selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0"]
DECODED_PINS = ["row0", "row1", "row2", "row3", "col0", "col1", "col2", "col3", "par", "z3", "z2", "z1", "z0"]
SELECT_PINS = ["band1", "band0", *DECODED_PINS, "eps"]

# start sequence, ns. The supplies are up from the start and every transient starts from the DC operating point
# with reset held, so ibias starts settled. In a duty deck at tt (design run, schematic) vbn started at 0.9179 V,
# where a supply ramp and a 12 ns hold had left it at 0.9013 V and 28 ns at 0.9180 V. Reset is let go 2 ns in,
# once the bench buffers have settled. Only the start-up benches start from zero supply.
# The start edge is a short pulse and refmux turns to j before it ends, because at ff the first j edge comes
# 0.55 ns after the start edge, before a slow switch-over would have let go of a held-high reference.
RESET_HOLD = 2.0


def start_times(hold=RESET_HOLD):
    """End of reset, rise and fall of the start edge, and the turn of refmux to j (ns) for a reset of `hold` ns."""
    return hold, hold + 0.2, hold + 0.35, hold + 0.3


RESET_END, START_EDGE, START_END, SELECT_LOOP = start_times()


@dataclass(frozen=True)
class Setting:
    band: int
    fine: int
    eps: int = 0

    @property
    def bits(self):
        if self.eps not in (0, 1):
            raise ValueError(f"eps = {self.eps} is not a bit")
        code = Code(band=self.band, selg=self.fine // 16, seln=self.fine % 16, n=0)
        word = [(code.band >> 1) & 1, code.band & 1, *[(code.selg >> bit) & 1 for bit in range(4, -1, -1)],
                *[(code.seln >> bit) & 1 for bit in range(3, -1, -1)], self.eps]
        return dict(zip(CODE_PINS, word))


def decoded(setting):
    """Levels of the select lines at a setting: one-hot row (selg4, selg3) and column (selg2, selg1), the parity
    selg0, and z = seln xor selg0."""
    bits = setting.bits
    row, column = 2 * bits["selg4"] + bits["selg3"], 2 * bits["selg2"] + bits["selg1"]
    levels = {"band1": bits["band1"], "band0": bits["band0"]}
    levels.update({f"row{k}": int(k == row) for k in range(4)})
    levels.update({f"col{k}": int(k == column) for k in range(4)})
    levels["par"] = bits["selg0"]
    levels.update({f"z{k}": bits[f"seln{k}"] ^ bits["selg0"] for k in range(3, -1, -1)})
    levels["eps"] = bits["eps"]
    return {pin: levels[pin] for pin in SELECT_PINS}


def decoded_line(line_in, line_out, outputs, name="xline"):
    """A decoder on the binary code pins d_* and one delay line behind it, loading in its window while ld is
    high or rst_n low. The line's register outputs go on `outputs`, one node a select pin."""
    return ["xdec " + " ".join(f"d_{pin}" for pin in DECODER_INPUTS) + " "
            + " ".join(f"e_{pin}" for pin in DECODED_PINS) + " vdd vss codedec",
            f"{name} {line_in} ld rst_n d_band1 d_band0 " + " ".join(f"e_{pin}" for pin in DECODED_PINS) + " d_eps vbp vbn "
            + f"{line_out} " + " ".join(outputs) + " vdd vss dline"]


def supplies():
    return ["vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}"]


def driven(name, level_volts_expression, buffer="sg13g2_buf_1"):
    """A bench source through a kit buffer, on the bench supply."""
    return [f"v{name}_src {name}_src 0 {level_volts_expression}", f"x{name}_buf {name} {name}_src vddb 0 {buffer}"]


def oscillator(setting, stop_ns, title="open-loop oscillator", step_ps=10, hold=RESET_END):
    """The deck text for one code, or for a list of (start_ns, Setting) that switches the code input at each
    start time, with reset held for `hold` ns. Nodes ckref, a, b, j and ckout are written to osc.data."""
    schedule = setting if isinstance(setting, list) else [(0.0, setting)]
    lines = [spice.deck_head(title, ["dline", "osc"]).rstrip()]
    lines += supplies()

    # start sequence
    reset_end, start_edge, start_end, select_loop = start_times(hold)
    lines += driven("rst_n", f"pwl(0 0 {reset_end}n 0 {reset_end + 0.03}n {{vdd}})")
    lines += driven("ckref", f"pwl(0 0 {start_edge}n 0 {start_edge + 0.03}n {{vdd}} {start_end}n {{vdd}} "
                             f"{start_end + 0.03}n 0)", "sg13g2_buf_4")
    lines += driven("sel_ref", f"pwl(0 {{vdd}} {select_loop}n {{vdd}} {select_loop + 0.03}n 0)")
    lines += driven("ld", "dc {vdd}")

    # code
    for pin in CODE_PINS:
        levels = [(start, step.bits[pin]) for start, step in schedule]
        lines += driven(f"d_{pin}", code_source(levels))

    lines += ["xosc ckref sel_ref rst_n ld " + " ".join(f"d_{pin}" for pin in CODE_PINS) + " a b j ckout vdd vss osc",
              "vss vss 0 0",
              "xload ckout vss cap_cmim w=8.1u l=8.1u"]
    lines += [".option klu", spice.OP_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save ckref a b j ckout", f"tran {step_ps}p {stop_ns:.3f}n", "wrdata osc.data ckref a b j ckout",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def code_source(levels):
    """A PWL bench source for one code bit: (start_ns, bit) pairs, 30 ps edges."""
    level = "{vdd}" if levels[0][1] else "0"
    points = [f"0 {level}"]
    for start, bit in levels[1:]:
        new = "{vdd}" if bit else "0"
        if new != level:
            points += [f"{start:.3f}n {level}", f"{start + 0.03:.3f}n {new}"]
            level = new
    return f"pwl({' '.join(points)})" if len(points) > 1 else f"dc {level}"


def guess_period_ns(setting):
    """A generous guess (about 1.5 times tt), to size the transient; a run that holds too few cycles is
    lengthened."""
    return 1.5 * (0.95 + setting.fine * 0.0037 * 1.42 ** setting.band)


# The guess is sized for ss. At tt and ff the ring runs about 1.4 and 1.9 times as fast (tuning bench, f_code10
# and f_code90 of the three corners), so a run of one code there is cut to these shares of it, leaving 15 % or
# more to spare. A run that still holds too few cycles is lengthened. A run of several codes keeps the whole
# guess, because its code changes must stay at the instants of the cycle that they were checked at.
SIZING = {"ss": 1.0, "tt": 0.8, "ff": 0.6}


def sizing():
    """Share of the guessed period that sizes a one-code transient at this corner's process."""
    return SIZING.get(spice.corner()["process"], 1.0)


def segments(settings, cycles, settle, scale=1.0, hold=RESET_END):
    """Start time of each setting and the stop time, in ns.

    A new code acts only after the cycle in progress, so every segment after the first also holds one period
    of the code before it. The guess is only a few percent above the period at ss.
    """
    starts, time, previous = [], start_times(hold)[3], None
    for setting in settings:
        starts.append(time)
        time += scale * (settle + cycles + 1.5) * guess_period_ns(setting)
        if previous is not None:
            time += scale * guess_period_ns(previous)
        previous = setting
    return starts, time


def sweep(settings, name, cycles=3, settle=2, tries=3, step_ps=10, hold=RESET_END):
    """Run the oscillator once through several codes and return the edges of each after settling.

    Each code holds for `settle` + `cycles` periods and a margin. The lines take a new code in their next idle
    window, so the first `settle` output cycles after a change are dropped; for the first code they also hold
    the power-up state of the latches.
    """
    scale = sizing() if len(settings) == 1 else 1.0
    for _ in range(tries):
        starts, stop = segments(settings, cycles, settle, scale, hold)
        schedule = list(zip(starts, settings))
        title = f"{name}: " + ", ".join(f"band {s.band} code {s.fine}" for s in settings)
        spice.run(name, oscillator(schedule, stop, title, step_ps, hold))
        data = waves.read_wrdata(spice.folder() / "osc.data", NODES)
        vdd = spice.corner()["vdd"]
        rises = measure_edges(data, "ckout", vdd, "rise")
        falls = measure_edges(data, "ckout", vdd, "fall")
        found = []
        for start, end in zip(starts, starts[1:] + [stop]):
            inside = rises[(rises > start * 1e-9) & (rises < end * 1e-9)]
            if inside.size < settle + cycles + 1:
                break
            kept = inside[settle:settle + cycles + 1]
            found.append(Edges(kept, falls[(falls > kept[0]) & (falls < kept[-1])], data, vdd, settle))
        if len(found) == len(settings):
            return found
        scale *= 2
    raise spice.SimulationError(f"{name}: {len(found)} of {len(settings)} codes gave {settle + cycles + 1} "
                                f"rising edges")


def measure(setting, name, cycles=3, settle=2, tries=3, step_ps=10, hold=RESET_END):
    """Run the oscillator on one code and return its edges after settling."""
    return sweep([setting], name, cycles, settle, tries, step_ps, hold)[0]


@dataclass
class Edges:
    rises: object
    falls: object
    data: dict
    vdd: float
    settle: int

    @property
    def period(self):
        return float(np.mean(np.diff(self.rises)))

    @property
    def duty(self):
        return measure_duty(self.rises, self.falls)

    @property
    def reference_to_a(self):
        """Delay from the starting reference edge to the first rising edge of a."""
        start = measure_edges(self.data, "ckref", self.vdd, "rise")[0]
        first = measure_edges(self.data, "a", self.vdd, "rise")
        return float(first[first > start][0] - start)

    def window(self, node, edge):
        times = measure_edges(self.data, node, self.vdd, edge)
        return times[(times >= self.rises[0]) & (times <= self.rises[-1])]

    @property
    def pulses(self):
        """Widths of the line outputs b (line 1) and j (line 2) after settling."""
        return np.concatenate([pulse_widths(self.window(node, "rise"), self.window(node, "fall"))
                               for node in ("b", "j")])

    @property
    def idle(self):
        """Shortest time from an output pulse's end to the line's next input edge, over both lines (line 2's
        input bg follows b by the gate delay, so b stands in for it)."""
        first = idle_times(self.window("b", "fall"), measure_edges(self.data, "a", self.vdd, "rise"))
        second = idle_times(self.window("j", "fall"), measure_edges(self.data, "b", self.vdd, "rise"))
        return float(min(first.min(), second.min()))

    @property
    def j_to_a(self):
        """Mean delay from a rising edge of j to the rising edge of a that it sets, after settling."""
        rises_a = measure_edges(self.data, "a", self.vdd, "rise")
        rises_j = measure_edges(self.data, "j", self.vdd, "rise")
        pairs = [a - rises_j[rises_j < a][-1] for a in rises_a[self.settle + 1:] if (rises_j < a).any()]
        if not pairs:
            raise spice.SimulationError("no j edge followed by an a edge after settling")
        return float(np.mean(pairs))


def idle_times(output_falls, input_rises):
    """Time from the end of each output pulse to the next rising edge into the same line.

    A line whose selected tap is still high when its input rises again fires at once, so every one of these
    must stay positive with room to spare. Falls with no later input edge are left out.
    """
    output_falls = np.asarray(output_falls, dtype=float)
    input_rises = np.asarray(input_rises, dtype=float)
    if output_falls.ndim != 1 or input_rises.ndim != 1 or input_rises.size == 0:
        raise ValueError("idle times need output falls and input rises")
    after = np.searchsorted(input_rises, output_falls, side="right")
    known = after < input_rises.size
    if not known.any():
        raise ValueError("no input edge follows an output pulse")
    return input_rises[after[known]] - output_falls[known]


def pulse_widths(rises, falls):
    """High time of each pulse that starts at one of `rises` and ends before the next."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    widths = []
    for k, rise in enumerate(rises):
        end = rises[k + 1] if k + 1 < rises.size else np.inf
        inside = falls[(falls > rise) & (falls < end)]
        if inside.size:
            widths.append(inside[0] - rise)
    if not widths:
        raise ValueError("no complete pulse")
    return np.array(widths)


def measure_edges(data, node, vdd, edge):
    try:
        return edges(data["time"], data[node], vdd / 2, edge, hysteresis=0.1 * vdd)
    except ValueError:
        return np.array([])
