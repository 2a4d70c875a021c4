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
