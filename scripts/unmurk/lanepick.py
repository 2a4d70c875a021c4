"""The lane bench's choices, made at the corner from this corner's own runs.

- pick_codes: the CTLE boost and peak-width codes, from an ac sweep of the CTLE
  over all its codes and the channel's S21 (the rule is in pick_from_gains);
- clock_source, start_envelope: the bench clocks (smooth sources), and the
  envelope that starts one from 0 V at t = 0 (a quiet start);
- clock_path_delay: the delay from a bench clock source to a slicer's clock
  pin through clk_buf, by a short transient at the corner;
- clock_delay_for: the bench interpolator's ck_i phase that puts the slicers'
  clock edge on the cursor of the combined pulse response.
"""

CAPTURE_AFTER_RISE_S = 0.0      # the word is read at each ck_word rising edge, the centre of its
                                # stable window (deser_1to4 changes it on the falling edge)

from pathlib import Path

import numpy as np

from . import ngspice
from . import trimlines
from .ctle import IREF_A  # noqa: F401  (the bench reference current, one value for every bench)

T_CK = 160e-12
EDGE_0_100 = 25e-12


CLOCK_K = 2.3276     # steepness of the bench clocks' edges: 15.0 ps from 20 % to 80 % at 6.25 GHz


def start_envelope(start_s):
    """A B-source expression of time: exactly 0 at t = 0, exactly 1 from start_s on.

    The quintic smoothstep s(u) = u^3 (10 - 15 u + 6 u^2) of u = u2(time / start_s),
    ngspice's clamp of its argument to [0, 1]: s rises from 0 to 1 with its first two
    derivatives 0 at both ends, so a clock multiplied by it starts from 0 V and joins its
    steady waveform with no step in it or its slope, and sets no breakpoint.  It is a
    polynomial of a bounded argument: no exp(), nothing to overflow at any time (ngspice
    clamps exp() in a B source at exp(227.96)).
    """
    if not start_s > 0:
        raise ValueError(f"the envelope's rise must take a positive time, not {start_s!r}")
    u = f"u2(time/{start_s:.7e})"
    return f"({u}*{u}*{u}*(10-15*{u}+6*{u}*{u}))"


def clock_source(name, delay, vdd, start_s=None):
    """A bench clock: 6.25 GHz, rail to rail, 15 ps 20-80 % edges, through 50 ohm.

    v = vdd/2 (1 + tanh(k sin(2 pi f (t - t_mid))) / tanh(k)), k = CLOCK_K: its
    rising edges cross vdd/2 at t_mid + n T, with t_mid = delay + 12.5 ps (where
    a trapezoid of 25 ps linear edges started at `delay` crosses it), and it
    is 20 % to 80 % in 15.0 ps.  The shape is smooth, so it sets no breakpoint
    in the transient: a PULSE source's four corners a period made ngspice
    restart its step at every edge of every clock (the lane's time steps were
    then mostly under 1 ps).  Returns the source line (node NAME_s) and the
    50 ohm to node NAME.

    start_s: a quiet start.  The waveform is multiplied by start_envelope(start_s),
    so that the clock is exactly 0 V at t = 0 (the transient's operating point
    sees it low, whatever its phase) and is the waveform above, to the last bit,
    from start_s on; in between it swings from 0 V to a growing top.  None (the
    default): the waveform alone, as every bench but the lane takes it.
    """
    t_mid = (delay % T_CK) + EDGE_0_100 / 2
    env = "" if start_s is None else start_envelope(start_s) + "*"
    return (f"B{name} {name}_s 0 V={env}{vdd}/2*(1+tanh({CLOCK_K}*sin(2*pi*{1 / T_CK:.7e}*(time-{t_mid:.7e})))"
            f"/tanh({CLOCK_K}))\n"
            f"R{name} {name}_s {name} 50")


OP_DONE = "UNMURK_OP_DONE"


def dc_run_deck(deck, leave_out, dump, klu=False):
    """The DC run of a transient deck: the same netlist, less the elements named in
    leave_out (and their '+' continuation lines), with its .control block replaced by
    one operating point whose every node voltage is written to the file `dump`
    (`print all`).  klu=False takes the `klu` word out of the deck's .option lines (the
    default solver); every other option stays.  Elements that carry no DC current
    (a transmitter behind coupling capacitors, and the channel it drives) can be left
    out so that the run's convergence does not depend on them."""
    drop = {n.lower() for n in leave_out}
    found, out, in_control, dropping = set(), [], False, False
    for line in deck.splitlines():
        low = line.strip().lower()
        if in_control:
            in_control = not low.startswith(".endc")
            continue
        if low.startswith(".control"):
            in_control = True
            continue
        if low == ".end":
            continue
        if low.startswith("+"):
            if not dropping:
                out.append(line)
            continue
        first = low.split()[0] if low else ""
        dropping = first in drop
        if dropping:
            found.add(first)
            continue
        if first.startswith(".option") and not klu and "klu" in low.split():
            words = [w for w in line.split() if w.lower() != "klu"]
            if len(words) == 1:
                continue
            line = " ".join(words)
        out.append(line)
    if found != drop:
        raise ngspice.SpiceError(f"the DC run: no element {sorted(drop - found)} in the deck")
    return "\n".join(out + [".control", "op", "set numdgt=12", f"print all > {dump}", f"echo {OP_DONE}",
                             ".endc", ".end"]) + "\n"


def dc_nodeset(deck, folder, leave_out, name="dc_run", klu=False):
    """The `.nodeset` line of every node of the deck's DC run (dc_run_deck), from its own
    ngspice run in `folder`, named `name`."""
    from .ctle import parse_op_nodes
    folder = Path(folder)
    dump = folder / f"{name}_nodes.txt"
    if dump.exists():
        dump.unlink()
    ngspice.run(dc_run_deck(deck, leave_out, dump.name, klu=klu), folder, name=name, done_marker=OP_DONE)
    if not dump.exists():
        raise ngspice.SpiceError(f"{name}: the operating point's node voltages were not written")
    return parse_op_nodes(dump.read_text())


def with_nodeset(deck, nodeset):
    """The deck with the `.nodeset` line put just before its .control block."""
    if not nodeset.startswith(".nodeset "):
        raise ValueError("not a .nodeset line")
    lines = deck.splitlines()
    k = next((i for i, ln in enumerate(lines) if ln.strip().lower().startswith(".control")), None)
    if k is None:
        raise ValueError("the deck has no .control block")
    return "\n".join(lines[:k] + [nodeset] + lines[k:]) + "\n"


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
        f"Xsa mid mid mid mid ck qp qn {trimlines.nets('t_')} vdd 0 strongarm",
        *trimlines.tie_lines("t_", 0),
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
