"""The block runs at one corner that write the model's parameter file.

write(folder) runs, at the corner, every block run that the models need and
writes folder/model_params.txt in the format of "Unmurk: interfaces between
the blocks", section "Model parameters" (records in order, counts, SI units,
finite values), and folder/model_params_summary.json (what was run, the CPU
seconds of each run, the figures printed by benches/model_params.py).

The runs (each an ngspice run of the project's circuits at the corner):

- Channels (8, 12, 16 dB): S21dd of the bench channel between 50 ohm ports
  (channel.sweep, as lanepick uses it), DC to FMAX on a DF grid.  The taps are
  those of H = S21/2 (pad voltage over the transmitter's open-circuit
  voltage): h[k] = dt x the impulse response of H at k dt, by an inverse FFT
  (taps_of).  H is band-limited (below -160 dB at FMAX on every channel, zero
  from FMAX to the Nyquist frequency of dt), so for a transmitter voltage
  below that frequency the sum is the sampled convolution exactly, sum(h) =
  H(0), and a pure delay of a whole number of steps is one tap.  (The
  step-invariant taps, the integral of the impulse response over each step,
  are these delayed by half a step and smoothed by the step; for a pole well
  below 1/dt the two differ by about dt / (2 tau), 2.5 % at 50 ps.)
  Bulk delay: the first tap whose size exceeds LEAD_FRAC of the largest, less
  LEAD_GUARD taps (lead_index).  Truncation: the shortest window after which
  the rest of the response holds less than TAIL_SUM of the DC gain (its sum)
  and less than TAIL_ENERGY of the energy (tail_length); the channels' skin
  and dielectric branches leave a tail of 10 to 20 ns, which the sum rule
  keeps (the energy rule alone would end them near 1 to 3 ns and lose 5 to
  8 % of the DC gain).
- CTLE (128 codes, boost-major): its complex gain from the pads to the
  output as the lane loads it (ctle.sweep to 40 GHz, four real slicers as
  load), put on the same uniform grid with lanepick.ctle_on_grid's roll-off
  above the sweep, then taps as above; one bulk delay for all
  codes (the earliest lead of any code), one length L for all (the longest
  that any code needs by the energy rule alone).  The CTLE's gain rises by
  about 2.5 % from 1 MHz to 100 MHz (tt, code 0, 0), a shelf whose tail lasts
  tens of ns, longer than the 40 ns period of the grid: the taps leave it
  out, so their sum is the gain near 100 MHz, the lowest line of PRBS7 at
  12.5 Gb/s (98 MHz), not the 1 MHz gain.  The 40 GHz band limit rings up
  to about 0.25 ns before the peak at 2 % of it; the lead rule keeps that,
  so the CTLE's bulk delay comes out negative.
- Compression: ctle.dc_transfer at code (0, 0): a .dc sweep of a balanced,
  DC-coupled bench source behind 50 ohm per side about the pads' own common
  mode (from the CTLE's operating point), so that rx_term, the CTLE and its
  slicer load see the same bias as in the lane.  The CTLE is DC-coupled from
  its pads to its output, so its DC transfer is a .dc sweep; only the bench
  transmitter is AC-coupled, and a slow transient through its 10 nF would
  droop by the coupling's 1 us time constant.  ctle_comp_in_v is the output
  that the small-signal slope at zero predicts (slope x pad voltage, the
  slope by a central difference over +-COMP_STEP), ctle_comp_out_v the
  measured output, over +-COMP_V_MAX at the pads.
- Noise: ctle.noise_sweep, one .noise run a code of the differential output
  (the CTLE as the lane loads it, with rx_term and the bench source's 50 ohm
  per side, which stand for the channel's own 50 ohm seen from the pads),
  rms over NOISE_BAND: 0.2 MHz to 200 GHz, the Nyquist frequency of the
  model's dt (the density is still 4 to 5 nV/sqrt(Hz) at 200 GHz).
- Slicer trip points: scripts/unmurk/slicerbank.py (one instance a code, all
  codes measured, a search inside one transient, largest step 1 ps, 0.5 ps
  at ff), at the CTLE's output common mode from the same run's CTLE
  operating point.  Hysteresis: a directed
  search (every test decision after a level one DELTA_V below, or above, as
  in a rising or falling staircase) on HYST_CODES; if the two directions
  differ there by more than HYST_LIMIT_V, every code is measured both ways
  and the two averaged.
- Slicer timing: benches/slicer_char.py's own definitions through clk_buf at
  the CTLE's output common mode: sl_sens_v its min_input_resolved (smallest
  of 5, 2, 1, 0.5 mV alternating about the code-zero trip point, each
  decision right and q_p valid within the 80 ps high phase), sl_clk_q_s the
  slower of its rising and falling clock-to-q at +-50 mV with its nominal
  load (1 fF and a 1-fin inverter on each output).
- thr_dac: one .op of a thr_dac at each of the 127 codes: the differential
  output step, mean over the range ((code 63 - code -63) / 126), and the
  largest step between neighbouring codes.
- Stated assumptions: sl_offset_v 0 (four), clk_rj_s CLK_RJ_S, noise_seed 1.

The file is written only after validate() has passed (every key in order,
every count, every value finite), by way of a temporary file.
"""
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import channel, ctle, lanepick, ngspice, slicerbank

ROOT = Path(__file__).resolve().parents[2]

UI_S = 80e-12
DT_S = 2.5e-12           # UI/32
TX_SWING_V = 1.6
TX_EDGE_S = 25e-12
DF = 25e6                # frequency grid of the taps: 1/DF = 40 ns of response
FMAX = 100e9
CTLE_F_STOP = 40e9
CTLE_CHECK_HZ = (1e6, 98e6, 1e9, 6.25e9, 20e9)   # where the taps' own gain is compared with the ac
CTLE_PRE_S = 0.5e-9      # delay put on the CTLE's response before its inverse FFT
LEAD_FRAC = 1e-3
LEAD_GUARD = 4
TAIL_SUM = 5e-3
TAIL_ENERGY = 1e-6
CHANNELS = [("ch8", "channel_8db"), ("ch12", "channel_12db"), ("ch16", "channel_16db")]
NOISE_BAND = (2e5, 2e11)
NOISE_PPD = 20
COMP_V_MAX = 0.6
COMP_STEP = 0.01
CLK_RJ_S = 0.3e-12
NOISE_SEED = 1
TRIM_CODES = list(range(-31, 32))
THR_CODES = list(range(-63, 64))
HYST_CODES = [(31, 0), (-31, 0), (0, 63), (0, 0)]
HYST_LIMIT_V = 0.5e-3
BANK_CHUNKS = 4

KEYS = ["unmurk_model_params", "provenance", "ui_s", "dt_s", "tx_swing_v", "tx_edge_s",
        "ch8_delay_s", "ch8_taps", "ch12_delay_s", "ch12_taps", "ch16_delay_s", "ch16_taps",
        "ctle_delay_s", "ctle_taps", "ctle_h", "ctle_comp_in_v", "ctle_comp_out_v",
        "ctle_noise_v", "sl_trim_trip_v", "sl_thr_trip_v", "sl_sens_v", "sl_clk_q_s",
        "thr_step_v", "sl_offset_v", "clk_rj_s", "noise_seed", "end"]
FIXED_COUNTS = {"ctle_h": 128, "ctle_noise_v": 128, "sl_trim_trip_v": 63, "sl_thr_trip_v": 127,
                "sl_offset_v": 4}
SCALARS = {"ui_s", "dt_s", "tx_swing_v", "tx_edge_s", "ch8_delay_s", "ch12_delay_s", "ch16_delay_s",
           "ctle_delay_s", "sl_sens_v", "sl_clk_q_s", "thr_step_v", "clk_rj_s"}
ARRAYS = {"ch8_taps", "ch12_taps", "ch16_taps", "ctle_comp_in_v", "ctle_comp_out_v", "ctle_noise_v",
          "sl_trim_trip_v", "sl_thr_trip_v", "sl_offset_v"}
ALL_CODES = [(b, pw) for b in range(16) for pw in range(8)]


class ParamsError(ValueError):
    """A parameter set that must not be written, or a run output that gives no parameter."""


# ------------------------------------------------------------------ taps

def taps_of(f, h, dt=DT_S):
    """Taps on dt of a transfer h given on the uniform grid f (0, df ... fmax).

    y[k] = dt x (the inverse Fourier transform of h at k dt), by
    channel.fft_pulse with an input spectrum of dt: the impulse response of
    h band-limited to fmax, sampled on dt.  For a transmitter voltage whose
    spectrum lies below the Nyquist frequency 1/(2 dt), sum over k of
    y[k] x[n-k] is the pad voltage at n dt exactly, and sum(y) = h(0).
    Returns the whole period 1/df (the response must die out within it).
    """
    f = np.asarray(f, dtype=float)
    _, y = channel.fft_pulse(f, np.asarray(h, dtype=complex), np.full(f.shape, dt, dtype=complex), dt)
    return y


def lead_index(y, frac=LEAD_FRAC, guard=LEAD_GUARD):
    """First index whose |y| exceeds frac of max |y|, less guard (not below 0)."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2 or not np.all(np.isfinite(y)):
        raise ParamsError("a response must be 1-D, finite, 2 samples or more")
    peak = np.max(np.abs(y))
    if not peak > 0:
        raise ParamsError("the response is zero")
    return max(0, int(np.argmax(np.abs(y) > frac * peak)) - guard)


def tail_length(y, start, tail_sum=TAIL_SUM, tail_energy=TAIL_ENERGY):
    """Taps to keep from `start`: the fewest after which the rest of y (to its end)
    holds less than tail_sum of sum(y) (None: no sum rule) and less than
    tail_energy of its energy."""
    y = np.asarray(y, dtype=float)
    total, energy = y.sum(), np.sum(y ** 2)
    if not (abs(total) > 0 and energy > 0):
        raise ParamsError("the response has no DC gain or no energy")
    kept = y[start:]
    rest_sum = total - y[:start].sum() - np.cumsum(kept)          # after keeping n = index + 1 taps
    rest_e = energy - np.sum(y[:start] ** 2) - np.cumsum(kept ** 2)
    ok = rest_e < tail_energy * energy
    if tail_sum is not None:
        ok &= np.abs(rest_sum) < tail_sum * abs(total)
    if not ok.any():
        raise ParamsError("the response does not die out within its period")
    # the first n from which the rule holds for good
    bad = np.nonzero(~ok)[0]
    n = (bad[-1] + 2) if bad.size else 1
    if n >= kept.size:
        raise ParamsError("the response does not die out within its period")
    return int(n)


def response_at(taps, f0, dt=DT_S):
    """The taps' own frequency response (DTFT) at f0."""
    taps = np.asarray(taps, dtype=float)
    k = np.arange(taps.size)
    return complex(np.sum(taps * np.exp(-2j * np.pi * f0 * dt * k)))


def channel_taps(f, s21, dt=DT_S, tail_sum=TAIL_SUM, tail_energy=TAIL_ENERGY):
    """(delay_s, taps) of a channel from its S21dd on the uniform grid f: taps of S21/2."""
    y = taps_of(f, np.asarray(s21) / 2, dt)
    i0 = lead_index(y)
    n = tail_length(y, i0, tail_sum, tail_energy)
    return i0 * dt, y[i0:i0 + n].copy()


def ctle_taps(f, curves, dt=DT_S, f_top=CTLE_F_STOP, pre=CTLE_PRE_S):
    """(delay_s, L, {code: taps}) from {code: (fc, hc)}, the CTLE's swept gains.

    Each curve goes onto the grid f by lanepick.ctle_on_grid (its roll-off over
    the last 20 % below f_top), delayed by `pre` so that the ringing that the
    band limit puts before the response does not wrap round the period; one
    bulk delay for every code (the earliest lead of any code, less `pre`: it
    can come out negative, by the band limit's ringing), and one length L
    (the longest that any code needs by the energy rule alone, see the module
    notes).
    """
    ys = {}
    for code, (fc, hc) in curves.items():
        if fc[-1] < 0.999 * f_top:
            raise ParamsError(f"CTLE code {code}: the sweep ends at {fc[-1]:g} Hz, below {f_top:g}")
        h = lanepick.ctle_on_grid(f, fc, hc, f_top) * np.exp(-2j * np.pi * f * pre)
        ys[code] = taps_of(f, h, dt)
    i0 = min(lead_index(y) for y in ys.values())
    n = max(tail_length(y, i0, tail_sum=None) for y in ys.values())
    return i0 * dt - pre, n, {c: y[i0:i0 + n].copy() for c, y in ys.items()}


def noise_rms(f, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency points: the square
    root of the trapezoid integral of density^2 in f (the points must rise)."""
    f, v = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != v.shape or f.size < 2:
        raise ParamsError("noise: frequency and density must be 1-D of one length (>= 2)")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(np.diff(f) > 0) and np.all(v >= 0)):
        raise ParamsError("noise: frequencies must rise, densities be finite and not negative")
    return float(np.sqrt(np.trapezoid(v ** 2, f)))


def compression(vpad, vout, v_step=COMP_STEP):
    """(comp_in, comp_out, slope) from a DC transfer: comp_in = slope x vpad.

    slope is the central difference over the two points nearest to +-v_step
    about zero; the sweep must cross zero, rise, and the output rise with it.
    """
    vpad, vout = np.asarray(vpad, dtype=float), np.asarray(vout, dtype=float)
    if vpad.ndim != 1 or vpad.shape != vout.shape or vpad.size < 5:
        raise ParamsError("compression: the transfer needs 5 points or more")
    if not (np.all(np.isfinite(vpad)) and np.all(np.isfinite(vout))) or np.any(np.diff(vpad) <= 0):
        raise ParamsError("compression: the pad voltages must be finite and rise")
    if not (vpad[0] < -v_step and vpad[-1] > v_step):
        raise ParamsError("compression: the sweep does not span zero by +-v_step")
    lo = np.interp(-v_step, vpad, vout)
    hi = np.interp(v_step, vpad, vout)
    slope = (hi - lo) / (2 * v_step)
    if not slope > 0:
        raise ParamsError(f"compression: the small-signal slope at zero is {slope:g}, not positive")
    return slope * vpad, vout.copy(), float(slope)


# ------------------------------------------------------------------ the file

def _finite(key, a):
    a = np.asarray(a, dtype=float)
    if not np.all(np.isfinite(a)):
        raise ParamsError(f"{key}: a value is not a finite number")
    return a


def validate(p):
    """Raise ParamsError unless p is a whole parameter set in the format's order."""
    keys = list(p.keys())
    if keys != KEYS:
        raise ParamsError(f"keys out of order or missing: {[k for k in KEYS if k not in keys]} missing, "
                          f"order {keys[:6]}...")
    if p["unmurk_model_params"] != 1:
        raise ParamsError("unmurk_model_params: the format version is 1")
    prov = str(p["provenance"])
    if not prov or any(c.isspace() for c in prov):
        raise ParamsError(f"provenance must be one token: {prov!r}")
    for k in SCALARS:
        v = p[k]
        if np.ndim(v) != 0:
            raise ParamsError(f"{k}: one value expected")
        _finite(k, v)
    for k in ARRAYS:
        a = _finite(k, p[k])
        if a.ndim != 1 or a.size < 1:
            raise ParamsError(f"{k}: a 1-D array of one value or more expected")
        if k in FIXED_COUNTS and a.size != FIXED_COUNTS[k]:
            raise ParamsError(f"{k}: {a.size} values, the format gives {FIXED_COUNTS[k]}")
    if np.asarray(p["ctle_comp_in_v"]).size != np.asarray(p["ctle_comp_out_v"]).size:
        raise ParamsError("ctle_comp_in_v and ctle_comp_out_v differ in count")
    if np.any(np.diff(np.asarray(p["ctle_comp_in_v"], dtype=float)) <= 0):
        raise ParamsError("ctle_comp_in_v must rise (the model maps through it)")
    L = p["ctle_taps"]
    if int(L) != L or L < 1:
        raise ParamsError(f"ctle_taps: a positive whole number expected, not {L}")
    recs = p["ctle_h"]
    if len(recs) != FIXED_COUNTS["ctle_h"]:
        raise ParamsError(f"ctle_h: {len(recs)} records, the format gives 128")
    for j, (b, pw, g) in enumerate(recs):
        if (b, pw) != ALL_CODES[j]:
            raise ParamsError(f"ctle_h record {j}: code ({b}, {pw}), expected {ALL_CODES[j]} (boost-major)")
        g = _finite(f"ctle_h ({b}, {pw})", g)
        if g.ndim != 1 or g.size != L:
            raise ParamsError(f"ctle_h ({b}, {pw}): {g.size} taps, ctle_taps is {L}")
    if int(p["noise_seed"]) != p["noise_seed"]:
        raise ParamsError("noise_seed: a whole number expected")
    if p["end"] is not None:
        raise ParamsError("end takes no values")


def _n(x):
    return f"{float(x):.9g}"


def format_params(p):
    """The file's text (after validate): one record a line, ctle_h one line a code."""
    validate(p)
    out = [f"unmurk_model_params {int(p['unmurk_model_params'])}", f"provenance {p['provenance']}"]
    for k in KEYS[2:]:
        v = p[k]
        if k == "end":
            out.append("end")
        elif k == "ctle_h":
            out.append(f"ctle_h {len(v)}")
            out += [f"{b} {pw} " + " ".join(_n(x) for x in g) for b, pw, g in v]
        elif k in ("ctle_taps", "noise_seed"):
            out.append(f"{k} {int(v)}")
        elif k in SCALARS:
            out.append(f"{k} {_n(v)}")
        else:
            a = np.asarray(v, dtype=float)
            out.append(f"{k} {a.size} " + " ".join(_n(x) for x in a))
    return "\n".join(out) + "\n"


def write_file(path, p):
    """Validate p, then write it to path (by a temporary file and a rename)."""
    text = format_params(p)
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def read_file(path):
    """Read a parameter file back into a dict in the format's order (for checks and tests)."""
    tok = Path(path).read_text().split()
    pos = 0

    def take(key):
        nonlocal pos
        if pos >= len(tok):
            raise ParamsError(f"{path}: ends before '{key}'")
        t = tok[pos]
        pos += 1
        return t

    def num(key):
        t = take(key)
        try:
            v = float(t)
        except ValueError as e:
            raise ParamsError(f"{path}: '{key}': '{t}' is not a number") from e
        if not math.isfinite(v):
            raise ParamsError(f"{path}: '{key}': {t} is not finite")
        return v

    p = {}
    for k in KEYS:
        t = take(k)
        if t != k:
            raise ParamsError(f"{path}: expected '{k}', found '{t}'")
        if k == "end":
            p[k] = None
        elif k == "provenance":
            p[k] = take(k)
        elif k in ("unmurk_model_params", "ctle_taps", "noise_seed"):
            p[k] = int(num(k))
        elif k in SCALARS:
            p[k] = num(k)
        elif k == "ctle_h":
            n, recs = int(num(k)), []
            for _ in range(n):
                b, pw = int(num(k)), int(num(k))
                recs.append((b, pw, np.array([num(k) for _ in range(p["ctle_taps"])])))
            p[k] = recs
        else:
            n = int(num(k))
            p[k] = np.array([num(k) for _ in range(n)])
    if pos != len(tok):
        raise ParamsError(f"{path}: {len(tok) - pos} tokens after 'end'")
    validate(p)
    return p


# ------------------------------------------------------------------ runs

def _cpu():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime, c.ru_utime + c.ru_stime


def _timed(name, fn, *args):
    """Run fn(*args) in this process; returns (name, result, ngspice CPU s, Python CPU s, wall s).

    Run in a worker process that does one job at a time, the children's CPU
    difference is this job's ngspice runs alone.
    """
    s0, c0 = _cpu()
    t0 = time.time()
    r = fn(*args)
    s1, c1 = _cpu()
    return name, r, c1 - c0, s1 - s0, time.time() - t0


def _cells(cells_text, names):
    return cells_text if cells_text is not None else ngspice.cells_text(names)


def run_channels(folder):
    out = {}
    for key, name in CHANNELS:
        f, s21 = channel.sweep(name, fmax=FMAX, df=DF, folder=Path(folder))
        out[key] = (f, s21)
    return out


def run_ctle_ac(folder, cells_text):
    op, res = ctle.sweep(ALL_CODES, Path(folder), cells=_cells(cells_text, ctle.CELLS), f_stop=CTLE_F_STOP)
    return op, {c: (r["f"], r["h"]) for c, r in res.items()}


def run_ctle_noise(folder, cells_text):
    return ctle.noise_sweep(ALL_CODES, Path(folder), cells=_cells(cells_text, ctle.CELLS),
                            band=NOISE_BAND, points_per_decade=NOISE_PPD)


def run_compression(folder, cells_text, pad_cm):
    return ctle.dc_transfer((0, 0), Path(folder), cells=_cells(cells_text, ctle.CELLS), pad_cm=pad_cm,
                            v_max=COMP_V_MAX, v_step=COMP_STEP)


def run_bank(folder, cells_text, slicers, vcm, dac_ic, name, approach=None):
    return slicerbank.run_bank(slicers, vcm, dac_ic, _cells(cells_text, slicerbank.CELLS), Path(folder),
                               name, approach=approach)


def _slicer_char():
    sys.path.insert(0, str(ROOT / "benches"))
    import slicer_char  # noqa: E402
    return slicer_char


def run_slicer_timing(folder, vcm, center):
    """sl_sens_v and sl_clk_q_s by benches/slicer_char.py's own runs, through clk_buf."""
    sc = _slicer_char()
    sc.FOLDER = Path(folder)
    sc.FOLDER.mkdir(parents=True, exist_ok=True)
    ok, tr, tf, n, iavg = sc.alternating("tcq50", vcm, 0.05, center, ckbuf=True)
    if not ok or n < 8 or not (np.isfinite(tr) and np.isfinite(tf)):
        raise ParamsError("slicer timing: the alternating +-50 mV input was not resolved")
    vmin, worst = sc.min_input_resolved("sens", vcm, center, ckbuf=True)
    return dict(tcq_rise_s=tr, tcq_fall_s=tf, sens_v=vmin, tcq_at_sens_s=worst,
                sens_upper_bound=bool(vmin == sc.SENSE_AMPLITUDES[-1]), supply_a=iavg)


def _chunks(items, n):
    k = math.ceil(len(items) / n)
    return [items[i:i + k] for i in range(0, len(items), k)]


def write(folder, corner=None, cells_text=None, provenance=None, workers=2, log=print):
    """Run every block run at the corner in `folder`; write model_params.txt there.

    Returns the path of the file; the summary (runs, CPU seconds, figures) is
    written beside it as model_params_summary.json and returned by summary().
    corner: sets UNMURK_CORNER (outside signoff) when given.  workers: ngspice
    processes at once (at most 2 on the project's machine).
    """
    if corner is not None and not os.environ.get("SIGNOFF_CORNER"):
        os.environ["UNMURK_CORNER"] = corner
    corner = ngspice.corner_name()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out_file = folder / "model_params.txt"
    if out_file.exists():
        out_file.unlink()              # never leave an older file that looks like this run's
    runs = []

    def note(name, cpu_sp, cpu_py, wall):
        runs.append(dict(run=name, ngspice_cpu_s=round(cpu_sp, 2), python_cpu_s=round(cpu_py, 2),
                         wall_s=round(wall, 2)))
        log(f"# run {name}: ngspice {cpu_sp:.1f} CPU s, python {cpu_py:.1f} CPU s, {wall:.1f} s")

    t_start = time.time()
    # the prelude: the CTLE's operating point (its output common mode sets the slicers'
    # input common mode) and the thr_dac's at every code
    name, (op, _), a, b, w = _timed("ctle_op", ctle.sweep, [(0, 0)], folder / "ctle_op",
                                    _cells(cells_text, ctle.CELLS), "ctle_op", CTLE_F_STOP)
    note(name, a, b, w)
    vcm = float(op["out_cm"])
    name, (dac, dac_i), a, b, w = _timed("thr_dac_op", slicerbank.dac_levels, THR_CODES,
                                         _cells(cells_text, ["thr_dac"]), folder / "thr_dac")
    note(name, a, b, w)

    bank = [(m, 0) for m in TRIM_CODES] + [(0, c) for c in THR_CODES]
    jobs = []
    for j, part in enumerate(_chunks(bank, BANK_CHUNKS)):
        jobs.append((f"bank{j}", run_bank, folder / f"bank{j}", cells_text, part, vcm, dac, f"bank{j}"))
    jobs += [("hyst_up", run_bank, folder / "hyst_up", cells_text, HYST_CODES, vcm, dac, "hyst_up", "up"),
             ("hyst_down", run_bank, folder / "hyst_down", cells_text, HYST_CODES, vcm, dac, "hyst_down",
              "down"),
             ("ctle_ac", run_ctle_ac, folder / "ctle_ac", cells_text),
             ("ctle_noise", run_ctle_noise, folder / "ctle_noise", cells_text),
             ("channels", run_channels, folder / "channels"),
             ("ctle_dc", run_compression, folder / "ctle_dc", cells_text, float(op["pad_cm"]))]
    results = {}
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futs = [pool.submit(_timed, j[0], *j[1:]) for j in jobs]
        for fu in futs:
            name, r, a, b, w = fu.result()
            results[name] = r
            note(name, a, b, w)

    trips = {}
    for j, part in enumerate(_chunks(bank, BANK_CHUNKS)):
        for code, tr in zip(part, results[f"bank{j}"]):
            trips.setdefault(code, []).append(tr)
    up = dict(zip(HYST_CODES, results["hyst_up"]))
    down = dict(zip(HYST_CODES, results["hyst_down"]))
    hyst = {c: up[c][0] - down[c][0] for c in HYST_CODES}
    hyst_shows = max(abs(h) for h in hyst.values()) > HYST_LIMIT_V
    if hyst_shows:
        log(f"# hysteresis shows: up - down = {max(hyst.values(), key=abs) * 1e3:.3f} mV; "
            "every code in both directions")
        both = {}
        with ProcessPoolExecutor(max_workers=workers) as pool:
            futs = [pool.submit(_timed, f"all_{d}", run_bank, folder / f"all_{d}", cells_text, bank, vcm, dac,
                                f"all_{d}", d) for d in ("up", "down")]
            for fu in futs:
                name, r, a, b, w = fu.result()
                both[name] = r
                note(name, a, b, w)
        for i, code in enumerate(bank):
            u, d = both["all_up"][i], both["all_down"][i]
            trips[code] = [(0.5 * (u[0] + d[0]), max(u[1], d[1]))]

    trim_trip = np.array([trips[(m, 0)][0][0] for m in TRIM_CODES])
    thr_trip = np.array([trips[(0, c)][-1][0] for c in THR_CODES])
    res_max = max(t[1] for v in trips.values() for t in v)
    zero_pair = [t[0] for t in trips[(0, 0)]]

    center = trim_trip[31]
    name, timing, a, b, w = _timed("slicer_timing", run_slicer_timing, folder / "slicer_timing", vcm, center)
    note(name, a, b, w)

    # channels
    p = {"unmurk_model_params": 1,
         "provenance": provenance or f"scripts/unmurk/modelparams.py:{corner}",
         "ui_s": UI_S, "dt_s": DT_S, "tx_swing_v": TX_SWING_V, "tx_edge_s": TX_EDGE_S}
    figs = {}
    for key, name in CHANNELS:
        f, s21 = results["channels"][key]
        d, h = channel_taps(f, s21)
        p[f"{key}_delay_s"], p[f"{key}_taps"] = d, h
        i625 = int(round(channel.F_LOSS / DF))
        figs[key] = dict(n=int(h.size), delay_s=d, sum=float(h.sum()), s21_dc_half=float(s21[0].real / 2),
                         loss_db=float(-20 * np.log10(abs(s21[i625]))),
                         taps_loss_db=float(-20 * np.log10(2 * abs(response_at(h, channel.F_LOSS)))))
    # CTLE
    op_ac, curves = results["ctle_ac"]
    f = channel.frequency_grid(FMAX, DF)
    cd, L, g = ctle_taps(f, curves)
    p["ctle_delay_s"], p["ctle_taps"] = cd, L
    p["ctle_h"] = [(b_, pw, g[(b_, pw)]) for b_, pw in ALL_CODES]
    dc_err = max(abs(g[c].sum() / curves[c][1][0].real - 1) for c in ALL_CODES)
    fit_db = {}
    for fx in CTLE_CHECK_HZ:
        fit_db[f"{fx:g}"] = float(max(abs(20 * np.log10(abs(response_at(g[c], fx)) /
                                                       np.interp(fx, curves[c][0], np.abs(curves[c][1]))))
                                      for c in ALL_CODES))
    vpad, vout, vpcm = results["ctle_dc"]
    cin, cout, slope = compression(vpad, vout)
    p["ctle_comp_in_v"], p["ctle_comp_out_v"] = cin, cout
    noise = results["ctle_noise"]
    p["ctle_noise_v"] = np.array([noise_rms(*noise[c]) for c in ALL_CODES])
    n100 = {c: noise_rms(noise[c][0][noise[c][0] <= 1.0001e11], noise[c][1][noise[c][0] <= 1.0001e11])
            for c in ((0, 0), (15, 7))}
    p["sl_trim_trip_v"] = trim_trip
    p["sl_thr_trip_v"] = thr_trip
    p["sl_sens_v"] = timing["sens_v"]
    p["sl_clk_q_s"] = max(timing["tcq_rise_s"], timing["tcq_fall_s"])
    vd = {c: dac[c][0] - dac[c][1] for c in THR_CODES}
    p["thr_step_v"] = (vd[63] - vd[-63]) / 126
    steps = [vd[c + 1] - vd[c] for c in THR_CODES[:-1]]
    p["sl_offset_v"] = np.zeros(4)
    p["clk_rj_s"] = CLK_RJ_S
    p["noise_seed"] = NOISE_SEED
    p["end"] = None
    write_file(out_file, p)
    read_file(out_file)              # the file reads back whole

    total_sp = sum(r["ngspice_cpu_s"] for r in runs)
    total_py = sum(r["python_cpu_s"] for r in runs)
    summary = dict(
        corner=corner, file=str(out_file), provenance=p["provenance"], runs=runs,
        ngspice_cpu_s=round(total_sp, 1), python_cpu_s=round(total_py, 1),
        wall_s=round(time.time() - t_start, 1),
        channels=figs,
        ctle=dict(out_cm_v=vcm, pad_cm_v=float(op["pad_cm"]), out_cm_ac_v=float(op_ac["out_cm"]),
                  delay_s=cd, taps=L, dc_sum_err_max=float(dc_err), taps_vs_ac_db_max=fit_db,
                  comp_points=int(cin.size), comp_slope=slope, comp_slope_db=float(20 * np.log10(slope)),
                  comp_out_at_max_v=float(cout[-1]), comp_in_at_max_v=float(cin[-1]),
                  comp_pad_cm_span_v=float(np.ptp(vpcm)), comp_pad_max_v=float(vpad[-1]),
                  noise_min_v=float(p["ctle_noise_v"].min()), noise_max_v=float(p["ctle_noise_v"].max()),
                  noise_b0pw0_v=float(p["ctle_noise_v"][0]), noise_b15pw7_v=float(p["ctle_noise_v"][-1]),
                  noise_to_100ghz_b0pw0_v=n100[(0, 0)], noise_to_100ghz_b15pw7_v=n100[(15, 7)],
                  noise_band_hz=list(NOISE_BAND)),
        slicer=dict(vcm_v=vcm, resolution_max_v=res_max, trim_m31_v=float(trim_trip[0]),
                    trim_p31_v=float(trim_trip[-1]), trim_0_v=float(trim_trip[31]),
                    thr_m63_v=float(thr_trip[0]), thr_p63_v=float(thr_trip[-1]),
                    zero_code_both_banks_v=zero_pair,
                    trim_mirror_max_v=float(np.max(np.abs(trim_trip + trim_trip[::-1]))),
                    thr_mirror_max_v=float(np.max(np.abs(thr_trip + thr_trip[::-1]))),
                    trim_steps_back=int(np.sum(np.diff(trim_trip) <= 0)),
                    thr_steps_back=int(np.sum(np.diff(thr_trip) <= 0)),
                    hyst_codes=[list(c) for c in HYST_CODES],
                    hyst_up_v=[up[c][0] for c in HYST_CODES], hyst_down_v=[down[c][0] for c in HYST_CODES],
                    hyst_plain_v=[trips[c][0][0] if not hyst_shows else None for c in HYST_CODES],
                    hyst_max_v=float(max(abs(h) for h in hyst.values())), hyst_averaged=bool(hyst_shows),
                    sens_v=timing["sens_v"], sens_upper_bound=timing["sens_upper_bound"],
                    tcq_rise_s=timing["tcq_rise_s"], tcq_fall_s=timing["tcq_fall_s"],
                    tcq_at_sens_s=timing["tcq_at_sens_s"], clk_q_s=p["sl_clk_q_s"],
                    thr_step_v=p["thr_step_v"], thr_step_max_v=float(max(steps)),
                    thr_step_min_v=float(min(steps)), thr_dac_current_a=float(dac_i)),
        assumptions=dict(clk_rj_s=CLK_RJ_S, sl_offset_v=[0.0] * 4, noise_seed=NOISE_SEED),
    )
    (folder / "model_params_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    return out_file


def summary(folder):
    """The summary that write() left in `folder`."""
    return json.loads((Path(folder) / "model_params_summary.json").read_text())
