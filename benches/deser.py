#!/usr/bin/env python3
"""Bench `deser`: slack of the deserialisers' crossing flip-flops over every phase the logic drives.

What it shows: the four deserialisers as rx_slice joins them (deser_1to4d, without
the early select, for data_e and data_o; deser_1to4 for err_a and err_b; one clk_div on a
clk_buf of ck_i makes ck2 and ck4 for all four; each slicer's clock through its
own clk_buf, loaded by a StrongARM clock-input capacitance and its deser's ck
pin), at the corner that signoff gives.  Bench clocks are rail to rail with
15 ps 20-80 % edges behind 50 ohm (smooth sources, as the lane's); each d comes
from a CMOS driver (two inverters) of a bench pattern behind 50 ohm, launched
20 or 60 ps after its own clock's rising edge at the deser's ck pin (the
StrongARM's clock-to-q range, deser_1to4 header); each error cell's `early` pin from a
100 ohm CMOS driver; each q loaded by an inverter (the next logic stage).

The first retiming flip-flops are the crossing pair fp0 and fp1 of each
deserialiser: the first flip-flops on ck2, the common clock into which every
slicer's decisions are taken (fa, fb, fc, and the error cells' fd and fe, run on
the slicer's own clock).  Their slack is measured in two steps from one transient:

1. the walks: every instance's clock walks slowly (err_b's with early = 1, the
   others on the b path) so that the data at fp0 and fp1 (m0, m1) crosses their
   sampling instant; then, the clocks held, every d walks across the instant of
   fa; the instants come from which value each capture took, read at the next
   capture edge (scripts/unmurk/deserslack.py);
2. the mission segments: err_a at the negative codes -1, -32 and -63 with
   early = 1, err_b at the codes +1, +32 and +63 with early = 0 (as the logic
   drives them, the interpolator code's sign on the early pin), data_e at 0 and
   data_o at +80 ps throughout (data_e is also code 0); each segment holds its
   phases for two ck2 periods after a 240 ps phase ramp.  Every data stream
   toggles at every bit, so that at each capture fp0 and fp1 see opposite
   polarities.  Every crossing's setup and hold separation (m0 or m1 to the
   falling ck2 pin edge, 50 % points, split at the sampling instant) is read at
   the segment's last capture edge.

The slack at the crossing is separation + earliest instant (setup) and
separation - latest instant (hold), and the slack is a line in the phase within
each sign of the code (the early pin folds the negative codes half a period
later), so the ends of each sign (-63, -1, 0, +1, +63) and the middle (+-32)
find the worst.  err_a and err_b are the same cell with the same load; which of
them carries a code does not change its slack.  data_e and data_o are the other
cell, whose matched delay (md0, md1) stands in the mux's place: their slack is
read at their own fp0 and fp1 as the error cells' is.  At each capture the four
instances' captured pairs must be equal (one bit sequence for all four: the
error decisions of the even bits, the odd bits 80 ps after them), else the
bench fails.

Each slicer clock's phase changes along linear ramps whose corners are rounded
over 15 ps (softplus terms, written so that ngspice's clamp of exp() at
exp(227.96) cannot bite: in the plain form every ramp stopped growing 3.4 ns
after its corner, and from 4.10 ns on every slicer clock drifted early at the
walk's rate, 8 to 14 ps about the last segment's capture: note "deser bench: the
slicer clocks drifted off their plan").  The plan (Plan.phase_at) holds the same
rounded ramps.  Before anything is read, every clock's rising and falling 50 %
points at its clk_buf input (clk_div's too), from the walk's start to the last
capture's read, are paired with the plan's instants, and the bench fails when
one differs by more than 1 ps (clock_dev_* lines: the worst over the run and
over the edges about each segment's capture).

It prints `name = number` lines: the clocks' deviations, the instants, the
per-path setup and hold slack of every instance at every segment (slack_fp0_a_m63_s2_hold_ps: fp0 of
err_a at code -63 in segment 2), the worst setup and hold with the path named
after the value, the crossing's worst (slack_crossing_min_ps), fa's worst
(slack_fa_min_ps), and slack_min_ps, the row's figure: the worst of the two, so
that the first flip-flop on the slicer's own clock and the crossing into ck2 are
both held to it; and its own CPU seconds (cpu_s).
About 175 to 300 CPU s a corner on a loaded machine (1.5 ps steps at tt and ff).  It exits non-zero, naming what failed,
when ngspice fails, a waveform is missing or garbled, a clock is off its plan,
the walk misses an instant, or a captured bit is wrong.

Run by signoff (`signoff sim signoff/unmurk.toml deser --corner tt`), or by hand
(`UNMURK_CORNER=tt python3 benches/deser.py`), in $SIGNOFF_DIR or build/deser/<corner>.
"""
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import deserslack as ds  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402
from unmurk import wave  # noqa: E402
from unmurk.lanepick import CLOCK_K  # noqa: E402

PER = 160e-12           # half-rate clock period
UI = 80e-12
CODE = UI / 64          # interpolator step, 1.25 ps
T0 = 300e-12            # ck_i's first rising 50 % point at its source
T_ON = 0.1e-9           # the bench clocks start (rising from low, smoothly)
T_RST = 0.5e-9          # rst_n released (source), between two rising edges of ck_i
CSA = 3e-15             # StrongARM clock-input load on each slicer clock (clk_buf header)
TAU = 15e-12            # time constant of a phase change at a bench clock source
EST_BUF = {"tt": 21e-12, "ss": 28e-12, "ff": 16e-12}   # clk_buf delay, for placing d only
EST_DRV = {"tt": 12e-12, "ss": 16e-12, "ff": 9e-12}    # bench driver delay, for placing d only
INST = ("e", "o", "a", "b")
# the cell of each instance, as rx_slice has them: the data slicers' deser_1to4d (no early
# select), the error slicers' deser_1to4; and the nets into each cell's crossing pair fp0, fp1
CELL = {"e": "deser_1to4d", "o": "deser_1to4d", "a": "deser_1to4", "b": "deser_1to4"}
XNET = {"deser_1to4": ("m0", "m1"), "deser_1to4d": ("m0", "m1")}
# the walk, in two parts.  First the crossing's: each instance's clock phase ramps by WALK_SPAN
# over WALK_CAPS ck2 periods so that the stream at fp0/fp1 crosses their sampling instant
# (expected near WALK_U after the falling ck2 pin edge), staggered by a quarter of a capture's
# step so that the four together step finely; b walks with early = 1 (half a period later on
# the bd path), a with early = 0, e on its b path at the walk's phase and o, whose cell has no
# early select, on its b path one period later (the same stream instants; each ends within
# about 20 ps of its first mission phase, o within 63 ps); every d FA_WALK[0] after its own
# clock's rising edge.  Then fa's: the clocks hold their phases while every d ramps over
# FA_WALK about its own clock's rising edge for FA_CAPS ck2 periods, staggered by a quarter of
# a step between the instances.  Apart, because the d walk makes fa take each bit one period
# earlier once it crosses fa's instant: the stream at fp0, fp1 then misses a transition, and the
# capture there is lost; with both walks in one and both instants at their walks' middles, that
# was the capture nearest the crossing's instant in every instance (with 6 captures the
# bracket read 25.1..37.3 ps at ff, signoff sim by hand on 0ec6049 with the data cells on
# deser_1to4d; the four on deser_1to4 had read 31.0..39.4 ps).  Each flip-flop sees one
# polarity through the crossing's walk (the streams toggle at every bit), so each instance
# steps each polarity by WALK_SPAN / WALK_CAPS a capture (6.7 ps); how finely the four
# interleave within that the cells' delays set (at ff their captures fell within 2.5 ps of
# one another, the bracket 27.5..35.0 ps: the same run)
WALK_CAPS = 12
WALK_SPAN = 80e-12
WALK_PHASE = {"tt": -60e-12, "ss": -55e-12, "ff": -59e-12}   # b-path phase whose stream meets WALK_U
WALK_U = {"tt": 38e-12, "ss": 53e-12, "ff": 34e-12}
WALK_EARLY = {"e": 0, "o": 0, "a": 0, "b": 1}
# the walk's phase offset of each instance beyond WALK_PHASE: half a period on the bd path
# (early = 1), a whole period for o
WALK_SHIFT = {"e": 0.0, "o": PER, "a": 0.0, "b": UI}
FA_WALK = (20e-12, -40e-12)                     # d transition less own ck edge, start and end
FA_CAPS = 6                                     # 12 own periods: 10 ps a polarity, 2.5 for the four
# the mission segments: (code of err_a, code of err_b), each held SEG_CAPS ck2 periods after a
# phase ramp of RAMP; the capture read is the segment's last
SEGMENTS = [(-1, 63), (-32, 32), (-63, 1)]
SEG_CAPS = 2
RAMP = 240e-12
DLY = (20e-12, 60e-12)  # d after its own clock's rising pin edge (StrongARM clock-to-q range)
# the transient's longest step: with 1.9 and 2.5 ps the run at ff stopped with 'timestep too
# small' at one instant whatever trtol, gmin, itl4 or rshunt (by hand), and at tt with 2.5 ps
# once kd4..kd6 were nfin=2 (under signoff); 1.5 and 1 ps ran through at ff, 1.5 ps at tt.  ss,
# the slowest corner, ran at 2.5 ps with the wire load nominal and doubled.  At tt the 50 %
# points of 2.5 ps steps moved by under 0.8 ps against 1 ps steps (by hand)
TMAX = {"tt": 1.5e-12, "ss": 2.5e-12, "ff": 1.5e-12}
# the most by which any clock's measured edge may differ from its plan (clock_check)
CLOCK_TOL = 1e-12


class BenchError(RuntimeError):
    pass


def cpu_children():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    s = resource.getrusage(resource.RUSAGE_SELF)
    return c.ru_utime + c.ru_stime + s.ru_utime + s.ru_stime


def smooth_step(t, tau):
    return f"0.5*(1+tanh(({t})/{tau:.3e}))"


def softplus(t, tau):
    """tau*ln(1+exp(t/tau)) written so that it cannot overflow: ngspice clamps a B source's
    exp() at exp(227.96), so the plain form stops growing 228 tau after its corner (3.4 ns at
    15 ps, within this deck) and every ramp's phase then drifts by its own rate."""
    x = f"(({t})/{tau:.3e})"
    return f"{tau:.3e}*(max({x},0)+ln(1+exp(-abs({x}))))"


def softplus_value(x):
    """ln(1+exp(x)) for a float x, without overflow (the plan's copy of softplus())."""
    return max(x, 0.0) + math.log1p(math.exp(-abs(x)))


class Plan:
    """The deck's time plan: the phase of every clock over time, the walk, the segments."""

    def __init__(self, corner):
        self.corner = corner
        # the walk starts, and every segment starts, about 480 ps before a falling ck2 edge
        # (ck2 falls 40..60 ps after a rising edge of ck_i at its source, every 320 ps from
        # the release of rst_n), so that a segment's capture sees two periods of its phase
        self.t_walk0 = 0.683e-9
        self.t_walk1 = self.t_walk0 + WALK_CAPS * 2 * PER
        # fa's walk, the clocks held at the crossing walk's last phases
        self.t_fa0 = self.t_walk1
        self.t_fa1 = self.t_fa0 + FA_CAPS * 2 * PER
        self.seg_t = [self.t_fa1 + j * SEG_CAPS * 2 * PER for j in range(len(SEGMENTS))]
        # the last capture's value is read at the next capture edge
        self.tstop = self.seg_t[-1] + (SEG_CAPS + 1) * 2 * PER + 50e-12
        self.walk = {}
        for n, i in enumerate(INST):
            c = WALK_PHASE[corner] + WALK_SHIFT[i]
            off = n / len(INST) * WALK_SPAN / WALK_CAPS
            self.walk[i] = (c - WALK_SPAN / 2 + off, c + WALK_SPAN / 2 + off)
        # ramps (start, end, change) of each clock's phase
        self.ramps = {}
        for i in INST:
            p0, p1 = self.walk[i]
            r = [(self.t_walk0, self.t_walk1, p1 - p0)]
            prev = p1
            for j, ts in enumerate(self.seg_t):
                ph = self.mission_phase(i, j)
                if ph != prev:
                    r.append((ts, ts + RAMP, ph - prev))
                prev = ph
            self.ramps[i] = r

    def mission_phase(self, i, j):
        if i == "e":
            return 0.0
        if i == "o":
            return UI
        ca, cb = SEGMENTS[j]
        return (ca if i == "a" else cb) * CODE

    def mission_early(self, i, j):
        """The early pin as the logic drives it: the sign of the code (the data cells have
        none: 0)."""
        if i in "eo":
            return 0
        ca, cb = SEGMENTS[j]
        return 1 if (ca if i == "a" else cb) < 0 else 0

    def phase_expr(self, i):
        """The phase of clock i (s) as an expression of time: linear ramps whose corners
        are rounded over TAU (no step, no breakpoint)."""
        e = f"{self.walk[i][0]:.5e}"
        for ta, tb, d in self.ramps[i]:
            r = d / (tb - ta)
            e += (f"+{r:.6e}*({softplus(f'time-{ta:.5e}', TAU)}"
                  f"-{softplus(f'time-{tb:.5e}', TAU)})")
        return e

    def phase_at(self, i, t):
        """The phase of clock i at time t, as phase_expr() writes it (the ramps' corners
        rounded over TAU); clk_div's clock ("dv") has none."""
        if i == "dv":
            return 0.0
        ph = self.walk[i][0]
        for ta, tb, d in self.ramps[i]:
            ph += d / (tb - ta) * TAU * (softplus_value((t - ta) / TAU)
                                         - softplus_value((t - tb) / TAU))
        return ph

    def planned_edges(self, i, fall=False):
        """The 50 % points of clock i at its source, rising (or falling: half a period
        later), up to tstop: the fixed points of t = T0 + phase(t) + k PER (+ PER/2)."""
        out = []
        k = 0
        off = T0 + (0.5 * PER if fall else 0.0)
        while True:
            t = off + k * PER
            for _ in range(12):
                t = off + self.phase_at(i, t) + k * PER
            if t > self.tstop:
                return np.array(out)
            out.append(t)
            k += 1

    def rising_edges(self, i):
        """Rising 50 % points of clock i at its source."""
        return self.planned_edges(i)

    def segment_of(self, t):
        """The segment index of time t (-1 before the first, in the walk)."""
        j = -1
        for n, ts in enumerate(self.seg_t):
            if t >= ts:
                j = n
        return j


def fa_u(plan, i, t):
    """Instance i's d transition less its own clock's rising edge at its edge at time t,
    before the segments: FA_WALK[0] until fa's walk, then a ramp to FA_WALK[1] at its end,
    timed on the edge less the instance's (held) phase, so that the four instances' edges
    of one index take the same u and polarity; plus n / 4 of a step of one polarity (two
    edges: the data toggle at every bit), n the instance's index, so that the four
    interleave.  (Timed on the edge alone, o's phase, 77 ps after err_b's, cancelled
    their stagger: signoff sim by hand at tt on 0ec6049 with the data cells on
    deser_1to4d.)"""
    step = 2 * (FA_WALK[1] - FA_WALK[0]) / (FA_CAPS * 2)
    x = t - plan.walk[i][1]
    f = min(1.0, max(0.0, (x - plan.t_fa0) / (plan.t_fa1 - plan.t_fa0)))
    return FA_WALK[0] + (FA_WALK[1] - FA_WALK[0]) * f + INST.index(i) / len(INST) * step


def bits_for(plan, i, edges):
    """The bit launched at each own rising edge, and its launch time after the edge (ps).
    0101.. for every instance throughout (so that fp0 and fp1 see opposite polarities
    at each capture, and the error and odd instances carry the bits of data_e's
    edges); before the segments the transition of bit k is placed at edge k+1 + u: u =
    FA_WALK[0] through the crossing's walk, ramping over FA_WALK in fa's, every u offset
    by a quarter of fa's step of one polarity per instance (fa_u); in the segments DLY
    after edge k (20 and 60 ps alternating in pairs)."""
    vals, launch = [], []
    for k, t in enumerate(edges):
        j = plan.segment_of(t)
        if j < 0:
            vals.append(k % 2)
            launch.append(PER + fa_u(plan, i, t))
        else:
            vals.append(k % 2)
            launch.append(DLY[(k // 2) % 2])
    return np.array(vals), np.array(launch)


def pwl(times, vals, vdd, edge=25e-12):
    pts = [(0.0, vals[0] * vdd)]
    for k in range(1, len(vals)):
        if vals[k] != vals[k - 1]:
            tm = times[k]
            if tm - edge / 2 <= pts[-1][0]:
                raise BenchError(f"pattern edges overlap at {tm:.4e} s")
            pts.append((tm - edge / 2, vals[k - 1] * vdd))
            pts.append((tm + edge / 2, vals[k] * vdd))
    return "PWL(" + " ".join(f"{t:.5e} {v:.4f}" for t, v in pts) + ")"


def deser_lines(plan, i, vdd):
    """Instance i's deserialiser (CELL[i]), and for the error cells the early pin's source:
    the walk's value, then each segment's (the code's sign), from a CMOS driver behind
    100 ohm.  The data cells have no early pin."""
    cell = CELL.get(i)
    if cell not in XNET:
        raise BenchError(f"instance {i}: no deserialiser cell named ({cell!r})")
    pins = f"d_{i} ck_{i} ck2 ck4"
    outs = f"q{i}0 q{i}1 q{i}2 q{i}3 vdd vss {cell}"
    if cell == "deser_1to4d":
        if WALK_EARLY[i] or any(plan.mission_early(i, j) for j in range(len(SEGMENTS))):
            raise BenchError(f"instance {i}: {cell} has no early select")
        return f"Xde_{i} {pins} {outs}"
    ev = [WALK_EARLY[i]] + [plan.mission_early(i, j) for j in range(len(SEGMENTS))]
    pts = [(0.0, ev[0] * vdd)]
    for n in range(1, len(ev)):
        if ev[n] != ev[n - 1]:
            t = plan.seg_t[n - 1]
            pts += [(t, ev[n - 1] * vdd), (t + 30e-12, ev[n] * vdd)]
    return "\n".join([
        f"Vearly_{i} early_s_{i} 0 PWL(" + " ".join(f"{t:.5e} {v}" for t, v in pts) + ")",
        f"Rearly_{i} early_s_{i} early_{i} 100",
        f"Xde_{i} {pins} early_{i} {outs}"])


def deck_text(plan, vdd, corner):
    L = [f"* deser bench, corner {corner} (deck written by benches/deser.py)", ng.header_text(),
         ng.cells_text(["clk_buf", "clk_div", "deser_1to4", "deser_1to4d"]),
         "* bench CMOS driver and the next logic stage's input",
         *ds.BENCH_INV,
         "Vdd vdd 0 {vdd}", "Vss vss 0 0",
         "* ck_i for clk_div (its own clk_buf, as in rx_slice), fixed phase"]
    k = CLOCK_K
    f = 1 / PER

    def clock(name, ph_expr):
        # held low until T_ON (a smooth step): every clock starts from the same low level, so
        # that the operating point does not depend on where each phase sits at time zero (at
        # ff the first time point failed to converge with the walk's phases otherwise)
        return (f"B{name} {name}_s 0 V={vdd}/2*(1+tanh({k}*sin(2*pi*{f:.7e}*(time-{T0:.5e}-({ph_expr}))))"
                f"/tanh({k}))*{smooth_step(f'time-{T_ON:.4e}', 10e-12)}\nR{name} {name}_s {name} 50")

    L.append(clock("ckin_dv", "0"))
    L.append("Xbuf_dv ckin_dv ckb_dv vdd vss clk_buf")
    L.append("Cw_ckb_dv ckb_dv vss {cw_ck_div}")
    L.append(f"Vrst rst_s 0 PWL(0 0 {T_RST:.4e} 0 {T_RST + 30e-12:.4e} {vdd})")
    L.append("Rrst rst_s rst_n 50")
    L.append("Xdiv ckb_dv rst_n ck2 ck4 vdd vss clk_div")
    L.append("Cw_ck2 ck2 vss {cw_ck2}")
    L.append("Cw_ck4 ck4 vss {cw_ck_word}")
    buf, drv = EST_BUF[corner], EST_DRV[corner]
    for i in INST:
        L.append(f"* instance {i}: its slicer clock, d and early")
        L.append(clock(f"ckin_{i}", plan.phase_expr(i)))
        L.append(f"Xbuf_{i} ckin_{i} ck_{i} vdd vss clk_buf")
        L.append(f"Csa_{i} ck_{i} vss {CSA:.3e}")
        L.append(f"Cw_ck_{i} ck_{i} vss {{cw_ck_slicer}}")
        edges = plan.rising_edges(i)
        vals, launch = bits_for(plan, i, edges)
        L.append(f"Vpat_{i} pat_s_{i} 0 {pwl(edges + buf + launch - drv, vals, vdd)}")
        L.append(f"Rpat_{i} pat_s_{i} pat_{i} 50")
        L.append(f"Xdrv1_{i} pat_{i} drv_{i} vdd vss bench_inv nn=2 np=2")
        L.append(f"Xdrv2_{i} drv_{i} d_{i} vdd vss bench_inv nn=2 np=2")
        L.append(f"Cw_drv_{i} drv_{i} vss {{cwire}}")
        L.append(f"Cw_d_{i} d_{i} vss {{cw_slicer_q}}")
        L.append(deser_lines(plan, i, vdd))
        for b in range(4):
            L.append(f"Xld_{i}{b} q{i}{b} ld_{i}{b} vdd vss bench_inv")
            L.append(f"Cw_q{i}{b} q{i}{b} vss {{cwire}}")
    vecs = ["v(ck2)"] + [f"v(ckin_{i})" for i in ("dv",) + INST]
    for i in INST:
        m0, m1 = XNET[CELL[i]]
        vecs += [f"v(ck_{i})", f"v(d_{i})", f"v(xde_{i}.a)", f"v(xde_{i}.{m0})", f"v(xde_{i}.{m1})",
                 f"v(xde_{i}.p0)", f"v(xde_{i}.p1)"]
    L += [f"* KLU, and steps of at most {TMAX[corner] * 1e12:.1f} ps (TMAX)",
          ".options klu", ".control", "set num_threads=1",
          f"tran 0.5p {plan.tstop:.5e} 0 {TMAX[corner] * 1e12:.1f}p",
          "set wr_singlescale", "set wr_vecnames",
          "wrdata waves.txt " + " ".join(vecs),
          "echo deser_bench_done", ".endc", ".end"]
    return "\n".join(L) + "\n", vecs


def clock_check(w, plan, vdd, c2f):
    """Every bench clock's 50 % crossings at its clk_buf input (behind the 50 ohm) against its
    planned instants, rising and falling, from the walk's start to the last capture's read:
    {clock: (planned, measured - planned)}, and the worst |deviation| over the edges about
    each segment's capture (from the capture edge before it to half a ck2 period after it:
    the edges that launch and retime the transitions either side of its instant) as
    {clock: s}."""
    t = w["time"]
    devs, at_cap = {}, {}
    caps = [c2f[(c2f > ts + SEG_CAPS * 2 * PER - 2 * PER) & (c2f <= ts + SEG_CAPS * 2 * PER)]
            for ts in plan.seg_t]
    for i in ("dv",) + INST:
        ps, ds_ = [], []
        for fall in (False, True):
            p, d = ds.clock_deviations(t, w[f"v(ckin_{i})"], vdd, plan.planned_edges(i, fall),
                                       "f" if fall else "r", plan.t_walk0, plan.tstop - PER,
                                       f"ckin_{i}")
            ps.append(p)
            ds_.append(d)
        p, d = np.concatenate(ps), np.concatenate(ds_)
        o = np.argsort(p)
        devs[i] = (p[o], d[o])
        m = np.zeros(len(p), dtype=bool)
        for x in caps:
            if len(x) != 1:
                raise BenchError(f"{len(x)} capture edges in a segment's last ck2 period")
            m |= (p > x[0] - 2 * PER) & (p <= x[0] + PER)
        if not m.any():
            raise BenchError(f"ckin_{i}: no edge in the segments' capture periods")
        at_cap[i] = float(np.abs(d[m]).max())
    return devs, at_cap


def analyse(w, plan, vdd):
    t = w["time"]
    corner = plan.corner
    c2f = ds.edges(t, w["v(ck2)"], vdd, "f", "ck2")
    # --- every clock on its plan first: a capture means its phase only if it is
    devs, at_cap = clock_check(w, plan, vdd, c2f)
    for i, (p, d) in devs.items():
        print(f"clock_dev_{i}_max_ps = {np.abs(d).max() * 1e12:.3f}")
        print(f"clock_dev_{i}_captures_max_ps = {at_cap[i] * 1e12:.3f}")
    bad = ds.off_plan(devs, CLOCK_TOL)
    if bad:
        n, x, d = bad[0]
        raise BenchError(f"clock {', '.join(b[0] for b in bad)} off its plan by more than "
                         f"{CLOCK_TOL * 1e12:.1f} ps (ckin_{n}: {d * 1e12:+.2f} ps at {x * 1e9:.4f} ns)")
    # --- the walk: the instant of the crossing flip-flops (fp0 and fp1 of every instance,
    # one cell on one ck2 net) and of fa (on the rising own clock)
    caps = []
    for i in INST:
        for ff, dat in zip(("p0", "p1"), XNET[CELL[i]]):
            caps += ds.captures(t, w["v(ck2)"], w[f"v(xde_{i}.{dat})"], w[f"v(xde_{i}.{ff})"],
                                vdd, "f", plan.t_walk0 + 2 * PER, plan.t_walk1, 70e-12,
                                pivot=WALK_U[corner])
    inst = {"crossing": ds.sampling_instant(caps, min_each=4)}
    caps = []
    for i in INST:
        caps += ds.captures(t, w[f"v(ck_{i})"], w[f"v(d_{i})"], w[f"v(xde_{i}.a)"], vdd, "r",
                            plan.t_fa0 + PER, plan.t_fa1, 60e-12)
    inst["fa"] = ds.sampling_instant(caps, min_each=4)
    x0, x1, _ = inst["crossing"]
    pivot = 0.5 * (x0 + x1)
    # --- the segments: one capture each, its last
    slacks, pairs = {}, {}
    for j, ts in enumerate(plan.seg_t):
        t_end = ts + SEG_CAPS * 2 * PER
        sel = c2f[(c2f > t_end - 2 * PER) & (c2f <= t_end)]
        if len(sel) != 1:
            raise BenchError(f"segment {j}: {len(sel)} capture edges in its last ck2 period")
        x = sel[0]
        if x - ts < RAMP + PER:
            raise BenchError(f"segment {j}: its capture {(x - ts) * 1e12:.0f} ps after the phase change")
        nxt = c2f[c2f > x]
        if len(nxt) == 0:
            raise BenchError(f"segment {j}: no capture edge after its last")
        for i in INST:
            code = round(plan.mission_phase(i, j) / CODE)
            tag = {"e": "e_0", "o": "o_80ps"}.get(i, f"{i}_{'m' if code < 0 else 'p'}{abs(code)}")
            for ff, dat in zip(("fp0", "fp1"), XNET[CELL[i]]):
                td = ds.edges(t, w[f"v(xde_{i}.{dat})"], vdd, "a", f"{i}.{dat}")
                _, su, ho = ds.separations(td, [x], x - 1e-12, x + 1e-12, pivot=pivot)
                s_su, s_ho = ds.slack(float(su[0]), float(ho[0]), x0, x1)
                slacks[f"{ff}_{tag}_s{j}_setup"] = s_su
                slacks[f"{ff}_{tag}_s{j}_hold"] = s_ho
            q = []
            for p in ("p0", "p1"):
                v = float(np.interp(nxt[0], t, w[f"v(xde_{i}.{p})"]))
                if 0.2 * vdd < v < 0.8 * vdd:
                    raise BenchError(f"segment {j}, {i}.{p} between levels at its read instant")
                q.append(int(v > vdd / 2))
            pairs[(j, i)] = tuple(q)
    errors = 0
    for j in range(len(plan.seg_t)):
        ref = pairs[(j, "e")]
        if ref[0] == ref[1]:
            errors += 1
            print(f"deser: segment {j}: data_e's pair {ref} does not alternate", file=sys.stderr)
        for i in "oab":
            if pairs[(j, i)] != ref:
                errors += 1
                print(f"deser: segment {j}: {i}'s pair {pairs[(j, i)]} is not data_e's {ref}",
                      file=sys.stderr)
    # fa: d to the rising own clock over the segments, every instance
    fa = {}
    y0, y1, _ = inst["fa"]
    for i in INST:
        ckr = ds.edges(t, w[f"v(ck_{i})"], vdd, "r", f"ck_{i}")
        td = ds.edges(t, w[f"v(d_{i})"], vdd, "a", f"d_{i}")
        _, su, ho = ds.separations(td, ckr, plan.seg_t[0] + RAMP + PER, plan.tstop - PER,
                                   pivot=0.5 * (y0 + y1))
        fa[f"fa_{i}_setup"], fa[f"fa_{i}_hold"] = ds.slack(float(su.min()), float(ho.min()), y0, y1)
    return inst, slacks, fa, errors


def main():
    tools.need('deser', ['ngspice'])
    cost.track("deser")
    cpu0 = cpu_children()
    corner = ng.corner_name()
    vdd = ng.corner_value("vdd")
    if corner not in WALK_PHASE:
        raise BenchError(f"no walk centre for corner {corner}")
    ng.yield_to_lane()
    folder = ng.work_dir("deser")
    plan = Plan(corner)
    deck, vecs = deck_text(plan, vdd, corner)
    ng.run(deck, folder, "deser", done_marker="deser_bench_done")
    table = wave.read_table(Path(folder) / "waves.txt", required=vecs)
    inst, slacks, fa, errors = analyse(table, plan, vdd)
    print(f"corner = {corner}")
    print(f"vdd = {vdd}")
    print(f"cwire_f = {ng.corner_value('cwire') * 1e15:.3f}")
    for nm, (x0, x1, r) in inst.items():
        print(f"instant_{nm}_earliest_ps = {x0 * 1e12:.2f}")
        print(f"instant_{nm}_latest_ps = {x1 * 1e12:.2f}")
        print(f"instant_{nm}_resolution_ps = {r * 1e12:.2f}")
    for k, v in slacks.items():
        print(f"slack_{k}_ps = {v * 1e12:.2f}")
    for k, v in fa.items():
        print(f"slack_{k}_ps = {v * 1e12:.2f}")
    name, val = ds.worst(slacks)
    su = ds.worst({k: v for k, v in slacks.items() if k.endswith("setup")})
    ho = ds.worst({k: v for k, v in slacks.items() if k.endswith("hold")})
    print(f"slack_setup_min_ps = {su[1] * 1e12:.2f}   # {su[0]}")
    print(f"slack_hold_min_ps = {ho[1] * 1e12:.2f}   # {ho[0]}")
    print(f"slack_crossing_min_ps = {val * 1e12:.2f}   # {name}")
    fname, fval = ds.worst(fa)
    print(f"slack_fa_min_ps = {fval * 1e12:.2f}   # {fname}")
    # The row's figure: the worst of the first flip-flop on the slicer's own clock (fa) and the
    # crossing's two (fp0, fp1), every path, every phase.
    aname, aval = ds.worst({**slacks, **fa})
    print(f"slack_min_ps = {aval * 1e12:.2f}   # {aname}")
    print(f"bit_errors = {errors}")
    print(f"cpu_s = {cpu_children() - cpu0:.1f}")
    if errors:
        print("deser: FAILED: captured bits differ between the instances", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SpiceError, ds.SlackError, BenchError, ValueError) as e:
        print(f"deser: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
