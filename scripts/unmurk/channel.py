"""Channel measurements for the Unmurk benches: loss, S21 and pulse response.

The bench channels (benches/channels/channel_8db.sp, _12db, _16db, _20db, _24db, _28db) are
differential channels with ports `in_p in_n out_p out_n vss`: on each line a
lossless T line that carries most of the delay, a short RLGC ladder that
carries the loss, and the connector.  This module
measures any such subcircuit between 50 ohm ports by ngspice, and computes the
response to one bit from its S21:

- ac_lines():      netlist and .control lines of the loss run, for any deck (the
                   lane deck holds this same run in its own deck);
- loss_db():       that run alone: differential insertion loss at one frequency;
- sweep():         complex S21dd from DC (an operating point) to fmax, uniform grid;
- pulse_spectrum(), fft_pulse(): the response to one bit from S21 (inverse FFT);
- tran_pulse():    the same bit through the same subcircuit in a transient run;
- pulse_error_pct(), pulse_delay(): comparing the two, reading the delay.

Ports.  Each side is driven by a source behind 50 ohm and loaded by 50 ohm to
ground.  The two sources are +Vs/2 on p and -Vs/2 on n, so that the
differential source EMF is Vs, and

    S21dd = 2 (v(out_p) - v(out_n)) / Vs

(a zero-length through reads 1, 0 dB).  The transfer from the source EMF to the
differential load voltage, which the pulse response uses, is H = S21dd / 2.
"""
import math
import os
from pathlib import Path

import numpy as np

from . import ngspice
from .ngspice import ROOT, SpiceError

CHANNELS = {"channel_8db": 8.0, "channel_12db": 12.0, "channel_16db": 16.0,
            "channel_20db": 20.0, "channel_24db": 24.0, "channel_28db": 28.0}
F_LOSS = 6.25e9          # Hz, the Nyquist frequency of 12.5 Gb/s
Z_PORT = 50.0            # ohm per side

# The bit of the pulse-response check: one 80 ps bit (12.5 Gb/s) with linear
# edges of 15 ps 20-80 % (25 ps 0-100 %), 1 V differential, starting at 20 ps.
BIT = 80e-12
EDGE_2080 = 15e-12
T_START = 20e-12
AMP = 1.0


def channel_path(name):
    """The netlist file of a bench channel (or pad) by its subcircuit name."""
    return ROOT / "benches" / "channels" / f"{name}.sp"


def run_dir(default="channel"):
    """The run folder: $SIGNOFF_DIR when set, else build/<default>/."""
    d = os.environ.get("SIGNOFF_DIR")
    p = Path(d) if d else ROOT / "build" / default
    p.mkdir(parents=True, exist_ok=True)
    return p


def port_lines(subckt, tag, src_p, src_n):
    """Sources behind 50 ohm, one instance of `subckt`, 50 ohm loads.

    Every net and element name starts with `tag`, so that the lines can sit in
    any deck beside its own circuit; ground is node 0.  `src_p`, `src_n` are the
    value fields of the two sources (e.g. 'dc 0 ac 0.5', 'dc 0 ac 0.5 180').
    """
    t = tag
    return [
        f"* {subckt} between {Z_PORT:g} ohm ports (nets {t}_*)",
        f"V{t}p {t}_sp 0 {src_p}",
        f"V{t}n {t}_sn 0 {src_n}",
        f"R{t}sp {t}_sp {t}_ip {Z_PORT:g}",
        f"R{t}sn {t}_sn {t}_in {Z_PORT:g}",
        f"X{t} {t}_ip {t}_in {t}_op {t}_on 0 {subckt}",
        f"R{t}lp {t}_op 0 {Z_PORT:g}",
        f"R{t}ln {t}_on 0 {Z_PORT:g}",
    ]


def _s21_expr(tag):
    t = tag
    return f"2*(v({t}_op)-v({t}_on))/(v({t}_sp)-v({t}_sn))"


def ac_lines(subckt, f=F_LOSS, tag="lc", figure="channel_loss_db", own_circuit=None):
    """The loss run as (netlist lines, .control lines), for any deck.

    By default the netlist lines put a separate instance of `subckt` between
    50 ohm ports; the deck must also `.include` the subcircuit's file
    (channel_path(name)).  The control lines run one ac point at `f` and echo
    `figure = <loss in dB>`, the differential insertion loss -20 log10 |S21dd|.
    The sources are dc 0, so the copy is idle in the deck's other analyses, but
    it is still solved at every transient step (for channel_16db, about as
    much again as the channel itself).

    own_circuit = the subcircuit's netlist file: then the netlist lines are
    empty and the control lines build the copy as a second circuit of the same
    ngspice run (`circbyline`), run the ac point on it, and go back to the
    deck's own circuit (`setcirc 2`: the deck must hold no other circuit), so
    that the deck's transient does not carry the copy.
    """
    net = port_lines(subckt, tag, "dc 0 ac 0.5", "dc 0 ac 0.5 180")
    ctl = [
        f"ac lin 1 {f:.9g} {f:.9g}",
        f"let {tag}_s21 = {_s21_expr(tag)}",
        f"let {tag}_loss = -db({tag}_s21)",
        f'echo "{figure} = $&{tag}_loss"',
    ]
    if own_circuit is None:
        return net, ctl
    path = Path(own_circuit)
    if not path.exists() or " " in str(path):
        raise SpiceError(f"{path}: missing, or a path with a space (circbyline can't take it)")
    build = [f"circbyline * loss run of {subckt}", f"circbyline .include {path}"]
    build += [f"circbyline {line}" for line in net[1:]] + ["circbyline .end"]
    return [], build + ctl + ["setcirc 2"]


def _include(name, path):
    p = Path(path) if path else channel_path(name)
    if not p.exists():
        raise SpiceError(f"{p}: no such netlist")
    return p


def loss_deck(name, f=F_LOSS, path=None, figure="loss_db"):
    """A whole deck whose only run is the loss run of `name` at `f`."""
    p = _include(name, path)
    net, ctl = ac_lines(name, f, tag="lc", figure=figure)
    return "\n".join(
        [f"* loss of {name} at {f:.6g} Hz between {Z_PORT:g} ohm ports (scripts/unmurk/channel.py)",
         f".include {p}"] + net +
        [".control"] + ctl + ['echo "loss run done"', ".endc", ".end"]) + "\n"


def read_loss(log, figure="loss_db"):
    """The loss in dB that a loss run echoed; missing, garbled or gain raises.

    A passive two-port has |S21dd| <= 1, so a loss below -0.001 dB means a
    wrong deck (a lost factor, swapped ports) and is refused.
    """
    try:
        value = ngspice.measures(log, [figure])[figure]
    except ValueError as e:
        raise SpiceError(f"'{figure}' is garbled in the ngspice log ({e})") from e
    if not math.isfinite(value):
        raise SpiceError(f"'{figure}' is not a finite number: {value}")
    if value < -1e-3:
        raise SpiceError(f"'{figure}' = {value} dB: a passive channel can't have gain")
    return value


def loss_db(name, f=F_LOSS, path=None, folder=None):
    """Differential insertion loss of subcircuit `name` at `f`, in dB, by ngspice ac."""
    folder = Path(folder) if folder else run_dir()
    log = ngspice.run(loss_deck(name, f, path), folder, name=f"loss_{name}",
                      done_marker="loss run done")
    return read_loss(log)


def frequency_grid(fmax, df):
    """f = 0, df, 2 df ... fmax; fmax must be a whole number of df."""
    k = round(fmax / df)
    if k < 2 or abs(k * df - fmax) > 1e-6 * df:
        raise ValueError(f"fmax {fmax:g} is not a whole number (>= 2) of df {df:g}")
    return np.arange(k + 1) * df


def sweep(name, fmax=100e9, df=50e6, path=None, folder=None, tag="sw"):
    """Complex S21dd of `name` at f = 0, df ... fmax (Hz).

    The DC point comes from an operating point of the same ports (sources at
    +-0.5 V), the rest from one linear ac sweep whose points are checked to lie
    on the grid.  Returns (f, s21).
    """
    f = frequency_grid(fmax, df)
    p = _include(name, path)
    folder = Path(folder) if folder else run_dir()
    data = folder / f"s21_{name}.txt"
    if data.exists():
        data.unlink()
    k = len(f) - 1
    net = port_lines(name, tag, "dc 0.5 ac 0.5", "dc -0.5 ac 0.5 180")
    deck = "\n".join(
        [f"* S21dd of {name}, DC and {df:.6g} .. {fmax:.6g} Hz (scripts/unmurk/channel.py)",
         f".include {p}"] + net +
        [".control", "set numdgt=15", "op",
         f"let s21_dc = {_s21_expr(tag)}", "print s21_dc",
         f"ac lin {k} {df:.12g} {fmax:.12g}",
         f"let s21 = {_s21_expr(tag)}", "let s21_re = real(s21)", "let s21_im = imag(s21)",
         f"wrdata {data.name} s21_re s21_im",
         'echo "sweep done"', ".endc", ".end"]) + "\n"
    log = ngspice.run(deck, folder, name=f"s21_{name}", done_marker="sweep done")
    h0 = ngspice.measures(log, ["s21_dc"])["s21_dc"]
    fa, (re, im) = ngspice.read_wrdata(data, 2)
    if len(fa) != k or np.max(np.abs(fa - f[1:])) > 1e-6 * df:
        raise SpiceError(f"{data}: the ac points are not the grid df={df:g} .. {fmax:g}")
    s21 = np.concatenate([[h0 + 0j], re + 1j * im])
    if not np.all(np.isfinite(s21)):
        raise SpiceError(f"{data}: S21 has values that are not finite")
    return f, s21


def loss_at(f, s21, f0):
    """-20 log10 |S21| at a grid point f0 (which must be on the grid)."""
    f = np.asarray(f, dtype=float)
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > 1e-6 * max(f0, 1.0):
        raise ValueError(f"{f0:g} Hz is not a point of the frequency grid")
    return -20 * math.log10(abs(s21[i]))


# ------------------------------------------------------------ the pulse

def pulse_corners(bit=BIT, edge_2080=EDGE_2080, t_start=T_START):
    """Times of the trapezoid's four corners: rise starts, top, fall starts, zero.

    Linear edges of edge_2080 / 0.6 from 0 to 100 %; the 50 % width is `bit`.
    """
    tr = edge_2080 / 0.6
    return (t_start, t_start + tr, t_start + bit, t_start + bit + tr)


def pulse_spectrum(f, amp=AMP, bit=BIT, edge_2080=EDGE_2080, t_start=T_START):
    """Fourier transform (V s) of the trapezoid pulse of pulse_corners().

    The trapezoid is a rectangle of width `bit` convolved with a unit-area
    rectangle of width tr (the 0-100 % edge), centred at t_start + (bit + tr) / 2.
    """
    f = np.asarray(f, dtype=float)
    tr = edge_2080 / 0.6
    tc = t_start + (bit + tr) / 2
    return amp * bit * np.sinc(f * bit) * np.sinc(f * tr) * np.exp(-2j * np.pi * f * tc)


def pulse_pwl(amp=AMP, bit=BIT, edge_2080=EDGE_2080, t_start=T_START):
    """The same trapezoid as an ngspice pwl() value."""
    t0, t1, t2, t3 = pulse_corners(bit, edge_2080, t_start)
    pts = [(0.0, 0.0), (t0, 0.0), (t1, amp), (t2, amp), (t3, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in pts) + ")"


def fft_pulse(f, h, x, dt):
    """Time response y(t) = inverse Fourier transform of h(f) x(f).

    f: uniform grid 0, df ... fmax (Hz), with its DC point; h: the transfer
    (dimensionless) and x: the input spectrum (V s) on that grid; dt: the time
    step of the result (s).  Above fmax h x is taken as zero, up to the Nyquist
    frequency 1/(2 dt), which must lie above fmax; 1/(df dt) must be a whole
    number N.  Returns (t, y): t = 0, dt ... (N-1) dt, one period 1/df of the
    periodic result, so the response must have died out within 1/df.
    Bad input (not a uniform grid from DC, lengths that differ, values that
    are not finite, a complex DC point, grid and dt that don't fit) raises
    ValueError.
    """
    f = np.asarray(f, dtype=float)
    h = np.asarray(h, dtype=complex)
    x = np.asarray(x, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape or f.shape != x.shape or len(f) < 3:
        raise ValueError(f"f, h and x must be 1-D arrays of one length (>= 3): "
                         f"{f.shape}, {h.shape}, {x.shape}")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h)) and np.all(np.isfinite(x))):
        raise ValueError("f, h or x holds values that are not finite")
    df = f[1] - f[0]
    if f[0] != 0.0 or df <= 0 or np.max(np.abs(np.diff(f) - df)) > 1e-6 * df:
        raise ValueError("f must be a uniform grid that starts at 0 Hz")
    if not dt > 0:
        raise ValueError(f"dt must be positive, not {dt}")
    if abs(h[0].imag) > 1e-9 * max(abs(h[0]), 1e-30) or abs(x[0].imag) > 1e-9 * max(abs(x[0]), 1e-30):
        raise ValueError("the DC point of h and x must be real")
    n = round(1.0 / (df * dt))
    if abs(n * df * dt - 1.0) > 1e-6:
        raise ValueError(f"1/(df dt) = {1 / (df * dt):.6g} is not a whole number")
    if f[-1] >= 0.5 / dt:
        raise ValueError(f"fmax {f[-1]:g} Hz is not below the Nyquist frequency {0.5 / dt:g} Hz")
    spec = np.zeros(n // 2 + 1, dtype=complex)
    spec[:len(f)] = h * x
    spec[0] = spec[0].real
    # irfft sums (1/n) sum_k c_k exp(2 pi j k m / n); the integral over f is df sum_k,
    # and df = 1 / (n dt), so y(m dt) = irfft(spec)[m] / dt.
    y = np.fft.irfft(spec, n=n) / dt
    return np.arange(n) * dt, y


def tran_pulse(name, tstop, path=None, folder=None, tmax=0.25e-12, tag="tp",
               amp=AMP, bit=BIT, edge_2080=EDGE_2080, t_start=T_START):
    """Transient response of `name` to the bit of pulse_pwl(), between 50 ohm ports.

    Returns (t, y): ngspice's own time points (largest step tmax) and the
    differential load voltage v(out_p) - v(out_n).
    """
    p = _include(name, path)
    folder = Path(folder) if folder else run_dir()
    data = folder / f"pulse_{name}.txt"
    if data.exists():
        data.unlink()
    net = port_lines(name, tag, pulse_pwl(amp / 2, bit, edge_2080, t_start),
                     pulse_pwl(-amp / 2, bit, edge_2080, t_start))
    deck = "\n".join(
        [f"* one {bit * 1e12:.0f} ps bit through {name} (scripts/unmurk/channel.py)",
         f".include {p}"] + net +
        [".control",
         f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}",
         f"let vout = v({tag}_op)-v({tag}_on)",
         "set numdgt=15", f"wrdata {data.name} vout",
         'echo "pulse done"', ".endc", ".end"]) + "\n"
    ngspice.run(deck, folder, name=f"pulse_{name}", done_marker="pulse done")
    t, (y,) = ngspice.read_wrdata(data, 1)
    if len(t) < 10 or t[-1] < 0.999 * tstop:
        raise SpiceError(f"{data}: the transient stopped at {t[-1]:g} s, short of {tstop:g} s")
    return t, y


def pulse_error_pct(t_tran, y_tran, t_fft, y_fft):
    """Largest |transient - FFT| over the transient's span, in % of the transient's peak.

    The FFT pulse is interpolated (linearly) at the transient's time points;
    the transient's span must lie inside the FFT's.  Bad input raises ValueError.
    """
    t_tran, y_tran = np.asarray(t_tran, float), np.asarray(y_tran, float)
    t_fft, y_fft = np.asarray(t_fft, float), np.asarray(y_fft, float)
    if t_tran.shape != y_tran.shape or t_fft.shape != y_fft.shape or len(t_tran) < 2 or len(t_fft) < 2:
        raise ValueError("time and value arrays must pair up, with 2 points or more")
    if not all(np.all(np.isfinite(a)) for a in (t_tran, y_tran, t_fft, y_fft)):
        raise ValueError("a pulse holds values that are not finite")
    if np.any(np.diff(t_tran) < 0) or np.any(np.diff(t_fft) <= 0):
        raise ValueError("time points must increase")
    if t_tran[0] < t_fft[0] or t_tran[-1] > t_fft[-1]:
        raise ValueError("the transient runs outside the FFT pulse's span")
    peak = np.max(np.abs(y_tran))
    if not peak > 0:
        raise ValueError("the transient pulse is zero")
    return 100.0 * np.max(np.abs(y_tran - np.interp(t_tran, t_fft, y_fft))) / peak


def pulse_delay(t, y, bit=BIT, edge_2080=EDGE_2080, t_start=T_START):
    """Time of the pulse response's peak less the input bit's centre, in s.

    The peak is refined by a parabola through the largest sample and its two
    neighbours.
    """
    t, y = np.asarray(t, float), np.asarray(y, float)
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        raise ValueError("the pulse peak is at the end of the record")
    y0, y1, y2 = y[i - 1], y[i], y[i + 1]
    t0, t1, t2 = t[i - 1], t[i], t[i + 1]
    # vertex of the parabola through the three points
    den = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (y1 - y0) + t1 * (y0 - y2) + t0 * (y2 - y1)) / den
    b = (t2 * t2 * (y0 - y1) + t1 * t1 * (y2 - y0) + t0 * t0 * (y1 - y2)) / den
    tp = -b / (2 * a) if a < 0 else t1
    c = pulse_corners(bit, edge_2080, t_start)
    return tp - (c[0] + c[3]) / 2


def worst_pct(errors):
    """The largest of a mapping of name -> error in %; empty or not finite raises ValueError."""
    if not errors:
        raise ValueError("no errors to take the worst of")
    vals = [float(v) for v in errors.values()]
    if not all(math.isfinite(v) for v in vals):
        raise ValueError(f"an error is not a finite number: {errors}")
    return max(vals)
