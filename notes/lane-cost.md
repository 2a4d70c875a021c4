# The lane's cost: five CPU seconds a bit, and what brought it down

The first lane took about 5 CPU seconds a bit at tt (357 bits, 25 minutes of
ngspice; 43 minutes with four lanes side by side on one machine, against a
50-minute time-out).  Runs by hand at tt, codes 15, 0, 149 bits simulated
(66 compared), one ngspice thread each, up to three runs side by side, in copies of
the bench (run folders under /tmp, not kept):

| run | transient options | CPU s (whole bench) | eye width (UI) | result |
|---|---|---|---|---|
| 0 | `tran 0.5p ... 0 1p` (as it was) | 694 | 0.8867 | 0 errors |
| a | `tran 1p ... 0 2p` | 484 | 0.8870 | 0 errors |
| b | `tran 1p ... 0 4p` | - | - | stopped: timestep too small at 156 ps, node iref (again with gear) |
| KLU | as 0, `.options klu` | 606 | 0.8867 | 0 errors, figures equal to run 0 |
| c | KLU, 2p | 447 | 0.8870 | 0 errors |
| d | KLU, 3p, 20 fF on iref | 382 | 0.8871 | 0 errors |
| e, f | as d, reltol 3e-3, 1e-2 | 344, 340 | 0.8871 | not taken: a looser tolerance |
| g | as d, smooth clock sources | 284 | 0.8869 | 0 errors; 84 % of the steps at the 3 ps limit |
| h | as g, 5p (and itl4=40; and gear) | - | - | stopped: timestep too small at 100..170 ps, node iref |

Cause: the time step, not the solver.  Every PULSE clock source has four
corners a period, and four clocks put a breakpoint about every 10 ps; ngspice
restarts its step small after each, so most steps were under 1 ps whatever
the step limit.  Fix: the bench clocks are smooth sources of the same edge
(15 ps 20-80 %, through 50 ohm; scripts/unmurk/lanepick.py clock_source), the
solver is KLU, the step limit is 3 ps, and the reference current's node
carries 20 fF of bias-line wire.  The eye width moved by 0.0004 UI and the
energy by 0.1 %.  The cost fell from about 4.5 to about 1.7 CPU seconds a bit
of transient (4526 steps for 149 bits, 57 ms a step).  What stops a larger
step limit at node iref is not understood yet; the field's guide of about one
CPU second a bit is not reached.

**Then at ff.** In the first sign-off run with these settings the lane at ff
stopped at 137 ps with 'timestep too small' at node iref (tt and ss ran).
Runs by hand of that deck to 1 ns: 3 ps stopped again (and without KLU at
680 ps), 2 ps and 1 ps ran.  The step limit is 2 ps; the cost rises to about
2 CPU seconds a bit (run c above: 2 ps with PULSE clocks, 447 CPU s).

**And at 15.7 ns.** With 2 ps the next sign-off run stopped at 15.7 ns at all
three corners, each at a different node, with a time step of 2.5e-24 s: the
rounding error of the time itself.  In the quiet stretches most steps are at
the limit, the transmitter's corners lie on a 5 ps grid (bit edges every
80 ps, 25 ps edges), and a run of whole 2 ps steps landed a rounding error
short of one of them.  The limit is now 1.9 ps, which divides none of the
grid's spacings short of 1.52 ns of unbroken steps; a run by hand of the ff
deck to 1 ns passed the iref trouble with it.

**Up again on a loaded machine.** Runs by hand of the lane (`UNMURK_CORNER=tt|ff
python3 benches/lane.py`, on the tree of 250903b, with other runs on the
machine) took 1601 and 1676 CPU s of transient for 357 bits: 4.49 and 4.69
CPU s a bit, against 1.85 and 1.94 in the CI run of d473e4d.  A run by hand at
ss on the cells before the calibration switch, the steered trim and the
following thr_dac, on the same loaded machine, took 4.16 CPU s a bit: most of
the rise is the load (CPU seconds inflate when every core is busy), and the
new cells' share (the thr_dac's four ladders against two, the trim's steered
pairs, the switch) is not separated yet.  The CI run's own figure will tell.
