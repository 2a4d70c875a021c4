# The logic's flow and its cost

**Symptom.** The first run of unmurk_ctrl through the stock OpenROAD flow on asap7
(flow/config.mk at CORE_UTILIZATION 45, PLACE_DENSITY 0.60; by hand, 6 threads on an
8-core machine shared with two ngspice benches; the logic of commit a134c69, 1,331
flip-flops, 8,306 cells after synthesis, 10,160 with the flow's own) met every flow row
(setup slack 58.6 / 140.0 ps at slow / fast, hold 48.8 / 17.3 ps, 0 violations after
detailed routing, 5 % derate, 0.64 ns) but cost 30.5 minutes of wall time and 93 CPU
minutes (5,438 s user, 170 s system). CI runs the flow twice (the bench and its fault).

**Cause.** Detailed routing took 72 of the 93 CPU minutes: its first pass left 2,432
violations (24 CPU minutes), and the next pass, which reroutes every region with a
violation, cost as much again (26 CPU minutes). Global congestion was low (12 % of the
routing resource, no overflow): the violations are local, where the cells stand densest.
Every other stage together took 21 CPU minutes (each of the flow's 15 steps reads both
corners' Liberty again, about 10 s a step).

**Fix, and what each cut cost.** Trials 1 to 3 by hand on the same machine, 5 or 6
threads; trials 4 to 6 by hand with 3 threads (`taskset -c 5-7 make flow`, NUM_CORES 3)
on the logic of 560c877 (the logic of CI 8a3a3c2: 1,087 flip-flops, 6,940 cells after the
flow's synthesis, 9,260 instances at detailed routing), on a machine loaded by other
benches throughout:

| Run | Logic | Settings (utilisation, density; other) | Threads | First pass violations | Routing CPU min | Flow CPU min, wall min | Setup slow / fast (ps) | Hold slow / fast (ps) | Violations |
|---|---|---|---|---|---|---|---|---|---|
| trial 1 | a134c69 | 45 %, 0.60 | 6 | 2,432 | 72 | 93, 30.5 | 58.6 / 140.0 | 48.8 / 17.3 | 0 |
| trial 2 | 315d539 (time-outs 24 bits, 1,291 flip-flops) | 35 %, 0.45 | 5 or 6 | 1,870 | 48 | 67, 23.3 | 65.5 / 145.7 | 40.8 / 16.4 | 0 |
| trial 3 | 315d539 | 30 %, 0.40 | 5 or 6 | 1,759 | 44 | 68, 24.2 | 54.3 / 135.1 | 40.6 / 15.2 | 0 |
| trial 6 (560c877's settings) | 560c877 | 35 %, 0.45 | 3 | 1,856 | 30.3 | 42.6, 30.2 | 24.4 / 149.7 | 44.1 / 17.3 | 0 |
| trial 4 (d2f4fed) | 560c877 | 35 %, 0.45; one site of padding each side of a cell at detailed placement | 3 | 1,664 | 29.5 | 37.5, 21.3 | 63.1 / 148.9 | 46.2 / 17.7 | 0 |
| trial 5 (ebbb45e) | 560c877 | as trial 4; routing layers M2 to M5 (clocks M4 to M5) | 3 | 1,750 | 27.6 | 35.8, 16.8 | 46.3 / 128.0 | 32.4 / 13.1 | 0 |

Trial 6 ran last, with the settings of 560c877 unchanged, to tell the cuts from the
threads. Each stage's CPU seconds (synth, floorplan, place, cts, grt, route, finish):
trial 6 33, 45, 199, 141, 251, 1816, 71 (2555); trial 4 29, 37, 158, 120, 74, 1769, 64
(2251); trial 5 25, 36, 152, 115, 89, 1658, 69 (2145). The synthesis and the floorplan
are the same work in all three, so their spread (25 to 33 CPU s) is the machine's load:
a difference of 5 % between two runs is within it.

Where the time goes (trial 6). The detailed router is 71 % of the run: its pin access
140 CPU s, then two passes over the whole die of 700 and 672 CPU s (the first left 1,856
violations, the second 172; in every trial here the second pass cost as much as the
first, after first passes of 1,664 to 1,856 violations), then 219 and 41 CPU s to reach 0. Global routing's step took 251 CPU s, 129
s of it in its own pin access. Each step of the flow loads the database and both
corners' Liberty again: the smallest OpenROAD steps (tap cells, fill) take 4 to 6 CPU s
each, some 70 CPU s over the run's 16 OpenROAD steps (3 %), left as it is (the flow's own
scripts do it).

- One site of padding a cell side at detailed placement (trial 4 against 6, kept): no
  two cells abut, so pin access, which works out the access of abutting cells together,
  took 15 s in the global route step and 19 CPU s in the router instead of 129 s and
  140 CPU s; the first pass left 1,664 violations instead of 1,856; the two full passes
  cost about the same (692 and 738 CPU s). The flow: 2251 CPU s instead of 2555 (-12 %).
  Cost: none in the rows; setup slack at slow 63.1 ps instead of 24.4, the other three
  within 1 ps; the same cell area (1134 um2), the same 57.2 um die.
- Routing layers M2 to M5 instead of M7 (trial 5 against 4, not kept): the router 1658
  CPU s instead of 1769 and the flow 2145 instead of 2251 (-5 %, within the load's
  spread; its first pass 663 CPU s against 692), while the slack fell at both corners
  (setup 46.3 / 128.0 ps, hold 32.4 / 13.1 ps) and the tree builder's hold repair stopped
  at -52.8 ps (RSZ-0064), leaving the global route step's repair to insert 200 hold
  buffers. flow/config.mk keeps the platform's M2 to M7.
- Threads: trial 6 and CI 8a3a3c2 ran the same settings on the same logic and gave the
  same figures to the tenth of a ps, in 2555 CPU s on 3 threads and in 4264 CPU s on 8
  threads beside CI's other benches (4438 in a run by hand beside three model benches).
  The bench now gives the flow at most 3 threads (benches/flow.py, FLOW_THREADS), as
  every run here had; CI has not run it so yet, and its wall time there may grow (21.3
  minutes by hand for trial 4, against 18.1 in CI on 8 threads).
- Not a trial: a synthesis alone with ABC's area script (ABC_AREA = 1) gave 7,352 cells
  and 984 um2 against 6,940 cells and 991 um2: more cells, so no flow was run with it.

No row lost in any trial: every slack is positive (hold at fast 13.1 ps the least) and
routing ends at 0 violations. flow/config.mk holds trial 4's settings. The figures stand
for 3 threads on a loaded machine; CI's load and its 8 threads have given up to 1.7 times
the CPU seconds for the same run.

The logic's size is the lever left: the router's two full passes are about 700 CPU s each
for 9,260 instances and 8,669 nets, so its time follows the logic's cells; earlier,
offset_cal alone was 2,564 of the 6,948 generic cells of a134c69 (428 flip-flops),
adapt_search 1,676 (244).

**In CI.** CI 8a3a3c2 ran the bench on the logic of that commit (1,087 flip-flops; offset_cal
sized to 183 of them; 6,340 generic cells): 4264 CPU s and 18.1 minutes on 8 threads
beside the other benches, setup slack 24.4 / 149.7 ps and hold slack 44.1 / 17.3 ps at
slow / fast, 0 violations. A run by hand on the same logic (`make flow`, beside three model
benches) gave the same figures value for value, in 4438 CPU s. CI runs the flow twice (the
bench and its fault): about 142 CPU minutes there; twice trial 4's 2251 CPU s is 75.
