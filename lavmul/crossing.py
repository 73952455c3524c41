"""Crossing decks of the model bench: one-code steps across a selg carry and a selector row on the whole core."""

from dataclasses import dataclass

import numpy as np

from . import cosim, spice, waves
from .blocks import MeasurementError
from .code import CODE_MAX, SELG_MAX, SELN_STEPS, msel_for
from .loop import FIRST_EDGE_NS, RESET_NS, code_levels
from .measure import edges
from .model import ROW_SELG

# A register loads in cycle 2 whatever m is, so the shortest run serves, and m = 8 still leaves four steady
# cycles (4 to 7) a run.
M = 8

# Maximum time step, a little short of a whole number of femtoseconds as in the loop decks. On the carry group at
# tt (band 1, 223/224) the runs that change nothing read a floor of 2.6 ps at 20 ps, 0.12 ps at 10 ps and
# 0.04 ps at 5 ps, for 390, 680 and 1150 s of CPU, so 10 ps is the coarsest step that resolves the 0.5 ps rule.
STEP_PS = 9.9993

# Every pin of run k moves half a ns after its reference edge, where the controller's outputs move. n acts on
# the run in flight, so a change late in the run before would reach that run's last cycles.
CHANGE_NS = 0.5

# Reference intervals over the run's length on the nominal table. The table comes from the bare oscillator,
# two codes a band, so the core's run can be a few percent longer. The first run after reset has cycles 1 to
# 3 up to 1.2 ns longer and is dropped.
MARGIN = 0.03
FIRST_STRETCH = 1.5
DROPPED = 1

SAVED = ["ckref", "a", "j"]

# The three groups, each its own deck: the carry next to the lock code, the row boundary 127/128, and 15/16,
# where the line's idle window is shortest
GROUP_NAMES = ("carry", "row", "low")
ROW_CARRY_SELG = 7
LOW_CARRY_SELG = 0

UP, DOWN = "up", "down"
CROSSING_KINDS = ("carry", "row")


@dataclass(frozen=True)
class Run:
    """Pins of one run: the code that the lines load in cycle 2, n, and eps12 for cycles 1 and 2 of the next."""

    code: int
    n: int = 0
    eps12: int = 0


@dataclass(frozen=True)
class Group:
    name: str
    band: int
    selg: int

    @property
    def carry(self):
        """a = 16 selg + 15, the code below the carry."""
        return SELN_STEPS * self.selg + SELN_STEPS - 1

    def runs(self, m=M):
        """w0, a, a, b, b, a, a with eps, after a reset run at w0 that is dropped.

        The a before the last run sets eps12, so that every cycle of the last run has eps.
        """
        w0, a = SELN_STEPS * self.selg, self.carry
        return [Run(w0), Run(w0), Run(a), Run(a), Run(a + 1), Run(a + 1), Run(a, eps12=1),
                Run(a, n=m - 2, eps12=1)]


def groups(band, lock_code):
    """The three groups in the lock band. The carry group takes the plain selg carry nearest the lock code."""
    plain = [selg for selg in range(SELG_MAX)
             if (selg + 1) % ROW_SELG and selg not in (LOW_CARRY_SELG, ROW_CARRY_SELG)]
    nearest = min(plain, key=lambda selg: (abs(SELN_STEPS * selg + SELN_STEPS - 0.5 - lock_code), selg))
    return [Group("carry", band, nearest), Group("row", band, ROW_CARRY_SELG), Group("low", band, LOW_CARRY_SELG)]


# What each cycle runs on

def check_runs(runs, m=M):
    msel_for(m)
    runs = list(runs)
    if not runs:
        raise MeasurementError("no runs")
    for run in runs:
        if not (0 <= run.code <= CODE_MAX and 0 <= run.n <= m - 2 and run.eps12 in (0, 1)):
            raise MeasurementError(f"{run} is not a code, n and eps12 at m = {m}")
    return runs


def cycle_settings(runs, m=M):
    """(code, eps) of cycles 1 to m of every run.

    Cycles 1 and 2 run on the register of the run before, with eps when it set eps12; the first run's come from
    the preset register, which holds its own code. Cycles m-n+1 to m get eps.
    """
    runs = check_runs(runs, m)
    found = []
    for k, run in enumerate(runs):
        before = runs[k - 1] if k else Run(run.code)
        found.append([(before.code, before.eps12)] * 2 + [(run.code, int(i > m - run.n)) for i in range(3, m + 1)])
    return found


def transition_kind(before, after, m=M):
    """carry_up, carry_down, row_up, row_down, none or other, for the run `after` that follows `before`.

    A transition is a crossing when the register steps by one code into the next or the previous selg, with no
    eps in cycles 1 to 3, and none when cycles 1 to 3 all run on one setting.
    """
    first, third = (before.code, before.eps12), (after.code, int(3 > m - after.n))
    if first == third:
        return "none"
    if abs(after.code - before.code) != 1 or before.eps12 or third[1]:
        return "other"
    low, high = sorted((before.code, after.code))
    if low // SELN_STEPS == high // SELN_STEPS:
        return "other"
    kind = "row" if (low // SELN_STEPS) // ROW_SELG != (high // SELN_STEPS) // ROW_SELG else "carry"
    return f"{kind}_{UP if after.code > before.code else DOWN}"


# Measurement

def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not values.size:
        raise MeasurementError(f"no {what}")
    if not np.all(np.isfinite(values)) or np.any(np.diff(values) <= 0):
        raise MeasurementError(f"{what} are not finite times in rising order")
    return values


class CountError(MeasurementError):
    """Runs that lost or gained an output edge, {run: cycles}, with the group and the CPU of its deck where known."""

    def __init__(self, wrong, m, group=None, cpu=0.0):
        self.wrong, self.group, self.cpu = wrong, group, cpu
        super().__init__(", ".join(f"run {k} has {count} cycles" for k, count in wrong.items()) + f", not {m}")


def run_periods(reference_rises, a_rises, count, m=M):
    """Periods of cycles 1 to m-1 of each run, one row a run. A run is every rise of a from its reference edge to
    the next one, and each must hold exactly m."""
    refs, rises = _times(reference_rises, "reference edges"), _times(a_rises, "edges of a")
    if refs.size != count:
        raise MeasurementError(f"{refs.size} reference edges for {count} runs")
    bounds = np.append(refs, np.inf)
    cycles = [rises[(rises >= start) & (rises < stop)] for start, stop in zip(bounds[:-1], bounds[1:])]
    wrong = {k: cycle.size for k, cycle in enumerate(cycles) if cycle.size != m}
    if wrong:
        raise CountError(wrong, m)
    return np.array([np.diff(cycle) for cycle in cycles])


def steady_periods(periods, runs, m=M, dropped=DROPPED):
    """Mean of cycles 4 to m-1 at each (code, eps), over the runs that change nothing and hold one setting.

    Runs after a step are left out, because the step still shows in their cycle 4 (3.7 ps after 224 to 223 at
    tt, band 1, against 0.2 ps in the cycles after it).
    """
    runs = check_runs(runs, m)
    settings = cycle_settings(runs, m)
    periods = np.asarray(periods, dtype=float)
    if periods.shape != (len(settings), m - 1):
        raise MeasurementError(f"periods of shape {periods.shape} for {len(settings)} runs at m = {m}")
    found = {}
    for k in range(max(dropped, 1), len(runs)):
        steady = set(settings[k][:m - 1])
        if len(steady) == 1 and transition_kind(runs[k - 1], runs[k], m) == "none":
            found.setdefault(steady.pop(), []).extend(periods[k][3:m - 1])
    return {setting: float(np.mean(values)) for setting, values in found.items()}


@dataclass(frozen=True)
class Transition:
    run: int
    kind: str
    error: float   # s, cycle 3 minus the steady period at its setting


def transitions(periods, runs, m=M, dropped=DROPPED):
    """The first-cycle error of every kept run against the run before it."""
    runs = check_runs(runs, m)
    steady = steady_periods(periods, runs, m, dropped)
    settings = cycle_settings(runs, m)
    found = []
    for k in range(max(dropped, 1), len(runs)):
        third = settings[k][2]
        if third not in steady:
            raise MeasurementError(f"run {k}: no steady period at code {third[0]} eps {third[1]}")
        found.append(Transition(k, transition_kind(runs[k - 1], runs[k], m), periods[k][2] - steady[third]))
    return found


def against(transition):
    """Error against the step's sense: a short first cycle after a step up or a long one after a step down."""
    return -transition.error if transition.kind.endswith(UP) else transition.error


def sense_figures(found):
    """Largest error against the step's sense and largest with it over the crossings, both 0 or more, and the
    floor, the largest error of a transition that changes nothing."""
    crossings = [item for item in found if item.kind.split("_")[0] in CROSSING_KINDS]
    still = [item for item in found if item.kind == "none"]
    if not crossings:
        raise MeasurementError("no step across a carry or a row")
    if not still:
        raise MeasurementError("no transition without a change, so no floor")
    worst_against = max(0.0, max(against(item) for item in crossings))
    worst_with = max(0.0, max(-against(item) for item in crossings))
    return worst_against, worst_with, max(abs(item.error) for item in still)


@dataclass(frozen=True)
class CarrySteps:
    mean: float        # s, (P(a) - P(16 selg)) / 15
    code_step: float   # s, P(a + 1) - P(a)
    eps_step: float    # s, P(a with eps) - P(a)

    @property
    def code_lsb(self):
        return self.code_step / self.mean

    @property
    def eps_lsb(self):
        return self.eps_step / self.mean


def carry_steps(steady, selg):
    """Steady steps at the carry from selg to selg + 1, through the code and through eps."""
    w0, a = SELN_STEPS * selg, SELN_STEPS * selg + SELN_STEPS - 1
    needed = [(w0, 0), (a, 0), (a + 1, 0), (a, 1)]
    missing = [setting for setting in needed if setting not in steady]
    if missing:
        raise MeasurementError(f"no steady period at {', '.join(f'code {c} eps {e}' for c, e in missing)}")
    mean = (steady[(a, 0)] - steady[(w0, 0)]) / (SELN_STEPS - 1)
    if not mean > 0:
        raise MeasurementError(f"the period does not grow from code {w0} to {a} ({mean * 1e12:.3f} ps a step)")
    return CarrySteps(mean, steady[(a + 1, 0)] - steady[(a, 0)], steady[(a, 1)] - steady[(a, 0)])


def carry_step_figure(steps):
    """Largest deviation of a carry step from the mean step, in units of the mean step."""
    steps = list(steps)
    if not steps:
        raise MeasurementError("no carry measured")
    return max(max(abs(item.code_lsb - 1), abs(item.eps_lsb - 1)) for item in steps)


def read_edges(path, vdd):
    """Rising edges of ckref and a in a crossing deck's waveforms."""
    data = waves.read_wrdata(path, ["ckref", "a"])
    try:
        return tuple(edges(data["time"], data[name], vdd / 2, "rise") for name in ("ckref", "a"))
    except ValueError as error:
        raise MeasurementError(str(error)) from None


# Deck

def run_lengths_ns(row, runs, reference_to_a, m=M):
    """Length of each run on a table of periods (one band, codes 0 to 512), from its reference edge to J_m.

    A cycle with eps takes the next code's period, and J_m is taken to come with the next edge of a.
    """
    settings = cycle_settings(runs, m)
    row = np.asarray(row, dtype=float)
    return [(reference_to_a + sum(row[code + eps] for code, eps in cycles)) * 1e9 for cycles in settings]


def intervals_ns(row, runs, reference_to_a, m=M, margin=MARGIN, first_stretch=FIRST_STRETCH):
    lengths = run_lengths_ns(row, runs, reference_to_a, m)
    return [length * (1 + margin) * (first_stretch if k == 0 else 1) for k, length in enumerate(lengths)]


def deck(group, row, reference_to_a, m=M, step_ps=STEP_PS, data="crossing.data"):
    """The core in open loop at the group's runs, and the reference edges in ns."""
    runs = group.runs(m)
    intervals = intervals_ns(row, runs, reference_to_a, m)
    starts = FIRST_EDGE_NS + np.concatenate(([0.0], np.cumsum(intervals[:-1])))
    stop = starts[-1] + intervals[-1]
    title = f"crossing {group.name}: the core in open loop, band {group.band}, codes {group.carry} and {group.carry + 1}"
    lines = [spice.deck_head(title, ["dline", "osc", "core"]).rstrip(),
             "vdd vdd 0 {vdd}", "vddb vddb 0 {vdd}", "vss vss 0 0", *cosim.reference(starts, min(intervals) / 2)]

    # code, n and eps12 of each run
    levels = [{**code_levels(group.band, run.code, run.n), "eps12": run.eps12} for run in runs]
    for name in levels[0]:
        points = [f"0 {'{vdd}' if levels[0][name] else '0'}"]
        for start, before, after in zip(starts[1:], levels, levels[1:]):
            if before[name] != after[name]:
                points += [f"{start + CHANGE_NS - 0.03:.3f}n {'{vdd}' if before[name] else '0'}",
                           f"{start + CHANGE_NS:.3f}n {'{vdd}' if after[name] else '0'}"]
        source = f"pwl({' '.join(points)})" if len(points) > 1 else points[0].split()[1]
        lines += [f"v{name}_src {name}_src 0 {source}", f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # divider at m, oscillator held in reset
    msel = msel_for(m)
    for name, level in (("msel1", msel >> 1), ("msel0", msel & 1)):
        lines += cosim.held(name, level)
    for name in ("osc_rst_n", "div_preset_n"):
        lines += [f"v{name}_src {name}_src 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 0.03}n {{vdd}})",
                  f"xb{name} {name} {name}_src vddb 0 sg13g2_buf_1"]

    # the controller's input buffers as load
    lines += [f"xbin_{name} {name}_in {name} vddb 0 sg13g2_buf_1" for name in cosim.CONTROL_INPUTS]
    lines += [*cosim.core_instance(), cosim.register_start(group.band, runs[0].code),
              ".option klu", spice.OP_OPTIONS, ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(SAVED)}", f"tran {step_ps}p {stop:.3f}n", f"wrdata {data} {' '.join(SAVED)}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n", starts


@dataclass
class GroupResult:
    group: Group
    runs: list
    periods: np.ndarray
    transitions: list
    steps: CarrySteps
    cpu: float

    def error(self, sense):
        """First-cycle error of the step across the group's carry, up or down."""
        found = [item.error for item in self.transitions if item.kind.endswith(f"_{sense}")]
        if len(found) != 1:
            raise MeasurementError(f"group {self.group.name} has {len(found)} steps {sense}")
        return found[0]


def run_group(group, row, reference_to_a, m=M, step_ps=STEP_PS, name=None):
    """Run one group's deck in a folder of its own and measure it. A CountError carries the group and the CPU."""
    name = name or f"crossing_{group.name}"
    where = spice.folder() / name
    where.mkdir(exist_ok=True)
    text, _ = deck(group, row, reference_to_a, m, step_ps)
    cpu = _run_timed(name, text, where)
    runs = group.runs(m)
    references, rises = read_edges(where / "crossing.data", spice.corner()["vdd"])
    try:
        periods = run_periods(references, rises, len(runs), m)
    except CountError as error:
        error.group, error.cpu = group, cpu
        raise
    steady = steady_periods(periods, runs, m)
    return GroupResult(group, runs, periods, transitions(periods, runs, m), carry_steps(steady, group.selg), cpu)


def _run_timed(name, text, where):
    """Run a deck and return the CPU of its own ngspice process, apart from the decks that run beside it."""
    return spice.finish_timed(spice.start(name, text, where))[1]
