#!/usr/bin/env python3
"""slicer_char: characterisation of the strongarm slicer and its thr_dac.

Shows, at one corner (UNMURK_CORNER=tt|ss|ff, or $SIGNOFF_HEADER under signoff):
the input-referred trip point at trim and threshold code zero, the offset-trim
step and range, the threshold step and range (strongarm fed by thr_dac), the
clock-to-q of the set-reset latch output, the smallest input resolved within the
80 ps evaluation phase at 6.25 GHz, the slicer's supply current at 6.25 GHz, the
thr_dac current and output common mode, and the small-signal capacitance of
in_p and ck.

Run:  UNMURK_CORNER=ss python3 benches/slicer_char.py [--dir FOLDER] [--trim-only]
      [--no-trim] [--no-threshold] [--quick] [--caps-only]

Stimulus (transient decks): the 6.25 GHz clock comes from a 50 ohm source with
15 ps 20-80 % edges through a CMOS inverter pair in the deck (the slicer sees a
real CMOS edge); in_p/in_n come from 50 ohm sources (the trim and its hysteresis: behind
the CTLE's output network, below); each output carries 1 fF and
a 1-fin inverter (a flip-flop input).  A trip point is found by a staircase
search: each round holds one differential DC level per clock cycle (changed at
the falling clock edge, so it is held through the whole cycle around the rising
edge), reads each decision from q_p just before the next rising edge, and
narrows the window to the 0 -> 1 transition; the last round's level spacing is
printed as the resolution.  All runs start from `uic` (every node at zero but
the supplies, and every node of the thr_dac set to its DC operating point, which
a separate .op of the thr_dac gives: its outputs and, for a thr_dac that senses
the slicer's input common mode behind a large RC, its inner nodes), and the
first cycles are warm-up.

The offset trim is measured at every code -31..+31 (threshold code 0) as the
slice drives it: the inputs at the CTLE's own output common mode at the corner
(its operating point at codes 0, 0, scripts/unmurk/ctle.py), each from a source
behind the network that stands for one side of the CTLE's output
(scripts/unmurk/ctleout.py, checked against the CTLE's impedance in the same
run), by trip_multi: one transient a round holds one rising staircase a
trim code, the code changed with the input at a falling clock edge, each code
after WARMUP cycles below its window.  First the anchors (codes -31, -16, -8,
0, 8, 16, 31) in three rounds of 16 levels from +-0.25 V (1.33 mV), then every
code in one round of 13 levels over +-3 mV about its estimate, linear between
the anchors (0.5 mV levels; a window that misses is moved by its width less a
step, at most four times); the table goes to trim_table.txt in the run folder.
Printed: the range (the smaller end), the average, largest and smallest step
between neighbouring codes and where they start, the steps back, the coarsest
resolution and its ratio to the smallest step.  The hysteresis is the
difference of the trip points of a rising and a falling staircase (three rounds
of 16 levels) at codes 0 and +31.  Every search runs as two simulator processes
side by side (the lower and the upper codes); the CPU seconds of each part and
of the whole run are printed (about 1300 s for the trim sweep, 240 to 270 s for
the hysteresis at each corner; --trim-only runs these two alone).

Figures are printed as `name = number`; the script exits non-zero, naming the
failure, when a run fails, a decision is missing or a trip point falls outside
its search window (for the trim, after its window moves).
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import ctle, ctleout  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402
from unmurk import trimlines  # noqa: E402
from unmurk.wave import crossings  # noqa: E402

PER = 160e-12        # 6.25 GHz half-rate clock period
T0 = 400e-12         # first rising edge (50 %) of the bench clock source
TR = 25e-12          # 0-100 % edge of the source: 15 ps 20-80 %
VCM_MID = 0.525      # middle of the CTLE output common-mode range 0.45..0.60 V


class BenchError(RuntimeError):
    pass


def vdd():
    return ng.corner_value("vdd")


def bits_of(code, nbits):
    """Sign-magnitude code -> (magnitude bits LSB first, sign bit)."""
    m = abs(int(code))
    if m >= 2 ** nbits:
        raise BenchError(f"code {code} outside {nbits} magnitude bits")
    return [(m >> i) & 1 for i in range(nbits)], int(code < 0)


def dac_instance(name, nets):
    """An instance line of thr_dac with its ports taken by name from the cell's .subckt
    line: nets maps th0..th5, sg, ref_p, ref_n, vdd, vss and, where the cell senses the
    slicer's input common mode, sen_p and sen_n.  A port that nets does not give raises."""
    import re
    m = re.search(r"^\.subckt\s+thr_dac\s+([^\n]*)", ng.cells_text(["thr_dac"]), re.MULTILINE | re.IGNORECASE)
    if not m:
        raise BenchError("no .subckt thr_dac in the cells' netlist")
    ports = [p for p in m.group(1).split() if "=" not in p]
    missing = [p for p in ports if p not in nets]
    if missing:
        raise BenchError(f"thr_dac port(s) {missing} not connected by the bench")
    return f"{name} " + " ".join(nets[p] for p in ports) + " thr_dac"


_DAC_NODES = {}


def dac_nodes(thr_code, vcm=None):
    """Every node voltage inside thr_dac at its DC operating point (code, common mode), from
    the same .op as dac_op: {node: V}, empty when that .op fell back to a transient."""
    dac_op(thr_code, vcm)
    return _DAC_NODES.get((int(thr_code), VCM_MID if vcm is None else vcm), {})


def dac_op(thr_code, vcm=None):
    """DC operating point of thr_dac alone at a threshold code: (ref_p, ref_n, supply current);
    a thr_dac that senses the slicer's input common mode sees vcm (default VCM_MID) there.
    The .op also prints every node inside the cell (kept for dac_nodes)."""
    v = vdd()
    vcm = VCM_MID if vcm is None else vcm
    b, s = bits_of(thr_code, 6)
    nets = {f"th{i}": f"th{i}" for i in range(6)}
    nets.update(sg="sg", ref_p="ref_p", ref_n="ref_n", vdd="vdd", vss="0", sen_p="sen", sen_n="sen")
    deck = ng.header_text() + ng.cells_text(["thr_dac"]) + f"\nVdd vdd 0 {v}\nVsen sen 0 {vcm}\n"
    deck += "\n".join(f"Vth{i} th{i} 0 {x * v}" for i, x in enumerate(b))
    deck += f"\nVsg sg 0 {s * v}\n" + dac_instance("Xd", nets) + "\n"
    deck += ".control\nop\nprint v(ref_p) v(ref_n) i(Vdd)\nprint all\necho RUN_DONE\n.endc\n.end\n"
    try:
        log = ng.run(deck, FOLDER / "dac_op", "dac_op", done_marker="RUN_DONE")
        r = ng.measures(log, ["v(ref_p)", "v(ref_n)", "i(vdd)"])
        import re
        nodes = {m.group(1): float(m.group(2))
                 for m in re.finditer(r"^\s*xd\.([A-Za-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)}
        _DAC_NODES[(int(thr_code), vcm)] = nodes
        return r["v(ref_p)"], r["v(ref_n)"], -r["i(vdd)"]
    except ng.SpiceError as e:
        # the .op of the NAND decoder can stall: settle the DAC in a `uic` transient instead
        # (100 ns, about 16 output time constants) and read its end values
        print(f"# thr_dac .op at code {thr_code} failed ({e}); settling it in a transient", flush=True)
        deck = deck.replace(".control\nop\nprint v(ref_p) v(ref_n) i(Vdd)\nprint all\n",
                            ".control\ntran 10p 100n 0 20p uic\nmeas tran vp find v(ref_p) at=100n\n"
                            "meas tran vn find v(ref_n) at=100n\nmeas tran idd avg i(Vdd) from=90n to=100n\n")
        log = ng.run(deck, FOLDER / "dac_op", "dac_tran", done_marker="RUN_DONE")
        r = ng.measures(log, ["vp", "vn", "idd"])
        return r["vp"], r["vn"], -r["idd"]


def clk_buf_available():
    """True when the cells' netlist holds a clk_buf (circuits/clk_buf.sp outside signoff)."""
    try:
        return ".subckt clk_buf" in ng.cells_text(["clk_buf"]).lower()
    except OSError:
        return False


def trim_sources(trim, ncycles, v, t0=None):
    """The sources of the strongarm's 10 trim lines (scripts/unmurk/trimlines.py), each
    behind the logic output's R_LINE: static levels for one code, or, for a list of one
    code a clock cycle, PWL levels that change with the input at each falling clock edge
    (5 ps ramps), so that the lines settle while ck is low.  t0: the first rising clock
    edge (default T0)."""
    t0 = T0 if t0 is None else t0
    if isinstance(trim, (int, np.integer)):
        return "\n".join(trimlines.source_lines("", int(trim), v))
    trim = [int(c) for c in trim]
    if len(trim) != ncycles:
        raise BenchError(f"{len(trim)} trim codes for {ncycles} clock cycles")
    levels = [trimlines.levels(c) for c in trim]
    lines = []
    for i, name in enumerate(trimlines.LINES):
        pts = [(0.0, levels[0][i] * v)]
        for k in range(1, ncycles):
            if levels[k][i] != levels[k - 1][i]:
                tc = t0 + PER / 2 + (k - 1) * PER
                pts += [(tc, levels[k - 1][i] * v), (tc + 5e-12, levels[k][i] * v)]
        lines += [f"Vtl_{name} {name}_s 0 PWL(" + " ".join(f"{a:.5e} {b:.4f}" for a, b in pts) + ")",
                  f"Rtl_{name} {name}_s {name} {trimlines.R_LINE:g}"]
    return "\n".join(lines)


def dac_ic_lines(thr_code, vcm):
    """.ic lines for every node inside the deck's thr_dac (Xdac) at its operating point, so
    that a cell with slow internal nodes (a sensed common mode behind a large RC) starts
    settled as its outputs do."""
    nodes = dac_nodes(thr_code, vcm)
    items = [f"v(xdac.{n})={v:.6f}" for n, v in sorted(nodes.items())]
    return "\n".join(".ic " + " ".join(items[j:j + 6]) for j in range(0, len(items), 6))


def tran_deck(vd_list, vcm, trim=0, thr_code=0, probe_dac=False, ckbuf=False, t0=None, drive="50"):
    """Transient deck: strongarm fed by thr_dac at thr_code; the differential input
    vd_list[k] is held through clock cycle k, and so is the trim code trim[k] when trim
    is a list (one code a cycle), else the one code `trim` throughout.  The clock reaches
    ck through the project's clk_buf when ckbuf is set, else through a CMOS inverter pair
    here.  t0: the clock source's first rising edge (default T0).  drive "50": in_p / in_n
    from two 50 ohm sources; "ctle": each from a source behind the network of one side of
    the CTLE's output (scripts/unmurk/ctleout.py), vd_list the inputs' levels at DC."""
    if drive not in ("50", "ctle"):
        raise BenchError(f"drive must be '50' or 'ctle', not {drive!r}")
    t0 = T0 if t0 is None else t0
    v = vdd()
    g = ctleout.source_gain() if drive == "ctle" else 1.0
    pts_p, pts_n = [(0.0, vcm + g * vd_list[0] / 2)], [(0.0, vcm - g * vd_list[0] / 2)]
    for k, vd in enumerate(vd_list[1:], start=1):
        tc = t0 + PER / 2 + (k - 1) * PER          # falling edge after rising edge k-1
        pts_p += [(tc, pts_p[-1][1]), (tc + 5e-12, vcm + g * vd / 2)]
        pts_n += [(tc, pts_n[-1][1]), (tc + 5e-12, vcm - g * vd / 2)]
    pwl = lambda pts: " ".join(f"{a:.5e} {b:.6f}" for a, b in pts)
    if drive == "ctle":
        inputs = "\n".join(
            ["* inputs: each from a source behind the network of one side of the CTLE's output",
             f"Vip isp 0 PWL({pwl(pts_p)})", f"Vin isn 0 PWL({pwl(pts_n)})",
             *ctleout.network_lines("", inputs=("in_p", "in_n")),
             ".ic " + " ".join(f"v({a})={b:.6f}" for a, b in
                               ctleout.dc_nodes("", vcm, vd_list[0], inputs=("in_p", "in_n")).items())])
    else:
        inputs = "\n".join(["* inputs through 50 ohm", f"Vip ips 0 PWL({pwl(pts_p)})", "Rip ips in_p 50",
                            f"Vin ins 0 PWL({pwl(pts_n)})", "Rin ins in_n 50"])
    trim_src = trim_sources(trim, len(vd_list), v, t0)
    hb, hs = bits_of(thr_code, 6)
    rp, rn, _ = dac_op(thr_code, vcm)
    tstop = t0 + len(vd_list) * PER
    dnets = {f"th{i}": f"th{i}" for i in range(6)}
    dnets.update(sg="sg", ref_p="ref_p", ref_n="ref_n", vdd="vdda", vss="0", sen_p="in_p", sen_n="in_n")
    cells = ["strongarm", "thr_dac"] + (["clk_buf"] if ckbuf else [])
    if ckbuf:
        buf = "Xckb ck_in ck vdd 0 clk_buf\n"
    else:
        buf = ("Nb1n ckb ck_in 0 0 nmos_lvt l=20n nfin=3\nNb1p ckb ck_in vdd vdd pmos_lvt l=20n nfin=4\n"
               "Nb2n ck ckb 0 0 nmos_lvt l=20n nfin=8\nNb2p ck ckb vdd vdd pmos_lvt l=20n nfin=10\n"
               "Cwb ckb 0 {cwire}\n")
    d = ng.header_text() + ng.cells_text(cells) + f"""
* supplies: vdds the slicer, vdda the thr_dac, vdd the bench clock buffer and loads
Vdd vdd 0 {v}
Vdds vdds 0 {v}
Vdda vdda 0 {v}
* clock: 50 ohm source, 15 ps 20-80 % edges, then a CMOS buffer
Vck cks 0 PULSE(0 {v} {t0 - TR / 2:.5e} {TR:.5e} {TR:.5e} {PER / 2 - TR:.5e} {PER:.5e})
Rck cks ck_in 50
{buf}Cwc ck 0 {{cw_ck_slicer}}
{inputs}
* codes (static CMOS levels)
""" + trim_src + "\n" \
        + "\n".join(f"Vth{i} th{i} 0 {x * v}" for i, x in enumerate(hb)) + f"""
Vsg sg 0 {hs * v}
{dac_instance("Xdac", dnets)}
.ic v(ref_p)={rp:.6f} v(ref_n)={rn:.6f}
{dac_ic_lines(thr_code, vcm)}
Xsa in_p in_n ref_p ref_n ck q_p q_n {trimlines.nets('')} di_n di_p vdds 0 strongarm
* output loads: 1 fF and a 1-fin inverter each (a flip-flop input)
Clp q_p 0 1f
Cln q_n 0 1f
Nlpn lp q_p 0 0 nmos_lvt l=20n nfin=1
Nlpp lp q_p vdd vdd pmos_lvt l=20n nfin=1
Nlnn ln q_n 0 0 nmos_lvt l=20n nfin=1
Nlnp ln q_n vdd vdd pmos_lvt l=20n nfin=1
Cwlp lp 0 {{cwire}}
Cwln ln 0 {{cwire}}
.control
tran 0.5p {tstop:.5e} 0 1p uic
wrdata wave.txt v(ck) v(q_p) v(q_n) i(Vdds) {'v(ref_p) v(ref_n)' if probe_dac else 'v(ck) v(ck)'}
echo RUN_DONE
.endc
.end
"""
    return d


def run_tran(vd_list, vcm, name, **kw):
    folder = FOLDER / name
    ng.run(tran_deck(vd_list, vcm, **kw), folder, name, done_marker="RUN_DONE")
    t, cols = ng.read_wrdata(folder / "wave.txt", 6)
    return t, cols


def decisions(t, ck, qp, n, t0=None):
    """Rising ck edges (at the slicer) and q_p read 15 ps before the next one; t0: the
    source's first rising edge (default T0)."""
    t0 = T0 if t0 is None else t0
    er = crossings(t, ck, vdd() / 2, "r")
    er = er[er > t0 - 60e-12]
    if len(er) < n:
        raise BenchError(f"{len(er)} clock edges found, {n} expected")
    er = er[:n]
    return er, np.interp(er + PER - 15e-12, t, qp) > vdd() / 2


def trip(name, vcm, lo, hi, nlev=32, rounds=2, **kw):
    """Input-referred trip point (V) by the staircase search; returns (trip, resolution)."""
    for r in range(rounds):
        levels = np.linspace(lo, hi, nlev)
        vals = [lo - 0.02] * 2 + list(levels)
        t, (ck, qp, qn, ii, _, _) = run_tran(vals, vcm, f"{name}_r{r}", **kw)
        _, d = decisions(t, ck, qp, len(vals))
        d = d[2:]
        if d[0] or not d[-1]:
            raise BenchError(f"{name}: trip point outside [{lo * 1e3:.1f}, {hi * 1e3:.1f}] mV "
                             f"(decisions {''.join(str(int(x)) for x in d)})")
        step = levels[1] - levels[0]
        tp = levels[0] + (int(np.sum(~d)) - 0.5) * step
        lo, hi = tp - 1.5 * step, tp + 1.5 * step
    return tp, step


WARMUP = 2            # cycles at the start of each code's staircase, below its window


def staircase_trip(d, levels):
    """Trip point of one rising staircase of decisions d at levels (equally spaced):
    the first level plus (number of zeros - 1/2) steps.  Returns (trip, where), where
    is 0 inside the window, -1 when the window lies wholly above the trip point (all
    ones) and +1 when wholly below it (all zeros).  Raises on a level count that does
    not match or fewer than two levels."""
    d = np.asarray(d, dtype=bool)
    levels = np.asarray(levels, dtype=float)
    if len(d) != len(levels) or len(levels) < 2:
        raise BenchError(f"{len(d)} decisions for {len(levels)} levels")
    step = levels[1] - levels[0]
    if not step > 0:
        raise BenchError("staircase levels must rise")
    if d[0]:
        return np.nan, -1
    if not d[-1]:
        return np.nan, +1
    return levels[0] + (int(np.sum(~d)) - 0.5) * step, 0


def trip_multi(name, vcm, windows, nlev=16, rounds=3, max_shifts=4, direction="up", **kw):
    """Trip points of several trim codes, one transient a round holding every code's
    staircase in turn: for each code WARMUP cycles below its window, then nlev levels
    rising through it, the code changed with the input at a falling clock edge.
    windows: {code: (lo, hi)} in V.  After each round a code's window narrows to
    +-1.5 level steps about its trip point; a code whose trip point lies outside its
    window has the window moved by its width less one step (the round not counted for
    it), at most max_shifts times, then the search fails.  Returns {code: (trip, step,
    nonmonotonic)}: the last round's level spacing is the resolution, and nonmonotonic
    counts the rounds whose staircase for that code was not a single 0 -> 1 change.
    direction "down": each staircase falls from its window's top, after WARMUP cycles
    above it (the trip point of a falling staircase, for the hysteresis)."""
    if direction not in ("up", "down"):
        raise BenchError(f"direction must be 'up' or 'down', not {direction!r}")
    state = {c: dict(lo=lo, hi=hi, done=0, shifts=0, tp=None, step=None, nonmono=0)
             for c, (lo, hi) in windows.items()}
    for it in range(rounds * (max_shifts + 1)):
        todo = [c for c in state if state[c]["done"] < rounds]
        if not todo:
            break
        vals, codes, spans = [], [], {}
        for c in todo:
            st = state[c]
            levels = np.linspace(st["lo"], st["hi"], nlev)
            start = len(vals)
            if direction == "up":
                vals += [st["lo"] - 0.02] * WARMUP + list(levels)
            else:
                vals += [st["hi"] + 0.02] * WARMUP + list(levels[::-1])
            codes += [c] * (WARMUP + nlev)
            spans[c] = (start + WARMUP, levels)
        t, (ck, qp, qn, ii, _, _) = run_tran(vals, vcm, f"{name}_i{it}", trim=codes, **kw)
        _, d = decisions(t, ck, qp, len(vals))
        for c in todo:
            st = state[c]
            i0, levels = spans[c]
            dc = d[i0:i0 + nlev] if direction == "up" else d[i0:i0 + nlev][::-1]
            tp, where = staircase_trip(dc, levels)
            step = levels[1] - levels[0]
            if where:
                st["shifts"] += 1
                if st["shifts"] > max_shifts:
                    raise BenchError(f"{name}: code {c}: trip point not found after {max_shifts} window moves "
                                     f"(last window [{st['lo'] * 1e3:.2f}, {st['hi'] * 1e3:.2f}] mV)")
                move = where * (st["hi"] - st["lo"] - step)
                st["lo"] += move
                st["hi"] += move
                continue
            if int(np.sum(dc[1:] != dc[:-1])) != 1:
                st["nonmono"] += 1
            st.update(tp=tp, step=step, done=st["done"] + 1,
                      lo=tp - 1.5 * step, hi=tp + 1.5 * step)
    left = [c for c in state if state[c]["done"] < rounds]
    if left:
        raise BenchError(f"{name}: codes {left} not searched to the end")
    return {c: (st["tp"], st["step"], st["nonmono"]) for c, st in state.items()}


TRIM_CODES = list(range(-31, 32))
TRIM_ANCHORS = (-31, -16, -8, 0, 8, 16, 31)
TRIM_ANCHOR_NLEV, TRIM_ANCHOR_ROUNDS = 16, 3     # +-0.25 V: 33.3, 6.7, then 1.33 mV levels
TRIM_HALF_V, TRIM_NLEV = 0.003, 13               # every code: +-3 mV about its estimate, 0.5 mV levels


def _two_halves(name, vcm, windows, **kw):
    """trip_multi over windows split in two halves (the lower codes, the rest), run as two
    simulator processes side by side."""
    from concurrent.futures import ThreadPoolExecutor
    codes = sorted(windows)
    half = len(codes) // 2
    lower = {c: windows[c] for c in codes[:half]}
    upper = {c: windows[c] for c in codes[half:]}
    parts = [(f"{name}_{tag}", part) for tag, part in (("lo", lower), ("hi", upper)) if part]
    with ThreadPoolExecutor(max_workers=2) as ex:
        futs = [ex.submit(trip_multi, n, vcm, part, **kw) for n, part in parts]
        out = {}
        for f in futs:
            out.update(f.result())
    return out


def trim_estimates(anchors):
    """Estimated trip point of every code -31..31, linear between the anchors' trip
    points ({code: trip}); the anchors must include -31 and 31."""
    kc = sorted(anchors)
    if kc[0] != -31 or kc[-1] != 31:
        raise BenchError(f"trim anchors must reach -31 and 31: {kc}")
    ky = [anchors[c] for c in kc]
    return {c: float(np.interp(c, kc, ky)) for c in TRIM_CODES}


def trim_figures(trips):
    """Figures of a whole trim table {code: (trip, resolution)} over -31..31: range (the
    smaller end), average, largest and smallest step between neighbouring codes (and
    where), steps back (negative steps) and the coarsest resolution."""
    missing = [c for c in TRIM_CODES if c not in trips]
    if missing:
        raise BenchError(f"trim table lacks codes {missing[:5]}")
    tp = np.array([trips[c][0] for c in TRIM_CODES], dtype=float)
    res = np.array([trips[c][1] for c in TRIM_CODES], dtype=float)
    if not np.all(np.isfinite(tp)) or not np.all(res > 0):
        raise BenchError("trim table holds a trip point or resolution that is not a number")
    steps = np.diff(tp)
    imax, imin = int(np.argmax(steps)), int(np.argmin(steps))
    return dict(range=min(tp[-1], -tp[0]), p31=tp[-1], m31=tp[0],
                avg=(tp[-1] - tp[0]) / 62, max=steps[imax], max_at=TRIM_CODES[imax],
                min=steps[imin], min_at=TRIM_CODES[imin],
                back=int(np.sum(steps < 0)), res=float(res.max()))


def trim_sweep(vcm, **kw):
    """Trip point of every trim code -31..31 (threshold code 0): the anchors first (two
    rounds from +-0.2 V), then every code in a window of +-TRIM_HALF_V about its estimate
    at TRIM_NLEV levels (one round; a window that misses is moved).  Returns
    {code: (trip, resolution)} and the number of staircases that were not a single
    0 -> 1 change."""
    wide = {c: (-0.25, 0.25) for c in TRIM_ANCHORS}
    a = _two_halves("trim_anchor", vcm, wide, nlev=TRIM_ANCHOR_NLEV, rounds=TRIM_ANCHOR_ROUNDS, **kw)
    est = trim_estimates({c: v[0] for c, v in a.items()})
    win = {c: (est[c] - TRIM_HALF_V, est[c] + TRIM_HALF_V) for c in TRIM_CODES}
    r = _two_halves("trim_all", vcm, win, nlev=TRIM_NLEV, rounds=1, **kw)
    nonmono = sum(v[2] for v in r.values()) + sum(v[2] for v in a.values())
    return {c: (v[0], v[1]) for c, v in r.items()}, nonmono


def alternating(name, vcm, amp, center, n=12, t0=None, **kw):
    """Alternate +amp/-amp around center for n cycles: decisions, clock-to-q, current
    (the first two cycles not judged); t0: the clock's first edge (default T0)."""
    vals = [center + amp * (1 if k % 2 == 0 else -1) for k in range(n)]
    t, (ck, qp, qn, ii, _, _) = run_tran(vals, vcm, name, t0=t0, **kw)
    er, d = decisions(t, ck, qp, n, t0)
    want = np.array([k % 2 == 0 for k in range(n)])
    ok = bool(np.all(d[2:] == want[2:]))
    # clock-to-q: from each rising ck edge to the q_p crossing that follows within one period
    qr = crossings(t, qp, vdd() / 2, "r")
    qf = crossings(t, qp, vdd() / 2, "f")
    tr, tf = [], []
    for k, e in enumerate(er[2:], start=2):
        a = qr[(qr > e) & (qr < e + PER)] if want[k] else qf[(qf > e) & (qf < e + PER)]
        if len(a):
            (tr if want[k] else tf).append(a[0] - e)
    # supply current over whole periods after the warm-up
    i0, i1 = er[2], er[-1]
    m = (t >= i0) & (t <= i1)
    iavg = -np.trapezoid(ii[m], t[m]) / (t[m][-1] - t[m][0])
    return ok, (max(tr) if tr else np.nan), (max(tf) if tf else np.nan), len(tr) + len(tf), iavg


SENSE_AMPLITUDES = (0.005, 0.002, 0.001, 0.0005)   # alternating inputs tried, largest first (V)


def min_input_resolved(prefix, vcm, center, n=12, t0=None, **kw):
    """The smallest amplitude of SENSE_AMPLITUDES that the slicer resolves: inputs
    alternating by +-amp about `center`, every decision right and the slowest
    clock-to-q inside the 80 ps high phase.  Returns (amplitude in V, that
    clock-to-q in s); stops at the first amplitude that fails.  The smallest
    one tried being resolved makes the figure an upper bound, which it says.  n, t0: each
    run's cycles and first clock edge (alternating); 8 clock-to-q figures or more a run
    are needed."""
    vmin = worst = None
    for amp in SENSE_AMPLITUDES:
        ok, tr, tf, nq, _ = alternating(f"{prefix}_{amp * 1e4:.0f}", vcm, amp, center, n=n, t0=t0, **kw)
        late = max(tr, tf) if nq >= 8 else np.inf
        print(f"# +-{amp * 1e3:.1f} mV about the trip point: correct={ok} tcq_max={late * 1e12:.1f} ps")
        if not (ok and late < PER / 2):
            break
        vmin, worst = amp, late
    if vmin is None:
        raise BenchError(f"+-{SENSE_AMPLITUDES[0] * 1e3:.0f} mV not resolved within the high phase")
    if vmin == SENSE_AMPLITUDES[-1]:
        print(f"# the smallest amplitude tried ({vmin * 1e3:.1f} mV) was resolved: the figure is an upper bound")
    return vmin, worst


def input_caps():
    """Capacitance of in_p and of ck, with ck held low and held high: a 10 mV step on
    the pin (ideal source, 10 ps ramp) in a `uic` transient, C = charge / 10 mV, the
    charge integrated over 150 ps after the step less the same span before it."""
    v = vdd()
    rp, rn, _ = dac_op(0)
    out = {}
    for pin in ("in_p", "ck"):
        for ckv in (0.0, v):
            base_in, base_ck = VCM_MID, ckv
            dv = 0.01 if (pin == "in_p" or ckv == 0.0) else -0.01
            step = lambda b: f"PWL(0 {b} 300p {b} 310p {b + dv})"
            d = ng.header_text() + ng.cells_text(["strongarm"]) + f"""
Vdd vdd 0 {v}
Vck ck 0 {step(base_ck) if pin == "ck" else base_ck}
Vip in_p 0 {step(base_in) if pin == "in_p" else base_in}
Vin in_n 0 {VCM_MID}
Vrp ref_p 0 {rp}
Vrn ref_n 0 {rn}
""" + trim_sources(0, 1, v) + f"""
Xsa in_p in_n ref_p ref_n ck q_p q_n {trimlines.nets('')} di_n di_p vdd 0 strongarm
.control
tran 0.2p 460p 0 0.5p uic
meas tran q_before integ i({'Vip' if pin == 'in_p' else 'Vck'}) from=140p to=290p
meas tran q_after integ i({'Vip' if pin == 'in_p' else 'Vck'}) from=295p to=445p
echo RUN_DONE
.endc
.end
"""
            name = f"c_{pin}_{int(ckv > 0)}"
            log = ng.run(d, FOLDER / "cin", name, done_marker="RUN_DONE")
            r = ng.measures(log, ["q_before", "q_after"])
            out[f"{pin}_ck{int(ckv > 0)}"] = -(r["q_after"] - r["q_before"]) / dv
    return out


def say(name, value, fmt="{:.3f}"):
    if value is None or not np.isfinite(value):
        raise BenchError(f"{name}: not measured")
    print(f"{name} = {fmt.format(value)}", flush=True)


def main():
    tools.need('slicer_char', ['ngspice'])
    global FOLDER
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/slicer_char/<corner>)")
    ap.add_argument("--quick", action="store_true", help="skip the common-mode ends of the threshold runs")
    ap.add_argument("--caps-only", action="store_true", help="measure the pin capacitances only")
    ap.add_argument("--no-trim", action="store_true", help="skip the trim and code-zero trip runs")
    ap.add_argument("--trim-only", action="store_true", help="the trim sweep and its hysteresis check only")
    ap.add_argument("--no-threshold", action="store_true", help="skip the threshold runs")
    a = ap.parse_args()
    FOLDER = Path(a.dir) if a.dir else ng.work_dir("slicer_char")
    FOLDER.mkdir(parents=True, exist_ok=True)
    print(f"# corner {ng.corner_name()}")
    say("vdd_v", vdd())
    if a.caps_only:
        report_caps()
        say("slicer_char_cpu_s", cpu_children(), "{:.0f}")
        return
    if a.trim_only:
        vcm = ctle_drive()
        report_trim(vcm)
        report_hysteresis(vcm)
        say("slicer_char_cpu_s", cpu_children(), "{:.0f}")
        return

    # thr_dac alone: output common mode and current
    rp0, rn0, idac = dac_op(0)
    rp63, rn63, _ = dac_op(63)
    say("dac_cm_code0_v", (rp0 + rn0) / 2, "{:.4f}")
    say("dac_diff_code0_mv", (rp0 - rn0) * 1e3, "{:.4f}")
    say("dac_cm_code63_v", (rp63 + rn63) / 2, "{:.4f}")
    say("dac_diff_code63_mv", (rp63 - rn63) * 1e3)
    say("dac_current_ua", idac * 1e6)

    # trip point at code zero, both ends of the input common mode
    for vcm in (() if a.no_trim else (0.45, 0.60)):
        tp, res = trip(f"trip0_{vcm}", vcm, -0.06, 0.06, nlev=24)
        say(f"trip0_cm{int(vcm * 1000)}_mv", tp * 1e3)
    if not a.no_trim:
        say("trip_resolution_mv", res * 1e3)

    # offset trim (threshold code 0), the CTLE's own common mode, the inputs behind its output
    # network: every code -31..31
    vcm_ctle = None
    if not a.no_trim:
        vcm_ctle = ctle_drive()
        report_trim(vcm_ctle)

    # threshold: thr_dac codes at the input common-mode ends
    for vcm in (() if a.no_threshold else (0.45, VCM_MID, 0.60) if not a.quick else (VCM_MID,)):
        th = {}
        for code in (63, -63, 1, 31, 32):
            lo, hi = (-0.4, 0.4) if abs(code) > 40 else (-0.05, 0.25) if code > 1 else (-0.03, 0.03)
            tp, res = trip(f"thr{code}_{vcm}", vcm, lo, hi, rounds=2 if abs(code) > 40 else 3, thr_code=code)
            th[code] = tp
        cm = int(vcm * 1000)
        say(f"thr_p63_cm{cm}_mv", th[63] * 1e3)
        say(f"thr_m63_cm{cm}_mv", th[-63] * 1e3)
        say(f"thr_range_cm{cm}_mv", min(th[63], -th[-63]) * 1e3)
        say(f"thr_step_avg_cm{cm}_mv", (th[63] - th[-63]) / 126 * 1e3)
        say(f"thr_step_code1_cm{cm}_mv", th[1] * 1e3)
        say(f"thr_step_msb_cm{cm}_mv", (th[32] - th[31]) * 1e3)

    # clock-to-q and current at 50 mV, then the smallest input resolved in the high phase
    center, _ = trip("trip0_mid", VCM_MID, -0.06, 0.06, nlev=24)
    ok, tr, tf, n, iavg = alternating("tcq50", VCM_MID, 0.05, center)
    if not ok or n < 8:
        raise BenchError("alternating +-50 mV input not resolved")
    say("tcq_rise_50mv_ps", tr * 1e12, "{:.1f}")
    say("tcq_fall_50mv_ps", tf * 1e12, "{:.1f}")
    say("supply_current_6g25_ua", iavg * 1e6, "{:.1f}")
    say("energy_per_decision_fj", iavg * vdd() * PER * 1e15, "{:.1f}")
    vmin, worst = min_input_resolved("tcq", VCM_MID, center)
    say("min_input_resolved_mv", vmin * 1e3, "{:.2f}")
    say("tcq_at_min_input_ps", worst * 1e12, "{:.1f}")

    report_caps()
    if not a.no_trim:
        report_hysteresis(vcm_ctle)
    say("slicer_char_cpu_s", cpu_children(), "{:.0f}")


def report_hysteresis(vcm):
    """Rising and falling staircases at trim codes 0 and +31, the inputs at common mode vcm
    behind the CTLE's output network: their difference is the hysteresis (the decision's
    dependence on the one before)."""
    c0 = cpu_children()
    win = {0: (-0.01, 0.01), 31: (0.05, 0.25)}
    up = _two_halves("hyst_up", vcm, win, nlev=16, rounds=3, drive="ctle")
    down = _two_halves("hyst_down", vcm, win, nlev=16, rounds=3, direction="down", drive="ctle")
    for c in (0, 31):
        tag = f"p{c}"
        say(f"trim_{tag}_rising_mv", up[c][0] * 1e3)
        say(f"trim_{tag}_falling_mv", down[c][0] * 1e3)
        say(f"hysteresis_trim_{tag}_mv", (up[c][0] - down[c][0]) * 1e3)
    say("hysteresis_resolution_mv", max(max(up[c][1], down[c][1]) for c in up) * 1e3)
    say("hysteresis_cpu_s", cpu_children() - c0, "{:.0f}")


def cpu_children():
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def ctle_drive():
    """The CTLE's output common mode at this corner (its operating point at codes 0, 0 with
    the slicers on it, scripts/unmurk/ctle.py) and the check of the slicers' network against
    its output impedance (scripts/unmurk/ctleout.py); prints both."""
    op, _ = ctle.sweep([(0, 0)], FOLDER / "ctle_op", None, "ctle_op")
    vcm = float(op["out_cm"])
    say("vcm_ctle_v", vcm, "{:.4f}")
    m, _ = ctleout.check(ng.cells_text(ctleout.CELLS), vdd(), FOLDER / "zout", vcm)
    say("zout_misfit_pct", m * 100, "{:.2f}")
    return vcm


def report_trim(vcm):
    """Every trim code's trip point, the inputs at common mode vcm behind the CTLE's output
    network."""
    c0 = cpu_children()
    trips, nonmono = trim_sweep(vcm, drive="ctle")
    with open(FOLDER / "trim_table.txt", "w") as f:
        f.write("# code trip_mv resolution_mv (slicer_char, corner %s, %.4f V common mode, inputs "
                "behind the CTLE's output network)\n" % (ng.corner_name(), vcm))
        for c in TRIM_CODES:
            f.write(f"{c:+d} {trips[c][0] * 1e3:.4f} {trips[c][1] * 1e3:.4f}\n")
    fg = trim_figures(trips)
    for c in (-31, -16, -1, 0, 1, 7, 8, 15, 16, 31):
        say(f"trim_{'m' if c < 0 else 'p'}{abs(c)}_mv", trips[c][0] * 1e3)
    say("trim_range_mv", fg["range"] * 1e3)
    say("trim_step_avg_mv", fg["avg"] * 1e3)
    say("trim_step_max_mv", fg["max"] * 1e3)
    say("trim_step_max_from_code", fg["max_at"], "{:d}")
    say("trim_step_min_mv", fg["min"] * 1e3)
    say("trim_step_min_from_code", fg["min_at"], "{:d}")
    say("trim_steps_back", fg["back"], "{:d}")
    say("trim_resolution_mv", fg["res"] * 1e3)
    if fg["min"] > 0:
        say("trim_resolution_over_min_step", fg["res"] / fg["min"])
    else:
        print("# a step back: the resolution over the smallest step is not defined", flush=True)
    say("trim_staircases_nonmonotonic", nonmono, "{:d}")
    say("trim_sweep_cpu_s", cpu_children() - c0, "{:.0f}")


def report_caps():
    caps = input_caps()
    say("cin_in_p_ck_low_ff", caps["in_p_ck0"] * 1e15)
    say("cin_in_p_ck_high_ff", caps["in_p_ck1"] * 1e15)
    say("cin_ck_low_ff", caps["ck_ck0"] * 1e15)
    say("cin_ck_high_ff", caps["ck_ck1"] * 1e15)


if __name__ == "__main__":
    try:
        main()
    except (ng.SpiceError, BenchError, OSError, ValueError) as e:
        print(f"slicer_char: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
