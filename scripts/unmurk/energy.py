"""Energy per bit from the supply currents of an ngspice transient.

Sign convention: ngspice reports the current of a voltage source V (e.g.
`i(vdd)`) as the current flowing into its + terminal, through the source, and
out of its - terminal.  A source that supplies the circuit pushes current out
of its + terminal, so its current is negative, and the power it delivers is
P = -V * I.  Pass the currents exactly as ngspice writes them.

`energy_pj_per_bit` integrates P of every supply over [t_start, t_stop] by the
trapezoid rule on the simulator's own (non-uniform) time points, with the
waveforms linearly interpolated at the two window ends, and divides the total
by the number of bits sent in that window.
"""
import numpy as np


def _window(t, y, a, b):
    """Time points and values of y on [a, b], ends interpolated."""
    inside = (t > a) & (t < b)
    tw = np.concatenate(([a], t[inside], [b]))
    yw = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return tw, yw


def supply_energy(t, currents, vdds, t_start, t_stop):
    """Energy in joules that the supplies deliver over [t_start, t_stop].

    `currents`: one 1-D array (one supply) or a sequence / 2-D array of them,
    each the ngspice current of a voltage source (negative when it supplies),
    on the time points `t`.  `vdds`: the supplies' voltages in the same order,
    each a number or an array on `t` (for a supply whose voltage moves).
    Raises ValueError on an empty or inverted window, a window outside the
    waveform, NaN or inf, t not strictly increasing, or mismatched arrays.
    """
    who = "energy"
    t = np.asarray(t, dtype=float)
    if t.ndim != 1 or t.size < 2:
        raise ValueError(f"{who}: t must be 1-D with at least 2 points (got shape {t.shape})")
    if not np.all(np.isfinite(t)):
        raise ValueError(f"{who}: t contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{who}: t is not strictly increasing")
    try:
        cur = np.asarray(currents, dtype=float)
    except (ValueError, TypeError) as e:
        raise ValueError(f"{who}: the supply currents are not arrays of one length ({e})") from None
    single = cur.ndim == 1
    if single:
        cur = cur[None, :]
    if cur.ndim != 2 or cur.shape[0] == 0:
        raise ValueError(f"{who}: currents must be one array or a list of arrays (got shape {cur.shape})")
    if cur.shape[1] != t.size:
        raise ValueError(f"{who}: currents have {cur.shape[1]} points and t {t.size}")
    if single and np.ndim(vdds) == 0:
        vlist = [vdds]
    elif single and np.ndim(vdds) == 1 and np.size(vdds) == t.size and t.size != 1:
        vlist = [vdds]                       # one supply, its voltage on t
    else:
        try:
            vlist = list(vdds)
        except TypeError:
            raise ValueError(f"{who}: {cur.shape[0]} supply currents need a list of "
                             f"{cur.shape[0]} voltages") from None
    if len(vlist) != cur.shape[0]:
        raise ValueError(f"{who}: {cur.shape[0]} supply currents but {len(vlist)} voltages")
    if not np.all(np.isfinite(cur)):
        raise ValueError(f"{who}: a supply current contains NaN or inf")
    a, b = float(t_start), float(t_stop)
    if not (np.isfinite(a) and np.isfinite(b)):
        raise ValueError(f"{who}: the window ends must be finite")
    if not b > a:
        raise ValueError(f"{who}: empty window [{a:.4e}, {b:.4e}] s")
    if a < t[0] or b > t[-1]:
        raise ValueError(f"{who}: window [{a:.4e}, {b:.4e}] s is outside the waveform "
                         f"[{t[0]:.4e}, {t[-1]:.4e}] s")
    total = 0.0
    for k, (i_s, v_s) in enumerate(zip(cur, vlist)):
        v_s = np.asarray(v_s, dtype=float)
        if v_s.ndim == 0:
            v_s = np.full(t.size, float(v_s))
        if v_s.shape != t.shape:
            raise ValueError(f"{who}: supply {k}: voltage has shape {v_s.shape}, t {t.shape}")
        if not np.all(np.isfinite(v_s)):
            raise ValueError(f"{who}: supply {k}: voltage contains NaN or inf")
        p = -v_s * i_s                       # power delivered (ngspice sign convention)
        tw, pw = _window(t, p, a, b)
        total += float(np.trapezoid(pw, tw))
    return total


def energy_pj_per_bit(t, currents, vdds, t_start, t_stop, bits):
    """Energy per bit in pJ: supply_energy(...) over [t_start, t_stop] / bits.

    `bits` is the number of bits sent in the window (a positive integer, e.g.
    (t_stop - t_start) / ui for a window of whole UIs).  Raises ValueError as
    supply_energy does, on bits <= 0, and when the supplies deliver no positive
    energy in total (most often a current passed with the wrong sign).
    """
    nb = float(bits)
    if not np.isfinite(nb) or nb <= 0 or nb != int(nb):
        raise ValueError(f"energy: bits must be a positive integer, got {bits}")
    e = supply_energy(t, currents, vdds, t_start, t_stop)
    if not e > 0:
        raise ValueError(f"energy: the supplies deliver {e:.4e} J in total over the window; "
                         "a supplying ngspice source has negative current (check the sign)")
    return e / nb * 1e12
