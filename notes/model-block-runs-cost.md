# The model's block runs: 48 CPU minutes a corner

**What was seen.** The first block runs that write the model's parameter file
measured the slicer's trip point at each of the 63 trim codes and each of the
127 threshold codes, one StrongARM a code in four bank transients, each found
by an 11-step successive-approximation search over a +-0.2 V window (12 clock
cycles); with the directed up/down runs for hysteresis they cost 2,680 CPU s a
corner, and write() as a whole 2877 / 3000 / 2844 CPU s at tt / ss / ff (runs
by hand, two ngspice processes at once).  Both sign-off benches that train the
logic (model and lane) run it at each of three corners: about 290 CPU minutes
of CI, against 120 minutes on a 2-core machine.

**Cause.** The device evaluation of 190 slicers with their own thr_dac and
clk_buf at a 1 ps step (about 1.2 CPU s an instance and a clock cycle); the
step can't grow (at 2 ps the trip point at threshold 63 reads 3.7 mV high).

**Fix.** Measure less, and check what is not measured in every run.  The
netlists of the strongarm (t5 swaps the trim's side) and the thr_dac (sg swaps
its outputs) are mirror-symmetric, and the full runs gave trip(-code) =
-trip(code) within one bracket (0.195 mV) at every code and corner: the
positive codes are measured, the negative ones taken from the symmetry, and
three negative codes of each table are measured as checks (0.5 mV limit).
The error slicer's trip point depends on the threshold code only through the
thr_dac's static outputs, which a .op gives at every code: the trip point is
measured at nine codes and interpolated (monotone piecewise cubic) on the
DAC's measured differential output, with two more codes as checks (the full
runs give it within 0.24 mV).  A pilot bank of nine coarse searches centres
each instance's window at +-6.25 mV, so the main banks need 7 cycles for the
same bracket.  The hysteresis runs left write() (they found at most one
bracket, 0.195 mV, at every corner).  write() now costs 639 / 640 / 650 CPU s
at tt / ss / ff; the trip points moved by at most 1.2 / 0.3 / 2.2 mV, within
the 1 ps step's own error (trim +31 at ff reads 124.71 mV at 1 ps and 122.95 mV
at 0.5 ps; at tt it reads 99.90 to 101.07 mV with the bank and the window).

## The slicer banks' step, method and start (by hand at tt, ss and ff)

**What was seen.** The slicer banks were the largest part of the block runs
(pilot 123, main_thr 262, main_trim 277 CPU s at tt) and of the threshold
bench (347 CPU s at tt), at about 1.2 to 1.4 CPU s an instance and a clock
cycle at 1 ps, nearly all device evaluation.

**What was tried** (build/bank_cost; a bank of 7: trims 0, +-31, +16,
thresholds +-63, +32; windows +-6.25 mV, 10 halvings, 0.012 mV bracket;
reference trapezoidal at 0.5 ps):
- Trapezoidal at 1 ps, as the banks run, is within 0.62 / 0.32 / 0.60 mV of
  0.5 ps at tt / ss / ff (trims; thresholds 0.02 / 0.05 / 0.38 mV), not the
  0.4 mV that the slicer bank's notes gave.  0.25 ps at ff moved trims +-31 by
  0.24 mV from 0.5 ps: the reference itself is good to about 0.25 mV.  At 2 ps
  trapezoidal the trims move by 0.60 / 1.65 / 5.42 mV.
- Gear (maxord 2) is worse than trapezoidal at each step: 0.78 / 0.20 /
  2.63 mV at 1 ps, 4.79 / 0.64 mV (tt / ss) at 2 ps.  Not kept.
- trtol=1 (against 7) at 2 ps: 1112 time points against 1109, the same trip
  points: the step is TMAX-bound, the truncation-error control never acts.
  The PULSE corners add 8 % time points at 1 ps.  Nothing to gain there.
- No warm-up cycle: with the first test put 0.1 mV from the trip point, the
  first decision was wrong at ff (trims +-31) and ss (thresholds), 0.106 mV
  off.  Not kept.  One warm-up with the first edge at 60 ps instead of 150 ps:
  the same trip points as before within 0.012 mV at ff (both starts still
  get trim +31's first test wrong at 0.1 mV: its trip point moves over the
  first cycles).  Kept: 90 ps less a run, 7 % of a main bank.
- The thr_dac's `.ic`s (all 60 nets against 5) cost under 1 CPU s of a
  127-slicer deck's set-up; the rest of the set-up is 1 s.  Nothing to gain.
- The threshold bench's own deck at 2 ps: within 0.16 mV of 0.5 ps at tt,
  but 0.97 mV off at ff (+32; +-63 0.65 mV), beyond its +-0.45 mV brackets.
  Its step was left at 2 ps (1 ps would double its cost); the error is
  written in its header.  The bench by hand after this: tt range_mv 113.968,
  step_mv 1.828, resolution_mv 0.900 (as before), 406.6 CPU s (347.4 before,
  the same decks: the machine's spread); ff 114.949 / 1.868 / 0.900, 408.7 s
  (the 0.5 ps deck puts +63 at 115.69 mV).

**Fix.** Only the start: the bank's first clock edge at 60 ps.  The block
runs by hand at tt: 5 to 7 % fewer time points (main banks 1272 against
1362, pilot 1620 against 1710), the same file to the last digit; CPU s
pilot 112.6 / main_thr 271.9 / main_trim 289.5 / slicer_timing 83.9 against
120.4 / 272.3 / 278.1 / 85.0 in the run before, within the spread between
runs on the shared machine.  No method or step keeps the trip points as
close to the fine step as 1 ps trapezoidal does, so the banks cost about
what they did; halving them needs fewer instances or cycles a code, not a
cheaper cycle.
