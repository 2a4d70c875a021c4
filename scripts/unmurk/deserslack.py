"""Setup and hold slack of the deserialisers' flip-flops, from transient waveforms.

The deser bench measures each flip-flop in two steps, both from its own runs:

1. Its sampling instant s, relative to the 50 % point of the capturing clock
   edge at the cell's clock pin: in a deck where the data walks slowly against
   that clock, each capture edge x is paired with its nearest data transition
   u = t_data - x, and the flip-flop's output, read at the next capture edge
   (an instant taken from the clock's own waveform, not a fixed delay), says
   whether the capture took the value after the transition ("new": the
   transition came before s) or the one before it ("old").  s lies between
   the latest u taken new and the earliest u left old, for rising and for
   falling data apart (captures()/sampling_instant()).
2. Its separations in the mission deck: for each capture edge, the time since
   the last data transition (setup side) and the time to the next one (hold
   side), at the data node and the clock pin (separations()).

Setup slack = setup separation + s_earliest, hold slack = hold separation -
s_latest (slack()): a data transition -sep before the edge is taken while
-sep < s, and one +sep after it is left out while +sep > s.  The earliest and
latest instants are the ends of the brackets over both polarities, so that the
slack is the smaller one of either polarity, less the walk's resolution.

The bench's slicer clocks move their phases while it runs (the walk, then each
segment's phase); a capture means the phase it was meant to only when every
clock's edges fall where the deck planned them.  clock_deviations() pairs the
measured 50 % crossings of a clock with its planned instants (rising and
falling apart), and off_plan() names every clock that strays by more than a
tolerance.

Every function raises SlackError on an input it cannot read whole: too few
edges, a waveform that never reaches its levels, a read-out between levels, a
walk that never crosses the instant, later transitions taken while earlier
ones are not (a swapped edge), or a worst taken over nothing.
"""
import math

import numpy as np

from .wave import crossings


class SlackError(ValueError):
    """A waveform or a set of captures from which no slack can be read."""


def _check_wave(t, v, vdd, name):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise SlackError(f"{name}: not a waveform ({t.shape}, {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) < 0):
        raise SlackError(f"{name}: values not finite, or time going backwards")
    if v.min() > 0.2 * vdd or v.max() < 0.8 * vdd:
        raise SlackError(f"{name}: does not swing from below 20 % to above 80 % of vdd "
                         f"({v.min():.3f} .. {v.max():.3f} V)")
    return t, v


def edges(t, v, vdd, edge, name="waveform"):
    """The 50 % crossings of a full-swing waveform ('r', 'f' or 'a')."""
    t, v = _check_wave(t, v, vdd, name)
    return crossings(t, v, vdd / 2, edge)


def separations(t_data, t_clk, t_from, t_to, pivot=0.0):
    """For each capture edge x in [t_from, t_to] with a data transition on both sides
    of x + pivot: (x, setup separation = x - the last transition at or before
    x + pivot, hold separation = the next transition after x + pivot - x), as three
    arrays.  pivot is where the flip-flop samples (about its instant): a transition
    between the edge and a later instant is on the setup side, with a negative
    separation."""
    td = np.sort(np.asarray(t_data, dtype=float))
    tc = np.asarray(t_clk, dtype=float)
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    if len(tc) == 0:
        raise SlackError("no capture edge in the window")
    if len(td) < 2:
        raise SlackError(f"the data has {len(td)} transitions")
    out = []
    for x in tc:
        j = np.searchsorted(td, x + pivot, side="right")
        if j == 0 or j == len(td):
            continue
        out.append((x, x - td[j - 1], td[j] - x))
    if not out:
        raise SlackError("no capture edge has a data transition on both sides")
    a = np.array(out)
    return a[:, 0], a[:, 1], a[:, 2]


def captures(t, clk, dat, q, vdd, edge, t_from, t_to, reach, pivot=0.0):
    """Captures of a walking deck: for each capture edge x of `clk` in [t_from, t_to]
    that has a next capture edge, the data transition nearest to x + pivot, u = its
    time - x (kept when |u - pivot| <= reach), whether it rises, and whether q read
    at the next capture edge holds the value after the transition.  Returns a list
    of (u, rising, new)."""
    t, clk = _check_wave(t, clk, vdd, "clock")
    _, dat = _check_wave(t, dat, vdd, "data")
    _, q = _check_wave(t, q, vdd, "output")
    h = vdd / 2
    tc = crossings(t, clk, h, edge)
    td = crossings(t, dat, h, "a")
    if len(td) == 0:
        raise SlackError("the data never crosses its 50 % level")
    out = []
    for k in range(len(tc) - 1):
        x, x_next = tc[k], tc[k + 1]
        if x < t_from or x > t_to:
            continue
        j = int(np.argmin(np.abs(td - x - pivot)))
        u = td[j] - x
        if abs(u - pivot) > reach:
            continue
        # the data's level a little before and after its transition (a quarter of the
        # way to its neighbours, so that no other transition is looked at)
        lo = td[j - 1] if j > 0 else t[0]
        hi = td[j + 1] if j + 1 < len(td) else t[-1]
        before = np.interp(td[j] - 0.25 * (td[j] - lo), t, dat) > h
        after = np.interp(td[j] + 0.25 * (hi - td[j]), t, dat) > h
        if before == after:
            raise SlackError(f"data does not change level at its transition at {td[j]:.4e} s")
        qv = float(np.interp(x_next, t, q))
        if 0.2 * vdd < qv < 0.8 * vdd:
            raise SlackError(f"output between levels ({qv:.3f} V) at the read instant {x_next:.4e} s")
        out.append((float(u), bool(after), (qv > h) == after))
    return out


def sampling_instant(caps, min_each=2):
    """The sampling instant from a walk's captures [(u, rising, new)].

    For each data polarity: lo = the latest u taken new, hi = the earliest u left
    old; the instant is in [lo, hi] (or, where late new and early old overlap, in
    [hi, lo]).  Returns (earliest, latest, resolution): the lowest and highest
    ends over both polarities, and the widest half-bracket.  Each polarity needs
    `min_each` new and `min_each` old captures."""
    ends, res = [], 0.0
    for pol in (True, False):
        new = [u for u, r, n in caps if r == pol and n]
        old = [u for u, r, n in caps if r == pol and not n]
        p = "rising" if pol else "falling"
        if len(new) < min_each or len(old) < min_each:
            raise SlackError(f"{p} data: the walk did not cross the sampling instant "
                             f"({len(new)} new, {len(old)} old)")
        if min(new) >= max(old):
            raise SlackError(f"{p} data: later transitions taken and earlier ones not "
                             f"(a swapped edge?)")
        lo, hi = max(new), min(old)
        ends += [lo, hi]
        res = max(res, 0.5 * abs(hi - lo))
    return min(ends), max(ends), res


def slack(setup_sep, hold_sep, earliest, latest):
    """(setup slack, hold slack) from separations and the instant's ends."""
    vals = (setup_sep, hold_sep, earliest, latest)
    if not all(isinstance(x, (int, float, np.floating)) and math.isfinite(x) for x in vals):
        raise SlackError(f"slack of values that are not finite numbers: {vals}")
    if latest < earliest:
        raise SlackError(f"instant's latest end {latest} before its earliest {earliest}")
    return setup_sep + earliest, hold_sep - latest


def worst(named):
    """The smallest value of {name: value} as (name, value); raises on none or a
    value that is not a finite number."""
    if not named:
        raise SlackError("a worst over nothing")
    for k, v in named.items():
        if not isinstance(v, (int, float, np.floating)) or not math.isfinite(v):
            raise SlackError(f"{k}: {v!r} is not a finite number")
    k = min(named, key=lambda n: named[n])
    return k, float(named[k])


def clock_deviations(t, v, vdd, planned, edge, t_from, t_to, name="clock"):
    """The measured 50 % crossings of a clock against its planned instants.

    planned: the planned crossings of direction `edge` ('r' or 'f'), in time order;
    those within [t_from, t_to] are checked.  Each must have exactly one measured
    crossing of that direction within half the smallest gap between planned
    instants (h), and the measured crossings over [first - h, last + h] must be
    as many as the planned ones (no missing, extra or split edge).  Returns
    (planned instants, measured - planned) as two arrays.  Raises SlackError on a
    garbled waveform, an unordered plan, a window with no planned edge, or a
    crossing that cannot be paired."""
    if edge not in ("r", "f"):
        raise SlackError(f"{name}: edge must be 'r' or 'f', not {edge!r}")
    p = np.asarray(planned, dtype=float)
    if p.ndim != 1 or len(p) < 2 or not np.all(np.isfinite(p)) or np.any(np.diff(p) <= 0):
        raise SlackError(f"{name}: the planned instants are not an increasing series of two or more")
    tm = edges(t, v, vdd, edge, name)
    h = 0.5 * float(np.diff(p).min())
    p = p[(p >= t_from) & (p <= t_to)]
    if len(p) == 0:
        raise SlackError(f"{name}: no planned {edge} edge in the window")
    inside = tm[(tm >= p[0] - h) & (tm <= p[-1] + h)]
    dev = []
    for x in p:
        near = tm[np.abs(tm - x) < h]
        if len(near) != 1:
            raise SlackError(f"{name}: {len(near)} measured {edge} crossings within "
                             f"{h * 1e12:.1f} ps of the planned one at {x:.5e} s")
        dev.append(near[0] - x)
    if len(inside) != len(p):
        raise SlackError(f"{name}: {len(inside)} measured {edge} crossings against "
                         f"{len(p)} planned ones")
    return p, np.array(dev)


def off_plan(deviations, tol):
    """The clocks whose worst |measured - planned| exceeds tol, from
    {name: (planned, deviations)}, as [(name, instant, deviation)] (worst first);
    an empty list when every clock is on plan.  Raises on nothing to judge, a clock
    without a checked edge, or a deviation that is not finite."""
    if not deviations:
        raise SlackError("no clock to check against its plan")
    if not (isinstance(tol, (int, float)) and math.isfinite(tol) and tol > 0):
        raise SlackError(f"tolerance {tol!r} is not a positive number")
    out = []
    for name, (p, d) in deviations.items():
        p, d = np.asarray(p, dtype=float), np.asarray(d, dtype=float)
        if len(d) == 0 or p.shape != d.shape or not np.all(np.isfinite(d)):
            raise SlackError(f"{name}: no deviation, or one that is not a finite number")
        k = int(np.argmax(np.abs(d)))
        if abs(d[k]) > tol:
            out.append((name, float(p[k]), float(d[k])))
    return sorted(out, key=lambda r: -abs(r[2]))


# The deser benches' CMOS driver and load (a bench inverter: the data drivers' two stages and
# each q's next-stage input), the same subcircuit in benches/deser.py and benches/deser_char.py.
BENCH_INV = [".subckt bench_inv a y vdd vss nn=1 np=1",
             "Nn y a vss vss nmos_lvt l=20n nfin={nn}",
             "Np y a vdd vdd pmos_lvt l=20n nfin={np}",
             ".ends bench_inv"]
