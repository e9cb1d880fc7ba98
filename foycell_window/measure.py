"""Waveform measurements for the monitor's testbenches.

Every function raises MeasureError when its input cannot give the figure
(missing columns, no event, too few points), so a bench never prints a
stale or default value.
"""

import numpy as np


class MeasureError(Exception):
    pass


def load_wrdata(path, columns=None, rising=True):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column must rise, unless rising is false (a falling DC sweep).
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    if any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path} has rows that do not match its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a field that is not a number") from error
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    names = [name.lower() for name in header]
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or []:
        if name.lower() not in table:
            raise MeasureError(f"{path} has no column {name}")
    if len(table[names[0]]) < 2 or rising and np.any(np.diff(table[names[0]]) < 0):
        raise MeasureError(f"{path} has no rising time axis")
    return table


def edges(time, signal, low, high):
    """Transitions of a logic signal, as (time, +1 rising or -1 falling).

    An edge counts once the signal has gone from below `low` to above `high`
    (or back). Its time is where it passes the middle of the band, so a
    glitch through both levels is an edge and ripple inside the band is not.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasureError("edges needs two equal arrays of two points or more")
    if not low < high:
        raise MeasureError("edges needs low < high")
    middle = 0.5 * (low + high)
    state = None
    found = []
    start = 0
    for index, value in enumerate(signal):
        if value <= low:
            level = 0
        elif value >= high:
            level = 1
        else:
            continue
        if state is not None and level != state:
            found.append((_crossing_time(time, signal, middle, start, index), 1 if level else -1))
        state = level
        start = index
    return found


def _crossing_time(time, signal, level, first, last):
    """Time where the signal passes level between samples first and last."""
    for index in range(first, last):
        a, b = signal[index], signal[index + 1]
        if (a - level) * (b - level) <= 0 and a != b:
            return time[index] + (level - a) * (time[index + 1] - time[index]) / (b - a)
    return time[last]


def initial_level(signal, low, high):
    """0 or 1 for the first sample outside the band, None if there is none."""
    for value in signal:
        if value <= low:
            return 0
        if value >= high:
            return 1
    return None


def final_level(signal, low, high):
    return initial_level(np.asarray(signal)[::-1], low, high)


def value_at(time, signal, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant} s lies outside the run")
    return float(np.interp(instant, time, signal))


def window(time, start, stop):
    """Boolean mask of the samples with start <= t <= stop."""
    time = np.asarray(time)
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"no samples between {start} and {stop} s")
    return mask


def settle_time(time, signal, start, tolerance, hold=0.0):
    """Time after start until the signal stays within tolerance (a fraction) of its last value.

    The signal must then stay there for at least `hold` seconds before the run ends.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = signal[-1]
    if final == 0:
        raise MeasureError("settle_time needs a non-zero final value")
    outside = np.nonzero((time >= start) & (np.abs(signal - final) > tolerance * abs(final)))[0]
    settled = start if len(outside) == 0 else time[min(outside[-1] + 1, len(time) - 1)]
    if time[-1] - settled <= hold or (len(outside) and outside[-1] == len(time) - 1):
        raise MeasureError("the signal does not settle within the run")
    return float(settled - start)
