"""A slicer transient's step limit that follows its clock: the step schedule.

A strongarm bank's transient (the mismatch bench's, the block runs' slicer banks) spends
nearly all its time evaluating devices at every Newton iteration of every time point,
and ngspice's OSDI path has no bypass: the static trim logic and thr_dac cost as much
as the latch.  The trip point needs fine steps only where the decision is made: over
the pin clock's rising edge and the integration, and while the latch may still
regenerate; the reset phase does not need them.  So the step limit follows the clock:

    fine    (f1) over the pin clock's rising edge, from `lead` before its 10 % point to
                 `tail` after its 90 % point;
    int     (f3) the rest of the integration, to `tail` after its end (both integration
                 nodes down to 10 % of their level at the 10 % point);
    regen   (f2) from there to `tail` after the pin clock's fall, at `regen` times the
                 latch's regeneration time constant tau (at most `coarse`: the trapezoidal
                 rule turns a growing mode's sign at a step of 2 tau);
    coarse       elsewhere (the reset phase), or `coarse_m` from the read (t_m) to the
                 next clock edge while the mode line is high (a cycle whose trim codes
                 change, in the mismatch bench).

The windows come from a timing run of one slicer at the corner (timing_of: its pin
clock, both integration nodes and both latch outputs at a fine step).  The device that
bounds the step (STEP_VA, compiled by OpenVAF into the run folder, loaded by ngspice's
`pre_osdi`) sits on a node of its own, draws g * V there and only reads its mode line:
no part of the circuit sees it.  The measurements that set these limits are in the
mismatch bench's header (4, the step schedule) and the slicer bank's module notes.
"""
import math
import subprocess
from pathlib import Path

import numpy as np


class StepError(RuntimeError):
    """A timing run that gives no ordered windows, or a schedule that cannot be built."""


STEP_VA = """`include "disciplines.vams"
// A slicer transient's step schedule (scripts/unmurk/stepsched.py): the transient's step
// bounded to f1 in [a1, b1), f3 in [b1, b3) and f2 in [a2, b2) of each clock period (phase
// from `offset`), elsewhere to `coarse`, or from `t_m` to the next a1 to `coarse_m` while
// V(m) > 0.5 (a bench sets its source in each cycle whose trim codes change).  Its
// terminal p, on a node of its own, draws g * V and nothing else; m is only read: no part
// of the circuit sees it.
module stepsched(p, m);
  inout p, m;
  electrical p, m;
  parameter real period = 160e-12;
  parameter real offset = 0;
  parameter real a1 = 0;
  parameter real b1 = 0;
  parameter real f1 = 1e-12;
  parameter real b3 = 0;
  parameter real f3 = 2e-12;
  parameter real a2 = 0;
  parameter real b2 = 0;
  parameter real f2 = 1e-12;
  parameter real coarse = 4e-12;
  parameter real t_m = 0;
  parameter real coarse_m = 2e-12;
  parameter real g = 1e-9;
  real ph;
  real h;
  analog begin
    ph = ($abstime - offset) - period * floor(($abstime - offset) / period);
    h = coarse;
    if (V(m) > 0.5 && (ph >= t_m || ph < a1))
      h = coarse_m;
    if (ph >= a1 && ph < b1 && f1 < h)
      h = f1;
    if (ph >= b1 && ph < b3 && f3 < h)
      h = f3;
    if (ph >= a2 && ph < b2 && f2 < h)
      h = f2;
    $bound_step(h);
    I(p) <+ g * V(p);
  end
endmodule
"""


def _compile(folder, stem, text):
    """Verilog-A `text` compiled by OpenVAF into folder/STEM.osdi (the source and the compiler's
    log beside it); returns the file.  A missing compiler or a failed build raises StepError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    src, out = folder / f"{stem}.va", folder / f"{stem}.osdi"
    src.write_text(text)
    try:
        r = subprocess.run(["openvaf", str(src), "-o", str(out)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise StepError(f"the step schedule needs OpenVAF (openvaf is not on PATH: {e})") from None
    (folder / f"{stem}.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0 or not out.is_file():
        raise StepError(f"openvaf failed on {src} (exit {r.returncode}); see {folder / (stem + '.log')}")
    return out


def build(folder):
    """STEP_VA compiled by OpenVAF into folder/stepsched.osdi; returns the file (_compile)."""
    return _compile(folder, "stepsched", STEP_VA)


def timing_of(t, ck, di_n, di_p, o_n, o_p, vdd, k, t_edge1, period, t_read):
    """The slicer's timing in cycle k, each figure relative to that cycle's source edge
    (t_edge1 + k period, s), from samples up to t_read after it: the pin clock's 10, 50 and
    90 % rising points (t10, t50, t90) and its 50 % falling point (t_fall), the end of the
    integration (t_int: the later of the two integration nodes down to 10 % of its level at
    t10) and the latch's regeneration time constant tau (a least-squares fit of
    ln |o_p - o_n| from 2 to 50 mV).  Raises StepError where any of them is not found."""
    t, ck, di_n, di_p, o_n, o_p = (np.asarray(x, float) for x in (t, ck, di_n, di_p, o_n, o_p))
    if not (t.ndim == 1 and t.size > 10 and all(x.shape == t.shape for x in (ck, di_n, di_p, o_n, o_p))
            and np.all(np.isfinite(np.c_[t, ck, di_n, di_p, o_n, o_p])) and np.all(np.diff(t) >= 0)):
        raise StepError("slicer timing: waveforms of unequal lengths, unordered or not finite")
    t0 = t_edge1 + k * period
    m = (t >= t0) & (t < t0 + t_read)
    if np.sum(m) < 10:
        raise StepError(f"slicer timing: no samples in cycle {k}")
    tt, cc = t[m] - t0, ck[m]

    def first_cross(y, level, rising):
        i = np.nonzero((y[:-1] < level) & (y[1:] >= level) if rising else (y[:-1] > level) & (y[1:] <= level))[0]
        if i.size == 0:
            return None
        j = i[0]
        return tt[j] + (level - y[j]) * (tt[j + 1] - tt[j]) / (y[j + 1] - y[j])

    t10, t50, t90 = (first_cross(cc, x * vdd, True) for x in (0.1, 0.5, 0.9))
    if t10 is None or t50 is None or t90 is None:
        raise StepError(f"slicer timing: no rising clock edge at the pin in cycle {k}")
    t_fall = first_cross(np.where(tt > t50, cc, vdd), 0.5 * vdd, False)
    if t_fall is None:
        raise StepError(f"slicer timing: no falling clock edge at the pin in cycle {k}")
    ends = []
    for d in (di_n[m], di_p[m]):
        lev0 = np.interp(t10, tt, d)
        te = first_cross(np.where(tt >= t10, d, lev0), 0.1 * lev0, False)
        if te is None or lev0 < 0.5 * vdd:
            raise StepError(f"slicer timing: an integration node does not fall from its precharge in cycle {k}")
        ends.append(te)
    split = np.abs(o_p[m] - o_n[m])
    sel = (tt > t10) & (tt < t_fall) & (split > 2e-3) & (split < 50e-3)
    idx = np.nonzero(sel)[0]
    if idx.size < 5 or np.any(np.diff(idx) != 1):
        raise StepError(f"slicer timing: no growth of the latch outputs' difference from 2 to 50 mV in cycle {k}")
    slope = np.polyfit(tt[idx], np.log(split[idx]), 1)[0]
    if not slope > 0:
        raise StepError("slicer timing: the latch outputs' difference does not grow")
    return dict(t10=float(t10), t50=float(t50), t90=float(t90), t_fall=float(t_fall), t_int=float(max(ends)),
                tau=float(1.0 / slope))


def windows(tm, t_read, fine, integ, regen, coarse, lead, tail, t_m, coarse_m):
    """The schedule's windows from the slicer's timing tm (timing_of), each relative to a
    cycle's source edge: (a1, b1, f1 = fine) over the pin clock's edge, lead before its 10 %
    point to tail after its 90 % point; (b1, b3, f3 = integ) to tail after the integration's
    end; (a2, b2, f2 = regen x tau, at most coarse) from there to tail after the pin clock's
    fall; coarse elsewhere, coarse_m from t_m while the mode line is high.  Every window must
    end before the read at t_read; else StepError."""
    try:
        vals = [tm[k] for k in ("t10", "t90", "t_int", "t_fall", "tau")]
    except (KeyError, TypeError):
        raise StepError(f"step windows: timing {tm} incomplete") from None
    if not all(isinstance(v, float) and math.isfinite(v) for v in vals):
        raise StepError(f"step windows: timing {tm} incomplete or not finite")
    t10, t90, t_int, t_fall, tau = vals
    a1, b1 = t10 - lead, t90 + tail
    b3 = max(b1, t_int + tail)
    a2, b2 = b3, t_fall + tail
    f2 = min(coarse, regen * tau)
    if not (0 < a1 < t10 < t90 < b1 <= b3 < b2 < t_read and t_int > t10 and tau > 0):
        raise StepError(f"step windows: timing t10 {t10 * 1e12:.2f} ps, t90 {t90 * 1e12:.2f} ps, integration end "
                        f"{t_int * 1e12:.2f} ps, clock fall {t_fall * 1e12:.2f} ps, tau {tau * 1e12:.2f} ps gives "
                        f"no ordered windows before the read at {t_read * 1e12:.0f} ps")
    return dict(a1=a1, b1=b1, f1=fine, b3=b3, f3=integ, a2=a2, b2=b2, f2=f2,
                coarse=coarse, t_m=t_m, coarse_m=coarse_m)


def deck_lines(osdi, win, period, offset, tag="s"):
    """A deck's lines for the schedule win (windows) of a clock of `period` whose source edges
    fall at offset + k period: the OSDI library, its model, its one instance on a node of its
    own, and the source of its mode line (Vmode_<tag>, 0 V: a bench that uses coarse_m sets it
    to 1 V in a cycle that needs it)."""
    ps = dict(period=period, offset=offset, **win)
    return [".control", f"pre_osdi {osdi}", ".endc",
            f".model stepsched_m stepsched " + " ".join(f"{k}={v:.6e}" for k, v in ps.items()),
            f"Vmode_{tag} mode_{tag} 0 dc 0",
            f"Nstep_{tag} step_{tag} mode_{tag} stepsched_m"]



# A periodic window's step bound whose approach is a ramp (window_lines): ngspice reads a
# device's bound at each trial point and rejects the step when the bound there is below 0.9
# times the step that reached it.  A bound that drops at a window's edge so rejects a step
# (two, as ngspice then doubles its step out of the window and in again) at every entry; one
# that falls toward the window by at most RAMP_SLOPE of the time left to it never does.
RAMP_SLOPE = 0.08
RAMP_VA = """`include "disciplines.vams"
// A periodic step window (scripts/unmurk/stepsched.py, window_lines): the transient's step
// bounded to `fine` in [offset, offset + width) + k period, to `coarse` elsewhere, and in
// between to fine + slope x (the time to the next window's start), so that the bound falls
// toward a window at a slope ngspice's step control takes without a rejected step.  Its
// terminals p, n (n on ground) draw g * V(p, n) and nothing else: no part of the circuit sees it.
module stepramp(p, n);
  inout p, n;
  electrical p, n;
  parameter real period = 160e-12;
  parameter real offset = 0;
  parameter real width = 10e-12;
  parameter real fine = 1e-12;
  parameter real coarse = 4e-12;
  parameter real slope = 0.08;
  parameter real g = 1e-9;
  real ph;
  real h;
  analog begin
    ph = ($abstime - offset) - period * floor(($abstime - offset) / period);
    if (ph < width)
      h = fine;
    else
      h = min(coarse, fine + slope * (period - ph));
    $bound_step(h);
    I(p, n) <+ g * V(p, n);
  end
endmodule
"""


def build_ramp(folder):
    """RAMP_VA compiled by OpenVAF into folder/stepramp.osdi; returns the file (_compile)."""
    return _compile(folder, "stepramp", RAMP_VA)


def ramp_bound(t, wins, coarse, slope=RAMP_SLOPE):
    """The step bound of the windows wins (window_lines') at the times t (an array): the
    least over the windows of RAMP_VA's bound."""
    t = np.asarray(t, float)
    h = np.full(t.shape, coarse)
    for _, period, start, width, step in wins:
        start, width = start - step, width + step      # opened one step early, as window_lines does
        ph = (t - start) % period
        h = np.minimum(h, np.where(ph < width, step, np.minimum(coarse, step + slope * (period - ph))))
    return h


def window_lines(osdi, wins, coarse, tag="w", slope=RAMP_SLOPE):
    """A deck's lines for a step schedule of periodic windows, one RAMP_VA device (osdi:
    build_ramp's library) each: wins is a list of (name, period, start, width, step) in
    seconds, the step bounded to `step` from `start` + k period for `width` (opened one step
    early), to `coarse` elsewhere, and on the approach to each window to step + slope x the
    time left to it.
    The lines: the OSDI library, then a model and an instance for each window on a node of
    its own (step_<tag><k>, to ground).  An empty list, a name used twice, or a window that is
    empty, at least its period wide, or whose step is not positive and finite or above coarse's
    raises StepError; so does a coarse limit or slope that is not a positive number."""
    if not wins:
        raise StepError("step windows: none given")
    for what, v in (("coarse limit", coarse), ("slope", slope)):
        if not (isinstance(v, float) and math.isfinite(v) and v > 0):
            raise StepError(f"step windows: {what} {v!r} is not a positive number")
    try:
        names = [w[0] for w in wins]
    except (TypeError, IndexError):
        raise StepError(f"step windows: {wins!r} are not (name, period, start, width, step)") from None
    if len(set(names)) != len(names):
        raise StepError(f"step windows: a name used twice in {names}")
    lines = [".control", f"pre_osdi {osdi}", ".endc"]
    for k, w in enumerate(wins):
        try:
            name, period, start, width, step = w
            vals = [float(period), float(start), float(width), float(step)]
        except (TypeError, ValueError):
            raise StepError(f"step windows: {w!r} is not (name, period, start, width, step)") from None
        period, start, width, step = vals
        if not all(math.isfinite(v) for v in vals):
            raise StepError(f"step windows: {name}: not finite ({w!r})")
        if not (period > 0 and 0 < step <= coarse and 0 < width < period):
            raise StepError(f"step windows: {name}: width {width * 1e12:.2f} ps in a period of "
                            f"{period * 1e12:.2f} ps at a step of {step * 1e12:.2f} ps (coarse "
                            f"{coarse * 1e12:.2f} ps) is no window")
        # opened one step early: the step that enters a window ends inside it at most 1 / (1 -
        # slope) times its limit long, and it starts before `start`
        ps = dict(period=period, offset=(start - step) % period, width=width + step, fine=step, coarse=coarse,
                  slope=slope)
        lines += [f"* step window {name}: {step * 1e12:.2f} ps from {start * 1e12:.2f} ps + k x {period * 1e12:.1f} ps "
                  f"for {width * 1e12:.2f} ps",
                  f".model stepramp_{tag}{k} stepramp " + " ".join(f"{p}={v:.6e}" for p, v in ps.items()),
                  f"Nstep_{tag}{k} step_{tag}{k} 0 stepramp_{tag}{k}"]
    return lines


def fine_share(wins, coarse, t0, t1, grid=0.05e-12, slope=RAMP_SLOPE):
    """The share of [t0, t1) where the windows wins (window_lines') bound the step below
    `coarse`, ramps included, and the time points that steps at the bound would take, as
    (share, points): the schedule's own count, before ngspice's breakpoints.  A sampled
    estimate on a grid of `grid` seconds."""
    t = np.arange(t0, t1, grid)
    h = ramp_bound(t, wins, coarse, slope)
    return float(np.mean(h < coarse * (1 - 1e-9))), float(np.sum(grid / h))
