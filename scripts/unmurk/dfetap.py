"""The one-tap DFE's tap (circuits/dfe_tap.sp) in transistors: its trip table, its loop timing.

The block run that the bench `dfe` prints from and that the DFE model takes its tap from
(block_record).  Everything runs at the corner of the environment (scripts/unmurk/ngspice.py).

The slicers as the slice will wire them: two data slicers (data_e on ck_i, data_o on ck_ib, one
UI = 80 ps apart), each a circuits/strongarm.sp at trim code zero, each with a dfe_tap on its
integrating nodes (di_n di_p) whose gates take the OTHER half's decision (q_p q_n), its tail on
this slicer's clock, the four taps' five code lines shared and each line driven through
trimlines.R_LINE from its rail (a logic output).  Each slicer's inputs come from sources behind
the network that stands for one side of the CTLE's output (scripts/unmurk/ctleout.py), at the
CTLE's own output common mode from the front end's operating point in the same run; both
slicers' references from one thr_dac at code zero (ref0 of the slice) sensing the inputs; each
clock through its own clk_buf from a 6.25 GHz bench source behind 50 ohm (15 ps 20-80 % edges);
each q_p / q_n loaded as the deserialiser's input (1 fF and a 1-fin inverter, as
benches/threshold.py loads it) and by the wire loads of the slice's q nets (cw_slicer_q) and of
the feedback net to the other half's taps (cw_dfe_fb, the floorplan sketch's estimate by
default).  In the loop run data_o's q also drives the two error slicers' taps (dfe_tap cells,
their tails on a third clk_buf from ck_i's source, their drains on the slicers' supply: the
error slicers themselves are left out).  Each slicer has inputs of its own (in the slice the
two share ctle_out; the other slicer's kickback on the shared nodes is left out here).

Runs:
 1. front: the front end's operating point (ctleout.front_lines): the CTLE's output common
    mode vcm, and the network against the CTLE's output impedance (ctleout.check).
 2. dac: the thr_dac at code zero, sense pins at vcm (slicerbank.dac_levels): the
    transients' initial conditions.
 3. trip banks: one instance a (code, measured half): both slicers and both taps at that code;
    the other half forced (+-FORCE_V, its decision toggling every cycle), so that the
    measured half's tests alternate between previous decision 1 and 0; two bisections
    interleaved in one transient (the pilot at PILOT_CODES over a wide window, then every
    other code over +-MAIN_HALF_V about the pilot's interpolation; a bucket not bracketed is
    measured again over the wide window).  The transient stops T_READ before each source
    edge of either half, reads that slicer's own last decision (held by its latch), sets its
    next level (alter; the slicer is in reset, its pin edge some 35 ps later) and resumes.
    Each trip point is then taken from the echoed records alone (trip_of).
 4. loop: one instance a code of LOOP_CODES (the ends and the middle, below), both halves
    deciding 1 1 0 0 1 1 0 0 ... (so each slicer's decision toggles every cycle), every
    decision made PREV_OVERDRIVE_V from its own trip point at its own previous decision
    (the trip table), the error slicers' taps on data_o's q; the tap's pair gates (the
    tap's own inverters' outputs), the clocks at the slicers' pins and the decisions written.
 5. probe: the tap's pair and tail alone (the cell without its two input inverters, its
    pair gates driven), tail on, drains at vdd: the differential drain current at the
    gate levels of each sampled instant of the loop run (an .op each), against the
    current with the gates at the rails.

Loop timing (loop_timing): the tap's equivalent input at instant t is h(code) x D(t) / D_end,
D the probe's differential current at the gate levels of t and D_end at the gates' rails;
it has settled when it stays within SETTLE_FRACTION of a step (the table's mean step,
h(31) / 31 of that half) of h(code) x D_end / D_end.  From the previous decision's clock
edge (its slicer's pin, 50 %) to that instant is the settle time; the slack is from that
instant to the next slicer's clock edge at its pin (50 %), taken conservatively as its
decision's instant (the slicer integrates for some 10 ps after it).  Worst over both halves,
both directions and every toggle of the run after LOOP_SKIP cycles, at each of LOOP_CODES.
Which code is worst: the tolerance is a tenth of a step of h(code), a share 1 / (10 code) of
the tap's swing, so it tightens with the code, while the gates' load (the pair's fins behind
the inverters) does not depend on it; the highest code is the worst, and the ends and the
middle are measured.
"""
import math
import re
from pathlib import Path

import numpy as np

from . import ctleout
from . import ngspice as ng
from . import slicerbank
from . import trimlines
from .wave import crossings, read_table

UI = 80e-12              # one unit interval: data_o's clock is data_e's delayed by this
PER = 160e-12            # the half-rate clock's period
T0 = 60e-12              # data_e's first source edge (50 %), after the uic start
TR = 25e-12              # the sources' 0-100 % edge: 15 ps 20-80 %
T_READ = 15e-12          # a slicer's decision is read and its next level set this long before its source edge
TMAX = 2e-12             # the trip banks' largest step (trapezoidal; see the notes above)
CODES = tuple(range(32))
N_BITS = 5
FORCE_V = 0.25           # the forced half's level: beyond any trip point of the table
PILOT_CODES = (0, 8, 16, 24, 31)
PILOT_WINDOW_V = (-0.02, 0.24)   # previous decision 1 (mirrored for 0): 10 halvings, 0.25 mV
N_PILOT = 10
MAIN_HALF_V = 1.5e-3     # the main bank: +- this about the pilot's interpolation ...
N_MAIN = 4               # ... and its halvings (0.19 mV)
PREV_OVERDRIVE_V = 25e-3 # the loop run's decisions: this far from their trip points (the mask's 25 mV)
LOOP_CODES = (1, 16, 31)
LOOP_CYCLES = 8
LOOP_SKIP = 2            # the loop run's first cycles are not judged (the latches' start from uic)
LOOP_TMAX = 0.5e-12
SETTLE_FRACTION = 0.1    # settled: within this share of a step
PROBE_DT = 1e-12         # the probe's samples of the gate waveforms
CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf", "dfe_tap"]
HALVES = ("e", "o")      # data_e (ck_i), data_o (ck_ib)
DONE = "UNMURK_DFE_DONE"


class TapError(RuntimeError):
    """A run that failed, a record that is missing or garbled, a trip point not bracketed."""


class NotBracketed(TapError):
    """Every decision of a record was the same: its trip point lies outside the levels."""


# ------------------------------------------------------------------ measurements

def trip_of(levels, decisions):
    """(trip, resolution) from input levels (V) and decisions (1 = q_p high), any order: every
    level that decided 0 below every level that decided 1, the trip point the middle of the
    highest 0 and the lowest 1, the resolution their distance.  All decisions alike raise
    NotBracketed; a 0 at or above a 1 (a slicer deciding against its input, or a swapped
    sign), lengths that differ, fewer than two tests or a level that is not finite raise
    TapError."""
    x = np.asarray(levels, dtype=float)
    d = np.asarray(decisions)
    if x.ndim != 1 or x.shape != d.shape or x.size < 2:
        raise TapError(f"a record needs levels and decisions of one length (>= 2): {x.shape}, {d.shape}")
    if not np.all(np.isfinite(x)):
        raise TapError("a record holds levels that are not finite")
    if d.dtype != bool:
        if not np.all(np.isin(d, (0, 1))):
            raise TapError(f"decisions must be 0 or 1: {sorted(set(np.ravel(d).tolist()))[:4]}")
        d = d.astype(bool)
    if d.all() or not d.any():
        raise NotBracketed(f"every decision is {int(d[0])}: the trip point is outside "
                           f"[{x.min() * 1e3:.2f}, {x.max() * 1e3:.2f}] mV")
    top0, bot1 = x[~d].max(), x[d].min()
    if top0 >= bot1:
        raise TapError(f"decisions not monotonic in the level: 0 at {top0 * 1e3:.3f} mV, 1 at {bot1 * 1e3:.3f} mV")
    return 0.5 * (top0 + bot1), bot1 - top0


def tap_of(trip1, trip0):
    """The tap's equivalent input at each code, h(c) = (trip1(c) - trip0(c)) / 2, code 0 first,
    from {code: trip point with the previous decision 1} and with it 0 (V).  A code of 0..31
    missing from either, or a value not finite, raises TapError."""
    missing = [c for c in CODES if c not in trip1 or c not in trip0]
    if missing:
        raise TapError(f"no trip point at code(s) {missing[:6]}")
    h = np.array([(trip1[c] - trip0[c]) / 2 for c in CODES], dtype=float)
    if not np.all(np.isfinite(h)):
        raise TapError("a trip point that is not finite")
    return h


def tap_figures(tables):
    """The bench's figures from {half: h (32 values, V, code 0 first)}: range = the smaller
    h(31) over the halves (a tap of the wrong sign reads negative), step = the largest
    |h(c+1) - h(c)| over the halves, with the half and codes where each is found, the steps
    that do not rise (a step back or a flat one), the mean of the halves' tables (the model's
    tap).  Fewer than one half, a table not of 32 finite values, raises TapError."""
    if not tables:
        raise TapError("no tap table")
    rng, stp, back = {}, {}, {}
    for half, h in tables.items():
        h = np.asarray(h, dtype=float)
        if h.shape != (len(CODES),) or not np.all(np.isfinite(h)):
            raise TapError(f"half {half}: a tap table of {h.shape} values, {len(CODES)} finite expected")
        s = np.diff(h)
        k = int(np.argmax(np.abs(s)))
        rng[half] = float(h[-1])
        stp[half] = (float(abs(s[k])), k, k + 1)
        back[half] = int(np.sum(s <= 0))
    rh = min(rng, key=lambda x: rng[x])
    sh = max(stp, key=lambda x: stp[x][0])
    mean = np.mean([np.asarray(h, float) for h in tables.values()], axis=0)
    return dict(range_v=rng[rh], range_half=rh, step_v=stp[sh][0], step_half=sh,
                step_codes=stp[sh][1:], steps_not_rising=sum(back.values()), mean=mean)


def settle_instant(t, x, final, tol, t_from):
    """The instant after which x stays within tol of final, from t_from on: the last crossing
    of the band's edge by x (linear between samples), or t_from when x is inside the band
    from t_from on.  x outside the band at the last sample raises TapError (not settled
    within the record), as do arrays of different lengths, fewer than two samples after
    t_from, time that does not rise, values not finite or a tolerance not above zero."""
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape:
        raise TapError(f"time and waveform of different shapes: {t.shape}, {x.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x)) and np.isfinite(final)):
        raise TapError("a waveform value that is not finite")
    if not (np.isfinite(tol) and tol > 0):
        raise TapError(f"a settling band of {tol}")
    if np.any(np.diff(t) <= 0):
        raise TapError("time does not rise")
    m = t >= t_from
    if np.sum(m) < 2:
        raise TapError("fewer than two samples after the start")
    tt, e = t[m], np.abs(x[m] - final) - tol
    if e[-1] > 0:
        raise TapError(f"not settled within {tol:.3g} of {final:.4g} by the record's end ({tt[-1] * 1e12:.1f} ps)")
    out = np.nonzero(e > 0)[0]
    if out.size == 0:
        return float(tt[0])
    i = int(out[-1])
    # the crossing between sample i (outside) and i + 1 (inside)
    return float(tt[i] + (tt[i + 1] - tt[i]) * e[i] / (e[i] - e[i + 1]))


def slack_of(t_prev_edge, t_settled, t_next_edge):
    """(settle, slack): settle from the previous decision's clock edge to the tap settled, slack
    from there to the next slicer's clock edge (negative: settled after it).  A next edge not
    after the previous one, a settled instant before the previous edge or a value that is not
    finite raises TapError."""
    v = (t_prev_edge, t_settled, t_next_edge)
    if not all(np.isfinite(x) for x in v):
        raise TapError(f"edges or instant not finite: {v}")
    if not t_next_edge > t_prev_edge:
        raise TapError(f"the next edge {t_next_edge * 1e12:.2f} ps is not after the previous {t_prev_edge * 1e12:.2f} ps")
    if t_settled < t_prev_edge:
        raise TapError(f"settled at {t_settled * 1e12:.2f} ps, before the previous decision's edge "
                       f"{t_prev_edge * 1e12:.2f} ps")
    return t_settled - t_prev_edge, t_next_edge - t_settled


def worst_slack(cases):
    """The case of the smallest slack from {name: (settle, slack)}, as (name, settle, slack); the
    largest settle of all as well: (worst name, its settle, its slack, largest settle).  No case
    raises TapError."""
    if not cases:
        raise TapError("no loop timing measured")
    name = min(cases, key=lambda k: cases[k][1])
    return name, cases[name][0], cases[name][1], max(v[0] for v in cases.values())


def next_edge(edges, t):
    """The first of the rising edges `edges` after t; none raises TapError."""
    e = np.asarray(edges, dtype=float)
    later = e[e > t]
    if later.size == 0:
        raise TapError(f"no clock edge after {t * 1e12:.2f} ps")
    return float(later.min())


def err_phase_settled(slack_s, ui=UI, steps=64):
    """The earliest error-slicer phase code (UI / steps each, relative to the data clock) at
    which the tap fed by data_o's decision has settled when the error slicer decides: the
    tap settles slack_s before data_e's edge, so a phase code p sees it settled from
    p >= -slack_s / (ui / steps) on (the smallest such integer)."""
    if not np.isfinite(slack_s):
        raise TapError("a slack that is not finite")
    return int(math.ceil(-slack_s / (ui / steps) - 1e-9))


# ------------------------------------------------------------------ the cells and decks

def code_bits(code):
    """The five tap code lines (0 or 1), bit 0 first, of a code 0..31."""
    c = int(code)
    if not 0 <= c <= 31:
        raise TapError(f"tap code {code} outside 0..31")
    return [(c >> k) & 1 for k in range(N_BITS)]


GATES = ("gp", "gn")     # the pair's gates in the cell: gp on di_p's side, gn on di_n's


def probe_cell(cells):
    """The tap without the two inverters that drive its pair, as `dfe_tap_probe di_n di_p gp gn ck
    c0..c4 vdd vss`: every device of dfe_tap whose drain is gp or gn left out, and those two
    nets made ports (the probe drives them).  No dfe_tap, or a cell in which gp and gn are not
    each driven and each on a device of the pair, raises TapError."""
    m = re.search(r"^\s*\.subckt\s+dfe_tap\s+([^\n]*(?:\n\+[^\n]*)*)\n(.*?)^\s*\.ends", cells,
                  re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise TapError("the cells' netlist has no dfe_tap")
    ports = m.group(1).replace("\n+", " ").split()
    if ports[:4] != ["di_n", "di_p", "fb_p", "fb_n"]:
        raise TapError(f"dfe_tap's ports begin {ports[:4]}, not di_n di_p fb_p fb_n")
    body, dropped, gates = [], set(), set()
    for ln in m.group(2).splitlines():
        w = ln.split()
        if w and w[0][0] in "Nn" and len(w) > 2 and w[1].lower() in GATES:
            dropped.add(w[1].lower())
            continue
        if w and w[0][0] in "Nn" and len(w) > 2 and w[2].lower() in GATES:
            gates.add(w[2].lower())
        body.append(ln)
    if dropped != set(GATES) or gates != set(GATES):
        raise TapError(f"dfe_tap: the pair's gates {GATES} are not each driven in the cell and on a "
                       f"device of the pair (driven: {sorted(dropped)}, on a gate: {sorted(gates)})")
    return "\n".join([".subckt dfe_tap_probe di_n di_p " + " ".join(GATES) + " " + " ".join(ports[4:])] + body
                     + [".ends dfe_tap_probe", ""])


def front_deck(cells):
    v = ng.corner_value("vdd")
    L = ctleout.deck_head(cells, v, 0, "dfe bench: front-end operating point (deck written by "
                          "scripts/unmurk/dfetap.py)")
    L += ctleout.front_lines(v, 0)
    L += [".option noopiter", ".control", "set numdgt=10", "op", "let vcm_ctle = (v(cp)+v(cn))/2",
          "print vcm_ctle", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def t_edge(half, k):
    """The source's rising edge (50 %) of a half's cycle k."""
    return T0 + (UI if half == "o" else 0.0) + k * PER


def pair_lines(j, code, x0, vcm, dac, err_taps=False):
    """Instance j: both halves and their taps at `code`, first levels x0 = {half: V}; returns
    (lines, .ic items).  Nets end in j: inputs in{h}p/in{h}n, clocks ck{h}, decisions q{h}p /
    q{h}n (h = e, o)."""
    g = ctleout.source_gain()
    b = code_bits(code)
    lines, ic = [f"* instance {j}: tap code {code}"], []
    for h in HALVES:
        p = f"{h}{j}"
        lines += [f"Vip{p} isp{p} cm dc {x0[h] * g / 2:.6g}", f"Vin{p} isn{p} cm dc {-x0[h] * g / 2:.6g}",
                  *ctleout.network_lines(p),
                  f"Cw_inp{p} inp{p} 0 {{cw_ctle_out}}", f"Cw_inn{p} inn{p} 0 {{cw_ctle_out}}",
                  f"Rck{p} cks{h} ckin{p} 50", f"Xckb{p} ckin{p} ck{p} vdd 0 clk_buf",
                  f"Cw_ckin{p} ckin{p} 0 {{cwire}}", f"Cw_ck{p} ck{p} 0 {{cw_ck_slicer}}",
                  f"Xs{p} inp{p} inn{p} r0p{j} r0n{j} ck{p} qp{p} qn{p} {trimlines.nets(f't{p}_')} "
                  f"dn{p} dp{p} vdds 0 strongarm",
                  *trimlines.tie_lines(f"t{p}_", 0)]
        other = "o" if h == "e" else "e"
        lines.append(f"Xt{p} dn{p} dp{p} qp{other}{j} qn{other}{j} ck{p} "
                     + " ".join(f"c{j}_{k}" for k in range(N_BITS)) + " vdds 0 dfe_tap")
        for q in ("qp", "qn"):
            lines += [f"Cl{q}{p} {q}{p} 0 1f",
                      f"Nl{q}{p}n l{q}{p} {q}{p} 0 0 nmos_lvt l=20n nfin=1",
                      f"Nl{q}{p}p l{q}{p} {q}{p} vdd vdd pmos_lvt l=20n nfin=1",
                      f"Cw_l{q}{p} l{q}{p} 0 {{cwire}}",
                      f"Cw_{q}{p} {q}{p} 0 {{cw_slicer_q}}", f"Cf_{q}{p} {q}{p} 0 {{cw_dfe_fb}}"]
        ic += [f"v({n})={val:.6f}" for n, val in ctleout.dc_nodes(p, vcm, x0[h]).items()]
    rp, rn, nv = dac
    lines += [f"Xdac{j} 0 0 0 0 0 0 0 inpe{j} inne{j} r0p{j} r0n{j} vdda 0 thr_dac",
              f"Cw_r0p{j} r0p{j} 0 {{cw_ref}}", f"Cw_r0n{j} r0n{j} 0 {{cw_ref}}"]
    ic += [f"v(r0p{j})={rp:.6f}", f"v(r0n{j})={rn:.6f}"] + [f"v(xdac{j}.{n})={val:.6f}" for n, val in nv.items()]
    lines += [f"Rcl{j}_{k} c{j}_{k} {'vdd' if b[k] else 0} {trimlines.R_LINE:g}" for k in range(N_BITS)]
    lines += [f"Cw_c{j}_{k} c{j}_{k} 0 {{cwire}}" for k in range(N_BITS)]
    if err_taps:
        # the error slicers' taps on data_o's decision, their tails on a clk_buf of their own
        lines += [f"Rcka{j} ckse ckina{j} 50", f"Xckba{j} ckina{j} cka{j} vdd 0 clk_buf",
                  f"Cw_ckina{j} ckina{j} 0 {{cwire}}", f"Cw_cka{j} cka{j} 0 {{cw_ck_slicer}}"]
        for s in ("a", "b"):
            lines.append(f"Xtr{s}{j} vdds vdds qpo{j} qno{j} cka{j} "
                         + " ".join(f"c{j}_{k}" for k in range(N_BITS)) + " vdds 0 dfe_tap")
    return lines, ic


def deck_head(cells, title):
    v = ng.corner_value("vdd")
    pulse = lambda t: f"PULSE(0 {v} {t - TR / 2:.5e} {TR:.5e} {TR:.5e} {PER / 2 - TR:.5e} {PER:.5e})"
    return [f"* dfe bench: {title}, corner {ng.corner_name()} (deck written by scripts/unmurk/dfetap.py)",
            ng.header_text(), cells,
            "* supplies: vdds the slicers and taps, vdda the thr_dacs, vdd the clock buffers and loads",
            "Vdd vdd 0 {vdd}", "Vdds vdds 0 {vdd}", "Vdda vdda 0 {vdd}",
            "* clocks: ck_i and ck_ib (one UI later), 15 ps 20-80 % edges, each slicer behind its own 50 ohm and clk_buf",
            f"Vcke ckse 0 {pulse(T0)}", f"Vcko ckso 0 {pulse(T0 + UI)}"]


def _ic_lines(ic):
    return [".ic " + " ".join(ic[i:i + 6]) for i in range(0, len(ic), 6)]


def bank_plan(measured, n_sar):
    """One bank instance's plan: for each cycle of each half, its role: ('warm',) in cycle 0 of
    the measured half, ('test', prev) after it, ('force', decision) for the other half whose
    decision toggles (1 in even cycles).  The measured half's previous decision is the other's
    last before its edge: for data_e the other's of the cycle before, for data_o the other's
    of the same cycle.  Returns ({half: [role a cycle]}, cycles): 1 + 2 n_sar cycles, so that
    each previous decision gets n_sar tests."""
    if measured not in HALVES:
        raise TapError(f"measured half {measured!r}, not one of {HALVES}")
    n = 1 + 2 * int(n_sar)
    forced = [1 - (k % 2) for k in range(n)]
    plan = {}
    other = "o" if measured == "e" else "e"
    plan[other] = [("force", forced[k]) for k in range(n)]
    prev = [None] + [forced[k - 1] if measured == "e" else forced[k] for k in range(1, n)]
    plan[measured] = [("warm",)] + [("test", prev[k]) for k in range(1, n)]
    return plan, n


def bank_control(insts, n_cyc, v):
    """The .control lines of a trip bank: insts = [(j, measured, {prev: (lo, hi)})]; every stop
    T_READ before a half's source edge reads that half's last decision (REC j half cycle level
    q), updates the bisection it tested and sets its next level."""
    g = ctleout.source_gain()
    plans = {}
    L = [f"let vh2 = {v / 2:.6f}", f"let gsrc = {g:.9f}"]
    for j, m, win in insts:
        plans[j] = bank_plan(m, (n_cyc - 1) // 2)[0]
        for b, (lo, hi) in win.items():
            L += [f"let lo{j}b{b} = {lo:.9g}", f"let hi{j}b{b} = {hi:.9g}"]
        for h in HALVES:
            L.append(f"let x{h}{j} = {_first(plans[j][h][0], win):.9g}")
    save = [f"qp{h}{j}" for j, _, _ in insts for h in HALVES]
    for i in range(0, len(save), 16):
        L.append("save " + " ".join(save[i:i + 16]))
    events = sorted(((t_edge(h, k) - T_READ, h, k) for k in range(n_cyc + 1) for h in HALVES))
    tstop = events[-1][0]
    L.append(f"stop when time > {events[0][0]:.6e}")
    L.append(f"tran {TMAX:.3e} {tstop:.6e} 0 {TMAX:.3e} uic")
    for idx, (_, h, k) in enumerate(events):
        L.append("let nn = length(time) - 1")
        for j, m, win in insts:
            role_prev = plans[j][h][k - 1] if k >= 1 else None
            if role_prev is not None:
                L += [f"let q = qp{h}{j}[nn]", f'echo "REC {j} {h} {k - 1} $&x{h}{j} $&q"']
                if role_prev[0] == "test":
                    b = role_prev[1]
                    L += [f"let d = q gt vh2", f"let hi{j}b{b} = d*x{h}{j} + (1-d)*hi{j}b{b}",
                          f"let lo{j}b{b} = (1-d)*x{h}{j} + d*lo{j}b{b}"]
            if k < n_cyc and k >= 1:
                role = plans[j][h][k]
                if role[0] == "test":
                    L.append(f"let x{h}{j} = (lo{j}b{role[1]} + hi{j}b{role[1]})/2")
                elif role[0] == "force":
                    L.append(f"let x{h}{j} = {FORCE_V if role[1] else -FORCE_V:.6g}")
                L += [f"let hx = gsrc*x{h}{j}/2", f"let mx = -gsrc*x{h}{j}/2",
                      f"alter vip{h}{j} dc = $&hx", f"alter vin{h}{j} dc = $&mx"]
        if idx == len(events) - 1:
            break
        L.append("delete all")
        if idx + 1 < len(events) - 1:
            L.append(f"stop when time > {events[idx + 1][0]:.6e}")
        L.append("resume")
    L += ["rusage all", f"echo {DONE}"]
    return L


def _first(role, win):
    if role[0] == "force":
        return FORCE_V if role[1] else -FORCE_V
    return 0.0          # the warm-up test: its decision is not judged


def bank_deck(cells, insts, vcm, dac, title, n_sar):
    """A trip bank: insts = [(j, code, measured half, {prev: (lo, hi)})], n_sar tests of each
    previous decision; returns (deck, cycles)."""
    v = ng.corner_value("vdd")
    L = deck_head(cells, title) + [f"Vcm cm 0 dc {vcm:.6f}"]
    ic = []
    for j, code, m, win in insts:
        plan, _ = bank_plan(m, 1)
        x0 = {h: _first(plan[h][0], win) for h in HALVES}
        lines, icj = pair_lines(j, code, x0, vcm, dac)
        L += lines
        ic += icj
    L += _ic_lines(ic)
    n_cyc = 1 + 2 * int(n_sar)
    L += [slicerbank.OPTIONS, ".control"] + bank_control([(j, m, w) for j, _, m, w in insts], n_cyc, v)
    L += [".endc", ".end", ""]
    return "\n".join(L), n_cyc


_REC = re.compile(r"^REC (\d+) ([eo]) (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_bank(log, insts, n_cyc, vdd):
    """{(j, prev): (trip, resolution)} of each instance's measured half, from the REC lines of a
    bank's log alone; the forced half's decisions checked against its plan (a forced decision
    that went the other way raises: the previous decision would not be the one assumed).
    A record missing, repeated or garbled raises TapError; a bisection not bracketed is left
    out (the caller measures it again)."""
    recs = {}
    for m in _REC.finditer(log):
        key = (int(m.group(1)), m.group(2), int(m.group(3)))
        if key in recs:
            raise TapError(f"record {key} twice")
        try:
            recs[key] = (float(m.group(4)), float(m.group(5)))
        except ValueError:
            raise TapError(f"a garbled record: {m.group(0)!r}") from None
    out = {}
    for j, code, meas, win in insts:
        plan, _ = bank_plan(meas, (n_cyc - 1) // 2)
        by = {0: ([], []), 1: ([], [])}
        for h in HALVES:
            for k in range(n_cyc):
                if (j, h, k) not in recs:
                    raise TapError(f"instance {j} (code {code}): no record of half {h}, cycle {k}")
                x, q = recs[(j, h, k)]
                if not (np.isfinite(x) and np.isfinite(q)):
                    raise TapError(f"instance {j}: a record that is not finite")
                d = q > vdd / 2
                role = plan[h][k]
                if role[0] == "force" and d != bool(role[1]):
                    raise TapError(f"instance {j} (code {code}): the forced half {h} decided {int(d)} "
                                   f"in cycle {k}, not {role[1]}")
                if role[0] == "test":
                    by[role[1]][0].append(x)
                    by[role[1]][1].append(d)
        for b in (0, 1):
            try:
                out[(j, b)] = trip_of(*by[b])
            except NotBracketed:
                pass
    return out


def run_bank(cells, insts, vcm, dac, folder, name, n_sar):
    deck, n_cyc = bank_deck(cells, insts, vcm, dac, name, n_sar)
    log = ng.run(deck, Path(folder) / name, name=name, done_marker=DONE)
    return read_bank(log, insts, n_cyc, ng.corner_value("vdd"))


def measure_trips(cells, vcm, dac, folder, log=print):
    """{half: ({code: trip1}, {code: trip0}, {code: worst resolution})}: the pilot, the main
    bank, and a wide retry of any bisection not bracketed."""
    trips = {h: ({}, {}, {}) for h in HALVES}

    def keep(insts, got):
        todo = []
        for j, code, m, win in insts:
            ok = all((j, b) in got for b in (0, 1))
            if not ok:
                todo.append((code, m))
                continue
            for b in (0, 1):
                t, r = got[(j, b)]
                (trips[m][0] if b else trips[m][1])[code] = t
                trips[m][2][code] = max(trips[m][2].get(code, 0.0), r)
        return todo

    wide = {1: PILOT_WINDOW_V, 0: (-PILOT_WINDOW_V[1], -PILOT_WINDOW_V[0])}
    pilot = [(j, c, m, wide) for j, (c, m) in enumerate((c, m) for c in PILOT_CODES for m in HALVES)]
    left = keep(pilot, run_bank(cells, pilot, vcm, dac, folder, "pilot", N_PILOT))
    if left:
        raise TapError(f"pilot: trip points not bracketed at (code, half) {left}")
    for m in HALVES:
        log(f"# pilot, half {m}: " + ", ".join(f"code {c} {trips[m][0][c] * 1e3:+.3f} / {trips[m][1][c] * 1e3:+.3f} mV"
                                           for c in PILOT_CODES))
    main = []
    for m in HALVES:
        for c in CODES:
            if c in PILOT_CODES:
                continue
            p1 = float(np.interp(c, PILOT_CODES, [trips[m][0][x] for x in PILOT_CODES]))
            p0 = float(np.interp(c, PILOT_CODES, [trips[m][1][x] for x in PILOT_CODES]))
            main.append((len(main), c, m, {1: (p1 - MAIN_HALF_V, p1 + MAIN_HALF_V),
                                            0: (p0 - MAIN_HALF_V, p0 + MAIN_HALF_V)}))
    left = keep(main, run_bank(cells, main, vcm, dac, folder, "main", N_MAIN))
    if left:
        log(f"# main bank: (code, half) {left} not bracketed about the prediction; again over the wide window")
        retry = [(j, c, m, wide) for j, (c, m) in enumerate(left)]
        left = keep(retry, run_bank(cells, retry, vcm, dac, folder, "retry", N_PILOT))
        if left:
            raise TapError(f"trip points not bracketed after the retry at (code, half) {left}")
    return trips


# ------------------------------------------------------------------ the loop run

def loop_levels(code, trips, n=LOOP_CYCLES, od=PREV_OVERDRIVE_V):
    """{half: [level a cycle]} of the loop run at `code`: both halves deciding 1 in even cycles and 0
    in odd ones (the bits 1 1 0 0 ...), every decision od from its own trip point at its own
    previous decision (data_e's previous is data_o's of the cycle before, the opposite bit;
    data_o's is data_e's of the same cycle, the same bit); cycle 0, whose previous decision is
    not known, at +-FORCE_V.  trips: {half: ({code: trip1}, {code: trip0}, ...)}."""
    out = {}
    for h in HALVES:
        t1, t0 = trips[h][0][code], trips[h][1][code]
        lv = []
        for k in range(n):
            bit = 1 - (k % 2)
            if k == 0:
                lv.append(FORCE_V if bit else -FORCE_V)
                continue
            prev = (1 - bit) if h == "e" else bit
            trip = t1 if prev else t0
            lv.append(trip + od if bit else trip - od)
        out[h] = lv
    return out


def _pwl(h, levels, cm, sign, g):
    pts = [(0.0, sign * g * levels[0] / 2)]
    for k in range(1, len(levels)):
        tc = t_edge(h, k - 1) + PER / 2          # the half's falling source edge: its slicer in reset
        pts += [(tc, pts[-1][1]), (tc + 5e-12, sign * g * levels[k] / 2)]
    return "PWL(" + " ".join(f"{a:.5e} {b:.6f}" for a, b in pts) + ")"


LOOP_TAPS = ("xte", "xto", "xtra")
LOOP_VECTORS = ("cke", "cko", "qpe", "qpo") + tuple(f"{t}.{g}" for t in LOOP_TAPS for g in GATES)


def loop_names(j):
    return [f"v({n}{j})" if "." not in n else f"v({n.split('.')[0]}{j}.{n.split('.')[1]})" for n in LOOP_VECTORS]


def loop_deck(cells, codes, trips, vcm, dac):
    """The loop run: one instance a code, both halves toggling (loop_levels), the error slicers'
    taps on data_o's decision; writes loop.txt (LOOP_VECTORS of each instance)."""
    g = ctleout.source_gain()
    L = deck_head(cells, "loop timing") + [f"Vcm cm 0 dc {vcm:.6f}"]
    ic = []
    for j, code in enumerate(codes):
        lv = loop_levels(code, trips)
        lines, icj = pair_lines(j, code, {h: lv[h][0] for h in HALVES}, vcm, dac, err_taps=True)
        for h in HALVES:       # the DC sources become PWL: each level held through its cycle's edge
            p = f"{h}{j}"
            lines = [ln if not ln.startswith((f"Vip{p} ", f"Vin{p} ")) else
                     (f"Vip{p} isp{p} cm {_pwl(h, lv[h], vcm, 1, g)}" if ln.startswith(f"Vip{p} ")
                      else f"Vin{p} isn{p} cm {_pwl(h, lv[h], vcm, -1, g)}") for ln in lines]
        L += lines
        ic += icj
    L += _ic_lines(ic)
    tstop = t_edge("o", LOOP_CYCLES - 1) + PER / 2
    names = [n for j in range(len(codes)) for n in loop_names(j)]
    L += [slicerbank.OPTIONS, ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=8",
          f"tran {LOOP_TMAX:.3e} {tstop:.6e} 0 {LOOP_TMAX:.3e} uic",
          "wrdata loop.txt " + " ".join(names), "rusage all", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def probe_deck(cells, code, samples):
    """The probe: dfe_tap_probe (probe_cell) at `code`, tail on (ck at vdd), drains at vdd, its
    pair's gates at each sample of GATES's levels in turn (an .op each): echoes "P i D", D the
    differential drain current (di_p's less di_n's)."""
    b = code_bits(code)
    L = [f"* dfe bench: the tap's probe at code {code}, corner {ng.corner_name()} (deck written by "
         "scripts/unmurk/dfetap.py)", ng.header_text(), cells, probe_cell(cells),
         "Vdd vdd 0 {vdd}", "Vdp dp 0 {vdd}", "Vdn dn 0 {vdd}", "Vck ck vdd 0",
         *[f"V{g} {g} 0 0" for g in GATES],
         *[f"Rcl{k} c{k} {'vdd' if b[k] else 0} {trimlines.R_LINE:g}" for k in range(N_BITS)],
         "Xp dn dp " + " ".join(GATES) + " ck " + " ".join(f"c{k}" for k in range(N_BITS)) + " vdd 0 dfe_tap_probe",
         ".control", "set numdgt=10"]
    last = None
    for i, lv in enumerate(samples):
        if len(lv) != len(GATES):
            raise TapError(f"probe sample {i}: {len(lv)} gate levels, {len(GATES)} expected")
        L += [f"alter v{g} dc = {x:.6f}" for j, (g, x) in enumerate(zip(GATES, lv))
              if last is None or abs(last[j] - x) > 1e-7]
        L += ["op", "let dd = -i(vdp) + i(vdn)", f'echo "P {i} $&dd"', "destroy all"]
        last = lv
    L += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


_P = re.compile(r"^P (\d+) (\S+)\s*$", re.MULTILINE)


def read_probe(log, n):
    """The probe's n currents, in order; one missing, repeated or not a number raises TapError."""
    got = {}
    for m in _P.finditer(log):
        i = int(m.group(1))
        if i in got:
            raise TapError(f"probe sample {i} twice")
        try:
            got[i] = float(m.group(2))
        except ValueError:
            raise TapError(f"a garbled probe sample: {m.group(0)!r}") from None
    missing = [i for i in range(n) if i not in got]
    if missing or len(got) != n:
        raise TapError(f"probe: samples missing ({missing[:5]}) or extra")
    d = np.array([got[i] for i in range(n)])
    if not np.all(np.isfinite(d)):
        raise TapError("probe: a current that is not finite")
    return d


def loop_timing(cells, tables, trips, vcm, dac, folder, log=print):
    """The loop run and its probe: {case: (settle, slack)} for every tap, direction and cycle judged,
    and the error slicers' taps' slack against data_e's edge (phase code 0)."""
    folder = Path(folder)
    ng.run(loop_deck(cells, LOOP_CODES, trips, vcm, dac), folder / "loop", name="loop", done_marker=DONE)
    w = read_table(folder / "loop" / "loop.txt")
    t = w["time"]
    v = ng.corner_value("vdd")
    cases, err_cases = {}, {}
    for j, code in enumerate(LOOP_CODES):
        col = lambda n: w[n.lower()] if n.lower() in w else (_ for _ in ()).throw(TapError(f"loop.txt: no {n}"))
        edges = {h: crossings(t, col(f"v(ck{h}{j})"), v / 2, "r") for h in HALVES}
        # the decisions as planned: q_p read just before each half's next source edge
        for h in HALVES:
            q = col(f"v(qp{h}{j})")
            for k in range(1, LOOP_CYCLES - 1):
                got = float(np.interp(t_edge(h, k + 1) - T_READ, t, q)) > v / 2
                if got != bool(1 - (k % 2)):
                    raise TapError(f"loop run, code {code}: half {h} decided {int(got)} in cycle {k}, "
                                   f"not {1 - (k % 2)} ({PREV_OVERDRIVE_V * 1e3:g} mV from its trip point)")
        taps = (("o", "xto", "e", "o"), ("e", "xte", "o", "e"), ("a", "xtra", "o", "e"))
        jobs = []
        for tap_half, tap, src, nxt in taps:
            g = np.array([col(f"v({tap}{j}.{n})") for n in GATES])
            for k in range(LOOP_SKIP, LOOP_CYCLES - 2):
                tp = next_edge(edges[src], t_edge(src, k))
                tn = next_edge(edges[nxt], tp)
                ts = np.arange(tp, min(tp + PER, t[-1]), PROBE_DT)
                jobs.append((tap_half, tap, k, tp, tn, ts, np.array([np.interp(ts, t, x) for x in g]).T))
        # the gates at their rails: the previous decision 1 (gp high) and 0 (gn high)
        samples = [(v, 0.0), (0.0, v)]
        for job in jobs:
            samples += [tuple(r) for r in job[6]]
        plog = ng.run(probe_deck(cells, code, samples), folder / f"probe_{code}", name="probe", done_marker=DONE)
        d = read_probe(plog, len(samples))
        d_up, d_dn = d[0], d[1]
        if not (d_up > 0 > d_dn):
            raise TapError(f"probe, code {code}: the pair's current does not follow its gates "
                           f"({d_up:.3g} A with gp high, {d_dn:.3g} A with gn high)")
        pos = 2
        for tap_half, tap, k, tp, tn, ts, gl in jobs:
            dd = d[pos:pos + len(ts)]
            pos += len(ts)
            prev = 1 if gl[-1, 0] > gl[-1, 1] else 0
            fin = d_up if prev else d_dn
            h_tab = tables["o" if tap_half == "o" else "e"] if tap_half != "a" else tables["e"]
            step = (h_tab[-1] - h_tab[0]) / (len(CODES) - 1)
            tol = SETTLE_FRACTION * step / abs(h_tab[code])
            ti = settle_instant(ts, dd / fin, 1.0, tol, tp)
            name = f"code {code}, {tap} (after a {prev}), cycle {k}"
            (err_cases if tap_half == "a" else cases)[name] = slack_of(tp, ti, tn)
    return cases, err_cases


# ------------------------------------------------------------------ the block record

def block_record(corner, folder, log=None):
    """The tap's block run at `corner` (the environment's: a different name raises TapError) in
    `folder`: {"dfe_tap_v": [32 floats, V, h(code) = half the trip difference with the previous
    decision 1 and 0, code 0 first, the mean of the two halves], "dfe_settle_s": the largest
    settle time (previous decision's clock edge to the tap settled within a tenth of a step),
    "dfe_slack_s": the smallest slack to the next slicer's clock edge}, and for the bench's
    print: "tables" {half: h}, "trips", "resolution_v", "figures", "cases", "err_cases",
    "vcm_v", "zout_misfit"."""
    log = log or (lambda s: None)
    if corner != ng.corner_name():
        raise TapError(f"block_record at corner {corner}, but the environment's is {ng.corner_name()}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = ng.cells_text(CELLS)
    for c in CELLS:
        if f".subckt {c}" not in cells.lower():
            raise TapError(f"the cells' netlist has no {c}")
    flog = ng.run(front_deck(cells), folder / "front", "front", done_marker=DONE)
    vcm = ng.measures(flog, ["vcm_ctle"])["vcm_ctle"]
    if not 0.3 < vcm < 0.7:
        raise TapError(f"the CTLE's output common mode {vcm:.4f} V is not plausible")
    zmis, _ = ctleout.check(cells, ng.corner_value("vdd"), folder / "zout", vcm)
    log(f"# the CTLE's output common mode {vcm:.4f} V; the slicers' network within {zmis * 100:.2f} % "
        "of its output impedance")
    levels, _ = slicerbank.dac_levels([0], cells, folder / "dac", vcm)
    dac = levels[0]
    trips = measure_trips(cells, vcm, dac, folder, log)
    tables = {h: tap_of(trips[h][0], trips[h][1]) for h in HALVES}
    figs = tap_figures(tables)
    cases, err_cases = loop_timing(cells, tables, trips, vcm, dac, folder, log)
    worst, settle, slack, settle_max = worst_slack(cases)
    return {"dfe_tap_v": [float(x) for x in figs["mean"]], "dfe_settle_s": float(settle_max),
            "dfe_slack_s": float(slack), "worst_case": worst, "tables": tables, "trips": trips,
            "resolution_v": max(max(trips[h][2].values()) for h in HALVES), "figures": figs,
            "cases": cases, "err_cases": err_cases, "vcm_v": vcm, "zout_misfit": zmis}
