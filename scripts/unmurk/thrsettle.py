"""The threshold DAC's settling after a code change, in transistors at the corner.

The error slicers' thresholds move whenever the logic changes the mask's
half-height V (adapt_search: at the start of adaptation, from calibration's
zero, and after each halving of V).  The thr_dac's outputs sit on 100 fF
behind about 150 kohm (circuits/thr_dac.sp), so they settle over tens of
nanoseconds, not within a core cycle.  This run measures that settling as the
slice sees it, and gives the model its time constant (thr_tau_s) and the
logic's THR_CFG wait its figure.

- Deck (deck): one circuits/thr_dac.sp driving one circuits/strongarm.sp as
  in the slice.  The strongarm's in_p / in_n come from two sources at the
  CTLE's output common mode (vcm, from the same block runs' CTLE operating
  point) behind the CTLE's load resistance (1.78 kohm x rscale a side, its
  3 fF of output capacitance), and the thr_dac's sense pins sit on those two
  nets, as on ctle_out_p / ctle_out_n in rx_slice.  The strongarm's clock
  comes from its own circuits/clk_buf.sp, fed by a bench source behind
  50 ohm, the clk_buf loaded by the deserialiser's clock input inverter
  (2 fins) and q_p by the deserialiser's input stage (two 1-fin inverters),
  as in the lane.  The code bits th0..th5 and sg are driven by bench
  sources with 20 ps edges behind 10 kohm each (a logic output's driver
  into the line's wire and gates).  The DAC starts at code 0 at its
  operating point (its outputs and slow internal nodes set by `.ic` from
  dac_levels), steps to CODES[1] at T_STEP and to CODES[2] SEGS[0] later,
  and the run ends SEGS[1] after that.  The segments are as short as the
  slowest corner allows: at ss (a time constant of 20.8 ns) the two steps
  settled to a quarter of a code after 78.9 and 93.1 ns, which left 20.9
  and 16.7 ns of the 100 and 110 ns segments (by hand at ss, both decks),
  more than TAIL_MIN; a slower DAC fails the run (SettleError) rather than
  give a figure from a segment too short.
- The clock, held in reset (what the block runs use, clocked=False): the
  bench source stays at 0 V, so the strongarm stays in its reset phase all
  run.  The DAC keeps its real load: the strongarm's threshold pair's gates
  (Nref, slvt 6 fins a side) and the wires on ref_p / ref_n, the pair's
  drains held at vdd by the reset devices and its tail off.  Left out: the
  strongarm's kickback (the charge that the threshold pair's gates give
  back to ref_p / ref_n at every clock edge), and the swing of its input
  capacitance between the two phases (0.18 / 0.39 fF at in_p, ck low / high,
  tt, in the strongarm's header, against the 100 fF at each DAC output).
  What leaving them out moves was measured by hand with the clocked deck
  (below).  With the clock held low the deck has a DC state: the transient
  starts from its operating point (the `.ic` values held during it, no
  `uic`), by Gear at a largest step TMAX (200 ps), KLU.  Trapezoidal
  integration failed at the larger steps ("timestep too small" at inp,
  1.78 kohm on about 3.3 fF, an RC of about 6 ps): at 20, 30 and 50 ps
  from its operating point and at 25 and 50 ps from `uic`, and ran at
  20 ps from `uic` (31 CPU s; by hand at tt).  Gear at 50 ps gave the same
  time constants as that run (15.587 ns both steps, by hand at tt), with
  fit errors of 0.0001 / 0.0003 code; Gear at 100 ps 15.586 ns, with fit
  errors six times larger (0.0008 / 0.0015 code), for 9.8 CPU s.  The
  steps are TMAX's at each of these (4,269 time points at 50 ps for the
  212 ns, 2,152 at 100 ps, 1,095 at 200 ps): the truncation error of a
  15.6 ns settling never asks for less.  TMAX is 200 ps (it was 50 ps):
  on the same deck by hand at tt (the block runs' deck of commit 0868444,
  the fit of this module) tau 15.58673 / 15.58671 ns at 50 ps, 15.58643 /
  15.58646 at 100 ps, 15.58607 / 15.58606 at 200 ps (-0.004 %); the
  settling to a quarter code 59.119 / 69.796 ns, 59.122 / 69.789, 59.135 /
  69.799 ns; the fit's rms error 0.00014 / 0.00026, 0.00081 / 0.00154,
  0.0022 / 0.0041 code (limit FIT_RMS_MAX, 0.05); 16.3 -> 3.5 s of
  analysis on the shared machine (8,568 -> 2,220 Newton iterations).  In
  the block runs by hand (scripts/unmurk/modelparams.py) at ss tau 20.80214
  / 20.80227 -> 20.80166 / 20.80182 ns, settling 78.898 / 93.103 -> 78.909
  / 93.085 ns, 16.76 ns of settled tail left (TAIL_MIN 10 ns), fit error
  0.0019 / 0.0036 code; at ff 11.21404 / 11.21402 -> 11.21299 / 11.21303
  ns, 42.543 / 50.220 -> 42.546 / 50.215 ns, fit error 0.0025 / 0.0047
  code.
- The clock running (clocked=True, by hand only): a bench clock of
  6.25 GHz with 15 ps 20-80 % edges, the strongarm deciding every cycle;
  trapezoidal, largest step TMAX_CLOCKED (2 ps), `uic` (the deck the block
  runs used before, the same text apart from its title line).  It costs
  about 6 ms of CPU a time point (2269 points, 13.7 CPU s for 4 ns at tt,
  by hand; at a 5 ps largest step 1118 points took 11.4 CPU s, so the step
  is not what costs).
- What the two decks gave (by hand, schematic, the same CTLE operating
  point and thr_dac .op for both, this module's reading; codes 0 -> +11 /
  +11 -> -11; CPU s of the ngspice run alone, at nice 10 on a shared
  machine):

  | corner | deck | tau | to 1/4 code | final value - .op | CPU s |
  |---|---|---|---|---|---|
  | tt | clocked | 15.607 / 15.602 ns | 59.19 / 69.87 ns | +0.0007 / -0.0005 code | 649 |
  | tt | held in reset | 15.587 / 15.587 ns | 59.12 / 69.80 ns | under 0.0001 code | 20.0 |
  | ss | clocked | 20.818 / 20.813 ns | 78.95 / 93.13 ns | +0.0004 / +0.0000 code | 656 |
  | ss | held in reset | 20.802 / 20.802 ns | 78.90 / 93.10 ns | under 0.0001 code | 20.4 |

  Holding the clock in reset moves the time constant by -0.13 % (tt) and
  -0.08 % (ss), the settling times by less than 0.1 ns, and the final
  values by less than 0.001 code: the kickback's mean on the thresholds.
- Output: ref_p and ref_n written whole (wrdata).
- Reading (analyse): the differential output ref_p - ref_n averaged over
  one clock period centred on each instant of a grid of PER / 32 (the
  integral of the waveform, linear between its time points, over the
  period: the strongarm's kickback repeats every period, so that its ripple
  averages out and what is left is the DAC's settling; on the deck held in
  reset there is no ripple, and the average scales an exponential of time
  constant tau by sinh(x) / x, x = PER / (2 tau), 1 + 4e-6 at tt's 15.6 ns,
  with tau unchanged).  Each segment
  from T_SKIP after its step to its end is fitted by v(t) = vf + A exp(-(t
  - ts) / tau) (tau by a golden-section search of the least-squares error,
  vf and A linear at each tau).  Settling time: from the step to the last
  instant of the segment at which the averaged output lies more than a
  quarter of a code (QUARTER x the DAC's mean step of the corner) from vf,
  read on the waveform, not from the fit; the segment must hold at least
  TAIL_MIN of settled waveform after it, and the fit's rms error must stay
  below FIT_RMS_MAX of a code, else SettleError.  The fit's own settling
  time (tau ln(|A| / quarter code)) is printed beside it as a check.
- Figures: for each step its tau, its settling time, its final value against
  the DAC's .op at that code (the kickback's mean on the outputs), and the
  fit's rms error; tau_s is the larger of the two steps' (the model's
  thr_tau_s), settle_s the longer settling time.

Every failure (ngspice, a missing or garbled waveform, a segment too short to
settle, a fit that does not describe the waveform) raises SettleError or
ngspice.SpiceError.
"""
import math
from pathlib import Path

import numpy as np

from . import ngspice, slicerbank, trimlines, wave

PER = slicerbank.PER         # 6.25 GHz half-rate clock period
TR = slicerbank.TR           # the clock's 0-100 % edge (15 ps 20-80 %)
T0 = 60e-12                  # first rising edge of the bench clock
CODES = (0, 14, -14)         # start, first step (the mask's height V at reset, MASK_CFG), second step (the sign)
T_STEP = 2e-9                # the first code change
SEGS = (110e-9, 120e-9)      # each new code held this long (see the module notes)
BIT_EDGE = 20e-12            # the code bits' 0-100 % edges
R_BIT = "10k"                # each code bit's driver
R_OUT = "{1.78k*rscale}"     # the CTLE's load resistance, each side
C_OUT = "3f"                 # the CTLE's output capacitance, each side (stand-in for its own)
TMAX = 200e-12               # the transient's largest step, the clock held in reset (see the module notes)
TMAX_CLOCKED = 2e-12         # the same with the clock running (by hand only)
TSTEP = 2e-12                # the transient's step argument, both decks
T_SKIP = 1e-9                # the fit starts this long after a step
QUARTER = 0.25               # settled: within this many codes of the final value
TAIL_MIN = 10e-9             # settled waveform needed after the settling instant
FIT_RMS_MAX = 0.05           # the fit's rms error, in codes, at most
DONE = "UNMURK_SETTLE_DONE"
CELLS = ["strongarm", "thr_dac", "clk_buf"]


class SettleError(ValueError):
    """The settling run gives no figure: a waveform is missing or garbled, a segment too short,
    or the fit does not describe it."""


def step_times():
    """The instants of the two code changes."""
    return (T_STEP, T_STEP + SEGS[0])


def t_stop():
    return T_STEP + SEGS[0] + SEGS[1]


def _pwl_bits(codes, times):
    """The PWL levels (fractions of vdd, 0 or 1) of th0..th5 and sg over the code changes."""
    out = []
    for j in range(7):
        lv = []
        for c in codes:
            mag, sg = slicerbank.bits_of(c, 6)
            lv.append(sg if j == 6 else mag[j])
        out.append(lv)
    return out


def deck(vcm, dac_ic, cells_text, codes=CODES, tmax=None, title="thr_dac settling", clocked=False):
    """The deck (see the module notes).  dac_ic: {code: (ref_p, ref_n, {node: V})} of the
    thr_dac's operating point at this corner with its sense pins at vcm (dac_levels).
    clocked=False: the bench clock held low, the strongarm in its reset phase (what the block
    runs use); clocked=True: the bench clock running at 6.25 GHz (by hand, for the kickback).
    tmax: the largest step, TMAX or TMAX_CLOCKED by default."""
    tmax = (TMAX_CLOCKED if clocked else TMAX) if tmax is None else tmax
    if len(codes) != 3:
        raise SettleError(f"three codes expected (start and two steps), not {codes}")
    if codes[0] not in dac_ic:
        raise SettleError(f"no thr_dac operating point at code {codes[0]}")
    v = ngspice.corner_value("vdd")
    times = step_times()
    lv = _pwl_bits(codes, times)
    names = [f"th{i}" for i in range(6)] + ["sg"]
    lines = [
        f"* {title}: thr_dac codes {codes[0]} -> {codes[1]} -> {codes[2]} with its strongarm "
        f"({'clocked' if clocked else 'held in reset'}), corner "
        f"{ngspice.corner_name()} (deck written by scripts/unmurk/thrsettle.py)",
        ngspice.header_text(),
        cells_text,
        "Vdd vdd 0 {vdd}",
        "* the CTLE's output: two sources at its common mode behind its load resistance",
        f"Vcm cm 0 dc {vcm:.6f}",
        f"Rop cm inp {R_OUT}",
        f"Ron cm inn {R_OUT}",
        f"Cop inp 0 {C_OUT}",
        f"Con inn 0 {C_OUT}",
        ("* clock: 50 ohm source, 15 ps 20-80 % edges, through the slicer's own clk_buf" if clocked else
         "* clock: 50 ohm source held low (the strongarm in its reset phase), through the slicer's own clk_buf"),
        (f"Vck cks 0 PULSE(0 {v} {T0 - TR / 2:.5e} {TR:.5e} {TR:.5e} {PER / 2 - TR:.5e} {PER:.5e})" if clocked
         else "Vck cks 0 dc 0"),
        "Rck cks ckin 50",
        "Xckb ckin ck vdd 0 clk_buf",
        "* the code bits: bench sources with real edges behind a driver's resistance",
    ]
    for name, levels in zip(names, lv):
        pts = [(0.0, levels[0])]
        for t, a, b in zip(times, levels[:-1], levels[1:]):
            if a != b:
                pts += [(t - BIT_EDGE / 2, a), (t + BIT_EDGE / 2, b)]
        pwl = " ".join(f"{t:.6e} {x * v:.6f}" for t, x in pts)
        lines += [f"V{name} {name}s 0 PWL({pwl})", f"R{name} {name}s {name} {R_BIT}",
                  f"Cw_{name} {name} 0 {{cwire}}"]
    lines += [
        "Xdac th0 th1 th2 th3 th4 th5 sg inp inn rp rn vdd 0 thr_dac",
        f"Xsa inp inn rp rn ck qp qn {trimlines.nets('t_')} di_n di_p vdd 0 strongarm",
        *trimlines.tie_lines("t_", 0),
        "* the deserialiser's input stage on q_p, and its clock input inverter on ck",
        "Nl1n l1 qp 0 0 nmos_lvt l=20n nfin=1",
        "Nl1p l1 qp vdd vdd pmos_lvt l=20n nfin=1",
        "Nl2n l2 l1 0 0 nmos_lvt l=20n nfin=1",
        "Nl2p l2 l1 vdd vdd pmos_lvt l=20n nfin=1",
        "Nk1n k1 ck 0 0 nmos_lvt l=20n nfin=2",
        "Nk1p k1 ck vdd vdd pmos_lvt l=20n nfin=2",
    ]
    lines += [f"Cw_{n} {n} 0 {{{w}}}" for n, w in
              (("inp", "cw_ctle_out"), ("inn", "cw_ctle_out"), ("rp", "cw_ref"), ("rn", "cw_ref"),
               ("ckin", "cwire"), ("ck", "cw_ck_slicer"), ("qp", "cw_slicer_q"), ("qn", "cw_slicer_q"),
               ("l1", "cwire"), ("l2", "cwire"), ("k1", "cwire"))]
    rp, rn = dac_ic[codes[0]][0], dac_ic[codes[0]][1]
    inner = dac_ic[codes[0]][2] if len(dac_ic[codes[0]]) > 2 else {}
    ic = [f"v(rp)={rp:.6f}", f"v(rn)={rn:.6f}", f"v(inp)={vcm:.6f}", f"v(inn)={vcm:.6f}"]
    ic += [f"v(xdac.{n})={inner[n]:.6f}" for n in slicerbank.DAC_IC_NODES if n in inner]
    lines.append(".ic " + " ".join(ic))
    lines += [slicerbank.OPTIONS] + ([] if clocked else [".options method=gear"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TSTEP:.3e} {t_stop():.6e} 0 {tmax:.3e}" + (" uic" if clocked else ""),
              "wrdata settle.dat v(rp) v(rn)", "rusage all", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def period_average(t, v, per=PER, n=32):
    """The mean of v over one period centred on each point of a grid of per / n.

    v is taken as linear between its samples (as ngspice's time points are read): the mean is
    the difference of its running integral (trapezoids) half a period either side, over the
    period, so that a ripple of that period averages out whatever its shape.  The grid runs
    from half a period after t's start to half a period before its end.  t must not decrease
    and must span four periods."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t))
                                                              and np.all(np.isfinite(v))):
        raise SettleError("a waveform must be 1-D, finite, of one length with its time")
    if np.any(np.diff(t) < 0) or t[-1] - t[0] < 4 * per:
        raise SettleError("a waveform's time must not decrease and must span four clock periods")
    integ = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    g = np.arange(t[0] + per / 2, t[-1] - per / 2 + per / (4 * n), per / n)
    g = g[g <= t[-1] - per / 2]
    return g, (np.interp(g + per / 2, t, integ) - np.interp(g - per / 2, t, integ)) / per


def fit_exp(t, v, ts, tau_lo=1e-10, tau_hi=1e-6, iters=80):
    """(vf, a, tau, rms) of the least-squares fit v ~ vf + a exp(-(t - ts) / tau).

    tau by a golden-section search of the residual on log tau within [tau_lo, tau_hi]; vf and
    a by linear least squares at each tau.  At least 8 points are needed."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 8 or t.shape != v.shape:
        raise SettleError("a fit needs 8 points or more")
    vm = float(np.mean(v))
    dv = v - vm                  # v about its mean: the 2 x 2 normal equations stay well conditioned

    def lsq(tau):
        # vf and a by the normal equations of the two columns (1, e), v and e taken about their
        # means, in element-wise sums: no BLAS call, whose threads made a 2-column lstsq take
        # 25 ms a call on the shared machine (4 of write()'s 6.5 Python CPU s)
        e = np.exp(-(t - ts) / tau)
        em = float(np.mean(e))
        de = e - em
        see = float(np.sum(de * de))
        a = float(np.sum(de * dv)) / see if see > 0 else 0.0
        r = dv - a * de
        return float(np.sum(r * r)), (vm - a * em, a)

    gr = (math.sqrt(5) - 1) / 2
    a, b = math.log(tau_lo), math.log(tau_hi)
    c, d = b - gr * (b - a), a + gr * (b - a)
    fc, fd = lsq(math.exp(c))[0], lsq(math.exp(d))[0]
    for _ in range(iters):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - gr * (b - a)
            fc = lsq(math.exp(c))[0]
        else:
            a, c, fc = c, d, fd
            d = a + gr * (b - a)
            fd = lsq(math.exp(d))[0]
    tau = math.exp(0.5 * (a + b))
    if not (tau_lo * 1.01 < tau < tau_hi * 0.99):
        raise SettleError(f"the fit's time constant ran to the end of its range ({tau:.3g} s)")
    err, (vf, amp) = lsq(tau)
    return float(vf), float(amp), float(tau), math.sqrt(err / t.size)


def settle_time(t, v, ts, vf, band):
    """The time from ts to the last instant at which |v - vf| > band (0 when none), and the
    length of waveform after it; t and v from ts on."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    out = np.nonzero(np.abs(v - vf) > band)[0]
    if out.size == 0:
        return 0.0, float(t[-1] - ts)
    k = out[-1]
    if k + 1 >= t.size:
        return float(t[-1] - ts), 0.0
    # the crossing of the band between samples k and k + 1, linear
    e0, e1 = abs(v[k] - vf) - band, abs(v[k + 1] - vf) - band
    tc = t[k] + (t[k + 1] - t[k]) * e0 / (e0 - e1) if e0 != e1 else t[k]
    return float(tc - ts), float(t[-1] - tc)


def analyse(t, vd, step_v, codes=CODES, times=None, segs=SEGS, vd_op=None):
    """Figures of the two steps from the differential output vd(t) (see the module notes).

    step_v: the DAC's mean step a code at the corner (V); vd_op: {code: .op output} (optional,
    for the final values' check).  Returns a dict: steps (one dict a step) and tau_s,
    settle_s (the worst of the two)."""
    if not step_v > 0:
        raise SettleError(f"the DAC's step must be positive, not {step_v!r}")
    times = step_times() if times is None else times
    g, a = period_average(t, vd)
    band = QUARTER * step_v
    steps = []
    for j, ts in enumerate(times):
        te = ts + segs[j]
        sel = (g >= ts + T_SKIP) & (g <= te - PER)
        if np.count_nonzero(sel) < 8:
            raise SettleError(f"step {j + 1}: no waveform after it")
        vf, amp, tau, rms = fit_exp(g[sel], a[sel], ts)
        if rms > FIT_RMS_MAX * step_v:
            raise SettleError(f"step {j + 1} ({codes[j]} -> {codes[j + 1]}): the fit's rms error is "
                              f"{rms / step_v:.3f} codes, above {FIT_RMS_MAX}: not a first-order settling")
        win = (g >= ts) & (g <= te - PER)
        ts_w, tail = settle_time(g[win], a[win], ts, vf, band)
        if tail < TAIL_MIN:
            raise SettleError(f"step {j + 1} ({codes[j]} -> {codes[j + 1]}): settled to a quarter code "
                              f"only {tail * 1e9:.1f} ns before the segment's end (at least "
                              f"{TAIL_MIN * 1e9:g} ns needed): the segment is too short")
        codes_moved = (vf - float(np.interp(ts - PER, g, a))) / step_v
        st = dict(codes=[codes[j], codes[j + 1]], t_step_s=ts, tau_s=tau, settle_s=ts_w,
                  settle_fit_s=tau * math.log(abs(amp) / band) if abs(amp) > band else 0.0,
                  final_v=vf, amp_v=amp, moved_codes=codes_moved, fit_rms_codes=rms / step_v,
                  tail_s=tail)
        if vd_op is not None and codes[j + 1] in vd_op:
            st["final_vs_op_codes"] = (vf - vd_op[codes[j + 1]]) / step_v
        steps.append(st)
    return dict(steps=steps, tau_s=max(s["tau_s"] for s in steps),
                settle_s=max(s["settle_s"] for s in steps), band_v=band, step_v=step_v)


CORE_CLOCK_S = 1.28e-9       # the logic's clk_i period


def thr_cfg_reset(path=None):
    """THR_CFG's reset value (core cycles) as rtl/regs.sv states it (ThrSettleReset); a file
    without that one constant raises SettleError."""
    import re
    path = Path(path) if path else Path(__file__).resolve().parents[2] / "rtl" / "regs.sv"
    m = re.findall(r"localparam\s+logic\s*\[15:0\]\s*ThrSettleReset\s*=\s*16'd(\d+)\s*;",
                   path.read_text())
    if len(m) != 1:
        raise SettleError(f"{path}: no single ThrSettleReset constant (found {len(m)})")
    return int(m[0])


def run(folder, vcm, dac_ic, cells_text, step_v, tmax=None, name="thr_settle", clocked=False):
    """Run the deck in `folder` and analyse it; returns analyse()'s dict."""
    folder = Path(folder)
    log = ngspice.run(deck(vcm, dac_ic, cells_text, tmax=tmax, title=name, clocked=clocked), folder,
                      name=name, done_marker=DONE)
    del log
    tab = wave.read_table(folder / "settle.dat", required=("v(rp)", "v(rn)"), min_rows=100)
    t = tab["time"]
    if t[-1] < 0.999 * t_stop():
        raise SettleError(f"the waveform ends at {t[-1]:.4g} s, before {t_stop():.4g} s")
    vd_op = {c: dac_ic[c][0] - dac_ic[c][1] for c in CODES if c in dac_ic}
    return analyse(t, tab["v(rp)"] - tab["v(rn)"], step_v, vd_op=vd_op)
