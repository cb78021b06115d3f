import numpy as np


class MeasureError(ValueError):
    """A waveform that can't give the asked figure."""


def load(path, columns=None):
    """Columns of an ngspice wrdata file: time, value, time, value, ... Returns (t, [v...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] % 2:
        raise MeasureError(f"{path} holds no time and value pairs")
    t = data[:, 0]
    values = [data[:, k] for k in range(1, data.shape[1], 2)]
    if columns is not None and len(values) != columns:
        raise MeasureError(f"{path} holds {len(values)} signals, expected {columns}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path} has a non-finite value or a time that does not rise")
    return t, values


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated; edge is 'rise', 'fall' or 'both'."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal arrays of two points or more")
    above = v >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    elif edge != "both":
        raise MeasureError(f"edge is rise, fall or both, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] - v0 * (t[index + 1] - t[index]) / (v1 - v0)


def period(t, v, level, skip=2, least=3):
    """Mean period of the rising crossings after the first skip, from at least least periods."""
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < least + 1:
        raise MeasureError(f"only {edges.size} rising edges after {skip} skipped; need {least + 1}")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def frequency(t, v, level, skip=2, least=3):
    return 1.0 / period(t, v, level, skip, least)


def duty(t, v, level, skip=1):
    """Share of each period spent above level, averaged over whole periods after skip."""
    rises = crossings(t, v, level, "rise")[skip:]
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    shares = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError(f"{inside.size} falling edges between rises at {start:g} and {stop:g}")
        shares.append((inside[0] - start) / (stop - start))
    return float(np.mean(shares))
