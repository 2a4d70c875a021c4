"""Trip points of many strongarm slicers at once: one transient deck, a search inside it.

The model's parameter file needs the slicer's input-referred trip point at
trim and threshold codes to 0.25 mV or better (scripts/unmurk/modelparams.py
says which codes it measures and how it fills the others).  A strongarm in a
transient at a 1 ps step costs about a CPU second a clock cycle, and
staircases need some 40 cycles a code to reach that resolution from a +-0.2 V
window (three passes of a dozen levels, each with its warm-up).  This module
puts one strongarm for each code in one deck and finds every trip point in
the same transient by a successive-approximation search that ngspice itself
runs (12 cycles a code from the +-0.2 V window, 7 from a 12.5 mV one):

- Deck (bank_deck): each instance is a circuits/strongarm.sp with its 10 trim
  lines at its code, each through the logic output's R_LINE from vdd or vss
  (scripts/unmurk/trimlines.py), its ref_p/ref_n driven by its own
  circuits/thr_dac.sp (threshold bits tied off likewise; the thr_dac outputs
  start at their DC operating point by `.ic`), its clock from its own
  circuits/clk_buf.sp driven by the bench clock (6.25 GHz, 15 ps 20-80 %
  edges) through its own 50 ohm, so that no instance sees another's clock
  load or kickback and a trip point does not depend on the bank it is
  measured in (with one 50 ohm for all the clk_buf inputs, trim +16 read
  68.07 mV in a bank of 8 and 70.80 mV in a bank of 48 at ff, earlier
  runs), its q_p and q_n each loaded by 1 fF and a 1-fin
  inverter (a flip-flop input, as in slicer_char), its in_p/in_n each from a
  bench source behind the network that stands for one side of the CTLE's
  output (scripts/unmurk/ctleout.py), the sources at vcm +- g x/2 so that x is
  the inputs' level at DC (g, the thr_dac's sense resistors on the network,
  1.0034 at tt), the network's nodes set by `.ic` to their DC state.  Behind
  50 ohm the trip points read 2 to 3 % lower at the ends (notes: the slicers
  measured behind 50 ohm); the step and start-up measurements below were made
  with the inputs behind 50 ohm.  The run starts with
  `uic` as slicer_char's do (see the strongarm bench start-up note).
- Search (schedule, control_lines): one decision a clock cycle.  The
  transient stops 15 ps before each rising edge of the clock source, when the
  set-reset latch holds the cycle's decision; the .control script reads q_p of
  every instance, sets each instance's next input difference, `alter`s its two
  sources and resumes.  Cycles: one warm-up at the window's low end, then
  N_SAR halvings of the bracket [lo, hi] (x = (lo + hi) / 2: a 1 moves hi to
  x, a 0 moves lo to x; n_warm=0: no warm-up, the first test at the window's
  middle).  A window of 0.4 V and 11 halvings leave a bracket
  of 0.195 mV.  A trip point outside the window shows as a record of one
  decision only, which raises (OutsideWindow).  The last cycle sets no
  level after it, so its decision is read, and the run ends, T_LAST
  (105 ps) after its own rising source edge (t_last) rather than 145 ps:
  the slicer's clock arrives about 18 ps after the source's and q_p settles
  about 45 ps after that at 0.5 mV of input (tt), and only 2.1 ps later
  (the regeneration's time constant) for each factor e less input.  The same time grid as
  before up to that read (the transient is the same), 40 ps less a bank.
  A decision of a search read more than RESOLVED (0.1) of vdd from either
  rail is not resolved: it is left out of the record, and it stands only where
  its level lies within UNRESOLVED_NEAR_V (0.1 mV) of the bracket that the
  resolved decisions leave, an input at the trip point to within the slicer's
  resolving window; anywhere else it raises BankError (a latch not settled when
  read, away from its trip point).  At 1x wire load no decision was ever left
  unresolved (below); at ss with the wire load inside the blocks doubled, two
  slicers of 17 in the main threshold bank and one in the main trim bank left
  one decision each between the rails, each a test at the middle of a
  0.195 mV bracket (notes: the slicer banks at ss with the wire load doubled).  In the block
  runs by hand (pilot, main_thr, main_trim at tt, ss and ff) every
  decision read lay within 3e-5 (tt), 3.3e-3 (ss) and 5e-4 (ff) of vdd from
  a rail, the last ones at 105 ps as the others at 145 ps, and every
  record and model_params.txt were those of the runs that read the last
  decision at 145 ps (notes: the model's block runs' cost).
- Reading (read_records, trip_from_record): every decision is echoed to the
  log with the level applied; the trip point is taken again here from that
  record alone: every level that decided 0 must lie below every level that
  decided 1, and the trip point is the middle of the highest 0 and the lowest
  1 (their distance is the resolution).  The same function reads a staircase
  in either direction.
- Direction (schedule's approach): in the plain search the cycle before a
  test is the previous test, whose decision may be either.  A directed search
  puts before each test a cycle one DELTA_V below its level ('up': the last
  step of a rising staircase) or above it ('down'), so that the two give the
  trip point of a rising and of a falling staircase of DELTA_V steps (see the
  note on strongarm hysteresis).  scripts/unmurk/modelparams.py no longer
  runs it (its notes give the last figures); run_bank(approach=...) does.
- Windows (bank_deck's window): one (lo, hi) for every instance, or one
  for each.  Put about a predicted trip point, a window of 12.5 mV and 6
  halvings give the same 0.195 mV bracket as 0.4 V and 11 halvings in 7
  cycles instead of 12 (scripts/unmurk/modelparams.py places them from a
  coarse pilot bank).  A trip point outside its window raises OutsideWindow
  (a BankError), so that the caller can measure the bank again with wider
  windows; it is never read as a value.
- Step schedule (run_bank's default; scripts/unmurk/stepsched.py): the step
  limit follows the clock, as the mismatch bench's does: STEP_FINE (1 ps)
  over the pin clock's rising edge (2 ps before its 10 % point to 2 ps after
  its 90 % point), STEP_INT (2 ps) to 2 ps after the integration's end,
  STEP_REGEN x tau (at most 4 ps) to 2 ps after the clock's fall, STEP_COARSE
  (4 ps) in the reset phase.  The windows come from a timing run of one
  instance (trim 0, threshold 0, 0.2 mV, 0.5 ps steps, its second cycle; about
  3 CPU s) in the bank's folder before each bank; every instance is clocked
  the same way (its own 50 ohm and clk_buf from the one source), so its edges
  are the timing run's.  Timing measured by hand (tt / ss / ff, relative to
  the source edge): pin clock 10 % at 16.11 / 20.09 / 13.35 ps, 90 % at 20.88
  / 27.97 / 16.80, integration's end 28.94 / 36.97 / 24.08, fall 99.04 /
  103.43 / 96.09, tau 2.28 / 3.13 / 1.75 ps.  Against TMAX = 1 ps all
  through, in the block runs by hand with signoff's corner headers (the same
  tree otherwise): main_trim 2788 / 2688 / 2862 -> 1336 / 1333 / 1477 Newton
  iterations (884 -> 368 / 353 / 396 time points) at tt / ss / ff, the three
  banks' ngspice CPU seconds about half; the trim table within 0.22 / 0.59 /
  0.47 mV (rms 0.13 / 0.16 / 0.28), the threshold table within 0.00 / 0.20 /
  0.39 mV, every other slicer figure the same.  A trim bank of 17 at tt
  (by hand, the same search levels): every trip point within one 0.098 mV
  step of the 1 ps one, 42.9 against 82.6 CPU s.  The main trim bank at ss
  against the same bank at 0.25 ps all through (17 trip points, 0.098 mV
  brackets): the schedule within 0.195 mV of it, 1 ps within 0.293 mV; the
  knots' trims are what the tables interpolate between, so the tables' moves
  above (up to 0.59 mV at ss, at interpolated codes) follow from these.  tmax given to run_bank: that
  one limit all through instead (bring-up; the measurements below).
- Time step and method without the schedule: trapezoidal, largest step TMAX = 1 ps at every
  corner.  Measured by hand (this tree, runs in build/bank_cost) on a bank
  of 7 (trims 0, +-31, +16 at threshold 0; thresholds +-63, +32 at trim 0;
  input common mode 0.5272 / 0.4743 / 0.5830 V at tt / ss / ff), each window
  +-6.25 mV about a coarse search's trip point and 10 halvings (a 0.012 mV
  bracket), against the same deck at 0.5 ps (trap): at 1 ps every trip point
  lies within 0.62 mV (tt, trim -31), 0.32 mV (ss, trim +31) and 0.60 mV
  (ff, trim +16) of the 0.5 ps one; thresholds within 0.02 / 0.05 / 0.38 mV.
  The fine step itself is not converged to better than about 0.25 mV: at ff
  0.25 ps moved trims +-31 by 0.24 mV from 0.5 ps (the rest by 0.024 mV or
  less), and against 0.25 ps the 1 ps errors at ff are at most 0.59 mV (trim
  +16; +-31 0.07 / 0.10 mV, thresholds 0.40 mV).  The error does not shrink
  smoothly with the step: it depends on where the time points fall about
  the edges and the regeneration, and is about 0.3 to 0.6 mV at 1 ps.  At
  2 ps (trap) it grows to 0.60 / 1.65 / 5.42 mV (tt / ss / ff, trims +-31).
  Gear (`.options method=gear maxord=2`) is worse at every step tried:
  0.78 / 0.20 / 2.63 mV at 1 ps and 4.79 / 0.64 mV (tt / ss) at 2 ps, the
  trims moved the other way from trap's.  trtol=1 at 2 ps (ff) gave 1112
  time points against 1109 and the same trip points to the last digit: the
  steps are set by TMAX, not by the truncation-error control.  The bench
  clock's PULSE corners add 8 % time points at 1 ps (2058 for a 1895 ps run)
  and 17 % at 2 ps; a smooth clock (scripts/unmurk/lanepick.py clock_source,
  no breakpoints) was tried before and moved trip points by about 1 mV (the
  edge's shape, not the step).  At 5 ps the run met a singular matrix at a
  trim capacitor's internal node.
- Options (OPTIONS): KLU, the sparse solver (`.options klu`).  On a bank of
  8 (trims 0, +-31, 16, 1, thresholds +-63, 32) it gave the same trip points
  as the default solver to the last digit at tt and at ff, at 0.94 against
  0.98 CPU s (tt) and 0.69 against 0.74 CPU s (ff) an instance and a clock
  cycle; in a bank of 48 the default solver's reorder, factor and solve took
  90 of 634 s.  (KLU is for these transients only; ngspice-45's .noise
  breaks under it.)
- Start and warm-up: the first rising edge of the source at T0 = 60 ps after
  the `uic` start, then one warm-up cycle (n_warm=1).  On the bank of 7 at
  1 ps with each window's middle put 0.1 mV above or below (instances in
  turn) the 1 ps trip point, so that the first test must decide one way:
  with no warm-up (n_warm=0) the first decision was wrong at ff (trims +-31)
  and at ss (thresholds +-63, +32), and those trip points read 0.106 mV off;
  with one warm-up cycle the only wrong first test left was trim +31's (ff:
  0.106 mV at T0 150 ps and at 60 ps; ss: 0.131 mV at 60 ps), every other
  trip point within 0.03 mV of the 1 ps run, and the two starts within
  0.012 mV of each other at ff (the bracket).  T0 was 150 ps before; 60 ps
  saves 90 ps a run (7 % of a main bank).  Trim +31's first test shows that
  its trip point still moves by 0.1 mV or more over the first cycles (cause
  not measured; the thr_dac's outputs sit on 100 fF behind 150 kohm, 15 ns;
  earlier runs found threshold 63 0.2 to 0.4 mV further out after 60 and 180
  warm-up cycles at ff).
  scripts/unmurk/modelparams.py's banks now run with n_warm=0: on its trim bank
  at ff (17 instances, each clk_buf behind its own 50 ohm) one warm-up cycle
  gave every trip point the same to the last digit.
- Cost: the device evaluation of the strongarm, its thr_dac and clk_buf
  (matrix load: 86 of 95 s of the bank of 7 at tt, 1 ps); at 1 ps 1.2 to 1.4 CPU s an
  instance and a clock cycle on the shared machine (bank of 7, 11.8 cycles:
  102 / 114 / 115 CPU s at tt / ss / ff), 2.0 to 2.2 at 0.5 ps; 3.1 Newton
  iterations a time point.
- Saved vectors: only each instance's q_p (`save`, sixteen a line, before the
  transient), the vectors that the .control loop reads; the trip points come
  from the echoed records alone and nothing reads the waveforms afterwards.
  With every node saved, each `let` and `alter` of the loop looked through the
  whole plot (about 500 equations an instance: 8,630 in the 17-instance trim
  bank).  In scripts/unmurk/modelparams.py's write() at tt (by hand, schematic,
  before on e4f0dff, after with the save lines alone on 2cd6240) the part of
  each bank's run outside its transient analysis (ngspice's rusage: total
  elapsed less analysis time) fell from 5.86 to 0.18 s (main_trim), 1.20 to
  0.25 s (main_thr) and 0.32 to 0.11 s (pilot); every REC line and
  model_params.txt the same byte for byte.  The two main_trim decks run at
  once, one a core, then the cores swapped: 99.3 / 88.0 CPU s before, 94.3 /
  80.5 after; main_thr 54.7 / 52.7 before, 46.9 / 54.2 after (its 1 to 2 s
  cut lies within the shared machine's spread).  The cost grows with the
  instances times the plot's size: the threshold bench's 127-slicer banks
  lost about 50 CPU s a cycle to it.

- The thr_dac's operating points (dac_op_deck: one .op a code, 127 codes, for the
  banks' `.ic` and the model's threshold tables): the plain Newton start of each .op
  failed at every code and ngspice went on to gmin stepping, which converged; the deck
  starts there (`.option noopiter`).  By hand at tt (the block runs' deck, 127 codes):
  17,394 -> 4,567 Newton iterations, 15.7 -> 5.4 s of analysis on the shared machine;
  every printed output within 0.18 uV of the plain start's (both are converged
  operating points; the thr_dac's step is 1.8 mV).  A `.nodeset` from code 0's
  operating point (every node) did not help (4,694 iterations with noopiter; without it
  30 of 127 .op converged directly and the rest went to gmin stepping); one .dc sweep of
  an index driving the code bits took 52,645 iterations and stopped at the sign change.

Every failure (ngspice error or early end, a missing or garbled record, a trip
point outside the window, decisions that are not monotonic in the level in a
directed search) raises BankError or ngspice.SpiceError naming what failed.
"""
import re
from pathlib import Path

import numpy as np

from . import ctleout, ngspice, stepsched, trimlines

PER = 160e-12        # 6.25 GHz half-rate clock period
T0 = 60e-12          # first rising edge (50 %) of the bench clock source (after the uic start; see the module notes)
TR = 25e-12          # its 0-100 % edge: 15 ps 20-80 %
T_READ = 15e-12      # decisions are read this long before the next rising source edge ...
T_LAST = 105e-12     # ... but the last one this long after its own rising source edge, where the run ends
RESOLVED = 0.1       # a decision read within this fraction of vdd from a rail (else not resolved)
# An unresolved decision is accepted (left out of the record) where its level lies within this of
# the bracket that the resolved decisions leave: an input that close to the trip point may leave
# the latch between its states when read (ss with the wire load doubled; see the module notes).
UNRESOLVED_NEAR_V = 0.1e-3
N_SAR = 11           # halvings of the window
WINDOW_V = (-0.2, 0.2)
DELTA_V = 1e-3       # the step of the staircase that a directed search stands for
TMAX = 1e-12         # the transient's largest step without the step schedule (see the module notes)
# The step schedule (scripts/unmurk/stepsched.py; see the module notes, Time step): the limit
# over the pin clock's rising edge, over the rest of the integration, in the regeneration
# window (times the latch's tau, at most STEP_COARSE) and elsewhere; the windows' margins; the
# timing run's step and input level (one instance, trim 0, threshold 0, no search).
STEP_FINE = 1e-12
STEP_INT = 2e-12
STEP_REGEN = 1.5
STEP_COARSE = 4e-12
STEP_LEAD = 2e-12
STEP_TAIL = 2e-12
TIMING_STEP = 0.5e-12
TIMING_LEVEL = 0.2e-3
TIMING_DONE = "UNMURK_BANK_TIMING_DONE"


def tmax_for_corner():
    """The banks' largest step at this corner: the step schedule's coarse limit (STEP_COARSE) at
    every corner; its finer limits follow the clock (see the module notes, Time step)."""
    return STEP_COARSE


OPTIONS = ".options klu"     # KLU (see the module notes)
DONE = "UNMURK_BANK_DONE"
CELLS = ["strongarm", "thr_dac", "clk_buf"]


class BankError(RuntimeError):
    """A bank run's record is missing, garbled or does not give a trip point."""


class OutsideWindow(BankError):
    """Every decision of a search was the same: the trip point lies outside its window."""


def dac_nets(cells):
    """The local nets (di_*) of thr_dac in the cells' netlist text (the nets a deck sets by
    `.ic` from the DAC's operating point); no thr_dac in the text raises BankError."""
    import re
    m = re.search(r"^\s*\.subckt\s+thr_dac\b(.*?)^\s*\.ends", cells, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not m:
        raise BankError("the cells' netlist has no thr_dac")
    body = "\n".join(ln.split("$")[0] for ln in m.group(1).splitlines() if not ln.lstrip().startswith("*"))
    return sorted(set(re.findall(r"\b(di_\w+)", body)))


def bits_of(code, nbits):
    """Sign-magnitude code -> (magnitude bits LSB first, sign bit); as slicer_char."""
    m = abs(int(code))
    if m >= 2 ** nbits:
        raise BankError(f"code {code} outside {nbits} magnitude bits")
    return [(m >> i) & 1 for i in range(nbits)], int(code < 0)


def schedule(n_sar=N_SAR, approach=None, n_warm=1):
    """The kinds of the clock cycles, in order.

    'warm' (at the window's low end, not judged), 'sar' (a halving: the
    middle of the bracket), 'pre' (just before a 'sar' cycle, at that cycle's
    level less DELTA_V for approach 'up', plus DELTA_V for 'down': the step
    before it of a rising or falling staircase; not judged).  approach None:
    warm and n_sar halvings; 'up' / 'down': each halving preceded by its 'pre'.
    n_warm > 1: that many warm-up cycles, alternating between the window's low
    end ('warm') and its high end ('warmh'), decisions 0 and 1 as in data.
    """
    if approach not in (None, "up", "down"):
        raise ValueError(f"approach must be None, 'up' or 'down', not {approach!r}")
    if int(n_warm) < 0:
        raise ValueError(f"n_warm must be 0 or more, not {n_warm!r}")
    s = ["warm" if j % 2 == 0 else "warmh" for j in range(int(n_warm))]
    for _ in range(n_sar):
        if approach is not None:
            s.append("pre")
        s.append("sar")
    return s


def t_read(k, t0=T0):
    """Time at which cycle k's decision is read (15 ps before rising source edge k + 1)."""
    return t0 + (k + 1) * PER - T_READ


def t_last(k, t0=T0):
    """Time at which the last cycle, k, is read and the run ends: T_LAST after its rising source
    edge (no level follows it, so nothing waits for the next edge)."""
    return t0 + k * PER + T_LAST


def _bit_net(bit):
    return "vdd" if bit else "0"


def windows_of(window, n):
    """n (lo, hi) pairs from one (lo, hi) for all, or a list of n; each must have lo < hi."""
    w = list(window)
    if len(w) == 2 and np.ndim(w[0]) == 0:
        w = [tuple(w)] * n
    if len(w) != n:
        raise BankError(f"{len(w)} windows for {n} slicers")
    out = []
    for i, pair in enumerate(w):
        lo, hi = float(pair[0]), float(pair[1])
        if not (np.isfinite(lo) and np.isfinite(hi) and lo < hi):
            raise BankError(f"window {pair} of slicer {i}: low end not below high end")
        out.append((lo, hi))
    return out


def bank_deck(slicers, vcm, dac_ic, cells_text, window=WINDOW_V, n_sar=N_SAR, approach=None,
              tmax=TMAX, title="slicer bank", options=OPTIONS, n_warm=1, t0=T0, sched=None):
    """The deck: one strongarm (with its thr_dac and clk_buf) for each (trim, thr) pair.

    vcm: the input common mode (V); dac_ic: {thr code: (ref_p, ref_n, {node: V})} of the
    thr_dac's DC operating point at this corner with its sense pins at vcm (dac_levels); cells_text: the leaf cells'
    netlists (strongarm, thr_dac, clk_buf); window: one (lo, hi) of the
    differential input for every slicer, or a list with one for each.  sched: the step
    schedule's deck lines (stepsched.deck_lines), or None for one limit, tmax.
    """
    if not slicers:
        raise BankError("no slicers in the bank")
    wins = windows_of(window, len(slicers))
    v = ngspice.corner_value("vdd")
    kinds = schedule(n_sar, approach, n_warm)
    tstop = t_last(len(kinds) - 1, t0)
    lines = [
        f"* {title}: {len(slicers)} strongarm, corner {ngspice.corner_name()} "
        "(deck written by scripts/unmurk/slicerbank.py)",
        ngspice.header_text(),
        cells_text,
        "* supplies: vdds the slicers, vdda the thr_dacs, vdd the clock buffers, code ties and loads",
        "Vdd vdd 0 {vdd}",
        "Vdds vdds 0 {vdd}",
        "Vdda vdda 0 {vdd}",
        "* clock: 15 ps 20-80 % edges, 50 ohm to each slicer's own clk_buf (no clock node shared)",
        f"Vck cks 0 PULSE(0 {v} {t0 - TR / 2:.5e} {TR:.5e} {TR:.5e} {PER / 2 - TR:.5e} {PER:.5e})",
        "* inputs: a slicer's two sources at vcm +- g x/2, each behind the network of one side of the",
        "* CTLE's output (scripts/unmurk/ctleout.py; g: the source's level over the input's at DC)",
        f"Vcm cm 0 dc {vcm:.6f}",
    ]
    g = ctleout.source_gain()
    ic = []
    for i, (trim, thr) in enumerate(slicers):
        hb, hs = bits_of(thr, 6)
        if thr not in dac_ic:
            raise BankError(f"no thr_dac operating point for code {thr}")
        rp, rn = dac_ic[thr][0], dac_ic[thr][1]
        inner = dac_ic[thr][2] if len(dac_ic[thr]) > 2 else {}
        x0 = first_level(kinds[0], wins[i]) / 2
        h = " ".join(_bit_net(b) for b in hb + [hs])
        lines += [
            f"* slicer {i}: trim {trim}, threshold {thr}, window {wins[i][0] * 1e3:.4f} .. "
            f"{wins[i][1] * 1e3:.4f} mV",
            f"Vip{i} isp{i} cm dc {x0 * g:.6g}",
            f"Vin{i} isn{i} cm dc {-x0 * g:.6g}",
            *ctleout.network_lines(i),
            f"Rck{i} cks ckin{i} 50",
            f"Xckb{i} ckin{i} ck{i} vdd 0 clk_buf",
            f"Cw_ck{i} ck{i} 0 {{cw_ck_slicer}}",
            f"Xdac{i} {h} inp{i} inn{i} rp{i} rn{i} vdda 0 thr_dac",
            f"Xsa{i} inp{i} inn{i} rp{i} rn{i} ck{i} qp{i} qn{i} {trimlines.nets(f't{i}_')} dn{i} dp{i} vdds 0 strongarm",
            *trimlines.tie_lines(f"t{i}_", trim),
            f"Clp{i} qp{i} 0 1f",
            f"Cln{i} qn{i} 0 1f",
            f"Nlpn{i} lp{i} qp{i} 0 0 nmos_lvt l=20n nfin=1",
            f"Nlpp{i} lp{i} qp{i} vdd vdd pmos_lvt l=20n nfin=1",
            f"Nlnn{i} ln{i} qn{i} 0 0 nmos_lvt l=20n nfin=1",
            f"Nlnp{i} ln{i} qn{i} vdd vdd pmos_lvt l=20n nfin=1",
            f"Cw_lp{i} lp{i} 0 {{cwire}}",
            f"Cw_ln{i} ln{i} 0 {{cwire}}",
            f"Cw_inp{i} inp{i} 0 {{cw_ctle_out}}",
            f"Cw_inn{i} inn{i} 0 {{cw_ctle_out}}",
        ]
        ic += [f"v(rp{i})={rp:.6f}", f"v(rn{i})={rn:.6f}"]
        ic += [f"v(xdac{i}.{n})={inner[n]:.6f}" for n in DAC_IC_NODES if n in inner]
        ic += [f"v({n})={val:.6f}" for n, val in ctleout.dc_nodes(i, vcm, 2 * x0).items()]
    for j in range(0, len(ic), 8):
        lines.append(".ic " + " ".join(ic[j:j + 8]))
    if sched:
        lines += ["* the step schedule (scripts/unmurk/stepsched.py): a device on a node of its own that",
                  "* bounds the step"] + list(sched)
    lines += [options, ".control"] + control_lines(len(slicers), kinds, wins, v, tmax, tstop, approach, t0)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def first_level(kind, win):
    """The level of a record's first cycle: the window's low end for 'warm', its high end for
    'warmh', its middle for 'sar' (a search without warm-up)."""
    lo, hi = win
    if kind == "warm":
        return lo
    if kind == "warmh":
        return hi
    if kind == "sar":
        return 0.5 * (lo + hi)
    raise BankError(f"a record cannot start with a {kind!r} cycle")


def control_lines(n, kinds, wins, v, tmax, tstop, approach=None, t0=T0):
    """The .control script: the search over `kinds` for n instances in their windows
    wins [(lo, hi)] (see the module notes)."""
    c = [f"let vh2 = {v / 2:.6f}", f"let gsrc = {ctleout.source_gain():.9f}",
         f"let dlt = {(-DELTA_V if approach == 'up' else DELTA_V):.6g}"]
    for i in range(n):
        c += [f"let wlo{i} = {wins[i][0]:.9g}", f"let whi{i} = {wins[i][1]:.9g}",
              f"let lo{i} = wlo{i}", f"let hi{i} = whi{i}",
              f"let x{i} = {first_level(kinds[0], wins[i]):.9g}"]
    # only the decisions are saved: with every node saved, each `let` and `alter` of the
    # loop looked through the whole plot (see the module notes, Saved vectors)
    for j in range(0, n, 16):
        c.append("save " + " ".join(f"qp{i}" for i in range(j, min(j + 16, n))))
    c += [f"stop when time > {t_read(0, t0):.6e}",
          f"tran {tmax:.3e} {tstop:.6e} 0 {tmax:.3e} uic"]
    for k, kind in enumerate(kinds):
        c.append("let nn = length(time) - 1")
        for i in range(n):
            c += [f"let q{i} = qp{i}[nn]",
                  f"let hx{i} = x{i}/2",
                  f'echo "REC {i} {k} $&hx{i} $&q{i}"']
            if kind == "sar":
                c += [f"let d{i} = q{i} gt vh2",
                      f"let hi{i} = d{i}*x{i} + (1-d{i})*hi{i}",
                      f"let lo{i} = (1-d{i})*x{i} + d{i}*lo{i}"]
        if k == len(kinds) - 1:
            break
        nxt = kinds[k + 1]
        for i in range(n):
            expr = {"warm": f"wlo{i}", "warmh": f"whi{i}", "sar": f"(lo{i}+hi{i})/2",
                    "pre": f"(lo{i}+hi{i})/2 + dlt"}[nxt]
            c += [f"let x{i} = {expr}", f"let hx{i} = gsrc*x{i}/2", f"let mx{i} = -gsrc*x{i}/2",
                  f"alter vip{i} dc = $&hx{i}", f"alter vin{i} dc = $&mx{i}"]
        c += ["delete all"]
        if k + 1 < len(kinds) - 1:
            c.append(f"stop when time > {t_read(k + 1, t0):.6e}")
        c.append("resume")
    c += ["rusage all", f"echo {DONE}"]
    return c


_REC = re.compile(r"^REC (\d+) (\d+) (\S+) (\S+)\s*$", re.MULTILINE)


def read_records(log, n, n_cycles):
    """{instance: (levels, q_p values)} from the REC lines of a bank log.

    Each instance must have exactly one record for each cycle 0..n_cycles-1;
    a level is the differential input x (twice the echoed x/2).
    """
    rec = {}
    for m in _REC.finditer(log):
        i, k = int(m.group(1)), int(m.group(2))
        try:
            hx, q = float(m.group(3)), float(m.group(4))
        except ValueError as e:
            raise BankError(f"garbled decision record: {m.group(0)!r}") from e
        if not (np.isfinite(hx) and np.isfinite(q)):
            raise BankError(f"decision record not finite: {m.group(0)!r}")
        if (i, k) in rec:
            raise BankError(f"decision of slicer {i}, cycle {k} recorded twice")
        rec[(i, k)] = (2 * hx, q)
    out = {}
    for i in range(n):
        missing = [k for k in range(n_cycles) if (i, k) not in rec]
        if missing:
            raise BankError(f"slicer {i}: no decision recorded for cycle(s) {missing[:5]}")
        out[i] = (np.array([rec[(i, k)][0] for k in range(n_cycles)]),
                  np.array([rec[(i, k)][1] for k in range(n_cycles)]))
    extra = [key for key in rec if key[0] >= n or key[1] >= n_cycles]
    if extra:
        raise BankError(f"decision records beyond the bank: {extra[:3]}")
    return out


def decide(q, vdd):
    """Decisions from q_p values: 1 above vdd/2."""
    q = np.asarray(q, dtype=float)
    if not np.all(np.isfinite(q)):
        raise BankError("q_p values that are not finite")
    return q > vdd / 2


def trip_from_record(levels, decisions):
    """(trip, resolution) from a record of input levels and decisions (any order).

    Every level that decided 0 must lie below every level that decided 1 (a
    record with none of one kind, or a 0 at or above a 1, raises); the trip
    point is the middle of the highest 0 and the lowest 1, the resolution
    their distance.
    """
    x = np.asarray(levels, dtype=float)
    d = np.asarray(decisions, dtype=bool)
    if x.ndim != 1 or x.shape != d.shape or x.size < 2:
        raise BankError(f"a record needs levels and decisions of one length (>= 2): {x.shape}, {d.shape}")
    if not np.all(np.isfinite(x)):
        raise BankError("a record holds levels that are not finite")
    if d.all() or not d.any():
        raise OutsideWindow(f"every decision is {int(d[0])}: the trip point is outside the levels "
                        f"[{x.min() * 1e3:.2f}, {x.max() * 1e3:.2f}] mV")
    top0, bot1 = x[~d].max(), x[d].min()
    if top0 >= bot1:
        raise BankError(f"decisions not monotonic in the level: 0 at {top0 * 1e3:.3f} mV, "
                        f"1 at {bot1 * 1e3:.3f} mV")
    return 0.5 * (top0 + bot1), bot1 - top0


def judge(kinds, levels, q, vdd):
    """(trip, resolution) of one instance's record: from its 'sar' cycles.

    trip_from_record raises if they are not monotonic in the level or all
    decided the same (the trip point outside the window).
    """
    kinds = list(kinds)
    levels, d = np.asarray(levels, float), decide(q, vdd)
    if len(kinds) != len(levels) or len(kinds) != len(d):
        raise BankError(f"{len(levels)} decisions for {len(kinds)} cycles")
    search = [j for j, k in enumerate(kinds) if k == "sar"]
    q = np.asarray(q, float)
    loose = [j for j in search if min(abs(q[j]), abs(vdd - q[j])) > RESOLVED * vdd]
    kept = [j for j in search if j not in loose]
    trip, res = trip_from_record(levels[kept], d[kept])
    far = [j for j in loose if not (trip - res / 2 - UNRESOLVED_NEAR_V <= levels[j] <= trip + res / 2
                                    + UNRESOLVED_NEAR_V)]
    if far:
        raise BankError(f"decision(s) of cycle(s) {far} not resolved when read: q_p "
                        f"{q[far[0]]:.4g} V, more than {RESOLVED:g} vdd from either rail, at "
                        f"{levels[far[0]] * 1e3:.4f} mV, outside the bracket [{(trip - res / 2) * 1e3:.4f}, "
                        f"{(trip + res / 2) * 1e3:.4f}] mV of the decisions that were resolved")
    return trip, res


def timing_deck(vcm, dac_ic, cells_text, t0=T0):
    """One instance (trim 0, threshold 0) at TIMING_LEVEL, clocked as every bank instance is
    (its own 50 ohm and clk_buf from the one source), to the read of its second cycle at
    TIMING_STEP: it writes the pin clock, both integration nodes and both latch outputs."""
    deck = bank_deck([(0, 0)], vcm, dac_ic, cells_text, window=(TIMING_LEVEL, 2 * TIMING_LEVEL), n_sar=1,
                     tmax=TIMING_STEP, title="slicer timing", n_warm=1, t0=t0)
    head = deck.split("\n.control\n", 1)[0]
    names = ["v(ck0)", "v(dn0)", "v(dp0)", "v(xsa0.o_n)", "v(xsa0.o_p)"]   # dn0 dp0: the strongarm's di_n di_p
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
           f"tran {TIMING_STEP:.3e} {t_read(1, t0):.6e} 0 {TIMING_STEP:.3e} uic",
           "wrdata timing.txt " + " ".join(names), f"echo {TIMING_DONE}", ".endc", ".end", ""]
    return head + "\n" + "\n".join(ctl)


def bank_timing(vcm, dac_ic, cells_text, folder, t0=T0):
    """stepsched.timing_of the timing run (timing_deck) in its second cycle, read to the bank's
    read (PER - T_READ after the source edge)."""
    folder = Path(folder)
    ngspice.run(timing_deck(vcm, dac_ic, cells_text, t0), folder, name="timing", done_marker=TIMING_DONE)
    path = folder / "timing.txt"
    head, a = ngspice.read_table(path, "no waveforms written", BankError)
    if a.shape[1] != 6 or len(head) != 6:
        raise BankError(f"{path}: {a.shape} values, 6 columns expected")
    try:
        return stepsched.timing_of(*(a[:, j] for j in range(6)), ngspice.corner_value("vdd"), 1, t0, PER,
                                   PER - T_READ)
    except stepsched.StepError as e:
        raise BankError(str(e)) from None


def bank_windows(tm):
    """The bank's step windows (stepsched.windows) from its timing tm (bank_timing)."""
    try:
        return stepsched.windows(tm, PER - T_READ, STEP_FINE, STEP_INT, STEP_REGEN, STEP_COARSE,
                                 STEP_LEAD, STEP_TAIL, PER - T_READ, STEP_COARSE)
    except stepsched.StepError as e:
        raise BankError(str(e)) from None


def run_bank(slicers, vcm, dac_ic, cells_text, folder, name, approach=None, window=WINDOW_V,
             n_sar=N_SAR, tmax=None, options=OPTIONS, n_warm=1, outside=None, t0=T0):
    """Run one bank deck; returns a list of (trip, resolution), one a slicer, in order.

    window: one (lo, hi) for all, or one for each slicer.  tmax None: the step
    schedule (a timing run of one instance in the same folder first, then the
    bank with its step limit following the clock: see the module notes); a
    number: that one limit all through (no schedule).  outside None: a trip
    point outside its window raises OutsideWindow; outside="none": that
    slicer's entry is None instead (every other failure still raises).
    """
    if outside not in (None, "none"):
        raise ValueError(f"outside must be None or 'none', not {outside!r}")
    sched = None
    if tmax is None:
        win = bank_windows(bank_timing(vcm, dac_ic, cells_text, folder, t0))
        try:
            sched = stepsched.deck_lines(stepsched.build(folder), win, PER, t0)
        except stepsched.StepError as e:
            raise BankError(str(e)) from None
        tmax = STEP_COARSE
    kinds = schedule(n_sar, approach, n_warm)
    deck = bank_deck(slicers, vcm, dac_ic, cells_text, window, n_sar, approach, tmax, title=name,
                     options=options, n_warm=n_warm, t0=t0, sched=sched)
    log = ngspice.run(deck, folder, name=name, done_marker=DONE)
    return judge_bank(log, slicers, kinds, ngspice.corner_value("vdd"), outside)


def judge_bank(log, slicers, kinds, vdd, outside=None):
    """(trip, resolution) of each slicer from a bank log (see run_bank's `outside`)."""
    recs = read_records(log, len(slicers), len(kinds))
    out = []
    for i, code in enumerate(slicers):
        try:
            out.append(judge(kinds, *recs[i], vdd))
        except OutsideWindow as e:
            if outside is None:
                raise OutsideWindow(f"slicer {i} (trim {code[0]}, threshold {code[1]}): {e}") from e
            out.append(None)
    return out


# The thr_dac's slow internal nodes: its sensed common mode (200 fF behind 250 kohm, 50 ns)
# and the two nodes that feed its outputs; a bank that starts with uic sets them, with the
# outputs, to their operating point.
DAC_IC_NODES = ("di_cm", "di_hi", "di_lo")


def dac_op_deck(codes, cells_text, vcm):
    """One thr_dac whose code bits are sources, its sense pins at the slicers' input common
    mode vcm (V); one .op a code (alter, op, print)."""
    lines = [f"* thr_dac operating point at {len(codes)} codes, corner {ngspice.corner_name()} "
             "(deck written by scripts/unmurk/slicerbank.py)",
             ngspice.header_text(), cells_text, "Vdda vdda 0 {vdd}", f"Vcm cm 0 dc {vcm:.6f}"]
    # noopiter: each .op goes straight to gmin stepping (see the module notes, thr_dac's
    # operating points): the plain Newton start failed at every code and cost three
    # quarters of the deck's iterations
    lines += [f"Vth{i} th{i} 0 0" for i in range(6)] + ["Vsg sg 0 0",
              "Xdac th0 th1 th2 th3 th4 th5 sg cm cm rp rn vdda 0 thr_dac",
              ".option noopiter",
              ".control", "set numdgt=10", "let vh = @vdda[dc]"]
    for i, code in enumerate(codes):
        hb, hs = bits_of(code, 6)
        lines += [f"alter vth{j} dc = {'vh' if b else '0'}" for j, b in enumerate(hb)]
        lines += [f"alter vsg dc = {'vh' if hs else '0'}", "op",
                  f"let rp{i} = v(rp)", f"let rn{i} = v(rn)", f"let id{i} = -i(vdda)"]
        lines += [f"let {n}{i} = v(xdac.{n})" for n in DAC_IC_NODES]
        lines.append(f"print rp{i} rn{i} id{i} " + " ".join(f"{n}{i}" for n in DAC_IC_NODES))
    lines += [f"echo {DONE}", ".endc", ".end", ""]
    return "\n".join(lines)


def dac_levels(codes, cells_text, folder, vcm, name="thr_dac_op"):
    """{code: (ref_p, ref_n, {internal node: V})} of the thr_dac's DC operating point with its
    sense pins at vcm, and its mean supply current (A)."""
    log = ngspice.run(dac_op_deck(codes, cells_text, vcm), folder, name=name, done_marker=DONE)
    names = [f"{v}{i}" for i in range(len(codes)) for v in ("rp", "rn", "id") + DAC_IC_NODES]
    m = ngspice.measures(log, names)
    out = {c: (m[f"rp{i}"], m[f"rn{i}"], {n: m[f"{n}{i}"] for n in DAC_IC_NODES})
           for i, c in enumerate(codes)}
    return out, float(np.mean([m[f"id{i}"] for i in range(len(codes))]))
