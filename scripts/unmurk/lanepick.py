"""The lane bench's choices, made at the corner from this corner's own runs.

- pick_codes: the CTLE boost and peak-width codes, from an ac sweep of the CTLE
  over all its codes and the channel's S21 (the rule is in pick_from_gains);
- clock_path_delay: the delay from a bench clock source to a slicer's clock
  pin through clk_buf, by a short transient at the corner;
- clock_delay_for: the bench interpolator's ck_i phase that puts the slicers'
  clock edge on the cursor of the combined pulse response.
"""

CAPTURE_AFTER_RISE_S = 0.0      # the word is read at each ck_word rising edge, the centre of its
                                # stable window (deser_1to4 changes it on the falling edge)

import numpy as np

from . import ngspice
from .ctle import IREF_A  # noqa: F401  (the bench reference current, one value for every bench)

T_CK = 160e-12
EDGE_0_100 = 25e-12


CLOCK_K = 2.3276     # steepness of the bench clocks' edges: 15.0 ps from 20 % to 80 % at 6.25 GHz


def clock_source(name, delay, vdd):
    """A bench clock: 6.25 GHz, rail to rail, 15 ps 20-80 % edges, through 50 ohm.

    v = vdd/2 (1 + tanh(k sin(2 pi f (t - t_mid))) / tanh(k)), k = CLOCK_K: its
    rising edges cross vdd/2 at t_mid + n T, with t_mid = delay + 12.5 ps (where
    a trapezoid of 25 ps linear edges started at `delay` crosses it), and it
    is 20 % to 80 % in 15.0 ps.  The shape is smooth, so it sets no breakpoint
    in the transient: a PULSE source's four corners a period made ngspice
    restart its step at every edge of every clock (the lane's time steps were
    then mostly under 1 ps).  Returns the source line (node NAME_s) and the
    50 ohm to node NAME.
    """
    t_mid = (delay % T_CK) + EDGE_0_100 / 2
    return (f"B{name} {name}_s 0 V={vdd}/2*(1+tanh({CLOCK_K}*sin(2*pi*{1 / T_CK:.7e}*(time-{t_mid:.7e})))"
            f"/tanh({CLOCK_K}))\n"
            f"R{name} {name}_s {name} 50")


def clock_path_delay(folder, cells_text):
    """Delay from a bench clock source's mid-edge to the slicer's clock pin.

    A 6.25 GHz source (15 ps 20-80 % edges, 50 ohm) drives one clk_buf loaded
    as in the slice: one strongarm clock pin and one deser_1to4 clock pin.
    Returns the mean delay of the rising edges after the first two periods.
    """
    vdd = ngspice.corner_value("vdd")
    td = 100e-12
    n_per = 6
    deck = "\n".join([
        f"* clock path delay, corner {ngspice.corner_name()} (deck written by scripts/unmurk/lanepick.py)",
        ngspice.header_text(),
        cells_text,
        "Vvdd vdd 0 {vdd}",
        clock_source("ck_in", td, vdd),
        "Xbuf ck_in ck vdd 0 clk_buf",
        "Vmid mid 0 {vdd/2}",
        "Vlo lo 0 0",
        "Xsa mid mid mid mid ck qp qn lo lo lo lo lo lo vdd 0 strongarm",
        "Xds qp ck lo lo lo q0 q1 q2 q3 vdd 0 deser_1to4",
        ".control",
        f"tran 0.2p {(td + n_per * T_CK) * 1e12:.1f}p 0 0.5p",
        *[f"meas tran dly{k} trig v(ck_in_s) val={vdd / 2} rise={k + 1} targ v(ck) val={vdd / 2} rise={k + 1}"
          for k in range(2, n_per - 1)],
        "echo UNMURK_CLK_DONE",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice.run(deck, folder, name="clock_path", done_marker="UNMURK_CLK_DONE")
    m = ngspice.measures(log, [f"dly{k}" for k in range(2, n_per - 1)])
    d = np.array(list(m.values()))
    if np.any(d <= 0) or np.any(d > T_CK):
        raise ngspice.SpiceError(f"clock path delays out of range: {d}")
    return float(d.mean())


def clock_delay_for(cursor_s, clk_path_s, t_tx0):
    """The ck_i source delay that puts the buffered clock edge on the cursor.

    cursor_s: time from a bit's launch at the transmitter to the peak of its
    pulse at the CTLE output.  The source's mid-edge is 12.5 ps after its
    PULSE delay.
    """
    return (t_tx0 + cursor_s - clk_path_s - EDGE_0_100 / 2) % T_CK


UI = 80e-12
DF = 50e6            # frequency grid of the combined response (1/DF = 20 ns of pulse)
FMAX = 100e9
DT = 1e-12
CTLE_F_STOP = 40e9   # the CTLE's widest codes still rise at 10 GHz: sweep it to 40 GHz


def ctle_on_grid(f, fc, hc, f_top):
    """The CTLE's complex gain, swept on a log grid fc, put on the uniform grid f.

    Magnitude in dB and unwrapped phase are interpolated linearly in f; below
    the sweep's first point the gain is that point's (real at DC); above its
    last point, f_top, the gain falls off by a raised cosine over the last 20 %
    of the sweep, so that the FFT sees no step.  The channel's S21, which
    multiplies it, is below -60 dB there (f_top = 40 GHz) on the 16 dB channel.
    """
    mag = np.interp(f, fc, 20 * np.log10(np.abs(hc)))
    ph = np.interp(f, fc, np.unwrap(np.angle(hc)))
    ph = ph - ph[0] + (0.0 if hc[0].real >= 0 else np.pi)
    w = np.ones_like(f)
    f0 = 0.8 * f_top
    band = (f > f0) & (f <= f_top)
    w[band] = 0.5 * (1 + np.cos(np.pi * (f[band] - f0) / (f_top - f0)))
    w[f > f_top] = 0.0
    h = 10 ** (mag / 20) * np.exp(1j * ph) * w
    h[0] = h[0].real
    return h


def pulse_eye(t, p):
    """Peak-distortion eye of a pulse response p(t) (uniform t): the best phase.

    For each phase tc within half a UI of the pulse's peak, the opening is
    p(tc) - sum over k != 0 of |p(tc + k UI)|; returns (opening, tc) at the best
    phase.  Unit: the pulse's own (volts for a 1 V bit).
    """
    dt = t[1] - t[0]
    ipk = int(np.argmax(p))
    n_ui = int(round(UI / dt))
    best = (-np.inf, None)
    for i in range(ipk - n_ui // 2, ipk + n_ui // 2 + 1):
        idx = i + n_ui * np.arange(-(i // n_ui), (len(p) - 1 - i) // n_ui + 1)
        main = p[i]
        isi = np.sum(np.abs(p[idx])) - abs(main)
        if main - isi > best[0]:
            best = (main - isi, t[i])
    return best


def combined_pulses(folder, cells_text, codes):
    """For each (boost, pw) code: the pulse at the CTLE output for one 1 V bit.

    The channel's S21 (ngspice ac of channel_16db between 50 ohm ports, on a
    uniform grid) times the CTLE's gain from its pads (ngspice ac of the CTLE
    as the lane loads it, at this corner), times the spectrum of one 80 ps
    bit with 25 ps linear edges launched at t = 0 from a 50 ohm source.
    """
    from . import channel, ctle
    f, s21 = channel.sweep("channel_16db", fmax=FMAX, df=DF, folder=folder)
    _, results = ctle.sweep(codes, folder, cells=cells_text, f_stop=CTLE_F_STOP)
    x = channel.pulse_spectrum(f, amp=1.0, bit=UI, t_start=0.0)
    out = {}
    for code in codes:
        r = results[tuple(code)]
        hc = ctle_on_grid(f, r["f"], r["h"], r["f"][-1])
        t, p = channel.fft_pulse(f, s21 / 2 * hc, x, DT)
        out[tuple(code)] = (t, p)
    return out


def pick_codes(folder, cells_text):
    """The rule: the (boost, peak-width) code whose combined pulse has the
    largest peak-distortion eye; among equal ones (within 0.1 mV for a 1 V
    bit) the lower boost, then the lower peak width."""
    codes = [(b, pw) for b in range(16) for pw in range(8)]
    pulses = combined_pulses(folder, cells_text, codes)
    scored = []
    for code in codes:
        t, p = pulses[code]
        opening, tc = pulse_eye(t, p)
        scored.append((opening, code, tc))
    top = max(s[0] for s in scored)
    chosen = min((s for s in scored if s[0] >= top - 1e-4), key=lambda s: s[1])
    opening, (b, pw), tc = chosen
    return dict(boost=b, pw=pw, cursor_s=tc, opening_v=opening, table=scored)


def pulse_for_codes(folder, cells_text, b, pw):
    """The cursor time and opening of the combined pulse for fixed codes."""
    t, p = combined_pulses(folder, cells_text, [(b, pw)])[(b, pw)]
    opening, tc = pulse_eye(t, p)
    return dict(boost=b, pw=pw, cursor_s=tc, opening_v=opening, table=None)
