"""Event-driven model of the lavmul loop, stepped once per reference edge."""

from collections import deque
from dataclasses import dataclass
from enum import IntEnum

import numpy as np

from .code import BANDS, CODE_MAX, next_code, run_length

LOCK_ALTERNATIONS = 8
UNLOCK_REPEATS = 3


class Decision(IntEnum):
    LATE = -1
    EARLY = 1
    OVERRUN = 2


class Oscillator:
    """Output period against band, fine code and epsilon bit, in seconds.

    `table` holds one row a band and one column for each of the fine codes 0 to 512. Code 512 is reached only
    with the epsilon bit at code 511, where the interpolator puts every unit on tap 32.
    """

    def __init__(self, table):
        table = np.atleast_2d(np.asarray(table, dtype=float))
        if table.ndim != 2 or not 1 <= table.shape[0] <= BANDS or table.shape[1] != CODE_MAX + 2:
            raise ValueError(f"period table is {table.shape}, not (bands, {CODE_MAX + 2}) with 1 to {BANDS} bands")
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise ValueError("period table holds a period that is not a positive number")
        self.table = table

    @classmethod
    def linear(cls, t0, step):
        """T = t0 + C step, with t0 and step given once or once a band."""
        t0, step = np.broadcast_arrays(np.atleast_1d(np.asarray(t0, dtype=float)),
                                       np.atleast_1d(np.asarray(step, dtype=float)))
        return cls(t0[:, None] + step[:, None] * np.arange(CODE_MAX + 2))

    def period(self, band, code, eps=0):
        return float(self.table[band, code + eps])

    def run_periods(self, m, band_prev, code_prev, band, code, n):
        """Periods of the m cycles of one run, cycle 1 first.

        Cycles 1 and 2 run on the code that the lines loaded in the previous run. Cycles 3 to m run on the new
        code, and the last n of them carry the epsilon bit.
        """
        first = [self.period(band_prev, code_prev)] * 2
        rest = [self.period(band, code, int(cycle > m - n)) for cycle in range(3, m + 1)]
        return np.array(first + rest)


def lock_run_length(oscillator, m, t_ref, band=0, offset=0.0):
    """Longest steady run length R that still reads early against a reference period t_ref.

    The run at R is timed after a run on code R // m, one of the codes that the controller settles on for that R.
    """
    lengths = range(m * CODE_MAX + m - 2)
    early = [_steady_time(oscillator, m, band, length) + offset < t_ref for length in lengths]
    if not early[0]:
        raise ValueError(f"the shortest run in band {band} is longer than {t_ref:.6g} s")
    if early[-1]:
        raise ValueError(f"the longest run in band {band} is shorter than {t_ref:.6g} s")
    return max(length for length, reads_early in zip(lengths, early) if reads_early)


def _steady_time(oscillator, m, band, length):
    code_prev = length // m
    code, n = next_code(length, code_prev, m)
    return oscillator.run_periods(m, band, code_prev, band, code, n).sum()


class Controller:
    """Tracking state of the controller: the run length R, the lock counters and the overrun rule.

    A decision steps R by one and the code of the next run follows from R and the code now on the lines, so
    the decision taken at a reference edge sets the run that starts at that same edge.
    """

    def __init__(self, m, band, code, n=0, code_prev=None):
        if not (0 <= band < BANDS and 0 <= code <= CODE_MAX):
            raise ValueError(f"band {band}, code {code} out of range")
        self.m = m
        self.band, self.code, self.n = band, code, n
        self.length = run_length(code if code_prev is None else code_prev, code, n, m)
        self.lock = False
        self.cal_error = False
        self.cause = None
        self.last = None
        self.alternating = 0
        self.repeats = 0
        self.skip = False

    def update(self, decision):
        """Take the decision of one reference edge. Returns False when the decision was ignored."""
        # An overrun reads as late, and the decision of the same run, at the next free edge, is dropped.
        if decision == Decision.OVERRUN:
            if self.band == 0 and self.code == 0:
                self._fail("reference too fast")
            self.skip = True
            self._count(Decision.LATE, alternates=False)
            self._step(-1)
            return True

        if decision not in (Decision.EARLY, Decision.LATE):
            raise ValueError(f"{decision!r} is not a decision")
        if self.skip:
            self.skip = False
            return False

        self._count(decision)
        self._step(1 if decision == Decision.EARLY else -1)
        return True

    def _count(self, decision, alternates=True):
        if decision == self.last:
            self.repeats += 1
            self.alternating = 1
        else:
            self.repeats = 1
            self.alternating += 1
        if not alternates:
            self.alternating = 0
        self.last = decision

        if self.alternating >= LOCK_ALTERNATIONS:
            self.lock = True
        if self.repeats >= UNLOCK_REPEATS:
            self.lock = False

    def _step(self, direction):
        code_prev = self.code
        length = self.length + direction
        code, n = next_code(length, code_prev, self.m)

        # saturate at either end of the band
        if not 0 <= code <= CODE_MAX:
            code, n = (0, 0) if code < 0 else (CODE_MAX, self.m - 3)
            length = run_length(code_prev, code, n, self.m)
            self._fail("code out of range")

        self.length, self.code, self.n = length, code, n

    def _fail(self, cause):
        if not self.cal_error:
            self.cal_error, self.cause = True, cause


@dataclass
class Trace:
    """One entry for each reference edge after the first: the decision taken there and the state after it."""

    decisions: np.ndarray
    ignored: np.ndarray
    errors: np.ndarray
    bands: np.ndarray
    codes: np.ndarray
    ns: np.ndarray
    run_lengths: np.ndarray
    lock: np.ndarray
    cal_error: np.ndarray
    lock_cycle: int | None

    @property
    def locked(self):
        """True when the lock flag rose and stayed up to the last edge."""
        return self.lock_cycle is not None and bool(self.lock[self.lock_cycle - 1:].all())


def simulate(oscillator, m, t_ref, cycles, band, code, n=0, code_prev=None, offset=0.0, latency=0):
    """Run the loop for `cycles` reference edges after the edge at time 0, which starts the first run.

    The first run takes code_prev (default: code) for cycles 1 and 2 and (band, code, n) after. At each later
    edge the mth J edge of the finished run is compared with the reference edge. J reads early when it comes
    first, with `offset` (bbpd offset and refmux mismatch) added to its time. A reference edge that finds the
    run still inside the high half of cycle m, or earlier, is an overrun and starts nothing.

    `latency` delays every decision by that many edges. One edge of latency reproduces a controller that
    registers the decision instead of selecting between precomputed candidates.
    """
    controller = Controller(m, band, code, n, code_prev)
    loaded = (band, code if code_prev is None else code_prev)
    pending = deque()
    history = {name: [] for name in _COLUMNS}

    def begin_run(moment):
        nonlocal loaded
        periods = oscillator.run_periods(m, *loaded, controller.band, controller.code, controller.n)
        loaded = (controller.band, controller.code)
        return moment + periods.sum(), moment + periods[:-1].sum() + periods[-1] / 2

    j_edge, busy = begin_run(0.0)

    for edge in range(1, cycles + 1):
        moment = edge * t_ref

        # bbpd
        if moment < busy:
            decision, error = Decision.OVERRUN, np.nan
        else:
            error = j_edge - moment
            decision = Decision.EARLY if error + offset < 0 else Decision.LATE

        # controller
        pending.append(decision)
        ignored = False
        if len(pending) > latency:
            ignored = not controller.update(pending.popleft())

        row = (decision, ignored, error, controller.band, controller.code, controller.n, controller.length,
               controller.lock, controller.cal_error)
        for name, value in zip(_COLUMNS, row):
            history[name].append(value)

        if decision != Decision.OVERRUN:
            j_edge, busy = begin_run(moment)

    columns = {name: np.array(history[name], dtype=kind) for name, kind in _COLUMNS.items()}
    rises = np.flatnonzero(columns["lock"])
    return Trace(**columns, lock_cycle=int(rises[0]) + 1 if rises.size else None)


_COLUMNS = {
    "decisions": int,
    "ignored": bool,
    "errors": float,
    "bands": int,
    "codes": int,
    "ns": int,
    "run_lengths": int,
    "lock": bool,
    "cal_error": bool,
}
