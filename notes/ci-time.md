# CI's time: 104 minutes on 8 cores, against a 30-minute aim

**What was seen.** The landing CI of the tree before this change took 6270 s (104
minutes) on 8 cores; on the 2-core machine that CI may later run on, its CPU time
alone would not fit in 120 minutes.

**Cause.** Measured by hand at tt on that tree (benches run one at a time beside
other work): the model bench 2615 CPU s (block runs 1600, the model's build 182,
three trainings and sweeps 832), the lane bench 3429 CPU s (its own block runs, build
and 16 dB training 2011, the transient 1364), the threshold bench 347; the mismatch
bench (2409 CPU s at tt, 3046 at ss) was not in sign-off at all.  Inside the block
runs the CTLE's ac and noise runs at all 128 codes took 430 and 380 CPU s, nearly all
of it an operating point from zero volts at every code; the model's training spent
most of its time in deque look-ups of this Verilator release and in sums done one
sample at a time; the lane and the model bench each trained the same 16 dB channel
and built the same executable.  signoff runs the planted faults after every bench
has finished, so the faults' runs (the trim fault's model bench with block runs of
its own at three corners, the threshold fault's bench at three corners) add to the
wall time rather than fill idle cores.

**Fix.**
- The CTLE decks start every code's operating point from the first one's
  (`.nodeset`); ac and DC decks under KLU (notes: the CTLE's ac and noise runs):
  ctle_ac 67.6 and ctle_noise 40.3 CPU s in the block runs at tt.
- The model's sums read fixed-size copies and run side by side in their own order
  (model/ctle_model.sv's header): a 16 dB training 239 -> 37 CPU s, byte-identical
  outputs.
- The lane and model benches of one sign-off run share the block runs, the model's
  build and the 16 dB training (scripts/unmurk/training.py); the build runs beside
  the block runs.
- The lane's step limit 2.4 ps instead of 1.9 (notes: the lane's cost). Undone: at ff the lane with a later
  logic's codes stopped at 2.4 ps; the limit is 1.9 ps again (the same note).
- The mismatch bench as one bank transient with a decision a clock cycle (notes: the
  mismatch bench's cost): about 1090 CPU s a corner, now in sign-off.
- The benches off the lane's chain (mismatch, budget, ctle_ac) run at nice 10 under
  sign-off, so that the lane's chain keeps its cores; the threshold bench did too in
  CI 9380d89, and no longer does (below).

**Measured.** CI 9380d89 (`.ci/run` on a clean clone, empty HOME, 8 cores, nothing
else running): see the README's "CI's time and cost" for the minutes.  The sign-off
benches took 1778 s (29.6 minutes), the lane's chain setting it: block runs done about
9 minutes after the start, the transients 1116 / 1077 / 1192 CPU s.  The faults then
took most of the rest: the threshold fault's bench, whose DAC no longer follows its
pilot's gain, measured 83 to 91 of its 127 codes again in a retry bank (972 CPU s at
ss against 368 for the bench without the fault), and at nice 10 it waited behind the
trim fault's block runs, so that its last corner ran alone at the end.

**Then.** The threshold bench runs at normal priority again, so that in the faults'
phase its three corners run beside the trim fault's model benches: CI 36ab94b took
63.1 minutes (benches 1811 s, faults 1845 s against 2005), 300 CPU minutes, every
figure the same.  The threshold fault's retry banks, not the scheduling, hold the
faults' phase.

**Since.** The thr_dac settling run of the block runs holds its strongarm's clock in
reset: 649 -> 20.0 ngspice CPU s at tt and 656 -> 20.4 at ss, by hand (notes: the
threshold DAC's settling before the eye-opening monitor counts, "The run's cost").

**Left open.** (1) The threshold bench's retry on a DAC whose gain moves with the code
(a prediction from each code's own DAC outputs, both sides, rather than the
differential alone); (2) the block runs' chain (pilot bank, main banks, slicer
timing: about 8 minutes of wall time, twice on the path: once for the lane, once for
the trim fault); (3) the slicers' trim decoding in every strongarm (82 of its 129
devices, evaluated at every Newton iteration of every slicer transient), which the
logic could do instead; (4) on 2 cores the CPU time alone is over the 120 minutes.

**CI 8a3a3c2: the flow in CI.** With the logic through the stock flow (the bench and
its fault) CI took 71.2 minutes on 8 cores (benches 38.0, faults 31.1) and 429 CPU
minutes (25330 s user, 400 s system, printed by `.ci/run`). The flow bench took 4264
CPU s (its detailed routing about three quarters of it) and 18.1 minutes on 8 threads
beside the other benches; its fault reruns it whole. The flow's floorplan was chosen for
cost (notes: the logic's flow and its cost), and the logic sized (1,331 -> 1,087
flip-flops). Still to cut, for the 2-core machine: 429 CPU minutes are over 210
minutes there.

**Since: the flow at 3 threads.** With one site of padding a cell side at detailed
placement and at most 3 threads (benches/flow.py), the bench took 2251 CPU s and 21.3
minutes by hand on d2f4fed on a loaded machine, and the unchanged settings of 560c877 on
3 threads 2555 CPU s with CI 8a3a3c2's figures to the tenth of a ps (notes: the logic's
flow and its cost). Twice 2251 CPU s is 75 CPU minutes against about 142 in CI 8a3a3c2;
CI has not run it yet.
