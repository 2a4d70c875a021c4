"""Waveform tables and level crossings, for the benches that read transient runs.

- read_table(): an ngspice `wrdata` file written with `wr_singlescale` and
  `wr_vecnames` (a header of vector names, then one shared time column and one
  column a vector), as a dict of lower-case names to arrays;
- crossings(): the times at which a waveform crosses a level, rising, falling
  or either way, by linear interpolation between the two samples around each.

Both raise ngspice.SpiceError on a missing or garbled input, so that no bench
reads a figure from a table it could not read whole.
"""
from pathlib import Path

import numpy as np

from .ngspice import SpiceError

EDGES = ("r", "f", "a")     # rising, falling, either


def read_table(path, required=(), min_rows=2):
    """The table of `path` as {name: array}, names lower-case, time as "time".

    Raises SpiceError when the file is missing or empty, a row is not numbers,
    the columns do not match the header, a value is not finite, time goes
    backwards, there are fewer than `min_rows` rows, or a name of `required`
    is not in the header.
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SpiceError(f"{path}: no data written")
    with open(path) as f:
        names = [n.lower() for n in f.readline().split()]
        try:
            a = np.loadtxt(f, ndmin=2)
        except ValueError as e:
            raise SpiceError(f"{path}: unreadable ({e})") from e
    if not names or names[0] != "time":
        raise SpiceError(f"{path}: the header does not start with time: {names[:3]}")
    if a.shape[1] != len(names) or a.shape[0] < min_rows:
        raise SpiceError(f"{path}: {a.shape} does not match its {len(names)} names "
                         f"(at least {min_rows} rows)")
    if not np.all(np.isfinite(a)):
        raise SpiceError(f"{path}: holds values that are not finite")
    if np.any(np.diff(a[:, 0]) < 0):
        raise SpiceError(f"{path}: time goes backwards")
    missing = [n for n in required if n.lower() not in names]
    if missing:
        raise SpiceError(f"{path}: no column {missing}")
    return {n: a[:, i] for i, n in enumerate(names)}


def crossings(t, v, level, edge="r"):
    """Times at which v crosses `level`: edge "r" rising, "f" falling, "a" either.

    A rising crossing goes from below the level to at or above it, a falling one
    from at or above it to below; each time is interpolated linearly between the
    two samples.  t and v must be 1-D, of one length, finite, t not decreasing.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"t and v must be 1-D of one length (>= 2): {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise ValueError("t or v is not finite, or t decreases")
    s = v - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] >= 0) & (s[1:] < 0)
    i = np.nonzero(up if edge == "r" else down if edge == "f" else up | down)[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])
