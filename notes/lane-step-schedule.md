# The lane's step schedule: windows that follow the clocks, and what they saved

**What was tried.** The lane transient ran at one flat step limit (2.4 ps at tt, 2.8 at ss, 1.9
at ff: the lane's cost note), which sets about 33 time points a bit over the whole period. The
step schedule keeps that limit only where the slicers decide and the deserialisers' clocks
switch, and takes a longer step elsewhere (benches/lane.py, step_windows and the comment above
its constants; the device is stepsched.py's `stepramp`, one instance a window, each on a node of
its own and part of no circuit):

- each of the four slicer clocks (ck_i, ck_ib, ck_ea, ck_eb), every 160 ps, from 2 ps before
  its pin clock's 10 % point to 24 / 31 / 19 ps (tt / ss / ff) after its 50 % point;
- ck2 (31..36 / 41..47 / 25..29 ps after the ck_i pin edge, clk_div's header) and ck_word
  (every 320 ps, its phase from the reset's release), each with a 10 ps tail;
- elsewhere 1.5 times the latch's regeneration time constant (3.4 / 4.7 / 2.6 ps), the slicer
  banks' rule, so that a slicer still near balance is integrated stably;
- the bound falls toward each window on a ramp of slope 0.08: ngspice rejects a step when the
  bound at its end is under 0.9 times the step, and with a bound that drops at once it rejected
  two steps at every entry (a toy RC deck, one window of 20 ps in 80: 69 rejected of 1028 time
  points; with the ramp none);
- the transmitter's corners are the PWL source's breakpoints, which ngspice lands on either way;
- after a stop with 'timestep too small' in the transient the same deck runs again at the flat
  limit, and then at 1.9 ps (tran_retries).

**Where the decisions are.** `--save-slicers` writes the four slicers' clock pins and latch
nodes; decision_times takes each decision from the pin clock's rising 50 % point until the two
latch outputs are 0.9 vdd apart. Over 145 or 146 decisions a slicer in the runs after (table
below), at most 17.1 / 17.1 / 20.2 / 17.6 ps (data_e, data_o, err_a, err_b) at tt, 21.9 / 21.9 /
30.6 / 23.4 at ss, 14.4 / 14.4 / 16.1 / 15.2 at ff. Every one ends inside its window, though
ss's err_a ends only 0.4 ps before its window does. Every ck_word edge falls inside its window at
each corner (sched_ck_word_edges_outside = 0). A first run by hand at tt (codes 15, 0, mask 11, 24
given, 103 bits, the flat limit) found 18.7 ps at most, and the windows were sized from it.

**Why it saves little.** The logic trains the mask's H to 24 at every corner: err_a samples 30
ps before ck_i and err_b 30 ps after it, so that in each 160 ps there are decisions at -30, 0, +30
and +80 ps. Their windows (about 31 ps each at tt) run into each other from -38 to +54 ps. With
ck2's and ck_word's windows and the ramps, the limit is the corner's flat one for 96.6 % of the
time at tt, 100 % at ss and 85.8 % at ff (sched_fine_share). Cutting the time points needs
decisions that leave gaps: a mask with a smaller H, or a step inside the decisions above the
flat limits, which stopped ff at 2.4 ps before (the lane's cost note).

**Measured.** Runs by hand, one ngspice thread each, pinned to three cores (`taskset -c 0,1,2`)
on a machine that others' jobs also ran on, each from its commit's tree unpacked by `git
archive` under build/. Before: 546db2c (the flat limits; the only change from 084e07b is `rusage
all` after the transient and its counters printed), `UNMURK_CORNER=tt|ss|ff python3
benches/lane.py`, the three corners side by side. After: 2f67904 (the schedule), `UNMURK_CORNER=tt|ss|ff
python3 benches/lane.py --save-slicers`. --save-slicers only adds the slicers' nodes to the
saved vectors and a second data file. Both trained from reset as the bench does, with the same
codes at each corner: boost 15 / 14 / 15, peak width 0, trims 0, mask V 11 and H 24, ck_i at
141.27 / 142.39 / 141.12 ps. 341 bits were simulated and 274 compared.

| corner | run | CPU s transient | CPU s a bit | time points | Newton iterations | eye width (UI) | model agreement (%) | energy (pJ/bit) | bit errors |
|---|---|---|---|---|---|---|---|---|---|
| tt | before, 546db2c | 998.9 | 2.929 | 12512 | 52447 | 0.8405 | 3.85 | 0.1115 | 0 / 274 |
| tt | after, 2f67904 | 1034.3 | 3.033 | 12148 (1 rejected) | 51371 | 0.8406 | 3.83 | 0.1115 | 0 / 274 |
| ss | before, 546db2c | 844.7 | 2.477 | 10963 | 44794 | 0.8217 | 5.19 | 0.0994 | 0 / 274 |
| ss | after, 2f67904 | 960.3 | 2.816 | 10892 | 44611 | 0.8216 | 5.20 | 0.0994 | 0 / 274 |
| ff | before, 546db2c | 1265.8 | 3.712 | 15580 | 65195 | 0.8334 | 0.37 | 0.1249 | 0 / 274 |
| ff | after, 2f67904 | 1175.0 | 3.446 | 14763 | 62382 | 0.8335 | 0.36 | 0.1249 | 0 / 274 |

The Newton iterations fell by 2.1 / 0.4 / 4.3 % and the time points by 2.9 / 0.6 / 5.2 % at tt /
ss / ff. No run was retried (tran_retries 0). The CPU seconds moved by +3.5 / +13.7 / -7.2 %.
That is the machine's load, not the schedule: the before runs shared their three cores with two
short runs by hand for about ten minutes, and the after runs shared the machine with others'
jobs. The counters do not depend on the load. The eye moved by 0.0001 UI at each corner,
against 0.005 allowed. Every received bit is the same: the words captured at each rising ck_word
edge, d0..d7, ea0..ea3 and eb0..eb3 (42 words, every bit of the transient), are equal before
and after, and so are the mask violations (0 and 0). The CTLE's differential output differs by
0.32 / 0.18 / 0.32 mV rms and 1.9 / 1.6 / 2.1 mV at most (in 536 / 512 / 449 mV peak to peak),
ck_word's edges by 0.24 / 0.23 / 0.15 ps at most and the decisions' edges at the deserialisers'
outputs by 0.20 / 0.19 / 0.19 ps, at tt / ss / ff. The waveforms were compared on a 0.1 ps grid
from 0.6 ns to the end.

**Kept**, because no received bit changed and the eye width moved by less than 0.005 UI at every
corner. At best it saves 4 % of the transient's Newton iterations (ff). What it adds: an OpenVAF
build of the step device in each run folder (stepsched/, under a second), six devices on nodes of
their own, and the retry chain. `--flat-step` runs the flat limit all through, for a reference.

**Not run.** A signoff run, `signoff sim` of the lane and `.ci/run` were not run. The schedule's
windows at ss and ff are sized from tt's measurement by the slicer's clock-to-q ratio, not from a
run of their own before the runs above; the runs above then measured them. pytest is not
installed on this machine and not among the project's packages: the tests ran under `python3 -m
unittest` (tests.test_lane_step, tests.test_lane_schedule).
