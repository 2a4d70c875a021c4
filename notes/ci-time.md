# CI's time and CPU: from 104 minutes on 8 cores to 51, and 267 CPU minutes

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

## The threshold bench

**What was seen.** The threshold bench took about 370 CPU s a corner in CI and, under the
planted ladder fault, 972 at ss (CI 9380d89): about 4,000 of CI's CPU seconds for its three
corners and the fault's three. By hand on 560c877 (signoff sim, schematic, this shared
machine, the same day as the runs below): 265.5 CPU s at tt, 274.8 at ss, 686.6 under the
fault at ss, where 83 of 127 codes were measured again.

**Cause.** (1) Under the fault the reference's common mode moves with the code (by -12.7 to
+12.6 mV at ss), and with it the slicer's gain (1.013 at code 32, 1.088 at code 16, both at
41.0 mV of DAC output); the prediction from the differential output alone missed by up to
about 5 mV, outside the main bank's +-0.45 mV. (2) The banks' .control loop: with every node
saved, each `let` and `alter` searched the whole plot, 0.15 to 0.26 CPU s a slicer and about
50 s a cycle in the 127-slicer bank (the main bank on 560c877 at ss: 234.3 s of ngspice
time, 163.2 s of it in the analysis; its deck by hand with q_p alone saved: 165.2 s).

**Fix** (benches/threshold.py, header). The prediction takes both DAC outputs of each code:
the gain's slope k against the common mode is fitted on the pilot's codes when their common
modes spread by 1 mV or more (3.0 /V at ss under the fault; 0 without it, where the common
mode stays within 0.035 mV at ss), the rest of the gain interpolated on the code as before.
The pilot's 7 codes are not measured again. A miss is measured again first by a two-test
staircase about a prediction fitted again on every trip point found so far. Only the
decisions are saved, and a run ends 105 ps after its last source edge rather than 145 ps.
The main bank's two tests, the 0.9 mV resolution, the pilot, the time step and the first
edge are as they were.

| signoff sim, ss | CPU s | range_mv | step_mv | codes measured again |
|---|---|---|---|---|
| 560c877 | 274.8 | 113.513 | 1.822 | 0 |
| 560c877, fault | 686.6 | 113.513 | 31.143 | 83 |
| 6c1b7a7 (prediction from both outputs), fault | 272.4 | 113.513 | 31.593 | 0 |
| c471962 (decisions alone saved, the last read at 105 ps), fault | 171.9 | 113.513 | 31.593 | 0 |
| 2a8a9e6 | 200.1 | 113.513 | 1.822 | 0 |
| 2a8a9e6, fault | 200.1 | 113.513 | 31.146 | 0 |

At tt: 265.5 CPU s on 560c877 and 184.9 on 2a8a9e6, range and step 113.968 and 1.828 mV on
both; at ff on 2a8a9e6 199.4 CPU s, 114.949 and 1.868 mV (not run on 560c877). At tt and ss
every level and decision of 2a8a9e6's main bank is the same as 560c877's. 6c1b7a7 and
c471962 still put the main bank's first test at the prediction and a second one 0.9 mV
toward the trip point; their step read 2.711 mV at ss without the fault (each bracket's
middle half a bracket from the prediction), so the pair of tests came back. Tried and not
kept: the first edge at 40 ps instead of 60 (the pilot's code 0 moved by 0.032 mV and three
codes' first decisions went the other way, by hand at ss). CPU seconds on this machine move
by up to 20 % from run to run with the other work on it (c471962 at ss read 168.1 where
2a8a9e6 read 200.1, the same ngspice work within 1 %).

Under the fault at tt and ff on 2a8a9e6: 216.0 and 217.1 CPU s, step 32.075 and 31.936 mV,
no code measured again (k 3.18 and 2.82 /V). The bench's three corners and the fault's three
on 2a8a9e6 add up to 1,218 CPU s on this machine (20 CPU minutes), against about 4,000 in CI
9380d89.

**Left open.** CI's own time for the bench and its fault is not measured yet. The slicer
banks of scripts/unmurk/slicerbank.py (the block runs) save every node in their loop as
well; not changed here.

## Every bench from its own runs, and the cuts that pay for it

**What was asked.** The model and lane benches of one sign-off run shared the block runs,
the model's build and the 16 dB training through a folder keyed by a digest, under a lock.
The benches share no results and write no cache, so the sharing is gone
(scripts/unmurk/training.py: each bench runs params_and_model and its trainings in its own
run folder). That adds the model bench's own block runs at three corners to CI. CI was to
come down at the same time to at most 350 CPU minutes and 70 minutes of wall time on this
8-core machine (on a 2-core machine CI must end within its 120 minutes).

**The cuts, each with its cost in accuracy** (figures before and after at the same
corner; the runs by hand were on a machine shared with other work, whose load moves a
run's CPU seconds by up to 20 %):

| Cut | CPU before -> after | What it cost in accuracy | Record |
|---|---|---|---|
| Block runs: trims measured at 10 knots (even and odd codes each by a monotone cubic, 4 checks), thresholds at 5 (3 checks), a pilot of 4 codes, smaller main windows at the same 0.195 mV bracket, shorter slicer-timing runs; each slicer's clock buffer behind its own 50 ohm | write() 586 -> 291 CPU s at tt, 667 -> 317 at ff (by hand) | trims within 0.62 / 1.57 mV and thresholds within 0.59 / 0.63 mV of before at tt / ff (at most 0.22 mV of it the fills; the rest the clock's own 50 ohm, which no longer lets a trip point depend on its bank's size); model bench at tt: adapt_12db 0.0138 -> 0.0039, adapt_16db 0 -> 0.0200 UI (one boost code), 1e-12 width 0.802 -> 0.782 UI; at ff adapt_16db 0.0176 -> 0 | notes: the model's block runs |
| Slicer banks and CTLE ac sweeps save only what their loops read | about 20 to 27 CPU s less a write() at tt; ctle_ac 37 -> 17 CPU s in a paired run | none: model_params.txt byte for byte the same | the same note |
| Threshold bench: prediction from both DAC outputs, the pilot's codes not measured again, decisions alone saved | tt 265.5 -> 184.9, ss 274.8 -> 200.1, ss under the ladder fault 686.6 -> 200.1 CPU s | none: range and step the same to 0.001 mV; every level and decision of the main bank the same at tt and ss | the section above |
| Mismatch bench: cycle 0 is offset_cal's first step, not a warm-up; the harness built as two files | ss 815.7 -> 741.6 CPU s, 18 -> 17 bank cycles | worst trimmed offsets and rms the same at every corner; one trimmed offset of 0.25 mV changed sign at tt and at ss; 12 / 7 / 24 of 80 untrimmed trip points moved by one 1 mV bracket | notes: the mismatch bench's cost |
| Flow: one site of padding each side of every cell at detailed placement; at most 3 threads | 4264 CPU s (CI 8a3a3c2, 8 threads) -> 2555 (3 threads, same settings, by hand) -> 2251 (padding) | none lost: setup slack at slow 24.4 -> 63.1 ps, hold at fast 17.3 -> 17.7 ps, 0 violations | notes: the logic's flow and its cost |
| The bench deser added (deser_slack) | + 112 to 154 CPU s a corner | - | notes: deser_1to4, no room at the crossing |

**CI 02e116b** (`.ci/run` on a clean clone of 02e116b, empty HOME, 8 cores, nothing else
running): 2502 s (41.7 minutes) of wall time and 13068 CPU s (218 CPU minutes: 12753 user,
315 system), every spec row met (37 of 37), but the faults check failed: the trim fault was
caught at tt and ff and not at ss, where the model bench's block runs stopped on their own
mirror check (notes: the trim fault stopped by the mirror check; fixed after it, the
negative half measured). Each bench's CPU seconds as `.ci/run` printed them (its own
runs; then each planted fault's): lane 3917 (1298 / 1278 / 1342 at tt / ss / ff: block
runs and build 335 at tt, the transient 2.60 / 2.57 / 2.70 CPU s a bit), mismatch 2127,
flow 1736 (779 s on 3 threads), model 1117, threshold 452, deser 401, budget 228, logic 61,
ctle_ac 21, channel 11, reset 1; the faults: flow 1564, trim (model) 775, ladder (threshold)
397, logic 82; 12891 CPU s in the benches in all. On a 2-core machine 218 CPU minutes come
to about 110 minutes of wall time at best: inside the 120 minutes, with little to spare.

**CI e6ba94b** (after the negative-half fix and a fix of the .spiceinit race that stopped
the mismatch bench at ff in a run of e2e3ec6, which was stopped there; notes: the
mismatch bench at ff, "Unknown model type"): `.ci/run` on a clean clone, empty HOME, 8
cores: exit 0, SIGNOFF PASS (spec 37 of 37 in 2057 s, faults 4 of 4 in 882 s), 3034 s
(50.6 minutes) of wall time and 16037 CPU s (267 CPU minutes: 15659 user, 378 system).
Each bench's CPU seconds: lane 4734 (1542 / 1552 / 1640; the transient 3.17 / 3.22 / 3.41
CPU s a bit), mismatch 2307, flow 2155 (978 s on 3 threads), model 1457, threshold 556,
deser 410, budget 351, logic 77, ctle_ac 22, channel 11, reset 1; the faults: flow 1965,
trim (model, the negative half measured at ss) 1178, ladder (threshold) 534, logic 92;
15849 CPU s in the benches. The same work cost about a quarter more CPU seconds than in
CI 02e116b (lane 3917 there): the machine's load moves CPU seconds, not the figures: every
row's figure at every corner of the two runs' tables (spec/values.csv) is the same. Against the asked 350 CPU minutes and 70 minutes: met. On a
2-core machine 267 CPU minutes come to about 134 minutes at best, over CI's 120: not met
there; the lane's transients (about 3,500 CPU s) and the flow's two runs (about 4,100) are
what is left to cut.


**CI fe46110** (the slicers driven through the network that stands for the CTLE's output:
notes: the slicers measured behind 50 ohm): `.ci/run` on a clean clone, empty HOME, 8 cores,
with runs by hand of benches/slicer_drive.py on two to four of them for most of its first
40 minutes: SIGNOFF PASS (spec 37 of 37 in 2362 s, faults 4 of 4 in 922 s), 3381 s (56.4
minutes) of wall time and 16017 CPU s (267 CPU minutes: 15644 user, 373 system). Each
bench's CPU seconds: lane 4682 (1533 / 1570 / 1579), mismatch 2463, flow 1969, model 1319,
threshold 606 (200 / 201 / 206: the network's check and the two ends behind 50 ohm add about
12 CPU s a corner), deser 448, budget 282, logic 62, ctle_ac 21, channel 10, reset 1; the
faults: flow 2044, trim (model) 1204, ladder (threshold) 605, logic 88; 15805 CPU s in the
benches. The network in the banks costs nothing that the machine's spread shows (the model
bench's block runs: main_trim 88.1 CPU s at tt against 87.4 by hand). The 2-core bound is
not met, as before.

**CI 37d81a4** (a failed impedance check raised as a SpiceError; nothing else running): exit
0, SIGNOFF PASS (spec 37 of 37 in 2049 s, faults 4 of 4 in 884 s), 3016 s (50.3 minutes)
and 15658 CPU s (261 CPU minutes: 15282 user, 376 system); every figure as in CI fe46110.
Each bench's CPU seconds: lane 4535 (1506 / 1481 / 1548), mismatch 2380, flow 2251, model
1321, threshold 539, deser 443, budget 273, logic 70, ctle_ac 22, channel 11, reset 1; the
faults: flow 1982, trim (model) 1053, ladder (threshold) 524, logic 84.

**CI c86c255** (the last of this change: the mismatch bench's last-bracket tests back, 448
tests; the threshold bench's front end from ctleout's): exit 0, SIGNOFF PASS (spec 37 of
37 in 1979 s, faults 4 of 4 in 872 s), 2949 s (49.2 minutes) and 15554 CPU s (259 CPU
minutes: 15183 user, 371 system), every figure as in CI fe46110. Each bench's CPU seconds:
lane 4555, mismatch 2329, flow 2066, model 1324, threshold 556, deser 434, budget 292, logic
73, ctle_ac 26, channel 12, reset 1; the faults: flow 1970, trim 1085, ladder 541, logic 101.
On 2 cores 259 CPU minutes are about 130 minutes at best, over CI's 120.


## Two cores: the lane's step, its start, the block runs and the flow

**What was asked.** Every kind of machine this project may run on has 2 cores; CI
c86c255 took 259 CPU minutes (15554 s), about 130 minutes on 2 cores at best, past CI's
120-minute limit. CI is to take at most 200 CPU minutes, and a run pinned to two cores
(`taskset -c 0,1 bash .ci/run`) is to end within 110 minutes, with no row losing.

**The cuts, each with what it cost in accuracy** (the runs by hand were on a machine
shared with other work; ngspice's own counters, which the load does not inflate, are
given where CPU seconds would mislead):

| Cut | CPU before -> after | What it cost in accuracy | Record |
|---|---|---|---|
| The lane's step limit by corner: 2.4 ps at tt, 2.8 ps at ss, 1.9 ps at ff as before (the slicers' regeneration is 1.25 and 1.65 times as slow there as at ff); the same deck again at 1.9 ps should a transient stop | transient iterations for the first 4 ns, by hand: tt 8202 -> 6854..7316, ss 8028 -> 6022..6302; in the pinned run below, the transient 915.9 / 784.4 / 1158.2 CPU s (2.566 / 2.197 / 3.244 CPU s a bit) at tt / ss / ff; the lane bench 1331 / 1220 / 1601 CPU s against 1515 / 1498 / 1541 in CI c86c255 | eye width 0.8205 -> 0.8206 UI (tt), 0.8014 -> 0.8027 (ss), 0.8155 -> 0.8155 (ff); model_agreement 3.93 -> 3.93, 5.55 -> 5.38, 0.40 -> 0.40 %; energy 0.112 -> 0.1122, 0.100 -> 0.0999, 0.126 -> 0.1257 pJ/bit; 0 errors in 274 bits at each corner; no retry at any corner | notes: the lane's cost |
| The lane's start: the clocks 0 V at t = 0, and the transient's operating point from a DC run of the slice less the transmitter and the channel (a repair, not a cut) | the operating point's homotopy (1387 iterations at tt, by hand) -> a DC run of 1236 to 2294 iterations and 4 or 5 Newton iterations | none: in a short deck at tt every received bit from the first that carries data on, the eye (to 1e-10 UI), the energy and the latency the same | notes: the lane's operating point |
| The block runs (thr_dac operating points from gmin stepping, one CTLE operating point for its sweeps, code 0 measured once, banks ending 105 ps after their last edge, the settling run at a 200 ps step, shorter slicer-timing runs, the large-signal fit in one pass) | write() 282.7 -> 241.4 CPU s at tt, paired (-15 %); by ngspice's counters about -18 %; the model bench 555.5 -> 486.8 CPU s at tt, 601.4 -> 526.6 at ss | trim and threshold tables unchanged at every corner (sl_thr_trip_v within 0.28 uV); the thr_dac's time constant by at most 1.01 ps; every model-bench row the same at tt and ss | notes: the model's block runs |
| The flow: global routing's capacities (flow/fastroute.tcl), the IR-drop and metrics reports that no row reads skipped | the detailed router alone 2319 -> 1893 CPU s side by side (-18 %); the reports about 130 CPU s a run; the whole flow 3193 -> 2153 CPU s by hand on 3 threads (the machine's spread is up to 30 %) | setup slack 63.1 -> 65.1 ps (slow), 148.9 -> 151.8 (fast); hold 46.2 -> 46.3, 17.7 -> 17.7 ps; 0 violations | notes: the logic's flow and its cost |
| The flow's planted fault first in signoff/unmurk.toml (signoff runs the faults side by side in their order; on 2 cores the longest then runs beside the short ones) | order only | none | - |

Time-outs: each bench's `minutes` is now three times its CPU minutes at its costliest
corner, rounded up to 5, and at least 20 (signoff/unmurk.toml's header gives the factor:
two benches at a time on 2 cores with the lane's and the flow's children beside them, and
CPU seconds up to 1.5 times as many under load); the deser bench, which ran past its 15
minutes on a loaded machine, has 20.

Not cut, and looked at: the mismatch bench (its 17 bank cycles are each a decision every
draw needs, at the 2 ps step its trims need: notes, the mismatch bench's cost); tolerances
(at most 4 % fewer iterations in the lane: notes, the lane's cost).

**Measured on two cores, and not met.** `.ci/run` on a clean clone of bf87705 with an empty
HOME, pinned to cores 0 and 1 (`taskset -c 0,1`), started 2026-12-21 01:00 on this 8-core
machine. It was not alone: runs by hand of the flow, the mismatch and the deser benches
went on, on the other six cores, for most of it, and from 01:37 a second `.ci/run` of the
same commit on cores 2 to 7; they share the machine's cache and memory with it, so its CPU
seconds after about 01:37 are inflated (its model bench read 617 / 576 / 536 CPU s at tt /
ss / ff, where the same bench read 487 and 527 at tt and ss by hand). What it measured:

- the tests, 480 in 101 s; then the benches, two at a time, in the locked rows' order;
- the lane 1331 / 1220 / 1601 CPU s and 24.3 / 20.3 / 24.6 minutes of wall time (tt and ss
  before the second run started), mismatch 750 / 761 / 856, threshold 202 / 173 / 238, deser
  231 / 151 / 226, model 617 / 576 / 536, budget 129 / 126 / 120, logic 115, channel 18,
  ctle_ac 23, reset 1 CPU s: every bench but the flow, 10,000 CPU s (166.7 CPU minutes), done
  86 minutes after the start;
- the flow then took 2686 CPU s and 1536 s of wall time on 2 threads: every bench done,
  12,686 CPU s (211 CPU minutes), about 112 minutes after the start; the four faults were
  running when the session that started it ended, and it was stopped there: no verdict, no total.
- the second `.ci/run` of bf87705 (clean clone, empty HOME, `taskset -c 2-7`, beside the
  pinned one) printed `PASS spec 37 of 37 items passed, 3578 s`: every row met, the flow's
  setup slack 65.1 / 151.8 ps and hold 46.3 / 17.7 ps at slow / fast with 0 violations (2581
  CPU s on 3 threads); then `PASS faults 4 of 4 items passed, 1229 s` and `SIGNOFF PASS`,
  4937 s (82.3 minutes) of wall time and 18,801 CPU s (18,428 user, 373 system), which the
  pinned run and the hand runs beside it inflate: lane 1458 / 1321 / 1767 CPU s (the pinned
  run's tt and ss, before it had company, 1331 and 1220), mismatch 2815, flow 2581 and its
  fault 2782, model 1744, trim fault 1401, threshold 716, ladder fault 733, deser 586,
  budget 410, logic 109 and its fault 136.

So on two cores CI does not end within 110 minutes, nor within CI's 120: 86 minutes before
the flow, whose bench took 958 to 1938 s of wall time on 3 threads by hand, and the faults'
phase after it, which took 872 s on 8 cores in CI c86c255 and on 2 cores runs the trim fault's
three model benches one after another (a fault's own sign-off run gets cores / 4 of them).
Against CI c86c255's 259 CPU minutes, what this change takes off, each figure from the table
above at a quiet moment: the lane's transients about 500 CPU s, the block runs about 15 % of
nine runs of about 300 CPU s (about 400), the flow about 420 a run, twice: about 1,750 CPU s,
29 CPU minutes, which leaves about 230. The 200 are not met; what is left to find is about 30
CPU minutes, and a margin on top for the 2-core machine's own load.

**What would reach it** (not built here; each with what it touches):
- The slicer's trim decoding in the logic: 82 of the strongarm's 129 devices evaluate at
  every Newton iteration of every slicer run, in the lane (328 of its 1907 devices), the block
  runs' banks (nine times a CI), the threshold bench and its fault, and the mismatch bench's
  banks. It changes the strongarm's trim pins and offset_cal's outputs.
- The deserialisers: 1072 of the lane's 1907 devices, in 16-device static flip-flops. A cell
  for the data slicers without the unused fold (96 devices fewer in the slice) is prepared but
  not landed; leaner flip-flops would go further, with the crossing's slack measured again.
- The flow: its detailed router's second pass reroutes two thirds of the die whatever the
  settings tried (notes: the logic's flow and its cost); a smaller logic is what is left.
- The faults' phase on 2 cores: the trim fault's three model benches in series (about 30
  minutes of wall time) and the flow's fault beside them.

## Two cores, the third attempt: step schedules, the model's build, the lane's settling

**The cuts, each with what it cost in accuracy** (runs by hand on this machine while other
work ran on it: ngspice's counters are given where CPU seconds would mislead):

| Cut | CPU before -> after | What it cost in accuracy | Record |
|---|---|---|---|
| The mismatch bench's step limit follows the clock (scripts/unmurk/stepsched.py: 1 ps over the pin clock's edge, 2 ps to the integration's end, 1.5 tau to the clock's fall, 4 ps in the reset phase, 2 ps after a code change) | Newton iterations of the bank 10286 / 10603 / 10587 -> 8466 / 8879 / 9709 at ss / tt / ff (-14.0 % over the three) | every row's figure the same (offset_trimmed_mv 2.25 / 2.75 / 3.25); at ss every code, trip point and trimmed offset equal to a run at 1 ps all through (the 2 ps of before: 3 codes and 25 trimmed offsets otherwise) | notes: the mismatch bench's cost |
| The block runs' slicer banks (pilot, main_trim, main_thr) on the same schedule, from a timing run of one instance before each bank | main_trim 2788 / 2688 / 2862 -> 1336 / 1333 / 1477 Newton iterations at tt / ss / ff (884 -> 368..396 time points); the three banks' ngspice CPU s at tt 184.5 -> 105.7 (a loaded machine both times) | trim tables within 0.22 / 0.59 / 0.47 mV of the 1 ps banks, threshold tables within 0.00 / 0.20 / 0.39 mV, every other slicer figure the same; the main trim bank at ss against 0.25 ps all through: the schedule within 0.195 mV, 1 ps within 0.293 mV; the model bench at ss (signoff sim): adapt_8db / 12db / 16db 0.0160 / 0.0204 / 0.0311 -> 0.0007 / 0.0204 / 0.0128 UI, margin_1e12 0.770 UI / 262.7 mV -> 0.787 / 268.7 | scripts/unmurk/slicerbank.py, Step schedule |
| The threshold bench's banks on the same schedule (they ran at 2 ps all through) | at ss: pilot 2543 -> 2076, main 662 -> 543, the ends behind 50 ohm 2512 -> 2051 Newton iterations (-18 %) | range_mv 115.808 -> 116.076, step_mv 1.866 -> 1.873 at ss (2 ps read trip points toward code 0, by up to 0.97 mV at ff against 0.5 ps) | benches/threshold.py's header |
| The model's Verilator build: its run-time code and Verilator's run-time library at -O2, the code that runs once at -O0 (OPT_SLOW), in place of -O2 on everything | the build 112.5 -> 57.2 CPU s (nine builds a CI: the lane, the model bench and the trim fault's at three corners); a 16 dB training 45.5 -> 44.8 CPU s side by side | none: the training's summary and trace byte for byte the same | scripts/unmurk/rnm.py, build |
| The lane's settling bits 40 -> 24 (received bits left out before the 274 compared) | 357 -> 341 bits simulated (-4.5 % of the transient) | at tt: eye 0.8206 UI, the model's 0.8528 UI (3.93 %), 0 errors in 274 bits before and after; energy 0.1114 -> 0.1116 pJ/bit (its window starts 16 bits earlier) | benches/lane.py |
| The data slicers' deserialisers without the fold (deser_1to4d, 96 devices fewer in the slice: 1907 -> 1811) | the lane's devices -5 %; the deser bench + about 100 CPU s a corner (its two walks one after the other) | the lane at tt: eye 0.8206 UI and 3.93 % as before, energy 0.1122 -> 0.1114 pJ/bit; deser_slack 18.03 / 20.53 / 16.67 -> 20.10 / 23.01 / 14.47 ps | notes: the data slicers' deserialisers without the fold |

Looked at and not cut: the slicer's trim decoding in the logic (the block table fixes the
strongarm's ports as t0..t5, sign and magnitude, so the decoder stays in the cell); the CTLE's
ac and noise sweeps of the block runs (about 60 CPU s a run; the model's filters are fitted on
their frequency grid).

**The pinned run, stopped.** `.ci/run` of 3cda5c2 on a clean clone, empty HOME, pinned to
cores 0 and 1, nothing else running, started 2026-12-21 06:28: 524 tests in 99.8 s, then the lane
at tt and ss side by side: 1790.5 and 1612.3 CPU s (1902 and 1618 s of wall time), against 1331
and 1220 in the pinned run of bf87705. The block runs and the build cost less (tt: stage 1 370 s
of CPU at ss against about 420 before), but the transients more: 3.652 CPU s a bit at tt and
3.158 at ss, against 2.566 and 2.197. With the slicer banks on their step schedule the trim and
threshold tables moved by up to 0.6 mV (above), the model's calibration and adaptation with them,
and the logic now adapts boost 15 at tt and 14 at ss on the 16 dB channel (14 and 13 before;
peak width 0 at both), with eyes of 0.8405 and 0.8217 UI (0.8206 and 0.8027 before) and model
agreement 3.85 and 5.19 %: the transient at the higher boost takes about 40 % more CPU a bit at
the same step limit. That is the lane's cost following the code that the logic picks, which no
cut here controls. The run was stopped 37 minutes in, at the lane at ff: from the pinned run of
bf87705 (every bench in about 112 minutes) and these lanes it would have ended after about 145
minutes, past what was left of the session; the whole CI then ran once on 8 cores (below).

**CI b2598fc** (the last of this change; `.ci/run` on a clean clone of b2598fc, empty HOME, 8 cores,
nothing else running, 2026-12-21 07:05 to 08:18): exit 0, SIGNOFF PASS (spec 37 of 37 in 2869 s,
faults 4 of 4 in 1372 s), 4370 s (72.8 minutes) and 21,316 CPU s (355 CPU minutes: 20,905 user, 411
system). Each bench's CPU seconds as `.ci/run` printed them: lane 5297 (1748 / 1571 / 1979 at tt /
ss / ff), flow 3330 (3 threads), mismatch 2996 (982 / 937 / 1077), model 1700, deser 1120 (411 /
296 / 413), threshold 723 (189 / 217 / 317: at ff 40 codes measured again in the retry bank, the
schedule having moved their trip points beyond the main bank's two tests; step_mv 2.357 there
against 1.926), budget 496, logic 172, ctle_ac 38, channel 23, reset 2; the faults: flow 3289,
trim (model) 1052, ladder (threshold) 693, logic 162. On 8 cores the machine's own load raises CPU
seconds against the pinned runs (the mismatch bench 982 CPU s at tt here against 750 in the pinned
run of bf87705, its Newton iterations 14 % fewer), so the two totals do not compare; what does is
that the lane's three transients now cost about 3,600 to 4,000 CPU s at the codes the logic adapts
and the flow's two runs about 6,600 on 8 cores, together more than half of 200 CPU minutes.

Not met after three recorded attempts: the 200 CPU minutes and the 110 minutes on two cores stand
in `signoff/pending` (ci:cpu_minutes). What would go further, from these runs: the flow's two runs
(a smaller logic, or a fault the flow catches before routing); the lane's transient at the adapted
code (where its Newton iterations go at boost 15 against 14: not measured, ngspice's counters are
not printed by the lane deck); the deser bench's two walks in one run again; the threshold bench's
prediction refitted for the schedule's trip points at ff.

## The release and CI on the final tree

**The release run** (`signoff run signoff/unmurk.toml --release` on a clean clone of 59de6d6 beside
the shared lock, empty HOME, 2026-12-21 11:08 to 12:25 UTC, with other work beside it at the lowest
priority and the run's benches raised to the default one): SIGNOFF PASS in 77.4 minutes. A first
try of the same on f4ec679 was stopped: with a wire sweep and a CTLE design beside it at the
default priority, and signoff starting its benches at nice 10, the deser bench at ff got a fifth
of a core and reached its 20-minute time-out with 6.7 CPU minutes done (it needs about 7). The
time-outs are sized for CI's own load, not for a machine shared with other work.

**CI 9bc5ed4** (`.ci/run` on a clean clone of 9bc5ed4, empty HOME, 8 cores, nothing else running,
2026-12-21 12:33 to 13:32 UTC): exit 0, SIGNOFF PASS (spec 37 of 37 in 2401 s, faults 4 of 4 in
1026 s), 583 tests, 3542 s (59.0 minutes) and 18,250 CPU s (304 CPU minutes: 17,900 user, 350
system). Each bench's CPU seconds as `.ci/run` printed them: lane 4904 (1605 / 1453 / 1845 at tt /
ss / ff), mismatch 2932, flow 2435 and its fault 2353, model 1339 and the trim fault's 960, deser
1018, threshold 718 and the ladder fault's 636, budget 379, logic 142 and its fault 167, ctle_ac 36,
channel 21, reset 1. Its tree has the same benches as b2598fc's up to the progress line, the tool
check and the banks' rule for an unresolved decision, none of which moves a figure at 1x, and
every figure is the same; the 51 CPU minutes fewer are the machine's load (the flow and its
fault 4788 CPU s against 6619, the same logic and settings), which is why the bound is judged on
a clean run and why one run does not show a cut. On two cores 18,250 CPU s is at least 152
minutes of wall time, against the 110 asked: the 200 CPU minutes and the two-core bound stay
unmet (ci:cpu_minutes).

## CI with the lane's supply split

**CI 9714711** (the lane's energy by block: each kind of block on its own supply net behind a
0 V ammeter; `.ci/run` on a clean clone of 9714711, empty HOME, 8 cores, nothing else running,
2026-12-21 16:36 to 17:48 UTC): SIGNOFF PASS (spec 37 of 37 in 2805 s, faults 4 of 4 in 1369
s), 588 tests, 4318 s (72.0 minutes) and 20,533 CPU s (342 CPU minutes: 20,141 user, 392
system). Each bench's CPU seconds as `.ci/run` printed them: lane 4932 (1610 / 1471 / 1852 at
tt / ss / ff), flow 3353 and its fault 3218, mismatch 2810, model 1516 and the trim fault's
1156, deser 982, threshold 690 and the ladder fault's 777, budget 426, logic 162 and its fault
219, ctle_ac 37, channel 21, reset 1. Every figure is CI 9bc5ed4's (its 88 values equal those of
a `signoff run --only spec` of 4acc910: its spec/values.csv, every row at every corner, to the
printed digits); the ammeters cost nothing that the
lane's CPU seconds show (4932 against 4904). The 38 CPU minutes more than CI 9bc5ed4 are the
flow and its fault (6571 CPU s against 4788, the same logic, settings and figures, 37 % more):
the flow's note records the same run's CPU seconds moving by up to 30 % with the machine's
state; why they moved by more here was not looked into. No cut was tried in this change: the 200 CPU minutes and the 110 minutes on two cores
stay unmet (at least 171 minutes on two cores from 20,533 CPU s).

## The lane's step schedule

**What was tried.** The lane transient's step limit follows its clocks. It keeps the corner's
flat limit (2.4 / 2.8 / 1.9 ps) over each slicer clock's decision and the deserialisers' clock
edges, and uses 1.5 tau (3.4 / 4.7 / 2.6 ps) elsewhere, ramped so that ngspice rejects no step
(notes: the lane's step schedule, with how the windows are built and what was compared). Runs by
hand, pinned to three cores on a machine that others' jobs also ran on, each corner trained from
reset to the same codes. Before: 546db2c (flat), `UNMURK_CORNER=CORNER python3
benches/lane.py`. After: 2f67904, `UNMURK_CORNER=CORNER python3 benches/lane.py --save-slicers`.

| corner | run | CPU s transient | CPU s a bit | time points | Newton iterations | eye width (UI) | model agreement (%) | energy (pJ/bit) | bit errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | before, 546db2c | 998.9 | 2.929 | 12512 | 52447 | 0.8405 | 3.85 | 0.1115 | 0 / 274 |
| tt | after, 2f67904 | 1034.3 | 3.033 | 12148 | 51371 | 0.8406 | 3.83 | 0.1115 | 0 / 274 |
| ss | before, 546db2c | 844.7 | 2.477 | 10963 | 44794 | 0.8217 | 5.19 | 0.0994 | 0 / 274 |
| ss | after, 2f67904 | 960.3 | 2.816 | 10892 | 44611 | 0.8216 | 5.20 | 0.0994 | 0 / 274 |
| ff | before, 546db2c | 1265.8 | 3.712 | 15580 | 65195 | 0.8334 | 0.37 | 0.1249 | 0 / 274 |
| ff | after, 2f67904 | 1175.0 | 3.446 | 14763 | 62382 | 0.8335 | 0.36 | 0.1249 | 0 / 274 |

Newton iterations fell by 2.1 / 0.4 / 4.3 % at tt / ss / ff. The CPU seconds, which the load
moves, went +3.5 / +13.7 / -7.2 %. Every captured bit and the eye to 0.0001 UI are the same.
The mask's H of 24 puts the error slicers' decisions 30 ps either side of ck_i's, so the flat
limit stays in force for 86 to 100 % of the time. This is not a cut toward the two-core
bound: the 200 CPU minutes and the 110 minutes on two cores stay unmet. CI has not run it.

## Cheaper by design: the trim decoded in the logic, the lane's steps, its start

**What changed.** (1) The strongarm's trim decoder (82 of its 129 devices, static in every
bench and evaluated at every Newton iteration) moved into the logic (rtl/trim_lines.sv): the
cell takes 10 trim lines from the logic and keeps only the sized output stages of bits 1 to 4
(79 devices; notes: the strongarm's trim lines, the slice's ports). A slicer-bank instance
(strongarm, thr_dac, clk_buf and its loads) is 141 devices against 191. (2) The lane's step
schedule (the section before this one). (3) The lane's DC run with defined latch states and
its methods in turn (notes: the lane's operating point).

**The banks, before and after** (the block runs' three slicer banks at tt: their decks from
benches/model_params.py by hand on 084e07b and on this tree, each run again side by side by
ngspice alone, one on each of two cores that CI runs also used; ngspice's own counters):

| bank | Newton iterations before / after | analysis CPU s before / after | change |
|---|---|---|---|
| pilot (4 instances) | 2323 / 2309 | 15.77 / 11.57 | -27 % |
| main_thr (10) | 1046 / 1038 | 17.78 / 12.78 | -28 % |
| main_trim (17) | 1336 / 1326 | 35.52 / 27.93 | -21 % |

The same decks with the cell of 14 lines and 63 devices (not kept) read -23 / -30 / -41 %,
side by side on the machine while other runs used it. The trim and threshold tables the banks give moved by
the cell's own change (its trim figures in its header and in the trim note); the block runs'
interpolation checks of the trims are within 0.19 / 0.15 / 0.22 mV at tt / ss / ff.

**The mismatch bench** (tt; before: `UNMURK_CORNER=tt python3 benches/mismatch.py` by hand on
084e07b beside other runs; after: the bench in CI 0e46b8c): offset_untrimmed 49.84 / 49.84 mV,
offset_trimmed 2.75 / 2.75 mV, bank Newton iterations 8879 / 8833, time points 2118 / 2118,
the bank's CPU s 749.8 / 528.0 and the bench's 829.6 / 587.3 (-29 %; the two runs on machines
loaded differently, so the iterations are the figure that compares). At ss in CI 0e46b8c: 50.16 and
2.25 mV, 8463 iterations; at ff 48.94 and 3.75 mV (3.25 mV in CI 9714711), 626.7 CPU s.

**The lane** (before: the step schedule's before run at tt, ss, ff on 546db2c, by hand; after:
CI 0e46b8c; 341 bits simulated, 274 compared; the logic's codes, which moved with the slicers' trim
tables: tt 14/0 against 15/0, ss 13/0 against 14/0, ff 15/0 both):

| corner | Newton iterations before / after | accepted time points before / after | CPU s transient before / after | CPU s a bit after | eye width before / after (UI) | model agreement before / after (%) | energy before / after (pJ/bit) | bit errors |
|---|---|---|---|---|---|---|---|---|
| tt | 52447 / 51148 | 12512 / 12134 | 998.9 / 829.2 | 2.432 | 0.8405 / 0.8213 | 3.85 / 3.84 | 0.1115 / 0.1116 | 0 / 274 both |
| ss | 44794 / 44699 | 10963 / 10996 | 844.7 / 719.0 | 2.108 | 0.8217 / 0.8028 | 5.19 / 5.37 | 0.0994 / 0.0993 | 0 / 274 both |
| ff | 65195 / 62186 | 15580 / 14790 | 1265.8 / 1004.1 | 2.944 | 0.8334 / 0.8336 | 0.37 / 0.35 | 0.1249 / 0.1249 | 0 / 274 both |

At tt and ss the codes differ, so the eye and the iterations compare two codes as well as two
cells (the before run's at 15/0 and 14/0); at ff, the same code, the iterations fell 4.6 % (the
step schedule's 4.3 % of them) and the transient's CPU s 21 %. The whole lane bench in CI 0e46b8c:
1146.1 / 1041.5 / 1321.1 CPU s at tt / ss / ff, against 1610 / 1471 / 1852 in CI 9714711.

**The leaner deserialiser flip-flops** (the review's next lever, -25 to -28 % of the lane) were
not tried in this change.

**CI 0e46b8c** (`.ci/run` on a clean clone of 0e46b8c, empty HOME, pinned to six cores,
`taskset -c 2-7`, beside the two-core run below on the other two, 2026-12-22 01:07 to 02:19
UTC): exit 0, SIGNOFF OPEN (every row built met, 37 of 37; the DFE mode's 15 rows not built and
pending; faults 4 of 4), 623 tests, 4026 s of wall time and 15,803 CPU s (263.4 CPU minutes:
15,416 user, 387 system), against 20,533 (342.2) in CI 9714711. Each bench, this run against CI
9714711 (CPU s, as `.ci/run` printed them):

| bench | CI 9714711 | CI 0e46b8c | change |
|---|---|---|---|
| lane | 4932 | 3509 | -29 % |
| flow / its fault | 3353 / 3218 | 2676 / 2974 | -20 / -8 % (not touched: the machine) |
| mismatch | 2810 | 1774 | -37 % |
| model / the trim fault's | 1516 / 1156 | 1147 / 993 | -24 / -14 % |
| deser | 982 | 811 | -17 % (not touched) |
| threshold / the ladder fault's | 690 / 777 | 396 / 644 | -43 / -17 % |
| budget | 426 | 282 | -34 % |
| logic / its fault | 162 / 219 | 149 / 212 | |
| ctle_ac | 37 | 17 | |
| channel, reset | 21, 1 | 20, 2 | |

Part of each move is the machine: the flow and the deser bench, which this change leaves as
they were, moved by -20 and -17 %. The 200 CPU minutes are not met: 263 CPU minutes, of which
the flow and its fault are 94. What would go further: the leaner logic (the flow follows the
logic's cell count), the deserialisers' flip-flops (976 of the slice's devices, a lane's
largest part), and nine block runs a CI.

**The run pinned to two cores** (`taskset -c 0,1 bash .ci/run` on a second clean clone of
0e46b8c, empty HOME, 2026-12-22 01:07 to 03:10 UTC; the six-core run above used the other
cores until 02:19, nothing else after): exit 0, SIGNOFF OPEN as above (37 of 37 built rows met,
faults 4 of 4), 623 tests, 7392 s of wall time (123.2 minutes: the benches 5598 s, the faults
1678 s) and 14,105 CPU s (235.1 CPU minutes: 13,774 user, 331 system). Each bench's CPU s: lane
3526 (1126 / 1010 / 1390), flow 2441 and its fault 2007, mismatch 1870, model 1119 and the trim
fault's 574, deser 923, threshold 577 and the ladder fault's 376, budget 225, logic 115 and its
fault 129, ctle_ac 16, channel 15, reset 2. Against the two-core run of 084e07b at review
(156.1 minutes, 299.8 CPU minutes) it is 33 minutes and 65 CPU minutes less, but still past the
110 minutes asked and past CI's own 120: on a two-core machine this CI would not land. The
faults' phase (28 minutes) is the flow's fault on one core with the three short faults on the
other; the benches' phase is the flow (about 2441 CPU s on two threads) beside the rest.

## The leaner logic and the lock on the specification's mask: CI 50b5c26

**What changed for the CPU.** The logic (notes: the leaner logic): one trim search serving the
four slicers in turn, one copy of each held value, resets only where the reset test needs them,
counters as wide as their ranges; the flow's synthesis 5,929 cells and 698 flip-flops against
7,489 and 1,129 (tie cells 421 against 1,132). The lock floors and the adaptation's start moved
to 14 threshold codes, the channel bench gained the 20, 24 and 28 dB channels, and the model
bench and the lane print one number a figure; no analog bench's deck changed but the lane's
reference ammeter (notes: the lane's reference current behind its own ammeter).

**CI 50b5c26** (`.ci/run` on a clean clone of 50b5c26, empty HOME, all eight cores, nothing
else running, 2026-12-22 07:02 to 07:54 UTC): SIGNOFF OPEN (40 of 52 spec items met: every row
built, the three new channels with them; the DFE mode's 12 other rows not built and pending;
faults 4 of 4 in 664 s), 675 tests, 3104 s of wall time and 15,819 CPU s (263.7 CPU minutes:
15,496 user, 323 system). A first `.ci/run` of 0dea00d on a clean clone (06:24 to 07:01,
stopped in its faults phase) ended its spec phase with every lane row unmeasured: the lane's
new print loop of the four trims took `t` as its variable, the name of the bench's time
vector, and the bench then failed reading the word clock's edges; fixed in 50b5c26 (the loop's
variable renamed). Its other benches' figures and CPU s equal those below within the machine's
spread (its flow: 2151 CPU s, the same 5,929 cells).

| bench | CI 0e46b8c (six cores) | CI 50b5c26 (eight cores) | change |
|---|---|---|---|
| flow / its fault | 2676 / 2974 | 2322 / 1512 | -13 / -49 % (the leaner logic) |
| lane | 3509 | 4672 | +33 % (the machine: below) |
| mismatch | 1774 | 2371 | +34 % (deck unchanged) |
| model / the trim fault's | 1147 / 993 | 1421 / 509 | +24 / -49 % |
| deser | 811 | 1131 | +39 % (not touched) |
| threshold / the ladder fault's | 396 / 644 | 580 / 324 | +46 / -50 % |
| budget | 282 | 343 | +22 % |
| logic / its fault | 149 / 212 | 202 / 126 | |
| channel | 20 | 99 | six channels against three |
| ctle_ac, reset | 17, 2 | 17, 2 | |

The benches' CPU s rose by a quarter to two fifths with the machine, not with the work: the
lane at ff ran the same code (15/0) with 62,282 Newton iterations against 62,186 and 14,763
accepted time points against 14,790, and its transient took 1439 CPU s against 1004; the deser
bench, whose deck did not change, took 39 % more. The benches ran on all eight logical cores
at once here and on six there; the faults ran after the benches, fewer at a time, and fell by half (the
flow's fault routes the same logic as the flow bench, in 1512 CPU s against its 2322). So the total stands at 263.7 CPU minutes, the 200 not met; the flow and its fault
are 64 CPU minutes of it (94 before). No run pinned to two cores was made of this tree.

**CI e5c2e1d** (the final tree: after 50b5c26 only docs, notes, plots, the lock sweep's imports
and a test's deck written once; `.ci/run` on a clean clone, empty HOME, eight cores, nothing else
running, 2026-12-22 08:05 to 08:54 UTC): SIGNOFF OPEN as above (spec 40 of 52 in 1847 s, faults
4 of 4 in 983 s), 675 tests, 2945 s of wall time and 13,803 CPU s (230.1 CPU minutes: 13,491
user, 312 system); its spec values equal CI 50b5c26's, row for row (values.csv of both runs
compared sorted). Each bench's CPU s: lane 3449, flow 2169 and its fault 2252, mismatch 1671,
model 1010 and the trim fault's 735, deser 786, threshold 409 and the ladder fault's 464,
budget 244, logic 171 and its fault 169, channel 66, ctle_ac 16, reset 2. The same work as
CI 50b5c26 took 33 CPU minutes less: the spread between two runs of one tree on this machine.

**CI 1aaed1e** (the logic's DFE mode, the tap's cell, the model's tap; the two DFE benches not in
the configuration; `.ci/run` on a clean clone, empty HOME, eight cores, 2026-12-22 12:18 to 13:13
UTC, with one single-core design run of the tap, pinned to one core, beside it for the whole run):
SIGNOFF OPEN (spec 40 of 52 in 2106 s, faults 4 of 4 in 957 s), 739 tests, 3261 s of wall time
and 15,027 CPU s (250.5 CPU minutes: 14,699 user, 328 system). Each bench's CPU s: lane 3992,
flow 2105 and its fault 2189, mismatch 2083, model 1064 and the trim fault's 674, deser 904,
threshold 520 and the ladder fault's 417, budget 250, logic 188 and its fault 233, channel 62,
ctle_ac 21, reset 1. Against CI e5c2e1d the work of every bench but the logic's is the same
(the strongarm's two new ports are nets that go nowhere in these decks; the CTLE-only values
are the same row for row); the logic bench runs 17 cases against 12 (188 CPU s against 171),
and the rest moved with the machine and the run beside it (the lane 3992 against 3449). The two
DFE benches would add some 25 to 30 CPU minutes a corner each at today's cost (notes: the DFE
mode's benches outside sign-off), which is why they wait outside the configuration.

**CI 0c1cbfa** (the final tree: after 1aaed1e docs, the eye scan's checks written once and a mend
of the model's DFE mode; `.ci/run` on a clean clone, empty HOME, eight cores, 2026-12-22 13:22 to
14:08 UTC, the single-core design run beside it for its first 37 minutes): SIGNOFF OPEN (spec 40
of 52 in 1710 s, faults 4 of 4 in 936 s), 739 tests, its spec values equal CI 1aaed1e's row for
row, 2767 s of wall time and 12,371 CPU s (206.2 CPU minutes: 12,072 user, 299 system). Each
bench's CPU s: lane 2897, flow 1874 and its fault 2185, mismatch 1469, model 938 and the trim
fault's 649, deser 700, threshold 347 and the ladder fault's 403, budget 226, logic 174 and its
fault 235, channel 56, ctle_ac 13, reset 1. The same work took 44 CPU minutes less than in CI
1aaed1e: the spread of this machine again (the lane 2897 against 3992). Still over the 200.

**CI fef5862** (the word inputs' budget in the flow's constraints taken from the falling word
clock edge, and documents; `.ci/run` on a clean clone with the shared lock beside it, empty
HOME, eight cores, 2026-12-23 00:18 to 00:59 UTC, nothing else running): SIGNOFF OPEN (spec 40
of 52 in 1555 s, faults 4 of 4 in 805 s), 739 tests, 2467 s of wall time and 11,787 CPU s (196.5
CPU minutes: 11,542 user, 245 system). Each bench's CPU s: lane 2990, flow 1778 and its fault
1832, mismatch 1418, model 944 and the trim fault's 550, deser 707, threshold 367 and the ladder
fault's 360, budget 215, logic 166 and its fault 199, channel 64, ctle_ac 13, reset 2. Only the
flow's work changed (its constraints); its figures moved (setup slack 16.3 / 169.4 ps, hold 55.5
/ 17.1 ps at slow / fast) and its CPU s fell by 96 against CI 0c1cbfa. Under the 200 by 3.5
minutes, less than the spread of the same work's runs here (196.5 to 250.5), and no run pinned to
two cores was made: the row stays pending.

**CI 49e7091** (the final tree: after fef5862 documents and two rows of the pending list;
`.ci/run` on a clean clone the same way, 2026-12-23 01:13 to 01:55 UTC, nothing else running):
SIGNOFF OPEN (spec 40 of 52 in 1590 s, faults 4 of 4 in 773 s), 739 tests, every figure of the
datasheet and the README's table equal to CI fef5862's (both regenerated from it and compared),
2489 s of wall time and 12,176 CPU s (202.9 CPU minutes: 11,920 user, 256 system). Each bench's
CPU s: lane 3071, flow 1744 and its fault 1700, mismatch 1487, model 1002 and the trim fault's
704, deser 715, threshold 395 and the ladder fault's 426, budget 232, logic 154 and its fault
254, channel 60, ctle_ac 16, reset 2. The same work as fef5862's, 6.4 CPU minutes more: over the
200 again.
