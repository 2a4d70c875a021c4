# mismatch bench: its cost, 2409 CPU s a corner, now about 1000 to 1150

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
