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
