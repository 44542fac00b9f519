"""Bit-stream and supply measurements on sampled waveforms."""

import numpy as np


class MeasureError(Exception):
    """A waveform that does not hold what the measurement needs."""


def rising_edges(time, wave, level, after=0.0):
    """Times at which the wave rises through the level, after the given time, by linear interpolation."""
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
    edges = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return edges[edges > after]


def falling_edges(time, wave, level, after=0.0):
    return rising_edges(time, -wave, -level, after)


def sample(time, wave, instants):
    if len(instants) == 0 or instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("sampling instants outside the run")
    return np.interp(instants, time, wave)


def bits(levels, low, high):
    """Logic values of sampled levels. A level between the thresholds is no bit at all."""
    levels = np.asarray(levels, dtype=float)
    undecided = (levels > low) & (levels < high)
    if np.any(undecided):
        raise MeasureError(f"{int(undecided.sum())} samples between {low:g} V and {high:g} V")
    return (levels >= high).astype(int)


def count_ones(stream, cycles):
    """Ones in the first cycles of a stream of bits."""
    stream = np.asarray(stream)
    if len(stream) < cycles:
        raise MeasureError(f"the stream holds {len(stream)} bits, fewer than {cycles}")
    if not np.all((stream == 0) | (stream == 1)):
        raise MeasureError("the stream holds values other than 0 and 1")
    return int(stream[:cycles].sum())


def wrong_decisions(bits, inputs, margin):
    """Decisions against the sign of the comparator input, where the input is further than the margin from zero."""
    bits, inputs = np.asarray(bits), np.asarray(inputs, dtype=float)
    if bits.shape != inputs.shape or bits.size == 0:
        raise MeasureError(f"{bits.size} decisions against {inputs.size} inputs")
    if not np.all(np.isfinite(inputs)):
        raise MeasureError("comparator inputs that are not finite")
    return int(np.sum(((bits == 1) & (inputs < -margin)) | ((bits == 0) & (inputs > margin))))


def mean(time, wave, start, stop):
    """Time average of a wave between two instants, by the trapezoid rule."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("averaging window outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, wave)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def extremes(values):
    """(lowest, highest) of a set of values."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(values.min()), float(values.max())
