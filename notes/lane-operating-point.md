# The lane's operating point: a quiet start and the slice's own DC run

**What was seen.** In a run by hand of the lane on a longer board than the project's (an
RLGC variant of about 22 dB at 6.25 GHz, kept outside the project), the bench trained
(boost 15, peak width 0), built its 368-bit deck and then failed at the transient's
initial operating point (`lane: FAILED: ngspice exit code 1`, no figure). Gmin stepping
failed in every try; source stepping converged only with the four bench clocks held at
0 V at t = 0, and failed again with one of them held. With the clocks held low until
200 ps and raised over 10 ps before the reset's release at 400 ps, the same deck
converged and ran with 0 errors in 272 compared bits (eye 0.661 UI, model agreement
3.8 %). A bench whose first point depends on the channel fails on the user's channel.

## What decided convergence

Runs by hand (ngspice-45), 'before' on the tree of 0868444, 'after' on the same with this
change (uncommitted), one ngspice thread each, two side by side on a loaded machine. Each
deck is the lane's own (build_deck, codes 14, 0, trims 0, mask 0, the transient's step
limit at 1.9 ps) with the channel swapped in:
`channel_8db`, `_12db`, `_16db` and a 22.0 dB variant written by benches/channel.py's
netlist writer with a 482 mm trace (outside the project). ck_i's phase is the one the bench
would pick on that channel (the cursor of the 14, 0 pulse through it, less the clock
path's delay at the corner). Each entry is how the transient's operating point ended
(ngspice's own order: plain Newton, dynamic gmin, true gmin, source stepping, then a
transient operating point) and its Newton iterations (ngspice's counters, total less
transient).

*Before* (the clocks as they were; operating point and the first 1 ns of the transient):

| corner | 8 dB | 12 dB | 16 dB | 22 dB |
|---|---|---|---|---|
| tt | dynamic gmin, 1171 | source stepping, 1973 | source stepping, 1387 | source stepping, 1994 |
| ss | dynamic gmin, 455 | dynamic gmin, 638 | dynamic gmin, 833 | dynamic gmin, 543 |
| ff | **failed**, 2022 | dynamic gmin, 823 | dynamic gmin, 828 | **failed**, 1592 |

A failure ends as the one seen: every homotopy fails, then ngspice's transient operating
point stops ('timestep too small', initial timepoint) and ngspice exits with code 1.
Plain Newton never converged; in every run its first try met a singular matrix.

The same operating point with ck_i's phase swept over the period (0 to 140 ps in 20 ps
steps, 22 dB): at tt 7 of 8 phases needed source stepping, at ss 1 of 8, and at ff the
phase 0 failed (dynamic gmin at the other seven). On the project's 16 dB channel at ff the
phase 0 failed too, and 8 and 12 dB converged there.

**Cause, first part: the clocks at t = 0.** The bench clocks are B sources; at t = 0 each
sits where its phase puts it, anywhere from 0 V to vdd, and the phase follows the pulse's
cursor, so the channel. And ngspice's source stepping scales the independent V and I
sources from zero but not a B source (ASRCload takes no source factor): the homotopy then
starts from a circuit whose clock buffers see up to 0.7 V on their inputs with their supply
at 0 V. Held at 0 V, every clock is a source like the others.

*The quiet start alone* (each clock multiplied by an envelope that is exactly 0 V at
t = 0, below; operating point only):

| corner | 8 dB | 12 dB | 16 dB | 22 dB |
|---|---|---|---|---|
| tt | source stepping, 2405 | dynamic gmin, 607 | source stepping, 2132 | dynamic gmin, 682 |
| ss | dynamic gmin, 557 | dynamic gmin, 383 | dynamic gmin, 471 | source stepping, 949 |
| ff | dynamic gmin, 807 | dynamic gmin, 1131 | dynamic gmin, 679 | **failed**, 1253 |

With the quiet start the phase no longer matters, by construction (22 dB at ff: 1253
iterations and the same failure at phases 0, 40 and 100 ps and the bench's own), but the
channel still does.

**Cause, second part: the channel's nodes in the homotopy.** The channel carries no DC
current (the transmitter is behind 100 nF), so the slice's DC solution is the same on every
channel; yet the homotopies over the whole deck (dynamic gmin stepping puts its
conductance on every node, the channel's some 1200 included) succeed or fail by
numerical detail. The singular matrices that mark the failed tries name nodes with a plain
DC path (a trim line, tb5; the divider's ck2), the marks of a Newton iterate run away, not
of a floating node; the failing quiet deck at ff, 22 dB, converged by dynamic gmin stepping
with the default solver instead of KLU (1669 iterations).

## The fix

1. *A quiet start* (scripts/unmurk/lanepick.py, clock_source with start_s, and
   start_envelope): each bench clock is multiplied by the quintic smoothstep
   s(u) = u^3 (10 - 15 u + 6 u^2) of u = u2(time / 200 ps) (ngspice's clamp to [0, 1]).
   It is exactly 0 at t = 0 and exactly 1 from 200 ps on (so the clock is its old waveform
   to the last bit from there, 200 ps before the reset's release), its first two
   derivatives are 0 at both ends, it sets no breakpoint, and it is a polynomial of a
   bounded argument: no exp(), nothing to overflow. The reset is asserted at t = 0 and the
   transmitter sits at 0 V until T_RESET, as before. Other benches take the clock as it
   was (start_s=None), and so does clock_path_delay, whose measurement is unchanged.
2. *The slice's own DC run* (lanepick.dc_run_deck, dc_nodeset, with_nodeset; called in
   benches/lane.py's main): the lane deck less the transmitter, its coupling capacitors
   and the channel (DC_RUN_LEAVES_OUT), with its control block replaced by one operating
   point on ngspice's default solver, every node voltage written out; those voltages
   (1040 nodes) are the transient deck's `.nodeset`. With the quiet start nothing of the
   channel or of the phase reaches this run: its decks on the four channels differ only in
   the channel's `.include` (unused there) and in the clocks' phase, which is 0 V at t = 0,
   and at ff the 16 and 22 dB decks' runs took the same 1424 iterations to the same node
   voltages, digit for digit. It took 21 to 50 s of wall time on the loaded machine (1236
   to 2294 iterations).

The slice's DC run at the three corners, three sets of codes (A: 14, 0, trims 0, mask 0;
B: 15, 0, trims 3, -2, 1, -4, mask 8, 6; C: 10, 3, trims -5, 5, 2, -2, mask 20, 30), both
solvers: all 18 converged. Iterations:

| corner | default solver A / B / C | KLU A / B / C |
|---|---|---|
| tt | 1390 / 1243 / 1236 (dynamic gmin) | 1292 / 594 / 857 (dynamic gmin) |
| ss | 2294 (source stepping) / 1312 / 1311 | 559 / 763 / 300 (dynamic gmin) |
| ff | 1424 / 1458 / 1550 (dynamic gmin) | 867 / 640 / 894 (dynamic gmin) |

The default solver is kept for it: of the two, only KLU failed on the lane's own deck.

*After* (quiet start and the DC run's nodeset; operating point and the first 1 ns of the
transient):

| corner | 8 dB | 12 dB | 16 dB | 22 dB |
|---|---|---|---|---|
| tt | plain Newton, 4 | plain Newton, 4 | plain Newton, 4 | plain Newton, 4 |
| ss | plain Newton, 4 | plain Newton, 4 | plain Newton, 4 | plain Newton, 4 |
| ff | plain Newton, 5 | plain Newton, 5 | plain Newton, 5 | plain Newton, 5 |

No homotopy and no warning in any of them, and every first nanosecond ran (550 time points,
as before). Its transient iterations, 1949 to 2051, against 1970 to 2056 before where the
old deck ran: the envelope costs the transient nothing.

## Nothing moves after the start

The short deck by hand at tt (`UNMURK_CORNER=tt python3 benches/lane.py --codes 14,0
--compare 16`, 118 bits simulated, 34 compared, 16 dB), before and after, side by side,
each in a copy of the tree (0868444, and 0868444 with this change):

| | before | after |
|---|---|---|
| the transient's operating point | source stepping | plain Newton from the DC run |
| bit errors / compared | 0 / 34 | 0 / 34 |
| eye width (UI) | 0.8828343 | 0.8828343 (the same to 1e-10) |
| energy (pJ/bit), latency (bits), ck_i delay (ps) | 0.1119, 46, 125.82 | 0.1119, 46, 125.82 |
| time points of the transient | 5552 | 5552, the same times |
| CPU s of transient (paired runs) | 418.9 | 404.4 |

The received bits are the same from bit 45 on (the first that carries data; every compared
bit); bits 8 to 12, decisions made before any data reaches the slicers, fell otherwise.
The CTLE output differs by at most 75 uV from 1 ns on and 50 uV over the compared bits;
ck_word by 0.1 uV from 2 ns on. The quiet start alone gave the same figures (eye width
within 1.2e-7 UI, 5552 time points, 418.7 CPU s of transient beside the first 'before' run's
421.9).

## The defined latch states

**What was seen.** The slice's DC run (the source of the transient's `.nodeset`) converged
only by ngspice's dynamic gmin stepping, after its plain Newton try failed, and had no
fallback of its own. In its solution all four slicers' set-reset latches sat at their balance
point, lat_n = lat_p = 0.3805 V at tt (0.3758 V at ss, 0.3933 V at ff), and the transient's
first point, Newton from that `.nodeset`, kept them there (4 or 5 iterations, the same eight
nodes mid-rail at t = 0): a start on a metastable latch. In the runs below the deserialisers'
and the divider's nodes all sat at a rail in the DC solution (fp0 included: its master node
at about 1 uV); the latches at mid-rail were the slicers' alone. At ff with codes 15/0 and
trims 0 the DC run as it was failed outright: dynamic gmin, true gmin and source stepping
failed, then ngspice's transient operating point stopped with 'timestep too small' (34,893
iterations, about 11 minutes); the bench would have stopped there.

**The change** (scripts/unmurk/lanepick.py, benches/lane.py).
1. *A tie on one node of each bistable, in the DC run only.* SLICE_BISTABLES and
   CELL_LATCHES list the slice's bistables in one place, with how each was found (the pairs
   of gates that feed each other in strongarm.sp, deser_1to4d.sp, deser_1to4.sp and
   clk_div.sp): each slicer's set-reset latch (lat_n / lat_p; nothing of the trim), both
   latches of every master-slave flip-flop of the four deserialisers (fa, fb, fc, fp0..fp3,
   fw0..fw3, and fd, fe in deser_1to4) and of the divider's f2, f4: 104 latches in nine
   instances. dc_run_deck adds a 100 kohm resistor from one node of each (addressed from
   the deck, e.g. xrx.xsde.lat_n) to a rail; the transient deck has none. The node of each
   is checked against the deck before the run (its instance of the cell named, the node an
   internal node of that cell, every instance of those cells in rx_slice listed), and a
   node that is not there fails the bench, named. The rails agree with one another and with
   what the DC run's levels (clocks low, reset asserted) make of them: every master node
   low, a falling-edge flip-flop's slave node high (it follows its master), a rising-edge
   flip-flop's slave node low, lat_n high, the divider's nodes high (as its reset sets them).
   A first choice tied the rising-edge flip-flops' slave nodes high too: the DC run at
   tt, ss and ff left those eight (fa in each deserialiser, fd and fe in the error ones) low
   all the same, at 0.057 to 0.088 V against their ties. A 100 kohm tie biases a latch, it
   does not overpower one; with the ties as they are no tie ended on the other side of its
   node in any run below, and the DC solution is then the untied circuit's own up to the
   ties' leakage.
2. *The latch check.* check_latch_states fails the bench when a latch node of the DC
   solution (every node of every listed latch, 232 nodes) lies between 20 % and 80 % of
   the supply, naming each such node and its voltage, or when one is not in the solution.
3. *The methods in turn.* dc_solve runs the DC run by plain Newton, then gmin stepping
   (dynamic, then true gmin), then source stepping, each a run of its own (lane_dc_try1,
   _try2, _try3) with ngspice's other ways switched off by its `optran` command, whose
   step of 0 also deselects ngspice's transient operating point: that fallback's end is
   not a DC solution, and a try that took one would be refused. Each try is said on
   stderr (the converged one as a figure-free line, e.g. `lane tt: the DC run converged by
   gmin stepping`), and the bench prints `dc_method` (1, 2 or 3) and `dc_iterations`.
   ngspice's own limits are counts (100 Newton iterations a solve: itl1 and itl2 are
   floored at 100); no try has a limit in seconds.

**The checks.** Runs by hand (ngspice-45, one thread each, two at a time beside other
runs on the machine), on the lane's own deck (build_deck, called from a small script outside
the project with fixed codes, trims and mask, ck_i's delay fixed at 60 ps: every clock is
0 V at t = 0, so the phase does not reach the DC run), 'before' the DC run as it was
(ngspice's own order of methods, no ties), 'after' with this change. The DC run leaves the
channel out, so its deck is the same on every channel; the transient's first point (a
`tran` of 3 ps from the DC run's `.nodeset`, on the whole deck with its channel) was run on
the 8, 12 and 16 dB channels and, at ss, on two longer variants of the 16 dB channel made
for this check (the same RLGC ladder written by the channel bench's netlist writer with a
438 mm and a 570 mm trace: 19.99 and 26.02 dB at 6.25 GHz; kept in /tmp, not project
channels; marked * below). Codes: boost / peak width, then the four trims (data_e, data_o,
err_a, err_b) and the mask's threshold code. "Worst latch node": the checked latch node
nearest mid-rail and its distance from vdd/2 (a distance of vdd/2, 350 mV at tt, 332.5 at ss
and 367.5 at ff, is a node at a rail); iterations are ngspice's total (`rusage totiter`) of the run that
converged, less the transient's own for the first point.

| corner | codes | before: DC run | before: worst latch node | after: DC run (tries, iterations) | after: worst latch node | first point (channels, dB): before / after |
|---|---|---|---|---|---|---|
| tt | 15/0; 0, 0, 0, 0; 0 | dynamic gmin, 1249 | xrx.xsdo.lat_n 0.3805 V, 30.5 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1446 | xrx.xdiv.f2_m 0.7000 V, 350.0 mV (0 mid-rail) | 8, 12, 16: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| tt | 11/1; 3, -2, 1, -4; 8 | dynamic gmin, 1671 | xrx.xsde.lat_n 0.3805 V, 30.5 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1469 | xrx.xdiv.f2_m 0.7000 V, 350.0 mV (0 mid-rail) | 8, 12, 16: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| tt | 0/0; -5, 5, 2, -2; 20 | dynamic gmin, 1583 | xrx.xsde.lat_n 0.3805 V, 30.5 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1560 | xrx.xdiv.f4_m 0.7000 V, 350.0 mV (0 mid-rail) | 8, 12, 16: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| ss | 15/0; 0, 0, 0, 0; 0 | dynamic gmin, 1313 | xrx.xseb.lat_n 0.3758 V, 43.3 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1006 | xrx.xsde.lat_p 0.0001 V, 332.4 mV (0 mid-rail) | 8, 12, 16, 20*, 26*: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| ss | 11/1; 3, -2, 1, -4; 8 | dynamic gmin, 1573 | xrx.xsde.lat_p 0.3758 V, 43.3 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 630 | xrx.xsde.lat_p 0.0001 V, 332.4 mV (0 mid-rail) | 8, 12, 16, 20*, 26*: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| ss | 0/0; -5, 5, 2, -2; 20 | dynamic gmin, 1562 | xrx.xsea.lat_n 0.3758 V, 43.3 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 453 | xrx.xsea.lat_p 0.0001 V, 332.4 mV (0 mid-rail) | 8, 12, 16, 20*, 26*: plain Newton, 4; 8 latch nodes mid-rail at t = 0 / plain Newton, 4; 0 latch nodes mid-rail at t = 0 |
| ff | 15/0; 0, 0, 0, 0; 0 | **failed** (every method and the transient op), 34893 | - | plain Newton failed 101, gmin stepping converged 1228 | xrx.xdiv.f2_m 0.7350 V, 367.5 mV (0 mid-rail) | 8, 12, 16: none (no DC solution) / plain Newton, 5; 0 latch nodes mid-rail at t = 0 |
| ff | 11/1; 3, -2, 1, -4; 8 | dynamic gmin, 1551 | xrx.xsde.lat_n 0.3933 V, 25.8 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1234 | xrx.xdiv.f2_m 0.7350 V, 367.5 mV (0 mid-rail) | 8, 12, 16: plain Newton, 5; 8 latch nodes mid-rail at t = 0 / plain Newton, 5; 0 latch nodes mid-rail at t = 0 |
| ff | 0/0; -5, 5, 2, -2; 20 | dynamic gmin, 2654 | xrx.xsdo.lat_n 0.3933 V, 25.8 mV (8 mid-rail) | plain Newton failed 101, gmin stepping converged 1234 | xrx.xdiv.f4_m 0.7350 V, 367.5 mV (0 mid-rail) | 8, 12, 16: plain Newton, 5; 8 latch nodes mid-rail at t = 0 / plain Newton, 5; 0 latch nodes mid-rail at t = 0 |

(codes: boost/peak width; trims of data_e, data_o, err_a, err_b; mask threshold code. The
first point's entries are the same on every channel of the row, the longer variants
included: nothing of the channel reaches the start. The 'before' first point at ff with
15/0 could not be run: its DC run has no solution to start from.)

**What decided convergence.**
- The DC run's own plain Newton try (from 0 V) failed in every run, before and after
  (101 iterations, ngspice's floor of 100 a solve): the ties do not make it converge.
- Gmin stepping (dynamic) converged in every run after, in 453 to 1560 iterations (14 to 34 s
  of wall time on the loaded machine, the failed Newton try included). Before, dynamic gmin
  converged in 1249 to 2654 iterations where it converged at all, always with the eight
  set-reset latch nodes at mid-rail; at ff with 15/0 and trims 0 it and every later method
  failed, and with the ties the same deck converged by gmin stepping in 1228 iterations.
  Source stepping, the third method, was never reached in these runs. Run alone on the
  same DC decks (15/0, trims 0; by hand, the dc_solve of this change given that one method)
  it converged with the ties in 76 (tt), 72 (ss) and 81 (ff) iterations, 2.2 to 2.6 s, to
  the gmin stepping's solution (every latch node within 0.01 uV of it, every node within
  0.33 mV), and without them in 221 iterations at tt with the eight set-reset latch nodes
  mid-rail, and not at all at ff (449 iterations): it is the ties that decide it. The order
  of the methods was left as it is (gmin stepping second); source stepping first would save
  some 20 s of the DC run's 25 to 35 s.
- The transient's first point from the new `.nodeset` is plain Newton in 4 (tt, ss) or 5
  (ff) iterations, as before, on every channel, and now with every latch node at a rail at
  t = 0 (before: the eight set-reset latch nodes stayed mid-rail at t = 0: the metastable
  point carried into the transient).
- The first choice of ties (the rising-edge flip-flops' slave nodes high, the rest as now)
  converged by gmin stepping too (tt 15/0: 1446 iterations; tt 11/1: 1380; ss 15/0: 1009; ff 11/1: 1325;
  ff 15/0: 1226; ss 0/0: 632), with no latch node mid-rail, but with the eight slave nodes
  against their ties (0.057 to 0.088 V) and 6 Newton iterations at the first point instead
  of 4 or 5.
- After, no node at all inside a slicer, deserialiser or the divider (not only the listed
  latch nodes) lay between 20 % and 80 % of the supply in any DC solution above.

**The bench by hand, before and after.** `UNMURK_CORNER=tt python3 benches/lane.py --codes
14,0 --compare 16` (103 bits simulated, 34 compared, the 16 dB channel), on this change and on
a copy of the tree before it (084e07b), side by side: the same figures, 0 errors in 34 bits,
eye width 0.8689 UI, energy 0.1115 pJ/bit, latency 46 bits, ck_i delay 125.82 ps, every line
of stdout the same but the CPU seconds and the new dc_method = 2, dc_iterations = 1443
(stderr: `lane tt: the DC run converged by gmin stepping`, after the plain Newton try's line).
The same 3876 time points at the same times; the CTLE output differs by at most 1.4 uV from
1 ns on and 0.3 uV from 2 ns on, ck_word by 0.5 uV from 2 ns on; of the received bits only
bits 0 to 7 and 10 to 12 differ, decisions made before any data reaches the slicers; every
received bit from bit 13 on, so every compared bit, is the same. CPU s of the transient 315.8 after, 336.0 before (the two runs
side by side on a loaded machine: no figure of cost).

**What was not run.** The DC run itself was run on the 16 dB deck only at each corner and
set of codes: its deck leaves the channel out, and the decks on the other channels differ
from it only in the channel's `.include`, which the DC run does not use. No whole lane run
at ss or ff, no sign-off run, no run with the parallel change's trim lines (the list names
only lat_n and lat_p inside the slicers, so it does not depend on the slicer's trim ports),
no run with the wire loads changed. The source stepping try was not reached in the lane; the
tests run the whole chain on a small deck that no method solves.

## The checks again, on the cell without its decoder

The table above was run on the strongarm that still held its trim decoder. On the cell that
takes its trim lines from the logic (circuits/strongarm.sp, 10 lines, 79 devices) the same
checks were run again, by hand on this tree, each set of codes through the bench's own DC run
(`lanepick.dc_solve` with the ties and the latch check, as benches/lane.py calls it), then
the transient's first point (a `tran` of 3 ps from its .nodeset) on each channel: the 8, 12
and 16 dB channels at every corner, and at ss also the two longer variants of about 20 and
26 dB (kept apart from the project, as above). Before these, with a 14-line cell, no method
converged at all: the slice then had 107 ports, past what ngspice reads right (notes: the
slice's ports); that was the cause, not the latches.

| corner | codes (boost/pw; trims; mask V) | method that converged | Newton iterations | worst latch node from mid-rail | first point: Newton iterations (every channel) |
|---|---|---|---|---|---|
| tt | 15/0; 0,0,0,0; 0 | gmin stepping | 1445 | 350.0 mV | 4 |
| tt | 11/1; 3,-2,1,-4; 8 | gmin stepping | 1445 | 350.0 mV | 4 |
| tt | 0/0; -5,5,2,-2; 20 | gmin stepping | 1361 | 350.0 mV | 4 |
| ss | 15/0; 0,0,0,0; 0 | gmin stepping | 1321 | 332.4 mV | 4 (also on 20 and 26 dB) |
| ss | 11/1; 3,-2,1,-4; 8 | gmin stepping | 1320 | 332.4 mV | 4 (also on 20 and 26 dB) |
| ss | 0/0; -5,5,2,-2; 20 | gmin stepping | 1321 | 332.4 mV | 4 (also on 20 and 26 dB) |
| ff | 15/0; 0,0,0,0; 0 | gmin stepping | 1156 | 367.5 mV | 5 |
| ff | 11/1; 3,-2,1,-4; 8 | gmin stepping | 1242 | 295.3 mV | 6 |
| ff | 0/0; -5,5,2,-2; 20 | gmin stepping | 1191 | 367.5 mV | 5 |

In every solution each block's supply net behind the supply split's ammeters was within 1 mV
of vdd (the check that would have caught the 107-port slice's loose supply). Plain Newton
failed first in every set and source stepping was not reached. The lanes of a whole sign-off
run (the logic's codes, 16 dB, tt / ss / ff) are in the note on CI's time.
