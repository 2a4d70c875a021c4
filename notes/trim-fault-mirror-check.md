# The trim fault stopped by the block runs' mirror check at ss

## What failed
In CI 02e116b (`.ci/run` on a clean clone, 8 cores) the planted fault
strongarm_trim_sign (the StrongARM trim's sign lines swapped at every select gate)
was caught at tt and ff, where the logic's calibration failed on the model and
adapt_16db read 0.874 and 0.838 UI, but not at ss: there the model bench stopped in
its block runs with "thresholds: code -63 measures -113.769 mV, its mirror 2 trip(0)
- trip(63) is -113.184 mV: -0.586 mV, beyond 0.50 mV". signoff counts a bench that
stops as no catch, so its faults check failed (3 of 4).

## Cause
The block runs measure the threshold codes 0..63 and take -63..-1 from the
netlist's mirror symmetry, trip(-c) = 2 trip(0) - trip(c), with three negative
codes measured as checks (scripts/unmurk/modelparams.py, mirror_fill). Each trip
point is the middle of a 0.195 mV bracket, so the mirror of a code carries up to
about 0.3 mV of quantisation before the check's own 0.1 mV; the clean runs of the
same CI read checks of up to 0.39 mV (ff, code -63). The planted slip moves the
sign line t5 and its complement onto the other gates, which loads the two sides of
the slicer unevenly at every code; the asymmetry and the quantisation together
passed 0.5 mV at ss. The check is right: the mirror is not good to 0.5 mV for that
slicer. What is missing is a way on: the block runs stop where they could measure.

## Fix
When a mirror check misses (MirrorMiss), write() measures the negative half of that
table at its own knots and interpolation checks in one more bank (neg_thr or
neg_trim, the +-0.2 V window, run only then), fills it as the positive half is
filled, and holds the mirror checks' codes to the measured half with the same
0.5 mV limit (scripts/unmurk/modelparams.py: neg_banks, slicer_trips; tests in
tests/test_modelparams.py). A table whose checks pass is mirrored as before, so
the clean runs' files are unchanged; the summary says which half was measured
(negative_half_measured).

Measured by hand (`signoff sim signoff/unmurk.toml model --corner ss` in a copy of
f78ad64 with the planted patch applied): the thresholds' negative half measured
(neg_thr, 68.7 ngspice CPU s), the file written, the logic's calibration failed on
the model (status 9) and adapt_8db / adapt_12db / adapt_16db read 0.950 / 0.905 /
0.878 UI: the fault is caught at ss as at tt and ff.
