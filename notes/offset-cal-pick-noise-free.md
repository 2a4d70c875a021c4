# offset_cal: with noise-free decisions the trim always lands above the trip point

**Symptom.** In the mismatch bench (transistors, no noise in the transient) every
trimmed offset came out at or above zero, by up to one trim step, and a slicer whose
untrimmed offset lay less than half a step below zero was moved a whole step up.
Measured by mismatch at tt (20 draws): the 80 trimmed offsets lie in +0.37 .. +4.90 mV,
none negative (at ss +0.38 .. +5.05 mV, none negative, measured by mismatch at ss); draw 1 data_e, -1.88 mV untrimmed, got code +1 and +4.13 mV after, where
code 0 would have left -1.88 mV.  In CI 9380d89 (schematic, mismatch bench) all 240
trimmed offsets were positive, the worst 5.25 / 5.25 / 6.25 mV at tt / ss / ff; by
`signoff sim signoff/unmurk.toml mismatch --corner tt` on a134c69 (this note's fix not
yet in): +0.25 .. +5.25 mV, rms 2.79 mV, 80 above zero and none below.

**Cause.** offset_cal's last step picked, of the two bracketing codes, hi when
ones(lo) + ones(hi) >= N, the code whose count is nearer N / 2.  A slicer without noise
gives counts of N or 0 only: ones(lo) = N and ones(hi) = 0, so the sum is always N and
the pick is always hi, the first code at which the slicer says 0.  The residual is then
the distance from the zero-input point to the next trip point above it: between 0 and
one step (one step is 4.5 .. 6.0 mV, median 4.8 mV, at tt in that run: after less before
over the code chosen), not within half a step of zero.  From noise-free decisions at two
integer codes the nearer code cannot be told at all: only noise on the slicer's input
grades the counts.  On the chip it does (the CTLE's output noise alone is 3.07 / 3.36 / 2.82
mV rms in the calibration state at tt / ss / ff, against a step of about 5 mV), and the rule was right
there; but the bench gave each step one noise-free decision (ndec = 1), so its figure
was the noise-free pick's, and the rule took its counts from the bisection's own steps,
whose count (CAL_CFG, 64 at reset) then had to serve both the bisection and the pick.

**Fix** (rtl/offset_cal.sv, benches/mismatch.py; headers).
- offset_cal bisects the codes -32..+32 in six steps (a successive-approximation
  register; the range ends are virtual, so the two range-check steps are gone), then
  counts CAL_CFG2's number of decisions (a new register at 0x48, 1024 at reset) at each
  of the last bracket's two codes and keeps the one whose share of ones is nearer a
  half (one count of both codes' ones: b when it reaches N, else a); a slicer still
  mostly ones at +31, or mostly zeros at -31, by that count is flagged.  Eight
  measurements as before; its registers hold one count a slicer (17 bits) instead of
  four (16, 16, 16, 17), the bisection's 6-bit register instead of two 7-bit ends, and a
  4-bit population count instead of the 8 decisions: 183 flip-flops instead of 428
  (Yosys, offset_cal alone; 2574 generic cells to 1701, logic depth 31 to 21).
- The mismatch bench gives the last bracket the noise that the chip has: it measures
  each slicer's trip point at each of the two codes in the transistors (0.5 mV), then
  hands offset_cal 1024 decisions of that slicer at the calibration level plus seeded
  Gaussian samples of the CTLE's output noise, whose rms it measures in its own `.noise`
  run of the front end in the calibration state.  The trimmed offset is the trip point
  at the code chosen, already measured, so the bench's trimmed search is gone; the bank
  runs 18 cycles instead of 17 (the untrimmed window -+4 mV instead of -+8, three
  halvings to the same 1 mV).
- Known-answer tests (tests/test_offset.py) plant trip points exactly at a code, a tenth
  of a step above and below one, and a tenth above and below the midpoint of two, both
  signs, with seeded noise of half a step: every pick is the nearer code; without noise
  the upper one; planted counts check the tie and both orders.

**Result**, measured by mismatch (`signoff sim signoff/unmurk.toml mismatch --corner C`,
schematic, 20 draws x 4 slicers, 0.5 mV resolution; all three on 1919383):

| corner | noise rms (mV) | worst after trim (mV) | rms (mV) | above / below zero | nearer code picked | had the upper code been taken: worst, rms (mV) |
|---|---|---|---|---|---|---|
| tt | 3.074 | -2.75 (+2.75 as well) | 1.45 | 35 / 45 | 77 of 80 | 5.25, 2.80 |
| ss | 3.362 | -2.25 (+2.25 as well) | 1.27 | 46 / 34 | 78 of 80 | 4.75, 2.16 |
| ff | 2.820 | +3.25 (-3.25 as well) | 1.68 | 29 / 51 | 75 of 80 | 6.25, 3.64 |

"Nearer code picked" compares the two codes' trimmed offsets in the same run (a pick
whose offset is no larger in size than the other code's counts); the 3 / 2 / 5 others
are ties: both codes' offsets equal in size to the table's 0.01 mV (8 / 6 / 8 such ties
in all), the trip points lying on the same 0.5 mV grid about the calibration level.
Before the fix (a134c69 at tt, above) every one of the 80 was the upper code.  The worst
after trim is about half the largest step at each corner (5.76 / 4.87 / 7.62 mV,
benches/slicer_char.py --trim-only by hand).  The last column is the same run's trip points at the
upper code: the noise-free pick's figure.

**Left open.** The bench's bisection steps take one noise-free decision each (on the chip
CAL_CFG's 64, whose majority differs from it only within about a third of the noise's
rms of a trip point, where the code stays an end of the last bracket).  The last
bracket's decisions come from the measured trip point and the noise samples, not from a
transient a decision (2048 bank cycles); the slicer's own noise is not in the samples
(more grading on the chip), and each sample is held over its decision although the
slicer averages the noise over its aperture (less grading).  Without any noise on the
slicers' inputs the pick is still the upper code.
