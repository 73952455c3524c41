"""Event-driven model of the lavmul loop: the oscillator plant and the controller, one reference edge a step."""

from collections import deque
from dataclasses import dataclass
from enum import IntEnum

import numpy as np

from .code import (BANDS, CODE_MAX, SELG_HIGH, SELG_LOW, SELG_MAX, SELN_STEPS, Code, length_range, msel_for,
                   next_code)

LOCK_ALTERNATIONS = 8
UNLOCK_REPEATS = 3

# lock window of the search (fine codes), from the drift ratio D of about 1.4
C_LO = 100
C_HI = 300

CLOCK_DELAY = 300e-12


class Decision(IntEnum):
    LATE = -1
    EARLY = 1
    OVERRUN = 2


# Oscillator

def _table(values, name):
    table = np.atleast_2d(np.asarray(values, dtype=float))
    if table.ndim != 2 or not 1 <= table.shape[0] <= BANDS or table.shape[1] != CODE_MAX + 2:
        raise ValueError(f"{name} table is {table.shape}, not (bands, {CODE_MAX + 2}) with 1 to {BANDS} bands")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError(f"{name} table holds a period that is not a positive number")
    return table


class Oscillator:
    """Oscillator period in seconds against band, fine code and supply.

    `table` has a row a band and a column for each code 0 to 512, where 512 is code 511 with eps. `low` and
    `high` are the same tables at `supply_step` volts below and above the corner's supply, and the period is
    the parabola through the three. A is high for `high_fraction` of a cycle.
    """

    def __init__(self, table, low=None, high=None, supply_step=0.03, high_fraction=0.5):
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
    def banded(cls, fixed, step, band_ratio=1.4, bands=BANDS, spread=0.0, seed=None, **options):
        """Fixed period plus code steps of step * band_ratio**band, each drawn within +-spread of a step."""
        rng = np.random.default_rng(seed)
        rows = []
        for band in range(bands):
            steps = step * band_ratio ** band * (1 + rng.uniform(-spread, spread, CODE_MAX + 1))
            rows.append(fixed + np.concatenate([[0.0], np.cumsum(steps)]))
        return cls(np.array(rows), **options)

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
        return Oscillator(self.table * ratio,
                          None if self.low is None else self.low * ratio,
                          None if self.high is None else self.high * ratio,
                          self.supply_step, self.high_fraction)

    def period(self, band, code, supply=0.0, ratio=1.0):
        """Period at a band and code (or an array of codes), `supply` volts off the nominal."""
        nominal = self.table[band, code]
        if self.low is None or supply == 0:
            return nominal * ratio
        x = supply / self.supply_step
        low, high = self.low[band, code], self.high[band, code]
        return (nominal + x * (high - low) / 2 + x * x * (high + low - 2 * nominal) / 2) * ratio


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
    """Length in seconds of a run at R = mC + r held by the eps12 rule: r cycles at C+1, m-r at C."""
    code, remainder = divmod(length, m)
    periods = oscillator.period(band, np.array([code, code + 1]), supply, ratio)
    return (m - remainder) * periods[0] + remainder * periods[1]


def lock_run_length(oscillator, m, t_ref, band=0, offset=0.0):
    """Longest run length R in `band` whose run, plus `offset`, still ends before the reference period."""
    low, high = length_range(m)
    lengths = np.arange(low, high + 1)
    codes, remainders = np.divmod(lengths, m)
    times = (m - remainders) * oscillator.table[band, codes] + remainders * oscillator.table[band, codes + 1]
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
    of the next run use that code plus its eps12. `supply` and `ratio` are numbers or functions of time (s)
    giving the supply offset in volts and a scale on every period (temperature drift). bbpd compares the
    blocked mth J edge, plus `offset` and a Gaussian `jitter` (rms, s), with the reference edge.
    """

    def __init__(self, oscillator, m, ref_to_a=200e-12, j_to_a=200e-12, offset=0.0, jitter=0.0, seed=None,
                 supply=0.0, ratio=1.0, refdet=200e-9, refdet_release=1e-9, count_hold=100e-9):
        msel_for(m)
        if jitter < 0:
            raise ValueError(f"jitter {jitter} s is negative")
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

    def periods(self, band, codes, time):
        codes = np.asarray(codes)
        if band >= self.oscillator.bands or codes.min() < 0 or codes.max() > CODE_MAX + 1:
            raise ValueError(f"band {band}, codes {codes.min()} to {codes.max()} are outside the period table")
        return self.oscillator.period(band, codes, self.supply(time), self.ratio(time))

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
        c12 = before.fine + before.eps12
        first = self.periods(before.band, [c12, c12], time)
        a_one = time + self.ref_to_a
        self.load_time = a_one + first[0] + first[1] / 2
        self.run = _Run(time, self.m, first, self.load_time, before)
        self.j_latch = None

    def load(self, code):
        """The lines and epsilon take `code` in cycle 2 of the run that started at the last edge."""
        run = self.run
        if run is None or run.loaded or self.load_time is None:
            raise RuntimeError("no run is waiting for its code")
        if code.n > run.m - 2:
            raise ValueError(f"n = {code.n} beyond m-2 for m = {run.m}")
        codes = [code.fine] * (run.m - 2 - code.n) + [code.fine + 1] * code.n
        rest = self.periods(code.band, codes, run.start) if codes else np.empty(0)
        run.periods = np.concatenate([run.periods[:2], rest])
        starts = run.start + self.ref_to_a + np.concatenate([[0.0], np.cumsum(run.periods[:-1])])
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
    offset = plant_options.get("ref_to_a", 200e-12) - plant_options.get("j_to_a", 200e-12)
    offset += plant_options.get("offset", 0.0)
    length = lock_run_length(oscillator, m, t_ref, band, offset) - codes * m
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
