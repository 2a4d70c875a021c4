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

**Fix, and what each cut cost.** Each run by hand on the same machine, 5 or 6 threads:

| Run | Logic | Utilisation, density | First pass violations | Routing CPU min | Flow CPU min, wall min | Setup slow / fast (ps) | Hold slow / fast (ps) |
|---|---|---|---|---|---|---|---|
| trial 1 | a134c69 | 45 %, 0.60 | 2,432 | 72 | 93, 30.5 | 58.6 / 140.0 | 48.8 / 17.3 |
| trial 2 | 315d539 (time-outs 24 bits, 1,291 flip-flops) | 35 %, 0.45 | 1,870 | 48 | 67, 23.3 | 65.5 / 145.7 | 40.8 / 16.4 |
| trial 3 | 315d539 | 30 %, 0.40 | 1,759 | 44 | 68, 24.2 | 54.3 / 135.1 | 40.6 / 15.2 |

Trial 2 is what flow/config.mk holds: trial 3's sparser floorplan saved 4 CPU minutes of
routing but spent them again in the clock tree's and global route's timing repair (the
wires longer), with 11 ps less setup slack at the slow corner. No row lost: every slack stays above 16 ps and
routing ends at 0 violations. The logic's size is the other lever (the router's time
grows with the cells): offset_cal alone was 2,564 of the 6,948 generic cells of a134c69
(428 flip-flops), adapt_search 1,676 (244).

**In CI.** CI 8a3a3c2 ran the bench on the logic of that commit (1,087 flip-flops; offset_cal
sized to 183 of them; 6,340 generic cells): 4264 CPU s and 18.1 minutes on 8 threads
beside the other benches, setup slack 24.4 / 149.7 ps and hold slack 44.1 / 17.3 ps at
slow / fast, 0 violations. A run by hand on the same logic (`make flow`, beside three model
benches) gave the same figures value for value, in 4438 CPU s.
