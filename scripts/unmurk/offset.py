"""Slicer offsets under mismatch: the draws, the trip-point search, the offset arithmetic,
the worst case, the per-draw table, and the bridge to the offset_cal harness.

The mismatch bench (benches/mismatch.py) uses every function here; each has known-answer
tests in tests/test_offset.py.

Draws.  `draws(n, sigma)` gives every draw the same standard normals at every corner
(numpy's default_rng with the fixed seed DRAW_SEED), scaled by the corner's sigma: draw k
is row k-1 of one (n, 24) array.  Columns: the four slicers' input devices
(slicer s = 0 data_e, 1 data_o, 2 err_a, 3 err_b; four columns each, in the order of
SLICER_DEVICES), then the two CTLE stages' input devices (CTLE_DEVICES).

Trip-point search.  `search_trips` runs one search for each of many channels in
lock-step: every step asks `measure(levels)` for each channel's decision (True: the
slicer said 1, its input above the trip point) and its analog readout (the differential
CTLE output) at the level given, so that one transient can serve every channel.  Step
one is at `start`; then the level moves away from it in the direction that the decision
calls for, by `first_step`, doubling until the decision flips or `limit` is reached;
then the bracket (one level that gave 0, one that gave 1) is halved until it is no wider
than `resolution`.  A channel whose decision never flips inside +-limit is unbracketed.
The trip point's level is the bracket's middle; its readout is the readout interpolated
there between the bracket's two measured readouts.

Bank searches (the mismatch bench's slicer bank: one decision an instance a clock cycle,
in one transient).  `predict_trip` places each slicer's untrimmed window about the
difference of its pairs' delvtrand values (`window_about`); `window_from_decision` places
the trimmed window from offset_cal's last decision at the chosen code; `Bisection` is one
instance's search (halvings, and a window that grows past an end where the trip point lies
outside it; `seed` takes a decision already made at one end); `trip_of_record` reads the
trip point and bracket from a record of levels and decisions, `levels_at` the input
difference of a waveform at given times.  `search_trips` (above) is a lock-step search for
a measurement that takes every channel's level at once; the bank does not use it.

Offset.  Referred to the slicer's input: the differential CTLE output at which the
decision flips, less the differential CTLE output with zero difference at the pads
(`offset_of`).  A positive offset is a trip point above the zero-input output: the
slicer then says 0 at zero input.
"""
import json
import math
import subprocess
from pathlib import Path

import numpy as np

from . import slicerbank

DRAW_SEED = 20261219          # numpy default_rng seed of the draws (the same at every corner)
SLICERS = ("data_e", "data_o", "err_a", "err_b")
SLICER_DEVICES = ("dvt_in_p", "dvt_in_n", "dvt_ref_p", "dvt_ref_n")
CTLE_DEVICES = ("dvt1_a_p", "dvt1_a_n", "dvt1_b_p", "dvt1_b_n",
                "dvt2_a_p", "dvt2_a_n", "dvt2_b_p", "dvt2_b_n")
N_COLUMNS = len(SLICERS) * len(SLICER_DEVICES) + len(CTLE_DEVICES)   # 24 devices a draw
TABLE_KEYS = ("draw", "slicer", "before_mv", "code", "after_mv", "flagged")


class SearchError(RuntimeError):
    """A search could not run (a measurement of the wrong shape, a step limit)."""


class HarnessError(RuntimeError):
    """The offset_cal harness failed (exit, garbled line, protocol)."""


# ------------------------------------------------------------------ draws
def draws(n, sigma, seed=DRAW_SEED):
    """(n, 24) threshold offsets in volts: the same standard normals for every sigma."""
    if n < 1 or not (sigma >= 0):
        raise ValueError(f"draws: n = {n}, sigma = {sigma}")
    z = np.random.default_rng(seed).standard_normal((n, N_COLUMNS))
    return z * float(sigma)


def slicer_params(row, s):
    """The strongarm's parameters of slicer s from one draw's row: {name: volts}."""
    k = len(SLICER_DEVICES)
    return {name: float(row[s * k + i]) for i, name in enumerate(SLICER_DEVICES)}


def ctle_params(row):
    """The CTLE's parameters from one draw's row: {name: volts}."""
    k0 = len(SLICERS) * len(SLICER_DEVICES)
    return {name: float(row[k0 + i]) for i, name in enumerate(CTLE_DEVICES)}


# ------------------------------------------------------------------ search
def search_trips(measure, n, start, first_step, limit, resolution, max_steps=40):
    """Lock-step trip-point searches of n channels (see the module's text).

    measure(levels) -> (decisions, readouts): arrays of n; levels relative to nothing
    in particular (the bench passes pad differences in volts).  start, first_step,
    limit and resolution are scalars or arrays of n; first_step and limit > 0, and
    the search covers start +- limit.
    Returns a dict of arrays (n each): level (bracket middle), lo, hi (levels that gave
    0 and 1; NaN when unbracketed), out_lo, out_hi, out (readout at the trip level),
    out_start (readout at start), dec_start, bracketed (bool), steps (measurements
    taken, the same for all), and `history`, the list of (levels, decisions, readouts).
    """
    start = np.broadcast_to(np.asarray(start, float), (n,)).copy()
    step0 = np.broadcast_to(np.asarray(first_step, float), (n,)).copy()
    limit = np.broadcast_to(np.asarray(limit, float), (n,)).copy()
    res = np.broadcast_to(np.asarray(resolution, float), (n,)).copy()
    if np.any(step0 <= 0) or np.any(limit <= 0) or np.any(res <= 0):
        raise SearchError("search_trips: first_step, limit and resolution must be positive")
    history = []

    def ask(levels):
        if len(history) >= max_steps:
            raise SearchError(f"search_trips: more than {max_steps} steps")
        d, r = measure(levels.copy())
        d = np.asarray(d)
        r = np.asarray(r, float)
        if d.shape != (n,) or r.shape != (n,):
            raise SearchError(f"search_trips: measure gave shapes {d.shape}, {r.shape}; {n} expected")
        if not np.all(np.isfinite(r)):
            raise SearchError("search_trips: a readout is not finite")
        d = d.astype(bool)
        history.append((levels.copy(), d.copy(), r.copy()))
        return d, r

    d0, r0 = ask(start)
    # bracket ends: lo gave 0, hi gave 1
    lo = np.where(d0, np.nan, start)
    hi = np.where(d0, start, np.nan)
    out_lo = np.where(d0, np.nan, r0)
    out_hi = np.where(d0, r0, np.nan)
    direction = np.where(d0, -1.0, 1.0)      # a 1 at start: the trip point lies below it
    offset = step0.copy()
    expanding = np.ones(n, bool)
    failed = np.zeros(n, bool)
    # expansion: away from start until the decision flips
    while np.any(expanding):
        lev = np.where(expanding, start + direction * np.minimum(offset, limit), start)
        d, r = ask(lev)
        for i in np.nonzero(expanding)[0]:
            if d[i]:
                if np.isnan(hi[i]) or lev[i] < hi[i]:
                    hi[i], out_hi[i] = lev[i], r[i]
            else:
                if np.isnan(lo[i]) or lev[i] > lo[i]:
                    lo[i], out_lo[i] = lev[i], r[i]
            if not (np.isnan(lo[i]) or np.isnan(hi[i])):
                expanding[i] = False
            elif offset[i] >= limit[i]:
                expanding[i], failed[i] = False, True
            else:
                offset[i] *= 2.0
    # halving
    width = hi - lo
    active = ~failed & (width > res * (1 + 1e-9))
    while np.any(active):
        mid = np.where(active, 0.5 * (lo + hi), start)
        d, r = ask(mid)
        for i in np.nonzero(active)[0]:
            if d[i]:
                hi[i], out_hi[i] = mid[i], r[i]
            else:
                lo[i], out_lo[i] = mid[i], r[i]
        width = hi - lo
        active = ~failed & (width > res * (1 + 1e-9))
    bracketed = ~failed
    level = np.where(bracketed, 0.5 * (lo + hi), np.nan)
    out = np.where(bracketed, 0.5 * (out_lo + out_hi), np.nan)
    lo = np.where(bracketed, lo, np.nan)
    hi = np.where(bracketed, hi, np.nan)
    return dict(level=level, lo=lo, hi=hi, out_lo=np.where(bracketed, out_lo, np.nan),
                out_hi=np.where(bracketed, out_hi, np.nan), out=out, out_start=r0,
                dec_start=d0, bracketed=bracketed, steps=len(history), history=history)


def offset_of(trip_out, zero_out):
    """Offset referred to the slicer input: the CTLE-output difference at the trip point
    less the CTLE-output difference at zero difference at the pads (volts in, volts out)."""
    return np.asarray(trip_out, float) - np.asarray(zero_out, float)


def worst_abs(values):
    """(index, value) of the largest absolute value; NaN anywhere is an error."""
    v = np.asarray(values, float).ravel()
    if v.size == 0:
        raise ValueError("worst_abs: no values")
    if not np.all(np.isfinite(v)):
        raise ValueError("worst_abs: a value is not finite")
    i = int(np.argmax(np.abs(v)))
    return i, float(v[i])


# ------------------------------------------------------------------ the bank's searches
def predict_trip(row, s):
    """The trip point (V, differential at the slicer's inputs) that slicer s of a draw is
    expected near at trim code zero: its input pair's delvtrand difference less its
    threshold pair's, dvt_in_n - dvt_in_p + dvt_ref_p - dvt_ref_n (a positive delvtrand
    strengthens its device here: the full front end's trip points of the first two draws at
    tt follow this sum, with the CTLE's output offset taken off, within 2 mV)."""
    p = slicer_params(row, s)
    return p["dvt_in_n"] - p["dvt_in_p"] + p["dvt_ref_p"] - p["dvt_ref_n"]


def window_about(centre, half):
    """(lo, hi) = centre -+ half; half > 0, centre finite."""
    c, h = float(centre), float(half)
    if not (math.isfinite(c) and h > 0):
        raise SearchError(f"window_about: centre {centre}, half-width {half}")
    return c - h, c + h


def window_from_decision(level, decided_one, below, above):
    """The window in which a trip point is sought when a decision at `level` is known: a 0
    there puts the trip point above the level, so (level - below, level + above); a 1 puts
    it below, so (level - above, level + below).  below covers a small shift between the
    state of that decision and the search's; above, the distance the trip point may lie
    from the level (one trim step)."""
    lv, b, a = float(level), float(below), float(above)
    if not (math.isfinite(lv) and b >= 0 and a > 0):
        raise SearchError(f"window_from_decision: level {level}, below {below}, above {above}")
    return (lv - a, lv + b) if decided_one else (lv - b, lv + a)


class Bisection:
    """One channel's trip-point search, one level a clock cycle (the bank's searches).

    Tests lie at the middle of the bracket [a, b]: a is the highest level that decided 0
    (or the window's low end while none has), b the lowest that decided 1 (or the high
    end); a 1 moves b to the level, a 0 moves a.  The search is done when it has a 0 and a
    1 no further apart than `resolution`.  A trip point outside the window shows as a
    bracket squeezed to within `resolution` of one end with only one kind of decision: the
    window then grows past that end by its first width, doubling each time, and its new end
    is tested, until a decision of the other kind brackets the trip point or the new end
    lies beyond `limit` (lo, hi), which is an error (never read as a value).
    Each decision is kept with the cycle that gave it (`record`)."""

    def __init__(self, window, resolution, limit):
        lo, hi = float(window[0]), float(window[1])
        res = float(resolution)
        if not (math.isfinite(lo) and math.isfinite(hi) and lo < hi and res > 0):
            raise SearchError(f"Bisection: window {window}, resolution {resolution}")
        if not (limit[0] <= lo and hi <= limit[1]):
            raise SearchError(f"Bisection: window {window} outside the limit {limit}")
        self.lo, self.hi, self.res, self.limit = lo, hi, res, (float(limit[0]), float(limit[1]))
        self.grow = hi - lo
        self.top0 = None
        self.bot1 = None
        self.record = []            # (cycle, level, decision)
        self.pending = None

    @property
    def done(self):
        return (self.top0 is not None and self.bot1 is not None
                and self.bot1 - self.top0 <= self.res * (1 + 1e-9))

    def next_level(self):
        """The level of the next test, or None when the search is done."""
        if self.done:
            return None
        a = self.top0 if self.top0 is not None else self.lo
        b = self.bot1 if self.bot1 is not None else self.hi
        if self.top0 is None and b - a <= self.res * (1 + 1e-9):
            x = b - self.grow
            if x < self.limit[0]:
                raise SearchError(f"trip point below {self.limit[0] * 1e3:.2f} mV (every decision 1)")
            self.lo, self.grow = x, 2 * self.grow
        elif self.bot1 is None and b - a <= self.res * (1 + 1e-9):
            x = a + self.grow
            if x > self.limit[1]:
                raise SearchError(f"trip point above {self.limit[1] * 1e3:.2f} mV (every decision 0)")
            self.hi, self.grow = x, 2 * self.grow
        else:
            x = 0.5 * (a + b)
        self.pending = x
        return x

    def seed(self, cycle, level, decision):
        """A decision already taken at one end of the window (a level the search did not ask
        for), kept in the record like the search's own."""
        lv = float(level)
        if not (lv == self.lo or lv == self.hi) or self.record:
            raise SearchError(f"Bisection: a seed at {level} is not at an end of the fresh window "
                              f"({self.lo}, {self.hi})")
        self.pending = lv
        self.take(cycle, lv, decision)

    def take(self, cycle, level, decision):
        """The decision at `level` (the one next_level gave) in clock cycle `cycle`."""
        if self.pending is None or level != self.pending:
            raise SearchError(f"Bisection: a decision at {level} that no test asked for")
        self.pending = None
        d = bool(decision)
        self.record.append((int(cycle), float(level), d))
        if d:
            self.bot1 = level if self.bot1 is None else min(self.bot1, level)
        else:
            self.top0 = level if self.top0 is None else max(self.top0, level)


def trip_of_record(levels, decisions):
    """(trip, bracket) from one search's record, re-read at the levels that the slicer's
    inputs actually had: the slicer bank's reader (scripts/unmurk/slicerbank.py
    trip_from_record: every level that decided 0 below every level that decided 1, the
    trip point the middle of the highest 0 and the lowest 1, the bracket their distance),
    with decisions that must be 0 or 1; anything it refuses raises SearchError."""
    d = np.asarray(decisions)
    if d.ndim == 1 and not np.all((d == 0) | (d == 1)):
        raise SearchError("trip_of_record: a decision is not 0 or 1")
    try:
        return tuple(float(v) for v in slicerbank.trip_from_record(levels, d.astype(bool)))
    except slicerbank.BankError as e:
        raise SearchError(f"trip_of_record: {e}") from None


def levels_at(t, v_p, v_n, times):
    """The differential level v_p - v_n at each of `times` (linear between samples), from
    one waveform; a time outside the waveform, or samples that are not finite, raise."""
    t = np.asarray(t, float)
    vp, vn = np.asarray(v_p, float), np.asarray(v_n, float)
    times = np.asarray(times, float)
    if t.ndim != 1 or t.size < 2 or vp.shape != t.shape or vn.shape != t.shape:
        raise SearchError(f"levels_at: waveform of shapes {t.shape}, {vp.shape}, {vn.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(vp)) and np.all(np.isfinite(vn))) \
            or np.any(np.diff(t) <= 0):
        raise SearchError("levels_at: the waveform is not finite or its time does not rise")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise SearchError(f"levels_at: a time outside the waveform's {t[0]:.4e} .. {t[-1]:.4e} s")
    return np.interp(times, t, vp) - np.interp(times, t, vn)

# ------------------------------------------------------------------ table
def write_table(path, rows, meta):
    """The per-draw table as JSON: {"meta": {...}, "rows": [{TABLE_KEYS...}, ...]}."""
    out = []
    for r in rows:
        missing = [k for k in TABLE_KEYS if k not in r]
        if missing:
            raise ValueError(f"write_table: row lacks {missing}")
        out.append({k: r[k] for k in TABLE_KEYS})
    Path(path).write_text(json.dumps({"meta": meta, "rows": out}, indent=1) + "\n")


def read_table(path):
    """Read the table back: (meta, rows); a missing file, a missing key, a value of the
    wrong kind or a non-finite offset raises ValueError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such table")
    try:
        doc = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not JSON ({e})") from None
    if not isinstance(doc, dict) or not isinstance(doc.get("rows"), list) or not doc["rows"] \
            or not isinstance(doc.get("meta"), dict):
        raise ValueError(f"{path}: no meta or no rows")
    rows = []
    for k, r in enumerate(doc["rows"]):
        if not isinstance(r, dict) or any(key not in r for key in TABLE_KEYS):
            raise ValueError(f"{path}: row {k} lacks a key of {TABLE_KEYS}")
        try:
            row = dict(draw=int(r["draw"]), slicer=str(r["slicer"]), before_mv=float(r["before_mv"]),
                       code=int(r["code"]), after_mv=float(r["after_mv"]), flagged=bool(r["flagged"]))
        except (TypeError, ValueError) as e:
            raise ValueError(f"{path}: row {k} garbled ({e})") from None
        if row["slicer"] not in SLICERS or not (math.isfinite(row["before_mv"]) and math.isfinite(row["after_mv"])) \
                or not -31 <= row["code"] <= 31 or not isinstance(r["flagged"], bool):
            raise ValueError(f"{path}: row {k} out of range ({r})")
        rows.append(row)
    return doc["meta"], rows


# ------------------------------------------------------------------ offset_cal harness
class Harness:
    """The Verilator build of benches/tb_offset_cal.sv (ndraw offset_cal instances in
    lock-step), driven over its stdin/stdout.  Lines it prints:
        REQ <k> <n> <code draw0 slicer0> ... (n decisions a slicer; 4 x ndraw signed codes)
        CYCLES <clock edges from start to done>
        DONE <flags of draw 0..> | <codes ...>
    and after each REQ it reads lines DEC <at most CHUNK digits 0/1> until it has 4 x ndraw x n
    digits (Verilator's $fscanf reads 8192 characters into a string, but not 16000).  ndec is CAL_CFG's
    count (the bisection steps), ndec2 CAL_CFG2's (the last bracket's two codes)."""

    CHUNK = 4096                 # digits a DEC line (benches/tb_offset_cal.sv reads at most this)

    def __init__(self, exe, ndraw, ndec, folder, ndec2=None, max_requests=64, thr_settle=0):
        self.ndraw, self.ndec, self.max_requests = ndraw, int(ndec), max_requests
        self.thr_settle = int(thr_settle)     # THR_CFG, the first step's extra wait (cycles)
        if not 0 <= self.thr_settle <= 65535:
            raise HarnessError(f"THR_CFG {self.thr_settle} outside 0..65535")
        self.ndec2 = int(ndec if ndec2 is None else ndec2)
        for v in (self.ndec, self.ndec2):
            if not 1 <= v <= 65535:
                raise HarnessError(f"decision count {v} outside 1..65535")
        self.requests = 0
        self.counts = []             # n of each request
        self.cycles = None           # clock edges from start to done (its CYCLES line)
        self.log = []
        self.p = subprocess.Popen([str(exe), f"+ndec={self.ndec}", f"+ndec2={self.ndec2}",
                                   f"+thr_settle={self.thr_settle}"], cwd=str(folder),
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  text=True, bufsize=1)

    def _line(self):
        ln = self.p.stdout.readline()
        if not ln:
            rc = self.p.wait()
            tail = "".join(self.log[-8:])
            raise HarnessError(f"offset_cal harness ended (exit {rc}) without DONE:\n{tail}")
        self.log.append(ln)
        return ln.strip()

    def run(self, decide):
        """decide(codes, n) -> decisions: codes (ndraw, 4) ints, decisions (ndraw, 4, n) of
        0/1 in time order.  Returns (codes (ndraw, 4), flags (ndraw, 4) bool, requests).  On
        any failure the harness process is stopped before the error is raised."""
        try:
            return self._run(decide)
        finally:
            if self.p.poll() is None:
                self.p.kill()
            self.p.wait()
            self.p.stdin.close()
            self.p.stdout.close()

    def _run(self, decide):
        n = 4 * self.ndraw
        while True:
            ln = self._line()
            f = ln.split()
            if not f:
                continue
            if f[0] == "REQ":
                if len(f) != 3 + n:
                    raise HarnessError(f"garbled request '{ln}'")
                self.requests += 1
                if self.requests > self.max_requests:
                    raise HarnessError(f"more than {self.max_requests} requests")
                k = int(f[2])
                if k not in (self.ndec, self.ndec2):
                    raise HarnessError(f"a request for {k} decisions; {self.ndec} or {self.ndec2} expected")
                self.counts.append(k)
                codes = np.array([int(x) for x in f[3:]]).reshape(self.ndraw, 4)
                dec = np.asarray(decide(codes, k)).astype(int)
                if dec.shape != (self.ndraw, 4, k) or np.any((dec != 0) & (dec != 1)):
                    raise HarnessError(f"decisions of shape {dec.shape}; {(self.ndraw, 4, k)} expected")
                digits = "".join("1" if x else "0" for x in dec.ravel())
                self.p.stdin.write("".join(f"DEC {digits[i:i + self.CHUNK]}\n"
                                           for i in range(0, len(digits), self.CHUNK)))
                self.p.stdin.flush()
            elif f[0] == "CYCLES":
                if len(f) != 2 or not f[1].isdigit():
                    raise HarnessError(f"garbled cycle count '{ln}'")
                self.cycles = int(f[1])
            elif f[0] == "DONE":
                if self.cycles is None:
                    raise HarnessError("DONE without a cycle count")
                if len(f) != 2 + 2 * n or f[1 + n] != "|":
                    raise HarnessError(f"garbled result '{ln}'")
                flags = np.array([int(x) for x in f[1:1 + n]]).reshape(self.ndraw, 4).astype(bool)
                codes = np.array([int(x) for x in f[2 + n:]]).reshape(self.ndraw, 4)
                rc = self.p.wait()
                if rc != 0:
                    raise HarnessError(f"offset_cal harness exit {rc} after DONE")
                return codes, flags, self.requests
            elif f[0].startswith("%Error") or f[0].startswith("%Warning") or "ERROR" in f[0]:
                raise HarnessError(f"offset_cal harness: {ln}")


def build_harness(folder, ndraw):
    """Build benches/tb_offset_cal.sv around rtl/offset_search.sv (offset_cal's engine) and
    rtl/eom_count.sv (its counter) with Verilator (--binary, at most -j 2, never
    -march=native) into folder/obj_cal; returns the executable.  The C++ is
    compiled at -O0, not the -O2 of the project's other Verilator builds: the harness runs a
    few dozen cycles, and its build is part of the mismatch bench's cost (20 instances: 64 CPU
    s at -O2, 36 s at -O0, measured by hand), and as one file for the model's fast code and
    one for its slow code (VM_PARALLEL_BUILDS=0: the runtime's headers compiled twice, not a
    precompiled header for each half and then every one of 14 files: 18.2 against 27.3 CPU
    s, by hand at 20 instances, the same generated code).  A failed build raises HarnessError."""
    root = Path(__file__).resolve().parents[2]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    mdir = folder / "obj_cal"
    srcs = [root / "rtl" / "offset_search.sv", root / "rtl" / "eom_count.sv",
            root / "benches" / "tb_offset_cal.sv"]
    for s in srcs:
        if not s.is_file():
            raise HarnessError(f"build_harness: {s} is missing")
    cmd = ["verilator", "--binary", "--timing", "--timescale", "1ps/1ps", "-j", "2", "-CFLAGS", "-O0",
           "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0",
           "--top-module", "tb_offset_cal", f"-GNDRAW={int(ndraw)}", "-o", "tb_offset_cal",
           "--Mdir", str(mdir)] + [str(s) for s in srcs]
    try:
        r = subprocess.run(cmd, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise HarnessError(f"build_harness: verilator is not on PATH ({e})") from None
    (folder / "build_cal.log").write_text(r.stdout + r.stderr)
    exe = mdir / "tb_offset_cal"
    if r.returncode != 0 or not exe.is_file():
        raise HarnessError(f"build_harness: verilator failed (exit {r.returncode}); log in "
                           f"{folder / 'build_cal.log'}:\n{(r.stderr + r.stdout)[-3000:]}")
    return exe
