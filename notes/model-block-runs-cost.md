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
