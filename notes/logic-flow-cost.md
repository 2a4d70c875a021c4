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
routing ends at 0 violations. flow/config.mk holds trial 4's settings, with trial 9's global
routing and the reports skipped (trials 7 to 11, below). The figures stand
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
benches) gave the same figures, the bench's printed slacks, violations, derate and period each
equal to CI 8a3a3c2's to its printed digits, in 4438 CPU s. CI runs the flow twice (the
bench and its fault): about 142 CPU minutes there; twice trial 4's 2251 CPU s is 75.

## Trials 7 to 11: global routing's layers, padding, the reports no row reads

By hand, 3 threads (NUM_CORES 3, no pinning) on the 8-core machine beside other benches
(load average 3 to 11), each a full run of `benches/flow.py` in a copy of the tree; the logic
of 0868444, which a19a5d4 and bf87705 keep unchanged (1,087 flip-flops; 9,260 instances and
8,669 nets at detailed routing). Trials 7 to 10 on 0868444 with the settings named below;
trial 11 on bf87705's flow/ as committed. The router's passes: the violations each left, with
its CPU seconds in brackets.

| Run | Settings (against 0868444's) | Flow CPU s, wall s | Route stage CPU s | Router passes: violations left (CPU s) | Setup slow / fast (ps) | Hold slow / fast (ps) | Violations |
|---|---|---|---|---|---|---|---|
| trial 7 | none | 3193, 1938 | 2473 | 1664 (1068), 131 (936), 58 (313), 0 (60) | 63.1 / 148.9 | 46.2 / 17.7 | 0 |
| trial 8 | global routing's adjustment 0.7 on every layer, M2 to M7 (30 % of the tracks counted); IR drop and metrics reports skipped | 2635, 1330 | 2131 | 1405 (896), 79 (933), 45 (193), 0 (26) | 72.1 / 155.3 | 44.7 / 17.8 | 0 |
| trial 9 | adjustment 0.85 on M2 and M3, 0.5 on M4 to M7; reports skipped | 2312, 1028 | 1844 | 1412 (843), 62 (798), 22 (109), 0 (8) | 65.1 / 151.8 | 46.3 / 17.7 | 0 |
| trial 10 | as trial 9, two sites of padding a side | 2637, 1194 | 2144 | 1448 (961), 52 (896), 23 (168), 0 (22) | 63.2 / 150.7 | 43.3 / 18.2 | 0 |
| trial 11 (bf87705) | as trial 9 | 2153, 958 | 1707 | 1412 (707), 62 (808), 22 (108), 0 (7) | 65.1 / 151.8 | 46.3 / 17.7 | 0 |

Each stage's CPU seconds (synth, floorplan, place, cts, grt, route, finish): trial 7 49, 58,
201, 209, 120, 2473, 84; trial 8 47, 38, 136, 151, 79, 2131, 54; trial 9 39, 41, 116, 147, 85,
1844, 40; trial 10 44, 40, 118, 164, 80, 2144, 48; trial 11 39, 39, 109, 148, 71, 1707, 40.
Trial 11 repeats trial 9 figure for figure (every slack, every pass's count): the flow is
deterministic here, and the per-pass DRC reports that trials 8 to 10 wrote (the router's debug
flag `report`, for the counts below) changed nothing.

The totals are not paired: Yosys's synthesis, the same work in all five, took 34.4, 32.4,
27.0, 31.2 and 26.0 CPU s, and a fixed single-thread loop sampled every 20 s took 0.35 to 1.02
CPU s within trial 10 alone (its mean over the routing 0.61 there, 0.53 in trial 11). Two
measurements were therefore paired:

- The detailed router alone on trial 7's, 8's and 9's global routes, the three at once, one
  thread each: 2319, 2008 and 1893 CPU s. Pin access 29, 31, 24; the passes 943, 813, 789
  (first), 942, 912, 916 (second), 330, 210, 142 and 65, 29, 9 (third and fourth), with the
  same violation counts as on 3 threads. Trial 9's layers cut the router by 18 %, trial 8's by
  13 %.
- Each step that runs a metrics report, again on trial 7's results with and without the
  reports, back to back: the final step 65.7 CPU s, 52.1 without the IR drop, 43.6 without
  the metrics, 28.0 without both (the same slacks); floorplan 19.5 and 28.1 against 16.5 and
  14.7; detailed placement 38.9 and 35.8 against 11.5 and 16.3; cts 181.9 against 153.0; grt
  104.6 against 73.0. Some 130 CPU s a run (global placement's report not measured).

So the settings of bf87705 take about a fifth off the flow: on CI's 2066 CPU s (c86c255, of
which about 1630 in routing) some 300 s in the router and 130 in the reports, about 1640 CPU s
a run and 14 CPU minutes of CI's 259 for the bench and its fault. A third was not reached.

- Global routing's capacities (trial 9, kept; flow/fastroute.tcl). The platform's
  fastroute.tcl takes a quarter off every layer, so the global router, with every layer far
  from full (M2 26 %, M3 23 % of their counted tracks, M4 4 %), put the wires on the lowest
  layers: M2 and M3 carried 27.2 of the 31.0 mm routed in trial 7. Counting 15 % of M2's and
  M3's tracks and half of the others' left M2 and M3 4.1 and 7.6 mm of 30.5 (M4 10.0, M5 8.0),
  with 77,186 vias against 74,957. The first pass's shorts on M2 fell from 165 to 47 and its
  spacing violations on M3 from 83 to 29, the second pass left 62 instead of 131, and the
  passes after it took 151 CPU s instead of 395 (paired); the first pass 16 % less. 0.7 on
  every layer (trial 8) moved less wire (M2, M3 8.1 and 11.7 mm) and cut less; 0.8 on every
  layer left the global router with overflow on every layer (448 in all, on trial 8's tree
  with the global router alone), so M4 to M7 keep half their tracks. Slack: setup 65.1 / 151.8
  ps against 63.1 / 148.9, hold within 0.1 ps.
- Two sites of padding a side (trial 10, not kept): 1448 first-pass violations against 1412,
  31.3 mm of wire against 30.5, hold slack at slow 43.3 ps against 46.3, and the router's
  passes no shorter.
- The reports (kept): IR drop (PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty) and every
  step's metrics report (SKIP_REPORT_METRICS), read by no row; flow/final_corners.tcl now
  prints the design area that the bench records. The flow's images and its GDS (the layout
  plot reads it) stay.

Why the router's second pass stays as long as the first. A pass reroutes every net of each
7 x 7-gcell tile (0.57 um gcells: 4 um tiles, 225 on the die) that holds a violation. Trial 8's
1405 first-pass violations lay in 163 of the 225 tiles, 149 at the second pass's offset; with
any one type of violation left out 138 or more would still hold one, with the two largest
types left out 124. So the second pass reroutes the cell-dense two thirds of the die whatever
these settings do to the count (912 to 942 CPU s paired, against 789 to 943 for the first).
The largest type, the end-of-line keep-out (548 markers, 522 of them on M2, at 231 places
in trial 8), lies between the M2 access stubs of two input pins of one cell at 226 of the 231
places (AO21x1 45, OA211x2 32, AO221x1 28, NOR2x1 22, AO32x1 21, AND3x1 20, OA222x2 20): the
pin access's choice inside a cell, which global routing does not reach (on M2 564 in trial 7, 522 in trial 8,
402 in trial 9) and padding only a little (351 in trial 10).

Not run, with what was measured:
- Liberty: each OpenROAD step reads both corners' ten files, 5.8 to 7.6 CPU s (the same
  whether gzip'd or not: the parse, not the unzipping), some 100 CPU s over the run's 16
  steps; the flow's load_design reads them in every step and no variable skips it.
- Tie cells: 1,088 TIEHI cells, one for each flip-flop's set pin (asap7's only flip-flop with
  a reset has a set as well), 12.6 % of the nets, but touching 25 of trial 8's 1405 first-pass
  violations. Without the flow's tie fan-out repair (SKIP_REPAIR_TIE_FANOUT) one tie cell
  would drive 1,088 pins through a buffer tree: fewer nets, longer wire. Not tried.
- The router's own options (DETAILED_ROUTE_ARGS): nothing here points at its seeds, access
  points or via generation; its end iteration stays the flow's 64 (routing ends at 0).
- Threads: 3 throughout; the router's result does not move with them (the one-thread runs
  above gave the same counts).

The logic's size remains the lever: the two full passes are about 800 to 950 CPU s each for
8,669 nets here, so their cost follows the logic's cells.

## Trials 12 to 15: area synthesis, the end-of-line cells left out, no tie cells (not kept)

Four runs of the flow bench by hand (`signoff sim signoff/unmurk.toml flow`, each pinned to two
cores, on clones of eea7943 and, for trial 15, 4e5e36a, whose rtl/ and flow/ are the same; the
machine's load 12 to 15 from other work throughout), each with one change to flow/config.mk:

| Trial | Change | Instances at detailed routing | Router passes: violations left (CPU s) | Flow CPU s, wall s | Setup slow / fast (ps) | Hold slow / fast (ps) |
|---|---|---|---|---|---|---|
| 12 (as bf87705) | none | 9260 | 1412 (831), 62 (1202), 22 (131), 0 (10) | 2758, 2298 | 65.1 / 151.8 | 46.3 / 17.7 |
| 13 | ABC_AREA = 1 | 9725 | 1245 (829), 44 (1165), 7 (146), 1 (10), 1 (0), 0 (250) | 2878, 2327 | 69.7 / 147.4 | 21.5 / 5.8 |
| 14 | DONT_USE_CELLS: the platform's list and AO21x*, OA211x*, AO221x*, AO32x*, OA222x* (the cells whose two input pins' M2 stubs made most end-of-line markers) | 9447 | 1339 (790), 21 (1152), 5 (88), 0 (5) | 2600, 2192 | 47.1 / 142.3 | 47.6 / 11.6 |
| 15 | as 14, and SKIP_REPAIR_TIE_FANOUT = 1 (one tie net for every set pin) | 8283 | 1291 (1179), 32 (1359), 7 (118), 0 (25) | 3473, 2062 | 78.1 / 151.1 | 45.1 / 16.9 |

Every row met in all four (0 violations, 5 % derate, 0.64 ns). Trials 12 to 14 ran side by
side and compare; trial 15 ran mostly alone afterwards (its router at 1.9 CPU s a wall second
against about 1.2 for the three side by side), so only its counts compare. The router's second
pass stayed as long as its first in every trial (1150 to 1360 CPU s): trial 14 halved the M2
end-of-line markers of the first pass (402 -> 186) but its recheck markers grew (243 -> 335), and
the dense tiles still held violations. Not kept: trial 13 costs more, with 5.8 ps of hold slack
at fast; trial 14 saves 6 % (within the load's spread) for 18 ps of setup slack at slow, 6 ps of
hold at fast and 3 % more area; trial 15 leaves one tie net of about 1090 pins unbuffered, its
layout not looked at, and its cost not paired.
