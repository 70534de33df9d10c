"""Waveform reading and edge finding for ngspice wrdata files."""

import numpy as np


class WaveError(ValueError):
    pass


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with len(names) vectors.

    wrdata writes a time column before every vector; all must share one time
    axis (one transient run). Returns (t, {name: values}).
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as err:
        raise WaveError(f"{path}: cannot read: {err}") from err
    if data.shape[0] < 2:
        raise WaveError(f"{path}: fewer than two rows")
    if data.shape[1] != 2 * len(names):
        raise WaveError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    t = data[:, 0]
    if not np.all(np.diff(t) >= 0):
        raise WaveError(f"{path}: time is not monotonic")
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise WaveError(f"unknown edge {edge!r}")
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - level
    above = d > 0
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    d0, d1 = d[idx], d[idx + 1]
    frac = d0 / (d0 - d1)
    return t[idx] + frac * (t[idx + 1] - t[idx])


def differential_crossings(t, vp, vn, edge="rise"):
    """Times where vp - vn crosses zero (rise: vp goes above vn)."""
    return crossings(t, np.asarray(vp) - np.asarray(vn), 0.0, edge)


def parse_figures(text):
    """Read 'name = number' lines as printed by a bench; other lines are ignored."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name.replace("_", "").isalnum():
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            continue
    return figures
