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

## Fewer codes and cycles in the slicer banks (commits 560c877 -> fdf1fa2)

**What was seen.** Every sign-off run runs the block runs nine times (the lane
and model benches at tt, ss and ff, and the planted trim fault's model benches
at three corners). On commit 560c877 they cost 586.4 CPU s at tt and 667.2 at
ff (write(), ngspice and Python CPU of its runs, inside
`signoff sim signoff/unmurk.toml model --corner tt|ff`, two ngspice processes
at once on the shared machine), three quarters of it in the three slicer
banks: 49 main-bank instances of 7 cycles and a pilot of 9 of 9 cycles, every
trim 0..+31 measured.

**Cause.** The trims were measured at every positive code, though they lie on
two smooth curves (even and odd codes: bits 1-4 steer capacitance with the
sides' sum unchanged, bit 0 adds one fin); the thresholds at nine knots,
though five fill the others within 0.17 mV; and each main window was
+-6.25 mV, room left for the bank around an instance, which moved trip points
through the one 50 ohm clock resistor that all the bank's clk_bufs shared.

**Fix.** Each instance's clk_buf behind its own 50 ohm (trip points no longer
depend on the bank); trims measured at ten knots (0, 1, 8, 9, 16, 17, 24, 25,
30, 31), the other codes by pchip in the code through the knots of the same
parity, checked at 4, 13, 20, 27; thresholds at five knots (0, 16, 32, 48, 63),
checked at 8, 24, 56; the mirror checks as before (-31, -16, -1 and -63, -32,
-1; all checks 0.5 mV); a pilot of trims 16, 31 and thresholds 32, 63 in 9
halvings (0.78 mV); main windows +-3.125 mV in 5 halvings (trims) and
+-1.5625 mV in 4 (thresholds), the same 0.195 mV bracket; no warm-up cycle;
the slicer timing runs from a first clock edge at 160 ps, the sensitivity
runs 10 cycles. The block runs inside the model bench at tt and ff on
fdf1fa2 (the table) against those on 560c877; the trim bank's clock and
warm-up by hand on fdf1fa2's decks (schematic, tt and ff).

| run | cut | CPU s tt: before -> after | CPU s ff: before -> after | what it cost in accuracy |
|---|---|---|---|---|
| pilot | 9 codes, 8 halvings + warm-up -> 4 codes, 9 halvings | 72.2 -> 34.7 | 85.7 -> 29.1 | not in the file; its predictions miss the trip points of 560c877 by at most 0.94 (tt) / 1.61 mV (ff); largest distance from a window's middle 0.879 / 1.855 mV (trims, of 3.125) and 0.293 / 0.488 mV (thresholds, of 1.5625); no window missed |
| main_trim | 25 instances x 7 cycles (trims 0..31 and three mirror checks) -> 17 x 5 (ten knots, four interpolation checks, three mirror checks) | 191.3 -> 82.9 | 218.4 -> 100.5 | the fill on 560c877's trims misses the codes it would not measure by at most 0.157 (tt) / 0.220 mV (ff); its checks on fdf1fa2 read 0.195 / 0.050 mV at most; mirror checks 0.195 / 0.195 mV (as before) |
| main_thr | 24 x 7 (nine knots, two interpolation and three mirror checks, ten trims) -> 11 x 4 (five knots, three interpolation and three mirror checks) | 182.4 -> 43.1 | 213.2 -> 53.2 | five knots on 560c877's trip points miss its other measured codes by at most 0.097 (tt) / 0.171 mV (ff); checks on fdf1fa2 0.122 / 0.171 mV; mirror checks 0.195 / 0.391 mV (0.391 / 0.391 before) |
| banks' warm-up | one cycle -> none (in the three rows above) | | | the trim bank of fdf1fa2 at ff with one warm-up cycle: every trip point the same to the last digit |
| banks' clock | one 50 ohm for all clk_bufs -> one each (in the rows above; no cost of its own) | | | the trim bank of fdf1fa2 with one shared resistor read the trims 0 to 0.59 mV higher at tt (0.39 to 0.59 mV at +20..+31) and -0.59 to +0.59 mV off at ff; with the shared resistor, 17 instances against 560c877's 25 moved the trims by at most 0.195 mV at tt and up to 1.17 mV at ff (trim 24, lower) |
| slicer_timing | first clock edge 400 -> 160 ps, sensitivity runs 12 -> 10 cycles | 51.0 -> 30.3 | 39.3 -> 40.2 | time points 12,680 -> 10,067 (tt) / 10,064 (ff); sl_clk_q_s 36.0549 -> 36.0492 ps (tt), 29.0442 -> 29.0442 ps (ff); sl_sens_v 0.5 mV (the smallest tried) both times |
| write() | all the runs | 586.4 -> 290.6 | 667.2 -> 317.4 | the banks' instances x Newton iterations 245,853 -> 97,743 (tt); the rest of the runs (CTLE, channels, thr_dac) unchanged in their decks: 89.5 -> 99.6 CPU s (tt), 110.6 -> 94.3 (ff), the shared machine's spread |

**The file's figures** (model_params.txt of the same runs, schematic): trims
at every code within 0.619 mV of 560c877's at tt (code 19) and 1.565 mV at ff
(codes +-29); thresholds within 0.593 mV (tt, code -35) and 0.628 mV (ff,
+-38); every other record the same but sl_clk_q_s (above). The fills account
for at most 0.22 mV of it (above); at tt the tables also move by 0.195 mV on
average because trip(0) read -0.098 mV instead of +0.098 mV (both half a
bracket from 0: the negative codes carry twice that through the mirror); the
rest is the banks' clock drive, the own resistor and the bank's size (row
"banks' clock").

**The model bench** (benches/model.py, from the model trained on each run's
own file; adapt gaps 8 / 12 / 16 dB in UI, limit 0.05; the 16 dB channel's
adapted code and its 1e-12 width and height):

| run | adapt gaps | adapted boost 8 / 12 / 16 dB | 1e-12 width, height | block runs and build, CPU s |
|---|---|---|---|---|
| tt, 560c877 | 0.0126 / 0.0138 / 0.0000 | 6 / 11 / 15 | 0.8023 UI, 295.46 mV | 673.4 |
| tt, 1e67113 (own clocks, knots, +-6.25 mV windows) | 0.0126 / 0.0138 / 0.0200 | 6 / 11 / 14 | 0.7818 UI, 290.88 mV | |
| tt, fdf1fa2 | 0.0126 / 0.0039 / 0.0200 | 6 / 12 / 14 | 0.7818 UI, 290.88 mV | 385.6 |
| ff, 560c877 | 0.0118 / 0.0230 / 0.0176 | 9 / 12 / 14 | 0.7511 UI, 287.45 mV | 763.2 |
| ff, fdf1fa2 | 0.0000 / 0.0361 / 0.0000 | 10 / 11 / 15 | 0.7687 UI, 297.35 mV | 399.6 |

Every row of the bench met at both corners before and after. The adaptation
lands one boost code either side with trip points a fraction of a millivolt
apart: 1e67113 and fdf1fa2 at tt have trims within 0.195 mV and thresholds
within 0.049 mV of each other, and the 12 dB gap moved from 0.0138 to 0.0039
UI between them; the sweeps' best codes did not move. The 1e-12 figures are
the adapted code's, so they follow it (16 dB at boost 14: 0.7818 UI, at 15:
0.8023 at tt).

**Not done.** The CTLE's noise runs at fewer codes (the file states no
tolerance for ctle_noise_v to check a fill against), a shorter ac sweep, and
5 or 4 halvings with still smaller windows. Not run: the model bench at ss,
nor anything at ss on 560c877. write() alone at ss on fdf1fa2
(benches/model_params.py by hand, schematic): 281.7 CPU s (pilot 34.1,
main_thr 38.5, main_trim 78.7, slicer_timing 35.9); interpolation checks at
most 0.171 mV (trims) and 0.122 mV (thresholds), mirror checks 0.195 mV, no
window missed, largest distance from a window's middle 0.879 mV (trim +1) and
0.293 mV (threshold 63).

## The block runs save only what their loops read (commits 2cd6240, 16b89cf)

**What was seen.** The threshold bench's banks lost about 50 CPU s a clock
cycle to their .control loop (127 slicers, every node saved: each `let` and
`alter` looked through the whole plot; benches/threshold.py's header, its
choices). write()'s
slicer banks ran the same loop with every node saved, and its CTLE ac run kept
every node of each of its 128 codes' plots.

**Cause.** ngspice keeps every node of a plot unless a `save` says otherwise.
The trim bank's plot holds 8,630 vectors (about 500 an instance); the CTLE ac
deck's 128 plots peaked at 2.96 GB (by hand at tt).

**Fix.** The slicer banks (pilot, main_trim, main_thr and any `_wide` retry)
save only each instance's q_p, the vector that the loop reads (the trip points
come from the echoed records); the CTLE ac sweeps save, after their operating
point, only the pads, the outputs and the first stage's outputs that the gains
are taken from (ctle.AC_SAVE; benches/ctle_ac.py and lanepick's sweeps run the
same deck; benches/ctle_ac.py by hand at tt on e4f0dff and on 16b89cf at once,
one a core: every figure it prints the same, 9.3 -> 7.2 CPU s). Looked at and left: the thr_dac settling run (one transient, one
`wrdata`, no loop), the noise deck (its plots hold only spectra: 25 MB peak by
hand), the thr_dac operating points (127 .op of one thr_dac, 21 MB peak), the
DC transfer (one sweep), the slicer timing runs (slicer_char's single
transients). The threshold bench's second cut, the last decision read 105 ps
after its edge, was not carried over (it needs its own check of the last
decisions at every corner).

write() by hand at tt (benches/model_params.py, schematic, two ngspice
processes at once on two cores of the shared machine): twice on e4f0dff
(before), once on 2cd6240 (the banks' save alone), once on 16b89cf (both
cuts). ngspice CPU s of each run:

| run | cut | e4f0dff (two runs) | 2cd6240 | 16b89cf | outside the analysis, wall s (rusage: elapsed less analysis), before -> after | by hand, the same deck before and after at once, one a core, then the cores swapped |
|---|---|---|---|---|---|---|
| pilot | q_p alone saved (4 instances) | 40.0 / 34.7 | 31.8 | 39.8 | 0.32 / 0.61 -> 0.11 / 0.08 | not run |
| main_thr | q_p alone saved (11) | 53.6 / 39.6 | 39.2 | 48.0 | 1.20 / 1.74 -> 0.25 / 0.09 | 54.7 / 52.7 -> 46.9 / 54.2 CPU s |
| main_trim | q_p alone saved (17) | 97.4 / 81.2 | 76.5 | 81.2 | 5.86 / 3.82 -> 0.18 / 0.33 | 99.3 / 88.0 -> 94.3 / 80.5 CPU s |
| ctle_ac | six nodes saved after the operating point | 43.5 / 40.5 | 33.3 (deck unchanged) | 27.9 | no rusage in the deck | 38.4 / 36.9 -> 24.0 / 17.1 CPU s; peak 2.96 GB -> 37 MB |
| the other runs | none | 97.8 / 95.9 | 91.5 | 94.3 | | |
| write() | ngspice CPU s | 332.2 / 291.9 | 272.3 | 291.1 | | |

The two runs on e4f0dff, with the same decks, differ by 40 CPU s (main_thr by
14 s, thr_settle by 5 s): the shared machine's spread is larger than the
banks' cut, which the paired runs put at about 5 to 7 CPU s for main_trim and
within the spread for main_thr and the pilot (their loops are short). The CTLE
ac cut, 14 to 20 CPU s in the paired runs, shows in write() too (27.9 against
33.3 to 43.5). By the paired runs at tt, write() costs about 20 to 27 CPU s
less (main_trim 5 to 7, ctle_ac 14 to 20), some 3 to 4 CPU minutes of a
sign-off run's nine (not measured at ss or ff), and each CTLE ac run holds
about 3 GB less memory (the paired runs' peak).

**The file's figures.** model_params.txt of all four runs the same byte for
byte (the two before runs and both after runs), the summary's figures the
same, every REC line of the three banks the same, every ac_<k>.txt and
mid_<k>.txt of the CTLE run the same byte for byte. Not run: ss and ff, the
planted fault's runs, signoff sim of the model or lane bench.

## Newton iterations, time points and runs that no figure needed (commit 0868444 -> this change)

**What was seen.** write() at tt by hand on 0868444 (benches/model_params.py,
schematic, two ngspice processes, a loaded machine): 353.9 CPU s of ngspice and
8.3 of Python in its runs, 5.7 more in the large-signal fit, 270 s of wall
time; at ss 313.9 + 9.3, at ff 336.4 + 8.9. ngspice's counters showed, besides
the banks (94,557 instance x Newton iterations at tt): the thr_dac's 127
operating points 17,394 iterations, every one of them first failing a plain
Newton start and then converging by gmin stepping; the thr_dac settling run
4,269 time points, every one at its 50 ps step limit (a 15.6 ns settling);
the five slicer timing runs 10,067 time points, whose clock-to-q figures from
cycle 1 on repeated to 0.1 fs; the CTLE deck's operating point run seven
times (a sweep of code (0, 0) for the prelude, and an `.op` run before each of
the prelude's, the ac and the noise sweeps), and code 0 measured in both
main banks. The settling fit's least squares spent 4 of its 6.4 Python
seconds in OpenBLAS's threads (a 2-column lstsq 25 ms a call on the shared
machine), and the large-signal fit 6.4 s in one gain evaluation a code.

**Fix** (scripts/unmurk/modelparams.py, slicerbank.py, thrsettle.py; the
CTLE's sweeps take a `.nodeset` from the caller in scripts/unmurk/ctle.py):

| run | cut | counters at tt, before -> after | what it cost in the file (tt / ss / ff) |
|---|---|---|---|
| thr_dac_op | `.option noopiter`: each .op starts at gmin stepping | 17,394 -> 4,567 Newton iterations (the same deck by hand) | the thr_dac's outputs within 0.18 uV; sl_thr_trip_v within 0.28 / 0.26 / 0.17 uV (through the interpolation on the DAC's output), thr_step_v by 4e-10 / 1.2e-9 / 1e-10 V (7e-7 relative at most) |
| CTLE operating point | one `.op` run gives the prelude its figures and the ac and noise sweeps their `.nodeset` | 7 -> 4 ngspice runs of the CTLE deck | none: every CTLE record the same to the last digit (the figures read at 7 digits, as the sweep deck printed them: at 12 digits mid_cm moved by 4e-8 V and the DC sweep's outputs by up to 0.13 mV, its Newton tolerance, and the large-signal network by up to 5 %) |
| main_thr | code 0 measured once, in main_trim, for both tables | main_thr 11 -> 10 instances | none: both banks read it the same at tt, ss and ff (0.0977 mV at tt) |
| banks | the last decision read 105 ps after its own source edge, where the run ends, instead of 145 ps; every decision must be read within 0.1 vdd of a rail | pilot 1,620 -> 1,580, main_thr 750 -> 710, main_trim 924 -> 884 time points; the banks' instance x iterations 94,557 -> 88,862 (with the row above) | none: every record and the file as with the 145 ps read at each corner; decisions read within 3e-5 / 3.3e-3 / 5e-4 vdd of a rail |
| thr_settle | largest step 50 -> 200 ps (TMAX-bound at both); the fit in element-wise sums | 4,269 -> 1,095 time points, 8,568 -> 2,220 iterations; Python 6.4 -> 0.16 CPU s by hand (under sign-off, whose benches run OpenBLAS on one thread, 0.23 -> 0.09) | thr_tau_s 15.58673 -> 15.58607 ns / 20.80227 -> 20.80182 / 11.21404 -> 11.21303 (-4e-5 / -2e-5 / -9e-5); settling to a quarter code within 0.02 ns; the fit's rms error 0.0003 -> 0.0041 / 0.0036 / 0.0047 code (limit 0.05) |
| slicer timing | 5 cycles a run instead of 12 and 10, the first not judged (two before); each kind's two figures must agree within 0.05 ps (else ParamsError); the +-50 mV run and the sensitivity runs two jobs | 10,067 -> 5,285 time points (tt, ss and ff alike) | sl_clk_q_s by 5.7e-18 / 1.5e-17 / 5.6e-18 s; sl_sens_v 0.5 mV (an upper bound) at each corner, as before; the clock-to-q at 0.5 mV 44.867 / 59.555 / 35.688 ps as before (6-cycle runs) |
| large-signal fit | the gains of all a peak width's boost codes in one array | Python 6.4 -> 1.6 CPU s (the same data by hand); 3.97 -> 2.75 inside the model bench | none: the fitted networks the same bit for bit |
| schedule | the chain pilot -> main_trim -> timing runs first on the two processes (a priority queue), the rest beside it | wall 270 -> 149 to 166 s (load apart) | none |

**The file's figures.** model_params.txt of write() by hand at ss and ff and
inside the model bench at tt (signoff sim, schematic), after this change
against 0868444 (each corner run once each way; at tt by hand too, with the
6-cycle timing runs): sl_trim_trip_v
and every channel, CTLE, compression, large-signal and noise record the same
to the last digit; sl_thr_trip_v within 0.28 uV, thr_step_v within 1.2e-9 V,
thr_tau_s and sl_clk_q_s as in the table. Checks at tt / ss / ff as before:
mirror 0.195 / 0.195 / 0.195 mV (trims) and 0.391 mV (thresholds), interpolation
0.121 / 0.025 / 0.127 mV (trims) and 0.122 / 0.137 / 0.171 mV (thresholds),
no window missed, the network's misfit as before. The fallback of a missed
window (main_trim's windows narrowed by hand to +-0.05 mV at tt, so that 15 of
its 17 trip points fell outside): main_trim_wide ran, then the timing runs from
its code 0, and the file was written, its trims from the +-0.2 V searches
within 0.27 mV of the windowed ones.

**CPU.** write() of 0868444 and of this change by hand at tt side by side,
one ngspice process each, on the same machine (ngspice, Python and the
large-signal fit): 324.2 -> 273.0 CPU s with the 6-cycle timing runs and
OpenBLAS's threads as they come, 282.7 -> 241.4 with the 5-cycle runs and
OPENBLAS_NUM_THREADS=1 (as sign-off runs its benches); a first pair with the
pilot's codes as knots (below) 299.4 -> 246.0. Per run in the last pair:
thr_dac_op 6.0 -> 3.2, ctle_op 1.5 -> 1.0, ctle_ac 24.5 -> 21.1, thr_settle
10.8 -> 3.2, slicer timing 46.7 -> 20.7, main_thr 40.0 -> 34.1, the
large-signal fit 5.5 -> 1.9; pilot (30.2 -> 33.0), main_trim (79.1 -> 80.9),
ctle_noise, channels, ctle_dc and zout within the spread of the pair (their
counters fell by 2, 4 and 0 %). Inside the model bench at tt (signoff sim,
one after the other, not paired): block runs 322.0 -> 252.9 CPU s, 234 -> 172
s of wall time; the bench 555.5 -> 486.8 CPU s. Scaling each run of that
bench's block runs on 0868444 by its own counters (the CTLE's op runs at 0.7 s
each) gives 265 CPU s, -18 %.
About 15 to 18 %: a third of write() is not reached without moving the trip
tables.

**The model bench** (signoff sim signoff/unmurk.toml model --corner tt,
schematic, on 0868444 and on this change): every row and figure it prints the
same (adapt gaps 0.0126 / 0.031 / 0.02 UI at 8 / 12 / 16 dB, adapted boost 6 /
10 / 14, the 1e-12 width and height 0.7818 UI and 290.88 mV), but the thr_dac
step's tau 15.587 -> 15.586 ns and its first step's settling 59.12 -> 59.13 ns
(thr_cfg_reset_margin the same to its three digits, 2.347). At ss the same:
every row and figure as on 0868444 (adapt gaps 0.016 / 0.0204 / 0.0311 UI,
the 1e-12 width and height 0.7695 UI and 262.74 mV), but the settling to a
quarter code 78.90 / 93.10 -> 78.91 / 93.08 ns; its block runs and build
459.2 -> 414.3 CPU s, the bench 601.4 -> 526.6 CPU s and 485 -> 343 s of wall
time (one after the other, not paired). Under the planted trim fault
(tests/faults/strongarm_trim_sign.patch on a copy of each tree), write() by
hand at ss gave the same file on 0868444 and on this change but for the moves
above (the trims reversed, +-119.4 mV at -+31; no mirror check missed by hand
there). Not run: the model bench at ff (its file moved as at tt and ss,
above), the lane bench, the fault's model benches under sign-off.

**Tried and not kept.**
- The pilot's four codes measured to the main banks' bracket in the pilot
  itself (11 halvings, its first 9 placing the windows as before) and left
  out of the main banks (10 instance cycles fewer, the banks' instance x
  iterations -9 %): at tt they read as the main banks did to the last
  digit, at ss 0.195 mV higher (trims 16 and 31, threshold 63), which moved
  the tables by up to that and trim 20's interpolation check from 0.024 to
  0.134 mV. A code searched from +-0.1 V and one searched within a few mV do
  not always end on the same bracket.
- Narrower main windows from better predictions: any new window means new
  test levels, and the same code read up to 0.32 mV apart on another grid of
  levels (trim 30 at tt, 140.710 against 141.029 mV); main_trim's trip points
  reach 0.72 of its half window at ff (0.28 at tt), so one halving fewer
  would miss there.
- A larger step in the banks: at a 4 ps step limit the first steps met a
  singular matrix at a thr_dac node; reltol 2e-3 and 4e-3 cut the iterations
  by 4 and 7 % and moved trim -31 by 0.037 mV.
- KLU for the CTLE ac deck that starts from a `.nodeset`: ngspice stops with
  "out of memory" (as the deck's own notes say); one `.dc` sweep of an index
  driving the thr_dac's code bits instead of 127 .op: 52,645 iterations and
  it stopped at the sign change.

**Left.** The banks are now 61 % of write() (pilot 33, main_thr 34, main_trim
81 of 241 CPU s in the last pair), all device evaluation at the 1 ps step, and
the CTLE's ac and noise sweeps 21 % (their 256 operating points, no KLU for
.noise); both
cost what they do for the same file. Cheaper from here: fewer instance
cycles at the price of moving the tables by a bracket (above), or fewer
devices an instance (the strongarm's trim decoding, 82 of its 129 devices,
notes: CI's time).
