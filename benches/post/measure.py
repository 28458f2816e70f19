"""Waveform measurements of kragen-pump's benches: cycle averaging, settling, overshoot, ripple.

These are product code: the figures that the sign-off rows judge come from them.  Every function
raises MeasureError when its input is missing, garbled or does not hold what is asked for; none
returns a quiet zero.
"""

import math

import numpy as np


class MeasureError(Exception):
    """The waveform can't give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written as `wrdata FILE v1 v2 ...` (columns t v1 t v2 ...).

    Returns (t, {name: values}).  The file must have exactly 2*len(names) numeric columns, a time
    that rises strictly, and no NaN.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 3:
        raise MeasureError(f"{path}: {data.shape[1]} columns, {data.shape[0]} rows; expected {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not a number")
    t = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(t, data[:, 2 * k]):
            raise MeasureError(f"{path}: the time columns differ")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: time does not rise strictly")
    return t, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def _check(t, v):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise MeasureError("time and value must be equal, one-dimensional and at least 3 long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not a number")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise strictly")
    return t, v


def integral(t, v, start, stop):
    """The integral of the piecewise-linear v from start to stop (both inside the record)."""
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} s lies outside the record {t[0]:g}..{t[-1]:g} s")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2)


def average(t, v, start, stop):
    """The mean of v over start..stop."""
    return integral(t, v, start, stop) / (stop - start)


def cycle_average(t, v, period, start, stop):
    """Averages of v over whole periods: [start + k*period, start + (k+1)*period) up to stop.

    Returns (ends, means): each mean is stamped with the end of its period, so that it only
    reports what has happened by then.
    """
    t, v = _check(t, v)
    if not period > 0:
        raise MeasureError("the period must be positive")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError("the window holds no whole period")
    edges = start + period * np.arange(count + 1)
    if edges[0] < t[0] or edges[-1] > t[-1] * (1 + 1e-12):
        raise MeasureError("the periods reach outside the record")
    # cumulative trapezoid integral, interpolated at the edges
    cumulative = np.concatenate(([0.0], np.cumsum((v[1:] + v[:-1]) * np.diff(t) / 2)))
    at_edges = []
    for edge in edges:
        k = min(max(np.searchsorted(t, edge, side="right") - 1, 0), len(t) - 2)
        fraction = (edge - t[k]) / (t[k + 1] - t[k])
        value_at = v[k] + fraction * (v[k + 1] - v[k])
        at_edges.append(cumulative[k] + (v[k] + value_at) / 2 * (edge - t[k]))
    means = np.diff(at_edges) / period
    return edges[1:], means


def settling_time(ends, means, event, final, tolerance):
    """Time from event until the cycle averages stay within tolerance (a fraction) of final.

    Raises MeasureError if they are still outside at the last average, so that a run too short to
    settle never passes.
    """
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    band = abs(final) * tolerance
    after = ends > event
    if not np.any(after):
        raise MeasureError("no average after the event")
    outside = after & (np.abs(means - final) > band)
    if outside[-1]:
        raise MeasureError("the averages are outside the band at the end of the record")
    if not np.any(outside):
        return float(ends[after][0] - event)
    last = np.nonzero(outside)[0][-1]
    return float(ends[last + 1] - event)


def step_overshoot_pct(ends, means, start, stop, initial, final):
    """Overshoot of a step from initial to final, in percent of the step, over start..stop.

    For a rising step the largest average counts, for a falling one the smallest; an average
    that never passes final gives a negative figure (how far short it stayed).
    """
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    step = final - initial
    if step == 0:
        raise MeasureError("a step of zero has no overshoot")
    window = (ends > start) & (ends <= stop)
    if not np.any(window):
        raise MeasureError("no average in the window")
    beyond = (means[window] - final) / step
    return float(100 * np.max(beyond))


def excess_pct(ends, means, start, stop, final):
    """How far the averages rise above final over start..stop, in percent of final (negative if never)."""
    ends, means = np.asarray(ends, float), np.asarray(means, float)
    window = (ends > start) & (ends <= stop)
    if not np.any(window) or final == 0:
        raise MeasureError("no average in the window, or a final value of zero")
    return float(100 * (np.max(means[window]) - final) / abs(final))


def peak_to_peak(t, v, start, stop):
    """max - min of v over start..stop (the samples inside, and the two ends interpolated)."""
    t, v = _check(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window outside the record")
    inside = v[(t >= start) & (t <= stop)]
    ends = np.interp([start, stop], t, v)
    both = np.concatenate((inside, ends))
    return float(np.max(both) - np.min(both))


def first_crossing(t, v, level, start, falling):
    """The first time after start at which v crosses level (falling or rising), interpolated."""
    t, v = _check(t, v)
    k0 = np.searchsorted(t, start)
    for k in range(max(k0, 1), len(t)):
        a, b = v[k - 1], v[k]
        if (falling and a > level >= b) or (not falling and a < level <= b):
            return float(t[k - 1] + (level - a) / (b - a) * (t[k] - t[k - 1]))
    raise MeasureError(f"v never crosses {level:g} after {start:g} s")
