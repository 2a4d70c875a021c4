#!/usr/bin/env python3
"""Bench `mismatch`: the four slicers' offsets under threshold mismatch, before and after
the real offset_cal trims them from the transistors, at one corner.

Run by signoff (`signoff sim signoff/unmurk.toml mismatch --corner tt`), with the corner
header in $SIGNOFF_HEADER and the leaf cells in $SIGNOFF_NETLIST, or by hand
(`UNMURK_CORNER=tt python3 benches/mismatch.py`).  The reference thesis ("Eye opening
monitor for optimized self-adaptation of low-power equalizers in multi-gigabit serial
links", section 4.2.3) measures its latch's offset by a feedback loop on the decisions
and cancels it by a toggling search; here the offset is found by a search on each slicer's
input and cancelled by the logic's own bisection (rtl/offset_cal.sv).

Draws.  NDRAW draws, the same at every corner (scripts/unmurk/offset.py: numpy's
default_rng, seed DRAW_SEED, standard normals scaled by the corner's vt_sigma in volts,
from $SIGNOFF_VT_SIGMA or the corner's parameters); each gives BSIM-CMG delvtrand to every
input device of the four slicers (four each: input and threshold pairs) and of the two
CTLE stages (pairs A and B of each: eight), 24 devices.

Decomposition at the calibration point.  With zero difference at the pads, and in the
calibration state (cal = 1: cal_sw ties the CTLE's inputs to rx_term's common mode), the
CTLE's output is DC.  So the front end ahead of the slicers is solved once a draw, as an
operating point, and the slicers are searched in a bank whose inputs stand at the CTLE's
DC output behind the CTLE's own output impedance:
  offset before trim = trip point at trim zero - CTLE output difference at zero pad difference;
  offset_cal's decisions = the slicer's decision, its input at the calibration state's CTLE
      output (at every corner the same as at zero pad difference, within 1 uV: the bench
      prints both);
  offset after trim = trip point at the code offset_cal chose - the same zero-difference output.
  offset_cal's decisions at its last bracket's two codes = those of the slicer at its trip
      point there with the CTLE's noise added to its input (3b).
Left out by it: the other three slicers' kickback on the CTLE output while a slicer decides
(at their own clock phases, in the lane), and the CTLE's own response to the kickback
beyond the network below.

1. Front end (front_deck, a deck a draw, NSESSION side by side): the pads behind 50 ohm at
   their common mode (rx_term's 0.714 x vdd, zero difference), pad_esd (150 fF), rx_term,
   cal_sw, bias_gen from its own 20 uA, the CTLE at boost 0 and peak width 0 (the codes the
   logic drives while it calibrates) with the draw's eight offsets, loaded as in rx_slice by
   three thr_dacs at code zero and the four strongarms with the draw's offsets (clocks held
   low through 50 ohm, trims zero).  A DC sweep of the cal line over 0 and vdd gives both
   operating points (the CTLE outputs and every net of the data slicers' thr_dac, which sets
   the bank's initial conditions).  One draw a deck: two decks of ten draws cost 111 CPU s
   against about 3 s a draw alone (tt, by hand; the homotopy grows with the deck).
2. Bank (bank_deck, 4 x NDRAW instances in NSESSION ngspice processes of whole draws): each
   instance is one (draw, slicer): the strongarm with the draw's four offsets and its own
   10 trim lines (each a source behind the logic output's R_LINE, 2 kohm, scripts/unmurk/
   trimlines.py; the cell holds no decoder since the logic decodes the code), its thr_dac at
   code zero with the sense pins on its inputs, its clk_buf from the one bench clock (the
   lane's smooth 6.25 GHz source, 15 ps 20-80 %) through its own 50 ohm, q_p loaded by the
   deserialiser's input stage (its two input inverters with their wire) and the clk_buf by
   the deserialiser's clock input inverter.  Its in_p / in_n come from two bench sources at
   the draw's CTLE output common mode -+ x/2, each through the network of one side of the
   CTLE's output (scripts/unmurk/ctleout.py, which the threshold bench and the model's slicer
   banks share): RLA (1.78k x rscale) and pair A's output resistance R_O (50 kohm) to the
   source, pair B's RLB (850 x rscale) behind CC (100 fF x cscale), and C_OUT (3 fF) to
   ground.  Measured by hand (`--zout`: an ac current of +1 / -1 into the two outputs of a
   front end without mismatch in the calibration state, four strongarms with clocks low and
   three thr_dacs on it, and likewise into a bank instance, its own slicer and thr_dac on
   the network), |Z| of one side at 0.1 / 1 / 6.25 / 12.5 / 25 / 50 GHz:
     tt  front end 1693 1024 577 554 528 463 ohm;  instance 1693 1014 580 560 539 485 ohm
     ss            1921 1018 641 620 587 507;               1921 1012 656 639 612 537
     ff            1450 1018 510 480 458 409;               1454 1010 509 481 464 427
   (phases within 1 degree to 12.5 GHz, 4 at 50 GHz); without R_O and C_OUT the instance
   read 1753 ohm at 0.1 GHz and 575 ohm at 25 GHz at tt.  The node's DC level is the
   source's over source_gain() (the thr_dac's 500 kohm sense on the network's DC
   resistance: 1.0034).
   One transient for the whole bench, from `uic` (every net of the thr_dac at its front-end
   value by `.ic`, its 50 ns sense and 15 ns outputs; the input network's nodes at their DC
   levels for the first cycle): the bench clock's first rising edge at T_EDGE1 (40 ps) is
   cycle 0, offset_cal's first bisection step (3b), and every cycle after it gives one
   decision an instance.  (Cycle 0 was a warm-up whose decision was not used.  Taken as
   that step, measured by mismatch at tt, 59c12a6 against c9e5d74: every code offset_cal
   chose the same, 79 of 80 trimmed offsets the same, one +0.25 mV instead of -0.25 mV
   (draw 18 err_b, code 2 both times: its trip point there lies within 0.25 mV of the
   calibration level, the bisection's noise-free decision at code 2 went the other way and
   its last bracket was (1, 2) instead of (2, 3)); offset_trimmed_mv 2.75 and its rms 1.45
   mV as before, 36 above and 44 below zero against 35 and 45; 12 of 80 untrimmed trip
   points one 1 mV bracket apart (offset_untrimmed_mv 49.84 as before, rms 20.29 against
   20.16 mV); 948.2 -> 831.4 CPU s with the harness's build below.  At ss likewise: every
   code the same, one trimmed offset +0.25 instead of -0.25 mV (draw 10 data_e, code 0: the
   decision of cycle 0 itself), 47 / 33 above / below zero against 46 / 34, 2.25 mV and rms
   1.27 mV as before, 7 of 80 untrimmed trip points one bracket apart; 815.7 -> 741.6 CPU
   s.  At ff every code and every trimmed offset the same, 24 of 80 untrimmed trip points
   one bracket apart; 795.8 -> 856.2 and 791.3 CPU s (the load; the work is above).  What moved is what the input residue below moves: a decision within about 0.5 mV of
   a trip point follows the cycles before it, and cycle 0 has none before it, while the
   untrimmed search's first test and the second bisection step have other cycles before
   them now.)
   Its step limit follows the clock (4, the step schedule).  The transient stops T_STOP
   (115 ps) after each rising source edge, in the slicer's reset phase, its latch holding
   the cycle's decision; the bench reads every q_p
   and q_n, sets each instance's next level, common mode and trim code (`alter`) and resumes
   (ngspice in pipe mode, scripts/unmurk/ngspice.py's failure rules on every command's
   output), so that no step pays for an operating point.
3. Searches (scripts/unmurk/offset.py Bisection, one level a cycle for each instance):
   a. before trim (cycles 1..3, after cycle 0 at the calibration level): at trim zero, the
      window predict_trip -+ UNTRIM_HALF (4 mV), three halvings to UNTRIM_RES (1 mV).  The
      prediction (the input pair's delvtrand difference less the threshold pair's) lay
      within 1.5 / 2.5 / 1.5 mV of the middle of every slicer's final bracket at tt / ss /
      ff (measured by mismatch with a window of -+8 mV), so 4 mV rather than a wider window
      (8 mV took a fourth cycle, about 60 CPU s); a trip point outside it widens the window
      past that end, doubling, and is searched again after offset_cal (never read
      unbracketed).
   b. offset_cal (cycles 0 and 4..16): the real trim search of rtl/offset_cal.sv, its engine
      rtl/offset_search.sv with rtl/eom_count.sv counting for it (benches/tb_offset_cal.sv
      in Verilator, one engine for each of the 4 x NDRAW slicers, in lock-step; on the chip
      one engine searches the four slicers one after the other, each alone).  Its six bisection steps (cycles 0 and
      4..8) are one bank cycle each at the codes it asks for (the first asks for FIRST_CODE,
      0, of every slicer: that is the code and level of cycle 0, run before the harness
      starts, and any other first code fails the bench), every input at its draw's
      calibration-state level, one noise-free decision a step (NDEC = 1; on the chip
      CAL_CFG's 64, whose majority is the noise-free decision but within about a third
      of the noise's rms of a trip point (wrong there in 1 of 50 or more), where a wrong
      majority leaves that code an end of the last bracket: rtl/offset_cal.sv, header).  At each of the last bracket's
      two codes a and b (cycles 9..12 and 13..16) the bench first measures every
      instance's trip point at that code: offset_cal's decision there in the bisection is
      the window's tested end, the window one trim step from it (TRIM_ABOVE, 8 mV: the
      largest step is 7.62 mV, ff) to the side that decision points to, four halvings to
      TRIM_RES (0.5 mV); then it gives offset_cal NDEC2 = 1024 decisions (CAL_CFG2's reset
      value) of that slicer with noise on its input: decision j is 1 when the calibration
      level plus noise sample j lies above the trip point (noisy_decisions).
      The noise: standard normals of numpy's default_rng([NOISE_SEED, request]) times
      sigma_n, the rms of the CTLE's differential output noise in the calibration state
      (codes 0, 0) over 0.2 MHz to 200 GHz (the band of the model's `.noise` figure), from
      the bench's own `.noise` run of the front end without mismatch at the corner
      (noise_deck: the pads behind 50 ohm, rx_term, cal_sw, bias_gen, both CTLE stages, the
      four strongarms with clocks low and three thr_dacs on the outputs; 3.07 mV at tt, by
      hand).  It stands for the noise that the chip's slicers decide on.  Left out: the
      slicer's own noise (ngspice's devices are silent in transient and the dynamic latch has
      no `.noise`), which would grade the counts more, and the noise's averaging over the
      slicer's aperture (each sample is held over its decision, the whole band's rms in
      it), which would grade them less.
      Why not a noise source in the transient (a seeded `trrandom` at each instance's
      input): every decision would be one bank cycle of all 80 instances (about 60 CPU s),
      and 1024 decisions at two codes 2048 cycles against the 18 of the whole bench.  A slicer
      decides 1 above its trip point and 0 below it (every search's record is held to it:
      a 0 at or above a 1 fails the bench), so with the trip point measured, each sample's
      decision is known without its own cycle, to within the trip point's 0.5 mV bracket,
      whose middle is taken, as for every figure here.  At the end the trip points are
      re-read from the waveforms and the decisions made again from them: any difference
      fails the bench.
   c. after trim: the code offset_cal chose is one of its last bracket's, so its trip point
      is the one measured in (b); offset after trim = that trip point less the
      zero-difference output (no cycles of its own).  A slicer the logic flagged (trim out
      of range) has its trip point beyond one step at the end code: its window widens as
      in (a); it is counted in trim_flagged, and a residual above one step in
      trim_beyond_step.  Any untrimmed search not yet done runs after offset_cal.
   Every record is then read again from the saved waveforms: each decision from q_p at its
   read time (it must equal the one read in the run), each level from the DC level asked
   for; trip point = the middle of the highest level that gave 0 and the lowest that gave 1
   (trip_of_record: a record with one kind of decision, or a 0 at or above a 1, fails the
   bench).  The input difference T_OUT (10 ps) before each clock edge departs from its DC
   level by what the kickback of the cycles before it left on the network (CC and RLB hold
   it with 263 ps); the largest departure is printed (input_residue_mv: 0.81 / 1.14 /
   0.63 mV at tt / ss / ff, measured by mismatch with the search of before, whose steps
   took every trim line from +31 to -31; by hand, two draws at tt, the largest came in the
   cycle after that step; 0.50 mV at tt with this search, measured by mismatch).
4. Settings, each set by runs by hand (two draws, tt unless said; notes: the mismatch bench's
   cost):
   - the step schedule (step_windows, STEP_VA): each cycle's step limit follows the clock,
     from the slicer's own timing at the corner (slicer_timing: one bank instance without
     mismatch at 0.2 mV, 0.5 ps steps, its second cycle; at ss the pin clock's 10 / 90 %
     points 20.02 / 27.50 ps after the source edge, the integration's end 37.38 ps, the
     clock's fall 103.81 ps, tau 3.14 ps; tt 16.00 / 21.48, 29.16, 99.08, 2.28 ps; ff 13.23 /
     17.77, 24.23, 95.96, 1.75 ps; measured by mismatch by hand on 0868444):
       T_STEP_FINE, 1 ps, over the pin clock's rising edge (2 ps before its 10 % point to
         2 ps after its 90 % point), then T_STEP_INT, 2 ps, to 2 ps after the integration's
         end (both integration nodes down to 10 %): the trim's effect is made there;
       REGEN_STEP x tau (at most 4 ps: 4 / 3.41 / 2.62 ps at ss / tt / ff) from there to
         2 ps after the clock's fall: the latch may regenerate while its clock is high, and
         the trapezoidal rule turns a growing mode's sign at a step of 2 tau;
       T_STEP_COARSE, 4 ps, elsewhere (the reset phase), except from the read to the next
         clock edge in a cycle whose trim codes change (T_STEP_CHANGE, 2 ps: Bank.cycle sets
         the schedule's mode line in that session), where the trim logic switches.
     The device that bounds the step ($bound_step, compiled by OpenVAF into the run folder)
     sits on a node of its own and only reads its mode line: no part of the circuit sees it.
     The bank's pin edges are checked against the timing run's (check_edges,
     pin_edge_shift_ps).  Measured by mismatch by hand on 0868444 with this schedule, against
     one step limit of 1 ps for the whole transient: at ss every code, every untrimmed trip point and every
     trimmed offset the same (the 2 ps of before: 3 codes, 2 untrimmed trip points and 25
     trimmed offsets otherwise); at tt 3 codes, 3 untrimmed trip points and 13 trimmed
     offsets otherwise (the 2 ps of before: 4, 1 and 24).  By hand, five draws at fixed codes
     (-11 to 12), 0.125 mV brackets, against 1 ps at ss and tt and 0.5 ps at ff (where 1 ps
     itself reads 0.75 mV off at code 12): the schedule within 0 / 0.25 / 0.375 mV of the
     trimmed trip points, the 2 ps of before within 0.5 / 0.5 / 2.25 mV (at ff it read the
     trim's effect small, by 2.25 mV at codes 12 and -11).  Not kept (by hand unless said):
     1.5 ps over the whole integration (0.62 mV off at code 12 at tt); 2 ps there (the
     error follows where the time points fall on the clock edge: 0.07 to 0.24 mV rms at
     ss); 4 ps while the clock is high (a singular matrix at ff); 4 ps after the read in a
     cycle whose codes change (measured by mismatch: a singular matrix at a trim line or
     the trim logic, then 'timestep too small', at tt and at ff; at ss it ran), 8 ps in the
     reset phase (a singular matrix after a code change, ss); a stop on a vector rather than
     on `time` (ngspice sets a breakpoint at a stop on time, and its first step after the
     read, a backward-Euler step of a tenth of the one before, takes the sources' change:
     without it the first decision after a change of bit 4 went the other way, draw 13
     err_b at code -16 at ss, 9.5 mV from its trip point, and the bench took 22 cycles);
     chgtol 1e-16, to let ngspice's truncation control shorten the step where the trim
     logic switches (measured by mismatch at tt: no singular matrix at 4 ps, but 10960
     Newton iterations and 328 rejected time points against 10603 and none at the 2 ps of
     before).  ngspice's own step control does not shorten the step at the default
     tolerances (trtol 1 or reltol 1e-4 at 4 ps gave the same time points): the limits
     alone set the accuracy.  Before (one limit for the whole transient, two draws at tt):
     at 3 and 4 ps up to 2.0 and 2.5 mV lower at codes 7 to 11; at 5 ps and more a singular
     matrix at a trim capacitor's internal drain node or line (n.xs_2.nmp2b#di,
     xs_2.di_gp2, ...) and then 'timestep too small', with rshunt = 1e9 as without it and
     with Gear integration as with trapezoidal.
   - no rshunt: with the NMOS trim capacitors every run at 1 to 4 ps ran without it.
   - trim lines behind a driver resistance: a code change applied straight to the cell's
     trim pins (the cell then held a decoder) met a singular matrix at a select line
     (xs_2.di_gp2) in the first offset_cal step at 4 ps.
   - KLU (`.options klu`), as scripts/unmurk/slicerbank.py measured it.
   - the harness built as one fast and one slow file (scripts/unmurk/offset.py
     build_harness): 18.0 CPU s in the run of 59c12a6 at tt against 31.6 on c9e5d74.
   Tried and not kept (the numbers in notes: the mismatch bench's cost): code b's window
   from code a's measured trip point and the strongarm's step range at the corner (its
   header: 3.53..5.76 mV at tt): on the tt run of c9e5d74, with that range widened by 0.25
   mV each way, 58 of the 80 windows still needed four halvings, and without the widening
   some trip points fell outside theirs (the steps of those last brackets read 3.0 to 5.5
   mV, a code's step at 0.5 mV brackets); two
   untrimmed halvings (a -+2 mV window finds a trip point within 1 mV of the prediction
   only, and the prediction was 1.5 mV off at tt); the front ends' gmin stepping in three
   steps (315 -> 239 Newton iterations a deck, but the operating point 0.64 uV elsewhere).
Prints offset_untrimmed_mv, offset_trimmed_mv (worst absolute over draws and slicers),
their rms; of the trimmed offsets the worst with its sign, the largest and the smallest, the
number above, below and at zero (offset_trimmed_positive, _negative, _zero); picks_nearer
(of picks_total: the chosen code's trimmed offset no larger than the other last-bracket
code's), offset_upper_code_mv and its rms (had the upper code of every last bracket been
taken, the noise-free pick: the same run's trip points); noise_cal_mv (sigma_n),
last_bracket_decisions, bisection_decisions; vt_sigma_mv, samples, trim_flagged,
trim_beyond_step, search_resolution_mv (the widest final bracket of the trimmed search, at
the slicer's inputs) and
search_resolution_untrimmed_mv, prediction_error_mv, cal_level_error_mv (the calibration
level applied against the front end's), input_residue_mv, unresolved_decisions (|q_p - q_n|
< 0.8 vdd at a read time), bank_cycles; the step schedule's timing (clock_pin_t10_ps,
clock_pin_t90_ps, integration_end_ps, clock_pin_fall_ps, regeneration_tau_ps, each after the
source edge), step_limit_ps (the coarse limit), step_fine_ps, step_regeneration_ps,
step_change_ps, change_cycles (session cycles whose codes changed) and pin_edge_shift_ps;
ngspice's own counters of the bank (bank_iterations, bank_points, bank_rejected: Newton
iterations, accepted and rejected time points, both sessions), which the machine's load
does not change; and the CPU cost (cost_*_cpu_s, cpu_s: every child process, the harness's
build included); writes offsets.json (draw, slicer, before, code, after, flagged) into the
run folder.
Cost, counted by ngspice (bank_iterations, bank_points: both sessions, 20 draws, 17 cycles;
measured by mismatch by hand on 0868444 with the step schedule, against one limit of 2 ps
before):
ss 8466 Newton iterations and 2098 time points against 10286 and 2844, tt 8879 / 2118
against 10603 / 2844, ff 9709 / 2340 against 10587 / 2844.  In CPU seconds, paired runs by
hand side by side (one draw, one process each, the same machine's load): the bank 46.2 ->
35.3 (ss), 39.2 -> 31.3 (tt), 38.8 -> 35.1 (ff).  The whole bench, before, at ss: harness
26 s, front ends 42 s, noise and impedance runs 5 s, the bank 905 s (979 CPU s on a loaded
machine); the timing run adds 3 to 4 CPU s (notes: the mismatch bench's cost, where each
run is listed).  Nearly all of the bank is BSIM-CMG's evaluation (rusage of one session at
ss before: 475 of 521 s of its analysis in the matrix load, 3.6 Newton iterations a time
point; with the schedule 4.0: the longer steps take more of them).
A failed ngspice command, a failed harness, a search beyond +-LIMIT or a record that does
not give a trip point exits non-zero naming it.
"""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import tools  # noqa: E402  (the programs it needs, checked first)
from unmurk import cost as cost_log  # noqa: E402  (its CPU and wall time at exit, scripts/unmurk/cost.py)

from unmurk import ngspice  # noqa: E402
from unmurk import offset as off  # noqa: E402
from unmurk import slicerbank  # noqa: E402
from unmurk import stepsched  # noqa: E402  (the step schedule's device, timing and windows)
from unmurk import trimlines  # noqa: E402
from unmurk import ctle  # noqa: E402
from unmurk import ctleout  # noqa: E402
from unmurk.ctle import IREF_A  # noqa: E402
from unmurk.modelparams import noise_rms  # noqa: E402
from unmurk.wave import crossings  # noqa: E402

CELLS = ["rx_term", "cal_sw", "bias_gen", "ctle_stage", "strongarm", "thr_dac", "clk_buf"]
NDRAW = 20                  # the specification asks for 20 or more
NSESSION = 2                # ngspice processes side by side (front-end decks, then bank decks)
T_CK = 160e-12              # 6.25 GHz half-rate clock
CLOCK_K = 2.3276            # the lane's bench clock shape: 15.0 ps 20-80 % (scripts/unmurk/lanepick.py)
T_EDGE1 = 40e-12            # the bench clock source's first rising edge (50 %): cycle 0, offset_cal's first step
T_STOP = 115e-12            # each cycle's decision is read, and the next cycle's levels set, this long after
                            # the source's rising edge: in the slicer's reset phase, its latch holding
T_OUT = 10e-12              # the slicer's input level is read this long before its clock edge at the pin
T_STEP_COARSE = 4e-12       # the bank transient's step limit outside the windows below (step_windows)
T_STEP_CHANGE = 2e-12       # that limit after the read in a cycle whose trim codes change (the trim logic switches)
T_STEP_FINE = 1e-12         # the limit over the pin clock's rising edge
T_STEP_INT = 2e-12          # and over the rest of the integration
WIN_LEAD = 2e-12            # the clock-edge window: from this before the pin clock's 10 % point to this after
WIN_TAIL = 2e-12            # its 90 % point; the integration window to this after its end (slicer_timing)
REGEN_STEP = 1.5            # the regeneration window's limit: this times the latch's time constant (tau),
                            # never above T_STEP_COARSE (the trapezoidal rule turns a growing mode's sign at 2 tau)
MAX_CYCLES = 64             # clock cycles the bank may take
UNTRIM_HALF = 4e-3          # untrimmed search: the window, prediction -+ this (V, at the slicer's inputs)
UNTRIM_RES = 1.0e-3         # and its resolution (3 halvings)
TRIM_ABOVE = 8.0e-3         # trimmed search: from the calibration level, where offset_cal's decision at
TRIM_RES = 0.5e-3           # the chosen code is the window's tested end, one trim step (at most 7.62 mV,
                            # ff) to the side that decision points to, to this resolution (4 halvings)
LIMIT = 0.3                 # no trip point is sought beyond -+ this (V, at the slicer's inputs)
# The CTLE's output as each bank instance sees it: the network of scripts/unmurk/ctleout.py.
# offset_cal's counts: a bisection step takes one noise-free decision (NDEC, CAL_CFG), each of
# the last bracket's two codes NDEC2 (CAL_CFG2's reset value) with the seeded noise
NDEC = 1
NDEC2 = 1024
N_BISECT = 6                # offset_cal's bisection steps; then the last bracket's two codes
FIRST_CODE = 0              # the code of its first step (the middle of -32..+32), taken in cycle 0
NOISE_SEED = 20261220       # numpy default_rng seed of the noise samples, with the request's number
NOISE_BAND = (2e5, 2e11)    # the noise run's band (Hz), as the model's (ctle.noise_sweep)
NOISE_PPD = 20              # its points a decade


def source_gain():
    """The instance's source over its node's DC level (scripts/unmurk/ctleout.py)."""
    return ctleout.source_gain()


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
    """CPU seconds of a live child (scripts/unmurk/ngspice.py process_cpu_s); nan where they
    cannot be read."""
    c = ngspice.process_cpu_s(pid)
    return float("nan") if c is None else c


# ------------------------------------------------------------------ decks
def clock_source(vdd, name="ck_s"):
    """The bench clock: the lane's smooth 6.25 GHz source (15 ps 20-80 %), its rising edges at
    T_EDGE1 + k T_CK; at time 0 it is at its low point (0 V), so every slicer starts in reset."""
    return (f"Bck {name} 0 V={vdd}/2*(1+tanh({CLOCK_K}*sin(2*pi*{1 / T_CK:.7e}"
            f"*(time-{T_EDGE1:.6e})))/tanh({CLOCK_K}))")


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


def thr_dac_nodes(ports, sen_p, sen_n, ref_p, ref_n):
    """A thr_dac at code zero, port by port: code and sign low, the common-mode sense on
    sen_p / sen_n (the slicers' inputs), its outputs ref_p / ref_n."""
    m = {"sg": "0", "sen_p": sen_p, "sen_n": sen_n, "ref_p": ref_p, "ref_n": ref_n, "vdd": "vdd", "vss": "0"}
    m.update({f"th{i}": "0" for i in range(6)})
    unknown = [x for x in ports if x not in m]
    if unknown:
        raise BenchError(f"thr_dac has ports this bench does not know: {unknown}")
    return " ".join(m[x] for x in ports)


def params_text(d):
    return " ".join(f"{k}={v:.6e}" for k, v in d.items())


def front_lines(d, row, thr_ports, vdd, vcm_src):
    """One draw's front end for its operating point: the pads behind 50 ohm at their
    common mode (zero difference), pad_esd, rx_term, cal_sw (its cal line `cal`, one for
    every draw), bias_gen from its own 20 uA, the CTLE at codes 0, 0 with the draw's eight
    offsets, loaded as in rx_slice by three thr_dacs at code zero and four strongarms with
    the draw's offsets, their clocks held low through 50 ohm and their trims at zero."""
    p = f"_{d}"
    L = [f"* draw {d + 1}",
         f"Vpp{p} pps{p} 0 {vcm_src:.6f}", f"Rpp{p} pps{p} pad_p{p} 50",
         f"Vpn{p} pns{p} 0 {vcm_src:.6f}", f"Rpn{p} pns{p} pad_n{p} 50",
         f"Xpad{p} pad_p{p} pad_n{p} 0 pad_esd",
         f"Xterm{p} pad_p{p} pad_n{p} vcm{p} vdd 0 rx_term",
         f"Xcal{p} pad_p{p} pad_n{p} in_p{p} in_n{p} vcm{p} cal vdd 0 cal_sw",
         f"Iref{p} vdd iref{p} {IREF_A:.6g}", f"Riref{p} vdd iref{p} 1meg", f"Ciref{p} iref{p} 0 20f",
         f"Xbias{p} iref{p} vbn{p} vdd 0 bias_gen",
         f"Xctle{p} in_p{p} in_n{p} cp{p} cn{p} 0 0 0 0 0 0 0 vbn{p} vdd 0 ctle {params_text(off.ctle_params(row))}",
         f"Xthz{p} {thr_dac_nodes(thr_ports, f'cp{p}', f'cn{p}', f'r0p{p}', f'r0n{p}')} thr_dac",
         f"Xtha{p} {thr_dac_nodes(thr_ports, f'cp{p}', f'cn{p}', f'rap{p}', f'ran{p}')} thr_dac",
         f"Xthb{p} {thr_dac_nodes(thr_ports, f'cp{p}', f'cn{p}', f'rbp{p}', f'rbn{p}')} thr_dac",
         f"Rck{p} ck_s ck{p} 50"]
    refs = {0: "r0", 1: "r0", 2: "ra", 3: "rb"}
    for s in range(4):
        L.append(f"Xs{s}{p} cp{p} cn{p} {refs[s]}p{p} {refs[s]}n{p} ck{p} qp{s}{p} qn{s}{p} "
                 f"{trimlines.nets(f'tf{s}{p}_')} dn{s}{p} dp{s}{p} vdd 0 strongarm {params_text(off.slicer_params(row, s))}")
        L += trimlines.tie_lines(f"tf{s}{p}_", 0)
    L += [f"Cw_{n}{p} {n}{p} 0 {{{w}}}" for n, w in
          (("vcm", "cw_vcm_in"), ("in_p", "cw_ctle_in"), ("in_n", "cw_ctle_in"), ("vbn", "cw_vbn"),
           ("cp", "cw_ctle_out"), ("cn", "cw_ctle_out"), ("r0p", "cw_ref"), ("r0n", "cw_ref"), ("rap", "cw_ref"),
           ("ran", "cw_ref"), ("rbp", "cw_ref"), ("rbn", "cw_ref"), ("ck", "cw_ck_slicer"))]
    return L


FRONT_DONE = "UNMURK_FRONT_DONE"


def front_names(d, nets):
    return [f"v(cp_{d})", f"v(cn_{d})", f"v(r0p_{d})", f"v(r0n_{d})"] + [f"v(xthz_{d}.{n})" for n in nets]


def front_deck(cells, dvt, d, vdd, nets):
    """The operating points of draw d's front end at cal = 0 and cal = 1: a DC sweep of the
    cal line over those two values (the second point starts from the first); it writes the
    CTLE outputs and every net of the data slicers' thr_dac at both."""
    thr_ports = subckt_ports(cells, "thr_dac")
    vcm_src = vdd * 25.0 / 35.0      # rx_term's divider (10k over 25k): the pads' common mode
    L = [f"* Unmurk mismatch bench: the front end's operating points, draw {d + 1}, corner "
         f"{ngspice.corner_name()} (deck written by benches/mismatch.py)",
         ngspice.header_text(), cells,
         f".include {ROOT / 'circuits' / 'ctle.sp'}",
         f".include {ROOT / 'benches' / 'channels' / 'pad_esd.sp'}",
         "Vvdd vdd 0 {vdd}", "Vcal cal 0 0", "Vck ck_s 0 0"]
    L += front_lines(d, dvt[d], thr_ports, vdd, vcm_src)
    L += [".options klu noopiter", ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
          f"dc vcal 0 {vdd} {vdd}", f"wrdata front_{d}.txt " + " ".join(front_names(d, nets)),
          f"echo {FRONT_DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def read_table(path, empty_msg):
    """(header words, 2-D array) of an ngspice wrdata table (ngspice.read_table), BenchError on a
    missing, empty (empty_msg) or garbled file."""
    return ngspice.read_table(path, empty_msg, BenchError)


def read_front(path, d, nets, vdd):
    """{state: {name: V}} of draw d from its front deck's table (two rows: cal = 0, cal = 1)."""
    names = front_names(d, nets)
    head, a = read_table(path, "no operating points written")
    if a.shape != (2, 1 + len(names)) or len(head) != 1 + len(names) or not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: {a.shape} values, {(2, 1 + len(names))} expected, or one not finite")
    if abs(a[0, 0]) > 1e-9 or abs(a[1, 0] - vdd) > 1e-6:
        raise BenchError(f"{path}: the cal line at {a[0, 0]} and {a[1, 0]} V, not 0 and {vdd}")
    out = {}
    for state in (0, 1):
        row = dict(zip(names, a[state, 1:]))
        vals = {"cp": row[names[0]], "cn": row[names[1]], "ref_p": row[names[2]], "ref_n": row[names[3]]}
        vals.update({n: row[f"v(xthz_{d}.{n})"] for n in nets})
        out[state] = vals
    return out


def run_fronts(cells, dvt, vdd, folder, nets):
    """The front-end operating points of every draw, a deck a draw, NSESSION side by side
    (one deck of many draws costs more a draw: 111 CPU s for 20 draws in two decks of ten,
    against about 2.3 s for a deck of one, tt, by hand)."""
    n = dvt.shape[0]

    def one(d):
        ngspice.run(front_deck(cells, dvt, d, vdd, nets), folder, name=f"front_{d}", done_marker=FRONT_DONE)
        return read_front(Path(folder) / f"front_{d}.txt", d, nets, vdd)

    with ThreadPoolExecutor(max_workers=max(1, min(NSESSION, n))) as ex:
        res = list(ex.map(one, range(n)))
    return dict(enumerate(res))


def instance_lines(c, row, s, thr_ports, x0, cm, trim, vdd):
    """Bank instance c (draw c // 4, slicer s): its input sources behind the CTLE's output
    network, its thr_dac at code zero sensing its inputs, its clk_buf from the bench clock
    through its own 50 ohm, the strongarm with the draw's offsets and its trim lines, and
    q_p's load, the deserialiser's input stage."""
    p = f"_{c}"
    L = [f"* instance {c}: draw {c // 4 + 1}, slicer {off.SLICERS[s]}",
         f"Vip{p} isp{p} 0 dc {cm + x0 * source_gain() / 2:.8f}",
         f"Vin{p} isn{p} 0 dc {cm - x0 * source_gain() / 2:.8f}"]
    L += ctleout.network_lines(p)
    L += [f"Xth{p} {thr_dac_nodes(thr_ports, f'inp{p}', f'inn{p}', f'rp{p}', f'rn{p}')} thr_dac",
          f"Rck{p} ck ckin{p} 50",
          f"Xcb{p} ckin{p} ck{p} vdd 0 clk_buf",
          f"Xs{p} inp{p} inn{p} rp{p} rn{p} ck{p} qp{p} qn{p} {trimlines.nets(f't{p}_')} dn{p} dp{p} vdd 0 strongarm "
          f"{params_text(off.slicer_params(row, s))}",
          *trimlines.source_lines(f"t{p}_", trim, vdd),
          "* the deserialiser's input stage on q_p, and its clock input inverter on ck",
          f"Nl1n{p} l1{p} qp{p} 0 0 nmos_lvt l=20n nfin=1", f"Nl1p{p} l1{p} qp{p} vdd vdd pmos_lvt l=20n nfin=1",
          f"Nl2n{p} l2{p} l1{p} 0 0 nmos_lvt l=20n nfin=1", f"Nl2p{p} l2{p} l1{p} vdd vdd pmos_lvt l=20n nfin=1",
          f"Nk1n{p} k1{p} ck{p} 0 0 nmos_lvt l=20n nfin=2", f"Nk1p{p} k1{p} ck{p} vdd vdd pmos_lvt l=20n nfin=2",
          *[f"Cw_{n}{p} {n}{p} 0 {{{w}}}" for n, w in
            (("inp", "cw_ctle_out"), ("inn", "cw_ctle_out"), ("rp", "cw_ref"), ("rn", "cw_ref"), ("ckin", "cwire"),
             ("ck", "cw_ck_slicer"), ("qp", "cw_slicer_q"), ("qn", "cw_slicer_q"), ("l1", "cwire"),
             ("l2", "cwire"), ("k1", "cwire"))]]
    return L


def bank_deck(cells, dvt, copies, x0, cm, ics, vdd, options, sched=None):
    """The bank of instances `copies` (c = 4 d + s), at levels x0 and common modes cm
    (arrays over every copy) for the first cycle, trims zero, the thr_dac nets set by .ic
    (ics[c]: {net: V}), started with uic; sched: the step schedule's lines (stepsched_lines)
    or None."""
    thr_ports = subckt_ports(cells, "thr_dac")
    L = [f"* Unmurk mismatch bench: slicer bank, corner {ngspice.corner_name()} "
         "(deck written by benches/mismatch.py)",
         ngspice.header_text(), cells,
         "Vvdd vdd 0 {vdd}",
         "* the bench clock: one source, each instance's clk_buf through its own 50 ohm",
         clock_source(vdd, "ck"),
         "Cw_ck_bench ck 0 {cwire}"]
    if sched:
        L += ["* the step schedule (STEP_VA): a device on a node of its own that bounds the step"] + list(sched)
    ic = []
    g = source_gain()
    for c in copies:
        L += instance_lines(c, dvt[c // 4], c % 4, thr_ports, x0[c], cm[c], 0, vdd)
        ic += [f"v(rp_{c})={ics[c]['ref_p']:.6f}", f"v(rn_{c})={ics[c]['ref_n']:.6f}"]
        # the input network at its DC state (cycle 0 is judged): the slicer's inputs at the
        # first level, pair B's node at its source (no DC current through CC)
        ic += [f"v(inp_{c})={cm[c] + x0[c] / 2:.8f}", f"v(inn_{c})={cm[c] - x0[c] / 2:.8f}",
               f"v(obp_{c})={cm[c] + x0[c] * g / 2:.8f}", f"v(obn_{c})={cm[c] - x0[c] * g / 2:.8f}"]
        ic += [f"v(xth_{c}.{n})={v:.6f}" for n, v in ics[c].items() if n.startswith("di_")]
    for j in range(0, len(ic), 6):
        L.append(".ic " + " ".join(ic[j:j + 6]))
    L += [options, ".end", ""]
    return "\n".join(L)


# ------------------------------------------------------------------ the bank's step schedule
def build_stepsched(folder):
    """The step schedule's device (scripts/unmurk/stepsched.py's STEP_VA) compiled by OpenVAF
    into folder/stepsched.osdi; returns the file.  A missing compiler or a failed build raises
    BenchError."""
    try:
        return stepsched.build(folder)
    except stepsched.StepError as e:
        raise BenchError(str(e)) from None


TIMING_DONE = "UNMURK_TIMING_DONE"
TIMING_STEP = 0.5e-12       # the timing run's step limit
TIMING_LEVEL = 0.2e-3       # its input difference (V): a slow regeneration, a slicer without mismatch


def timing_deck(cells, vdd, cm, ics):
    """One bank instance without mismatch (draw row zero, slicer data_e, trim zero) at
    TIMING_LEVEL, clocked as the bank is, to the read of its second clock cycle at
    TIMING_STEP: it writes the pin clock, both integration nodes and both latch outputs of
    the strongarm."""
    dvt = np.zeros((1, off.N_COLUMNS))
    deck = bank_deck(cells, dvt, [0], np.array([TIMING_LEVEL]), np.array([cm]), [ics], vdd, ".options klu")
    names = ["v(ck_0)", "v(dn_0)", "v(dp_0)", "v(xs_0.o_n)", "v(xs_0.o_p)"]   # dn_0 dp_0: the strongarm's di_n di_p
    ctl = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
           f"tran {TIMING_STEP:.3e} {Bank.t_read(1):.6e} 0 {TIMING_STEP:.3e} uic",
           "wrdata timing.txt " + " ".join(names), f"echo {TIMING_DONE}", ".endc"]
    return deck.replace("\n.end\n", "\n" + "\n".join(ctl) + "\n.end\n")


def timing_of(t, ck, di_n, di_p, o_n, o_p, vdd, k=1):
    """The slicer's timing in cycle k (stepsched.timing_of: the pin clock's 10, 50 and 90 %
    rising points, its 50 % fall, the integration's end and the latch's tau, each relative to
    that cycle's source edge, read to T_STOP after it).  Raises BenchError where any of them is
    not found."""
    try:
        return stepsched.timing_of(t, ck, di_n, di_p, o_n, o_p, vdd, k, T_EDGE1, T_CK, T_STOP)
    except stepsched.StepError as e:
        raise BenchError(str(e)) from None


def slicer_timing(cells, vdd, folder, cm, ics):
    """timing_of the timing run (timing_deck) in its second cycle."""
    ngspice.run(timing_deck(cells, vdd, cm, ics), folder, name="timing", done_marker=TIMING_DONE)
    path = Path(folder) / "timing.txt"
    head, a = read_table(path, "no waveforms written")
    if a.shape[1] != 6 or len(head) != 6:
        raise BenchError(f"{path}: {a.shape[1]} columns, 6 expected")
    return timing_of(a[:, 0], a[:, 1], a[:, 2], a[:, 3], a[:, 4], a[:, 5], vdd, k=1)


def step_windows(tm):
    """The bank's step schedule from the slicer's timing tm (timing_of), each window relative
    to a cycle's source edge: (a1, b1, f1) the clock edge at the pin at T_STEP_FINE, from
    WIN_LEAD before its 10 % point to WIN_TAIL after its 90 % point; (b1, b3, f3) the rest of
    the integration at T_STEP_INT, to WIN_TAIL after its end; (a2, b2, f2) the
    regeneration window, from there to WIN_TAIL after the pin clock's fall (while the clock
    is high the latch may still regenerate), at REGEN_STEP tau (at most T_STEP_COARSE);
    T_STEP_COARSE elsewhere, and T_STEP_CHANGE (coarse_m) from the read (t_m, T_STOP) to the
    next a1 in a cycle whose codes change.  Timing that would not give ordered windows inside
    one cycle, before the read, raises BenchError."""
    try:
        return stepsched.windows(tm, T_STOP, T_STEP_FINE, T_STEP_INT, REGEN_STEP, T_STEP_COARSE,
                                 WIN_LEAD, WIN_TAIL, T_STOP, T_STEP_CHANGE)
    except stepsched.StepError as e:
        raise BenchError(str(e)) from None


def stepsched_lines(osdi, win):
    """The bank deck's lines for the step schedule win (step_windows): the OSDI library, its
    model, its one instance on a node of its own and the source of its mode line (Vmode_s,
    0 V; Bank.cycle sets it to 1 V in each cycle whose trim codes change, for the limit
    T_STEP_CHANGE)."""
    return stepsched.deck_lines(osdi, win, T_CK, T_EDGE1, tag="s")


NOISE_DONE = "UNMURK_NOISE_DONE"


def noise_deck(cells, vdd):
    """The CTLE's differential output noise in the calibration state, as the slicers'
    inputs see it: the front end without mismatch (front_lines, cal = vdd, the pads at their
    common mode behind 50 ohm, the four strongarms with clocks low and three thr_dacs on the
    outputs), one .noise analysis of v(cp_0, cn_0) over NOISE_BAND (default solver: .noise
    does not run under KLU)."""
    thr_ports = subckt_ports(cells, "thr_dac")
    row = np.zeros(off.N_COLUMNS)
    f0, f1 = NOISE_BAND
    L = [f"* Unmurk mismatch bench: the CTLE's output noise in the calibration state, corner "
         f"{ngspice.corner_name()} (deck written by benches/mismatch.py)",
         ngspice.header_text(), cells,
         f".include {ROOT / 'circuits' / 'ctle.sp'}",
         f".include {ROOT / 'benches' / 'channels' / 'pad_esd.sp'}",
         "Vvdd vdd 0 {vdd}", f"Vcal cal 0 {vdd}", "Vck ck_s 0 0"]
    L += front_lines(0, row, thr_ports, vdd, vdd * 25.0 / 35.0)
    L = [ln + " ac 1" if ln.startswith("Vpp_0 ") else ln for ln in L]
    L += [".options noopiter", ".control", "set wr_singlescale",
          f"noise v(cp_0,cn_0) vpp_0 dec {NOISE_PPD} {f0:g} {f1:g}",
          "setplot noise1", "wrdata noise_cal.txt onoise_spectrum", f"echo {NOISE_DONE}", ".endc", ".end", ""]
    return "\n".join(L)


def noise_cal(cells, vdd, folder):
    """rms (V) of the CTLE's differential output noise in the calibration state over
    NOISE_BAND, from its own .noise run."""
    ngspice.run(noise_deck(cells, vdd), folder, name="noise_cal", done_marker=NOISE_DONE)
    f, v = ctle.read_noise(Path(folder) / "noise_cal.txt", NOISE_BAND, NOISE_PPD)
    return noise_rms(f, v)


def noisy_decisions(level, trip, samples):
    """The decisions of comparators at trip points `trip` (one an instance, V) whose input
    is `level` plus each of its noise samples (instances x n, V): 1 where above."""
    level, trip = np.asarray(level, float), np.asarray(trip, float)
    z = np.asarray(samples, float)
    if z.ndim != 2 or level.shape != (z.shape[0],) or trip.shape != (z.shape[0],) \
            or not (np.all(np.isfinite(z)) and np.all(np.isfinite(level)) and np.all(np.isfinite(trip))):
        raise BenchError("noisy_decisions: levels, trip points and samples of unequal counts or not finite")
    return (level[:, None] + z) > trip[:, None]


def first_step_decisions(codes, d_first):
    """offset_cal's first bisection step answered from cycle 0 (every instance at trim zero
    and its calibration level): its decisions, when every code it asks for is FIRST_CODE;
    a code of another value, or counts that differ, raise."""
    codes = np.asarray(codes).reshape(-1)
    d = np.asarray(d_first)
    if d.shape != codes.shape or d.dtype != bool:
        raise BenchError(f"offset_cal's first step: {codes.size} codes against cycle 0's {d.size} decisions")
    if np.any(codes != FIRST_CODE):
        raise BenchError(f"offset_cal's first step asks for codes other than {FIRST_CODE}: "
                         f"{sorted(set(int(x) for x in codes))}")
    return d.copy()


def bracket_mid(search):
    """The middle of a finished Bisection's bracket (the highest level that gave 0 and the
    lowest that gave 1)."""
    if not search.done:
        raise BenchError("a trip-point search read before it ended")
    return 0.5 * (search.top0 + search.bot1)


def residual_figures(res):
    """Figures of trimmed offsets res (V, any shape): worst (largest absolute, signed), rms,
    the number above zero, below zero and at zero, the largest and the smallest."""
    r = np.asarray(res, float).ravel()
    i, w = off.worst_abs(r)
    return dict(worst=w, rms=float(np.sqrt(np.mean(r ** 2))), pos=int(np.sum(r > 0)), neg=int(np.sum(r < 0)),
                zero=int(np.sum(r == 0)), max=float(np.max(r)), min=float(np.min(r)), index=i)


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




class Bank:
    """The bank's instances as the searches see them, in NSESSION ngspice processes (session
    j holds copies lo_j <= c < hi_j, whole draws) that run each clock cycle side by side in
    one transient: `cycle(levels, cms, trims)` sets every instance's input sources (levels
    at the slicer's inputs, DC: the source is set source_gain() above, so that its node
    sits at the level with the thr_dac's sense resistors on it), common mode and trim code
    for the next clock cycle, runs to that cycle's read time and returns its decisions."""

    def __init__(self, sessions, ranges, vdd, x0, cm, tmax, scheduled=False):
        self.ss, self.ranges, self.vdd, self.tmax = sessions, ranges, vdd, tmax
        self.scheduled = scheduled   # the decks hold the step schedule: its mode line follows the code changes
        self.mode = [0] * len(sessions)
        self.modes = []              # per cycle: each session's mode (1: a trim code changed)
        self.n = ranges[-1][1]
        self.gain = source_gain()
        self.src = np.asarray(x0, float) * self.gain
        self.cm = np.asarray(cm, float).copy()
        self.trim = np.zeros(self.n, int)
        self.k = -1
        self.unresolved = 0
        self.decisions = []          # per cycle: decisions (n) bool
        self.levels = []             # per cycle: the levels asked for (n), V
        self.vecs = []
        for lo, hi in ranges:
            v = [f"v(ck_{lo})"]
            for c in range(lo, hi):
                v += [f"v(qp_{c})", f"v(qn_{c})", f"v(inp_{c})", f"v(inn_{c})"]
            self.vecs.append(v)
        sent = [s.send("set wr_singlescale\nset wr_vecnames\nset numdgt=10\nsave " + " ".join(v))
                for s, v in zip(self.ss, self.vecs)]
        for s, x in zip(self.ss, sent):
            s.receive(s.loading)
            s.receive(x)

    @staticmethod
    def t_read(k):
        return T_EDGE1 + k * T_CK + T_STOP

    def _readout(self, j):
        lo, hi = self.ranges[j]
        c = ["let nn = length(time) - 1", "let tt = time[nn]"]
        words = ["$&tt"]
        for i in range(lo, hi):
            c += [f"let a{i} = qp_{i}[nn]", f"let b{i} = qn_{i}[nn]"]
            words += [f"$&a{i}", f"$&b{i}"]
        c.append(f"echo DEC {self.k} " + " ".join(words))
        return c

    def cycle(self, levels, cms, trims):
        levels = np.asarray(levels, float)
        cms = np.asarray(cms, float)
        trims = np.asarray(trims, int)
        if levels.shape != (self.n,) or cms.shape != (self.n,) or trims.shape != (self.n,):
            raise BenchError("bank cycle: levels, common modes and trims must have one entry an instance")
        if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(cms))):
            raise BenchError("bank cycle: a level or common mode is not finite")
        self.k += 1
        if self.k >= MAX_CYCLES:
            raise BenchError(f"the bank needs more than {MAX_CYCLES} clock cycles")
        src = levels * self.gain
        cmds = [[] for _ in self.ss]
        for j, (lo, hi) in enumerate(self.ranges):
            for c in range(lo, hi):
                if self.k > 0 and (src[c] != self.src[c] or cms[c] != self.cm[c]):
                    cmds[j] += [f"alter vip_{c} dc = {cms[c] + src[c] / 2:.8f}",
                                f"alter vin_{c} dc = {cms[c] - src[c] / 2:.8f}"]
                if trims[c] != self.trim[c]:
                    if self.k == 0:
                        raise BenchError("bank cycle: the first cycle runs at trim zero")
                    cmds[j] += trimlines.alter_lines(f"t_{c}_", self.trim[c], trims[c], self.vdd)
        if self.scheduled:
            # the step schedule's coarse limit: T_STEP_CHANGE in a session where a code changes
            for j, (lo, hi) in enumerate(self.ranges):
                m = int(bool(np.any(trims[lo:hi] != self.trim[lo:hi])))
                if m != self.mode[j]:
                    cmds[j].append(f"alter vmode_s dc = {m}")
                    self.mode[j] = m
            self.modes.append(list(self.mode))
        if self.k == 0:
            if np.any(src != self.src) or np.any(cms != self.cm):
                raise BenchError("bank cycle: the first cycle's levels are the deck's")
        self.src, self.cm, self.trim = src, cms.copy(), trims.copy()
        sent = []
        for j, s in enumerate(self.ss):
            run = ([f"stop when time > {self.t_read(self.k):.6e}",
                    f"tran 1p {self.t_read(MAX_CYCLES):.6e} 0 {self.tmax:.4e} uic"] if self.k == 0 else
                   ["delete all", f"stop when time > {self.t_read(self.k):.6e}", "resume"])
            sent.append(s.send("\n".join(cmds[j] + run + self._readout(j))))
        dec = np.zeros(self.n, bool)
        for j, (s, (lo, hi)) in enumerate(zip(self.ss, self.ranges)):
            txt = s.receive(sent[j])
            m = re.findall(rf"^DEC {self.k} (.*)$", txt, re.MULTILINE)
            if len(m) != 1:
                raise BenchError(f"bank cycle {self.k}: no decision line from session {j}; see {s.logf.name}")
            try:
                vals = [float(x) for x in m[0].split()]
            except ValueError:
                raise BenchError(f"bank cycle {self.k}: garbled decision line from session {j}") from None
            if len(vals) != 1 + 2 * (hi - lo) or not all(np.isfinite(vals)):
                raise BenchError(f"bank cycle {self.k}: decision line of {len(vals)} values from session {j}")
            if not (self.t_read(self.k) <= vals[0] < self.t_read(self.k) + 20e-12):
                raise BenchError(f"bank cycle {self.k}: session {j} stopped at {vals[0]:.4e} s, "
                                 f"not just after {self.t_read(self.k):.4e} s")
            qp = np.array(vals[1::2])
            qn = np.array(vals[2::2])
            dec[lo:hi] = qp > self.vdd / 2
            self.unresolved += int(np.sum(np.abs(qp - qn) <= 0.8 * self.vdd))
        self.decisions.append(dec.copy())
        self.levels.append(levels.copy())
        return dec

    def cpu(self):
        return sum(s.cpu() for s in self.ss)

    def waveforms(self, folder):
        """Every session's saved vectors to the current time: (t, ck at the slicer of its first
        instance, {c: (qp, qn, inp, inn)}) for each session."""
        sent = [s.send(f"wrdata bank{j}.txt " + " ".join(self.vecs[j])) for j, s in enumerate(self.ss)]
        out = []
        for j, s in enumerate(self.ss):
            s.receive(sent[j])
            path = Path(folder) / f"bank{j}.txt"
            if not path.exists() or path.stat().st_size == 0:
                raise ngspice.SpiceError(f"{path}: no data written")
            with open(path) as f:
                head = f.readline().split()
                try:
                    a = np.loadtxt(f)
                except ValueError as e:
                    raise ngspice.SpiceError(f"{path}: unreadable data ({e})") from None
            nvec = len(self.vecs[j])
            if a.ndim != 2 or a.shape[1] != 1 + nvec or len(head) != 1 + nvec:
                raise ngspice.SpiceError(f"{path}: expected {1 + nvec} columns, found {a.shape}")
            lo, hi = self.ranges[j]
            cols = {c: tuple(a[:, 2 + 4 * i + q] for q in range(4)) for i, c in enumerate(range(lo, hi))}
            out.append((a[:, 0], a[:, 1], cols))
        return out


# ------------------------------------------------------------------ the searches on the bank
def run_tasks(bank, tasks, last):
    """One bank cycle: tasks[c] = (search, cm, trim) or None (the instance idles at its last
    settings, its decision unused); last = (levels, cms, trims) of the cycle before."""
    levels, cms, trims = (a.copy() for a in last)
    asked = {}
    for c, task in enumerate(tasks):
        if task is None:
            continue
        search, cm, trim = task
        x = search.next_level()
        if x is None:
            continue
        levels[c], cms[c], trims[c] = x, cm, trim
        asked[c] = (search, x)
    d = bank.cycle(levels, cms, trims)
    for c, (search, x) in asked.items():
        search.take(bank.k, x, d[c])
    return d, (levels, cms, trims)


def first_pass_cycles(width, res):
    """Halvings that take a window of `width` to a bracket no wider than `res`."""
    n = 0
    while width / 2 ** n > res * (1 + 1e-9):
        n += 1
    return n


def pin_edges(t, ck, vdd, ncycles):
    """The rising clock edge at the slicer's pin of each cycle 0..ncycles-1: the crossing of
    vdd / 2 within 60 ps after the source's edge of that cycle."""
    ups = crossings(t, ck, vdd / 2, "r")
    out = []
    for k in range(ncycles):
        t0 = T_EDGE1 + k * T_CK
        e = ups[(ups > t0) & (ups < t0 + 60e-12)]
        if len(e) != 1:
            raise BenchError(f"cycle {k}: {len(e)} rising clock edges at the slicer's pin within 60 ps of the source's")
        out.append(float(e[0]))
    return np.array(out)


EDGE_TOL = 1.5e-12          # the bank's clock edges at the pin against the timing run's


def check_edges(edges, tm, win):
    """The largest shift (s) of the bank's rising pin edges (pin_edges, one a cycle from cycle
    0) from the timing run's (tm['t50'] after each source edge); a shift above EDGE_TOL, or an
    edge outside the integration window (win['a1'] .. win['b1']), raises BenchError: the step
    schedule would not be where the slicer decides."""
    e = np.asarray(edges, float)
    rel = e - (T_EDGE1 + T_CK * np.arange(e.size))
    dev = float(np.max(np.abs(rel - tm["t50"])))
    if dev > EDGE_TOL or np.any(rel <= win["a1"]) or np.any(rel >= win["b1"]):
        raise BenchError(f"the bank's clock edges at the pin lie {dev * 1e12:.2f} ps from the timing run's "
                         f"({tm['t50'] * 1e12:.2f} ps after the source edge) or outside the integration window")
    return dev


def rusage_counts(text):
    """ngspice's own counters of a transient from `rusage all`: Newton iterations, time points
    and rejected time points; a count missing raises BenchError."""
    out = {}
    for key, label in (("iterations", "Transient iterations"), ("points", "Accepted timepoints"),
                       ("rejected", "Rejected timepoints")):
        m = re.search(rf"^{label}\s*=\s*(\d+)\s*$", text, re.MULTILINE)
        if not m:
            raise BenchError(f"rusage: no '{label}' in ngspice's report")
        out[key] = int(m.group(1))
    return out


# ------------------------------------------------------------------ main
def main():
    tools.need('mismatch', ['ngspice', 'openvaf', 'verilator', 'make', 'c++|g++|clang++'])
    cost_log.track("mismatch")
    ngspice.yield_to_lane()
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--draws", type=int, default=NDRAW, help="bring-up only: fewer draws")
    ap.add_argument("--fixed-step-ps", type=float, default=None,
                    help="bring-up only: one step limit for the whole bank transient, no step schedule")
    ap.add_argument("--options", default=".options klu", help="bring-up only: the bank deck's options line")
    ap.add_argument("--change-step-ps", type=float, default=T_STEP_CHANGE * 1e12,
                    help="bring-up only: the step schedule's limit in a cycle whose codes change")
    ap.add_argument("--untrimmed-only", action="store_true", help="bring-up only: stop after the untrimmed search")
    ap.add_argument("--untrimmed-res-mv", type=float, default=UNTRIM_RES * 1e3, help="bring-up only")
    ap.add_argument("--zout", action="store_true", help="bring-up only: the CTLE's output impedance, then stop")
    ap.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR or build/mismatch/<corner>)")
    args = ap.parse_args()
    if (args.draws != NDRAW or args.fixed_step_ps is not None or args.options != ".options klu"
            or args.change_step_ps != T_STEP_CHANGE * 1e12
            or args.untrimmed_only or args.untrimmed_res_mv != UNTRIM_RES * 1e3 or args.zout) \
            and os.environ.get("SIGNOFF_DIR"):
        fail("bring-up options are for runs by hand, never in a signoff run")
    tmax = T_STEP_COARSE if args.fixed_step_ps is None else args.fixed_step_ps * 1e-12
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
    nets = slicerbank.dac_nets(cells)
    if args.zout:
        fr0 = run_fronts(cells, np.zeros((1, off.N_COLUMNS)), vdd, folder, nets)[0][1]
        fs, zf, ze = ctleout.zout(cells, vdd, folder, (fr0["cp"] + fr0["cn"]) / 2, cal=1)
        print("# f_ghz  |Z| front end (ohm), phase (deg);  |Z| bank instance, phase")
        for k in range(len(fs)):
            print(f"# {fs[k] / 1e9:7.2f} {abs(zf[k]):9.1f} {np.angle(zf[k], deg=True):7.1f}   "
                  f"{abs(ze[k]):9.1f} {np.angle(ze[k], deg=True):7.1f}")
        return 0
    ndraw = args.draws
    ncopy = 4 * ndraw
    dvt = off.draws(ndraw, sigma)
    nses = max(1, min(NSESSION, ndraw))
    print(f"# corner {corner}: {ndraw} draws (seed {off.DRAW_SEED}), sigma {sigma * 1e3:.2f} mV, "
          f"{ncopy} bank instances in {nses} ngspice processes, step limit {tmax * 1e12:.2f} ps", flush=True)

    # the harness first: a logic that does not build stops the bench before any run
    c0 = cpu_children()
    exe = off.build_harness(folder, ndraw)
    cost = {"harness": cpu_children() - c0}

    # 1. the front ends' operating points: the CTLE output at zero pad difference (cal = 0)
    #    and in the calibration state (cal = 1), each draw with its own offsets
    c0 = cpu_children()
    fr = run_fronts(cells, dvt, vdd, folder, nets)
    cost["front"] = cpu_children() - c0
    zero_out = np.array([fr[c // 4][0]["cp"] - fr[c // 4][0]["cn"] for c in range(ncopy)])
    cal_out = np.array([fr[c // 4][1]["cp"] - fr[c // 4][1]["cn"] for c in range(ncopy)])
    cm0 = np.array([(fr[c // 4][0]["cp"] + fr[c // 4][0]["cn"]) / 2 for c in range(ncopy)])
    cm1 = np.array([(fr[c // 4][1]["cp"] + fr[c // 4][1]["cn"]) / 2 for c in range(ncopy)])
    print(f"# front ends: {cost['front']:.1f} CPU s; CTLE output difference at zero pad difference "
          f"{zero_out[::4].min() * 1e3:.2f} .. {zero_out[::4].max() * 1e3:.2f} mV, calibration state less it "
          f"{(cal_out - zero_out).min() * 1e3:.3f} .. {(cal_out - zero_out).max() * 1e3:.3f} mV; common mode "
          f"{cm0.min():.4f} .. {cm0.max():.4f} V (calibration state less it {(cm1 - cm0).min() * 1e3:.3f} .. "
          f"{(cm1 - cm0).max() * 1e3:.3f} mV)", flush=True)

    # the network that stands for the CTLE's output, against the front end's own output
    # impedance at this corner (every run: a stale network would fail here, not read low)
    c0 = cpu_children()
    try:
        misfit, _ = ctleout.check(cells, vdd, folder, float(cm0.mean()), cal=1)
    except ctleout.ZoutError as e:
        raise BenchError(str(e)) from None
    cost["zout"] = cpu_children() - c0
    print(f"# the CTLE's output impedance: the bank's network within {misfit * 100:.2f} % of the front end's "
          f"to {ctleout.ZOUT_CHECK_HZ / 1e9:g} GHz ({cost['zout']:.1f} CPU s)", flush=True)
    print(f"zout_misfit_pct = {misfit * 100:.2f}")

    # the CTLE's output noise in the calibration state: the sigma of the last bracket's samples
    c0 = cpu_children()
    sigma_n = noise_cal(cells, vdd, folder)
    cost["noise"] = cpu_children() - c0
    print(f"# the CTLE's output noise in the calibration state: {sigma_n * 1e3:.3f} mV rms "
          f"({NOISE_BAND[0]:g} to {NOISE_BAND[1]:g} Hz, {cost['noise']:.1f} CPU s)", flush=True)
    print(f"noise_cal_mv = {sigma_n * 1e3:.3f}")

    # the bank's step schedule, from the slicer's own timing at this corner (timing_deck)
    c0 = cpu_children()
    if args.fixed_step_ps is None:
        tm = slicer_timing(cells, vdd, folder, float(cm1.mean()), dict(fr[0][0]))
        win = step_windows(tm)
        win["coarse_m"] = args.change_step_ps * 1e-12
        sched = stepsched_lines(build_stepsched(folder), win)
        cost["timing"] = cpu_children() - c0
        print(f"# the slicer's timing: pin clock 10 % at {tm['t10'] * 1e12:.2f} ps, integration's end "
              f"{tm['t_int'] * 1e12:.2f} ps, clock's fall {tm['t_fall'] * 1e12:.2f} ps, regeneration tau "
              f"{tm['tau'] * 1e12:.2f} ps ({cost['timing']:.1f} "
              f"CPU s); step limit {win['f1'] * 1e12:.2f} ps from {win['a1'] * 1e12:.2f} to {win['b1'] * 1e12:.2f} "
              f"ps, {win['f3'] * 1e12:.2f} ps to {win['b3'] * 1e12:.2f} ps, "
              f"{win['f2'] * 1e12:.2f} ps to {win['b2'] * 1e12:.2f} ps, {win['coarse'] * 1e12:.2f} ps elsewhere "
              f"({win['coarse_m'] * 1e12:.2f} ps in a cycle whose codes change; after each source edge)", flush=True)
        print(f"clock_pin_t10_ps = {tm['t10'] * 1e12:.2f}")
        print(f"clock_pin_t90_ps = {tm['t90'] * 1e12:.2f}")
        print(f"integration_end_ps = {tm['t_int'] * 1e12:.2f}")
        print(f"clock_pin_fall_ps = {tm['t_fall'] * 1e12:.2f}")
        print(f"regeneration_tau_ps = {tm['tau'] * 1e12:.3f}")
    else:
        tm, win, sched = None, None, None
        print(f"# one step limit, {tmax * 1e12:.2f} ps, for the whole bank transient (no step schedule)")

    # 2. the bank: one transient, a decision a clock cycle
    pred = np.array([off.predict_trip(dvt[c // 4], c % 4) for c in range(ncopy)])
    lim = (-LIMIT, LIMIT)
    res_u_v = args.untrimmed_res_mv * 1e-3
    sar_u = [off.Bisection(off.window_about(pred[c], UNTRIM_HALF), res_u_v, lim) for c in range(ncopy)]
    bounds = [round(j * ndraw / nses) for j in range(nses + 1)]
    ranges = [(4 * bounds[j], 4 * bounds[j + 1]) for j in range(nses)]
    ics = [dict(fr[c // 4][0]) for c in range(ncopy)]
    sessions = []
    c_bank = cpu_children()
    cyc = {}
    try:
        for j, (lo, hi) in enumerate(ranges):
            sessions.append(Session(bank_deck(cells, dvt, range(lo, hi), cal_out, cm1, ics, vdd, args.options,
                                              sched), folder, f"bank{j}"))
        bank = Bank(sessions, ranges, vdd, cal_out, cm1, tmax, scheduled=sched is not None)
        # cycle 0: offset_cal's first bisection step, taken ahead of it: every instance at
        # trim zero (the code that step asks for: FIRST_CODE) and its calibration-state level
        last = (cal_out.copy(), cm1.copy(), np.zeros(ncopy, int))
        d_first = bank.cycle(*last)
        cost["first_step"] = bank.cpu()
        c0 = bank.cpu()
        for _ in range(first_pass_cycles(2 * UNTRIM_HALF, res_u_v)):
            _, last = run_tasks(bank, [(s, cm0[c], 0) for c, s in enumerate(sar_u)], last)
        cyc["untrimmed"] = bank.k
        cost["untrimmed"] = bank.cpu() - c0
        print(f"# offset_cal's first step (code {FIRST_CODE}): cycle 0, {cost['first_step']:.1f} CPU s "
              f"(the bank's start included); untrimmed search: cycles 1..{bank.k}, {cost['untrimmed']:.1f} CPU s",
              flush=True)

        if args.untrimmed_only:
            while not all(s.done for s in sar_u):
                _, last = run_tasks(bank, [None if s.done else (s, cm0[c], 0) for c, s in enumerate(sar_u)], last)
            codes = np.zeros((ndraw, 4), int)
            flags = np.zeros((ndraw, 4), bool)
            sar_t = None
        else:
            # 3. the real offset_cal: its bisection's decisions from the bank in the calibration
            #    state; at the last bracket's two codes, the trip point measured at each, then
            #    NDEC2 decisions of it with the seeded noise
            c0 = bank.cpu()
            k_cal0 = bank.k + 1
            cal_dec = [dict() for _ in range(ncopy)]      # code: (cycle, decision), the last at that code
            trip_at = [dict() for _ in range(ncopy)]      # code: its trip-point search (the last bracket's)
            pair = []                                     # each last-bracket request: (codes, trips, samples, decisions)
            nreq_seen = [0]

            def decide(req_codes, n):
                nonlocal last
                nreq_seen[0] += 1
                cf = np.asarray(req_codes, int).reshape(-1)
                if nreq_seen[0] <= N_BISECT:
                    if n != NDEC:
                        raise BenchError(f"offset_cal request {nreq_seen[0]} asks for {n} decisions, not {NDEC}")
                    if nreq_seen[0] == 1:
                        # its first step: the decisions of cycle 0, taken at these codes and levels
                        k_d, d = 0, first_step_decisions(cf, d_first)
                    else:
                        last = (cal_out.copy(), cm1.copy(), cf.copy())
                        k_d, d = bank.k + 1, bank.cycle(*last)
                    for c in range(ncopy):
                        cal_dec[c][int(cf[c])] = (k_d, bool(d[c]))
                    if nreq_seen[0] == N_BISECT:
                        cyc["bisection"] = (k_cal0, bank.k)
                        cost["bisection"] = bank.cpu() - c0
                    return d.astype(int).reshape(ndraw, 4, 1)
                if n != NDEC2 or nreq_seen[0] > N_BISECT + 2:
                    raise BenchError(f"offset_cal request {nreq_seen[0]} asks for {n} decisions")
                fresh = {}
                for c in range(ncopy):
                    code = int(cf[c])
                    if code in trip_at[c]:
                        continue                          # an end's code twice: its trip point is known
                    if code not in cal_dec[c]:
                        raise BenchError(f"offset_cal's last bracket holds code {code} for instance {c}, "
                                         "a code its bisection never measured")
                    k_c, d_c = cal_dec[c][code]
                    srch = off.Bisection(off.window_from_decision(cal_out[c], d_c, 0.0, TRIM_ABOVE), TRIM_RES, lim)
                    srch.seed(k_c, cal_out[c], d_c)
                    trip_at[c][code] = fresh[c] = srch
                while not all(x.done for x in fresh.values()):
                    tasks = [(fresh[c], cm0[c], int(cf[c])) if c in fresh and not fresh[c].done else None
                             for c in range(ncopy)]
                    _, last = run_tasks(bank, tasks, last)
                trips_now = np.array([bracket_mid(trip_at[c][int(cf[c])]) for c in range(ncopy)])
                z = np.random.default_rng([NOISE_SEED, nreq_seen[0]]).standard_normal((ncopy, n)) * sigma_n
                d = noisy_decisions(cal_out, trips_now, z)
                pair.append((cf.copy(), trips_now, z, d))
                return d.astype(int).reshape(ndraw, 4, n)

            h = off.Harness(exe, ndraw, NDEC, folder, ndec2=NDEC2)
            codes, flags, nreq = h.run(decide)
            (folder / "offset_cal.log").write_text("".join(h.log))
            if nreq != N_BISECT + 2 or len(pair) != 2:
                raise BenchError(f"offset_cal made {nreq} requests, {N_BISECT + 2} expected")
            cyc["cal"] = (k_cal0, bank.k)
            cyc["last_bracket"] = (cyc["bisection"][1] + 1, bank.k)
            cost["cal"] = bank.cpu() - c0
            cost["last_bracket"] = cost["cal"] - cost["bisection"]
            print(f"# offset_cal: {nreq} requests, cycles 0 and {k_cal0}..{bank.k} (bisection 0, {k_cal0}.."
                  f"{cyc['bisection'][1]}, the last bracket's trip points {cyc['last_bracket'][0]}..{bank.k}), "
                  f"{cost['cal']:.1f} CPU s", flush=True)

            # 4. the trimmed offset is the trip point at the code it chose (measured above); any
            #    untrimmed search not yet done now
            cf = codes.reshape(-1)
            for c in range(ncopy):
                if int(cf[c]) not in trip_at[c]:
                    raise BenchError(f"offset_cal chose code {cf[c]} for instance {c}, not one of its last bracket")
            sar_t = [trip_at[c][int(cf[c])] for c in range(ncopy)]
            c0 = bank.cpu()
            k_t0 = bank.k + 1
            while not all(x.done for x in sar_u):
                _, last = run_tasks(bank, [None if x.done else (x, cm0[c], 0) for c, x in enumerate(sar_u)], last)
            cyc["untrimmed_rest"] = (k_t0, bank.k)
            cost["untrimmed_rest"] = bank.cpu() - c0
        ncycles = bank.k + 1
        waves = bank.waveforms(folder)
        counts = [rusage_counts(se.cmd("rusage all")) for se in sessions]
    finally:
        for se in sessions:
            se.close()
    cost["bank"] = cpu_children() - c_bank

    # 5. every record re-read from the waveforms: the decision at its read time, and the input
    #    difference T_OUT before its clock edge against the DC level asked for (what the
    #    kickback of the decisions before it left on the CTLE's output network)
    node = np.full((ncopy, ncycles), np.nan)
    dec_w = np.zeros((ncopy, ncycles), bool)
    edge_dev = 0.0
    for j, (t, ck, cols) in enumerate(waves):
        keep = np.r_[np.diff(t) > 0, True]
        t, ck = t[keep], ck[keep]
        edges = pin_edges(t, ck, vdd, ncycles)
        if tm is not None:
            # the clock edge at the pin where the timing run put it, inside the integration window
            edge_dev = max(edge_dev, check_edges(edges, tm, win))
        for c, (qp, qn, vp, vn) in cols.items():
            node[c] = off.levels_at(t, vp[keep], vn[keep], edges - T_OUT)
            dec_w[c] = np.interp([Bank.t_read(k) for k in range(ncycles)], t, qp[keep]) > vdd / 2
    dec_e = np.array(bank.decisions).T
    if np.any(dec_w != dec_e):
        bad = np.argwhere(dec_w != dec_e)[:3]
        raise BenchError(f"decisions read in the run and from its waveform differ (instance, cycle): {bad.tolist()}")
    asked = np.array(bank.levels).T
    residue = float(np.max(np.abs(node - asked)))

    def trips(searches):
        tr, br = np.zeros(ncopy), np.zeros(ncopy)
        for c, s in enumerate(searches):
            ks = [k for k, _, _ in s.record]
            if any(abs(asked[c, k] - x) > 1e-12 for k, x, _ in s.record):
                raise BenchError(f"instance {c}: a search's level is not the one the bank applied")
            try:
                tr[c], br[c] = off.trip_of_record(asked[c, ks], dec_w[c, ks])
            except off.SearchError as e:
                raise BenchError(f"draw {c // 4 + 1} {off.SLICERS[c % 4]}: {e}") from None
        return tr, br

    trip_u, br_u = trips(sar_u)
    off_before = off.offset_of(trip_u, zero_out)
    if sar_t is not None:
        trip_t, br_t = trips(sar_t)
        off_after = off.offset_of(trip_t, zero_out)
        k0, k1 = cyc["bisection"]
        ks_cal = [0] + list(range(k0, k1 + 1))
        cal_err = float(np.max(np.abs(asked[:, ks_cal] - cal_out[:, None])))
        # the last bracket: each code's trip point re-read from the waveforms, and the noisy
        # decisions that offset_cal counted made again from it (they must be the same)
        tr_pair = []
        for cf_r, trips_r, z_r, d_r in pair:
            tr_re = np.zeros(ncopy)
            for c in range(ncopy):
                srch = trip_at[c][int(cf_r[c])]
                ks = [k for k, _, _ in srch.record]
                try:
                    tr_re[c] = off.trip_of_record(asked[c, ks], dec_w[c, ks])[0]
                except off.SearchError as e:
                    raise BenchError(f"draw {c // 4 + 1} {off.SLICERS[c % 4]}, code {cf_r[c]}: {e}") from None
            if np.any(np.abs(tr_re - trips_r) > 1e-12) or np.any(noisy_decisions(cal_out, tr_re, z_r) != d_r):
                raise BenchError("the last bracket's trip points or decisions re-read from the waveforms differ "
                                 "from those offset_cal counted")
            tr_pair.append(tr_re)
        res_a = off.offset_of(tr_pair[0], zero_out)
        res_b = off.offset_of(tr_pair[1], zero_out)
        codes_a, codes_b = pair[0][0], pair[1][0]
        ones_a, ones_b = pair[0][3].sum(axis=1), pair[1][3].sum(axis=1)
        chose_b = codes.reshape(-1) == codes_b
        res_other = np.where(chose_b, res_a, res_b)
        nearer = (np.abs(off_after) <= np.abs(res_other) + 1e-12) | (codes_a == codes_b)
    else:
        trip_t, br_t = np.full(ncopy, np.nan), np.full(ncopy, np.nan)
        off_after = np.full(ncopy, np.nan)
        cal_err = float("nan")
    pred_err = trip_u - pred

    flags_f = flags.reshape(-1)
    codes_f = codes.reshape(-1)
    rows = []
    print("# draw slicer   predicted_mv  trip0_mv  before_mv  code  after_mv  flagged   last bracket: code a, "
          f"its offset_mv, ones of {NDEC2}; code b, offset_mv, ones")
    for c in range(ncopy):
        rows.append(dict(draw=c // 4 + 1, slicer=off.SLICERS[c % 4], before_mv=round(off_before[c] * 1e3, 4),
                         code=int(codes_f[c]), after_mv=round(float(off_after[c]) * 1e3, 4),
                         flagged=bool(flags_f[c])))
        tail = "" if sar_t is None else (f"   {codes_a[c]:4d} {res_a[c] * 1e3:7.2f} {ones_a[c]:5d}   {codes_b[c]:4d} "
                                         f"{res_b[c] * 1e3:7.2f} {ones_b[c]:5d}")
        print(f"# {c // 4 + 1:4d} {off.SLICERS[c % 4]:8s} {pred[c] * 1e3:10.2f} {trip_u[c] * 1e3:9.2f} "
              f"{off_before[c] * 1e3:10.2f} {codes_f[c]:5d} {off_after[c] * 1e3:9.2f} {int(flags_f[c]):8d}{tail}")
    res_u = float(np.max(br_u)) * 1e3
    i_b, w_b = off.worst_abs(off_before)
    cpu_total = cpu_children() + cpu_self()
    if sar_t is not None:
        res_t = float(np.max(br_t)) * 1e3
        meta = dict(corner=corner, vt_sigma_mv=sigma * 1e3, draws=ndraw, seed=off.DRAW_SEED,
                    resolution_mv=res_t, resolution_untrimmed_mv=res_u, slicers=list(off.SLICERS))
        off.write_table(folder / "offsets.json", rows, meta)
        off.read_table(folder / "offsets.json")     # what the plot will read must read back
        i_a, w_a = off.worst_abs(off_after)
        print(f"# worst untrimmed: draw {i_b // 4 + 1} {off.SLICERS[i_b % 4]}; worst trimmed: draw {i_a // 4 + 1} "
              f"{off.SLICERS[i_a % 4]}")
    print(f"offset_untrimmed_mv = {abs(w_b) * 1e3:.2f}")
    if sar_t is not None:
        print(f"offset_trimmed_mv = {abs(w_a) * 1e3:.2f}")
    print(f"offset_untrimmed_rms_mv = {np.sqrt(np.mean(off_before ** 2)) * 1e3:.2f}")
    if sar_t is not None:
        fig = residual_figures(off_after)
        up = residual_figures(res_b)
        print(f"offset_trimmed_rms_mv = {fig['rms'] * 1e3:.2f}")
        print(f"offset_trimmed_worst_signed_mv = {fig['worst'] * 1e3:.2f}")
        print(f"offset_trimmed_max_mv = {fig['max'] * 1e3:.2f}")
        print(f"offset_trimmed_min_mv = {fig['min'] * 1e3:.2f}")
        print(f"offset_trimmed_positive = {fig['pos']}")
        print(f"offset_trimmed_negative = {fig['neg']}")
        print(f"offset_trimmed_zero = {fig['zero']}")
        print(f"picks_nearer = {int(np.sum(nearer))}")
        print(f"picks_total = {ncopy}")
        print(f"offset_upper_code_mv = {abs(up['worst']) * 1e3:.2f}")
        print(f"offset_upper_code_rms_mv = {up['rms'] * 1e3:.2f}")
        print(f"last_bracket_decisions = {NDEC2}")
        print(f"bisection_decisions = {NDEC}")
    print(f"vt_sigma_mv = {sigma * 1e3:.2f}")
    print(f"samples = {ndraw}")
    print(f"trim_flagged = {int(np.sum(flags_f))}")
    if sar_t is not None:
        print(f"trim_beyond_step = {int(np.sum(np.abs(off_after) > TRIM_ABOVE))}")
    if sar_t is not None:
        print(f"search_resolution_mv = {res_t:.3f}")
    print(f"search_resolution_untrimmed_mv = {res_u:.3f}")
    print(f"prediction_error_mv = {float(np.max(np.abs(pred_err))) * 1e3:.2f}")
    print(f"cal_level_error_mv = {cal_err * 1e3:.4f}")
    print(f"input_residue_mv = {residue * 1e3:.3f}")
    print(f"unresolved_decisions = {bank.unresolved}")
    print(f"bank_cycles = {ncycles}")
    print(f"step_limit_ps = {tmax * 1e12:.2f}")
    if tm is not None:
        print(f"step_fine_ps = {win['f1'] * 1e12:.2f}")
        print(f"step_regeneration_ps = {win['f2'] * 1e12:.2f}")
        print(f"step_change_ps = {win['coarse_m'] * 1e12:.2f}")
        print(f"change_cycles = {sum(sum(m) for m in bank.modes)}")
        print(f"pin_edge_shift_ps = {edge_dev * 1e12:.2f}")
    for key in ("iterations", "points", "rejected"):
        print(f"bank_{key} = {sum(c[key] for c in counts)}")
    for k, v in cost.items():
        print(f"cost_{k}_cpu_s = {v:.1f}")
    print(f"cpu_s = {cpu_total:.1f}")
    print(f"# wall {time.monotonic() - t_wall:.0f} s")
    flagged = [(c // 4 + 1, off.SLICERS[c % 4]) for c in np.nonzero(flags_f)[0]]
    print(f"# flagged by offset_cal (trim out of range): {flagged or 'none'}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SpiceError, BenchError, slicerbank.BankError, off.SearchError, off.HarnessError, OSError,
            ValueError) as e:
        fail(str(e))
