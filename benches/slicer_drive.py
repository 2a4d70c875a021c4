#!/usr/bin/env python3
"""slicer_drive: an error slicer's threshold at its ends as each bench drives it, against the slice.

A strongarm's trip point depends on the impedance behind its inputs (the input pair's
charge kicked back while it evaluates) and on the other slicers that share the nodes.
This bench (by hand, not in sign-off: `make slicer-drive`) measures, at one corner, the
trip point of err_a at threshold code +63 and of err_b at -63 in four set-ups, so that
the network that the threshold bench, the slicer bank of the model's tables and the trim
characterisation put behind their slicers (scripts/unmurk/ctleout.py) is checked against
the slice itself:

  slice    the front end as circuits/rx_slice.sp builds it: the pads from two DC sources
           behind 50 ohm a side, pad_esd, rx_term, cal_sw in mission (cal = 0), bias_gen
           from 20 uA behind 1 Mohm, the CTLE at codes 0, 0, three thr_dacs (the data
           slicers' at zero, err_a's at +63 and err_b's at -63), four clk_bufs and four
           strongarms (trims zero), each q_p loaded by the deserialiser's two input
           inverters; the clocks are the lane's 6.25 GHz sources (15 ps 20-80 %, 50 ohm),
           ck_ea on ck_i's instants and ck_eb on ck_ib's (the mask's centre; --early-ps
           moves ck_ea before and ck_eb after them);
  network4 the same thr_dacs, clk_bufs, slicers and loads, the CTLE replaced by the network
           of scripts/unmurk/ctleout.py from two DC sources at the CTLE's output common mode;
  network1 the measured slicer alone on the network, with its own thr_dac (sensing its
           inputs) and clk_buf;
  ohm50    the measured slicer alone, its inputs on two 50 ohm DC sources.

Each run: one transient, a bisection on the DC sources inside it (N_SAR halvings of a
window of GAIN_LO..GAIN_HI times the thr_dac's output, each level held HOLD clock cycles
so that the CTLE's low-frequency path settles; the decision of the last cycle of a hold
counts), the level changed 115 ps after the measured slicer's clock edge (its reset
phase).  Each test is echoed with the level, the decision and the differential voltage
on the slicer's inputs at that instant (REC lines).  The trip point is the middle of the
highest level that decided 0 and the lowest that decided 1 (slicerbank.trip_from_record),
and it is given at the slicer's inputs: the input difference read at those two tests,
interpolated to the trip point (slice_trip).

Prints, for each set-up S and end E (p63, m63): trip_E_S_mv, and bracket_mv (the widest
bracket at the inputs), cost_cpu_s.  The transients use ngspice's default solver (KLU's
operating point of the slice met singular matrices) and a largest step of 1 ps.

Run:  UNMURK_CORNER=tt|ss|ff python3 benches/slicer_drive.py [--early-ps PS] [--setups S ...]
      (about 7 CPU minutes a corner, two ngspice processes)
Exits non-zero, naming what failed, when a run fails or stops short, a record is missing
or garbled, or a trip point is not bracketed.
"""
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)
from unmurk import ctle, ctleout, lanepick, slicerbank  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402
from unmurk import trimlines  # noqa: E402

CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
SETUPS = ("slice", "network4", "network1", "ohm50")
ENDS = {"p63": ("a", 63), "m63": ("b", -63)}
T_CK = 160e-12
D0 = 27.5e-12           # the clocks' delay: ck_i's source is at its low point at time 0
T_SET = 115e-12         # levels change this long after the measured slicer's source edge
N_SAR, HOLD = 10, 3
GAIN_LO, GAIN_HI = 0.9, 1.3
TMAX = 1e-12
DONE = "UNMURK_DRIVE_DONE"


class BenchError(RuntimeError):
    pass


def bits(code):
    m = abs(int(code))
    return [(m >> i) & 1 for i in range(6)], int(code < 0)


def deck(setup, end, vcm_out, dac_out, window, vdd, cells, early=0.0):
    """The deck of one run (see the module notes).  dac_out: the measured slicer's
    thr_dac output difference at its code (V); window: (lo, hi) of the sources'
    difference; vcm_out: the CTLE's output common mode (the network's sources); early
    (s): ck_ea that much before ck_i's instants and ck_eb that much after ck_ib's."""
    if setup not in SETUPS or end not in ENDS:
        raise BenchError(f"unknown set-up {setup!r} or end {end!r}")
    which, code = ENDS[end]
    lo, hi = window
    x0 = 0.5 * (lo + hi)
    L = [f"* slicer_drive: {setup}, err_{which} at code {code:+d}, corner {ng.corner_name()} "
         "(deck written by benches/slicer_drive.py)",
         ng.header_text(), cells, f".include {ROOT / 'circuits' / 'ctle.sp'}",
         f".include {ROOT / 'benches' / 'channels' / 'pad_esd.sp'}", "Vvdd vdd 0 {vdd}"]
    clocks = [lanepick.clock_source("ck_i", D0, vdd), lanepick.clock_source("ck_ib", D0 + T_CK / 2, vdd),
              lanepick.clock_source("ck_ea", D0 - early, vdd),
              lanepick.clock_source("ck_eb", D0 + T_CK / 2 + early, vdd)]
    th = {"a": 63, "b": -63}               # err_a at +63 and err_b at -63 in every run
    code_lines = []
    for s in ("a", "b"):
        b, sg = bits(th[s])
        code_lines += [f"Vth{s}{i} th{s}{i} 0 {vdd if x else 0}" for i, x in enumerate(b)]
        code_lines.append(f"Vsg{s} sg{s} 0 {vdd if sg else 0}")
    if setup == "slice":
        cm_src = vdd * 25.0 / 35.0
        L += [f"Iref vdd iref {lanepick.IREF_A}", "Riref vdd iref 1meg", "Ciref iref 0 20f",
              f"Vsp ssp 0 dc {cm_src + x0 / 2:.6f}", f"Vsn ssn 0 dc {cm_src - x0 / 2:.6f}",
              "Rsp ssp pad_p 50", "Rsn ssn pad_n 50", "Xpad pad_p pad_n 0 pad_esd",
              "Xterm pad_p pad_n vcm vdd 0 rx_term", "Xbias iref vbn vdd 0 bias_gen",
              "Vcal cal 0 0", "Xcal pad_p pad_n in_p in_n vcm cal vdd 0 cal_sw",
              "Xctle in_p in_n cp cn 0 0 0 0 0 0 0 vbn vdd 0 ctle"]
        wires = ["vcm", "in_p", "in_n", "vbn", "iref"]
    elif setup in ("network4", "network1"):
        g = ctleout.source_gain()
        L += [f"Vsp ispx 0 dc {vcm_out + g * x0 / 2:.6f}", f"Vsn isnx 0 dc {vcm_out - g * x0 / 2:.6f}",
              *ctleout.network_lines("x", inputs=("cp", "cn"))]
        cm_src, wires = vcm_out, []
    else:
        L += [f"Vsp ssp 0 dc {vcm_out + x0 / 2:.6f}", f"Vsn ssn 0 dc {vcm_out - x0 / 2:.6f}",
              "Rsp ssp cp 50", "Rsn ssn cn 50"]
        cm_src, wires = vcm_out, []
    L += clocks + code_lines
    slicers = {"de": ("r0", "ck_i"), "do": ("r0", "ck_ib"), "ea": ("ra", "ck_ea"), "eb": ("rb", "ck_eb")}
    if setup in ("slice", "network4"):
        keep, dacs = list(slicers), {"r0": "0 0 0 0 0 0 0", "ra": "tha0 tha1 tha2 tha3 tha4 tha5 sga",
                                     "rb": "thb0 thb1 thb2 thb3 thb4 thb5 sgb"}
    else:
        keep = ["e" + which]
        r = slicers[keep[0]][0]
        dacs = {r: "tha0 tha1 tha2 tha3 tha4 tha5 sga" if which == "a" else "thb0 thb1 thb2 thb3 thb4 thb5 sgb"}
    for r, bits_ in dacs.items():
        L.append(f"Xth{r} {bits_} cp cn {r}p {r}n vdd 0 thr_dac")
        wires += [f"{r}p", f"{r}n"]
    for s in keep:
        r, ck = slicers[s]
        L += [f"Xcb{s} {ck} ck{s} vdd 0 clk_buf",
              f"Xs{s} cp cn {r}p {r}n ck{s} q{s} qb{s} {trimlines.nets(f't{s}_')} dn{s} dp{s} vdd 0 strongarm",
              *trimlines.tie_lines(f"t{s}_", 0),
              f"N{s}1n {s}l1 q{s} 0 0 nmos_lvt l=20n nfin=1", f"N{s}1p {s}l1 q{s} vdd vdd pmos_lvt l=20n nfin=1",
              f"N{s}2n {s}l2 {s}l1 0 0 nmos_lvt l=20n nfin=1", f"N{s}2p {s}l2 {s}l1 vdd vdd pmos_lvt l=20n nfin=1"]
        wires += [f"ck{s}", f"q{s}", f"qb{s}", f"{s}l1"]
    wire = {"vcm": "cw_vcm_in", "in_p": "cw_ctle_in", "in_n": "cw_ctle_in", "vbn": "cw_vbn",
            "cp": "cw_ctle_out", "cn": "cw_ctle_out", **{f"{r}{q}": "cw_ref" for r in dacs for q in "pn"},
            **{f"ck{s}": "cw_ck_slicer" for s in keep}, **{f"q{s}": "cw_slicer_q" for s in keep},
            **{f"qb{s}": "cw_slicer_q" for s in keep}}
    L += [f"Cw_{n} {n} 0 {{{wire.get(n, 'cwire')}}}" for n in ["cp", "cn"] + wires]
    meas = "e" + which
    edge = D0 + lanepick.EDGE_0_100 / 2 + (-early if which == "a" else T_CK / 2 + early)

    def t_read(k):                     # the decision of source edge k + 1, read in its reset phase
        return edge + (k + 1) * T_CK + T_SET

    gs = ctleout.source_gain() if setup.startswith("network") else 1.0
    L += [".options noopiter", ".control", f"let lo = {lo:.9g}", f"let hi = {hi:.9g}", f"let x = {x0:.9g}",
          f"let vcm = {cm_src:.9g}", f"let vh2 = {vdd / 2:.6f}", f"let gs = {gs:.9f}",
          f"save v(q{meas}) v(cp) v(cn)", f"stop when time > {t_read(HOLD - 1):.6e}",
          f"tran {TMAX:.3e} {t_read(N_SAR * HOLD - 1) + 1e-12:.6e} 0 {TMAX:.3e}"]
    for k in range(N_SAR):
        L += ["let nn = length(time) - 1", f"let q = v(q{meas})[nn]", "let od = v(cp)[nn] - v(cn)[nn]",
              f'echo "REC {k} $&x $&q $&od"']
        if k == N_SAR - 1:
            break
        L += ["let d = q gt vh2", "let hi = d*x + (1-d)*hi", "let lo = (1-d)*x + d*lo", "let x = (lo+hi)/2",
              "let sp = vcm + gs*x/2", "let sn = vcm - gs*x/2", "alter vsp dc = $&sp", "alter vsn dc = $&sn",
              "delete all", f"stop when time > {t_read((k + 2) * HOLD - 1):.6e}", "resume"]
    L += ["rusage all", f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


_REC = re.compile(r"^REC (\d+) (\S+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_records(log, n):
    """(levels, q_p, input difference) of the n tests of a run's log, in order; a test
    missing, repeated or not a number raises BenchError."""
    got = {}
    for m in _REC.finditer(log):
        k = int(m.group(1))
        try:
            v = tuple(float(m.group(j)) for j in (2, 3, 4))
        except ValueError:
            raise BenchError(f"garbled record: {m.group(0)!r}") from None
        if not all(np.isfinite(v)):
            raise BenchError(f"record not finite: {m.group(0)!r}")
        if k in got:
            raise BenchError(f"test {k} recorded twice")
        got[k] = v
    missing = [k for k in range(n) if k not in got]
    if missing or len(got) != n:
        raise BenchError(f"tests {missing[:5]} not recorded ({len(got)} of {n})")
    a = np.array([got[k] for k in range(n)])
    return a[:, 0], a[:, 1], a[:, 2]


def slice_trip(levels, q, od, vdd):
    """(trip at the slicer's inputs, bracket there): the trip point of the record in the
    sources' levels (slicerbank.trip_from_record: every 0 below every 1), carried to the
    inputs by the differences read at the highest 0 and the lowest 1 (linear between
    them).  A record all one way or a 0 above a 1 raises BenchError."""
    d = slicerbank.decide(q, vdd)
    try:
        t, _ = slicerbank.trip_from_record(levels, d)
    except slicerbank.BankError as e:
        raise BenchError(str(e)) from None
    i0 = int(np.argmax(np.where(~d, levels, -np.inf)))
    i1 = int(np.argmin(np.where(d, levels, np.inf)))
    x0, x1, y0, y1 = levels[i0], levels[i1], od[i0], od[i1]
    return y0 + (y1 - y0) * (t - x0) / (x1 - x0), abs(y1 - y0)


def window(setup, dac_out, gain_pad):
    """The bisection window of the sources' difference: GAIN_LO..GAIN_HI times the DAC's
    output, at the inputs; over gain_pad (the inputs' difference a volt of the pad
    sources' difference) for the slice."""
    a, b = sorted((GAIN_LO * dac_out, GAIN_HI * dac_out))
    return (a / gain_pad, b / gain_pad) if setup == "slice" else (a, b)


def main():
    tools.need('slicer_drive', ['ngspice', 'openvaf'])
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--early-ps", type=float, default=0.0,
                    help="ck_ea this much before ck_i and ck_eb after ck_ib (ps; default 0, the mask's centre)")
    ap.add_argument("--setups", nargs="+", choices=SETUPS, default=list(SETUPS))
    args = ap.parse_args()
    early = args.early_ps * 1e-12
    if not 0 <= abs(early) < D0:
        raise BenchError(f"--early-ps must lie within +-{D0 * 1e12:.1f} ps")
    cost.track("slicer_drive")
    folder = ng.work_dir("slicer_drive")
    cells = ng.cells_text(CELLS)
    vdd = ng.corner_value("vdd")
    print(f"# corner {ng.corner_name()}", flush=True)
    op, res = ctle.sweep([(0, 0)], folder / "ctle", None, "ctle")
    vcm_out = float(op["out_cm"])
    # from the pad sources' difference to the CTLE's output at DC: rx_term's 50 ohm against
    # the sources' (a half) times the CTLE's DC gain at 1 MHz
    gain_pad = 0.5 * abs(res[(0, 0)]["h"][0])
    dac, _ = slicerbank.dac_levels([63, -63], ng.cells_text(["thr_dac"]), folder / "thr_dac", vcm_out)
    vd = {c: dac[c][0] - dac[c][1] for c in (63, -63)}
    print(f"# CTLE output common mode {vcm_out:.4f} V, pads to output {gain_pad:.4f} V/V at DC; thr_dac "
          f"{vd[63] * 1e3:.3f} / {vd[-63] * 1e3:.3f} mV at +63 / -63", flush=True)

    def one(job):
        setup, end = job
        code = ENDS[end][1]
        w = window(setup, vd[code], gain_pad)
        log = ng.run(deck(setup, end, vcm_out, vd[code], w, vdd, cells, early), folder / f"{setup}_{end}",
                     f"{setup}_{end}", done_marker=DONE)
        return job, slice_trip(*read_records(log, N_SAR), vdd)

    print(f"# the error clocks {args.early_ps:+.1f} ps away from the data clocks (ck_ea early, ck_eb late)",
          flush=True)
    jobs = [(s, e) for s in args.setups for e in ENDS]
    with ThreadPoolExecutor(max_workers=2) as ex:
        out = dict(ex.map(one, jobs))
    for s in args.setups:
        for e in ENDS:
            print(f"trip_{e}_{s}_mv = {out[(s, e)][0] * 1e3:.3f}")
    print(f"bracket_mv = {max(v[1] for v in out.values()) * 1e3:.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cost_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SpiceError, BenchError, slicerbank.BankError, OSError, ValueError) as e:
        print(f"slicer_drive: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
