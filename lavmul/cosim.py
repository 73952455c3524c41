"""The whole core on transistors with the controller's RTL in d_cosim."""

import re
import subprocess
from pathlib import Path

import numpy as np

from . import spice
from .oscdeck import SELECT_PINS, Setting, decoded

CODE_BITS = ["band1", "band0", "selg4", "selg3", "selg2", "selg1", "selg0", "seln3", "seln2", "seln1", "seln0",
             "n3", "n2", "n1", "n0"]
CONTROL_OUTPUTS = [*CODE_BITS, "eps12", "msel1", "msel0", "osc_rst_n", "div_preset_n", "lock", "cal_error"]
CONTROL_INPUTS = ["clk_ctl", "early", "overrun", "no_ref"]

# d_cosim's delay must exceed the largest time step, or an output that lands on a step's end can stop the run
# with a time step too small.
BRIDGES = """\
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
"""

KIT_DEVICES = {"sg13_lv_nmos": "transistors", "sg13_lv_pmos": "transistors", "rppd": "resistors",
               "rhigh": "resistors", "rsil": "resistors", "cap_cmim": "capacitors", "cparasitic": "wires"}


# Icarus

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


def to_logic(names, supply="vddb"):
    """adc bridges, each input taken through a kit buffer first."""
    lines = [f"xbin_{name} {name}_in {name} {supply} 0 sg13g2_buf_1" for name in names]
    lines.append(f"ain [{' '.join(f'{n}_in' for n in names)}] [{' '.join(f'{n}_d' for n in names)}] to_logic")
    return lines


def to_analog(names, supply="vddb", strong=()):
    """dac bridges, each output driving its pin through a kit buffer, sg13g2_buf_4 for those in `strong`."""
    lines = [f"aout [{' '.join(f'{n}_d' for n in names)}] [{' '.join(f'{n}_x' for n in names)}] to_analog"]
    lines += [f"xbout_{name} {name} {name}_x {supply} 0 sg13g2_buf_{4 if name in strong else 1}" for name in names]
    return lines


# Bench sources

def reference(edges_ns, high_ns):
    """The reference from a PWL source through a kit buffer, rising at the given times with 30 ps edges."""
    points = ["0 0"]
    for start in edges_ns:
        points += [f"{start - 0.015:.4f}n 0", f"{start + 0.015:.4f}n {{vdd}}",
                   f"{start + high_ns - 0.015:.4f}n {{vdd}}", f"{start + high_ns + 0.015:.4f}n 0"]
    return [f"vref ref_src 0 pwl({' '.join(points)})", "xbref ckref ref_src vddb 0 sg13g2_buf_4"]


def held(name, level):
    """A static bench level at a pin, through a kit buffer."""
    return [f"v{name}_src {name}_src 0 {'{vdd}' if level else '0'}", f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]


# Core

def core_pins():
    """Pins of the core subcircuit, in order."""
    text = (spice.ROOT / "circuit" / "core.spice").read_text()
    found = re.search(r"^\.subckt\s+core\s+(.*?)(?=^\S)", text.replace("\n+", " "), re.M | re.S)
    if not found:
        raise spice.SimulationError("circuit/core.spice holds no .subckt core")
    return found.group(1).split()


def core_instance():
    """The core with every pin on the node of its own name, and the 100 fF clock load on ckout."""
    return ["xcore " + " ".join(core_pins()) + " core", "xload ckout vss cap_cmim w=8.1u l=8.1u"]


COMPLEMENTED = ("par", "z3", "z2", "z1", "z0")


def register_start(band, code):
    """Initial conditions that put (band, code) into both lines' select latches, with eps and eps12 clear.

    The latches have no reset and load in the lines' idle window only, so the first run would otherwise start on
    their power-up state. Each latch has its storage node, its inverse and its outputs set, and line 1's load
    gate is set shut so that it cannot open on the decoder's power-up levels.
    """
    levels = {**decoded(Setting(band, code)), "eps": 0}
    high, low = "{vdd}", "{0}"
    nodes = []
    for line, prefix in (("xline1", ""), ("xline2", "copy_")):
        register = f"xcore.xosc.{line}.xreg"
        for name in SELECT_PINS:
            bit = levels[name]
            nodes += [f"v({register}.x{name}.s)={high if bit else low}", f"v({register}.x{name}.ns)={low if bit else high}",
                      f"v(xcore.xosc.{prefix}{name})={high if bit else low}"]
            if name in COMPLEMENTED:
                nodes.append(f"v(xcore.xosc.{line}.n{name})={low if bit else high}")
        nodes.append(f"v({register}.neps)={high}")
    nodes += [f"v(xcore.xosc.xline1.xreg.nld)={high}", f"v(xcore.xosc.xline1.xreg.gld)={low}",
              f"v(xcore.xosc.xline1.xreg.ngld)={high}"]
    nodes.append("v(xcore.xeps.e12)=0")
    return ".ic " + " ".join(nodes)


# Transistor deck

def core_deck(title, vvp, arguments, band, code, edges_ns, high_ns, stop_ns, saves, data, step_ps=10, fixed=None):
    """The core from a preset code, its controller in d_cosim, the reference rising at the given times.

    The transient starts from the operating point with the registers' initial conditions held. Controller outputs
    named in `fixed` (name: level) end in a resistor, and the bench holds those core pins instead.
    """
    fixed = fixed or {}
    lines = [spice.deck_head(title, ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0", *reference(edges_ns, high_ns),
             BRIDGES.rstrip(), register_start(band, code),
             f".model control d_cosim simulation=\"ivlng\" delay=20p {sim_args(vvp, *arguments)}"]
    lines += to_logic(CONTROL_INPUTS)
    lines.append(f"actrl [{' '.join(f'{n}_d' for n in CONTROL_INPUTS)}] [{' '.join(f'{n}_d' for n in CONTROL_OUTPUTS)}] control")
    lines += to_analog([name for name in CONTROL_OUTPUTS if name not in fixed])
    if fixed:
        lines.append(f"aopen [{' '.join(f'{n}_d' for n in fixed)}] [{' '.join(f'open_{n}' for n in fixed)}] to_analog")
    for name, level in fixed.items():
        lines += [f"ropen_{name} open_{name} 0 1meg", *held(name, level)]
    lines += [*core_instance(), ".option klu", spice.OP_OPTIONS,
              ".control", "set num_threads=1", "set xtrtol=7", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}", f"tran {step_ps}p {stop_ns:.3f}n", "rusage time",
              f"wrdata {data} {' '.join(saves)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Device count

def device_count(deck):
    """Kit devices in a deck, by kind, counted through its subcircuits and the files it includes."""
    definitions, top = {}, []
    for path in _included(deck):
        _read_subcircuits(path.read_text(errors="replace"), definitions, top)
    _read_subcircuits(deck.read_text(errors="replace"), definitions, top)

    totals = {}
    memo = {}

    def count(body):
        found = {}
        for target in body:
            if target in KIT_DEVICES:
                kinds = {KIT_DEVICES[target]: 1}
            elif target in definitions:
                if target not in memo:
                    memo[target] = count(definitions[target])
                kinds = memo[target]
            else:
                raise spice.SimulationError(f"{deck.name}: no subcircuit {target}")
            for kind, number in kinds.items():
                found[kind] = found.get(kind, 0) + number
        return found

    totals = count(top)
    if not totals.get("transistors"):
        raise spice.SimulationError(f"{deck.name}: no transistors found")
    return totals


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _included(deck):
    paths = []
    for line in _logical_lines(deck.read_text(errors="replace")):
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if path.suffix != ".lib" and "sg13g2_bondpad" not in path.name:
                paths.append(path if path.is_absolute() else deck.parent / path)
    return paths


def _read_subcircuits(text, definitions, top):
    body = top
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            body = definitions.setdefault(words[1].lower(), [])
            body.clear()
        elif keyword.startswith(".ends"):
            body = top
        elif keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
            body.append(names[-1].lower())
