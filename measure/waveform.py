import numpy as np

from .record import MeasureError


def crossings(time, signal, level, rising):
    """Instants where signal crosses level, by linear interpolation.

    level is a number or an array on the same time points. A sample exactly at the level
    counts as below it, so a crossing is reported once.
    """
    difference = np.asarray(signal, dtype=float) - level
    above = difference > 0
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = difference[index], difference[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, signal, level):
    """Instants where signal crosses level either way, in time order."""
    return np.sort(np.concatenate((crossings(time, signal, level, rising=True),
                                   crossings(time, signal, level, rising=False))))


def sample(time, signal, instants):
    return np.interp(instants, time, signal)


def average(time, signal, start, stop):
    """Time average of signal over [start, stop], trapezoidal, with interpolated ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.9g} to {stop:.9g} s lies outside the record")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate((sample(time, signal, [start]), signal[inside], sample(time, signal, [stop])))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    return area / (stop - start)


def extreme(time, signal, start, stop, largest):
    """Largest or smallest value of signal over [start, stop], ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.9g} to {stop:.9g} s lies outside the record")
    inside = (time > start) & (time < stop)
    values = np.concatenate((sample(time, signal, [start, stop]), signal[inside]))
    return float(values.max() if largest else values.min())
