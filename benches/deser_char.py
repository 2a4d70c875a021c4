#!/usr/bin/env python3
"""deser_char: characterisation bench of the clocking and 1:4 deserialisers.

What it shows: four bench clock phases (ck_i, ck_ib = ck_i + 80 ps, and the two
error-slicer phases ck_ea, ck_eb), each rail-to-rail with 15 ps 20-80 % edges
through 50 ohm, go through clk_buf (one each, loaded by a StrongARM clock-input
stand-in); a fifth clk_buf on ck_i feeds clk_div, whose ck2 and ck4 go to all
four deserialisers, as rx_slice has them: deser_1to4d on the data phases, deser_1to4
on the error phases (its early pin the phase's sign).  Each deser's d comes from a CMOS driver of a PRBS7 pattern
that changes `dly` ps after the rising edge of that deser's own buffered clock;
rst_n is released after a few ns.  Every q is loaded by an inverter (the input
of the next logic stage).  The bench captures q0..q3 of all four instances at a
fixed time after each rising edge of ck_word (ck4) and checks them against the
pattern: one word alignment for all four (the even word sets it), q0 the earliest
bit, the error-slicer words equal to the even word of the same bits, the odd
word the bits 80 ps later.

It prints, as `name = number` lines: bit errors per instance and in total, bits
checked, the capture time and the stable window of q around ck_word, the
data-to-clock separations at each deserialiser stage, the measured clock-to-d
delay, clk_buf edge and duty cycle, clk_div delays and duty, supply currents per
block, and the input capacitances of ck_in (clk_buf), ck and d (deser_1to4)
(from a short calibration deck with 0 V meters, on the error cell: the data cell's d
and ck pins are the same gates).  A last deck walks an own clock
slowly against ck_i and d against that clock, to find the sampling instants of
the first flip-flop and of the clock-domain crossing (m0, fp0's input, of a data
cell; both data polarities), and the bench prints each stage's setup and hold
slack from them.

The crossing's slack over every phase that the logic drives, with the early
select, is the bench `deser`'s (benches/deser.py); this deck reads each capture
of its walks 70 ps after the clock edge, and its error phases (--ea, --eb) need
not be the ends of the code range.

Run: UNMURK_CORNER=tt|ss|ff python3 benches/deser_char.py [--dly 20 40 60] [--ea -40] [--eb 40]
(`--dly` with no value runs only the instants deck.)  About 25 minutes a corner.
Scratch runs go to $SIGNOFF_DIR or build/deser_char/<corner>.
Exit status is non-zero, with a message naming what failed, if ngspice fails,
a waveform is missing or garbled, or any bit is wrong.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import bits as bitlib  # noqa: E402
from unmurk.deserslack import BENCH_INV  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402
from unmurk import wave  # noqa: E402
from unmurk.wave import crossings  # noqa: E402

PER = 160e-12          # half-rate clock period (6.25 GHz)
T0 = 300e-12           # first ck_i rising 50 % point at the bench source
EDGE = 25e-12          # 0-100 % ramp of the bench clocks: 15 ps 20-80 %
T_RST = 1.0e-9         # rst_n release (bench)
N_WORDS = 12           # words checked after the pipeline has filled
T_CAP = 0.0            # capture time after the ck_word rising 50 % point
SEED = 0x5A            # PRBS7 start state (fixed)
CSA = 3e-15            # StrongARM clock-input stand-in (no strongarm netlist used)
INST = {"e": "even (ck_i)", "o": "odd (ck_ib)", "a": "error a (ck_ea)", "b": "error b (ck_eb)"}
DATA = "eo"            # the data slicers' instances: deser_1to4d (no early select), as in rx_slice
CELLS = ["clk_buf", "clk_div", "deser_1to4", "deser_1to4d"]


class BenchError(RuntimeError):
    pass


def pwl_bits(bits, t_first, per, edge, vdd):
    """PWL text for a bit stream whose k-th value starts (50 % point) at t_first + k*per."""
    pts = [(0.0, bits[0] * vdd)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tm = t_first + k * per
            pts.append((tm - edge / 2, bits[k - 1] * vdd))
            pts.append((tm + edge / 2, bits[k] * vdd))
    return "PWL(" + " ".join(f"{t:.4e} {v:.4f}" for t, v in pts) + ")"


def deck_text(vdd, tstop, phases, dly_src, bits, with_div=True, insts="eoab"):
    """The whole bench deck.  phases: instance -> clock phase (s) of its slicer clock;
    dly_src: instance -> time (s) from its source clock edge to its pattern's source edge."""
    L = [f"* deser_char deck: clk_buf x5, clk_div, {len(insts)} deserialisers", ng.header_text(),
         ng.cells_text(CELLS),
         *BENCH_INV]
    for s in ("b", "dv", "x") + tuple("d" + i for i in insts):
        L.append(f"Vdd_{s} vdd_{s} 0 {{vdd}}")
    L.append("Vss vss 0 0")
    pw = PER / 2 - EDGE
    # ck_i drives two clk_buf (slicer + deser, and clk_div)
    srcs = {"i": 0.0}
    for i in insts:
        srcs[i] = phases[i]
    for nm, ph in srcs.items():
        td = T0 + ph - EDGE / 2
        L.append(f"Vck_{nm} cks_{nm} 0 PULSE(0 {{vdd}} {td:.4e} {EDGE:.3e} {EDGE:.3e} {pw:.4e} {PER:.4e})")
        L.append(f"Rck_{nm} cks_{nm} ckin_{nm} 50")
    # 0 V meters in front of the error-a clk_buf input, its deser ck and d pins
    for i in insts:
        src = "ckin_i" if i == "e" else f"ckin_{i}"
        if i == "a" and not with_div:
            L.append("Vm_ckin ckin_a ckin_am 0")
            src = "ckin_am"
        L.append(f"Xbuf_{i} {src} ckb_{i} vdd_b vss clk_buf")
        L.append(f"Csa_{i} ckb_{i} vss {CSA:.3e}")
        L.append(f"Cw_ckb_{i} ckb_{i} vss {{cw_ck_slicer}}")
    if with_div:
        L.append("Xbuf_div ckin_i ckb_div vdd_b vss clk_buf")
        L.append("Cw_ckb_div ckb_div vss {cw_ck_div}")
        L.append(f"Vrst rst_s 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 30e-12:.4e} {{vdd}})")
        L.append("Rrst rst_s rst_n 50")
        L.append("Xdiv ckb_div rst_n ck2 ck4 vdd_dv vss clk_div")
        L.append("Cw_ck2 ck2 vss {cw_ck2}")
        L.append("Cw_ck4 ck4 vss {cw_ck_word}")
    else:
        L.append("Vck2 ck2 0 0")
        L.append("Vck4 ck4 0 0")
    for i in insts:
        tfirst = T0 + phases[i] + dly_src[i]
        L.append(f"Vpat_{i} pat_s_{i} 0 {pwl_bits(bits[i], tfirst, PER, 15e-12 / 0.6, vdd)}")
        L.append(f"Rpat_{i} pat_s_{i} pat_{i} 50")
        L.append(f"Xdrv1_{i} pat_{i} drv_{i} vdd_x vss bench_inv nn=2 np=2")
        L.append(f"Xdrv2_{i} drv_{i} dd_{i} vdd_x vss bench_inv nn=2 np=2")
        L.append(f"Cw_drv_{i} drv_{i} vss {{cwire}}")
        L.append(f"Cw_dd_{i} dd_{i} vss {{cw_slicer_q}}")
        ck = f"ckb_{i}"
        d = f"dd_{i}"
        if i == "a" and not with_div:
            L.append("Vm_ck ckb_a ckm_a 0")
            L.append("Vm_d dd_a ddm_a 0")
            ck, d = "ckm_a", "ddm_a"
        outs = f"q{i}0 q{i}1 q{i}2 q{i}3 vdd_d{i} vss"
        if i in DATA:
            L.append(f"Xde_{i} {d} {ck} ck2 ck4 {outs} deser_1to4d")
        else:
            early = f"vdd_d{i}" if phases[i] < 0 else "vss"   # the phase code's sign
            L.append(f"Xde_{i} {d} {ck} ck2 ck4 {early} {outs} deser_1to4")
        for b in range(4):
            L.append(f"Xld_{i}{b} q{i}{b} ld_{i}{b} vdd_x vss bench_inv")
            L.append(f"Cw_q{i}{b} q{i}{b} vss {{cwire}}")
    vecs = [f"v(ckb_{i})" for i in insts] + [f"v(dd_{i})" for i in insts]
    if with_div:
        vecs += ["v(ck2)", "v(ck4)", "v(ckb_div)"]
        for i in insts:
            vecs += [f"v(q{i}{b})" for b in range(4)]
            vecs += [f"v(xde_{i}.a)", f"v(xde_{i}.m0)", f"v(xde_{i}.p0)", f"v(xde_{i}.p3)"]
    if "a" in insts and not with_div:
        vecs += ["i(Vm_ckin)", "i(Vm_ck)", "i(Vm_d)", "v(ckin_am)"]
    sup = ["b", "dv", "x"] + ["d" + i for i in insts] if with_div else ["b", "x"]
    vecs += [f"i(Vdd_{s})" for s in sup]
    L += [".control", "set num_threads=1", f"tran 0.5p {tstop:.4e} 0 1p",
          "set wr_singlescale", "set wr_vecnames",
          "wrdata waves.txt " + " ".join(vecs),
          "echo deser_char_done", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs


def load(folder, vecs):
    """The run's waves.txt as {vector: array}, with its time as "t"."""
    table = wave.read_table(Path(folder) / "waves.txt", required=vecs)
    w = {v: table[v.lower()] for v in vecs}
    w["t"] = table["time"]
    return w


def value_at(t, v, tq):
    return np.interp(tq, t, v)


def separations(tdat, tclk, t_from, t_to):
    """Smallest data-to-clock separations: (min over clock edges of clock - last data edge,
    min of next data edge - clock), for clock edges in [t_from, t_to]."""
    su, ho = np.inf, np.inf
    for tc in tclk[(tclk >= t_from) & (tclk <= t_to)]:
        before = tdat[tdat <= tc]
        after = tdat[tdat > tc]
        if len(before):
            su = min(su, tc - before[-1])
        if len(after):
            ho = min(ho, after[0] - tc)
    return su, ho


def make_bits(nbits):
    p = bitlib.prbs7(2 * nbits + 16, seed=SEED).astype(int)
    ev, od = p[0:2 * nbits:2], p[1:2 * nbits:2]
    return {"e": ev, "o": od, "a": ev.copy(), "b": ev.copy()}


def calibrate(folder, vdd, phases):
    """Short run: clk_buf delay (source 50 % -> ckb 50 %) and driver delay (pattern source
    50 % -> d pin 50 %) of each instance, so that d can be placed `dly` after its clock."""
    nb = 8
    bits = {i: np.array([0, 1] * (nb // 2)) for i in "eoab"}
    deck, vecs = deck_text(vdd, T0 + 6 * PER, phases, {i: 0.0 for i in "eoab"}, bits,
                           with_div=False)
    log = ng.run(deck, folder, "calib", done_marker="deser_char_done")
    del log
    w = load(folder, vecs)
    t = w["t"]
    out = {}
    for i in "eoab":
        tc = crossings(t, w[f"v(ckb_{i})"], vdd / 2, "r")
        src = T0 + phases[i] + PER * np.arange(10)
        k = np.searchsorted(tc, src[2])
        if k >= len(tc):
            raise BenchError(f"calibration: no clock edge on ckb_{i}")
        tbuf = tc[k] - src[2]
        td = crossings(t, w[f"v(dd_{i})"], vdd / 2, "a")
        srcd = T0 + phases[i] + PER * np.arange(1, nb)
        td = td[td > srcd[0]]
        if len(td) < 3:
            raise BenchError(f"calibration: d of instance {i} does not toggle")
        tdrv = float(np.median(td[:3] - srcd[:3]))
        out[i] = (tbuf, tdrv)
    # input capacitances: charge into the pin over one rising edge / vdd
    cin = {}
    for nm, vec, vref in [("ck_in", "i(Vm_ckin)", "v(ckin_am)"), ("ck", "i(Vm_ck)", "v(ckb_a)"),
                          ("d", "i(Vm_d)", "v(dd_a)")]:
        rr = crossings(t, w[vref], vdd / 2, "r")
        rr = rr[rr > T0 + PER]
        if len(rr) < 2:
            raise BenchError(f"input cap {nm}: no rising edge")
        qs = []
        for x in rr[:2]:
            sel = (t >= x - 40e-12) & (t <= x + 40e-12)
            qs.append(np.trapezoid(w[vec][sel], t[sel]))
        cin[f"cin_{nm}_fF"] = float(np.median(qs)) / vdd * 1e15
    out["cin"] = cin
    return out


def run_main(folder, vdd, phases, dly, cal=None, insts="eoab", n_words=N_WORDS):
    """One full run; returns a dict of figures (errors per instance among them)."""
    if cal is None:
        cal = calibrate(folder, vdd, phases)
    nbits = int((T_RST + 6e-9 + n_words * 4 * PER) / PER) + 8
    bits = make_bits(nbits)
    # the bench pattern's k-th bit is launched `dly` after the k-th rising edge of the
    # instance's own buffered clock, whose source edge is T0 + phase + k*PER
    dly_src = {i: cal[i][0] + dly - cal[i][1] for i in insts}
    tstop = T_RST + 2.5e-9 + n_words * 4 * PER + 0.4e-9
    deck, vecs = deck_text(vdd, tstop, phases, dly_src, bits, insts=insts)
    ng.run(deck, folder, "main", done_marker="deser_char_done")
    w = load(folder, vecs)
    return analyze(w, vdd, cal, bits, nbits, tstop, insts, n_words)


def analyze(w, vdd, cal, bits, nbits, tstop, insts="eoab", n_words=N_WORDS):
    """Figures of one main run from its waveforms."""
    t = w["t"]
    h = vdd / 2
    fig = {}
    # actual clock-to-d delay at the pins, per instance
    for i in insts:
        tc = crossings(t, w[f"v(ckb_{i})"], h, "r")
        td = crossings(t, w[f"v(dd_{i})"], h, "a")
        td = td[td > T0 + 2 * PER]
        if len(td) < 4:
            raise BenchError(f"d of instance {i} does not toggle")
        dd = [x - tc[tc < x][-1] for x in td if np.any(tc < x)]
        fig[f"dly_meas_{i}_ps"] = (min(dd) * 1e12, max(dd) * 1e12)
    # word clock
    r4 = crossings(t, w["v(ck4)"], h, "r")
    r4 = r4[r4 > T_RST]
    if len(r4) < n_words + 4:
        raise BenchError(f"ck_word: {len(r4)} rising edges after reset, {n_words + 4} needed")
    caps = r4[-n_words - 1:-1] + T_CAP
    words = {}
    for i in insts:
        qs = np.array([value_at(t, w[f"v(q{i}{b})"], caps) for b in range(4)])   # 4 x N
        if np.any((qs > 0.2 * vdd) & (qs < 0.8 * vdd)):
            raise BenchError(f"instance {i}: a q is between levels at a capture time")
        words[i] = (qs > h).astype(int)
    # alignment: own-edge index of q0 at the first capture, set by the even word
    ev = bits["e"]
    best = None
    for k0 in range(0, nbits - 4 * n_words - 4):
        ref = np.array([[ev[k0 + 4 * n + b] for n in range(n_words)] for b in range(4)])
        e = int(np.sum(ref != words["e"]))
        if best is None or e < best[0]:
            best = (e, k0)
    k0 = best[1]
    errs = {}
    for i in insts:
        ref = np.array([[bits[i][k0 + 4 * n + b] for n in range(n_words)] for b in range(4)])
        errs[i] = int(np.sum(ref != words[i]))
    fig["errors"] = errs
    fig["bits_checked"] = 4 * len(insts) * n_words
    # the alignment must not be a chance fit: the same words one bit either side must fail
    for sh in (-1, 1):
        ref = np.array([[ev[k0 + sh + 4 * n + b] for n in range(n_words)] for b in range(4)])
        if int(np.sum(ref != words["e"])) == 0:
            raise BenchError("word alignment is ambiguous (pattern too short)")
    # latency: capture time minus the own clock edge of the bit on q0
    tck_e = crossings(t, w["v(ckb_e)"], h, "r")
    edge0 = T0 + cal["e"][0] + k0 * PER
    fig["latency_q0_ps"] = (caps[0] - edge0) * 1e12
    # stable window of every q around the ck_word rising edge
    win_b, win_a = np.inf, np.inf
    for i in insts:
        for b in range(4):
            tq = crossings(t, w[f"v(q{i}{b})"], h, "a")
            for r in caps - T_CAP:
                pre, post = tq[tq <= r], tq[tq > r]
                if len(pre):
                    win_b = min(win_b, r - pre[-1])
                if len(post):
                    win_a = min(win_a, post[0] - r)
    fig["q_window_before_ps"] = win_b * 1e12
    fig["q_window_after_ps"] = win_a * 1e12
    # stage separations (data edge to capturing clock edge, at the nets, 50 % points)
    t_from = T_RST + 1.0e-9
    t_to = tstop - 0.2e-9
    c2f = crossings(t, w["v(ck2)"], h, "f")
    c4f = crossings(t, w["v(ck4)"], h, "f")
    for i in insts:
        ckr = crossings(t, w[f"v(ckb_{i})"], h, "r")
        ckf = crossings(t, w[f"v(ckb_{i})"], h, "f")
        st = {
            "s1_d_ckrise": (crossings(t, w[f"v(dd_{i})"], h, "a"), ckr),
            "s2_a_ckfall": (crossings(t, w[f"v(xde_{i}.a)"], h, "a"), ckf),
            "s3_m0_ck2fall": (crossings(t, w[f"v(xde_{i}.m0)"], h, "a"), c2f),
            "s4_p0_ck2fall": (crossings(t, w[f"v(xde_{i}.p0)"], h, "a"), c2f),
            "s5_p3_ck4fall": (crossings(t, w[f"v(xde_{i}.p3)"], h, "a"), c4f),
        }
        for nm, (td, tc) in st.items():
            su, ho = separations(td, tc, t_from, t_to)
            fig[f"{nm}_{i}"] = (su * 1e12, ho * 1e12)
    # clocks: clk_buf edge (10-90 %) and duty at the slicer, clk_div duty
    for nm in [f"ckb_{i}" for i in insts] + ["ck2", "ck4"]:
        v = w[f"v({nm})"]
        r = crossings(t, v, h, "r")
        f = crossings(t, v, h, "f")
        r = r[r > T_RST + 1e-9]
        f = f[f > r[0]]
        n = min(len(r) - 1, len(f))
        if n < 2:
            raise BenchError(f"{nm}: too few edges")
        duty = np.mean((f[:n] - r[:n]) / (r[1:n + 1] - r[:n]))
        fig[f"duty_{nm}"] = duty * 100
        if nm.startswith("ckb"):
            r1 = crossings(t, v, 0.1 * vdd, "r")
            r9 = crossings(t, v, 0.9 * vdd, "r")
            f9 = crossings(t, v, 0.9 * vdd, "f")
            f1 = crossings(t, v, 0.1 * vdd, "f")
            sel = r1 > T_RST + 1e-9
            r1 = r1[sel][:10]
            r9 = np.array([r9[r9 > x][0] for x in r1])
            f9 = f9[f9 > T_RST + 1e-9][:10]
            f1 = np.array([f1[f1 > x][0] for x in f9])
            fig[f"edge1090_rise_{nm}_ps"] = float(np.max(r9 - r1)) * 1e12
            fig[f"edge1090_fall_{nm}_ps"] = float(np.max(f1 - f9)) * 1e12
    fig["tbuf_ps"] = cal["e"][0] * 1e12
    # clk_div delays: rising ck (its clk_buf output) to ck2, rising ck2 to ck4
    rdv = crossings(t, w["v(ckb_div)"], h, "r")
    r2 = crossings(t, w["v(ck2)"], h, "a")
    r2 = r2[r2 > T_RST + 1e-9]
    fig["tdiv_ck_to_ck2_ps"] = float(np.median([x - rdv[rdv < x][-1] for x in r2])) * 1e12
    r2r = crossings(t, w["v(ck2)"], h, "r")
    a4 = crossings(t, w["v(ck4)"], h, "a")
    a4 = a4[a4 > T_RST + 1e-9]
    fig["tdiv_ck2_to_ck4_ps"] = float(np.median([x - r2r[r2r < x][-1] for x in a4])) * 1e12
    # supply currents, averaged over 8 word periods in steady state
    ta, tb = r4[-9], r4[-1]
    sel = (t >= ta) & (t <= tb)
    for s in ["b", "dv"] + ["d" + i for i in insts]:
        iv = -w[f"i(Vdd_{s})"]
        fig[f"idd_{s}_uA"] = np.trapezoid(iv[sel], t[sel]) / (tb - ta) * 1e6
    fig.update(cal["cin"])
    return fig


def instants(folder, vdd, cal):
    """Sampling instants, relative to the clock pin's 50 % point, of the first flip-flop
    (d on rising ck) and of the crossing (m0 on falling ck2), of two data cells
    (deser_1to4d), from one deck in which the own
    clock walks against ck_i (period PER_WALK) and d walks against the own clock (PER_DWALK):
    for each clock edge the nearest data transition u (data minus clock) is taken and the
    flip-flop's output says whether it got the value after the transition ('new', u before
    the instant) or before it ('old').  Returns {name: (instant, resolution)}."""
    per_o, per_d = 161.25e-12, 162e-12
    start, u1_start, u3 = -101e-12, -35e-12, 40e-12
    tstop = 9e-9
    L = [f"* deser_char instants deck", ng.header_text(),
         ng.cells_text(CELLS),
         *BENCH_INV,
         "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         f"Vck_i cks_i 0 PULSE(0 {{vdd}} {T0 - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {PER / 2 - EDGE:.4e} {PER:.4e})",
         "Rck_i cks_i ckin_i 50",
         "Xbuf_e ckin_i ckb_e vdd vss clk_buf", f"Csa_e ckb_e vss {CSA:.3e}",
         "Xbuf_div ckin_i ckb_div vdd vss clk_buf",
         f"Vck_w cks_w 0 PULSE(0 {{vdd}} {T0 + start - EDGE / 2:.4e} {EDGE:.3e} {EDGE:.3e} {per_o / 2 - EDGE:.4e} {per_o:.4e})",
         "Rck_w cks_w ckin_w 50",
         "Xbuf_w ckin_w ckb_w vdd vss clk_buf", f"Csa_w ckb_w vss {CSA:.3e}",
         f"Vrst rst_s 0 PWL(0 0 {0.5e-9:.4e} 0 {0.53e-9:.4e} {{vdd}})", "Rrst rst_s rst_n 50",
         "Xdiv ckb_div rst_n ck2 ck4 vdd vss clk_div"]
    n = int(tstop / per_o)
    bits = (np.arange(n) // 2) % 2          # 0011...: both polarities reach every sampler
    # instance w: d walks against its clock (first flip-flop); instance x: d keeps pace with
    # the walking clock, which walks against ck2 (crossing)
    for i, per, u in (("w", per_d, u1_start), ("x", per_o, u3)):
        tfirst = T0 + start + cal["a"][0] + u - cal["a"][1]
        L += [f"Vpat_{i} pat_s_{i} 0 {pwl_bits(bits, tfirst, per, 15e-12 / 0.6, vdd)}",
              f"Rpat_{i} pat_s_{i} pat_{i} 50",
              f"Xdrv1_{i} pat_{i} drv_{i} vdd vss bench_inv nn=2 np=2",
              f"Xdrv2_{i} drv_{i} dd_{i} vdd vss bench_inv nn=2 np=2",
              f"Xde_{i} dd_{i} ckb_w ck2 ck4 q{i}0 q{i}1 q{i}2 q{i}3 vdd vss deser_1to4d"]
        for x in (f"drv_{i}", f"dd_{i}") + tuple(f"q{i}{b}" for b in range(4)):
            L.append(f"Cw_{x} {x} vss {{{'cw_slicer_q' if x == f'dd_{i}' else 'cwire'}}}")
        for b in range(4):
            L.append(f"Xld_{i}{b} q{i}{b} ld_{i}{b} vdd vss bench_inv")
    for x, w in (("ckb_e", "cw_ck_slicer"), ("ckb_div", "cw_ck_div"), ("ckb_w", "cw_ck_slicer"),
                 ("ck2", "cw_ck2"), ("ck4", "cw_ck_word")):
        L.append(f"Cw_{x} {x} vss {{{w}}}")
    vecs = ["v(ckb_w)", "v(dd_w)", "v(xde_w.a)", "v(ck2)", "v(xde_x.m0)", "v(xde_x.p0)"]
    L += [".control", "set num_threads=1", f"tran 0.5p {tstop:.4e} 0 1p",
          "set wr_singlescale", "set wr_vecnames", "wrdata waves.txt " + " ".join(vecs),
          "echo deser_char_done", ".endc", ".end"]
    ng.run("\n".join(L) + "\n", folder, "instants", done_marker="deser_char_done")
    return instants_from(load(folder, vecs), vdd, tstop)


def instants_from(w, vdd, tstop):
    """Analysis of the instants deck.  Rising and falling data are taken apart: returns
    {name: (earliest instant, latest instant, resolution)} over the two polarities, the
    earliest and latest widened by each polarity's resolution (half the step between the
    last data edge taken and the first one missed, or half their overlap)."""
    t = w["t"]
    h = vdd / 2
    out = {}
    for nm, ck, edge, dat, q in [("stage1", "v(ckb_w)", "r", "v(dd_w)", "v(xde_w.a)"),
                                 ("crossing", "v(ck2)", "f", "v(xde_x.m0)", "v(xde_x.p0)")]:
        tc = crossings(t, w[ck], h, edge)
        tc = tc[(tc > 1.2e-9) & (tc < tstop - 0.1e-9)]
        td = crossings(t, w[dat], h, "a")
        cap = {True: ([], []), False: ([], [])}      # data rising: (new, old)
        for x in tc:
            j = int(np.argmin(np.abs(td - x)))
            u = td[j] - x
            if abs(u) > 75e-12:
                continue
            before = value_at(t, w[dat], td[j] - 15e-12) > h
            after = value_at(t, w[dat], td[j] + 15e-12) > h
            got = value_at(t, w[q], x + 70e-12) > h
            if before == after:
                raise BenchError(f"instants {nm}: data does not toggle at {td[j]:.4e}")
            cap[after][0 if got == after else 1].append(u)
        xs, res = [], 0.0
        for pol, (new, old) in cap.items():
            p = "rising" if pol else "falling"
            if not new or not old:
                raise BenchError(f"instants {nm}, {p} data: the walk did not cross the sampling "
                                 f"instant ({len(new)} new, {len(old)} old)")
            lo, hi = max(new), min(old)
            if min(new) >= max(old):
                raise BenchError(f"instants {nm}, {p} data: later data edges are taken, earlier "
                                 f"ones not (a swapped edge?)")
            # where late 'new' and early 'old' overlap, the instant is uncertain by the overlap
            xs.append((0.5 * (lo + hi), 0.5 * abs(hi - lo)))
            res = max(res, 0.5 * abs(hi - lo))
        out[nm] = (min(x - r for x, r in xs), max(x + r for x, r in xs), res)
    return out


def main():
    tools.need('deser_char', ['ngspice'])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dly", type=float, nargs="*", default=[20.0, 40.0, 60.0],
                    help="clock-to-d delays (ps) to run")
    ap.add_argument("--ea", type=float, default=-40.0, help="ck_ea phase from ck_i (ps)")
    ap.add_argument("--eb", type=float, default=40.0, help="ck_eb phase from ck_i (ps)")
    a = ap.parse_args()
    corner = ng.corner_name()
    vdd = ng.corner_value("vdd")
    base = ng.work_dir("deser_char")
    phases = {"e": 0.0, "o": PER / 2, "a": a.ea * 1e-12, "b": a.eb * 1e-12}
    total = 0
    worst = {}
    print(f"corner = {corner}")
    print(f"vdd = {vdd}")
    print(f"capture_after_ck_word_rise_ps = {T_CAP * 1e12:.1f}")
    for dly in a.dly:
        try:
            fig = run_main(base / f"dly{dly:.0f}", vdd, phases, dly * 1e-12)
        except (BenchError, ng.SpiceError) as e:
            print(f"deser_char: run dly={dly} ps failed: {e}", file=sys.stderr)
            sys.exit(2)
        tag = f"dly{dly:.0f}"
        for i in "eoab":
            print(f"{tag}_errors_{i} = {fig['errors'][i]}")
        total += sum(fig["errors"].values())
        print(f"{tag}_bits_checked = {fig['bits_checked']}")
        for k, v in fig.items():
            if k in ("errors", "bits_checked"):
                continue
            if isinstance(v, tuple):
                if k[:2] in ("s1", "s2", "s3", "s4", "s5"):
                    st = k[:k.rindex("_")]
                    w0 = worst.get(st, (np.inf, np.inf))
                    worst[st] = (min(w0[0], v[0]), min(w0[1], v[1]))
                nm = ("min", "max") if k.startswith("dly_meas") else ("setup", "hold")
                print(f"{tag}_{k}_{nm[0]} = {v[0]:.2f}")
                print(f"{tag}_{k}_{nm[1]} = {v[1]:.2f}")
            else:
                print(f"{tag}_{k} = {v:.3f}")
    for st, (su, ho) in sorted(worst.items()):
        print(f"{st}_separation_setup_ps = {su:.2f}")
        print(f"{st}_separation_hold_ps = {ho:.2f}")
    # sampling instants and the slack of each stage (worst of instances and d delays)
    try:
        cal = calibrate(base / "inst_cal", vdd, phases)
        ins = instants(base / "instants", vdd, cal)
    except (BenchError, ng.SpiceError) as e:
        print(f"deser_char: instants run failed: {e}", file=sys.stderr)
        sys.exit(2)
    for nm, (x0, x1, r) in ins.items():
        print(f"instant_{nm}_earliest_ps = {x0 * 1e12:.2f}")
        print(f"instant_{nm}_latest_ps = {x1 * 1e12:.2f}")
        print(f"instant_{nm}_resolution_ps = {r * 1e12:.2f}")
    # a data edge u after the clock pin (u < 0: before it) is taken while u < instant: setup
    # slack is separation + earliest instant, hold slack separation - latest instant (s4 shares the crossing's clock
    # phases and flip-flop; s2, s5 print separations only)
    for st, key in (("s1_d_ckrise", "stage1"), ("s3_m0_ck2fall", "crossing"), ("s4_p0_ck2fall", "crossing")):
        if st in worst:
            x0, x1 = ins[key][0] * 1e12, ins[key][1] * 1e12
            print(f"slack_{st}_setup_ps = {worst[st][0] + x0:.2f}")
            print(f"slack_{st}_hold_ps = {worst[st][1] - x1:.2f}")
    print(f"errors_total = {total}")
    if total:
        print("deser_char: bit errors found", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ng.SpiceError, BenchError, ValueError) as e:
        print(f"deser_char: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
