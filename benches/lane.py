#!/usr/bin/env python3
"""Bench `lane`: the whole Unmurk receive slice in transistors, at one corner.

PRBS7 at 12.5 Gb/s from the bench transmitter (1.6 Vppd open circuit, 800 mVppd into
100 ohm; 25 ps linear edges 0 to 100 %, 15 ps 20-80 %; 50 ohm per side, AC-coupled) through the 16 dB channel, the 150 fF pads and
ESD, rx_term, the two-stage CTLE, the four StrongARM slicers and the four 1:4
deserialisers, to the 8-bit word at 1.5625 GHz, which is captured and compared
bit by bit with what was sent.

Run by signoff (`signoff sim signoff/unmurk.toml lane --corner tt`), with the
corner header in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST, or by
hand (`UNMURK_CORNER=tt python3 benches/lane.py`).  Under signoff it takes no
options.  While the bench was brought up, `--standin CELL,...` replaced named
leaf cells by the behavioural stand-ins of benches/standins/standins.sp; such a
run prints `standins = N` and is never a figure of the slice.

Steps, all at this corner and in this run:
  1. the codes: the block runs at the corner write the real-number model's
     parameters, and the real logic (rtl/, in Verilator around the models of
     model/) calibrates the four slicers and adapts the CTLE on the model of
     the 16 dB channel from reset (scripts/unmurk/training.py, as the bench
     `model` does, each bench its own runs); the lane takes the logic's boost, peak-width, trim and mask
     codes: err_a at +V and early by H phase steps, err_b at -V and late by H
     (the mission mask);
  2. the sampling phase: the cursor (peak) of the adapted code's pulse
     response through the channel and CTLE (the model's phase rule, from the
     same parameters), less the clock path's delay from the bench clock source
     to the slicers' clock pins, measured by a short transient of the clock
     buffer here;
  3. one deck: an ac run of the channel alone between 50 ohm ports (its loss at
     6.25 GHz, printed as channel_loss_db), then the transient of the lane, whose
     operating point starts from the node voltages of a DC run of the same deck less
     the transmitter and the channel (the clocks are 0 V at t = 0: notes, the lane's
     operating point); in that DC run only, each latch of the slicers, deserialisers and
     divider is tied to a defined state (100 kohm on one node), plain Newton, gmin stepping
     and source stepping are tried in turn (the one that converged said on stderr and
     printed as dc_method, 1 to 3), and a latch node of its solution between 20 % and 80 %
     of the supply fails the bench, named with its voltage; the transient's step bounded by
     the step schedule (step_windows, below: the corner's limit over each slicer clock's
     decision and the deserialisers' clock edges, 1.5 tau elsewhere), or by the corner's
     flat limit after a stop with 'timestep too small' or with --flat-step;
  4. capture of d0..d7, ea0..ea3 and eb0..eb3 at each rising edge of ck_word
     plus the capture delay, the latency found once, every bit after settling
     compared; the error slicers' decisions against the data decisions of the
     same even bits (the eye-opening monitor's mask violations);
  5. eye width at the CTLE output (+-25 mV differential mask) over the compared
     bits, aligned in a window of +-3 UI about the cursor, energy from every
     supply of the slice over the same bits, and by block: rx_slice is included
     as a copy in the run folder in which the front end (rx_term, bias_gen,
     cal_sw, ctle), the thr_dacs, the clocking (clk_buf, clk_div), the slicers
     and the deserialisers each draw from vdd through a 0 V ammeter of their
     own (scripts/unmurk/supplysplit.py), and the bench's reference current into
     iref (energy_iref_pj_bit) through one of its own; what the supply delivers
     beyond the metered parts is printed (energy_unmetered_pj_bit) and fails the
     bench beyond a part in a thousand of the supply's energy;
  6. the model at the same corner, channel, codes, trims and mask, noise off,
     over the same bits: its eye width by the same measurement, against the
     transistors' (eye_width_model_error_pct), and its mask violations beside
     the transistors'.
The bench makes everything it prints from its own runs, in its own run folder:
it reads no other bench's results and leaves no cache.
The transient's cost is printed in CPU seconds a bit.
It exits non-zero, naming what failed, when ngspice fails or stops early, the DC run
converges by none of its methods or leaves a latch node mid-rail, a listed latch node is not
in the deck, a measure is missing, or the captured bits can't be aligned with those sent.
"""
import argparse
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import bits as bitlib  # noqa: E402
from unmurk import channel as chanlib  # noqa: E402
from unmurk import energy as energylib  # noqa: E402
from unmurk import eye as eyelib  # noqa: E402
from unmurk import lanepick  # noqa: E402
from unmurk import ngspice  # noqa: E402
from unmurk import rnm  # noqa: E402
from unmurk import stepsched  # noqa: E402  (the step schedule's device)
from unmurk import supplysplit  # noqa: E402
from unmurk import training  # noqa: E402
from unmurk import trimlines  # noqa: E402
from unmurk import wave  # noqa: E402

UI = 80e-12                 # 12.5 Gb/s
T_CK = 2 * UI               # 6.25 GHz half-rate clock
TX_VPP_SE_OPEN = 0.8        # each side's open-circuit swing, 0.8 Vpp: 1.6 Vppd open circuit, 800 mVppd into 100 ohm
TX_EDGE_S = 25e-12          # the transmitter's edges, 0 to 100 % (15 ps 20-80 %)
SETTLE_BITS = 24            # received bits left out, after the first bit arrives, while the lane settles
# (40 before: at tt with 24 the eye 0.8206 UI, the model's 0.8528 UI (3.93 %), 0 errors in 274 bits,
# every one as with 40; 16 bits (4.5 %) fewer simulated; notes: CI's time)
COMPARE_BITS = 256          # bits compared (the specification asks 254 or more)
# The alignment looks for latencies up to the channel's delay measured in this run (the
# model's ch16_delay_s, the onset of the channel's impulse response) in bits, plus
# PIPELINE_BITS: the CTLE's delay and the pulse's peak past that onset (about 2 UI), the
# deserialisers' chain from a bit's sampling to its word's capture (fa on the rising ck, fb a
# UI later, the pair at the next falling ck2, the word at the next falling ck4, read at the
# rising ck4 after it: 9 to 13 UI for a word's last bit, 7 more for its first), less the
# capture's start after the reset, with margin.  With the project's channel (2.27 ns, 29
# bits, in the model bench's run at tt by hand) that is the 48 bits that the lane ran with
# at every corner before; a lane by hand at tt on 99d3422 (bring-up: codes 15, 0 given, 16
# bits compared) measured a latency of 46 bits.  A longer board lengthens the window and
# the transient with it.
PIPELINE_BITS = 19
T_RESET = 0.5e-9            # the divider's reset is released, and the transmitter starts
# The quiet start: the four bench clocks are exactly 0 V at t = 0 and reach their full
# waveform at CLOCK_START_S, well before the reset's release (which starts 100 ps before
# T_RESET); the transmitter is at 0 V until T_RESET (notes: the lane's operating point).
CLOCK_START_S = 0.2e-9
# The DC run whose node voltages start the transient's operating point (its .nodeset) leaves
# out what carries no DC current: the transmitter behind its coupling capacitors, and the
# channel; so no channel, and no clock phase (every clock is 0 V at t = 0), reaches it.
DC_RUN_LEAVES_OUT = ("Vtxp", "Vtxn", "Rtxp", "Rtxn", "Cacp", "Cacn", "Xch")
# The transient's cost for the time-left estimate on the console (no figure uses it): the
# most of 3.30 / 3.22 / 3.39 CPU s a bit at tt / ss / ff at a 1.9 ps step in CI 8a3a3c2.
TRAN_CPU_S_PER_BIT_EST = 3.4
# The transient's step limit at each corner, ps.  What bounds it is the StrongARM slicers'
# regeneration (notes: the lane's cost): with a step much past the time the decision takes to
# grow by e, a Newton iteration across the decision runs away and the run stops with
# 'timestep too small'.  ff, the fastest, stopped so at 2.4 ps in a CI run and runs at 1.9 ps.
# The slicer's clock-to-q at 0.5 mV, nearly all regeneration, is 44.5 / 58.8 / 35.6 ps at tt /
# ss / ff (circuits/strongarm.sp): tt's regeneration is 1.25 and ss's 1.65 times as slow as
# ff's, so tt runs at 1.9 x 1.25 = 2.4 ps and ss at 2.8 ps, below 1.9 x 1.65 = 3.1.  No
# whole number of 2.4 or 2.8 ps steps is an odd multiple of 5 ps, the spacing of the
# transmitter's corners (a run of whole steps that lands a rounding error short of a corner
# stops the run).  The step schedule below keeps these limits over the slicers' decisions and
# the deserialisers' clock edges.  Should a run stop with 'timestep too small' in the transient
# all the same, the bench runs the same deck again at the flat limit, then at
# TRAN_STEP_FALLBACK_PS, and says so (tran_retries).
TRAN_STEP_PS = {"tt": 2.4, "ss": 2.8, "ff": 1.9}
TRAN_STEP_FALLBACK_PS = 1.9
# The step schedule (step_windows; scripts/unmurk/stepsched.py's window_lines, one device a
# window): the corner's step limit above (TRAN_STEP_PS) in windows that follow the clocks, and
# SCHED_COARSE_PS elsewhere, the bound falling toward each window on a ramp (stepsched.py:
# RAMP_SLOPE) so that ngspice rejects no step at a window's edge.  Each window's place is the
# bench's own clock phase (ck_i's source delay plus the clock path's delay measured in this run:
# the ck_i pin's 50 % point, t_pin, and ck_ea, ck_eb off it by the mask's H); its width comes
# from the cells' timing at the corner:
#   slicers  for each of the four slicer clocks (ck_i, ck_ib a UI later, ck_ea early and ck_eb
#            late by H: 30 ps with the trained H of 24 at every corner), every 160 ps, from
#            SCHED_LEAD_S before its pin clock's rising 50 % point (2 ps before its 10 % point:
#            the buffered clock's 10-90 % edge is 10.6 / 15.7 / 7.9 ps at tt / ss / ff,
#            circuits/clk_buf.sp) to SCHED_SLICER_S after it: the integration and the
#            regeneration to the latch's outputs apart by 0.9 vdd.  Measured at tt in a lane by
#            hand (--save-slicers, decision_times; codes 15, 0, mask 11, 24, 103 bits, the flat
#            2.4 ps limit): 16.9 ps median and 18.7 ps at most over 102 decisions of the four
#            slicers; the window 24 ps; ss's and ff's from tt's by the ratio of the slicer's
#            clock-to-q at 0.5 mV (58.8 / 44.5 and 35.6 / 44.5, circuits/strongarm.sp): 31 and
#            19 ps.  The clocks' falls (the precharge) are 80 ps after their rises;
#   ck2      every 160 ps, SCHED_CK2_S after the ck_i pin edge (clk_div's ck2 changes 31..36 /
#            41..47 / 25..29 ps after its rising ck, circuits/clk_div.sp), from SCHED_LEAD_S
#            before to SCHED_DESER_TAIL_S after;
#   ck_word  every 320 ps (ck4 toggles on the rising ck2; the first rising ck after the reset's
#            release starts ck2), SCHED_CK4_S after ck2, as ck2 (in that run ck_word's edges fell
#            62.3 to 68.3 ps after a ck_i pin edge, inside the window's 46.5 to 74 ps); every
#            160 ps where the first ck edge after the release is too close to it to tell
#            (SCHED_RESET_BAND_S).  The run prints how many ck_word edges fell outside
#            (sched_ck_word_edges_outside).
# Measured (notes: the lane's step schedule; runs by hand of 546db2c, flat, against 2f67904, the
# schedule, the same codes at each corner): Newton iterations 52447 / 44794 / 65195 -> 51371 /
# 44611 / 62382 at tt / ss / ff (time points 12512 / 10963 / 15580 -> 12148 / 10892 / 14763);
# every captured bit the same; eye width 0.8405 / 0.8217 / 0.8334 -> 0.8406 / 0.8216 / 0.8335
# UI; energy the same to 0.1 fJ a bit.  It saves little because the mask's H of 24 puts the
# error slicers' decisions 30 ps either side of ck_i's: the four decisions' windows and the
# deserialisers' leave the flat limit in force for 96.6 / 100 / 85.8 % of the time.
# Elsewhere the limit is 1.5 times the latch's regeneration time constant (2.28 / 3.13 /
# 1.75 ps at tt / ss / ff, the slicer banks' timing run: scripts/unmurk/slicerbank.py), the
# banks' own rule (stepsched.py: the trapezoidal rule turns a growing mode's sign at a step of
# twice it), so that a slicer still near its balance point after its window (an error slicer
# whose input is a fraction of a mV from its threshold) is integrated stably.  The
# transmitter's corners are the PWL source's breakpoints, on which ngspice lands and after
# which it starts small again, with or without the schedule.
SCHED_LEAD_S = {"tt": 7.5e-12, "ss": 10e-12, "ff": 6e-12}
SCHED_SLICER_S = {"tt": 24e-12, "ss": 31e-12, "ff": 19e-12}
SCHED_CK2_S = {"tt": (31e-12, 36e-12), "ss": (41e-12, 47e-12), "ff": (25e-12, 29e-12)}
SCHED_CK4_S = {"tt": (23e-12, 28e-12), "ss": (30e-12, 37e-12), "ff": (18e-12, 22e-12)}
SCHED_DESER_TAIL_S = 10e-12
SCHED_RESET_BAND_S = (-30e-12, 50e-12)   # about the reset's 50 % point, where ck2's start is not told
SCHED_COARSE_PS = {"tt": 3.4, "ss": 4.7, "ff": 2.6}
PROGRESS_EVERY_S = 60.0     # a progress line on stderr this often while the transient runs
MASK_V = 0.025              # eye mask, +-25 mV differential
CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf", "clk_div", "deser_1to4", "deser_1to4d"]


def fail(msg):
    print(f"lane: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def standin_cells(names):
    """The stand-in subcircuits named, from the bench-only stand-in file."""
    text = (ROOT / "benches" / "standins" / "standins.sp").read_text()
    out, keep = [], False
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            keep = low.split()[1] in names
        if keep:
            out.append(line)
        if low.startswith(".ends"):
            keep = False
    return "\n".join(out) + "\n"


def cell_netlists(standins):
    """The leaf cells: signoff's netlist (or circuits/), with any stand-ins swapped in."""
    if not standins:
        return ngspice.cells_text(CELLS)
    real = [c for c in CELLS if c not in standins]
    text = ""
    for c in real:
        text += (ROOT / "circuits" / f"{c}.sp").read_text() + "\n"
    return text + standin_cells(standins)




class Progress:
    """The bench's progress lines on stderr (its stdout carries its figures only): each
    stage's start, its cost in wall and CPU seconds at its end, and while the transient
    runs, the time so far and the time left from its estimated CPU seconds."""

    def __init__(self, corner, stages):
        self.corner, self.stages, self.k = corner, stages, 0
        self.t0 = self.t_stage = time.time()
        self.cpu_stage = cpu_all()

    def say(self, msg):
        print(f"lane {self.corner}: {msg}", file=sys.stderr, flush=True)

    def start(self, what):
        self.k += 1
        self.t_stage, self.cpu_stage = time.time(), cpu_all()
        self.say(f"stage {self.k} of {self.stages}: {what}")

    def end(self, what):
        self.say(f"stage {self.k} of {self.stages} done ({what}): {time.time() - self.t_stage:.0f} s, "
                 f"{cpu_all() - self.cpu_stage:.0f} CPU s; {(time.time() - self.t0) / 60:.1f} minutes so far")

    def transient(self, cpu_est, t_stop):
        """A progress function for ngspice.run: the transient's time so far and left.  The
        time left is read from the rate so far, wall seconds per simulated second (ngspice's
        own progress line gives the simulated time reached; see time_left_s); before its
        first such line, from the CPU estimate at the CPU share the run has had."""
        def report(wall, cpu, sim_t=None):
            line = f"transient: {wall / 60:.1f} minutes"
            if cpu is not None and cpu > 0:
                line += f", {cpu:.0f} CPU s (about {cpu_est:.0f} estimated)"
            left = time_left_s(wall, sim_t, t_stop)
            if left is not None:
                line += (f", simulated to {sim_t * 1e9:.2f} of {t_stop * 1e9:.2f} ns "
                         f"({100 * sim_t / t_stop:.0f} %), about {left / 60:.1f} minutes left at the rate so far")
            elif cpu is not None and cpu > 0:
                left = (cpu_est - cpu) * wall / cpu      # at the CPU share it has had so far
                line += (f", about {left / 60:.1f} minutes left from the estimate" if left > 0
                         else ", past the estimate (no simulated time read yet)")
            self.say(line)
        return report


def time_left_s(wall, sim_t, t_stop):
    """Wall seconds left in a transient to t_stop that has reached sim_t in `wall` seconds, at
    the rate so far; None when the simulated time is unknown or outside (0, t_stop]."""
    if sim_t is None or not (0 < sim_t <= t_stop) or wall < 0:
        return None
    return wall * (t_stop - sim_t) / sim_t


def cpu_children():
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return c.ru_utime + c.ru_stime


def cpu_all():
    s = resource.getrusage(resource.RUSAGE_SELF)
    return s.ru_utime + s.ru_stime + cpu_children()


def main():
    tools.need('lane', ['ngspice', 'openvaf', 'verilator', 'make', 'c++|g++|clang++'])
    cost.track("lane")
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--standin", default="", help="bring-up only: leaf cells to replace by stand-ins")
    ap.add_argument("--codes", default="", help="bring-up only: fixed boost,peak-width codes (no training)")
    ap.add_argument("--compare", type=int, default=COMPARE_BITS, help="bring-up only: fewer bits compared")
    ap.add_argument("--phase-ps", type=float, default=None, help="bring-up only: fixed ck_i delay")
    ap.add_argument("--mask", default="", help="bring-up only, with --codes: the mask's V,H codes (0,0 without)")
    ap.add_argument("--save-slicers", action="store_true",
                    help="bring-up only: the four slicers' clock pins and latch nodes into slicers.dat, and "
                         "their decisions' times (decision_times)")
    ap.add_argument("--flat-step", action="store_true",
                    help="the corner's flat step limit all through, no step schedule (a reference run)")
    args = ap.parse_args()
    standins = [s for s in args.standin.split(",") if s]
    bad = [s for s in standins if s not in CELLS]
    if bad:
        fail(f"no stand-in for {bad}")
    if (standins or args.codes or args.mask or args.save_slicers or args.phase_ps is not None
            or args.compare != COMPARE_BITS) \
            and os.environ.get("SIGNOFF_DIR"):
        fail("bring-up options are for runs by hand, never in a signoff run")

    work = ngspice.work_dir("lane")
    vdd = ngspice.corner_value("vdd")
    corner = ngspice.corner_name()
    cpu0 = cpu_all()

    cells = cell_netlists(standins)
    # rx_slice with each kind of block on its own supply net behind a 0 V ammeter (the energy
    # by block; scripts/unmurk/supplysplit.py), written into this run's folder
    slice_file = work / "rx_slice_split.sp"
    slice_file.write_text(supplysplit.split((ROOT / "circuits" / "rx_slice.sp").read_text())[0])
    t_tx0 = T_RESET
    prog = Progress(corner, 3 if args.codes else 5)
    prog.say(f"run folder {work}")

    # 1. The logic's codes: block runs at this corner, the model, the real logic trained on the 16 dB channel.
    exe = params = None
    if args.codes:
        boost, pw = (int(x) for x in args.codes.split(","))
        trims, mask_v, mask_h = (0, 0, 0, 0), 0, 0
        if args.mask:
            mask_v, mask_h = (int(x) for x in args.mask.split(","))
        tr = None
    else:
        prog.start("the block runs at this corner (two ngspice processes; about 4 minutes with two cores free), "
                   "the model's build beside them")
        params, _, exe = training.params_and_model(work, corner, f"benches/lane.py:{corner}")
        p_model = training.read_params(params)  # refuses a garbled file before anything runs on it
        prog.end("block runs and build")
        prog.start("the logic trains on the model of the 16 dB channel")
        tr = rnm.train(exe, params, 16, work / "train_16db", seed=1)
        if tr["status"] != training.STATUS_LOCKED:
            fail(f"the logic did not train on the model (status {tr['status']}, state {tr['state']}): "
                 "the lane has no codes to run on")
        boost, pw = tr["boost"], tr["pw"]
        trims, mask_v, mask_h = tuple(tr["trims"]), tr["v"], tr["h"]
        prog.end(f"training: boost {boost}, peak width {pw}")
    cpu1 = cpu_all()

    # 2. The sampling phase: the data clock on the cursor of the adapted code's pulse (the model's
    # phase rule), less the clock path's delay measured here.
    clk_path = None
    if exe is not None:
        prog.start("the model at the adapted codes (its cursor sets the data clock) and the clock path's delay")
        flight, flight_what = p_model["ch16_delay_s"], "the channel's delay"
    else:                                       # bring-up without a model: the pulse's cursor
        prog.start("the pulse at the codes given (its cursor sets the data clock) and the clock path's delay")
        pulse_codes = lanepick.pulse_for_codes(work, cells, boost, pw)
        flight, flight_what = pulse_codes["cursor_s"], "the pulse's cursor"
    latency_hi = bitlib.latency_max(flight, PIPELINE_BITS, UI)
    t_stop = t_tx0 + (latency_hi + SETTLE_BITS + args.compare + 12) * UI
    n_bits = int(np.ceil((t_stop - t_tx0) / UI)) + 1
    sent = bitlib.prbs7(n_bits)
    fx = None
    if exe is not None:
        # The model at the same corner, channel, codes, trims, mask and bits, noise off (step 6);
        # its cursor for this code sets the clock.
        fx = rnm.fixed(exe, params, 16, (boost, pw), trims, (mask_v, mask_h), 0, n_bits, False,
                       work / "fixed_16db")
        cursor = fx["cursor_s"]
    else:
        cursor = pulse_codes["cursor_s"]
    if args.phase_ps is not None:
        ck_delay = args.phase_ps * 1e-12
    else:
        clk_path = lanepick.clock_path_delay(work, cells)
        ck_delay = lanepick.clock_delay_for(cursor, clk_path, t_tx0)
    e_early = -mask_h * UI / 64                # err_a early by H, err_b late by H (mission mask)
    e_late = mask_h * UI / 64

    step_ps = TRAN_STEP_PS[corner]
    flat = dict(step_ps=step_ps, slice_file=slice_file, save_slicers=args.save_slicers)
    deck = build_deck(cells, sent, t_tx0, t_stop, boost, pw, ck_delay, vdd, trims, mask_v,
                      e_early, e_late, **flat)
    # the transient's first point: Newton from the slice's own DC run, which leaves out the
    # transmitter and the channel (notes: the lane's operating point)
    # (its latches tied to a defined state in the DC run only, its methods tried in turn, and no
    # latch node of its solution left between 20 % and 80 % of the supply; notes: the lane's
    # operating point, the defined latch states)
    latches = lanepick.slice_latches(left_out=standins)
    lanepick.check_latch_list(deck, latches, set(lanepick.CELL_LATCHES) - set(standins))
    dc = lanepick.dc_solve(deck, work, DC_RUN_LEAVES_OUT, name="lane_dc",
                           ties=[(lt["tie"], lt["rail"]) for lt in latches], say=prog.say)
    lanepick.check_latch_states(dc["voltages"], [n for lt in latches for n in lt["nodes"]], vdd)
    nodeset = dc["nodeset"]
    # The runs to try in turn: the step schedule (unless --flat-step), then the corner's flat
    # limit, then the fallback's, each after the one before stopped with 'timestep too small'
    # in the transient.
    attempts, sched_wins, sched_coarse = [], None, None
    if not args.flat_step:
        if clk_path is None:
            clk_path = lanepick.clock_path_delay(work, cells)
        t_pin = ck_delay % T_CK + lanepick.EDGE_0_100 / 2 + clk_path
        sched_wins, sched_coarse = step_windows(corner, t_pin, e_early, e_late, t_tx0, T_RESET - 100e-12 + 12.5e-12)
        sched_lines = stepsched.window_lines(stepsched.build_ramp(work / "stepsched"), sched_wins, sched_coarse)
        attempts.append(("the step schedule", dict(flat, sched=(sched_lines, sched_coarse))))
    attempts.append((f"a flat {step_ps} ps limit", flat))
    if step_ps > TRAN_STEP_FALLBACK_PS:
        attempts.append((f"a flat {TRAN_STEP_FALLBACK_PS} ps limit",
                         dict(flat, step_ps=TRAN_STEP_FALLBACK_PS)))
    prog.end(f"latency window up to {latency_hi} bits, from {flight_what}, {flight * 1e9:.3f} ns")
    cpu_est = TRAN_CPU_S_PER_BIT_EST * n_bits
    prog.start(f"the transient of {n_bits} bits (about {TRAN_CPU_S_PER_BIT_EST} CPU s a bit: about "
               f"{cpu_est / 60:.0f} CPU minutes), with {attempts[0][0]}")
    cpu_a = cpu_children()
    retries = 0
    for k, (what, kw) in enumerate(attempts):
        deck = lanepick.with_nodeset(build_deck(cells, sent, t_tx0, t_stop, boost, pw, ck_delay, vdd, trims,
                                                mask_v, e_early, e_late, **kw), nodeset)
        try:
            log = ngspice.run(deck, work, name="lane", done_marker="UNMURK_TRAN_DONE",
                              progress=prog.transient(cpu_est, t_stop), every=PROGRESS_EVERY_S)
            break
        except ngspice.SpiceError:
            if k == len(attempts) - 1 or not stopped_in_transient(work / "lane.log"):
                raise
            prog.say(f"the transient stopped with 'timestep too small' with {what}; "
                     f"the same deck again with {attempts[k + 1][0]}")
            retries += 1
    step_ps = kw["step_ps"]
    scheduled = "sched" in kw
    cpu_tran = cpu_children() - cpu_a
    prog.end(f"transient: {cpu_tran / n_bits:.2f} CPU s a bit")
    prog.start("capture, comparison, eye, energy and the model's eye")
    loss = ngspice.measures(log, ["channel_loss_raw_db"])["channel_loss_raw_db"]
    counters = tran_counters(log)

    data = wave.read_table(work / "lane.dat", min_rows=100)
    t = data["time"]
    v_eye = data["v(xrx.ctle_out_p)"] - data["v(xrx.ctle_out_n)"]

    # 4: capture and comparison
    ckw = data["v(ck_word)"]
    t_cap = lanepick.CAPTURE_AFTER_RISE_S
    rises = wave.crossings(t, ckw, vdd / 2, "r")
    rises = rises[rises + t_cap < t[-1]]
    if len(rises) < (args.compare + SETTLE_BITS) // 8:
        fail(f"only {len(rises)} ck_word edges were seen")
    words = np.stack([bitlib.sample_logic(t, data[f"v(d{i})"], rises + t_cap, vdd) for i in range(8)],
                     axis=1)
    ea_w = np.stack([bitlib.sample_logic(t, data[f"v(ea{i})"], rises + t_cap, vdd) for i in range(4)],
                    axis=1)
    eb_w = np.stack([bitlib.sample_logic(t, data[f"v(eb{i})"], rises + t_cap, vdd) for i in range(4)],
                    axis=1)
    received = bitlib.words_to_bits(words)
    latency = bitlib.align(sent, received, settle=latency_hi + SETTLE_BITS).latency
    errors, compared, latency2 = bitlib.compare(sent, received, latency + SETTLE_BITS)
    if latency2 != latency:
        fail(f"the latency moved from {latency} to {latency2} bits between the two alignments")
    # The word clock's period: the slope of a least-squares line through its rising edges after
    # the first quarter (each edge's time is interpolated between steps of up to 3 ps, about
    # 0.3 ps of error; the fit over some 30 edges leaves about 1e-5 of the rate, so the rate is
    # printed to 1 Mb/s).
    r_late = rises[len(rises) // 4:]
    period = float(np.polyfit(np.arange(r_late.size), r_late, 1)[0])
    rate_gbps = 8.0 / period / 1e9

    # The eye-opening monitor in transistors: each error slicer's decisions against the data
    # decisions of the same even bits, over the words whose bits are all compared.
    w_first = int(np.ceil((latency + SETTLE_BITS) / 8))
    w_last = len(words)                         # words past the compared bits hold bits sent late
    viol_a, n_dec = bitlib.mask_violations(words[w_first:w_last], ea_w[w_first:w_last])
    viol_b, _ = bitlib.mask_violations(words[w_first:w_last], eb_w[w_first:w_last])
    eom_first = w_first * 8 - latency          # the sent bit of the first word's d0
    eom_bits = (w_last - w_first) * 8

    # 5: eye width and energy over the compared bits (sent bits first .. first+compared-1); the
    # alignment window is the adapted code's own cursor, +-3 UI.
    first = SETTLE_BITS
    settled = sent[first:first + compared]
    d_nom = cursor - 0.5 * UI
    align = eyelib.find_t0(t, v_eye, UI, settled, t_tx0 + first * UI, d_nom - 3 * UI, d_nom + 3 * UI)
    scan = eyelib.eye_scan(t, v_eye, UI, settled, align.t0, MASK_V)
    width = scan.width
    # what scripts/plot_eye.py needs to fold this run's CTLE output (lane.dat) into its eye
    (work / "eye.json").write_text(json.dumps(dict(
        corner=corner, ui_s=UI, first_bit_s=align.t0, centre_s=scan.centre, bits=int(compared),
        mask_v=MASK_V, eye_width_ui=width, boost=boost, peak_width=pw, bits_simulated=int(n_bits))) + "\n")
    # Vvdd feeds every supply pin of the slice and the reference current's branch; Vvtl the
    # drivers of the slicers' trim lines (the logic's outputs), whose energy is counted too.
    t_a = align.t0
    energy = None
    by_block = {}
    if not standins:
        energy = energylib.energy_pj_per_bit(t, [data["i(vvdd)"], data["i(vvtl)"]], [vdd, vdd], t_a,
                                             t_a + compared * UI, compared)
        e_vdd = energylib.energy_pj_per_bit(t, [data["i(vvdd)"]], [vdd], t_a, t_a + compared * UI,
                                            compared)
        # the trim lines' drivers: the net energy they deliver, which the capacitors' kickback
        # can leave a hair below zero (a static line gives back what the integrating node lent it)
        e_tl = energylib.supply_energy(t, [data["i(vvtl)"]], [vdd], t_a, t_a + compared * UI) / compared * 1e12
        vec = supplysplit.current_vectors("xrx")
        missing = [v for v in vec.values() if v not in data]
        if missing:
            fail(f"lane.dat has no {', '.join(missing)} (the supply split's ammeters)")
        ref = supplysplit.reference_vector()
        if ref not in data:
            fail(f"lane.dat has no {ref} (the reference current's ammeter)")
        # the five blocks' and the bench's reference current's (Iref, Riref) energy, each by its
        # own ammeter; what Vvdd delivers beyond them (none but rounding) is printed and bounded
        by_block, unmetered = supplysplit.energy_split(
            t, {g: data[v] for g, v in vec.items()}, data[ref], vdd, t_a, t_a + compared * UI,
            compared, e_vdd)
        by_block["trim_lines"] = e_tl
    delay = align.delay

    # 6. The model at the same corner, channel, codes, trims, mask and bits, noise off.
    model_width = None
    if fx is not None:
        m_bits = np.asarray(fx["bits"])
        if not np.array_equal(m_bits[:n_bits], sent[:len(m_bits[:n_bits])]):
            fail("the model's transmitted bits differ from the transistor bench's")
        m_t0 = fx["launch"][first] + fx["cursor_s"] - 0.5 * UI
        model_width = eyelib.eye_scan(fx["t"], fx["y"], UI, settled, m_t0, MASK_V).width
        mv_a, mv_b = model_violations(fx, eom_first, eom_bits)

    if args.save_slicers:
        sd = wave.read_table(work / "slicers.dat", min_rows=100)
        for inst, ck in SLICERS.items():
            e, d = decision_times(sd["time"], sd[f"v(xrx.{ck})"], sd[f"v(xrx.{inst}.o_p)"],
                                  sd[f"v(xrx.{inst}.o_n)"], vdd)
            keep = e > t_tx0 + latency_hi * UI        # the decisions on the channel's bits
            d = d[keep]
            ph = (e[keep] - (ck_delay % T_CK + lanepick.EDGE_0_100 / 2)) % T_CK
            print(f"decision_{inst}_ps = n {d.size} median {np.median(d) * 1e12:.2f} p99 "
                  f"{np.percentile(d, 99) * 1e12:.2f} max {d.max() * 1e12:.2f}; pin edge at "
                  f"{np.median(ph) * 1e12:.2f} ps of ck_i's source mid-edge")
    prog.end("measurements")
    if standins:
        print(f"standins = {len(standins)}")
    print(f"bit_errors = {errors}")
    print(f"bits_compared = {compared}")
    print(f"rate_gbps = {rate_gbps:.3f}")
    print(f"channel_loss_db = {loss:.3f}")
    print(f"eye_width_ui = {width:.4f}")
    if model_width is not None:
        print(f"eye_width_model_ui = {model_width:.4f}")
        print(f"eye_width_model_error_pct = {abs(model_width - width) / width * 100 if width > 0 else 100.0:.2f}")
    if energy is not None:
        print(f"energy_pj_bit = {energy:.4f}")
        for g, e in by_block.items():
            print(f"energy_{g}_pj_bit = {round(e, 5) + 0.0:.5f}")  # no "-0.00000"
        print(f"energy_unmetered_pj_bit = {round(unmetered, 5) + 0.0:.5f}")
    print(f"boost_code = {boost}")
    print(f"peak_width_code = {pw}")
    for name, code in zip(("de", "do", "ea", "eb"), trims):  # one number a figure
        print(f"trim_{name}_code = {code}")
    print(f"mask_v_code = {mask_v}")
    print(f"mask_h_code = {mask_h}")
    print(f"eom_decisions = {n_dec}")
    print(f"eom_violations_a = {viol_a}")
    print(f"eom_violations_b = {viol_b}")
    if model_width is not None:
        print(f"eom_violations_model_a = {mv_a}")
        print(f"eom_violations_model_b = {mv_b}")
    if tr is not None:
        print(f"train_bits = {tr['train_bits']}")
    print(f"latency_bits = {latency}")
    print(f"ck_i_delay_ps = {ck_delay * 1e12:.2f}")
    if clk_path is not None:
        print(f"clock_path_ps = {clk_path * 1e12:.2f}")
    print(f"cursor_ps = {cursor * 1e12:.2f}")
    print(f"ctle_delay_ps = {delay * 1e12:.2f}")
    print(f"bits_simulated = {n_bits}")
    print(f"cpu_s_training = {cpu1 - cpu0:.1f}")
    print(f"dc_method = {dc['method']}")
    print(f"dc_iterations = {dc['iterations'] if dc['iterations'] is not None else -1}")
    print(f"tran_step_ps = {step_ps:.1f}")
    print(f"tran_schedule = {1 if scheduled else 0}")
    if scheduled:
        fine_share, _ = stepsched.fine_share(sched_wins, sched_coarse, t_tx0, t_stop)
        print(f"tran_coarse_ps = {sched_coarse * 1e12:.1f}")
        print(f"sched_fine_share = {fine_share:.3f}")
        # the schedule's check on its own run: every ck_word edge inside its window
        falls = wave.crossings(t, ckw, vdd / 2, "f")
        print(f"sched_ck_word_edges_outside = "
              f"{edges_outside(np.r_[rises, falls[falls > rises[0]]], next(w for w in sched_wins if w[0] == 'ck_word'))}")
    print(f"tran_retries = {retries}")
    for k, v in counters.items():
        print(f"{k} = {v}")
    print(f"cpu_s_transient = {cpu_tran:.1f}")
    print(f"cpu_s_per_bit = {cpu_tran / n_bits:.3f}")
    print(f"cpu_s_total = {cpu_all() - cpu0:.1f}")
    return 0


def model_violations(fx, first_bit, nbits):
    """The model's mask violations of err_a and err_b over sent bits first_bit .. first_bit+nbits-1
    (the fixed run starts at bit 0, so its arrays are indexed by the bit)."""
    k = np.arange(first_bit + (first_bit % 2), first_bit + nbits, 2)   # the even bits the error slicers see
    d = np.asarray(fx["d"])[k]
    return int(np.sum(np.asarray(fx["ea"])[k] != d)), int(np.sum(np.asarray(fx["eb"])[k] != d))


def step_windows(corner, t_pin, e_early, e_late, t_tx0, t_rst):
    """The lane's step schedule: ([(name, period, start, width, step)], coarse), in seconds,
    for stepsched.window_lines.  t_pin: a 50 % point of the ck_i pin clock's rising edge
    (its source's mid-edge plus the clock path's delay); e_early <= 0 <= e_late: ck_ea's and
    ck_eb's offsets from ck_i; t_tx0: the transmitter's first bit; t_rst: the reset's 50 %
    point at the bench source.  The windows as the constants' comment above says.  An unknown
    corner, offsets of the wrong sign or a value not finite raise ValueError.  (t_tx0 is
    checked, not used: the transmitter's corners are breakpoints of their own.)"""
    if corner not in TRAN_STEP_PS:
        raise ValueError(f"step windows: no corner {corner!r} (one of {sorted(TRAN_STEP_PS)})")
    vals = [t_pin, e_early, e_late, t_tx0, t_rst]
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in vals):
        raise ValueError(f"step windows: a timing not finite in {vals}")
    if not (e_early <= 0 <= e_late and e_late - e_early < UI):
        raise ValueError(f"step windows: error clocks at {e_early * 1e12:.2f} / {e_late * 1e12:.2f} ps of ck_i")
    fine, coarse = TRAN_STEP_PS[corner] * 1e-12, SCHED_COARSE_PS[corner] * 1e-12
    lead, tail, w_sl = SCHED_LEAD_S[corner], SCHED_DESER_TAIL_S, SCHED_SLICER_S[corner]
    (c2a, c2b), (c4a, c4b) = SCHED_CK2_S[corner], SCHED_CK4_S[corner]
    # each slicer's rising pin edge: its decision; ck_i's fall is ck_ib's rise (the data
    # slicers' precharge inside the other's window); the error slicers' falls lie 50 ps from
    # ck_ib's and ck_i's rises
    wins = [("data_e", T_CK, t_pin - lead, lead + w_sl, fine),
            ("data_o", T_CK, t_pin + UI - lead, lead + w_sl, fine),
            ("err_a", T_CK, t_pin + e_early - lead, lead + w_sl, fine),
            ("err_b", T_CK, t_pin + e_late - lead, lead + w_sl, fine),
            ("ck2", T_CK, t_pin + c2a - lead, c2b - c2a + lead + tail, fine)]
    # ck2 starts at the first ck_i pin edge after the reset's release; ck4 toggles at each rising ck2
    k0 = np.ceil((t_rst + SCHED_RESET_BAND_S[0] - t_pin) / T_CK)
    first = t_pin + k0 * T_CK
    if first < t_rst + SCHED_RESET_BAND_S[1]:
        per4, start4 = T_CK, t_pin
    else:
        per4, start4 = 2 * T_CK, first
    wins.append(("ck_word", per4, start4 + c2a + c4a - lead, c2b + c4b - c2a - c4a + lead + tail, fine))
    return wins, coarse


def edges_outside(times, win):
    """How many of the edge times (s) fall outside the window win = (name, period, start,
    width, step): the schedule's check on its own run (ck_word's edges against the ck_word
    window).  Times not finite, or no times, raise ValueError."""
    t = np.asarray(times, float)
    if t.ndim != 1 or t.size == 0 or not np.all(np.isfinite(t)):
        raise ValueError("edges_outside: no edge times, or times not finite")
    _, period, start, width, _ = win
    return int(np.sum((t - start) % period > width))


# ngspice's counters that `rusage all` prints after the transient, and the names the bench
# prints them under
TRAN_COUNTERS = {"Transient timepoints": "tran_timepoints", "Accepted timepoints": "tran_accepted",
                 "Rejected timepoints": "tran_rejected", "Transient iterations": "tran_iterations"}


def tran_counters(log):
    """ngspice's counters of the transient from the `rusage all` lines of its log: {name:
    int} under the names of TRAN_COUNTERS (the last value of each, the lane's circuit being the
    current one when the transient ends).  A missing counter, one that is not a whole number
    >= 0, or counters out of order (not 0 < accepted <= time points <= iterations) raise
    ngspice.SpiceError."""
    import re
    out = {}
    for key, name in TRAN_COUNTERS.items():
        m = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if not m:
            raise ngspice.SpiceError(f"the log has no '{key}' (rusage all after the transient)")
        try:
            v = float(m[-1])
        except ValueError:
            raise ngspice.SpiceError(f"the log's '{key}' reads '{m[-1]}', not a number") from None
        if not (v >= 0 and v == int(v)):
            raise ngspice.SpiceError(f"the log's '{key}' reads {m[-1]}, not a whole number >= 0")
        out[name] = int(v)
    if not (0 < out["tran_accepted"] <= out["tran_timepoints"] <= out["tran_iterations"]):
        raise ngspice.SpiceError(f"the log's transient counters are inconsistent: {out}")
    return out


def stopped_in_transient(log_path):
    """True when ngspice's log shows the transient stopped with 'timestep too small' after its
    initial operating point (a stop at the operating point itself is no step limit's doing)."""
    try:
        text = Path(log_path).read_text()
    except OSError:
        return False
    low = text.lower()
    return "timestep too small" in low and "initial timepoint" not in low and "transient op failed" not in low


def build_deck(cells, sent, t_tx0, t_stop, boost, pw, ck_delay, vdd, trims, mask_v, e_early, e_late,
               step_ps=None, slice_file=None, sched=None, save_slicers=False):
    """The lane's deck; slice_file: rx_slice's netlist to include (circuits/rx_slice.sp when None;
    the bench passes the supply split's copy, whose ammeters' currents are then saved too).
    sched: (lines, coarse s), the step schedule's deck lines (stepsched.window_lines of
    step_windows) and its coarse limit, which is then the transient's largest step; None: the
    flat limit step_ps all through.  save_slicers: the four slicers' clock pins and latch nodes
    (SLICER_NODES) written to slicers.dat as well (bring-up)."""
    amps = ("" if slice_file is None else " " + " ".join(supplysplit.current_vectors("xrx").values())
            + " " + supplysplit.reference_vector())
    slice_file = ROOT / "circuits" / "rx_slice.sp" if slice_file is None else slice_file
    step = TRAN_STEP_PS[ngspice.corner_name()] if step_ps is None else step_ps
    ch = ROOT / "benches" / "channels"
    code = lambda v, nbits: [(v >> i) & 1 for i in range(nbits)]  # noqa: E731
    bsrc = []

    def static(name, node, level):
        # A static control bit from the logic: a CMOS driver's 100 ohm.
        bsrc.append(f"V{name} {node}_s 0 {vdd if level else 0}")
        bsrc.append(f"R{name} {node}_s {node} 100")

    for i, b in enumerate(code(boost, 4)):
        static(f"b{i}", f"b{i}", b)
    for i, b in enumerate(code(pw, 3)):
        static(f"pw{i}", f"pw{i}", b)
    # Each slicer's 10 trim lines, as the logic drives them (rtl/trim_lines.sv decodes its trim
    # code; scripts/unmurk/trimlines.py gives the same levels): each through R_LINE from the
    # logic's supply (vtl, its own source, whose energy is measured) or from vss.
    for s, trim in zip(("de", "do", "ea", "eb"), trims):
        bsrc.extend(trimlines.tie_lines(f"{s}_", trim, hi="vtl", lo="0"))
    # The mission mask of the eye-opening monitor: err_a at +V, err_b at -V.
    for i, b in enumerate(code(int(mask_v), 6)):
        static(f"tha{i}", f"tha{i}", b)
        static(f"thb{i}", f"thb{i}", b)
    static("sga", "sga", 0)
    static("sgb", "sgb", 1)
    # The signs of the interpolator codes (ph_a[6], ph_b[6]): 1 for a clock early of ck_i.
    static("psa", "psa", 1 if e_early < 0 else 0)
    static("psb", "psb", 1 if e_late < 0 else 0)
    # The logic's calibration state: low, mission mode (cal_sw joins the pads to the CTLE).
    static("cal", "cal", 0)

    def clock(name, delay):
        # from 0 V at t = 0 (the operating point sees every clock low, whatever its phase)
        if not CLOCK_START_S < T_RESET - 100e-12:
            raise ValueError("the clocks must be up before the reset's release")
        return lanepick.clock_source(name, delay, vdd, start_s=CLOCK_START_S)

    _, loss_ctl = chanlib.ac_lines("channel_16db", figure="channel_loss_raw_db",
                                   own_circuit=chanlib.channel_path("channel_16db"))
    lines = [
        f"* Unmurk lane, corner {ngspice.corner_name()} (deck written by benches/lane.py)",
        ngspice.header_text(),
        cells,
        f".include {ROOT / 'circuits' / 'ctle.sp'}",
        f".include {slice_file}",
        f".include {ch / 'channel_16db.sp'}",
        f".include {ch / 'pad_esd.sp'}",
        "* the supply, and the reference current from it (the chip's bias: 1 Mohm of output",
        "* resistance) behind a 0 V ammeter of its own (scripts/unmurk/supplysplit.py)",
        "Vvdd vdd 0 {vdd}",
        "* the logic's supply, as far as the slice sees it: the drivers of the slicers' trim lines",
        "Vvtl vtl 0 {vdd}",
        *supplysplit.reference_lines(lanepick.IREF_A),
        "* and the bias line's wire to the slice, about 20 fF",
        "Ciref iref 0 20f",
        "* bench transmitter: PRBS7, 50 ohm per side, AC-coupled by host-board capacitors",
        bitlib.pwl_nrz(sent, t_tx0, TX_VPP_SE_OPEN, "Vtxp txp_s 0", edge=TX_EDGE_S),
        bitlib.pwl_nrz([1 - b for b in sent], t_tx0, TX_VPP_SE_OPEN, "Vtxn txn_s 0", edge=TX_EDGE_S),
        "Rtxp txp_s txp 50", "Rtxn txn_s txn 50",
        "Cacp txp chin_p 100n", "Cacn txn chin_n 100n",
        "Xch chin_p chin_n pad_p pad_n 0 channel_16db",
        "Xpad pad_p pad_n 0 pad_esd",
        "* clocks: 6.25 GHz, 15 ps 20-80 % edges, 50 ohm source; each from 0 V at t = 0, its full",
        f"* waveform from {CLOCK_START_S * 1e12:.0f} ps on (a quiet start: the operating point sees every clock low)",
        clock("ck_i", ck_delay), clock("ck_ib", ck_delay + UI),
        clock("ck_ea", ck_delay + e_early), clock("ck_eb", ck_delay + e_late),
        f"Vrst rst_s 0 PULSE(0 {vdd} {T_RESET * 1e12 - 100:.0f}p 25p 25p 1 2)", "Rrst rst_s rst_n 50",
        *bsrc,
        "Xrx pad_p pad_n ck_i ck_ib ck_ea ck_eb iref rst_n cal b0 b1 b2 b3 pw0 pw1 pw2",
        *[f"+ {trimlines.nets(s + '_')}" for s in ("de", "do", "ea", "eb")],
        "+ tha0 tha1 tha2 tha3 tha4 tha5 sga thb0 thb1 thb2 thb3 thb4 thb5 sgb psa psb",
        "+ d0 d1 d2 d3 d4 d5 d6 d7 ea0 ea1 ea2 ea3 eb0 eb1 eb2 eb3 ck_word vdd 0 rx_slice",
        "* the word's next stage: a flip-flop input of the logic, about 1 fF a bit",
        *[f"Cld{i} d{i} 0 1f" for i in range(8)],
        *[f"Clea{i} ea{i} 0 1f\nCleb{i} eb{i} 0 1f" for i in range(4)],
        "Clckw ck_word 0 2f",
        *([] if sched is None else
          ["* the step schedule (benches/lane.py, step_windows; scripts/unmurk/stepsched.py's device):",
           f"* {step:.1f} ps in windows that follow the clocks and the transmitter's edges, "
           f"{sched[1] * 1e12:.1f} ps elsewhere;",
           "* each device sits on a node of its own, draws g x V there and bounds the step: no part of",
           "* the circuit sees it"] + list(sched[0])),
        "* KLU, the sparse solver for a deck of this size (the same figures as the default one,",
        "* in a run by hand at tt, in 13 % less time)",
        ".options klu",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=14",
        "* the channel alone between 50 ohm ports, for its loss at 6.25 GHz: a second",
        "* circuit of this run, so that the transient does not carry it",
        *loss_ctl,
        "save v(xrx.ctle_out_p) v(xrx.ctle_out_n) v(ck_word) " + " ".join(f"v(d{i})" for i in range(8))
        + " " + " ".join(f"v(ea{i}) v(eb{i})" for i in range(4)) + " i(vvdd) i(vvtl)" + amps,
        f"* steps of at most {step:.1f} ps, the step limit of corner {ngspice.corner_name()}"
        + ("" if sched is None else f" (in the schedule's windows; {sched[1] * 1e12:.1f} ps elsewhere)")
        + " (benches/lane.py, TRAN_STEP_PS:",
        "* the StrongARM slicers' regeneration bounds it; notes: the lane's cost).  The truncation-",
        "* error control never shortens a step here (ngspice's charge tolerance, 1e-14 C, is some",
        "* 100 times a slicer node's charge), so most steps sit at the limit; with longer steps a",
        "* Newton iteration across a decision runs away to a singular matrix, every shorter retry",
        "* starts from that iterate (the OSDI devices take the last one), and the run stops with",
        "* 'timestep too small' (the bench then runs the deck again at the ff limit)",
        f"tran 1p {t_stop * 1e12:.1f}p 0 {(step if sched is None else sched[1] * 1e12):.1f}p",
        "* ngspice's counters of the transient (its time points and Newton iterations) into the",
        "* log, read back by tran_counters",
        "rusage all",
        f"if time[length(time) - 1] ge {t_stop * 0.999:.6e}",
        "  echo UNMURK_TRAN_DONE",
        "end",
        "wrdata lane.dat v(xrx.ctle_out_p) v(xrx.ctle_out_n) v(ck_word) "
        + " ".join(f"v(d{i})" for i in range(8)) + " "
        + " ".join(f"v(ea{i}) v(eb{i})" for i in range(4)) + " i(vvdd) i(vvtl)" + amps,
        *(["wrdata slicers.dat " + " ".join(f"v({n})" for n in slicer_vectors())] if save_slicers else []),
        ".endc",
        ".end",
    ]
    if save_slicers:
        k = next(i for i, ln in enumerate(lines) if ln.startswith("save v(xrx.ctle_out_p)"))
        lines[k] += " " + " ".join(f"v({n})" for n in slicer_vectors())
    return "\n".join(lines) + "\n"


# The four slicers of rx_slice: (instance, its buffered clock pin's net)
SLICERS = {"xsde": "cke", "xsdo": "cko", "xsea": "cka", "xseb": "ckb"}


def slicer_vectors():
    """The nets saved for the slicers' decision times: each slicer's clock pin and latch nodes."""
    out = []
    for inst, ck in SLICERS.items():
        out += [f"xrx.{ck}", f"xrx.{inst}.o_p", f"xrx.{inst}.o_n"]
    return out


def decision_times(t, ck, o_p, o_n, vdd, done=0.9):
    """Each decision's time, from the slicer's pin clock's rising 50 % point to the latch's
    outputs apart by `done` x vdd (the regeneration over), for every rising pin edge whose
    decision ends before the clock falls again: (edge times, decision times) in s.  A decision
    that never gets that far while the clock is high counts as the time to the fall (its
    maximum).  Waveforms of unequal lengths, unordered or not finite, or no rising edge, raise
    ValueError."""
    t, ck, o_p, o_n = (np.asarray(x, float) for x in (t, ck, o_p, o_n))
    if not (t.ndim == 1 and t.size > 2 and all(x.shape == t.shape for x in (ck, o_p, o_n))
            and np.all(np.isfinite(np.c_[t, ck, o_p, o_n])) and np.all(np.diff(t) > 0)):
        raise ValueError("decision_times: waveforms of unequal lengths, unordered or not finite")
    rises = wave.crossings(t, ck, vdd / 2, "r")
    falls = wave.crossings(t, ck, vdd / 2, "f")
    if rises.size == 0:
        raise ValueError("decision_times: no rising clock edge")
    split = np.abs(o_p - o_n)
    edges, times = [], []
    for r in rises:
        f = falls[falls > r]
        if f.size == 0:
            break
        m = (t > r) & (t < f[0])
        idx = np.nonzero(m & (split >= done * vdd))[0]
        if idx.size:
            j = idx[0]
            # interpolated between the sample before and the first past the level
            t_d = t[j] if j == 0 else t[j - 1] + (done * vdd - split[j - 1]) * (t[j] - t[j - 1]) / (split[j] - split[j - 1])
            times.append(max(t_d, r) - r)
        else:
            times.append(f[0] - r)
        edges.append(r)
    return np.array(edges), np.array(times)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ngspice.SpiceError as e:
        fail(str(e))
