"""Eye figures from sampled waveforms: sampling instants, bit alignment, eye height and eye width."""

import numpy as np


class MeasureError(Exception):
    """The waveforms can't give the figure: a missing or malformed trace, no clock, no bits."""


def _check_trace(t, v, name):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError(f"{name}: time and value traces differ in shape or are empty")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError(f"{name}: the trace holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return t, v


def rising_crossings(t, v, level):
    """Times where v crosses level going up, by linear interpolation."""
    t, v = _check_trace(t, v, "clock")
    below, above = v[:-1] < level, v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def sample(t, v, times):
    t, v = _check_trace(t, v, "signal")
    times = np.asarray(times, float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("a sampling instant lies outside the simulated time")
    return np.interp(times, t, v)


def align(decisions, sent, period=None):
    """The lag L for which decisions[j] == sent[j + L] most often, searched over every lag that fits.

    Returns (lag, errors). sent must be longer than decisions by the lags searched.
    """
    decisions, sent = np.asarray(decisions, int), np.asarray(sent, int)
    if decisions.size == 0:
        raise MeasureError("no decisions to align")
    lags = range((period or sent.size - decisions.size + 1))
    if sent.size < decisions.size + len(lags) - 1:
        raise MeasureError("the sent sequence is too short for the lags searched")
    errors = [int(np.count_nonzero(decisions != sent[lag:lag + decisions.size])) for lag in lags]
    best = int(np.argmin(errors))
    return best, errors[best]


def eye_height(values, bits):
    """Smallest value over the ones less the largest over the zeros (negative when the eye is shut)."""
    values, bits = np.asarray(values, float), np.asarray(bits, int)
    if values.shape != bits.shape or not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasureError("eye height needs ones and zeros, one value each")
    return float(values[bits == 1].min() - values[bits == 0].max())


def widest_run(good):
    """(length, first index, last index) of the longest run of true values; length 0 where there is none."""
    best, best_end, run = 0, 0, 0
    for index, ok in enumerate(good):
        run = run + 1 if ok else 0
        if run > best:
            best, best_end = run, index
    return best, best_end - best + 1, best_end


def eye_span(t, v, times, bits, ui, step, reach=1.0):
    """The widest span of sampling offsets over which every one is above zero and every zero below.

    Offsets run from -reach to +reach UI around the instants, in steps of step seconds. Returns the
    span's width in UI and its centre in seconds from the instants (0 and nan where no offset passes).
    """
    t, v = _check_trace(t, v, "signal")
    times, bits = np.asarray(times, float), np.asarray(bits, int)
    if times.shape != bits.shape or times.size == 0:
        raise MeasureError("eye width needs one bit for each sampling instant")
    if not 0 < step < ui:
        raise MeasureError("the offset step must lie between zero and one UI")
    offsets = np.arange(-reach * ui, reach * ui + step / 2, step)
    sign = np.where(bits == 1, 1.0, -1.0)
    good = [bool(np.all(sign * sample(t, v, times + offset) > 0)) for offset in offsets]
    best, first, best_end = widest_run(good)
    if not best:
        return 0.0, float("nan")
    return float((best - 1) * step / ui), float((offsets[first] + offsets[best_end]) / 2)


def eye_width(t, v, times, bits, ui, step, reach=1.0):
    """Widest span of sampling offsets, in UI, over which every one is above zero and every zero below."""
    return eye_span(t, v, times, bits, ui, step, reach)[0]


def worst(*figures, smaller_is_worse=True):
    """The worst of several slicers' figures."""
    if not figures:
        raise MeasureError("no figure to choose from")
    return min(figures) if smaller_is_worse else max(figures)
