#!/usr/bin/env python3
"""Bench `mismatch`: the four slicers' offsets under threshold mismatch, before and after
the real offset_cal trims them from the transistors, at one corner.

Run by signoff (`signoff sim signoff/unmurk.toml mismatch --corner tt`), with the corner
header in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST, or by hand
(`UNMURK_CORNER=tt python3 benches/mismatch.py`).  The reference thesis ("Eye opening
monitor for optimized self-adaptation of low-power equalizers in multi-gigabit serial
links", section 4.2.3) measures its latch's offset by a feedback loop on the decisions
and cancels it by a toggling search; here the offset is found by a search on the pad
source and cancelled by the logic's own bisection (rtl/offset_cal.sv).

Draws.  NDRAW draws, the same at every corner (scripts/unmurk/offset.py: numpy's
default_rng, seed DRAW_SEED, standard normals scaled by the corner's vt_sigma in volts,
from $SIGNOFF_VT_SIGMA or the corner's parameters); each gives BSIM-CMG delvtrand to every
input device of the four slicers (four each: input and threshold pairs) and of the two
CTLE stages (pairs A and B of each: eight), 24 devices.

Deck.  4 x NDRAW independent copies of the slice's front end, one for each (draw,
slicer), sharing only the supply and the bench clock source, in NSESSION decks of whole
draws that run side by side (each ngspice process costs less a copy than one process
with every copy: 3.0, 3.8 and about 6 ms a copy a Newton iteration with 8, 40 and 80
copies at tt, runs by hand on a loaded machine).  Each copy: a DC bench
source behind 50 ohm per side at the pads' common mode (rx_term's 0.714 x vdd), the
pads' 150 fF (pad_esd), rx_term, cal_sw, bias_gen from its own 20 uA reference, the CTLE
at boost 0, peak width 0 (the codes the logic drives while it calibrates) with the
draw's eight offsets, the slicer's thr_dac at code zero, the strongarm with the draw's
four offsets and its own trim lines, its clock through its own clk_buf.  Each slicer
output drives the input stage of deser_1to4 (its two input inverters, with their wire:
the slicer's whole load, since nothing else of the cell reaches q_p; the cell's 198
devices, four times per draw, would have doubled the deck), and each clk_buf drives,
besides the slicer, the input inverter of the deserialiser's clock.  One copy per
slicer rather than four slicers on one CTLE: each copy's pad source then searches its
own slicer's trip point and every search runs in the same transients.  Left out by
that: the other three slicers' kickback on the CTLE output (at their own clock phases,
in the lane), not measured here.

Measurement.  Each step is one transient of the whole deck from its DC operating point:
the bench clock starts low (every slicer in reset) before its first rising edge, and the
one evaluation that follows is the decision, q_p read T_READ (80 ps, the end of the
evaluation phase) after the clock edge at the slicer's pin; the differential CTLE output
is read T_OUT before that edge.  A decision from a DC operating point is a decision after
the inputs have settled for good; a second evaluation a cycle later gave the same trip
points within 0.1 mV (by hand, one draw at tt: four slicers, step limits 2 and 1 ps).  The
step limit is T_STEP_MAX (3 ps: 4 ps moved no trip point by more than the resolution at
tt but stopped with 'timestep too small' at ff); a transient that fails is run again,
whole, at T_STEP_RETRY, and counted (notes: mismatch bench: singular matrix at the
strongarm's trim varactors).  ngspice runs in pipe mode for the whole bench: the bench
alters the pad sources, the cal lines and the trim lines between steps
(scripts/unmurk/ngspice.py's failure rules apply to every command's output; one process
for each deck, the decks' steps side by side).  Each
step's operating point is found by ngspice's gmin stepping (about 95 Newton iterations;
nodesets from a first operating point cut that to 4 but made each operating point's
set-up grow faster than the deck: 54 CPU s for 40 copies).
  1. before trim (cal = 0, trims 0): search_trips on the pad source's differential
     (start 0, first step FIRST_STEP_BEFORE, limit LIMIT, resolution RESOLUTION) for every
     copy; offset = CTLE output at the trip point less the CTLE output at zero pad
     difference.  Unbracketed: the bench fails.
  2. trim range as measured: the decisions at zero pad difference with every trim at
     +31 and at -31; a slicer whose untrimmed offset lies beyond the range (trim_unreached).
  3. the real offset_cal (benches/tb_offset_cal.sv, Verilator, NDRAW instances in
     lock-step): at each of its steps it asks for the decisions at the trim codes that it
     drives; they come from one transient of the deck with cal = 1 (cal_sw ties the CTLE
     inputs to vcm; the pad sources at zero difference) and those codes, one decision a
     slicer a step (ndec = 1, settle = 1: the decisions are noise-free, so more of them
     would count the same; notes: offset_cal: with noise-free decisions the trim always
     lands above the trip point).
  4. after trim: the search of step 1 at the codes that offset_cal chose (start 0, first
     step FIRST_STEP_AFTER).
Prints offset_untrimmed_mv, offset_trimmed_mv (worst absolute over draws and slicers),
vt_sigma_mv, samples, trim_flagged, trim_unreached, search_resolution_mv (the widest
final bracket, in CTLE-output mV), the transients and the CPU cost; writes
offsets.json (draw, slicer, before, code, after, flagged) into the run folder.
Cost: 24 transients, 2409 CPU s at tt in two ngspice processes (1976 s of wall time),
measured by this bench at tt (notes: mismatch bench: its cost, nearly seven times the
six CPU minutes aimed at).
A failed ngspice command (after the one retry), a failed harness or an unbracketed
search exits non-zero naming it.  Decisions not resolved at their read time
(|q_p - q_n| < 0.8 vdd) are counted and printed (unresolved_decisions).
"""
import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import ngspice  # noqa: E402
from unmurk import offset as off  # noqa: E402
from unmurk.ctle import IREF_A  # noqa: E402
from unmurk.wave import crossings  # noqa: E402

CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
NDRAW = 20                  # the specification asks for 20 or more
T_CK = 160e-12              # 6.25 GHz half-rate clock
CLOCK_K = 2.3276            # the lane's bench clock shape: 15.0 ps 20-80 % (scripts/unmurk/lanepick.py)
T_EDGE1 = 25e-12            # first rising edge (50 %) of the bench clock source
N_EVAL = 1                  # evaluations a step (the last one is the decision)
T_READ = 80e-12             # decision read this long after its clock edge at the slicer pin
T_OUT = 10e-12              # CTLE output read this long before that edge
T_STEP_MAX = 3e-12          # transient step limit
T_STEP_RETRY = 1.5e-12      # and the limit of the one retry of a transient that failed
LIMIT = 0.5                 # search range of the pad source's open-circuit difference (V): +-180 mV at the slicers
RESOLUTION = 2e-3           # final bracket of the pad source (V): 1 mV at the pads, about 0.7 mV at the slicers
FIRST_STEP_BEFORE = 0.128   # first step away from zero, untrimmed (V)
FIRST_STEP_AFTER = 0.008    # and trimmed
STEP_LIMIT = 40             # transients a search may take
NSESSION = 2                # ngspice processes side by side, each with the copies of whole draws


class BenchError(RuntimeError):
    pass


def fail(msg):
    print(f"mismatch: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def cpu_children():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return c.ru_utime + c.ru_stime


def cpu_self():
    c = resource.getrusage(resource.RUSAGE_SELF)
    return c.ru_utime + c.ru_stime


def proc_cpu(pid):
    """CPU seconds of a live child (utime + stime from /proc)."""
    try:
        f = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
        return (int(f[11]) + int(f[12])) / os.sysconf("SC_CLK_TCK")
    except (OSError, IndexError, ValueError):
        return float("nan")


# ------------------------------------------------------------------ deck
def clock_source(vdd):
    """The bench clock: the lane's smooth 6.25 GHz source (15 ps 20-80 %, 50 ohm), started so
    that its first rising edge is at T_EDGE1; at time 0 it is at 1 % of vdd (the low point
    of the wave lies 40 ps before a rising edge), so every slicer starts from reset."""
    return (f"Bck ck_s 0 V={vdd}/2*(1+tanh({CLOCK_K}*sin(2*pi*{1 / T_CK:.7e}"
            f"*(time-{T_EDGE1:.6e})))/tanh({CLOCK_K}))\n"
            "Rck ck_s ck 50")


def subckt_ports(cells, name):
    """The port names of subcircuit `name` in the cells' text (continuation lines joined)."""
    lines = cells.splitlines()
    for i, ln in enumerate(lines):
        f = ln.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == name:
            words = f[2:]
            for nxt in lines[i + 1:]:
                if not nxt.startswith("+"):
                    break
                words += nxt[1:].split()
            return [w.lower() for w in words if "=" not in w and w.lower() != "params:"]
    raise BenchError(f"the cells' netlist has no subcircuit {name}")


def thr_dac_nodes(ports, p):
    """The thr_dac at code zero, port by port: code and sign low, the common-mode sense on
    the slicer's inputs (the CTLE outputs), the references to the slicer."""
    m = {"sg": "0", "sen_p": f"cp{p}", "sen_n": f"cn{p}", "ref_p": f"rp{p}", "ref_n": f"rn{p}",
         "vdd": "vdd", "vss": "0"}
    m.update({f"th{i}": "0" for i in range(6)})
    unknown = [x for x in ports if x not in m]
    if unknown:
        raise BenchError(f"thr_dac has ports this bench does not know: {unknown}")
    return " ".join(m[x] for x in ports)


def copy_lines(c, row, s, vcm_src, thr_ports, trim, vdd):
    """One copy: draw row `row`, slicer s; node and device names end in _<c>."""
    p = f"_{c}"
    ct = " ".join(f"{k}={v:.6e}" for k, v in off.ctle_params(row).items())
    sa = " ".join(f"{k}={v:.6e}" for k, v in off.slicer_params(row, s).items())
    trims = " ".join(f"t{i}{p}" for i in range(6))
    return "\n".join([
        f"* copy {c}: draw {c // 4 + 1}, slicer {off.SLICERS[s]}",
        f"Vpp{p} pps{p} 0 {vcm_src:.6f}", f"Rpp{p} pps{p} pad_p{p} 50",
        f"Vpn{p} pns{p} 0 {vcm_src:.6f}", f"Rpn{p} pns{p} pad_n{p} 50",
        f"Xpad{p} pad_p{p} pad_n{p} 0 pad_esd",
        f"Xterm{p} pad_p{p} pad_n{p} vcm{p} vdd 0 rx_term",
        f"Vcal{p} cal{p} 0 0",
        f"Xcal{p} pad_p{p} pad_n{p} in_p{p} in_n{p} vcm{p} cal{p} vdd 0 cal_sw",
        f"Iref{p} vdd iref{p} {IREF_A:.6g}", f"Riref{p} vdd iref{p} 1meg", f"Ciref{p} iref{p} 0 20f",
        f"Xbias{p} iref{p} vbn{p} vdd 0 bias_gen",
        f"Xctle{p} in_p{p} in_n{p} cp{p} cn{p} 0 0 0 0 0 0 0 vbn{p} vdd 0 ctle {ct}",
        f"Xth{p} {thr_dac_nodes(thr_ports, p)} thr_dac",
        f"Xcb{p} ck ck{p} vdd 0 clk_buf",
        f"Xs{p} cp{p} cn{p} rp{p} rn{p} ck{p} qp{p} qn{p} {trims} vdd 0 strongarm {sa}",
        *[f"Vt{i}{p} t{i}{p} 0 {vdd if b else 0}" for i, b in enumerate(off.sign_mag_bits(trim))],
        "* the deserialiser's input stage on q_p, and its clock input inverter on ck",
        f"Nl1n{p} l1{p} qp{p} 0 0 nmos_lvt l=20n nfin=1", f"Nl1p{p} l1{p} qp{p} vdd vdd pmos_lvt l=20n nfin=1",
        f"Nl2n{p} l2{p} l1{p} 0 0 nmos_lvt l=20n nfin=1", f"Nl2p{p} l2{p} l1{p} vdd vdd pmos_lvt l=20n nfin=1",
        f"Nk1n{p} k1{p} ck{p} 0 0 nmos_lvt l=20n nfin=2", f"Nk1p{p} k1{p} ck{p} vdd vdd pmos_lvt l=20n nfin=2",
        *[f"Cw_{n}{p} {n}{p} 0 {{cwire}}" for n in
          ("vcm", "in_p", "in_n", "vbn", "cp", "cn", "rp", "rn", "ck", "qp", "qn", "l1", "l2", "k1")],
    ])


def build_deck(cells, dvt, vdd, draws=None, nodesets="", trims=None):
    """The deck of the copies of `draws` (indices into dvt; default all), copy c = 4 d + s,
    its trim lines at `trims` (a code for every copy of dvt; default 0)."""
    n = dvt.shape[0]
    draws = range(n) if draws is None else draws
    trims = np.zeros(4 * n, int) if trims is None else np.asarray(trims, int)
    thr_ports = subckt_ports(cells, "thr_dac")
    vcm_src = vdd * 25.0 / 35.0      # rx_term's divider (10k over 25k): the pads' common mode
    lines = [
        f"* Unmurk mismatch bench, corner {ngspice.corner_name()} (deck written by benches/mismatch.py)",
        ngspice.header_text(),
        cells,
        f".include {ROOT / 'circuits' / 'ctle.sp'}",
        f".include {ROOT / 'benches' / 'channels' / 'pad_esd.sp'}",
        "Vvdd vdd 0 {vdd}",
        "* the bench clock: one source for every copy, each copy through its own clk_buf",
        clock_source(vdd),
        "Cw_ck_bench ck 0 {cwire}",
    ]
    for d in draws:
        for s in range(4):
            lines.append(copy_lines(4 * d + s, dvt[d], s, vcm_src, thr_ports, trims[4 * d + s], vdd))
    lines += [nodesets,
              "* KLU, the sparse solver for a deck of this size.  rshunt: 1 nS from every node to ground;",
              "* without it the transient met a singular matrix at the internal nodes of the strongarm's",
              "* trim varactors in some draws (24 copies and more at tt) and then 'timestep too small'.",
              "* 1 nS moves a node of 500 kohm (thr_dac's sense) by 0.25 mV in common mode and a",
              "* strongarm node of 0.5 fF by 80 uV over an 80 ps evaluation.  The operating point:",
              "* ngspice's default homotopy (gmin stepping, then source stepping); source stepping alone",
              "* (gminsteps=0) ended in a NaN operating point at ss",
              ".options klu rshunt=1e9", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------ ngspice in pipe mode
class Session:
    """One ngspice process in pipe mode; every command's output is checked by
    ngspice.bad_lines and kept in session.log."""

    def __init__(self, deck, folder, name="session"):
        self.folder = Path(folder)
        ngspice.write_spiceinit(self.folder)
        (self.folder / f"{name}.sp").write_text(deck)
        self.logf = open(self.folder / f"{name}.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.folder, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.k = 0
        self.loading = self.send("echo loaded")

    def cmd(self, text, check_load=False):
        return self.receive(self.send(text))

    def send(self, text):
        """Send commands (without waiting); receive(...) then reads their output."""
        self.k += 1
        mark = f"UNMURK_MARK_{self.k}"
        try:
            self.p.stdin.write(text.rstrip("\n") + f"\necho {mark}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise ngspice.SpiceError("ngspice ended (broken pipe)") from None
        return mark, text

    def receive(self, sent):
        mark, text = sent
        out = []
        while True:
            ln = self.p.stdout.readline()
            if not ln:
                self.logf.write("".join(out))
                self.logf.flush()
                raise ngspice.SpiceError(f"ngspice ended during '{text.splitlines()[0]}' "
                                         f"(exit {self.p.wait()}); see {self.logf.name}")
            if ln.strip() == mark:
                break
            out.append(ln)
        txt = "".join(out)
        self.logf.write(txt)
        self.logf.flush()
        bad = ngspice.bad_lines(txt)
        if bad:
            raise ngspice.SpiceError(f"ngspice said '{bad[0]}' during '{text.splitlines()[0]}'; "
                                     f"see {self.logf.name}")
        return txt

    def cpu(self):
        return proc_cpu(self.p.pid)

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        self.p.wait()
        self.logf.close()


class Front:
    """The deck's copies as the searches see them: set the sources, run one step.  The
    copies are spread over the sessions given (session j holds copies lo_j <= c < hi_j,
    whole draws), which run each step side by side."""

    def __init__(self, sessions, ranges, vdd, vcm_src, folder):
        self.ss, self.ranges, self.vdd, self.vcm_src, self.folder = sessions, ranges, vdd, vcm_src, Path(folder)
        self.n = ranges[-1][1]
        self.pad = np.zeros(self.n)
        self.cal = np.zeros(self.n, bool)
        self.trim = np.zeros(self.n, int)
        self.transients, self.retried, self.unresolved = 0, 0, 0
        self.tstop = T_EDGE1 + 35e-12 + (N_EVAL - 1) * T_CK + T_READ
        self.vecs = []
        sent = []
        for sess, (lo, hi) in zip(self.ss, self.ranges):
            vecs = [f"v(ck_{lo})"]
            for c in range(lo, hi):
                vecs += [f"v(qp_{c})", f"v(qn_{c})", f"v(cp_{c})", f"v(cn_{c})"]
            self.vecs.append(vecs)
            sent.append(sess.send("set wr_singlescale\nset wr_vecnames\nset numdgt=10\nsave " + " ".join(vecs)))
        for sess, x in zip(self.ss, sent):
            sess.receive(sess.loading)
            sess.receive(x)

    def owner(self, c):
        for j, (lo, hi) in enumerate(self.ranges):
            if lo <= c < hi:
                return j
        raise BenchError(f"copy {c} is in no session")

    def cpu(self):
        return sum(sess.cpu() for sess in self.ss)

    def set(self, pad=None, cal=None, trim=None):
        cmds = [[] for _ in self.ss]
        if pad is not None:
            pad = np.asarray(pad, float)
            for c in np.nonzero(pad != self.pad)[0]:
                cmds[self.owner(c)] += [f"alter vpp_{c} dc = {self.vcm_src + pad[c] / 2:.7f}",
                                        f"alter vpn_{c} dc = {self.vcm_src - pad[c] / 2:.7f}"]
            self.pad = pad.copy()
        if cal is not None:
            cal = np.asarray(cal, bool)
            for c in np.nonzero(cal != self.cal)[0]:
                cmds[self.owner(c)].append(f"alter vcal_{c} dc = {self.vdd if cal[c] else 0.0}")
            self.cal = cal.copy()
        if trim is not None:
            trim = np.asarray(trim, int)
            for c in np.nonzero(trim != self.trim)[0]:
                new, old = off.sign_mag_bits(trim[c]), off.sign_mag_bits(self.trim[c])
                for i in range(6):
                    if new[i] != old[i]:
                        cmds[self.owner(c)].append(f"alter vt{i}_{c} dc = {self.vdd if new[i] else 0.0}")
            self.trim = trim.copy()
        for sess, cm in zip(self.ss, cmds):
            for k in range(0, len(cm), 200):
                sess.cmd("\n".join(cm[k:k + 200]))

    def _tran(self, data, step_max, j):
        return (f"tran 0.5p {self.tstop * 1e12:.2f}p 0 {step_max * 1e12:.2f}p\n"
                f"if time[length(time) - 1] ge {self.tstop * 0.999:.6e}\n  echo UNMURK_TRAN_DONE\nend\n"
                f"wrdata {data} " + " ".join(self.vecs[j]))

    def step(self):
        """One transient of every session: (decisions (n) bool, CTLE output difference (n) V)."""
        self.transients += 1
        k = self.transients
        datas = [f"step{k:03d}_{j}.txt" for j in range(len(self.ss))]
        sent = [sess.send(self._tran(datas[j], T_STEP_MAX, j)) for j, sess in enumerate(self.ss)]
        dec = np.zeros(self.n, bool)
        outs = np.full(self.n, np.nan)
        for j, (sess, (lo, hi)) in enumerate(zip(self.ss, self.ranges)):
            try:
                txt = sess.receive(sent[j])
            except ngspice.SpiceError as e:
                # a step limit too coarse for this state ('timestep too small', a singular
                # matrix in a transient step): this session's transient is run again, whole,
                # with a finer limit, and only that run's output is used; a second failure
                # stops the bench
                if "timestep too small" not in str(e).lower() and "singular matrix" not in str(e).lower():
                    raise
                print(f"# transient {k} (copies {lo}..{hi - 1}) failed at a {T_STEP_MAX * 1e12:.1f} ps step "
                      f"limit ({e}); run again at {T_STEP_RETRY * 1e12:.1f} ps", flush=True)
                self.retried += 1
                txt = sess.cmd(self._tran(datas[j], T_STEP_RETRY, j))
            if "UNMURK_TRAN_DONE" not in txt:
                raise ngspice.SpiceError(f"transient {k} stopped short; see {sess.logf.name}")
            t, cols = self._read(datas[j], len(self.vecs[j]))
            edges = crossings(t, cols[0], self.vdd / 2, "r")
            if len(edges) < N_EVAL:
                raise BenchError(f"transient {k}: {len(edges)} clock edges at the slicer, {N_EVAL} expected")
            e = edges[N_EVAL - 1]
            if e + T_READ > t[-1]:
                raise BenchError(f"transient {k}: the decision's read time lies after the transient's end")
            for i, c in enumerate(range(lo, hi)):
                qp = np.interp(e + T_READ, t, cols[1 + 4 * i])
                qn = np.interp(e + T_READ, t, cols[2 + 4 * i])
                dec[c] = qp > self.vdd / 2
                self.unresolved += int(abs(qp - qn) <= 0.8 * self.vdd)
                outs[c] = np.interp(e - T_OUT, t, cols[3 + 4 * i]) - np.interp(e - T_OUT, t, cols[4 + 4 * i])
            (self.folder / datas[j]).unlink()
        return dec, outs

    def _read(self, name, nvec):
        path = self.folder / name
        if not path.exists() or path.stat().st_size == 0:
            raise ngspice.SpiceError(f"{path}: no data written")
        with open(path) as f:
            head = f.readline().split()
            try:
                a = np.loadtxt(f)
            except ValueError as e:
                raise ngspice.SpiceError(f"{path}: unreadable data ({e})") from None
        if a.ndim != 2 or a.shape[1] != 1 + nvec or len(head) != 1 + nvec:
            raise ngspice.SpiceError(f"{path}: expected {1 + nvec} columns, found {a.shape}")
        return a[:, 0], [a[:, 1 + i] for i in range(nvec)]


# ------------------------------------------------------------------ main
def main():
    global N_EVAL, T_STEP_MAX, T_READ
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--draws", type=int, default=NDRAW, help="bring-up only: fewer draws")
    ap.add_argument("--n-eval", type=int, default=N_EVAL, help="bring-up only: evaluations a step")
    ap.add_argument("--step-max-ps", type=float, default=T_STEP_MAX * 1e12, help="bring-up only: step limit")
    ap.add_argument("--read-ps", type=float, default=T_READ * 1e12, help="bring-up only: read delay")
    ap.add_argument("--before-only", action="store_true", help="bring-up only: stop after the untrimmed search")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/mismatch/<corner>)")
    args = ap.parse_args()
    if (args.draws != NDRAW or args.n_eval != N_EVAL or args.step_max_ps != T_STEP_MAX * 1e12
            or args.read_ps != T_READ * 1e12 or args.before_only) and os.environ.get("SIGNOFF_DIR"):
        fail("bring-up options are for runs by hand, never in a signoff run")
    N_EVAL, T_STEP_MAX, T_READ = args.n_eval, args.step_max_ps * 1e-12, args.read_ps * 1e-12
    t_wall = time.monotonic()
    folder = Path(args.dir) if args.dir else ngspice.work_dir("mismatch")
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice.corner_name()
    vdd = ngspice.corner_value("vdd")
    sigma = ngspice.corner_value("vt_sigma")
    cells = ngspice.cells_text(CELLS)
    for c in CELLS:
        if f".subckt {c} " not in cells.lower():
            raise BenchError(f"the cells' netlist has no subcircuit {c}")
    ndraw = args.draws
    ncopy = 4 * ndraw
    dvt = off.draws(ndraw, sigma)
    vcm_src = vdd * 25.0 / 35.0
    print(f"# corner {corner}: {ndraw} draws (seed {off.DRAW_SEED}), sigma {sigma * 1e3:.2f} mV, "
          f"{ncopy} copies in {min(NSESSION, ndraw)} decks", flush=True)

    # the harness first: a logic that does not build stops the bench before any transient
    exe = off.build_harness(folder, ndraw)

    # the draws in NSESSION decks of whole draws, run side by side
    nses = max(1, min(NSESSION, ndraw))
    bounds = [round(j * ndraw / nses) for j in range(nses + 1)]
    ranges = [(4 * bounds[j], 4 * bounds[j + 1]) for j in range(nses)]
    sessions = [Session(build_deck(cells, dvt, vdd, draws=range(bounds[j], bounds[j + 1])), folder, f"session{j}")
                for j in range(nses)]
    fr = None
    cost = {}
    try:
        fr = Front(sessions, ranges, vdd, vcm_src, folder)
        # 1. before trim
        c0 = fr.cpu()

        def measure_mission(levels):
            fr.set(pad=levels)
            d, o = fr.step()
            return d, o

        fr.set(pad=np.zeros(ncopy), cal=np.zeros(ncopy, bool), trim=np.zeros(ncopy, int))
        before = off.search_trips(measure_mission, ncopy, 0.0, FIRST_STEP_BEFORE, LIMIT, RESOLUTION,
                                  max_steps=STEP_LIMIT)
        cost["before"] = (fr.cpu() - c0, before["steps"])
        print(f"# before trim: {before['steps']} transients, {cost['before'][0]:.1f} CPU s", flush=True)
        if not np.all(before["bracketed"]):
            bad = [(c // 4 + 1, off.SLICERS[c % 4]) for c in np.nonzero(~before["bracketed"])[0]]
            raise BenchError(f"untrimmed search unbracketed within +-{LIMIT * 1e3:.0f} mV at the pad "
                             f"source for (draw, slicer) {bad}")
        off_before = off.offset_of(before["out"], before["out_start"])
        if args.before_only:
            for c in range(ncopy):
                print(f"# {c // 4 + 1:4d} {off.SLICERS[c % 4]:8s} {off_before[c] * 1e3:9.3f} "
                      f"[{before['out_lo'][c] * 1e3:.3f}, {before['out_hi'][c] * 1e3:.3f}] "
                      f"zero {before['out_start'][c] * 1e3:.3f}")
            print(f"unresolved_decisions = {fr.unresolved}")
            return 0

        # 2. the trim's range as measured: zero pad difference, every trim at +31, then -31
        c0 = fr.cpu()
        fr.set(pad=np.zeros(ncopy), trim=np.full(ncopy, 31))
        d_plus, _ = fr.step()
        fr.set(trim=np.full(ncopy, -31))
        d_minus, _ = fr.step()
        unreached = off.beyond_range(d_plus, d_minus)
        cost["range"] = (fr.cpu() - c0, 2)

        # 3. the real offset_cal, its decisions from the transistors in the cal state
        c0 = fr.cpu()
        fr.set(pad=np.zeros(ncopy), cal=np.ones(ncopy, bool), trim=np.zeros(ncopy, int))

        def decide(codes):
            fr.set(trim=codes.reshape(-1))
            d, _ = fr.step()
            return np.asarray(d, int).reshape(ndraw, 4, 1)

        h = off.Harness(exe, ndraw, 1, folder)
        codes, flags, nreq = h.run(decide)
        (folder / "offset_cal.log").write_text("".join(h.log))
        cost["cal"] = (fr.cpu() - c0, nreq)
        print(f"# offset_cal: {nreq} transients, {cost['cal'][0]:.1f} CPU s", flush=True)

        # 4. after trim, at the codes it chose
        c0 = fr.cpu()
        fr.set(pad=np.zeros(ncopy), cal=np.zeros(ncopy, bool), trim=codes.reshape(-1))
        after = off.search_trips(measure_mission, ncopy, 0.0, FIRST_STEP_AFTER, LIMIT, RESOLUTION,
                                 max_steps=STEP_LIMIT)
        cost["after"] = (fr.cpu() - c0, after["steps"])
        print(f"# after trim: {after['steps']} transients, {cost['after'][0]:.1f} CPU s", flush=True)
        if not np.all(after["bracketed"]):
            bad = [(c // 4 + 1, off.SLICERS[c % 4]) for c in np.nonzero(~after["bracketed"])[0]]
            raise BenchError(f"trimmed search unbracketed for (draw, slicer) {bad}")
        off_after = off.offset_of(after["out"], after["out_start"])
    finally:
        for se in sessions:
            se.close()

    flags_f = flags.reshape(-1)
    codes_f = codes.reshape(-1)
    rows = []
    print("# draw slicer        before_mv  code  after_mv  flagged  unreached")
    for c in range(ncopy):
        rows.append(dict(draw=c // 4 + 1, slicer=off.SLICERS[c % 4], before_mv=round(off_before[c] * 1e3, 4),
                         code=int(codes_f[c]), after_mv=round(off_after[c] * 1e3, 4), flagged=bool(flags_f[c])))
        print(f"# {c // 4 + 1:4d} {off.SLICERS[c % 4]:8s} {off_before[c] * 1e3:12.2f} {codes_f[c]:5d} "
              f"{off_after[c] * 1e3:9.2f} {int(flags_f[c]):8d} {int(unreached[c]):10d}")
    res_mv = float(np.max(np.concatenate([before["out_hi"] - before["out_lo"],
                                          after["out_hi"] - after["out_lo"]]))) * 1e3
    meta = dict(corner=corner, vt_sigma_mv=sigma * 1e3, draws=ndraw, seed=off.DRAW_SEED,
                resolution_mv=res_mv, slicers=list(off.SLICERS))
    off.write_table(folder / "offsets.json", rows, meta)
    off.read_table(folder / "offsets.json")     # what the plot will read must read back

    i_b, w_b = off.worst_abs(off_before)
    i_a, w_a = off.worst_abs(off_after)
    cpu_total = cpu_children() + cpu_self()
    print(f"# worst untrimmed: draw {i_b // 4 + 1} {off.SLICERS[i_b % 4]}; worst trimmed: draw {i_a // 4 + 1} "
          f"{off.SLICERS[i_a % 4]}")
    print(f"offset_untrimmed_mv = {abs(w_b) * 1e3:.2f}")
    print(f"offset_trimmed_mv = {abs(w_a) * 1e3:.2f}")
    print(f"offset_untrimmed_rms_mv = {np.sqrt(np.mean(off_before ** 2)) * 1e3:.2f}")
    print(f"offset_trimmed_rms_mv = {np.sqrt(np.mean(off_after ** 2)) * 1e3:.2f}")
    print(f"vt_sigma_mv = {sigma * 1e3:.2f}")
    print(f"samples = {ndraw}")
    print(f"trim_flagged = {int(np.sum(flags_f))}")
    print(f"trim_unreached = {int(np.sum(unreached))}")
    print(f"search_resolution_mv = {res_mv:.3f}")
    print(f"unresolved_decisions = {fr.unresolved}")
    print(f"ngspice_sessions = {nses}")
    print(f"transients = {fr.transients}")
    print(f"transients_retried = {fr.retried}")
    for k, (cpu, n) in cost.items():
        print(f"cost_{k}_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {cpu_total:.1f}")
    print(f"# wall {time.monotonic() - t_wall:.0f} s")
    flagged = [(c // 4 + 1, off.SLICERS[c % 4]) for c in np.nonzero(flags_f)[0]]
    print(f"# flagged by offset_cal (trim out of range): {flagged or 'none'}")
    unr = [(c // 4 + 1, off.SLICERS[c % 4]) for c in np.nonzero(unreached)[0]]
    print(f"# untrimmed offset beyond the trim's range (mission, zero input, trims +-31): {unr or 'none'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, BenchError, off.SearchError, off.HarnessError, OSError, ValueError) as e:
        fail(str(e))
