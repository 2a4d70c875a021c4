"""The block runs at one corner that write the model's parameter file.

write(folder) runs, at the corner, every block run that the models need and
writes folder/model_params.txt in the format of "Unmurk: interfaces between
the blocks", section "Model parameters" (records in order, counts, SI units,
finite values), and folder/model_params_summary.json (what was run, the CPU
seconds of each run, the figures printed by benches/model_params.py).

The runs (each an ngspice run of the project's circuits at the corner):

- Channels (8, 12, 16 dB): S21dd of the bench channel between 50 ohm ports
  (channel.sweep, as lanepick uses it), DC to FMAX on a DF grid.  The taps are
  those of H = S21/2 (pad voltage over the transmitter's open-circuit
  voltage): h[k] = dt x the impulse response of H at k dt, by an inverse FFT
  (taps_of).  H is band-limited (below -160 dB at FMAX on every channel, zero
  from FMAX to the Nyquist frequency of dt), so for a transmitter voltage
  below that frequency the sum is the sampled convolution exactly, sum(h) =
  H(0), and a pure delay of a whole number of steps is one tap.  (The
  step-invariant taps, the integral of the impulse response over each step,
  are these delayed by half a step and smoothed by the step; for a pole well
  below 1/dt the two differ by about dt / (2 tau), 2.5 % at 50 ps.)
  Bulk delay: the first tap whose size exceeds LEAD_FRAC of the largest, less
  LEAD_GUARD taps (lead_index).  Truncation: the shortest window after which
  the rest of the response holds less than TAIL_SUM of the DC gain (its sum)
  and less than TAIL_ENERGY of the energy (tail_length); the channels' skin
  and dielectric branches leave a tail of 10 to 20 ns, which the sum rule
  keeps (the energy rule alone would end them near 1 to 3 ns and lose 5 to
  8 % of the DC gain).
- CTLE (128 codes, boost-major): its complex gain from the pads to the
  output as the lane loads it (ctle.sweep to 40 GHz, four real slicers as
  load), put on the same uniform grid with lanepick.ctle_on_grid's roll-off
  above the sweep, then taps as above; one bulk delay for all
  codes (the earliest first significant tap of any code), one length L for all (the longest
  that any code needs by the energy rule alone).  The CTLE's gain rises by
  about 2.5 % from 1 MHz to 100 MHz (tt, code 0, 0), a shelf whose tail lasts
  tens of ns, longer than the 40 ns period of the grid: the taps leave it
  out, so their sum is the gain near 100 MHz, the lowest line of PRBS7 at
  12.5 Gb/s (98 MHz), not the 1 MHz gain.  The 40 GHz band limit rings up
  to about 0.25 ns before the peak at 2 % of it; the first-tap rule keeps that,
  so the CTLE's bulk delay comes out negative.
- Compression: ctle.dc_transfer at code (0, 0): a .dc sweep of a balanced,
  DC-coupled bench source behind 50 ohm per side about the pads' own common
  mode (from the CTLE's operating point), so that rx_term, the CTLE and its
  slicer load see the same bias as in the lane.  The CTLE is DC-coupled from
  its pads to its output, so its DC transfer is a .dc sweep; only the bench
  transmitter is AC-coupled, and a slow transient through its 10 nF would
  droop by the coupling's 1 us time constant.  ctle_comp_in_v is the output
  that the small-signal slope at zero predicts (slope x pad voltage, the
  slope by a central difference over +-COMP_STEP), ctle_comp_out_v the
  measured output, over +-COMP_V_MAX at the pads.  The model no longer
  applies this table (a static compression of the output cannot move a zero
  crossing, and the CTLE's large signal does: "The model's eye is wider than
  the transistors' at the middle boost codes", third attempt); the same .dc
  run (ctle.dc_stages) also sweeps a stand-alone copy of the second stage at
  its input common mode (the CTLE's own second stage sees only the first
  stage's compressed output), and writes every stage's input, source nodes,
  pair-B drains and output.
- Large signal (records ctle_nl_points, ctle_s1_*, ctle_s2_*): a circuit
  model of each stage, two source-degenerated pairs whose currents drive the
  output network (ctle_model's header).  Tables (nl_stage_tables): pair A's
  current is the stage's DC output over 2 RLA, pair B's its drains' DC
  difference over 2 RLB, each against the pair's gate-source difference
  (f) and against its source nodes' difference (g: at DC the current all
  flows through the degeneration and the tails), made odd and put on
  NL_POINTS uniform points.  Network (nl_fit_stage): RLA, RLB, CC and the
  switched capacitors are circuits/ctle_stage.sp's values times rscale and
  cscale; Co, Cb, CpA, CpB, gxA, gxB are fitted (Levenberg-Marquardt on the
  log of the complex gain, NL_FIT_HZ) to the stage's gain at the 16 boost
  codes of peak width 0, from the same ac sweep as the taps, which also
  writes the gain to the node between the stages; then one pair-B
  conductance a peak-width code on its 16 boost codes.  gx is the 1 to
  100 MHz shelf of the RK bleeders (2 to 3 %, see the CTLE bullet).  The
  fit's largest error is in the summary (large_signal); in a run of
  benches/model.py's block runs at ss it was 0.66 dB (first stage) and
  1.12 dB (second) over the pw = 0 codes from 10 MHz to 40 GHz, 0.89 and
  1.22 dB over the others, and the DC check 5.8 mV: the model uses the circuit model only for
  the large-signal error (its output less its small-signal twin's), the taps
  keep the linear response.  Check: the stages' DC transfer in cascade
  against the CTLE's measured one within +-NL_DC_CHECK_V at the pads, at
  most NL_DC_LIMIT_V apart, else ParamsError.  nl_run is the Python twin of
  ctle_model's stepping (the model's tests compare them).  The fit takes a
  stage's gain at all the boost codes of a peak width in one array
  (nl_stage_h with an array of codes, the same arithmetic element by
  element): the same network to the last bit, 6.4 -> 1.6 Python CPU s (tt,
  by hand).
- Noise: ctle.noise_sweep, one .noise run a code of the differential output
  (the CTLE as the lane loads it, with rx_term and the bench source's 50 ohm
  per side, which stand for the channel's own 50 ohm seen from the pads),
  rms over NOISE_BAND: 0.2 MHz to 200 GHz, the Nyquist frequency of the
  model's dt (the density is still 4 to 5 nV/sqrt(Hz) at 200 GHz).
- Slicer trip points: scripts/unmurk/slicerbank.py (one strongarm instance a
  measured code, with its own thr_dac, and its own clk_buf behind its own
  50 ohm from the bench clock, its inputs behind the network that stands for
  the CTLE's output (scripts/unmurk/ctleout.py, checked against the CTLE in
  the run `zout`), a successive-approximation search inside one transient,
  largest step 1 ps at every corner, KLU), at the CTLE's output common mode
  from the same run's CTLE operating point.  Which codes are
  measured, and how the others are filled:
  * Trims: measured at TRIM_KNOTS (0, 1, 8, 9, 16, 17, 24, 25, 30, 31);
    every other code 0..31 by a monotone piecewise-cubic (pchip, below) in
    the code, the even codes through the even knots and the odd codes
    through the odd ones (trim_interpolate).  Bits 1-4 steer 2, 4, 8, 16
    fins of capacitance from one side to the other with the two sides' sum
    unchanged, and bit 0 adds one fin on the selected side
    (circuits/strongarm.sp), so the even codes lie on one smooth curve and
    the odd ones on another, above it by bit 0's weight, which falls slowly
    with the code (tt, the run before this fill that measured every code
    0..31: two codes' step 8.86 mV at 0/2 rising to 10.02 mV at 28/30, bit
    0's weight 5.36 mV at code 1 falling to 4.72 mV at 31).  On the trip
    points of the runs before this fill that measured every code 0..31
    (benches/model.py's block runs at tt and ff, commit 560c877), it misses
    the codes it does not measure by at most 0.157 mV (tt) and 0.220 mV
    (ff); knots every 10 codes (0, 10, 20, 30 and 1, 11, 21, 31) by 0.19 /
    0.27 mV, and one curve through all the knots would miss by bit 0's
    weight less the mean step.  The same bank measures TRIM_INTERP_CHECKS
    (4, 13, 20, 27) and write() raises ParamsError naming the code if the
    interpolation misses one by more than CHECK_LIMIT_V (0.5 mV).  Every
    negative code comes from the symmetry, trip(-m) = 2 trip(0) - trip(m).
    The netlists are symmetric by construction (strongarm: the trim sign t5
    swaps the side that the trim acts on; thr_dac: its sign sg swaps its
    outputs), and the runs of write() that measured every code (tt, ss and
    ff) found trip(-m) = -trip(m) within one bracket (0.195 mV) at every
    code.  The symmetry is checked in every run: the same bank measures
    -31, -16 and -1, and write() raises naming the code if one differs from
    its mirror by more than 0.5 mV.  Code 0's window is centred on 0 V,
    which its search tests, so trip(0) reads +-0.098 mV (half a bracket) and
    2 trip(0) - trip(m) lies one bracket from -trip(m): the checks read
    0.195 mV in the runs at tt, ss and ff, and the whole table moves by
    twice that half bracket when trip(0) reads the other sign.
  * Thresholds: the error slicer's trip point depends on the threshold code
    only through the thr_dac's two output voltages, which are static (their
    .op at all 127 codes is run anyway, for thr_step_v).  The trip point is
    measured through the slicer's own thr_dac at THR_KNOTS (0, 16, 32, 48,
    63), and every code 0..63 gets the trip point interpolated against the
    thr_dac's differential output of that code from the .op: a monotone
    piecewise-cubic (Fritsch-Carlson, pchip) through the knots.  Not linear:
    the trip point grows a little faster than the DAC's output (their ratio
    0.96 at code 8, 1.02 at 32, 1.10 at 63 at tt), so the chords between
    knots lie mostly above the curve (at 70 to 86 % of the codes); on the
    runs that measured every code, pchip through the nine knots 0, 8, ...,
    56, 63 missed the measured codes by at most 0.24 mV (tt), 0.23 (ss),
    0.19 (ff), linear by 0.27, 0.28, 0.25 mV; pchip also keeps the curve
    monotone between monotone knots and never overshoots them.  Through the
    five knots it misses the other codes that the runs before it measured
    (8, 12, 24, 40, 44, 56 of the nine-knot runs at tt and ff, commit
    560c877) by at most 0.097 mV (tt) and 0.171 mV (ff).  The same bank
    measures THR_INTERP_CHECKS (8, 24, 56) and write() raises if the
    interpolation misses one by more than 0.5 mV.  Negative codes come from
    the symmetry as for the trims (checks at -63, -32 and -1, trim 0: -1
    against the interpolated +1).  sl_thr_trip_v keeps its 127 values.
  * Windows: a pilot bank first measures PILOT_TRIMS (16, 31) and PILOT_THR
    (32, 63) coarsely (-0.2 to 0.2 V, 9 halvings: a 0.78 mV bracket; both
    signs, so that a trim or a threshold that moves the trip point the
    wrong way is measured as it is, not taken for a failed run).  Its values
    only place the windows of the two main banks, MAIN_HALF_V either side of
    a prediction (trims: linear in the code between 0, 16 and 31;
    thresholds: pchip against the DAC output through 0, 32 and 63; negative
    codes mirrored): main_trim +-3.125 mV in 5 halvings, main_thr
    +-1.5625 mV in 4, each the 0.195 mV bracket that 11 halvings of 0.4 V
    give.  On the trip points of the runs before (commit 560c877) these
    predictions miss by at most 0.94 mV (tt) and 1.61 mV (ff) (trims: bit
    0's weight and the curve's bend) and 0.20 mV (thresholds), plus half the
    pilot's bracket; since each instance has its own clock source
    resistor, the bank around an instance no longer moves its trip point
    (with one 50 ohm for all the clk_buf inputs, earlier runs at ff read
    trim +16 68.07 mV in a bank of 8 and 70.80 mV in a bank of 48).  Largest
    distance of a trip point from its window's middle: 0.879 mV (tt, trim
    +1) and 1.855 mV (ff, trim 25) against 3.125 mV; 0.293 / 0.488 mV
    (thresholds) against 1.5625 mV (benches/model.py's block runs on commit
    fdf1fa2); at ss 0.879 / 0.293 mV (benches/model_params.py by hand, same
    commit); the summary keeps each main bank's largest distance as a
    fraction of its half window (window_use_max).  A main bank in which any
    trip point falls outside its window is measured again whole with the
    +-0.2 V window and 11 halvings (run `<bank>_wide`); no value ever comes
    from a window it left.  Every value in the file comes from the main
    banks.  Not kept: the pilot's four codes measured to the main banks'
    bracket in the pilot itself (11 halvings, its first 9 placing the
    windows as before) and left out of the main banks, 10 instance cycles
    fewer: at tt they read as the main banks did to the last digit, but at
    ss 0.195 mV higher (trims 16, 31, threshold 63: a search that comes
    from +-0.1 V and one that stays within a few mV do not end on the same
    bracket), which moved the tables by up to that and trim 20's
    interpolation check from 0.024 to 0.134 mV (by hand).
  * Banks: `main_thr` holds the threshold knots and their checks (10
    instances, 4 cycles); `main_trim` holds trim 0, the zero of both tables,
    the trim knots and their checks (17 instances, 5 cycles): each check is
    measured in the same bank as what it checks.  main_thr measured code 0
    again before (11 instances): both banks read it the same at tt, ss and
    ff (0.0977 mV at tt; by hand on commit 0868444), and its second
    instance is gone.  27 instances against 49 (7 cycles each) before the
    fill and 190 (12 cycles) before the pilot.
  * Warm-up: none (PILOT_N_WARM, MAIN_N_WARM 0): each search starts at its
    window's middle.  On the trim bank of write() at ff (commit fdf1fa2, by
    hand) one warm-up cycle gave every trip point the same to the last
    digit; earlier runs with the first test put 0.1 mV from the trip point
    found 0.106 mV off without it and 0.106 / 0.131 mV (trim +31, ff / ss)
    with it.
  * Hysteresis: not measured by write() any more.  Directed searches (every
    test decision after a level one DELTA_V below, or above, as in a rising
    or falling staircase) at trims +-31, threshold 63 and code 0, run by
    write() at tt, ss and ff before this change (benches/model_params.py),
    found rising and falling trip points within one bracket at every corner:
    up - down at most 0.195 mV (tt: trim +31 100.098 / 100.293 mV; ss: trim
    +31 89.551 / 89.746, -31 -89.746 / -89.551; ff: code 0 -0.098 / 0.098;
    every other pair equal).  scripts/unmurk/slicerbank.py keeps the
    directed search (run_bank's approach) to measure it again.
  * Known error: the 1 ps step (trapezoidal; gear is worse, 0.5 ps would
    double the banks' cost).  On a bank of 7 (trims 0, +-31, +16,
    thresholds +-63, +32) the trip points at 1 ps lie within 0.62 / 0.32 /
    0.60 mV of those at 0.5 ps at tt / ss / ff (trims; thresholds within
    0.02 / 0.05 / 0.38 mV), and 0.25 ps moved trims +-31 by 0.24 mV from
    0.5 ps at ff (scripts/unmurk/slicerbank.py, runs by hand).  The error
    depends on the bank and on the levels searched, so the 0.195 mV bracket
    is finer than the step's error.
  * Cost (benches/model.py's block runs, two ngspice processes at once on a
    machine shared with other work; notes: the model's block runs' cost):
    pilot 34.7 / 29.1, main_thr 43.1 / 53.2, main_trim 82.9 / 100.5 CPU s
    at tt / ff on commit fdf1fa2, against 72.2 / 85.7, 182.4 / 213.2,
    191.3 / 218.4 on commit 560c877; the banks' instances times Newton
    iterations fell from 245,853 to 97,743 (tt).  write() 586.4 -> 290.6 CPU s
    at tt, 667.2 -> 317.4 at ff; at ss 281.7 (fdf1fa2, by hand; pilot 34.1,
    main_thr 38.5, main_trim 78.7).  Windows missed: none (tt, ss, ff).
    The banks save only each instance's q_p, and the CTLE ac run only the
    nodes of its gains (scripts/unmurk/slicerbank.py's and
    scripts/unmurk/ctle.py's notes, Saved vectors): by hand at tt (schematic),
    the same decks before and after run at once, one a core, then the cores
    swapped: main_trim 99.3 / 88.0 -> 94.3 / 80.5 CPU s, main_thr 54.7 /
    52.7 -> 46.9 / 54.2 (within the machine's spread), ctle_ac 38.4 / 36.9 ->
    24.0 / 17.1 and 2.96 GB -> 37 MB of memory.  write() at tt by hand:
    332.2 / 291.9 CPU s of ngspice on e4f0dff (two runs, the same decks),
    291.1 with both cuts (16b89cf; main_trim 81.2, main_thr 48.0, pilot
    39.8, ctle_ac 27.9): the machine's spread is larger than the cut; the
    same model_params.txt byte for byte.  With code 0 measured once (notes:
    the model's block runs' cost, "Newton iterations, time points and runs
    that no figure needed") main_thr's instances
    times Newton iterations fall by one in 11, the trim and threshold tables
    the same.
- Slicer timing: benches/slicer_char.py's own definitions through clk_buf at
  the CTLE's output common mode: sl_sens_v its min_input_resolved (smallest
  of 5, 2, 1, 0.5 mV alternating about the code-zero trip point, each
  decision right and q_p valid within the 80 ps high phase), sl_clk_q_s the
  slower of its rising and falling clock-to-q at +-50 mV with its nominal
  load (1 fF and a 1-fin inverter on each output).  The runs start with the
  clock's first edge at TIMING_T0_S (160 ps, against slicer_char's 400 ps;
  the first two cycles are not judged), the +-50 mV run takes 12 cycles and
  each sensitivity run 10 (8 clock-to-q figures, against 10): the five
  runs' time points 12,680 -> 10,067 (tt) and 12,680 -> 10,064 (ff), 51.0 ->
  30.3 CPU s at tt (39.3 -> 40.2 at ff, within the spread of the shared
  machine);
  sl_clk_q_s 36.0549 -> 36.0492 ps (tt), 29.0442 -> 29.0442 ps (ff),
  sl_sens_v 0.5 mV (an upper bound) both times.  From cycle 2 on, every
  cycle of those runs repeated the one two before it to 0.1 fs (tt, by
  hand: rising / falling 29.8277 / 36.0549 ps at +-50 mV on all ten;
  33.8199 / 40.1092 ps at +-5 mV, 37.9587 / 44.8668 at +-0.5 mV), and so
  did cycle 1 (its falling figure the later ones' to 0.1 fs at tt, ss and
  ff, 0.6 fs at ss, +-0.5 mV; cycle 0 is 0.03 to 0.18 ps apart): each run
  now takes 5 cycles (TIMING_TCQ_CYCLES, TIMING_SENS_CYCLES), the first not
  judged (TIMING_SKIP), then two falling and two rising figures, and each
  kind's two must agree within TIMING_STEADY_S (0.05 ps) or write() raises
  (steady_tcq), which stands in for the figures the shorter runs leave
  out.  The sensitivity runs keep slicer_char's rule (largest amplitude
  first, stopping at the first not resolved), read here (run_sens,
  alternating_cycles) rather than by min_input_resolved, whose count rule
  asks for 8 figures.  The +-50 mV run (run_tcq) and the sensitivity runs
  (run_sens) are two jobs of their own, in folders of their own
  (slicer_timing/tcq, slicer_timing/sens).
- thr_dac: one .op of a thr_dac at each of the 127 codes: the differential
  output step, mean over the range ((code 63 - code -63) / 126), and the
  largest step between neighbouring codes.  Each .op starts at gmin
  stepping (scripts/unmurk/slicerbank.py, the thr_dac's operating points):
  17,394 -> 4,567 Newton iterations at tt, every output within 0.18 uV.
- CTLE operating point: one .op run of the CTLE deck at code (0, 0)
  (ctle_operating_point); its printed figures give the slicers' input
  common mode and the DC sweep's bias, its node voltages the `.nodeset`
  with which the ac and the noise runs start every code's operating point
  (each ran the same .op for itself before, and the prelude a sweep of code
  (0, 0) besides: 7 ngspice runs of the CTLE deck -> 4).
- Schedule: two ngspice processes (workers); the chain pilot -> main_trim
  -> the timing runs is the longest, so each of its runs starts as soon as
  the one before it ends, ahead of any other waiting run (a priority
  queue: the chain, then main_thr, then the other runs in their order);
  the others fill the second process.  By hand at tt (commit 0868444 and
  after it): 270 -> 149 s of wall time for write(), the machine's load
  apart.
- thr_dac settling (scripts/unmurk/thrsettle.py): one transient of a thr_dac
  with its strongarm as in the slice (inputs and sense pins at the CTLE's
  output common mode behind its load resistance, a clk_buf from a bench
  clock held low so that the strongarm stays in its reset phase and its
  kickback is left out, q_p loaded by the deserialiser's input stage), codes
  0 -> +11 -> -11: each step's time constant (a first-order fit of the period-averaged
  output) and its settling time to a quarter of a code read on the
  waveform.  thr_tau_s is the larger time constant; the summary keeps both
  steps' figures (thr_settle), which benches/model_params.py and the model
  bench print.  Largest step 200 ps (thrsettle.TMAX, 50 ps before:
  thr_tau_s 15.58673 -> 15.58607 ns at tt, 1,095 time points against
  4,269); the fit without BLAS calls (6.4 -> 0.16 Python CPU s).
- Stated assumptions: sl_offset_v 0 (four), clk_rj_s CLK_RJ_S, noise_seed 1.
- The DFE record (optional, write(dfe=...)): dfe_tap_v, the one-tap DFE's
  equivalent input at tap codes 0..31, and dfe_settle_s, from the previous
  decision's clock edge to the tap settled, from the tap's own block run
  (scripts/unmurk/dfetap.py block_record, at the corner, in the folder dfe/,
  one more job of the same two processes), or a record given as a dict (a
  test's synthetic record).  Without it (the default) the file is the
  CTLE-only mode's, and the block runs do not pay for the tap's run.

The file is written only after validate() has passed (every key in order,
every count, every value finite), by way of a temporary file.
"""
import heapq
import json
import math
import os
import resource
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

import numpy as np

from . import channel, ctle, ctleout, lanepick, ngspice, slicerbank, thrsettle

ROOT = Path(__file__).resolve().parents[2]

UI_S = 80e-12
DT_S = 2.5e-12           # UI/32
TX_SWING_V = 1.6
TX_EDGE_S = 25e-12
DF = 25e6                # frequency grid of the taps: 1/DF = 40 ns of response
FMAX = 100e9
CTLE_F_STOP = 40e9
CTLE_CHECK_HZ = (1e6, 98e6, 1e9, 6.25e9, 20e9)   # where the taps' own gain is compared with the ac
CTLE_PRE_S = 0.5e-9      # delay put on the CTLE's response before its inverse FFT
LEAD_FRAC = 1e-3
LEAD_GUARD = 4
TAIL_SUM = 5e-3
TAIL_ENERGY = 1e-6
CHANNELS = [("ch8", "channel_8db"), ("ch12", "channel_12db"), ("ch16", "channel_16db")]
NOISE_BAND = (2e5, 2e11)
NOISE_PPD = 20
COMP_V_MAX = 0.6
COMP_STEP = 0.01
CLK_RJ_S = 0.3e-12
# The CTLE's large signal (see the module notes): circuits/ctle_stage.sp's nominal values
CTLE_RLA_OHM = 1.78e3
CTLE_RLB_OHM = 850.0
CTLE_CC_F = 100e-15
CTLE_CSA_F = (4e-15, 8e-15, 16e-15, 32e-15)     # bits b0..b3
CTLE_CSB_F = (3.5e-15, 7e-15, 14e-15, 28e-15)
NL_POINTS = 121          # points of each large-signal table
NL_FIT_HZ = (1e7, 40e9)  # band of the stage models' fit to the ac gains
NL_NEWTON = 4            # Newton steps a pair a time step at most (ctle_model's count) ...
NL_TOL_V = 1e-12         # ... ending at a step below this
NL_DC_CHECK_V = 0.4      # the stages' DC transfer is checked against the CTLE's within +-this at the pads
NL_DC_LIMIT_V = 10e-3
NOISE_SEED = 1
TRIM_CODES = list(range(-31, 32))
THR_CODES = list(range(-63, 64))
TRIM_KNOTS = [0, 1, 8, 9, 16, 17, 24, 25, 30, 31]   # trims measured: even and odd knots ...
TRIM_INTERP_CHECKS = [4, 13, 20, 27]         # ... the other codes 0..31 by pchip, checked at these
TRIM_MEASURED = TRIM_KNOTS
TRIM_CHECKS = [-31, -16, -1]                 # negative trims from the symmetry, checked at these
THR_KNOTS = [0, 16, 32, 48, 63]
THR_MIRROR_CHECKS = [-63, -32, -1]
THR_INTERP_CHECKS = [8, 24, 56]
CHECK_LIMIT_V = 0.5e-3
PILOT_TRIMS = [16, 31]
PILOT_THR = [32, 63]
PILOT_WINDOW_V = (-0.2, 0.2)
PILOT_N_SAR = 9                              # 0.4 V / 2^9 = 0.78 mV
PILOT_N_WARM = 0                             # no warm-up cycle in the pilot ...
MAIN_N_WARM = 0                              # ... nor in the main banks (see the module notes)
# each main bank's window, half either side of its prediction, and halvings: 6.25 mV / 2^5 =
# 3.125 mV / 2^4 = 0.195 mV, as 0.4 V / 2^11
MAIN_HALF_V = {"main_thr": 1.5625e-3, "main_trim": 3.125e-3}
MAIN_N_SAR = {"main_thr": 4, "main_trim": 5}
TIMING_T0_S = 160e-12                        # slicer timing: the clock's first edge (slicer_char: 400 ps)
TIMING_TCQ_CYCLES = 5                        # cycles of the +-50 mV run and of each sensitivity run:
TIMING_SENS_CYCLES = 5                       # the first not judged, then two falling and two rising figures
TIMING_SKIP = 1                              # cycles not judged at the start of each run
TIMING_STEADY_S = 0.05e-12                   # each kind's two figures at most this far apart

NL_TABLES = ("fa_a", "ga_a", "fb_a", "gb_a")
NL_STAGE_KEYS = ("net", "ca_f", "cb_f", "gpw_s", "span_v") + NL_TABLES
NL_KEYS = ["ctle_nl_points"] + [f"ctle_s{s}_{k}" for s in (1, 2) for k in NL_STAGE_KEYS]
KEYS = ["unmurk_model_params", "provenance", "ui_s", "dt_s", "tx_swing_v", "tx_edge_s",
        "ch8_delay_s", "ch8_taps", "ch12_delay_s", "ch12_taps", "ch16_delay_s", "ch16_taps",
        "ctle_delay_s", "ctle_taps", "ctle_h", "ctle_comp_in_v", "ctle_comp_out_v"] + NL_KEYS + [
        "ctle_noise_v", "sl_trim_trip_v", "sl_thr_trip_v", "sl_sens_v", "sl_clk_q_s",
        "thr_step_v", "thr_tau_s", "sl_offset_v", "clk_rj_s", "noise_seed", "end"]
FIXED_COUNTS = {"ctle_h": 128, "ctle_noise_v": 128, "sl_trim_trip_v": 63, "sl_thr_trip_v": 127,
                "sl_offset_v": 4}
FIXED_COUNTS.update({f"ctle_s{s}_{k}": n for s in (1, 2)
                     for k, n in (("net", 9), ("ca_f", 16), ("cb_f", 16), ("gpw_s", 8), ("span_v", 4))})
INTS = ("unmurk_model_params", "ctle_taps", "ctle_nl_points", "noise_seed")
SCALARS = {"ui_s", "dt_s", "tx_swing_v", "tx_edge_s", "ch8_delay_s", "ch12_delay_s", "ch16_delay_s",
           "ctle_delay_s", "sl_sens_v", "sl_clk_q_s", "thr_step_v", "thr_tau_s", "clk_rj_s"}
ARRAYS = {"ch8_taps", "ch12_taps", "ch16_taps", "ctle_comp_in_v", "ctle_comp_out_v", "ctle_noise_v",
          "sl_trim_trip_v", "sl_thr_trip_v", "sl_offset_v"} | set(NL_KEYS[1:])
ALL_CODES = [(b, pw) for b in range(16) for pw in range(8)]
# A file may carry one further channel record after ch16's: chN_delay_s and chN_taps, N its
# loss in dB (1..99, not 8, 12 or 16); the model takes it as channel slot 3 (+channel=N).
# The block runs (write) never add one: the sweeps outside sign-off do (with_channel).
BASE_CHANNEL_DB = (8, 12, 16)
MAX_FURTHER_CHANNELS = 1
# The optional DFE record, after noise_seed: the tap's equivalent input at codes 0..31 (V) and
# its settling from the previous decision's clock edge (s).  A file without it is the
# CTLE-only mode's.
N_TAP = 32
DFE_KEYS = ["dfe_tap_v", "dfe_settle_s"]


def further_channels(p):
    """The dB of the further channel records of p (keys chN_delay_s), in p's order."""
    out = []
    for k in p:
        if k.startswith("ch") and k.endswith("_delay_s") and k[2:-8].isdigit():
            db = int(k[2:-8])
            if db not in BASE_CHANNEL_DB:
                out.append(db)
    return out


def keys_for(further=(), dfe=False):
    """The format's keys in order with further channel records of these dB after ch16's, and
    with dfe the DFE record before `end`."""
    i = KEYS.index("ctle_delay_s")
    extra = [k for db in further for k in (f"ch{db}_delay_s", f"ch{db}_taps")]
    keys = KEYS[:i] + extra + KEYS[i:]
    return keys[:-1] + DFE_KEYS + keys[-1:] if dfe else keys


def has_dfe(p):
    """Whether parameter set p carries the DFE record."""
    return "dfe_tap_v" in p


def check_dfe_record(rec, who="DFE record"):
    """A DFE record as dfetap.block_record gives it: {"dfe_tap_v": 32 finite volts,
    "dfe_settle_s": finite >= 0, optionally "dfe_slack_s": finite}; returns (tap_v array,
    settle_s).  Raises ParamsError naming what is missing or garbled."""
    if not isinstance(rec, dict):
        raise ParamsError(f"{who}: a dict expected, got {type(rec).__name__}")
    for k in DFE_KEYS:
        if k not in rec:
            raise ParamsError(f"{who}: {k} is missing")
    try:
        taps = np.asarray(rec["dfe_tap_v"], dtype=float)
        settle = float(rec["dfe_settle_s"])
    except (TypeError, ValueError) as e:
        raise ParamsError(f"{who}: a value is not a number ({e})") from None
    if taps.ndim != 1 or taps.size != N_TAP:
        raise ParamsError(f"{who}: dfe_tap_v has {taps.size} values, {N_TAP} expected (codes 0..31)")
    if not np.all(np.isfinite(taps)):
        raise ParamsError(f"{who}: dfe_tap_v holds a value that is not finite")
    if not math.isfinite(settle) or settle < 0:
        raise ParamsError(f"{who}: dfe_settle_s must be finite and >= 0, got {settle}")
    if "dfe_slack_s" in rec:
        try:
            ok = math.isfinite(float(rec["dfe_slack_s"]))
        except (TypeError, ValueError):
            ok = False
        if not ok:
            raise ParamsError(f"{who}: dfe_slack_s is not a finite number")
    return taps, settle


def synthetic_dfe_record(step_v=2e-3, settle_s=55e-12, slack_s=15e-12):
    """A synthetic DFE record (tests/cases/dfe_record_synthetic.json is this one, written by
    json.dumps(..., indent=1)): step_v a code from 0 at code 0, round numbers of the size the
    specification asks of the tap (a range of 60 mV or more, steps of 4 mV or less), not from
    a circuit run."""
    return {"about": "a synthetic DFE record in the format of scripts/unmurk/dfetap.py block_record: "
                     f"{step_v * 1e3:g} mV a tap code from 0 at code 0, settling {settle_s * 1e12:g} ps, "
                     f"slack {slack_s * 1e12:g} ps; round numbers, not from a circuit run; generator "
                     "scripts/unmurk/modelparams.py synthetic_dfe_record()",
            "dfe_tap_v": [round(step_v * c, 9) for c in range(N_TAP)],
            "dfe_settle_s": settle_s, "dfe_slack_s": slack_s}


def read_dfe_record(path):
    """A DFE record from a JSON file (check_dfe_record); ParamsError naming the file."""
    import json as _json
    try:
        rec = _json.loads(Path(path).read_text())
    except (OSError, ValueError) as e:
        raise ParamsError(f"DFE record {path}: can't be read ({e})") from None
    check_dfe_record(rec, f"DFE record {path}")
    return rec


def with_dfe(p, rec):
    """A copy of parameter set p with the DFE record rec (check_dfe_record) before `end`; one
    already there is replaced.  Validated."""
    taps, settle = check_dfe_record(rec)
    out = {k: v for k, v in p.items() if k not in DFE_KEYS and k != "end"}
    out["dfe_tap_v"] = taps
    out["dfe_settle_s"] = settle
    out["end"] = None
    validate(out)
    return out


def with_channel(p, db, delay_s, taps):
    """A copy of parameter set p (as read_file returns it) with the further channel record of
    db dB (its bulk delay and taps, as channel_taps gives them) in its place; one already
    there is replaced.  Validated."""
    db = int(db)
    if db in BASE_CHANNEL_DB or not 1 <= db <= 99:
        raise ParamsError(f"ch{db}: a further channel is 1..99 dB and not one of {BASE_CHANNEL_DB}")
    base = {k: v for k, v in p.items() if not (k.startswith("ch") and k[2:].split("_")[0].isdigit()
                                                 and int(k[2:].split("_")[0]) not in BASE_CHANNEL_DB)}
    out = {}
    for k in keys_for([db], has_dfe(p)):
        if k == f"ch{db}_delay_s":
            out[k] = float(delay_s)
        elif k == f"ch{db}_taps":
            out[k] = np.asarray(taps, dtype=float)
        else:
            out[k] = base[k]
    validate(out)
    return out


class ParamsError(ValueError):
    """A parameter set that must not be written, or a run output that gives no parameter."""


class MirrorMiss(ParamsError):
    """A mirror check missed: the table `what` ("trims" or "thresholds") is not mirror-symmetric
    to the check's limit, so its negative half must be measured (neg_banks), not mirrored."""

    def __init__(self, msg, what, dev):
        super().__init__(msg)
        self.what, self.dev = what, dev


# ------------------------------------------------------------------ taps

def taps_of(f, h, dt=DT_S):
    """Taps on dt of a transfer h given on the uniform grid f (0, df ... fmax).

    y[k] = dt x (the inverse Fourier transform of h at k dt), by
    channel.fft_pulse with an input spectrum of dt: the impulse response of
    h band-limited to fmax, sampled on dt.  For a transmitter voltage whose
    spectrum lies below the Nyquist frequency 1/(2 dt), sum over k of
    y[k] x[n-k] is the pad voltage at n dt exactly, and sum(y) = h(0).
    Returns the whole period 1/df (the response must die out within it).
    """
    f = np.asarray(f, dtype=float)
    _, y = channel.fft_pulse(f, np.asarray(h, dtype=complex), np.full(f.shape, dt, dtype=complex), dt)
    return y


def lead_index(y, frac=LEAD_FRAC, guard=LEAD_GUARD):
    """First index whose |y| exceeds frac of max |y|, less guard (not below 0)."""
    y = np.asarray(y, dtype=float)
    if y.ndim != 1 or y.size < 2 or not np.all(np.isfinite(y)):
        raise ParamsError("a response must be 1-D, finite, 2 samples or more")
    peak = np.max(np.abs(y))
    if not peak > 0:
        raise ParamsError("the response is zero")
    return max(0, int(np.argmax(np.abs(y) > frac * peak)) - guard)


def tail_length(y, start, tail_sum=TAIL_SUM, tail_energy=TAIL_ENERGY):
    """Taps to keep from `start`: the fewest after which the rest of y (to its end)
    holds less than tail_sum of sum(y) (None: no sum rule) and less than
    tail_energy of its energy."""
    y = np.asarray(y, dtype=float)
    total, energy = y.sum(), np.sum(y ** 2)
    if not (abs(total) > 0 and energy > 0):
        raise ParamsError("the response has no DC gain or no energy")
    kept = y[start:]
    rest_sum = total - y[:start].sum() - np.cumsum(kept)          # after keeping n = index + 1 taps
    rest_e = energy - np.sum(y[:start] ** 2) - np.cumsum(kept ** 2)
    ok = rest_e < tail_energy * energy
    if tail_sum is not None:
        ok &= np.abs(rest_sum) < tail_sum * abs(total)
    if not ok.any():
        raise ParamsError("the response does not die out within its period")
    # the first n from which the rule holds for good
    bad = np.nonzero(~ok)[0]
    n = (bad[-1] + 2) if bad.size else 1
    if n >= kept.size:
        raise ParamsError("the response does not die out within its period")
    return int(n)


def response_at(taps, f0, dt=DT_S):
    """The taps' own frequency response (DTFT) at f0."""
    taps = np.asarray(taps, dtype=float)
    k = np.arange(taps.size)
    return complex(np.sum(taps * np.exp(-2j * np.pi * f0 * dt * k)))


def channel_taps(f, s21, dt=DT_S, tail_sum=TAIL_SUM, tail_energy=TAIL_ENERGY):
    """(delay_s, taps) of a channel from its S21dd on the uniform grid f: taps of S21/2."""
    y = taps_of(f, np.asarray(s21) / 2, dt)
    i0 = lead_index(y)
    n = tail_length(y, i0, tail_sum, tail_energy)
    return i0 * dt, y[i0:i0 + n].copy()


def ctle_taps(f, curves, dt=DT_S, f_top=CTLE_F_STOP, pre=CTLE_PRE_S):
    """(delay_s, L, {code: taps}) from {code: (fc, hc)}, the CTLE's swept gains.

    Each curve goes onto the grid f by lanepick.ctle_on_grid (its roll-off over
    the last 20 % below f_top), delayed by `pre` so that the ringing that the
    band limit puts before the response does not wrap round the period; one
    bulk delay for every code (the earliest first significant tap of any code, less `pre`: it
    can come out negative, by the band limit's ringing), and one length L
    (the longest that any code needs by the energy rule alone, see the module
    notes).
    """
    ys = {}
    for code, (fc, hc) in curves.items():
        if fc[-1] < 0.999 * f_top:
            raise ParamsError(f"CTLE code {code}: the sweep ends at {fc[-1]:g} Hz, below {f_top:g}")
        h = lanepick.ctle_on_grid(f, fc, hc, f_top) * np.exp(-2j * np.pi * f * pre)
        ys[code] = taps_of(f, h, dt)
    i0 = min(lead_index(y) for y in ys.values())
    n = max(tail_length(y, i0, tail_sum=None) for y in ys.values())
    return i0 * dt - pre, n, {c: y[i0:i0 + n].copy() for c, y in ys.items()}


def noise_rms(f, density):
    """rms of a noise density (V/sqrt(Hz)) over its frequency points: the square
    root of the trapezoid integral of density^2 in f (the points must rise)."""
    f, v = np.asarray(f, dtype=float), np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != v.shape or f.size < 2:
        raise ParamsError("noise: frequency and density must be 1-D of one length (>= 2)")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(np.diff(f) > 0) and np.all(v >= 0)):
        raise ParamsError("noise: frequencies must rise, densities be finite and not negative")
    return float(np.sqrt(np.trapezoid(v ** 2, f)))


def compression(vpad, vout, v_step=COMP_STEP):
    """(comp_in, comp_out, slope) from a DC transfer: comp_in = slope x vpad.

    slope is the central difference over the two points nearest to +-v_step
    about zero; the sweep must cross zero, rise, and the output rise with it.
    """
    vpad, vout = np.asarray(vpad, dtype=float), np.asarray(vout, dtype=float)
    if vpad.ndim != 1 or vpad.shape != vout.shape or vpad.size < 5:
        raise ParamsError("compression: the transfer needs 5 points or more")
    if not (np.all(np.isfinite(vpad)) and np.all(np.isfinite(vout))) or np.any(np.diff(vpad) <= 0):
        raise ParamsError("compression: the pad voltages must be finite and rise")
    if not (vpad[0] < -v_step and vpad[-1] > v_step):
        raise ParamsError("compression: the sweep does not span zero by +-v_step")
    lo = np.interp(-v_step, vpad, vout)
    hi = np.interp(v_step, vpad, vout)
    slope = (hi - lo) / (2 * v_step)
    if not slope > 0:
        raise ParamsError(f"compression: the small-signal slope at zero is {slope:g}, not positive")
    return slope * vpad, vout.copy(), float(slope)


# ------------------------------------------------------------------ the CTLE's large signal

def nl_stage_tables(st, rscale, points=NL_POINTS):
    """One stage's four tables from its DC sweep (ctle.dc_stages, one stage's dict).

    Pair A's drain current (half the difference of its two devices' currents)
    is the stage's DC output over 2 RLA, pair B's its drains' DC difference
    over 2 RLB (its outputs reach the stage's output only through CC);
    e = vin - vs is the pair's differential gate-source voltage.  fa(e) and
    fb(e): each pair's current against e; ga(vs) and gb(vs): the current
    against the source nodes' difference, which at DC all flows through the
    degeneration (resistor, tails).  Each table is made odd (the stage is
    symmetric: (t(x) - t(-x)) / 2, so that it is 0 at 0 exactly) and put on
    `points` uniform points over +-its span, the smaller end of the range
    swept.  Returns (spans [fa, ga, fb, gb], tables [fa, ga, fb, gb]).
    """
    if points < 5 or points % 2 == 0:
        raise ParamsError(f"large-signal tables: {points} points, an odd number >= 5 expected")
    rla, rlb = CTLE_RLA_OHM * rscale, CTLE_RLB_OHM * rscale
    vin = np.asarray(st["vin"], float)
    ia = np.asarray(st["vout"], float) / (2 * rla)
    ib = np.asarray(st["vob"], float) / (2 * rlb)
    pairs = [(vin - st["vsa"], ia), (np.asarray(st["vsa"], float), ia),
             (vin - st["vsb"], ib), (np.asarray(st["vsb"], float), ib)]
    spans, tabs = [], []
    for name, (x, y) in zip(("fa", "ga", "fb", "gb"), pairs):
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))) or np.any(np.diff(x) <= 0):
            raise ParamsError(f"large-signal table {name}: its input does not rise with the sweep")
        span = float(min(x[-1], -x[0]))
        if not span > 0:
            raise ParamsError(f"large-signal table {name}: the sweep does not span zero")
        g = np.linspace(-span, span, points)
        t = 0.5 * (np.interp(g, x, y) - np.interp(-g, x, y))
        t[points // 2] = 0.0
        if np.any(np.diff(t) < 0) or (name[0] == "g" and np.any(np.diff(t) <= 0)):
            raise ParamsError(f"large-signal table {name}: the current falls (or a degeneration "
                              "table does not rise)")
        spans.append(span)
        tabs.append(t)
    return np.array(spans), tabs


def _slope0(span, t):
    dx = 2 * span / (len(t) - 1)
    return float(t[len(t) // 2 + 1] / dx)


def nl_caps(rscale, cscale):
    """Each pair's switched degeneration capacitance at every boost code (F), nominal
    values of circuits/ctle_stage.sp times the corner's cscale."""
    ca = np.array([sum(CTLE_CSA_F[i] for i in range(4) if (b >> i) & 1) for b in range(16)]) * cscale
    cb = np.array([sum(CTLE_CSB_F[i] for i in range(4) if (b >> i) & 1) for b in range(16)]) * cscale
    return ca, cb


def nl_stage_h(f, stage, b, pw):
    """The small-signal gain (complex) of one stage model at (b, pw) on frequencies f.

    stage: dict with net [rla, rlb, cc, co, cb, cpa, cpb, gxa, gxb], ca, cb, gpw,
    spans, tabs (nl_stage_tables).  Each pair: i = gm (vin - vs), vs the
    degeneration's admittance Y = gs + gx + s (Cp + C(b)) times vs; the output
    network: RLA || (Co) on the output, RLB || (Cb) on pair B's drains, CC
    between them.  b may also be a 1-D array of boost codes: then one row of gains a code
    (the same arithmetic element by element, so each row is the scalar call's result).
    """
    rla, rlb, cc, co, cbn, cpa, cpb, gxa, gxb = stage["net"]
    s = 2j * np.pi * np.asarray(f, float)
    gma, gsa, gmb, gsb = (_slope0(sp, t) for sp, t in zip(stage["spans"], stage["tabs"]))
    b = np.asarray(b)
    ca, cb = np.asarray(stage["ca"])[b], np.asarray(stage["cb"])[b]
    if b.ndim == 1:
        ca, cb = ca[:, None], cb[:, None]
    elif b.ndim != 0:
        raise ParamsError("nl_stage_h: one boost code or a 1-D array of them")
    ya = gsa + gxa + s * (cpa + ca)
    yb = gsb + gxb + stage["gpw"][pw] + s * (cpb + cb)
    ia = gma * ya / (gma + ya)
    ib = gmb * yb / (gmb + yb)
    a11 = 1 / rla + s * (co + cc)
    a12 = -s * cc
    a22 = 1 / rlb + s * (cbn + cc)
    return (2 * ia * a22 - a12 * 2 * ib) / (a11 * a22 - a12 * a12)


def _lm(fun, x0, lo, hi, iters=80):
    """Levenberg-Marquardt least squares of fun(x) (a real residual vector) within [lo, hi]."""
    x = np.clip(np.array(x0, float), lo, hi)
    r = fun(x)
    c = float(r @ r)
    lam = 1e-2
    for _ in range(iters):
        J = np.empty((r.size, x.size))
        for i in range(x.size):
            dx = 1e-5 * max(abs(x[i]), 1e-3)
            xp = x.copy()
            xp[i] += dx
            J[:, i] = (fun(xp) - r) / dx
        A, g = J.T @ J, J.T @ r
        while True:
            step = np.linalg.solve(A + lam * np.diag(np.diag(A) + 1e-12), -g)
            xn = np.clip(x + step, lo, hi)
            rn = fun(xn)
            cn = float(rn @ rn)
            if cn < c:
                x, r, c, lam = xn, rn, cn, max(lam / 3, 1e-9)
                break
            lam *= 4
            if lam > 1e9:
                return x, r
    return x, r


def nl_fit_stage(f, gains, spans, tabs, rscale, cscale, f_lo=NL_FIT_HZ[0], f_hi=NL_FIT_HZ[1]):
    """The stage model's linear network from the stage's ac gains {(b, pw): complex on f}.

    RLA, RLB, CC and the switched capacitors are the netlist's (times rscale,
    cscale); fitted, on the log of the complex gain between f_lo and f_hi:
    Co, Cb, CpA, CpB, gxA, gxB on the pw = 0 codes (the 1 MHz to 100 MHz
    shelf of the RK bleeders is gx), then one added pair-B conductance a
    peak-width code, gpw, on that code's 16 boost codes.  Returns the stage
    dict of nl_stage_h and the largest |error| in dB of the fit per code group.
    """
    f = np.asarray(f, float)
    sel = (f >= f_lo) & (f <= f_hi)
    ca, cb = nl_caps(rscale, cscale)
    base = dict(spans=np.asarray(spans, float), tabs=[np.asarray(t, float) for t in tabs], ca=ca, cb=cb,
                gpw=np.zeros(8))
    fixed = [CTLE_RLA_OHM * rscale, CTLE_RLB_OHM * rscale, CTLE_CC_F * cscale]
    sc = np.array([1e-15, 1e-15, 1e-15, 1e-15, 1e-6, 1e-6])

    def stage_of(x, gpw=None):
        st = dict(base)
        co, cbn, cpa, cpb, gxa, gxb = x * sc
        st["net"] = np.array(fixed + [co, cbn, cpa, cpb, gxa, gxb])
        if gpw is not None:
            st["gpw"] = gpw
        return st

    pw0 = [c for c in gains if c[1] == 0]
    if len(pw0) < 4:
        raise ParamsError("large-signal fit: fewer than 4 codes at peak width 0")
    fs = f[sel]
    b0 = np.array([b for b, _ in pw0])
    g0 = np.array([gains[c][sel] for c in pw0])

    def res0(x):
        st = stage_of(x)
        r = np.log(nl_stage_h(fs, st, b0, 0) / g0).ravel()      # code by code, as pw0 lists them
        return np.concatenate([r.real, r.imag])

    x, _ = _lm(res0, [2, 4, 2, 2, 10, 10], 0.0, 1000.0)
    gpw = np.zeros(8)
    for pw in range(1, 8):
        codes = [c for c in gains if c[1] == pw]
        if not codes:
            continue
        bs = np.array([b for b, _ in codes])
        gs = np.array([gains[c][sel] for c in codes])

        def res1(y, pw=pw, bs=bs, gs=gs):
            g = gpw.copy()
            g[pw] = y[0] * 1e-3
            st = stage_of(x, g)
            r = np.log(nl_stage_h(fs, st, bs, pw) / gs).ravel()
            return np.concatenate([r.real, r.imag])

        y, _ = _lm(res1, [1.0], 0.0, 1000.0)
        gpw[pw] = y[0] * 1e-3
    st = stage_of(x, gpw)
    err = {}
    for c, h in gains.items():
        d = np.abs(20 * np.log10(np.abs(nl_stage_h(f[sel], st, *c) / h[sel])))
        key = "pw0" if c[1] == 0 else "pw>0"
        err[key] = max(err.get(key, 0.0), float(d.max()))
    return st, err


def nl_records(stages):
    """The file's large-signal records from the two stage dicts."""
    p = {"ctle_nl_points": int(len(stages[0]["tabs"][0]))}
    for s, st in enumerate(stages, 1):
        p[f"ctle_s{s}_net"] = np.asarray(st["net"], float)
        p[f"ctle_s{s}_ca_f"] = np.asarray(st["ca"], float)
        p[f"ctle_s{s}_cb_f"] = np.asarray(st["cb"], float)
        p[f"ctle_s{s}_gpw_s"] = np.asarray(st["gpw"], float)
        p[f"ctle_s{s}_span_v"] = np.asarray(st["spans"], float)
        for name, t in zip(("fa", "ga", "fb", "gb"), st["tabs"]):
            p[f"ctle_s{s}_{name}_a"] = np.asarray(t, float)
    return p


def nl_stages_of(p):
    """The two stage dicts from a parameter set's records (the inverse of nl_records)."""
    out = []
    for s in (1, 2):
        out.append(dict(net=np.asarray(p[f"ctle_s{s}_net"], float), ca=np.asarray(p[f"ctle_s{s}_ca_f"], float),
                        cb=np.asarray(p[f"ctle_s{s}_cb_f"], float), gpw=np.asarray(p[f"ctle_s{s}_gpw_s"], float),
                        spans=np.asarray(p[f"ctle_s{s}_span_v"], float),
                        tabs=[np.asarray(p[f"ctle_s{s}_{n}_a"], float) for n in ("fa", "ga", "fb", "gb")]))
    return out


def _look(span, t, x, flat):
    """Table t (uniform over +-span) at x: (value, slope); beyond the ends flat (flat=True)
    or on the end segment's line."""
    m = len(t)
    dx = 2 * span / (m - 1)
    u = (x + span) / dx
    i = min(max(int(math.floor(u)), 0), m - 2)
    sl = (t[i + 1] - t[i]) / dx
    if flat and (x <= -span or x >= span):
        return (t[0] if x <= -span else t[-1]), 0.0
    return t[i] + sl * (x - (i * dx - span)), sl


def nl_run(x, dt, stages, b, pw, linear=False, newton=NL_NEWTON):
    """The two stages' output on the grid dt for the input (pad) voltage x, at one code.

    The Python twin of ctle_model's stepping (see there): per pair, backward
    Euler on its source nodes, c (v - v_prev) + g(v) + g_x v = f(x - v),
    at most `newton` Newton steps from v_prev, ending at a step below
    NL_TOL_V (c = (Cp + C(b)) / dt); the output
    network by the trapezoidal rule.  linear: every table replaced by its
    slope at zero (the small-signal twin).
    """
    y = np.asarray(x, float)
    for st in stages:
        rla, rlb, cc, co, cbn, cpa, cpb, gxa, gxb = st["net"]
        sp, tb = st["spans"], st["tabs"]
        g0 = [_slope0(s_, t_) for s_, t_ in zip(sp, tb)]
        pairs = [(0, 1, (cpa + st["ca"][b]) / dt, gxa), (2, 3, (cpb + st["cb"][b]) / dt, gxb + st["gpw"][pw])]
        n = len(y)
        cur = np.zeros((n, 2))
        vs = [0.0, 0.0]
        for k in range(n):
            xk = y[k]
            for j, (fi, gi, c, gx) in enumerate(pairs):
                vp = vs[j]
                if linear:
                    v = (c * vp + g0[fi] * xk) / (c + g0[gi] + gx + g0[fi])
                    cur[k, j] = g0[fi] * (xk - v)
                else:
                    v = vp
                    for _ in range(newton):
                        fv, fd = _look(sp[fi], tb[fi], xk - v, True)
                        gv, gd = _look(sp[gi], tb[gi], v, False)
                        dv = (c * (v - vp) + gv + gx * v - fv) / (c + gd + gx + fd)
                        v -= dv
                        if abs(dv) < NL_TOL_V:
                            break
                    cur[k, j] = _look(sp[fi], tb[fi], xk - v, True)[0]
                vs[j] = v
        M = np.array([[co + cc, -cc], [-cc, cbn + cc]]) / dt
        G = np.diag([1 / rla, 1 / rlb]) / 2
        Ai = np.linalg.inv(M + G)
        P = Ai @ (M - G)
        out = np.zeros(n)
        X = np.zeros(2)
        prev = np.zeros(2)
        for k in range(n):
            X = P @ X + Ai @ (cur[k] + prev)
            prev = cur[k]
            out[k] = X[0]
        y = out
    return y


# ------------------------------------------------------------------ trip points

def pchip(x, y, xi):
    """Monotone piecewise-cubic Hermite interpolation (Fritsch-Carlson) of (x, y) at xi.

    x must rise strictly (2 points or more), x, y and xi be finite, and xi lie
    within [x[0], x[-1]] (no extrapolation).  Interior slopes: the weighted
    harmonic mean of the neighbouring secants, 0 where they differ in sign;
    end slopes: the three-point formula, limited to keep monotonicity.  On
    data that are linear it is that line; it never overshoots its knots.
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    xi = np.asarray(xi, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ParamsError("pchip: knots x and y must be 1-D of one length (>= 2)")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(xi))):
        raise ParamsError("pchip: a knot or a point is not finite")
    if np.any(np.diff(x) <= 0):
        raise ParamsError("pchip: the knots' x must rise strictly")
    if np.any(xi < x[0]) or np.any(xi > x[-1]):
        raise ParamsError(f"pchip: a point outside the knots [{x[0]:g}, {x[-1]:g}]")
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    if x.size == 2:
        m[:] = d[0]
    else:
        for k in range(1, x.size - 1):
            if d[k - 1] * d[k] > 0:
                w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
                m[k] = (w1 + w2) / (w1 / d[k - 1] + w2 / d[k])

        def end(h0, h1, d0, d1):
            e = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
            if np.sign(e) != np.sign(d0):
                return 0.0
            if np.sign(d0) != np.sign(d1) and abs(e) > abs(3 * d0):
                return 3 * d0
            return e
        m[0] = end(h[0], h[1], d[0], d[1])
        m[-1] = end(h[-1], h[-2], d[-1], d[-2])
    i = np.clip(np.searchsorted(x, xi, side="right") - 1, 0, x.size - 2)
    t = (xi - x[i]) / h[i]
    return ((2 * t ** 3 - 3 * t ** 2 + 1) * y[i] + (t ** 3 - 2 * t ** 2 + t) * h[i] * m[i]
            + (-2 * t ** 3 + 3 * t ** 2) * y[i + 1] + (t ** 3 - t ** 2) * h[i] * m[i + 1])


def mirror_fill(pos, checks, what, limit=CHECK_LIMIT_V):
    """Trip points at -M..M from those at 0..M by trip(-m) = 2 trip(0) - trip(m).

    pos: {m: trip} for every m in 0..M; checks: {-m: measured trip} (m > 0).
    Raises ParamsError naming the code (and `what`) if a check differs from
    its mirror by more than limit.  Returns (array -M..M, {code: measured -
    mirror}).
    """
    M = max(pos)
    missing = [m for m in range(M + 1) if m not in pos]
    if missing:
        raise ParamsError(f"{what}: no trip point at code(s) {missing[:5]}")
    if not checks:
        raise ParamsError(f"{what}: no mirror check measured")
    t0 = pos[0]
    full = np.array([2 * t0 - pos[-c] for c in range(-M, 0)] + [pos[c] for c in range(M + 1)], dtype=float)
    _finite(what, full)
    dev = {}
    for c, v in sorted(checks.items()):
        if not (c < 0 and -c <= M):
            raise ParamsError(f"{what}: mirror check at code {c}, not in -{M}..-1")
        dev[c] = float(v) - full[c + M]
    try:
        _misses(what, dev, limit, lambda c: f"{checks[c] * 1e3:.3f} mV, its mirror "
                f"2 trip(0) - trip({-c}) is {full[c + M] * 1e3:.3f} mV")
    except ParamsError as e:
        raise MirrorMiss(str(e), what, dev) from None
    return full, dev


def _fill_checks(what, full, knots, checks, top, limit):
    """{check code: measured - filled} of an interpolated table `full`; a check that is a knot or
    not strictly between 0 and top, or one that the fill misses by more than limit, raises
    ParamsError naming the code (the worst of those missed)."""
    dev = {}
    for c, v in sorted(checks.items()):
        if c in knots or not 0 < c < top:
            raise ParamsError(f"{what}: interpolation check at code {c}, not between knots")
        dev[c] = float(v) - float(full[c])
    _misses(what, dev, limit, lambda c: f"{checks[c] * 1e3:.3f} mV, the "
            f"interpolation gives {full[c] * 1e3:.3f} mV")
    return dev


def _misses(what, dev, limit, measured):
    """Raise ParamsError naming the worst of the check codes whose miss dev[code] is beyond limit
    (measured(code) says what that code measured against what the table holds)."""
    bad = [c for c in sorted(dev) if not abs(dev[c]) <= limit]
    if bad:
        worst = max(bad, key=lambda c: abs(dev[c]))
        raise ParamsError(f"{what}: code {worst} measures {measured(worst)}: {dev[worst] * 1e3:+.3f} mV, "
                          f"beyond {limit * 1e3:.2f} mV (codes {bad})")


def thr_interpolate(vd, knots, checks, limit=CHECK_LIMIT_V):
    """Trip points at thresholds 0..63: pchip of the knots' trip points against the
    thr_dac's differential output vd {code: V} at each code.

    knots: {code: measured trip}, codes rising (0 and 63 among them);
    checks: {code: measured trip} at codes between knots.  Raises ParamsError
    naming the code if the interpolation misses a check by more than limit.
    Returns (array 0..63, {check code: measured - interpolated}).
    """
    codes = list(range(64))
    missing = [c for c in codes if c not in vd]
    if missing:
        raise ParamsError(f"thresholds: no thr_dac output at code(s) {missing[:5]}")
    kc = sorted(knots)
    if kc[0] != 0 or kc[-1] != 63:
        raise ParamsError(f"thresholds: the knots must include 0 and 63, not {kc}")
    if not checks:
        raise ParamsError("thresholds: no interpolation check measured")
    kx = [vd[c] for c in kc]
    if np.any(np.diff(kx) <= 0):
        raise ParamsError("thresholds: the thr_dac's output does not rise over the knots")
    full = pchip(kx, [knots[c] for c in kc], [vd[c] for c in codes])
    return np.asarray(full, dtype=float), _fill_checks("thresholds", full, knots, checks, 63, limit)


def trim_interpolate(knots, checks, limit=CHECK_LIMIT_V):
    """Trip points at trims 0..31 from those measured at some codes: even codes by a
    pchip in the code through the even knots, odd codes through the odd knots.

    The trim's bits 1-4 steer 2, 4, 8, 16 fins of capacitance from one side to the
    other with the two sides' sum unchanged, and bit 0 adds one fin on the selected
    side (circuits/strongarm.sp): the even codes lie on one smooth curve, and the
    odd ones on another, bit 0's weight above it, which falls slowly with the code.
    knots: {code: measured trip}, with 0, 1, 30, 31 and two codes or more of each
    parity; checks: {code: measured trip} at codes 0..31 that are not knots.
    Raises ParamsError naming the code if the interpolation misses a check by more
    than limit.  Returns (array 0..31, {check code: measured - interpolated}).
    """
    missing = [c for c in (0, 1, 30, 31) if c not in knots]
    if missing:
        raise ParamsError(f"trims: the knots must include 0, 1, 30 and 31 ({missing} missing)")
    if any(not (isinstance(c, (int, np.integer)) and 0 <= c <= 31) for c in knots):
        raise ParamsError(f"trims: knots outside 0..31: {sorted(knots)}")
    if not checks:
        raise ParamsError("trims: no interpolation check measured")
    full = np.empty(32)
    for parity in (0, 1):
        kc = sorted(c for c in knots if c % 2 == parity)
        codes = list(range(parity, 32, 2))
        full[codes] = pchip(kc, [knots[c] for c in kc], codes)
    _finite("trims", full)
    return full, _fill_checks("trims", full, knots, checks, 31, limit)


def predict_trims(pilot):
    """{m: predicted trip} for m in -31..31: linear in m between 0 (trip 0) and the
    pilot's trims, negative codes mirrored."""
    kc = [0] + sorted(pilot)
    if kc[-1] != 31 or len(set(kc)) != len(kc):
        raise ParamsError(f"pilot trims must be positive, distinct and end at 31: {sorted(pilot)}")
    ky = [0.0] + [pilot[c] for c in kc[1:]]
    pos = np.interp(np.arange(32), kc, ky)
    return {m: float(np.sign(m) * pos[abs(m)]) for m in TRIM_CODES}


def predict_thr(pilot, vd):
    """{code: predicted trip} for thresholds -63..63: pchip against the thr_dac's
    output through 0 (trip 0) and the pilot's codes, negative codes mirrored."""
    kc = [0] + sorted(pilot)
    if kc[-1] != 63 or len(set(kc)) != len(kc):
        raise ParamsError(f"pilot thresholds must be positive, distinct and end at 63: {sorted(pilot)}")
    pos = pchip([vd[c] for c in kc], [0.0] + [pilot[c] for c in kc[1:]], [vd[c] for c in range(64)])
    return {c: float(np.sign(c) * pos[abs(c)]) for c in THR_CODES}


def pilot_codes():
    """The pilot bank's codes, (trim, thr): PILOT_TRIMS and PILOT_THR."""
    return [(m, 0) for m in PILOT_TRIMS] + [(0, c) for c in PILOT_THR]


def main_banks():
    """The two main banks: lists of (trim, thr).  main_thr: the threshold knots and
    their interpolation and mirror checks; main_trim: code 0 (the zero of both tables),
    the trim knots and their interpolation and mirror checks (each check in the same
    bank as what it checks, no code in both)."""
    thr = [(0, c) for c in THR_KNOTS[1:] + THR_MIRROR_CHECKS + THR_INTERP_CHECKS]
    trim = [(0, 0)] + [(m, 0) for m in TRIM_KNOTS[1:] + TRIM_INTERP_CHECKS + TRIM_CHECKS]
    return {"main_thr": thr, "main_trim": trim}


def windows_for(bank, trim_pred, thr_pred, half):
    """(lo, hi) for each (trim, thr) of a bank: half either side of its prediction
    (one of trim and thr is 0)."""
    out = []
    for trim, thr in bank:
        if trim != 0 and thr != 0:
            raise ParamsError(f"({trim}, {thr}): a bank code sets the trim or the threshold, not both")
        c = trim_pred[trim] if trim != 0 else thr_pred[thr]
        out.append((c - half, c + half))
    return out


# ------------------------------------------------------------------ the file

def _finite(key, a):
    a = np.asarray(a, dtype=float)
    if not np.all(np.isfinite(a)):
        raise ParamsError(f"{key}: a value is not a finite number")
    return a


def validate(p):
    """Raise ParamsError unless p is a whole parameter set in the format's order."""
    keys = list(p.keys())
    further = further_channels(p)
    if len(further) > MAX_FURTHER_CHANNELS:
        raise ParamsError(f"further channel records {further}: the model takes at most "
                          f"{MAX_FURTHER_CHANNELS}")
    for db in further:
        if not 1 <= db <= 99:
            raise ParamsError(f"ch{db}: a further channel is 1..99 dB")
    want = keys_for(further, has_dfe(p))
    if keys != want:
        raise ParamsError(f"keys out of order or missing: {[k for k in want if k not in keys]} missing, "
                          f"order {keys[:6]}...")
    for db in further:
        _finite(f"ch{db}_delay_s", p[f"ch{db}_delay_s"])
        if p[f"ch{db}_delay_s"] < 0:
            raise ParamsError(f"ch{db}_delay_s: must be >= 0")
        a = _finite(f"ch{db}_taps", p[f"ch{db}_taps"])
        if a.ndim != 1 or a.size < 1:
            raise ParamsError(f"ch{db}_taps: a 1-D array of one value or more expected")
    if p["unmurk_model_params"] != 1:
        raise ParamsError("unmurk_model_params: the format version is 1")
    prov = str(p["provenance"])
    if not prov or any(c.isspace() for c in prov):
        raise ParamsError(f"provenance must be one token: {prov!r}")
    for k in SCALARS:
        v = p[k]
        if np.ndim(v) != 0:
            raise ParamsError(f"{k}: one value expected")
        _finite(k, v)
    for k in ARRAYS:
        a = _finite(k, p[k])
        if a.ndim != 1 or a.size < 1:
            raise ParamsError(f"{k}: a 1-D array of one value or more expected")
        if k in FIXED_COUNTS and a.size != FIXED_COUNTS[k]:
            raise ParamsError(f"{k}: {a.size} values, the format gives {FIXED_COUNTS[k]}")
    if np.asarray(p["ctle_comp_in_v"]).size != np.asarray(p["ctle_comp_out_v"]).size:
        raise ParamsError("ctle_comp_in_v and ctle_comp_out_v differ in count")
    if np.any(np.diff(np.asarray(p["ctle_comp_in_v"], dtype=float)) <= 0):
        raise ParamsError("ctle_comp_in_v must rise (the model maps through it)")
    L = p["ctle_taps"]
    if int(L) != L or L < 1:
        raise ParamsError(f"ctle_taps: a positive whole number expected, not {L}")
    recs = p["ctle_h"]
    if len(recs) != FIXED_COUNTS["ctle_h"]:
        raise ParamsError(f"ctle_h: {len(recs)} records, the format gives 128")
    for j, (b, pw, g) in enumerate(recs):
        if (b, pw) != ALL_CODES[j]:
            raise ParamsError(f"ctle_h record {j}: code ({b}, {pw}), expected {ALL_CODES[j]} (boost-major)")
        g = _finite(f"ctle_h ({b}, {pw})", g)
        if g.ndim != 1 or g.size != L:
            raise ParamsError(f"ctle_h ({b}, {pw}): {g.size} taps, ctle_taps is {L}")
    m = p["ctle_nl_points"]
    if int(m) != m or m < 5 or m % 2 == 0:
        raise ParamsError(f"ctle_nl_points: an odd whole number >= 5 expected, not {m}")
    for st in (1, 2):
        pre = f"ctle_s{st}_"
        net = np.asarray(p[pre + "net"], float)
        if not (net[0] > 0 and net[1] > 0) or np.any(net[2:] < 0):
            raise ParamsError(f"{pre}net: the loads must be > 0 and the other values >= 0")
        for k in ("ca_f", "cb_f", "gpw_s"):
            if np.any(np.asarray(p[pre + k]) < 0):
                raise ParamsError(f"{pre}{k}: a value is negative")
        if np.any(np.asarray(p[pre + "span_v"]) <= 0):
            raise ParamsError(f"{pre}span_v: the spans must be > 0")
        for k in NL_TABLES:
            t = np.asarray(p[pre + k], float)
            if t.size != m:
                raise ParamsError(f"{pre}{k}: {t.size} values, ctle_nl_points is {m}")
            if t[m // 2] != 0:
                raise ParamsError(f"{pre}{k}: the middle value (input 0) must be 0")
            d = np.diff(t)
            if np.any(d < 0) or (k[0] == "g" and np.any(d <= 0)):
                raise ParamsError(f"{pre}{k}: a pair's table must not fall, a degeneration's must rise")
    if not p["thr_tau_s"] >= 0:
        raise ParamsError("thr_tau_s: the threshold DAC's time constant must be >= 0")
    if int(p["noise_seed"]) != p["noise_seed"]:
        raise ParamsError("noise_seed: a whole number expected")
    if has_dfe(p):
        check_dfe_record({k: p[k] for k in DFE_KEYS}, "the DFE record")
    if p["end"] is not None:
        raise ParamsError("end takes no values")


def _n(x):
    return f"{float(x):.9g}"


def format_params(p):
    """The file's text (after validate): one record a line, ctle_h one line a code."""
    validate(p)
    out = [f"unmurk_model_params {int(p['unmurk_model_params'])}", f"provenance {p['provenance']}"]
    further = further_channels(p)
    for k in keys_for(further, has_dfe(p))[2:]:
        v = p[k]
        if k == "end":
            out.append("end")
        elif k == "dfe_settle_s":
            out.append(f"{k} {_n(v)}")
        elif k == "ctle_h":
            out.append(f"ctle_h {len(v)}")
            out += [f"{b} {pw} " + " ".join(_n(x) for x in g) for b, pw, g in v]
        elif k in INTS:
            out.append(f"{k} {int(v)}")
        elif k in SCALARS or k.endswith("_delay_s"):
            out.append(f"{k} {_n(v)}")
        else:
            a = np.asarray(v, dtype=float)
            out.append(f"{k} {a.size} " + " ".join(_n(x) for x in a))
    return "\n".join(out) + "\n"


def write_file(path, p):
    """Validate p, then write it to path (by a temporary file and a rename)."""
    text = format_params(p)
    path = Path(path)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
    return path


def read_file(path):
    """Read a parameter file back into a dict in the format's order (for checks and tests)."""
    tok = Path(path).read_text().split()
    pos = 0

    def take(key):
        nonlocal pos
        if pos >= len(tok):
            raise ParamsError(f"{path}: ends before '{key}'")
        t = tok[pos]
        pos += 1
        return t

    def num(key):
        t = take(key)
        try:
            v = float(t)
        except ValueError as e:
            raise ParamsError(f"{path}: '{key}': '{t}' is not a number") from e
        if not math.isfinite(v):
            raise ParamsError(f"{path}: '{key}': {t} is not finite")
        return v

    p = {}
    keys = list(KEYS)
    i = 0
    while i < len(keys):
        k = keys[i]
        i += 1
        t = take(k)
        if k == "ctle_delay_s" and t != k and t.startswith("ch") and t.endswith("_delay_s") \
                and t[2:-8].isdigit() and "ctle_delay_s" not in p and len(further_channels(p)) < MAX_FURTHER_CHANNELS:
            # a further channel record before the CTLE's
            keys[i - 1:i - 1] = [t, f"{t[:-8]}_taps"]
            k = t
        if k == "end" and t == "dfe_tap_v" and "dfe_tap_v" not in p:
            # the optional DFE record before the end
            keys[i - 1:i - 1] = list(DFE_KEYS)
            k = t
        if t != k:
            raise ParamsError(f"{path}: expected '{k}', found '{t}'")
        if k == "end":
            p[k] = None
        elif k == "dfe_settle_s":
            p[k] = num(k)
        elif k == "provenance":
            p[k] = take(k)
        elif k in INTS:
            p[k] = int(num(k))
        elif k in SCALARS or k.endswith("_delay_s"):
            p[k] = num(k)
        elif k == "ctle_h":
            n, recs = int(num(k)), []
            for _ in range(n):
                b, pw = int(num(k)), int(num(k))
                recs.append((b, pw, np.array([num(k) for _ in range(p["ctle_taps"])])))
            p[k] = recs
        else:
            n = int(num(k))
            p[k] = np.array([num(k) for _ in range(n)])
    if pos != len(tok):
        raise ParamsError(f"{path}: {len(tok) - pos} tokens after 'end'")
    validate(p)
    return p


# ------------------------------------------------------------------ runs

def _cpu():
    s = resource.getrusage(resource.RUSAGE_SELF)
    c = resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime, c.ru_utime + c.ru_stime


def _timed(name, fn, *args):
    """Run fn(*args) in this process; returns (name, result, ngspice CPU s, Python CPU s, wall s).

    Run in a worker process that does one job at a time, the children's CPU
    difference is this job's ngspice runs alone.
    """
    s0, c0 = _cpu()
    t0 = time.time()
    r = fn(*args)
    s1, c1 = _cpu()
    return name, r, c1 - c0, s1 - s0, time.time() - t0


def _cells(cells_text, names):
    return cells_text if cells_text is not None else ngspice.cells_text(names)


def run_channels(folder):
    out = {}
    for key, name in CHANNELS:
        f, s21 = channel.sweep(name, fmax=FMAX, df=DF, folder=Path(folder))
        out[key] = (f, s21)
    return out


CTLE_OP_FIGURES = ("ctle_ua", "term_ua", "iref_ua", "out_cm", "out_dm", "mid_cm", "pad_cm", "vbn_v")


def ctle_operating_point(folder, cells):
    """(figures, `.nodeset` line) of the CTLE deck's operating point at code (0, 0), the switch
    in and cal = 0: one .op run (ctle.op_nodeset), its printed figures (CTLE_OP_FIGURES:
    out_cm is the slicers' input common mode) read from its log.  The ac and noise runs
    start every code's operating point from this .nodeset instead of each running the same
    .op again (the deck is theirs, code (0, 0))."""
    folder = Path(folder)
    ns = ctle.op_nodeset(folder, cells, "ctle", f_stop=CTLE_F_STOP)
    log = (folder / "ctle_op.log").read_text()
    # to 7 digits, as the sweep deck's own print gave them before (numdgt 6): the decks that
    # take them (the DC sweep about pad_cm, its second stage at mid_cm, the slicers at
    # out_cm) are then the same text; with the 12 digits of this deck's print, mid_cm moved
    # by 4e-8 V and the DC sweep's outputs by up to 0.13 mV (its Newton tolerance), and the
    # large-signal fit's network by up to 5 % (by hand at tt)
    return {k: float(f"{v:.6e}") for k, v in ngspice.measures(log, CTLE_OP_FIGURES).items()}, ns


def run_ctle_ac(folder, cells_text, nodeset=None):
    """(op, {code: (f, h)}, {code: h_mid}): the sweep to the output and to the stages' middle node."""
    op, res = ctle.sweep(ALL_CODES, Path(folder), cells=_cells(cells_text, ctle.CELLS), f_stop=CTLE_F_STOP,
                         mid=True, nodeset=nodeset)
    return op, {c: (r["f"], r["h"]) for c, r in res.items()}, {c: r["h_mid"] for c, r in res.items()}


def run_ctle_noise(folder, cells_text, nodeset=None):
    return ctle.noise_sweep(ALL_CODES, Path(folder), cells=_cells(cells_text, ctle.CELLS),
                            band=NOISE_BAND, points_per_decade=NOISE_PPD, nodeset=nodeset)


def run_compression(folder, cells_text, pad_cm, mid_cm):
    """(DC transfer, stage tables' sweeps): ctle.dc_stages at code (0, 0)."""
    return ctle.dc_stages((0, 0), Path(folder), cells=_cells(cells_text, ctle.CELLS), pad_cm=pad_cm,
                          stage_cm=mid_cm, v_max=COMP_V_MAX, v_step=COMP_STEP)


def nl_static(x, stage, gx=True):
    """One stage model's DC output for the input voltages x (every capacitor open): per pair
    f(x - v) = g(v) (+ gx v), by bisection on v; the output 2 RLA i_A."""
    rla = stage["net"][0]
    gxa = stage["net"][7] if gx else 0.0
    sp, tb = stage["spans"], stage["tabs"]
    out = []
    for xv in np.atleast_1d(np.asarray(x, float)):
        lo, hi = -abs(xv) - 1.0, abs(xv) + 1.0
        for _ in range(100):
            v = 0.5 * (lo + hi)
            r = _look(sp[1], tb[1], v, False)[0] + gxa * v - _look(sp[0], tb[0], xv - v, True)[0]
            lo, hi = (lo, v) if r > 0 else (v, hi)
        out.append(2 * rla * _look(sp[0], tb[0], xv - 0.5 * (lo + hi), True)[0])
    return np.array(out)


def run_bank(folder, cells_text, slicers, vcm, dac_ic, name, window=slicerbank.WINDOW_V,
             n_sar=slicerbank.N_SAR, outside=None, n_warm=1):
    return slicerbank.run_bank(slicers, vcm, dac_ic, _cells(cells_text, slicerbank.CELLS), Path(folder),
                               name, window=window, n_sar=n_sar, outside=outside, n_warm=n_warm)


def neg_banks(what):
    """The bank that measures the negative half of a table whose mirror check missed: the
    negative codes of its knots and interpolation checks ("trims": (-m, 0); "thresholds":
    (0, -c)), as {bank name: codes}."""
    if what == "trims":
        return {"neg_trim": [(-m, 0) for m in TRIM_KNOTS[1:] + TRIM_INTERP_CHECKS]}
    if what == "thresholds":
        return {"neg_thr": [(0, -c) for c in THR_KNOTS[1:] + THR_INTERP_CHECKS]}
    raise ParamsError(f"neg_banks: no table {what!r}")


def _negative_half(what, bank, zero, vd):
    """Trip points at -M..-1 of a table from its own negative knots and checks (bank: {code:
    (trip, resolution)} of neg_banks(what)), filled as the positive half is (the even and odd
    trims on their own curves; the thresholds on the thr_dac's output), with the code's
    interpolation checks held to the same limit.  zero: the trip point at code 0.  Returns
    ({code: trip} for -M..-1, {check code: measured - filled})."""
    (bn, codes), = neg_banks(what).items()
    missing = [c for c in codes if c not in bank]
    if missing:
        raise ParamsError(f"slicer trips: bank {bn} has no trip point at {missing[:5]}")
    if what == "trims":
        knots = {0: -zero, **{m: -bank[(-m, 0)][0] for m in TRIM_KNOTS[1:]}}
        full, dev = trim_interpolate(knots, {m: -bank[(-m, 0)][0] for m in TRIM_INTERP_CHECKS})
        return {-m: -float(full[m]) for m in range(1, 32)}, {-m: -v for m, v in dev.items()}
    knots = {0: -zero, **{c: -bank[(0, -c)][0] for c in THR_KNOTS[1:]}}
    full, dev = thr_interpolate({c: -vd[-c] for c in range(64)}, knots,
                                {c: -bank[(0, -c)][0] for c in THR_INTERP_CHECKS})
    return {-c: -float(full[c]) for c in range(1, 64)}, {-c: -v for c, v in dev.items()}


def slicer_trips(main, vd, neg=None):
    """The file's trip points from the main banks' results.

    main: {bank name: {(trim, thr): (trip, resolution)}} holding the codes of
    main_banks() (code 0, the zero of both tables, is main_trim's); vd: {thr
    code: the thr_dac's differential output (V)}.
    Returns (trim_trip -31..31, thr_trip -63..63, figures): trims 0..31 by
    trim_interpolate from TRIM_KNOTS (checks TRIM_INTERP_CHECKS) and mirrored
    (checks TRIM_CHECKS), thresholds 0..63 by
    thr_interpolate from THR_KNOTS (checks THR_INTERP_CHECKS) and mirrored
    (checks THR_MIRROR_CHECKS); raises ParamsError naming the code where a
    check fails or a code is missing (MirrorMiss where a mirror check fails).
    neg: {bank name: results} of neg_banks() measured after a MirrorMiss: that
    table's negative half is then its own (_negative_half), the mirror checks'
    misses recorded, and the codes of the mirror checks held to the filled half
    as interpolation checks are.
    """
    neg = neg or {}
    want = main_banks()
    for bn, codes in want.items():
        got = main.get(bn)
        if got is None:
            raise ParamsError(f"slicer trips: no results of bank {bn}")
        missing = [c for c in codes if c not in got]
        if missing:
            raise ParamsError(f"slicer trips: bank {bn} has no trip point at {missing[:5]}")
    # code 0, the zero of both tables, from main_trim (main_thr measured it again before)
    zero = main["main_trim"][(0, 0)]
    tb, hb = main["main_trim"], {**main["main_thr"], (0, 0): zero}
    trim_pos, trim_interp_dev = trim_interpolate({m: tb[(m, 0)][0] for m in TRIM_KNOTS},
                                                 {m: tb[(m, 0)][0] for m in TRIM_INTERP_CHECKS})
    thr_pos, interp_dev = thr_interpolate({c: vd[c] for c in range(64)},
                                          {c: hb[(0, c)][0] for c in THR_KNOTS},
                                          {c: hb[(0, c)][0] for c in THR_INTERP_CHECKS})
    halves = {}

    def table(what, pos, checks, zero, n):
        if what + "_neg" not in neg_names():
            return mirror_fill({k: float(pos[k]) for k in range(n + 1)}, checks, what)
        bank = neg[neg_names()[what + "_neg"]]
        half, ndev = _negative_half(what, bank, zero, vd)
        # the mirror checks' codes are measured: held to the measured half like any check
        mdev = {c: float(v) - half[c] for c, v in checks.items()}
        _misses(f"{what} (negative half measured)", mdev, CHECK_LIMIT_V,
                lambda c: f"{checks[c] * 1e3:.3f} mV, the measured half gives {half[c] * 1e3:.3f} mV")
        halves[what] = dict(interp=ndev)
        full = np.array([half[k] for k in range(-n, 0)] + [float(pos[k]) for k in range(n + 1)])
        _finite(what, full)
        return full, mdev

    def neg_names():
        return {("trims" if bn == "neg_trim" else "thresholds") + "_neg": bn for bn in neg}

    trim_trip, trim_dev = table("trims", trim_pos, {m: tb[(m, 0)][0] for m in TRIM_CHECKS},
                                tb[(0, 0)][0], 31)
    thr_trip, thr_dev = table("thresholds", thr_pos, {c: hb[(0, c)][0] for c in THR_MIRROR_CHECKS},
                              hb[(0, 0)][0], 63)
    figs = dict(
        resolution_max_v=float(max(r for bn in want for _, r in main[bn].values())),
        zero_code_v=float(zero[0]),
        trim_mirror_checks_v={str(c): v for c, v in trim_dev.items()},
        thr_mirror_checks_v={str(c): v for c, v in thr_dev.items()},
        thr_interp_checks_v={str(c): v for c, v in interp_dev.items()},
        trim_interp_checks_v={str(c): v for c, v in trim_interp_dev.items()},
        trim_interp_max_v=float(max(abs(v) for v in trim_interp_dev.values())),
        trim_mirror_max_v=float(max(abs(v) for v in trim_dev.values())),
        thr_mirror_max_v=float(max(abs(v) for v in thr_dev.values())),
        thr_interp_max_v=float(max(abs(v) for v in interp_dev.values())),
        negative_half_measured=sorted(halves),
        negative_half_interp_checks_v={w: {str(c): v for c, v in h["interp"].items()}
                                       for w, h in halves.items()})
    return trim_trip, thr_trip, figs


def _slicer_char():
    sys.path.insert(0, str(ROOT / "benches"))
    import slicer_char  # noqa: E402
    return slicer_char


def alternating_cycles(t, ck, qp, n, vdd, t0, per=slicerbank.PER, skip=TIMING_SKIP):
    """The figures of one alternating run (inputs +amp on even cycles, -amp on odd) from its
    waveforms: (decisions right on the judged cycles, {"rise": [(cycle, s)], "fall":
    [(cycle, s)]}, the clock edges).

    benches/slicer_char.py's definitions (alternating): the decision of cycle k is q_p read
    15 ps before the next rising clock edge at the slicer; its clock-to-q runs from the rising
    clock edge (vdd / 2 on ck) to q_p's crossing of vdd / 2 that follows within one period,
    rising on the even cycles, falling on the odd; the first `skip` cycles are not judged
    (slicer_char: 2).  Fewer than n clock edges raise ParamsError."""
    from .wave import crossings
    t, ck, qp = (np.asarray(x, float) for x in (t, ck, qp))
    er = crossings(t, ck, vdd / 2, "r")
    er = er[er > t0 - 60e-12]
    if len(er) < n:
        raise ParamsError(f"slicer timing: {len(er)} clock edges found, {n} expected")
    er = er[:n]
    d = np.interp(er + per - 15e-12, t, qp) > vdd / 2
    want = np.array([k % 2 == 0 for k in range(n)])
    qr, qf = crossings(t, qp, vdd / 2, "r"), crossings(t, qp, vdd / 2, "f")
    figs = {"rise": [], "fall": []}
    for k in range(skip, n):
        q = qr if want[k] else qf
        a = q[(q > er[k]) & (q < er[k] + per)]
        if len(a):
            figs["rise" if want[k] else "fall"].append((k, float(a[0] - er[k])))
    return bool(np.all(d[skip:] == want[skip:])), figs, er


def steady_tcq(figs, name, tol=TIMING_STEADY_S):
    """(slowest rising, slowest falling clock-to-q) of a run whose judged cycles are in their
    periodic state: two figures of each kind or more, each kind's within tol of each other
    (the runs of 5 cycles stand for the 10 and 12 that ran before; from cycle 1 on, those
    repeated to 1 fs).  Too few figures, or figures that still move, raise ParamsError."""
    out = []
    for kind in ("rise", "fall"):
        v = [x for _, x in figs[kind]]
        if len(v) < 2:
            raise ParamsError(f"slicer timing {name}: {len(v)} {kind} clock-to-q figure(s), 2 needed")
        if max(v) - min(v) > tol:
            raise ParamsError(f"slicer timing {name}: the {kind} clock-to-q moves by "
                              f"{(max(v) - min(v)) * 1e12:.3f} ps over the judged cycles (more than "
                              f"{tol * 1e12:g} ps): not in its periodic state")
        out.append(max(v))
    return tuple(out)


def _timing_run(sc, name, vcm, amp, center, n):
    """One alternating run of benches/slicer_char.py's deck through clk_buf: (decisions right,
    figures, supply current over the judged cycles)."""
    vals = [center + amp * (1 if k % 2 == 0 else -1) for k in range(n)]
    t, (ck, qp, _, ii, _, _) = sc.run_tran(vals, vcm, name, t0=TIMING_T0_S, ckbuf=True)
    ok, figs, er = alternating_cycles(t, ck, qp, n, ngspice.corner_value("vdd"), TIMING_T0_S)
    m = (t >= er[TIMING_SKIP]) & (t <= er[-1])
    iavg = float(-np.trapezoid(ii[m], t[m]) / (t[m][-1] - t[m][0]))
    return ok, figs, iavg


def run_tcq(folder, vcm, center):
    """sl_clk_q_s's run: inputs alternating +-50 mV about `center` (benches/slicer_char.py's
    deck, through clk_buf), the slower of the rising and falling clock-to-q."""
    sc = _slicer_char()
    sc.FOLDER = Path(folder)
    sc.FOLDER.mkdir(parents=True, exist_ok=True)
    ok, figs, iavg = _timing_run(sc, "tcq50", vcm, 0.05, center, TIMING_TCQ_CYCLES)
    if not ok:
        raise ParamsError("slicer timing: the alternating +-50 mV input was not resolved")
    tr, tf = steady_tcq(figs, "tcq50")
    return dict(tcq_rise_s=tr, tcq_fall_s=tf, supply_a=iavg)


def run_sens(folder, vcm, center):
    """sl_sens_v by benches/slicer_char.py's rule (min_input_resolved): the smallest of
    SENSE_AMPLITUDES, largest first, stopping at the first not resolved, that the slicer
    resolves about `center`: every judged decision right and the slowest clock-to-q inside
    the 80 ps high phase."""
    sc = _slicer_char()
    sc.FOLDER = Path(folder)
    sc.FOLDER.mkdir(parents=True, exist_ok=True)
    vmin = worst = None
    for amp in sc.SENSE_AMPLITUDES:
        name = f"sens_{amp * 1e4:.0f}"
        ok, figs, _ = _timing_run(sc, name, vcm, amp, center, TIMING_SENS_CYCLES)
        late = np.inf
        if ok and min(len(figs["rise"]), len(figs["fall"])) >= 2:
            late = max(steady_tcq(figs, name))
        # a wrong decision, one not latched within its period, or one after the high phase
        print(f"# +-{amp * 1e3:.1f} mV about the trip point: correct={ok} tcq_max={late * 1e12:.1f} ps",
              flush=True)
        if not (ok and late < slicerbank.PER / 2):
            break
        vmin, worst = amp, late
    if vmin is None:
        raise ParamsError(f"slicer timing: +-{sc.SENSE_AMPLITUDES[0] * 1e3:.0f} mV not resolved "
                          "within the high phase")
    if vmin == sc.SENSE_AMPLITUDES[-1]:
        print(f"# the smallest amplitude tried ({vmin * 1e3:.1f} mV) was resolved: the figure is an upper bound",
              flush=True)
    return dict(sens_v=vmin, tcq_at_sens_s=worst, sens_upper_bound=bool(vmin == sc.SENSE_AMPLITUDES[-1]))


def run_dfe(folder, corner):
    """The DFE tap's block run at the corner (scripts/unmurk/dfetap.py block_record)."""
    from . import dfetap
    return dfetap.block_record(corner, Path(folder))


def write(folder, corner=None, cells_text=None, provenance=None, workers=2, log=print, dfe=None):
    """Run every block run at the corner in `folder`; write model_params.txt there.

    Returns the path of the file; the summary (runs, CPU seconds, figures) is
    written beside it as model_params_summary.json and returned by summary().
    corner: sets UNMURK_CORNER (outside signoff) when given.  workers: ngspice
    processes at once (at most 2 on the project's machine).  dfe: None (the
    default) writes no DFE record; True runs the tap's block run
    (scripts/unmurk/dfetap.py, one more job) and writes its record; a dict is
    a record given (check_dfe_record), written as it is.
    """
    if dfe is not None and dfe is not True:
        check_dfe_record(dfe, "the DFE record given")
    if corner is not None and not os.environ.get("SIGNOFF_CORNER"):
        os.environ["UNMURK_CORNER"] = corner
    corner = ngspice.corner_name()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out_file = folder / "model_params.txt"
    if out_file.exists():
        out_file.unlink()              # never leave an older file that looks like this run's
    runs = []

    def note(name, cpu_sp, cpu_py, wall):
        runs.append(dict(run=name, ngspice_cpu_s=round(cpu_sp, 2), python_cpu_s=round(cpu_py, 2),
                         wall_s=round(wall, 2)))
        log(f"# run {name}: ngspice {cpu_sp:.1f} CPU s, python {cpu_py:.1f} CPU s, {wall:.1f} s")

    t_start = time.time()
    # the prelude: the CTLE's operating point (its output common mode sets the slicers'
    # input common mode) and the thr_dac's at every code
    name, (op, nodeset), a, b, w = _timed("ctle_op", ctle_operating_point, folder / "ctle_op",
                                          _cells(cells_text, ctle.CELLS))
    note(name, a, b, w)
    vcm = float(op["out_cm"])
    name, (dac, dac_i), a, b, w = _timed("thr_dac_op", slicerbank.dac_levels, THR_CODES,
                                         _cells(cells_text, ["thr_dac"]), folder / "thr_dac", vcm)
    note(name, a, b, w)

    vd = {c: dac[c][0] - dac[c][1] for c in THR_CODES}
    pilot = pilot_codes()
    thr_step = (vd[63] - vd[-63]) / 126
    jobs = [("thr_settle", thrsettle.run, folder / "thr_settle", vcm, dac,
             _cells(cells_text, thrsettle.CELLS), thr_step),
            ("ctle_ac", run_ctle_ac, folder / "ctle_ac", cells_text, nodeset),
            ("ctle_noise", run_ctle_noise, folder / "ctle_noise", cells_text, nodeset),
            ("channels", run_channels, folder / "channels"),
            ("ctle_dc", run_compression, folder / "ctle_dc", cells_text, float(op["pad_cm"]),
             float(op["mid_cm"])),
            ("zout", ctleout.check, _cells(cells_text, ctleout.CELLS), ngspice.corner_value("vdd"),
             folder / "zout", vcm)]
    if dfe is True:
        jobs.insert(0, ("dfe", run_dfe, folder / "dfe", corner))
    results, main, misses, wins = {}, {}, {}, {}
    banks = main_banks()
    # The runs' order (see the module notes, Schedule): the chain pilot -> main_trim -> the
    # timing runs is the longest, so each of its runs starts as soon as the one before it
    # ends, ahead of every other waiting run; the rest fill the other process.
    queue, seq = [], [0]

    def put(prio, name, fn, *args):
        seq[0] += 1
        heapq.heappush(queue, (prio, seq[0], name, fn, args))

    put(0, "pilot", run_bank, folder / "pilot", cells_text, pilot, vcm, dac, "pilot", PILOT_WINDOW_V,
        PILOT_N_SAR, None, PILOT_N_WARM)
    for j in jobs:
        put(2, j[0], j[1], *j[2:])

    def timing_runs(trip0):
        put(0, "slicer_tcq", run_tcq, folder / "slicer_timing" / "tcq", vcm, trip0)
        put(0, "slicer_sens", run_sens, folder / "slicer_timing" / "sens", vcm, trip0)

    with ProcessPoolExecutor(max_workers=workers) as pool:
        running = {}
        while queue or running:
            while queue and len(running) < workers:
                _, _, name, fn, args = heapq.heappop(queue)
                running[pool.submit(_timed, name, fn, *args)] = name
            done, _ = wait(list(running), return_when=FIRST_COMPLETED)
            for fu in done:
                del running[fu]
                name, r, a, b, w = fu.result()
                note(name, a, b, w)
                if name == "pilot":
                    pilot_trip = dict(zip(pilot, r))
                    trim_pred = predict_trims({m: pilot_trip[(m, 0)][0] for m in PILOT_TRIMS})
                    thr_pred = predict_thr({c: pilot_trip[(0, c)][0] for c in PILOT_THR}, vd)
                    for bn, prio in (("main_trim", 0), ("main_thr", 1)):
                        wins[bn] = windows_for(banks[bn], trim_pred, thr_pred, MAIN_HALF_V[bn])
                        put(prio, bn, run_bank, folder / bn, cells_text, banks[bn], vcm, dac, bn, wins[bn],
                            MAIN_N_SAR[bn], "none", MAIN_N_WARM)
                elif name in banks:
                    out = [banks[name][i] for i, x in enumerate(r) if x is None]
                    if out:
                        misses[name] = [list(c) for c in out]
                        log(f"# {name}: trip point(s) outside the window at {out}: the bank again, "
                            "+-0.2 V window")
                        put(0 if name == "main_trim" else 1, f"{name}_wide", run_bank, folder / f"{name}_wide",
                            cells_text, banks[name], vcm, dac, f"{name}_wide")
                    else:
                        main[name] = dict(zip(banks[name], r))
                        if name == "main_trim":
                            timing_runs(main[name][(0, 0)][0])
                elif name.endswith("_wide"):
                    bn = name[:-len("_wide")]
                    main[bn] = dict(zip(banks[bn], r))
                    if bn == "main_trim":
                        timing_runs(main[bn][(0, 0)][0])
                else:
                    results[name] = r

    # A table that is not mirror-symmetric to its checks' limit has its negative half measured
    # (one more bank, wide window, run only then), never mirrored.
    neg = {}
    for _ in range(2):
        try:
            trim_trip, thr_trip, trip_figs = slicer_trips(main, vd, neg)
            break
        except MirrorMiss as e:
            if any(bn in neg for bn in neg_banks(e.what)):
                raise
            (bn, codes), = neg_banks(e.what).items()
            log(f"# {e}: the {e.what}' negative half measured (bank {bn})")
            name, r, a, b, w = _timed(bn, run_bank, folder / bn, cells_text, codes, vcm, dac, bn)
            note(name, a, b, w)
            neg[bn] = dict(zip(codes, r))
    else:
        trim_trip, thr_trip, trip_figs = slicer_trips(main, vd, neg)
    # how far each main bank's trip points fell from their windows' middles (the predictions'
    # misses), as a fraction of the half window
    window_use = {bn: float(max(abs(main[bn][c][0] - 0.5 * (lo + hi)) / (0.5 * (hi - lo))
                                for c, (lo, hi) in zip(banks[bn], wins[bn])))
                  for bn in banks if bn not in misses}
    timing = {**results.pop("slicer_tcq"), **results.pop("slicer_sens")}
    all_main = {c: t for bank in main.values() for c, t in bank.items()}
    pilot_vs_main = {f"{c[0]},{c[1]}": all_main[c][0] - pilot_trip[c][0] for c in pilot}

    # channels
    p = {"unmurk_model_params": 1,
         "provenance": provenance or f"scripts/unmurk/modelparams.py:{corner}",
         "ui_s": UI_S, "dt_s": DT_S, "tx_swing_v": TX_SWING_V, "tx_edge_s": TX_EDGE_S}
    figs = {}
    for key, name in CHANNELS:
        f, s21 = results["channels"][key]
        d, h = channel_taps(f, s21)
        p[f"{key}_delay_s"], p[f"{key}_taps"] = d, h
        i625 = int(round(channel.F_LOSS / DF))
        figs[key] = dict(n=int(h.size), delay_s=d, sum=float(h.sum()), s21_dc_half=float(s21[0].real / 2),
                         loss_db=float(-20 * np.log10(abs(s21[i625]))),
                         taps_loss_db=float(-20 * np.log10(2 * abs(response_at(h, channel.F_LOSS)))))
    # CTLE
    op_ac, curves, mids = results["ctle_ac"]
    f = channel.frequency_grid(FMAX, DF)
    cd, L, g = ctle_taps(f, curves)
    p["ctle_delay_s"], p["ctle_taps"] = cd, L
    p["ctle_h"] = [(b_, pw, g[(b_, pw)]) for b_, pw in ALL_CODES]
    dc_err = max(abs(g[c].sum() / curves[c][1][0].real - 1) for c in ALL_CODES)
    fit_db = {}
    for fx in CTLE_CHECK_HZ:
        fit_db[f"{fx:g}"] = float(max(abs(20 * np.log10(abs(response_at(g[c], fx)) /
                                                       np.interp(fx, curves[c][0], np.abs(curves[c][1]))))
                                      for c in ALL_CODES))
    (vpad, vout, vpcm), st_dc = results["ctle_dc"]
    cin, cout, slope = compression(vpad, vout)
    p["ctle_comp_in_v"], p["ctle_comp_out_v"] = cin, cout
    # the large signal: each stage's tables from the DC sweep, its network fitted to the ac
    s0, _ = _cpu()
    rsc, csc = ngspice.corner_value("rscale"), ngspice.corner_value("cscale")
    fa = curves[ALL_CODES[0]][0]
    gains = ({c: mids[c] for c in ALL_CODES}, {c: curves[c][1] / mids[c] for c in ALL_CODES})
    stages, nl_fig = [], {}
    for s_ in (1, 2):
        spans, tabs = nl_stage_tables(st_dc[s_], rsc)
        stg, err = nl_fit_stage(fa, gains[s_ - 1], spans, tabs, rsc, csc)
        stages.append(stg)
        nl_fig[f"stage{s_}"] = dict(spans_v=[float(x) for x in spans], net=[float(x) for x in stg["net"]],
                                     gpw_s=[float(x) for x in stg["gpw"]],
                                     fit_err_db_max={k: round(v, 3) for k, v in err.items()})
    p.update(nl_records(stages))
    # the stages' DC transfer in cascade (capacitors open, no shelf) against the measured one
    inside = np.abs(vpad) <= NL_DC_CHECK_V
    dc_model = nl_static(nl_static(vpad[inside], stages[0], gx=False), stages[1], gx=False)
    nl_fig["dc_transfer_err_max_v"] = float(np.max(np.abs(dc_model - vout[inside])))
    nl_fig["dc_check_span_v"] = NL_DC_CHECK_V
    nl_fig["python_cpu_s"] = round(_cpu()[0] - s0, 2)
    if nl_fig["dc_transfer_err_max_v"] > NL_DC_LIMIT_V:
        raise ParamsError(f"large signal: the stages' DC transfer misses the CTLE's by "
                          f"{nl_fig['dc_transfer_err_max_v'] * 1e3:.1f} mV within +-{NL_DC_CHECK_V} V "
                          f"at the pads (limit {NL_DC_LIMIT_V * 1e3:g} mV)")
    noise = results["ctle_noise"]
    p["ctle_noise_v"] = np.array([noise_rms(*noise[c]) for c in ALL_CODES])
    n100 = {c: noise_rms(noise[c][0][noise[c][0] <= 1.0001e11], noise[c][1][noise[c][0] <= 1.0001e11])
            for c in ((0, 0), (15, 7))}
    p["sl_trim_trip_v"] = trim_trip
    p["sl_thr_trip_v"] = thr_trip
    p["sl_sens_v"] = timing["sens_v"]
    p["sl_clk_q_s"] = max(timing["tcq_rise_s"], timing["tcq_fall_s"])
    vd = {c: dac[c][0] - dac[c][1] for c in THR_CODES}
    p["thr_step_v"] = (vd[63] - vd[-63]) / 126
    settle = results["thr_settle"]
    p["thr_tau_s"] = settle["tau_s"]
    steps = [vd[c + 1] - vd[c] for c in THR_CODES[:-1]]
    p["sl_offset_v"] = np.zeros(4)
    p["clk_rj_s"] = CLK_RJ_S
    p["noise_seed"] = NOISE_SEED
    dfe_fig = None
    if dfe is not None:
        rec = results["dfe"] if dfe is True else dfe
        dfe_taps, dfe_settle = check_dfe_record(rec, "the DFE record" + (" of dfetap.block_record" if dfe is True else ""))
        p["dfe_tap_v"], p["dfe_settle_s"] = dfe_taps, dfe_settle
        dfe_fig = dict(source="dfetap.block_record" if dfe is True else "given",
                       tap_v=[float(x) for x in dfe_taps], settle_s=dfe_settle,
                       slack_s=float(rec["dfe_slack_s"]) if "dfe_slack_s" in rec else None)
    p["end"] = None
    write_file(out_file, p)
    read_file(out_file)              # the file reads back whole

    total_sp = sum(r["ngspice_cpu_s"] for r in runs)
    total_py = sum(r["python_cpu_s"] for r in runs)
    summary = dict(
        corner=corner, file=str(out_file), provenance=p["provenance"], runs=runs,
        ngspice_cpu_s=round(total_sp, 1), python_cpu_s=round(total_py, 1),
        wall_s=round(time.time() - t_start, 1),
        channels=figs,
        ctle=dict(out_cm_v=vcm, pad_cm_v=float(op["pad_cm"]), out_cm_ac_v=float(op_ac["out_cm"]),
                  delay_s=cd, taps=L, dc_sum_err_max=float(dc_err), taps_vs_ac_db_max=fit_db,
                  comp_points=int(cin.size), comp_slope=slope, comp_slope_db=float(20 * np.log10(slope)),
                  comp_out_at_max_v=float(cout[-1]), comp_in_at_max_v=float(cin[-1]),
                  comp_pad_cm_span_v=float(np.ptp(vpcm)), comp_pad_max_v=float(vpad[-1]),
                  noise_min_v=float(p["ctle_noise_v"].min()), noise_max_v=float(p["ctle_noise_v"].max()),
                  noise_b0pw0_v=float(p["ctle_noise_v"][0]), noise_b15pw7_v=float(p["ctle_noise_v"][-1]),
                  noise_to_100ghz_b0pw0_v=n100[(0, 0)], noise_to_100ghz_b15pw7_v=n100[(15, 7)],
                  noise_band_hz=list(NOISE_BAND), large_signal=nl_fig),
        slicer=dict(vcm_v=vcm, resolution_max_v=trip_figs["resolution_max_v"],
                    zout_misfit=float(results["zout"][0]),
                    trim_m31_v=float(trim_trip[0]), trim_p31_v=float(trim_trip[-1]),
                    trim_0_v=float(trim_trip[31]),
                    thr_m63_v=float(thr_trip[0]), thr_p63_v=float(thr_trip[-1]),
                    zero_code_v=trip_figs["zero_code_v"],
                    trim_method=f"trims measured at {TRIM_KNOTS}; the other codes 0..31 by a monotone "
                                "piecewise-cubic (pchip) in the code, the even codes through the even "
                                "knots and the odd through the odd; -m from the symmetry, 2 trip(0) - "
                                f"trip(m); interpolation checks {TRIM_INTERP_CHECKS}, mirror checks "
                                f"{TRIM_CHECKS} (limit {CHECK_LIMIT_V * 1e3:g} mV)",
                    thr_method="thresholds measured at the knots through the slicer's own thr_dac; "
                               "codes 0..63 by a monotone piecewise-cubic (pchip) of trip point against "
                               "the thr_dac's differential output from its .op; -c from the symmetry; "
                               f"interpolation checks {THR_INTERP_CHECKS}, mirror checks {THR_MIRROR_CHECKS} "
                               f"(limit {CHECK_LIMIT_V * 1e3:g} mV)",
                    trim_measured=TRIM_MEASURED, trim_checks=TRIM_CHECKS, thr_knots=THR_KNOTS,
                    trim_interp_checks=TRIM_INTERP_CHECKS,
                    trim_interp_checks_v=trip_figs["trim_interp_checks_v"],
                    trim_interp_max_v=trip_figs["trim_interp_max_v"],
                    thr_interp_checks=THR_INTERP_CHECKS, thr_mirror_checks=THR_MIRROR_CHECKS,
                    check_limit_v=CHECK_LIMIT_V,
                    trim_mirror_checks_v=trip_figs["trim_mirror_checks_v"],
                    thr_mirror_checks_v=trip_figs["thr_mirror_checks_v"],
                    thr_interp_checks_v=trip_figs["thr_interp_checks_v"],
                    trim_mirror_max_v=trip_figs["trim_mirror_max_v"],
                    thr_mirror_max_v=trip_figs["thr_mirror_max_v"],
                    thr_interp_max_v=trip_figs["thr_interp_max_v"],
                    negative_half_measured=trip_figs["negative_half_measured"],
                    negative_half_interp_checks_v=trip_figs["negative_half_interp_checks_v"],
                    trim_steps_back=int(np.sum(np.diff(trim_trip) <= 0)),
                    thr_steps_back=int(np.sum(np.diff(thr_trip) <= 0)),
                    banks={bn: [list(c) for c in codes] for bn, codes in banks.items()},
                    main_cycles={bn: MAIN_N_WARM + n for bn, n in MAIN_N_SAR.items()},
                    main_half_window_v=dict(MAIN_HALF_V),
                    pilot_cycles=PILOT_N_WARM + PILOT_N_SAR,
                    pilot_codes=[list(c) for c in pilot], pilot_trip_v=[pilot_trip[c][0] for c in pilot],
                    pilot_vs_main_v=pilot_vs_main,
                    pilot_vs_main_max_v=float(max(abs(v) for v in pilot_vs_main.values())),
                    window_use_max=window_use,
                    window_misses=misses,
                    tmax_s=slicerbank.tmax_for_corner(), bank_options=slicerbank.OPTIONS,
                    bank_step_schedule_s=dict(fine=slicerbank.STEP_FINE, integration=slicerbank.STEP_INT,
                                              regen_per_tau=slicerbank.STEP_REGEN, coarse=slicerbank.STEP_COARSE),
                    hysteresis="not measured by write(); see scripts/unmurk/modelparams.py, Hysteresis",
                    sens_v=timing["sens_v"], sens_upper_bound=timing["sens_upper_bound"],
                    tcq_rise_s=timing["tcq_rise_s"], tcq_fall_s=timing["tcq_fall_s"],
                    tcq_at_sens_s=timing["tcq_at_sens_s"], clk_q_s=p["sl_clk_q_s"],
                    timing_t0_s=TIMING_T0_S, timing_cycles=[TIMING_TCQ_CYCLES, TIMING_SENS_CYCLES],
                    thr_step_v=p["thr_step_v"], thr_step_max_v=float(max(steps)),
                    thr_step_min_v=float(min(steps)), thr_dac_current_a=float(dac_i)),
        thr_settle=dict(settle, codes=list(thrsettle.CODES), segs_s=list(thrsettle.SEGS), tmax_s=thrsettle.TMAX,
                        quarter_codes=thrsettle.QUARTER, strongarm_clock="held low (reset phase)"),
        assumptions=dict(clk_rj_s=CLK_RJ_S, sl_offset_v=[0.0] * 4, noise_seed=NOISE_SEED),
    )
    if dfe_fig is not None:
        summary["dfe"] = dfe_fig
    (folder / "model_params_summary.json").write_text(json.dumps(summary, indent=1, default=float) + "\n")
    return out_file


def summary(folder):
    """The summary that write() left in `folder`."""
    return json.loads((Path(folder) / "model_params_summary.json").read_text())
