"""Figures computed from channel waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    """A figure can't be computed from what was given."""


def crossings(time, value, level, rising):
    """Times where value crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    span = value[index + 1] - value[index]
    return time[index] - value[index] * (time[index + 1] - time[index]) / span


def spike_edges(time, value, vdd, low=0.3, high=0.7):
    """Rising edges of a logic waveform, with hysteresis.

    An edge counts when the value reaches high * vdd after it has been below low * vdd since the
    last edge, so ringing or a runt around mid-supply is never a second edge. Each edge is given
    at its interpolated crossing of high * vdd.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise MeasureError("a spike waveform needs matching time and value samples")
    if not np.all(np.isfinite(value)):
        raise MeasureError("the spike waveform holds non-finite values")
    upper = crossings(time, value, high * vdd, True)
    below = time[value < low * vdd]
    edges = []
    armed_after = -np.inf
    for edge in upper:
        # armed when the waveform was low somewhere after the previous edge
        earlier = below[(below > armed_after) & (below < edge)]
        if len(earlier) == 0 and armed_after > -np.inf:
            continue
        if armed_after == -np.inf and value[0] >= low * vdd and len(earlier) == 0:
            continue
        edges.append(float(edge))
        armed_after = edge
    return np.array(edges)


def mean_over_periods(time, value, start, period, count):
    """Mean of value over whole periods from start, by trapezoid integration."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    stop = start + period * count
    if count < 1 or start < time[0] or stop > time[-1]:
        raise MeasureError(f"periods {start:.6g}..{stop:.6g} s lie outside the run {time[0]:.6g}..{time[-1]:.6g} s")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def duty_pct(time, rect, vdd, start, period, count):
    """XOR duty in percent: the mean of v(RECT) over whole periods against the supply."""
    return 100.0 * mean_over_periods(time, rect, start, period, count) / vdd


def window_ending_at(windows, end, tolerance):
    """The count of the window whose VALID pulse lies within tolerance after end."""
    for when, total in windows:
        if end <= when <= end + tolerance:
            return total
    raise MeasureError(f"no VALID pulse within {tolerance:.3g} s after {end:.6g} s")


def ratio_db(high, low):
    """20 log10 of a count ratio, as the window counts are quoted."""
    if high <= 0 or low <= 0:
        raise MeasureError(f"counts {high} and {low} must both be positive")
    return 20.0 * math.log10(high / low)


def contrast_db(full_scale, zero):
    """Full-scale count over the larger of the zero-input count and 1, in dB."""
    if full_scale <= 0:
        raise MeasureError(f"full-scale count {full_scale} is not positive")
    if zero < 0:
        raise MeasureError(f"zero-input count {zero} is negative")
    return 20.0 * math.log10(full_scale / max(zero, 1))


def edge_errors(cmp_edges, sqt_edges, period):
    """Mean time by which each CMP edge follows its nearest SQT edge, wrapped into half a period."""
    cmp_edges = np.asarray(cmp_edges, dtype=float)
    sqt_edges = np.asarray(sqt_edges, dtype=float)
    if len(cmp_edges) == 0 or len(sqt_edges) == 0:
        raise MeasureError("no edges to compare")
    errors = []
    for edge in cmp_edges:
        nearest = sqt_edges[np.argmin(np.abs(sqt_edges - edge))]
        errors.append((edge - nearest + period / 2) % period - period / 2)
    return float(np.mean(errors))


def settle_time(time, value, start, tolerance, final_span):
    """Time from start until value stays within tolerance of its mean over the last final_span."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] - final_span <= start:
        raise MeasureError("the run is too short to tell a final value")
    final = float(np.mean(value[time >= time[-1] - final_span]))
    outside = np.nonzero((time >= start) & (np.abs(value - final) > tolerance))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError("the value never settles within the run")
    return float(time[last + 1] - start)
