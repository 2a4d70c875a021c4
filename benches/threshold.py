#!/usr/bin/env python3
"""threshold: error-slicer threshold range and step over every code, in transistors.

Shows, at one corner, the input-referred trip point of an error slicer (a
circuits/strongarm.sp at trim code zero, no mismatch, whose ref_p/ref_n come
from its own circuits/thr_dac.sp) at every threshold code from -63 to +63, with
the slicer's inputs at the CTLE's own output common mode at that corner and
driven as the CTLE drives them: each input from a source behind the network
that stands for one side of the CTLE's output (scripts/unmurk/ctleout.py),
checked against the CTLE's output impedance in the same run.  Beside it, the
ends +-63 with the inputs on 50 ohm bench sources: the trip point depends on
the impedance behind the inputs (the input pair's kickback), and a bench that
drives the slicer from 50 ohm reads the threshold low.
Prints (as `name = number`):
  range_mv       the smaller of trip(+63) and -trip(-63) (a wrong sign reads negative)
  step_mv        the largest |trip(c+1) - trip(c)| over the 126 neighbour pairs
  resolution_mv  the widest bracket of any code's trip point (every code is bracketed
                 between a level that decided 0 and a level that decided 1)
  gain_*         trip point over the thr_dac's own differential output (its .op at
                 the same corner and common mode): at +-63, and the smallest and
                 largest over the codes 8..63 and -8..-63
  trip_p63_mv, trip_m63_mv                 the ends, driven as the CTLE drives them
  trip_p63_50ohm_mv, trip_m63_50ohm_mv     the ends with the inputs on 50 ohm
  ctle_over_50ohm_p63, ctle_over_50ohm_m63 their ratios
  zout_misfit_pct  the network against the CTLE's output impedance (up to 12.5 GHz)
  vcm_ctle_v     the CTLE's output common mode that the slicers' inputs sit at
  gain_cm_per_v  k, the gain's slope against the DAC's common mode that the main
                 bank's prediction took from the pilot (0: not fitted; see run 4)
  cost_cpu_s     the CPU seconds of every ngspice run of the bench
and more lines that say where the figures came from.

Runs (all ngspice, at the corner's header and cells):
 1. front: the operating point of the front end as rx_slice builds it (ctleout's
    front_lines): the pads behind 50 ohm at rx_term's common mode, pad_esd, rx_term,
    cal_sw in mission, bias_gen from a 20 uA bench current, the CTLE (codes 0, 0) and
    its load: four strongarm slicers (clocks held low through 50 ohm, trims 0) and
    three thr_dac at code zero, whose common-mode sense pins sit on the CTLE outputs.
    Gives vcm_ctle_v.
 1b. zout: the CTLE's output impedance in the same front end, against
    the network with one slicer on it (scripts/unmurk/ctleout.py check: more than 5 %
    apart up to 12.5 GHz fails the bench).
 2. dac_op: one thr_dac, its sense pins at vcm_ctle_v through 50 ohm, a .op at
    each of the 127 codes (alter): its differential output vd(c) and every one of
    its nets (the transients' initial conditions).
 3. pilot bank: one strongarm with its own thr_dac and clk_buf a code, at codes
    PILOT_CODES, searched by bisection inside one transient (see bank_deck): a
    window from the DAC's output and a gain between GAIN_LO and GAIN_HI, N_PILOT
    halvings.  Gives the gain g(c) = (trip(c) - trip(0)) / vd(c) at those codes.
 4. main bank: one such slicer a code for the 120 codes outside the pilot (the
    pilot's trip points stand for its own codes); each is tested at two levels, its
    prediction less and plus HALF_BRACKET (the order alternates).  The
    prediction (predict) is trip(0) + vd(c) (r(c) + k (cm(c) - cm(0))), from both of
    the code's own DAC outputs: vd = ref_p - ref_n and cm = (ref_p + ref_n) / 2.
    k, the gain's slope against the reference's common mode, is fitted over the
    pilot's codes when their common modes spread by CM_FIT_V or more (else 0: a DAC
    whose common mode stays put, as this one's does within 0.03 mV); r, the rest of
    the gain, is interpolated on the code between the pilot's codes.  A code whose
    two decisions do not bracket its trip point is measured again in retry banks:
    a staircase (a test at a prediction fitted again on the pilot's and the main
    bank's trip points, then one STEP_V toward the trip point: up after a 0, down
    after a 1; it brackets a trip point within STEP_V of that prediction), then
    bisection over +-RETRY_HALF_V about that prediction, then over WIDE_V (the
    pilot's codes: bisection about the DAC's output, then WIDE_V); a code that is
    still not bracketed fails the bench.
 5. ends_50ohm: codes +63 and -63 as the pilot measures them, the inputs on two 50 ohm
    bench sources instead of the network.

Bank deck: every instance is a strongarm with trim bits tied off, its clock from
its own clk_buf, each behind its own 50 ohm from one 6.25 GHz bench source (15 ps
20-80 % edges; one shared 50 ohm made the trip points depend on the bank's size:
at ss the 127-slicer bank read the +-63 ends 0.5 to 1 mV beyond the 7-slicer
pilot's, outside the main bank's brackets), q_p
and q_n each loaded by 1 fF and a 1-fin inverter (a flip-flop input, as in
benches/slicer_char.py), in_p/in_n each from a source behind the network of
one side of the CTLE's output (RLA || R_O, RLB behind CC, C_OUT: scripts/unmurk/
ctleout.py), the sources at vcm +- g x/2 with g the source's level over the
input's at DC (1.0034 at tt, the thr_dac's sense resistors on the network), so
that x is the input's level; its thr_dac's sense pins on in_p/in_n (as rx_slice
joins them to the CTLE outputs).  Left out: the other three slicers of the
slice, whose kickback lands on the same nodes, and the part of the CTLE's own
response to the kickback that the linear network leaves out.  benches/slicer_drive.py
measures both (by hand on fe46110's tree, --early-ps on 10db92a's; +63 at tt / ss / ff, 1 ps steps, each level
held three cycles): the slicer alone on the network 116.83 / 117.44 / 118.34 mV; the
slice itself 120.84 / 123.18 / 125.15 mV with err_a on the data slicer's clock (a
second slicer deciding at the same instant) and 118.46 / 119.56 / 118.45 mV with the
error clocks 20 ps apart from the data clocks; behind 50 ohm 113.71 / 113.79 / 114.97
mV (notes: the slicers measured behind 50 ohm).  The two ends of
run 5 take the deck with 50 ohm bench sources instead.
The transient starts with `uic`, every thr_dac net set by `.ic` to its .op value
at the instance's code.  One decision a clock cycle: the run stops 15 ps before
each rising edge of the source, the .control script reads every q_p, echoes it
with the level applied (REC lines), sets each instance's next level (alter of
its two sources) and resumes.  Trip points are taken from the echoed records
alone (trip_from_record).  The step limit follows the clock: scripts/unmurk/slicerbank.py's
step schedule (1 ps over the pin clock's rising edge, 2 ps over the rest of the integration,
1.5 tau to the clock's fall, 4 ps in the reset phase; the windows from its timing run of one
instance at code 0, made once a run in step_schedule/).  Against TMAX_S = 2 ps all through,
signoff sim by hand at ss on the same tree (a loaded machine): Newton iterations of the pilot
2543 -> 2076 (time points 762 -> 584), the main bank 662 -> 543, the two ends behind 50 ohm
2512 -> 2051; range_mv 115.808 -> 116.076, step_mv 1.866 -> 1.873 (2 ps read the trip points
toward code 0, by up to 0.97 mV at ff against 0.5 ps: below).  TMAX_S stays the limit of a
bank_deck called without the schedule.  Only the q_p vectors are
saved, and a run ends T_LAST after the rising source edge of its last cycle (the
decisions before it are read T_READ before the next edge).

Choices, with the runs by hand that set them (tt, not kept; the inputs then behind 50 ohm): the largest step
TMAX_S = 2 ps (trapezoidal, OPTIONS: KLU): a pilot bank at codes -63, 0, +1, +63
read the same trip points at 0.5 ps and 2 ps within one bracket (+63: 113.90
against 114.23 mV, bracket 0.33 mV; the others equal), and 3 ps read -63 0.33 mV
further out, at 0.67 of the cost.  Measured again on this bench's deck (codes
0, +-1, 16, 32, +-63, bisection to a 0.01 mV bracket, runs by hand at tt and ff
in build/bank_cost): at tt every trip point at 2 ps lies within 0.16 mV of the
0.5 ps one (-63), but at ff within 0.97 mV only (+32 0.97, +16 0.62, +-63
0.65 / 0.63 mV, all toward code 0; +-1 and 0 within 0.06 mV), beyond the main
bank's +-0.45 mV: at ff range_mv read 114.949 mV against +63's 115.69 mV at 0.5 ps.  The slicer bank of
scripts/unmurk/slicerbank.py put thresholds +-63 and +32 within 0.38 mV of
0.5 ps at 1 ps at ff, at twice the cost.  Gear (maxord 2) is no way out: on
that bank it moved trip points further than trapezoidal at 1 and 2 ps (see its
module notes).  No warm-up cycle: with the first clock edge 60 ps after the start,
the first decision of 10 slicers tested 0.25 mV either side of known trip points
(codes -63, -1, 0, +1, +63, both orders) was right every time; the main bank
alternates the order of its two tests from code to code, so that a first decision
gone wrong would show as codes not bracketed, which are measured again.  A first
edge at 40 ps was tried (by hand at ss on 6bda4b0 with the cells and header of its
signoff sim run at 60 ps, against that run): the pilot's code 0 read 0.032 mV higher
and three codes' first decisions (-1, +1, +3) went the other way; 60 ps kept.  The
last decision of a run is read T_LAST = 105 ps after its source edge instead of 145
ps: under the planted ladder fault at ss (signoff sim on 6c1b7a7 and on c471962, the
same levels), all 127 last decisions (120 main, 7 pilot) read the same at 105 as at
145 ps, each q_p at 105 ps within 2.2 mV of a rail (8.9 mV without the fault); a
decision still unresolved would read as the one before it.  Only the decisions are
saved: with every node saved, each `let` and `alter` of the .control loop searched
the whole plot, 0.15 to 0.26 CPU s a slicer, about 50 s a cycle for 127 slicers (the
main bank of 560c877's signoff sim at ss: 234.3 s of ngspice time, 163.2 s of it in
the analysis; its deck by hand with q_p alone saved: 165.2 s, the analysis 163.5 s).

Cost (cost_cpu_s, signoff sim on 2a8a9e6, schematic, on a shared machine):
200.1 CPU s at ss (the main bank 157, the pilot 34), 184.9 at tt, 199.4 at ff; under
the planted ladder fault 200.1 at ss, 216.0 at tt, 217.1 at ff, no code measured
again (k = 3.00 / 3.18 / 2.82 /V from the pilot at ss / tt / ff).  On 560c877 (the
same machine, the same day): 265.5 (tt) and 274.8 (ss), and 686.6 under the fault at
ss, whose prediction from the differential output alone missed 83 of 127 codes,
measured again in a retry bank of 5 cycles (CI 9380d89: 368 and 972 CPU s at ss).
Each figure the same: range_mv 113.968 / 113.513, step_mv 1.828 / 1.822 (tt / ss),
under the fault 31.143 against 31.146 mV (ss); at ss every level and decision of the main
bank the same as 560c877's, and at tt too; at ff 114.949 / 1.868 mV (the README's
114.95 / 1.87 from CI 8a3a3c2).  A strongarm with its thr_dac and clk_buf costs
about 0.65 CPU s a clock cycle at 2 ps (1.9 ms a slicer and a Newton iteration, 3.4
iterations a time point), and each code needs two decisions; the thr_dac's .ic on
all its nets, against 5 of them, costs under 1 CPU s of the main bank's set-up.

Run:  python3 benches/threshold.py   (under signoff: $SIGNOFF_HEADER,
$SIGNOFF_NETLIST with rx_term, bias_gen, ctle_stage, strongarm, thr_dac and
clk_buf, $SIGNOFF_DIR; else UNMURK_CORNER=tt|ss|ff and circuits/).
Exits non-zero, naming what failed, when a run fails or stops short, a record
is missing or garbled, or a trip point is not bracketed.
"""
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)
from unmurk import ctleout  # noqa: E402
from unmurk import ngspice as ng  # noqa: E402
from unmurk import slicerbank  # noqa: E402
from unmurk import stepsched  # noqa: E402  (the step schedule)
from unmurk import trimlines  # noqa: E402

CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
CODES = list(range(-63, 64))
PILOT_CODES = [-63, -32, -16, 0, 16, 32, 63]
PER = 160e-12          # 6.25 GHz half-rate clock period
T0 = 60e-12            # first rising edge (50 %) of the bench clock source (after the uic start)
TR = 25e-12            # its 0-100 % edge: 15 ps 20-80 %
T_READ = 15e-12        # decisions are read this long before the next rising source edge ...
T_LAST = 105e-12       # ... the last one this long after its own (the run ends there)
TMAX_S = 2e-12         # the transients' largest step (see the module notes)
OPTIONS = ".options klu"   # the transients' options: KLU, trapezoidal (see the module notes)
GAIN_LO, GAIN_HI = 0.8, 1.4      # the pilot's window: these gains on the DAC's output ...
PILOT_PAD_V = 2e-3               # ... widened by this much each side
N_PILOT = 8                      # pilot halvings
HALF_BRACKET = 0.45e-3           # main bank: prediction -+ this
STEP_V = 2 * HALF_BRACKET        # first retry: a staircase step (from the refitted prediction)
CM_FIT_V = 1e-3                  # predict fits k when the known codes' DAC common modes spread this much
RETRY_HALF_V = 8e-3              # second retry: bisection of +- this about the prediction ...
N_RETRY = 5                      # ... and its halvings
WIDE_V = (-0.3, 0.3)             # last retry (and the pilot's fallback): this window ...
N_WIDE = 11                      # ... and its halvings (0.29 mV)
DONE = "UNMURK_THRESHOLD_DONE"
DRIVES = ("ctle", "50")    # what drives a bank's slicer inputs (bank_deck)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------ codes and records

def bits_of(code):
    """Sign-magnitude threshold code -> (th0..th5, sg)."""
    c = int(code)
    m = abs(c)
    if m > 63:
        raise BenchError(f"threshold code {code} outside -63..63")
    return [(m >> i) & 1 for i in range(6)], int(c < 0)


def read_records(log, n, n_cycles):
    """{instance: (levels, q_p)} from the REC lines of a bank log: the slicer bank's reader
    (scripts/unmurk/slicerbank.py; every instance 0..n-1 with exactly one finite record
    for each cycle 0..n_cycles-1, none beyond), its errors raised as this bench's."""
    try:
        return slicerbank.read_records(log, n, n_cycles)
    except slicerbank.BankError as e:
        raise BenchError(str(e)) from e


class NotBracketed(BenchError):
    """Every judged decision of a code was the same: its trip point lies outside the levels."""


def trip_from_record(levels, decisions):
    """(trip, resolution) from levels (V) and decisions (bool, 1 = q_p high), any order:
    the slicer bank's reader (scripts/unmurk/slicerbank.py: every level that decided 0
    below every level that decided 1, the trip point the middle of the highest 0 and the
    lowest 1, the resolution their distance).  All decisions alike raise NotBracketed; a
    0 at or above a 1 (a slicer deciding against its input, or a swapped sign), or a
    garbled record, raises BenchError."""
    try:
        return slicerbank.trip_from_record(levels, decisions)
    except slicerbank.OutsideWindow as e:
        raise NotBracketed(str(e)) from None
    except slicerbank.BankError as e:
        raise BenchError(str(e)) from None


def judge_bank(log, n, n_cycles, n_warm, vdd):
    """[(trip, resolution) or None] of each instance: the cycles after the warm-up
    judged by trip_from_record; None for a record that is not bracketed."""
    recs = read_records(log, n, n_cycles)
    out = []
    for i in range(n):
        lv, q = recs[i]
        if not np.all(np.isfinite(q)):
            raise BenchError(f"slicer {i}: q_p not finite")
        try:
            out.append(trip_from_record(lv[n_warm:], q[n_warm:] > vdd / 2))
        except NotBracketed:
            out.append(None)
    return out


# ------------------------------------------------------------------ figures

def figures(trips, vd, res):
    """The bench's figures from {code: trip (V)} and {code: DAC output (V)} over
    every code -63..63 and {code: resolution (V)}.  A missing code raises."""
    missing = [c for c in CODES if c not in trips or c not in vd or c not in res]
    if missing:
        raise BenchError(f"no trip point or DAC output for code(s) {missing[:5]}")
    t = np.array([trips[c] for c in CODES], dtype=float)
    if not np.all(np.isfinite(t)):
        raise BenchError("a trip point is not finite")
    steps = np.diff(t)
    k = int(np.argmax(np.abs(steps)))
    out = dict(
        range_mv=min(trips[63], -trips[-63]) * 1e3,
        trip_p63_mv=trips[63] * 1e3,
        trip_m63_mv=trips[-63] * 1e3,
        trip_0_mv=trips[0] * 1e3,
        step_mv=abs(steps[k]) * 1e3,
        step_pair=(CODES[k], CODES[k + 1]),
        step_min_mv=float(np.min(steps)) * 1e3,
        step_avg_mv=(trips[63] - trips[-63]) / 126 * 1e3,
        nonmonotonic_steps=int(np.sum(steps <= 0)),
        resolution_mv=max(res[c] for c in CODES) * 1e3,
    )
    out["mask_codes_25mv"] = mask_codes(trips, MASK_V)
    for n in sorted({out["mask_codes_25mv"] or 63, *reset_mask_codes().values()}):
        out[f"mask_{n}_mv"] = mask_mv(trips, n)
    g = {c: (trips[c] - trips[0]) / vd[c] for c in CODES if abs(c) >= 8}
    if any(not np.isfinite(v) for v in g.values()):
        raise BenchError("the DAC's output is zero at a code of 8 or more")
    out.update(gain_p63=trips[63] / vd[63], gain_m63=trips[-63] / vd[-63],
               gain_min=min(g.values()), gain_max=max(g.values()))
    return out


MASK_V = 25e-3          # the specification's eye-width mask, +-25 mV


def mask_mv(trips, n):
    """The mask that a threshold of n codes draws, mV: the smaller of trip(+n) and -trip(-n)
    (err_a is set to +n, err_b to -n; a wrong sign reads negative)."""
    if n not in trips or -n not in trips:
        raise BenchError(f"no trip point for code +-{n}")
    return min(trips[n], -trips[-n]) * 1e3


def mask_codes(trips, mask_v=MASK_V):
    """The fewest threshold codes n (1..63) whose mask (mask_mv) is at least mask_v: the code
    count of a mask at least as tall as the specification's at this corner (None: no n does)."""
    for n in range(1, 64):
        if mask_mv(trips, n) >= mask_v * 1e3 - 1e-9:
            return n
    return None


def reset_mask_codes(path=None):
    """The logic's reset values that are threshold codes: {'MaskVReset': n, 'VminReset': n},
    read from rtl/regs.sv (a missing or garbled line raises BenchError)."""
    text = Path(path or ROOT / "rtl" / "regs.sv").read_text()
    out = {}
    for name in ("MaskVReset", "VminReset"):
        m = re.search(rf"localparam\s+logic\s*\[5:0\]\s*{name}\s*=\s*6'd(\d+)\s*;", text)
        if not m:
            raise BenchError(f"rtl/regs.sv: no line `localparam logic [5:0] {name} = 6'dN;`")
        out[name] = int(m.group(1))
    return out


def predict(codes, known, vd, cm):
    """({code: predicted trip}, k) from {code: trip} of the codes measured so far (the
    pilot's; for a retry, the pilot's and the main bank's) and both of each code's own
    DAC outputs: vd = ref_p - ref_n and cm = (ref_p + ref_n) / 2 (V), every code.

    The trip point is trip(0) plus a gain times vd(c), and the gain moves with the
    reference's common mode (the slicer's reference pair and input pair see
    different common modes; at ss, for instance, 16 mV between them gives a gain of
    1.05): gain(c) = r(c) + k (cm(c) - cm(0)).  k is fitted by least squares over the
    known codes of both signs, trip(c) - trip(0) = vd(c) (a_s + b_s |vd(c)| + k (cm(c) -
    cm(0))) with a_s, b_s for each sign, when their common modes spread by CM_FIT_V
    or more and the fit has full rank; else k = 0 (a DAC whose common mode does not
    move: then nothing is lost).  r, the rest of the gain, is interpolated linearly on
    the code between the known codes of the same sign (held at the end value beyond
    them): on the code, not on vd, so that a DAC whose output does not grow with the
    code still gets a prediction (its codes that miss are measured again).  At a
    known code the prediction is its trip point.  A known code whose DAC output has
    the wrong sign, or no code 0, raises."""
    if 0 not in known:
        raise BenchError("no trip point at code 0 to predict from")
    t0, cm0 = known[0], cm[0]
    nz = sorted(c for c in known if c != 0)
    for c in nz:
        if not (np.isfinite(known[c]) and np.isfinite(vd[c]) and np.isfinite(cm[c])):
            raise BenchError(f"code {c}: a trip point or DAC output that is not finite")
        if vd[c] * np.sign(c) <= 0:
            raise BenchError(f"the DAC's output has the wrong sign at code {c}")
    k = 0.0
    dcm = np.array([cm[c] - cm0 for c in nz])
    if nz and np.ptp(np.append(dcm, 0.0)) >= CM_FIT_V:
        cols, names = [], []
        for sgn in (1, -1):
            m = np.array([1.0 if c * sgn > 0 else 0.0 for c in nz])
            if m.sum() == 0:
                continue
            cols.append(m); names.append("a")
            if m.sum() >= 2:
                cols.append(m * np.array([abs(vd[c]) for c in nz])); names.append("b")
        cols.append(dcm); names.append("k")
        v = np.array([vd[c] for c in nz])
        a = np.column_stack(cols) * v[:, None]
        y = np.array([known[c] - t0 for c in nz])
        scale = np.linalg.norm(a, axis=0)
        if len(nz) >= a.shape[1] and np.all(scale > 0):
            an = a / scale
            sv = np.linalg.svd(an, compute_uv=False)
            if sv[-1] > 1e-6 * sv[0]:
                sol = np.linalg.lstsq(an, y, rcond=None)[0] / scale
                k = float(sol[-1])
    out = {}
    for sgn in (1, -1):
        pc = sorted((c for c in nz if c * sgn > 0), key=abs)     # np.interp needs rising codes
        todo = [c for c in codes if c * sgn > 0]
        if not todo:
            continue
        if not pc:
            raise BenchError(f"no code of sign {sgn:+d} to predict from")
        xs = np.array([c * sgn for c in pc])
        rs = np.array([(known[c] - t0) / vd[c] - k * (cm[c] - cm0) for c in pc])
        for c in todo:
            if c in known:
                out[c] = known[c]
            else:
                r = float(np.interp(c * sgn, xs, rs))
                out[c] = t0 + (r + k * (cm[c] - cm0)) * vd[c]
    if 0 in codes:
        out[0] = t0
    return out, k


# ------------------------------------------------------------------ decks

def cells_text():
    return ng.cells_text(CELLS)


def front_deck(cells):
    """Operating point of the front end as rx_slice builds it, mission state
    (scripts/unmurk/ctleout.py front_lines; see the module notes)."""
    v = ng.corner_value("vdd")
    L = ctleout.deck_head(cells, v, 0, "threshold bench: front-end operating point "
                          "(deck written by benches/threshold.py)")
    L += ctleout.front_lines(v, 0)
    L += [".option noopiter", ".control", "set numdgt=10", "op",
          "let vcm_ctle = (v(cp)+v(cn))/2",
          "let vdm_ctle = v(cp)-v(cn)",
          "let refa_cm = (v(rap)+v(ran))/2",
          "let refa_dm = v(rap)-v(ran)",
          "let ref0_dm = v(r0p)-v(r0n)",
          "print vcm_ctle vdm_ctle refa_cm refa_dm ref0_dm",
          f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def dac_op_deck(codes, vcm, cells, nets):
    L = [f"* threshold bench: thr_dac operating point at {len(codes)} codes, corner {ng.corner_name()}, "
         f"sense pins at {vcm:.4f} V (deck written by benches/threshold.py)",
         ng.header_text(), cells, "Vdda vdda 0 {vdd}", f"Vcm cm 0 {vcm:.6f}",
         "Rsp cm sp 50", "Rsn cm sn 50"]
    L += [f"Vth{i} th{i} 0 0" for i in range(6)] + ["Vsg sg 0 0",
          "Xdac th0 th1 th2 th3 th4 th5 sg sp sn rp rn vdda 0 thr_dac",
          ".control", "set numdgt=10", "let vh = @vdda[dc]"]
    for i, c in enumerate(codes):
        b, s = bits_of(c)
        L += [f"alter vth{j} dc = {'vh' if x else '0'}" for j, x in enumerate(b)]
        L += [f"alter vsg dc = {'vh' if s else '0'}", "op",
              f"let rp{i} = v(rp)", f"let rn{i} = v(rn)", f"let id{i} = -i(vdda)",
              f"print rp{i} rn{i} id{i}"]
        for j in range(0, len(nets), 8):
            L.append("print " + " ".join(f"v(xdac.{n})" for n in nets[j:j + 8]))
        L.append(f"echo OPDONE {i}")
    L += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def read_dac_op(log, codes, nets):
    """{code: (ref_p, ref_n, idd, {net: V})} from the dac_op log (blocks in order)."""
    blocks = re.split(r"^OPDONE (\d+)\s*$", log, flags=re.MULTILINE)
    # blocks: [text0, "0", text1, "1", ...]; the values of code i are in text_i
    out = {}
    for i, c in enumerate(codes):
        try:
            idx = blocks.index(str(i), 1)
        except ValueError:
            raise BenchError(f"dac_op: no operating point for code {c}")
        text = blocks[idx - 1]
        m = ng.measures(text, [f"rp{i}", f"rn{i}", f"id{i}"] + [f"v(xdac.{n})" for n in nets])
        out[c] = (m[f"rp{i}"], m[f"rn{i}"], m[f"id{i}"], {n: m[f"v(xdac.{n})"] for n in nets})
    return out


def t_read(k, last=False):
    """When the decision of cycle k is read: T_READ before the next rising edge of the
    source, or for the last cycle of a run (last) T_LAST after its own."""
    if last:
        return T0 + k * PER + T_LAST
    return T0 + (k + 1) * PER - T_READ


def bank_deck(codes, plans, vcm, dac, cells, title, tmax=None, options=None, drive="ctle", sched=None):
    """One slicer a code; plans[i] is a list, one entry a clock cycle, of ("fix", x)
    (apply level x), ("sar", lo, hi) (the first of a bisection over [lo, hi]; the
    following "sar" entries, written ("sar",), halve the bracket by the last
    decision: a 1 moves hi to the level, a 0 moves lo) or ("step", s) (the last
    level plus s after a 0, less s after a 1).  drive "ctle": each slicer's inputs
    behind the network that stands for the CTLE's output (scripts/unmurk/ctleout.py),
    the levels x those of its inputs at DC; "50": behind two 50 ohm bench sources.  sched: the
    step schedule's deck lines (schedule_lines), with tmax its coarse limit; None: one limit."""
    if drive not in DRIVES:
        raise BenchError(f"drive must be one of {DRIVES}, not {drive!r}")
    tmax = TMAX_S if tmax is None else tmax
    options = OPTIONS if options is None else options
    n = len(codes)
    if n == 0 or len(plans) != n:
        raise BenchError("a bank needs one plan a code")
    ncyc = len(plans[0])
    if any(len(p) != ncyc for p in plans):
        raise BenchError("the plans of a bank must have one length")
    v = ng.corner_value("vdd")
    tstop = t_read(ncyc - 1, last=True)
    L = [f"* threshold bench: {title}, {n} slicers (one a code), corner {ng.corner_name()} "
         "(deck written by benches/threshold.py)",
         ng.header_text(), cells,
         "* supplies: vdds the slicers, vdda the thr_dacs, vdd the clock buffers, code ties and loads",
         "Vdd vdd 0 {vdd}", "Vdds vdds 0 {vdd}", "Vdda vdda 0 {vdd}",
         "* clock: 15 ps 20-80 % edges, one 50 ohm and one clk_buf for each slicer (so that the",
         "* edge at each clk_buf does not depend on how many slicers the bank holds)",
         f"Vck cks 0 PULSE(0 {v} {T0 - TR / 2:.5e} {TR:.5e} {TR:.5e} {PER / 2 - TR:.5e} {PER:.5e})",
         ("* inputs: a slicer's two sources at vcm +- g x/2, each behind the network of one side "
          "of the CTLE's output (g: the source's level over the input's at DC)" if drive == "ctle" else
          "* inputs: two 50 ohm sources a slicer at vcm + x/2, vcm - x/2"),
         f"Vcm cm 0 dc {vcm:.6f}"]
    g = ctleout.source_gain() if drive == "ctle" else 1.0
    ic = []
    for i, c in enumerate(codes):
        b, s = bits_of(c)
        h = " ".join("vdd" if x else "0" for x in b + [s])
        x0 = _first_level(plans[i])
        L += [f"* slicer {i}: threshold code {c}",
              f"Vip{i} isp{i} cm dc {x0 * g / 2:.6g}", f"Vin{i} isn{i} cm dc {-x0 * g / 2:.6g}"]
        if drive == "ctle":
            L += ctleout.network_lines(i)
            ic += [f"v({n})={val:.6f}" for n, val in ctleout.dc_nodes(i, vcm, x0).items()]
        else:
            L += [f"Rip{i} isp{i} inp{i} 50", f"Rin{i} isn{i} inn{i} 50"]
        L += [f"Rck{i} cks ckin{i} 50", f"Xckb{i} ckin{i} ck{i} vdd 0 clk_buf",
              f"Cw_ckin{i} ckin{i} 0 {{cwire}}", f"Cw_ck{i} ck{i} 0 {{cw_ck_slicer}}",
              f"Xdac{i} {h} inp{i} inn{i} rp{i} rn{i} vdda 0 thr_dac",
              f"Xsa{i} inp{i} inn{i} rp{i} rn{i} ck{i} qp{i} qn{i} {trimlines.nets(f't{i}_')} dn{i} dp{i} vdds 0 strongarm",
              *trimlines.tie_lines(f"t{i}_", 0),
              f"Clp{i} qp{i} 0 1f", f"Cln{i} qn{i} 0 1f",
              f"Nlpn{i} lp{i} qp{i} 0 0 nmos_lvt l=20n nfin=1", f"Nlpp{i} lp{i} qp{i} vdd vdd pmos_lvt l=20n nfin=1",
              f"Nlnn{i} ln{i} qn{i} 0 0 nmos_lvt l=20n nfin=1", f"Nlnp{i} ln{i} qn{i} vdd vdd pmos_lvt l=20n nfin=1",
              f"Cw_lp{i} lp{i} 0 {{cwire}}", f"Cw_ln{i} ln{i} 0 {{cwire}}",
              f"Cw_inp{i} inp{i} 0 {{cw_ctle_out}}", f"Cw_inn{i} inn{i} 0 {{cw_ctle_out}}",
              f"Cw_rp{i} rp{i} 0 {{cw_ref}}", f"Cw_rn{i} rn{i} 0 {{cw_ref}}"]
        rp, rn, _, nv = dac[c]
        ic += [f"v(rp{i})={rp:.6f}", f"v(rn{i})={rn:.6f}"]
        ic += [f"v(xdac{i}.{net})={val:.6f}" for net, val in nv.items()]
    for j in range(0, len(ic), 6):
        L.append(".ic " + " ".join(ic[j:j + 6]))
    if sched:
        L += ["* the step schedule (scripts/unmurk/stepsched.py): a device on a node of its own that",
              "* bounds the step"] + list(sched)
    L += [options, ".control", f"let vh2 = {v / 2:.6f}", f"let gsrc = {g:.9f}"]
    L += control_lines(plans, tmax, tstop)
    L += [".endc", ".end", ""]
    return "\n".join(L)


def _first_level(plan):
    e = plan[0]
    if e[0] == "fix":
        return float(e[1])
    if e[0] == "sar" and len(e) == 3:
        return 0.5 * (e[1] + e[2])
    if e[0] == "step":
        raise BenchError("a plan cannot start with a step: it steps from the level before")
    raise BenchError(f"a plan must start with a level or a bisection window: {e}")


def control_lines(plans, tmax, tstop):
    n, ncyc = len(plans), len(plans[0])
    c = []
    for i in range(n):
        e = plans[i][0]
        lo, hi = (e[1], e[2]) if e[0] == "sar" else (0.0, 0.0)
        c += [f"let lo{i} = {lo:.9g}", f"let hi{i} = {hi:.9g}", f"let x{i} = {_first_level(plans[i]):.9g}"]
    # only the decisions are kept: with every node saved, each `let` and `alter` of the
    # loop looked through the whole plot (about 50 CPU s a cycle for 127 slicers)
    for j in range(0, n, 16):
        c.append("save " + " ".join(f"qp{i}" for i in range(j, min(j + 16, n))))
    if ncyc > 1:
        c.append(f"stop when time > {t_read(0):.6e}")
    c.append(f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e} uic")
    for k in range(ncyc):
        c.append("let nn = length(time) - 1")
        for i in range(n):
            c += [f"let q{i} = qp{i}[nn]", f"let hx{i} = x{i}/2", f'echo "REC {i} {k} $&hx{i} $&q{i}"']
        if k == ncyc - 1:
            break
        for i in range(n):
            cur, nxt = plans[i][k], plans[i][k + 1]
            if cur[0] == "sar":           # update the bracket by this cycle's decision
                c += [f"let d{i} = q{i} gt vh2",
                      f"let hi{i} = d{i}*x{i} + (1-d{i})*hi{i}",
                      f"let lo{i} = (1-d{i})*x{i} + d{i}*lo{i}"]
            if nxt[0] == "fix":
                c.append(f"let x{i} = {float(nxt[1]):.9g}")
            elif nxt[0] == "sar" and len(nxt) == 3:
                c += [f"let lo{i} = {nxt[1]:.9g}", f"let hi{i} = {nxt[2]:.9g}", f"let x{i} = (lo{i}+hi{i})/2"]
            elif nxt[0] == "sar":
                c.append(f"let x{i} = (lo{i}+hi{i})/2")
            elif nxt[0] == "step" and len(nxt) == 2 and float(nxt[1]) > 0:
                # a 0 (the trip point above the level) steps up, a 1 steps down
                c += [f"let e{i} = q{i} gt vh2", f"let x{i} = x{i} + {float(nxt[1]):.9g}*(1-2*e{i})"]
            else:
                raise BenchError(f"unknown plan entry {nxt}")
            c += [f"let hx{i} = gsrc*x{i}/2", f"let mx{i} = -gsrc*x{i}/2",
                  f"alter vip{i} dc = $&hx{i}", f"alter vin{i} dc = $&mx{i}"]
        c.append("delete all")
        if k + 1 < ncyc - 1:
            c.append(f"stop when time > {t_read(k + 1):.6e}")
        c.append("resume")
    c += ["rusage all", f"echo {DONE}"]
    return c


def sar_plan(lo, hi, n_sar):
    """n_sar halvings of [lo, hi] (the first level is its middle)."""
    if not (np.isfinite(lo) and np.isfinite(hi) and lo < hi and n_sar >= 1):
        raise BenchError(f"bisection window [{lo}, {hi}] with {n_sar} halvings")
    return [("sar", lo, hi)] + [("sar",)] * (n_sar - 1)


def staircase_plan(p, step, n=2):
    """A test at p, then n - 1 steps of `step` toward the trip point (each up after a 0,
    down after a 1): a staircase that brackets a trip point within (n - 1) step of p,
    to one step; a trip point further away leaves every decision alike (not bracketed)."""
    if not (np.isfinite(p) and np.isfinite(step) and step > 0 and int(n) >= 2):
        raise BenchError(f"staircase from {p} by {step} over {n} tests")
    return [("fix", float(p))] + [("step", float(step))] * (int(n) - 1)


def pair_plan(p, half, low_first=True):
    """Two tests: p - half and p + half, in either order."""
    a, b = ("fix", p - half), ("fix", p + half)
    return [a, b] if low_first else [b, a]


# ------------------------------------------------------------------ runs

_SCHEDULE = {}


def schedule_lines(vcm, dac, cells, folder):
    """The banks' step schedule (slicerbank's: its timing run of one instance at threshold 0,
    trim 0, clocked as these banks are, then its windows), made once a run of this bench at
    (vcm, the code-0 DAC outputs) in `folder` and reused by its banks; BenchError where the
    timing run or the device's build fails."""
    key = (round(float(vcm), 9), round(float(dac[0][0]), 9), round(float(dac[0][1]), 9), hash(cells))
    if key not in _SCHEDULE:
        try:
            tm = slicerbank.bank_timing(vcm, {0: (dac[0][0], dac[0][1], dac[0][3])}, cells, folder)
            win = slicerbank.bank_windows(tm)
            _SCHEDULE[key] = stepsched.deck_lines(stepsched.build(folder), win, PER, T0)
        except (slicerbank.BankError, stepsched.StepError) as e:
            raise BenchError(f"the banks' step schedule: {e}") from None
        print("# step schedule: " + " ".join(f"{k} {v * 1e12:.2f} ps" for k, v in tm.items() if k != "tau")
              + f", tau {tm['tau'] * 1e12:.2f} ps", flush=True)
    return _SCHEDULE[key]


def run_bank(codes, plans, vcm, dac, cells, folder, name, drive="ctle"):
    sched = schedule_lines(vcm, dac, cells, Path(folder).parent / "step_schedule")
    deck = bank_deck(codes, plans, vcm, dac, cells, name, tmax=slicerbank.STEP_COARSE, drive=drive, sched=sched)
    log = ng.run(deck, folder, name=name, done_marker=DONE)
    return judge_bank(log, len(codes), len(plans[0]), 0, ng.corner_value("vdd"))


def measure(codes, first_plans, vcm, dac, cells, folder, name, retries, drive="ctle"):
    """{code: (trip, resolution)}: the codes with first_plans, then each code not
    bracketed again by each retry in turn; retries is a list of (name, plans), plans a
    function (codes, results so far) -> one plan for each of those codes.  A code not
    bracketed after the last raises.  Returns (results, retried codes)."""
    out, todo = {}, list(codes)
    stages = [("", lambda cs, got: first_plans)] + [("_" + r, f) for r, f in retries]
    retried = []
    for k, (suffix, plans) in enumerate(stages):
        if not todo:
            break
        pl = plans(list(todo), dict(out))
        if k > 0:
            retried += [c for c in todo if c not in retried]
            print(f"# {name}: codes {todo} not bracketed; again ({suffix[1:]})", flush=True)
        res = run_bank(todo, pl, vcm, dac, cells, folder / f"{name}{suffix}", f"{name}{suffix}", drive)
        nxt = []
        for c, r in zip(todo, res):
            if r is None:
                nxt.append(c)
            else:
                out[c] = r
        todo = nxt
    if todo:
        raise BenchError(f"{name}: trip point not bracketed after the last retry at code(s) {todo}")
    return out, retried


def pilot_plans(codes, vd):
    """Bisection at each code, N_PILOT halvings of a window from the DAC's own output vd:
    gains GAIN_LO .. GAIN_HI on it, widened by PILOT_PAD_V each side."""
    plans = []
    for c in codes:
        lo = min(GAIN_LO * vd[c], GAIN_HI * vd[c]) - PILOT_PAD_V
        hi = max(GAIN_LO * vd[c], GAIN_HI * vd[c]) + PILOT_PAD_V
        plans.append(sar_plan(lo, hi, N_PILOT))
    return plans


def bisection_about(centre):
    """A retry: bisection of +-RETRY_HALF_V about centre(codes, results so far)[code], N_RETRY halvings."""
    def plans(cs, got):
        ctr = centre(cs, got)
        return [sar_plan(ctr[c] - RETRY_HALF_V, ctr[c] + RETRY_HALF_V, N_RETRY) for c in cs]
    return plans


def staircase_about(centre):
    """A retry: a staircase of two tests, STEP_V apart, from centre(codes, results so far)[code]
    (a trip point within STEP_V of it either side is bracketed to STEP_V)."""
    def plans(cs, got):
        ctr = centre(cs, got)
        return [staircase_plan(ctr[c], STEP_V, 2) for c in cs]
    return plans


def wide(cs, got):
    """The last retry: bisection of WIDE_V, N_WIDE halvings."""
    return [sar_plan(WIDE_V[0], WIDE_V[1], N_WIDE) for _ in cs]


def main():
    tools.need('threshold', ['ngspice', 'openvaf'])
    cost.track("threshold")
    folder = ng.work_dir("threshold")
    cells = cells_text()
    for c in CELLS:
        if f".subckt {c}" not in cells.lower():
            raise BenchError(f"the cells' netlist has no {c}")
    nets = slicerbank.dac_nets(cells)
    print(f"# corner {ng.corner_name()}", flush=True)

    log = ng.run(front_deck(cells), folder / "front", "front", done_marker=DONE)
    fr = ng.measures(log, ["vcm_ctle", "vdm_ctle", "refa_cm", "refa_dm", "ref0_dm"])
    vcm = fr["vcm_ctle"]
    if not 0.3 < vcm < 0.7:
        raise BenchError(f"the CTLE's output common mode {vcm:.4f} V is not plausible")

    log = ng.run(dac_op_deck(CODES, vcm, cells, nets), folder / "dac_op", "dac_op", done_marker=DONE)
    dac = read_dac_op(log, CODES, nets)
    vd = {c: dac[c][0] - dac[c][1] for c in CODES}
    cm = {c: 0.5 * (dac[c][0] + dac[c][1]) for c in CODES}

    # the network that stands for the CTLE's output, against the CTLE at this corner
    zmis, (zf_hz, zfe, _) = ctleout.check(cells, ng.corner_value("vdd"), folder / "zout", vcm)
    print(f"# the slicers' network within {zmis * 100:.2f} % of the CTLE's output impedance to "
          f"{ctleout.ZOUT_CHECK_HZ / 1e9:g} GHz (one side: " + ", ".join(
              f"{abs(z):.0f} ohm at {f / 1e9:g} GHz" for f, z in zip(zf_hz, zfe) if f <= ctleout.ZOUT_CHECK_HZ) + ")",
          flush=True)

    # pilot: bisection at a few codes, in a window from the DAC's own output
    got, pretried = measure(PILOT_CODES, pilot_plans(PILOT_CODES, vd), vcm, dac, cells, folder, "pilot",
                            [("retry", bisection_about(lambda cs, g: vd)), ("wide", wide)])
    # beside it, the ends with the inputs on 50 ohm bench sources (the slicer as a bench that
    # does not load it as the CTLE does would read it)
    got50, _ = measure([63, -63], pilot_plans([63, -63], vd), vcm, dac, cells, folder, "ends_50ohm",
                       [("retry", bisection_about(lambda cs, g: vd)), ("wide", wide)], drive="50")
    pilot = {c: got[c][0] for c in PILOT_CODES}
    for c in PILOT_CODES:
        print(f"# pilot code {c:+d}: trip {got[c][0] * 1e3:.3f} mV (bracket {got[c][1] * 1e3:.3f} mV), "
              f"DAC output {vd[c] * 1e3:.3f} mV, common mode {cm[c]:.5f} V", flush=True)
    trips = dict(pilot)
    tres = {c: got[c][1] for c in PILOT_CODES}

    # main: every other code, a staircase of two tests from its prediction (the pilot's
    # codes are not measured again: their trip points are the pilot's)
    main_codes = [c for c in CODES if c not in pilot]
    pred, k_pilot = predict(main_codes, pilot, vd, cm)

    def refit(cs, got_main):
        """The retries' centres: the prediction from the pilot's and the main bank's trip points."""
        known = dict(pilot) | {c: r[0] for c, r in got_main.items()}
        return predict(cs, known, vd, cm)[0]

    plans = [pair_plan(pred[c], HALF_BRACKET, low_first=(c % 2 == 0)) for c in main_codes]
    got, retried = measure(main_codes, plans, vcm, dac, cells, folder, "main",
                           [("retry", staircase_about(refit)), ("bisection", bisection_about(refit)),
                            ("wide", wide)])
    trips |= {c: got[c][0] for c in main_codes}
    tres |= {c: got[c][1] for c in main_codes}
    print(f"# main bank: {len(main_codes) - len(retried)} of {len(main_codes)} codes bracketed at their "
          f"prediction (k {k_pilot:.4f} /V from the pilot)", flush=True)

    f = figures(trips, vd, tres)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"vcm_ctle_v = {vcm:.4f}")
    print(f"vdm_ctle_mv = {fr['vdm_ctle'] * 1e3:.4f}")
    print(f"ref_cm_in_place_v = {fr['refa_cm']:.4f}")
    print(f"ref0_dm_in_place_mv = {fr['ref0_dm'] * 1e3:.4f}")
    print(f"dac_cm_code0_v = {cm[0]:.4f}")
    print(f"dac_cm_spread_mv = {(max(cm.values()) - min(cm.values())) * 1e3:.3f}")
    print(f"dac_diff_code0_mv = {vd[0] * 1e3:.4f}")
    print(f"dac_diff_p63_mv = {vd[63] * 1e3:.3f}")
    print(f"dac_diff_m63_mv = {vd[-63] * 1e3:.3f}")
    print(f"dac_step_avg_mv = {(vd[63] - vd[-63]) / 126 * 1e3:.4f}")
    dsteps = np.diff([vd[c] for c in CODES])
    print(f"dac_step_min_mv = {dsteps.min() * 1e3:.4f}")
    print(f"dac_step_max_mv = {dsteps.max() * 1e3:.4f}")
    print(f"dac_current_max_ua = {max(d[2] for d in dac.values()) * 1e6:.2f}")
    print(f"codes_measured = {len(trips)}")
    print(f"codes_retried = {len(retried)}")
    print(f"gain_cm_per_v = {k_pilot:.4f}")
    print(f"pilot_codes_retried = {len(pretried)}")
    print(f"trip_p63_mv = {f['trip_p63_mv']:.3f}")
    print(f"trip_m63_mv = {f['trip_m63_mv']:.3f}")
    print(f"trip_0_mv = {f['trip_0_mv']:.3f}")
    print(f"trip_p63_50ohm_mv = {got50[63][0] * 1e3:.3f}")
    print(f"trip_m63_50ohm_mv = {got50[-63][0] * 1e3:.3f}")
    print(f"ctle_over_50ohm_p63 = {trips[63] / got50[63][0]:.4f}")
    print(f"ctle_over_50ohm_m63 = {trips[-63] / got50[-63][0]:.4f}")
    print(f"zout_misfit_pct = {zmis * 100:.2f}")
    print(f"step_avg_mv = {f['step_avg_mv']:.4f}")
    print(f"step_min_mv = {f['step_min_mv']:.3f}")
    print(f"# largest step between codes {f['step_pair'][0]:+d} and {f['step_pair'][1]:+d}")
    print(f"nonmonotonic_steps = {f['nonmonotonic_steps']}")
    print(f"gain_p63 = {f['gain_p63']:.4f}")
    print(f"gain_m63 = {f['gain_m63']:.4f}")
    print(f"gain_min = {f['gain_min']:.4f}")
    print(f"gain_max = {f['gain_max']:.4f}")
    print(f"tmax_ps = {slicerbank.STEP_COARSE * 1e12:.2f}")
    print(f"tmin_limit_ps = {slicerbank.STEP_FINE * 1e12:.2f}   # over the pin clock's edge (the step schedule)")
    print(f"resolution_mv = {f['resolution_mv']:.3f}")
    print(f"range_mv = {f['range_mv']:.3f}")
    print(f"step_mv = {f['step_mv']:.3f}")
    # The mask that the logic's threshold codes draw at this corner (err_a at +n, err_b at -n).
    print(f"mask_codes_25mv = {f['mask_codes_25mv'] if f['mask_codes_25mv'] is not None else -1}")
    for k, n in reset_mask_codes().items():
        print(f"# {k} in rtl/regs.sv: {n} codes")
    for k in sorted((k for k in f if re.fullmatch(r"mask_\d+_mv", k)), key=lambda k: int(k.split("_")[1])):
        print(f"{k} = {f[k]:.3f}")
    print(f"cost_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ng.SpiceError, BenchError, slicerbank.BankError, OSError, ValueError) as e:
        print(f"threshold: FAILED: {e}", file=sys.stderr)
        sys.exit(1)
