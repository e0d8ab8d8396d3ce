# ------------------------------------------------------------------------------
# waveform.py   wrdata reader, crossings and per-cycle peaks
# ------------------------------------------------------------------------------

import os

import numpy as np


class WaveformError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file, keyed by vector name in file order.

    The file must be written with wr_singlescale and wr_vecnames, so it holds
    one header line of names and then one numeric row per point.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise WaveformError(f"{path}: numeric header, was wr_vecnames set")
    if len(lines) < 2:
        raise WaveformError(f"{path}: header but no data")

    width = len(names)
    for number, line in enumerate(lines[1:], start=2):
        if len(line.split()) != width:
            raise WaveformError(f"{path}:{number}: expected {width} values")
    try:
        values = np.array(" ".join(lines[1:]).split(), dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: non-numeric value ({error})") from None
    if not np.all(np.isfinite(values)):
        raise WaveformError(f"{path}: value that is not finite")

    table = values.reshape(-1, width)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: scale column {names[0]} is not ascending")

    # 'wrdata all' repeats the scale, so a repeat is dropped when it matches
    columns = {}
    for index, name in enumerate(names):
        if name in columns:
            if not np.array_equal(columns[name], table[:, index]):
                raise WaveformError(f"{path}: two different columns named {name}")
            continue
        columns[name] = table[:, index]
    return columns


def column(data, name):
    if name not in data:
        known = " ".join(data)
        raise WaveformError(f"no column {name} (have {known})")
    return data[name]


def read_columns(path, names):
    """The named columns of a wrdata file, in the order asked."""
    data = read_wrdata(path)
    return [column(data, name) for name in names]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level=0.0, edge="rising", hysteresis=0.0):
    """Times at which value passes level, by linear interpolation.

    With hysteresis h, a crossing counts only once the signal has been beyond
    level -/+ h on the far side since the last crossing of that edge, so noise
    riding on a slow edge gives one crossing and not a burst.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1:
        raise WaveformError("time and value must be 1-D arrays of one length")
    if edge not in ("rising", "falling", "both"):
        raise WaveformError(f"unknown edge {edge}")
    if edge == "both":
        rising = crossings(time, value, level, "rising", hysteresis)
        falling = crossings(time, value, level, "falling", hysteresis)
        return np.sort(np.concatenate([rising, falling]))

    shifted = value - level if edge == "rising" else level - value
    before, after = shifted[:-1], shifted[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]

    if hysteresis > 0 and index.size:
        armed = shifted < -hysteresis
        last_armed = np.maximum.accumulate(np.where(armed, np.arange(armed.size), -1))
        keep = []
        previous = -1
        for i in index:
            if last_armed[i] > previous:
                keep.append(i)
                previous = i
        index = np.array(keep, dtype=int)

    t0, t1 = time[index], time[index + 1]
    v0, v1 = before[index], after[index]
    return t0 - v0 * (t1 - t0) / (v1 - v0)


# ------------------------------------------------------------------------------
# Cycles and peaks
# ------------------------------------------------------------------------------

def _vertex(time, value, i):
    """Extremum of the parabola through samples i-1, i, i+1."""
    if i <= 0 or i >= value.size - 1:
        return value[i]
    x0, x2 = time[i - 1] - time[i], time[i + 1] - time[i]
    if x0 == 0 or x2 == 0:
        return value[i]
    slope0 = (value[i - 1] - value[i]) / x0
    slope2 = (value[i + 1] - value[i]) / x2
    a = (slope2 - slope0) / (x2 - x0)
    b = slope0 - a * x0
    if a == 0:
        return value[i]
    offset = -b / (2 * a)
    if not x0 <= offset <= x2:
        return value[i]
    return value[i] + b * offset + a * offset * offset


def cycle_peaks(time, value, level=0.0, hysteresis=0.0):
    """Per-cycle maximum and minimum between consecutive rising crossings.

    Returns (centre, high, low), one entry per whole cycle, with the centre
    time of each cycle. Peaks are refined by a parabola through the top three
    samples, which matters when the bench saves a coarse time step.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = crossings(time, value, level, "rising", hysteresis)
    if edges.size < 2:
        return np.empty(0), np.empty(0), np.empty(0)

    bounds = np.searchsorted(time, edges)
    centre, high, low = [], [], []
    for start, stop, t_start, t_stop in zip(bounds[:-1], bounds[1:], edges[:-1], edges[1:]):
        if stop - start < 2:
            raise WaveformError(f"cycle at {t_start:.4g} s holds fewer than 2 samples")
        segment = slice(start, stop)
        top = start + int(np.argmax(value[segment]))
        bottom = start + int(np.argmin(value[segment]))
        high.append(_vertex(time, value, top))
        low.append(-_vertex(time, -value, bottom))
        centre.append(0.5 * (t_start + t_stop))
    return np.array(centre), np.array(high), np.array(low)


def cycle_amplitude(time, value, level=0.0, hysteresis=0.0):
    """Per-cycle peak amplitude, half of max minus min, with cycle centres."""
    centre, high, low = cycle_peaks(time, value, level, hysteresis)
    return centre, 0.5 * (high - low)

