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

**What stops a larger step at iref, and 2.4 ps.** Runs by hand in copies of the deck
(build_deck, codes 14, 0 unless named, one ngspice thread each, two side by side on a
loaded machine; cost counted in ngspice's transient iterations, which the load does not
inflate):

- *iref is only the deck's second node.*  ngspice names the first node, in its node list,
  that failed the convergence test of the last iteration; the list starts vdd, iref, txp_s
  ...  By hand at ff, 4 ps: the run stopped at 77.1 ps at iref; with the reference current's
  three lines moved below the slice it stopped at the same time at a channel node, and with
  1 pF on iref instead of 20 fF it stopped as before.  The iref waveform in the runs that
  passed stays within 1 uV of 0.3253 V (ff) and 0.3384 V (tt).  Neither the bench's current
  source nor bias_gen is the cause; bias_gen is unchanged.
- *The slicers are.*  With `set ngdebug`, every retry after the first failed 4 ps step
  found a singular matrix of the same rank (2276 of some 6100), whatever the step, down to
  4e-23 s: the OSDI devices are evaluated at the last iterate (ngspice's osdiload takes
  CKTrhsOld), so once one Newton iteration runs away no shorter step recovers.  With the
  StrongARM replaced by its stand-in, 4 ps ran to 0.5 ns at ff; with clk_buf and clk_div, or
  deser_1to4, replaced, it still stopped (41 and 77 ps).  At ff the slicers' decision grows about 5.5
  times every 3 ps (xsde, 0.5 ps reference run: about 1.8 ps a factor e).
- *Why most steps sit at the limit.*  ngspice's truncation-error tolerance on a charge is
  reltol x max(q, chgtol) / step, and chgtol (1e-14 C) is some 100 times a slicer node's
  charge, so the truncation error never shortens a step: trtol=1 left the 4 ps run's time
  points unchanged, and chgtol=1e-15 too.  With chgtol=1e-16 the step control works (4 ps ran
  to 1 ns at ff) but takes 2089 iterations against 1975 at a fixed 1.9 ps; 3e-16 with 3.1 ps
  took 1557 and stopped in one of six variants.  Neither is kept.
- *The limit at ff* (to 1 ns; variants v0 trims 0; v1 trims 1,-1,1,-1, ck_i at 130 ps; v2
  trims 3,-3,3,-3, mask 8, codes 10,3; v3 trims -2,2,5,-5, mask 4, ck_i at 10 ps, codes 15,7;
  v4, v5 two more): 1.9, 2.3 and 2.5 ps ran v0..v3, 2.4 ps ran v0..v5; 2.6 ps stopped in
  three of four (77.9 ps), 2.7 in three (78.0 ps), 3.1 in one (278 ps), 3.3 in four (718 and
  38 ps), 4 ps in all three variants tried.  Most stops come at the first decisions, which the slicers
  make on a few uV (no data reaches them before about 2.85 ns), but not all: in a diagnostic deck
  whose clocks ramp in at 3.3 ns, with data at the slicers, 3.1 and 3.5 ps still stopped
  within 340 ps of the first edge (2.7 ps ran to 7 ns there).
  Iterations for 1 ns at ff: 1990 (1.9 ps), 1735 (2.3), 1690 (2.4), 1660 (2.5).
- *The grid.*  Every spacing of the transmitter's corners is an odd multiple of 5 ps (25 ps
  edges, 80 ps bits), and 2.4 ps x n is never one (12n/5 would have to be odd).  2.5 ps
  divides 5 ps and is not used.

The step limit is 2.4 ps.  Runs by hand, 165 bits simulated, 82 compared (`--codes 14,0
--compare 64`), 1.9 against 2.4 ps on the same deck:

| corner | limit | transient iterations | CPU s transient | CPU s a bit | errors | eye width (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| tt | 1.9 ps | 28487 | 624.7 | 3.786 | 0 | 0.8648 | 0.1092 |
| tt | 2.4 ps | 23762 | 524.6 | 3.180 | 0 | 0.8657 | 0.1092 |
| ss | 1.9 ps | 27861 | 629.2 | 3.813 | 0 | 0.8617 | 0.0975 |
| ss | 2.4 ps | 23535 | 526.9 | 3.193 | 0 | 0.8622 | 0.0975 |
| ff | 1.9 ps | 29128 | 621.0 | 3.764 | 0 | 0.8571 | 0.1219 |
| ff | 2.4 ps | 24597 | 524.8 | 3.180 | 0 | 0.8577 | 0.1220 |

The eye moved by 0.0009 UI at most and the energy by 0.1 %; 16 % fewer iterations and CPU
seconds at every corner.  The captured bits are the same from the first bit that reaches
the slicers on; at ss, the 33 decisions before it (received bits 12..44, made on the
+-15 uV mean differential that the slicers' kickback leaves at the CTLE output) fell the other
way.

The whole bench by hand at ff (`--codes 14,0`: 357 bits simulated, 274 compared, 28.98 ns,
past the 15.7 ns where 2 ps stopped): 1.9 ps 62480 iterations, 1411.0 CPU s, 3.952 CPU s a
bit; 2.4 ps 52752 iterations, 1215.3 CPU s, 3.404 CPU s a bit.  Both 0 errors, eye width
0.8125 UI, energy 0.1214 and 0.1215 pJ/bit, the same 360 captured bits.  tt and ss were not
run at full length with 2.4 ps by hand; the CI run's figures will tell.

**2.4 ps stopped at ff; back to 1.9 ps.** In the CI run of 6978553 (the logic with
offset_cal's new last pick and THR_CFG, so other trims and codes than before) the lane
at ff stopped at 89 ps with 'timestep too small' at iref at the 2.4 ps limit, the failure
described above. The same deck, by hand from that run's folder to 3 ns: 2.4 ps stopped
again at 88.96 ps; 1.9 and 2.2 ps ran. The margin measured above (2.5 ps ran, 2.6 ps
stopped in 3 of 4) was a property of the codes tried, not of the deck. The limit is 1.9 ps
again, the one every corner's lane ran at in the CI runs before 3d9de7d: about 19 % more
transient CPU a corner (the table above: 3.79 against 3.18 CPU s a bit at tt), the same
figures within 0.001 UI.

**Where the steps go, and a step limit for each corner.** Runs by hand on 0868444's lane
deck (`--codes 14,0 --compare 16`, tt, the deck cut at 4 ns: 50 bits, the first data at the
slicers near 2.85 ns; copies under /tmp, not kept; one ngspice thread each, up to four side
by side on a loaded machine, so the counts below are ngspice's own `rusage`, which the load
does not inflate):

- *Time points.* 2229 for 4 ns, 1.79 ps on average against the 1.9 ps limit, none rejected:
  the limit sets the step almost everywhere, as found before.  8202 transient iterations, 3.68
  a point; the operating point's homotopy took 1387 more (dynamic and true gmin stepping
  failed, source stepping converged: notes, the lane's operating point).
- *Where the CPU goes.* `perf record` of the first 0.6 ns: 52.6 % in BSIM-CMG's `eval`, 8 %
  more in its Jacobian and right-hand-side loads, 14 % in libm's pow, log and exp that `eval`
  calls: about 80 % is the evaluation of the slice's 1907 devices at every iteration, of which
  the four deserialisers hold 1072 (56 %), the four slicers 516, the three thr_dacs 150, the
  clocks 100, the CTLE 54.  KLU's factorisation is a few per cent.
- *Tolerances* (the same 4 ns, tt): abstol 1e-10 8066 iterations, vntol 1e-5 8015, reltol
  2e-3 7993, abstol 1e-10 with vntol 1e-5 7838, against 8202: at most 4 % fewer, for looser
  tolerances; not taken.  Gear (maxord 2): 8371.  A 1 Tohm shunt on every node (rshunt) at ff
  with a 3.1 ps limit stopped at the same 554.45 ps as without it.
- *The limit at tt and ss.*  What bounds the limit is the slicers' regeneration, fastest at
  ff; the slicer's clock-to-q at 0.5 mV (nearly all regeneration) is 44.5 / 58.8 / 35.6 ps at
  tt / ss / ff (circuits/strongarm.sp), so tt regenerates 1.25 and ss 1.65 times as slowly as
  ff.  Four variants of the deck at each corner (codes 14/0, 15/0, 10/3, 15/7; trims 0 to
  +-7; masks 0 to 11; clocks moved by 0 to 50 ps), to 4 ns: at tt with 2.4 ps three ran, 6854
  to 7316 iterations (11 to 16 % fewer than at 1.9 ps); at ss with 2.8 ps three ran, 6022 to
  6302 iterations against 8028 at 1.9 ps (22 to 25 % fewer); the fourth at each corner (the
  clocks moved by 20 ps) failed at its operating point with the start of 0868444, before any
  step (the start is fixed since: notes, the lane's operating point).
- *What it moves* (the same deck at both limits, the waveforms interpolated on a 0.1 ps
  grid from 0.6 to 4 ns): at tt 2.4 against 1.9 ps the CTLE's differential output differs
  by 0.35 mV rms and 5.5 mV at most (on edges, about 0.5 ps of a 12 mV/ps edge) in 252 mV;
  ck_word's and the first decisions' edges by 0.55 and 0.24 ps at most; the supply's charge by
  0.002 %.  At ss 2.8 against 1.9 ps: 0.36 mV rms, 6.8 mV at most in 255 mV, ck_word's
  edges by 0.74 ps, the charge by 0.012 %.

The step limit is now 2.4 ps at tt, 2.8 ps at ss and 1.9 ps at ff (benches/lane.py,
TRAN_STEP_PS; no whole number of 2.4 or 2.8 ps steps is an odd multiple of 5 ps, the
spacing of the transmitter's corners).  Should a transient stop with 'timestep too small'
after its operating point all the same, the bench runs the same deck again at 1.9 ps, says
so on the console and prints `tran_retries = 1` (tests/test_lane_step.py).  The figures of
the whole lane at each corner before and after are in the note on CI's time.
