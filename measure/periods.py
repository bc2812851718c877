import math

import numpy as np


class MeasureError(Exception):
    """A record or window from which no figure can be made."""


class NotSettled(MeasureError):
    """The last window's mean differs from the one before by the tolerance or more."""


def load_record(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The file holds a header line of names, then rows of numbers, the scale (time, or frequency for .ac)
    first. Returns (names, columns) with columns[name] a float array."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the record ({error.strerror})") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: the record has {len(lines)} lines, too few to measure")
    names = lines[0]
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: the first line must name the columns, starting with {scale} (got {names[0]!r})")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(line)} columns, not the {len(names)} that the header names")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a line is not all numbers ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not have the {len(names)} columns that the header names")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: the record holds a value that is not a finite number")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")
    return names, {name.lower(): rows[:, index] for index, name in enumerate(names)}


def window_mean(time, value, start, stop):
    """Mean of the piecewise-linear record over [start, stop], with both ends interpolated.

    Time steps are uneven, so the mean is the exact integral of the record over the window."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if not stop > start:
        raise MeasureError(f"the window [{start:g}, {stop:g}] s is empty")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window [{start:g}, {stop:g}] s lies outside the record [{time[0]:g}, {time[-1]:g}] s")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def settled_mean(time, value, end, period, tolerance, count=10):
    """Mean over the last `count` whole periods before `end`, checked against the `count` periods before.

    The output of a chopped amplifier carries a triangle ripple at the chopper frequency, so every output
    figure is a mean over whole periods (the benches use 4, measure.figures.WINDOW), and the tolerance is a
    tenth of the row's limit referred to OUT. A larger change means that the output is still settling (the
    loop's wake-up tail, for example).

    Returns (mean, previous mean). Raises NotSettled when they differ by `tolerance` or more."""
    if period <= 0 or tolerance <= 0 or count < 1:
        raise MeasureError("period, tolerance and count must be positive")
    last = window_mean(time, value, end - count * period, end)
    before = window_mean(time, value, end - 2 * count * period, end - count * period)
    if not abs(last - before) < tolerance:
        raise NotSettled(f"the mean of the last {count} periods before {end * 1e6:.1f} us ({last:.6g}) differs from "
                         f"the {count} before ({before:.6g}) by {abs(last - before):.3g}, not less than {tolerance:.3g}")
    return last, before


def ripple(time, value, start, stop):
    """Peak-to-peak of the record over [start, stop]."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or not stop > start:
        raise MeasureError(f"the window [{start:g}, {stop:g}] s lies outside the record")
    inside = (time >= start) & (time <= stop)
    ends = np.interp([start, stop], time, value)
    chosen = np.concatenate((ends, value[inside]))
    return float(chosen.max() - chosen.min())


def settle_time(time, value, start, period, final, band, stop=None):
    """Time from `start` to the end of the last whole-period mean outside `final` +/- `band`.

    Periods are counted from `start` (the grid of the chopper clock); the record must reach `stop` (default:
    its end). Returns 0 when even the first period's mean is inside the band."""
    time = np.asarray(time, float)
    stop = time[-1] if stop is None else stop
    if band <= 0 or period <= 0:
        raise MeasureError("band and period must be positive")
    count = int(math.floor((stop - start) / period + 1e-9))
    if count < 1:
        raise MeasureError(f"no whole period lies between {start:g} and {stop:g} s")
    last_out = None
    for index in range(count):
        mean = window_mean(time, value, start + index * period, start + (index + 1) * period)
        if abs(mean - final) >= band:
            last_out = index
    return 0.0 if last_out is None else (last_out + 1) * period


def worst(named):
    """The entry of largest magnitude of a {name: value} mapping: returns (name, value)."""
    if not named:
        raise MeasureError("nothing to pick a worst from")
    name = max(named, key=lambda key: abs(named[key]))
    return name, named[name]
