# thr_dac: threshold step over 5 mV at ff

**Symptom.** With 2.42 mV of reference difference a code (tt), the threshold
bench (0.525 V input common mode, 13 codes sampled) gave +-173 mV and a largest
step of 4.05 mV at tt, +-152 mV and 3.62 mV at ss, but +-199 mV and 5.05 mV at ff,
over the specification's 5 mV. The largest step is always at the 62/63 end.

**Cause.** The threshold gain G is higher at ff (1.26 against 1.15 at tt, code 63),
and it grows with the reference difference (the threshold pair's larger side
gains overdrive), so the steps near the ends are about 1.3 times the average.

**Fix.** The step was cut by 15 % (Rs 37 -> 61 kohm, Rd 448 -> 300 kohm, the same
output resistance and code-0 level): 2.04 mV a code at tt. The figures after the
change are in the thr_dac header. At 0.525 V the threshold bench then gave +-142 / +-124 / +-162 mV with largest
steps of 3.03 / 1.80 / 3.82 mV (tt / ss / ff).

**Left open.** At the low end of the CTLE's output common-mode range (0.45 V),
where G is largest (1.73 at ff), a by-hand run of the same deck and search,
narrowed to 0.14 mV resolution about codes 62 and 63 (not kept in the project),
gave a 62/63 step of 4.11 mV at tt and 5.28 mV at ff: over the specification's
5 mV at ff. The CTLE's own output common mode sits at 0.527 V (tt), so the lane
does not run there, but the threshold bench judges one common mode only and
finds the +-63 trip points at 2.5 mV resolution. Next: a step that shrinks with
G (a thr_dac reference that tracks the input common mode), and a threshold
bench at the CTLE's own output common mode with a finer search at the ends.

**Fix (the reference common mode follows the CTLE's).** The thr_dac was redesigned
(see the thr_dac header): complementary ladders about a sensed common mode, so
that the reference common mode no longer moves with the code (0.02..0.04 mV over
the 127 codes) and sits at the CTLE output's common mode at tt and within
+16.0 / -18.5 mV of it at ss / ff; the threshold gain G is then 1.003..1.007 (tt),
1.051..1.055 (ss), 0.949..0.969 (ff) over the codes, and the step is the DAC's own
(1.71 / 1.80 / 1.89 mV a code at ss / tt / ff). The threshold bench now measures
every code from -63 to +63 at the CTLE's own output common mode of the corner
(taken from the same run's operating point), each trip point bracketed to
0.90 mV: range +-113.5 mV and largest step 1.82 mV at ss, +-115.4 mV and 1.89 mV
at ff (measured by benches/threshold.py at ss and ff; tt in the thr_dac header).
The case that was left open (0.45 V input common mode at ff) no longer arises
with the same force: G depends on the difference of the two common modes, which
the reference now follows; a run at 0.45 V was not made.
