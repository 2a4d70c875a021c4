"""Eye width at a mask, from a sampled differential waveform (ngspice output).

Conventions (the lane bench keeps them):

- `t` in seconds, strictly increasing, time steps of any size (ngspice's);
  `v` the differential voltage (out_p - out_n) in volts, linearly
  interpolated between samples.
- `ui` the unit interval in seconds (80 ps at 12.5 Gb/s).
- `bits[k]` (0/1) is the bit whose eye is measured in UI k, which spans
  [t0 + k*ui, t0 + (k+1)*ui) at the point of measurement.  A 1 must be at or
  above +mask, a 0 at or below -mask (mask is the half-height: 25 mV for the
  specification's +-25 mV mask).  An inverted waveform is therefore closed.
- The sampling instant is not assumed: `eye_scan` searches every phase
  phi in [-ui/2, 3*ui/2) of each UI (bit k's sample at t0 + k*ui + phi), so an
  eye that straddles a UI boundary of the nominal t0 grid is measured whole;
  t0 needs to be right only to within about half a UI, which `find_t0`
  gives.  This is the waveform folded onto one UI, with the phases that wrap
  past the UI boundary checked against the bit that began before it.
- The eye width is the longest contiguous run of phases at which every UI's
  sample meets the mask with its bit's sign, in UI (0 for a closed eye).  The
  run is found on a grid of `step` (default ui/512, 0.156 ps at 80 ps) and its
  two ends are then refined by bisection to 1e-4 of the step, so a
  piecewise-linear waveform gives its exact width; an opening or a closure
  narrower than one step can be missed.
- The equalised eye (`eye_scan_dfe`, `eye_scan_dfe_taps`): the same search on
  the waveform less a one-tap decision-feedback term, the tap's equivalent
  input times the sign of the previous decision: bit k's sample at phase phi
  is v(t0 + k*ui + phi) - tap_v * (2*decided[k-1] - 1), `decided` the decided
  bits (the bits themselves unless given).  Bit 0 has no previous decision
  and is left out.  The tap is applied at every phase searched, as a
  speculative tap or a direct-feedback tap settled in time would apply it.
  With tap_v = 0 it is eye_scan of bits[1:] from t0 + ui.
"""
from typing import NamedTuple

import numpy as np

PHASE_SPAN = (-0.5, 1.5)   # phases searched, in UI, relative to each UI's nominal start
PLATEAU = 0.05             # find_t0: delays scoring within this of the best form the eye it centres on


class Eye(NamedTuple):
    width: float    # eye width in UI (0 when closed)
    left: float     # first open phase, seconds after t0 + k*ui (nan when closed)
    right: float    # last open phase, seconds after t0 + k*ui (nan when closed)
    centre: float   # (left + right) / 2: the eye centre, seconds after t0 + k*ui


class Alignment(NamedTuple):
    t0: float       # start of UI 0 at the measured point: t_launch + delay
    delay: float    # channel (and CTLE) delay found, seconds
    score: float    # mean of sign(v) * (2*bit - 1) at mid-UI at that delay (1 = all agree)



def _check_scan(ui, mask, step, t0, who):
    """(ui, mask, step, t0) of an eye scan, checked: ui > 0, mask >= 0, step > 0 (ui/512 when
    None), t0 finite."""
    ui = _check_pos(ui, "ui", who)
    mask = _check_pos(mask, "mask", who, zero_ok=True)
    step = ui / 512 if step is None else _check_pos(step, "step", who)
    t0 = float(t0)
    if not np.isfinite(t0):
        raise ValueError(f"{who}: t0 must be finite")
    return ui, mask, step, t0

def _check_wave(t, v, who):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"{who}: t and v must be 1-D arrays (got {t.shape}, {v.shape})")
    if t.size != v.size:
        raise ValueError(f"{who}: t has {t.size} samples and v {v.size}")
    if t.size < 2:
        raise ValueError(f"{who}: the waveform has {t.size} samples (at least 2 needed)")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"{who}: the waveform contains NaN or inf")
    if np.any(np.diff(t) <= 0):
        k = int(np.argmax(np.diff(t) <= 0))
        raise ValueError(f"{who}: t is not strictly increasing (sample {k + 1}: "
                         f"{t[k]:.6e} -> {t[k + 1]:.6e} s)")
    return t, v


def _check_bits(bits, who):
    b = np.asarray(bits)
    if b.ndim != 1 or b.size == 0:
        raise ValueError(f"{who}: bits must be a non-empty 1-D array")
    if b.dtype.kind == "f" and not np.all(np.isfinite(b)):
        raise ValueError(f"{who}: bits contain NaN or inf")
    if not np.all((b == 0) | (b == 1)):
        raise ValueError(f"{who}: bits must be 0 or 1")
    b = b.astype(np.int8)
    if b.min() == b.max():
        raise ValueError(f"{who}: the bits are all {int(b[0])}: no transition, no eye to measure")
    return b


def _check_pos(x, name, who, zero_ok=False):
    x = float(x)
    if not np.isfinite(x) or x < 0 or (x == 0 and not zero_ok):
        raise ValueError(f"{who}: {name} must be {'>= 0' if zero_ok else '> 0'}, got {x}")
    return x


def eye_scan(t, v, ui, bits, t0, mask, step=None):
    """The eye at the mask, as Eye(width in UI, left, right, centre in s); see the module notes.

    Raises ValueError on a missing or garbled input: empty, NaN, t not strictly
    increasing, bits not 0/1 or without a transition, a non-positive ui or step,
    a negative mask, or a waveform that does not cover every phase searched,
    [t0 - ui/2, t0 + (len(bits) + 1/2) * ui]; and when the widest opening
    reaches the edge of the phases searched (t0 off by half a UI or more).
    """
    who = "eye_width"
    t, v = _check_wave(t, v, who)
    b = _check_bits(bits, who)
    ui, mask, step, t0 = _check_scan(ui, mask, step, t0, who)
    lo, hi = PHASE_SPAN
    need_a, need_b = t0 + lo * ui, t0 + (b.size - 1 + hi) * ui
    tol = 1e-6 * ui
    if t[0] > need_a + tol or t[-1] < need_b - tol:
        raise ValueError(f"{who}: the waveform [{t[0]:.4e}, {t[-1]:.4e}] s does not cover "
                         f"the {b.size} UIs searched, [{need_a:.4e}, {need_b:.4e}] s")
    sgn = 2.0 * b - 1.0                       # +1 for a 1, -1 for a 0
    starts = t0 + np.arange(b.size) * ui

    def is_open(phases):
        ph = np.atleast_1d(np.asarray(phases, dtype=float))
        tt = np.clip(starts[None, :] + ph[:, None], t[0], t[-1])
        s = np.interp(tt.ravel(), t, v).reshape(tt.shape)
        return np.all(sgn[None, :] * s >= mask, axis=1)

    n = int(np.ceil((hi - lo) * ui / step))
    grid = lo * ui + step * np.arange(n)
    ok = np.empty(n, dtype=bool)
    chunk = max(1, 2_000_000 // b.size)
    for i in range(0, n, chunk):
        ok[i:i + chunk] = is_open(grid[i:i + chunk])
    if not ok.any():
        return Eye(0.0, float("nan"), float("nan"), float("nan"))
    # Longest run of open grid points.
    d = np.diff(np.concatenate(([0], ok.astype(np.int8), [0])))
    run_a = np.flatnonzero(d == 1)
    run_b = np.flatnonzero(d == -1) - 1
    r = int(np.argmax(run_b - run_a))
    ia, ib = int(run_a[r]), int(run_b[r])

    def edge(open_ph, closed_ph):
        # Bisect between an open and a closed phase.
        for _ in range(60):
            if abs(open_ph - closed_ph) < 1e-4 * step:
                break
            mid = 0.5 * (open_ph + closed_ph)
            if is_open(mid)[0]:
                open_ph = mid
            else:
                closed_ph = mid
        return open_ph

    if ia == 0 or ib == n - 1:
        raise ValueError(f"{who}: the eye reaches the edge of the phases searched "
                         f"({lo:+.1f}..{hi:+.1f} UI from each UI's start): t0 is off by about "
                         "half a UI or more (find_t0 gives it)")
    left = edge(grid[ia], grid[ia - 1])
    right = edge(grid[ib], grid[ib + 1])
    width = min((right - left) / ui, 1.0)
    return Eye(float(width), float(left), float(right), float(0.5 * (left + right)))


def eye_width(t, v, ui, bits, t0, mask, step=None):
    """Eye width in UI at the mask (0 for a closed eye); see the module notes and eye_scan."""
    return eye_scan(t, v, ui, bits, t0, mask, step).width


def find_t0(t, v, ui, bits, t_launch, delay_min, delay_max, step=None, min_score=0.8):
    """The delay from launch to the measured point, by the sign of v at mid-UI.

    Bit k is launched over [t_launch + k*ui, t_launch + (k+1)*ui).  For every
    delay d on a grid of `step` (default ui/32) in [delay_min, delay_max] the
    score is the mean over k of sign(v(t_launch + d + (k + 1/2)*ui)) * (2*bits[k] - 1),
    using the bits whose sample lies inside the waveform at every delay.  The
    delay returned is the middle of the widest run of delays that score within
    `PLATEAU` (0.05) of the best, so UI k of the result is centred on the eye of
    bit k at zero threshold even where a bit that sits close to zero makes the
    exactly-best delays a narrow run at one side of that eye.
    Returns Alignment(t0 = t_launch + delay, delay, score).

    A rival alignment would peak a whole number of UIs away from the one found,
    at the centre of another bit's eye, so ambiguity is judged there: the score
    at delay + m * ui for every m != 0 that lies inside [delay_min, delay_max].
    (A delay about one UI away on the grid is the crossing of the next bit,
    where every pair of equal neighbours agrees: about half the best score on
    any healthy wide eye, so it tells nothing about ambiguity.)

    Raises ValueError on a garbled input, when fewer than 14 bits can be
    scored, when the best score is below `min_score` (the message says when
    the waveform is inverted instead), and when a whole-UI shift of the delay
    found scores within 0.5 of the best (ambiguous: a periodic pattern, or a
    delay range wider than the pattern's period).
    """
    who = "find_t0"
    t, v = _check_wave(t, v, who)
    b = _check_bits(bits, who)
    ui = _check_pos(ui, "ui", who)
    step = ui / 32 if step is None else _check_pos(step, "step", who)
    t_launch, dmin, dmax = float(t_launch), float(delay_min), float(delay_max)
    if not (np.isfinite(t_launch) and np.isfinite(dmin) and np.isfinite(dmax)) or dmax < dmin:
        raise ValueError(f"{who}: need finite t_launch and delay_min <= delay_max "
                         f"(got {delay_min}, {delay_max})")
    delays = dmin + step * np.arange(int(np.floor((dmax - dmin) / step + 1e-9)) + 1)
    mids = t_launch + (np.arange(b.size) + 0.5) * ui
    use = (mids + delays[0] >= t[0]) & (mids + delays[-1] <= t[-1])
    if use.sum() < 14:
        raise ValueError(f"{who}: only {int(use.sum())} bits fall inside the waveform at every "
                         "delay searched (at least 14 needed)")
    sgn = 2.0 * b[use] - 1.0
    tt = mids[use][None, :] + delays[:, None]
    s = np.sign(np.interp(tt.ravel(), t, v).reshape(tt.shape))
    score = (s * sgn[None, :]).mean(axis=1)
    best = float(score.max())
    if best < min_score:
        worst = float(score.min())
        hint = (f"; the waveform is inverted (score {worst:.3f} at delay "
                f"{delays[int(np.argmin(score))]:.4e} s)" if -worst >= min_score else "")
        raise ValueError(f"{who}: no delay in [{dmin:.4e}, {dmax:.4e}] s carries the bits: best "
                         f"score {best:.3f} < {min_score}{hint}")
    at = score >= best - PLATEAU
    d = np.diff(np.concatenate(([0], at.astype(np.int8), [0])))
    ra, rb = np.flatnonzero(d == 1), np.flatnonzero(d == -1) - 1
    r = int(np.argmax(rb - ra))
    dbest = 0.5 * (delays[ra[r]] + delays[rb[r]])
    m_lo = int(np.ceil((dmin - dbest) / ui - 1e-9))
    m_hi = int(np.floor((dmax - dbest) / ui + 1e-9))
    shifts = [m for m in range(m_lo, m_hi + 1) if m != 0]
    if shifts:
        rival = dbest + ui * np.array(shifts, dtype=float)
        tr = mids[use][None, :] + rival[:, None]
        sr = (np.sign(np.interp(tr.ravel(), t, v).reshape(tr.shape)) * sgn[None, :]).mean(axis=1)
        k = int(np.argmax(sr))
        if sr[k] > best - 0.5:
            raise ValueError(f"{who}: ambiguous: delay {rival[k]:.4e} s ({shifts[k]:+d} UI) scores "
                             f"{sr[k]:.3f}, close to the best {best:.3f} at {dbest:.4e} s")
    return Alignment(float(t_launch + dbest), float(dbest), best)


class Levels(NamedTuple):
    high: float         # the largest v over the window, V
    low: float          # the smallest v over the window, V
    inner: float        # the smallest |v| at the eye centres (the inner eye's half-height), V
    outer_high: float   # the largest v at the eye centres, V
    outer_low: float    # the smallest v at the eye centres, V


def levels(t, v, ui, n_bits, t0, centre):
    """The swing of a waveform over n_bits UIs from t0 (the window [t0, t0 + n_bits ui]): its
    extremes, and its values at each UI's eye centre t0 + k ui + centre (centre as Eye.centre
    gives it, seconds after each UI's start), linearly interpolated.  Raises ValueError on a
    garbled waveform, a window outside it, or no bits."""
    who = "levels"
    t, v = _check_wave(t, v, who)
    ui = _check_pos(ui, "ui", who)
    n = int(n_bits)
    if n != n_bits or n < 1:
        raise ValueError(f"{who}: n_bits must be a positive integer, got {n_bits}")
    a, b = float(t0), float(t0) + n * ui
    c = a + np.arange(n) * ui + float(centre)
    if not (np.isfinite(a) and np.isfinite(float(centre))):
        raise ValueError(f"{who}: t0 and centre must be finite")
    if a < t[0] or b > t[-1] or c.min() < t[0] or c.max() > t[-1]:
        raise ValueError(f"{who}: the window [{a:.4e}, {b:.4e}] s or its centres lie outside the "
                         f"waveform [{t[0]:.4e}, {t[-1]:.4e}] s")
    inside = (t >= a) & (t <= b)
    w = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
    vc = np.interp(c, t, v)
    return Levels(float(w.max()), float(w.min()), float(np.abs(vc).min()), float(vc.max()), float(vc.min()))


def _check_tap(tap_v, who):
    x = float(tap_v)
    if not np.isfinite(x):
        raise ValueError(f"{who}: the tap must be a finite voltage, got {tap_v}")
    return x


def eye_scan_dfe(t, v, ui, bits, t0, mask, tap_v, step=None, decided=None):
    """The equalised eye at the mask with one tap of tap_v volts, as Eye (see the module notes).

    Raises ValueError as eye_scan does, and on a tap that is not a finite number or decided
    bits that are not 0/1 or not as many as bits."""
    return eye_scan_dfe_taps(t, v, ui, bits, t0, mask, [tap_v], step, decided)[0]


def eye_scan_dfe_taps(t, v, ui, bits, t0, mask, taps, step=None, decided=None):
    """eye_scan_dfe at each tap of `taps` (volts), the waveform sampled on the phase grid once:
    a list of Eye, one a tap, each the same as eye_scan_dfe at that tap alone."""
    who = "eye_scan_dfe"
    t, v = _check_wave(t, v, who)
    b = _check_bits(bits, who)
    if b.size < 3:
        raise ValueError(f"{who}: at least 3 bits are needed (bit 0 has no previous decision)")
    if decided is None:
        dec = b
    else:
        dec = np.asarray(decided)
        if dec.ndim != 1 or dec.size != b.size:
            raise ValueError(f"{who}: {dec.size} decided bits for {b.size} bits")
        if dec.dtype.kind == "f" and not np.all(np.isfinite(dec)):
            raise ValueError(f"{who}: the decided bits contain NaN or inf")
        if not np.all((dec == 0) | (dec == 1)):
            raise ValueError(f"{who}: the decided bits must be 0 or 1")
        dec = dec.astype(np.int8)
    bm = b[1:]
    if bm.min() == bm.max():
        raise ValueError(f"{who}: the bits after bit 0 are all {int(bm[0])}: no transition")
    tap_list = [_check_tap(x, who) for x in np.atleast_1d(np.asarray(taps, dtype=float))]
    if not tap_list:
        raise ValueError(f"{who}: no tap given")
    ui, mask, step, t0 = _check_scan(ui, mask, step, t0, who)
    lo, hi = PHASE_SPAN
    need_a, need_b = t0 + (1 + lo) * ui, t0 + (b.size - 1 + hi) * ui
    tol = 1e-6 * ui
    if t[0] > need_a + tol or t[-1] < need_b - tol:
        raise ValueError(f"{who}: the waveform [{t[0]:.4e}, {t[-1]:.4e}] s does not cover "
                         f"the {b.size - 1} UIs searched, [{need_a:.4e}, {need_b:.4e}] s")
    sgn = 2.0 * bm - 1.0                          # bits 1.. : +1 for a 1, -1 for a 0
    prev = 2.0 * dec[:-1] - 1.0                   # the previous decision's sign, bits 1..
    starts = t0 + np.arange(1, b.size) * ui

    def samples(phases):
        ph = np.atleast_1d(np.asarray(phases, dtype=float))
        tt = np.clip(starts[None, :] + ph[:, None], t[0], t[-1])
        return np.interp(tt.ravel(), t, v).reshape(tt.shape)

    def open_at(s, tap):
        return np.all(sgn[None, :] * (s - tap * prev[None, :]) >= mask, axis=1)

    n = int(np.ceil((hi - lo) * ui / step))
    grid = lo * ui + step * np.arange(n)
    s_grid = samples(grid)
    out = []
    for tap in tap_list:
        ok = open_at(s_grid, tap)
        if not ok.any():
            out.append(Eye(0.0, float("nan"), float("nan"), float("nan")))
            continue
        d = np.diff(np.concatenate(([0], ok.astype(np.int8), [0])))
        run_a = np.flatnonzero(d == 1)
        run_b = np.flatnonzero(d == -1) - 1
        r = int(np.argmax(run_b - run_a))
        ia, ib = int(run_a[r]), int(run_b[r])
        if ia == 0 or ib == n - 1:
            raise ValueError(f"{who}: the eye at tap {tap:.4g} V reaches the edge of the phases "
                             f"searched ({lo:+.1f}..{hi:+.1f} UI from each UI's start): t0 is off "
                             "by about half a UI or more (find_t0 gives it)")

        def edge(open_ph, closed_ph):
            for _ in range(60):
                if abs(open_ph - closed_ph) < 1e-4 * step:
                    break
                mid = 0.5 * (open_ph + closed_ph)
                if open_at(samples(mid), tap)[0]:
                    open_ph = mid
                else:
                    closed_ph = mid
            return open_ph

        left = edge(grid[ia], grid[ia - 1])
        right = edge(grid[ib], grid[ib + 1])
        width = min((right - left) / ui, 1.0)
        out.append(Eye(float(width), float(left), float(right), float(0.5 * (left + right))))
    return out
