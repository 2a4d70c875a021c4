# offset_cal: with noise-free decisions the trim always lands above the trip point

**Symptom.** In the mismatch bench (transistors, no noise in the transient) every
trimmed offset came out at or above zero, by up to one trim step, and a slicer whose
untrimmed offset lay less than half a step below zero was moved a whole step up.
Measured by mismatch at tt (20 draws): the 80 trimmed offsets lie in +0.37 .. +4.90 mV,
none negative (at ss +0.38 .. +5.05 mV, none negative, measured by mismatch at ss); draw 1 data_e, -1.88 mV untrimmed, got code +1 and +4.13 mV after, where
code 0 would have left -1.88 mV.

**Cause.** offset_cal's last step picks, of the two bracketing codes, hi when
ones(lo) + ones(hi) >= N, the code whose count is nearer N / 2 (rtl/offset_cal.sv
header).  A slicer without noise gives counts of N or 0 only: ones(lo) = N and
ones(hi) = 0, so the sum is always N and the pick is always hi, the first code at
which the slicer says 0.  The residual is then the distance from the zero-input point
to the next trip point above it: between 0 and one step (one step is 4.5 .. 6.0 mV,
median 4.8 mV, at tt in that run: after less before over the code chosen), not within
half a step of zero.
With noise on the decisions, as in the model's training (noise of the code's `.noise`
figure on every decision), the counts grade and the rule finds the nearer code.

**Left open.** Which code is nearer cannot be told from noise-free decisions at the two
codes alone.  Either the bench adds seeded noise at the slicers' inputs (a `trrandom`
source sized from the CTLE's `.noise` figure, as the tool facts advise, with enough
decisions a step to count it), so that the transistors' counts grade as they would on
silicon; or the logic measures the bracket with a dither of half a step.  Until then
the mismatch bench's trimmed offsets carry up to one step of this bias, which its
figure includes.
