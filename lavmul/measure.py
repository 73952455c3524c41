"""Edge, period, duty, lock and power measurements on sampled waveforms, in seconds and volts."""

from dataclasses import dataclass

import numpy as np


def edges(time, value, threshold, edge="rise", hysteresis=0.1):
    """Times at which `value` crosses `threshold`, rising or falling, by linear interpolation.

    An edge counts only once the signal has gone from beyond threshold - hysteresis/2 on one side to beyond
    threshold + hysteresis/2 on the other, so noise near the threshold never adds an edge. Its time is the
    last crossing of the threshold itself on the way.
    """
    time, value = _series(time, value)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    if not hysteresis >= 0:
        raise ValueError(f"hysteresis must be zero or more, not {hysteresis}")

    # a falling edge is a rising edge of the negated signal
    if edge == "fall":
        value, threshold = -value, -threshold
    low, high = threshold - hysteresis / 2, threshold + hysteresis / 2

    # side of the band at every sample, carried through the band
    side = np.where(value > high, 1, np.where(value < low, -1, 0))
    last = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), 0))
    held = side[last]
    arrivals = np.flatnonzero((held[:-1] == -1) & (held[1:] == 1)) + 1

    found = []
    for arrival in arrivals:
        start = last[arrival - 1]
        segment = value[start:arrival + 1]
        up = np.flatnonzero((segment[:-1] < threshold) & (segment[1:] >= threshold))
        k = start + up[-1]
        fraction = (threshold - value[k]) / (value[k + 1] - value[k])
        found.append(time[k] + fraction * (time[k + 1] - time[k]))

    if not found:
        raise ValueError(f"no {edge} edge through {abs(threshold):g} found")
    return np.array(found)


def periods(rises):
    """Periods between successive edges."""
    rises = _edge_times(rises, "edges", minimum=2)
    return np.diff(rises)


def frequency(rises, start=None, stop=None):
    """Mean frequency over the whole periods inside the window, in Hz."""
    inside = _inside(_edge_times(rises, "edges"), start, stop, minimum=2)
    return (inside.size - 1) / (inside[-1] - inside[0])


def period_pp(rises, start=None, stop=None):
    """Longest minus shortest of the whole periods inside the window."""
    inside = _inside(_edge_times(rises, "edges"), start, stop, minimum=3)
    spans = np.diff(inside)
    return spans.max() - spans.min()


def duty_cycles(rises, falls):
    """High time over period for every cycle from one rising edge to the next.

    Exactly one falling edge must lie inside each cycle, otherwise the edges belong to different signals or
    one edge was lost.
    """
    rises = _edge_times(rises, "rising edges", minimum=2)
    falls = _edge_times(falls, "falling edges")

    # falls inside each cycle
    first = np.searchsorted(falls, rises[:-1], side="right")
    after = np.searchsorted(falls, rises[1:], side="left")
    bad = np.flatnonzero(after - first != 1)
    if bad.size:
        cycle = bad[0]
        raise ValueError(f"{after[cycle] - first[cycle]} falling edges between the rising edges at "
                         f"{rises[cycle]:.6g} s and {rises[cycle + 1]:.6g} s")

    high = falls[first] - rises[:-1]
    return high / np.diff(rises)


def duty_cycle(rises, falls):
    """Mean of the per-cycle duty cycles."""
    return float(np.mean(duty_cycles(rises, falls)))


def cycle_counts(rises, markers):
    """Rising edges of a signal in each interval [marker k, marker k+1), for instance output cycles per run."""
    rises = _edge_times(rises, "signal edges")
    markers = _edge_times(markers, "marker edges", minimum=2)
    return np.diff(np.searchsorted(rises, markers, side="left"))


def run_end(rises_j, start, stop, reference_s):
    """The J edge that ends the run from the reference edge at `start` to the one at `stop`: the rising edge of J
    nearest `stop` among those from half a reference period after `start` to half a period after `stop`, or None
    when there is none."""
    rises_j = np.asarray(rises_j, dtype=float)
    near = rises_j[(rises_j > start + 0.5 * reference_s) & (rises_j < stop + 0.5 * reference_s)]
    return float(near[np.argmin(abs(near - stop))]) if near.size else None


def edges_before(rises, moment):
    """Edges strictly before `moment`, for instance reference cycles before the lock flag rose."""
    rises = _edge_times(rises, "edges")
    if not np.isfinite(moment):
        raise ValueError(f"moment is {moment}")
    return int(np.searchsorted(rises, moment, side="left"))


@dataclass(frozen=True)
class Lock:
    time: float | None
    held: bool


def lock_flag(time, flag, threshold=0.6):
    """When a sampled lock flag is first up, and whether it stays up from then to the last sample.

    The flag is up where it exceeds `threshold`. `time` is None (and `held` False) when it never is. A flag
    that is up at the first sample reads as up at that time.
    """
    time, flag = _series(time, flag)
    up = flag > threshold
    if not up.any():
        return Lock(None, False)

    first = int(np.argmax(up))
    if first == 0:
        moment = float(time[0])
    else:
        fraction = (threshold - flag[first - 1]) / (flag[first] - flag[first - 1])
        moment = float(time[first - 1] + fraction * (time[first] - time[first - 1]))
    return Lock(moment, bool(up[first:].all()))


def average_power(time, current, voltage, start, stop):
    """Mean power that a supply source delivers over [start, stop], by the trapezoidal rule.

    `current` is the source's own branch current as ngspice writes it, i(vdd), which is negative while the
    source delivers power. `voltage` is an array or a constant. A negative result raises, because it means
    the current was given with the wrong sign or the wrong source was probed.
    """
    time, current = _series(time, current)
    voltage = np.broadcast_to(np.asarray(voltage, dtype=float), time.shape)
    if not np.all(np.isfinite(voltage)):
        raise ValueError("voltage holds a value that is not finite")
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window [{start}, {stop}] is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window [{start:.6g}, {stop:.6g}] s lies outside the data "
                         f"[{time[0]:.6g}, {time[-1]:.6g}] s")

    # window with interpolated ends
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    power = -np.interp(grid, time, current) * np.interp(grid, time, voltage)

    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    mean = energy / (stop - start)
    if mean < 0:
        raise ValueError(f"the source absorbs {-mean:.6g} W on average; "
                         "give its branch current, which is negative while it delivers power")
    return float(mean)


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise ValueError(f"time {time.shape} and value {value.shape} must be one-dimensional and alike")
    if time.size < 2:
        raise ValueError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the samples hold a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time goes backwards")
    return time, value


def _edge_times(times, what, minimum=1):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise ValueError(f"{what} must be one-dimensional")
    if times.size < minimum:
        raise ValueError(f"{times.size} {what} where at least {minimum} are needed")
    if not np.all(np.isfinite(times)):
        raise ValueError(f"{what} hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{what} are not in increasing order")
    return times


def _inside(times, start, stop, minimum):
    start = times[0] if start is None else start
    stop = times[-1] if stop is None else stop
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise ValueError(f"window [{start}, {stop}] is empty")
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < minimum:
        raise ValueError(f"{inside.size} edges in the window [{start:.6g}, {stop:.6g}] s "
                         f"where at least {minimum} are needed")
    return inside
