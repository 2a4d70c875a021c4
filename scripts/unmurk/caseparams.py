#!/usr/bin/env python3
"""Synthetic model parameter files for the model's own tests and the logic bench.

Writes files in the format of "Unmurk: interfaces between the blocks", section
"Model parameters" (every record a key and its values, every array its count
and then its values), from a few numbers.  Nothing here comes from a circuit
run: the corner runs write their own files; these sets only give the models
and the logic something of the right shape and size to work on.

The synthetic set (`synthetic()`):

- Channels: a smooth low-pass, K equal real poles (a gamma-shaped impulse
  response), h_c(t) = G t^(K-1) exp(-t/tau) / (tau^K (K-1)!), with G = 1/2 its
  DC gain (the pad voltage is half the transmitter's open-circuit voltage
  into a matched 50 ohm termination).  The taps are the step-invariant
  discretisation on dt, h[k] = integral of h_c over [k dt, (k+1) dt), so that
  sum(h) is the DC gain; tau is then set, by bisection, so that the taps'
  own response (their discrete-time Fourier transform) is `loss_db` below DC
  at 6.25 GHz.  K = 3.
- CTLE: one zero and three poles a code,
      G(s) = A 10^(-B/20) (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)),
  B = boost_db_per_code x boost (boost 0..15) the zero-to-pole ratio in dB,
  fp1 = fp1_ghz + fp1_step_ghz x pw (pw 0..7: the peak-width code moves the
  first pole, so the peak widens as pw rises), fz = fp1 / 10^(B/20),
  fp2, fp3 fixed.  The DC gain falls with the boost while the gain above fp1
  stays near A, as a source-degenerated pair does.  The taps are the
  step-invariant discretisation again (partial fractions, integrated over
  each step), truncated to `ctle_taps` taps.
- Compression: out = vsat tanh(in / vsat), tabled at `comp_points` points.
- Slicers: trim trip points (i - 31) x trim_step with a small bow
  (trim_bow x ((i - 31)/31)^2), threshold trip points (i - 63) x thr_step,
  sensitivity, clock-to-q, offsets, jitter and the seed as given.
- Threshold DAC: thr_tau_s = thr_tau, 21 ns unless given (of the order of
  the thr_dac's at ss, a round number, not from a run), so that the logic
  bench's trainings wait for a settling DAC as the chip's must.
- Noise: noise_v + noise_per_boost_v x boost, rms, for each code.

The model's own test sets (`model_test_sets()`):

- params_ideal: an ideal channel (one tap 0.5, bulk delay 0) and an ideal
  CTLE (one tap 1.0 at every code, delay 0), an identity compression table,
  no noise, no jitter, no offsets, on dt = UI/32 (2.5 ps): the pad sees
  +-0.4 V with the transmitter's 25 ps linear edges, so the eye width at a
  mask m is 1 - (tx_edge_s / ui) x m / 0.4 UI.
- params_delay_a / params_delay_b: pure delays of 3, 7 and 11 taps (channels
  8, 12, 16 dB) and of 11, 7 and 3 taps (the same delays in the other order),
  with ch12 also given a bulk delay of 100 ps: the cursor moves by the taps
  x dt, and the bulk delay adds to it.
- params_offset: the synthetic set with one slicer offset planted,
  +12 mV on data_o (3 mV trim steps: calibration should set trim -4 there and
  about 0 on the others).
- The ideal sets' DAC applies a code at once (thr_tau_s 0), but
  params_settle: the ideal set with 12.5 mV threshold steps and a DAC time
  constant of 5 ns: err_a at +V = 48 codes (+0.6 V) on the ideal +-0.4 V
  data turns every one into a violation once the DAC, rising from code 0,
  passes +0.4 V, tau ln 3 = 5.49 ns after its start (err_b at -V the zeros
  the same).
- params_noise / params_jitter: the ideal set with 0.2 V rms of CTLE output
  noise at every code, or with 10 ps rms of sampling jitter: the decisions'
  error rates have known answers (Gaussian tails).
- Broken copies of params_ideal, each with one fault that the model's reader
  must refuse: params_bad_nan (tx_swing_v nan), params_bad_abc (a channel tap
  `abc`), params_bad_count (ctle_noise_v with 127 values), params_bad_order
  (dt_s before ui_s), params_bad_noend (no `end`), params_bad_nlcount
  (ctle_s1_net with 8 values), params_bad_nlmid (ctle_s2_fb_a not 0 at its
  middle point), params_bad_tau (thr_tau_s negative).
- params_clip / params_nl: the ideal set with the large-signal records of
  nl_records("clip") (the output is the ideal waveform clipped at +-0.3 V)
  or nl_records("tanh") (a dynamic large-signal error); every other set has
  nl_records("linear"), whose large-signal error is zero.

Run as a script, it writes the sets into a folder:
    python3 scripts/unmurk/caseparams.py tests/cases          (the logic bench's)
    python3 scripts/unmurk/caseparams.py --model tests/cases  (the model's tests')
The first line of every file names this generator (the `provenance` record,
which the format puts second, is on the same line).
"""
import math
import sys
from pathlib import Path

import numpy as np

F_NYQ = 6.25e9
N_CODES = 128
GENERATOR = "scripts/unmurk/caseparams.py"
LONG_LOSSES_DB = (20.0, 24.0, 28.0)   # params_logic_long's channels (see logic_sets)
# The logic bench's DFE record (see logic_sets): a tap of 2.2 mV a code (68.2 mV at code 31),
# settled 60 ps after the previous decision's clock edge, so that an error slicer earlier than
# -(80 - 60) / 80 x 64 = -16 phase codes sees the tap of the decision before.  Round numbers of
# the size the specification asks of the tap, not from a circuit run.
LOGIC_DFE_STEP_V = 2.2e-3
LOGIC_DFE_SETTLE_S = 60e-12

# The order of the records, as the format gives it.
KEYS = ["unmurk_model_params", "provenance", "ui_s", "dt_s", "tx_swing_v", "tx_edge_s",
        "ch8_delay_s", "ch8_taps", "ch12_delay_s", "ch12_taps", "ch16_delay_s", "ch16_taps",
        "ctle_delay_s", "ctle_taps", "ctle_h", "ctle_comp_in_v", "ctle_comp_out_v",
        "ctle_nl_points"] + [f"ctle_s{s}_{k}" for s in (1, 2) for k in (
            "net", "ca_f", "cb_f", "gpw_s", "span_v", "fa_a", "ga_a", "fb_a", "gb_a")] + [
        "ctle_noise_v", "sl_trim_trip_v", "sl_thr_trip_v", "sl_sens_v", "sl_clk_q_s",
        "thr_step_v", "thr_tau_s", "sl_offset_v", "clk_rj_s", "noise_seed", "end"]


def loss_db_at(h, dt, f=F_NYQ):
    """Loss of FIR taps h on dt at frequency f, relative to DC, in dB (positive = loss)."""
    h = np.asarray(h, dtype=float)
    k = np.arange(h.size)
    hf = np.sum(h * np.exp(-2j * np.pi * f * dt * k))
    return float(20 * np.log10(abs(np.sum(h)) / abs(hf)))


def gamma_taps(tau, dt, n, order=3, gain=0.5):
    """Step-invariant taps of K = order equal real poles of time constant tau, DC gain `gain`.

    The step response of K equal poles is 1 - exp(-x) sum_{j<K} x^j / j!,
    x = t / tau; tap k is its rise over [k dt, (k+1) dt).
    """
    def step(t):
        x = t / tau
        return 1.0 - math.exp(-x) * sum(x ** j / math.factorial(j) for j in range(order))
    s = np.array([step(k * dt) for k in range(n + 1)])
    return gain * np.diff(s)


def channel_taps(loss_db, dt, n, order=3, gain=0.5):
    """Gamma-shaped channel taps whose loss at 6.25 GHz is `loss_db` (bisection on tau)."""
    lo, hi = 1e-13, 1e-9
    for _ in range(200):
        tau = math.sqrt(lo * hi)
        if loss_db_at(gamma_taps(tau, dt, n, order, gain), dt) < loss_db:
            lo = tau
        else:
            hi = tau
    h = gamma_taps(math.sqrt(lo * hi), dt, n, order, gain)
    got = loss_db_at(h, dt)
    if abs(got - loss_db) > 0.01:
        raise ValueError(f"channel_taps: {n} taps on {dt:.3e} s reach {got:.3f} dB, not "
                         f"{loss_db} dB (too few taps for the tail)")
    return h


def zero_pole_taps(gain, fz, fps, dt, n):
    """Step-invariant taps of gain (1 + s/wz) / prod(1 + s/wp_i), distinct real poles."""
    wz = 2 * math.pi * fz
    wp = [2 * math.pi * f for f in fps]
    if len(set(wp)) != len(wp):
        raise ValueError("zero_pole_taps: the poles must be distinct")
    # G(s) = K (s + wz) / prod (s + wp_i), K = gain * prod(wp) / wz.
    kk = gain * np.prod(wp) / wz
    # Residues r_i at s = -wp_i; the step response is sum r_i (1 - exp(-wp_i t)) / wp_i.
    r = []
    for i, p in enumerate(wp):
        den = np.prod([q - p for j, q in enumerate(wp) if j != i])
        r.append(kk * (wz - p) / den)
    t = dt * np.arange(n + 1)
    step = sum(ri * (1 - np.exp(-p * t)) / p for ri, p in zip(r, wp))
    return np.diff(step)


def synthetic(dt=10e-12, ui=80e-12, ch_taps=64, ctle_taps=16, losses=(8.0, 12.0, 16.0),
              delays=(0.6031e-9, 0.9047e-9, 1.2063e-9), ctle_delay=0.0213e-9,
              ctle_a=1.4, boost_db_per_code=1.25, fp1_ghz=6.0, fp1_step_ghz=0.6,
              fp2_ghz=14.0, fp3_ghz=19.0, vsat=0.35, comp_points=25, comp_span=1.2,
              noise_v=0.9e-3, noise_per_boost_v=0.02e-3, trim_step=3.0e-3, trim_bow=0.6e-3,
              thr_step=2.3e-3, thr_tau=21e-9, sens=0.5e-3, clk_q=20e-12,
              offsets=(4.0e-3, -6.0e-3, 9.0e-3, -3.0e-3), rj=0.4e-12, seed=12345,
              tx_swing=1.6, tx_edge=25e-12, provenance=None):
    """A whole synthetic parameter set, as a dict in the format's key order (see the module notes)."""
    p = {"unmurk_model_params": 1,
         "provenance": provenance or f"{GENERATOR}:synthetic",
         "ui_s": ui, "dt_s": dt, "tx_swing_v": tx_swing, "tx_edge_s": tx_edge}
    for name, loss, d in zip(("ch8", "ch12", "ch16"), losses, delays):
        p[f"{name}_delay_s"] = d
        p[f"{name}_taps"] = channel_taps(loss, dt, ch_taps)
    p["ctle_delay_s"] = ctle_delay
    p["ctle_taps"] = ctle_taps
    h = []
    for b in range(16):
        for pw in range(8):
            bdb = boost_db_per_code * b
            fp1 = (fp1_ghz + fp1_step_ghz * pw) * 1e9
            fz = fp1 / 10 ** (bdb / 20)
            g = zero_pole_taps(ctle_a * 10 ** (-bdb / 20), fz, [fp1, fp2_ghz * 1e9, fp3_ghz * 1e9],
                               dt, ctle_taps)
            h.append((b, pw, g))
    p["ctle_h"] = h
    xin = np.linspace(-comp_span, comp_span, comp_points)
    p["ctle_comp_in_v"] = xin
    p["ctle_comp_out_v"] = vsat * np.tanh(xin / vsat)
    p.update(nl_records("linear"))
    p["ctle_noise_v"] = np.array([noise_v + noise_per_boost_v * b for b in range(16) for _ in range(8)])
    i = np.arange(63) - 31
    p["sl_trim_trip_v"] = i * trim_step + trim_bow * (i / 31.0) ** 2
    p["sl_thr_trip_v"] = (np.arange(127) - 63) * thr_step
    p["sl_sens_v"] = sens
    p["sl_clk_q_s"] = clk_q
    p["thr_step_v"] = thr_step
    p["thr_tau_s"] = thr_tau
    p["sl_offset_v"] = np.asarray(offsets, dtype=float)
    p["clk_rj_s"] = rj
    p["noise_seed"] = int(seed)
    p["end"] = None
    return {k: p[k] for k in KEYS}


def nl_records(kind="linear", points=81):
    """The CTLE's large-signal records (ctle_nl_points, ctle_s1_*, ctle_s2_*) of a test set.

    kind "linear": every table a straight line over +-10 V (pair currents
    1 mS x e, pair A's degeneration 1 mS, pair B's 2 mS), with capacitances
    and loads of the circuit's order, so that the stepping runs but its
    large-signal error is zero: the model is its taps alone.
    kind "clip": no capacitance anywhere (a static stage), loads 1 kohm, pair
    B off (its current table 0), pair A's current 1 mS x e clipped at
    +-0.15 mA (a table point: 81 points over +-0.4 V), its degeneration
    1 mS: a stage passes x for |x| <= 0.3 V and
    gives +-0.3 V beyond, so with the ideal taps the output is the ideal
    waveform clipped at +-0.3 V.
    kind "tanh": the linear kind's network with loads of 600 and 300 ohm,
    pair A's current 0.1 mA tanh(e / 0.1 V) and pair B's 0.3 mA
    tanh(e / 0.12 V): a dynamic large-signal error that grows with the boost
    (the model's own tests compare it with modelparams.nl_run).
    """
    span = 10.0 if kind == "linear" else 0.4     # the linear tables are never left
    x = np.linspace(-span, span, points)

    def lin(g):
        return g * x
    if kind == "clip":
        net = [1000.0, 1000.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
        tabs = [np.clip(1e-3 * x, -0.15e-3, 0.15e-3), lin(1e-3), np.zeros(points), lin(1e-3)]
        ca, cb, gpw = np.zeros(16), np.zeros(16), np.zeros(8)
    else:
        net = [1780.0, 850.0, 100e-15, 3e-15, 4e-15, 2e-15, 2e-15, 5e-6, 5e-6]
        if kind == "tanh":
            net[:2] = [600.0, 300.0]
        ca = np.array([4e-15 * b for b in range(16)])
        cb = np.array([3.5e-15 * b for b in range(16)])
        gpw = np.array([0.5e-3 * pw for pw in range(8)])
        if kind == "tanh":
            tabs = [0.1e-3 * np.tanh(x / 0.1), lin(0.36e-3), 0.3e-3 * np.tanh(x / 0.12), lin(0.55e-3)]
        elif kind == "linear":
            tabs = [lin(1e-3), lin(1e-3), lin(1e-3), lin(2e-3)]
        else:
            raise ValueError(f"nl_records: kind {kind!r}")
    for t in tabs:
        t[points // 2] = 0.0
    p = {"ctle_nl_points": points}
    for s in (1, 2):
        p[f"ctle_s{s}_net"] = np.array(net)
        p[f"ctle_s{s}_ca_f"] = ca
        p[f"ctle_s{s}_cb_f"] = cb
        p[f"ctle_s{s}_gpw_s"] = gpw
        p[f"ctle_s{s}_span_v"] = np.full(4, span)
        for k, t in zip(("fa_a", "ga_a", "fb_a", "gb_a"), tabs):
            p[f"ctle_s{s}_{k}"] = t
    return p


def _with_nl(p, kind="linear"):
    """p in the format's key order with the large-signal records of nl_records(kind)."""
    nl = nl_records(kind)
    return {k: (nl[k] if k in nl else p[k]) for k in KEYS}


def _num(x):
    """A value as the file writes it: 7 significant digits (4 for the long tables)."""
    return f"{float(x):.7g}"


def _short(x):
    return f"{float(x):.4g}"


def write(path, p, short_tables=True):
    """Write a parameter dict (keys in the format's order) to `path`; returns the path.

    Arrays are written as their count and values; ctle_h as its count of
    records (128) and each record as boost, peak width and the L taps.  With
    short_tables the taps are written with 4 significant digits (the files
    then stay small), otherwise 7.  The first line carries the version and
    the provenance, so that it names what wrote the file.
    """
    fmt = _short if short_tables else _num
    # The same checks as the corner runs' writer (keys in order, counts, finite values):
    # a synthetic set must never make a file the models would refuse.
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from unmurk import modelparams
    modelparams.validate(p)
    out = [f"unmurk_model_params {int(p['unmurk_model_params'])} provenance {p['provenance']}"]
    # KEYS, with the optional DFE record before `end` when p carries it
    for k in modelparams.keys_for((), modelparams.has_dfe(p))[2:]:
        v = p[k]
        if k == "end":
            out.append("end")
        elif k == "ctle_h":
            out.append(f"ctle_h {len(v)}")
            for b, pw, g in v:
                out.append(f"{b} {pw} " + " ".join(fmt(x) for x in g))
        elif k in ("ctle_taps", "ctle_nl_points", "noise_seed"):
            out.append(f"{k} {int(v)}")
        elif np.ndim(v) == 0:
            out.append(f"{k} {_num(v)}")
        else:
            a = np.asarray(v, dtype=float)
            f = fmt if k.endswith("_taps") else _num
            out.append(f"{k} {a.size} " + " ".join(f(x) for x in a))
    Path(path).write_text("\n".join(out) + "\n")
    return Path(path)


def logic_sets():
    """The logic bench's sets: name -> parameter dict.

    params_logic: the synthetic set on dt = UI/8 with short tables (small
    offsets inside the trim range on every slicer).
    params_logic_offset: the same, but err_a carries an offset of 150 mV,
    beyond the trim table's reach (+-93 mV), so that its calibration must fail.
    params_logic_long: the same, but the channels in the records named ch8,
    ch12 and ch16 have losses of 20, 24 and 28 dB at 6.25 GHz (channels past
    the specification's 16 dB, on which the eye does not open at the lock
    floor of the register map's LOCK_CFG in the CTLE-only mode: at 20 dB the
    adapted mask is 14 codes high but 2 phase codes wide (within the reset H
    floor of 1, not a host's 12), at 24 dB no code opens UI/8 at 14 codes and
    V is halved to 3, at 28 dB likewise; with the tap searched, 24 dB locks
    (tap 14, V 14, H 10) and 28 dB still halves V (to 7); logic bench, seed 1,
    commits 0088dd4 and b2a0a4b, the 28 dB CTLE-only run by hand with the
    bench's build of 0088dd4).
    params_logic and params_logic_long carry the DFE record (dfe_tap_v,
    dfe_settle_s) of LOGIC_DFE_STEP_V and LOGIC_DFE_SETTLE_S, so that the
    bench's DFE cases can drive a tap; at tap 0 it adds nothing, so the
    CTLE-only cases run as on the sets without it.
    """
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
    from unmurk import modelparams
    rec = {"dfe_tap_v": [round(LOGIC_DFE_STEP_V * c, 9) for c in range(modelparams.N_TAP)],
           "dfe_settle_s": LOGIC_DFE_SETTLE_S}
    base = modelparams.with_dfe(synthetic(provenance=f"{GENERATOR}:logic"), rec)
    off = synthetic(offsets=(4.0e-3, -6.0e-3, 150.0e-3, -3.0e-3),
                    provenance=f"{GENERATOR}:logic_offset")
    long = modelparams.with_dfe(synthetic(losses=LONG_LOSSES_DB, provenance=f"{GENERATOR}:logic_long"),
                                rec)
    return {"params_logic": base, "params_logic_offset": off, "params_logic_long": long}


def ideal(dt=2.5e-12, ui=80e-12, delays_taps=(0, 0, 0), bulk=(0.0, 0.0, 0.0), noise_v=0.0,
          rj=0.0, provenance=None, nl="linear", thr_step=2.3e-3, thr_tau=0.0):
    """The ideal set (see the module notes): channel c is a pure delay of delays_taps[c] taps
    of gain 0.5 behind a bulk delay bulk[c]; the CTLE one tap 1.0 at every code; noise_v
    rms at every code and jitter rj rms (0 by default); the large-signal records of
    nl_records(nl); thresholds of thr_step a code, the DAC's time constant thr_tau (0: a code
    applies at once)."""
    p = synthetic(dt=dt, ui=ui, ch_taps=256, provenance=provenance or f"{GENERATOR}:ideal", rj=rj,
                  offsets=(0.0, 0.0, 0.0, 0.0), noise_v=noise_v, noise_per_boost_v=0.0,
                  trim_bow=0.0, seed=1, thr_step=thr_step, thr_tau=thr_tau)
    for name, d, b in zip(("ch8", "ch12", "ch16"), delays_taps, bulk):
        taps = np.zeros(int(d) + 1)
        taps[int(d)] = 0.5
        p[f"{name}_delay_s"] = b
        p[f"{name}_taps"] = taps
    p["ctle_delay_s"] = 0.0
    p["ctle_taps"] = 1
    p["ctle_h"] = [(b, pw, np.array([1.0])) for b in range(16) for pw in range(8)]
    p["ctle_comp_in_v"] = np.array([-1.0, 1.0])
    p["ctle_comp_out_v"] = np.array([-1.0, 1.0])
    return _with_nl(p, nl)


def _broken(text):
    """The broken copies of a good file's text: name -> text (see the module notes)."""
    lines = text.splitlines()

    def edit(key, fn):
        out, hit = [], 0
        for ln in lines:
            if ln.split()[:1] == [key]:
                ln, hit = fn(ln), hit + 1
            out.append(ln)
        if hit != 1:
            raise ValueError(f"_broken: key {key} found {hit} times")
        return "\n".join(out) + "\n"

    def swap(a, b):
        ia = [i for i, ln in enumerate(lines) if ln.split()[:1] == [a]]
        ib = [i for i, ln in enumerate(lines) if ln.split()[:1] == [b]]
        if len(ia) != 1 or len(ib) != 1:
            raise ValueError(f"_broken: keys {a}, {b} not found once each")
        out = list(lines)
        out[ia[0]], out[ib[0]] = out[ib[0]], out[ia[0]]
        return "\n".join(out) + "\n"

    def mid_nonzero(ln):
        w = ln.split()
        i = 2 + int(w[1]) // 2                             # the middle value
        return " ".join(w[:i] + ["1e-6"] + w[i + 1:])

    def drop_one(ln):
        w = ln.split()
        return " ".join([w[0], w[1]] + w[2:-1])           # count kept, one value fewer

    if lines[-1] != "end":
        raise ValueError("_broken: the good text does not end with `end`")
    return {
        "params_bad_nan": edit("tx_swing_v", lambda ln: "tx_swing_v nan"),
        "params_bad_abc": edit("ch12_taps", lambda ln: " ".join(ln.split()[:2] + ["abc"])),
        "params_bad_count": edit("ctle_noise_v", drop_one),
        "params_bad_order": swap("ui_s", "dt_s"),
        "params_bad_noend": "\n".join(lines[:-1]) + "\n",
        "params_bad_nlcount": edit("ctle_s1_net", drop_one),
        "params_bad_nlmid": edit("ctle_s2_fb_a", mid_nonzero),
        "params_bad_tau": edit("thr_tau_s", lambda ln: "thr_tau_s -1e-09"),
    }


def model_test_sets():
    """The model's test sets, name -> file text (see the module notes)."""
    def text(p):
        import tempfile
        with tempfile.TemporaryDirectory() as d:
            return write(Path(d) / "p.txt", p, short_tables=False).read_text()
    sets = {
        "params_ideal": text(ideal()),
        "params_delay_a": text(ideal(delays_taps=(3, 7, 11), bulk=(0.0, 100e-12, 0.0),
                                     provenance=f"{GENERATOR}:delay_a")),
        "params_delay_b": text(ideal(delays_taps=(11, 7, 3), bulk=(0.0, 100e-12, 0.0),
                                     provenance=f"{GENERATOR}:delay_b")),
        "params_offset": text(synthetic(offsets=(0.0, 12.0e-3, 0.0, 0.0),
                                        provenance=f"{GENERATOR}:offset")),
        "params_noise": text(ideal(noise_v=0.2, provenance=f"{GENERATOR}:noise")),
        "params_jitter": text(ideal(rj=10e-12, provenance=f"{GENERATOR}:jitter")),
        "params_clip": text(ideal(nl="clip", provenance=f"{GENERATOR}:clip")),
        "params_nl": text(ideal(nl="tanh", provenance=f"{GENERATOR}:nl")),
        "params_settle": text(ideal(thr_step=12.5e-3, thr_tau=5e-9, provenance=f"{GENERATOR}:settle")),
    }
    sets.update(_broken(sets["params_ideal"]))
    return sets


def main(argv):
    args = argv[1:]
    model = bool(args) and args[0] == "--model"
    if model:
        args = args[1:]
    if len(args) != 1:
        print("usage: caseparams.py [--model] FOLDER   (writes the logic bench's parameter sets, "
              "or with --model the model tests' sets, there)", file=sys.stderr)
        return 2
    folder = Path(args[0])
    folder.mkdir(parents=True, exist_ok=True)
    if model:
        for name, t in model_test_sets().items():
            f = folder / f"{name}.txt"
            f.write_text(t)
            print(f"{f}: {f.stat().st_size} bytes")
        return 0
    for name, p in logic_sets().items():
        f = write(folder / f"{name}.txt", p)
        print(f"{f}: {f.stat().st_size} bytes, losses "
              + ", ".join(f"{loss_db_at(p[c + '_taps'], p['dt_s']):.3f}" for c in ("ch8", "ch12", "ch16"))
              + " dB at 6.25 GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
