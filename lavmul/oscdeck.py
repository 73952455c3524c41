"""Decks for the open-loop oscillator: refmux held on J after one reference edge starts it."""

from dataclasses import dataclass

import numpy as np

from . import spice, waves
from .code import Code
from .measure import duty_cycle as measure_duty, edges

CODE_PINS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0", "eps"]

# start sequence, ns. The supplies ramp up from zero, because the DC operating point of the whole
# oscillator with its latches does not converge. Reset is held while ibias settles (to 0.85 V at ss by 10 ns).
SUPPLY_RAMP = 0.1
RESET_END = 10.0
START_EDGE = 10.2
SELECT_LOOP = 10.6


@dataclass
class Setting:
    band: int
    fine: int
    eps: int = 0

    @property
    def bits(self):
        code = Code(band=self.band, selg=self.fine // 16, seln=self.fine % 16, n=0)
        word = [(code.band >> 1) & 1, code.band & 1, *[(code.selg >> bit) & 1 for bit in range(4, -1, -1)],
                *[(code.seln >> bit) & 1 for bit in range(3, -1, -1)], self.eps]
        return dict(zip(CODE_PINS, word))


def supplies():
    ramp = f"pwl(0 0 {SUPPLY_RAMP}n {{vdd}})"
    return [f"vdd vdd 0 {ramp}", f"vddb vddb 0 {ramp}"]


def driven(name, level_volts_expression, buffer="sg13g2_buf_1"):
    """A bench source through a kit buffer, on the bench supply."""
    return [f"v{name}_src {name}_src 0 {level_volts_expression}", f"x{name}_buf {name} {name}_src vddb 0 {buffer}"]


def oscillator(setting, stop_ns, title="open-loop oscillator", step_ps=10):
    """The deck text. Nodes a, j and ckout are written to osc.data."""
    lines = [spice.deck_head(title, ["dline", "osc"]).rstrip()]
    lines += supplies()

    # start sequence
    lines += driven("rst_n", f"pwl(0 0 {RESET_END}n 0 {RESET_END + 0.03}n {{vdd}})")
    lines += driven("ckref", f"pwl(0 0 {START_EDGE}n 0 {START_EDGE + 0.03}n {{vdd}})", "sg13g2_buf_4")
    lines += driven("sel_ref", f"pwl(0 {{vdd}} {SELECT_LOOP}n {{vdd}} {SELECT_LOOP + 0.03}n 0)")
    lines += driven("ld", "dc {vdd}")

    # code
    for pin, bit in setting.bits.items():
        lines += driven(f"d_{pin}", "dc {vdd}" if bit else "dc 0")

    lines += ["xosc ckref sel_ref rst_n ld " + " ".join(f"d_{pin}" for pin in CODE_PINS) + " a b j ckout vdd vss osc",
              "vss vss 0 0",
              "xload ckout vss cap_cmim w=8.1u l=8.1u"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save ckref a j ckout",
              f"tran {step_ps}p {stop_ns:.3f}n uic", "wrdata osc.data ckref a j ckout", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def guess_period_ns(setting):
    """A generous first guess, to size the transient; the run is lengthened when it holds too few cycles."""
    return 2 * (0.35 + setting.fine / 16 * 0.05 * 1.5 ** setting.band) + 0.4


def measure(setting, name, cycles=3, settle=2, tries=3, step_ps=10):
    """Run the oscillator until `settle` + `cycles` output periods are seen and return its edges after settling.

    The first cycles run on whatever the code registers held at power-up, so they are dropped.
    """
    stop = SELECT_LOOP + (settle + cycles + 1.5) * guess_period_ns(setting)
    for _ in range(tries):
        spice.run(name, oscillator(setting, stop, f"{name}: band {setting.band}, code {setting.fine}", step_ps))
        data = waves.read_wrdata(spice.folder() / "osc.data", ["ckref", "a", "j", "ckout"])
        vdd = spice.corner()["vdd"]
        rises = measure_edges(data, "ckout", vdd, "rise")
        if rises.size >= settle + cycles + 1:
            falls = measure_edges(data, "ckout", vdd, "fall")
            kept = rises[settle:settle + cycles + 1]
            return Edges(kept, falls[(falls > kept[0]) & (falls < kept[-1])], data, vdd, settle)
        stop *= 2
    raise spice.SimulationError(f"{name}: the oscillator gave {rises.size} rising edges by {stop / 2:.3g} ns")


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

    @property
    def j_to_a(self):
        """Mean delay from a rising edge of j to the rising edge of a that it sets, after settling."""
        rises_a = measure_edges(self.data, "a", self.vdd, "rise")
        rises_j = measure_edges(self.data, "j", self.vdd, "rise")
        pairs = [a - rises_j[rises_j < a][-1] for a in rises_a[self.settle + 1:] if (rises_j < a).any()]
        if not pairs:
            raise spice.SimulationError("no j edge followed by an a edge after settling")
        return float(np.mean(pairs))


def measure_edges(data, node, vdd, edge):
    try:
        return edges(data["time"], data[node], vdd / 2, edge, hysteresis=0.1 * vdd)
    except ValueError:
        return np.array([])
