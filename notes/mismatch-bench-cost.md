# mismatch bench: its cost, 2409 CPU s a corner, then about 1000 to 1150, now 740 to 860

**Symptom.** The mismatch bench as first built (20 draws, 80 copies of the front end, one
for each draw and slicer; the untrimmed search, the trim range, the real offset_cal's 8
steps and the trimmed search, 24 transients in all) took 2409 CPU s at tt (1976 s of wall
time in two ngspice processes), measured by mismatch at tt (its `cpu_s`), and 3046 CPU s at
ss (2306 s of wall time); at ff it did not finish.  About 360 to 600 CPU s a corner were
aimed at, so that CI can run the three corners on two cores.

**Cause.** The transistors' time, not the searches' length.  A step was one transient of
every copy from its own DC operating point to one decision: about 80 to 95 Newton
iterations of gmin stepping for the operating point and about 200 for 140 ps at a 3 ps
step limit, for each of 80 copies of the whole front end (pads, rx_term, cal_sw, bias_gen,
two CTLE stages, thr_dac, strongarm, clk_buf: about 260 BSIM-CMG devices a copy).  BSIM-CMG
through OSDI costs 3.0 ms a copy a Newton iteration with 8 copies in one process and about
6 ms with 80: about 100 CPU s a step.

**Fix.** The bench now decomposes at the calibration point (benches/mismatch.py, header):
with zero pad difference, and in the calibration state, the CTLE's output is DC, so each
draw's front end is one operating point (a deck a draw: a DC sweep of the cal line over 0
and vdd), and the slicers are searched in one bank of 80 instances (strongarm, its
thr_dac, its clk_buf, the deserialiser's input stage) whose inputs stand at the draw's
CTLE output behind a network with the CTLE's measured output impedance.  The bank is one
transient for the whole bench, stopped in each reset phase (ngspice pipe mode, `alter`),
one decision an instance a clock cycle: a warm-up, 4 cycles for the untrimmed search
(window from the delvtrand prediction), offset_cal's 8 steps, 4 for the trimmed search
(window from offset_cal's last decision).  17 cycles in all, no operating point after the
first.  The trim-range steps are gone (offset_cal's flag counts the unreachable).

**Result**, measured by mismatch (20 draws, two ngspice processes, 2 ps step limit):

| corner | offset_untrimmed_mv | offset_trimmed_mv | trim_flagged | resolution (trimmed / untrimmed) | cpu_s | wall |
|---|---|---|---|---|---|---|
| tt | 49.84 | 5.25 | 0 | 0.50 / 1.00 mV | 1120 | 580 s |
| ss | 50.16 | 5.25 | 0 | 0.50 / 1.00 mV | 1175 | 605 s |
| ff | 48.94 | 6.25 | 0 | 0.50 / 1.00 mV | 1191 | 610 s |

At tt: 40 CPU s the harness's build, 63 the front ends, 1016 the bank (about 60 CPU s a
clock cycle for 80 instances at 2 ps); ss and ff alike.  Every corner finishes, with no
retried transient, none flagged, no decision unresolved.  Against the first bench (by hand
at tt and ss, 0.75 mV resolution): 49.90 / 50.21 mV untrimmed and 4.90 / 5.05 mV trimmed.
The bank's cost sets the total; at 2 ps it is about twice the 600 CPU s aimed at.

**Tried** (runs by hand, two draws at tt unless said; run folders under
build/mismatch_dev/):

| change | effect |
|---|---|
| the decomposition against the first bench (a full front end a copy, two draws at tt, 0.75 mV brackets) | untrimmed offsets of the bank at 1 ps (0.125 mV brackets) within 0.7 mV of it; codes the same for six of the eight slicers, one apart for two |
| the bank's step limit 1 / 2 / 3 / 4 ps | untrimmed trip points the same within one 1 mV bracket; trimmed offsets at 2 ps within 0.5 mV of 1 ps, at 3 and 4 ps up to 2.0 and 2.5 mV lower at codes 7 to 11 (one code differed at 4 ps); 2 ps kept |
| the whole bench at 4 ps, tt (20 draws, measured by mismatch) | 829 CPU s (430 s of wall time) against 1120; the same worst figures (49.84, 5.25 mV), but 17 of 80 codes one apart from those at 2 ps and trimmed offsets at the same code up to 2.0 mV apart |
| the same at ff, 2 against 1 ps | trimmed offsets within 0.5 mV in five of eight, 1.5 mV in one, two codes one apart; 2 ps kept |
| step limit 5, 6, 8, 10 ps, with and without rshunt = 1e9, trapezoidal and Gear | a singular matrix at a trim capacitor's internal node or line, then 'timestep too small', in the first or second evaluation |
| trtol = 1, reltol = 1e-4, reltol = 2e-3, abstol / vntol looser, at 4 ps | the same time points (tmax alone sets them: ngspice's truncation control does not shorten the step) and the same trip points; Newton iterations within 3 % (about 4 a time point) |
| per-instance cost against the step limit (17 cycles, 8 instances) | 3312 / 3829 / 5181 Newton iterations at 4 / 3 / 2 ps |
| code changes straight onto the trim pins | at 4 ps a singular matrix at a select line (xs_2.di_gp2) in the first offset_cal step; the trim lines now come through 10 kohm |
| no rshunt (the NMOS trim capacitors) | every run at 1 to 4 ps ran without it |
| two front-end decks of ten draws | 111 CPU s, against about 3 s a draw in a deck of its own; a deck a draw kept |
| harness build at -O0 against -O2 (20 instances) | 36 against 64 CPU s (by hand); -O0 kept |
| bank decks of 40 instances against 4 | about 2.5 against 2.1 ms an instance a Newton iteration (different machine load) |
| untrimmed window +-16 mV (5 halvings) | the delvtrand prediction lay within 1.5 mV of every trip point at tt (80 slicers), 0.5 mV at ff: +-8 mV and 4 halvings kept |

**Left open.** 600 CPU s a corner is not reached: the bank at 2 ps costs about 1000 CPU s
(17 clock cycles of 80 instances, about four Newton iterations a time point at about 2.5 ms
an instance an iteration, nearly all of it BSIM-CMG's evaluation, the trim logic's static
gates and the thr_dac's included).  A 4 ps step limit gives 829 CPU s at tt at the accuracy
above.  What would reach 600 at 2 ps accuracy: a step limit that follows the clock (fine
in the evaluation, coarse in the reset phase), which ngspice's transient does not offer
(tmax is one number for the run, and its truncation control does not shorten the step
here); or fewer clock cycles (the untrimmed search at 2 mV would take 3 instead of 4).

## The last bracket counted with noise: the cost before and after

offset_cal now bisects in six steps and then counts 1024 decisions at each of its last
bracket's two codes (notes: offset_cal with noise-free decisions).  The bench measures
each slicer's trip point at both codes (four cycles each, the trimmed search of before,
0.5 mV) and makes the 1024 decisions from it and seeded samples of the CTLE's noise, whose
rms its own `.noise` run gives (3 to 8 CPU s); the trimmed offset is the trip point at the
code chosen, so the separate trimmed search (four cycles) is gone, and the untrimmed
window is -+4 mV (three halvings to 1 mV) instead of -+8 mV (four).  Bank cycles: 17
before (warm-up, 4 untrimmed, 8 offset_cal, 4 trimmed), 18 after (warm-up, 3, 6 + 4 + 4).
A counted decision a cycle would have cost 2048 cycles.

Measured by mismatch (`signoff sim signoff/unmurk.toml mismatch --corner C` at nice 10,
20 draws, two ngspice processes; CPU s of every child, the harness's build included).
The CPU seconds of the same run vary with the machine's load by 20 % or more (the bank
cost 46 to 62 CPU s a cycle in these runs), so before and after are compared in pairs run
one after the other:

| run | commit | corner | bank cycles | cpu_s | bank, CPU s a cycle | harness | front ends | noise | wall |
|---|---|---|---|---|---|---|---|---|---|
| before, 04:04 | a134c69 | tt | 17 | 1117.3 | 59.6 | 37.2 | 63.4 | - | 670 s |
| after, 05:02 | 1919383 | tt | 18 | 1054.7 | 52.6 | 42.7 | 58.6 | 3.2 | 547 s |
| before, 05:14 | a134c69 | tt | 17 | 1026.0 | 55.9 | 31.8 | 41.1 | - | 545 s |
| after, 04:41 | 1919383 | ss | 18 | 911.9 | 45.9 | 38.6 | 41.3 | 3.5 | 482 s |
| after, 04:53 | 1919383 | ff | 18 | 998.5 | 51.2 | 29.8 | 36.7 | 7.9 | 519 s |
| after (the -+8 mV window), 04:28 | 9065d65 | tt | 19 | 1289.3 | 62.0 | 43.4 | 62.3 | 2.7 | 666 s |

At tt the run after (05:02, 1054.7 CPU s) lies between two runs before: 5.6 % below the
first (04:04, 1117.3) and 2.8 % above the second (05:14, 1026.0), within the machine's
spread either way and within the 15 % of growth aimed at (CI's CPU time is tight).  With
the -+8 mV untrimmed window kept (19 cycles) it read 1289.3 CPU s, 15.4 % above the first
run before: the window's fourth halving was the cycle to drop.  Before at ss and ff:
1175 and 1191 CPU s in the first rows above (another day's load); after, 912 and 999.
The figures of the runs before (a134c69): 49.84 / 5.25 mV untrimmed / trimmed at tt, rms
2.79 mV after trim, every one of the 80 above zero, in both runs.
By the counts alone the bank grows by one cycle in 17 (6 %), the noise run adds 3 to 8
CPU s and the harness (the same 20 instances of a smaller offset_cal, the decisions of the
last bracket sent in lines of 4096 digits) about the same as before.

## Cycle 0 as offset_cal's first step, the harness in two files: one cycle in 18 and 10 CPU s

**Symptom.** 948 CPU s at tt on c9e5d74 (measured by mismatch, `signoff sim
signoff/unmurk.toml mismatch --corner tt` on two cores, 575 s of wall time): three corners
in CI take about 2,900 CPU s of this bench alone, and CI must come down to 350 CPU minutes
in all. (The tree before c9e5d74 did not run at all: main's cost table had the name of the
imported cost module, so its first line, the cost report, raised UnboundLocalError; c9e5d74
imports the module as cost_log.)

**Cause.** The bank: 862 of the 948 s, 18 clock cycles of 80 instances at about 48 CPU s a
cycle, nearly all of it BSIM-CMG's evaluation (rusage of one session: 461 of 498 s of its
analysis in the matrix load; 1505 time points for 18 x 160 ps at the 2 ps step limit, no
point rejected, 3.7 Newton iterations a point). One of the 18 cycles, the warm-up, gave no
decision that was used. The harness's build took 31.6 s, most of it not the logic: the
runtime's three files, two precompiled headers and fourteen files of generated code.

**Fix.**
- Cycle 0 is offset_cal's first bisection step. That step always asks for code 0 of every
  slicer at its calibration level, which is the bank's state at its start (trim zero), so
  the bench runs it as cycle 0 and answers the harness's first request with its decisions;
  any other first code fails the bench. The input network's nodes start at their DC levels
  (`.ic`), cycle 0 is re-read from the waveforms, counted in input_residue_mv and
  unresolved_decisions, and checked in cal_level_error_mv like every other step.
- The harness is built with VM_PARALLEL_BUILDS=0 (one file of fast code, one of slow):
  18.2 against 27.3 CPU s by hand (20 instances, the same generated code), 18.0 in the run.

**Result**, measured by mismatch at tt, one run after the other on the same two cores:

| run | commit | bank cycles | cpu_s | harness | front ends | bank | a cycle | wall |
|---|---|---|---|---|---|---|---|---|
| before, 10:53 | c9e5d74 | 18 | 948.2 | 31.6 | 48.6 | 862.2 | 47.9 | 575 s |
| after, 11:15 | 59c12a6 | 17 | 831.4 | 18.0 | 42.0 | 767.2 | 45.1 | 913 s |
| after at ss, 11:31 | 59c12a6 | 17 | 741.6 | 22.1 | 28.4 | 687.0 | 40.4 | 672 s |
| before at ss, 11:47 | c9e5d74 | 18 | 815.7 | 30.5 | 32.3 | 747.2 | 41.5 | 438 s |
| after at ff, 11:57 | 59c12a6 | 17 | 856.2 | 21.2 | 41.3 | 779.1 | 45.8 | 453 s |
| before at ff, 12:06 | c9e5d74 | 18 | 795.8 | 28.0 | 29.8 | 728.0 | 40.4 | 414 s |
| after at ff again, 12:15 | 59c12a6 | 17 | 791.3 | 17.0 | 36.8 | 724.6 | 42.6 | 416 s |

The CPU seconds of these runs follow the machine's load more than the cut: other work, not
pinned, ran on the same two cores, and the same work cost more CPU then (the front ends 29.8
to 48.6 s, the noise run 1.9 to 11.4 s; the bank's matrix load 59.7 ms a Newton iteration of
a session in the run before at ff, 63.8 in the second run after at ff, 82.4 in the run
before at tt). What the cut itself takes away is counted in work, not seconds: at ff a bank
session took 5615 Newton iterations at 1505 time points before and 5305 at 1422 after (17 /
18 of it; the same in both runs after, whose figures are the same to the last digit), and
the harness's build 9 to 13 s less. At equal load that is about 40 + 10 CPU s a corner,
about 6 %, not the 117 (tt) and 74 (ss) of the pairs above, nor the 60 more of the first
pair at ff: the pairs differ by their load. Figures, before -> after: offset_trimmed_mv 2.75 -> 2.75, its rms 1.45 ->
1.45, worst signed -2.75 -> -2.75, largest and smallest 2.75 / -2.75 as before, 35 / 45 ->
36 / 44 above / below zero, 0 at zero; every one of the 80 codes the same, and 79 of the 80
trimmed offsets. The one that moved: draw 18 err_b, code 2 both times, -0.25 -> +0.25 mV;
its trip point at code 2 lies within 0.25 mV of the calibration level, the bisection's
noise-free decision there went the other way, and the last bracket was (1, 2) instead of
(2, 3). picks_nearer 77 of 80 as before; offset_upper_code_mv 5.25 as before, its rms 2.80
-> 2.74. Untrimmed: offset_untrimmed_mv 49.84 as before, rms 20.16 -> 20.29, 12 of 80 trip
points one 1 mV bracket apart (68 the same). input_residue_mv 0.486 -> 0.508,
prediction_error_mv 1.50 both times, no decision unresolved, none flagged.
At ss, before -> after: offset_trimmed_mv 2.25 -> 2.25, its rms 1.27 -> 1.27, worst signed,
largest and smallest as before, 46 / 34 -> 47 / 33 above / below zero; every code the same,
79 of 80 trimmed offsets the same, the one that moved draw 10 data_e, code 0 both times,
-0.25 -> +0.25 mV (the decision of cycle 0 itself at code 0 the other way: last bracket
(-1, 0) instead of (0, 1)); picks_nearer 78 as before; offset_upper_code_mv 4.75 -> 4.25
and its rms 2.16 -> 2.10 (that slicer's upper code is now 0, 0.25 mV, not 1, 4.75 mV);
offset_untrimmed_mv 50.16 as before, rms 20.45 -> 20.43, 7 of 80 untrimmed trip points
one bracket apart; input_residue_mv 0.404 -> 0.433.
At ff, before -> after (both runs after alike): every code and every one of the 80
trimmed offsets the same (3.25 mV, rms 1.68 mV, 29 / 51 above / below zero, picks_nearer 75,
offset_upper_code_mv 6.25), offset_untrimmed_mv 48.94 as before, rms 20.05 -> 20.28, 24 of
80 untrimmed trip points one bracket apart; input_residue_mv 0.577 -> 0.589.
Why this is still right: what moved lies within the input residue of a test level. A
decision within about 0.5 mV of a trip point follows the cycles before it (the kickback that
the CTLE's output network holds), and the cycle before the untrimmed search (now at the
calibration level, formerly 4 mV below the first test) and before the second bisection step
(now the untrimmed search's last, formerly the first step) are other cycles now. A 2-draw
run by hand at tt before and after gave the same codes, trimmed offsets and counts, and 2 of
8 untrimmed trip points one bracket apart.

**Tried, not kept** (tt unless said):

| change | effect |
|---|---|
| code b's window from code a's measured trip point and the strongarm's step range (3.53..5.76 mV, its header) | on the run before, with the range widened by 0.25 mV each way, 58 of 80 windows still needed four halvings (the bank's cycles go by the slowest instance); without the widening some trip points fell outside their windows. The steps of the 80 last brackets read 3.0 to 5.5 mV (codes -12..10): about 5.25 where only bit 0 changes, 3.5 to 4 at a carry, so a window three halvings wide needs each code's own step, which this bench does not measure |
| the untrimmed search in two halvings | a -+2 mV window finds a trip point within 1 mV of the prediction only; the prediction was up to 1.5 mV off at tt (2.5 at ss), and a least-squares gain on each pair left 1.08 mV at 1 mV brackets |
| the front ends' gmin stepping in three steps (`gminsteps=3`) | 315 -> 239 Newton iterations a deck (about 10 CPU s of 42 in all), but the operating point moves by 0.64 uV; `gminfactor=100` 301 iterations; without `noopiter` 317; a sweep of the cal line in 2, 4 or 8 steps still went through gmin stepping two or three times |
| the front ends from `.nodeset`s of another draw's operating point (draw 3's, by hand, for draws 3, 4, 7) | 315 / 353 / 331 -> 180 / 299 / 203 Newton iterations, but draw 7's CTLE output difference 7.45 uV off its own solution from gmin stepping: the operating point is not unique to the microvolt the bench prints (cal_level_error_mv, the calibration state less the zero-difference output) |
| the harness without module inlining (`-fno-inline`) | 24.2 against 27.3 CPU s, 17.5 with VM_PARALLEL_BUILDS=0 against 18.2: not kept |

**Left open.** About 700 CPU s a corner is not reached: the runs after read 742 (ss), 791
and 856 (ff) and 831 (tt) CPU s. The bank's 17 cycles are each a decision every instance
needs (the untrimmed search's 3, the bisection's remaining 5, the last bracket's 4 at each
of two codes), and a cycle costs 40 to 46 CPU s of device
evaluation at the 2 ps step limit, which is kept (at 3 and 4 ps the trim's effect read up to
2.0 and 2.5 mV low, above). What would reach it: each code's own trim step as the bench's
own measurement (a code-b window three halvings wide), or a cheaper cycle (a step limit that
follows the clock, which ngspice's transient does not offer).
