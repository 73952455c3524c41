"""Event-driven model of the lavmul loop: the oscillator plant and the controller, one reference edge a step."""

import math
import numbers
import operator
from collections import deque
from dataclasses import dataclass
from enum import IntEnum
from itertools import accumulate

import numpy as np

from .code import (BANDS, CODE_MAX, SELG_HIGH, SELG_LOW, SELG_MAX, SELN_STEPS, Code, length_range, msel_for,
                   next_code)
from .measure import period_pp

LOCK_ALTERNATIONS = 8
UNLOCK_REPEATS = 3

# lock window of the search (fine codes), from the drift ratio D of about 1.4
C_LO = 100
C_HI = 300

CLOCK_DELAY = 300e-12

# plant's reference to A and J to A delays when none are given
REF_TO_A = 200e-12
J_TO_A = 200e-12


class Decision(IntEnum):
    LATE = -1
    EARLY = 1
    OVERRUN = 2


# Oscillator

# A selector row is selg // 8 (selg bits 4 and 3), so a carry from selg s is a row boundary when s + 1 is a
# multiple of 8.
ROW_SELG = 8


@dataclass(frozen=True)
class Crossings:
    first_carry_up: float = 0.0     # s, first cycle minus steady at the new code, register stepped up
    first_carry_down: float = 0.0   # across a selg carry inside a selector row, and down
    first_row_up: float = 0.0       # the same across a selector row boundary (selg 7/8, 15/16, 23/24)
    first_row_down: float = 0.0
    carry_code_step: float | None = None   # s, steady P(a+1) - P(a) at a selg carry; None keeps the table's
    carry_eps_step: float | None = None    # s, steady P(a with eps) - P(a)
    row_code_step: float | None = None     # the same at a row boundary
    row_eps_step: float | None = None

    def __post_init__(self):
        for name, value in vars(self).items():
            if value is None and name.endswith("_step"):
                continue
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
                raise ValueError(f"crossing {name} = {value!r} is not a number of seconds")

    def first_cycle(self, before, after):
        """Error of the first cycle at register `after` when the run before ran on register `before`."""
        if before.band != after.band or before.selg == after.selg:
            return 0.0
        up = after.fine > before.fine
        if before.selg // ROW_SELG != after.selg // ROW_SELG:
            return self.first_row_up if up else self.first_row_down
        return self.first_carry_up if up else self.first_carry_down

    def steps(self, selg):
        """Steady code step and eps step at the carry from selg to selg + 1 (None where the table's stays)."""
        if (selg + 1) % ROW_SELG == 0:
            return self.row_code_step, self.row_eps_step
        return self.carry_code_step, self.carry_eps_step


def _table(values, name, columns=CODE_MAX + 2):
    table = np.atleast_2d(np.asarray(values, dtype=float))
    if table.ndim != 2 or not 1 <= table.shape[0] <= BANDS or table.shape[1] != columns:
        raise ValueError(f"{name} table is {table.shape}, not (bands, {columns}) with 1 to {BANDS} bands")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{name} table holds a period that is not a positive number")
    return table


class Oscillator:
    """Oscillator period in seconds against band, fine code, eps and supply.

    `table` has a row a band and a column for each code 0 to 512, where 512 is code 511 with eps. `eps` holds
    the period at codes 0 to 511 with eps raised. It defaults to the table shifted by one code, and differs from
    it at a selg carry, where w = 16 on one tap is not exactly w = 0 on the next. `low` and `high` are the
    period tables at `supply_step` volts below and above the corner's supply, and the period is the parabola
    through the three. `eps_low` and `eps_high` default to the eps table moved by the next code's supply
    ratio. A is high for `high_fraction` of a cycle.
    """

    def __init__(self, table, low=None, high=None, supply_step=0.03, high_fraction=0.5, eps=None, eps_low=None,
                 eps_high=None):
        self.table = _table(table, "period")
        if (low is None) != (high is None):
            raise ValueError("give the tables at both supplies or at neither")
        self.low = self.high = None
        if low is not None:
            self.low, self.high = _table(low, "low-supply"), _table(high, "high-supply")
            if self.low.shape != self.table.shape or self.high.shape != self.table.shape:
                raise ValueError("the supply tables do not match the period table")
        if not supply_step > 0:
            raise ValueError(f"supply step {supply_step} V is not positive")
        if not 0 < high_fraction < 1:
            raise ValueError(f"high fraction {high_fraction} is not between 0 and 1")
        self.supply_step = supply_step
        self.high_fraction = high_fraction

        # eps tables
        shifted = self.table[:, 1:]
        self.eps = shifted.copy() if eps is None else _table(eps, "eps", CODE_MAX + 1)
        if self.eps.shape[0] != self.bands:
            raise ValueError(f"the eps table has {self.eps.shape[0]} bands and the period table {self.bands}")
        if (eps_low is None) != (eps_high is None):
            raise ValueError("give the eps tables at both supplies or at neither")
        if eps_low is not None and self.low is None:
            raise ValueError("eps tables at other supplies need the period tables there")
        self.eps_low = self.eps_high = None
        if eps_low is not None:
            self.eps_low, self.eps_high = (_table(eps_low, "low-supply eps", CODE_MAX + 1),
                                           _table(eps_high, "high-supply eps", CODE_MAX + 1))
            if self.eps_low.shape != self.eps.shape or self.eps_high.shape != self.eps.shape:
                raise ValueError("the eps supply tables do not match the eps table")
        elif self.low is not None and eps is None:
            self.eps_low, self.eps_high = self.low[:, 1:].copy(), self.high[:, 1:].copy()
        elif self.low is not None:
            self.eps_low = self.eps * (self.low[:, 1:] / shifted)
            self.eps_high = self.eps * (self.high[:, 1:] / shifted)

    @property
    def bands(self):
        return self.table.shape[0]

    @classmethod
    def linear(cls, t0, step, **options):
        """T = t0 + C step, with t0 and step given once or once a band."""
        t0, step = np.broadcast_arrays(np.atleast_1d(np.asarray(t0, dtype=float)),
                                       np.atleast_1d(np.asarray(step, dtype=float)))
        return cls(t0[:, None] + step[:, None] * np.arange(CODE_MAX + 2), **options)

    @classmethod
    def banded(cls, fixed, step, band_ratio=1.4, bands=BANDS, spread=0.0, seed=None, carry_code_lsb=None,
               carry_eps_lsb=None, **options):
        """Fixed period plus code steps of step * band_ratio**band, each drawn within +-spread of a step.

        `carry_code_lsb` and `carry_eps_lsb` set the steady step at every selg carry, through the code and through
        eps, that many of the band's mean steps (step * band_ratio**band) off the mean step.
        """
        rng = np.random.default_rng(seed)
        rows = []
        for band in range(bands):
            steps = step * band_ratio ** band * (1 + rng.uniform(-spread, spread, CODE_MAX + 1))
            rows.append(fixed + np.concatenate([[0.0], np.cumsum(steps)]))
        oscillator = cls(np.array(rows), **options)
        if carry_code_lsb is None and carry_eps_lsb is None:
            return oscillator

        carries = []
        for band in range(bands):
            mean = step * band_ratio ** band
            code = None if carry_code_lsb is None else mean * (1 + carry_code_lsb)
            eps = None if carry_eps_lsb is None else mean * (1 + carry_eps_lsb)
            carries.append([(code, eps)] * SELG_MAX)
        return oscillator._with_carry_steps(carries)

    @classmethod
    def from_points(cls, points, low=None, high=None, **options):
        """Tables interpolated through measured (code, period) pairs, {band: [(code, period), ...]}.

        Bands must be 0, 1, ... without a gap. Outside the measured codes the end segments are extended.
        """
        def table(rows):
            if sorted(rows) != list(range(len(rows))):
                raise ValueError(f"bands {sorted(rows)} are not 0 to {len(rows) - 1}")
            return np.array([_interpolate(rows[band]) for band in range(len(rows))])

        low_table = None if low is None else table(low)
        high_table = None if high is None else table(high)
        return cls(table(points), low_table, high_table, **options)

    def scaled(self, ratio):
        """The same oscillator with every period multiplied by ratio."""
        def times(table):
            return None if table is None else table * ratio

        return Oscillator(self.table * ratio, times(self.low), times(self.high), self.supply_step,
                          self.high_fraction, self.eps * ratio, times(self.eps_low), times(self.eps_high))

    def with_crossings(self, crossings):
        """The same oscillator with the steady steps of `crossings` at every selg carry of every band.

        The period at each selg's w = 0 code stays. The code below a carry moves to give the code step, the
        fifteen steps inside its selg share the change evenly, and its eps period is its period plus the eps
        step. The supply tables keep their ratio to the nominal one at every code.
        """
        if not isinstance(crossings, Crossings):
            raise TypeError(f"{crossings!r} is not a Crossings")
        carries = [crossings.steps(selg) for selg in range(SELG_MAX)]
        return self._with_carry_steps([carries] * self.bands)

    def _with_carry_steps(self, carries):
        table, eps = self.table.copy(), self.eps.copy()
        for band, steps in enumerate(carries):
            for selg, (code_step, eps_step) in enumerate(steps):
                _carry(table[band], eps[band], selg, code_step, eps_step)

        def moved(supply, new, old):
            return None if supply is None else supply * (new / old)

        return Oscillator(table, moved(self.low, table, self.table), moved(self.high, table, self.table),
                          self.supply_step, self.high_fraction, eps, moved(self.eps_low, eps, self.eps),
                          moved(self.eps_high, eps, self.eps))

    def period(self, band, code, supply=0.0, ratio=1.0, eps=False):
        """Period at a band and code (or an array of codes), with eps raised where `eps` is set (a flag or an
        array of flags), `supply` volts off the nominal."""
        nominal = _pick(self.table, self.eps, band, code, eps)
        if self.low is None or supply == 0:
            return nominal * ratio
        x = supply / self.supply_step
        low = _pick(self.low, self.eps_low, band, code, eps)
        high = _pick(self.high, self.eps_high, band, code, eps)
        return (nominal + x * (high - low) / 2 + x * x * (high + low - 2 * nominal) / 2) * ratio


def _pick(table, eps_table, band, code, eps):
    if np.ndim(eps) == 0:
        return (eps_table if eps else table)[band, code]
    return np.where(eps, eps_table[band, np.minimum(code, CODE_MAX)], table[band, code])


def _carry(periods, eps, selg, code_step, eps_step):
    """Set the steady steps at the carry from selg to selg + 1 in one band's rows, in place."""
    first = SELN_STEPS * selg
    last = first + SELN_STEPS - 1
    if eps_step is None:
        eps_step = eps[last] - periods[last]
    if code_step is not None:
        # eps inside the selg keeps its offset from the next code
        inner = eps[first:last] - periods[first + 1:last + 1]
        shift = periods[last + 1] - code_step - periods[last]
        periods[first + 1:last + 1] += shift * np.arange(1, SELN_STEPS) / (SELN_STEPS - 1)
        eps[first:last] = periods[first + 1:last + 1] + inner
    eps[last] = periods[last] + eps_step


def _interpolate(pairs):
    codes, periods = (np.asarray(column, dtype=float) for column in zip(*sorted(pairs)))
    if len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise ValueError("a band needs two or more distinct codes")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise ValueError("a measured period is not a positive number")
    every = np.arange(CODE_MAX + 2)
    line = np.interp(every, codes, periods)
    low_slope = (periods[1] - periods[0]) / (codes[1] - codes[0])
    high_slope = (periods[-1] - periods[-2]) / (codes[-1] - codes[-2])
    line = np.where(every < codes[0], periods[0] + (every - codes[0]) * low_slope, line)
    return np.where(every > codes[-1], periods[-1] + (every - codes[-1]) * high_slope, line)


def steady_time(oscillator, m, band, length, supply=0.0, ratio=1.0):
    """Length in seconds of a run at R = mC + r held by the eps12 rule: r cycles at C with eps, m-r at C."""
    code, remainder = divmod(length, m)
    periods = oscillator.period(band, np.array([code, code]), supply, ratio, np.array([False, True]))
    return (m - remainder) * periods[0] + remainder * periods[1]


def lock_run_length(oscillator, m, t_ref, band=0, offset=0.0):
    """Longest run length R in `band` whose run, plus `offset`, still ends before the reference period."""
    low, high = length_range(m)
    lengths = np.arange(low, high + 1)
    codes, remainders = np.divmod(lengths, m)
    times = (m - remainders) * oscillator.table[band, codes] + remainders * oscillator.eps[band, codes]
    early = times + offset < t_ref
    if not early[0]:
        raise ValueError(f"the shortest run in band {band} is longer than {t_ref:.6g} s")
    if early[-1]:
        raise ValueError(f"the longest run in band {band} is shorter than {t_ref:.6g} s")
    return int(lengths[early][-1])


# Plant

@dataclass
class _Run:
    start: float
    m: int
    periods: np.ndarray
    load_time: float
    before: Code
    loaded: bool = False
    cycle_m: float = np.inf
    fall_m: float = np.inf
    j_m: float = np.inf


class Plant:
    """refmux, srflop, both lines, divider, epsilon, bbpd and refdet around the controller.

    The lines and epsilon take the controller's code once a run, at `load_time` in cycle 2, and cycles 1 and 2
    of the next run use that code with eps raised when its eps12 is set. `supply` and `ratio` are numbers or
    functions of time (s) giving the supply offset in volts and a scale on every period (temperature drift).
    bbpd compares the blocked mth J edge, plus `offset` and a Gaussian `jitter` (rms, s), with the reference
    edge. `crossings` adds its first-cycle error to cycle 3 of a run whose register moved to another selg.
    `rises` collects the rising edges of A, which are the output clock's.
    """

    def __init__(self, oscillator, m, ref_to_a=REF_TO_A, j_to_a=J_TO_A, offset=0.0, jitter=0.0, seed=None,
                 supply=0.0, ratio=1.0, refdet=200e-9, refdet_release=1e-9, count_hold=100e-9, crossings=None):
        msel_for(m)
        if jitter < 0:
            raise ValueError(f"jitter {jitter} s is negative")
        if crossings is not None and not isinstance(crossings, Crossings):
            raise TypeError(f"{crossings!r} is not a Crossings")
        self.crossings = crossings or Crossings()
        self.oscillator = oscillator
        self.m = m
        self.ref_to_a, self.j_to_a, self.offset, self.jitter = ref_to_a, j_to_a, offset, jitter
        self.rng = np.random.default_rng(seed)
        self.supply, self.ratio = supply, ratio
        self.refdet, self.refdet_release, self.count_hold = refdet, refdet_release, count_hold

        self.loaded = Code(0, 0, 0)
        self.bypass = False
        self.run = None
        self.dead = False
        self.j_latch = None
        self.held_until = -np.inf
        self.flag_until = -np.inf
        self.last_edge = None
        self.load_time = None
        self.error = np.nan
        self.rises = []

    @property
    def supply(self):
        return self._supply

    @supply.setter
    def supply(self, value):
        self._supply = value if callable(value) else (lambda time, constant=float(value): constant)

    @property
    def ratio(self):
        return self._ratio

    @ratio.setter
    def ratio(self, value):
        self._ratio = value if callable(value) else (lambda time, constant=float(value): constant)

    @property
    def waiting(self):
        """True while the run that started at the last edge still waits for its code."""
        return self.run is not None and not self.run.loaded

    @property
    def output_edges(self):
        """Rising edges of A so far (s), those of the run that started at the last edge included."""
        return np.array(self.rises)

    def periods(self, band, fine, time):
        """Period at a register without and with eps, at the supply and scale of `time`."""
        if not (0 <= band < self.oscillator.bands and 0 <= fine <= CODE_MAX):
            raise ValueError(f"band {band}, code {fine} is outside the period table")
        supply, ratio = self.supply(time), self.ratio(time)
        return (self.oscillator.period(band, fine, supply, ratio),
                self.oscillator.period(band, fine, supply, ratio, eps=True))

    def no_ref(self, time):
        """refdet output at `time`."""
        if self.last_edge is None:
            return False
        return time - self.last_edge >= self.refdet or time < self.flag_until

    def edge(self, time):
        """bbpd's decision at a reference edge, which also starts a run when the oscillator is free."""
        if self.last_edge is not None and time <= self.last_edge:
            raise ValueError(f"reference edge at {time:.6g} s does not follow the one at {self.last_edge:.6g} s")

        # refdet flagged during a gap: srflop held clear and the divider preset
        if self.last_edge is not None and time - self.last_edge >= self.refdet:
            self._stop(self.last_edge + self.refdet)
            self.flag_until = time + self.refdet_release
        self.last_edge = time
        self.load_time = None
        self.error = np.nan

        # bypass holds the divider preset, so no run goes on through it
        if self.bypass:
            self._stop(time)
            self.j_latch = None
            return Decision.LATE

        decision = self._decide(time)
        free = self.run is None and not self.dead
        if free and time >= max(self.held_until, self.flag_until):
            self._start(time)
        return decision

    def _decide(self, time):
        run = self.run
        if run is None:
            if self.dead:
                return Decision.OVERRUN
            latched = self.j_latch is not None and self.j_latch + self.offset < time
            return Decision.EARLY if latched else Decision.LATE
        if not run.loaded:
            raise RuntimeError(f"the run from {run.start:.6g} s was never loaded")

        # Refused edge: sel_ref still low, or A still high in cycle m. The run goes on.
        if time < run.fall_m:
            return Decision.OVERRUN

        # A divider left waiting longer than its count holds has lost sel_ref, and no J restarts it.
        if time - run.j_m > self.count_hold:
            self.run, self.dead, self.j_latch = None, True, run.j_m
            return Decision.OVERRUN

        noise = self.rng.normal(0.0, self.jitter) if self.jitter else 0.0
        self.error = run.j_m + noise - time
        self.run = None
        return Decision.EARLY if self.error + self.offset < 0 else Decision.LATE

    def _start(self, time):
        before = self.loaded
        first = self.periods(before.band, before.fine, time)[before.eps12]
        a_one = time + self.ref_to_a
        self.load_time = a_one + first + first / 2
        self.run = _Run(time, self.m, np.array([first, first]), self.load_time, before)
        self.rises += [a_one, a_one + first]
        self.j_latch = None

    def load(self, code):
        """The lines and epsilon take `code` in cycle 2 of the run that started at the last edge."""
        run = self.run
        if run is None or run.loaded or self.load_time is None:
            raise RuntimeError("no run is waiting for its code")
        if code.n > run.m - 2:
            raise ValueError(f"n = {code.n} beyond m-2 for m = {run.m}")
        plain, raised = self.periods(code.band, code.fine, run.start)
        cycles = [plain] * (run.m - 2 - code.n) + [raised] * code.n
        cycles[0] += self.crossings.first_cycle(run.before, code)
        periods = [*run.periods[:2], *cycles]
        run.periods = np.array(periods)
        a_one = run.start + self.ref_to_a
        starts = [a_one + offset for offset in accumulate(periods[:-1], initial=0.0)]
        self.rises += starts[2:]
        run.cycle_m = starts[-1]
        run.fall_m = starts[-1] + self.oscillator.high_fraction * run.periods[-1]
        run.j_m = starts[-1] + run.periods[-1] - self.j_to_a
        run.loaded = True
        self.loaded = code

    def clear(self, time):
        """osc_rst_n low: srflop cleared and the divider preset until release."""
        self._stop(time)
        self.held_until = np.inf

    def release(self, time):
        self.held_until = time

    def _stop(self, time):
        run = self.run
        if run is not None:
            # the lines never loaded a code that was due after the stop
            if run.load_time > time:
                self.loaded = run.before
            self.j_latch = run.j_m if run.loaded and run.j_m < time else None
            while self.rises and self.rises[-1] > time:
                self.rises.pop()
        self.run, self.dead = None, False


# Controller

class Controller:
    """The loop controller: search, tracking on the run length R, lock flag and restarts, clocked once an edge.

    Register writes wait for the next clock. The code outputs after a clock are the code of the run that
    starts at that reference edge, chosen with the decision taken there.
    """

    def __init__(self, m=8, c_lo=C_LO, c_hi=C_HI, whole_steps=True):
        if not 0 <= c_lo < c_hi <= CODE_MAX:
            raise ValueError(f"lock window {c_lo} to {c_hi} is not inside 0 to {CODE_MAX}")
        self.c_lo, self.c_hi = c_lo, c_hi
        self.whole_steps = whole_steps
        self.reset(m)

    @classmethod
    def tracking(cls, m, band, length, **options):
        """A controller already tracking at run length R, as after a run at the same R."""
        controller = cls(m, **options)
        low, high = length_range(m)
        if not low <= length <= high:
            raise ValueError(f"run length {length} outside {low} to {high} for m = {m}")
        code, remainder = divmod(length, m)
        eps12 = int(2 * remainder >= m)
        controller._output(band, code, next_code(length, code + eps12, m)[1], eps12)
        controller._track(length)
        return controller

    def reset(self, m=8):
        msel_for(m)
        self.m = m
        self.open_loop = False
        self.bypass = False
        self.code_set = Code(0, 0, 0)
        self.pending = []
        self.band = self.selg = self.seln = self.n = self.eps12 = 0
        self.length = None
        self._restart()
        self.restart_oscillator = False
        self.used = False
        self.cleared = False

    # register port

    def write_ctrl(self, m=None, open_loop=None, bypass=None, restart=False):
        if m is not None:
            msel_for(m)
        self.pending.append(("ctrl", m, open_loop, bypass, restart))

    def write_code_set(self, code):
        if not isinstance(code, Code):
            raise TypeError(f"{code!r} is not a Code")
        self.pending.append(("code_set", code))

    def refdet(self, flag):
        """no_ref as it acts between clock edges: lock down and cal_error up at once."""
        if flag:
            self.lock = False
            self._fail("missing reference")

    @property
    def code(self):
        return Code(self.band, self.selg, self.seln, self.n, self.eps12)

    @property
    def fine(self):
        return SELN_STEPS * self.selg + self.seln

    # one clk_ctl edge

    def clock(self, decision, no_ref=False):
        self.used = False
        self.cleared = False
        self.restart_oscillator = False
        if self._apply_writes():
            return

        if no_ref:
            self.refdet(True)
            self.alternating = 0
            self.skip = True
            return
        if self.state == "bypass":
            self.lock = False
            return
        if self.skip or decision is None:
            self.skip = False
            return
        decision = Decision(decision)

        early = decision == Decision.EARLY
        if not early and self.band == 0 and self.fine == 0 and self.n == 0:
            self._fail("too fast")
        self.used = True

        locked = self.lock
        self._count(early)
        if self.state in ("scan", "seln"):
            self._search(early)
        elif self.state == "track":
            self._step(early, locked)

        # An overrun counts as late, and the run it belongs to is restarted, so its next decision is dropped.
        if decision == Decision.OVERRUN:
            self.lock = False
            self.alternating = 0
            self.skip = True
            self.restart_oscillator = True

    def _apply_writes(self):
        """Register writes of the last cycle. True when they restart the loop, which voids this decision."""
        restarted = False
        for write in self.pending:
            if write[0] == "code_set":
                self.code_set = write[1]
                continue
            _, m, open_loop, bypass, restart = write
            was_open, was_bypass = self.open_loop, self.bypass
            if open_loop is not None:
                self.open_loop = bool(open_loop)
            if bypass is not None:
                self.bypass = bool(bypass)
            changed = m is not None and m != self.m
            if changed:
                self.m = m

            if self.bypass:
                self.state, self.lock = "bypass", False
                self.cleared = True
            elif restart or changed or was_bypass:
                self._restart()
                restarted = self.cleared = True
            elif self.open_loop:
                self._open()
            elif was_open:
                self._resume()
        self.pending = []
        if self.state == "open":
            self._hold_code_set()
        return restarted

    # mode changes

    def _restart(self):
        self.cal_error, self.causes = False, set()
        self._clear_counts()
        self.skip = True
        self.restart_oscillator = True
        if self.open_loop:
            self._open()
            return
        self.state = "scan"
        self.moved = None
        self.length = None
        self._output(0, 0, 0, 0)

    def _open(self):
        self.state = "open"
        self._hold_code_set()

    def _hold_code_set(self):
        code = self.code_set
        self._output(code.band, code.fine, min(code.n, self.m - 2), 0)
        self.length = self.m * code.fine + self.n

    def _resume(self):
        self._track(self.m * self.fine + self.n)

    def _track(self, length):
        self.state = "track"
        self.length = length
        self.whole = True
        self.whole_taken = False

    def _clear_counts(self):
        self.lock = False
        self.alternating = 0
        self.repeats = 0
        self.last = None

    def _output(self, band, fine, n, eps12):
        self.band = band
        self.selg, self.seln = divmod(fine, SELN_STEPS)
        self.n, self.eps12 = n, eps12

    def _fail(self, cause):
        self.cal_error = True
        self.causes.add(cause)

    # search

    def _search(self, early):
        c12 = self.fine
        if self.state == "scan":
            if not early:
                self.state, self.bit = "seln", SELN_STEPS // 2
                self.selg, self.seln = max(self.selg - 1, 0), self.bit
            elif self.band == BANDS - 1 and self.selg >= SELG_HIGH:
                self._fail("too slow")
                self.selg = min(self.selg + 1, SELG_MAX)
            elif self.selg == SELG_HIGH:
                self.band, self.selg = self.band + 1, SELG_LOW
            else:
                self.selg += 1
            return

        # binary search of seln, most significant bit first
        if not early:
            self.seln -= self.bit
        self.bit //= 2
        if self.bit:
            self.seln += self.bit
            return

        # A search may move up again after moving up, but down only as its first move, so it always ends.
        fine = self.fine
        if fine > self.c_hi and self.band < BANDS - 1 and self.moved != "down":
            self._move(self.band + 1, "up")
        elif fine < self.c_lo and self.band > 0 and self.moved is None:
            self._move(self.band - 1, "down")
        else:
            code, n, eps12 = next_code(self.m * fine, c12, self.m)
            self._output(self.band, code, n, eps12)
            self._track(self.m * fine)
            # the decision that ends the search starts no run of identical decisions
            self.repeats = 0

    def _move(self, band, direction):
        self.state, self.moved = "scan", direction
        self._output(band, 0, 0, 0)

    # tracking

    def _count(self, early):
        if early == self.last:
            self.repeats += 1
            self.alternating = 1
        else:
            self.repeats = 1
            self.alternating += 1
        self.last = early

        if self.alternating >= LOCK_ALTERNATIONS and not self.lock:
            self.lock = True
            self.whole = True
        if self.repeats >= UNLOCK_REPEATS:
            self.lock = False

    def _step(self, early, locked):
        if self.repeats == 1 and self.whole_taken:
            self.whole, self.whole_taken = False, False
        if self.repeats >= 2 * self.m:
            self.whole = True

        # In lock the third identical decision only drops the flag, and the fourth is the first whole step.
        whole = self.whole_steps and self.whole and self.repeats >= UNLOCK_REPEATS and not locked
        size = self.m if whole else 1
        if size > 1:
            self.whole_taken = True

        # Only a step from the end of the range raises the error. A whole-code step that would cross an end
        # stops there, because it only guesses that the lock point is a code away.
        low, high = length_range(self.m)
        length = self.length + (size if early else -size)
        if not low <= length <= high:
            if self.length in (low, high):
                self._fail("code out of range")
            length = min(max(length, low), high)
        c12 = self.fine + self.eps12
        code, n, eps12 = next_code(length, c12, self.m)
        self._output(self.band, code, n, eps12)
        self.length = length


# Loop runs

@dataclass
class Trace:
    """One entry a reference edge: bbpd's decision there and the controller's state after its clock."""

    times: np.ndarray
    decisions: np.ndarray
    used: np.ndarray
    errors: np.ndarray
    bands: np.ndarray
    codes: np.ndarray
    ns: np.ndarray
    eps12: np.ndarray
    lengths: np.ndarray
    lock: np.ndarray
    cal_error: np.ndarray
    states: np.ndarray

    @property
    def lock_cycle(self):
        """Index of the first edge with the flag up, or None."""
        rises = np.flatnonzero(self.lock)
        return int(rises[0]) if rises.size else None

    @property
    def held_from(self):
        """Index of the edge from which the flag stays up to the end, or None."""
        if not self.lock.size or not self.lock[-1]:
            return None
        drops = np.flatnonzero(~self.lock)
        return int(drops[-1]) + 1 if drops.size else 0

    @property
    def locked(self):
        return self.held_from is not None


_COLUMNS = {
    "times": float,
    "decisions": int,
    "used": bool,
    "errors": float,
    "bands": int,
    "codes": int,
    "ns": int,
    "eps12": int,
    "lengths": float,
    "lock": bool,
    "cal_error": bool,
    "states": object,
}


def reference_edges(cycles, t_ref=20e-9, gaps=None, start=0.0):
    """Times of `cycles` reference edges; `gaps` maps an edge index to extra seconds before that edge."""
    if cycles < 1 or not t_ref > 0:
        raise ValueError(f"{cycles} edges of {t_ref} s")
    extra = np.zeros(cycles)
    for index, seconds in (gaps or {}).items():
        if not 0 < index < cycles or seconds < 0:
            raise ValueError(f"gap of {seconds} s before edge {index}")
        extra[index] = seconds
    return start + np.arange(cycles) * t_ref + np.cumsum(extra)


def simulate(plant, controller, edges, events=None, latency=0):
    """Close the loop over the reference edges at `edges` (s).

    `events` maps an edge index to a function of (controller, plant), called before that edge, for register
    writes and plant changes. `latency` hands each decision to the controller that many edges late, as a
    controller that registered the decision before using it would.
    """
    edges = np.asarray(edges, dtype=float)
    waiting = deque()
    history = {name: [] for name in _COLUMNS}

    for index, time in enumerate(edges):
        if events and index in events:
            events[index](controller, plant)

        decision = plant.edge(time)
        waiting.append(decision)
        seen = waiting.popleft() if len(waiting) > latency else None
        controller.clock(seen, plant.no_ref(time + CLOCK_DELAY))

        plant.bypass = controller.state == "bypass"
        plant.m = controller.m
        if plant.load_time is not None:
            plant.load(controller.code)
        if controller.restart_oscillator and index + 1 < len(edges):
            following = edges[index + 1]
            plant.clear((time + following) / 2 + 0.5e-9)
            plant.release(following - 1e-9)

        length = np.nan if controller.length is None else controller.length
        row = (time, decision, controller.used, plant.error, controller.band, controller.fine, controller.n,
               controller.eps12, length, controller.lock, controller.cal_error, controller.state)
        for name, value in zip(_COLUMNS, row):
            history[name].append(value)

    return Trace(**{name: np.array(history[name], dtype=kind) for name, kind in _COLUMNS.items()})


# Calls for the model bench

def _timing(options):
    plant_names = ("ref_to_a", "j_to_a", "offset", "refdet", "count_hold")
    controller_names = ("c_lo", "c_hi", "whole_steps")
    unknown = set(options) - set(plant_names) - set(controller_names)
    if unknown:
        raise TypeError(f"unknown timing arguments {sorted(unknown)}")
    return ({name: options[name] for name in plant_names if name in options},
            {name: options[name] for name in controller_names if name in options})


def _run_offset(plant_options):
    """What a run's length must add to reach the reference edge at bbpd: reference to A less J to A, and bbpd's
    offset."""
    return (plant_options.get("ref_to_a", REF_TO_A) - plant_options.get("j_to_a", J_TO_A)
            + plant_options.get("offset", 0.0))


def cold_start(oscillator, m=12, t_ref=20e-9, cycles=1000, supply=0.0, ratio=1.0, jitter=0.0, seed=None,
               **timing):
    """Trace from reset (band 0, C = 0) over `cycles` reference edges."""
    return cold_start_causes(oscillator, m, t_ref, cycles, supply, ratio, jitter, seed, **timing)[0]


def cold_start_causes(oscillator, m=12, t_ref=20e-9, cycles=1000, supply=0.0, ratio=1.0, jitter=0.0, seed=None,
                      **timing):
    """The cold start's trace and the causes of cal_error standing after its last edge (an empty set when none)."""
    plant_options, controller_options = _timing(timing)
    plant = Plant(oscillator, m, jitter=jitter, seed=seed, supply=supply, ratio=ratio, **plant_options)
    controller = Controller(m, **controller_options)
    trace = simulate(plant, controller, reference_edges(cycles, t_ref))
    return trace, set(controller.causes)


def cold_start_us(oscillator, m=12, t_ref=20e-9, cycles=1000, **timing):
    """Time from reset to the lock flag rising for good, in us, or None when it never does."""
    trace = cold_start(oscillator, m, t_ref, cycles, **timing)
    if trace.held_from is None or trace.cal_error[-1]:
        return None
    return float(trace.times[trace.held_from] * 1e6)


def relock_cycles(oscillator, m=8, codes=4, t_ref=20e-9, band=None, cycles=200, **timing):
    """Reference cycles from a run `codes` fine codes below lock (above when negative) to the flag rising.

    The band is the one a cold start settles in unless given. None when the flag does not rise.
    """
    plant_options, controller_options = _timing(timing)
    if band is None:
        band = int(cold_start(oscillator, m, t_ref, **timing).bands[-1])
    length = lock_run_length(oscillator, m, t_ref, band, _run_offset(plant_options)) - codes * m
    controller = Controller.tracking(m, band, length, **controller_options)
    plant = Plant(oscillator, m, **plant_options)
    plant.loaded = controller.code
    trace = simulate(plant, controller, reference_edges(cycles, t_ref))
    return trace.lock_cycle


def ramp_lock_held(oscillator, m=10, rate=10e3, start=-0.03, stop=0.03, t_ref=20e-9, settle=500, hold=50,
                   **timing):
    """True when the flag, up after a cold start at supply offset `start`, stays up through a ramp to `stop`.

    `rate` is in V/s (1e4 is 10 mV/us) and the offsets in V.
    """
    if not rate > 0:
        raise ValueError(f"ramp rate {rate} V/s is not positive")
    ramp_start = settle * t_ref
    ramp_time = abs(stop - start) / rate
    slope = np.sign(stop - start) * rate

    def supply(time):
        return start + slope * min(max(time - ramp_start, 0.0), ramp_time)

    cycles = settle + int(np.ceil(ramp_time / t_ref)) + hold
    trace = cold_start(oscillator, m, t_ref, cycles, supply=supply, **timing)
    return _held(trace, settle)


def drift_lock_held(oscillator, m=12, start=1.0, stop=1 / 1.4, cycles=20000, t_ref=20e-9, settle=500, hold=50,
                    **timing):
    """True when the flag, up after a cold start with the table scaled by `start`, stays up while the scale
    moves geometrically to `stop` over `cycles` reference cycles."""
    if not (start > 0 and stop > 0 and cycles > 0):
        raise ValueError(f"drift from {start} to {stop} over {cycles} cycles")
    drift_start = settle * t_ref
    drift_time = cycles * t_ref

    def ratio(time):
        share = min(max(time - drift_start, 0.0), drift_time) / drift_time
        return start * (stop / start) ** share

    trace = cold_start(oscillator, m, t_ref, settle + cycles + hold, ratio=ratio, **timing)
    return _held(trace, settle)


def lock_fraction(oscillator, m=10, jitter=1e-12, cycles=5000, seed=1, t_ref=20e-9, settle=500, **timing):
    """Share of reference cycles with the flag up, with random jitter (rms, s) on J_m, after a cold start."""
    trace = cold_start(oscillator, m, t_ref, settle + cycles, jitter=jitter, seed=seed, **timing)
    return float(trace.lock[settle:].mean())


def _held(trace, settle):
    return bool(trace.lock[settle - 1:].all() and not trace.cal_error.any())


# Lock-point sweep

# A start at the lock point raises the flag about ten edges later, so 30 edges settle it, and the last 24 hold
# a repeating pattern of up to twelve decisions twice.
SWEEP_SETTLE = 30
SWEEP_HOLD = 24
SPREAD_CYCLES = 10

_SYMBOLS = {Decision.EARLY: "+", Decision.LATE: "-", Decision.OVERRUN: "o"}


@dataclass(frozen=True)
class LockPoint:
    m: int
    length: int
    position: float     # where the reference lies in the step from the run at R to the run at R+1, 0 to 1
    pattern: str = ""   # repeating decisions of a point that never holds lock: + early, - late, o overrun


@dataclass
class Sweep:
    points: int
    spread: float       # s, worst period_pp over every point
    worst: LockPoint
    unlocked: list


def lock_point_sweep(oscillator, band, codes, ms=(8, 10, 12), positions=4, crossings=None, settle=SWEEP_SETTLE,
                     hold=SWEEP_HOLD, **timing):
    """Every lock point at each m whose run length R has its code in `codes`, without noise.

    The reference sits at `positions` places spread evenly inside the step from the steady run at R to the one
    at R+1, moved by the run offset as in lock_run_length. Each point starts tracking at R with the plant
    holding the same code and runs `settle` + `hold` reference edges. It holds lock when the flag is up at every
    one of the last `hold` edges. Its spread is period_pp of the output over the last ten reference cycles,
    counting the cycle across each reference edge, as the loop bench does.
    """
    plant_options, controller_options = _timing(timing)
    codes = sorted({operator.index(code) for code in codes})
    if not codes or codes[0] < 0 or codes[-1] >= CODE_MAX:
        raise ValueError(f"sweep codes {codes[:1]} to {codes[-1:]} are not inside 0 to {CODE_MAX - 1}")
    if positions < 1 or hold < 1 or settle + hold < SPREAD_CYCLES + 1:
        raise ValueError(f"{positions} positions, {settle} + {hold} edges")
    offset = _run_offset(plant_options)

    points, spread, worst, unlocked = 0, -np.inf, None, []
    for m in ms:
        for length in (m * code + remainder for code in codes for remainder in range(m)):
            low, high = steady_time(oscillator, m, band, length), steady_time(oscillator, m, band, length + 1)
            for index in range(positions):
                position = (index + 0.5) / positions
                t_ref = offset + low + position * (high - low)
                controller = Controller.tracking(m, band, length, **controller_options)
                plant = Plant(oscillator, m, crossings=crossings, **plant_options)
                plant.loaded = controller.code
                trace = simulate(plant, controller, reference_edges(settle + hold, t_ref))

                edges = trace.times[-SPREAD_CYCLES - 1:]
                figure = period_pp(plant.output_edges, edges[0], edges[-1] + 0.5 * t_ref / m)
                points += 1
                if figure > spread:
                    spread, worst = figure, LockPoint(m, length, position)
                if not (trace.lock[-hold:].all() and not trace.cal_error[-hold:].any()):
                    unlocked.append(LockPoint(m, length, position, decision_pattern(trace.decisions[-hold:])))
    return Sweep(points, float(spread), worst, unlocked)


def decision_pattern(decisions):
    """The shortest run of decisions that repeats over the whole sequence, in the rotation that sorts first
    (+++--- rather than -+++--), or the whole sequence when nothing repeats twice."""
    symbols = "".join(_SYMBOLS[Decision(decision)] for decision in decisions)
    if not symbols:
        raise ValueError("no decisions")
    for size in range(1, len(symbols) // 2 + 1):
        if all(symbols[index] == symbols[index + size] for index in range(len(symbols) - size)):
            unit = symbols[:size]
            return min(unit[shift:] + unit[:shift] for shift in range(size))
    return symbols
