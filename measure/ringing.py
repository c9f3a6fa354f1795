from dataclasses import dataclass

import numpy as np


@dataclass
class Ringing:
    peak: float  # largest distance from the settled level, in the signal's unit
    settled: float  # level over the last part of the window
    decay: float  # from the event to the last excursion beyond a tenth of the peak
    settle: float  # from the event to the last excursion beyond the absolute threshold
    crossings: int  # crossings of the settled level before the decay time
    frequency: float | None  # from those crossings, None below three


def read_wrdata(path, count):
    """Return (time, columns) from an ngspice wrdata file of count vectors of one analysis, each
    written as a time column and a value column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: not a table of numbers: {error}") from None
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns for {count} vectors, got {data.shape[1]}")
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two time points")
    time = data[:, 0]
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    if np.any(data[:, 0::2] != time[:, None]):
        raise ValueError(f"{path}: the vectors do not share one time axis")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not rise")
    return time, [data[:, 2 * index + 1] for index in range(count)]


def _last_beyond(time, deviation, threshold, start):
    """Time from start to the last point beyond the threshold, interpolated to the point where the
    deviation falls to it; 0 where no point is beyond it."""
    beyond = np.nonzero(np.abs(deviation) > threshold)[0]
    if not len(beyond):
        return 0.0
    last = beyond[-1]
    if last == len(time) - 1:
        return time[last] - start
    outer, inner = abs(deviation[last]), abs(deviation[last + 1])
    share = (outer - threshold) / (outer - inner) if outer > inner else 0.0
    return time[last] + share * (time[last + 1] - time[last]) - start


def ringing(time, value, start, stop, tail, threshold):
    """Ringing of value after an event at start, up to stop.

    The settled level is the time average over the last tail seconds before stop. The decay time
    is taken to a tenth of the peak, the settling time to the absolute threshold, and the
    frequency from the crossings of the settled level up to the decay time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise ValueError("time and value must be vectors of one length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ValueError("time or value holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not rise")
    if not (0 < tail < stop - start) or threshold <= 0:
        raise ValueError("need 0 < tail < stop - start and a positive threshold")
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.6g} s to {stop:.6g} s lies outside the data")

    inside = (time >= start) & (time <= stop)
    window_time = np.concatenate(([start], time[inside], [stop]))
    window_value = np.interp(window_time, time, value)
    keep = np.concatenate(([True], np.diff(window_time) > 0))
    window_time, window_value = window_time[keep], window_value[keep]
    if len(window_time) < 8:
        raise ValueError(f"only {len(window_time)} points from {start:.6g} s to {stop:.6g} s")

    last = window_time >= stop - tail
    tail_time = np.concatenate(([stop - tail], window_time[last]))
    tail_value = np.interp(tail_time, window_time, window_value)
    settled = np.sum(np.diff(tail_time) * (tail_value[1:] + tail_value[:-1]) / 2) / tail

    deviation = window_value - settled
    peak = float(np.max(np.abs(deviation)))
    decay = _last_beyond(window_time, deviation, peak / 10, start) if peak > 0 else 0.0
    settle = _last_beyond(window_time, deviation, threshold, start)

    # Crossings count up to the decay time with a hysteresis of a twentieth of the peak, so that
    # numerical noise around the settled level adds none. Each is timed where the deviation
    # passes zero.
    early = window_time <= start + decay
    moments = []
    state = 0
    hysteresis = peak / 20
    for index in np.nonzero(early)[0]:
        sign = 1 if deviation[index] > hysteresis else -1 if deviation[index] < -hysteresis else 0
        if not sign:
            continue
        if state and sign != state:
            before = index - 1
            while before > 0 and deviation[before] * state <= 0:
                before -= 1
            outer, inner = deviation[before], deviation[before + 1]
            share = outer / (outer - inner) if outer != inner else 0.0
            moments.append(window_time[before] + share * (window_time[before + 1] - window_time[before]))
        state = sign
    crossings = len(moments)
    frequency = None
    if crossings >= 3:
        frequency = (crossings - 1) / (2 * (moments[-1] - moments[0]))
    return Ringing(peak, float(settled), float(decay), float(settle), crossings, frequency)
