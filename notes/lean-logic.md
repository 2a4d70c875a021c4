# A leaner logic, and loss of lock over any window

**What was seen.** The logic (rtl/, top unmurk_ctrl) of CI 0e46b8c went through the stock
OpenROAD flow as 7,489 cells and 1,129 flip-flops (the flow's synthesis report,
reports/asap7/unmurk_ctrl/base/synth_stat.txt of that run: 1,054 um2, 41 % of it the
flip-flops), every flip-flop the kit's DFFASRHQNx1 with its own tie cell (1,132 tie cells
in the final report). Detailed routing took 2,071 of the flow's 2,676 CPU s. Values were
held more than once (the four trims in offset_cal, the sequencer and FORCE_TRIM; the CTLE
codes and the mask in adapt_search, the sequencer and mask_ctrl; the last count in
adapt_search and in the sequencer), offset_cal ran four engines side by side, and every
register carried an asynchronous reset. Separately, errors after lock were counted in
fixed windows one after the other from the entry into mission: up to 2 x 15 errors close
on either side of a window's end never dropped the lock.

**Cause.** The logic was written for clarity block by block, each block registering what
it took in and what it drove; nothing had been taken out since. The loss-of-lock count had
one counter a window.

## What was changed

- **One engine for the trim search.** offset_cal now runs one engine (rtl/offset_search.sv)
  for the four slicers in turn (data_e, data_o, err_a, err_b), and holds the four trims
  itself, once; the sequencer chooses between them and FORCE_TRIM with gates. The engine
  counts its decisions with eom_count, which the eye-opening monitor does not use during
  calibration: eom_count got a wait before its count and a calibration mode (the ones of
  the searched slicer's decisions in both counters; counter A kept through the last
  bracket's second code). The search itself (bisection, last bracket, pick, flags) is the
  one it was, and its cycle count for one slicer is the old formula.
- **The adaptation's waits are eom_count's** (adapt_search keeps no wait counter); its
  driven code is its scan index or, from the confirming measurement on, its best code (no
  code register of its own); its side counts saturate at 9 bits (a side passes at or below
  MASK_CFG's threshold, at most 255); its bound and probe are formed in the cycle that reads
  them (no pipeline registers); the four counts' sum (EOM_COUNT) is the sequencer's, added
  as each window ends.
- **Gates, not copies, between held registers and outputs:** the sequencer's codes and
  mask, mask_ctrl, the read data (prdata_o is the read multiplexer of the access's address,
  pslverr_o its decode), the monitor's start. lock_o, done_o, state_o, status_o and cal_o
  stay registers.
- **Fewer word and pipeline registers:** deser_1to2 takes the pins straight into its
  half-rate registers (83 flip-flops, from 99); prbs7_check keeps the 7 bits before a word
  in one register (received bits in the search, the reference's when locked) and no error
  vector register; eom_count has no violation registers; the PRBS7 run counters are as wide
  as their parameters (3 and 2 bits); adapt_search's step counter 13 bits (MAX_STEPS + 1).
- **Resets only where needed:** on what leaves a block or steers it (states, the held
  codes, the register file, counts that software reads). The search, count, time-out and
  word registers are loaded before they are read and carry none, so they need no tie cell.
  `python3 benches/reset.py` finds no unknown output bit (143 checked).
- **Binary state registers** for adapt_search and offset_search (`fsm_encoding = "none"`:
  Yosys had made them one-hot, 15 and 7 flip-flops).
- **Loss of lock over any window.** The mission's errors are counted in buckets of half a
  window (T/2, T = 2^LOSS_CFG[12:8] core cycles) by three saturating counts: the present
  bucket, it and the one before, it and the two before. The third, compared with the limit,
  spans at least T and at most 1.5 T cycles ending with the present one. Guarantee (the
  interfaces document, "When the logic declares lock", 3): any T consecutive cycles in
  mission with more than LOSS_CFG[7:0] errors end the sequence with status 14, wherever they
  fall; the sequence never ends unless some 1.5 T consecutive cycles hold more than the
  limit. Cost: 16 flip-flops more than one count a window.

No register, field, range or status code of the map changed; the reset values are the
same (MaskVReset, VminReset, HminReset untouched). Behaviour that software can see and that
moved: STATUS[13:10] shows each slicer's flag as its search ends (cleared at each start,
as before) instead of all four at the end of calibration; EOM_COUNT shows the first
window's two counts between the two windows of an adaptation measurement; prdata_o is
valid in the access phase (from the access's address) rather than held from the setup
phase; a mask or code reaches the outputs in the cycle its register changes (a cycle or two
earlier than before, inside the same settling waits).

## Before and after

Flow figures: `signoff sim signoff/unmurk.toml flow` (3 threads). Before: CI 0e46b8c's run
(its run folder's reports, logs and command.log). After: by hand on this branch, the logic
of commit 1b71c70 (rtl/ of 2ef9e17 differs from it in comments only), flow/ unchanged.

| | before (CI 0e46b8c) | after (1b71c70) |
|---|---|---|
| cells in the flow's synthesis (synth_stat.txt) | 7,489 | 5,929 |
| flip-flops | 1,129 (all DFFASRHQNx1) | 698 (418 DFFASRHQNx1, 280 DFFHQx4) |
| synthesised area, of it flip-flops | 1,054.2 um2, 428.0 (40.6 %) | 780.5 um2, 260.5 (33.4 %) |
| tie cells (final report) | 1,132 | 421 |
| timing repair buffers (final report) | 1,155 | 946 |
| design area (final) | 1,207 um2 | 875 um2 |
| setup slack slow / fast | 0.0545 / 0.1422 ns | 0.0207 / 0.1634 ns |
| hold slack slow / fast | 0.0413 / 0.0160 ns | 0.0198 / 0.0105 ns |
| route violations, derate, period | 0, 5 %, 0.64 ns | 0, 5 %, 0.64 ns |
| flow_cpu_s, flow_wall_s | 2676, 1209 | 1921, 954 |
| stage CPU s: synth, floorplan, place, cts, grt, route, finish | 52, 47, 134, 209, 98, 2071, 65 | 49, 104, 260, 48, 106, 1320, 35 |

Every flow row of the limits file is met in the run after. The worst setup path at slow is
now the read multiplexer, paddr_i to prdata_o (20.7 ps), between the two ports' 384 ps
budgets; the worst hold at slow an input to deser_1to2 (eb_i to early_q, 19.8 ps). The
floorplan and placement stages took longer than in CI's run (104 and 260 CPU s against 47
and 134) on fewer cells; the machine carried a load average of about 4.5 from other work
throughout, so those two compare poorly; routing, 69 % of the run, fell by 36 %.

Generic cells (`make synth`, Yosys's own gates, flattened): 6,834 cells and 1,129
flip-flops before (b3e64b4), 5,197 and 698 after (1b71c70).

The aim of 4,500 cells was not reached: 5,929 in the flow's synthesis. What is left and
what a further cut would cost (estimates from the generic synthesis of each block alone,
not flow runs):
- The register file, 1,110 generic cells with 253 flip-flops: every RW field of the map
  with its reset value and the read multiplexer (about 400 data bits). It shrinks only by
  narrowing fields (the three 24-bit time-outs alone are 72 flip-flops and their read
  paths), which the map's ranges forbid.
- The sequencer (1,221 generic cells, 108 flip-flops): two 24-bit counters that run at once (the
  time-out and TRAIN_CYCLES), their loads from a 5-bit shift, the three mission error
  counts (the loss rule over any window: about 16 flip-flops and their adders more than
  one count), EOM_COUNT's 18-bit adder.
- adapt_search (1,171 generic cells, 118 flip-flops): the brackets, the bound and the
  probe, the side counts; offset_cal with its engine 618 (46 flip-flops); eom_count 547
  (52), its calibration mode and wait included; prbs7_check 377 (50).
- About 880 of the 5,929 cells are buffers and inverters that the flow's ABC script adds
  (493 BUFx2 and 383 INVx1, the inverters mostly after DFFASRHQNx1's inverted output).
  ABC_AREA = 1 was tried in the flow's synthesis stage alone: 6,046 cells, 755 um2 (more
  cells, less area); not kept.
- Registering prdata_o again would add 32 flip-flops and give the read path a cycle (the
  worst setup slack at slow is that path's).
- Tried after the flow run and not kept, each through the flow's synthesis stage alone
  (`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk synth` in a run folder of
  its own, on copies of 1b71c70): one shift for both of the time-out counter's 2^n loads
  (the lock check's and the mission bucket's, bucket = check >> 1), 5,948 cells and 790
  um2; no reset on PRBS_ERR's count (cleared by the start that CTRL.auto_start gives
  after reset), 6,038 and 794 um2; both with TRAIN_CYCLES and EOM_COUNT also without a
  reset, 6,082 and 797 um2; the read multiplexer selected by paddr_i[6:2] with the known
  address decoded apart, 6,082 and 801 um2. Yosys's generic count fell with each of the
  first three (5,197 to 5,028 for all), the flow's mapping did not: changes of this size
  move its count by its own noise.

In CI 50b5c26 (the merged tree; its flow bench beside every other bench on all eight cores):
the same 5,929 cells and 698 flip-flops, setup slack 0.0188 / 0.1579 ns and hold slack 0.0170 /
0.0086 ns at slow / fast, 0 route violations, flow_cpu_s 2322 (1512 in the planted clock-period
fault's run of the same logic, after the benches); the first CI of 0dea00d, stopped in its
faults, gave 2151 CPU s and the same four slacks.

## The training time

The serial trim search takes 4 x C + 3 core cycles plus THR_CFG's, C = one slicer's
search: 2,019 cycles at the reset values (C = 472) against 600 for four engines side by
side, 1,419 cycles (1.82 us, 22,704 bits of link time) more a training; adapt_search's
measurements take the cycles they took (the wait moved into eom_count with the same
count), and its decision between probes one cycle less.

Model bench at tt (`signoff sim signoff/unmurk.toml model --corner tt`, model, the block
runs' parameters): before CI 0e46b8c: train_bits_16db = 1,687,760, train_us_16db =
135.021, adapt_gap_8db / 12db / 16db_ui = 0.0126 / 0.0138 / 0.0200. After (this branch,
the same command on 2ef9e17, by hand):

| | 8 dB | 12 dB | 16 dB |
|---|---|---|---|
| train_bits before / after | 2,102,832 / 2,136,176 | 1,893,552 / 1,920,176 | 1,687,760 / 1,690,352 |
| train_us before / after | 168.227 / 170.894 | 151.484 / 153.614 | 135.021 / 135.228 |
| adapted code before / after (boost, pw, H) | (6, 2, 27) / (8, 1, 27) | (11, 0, 22) / (11, 0, 22) | (14, 0, 24) / (14, 0, 24) |
| adapt_gap_ui before / after | 0.0126 / 0.0000 | 0.0138 / 0.0138 | 0.0200 / 0.0200 |
| measurements of the adaptation before / after | 1,045 / 1,062 | 925 / 937 | 807 / 804 |

From the two runs' training traces (train_*db/train_trace.txt, the bit at each change of
state): calibration ran from bit 73 to 9,705 before and to 32,409 after, 22,704 bits (1,419
core cycles, 1.82 us) more, the same on every channel. The adaptation at 16 dB took 20,112
bits (1,257 cycles) less: three measurements fewer and a cycle fewer at each bound and
probe decision; at 12 and 8 dB it took 3,920 and 10,640 bits more (12 and 17 more
measurements; at 8 dB another code). The lock check is the same 262,160 bits. So the
serial calibration costs 1.82 us a training, 1.1 % of the 16 dB training's 135 us; the
training at 16 dB moved by +0.21 us (+0.15 %), the adaptation's own length moving with the
noise stream by as much as the calibration's cost. The adaptation rows (adapt_*) are met:
0.0000 / 0.0138 / 0.0200 UI against the limits file's 0.05.

Logic bench (`python3 benches/logic.py`, synthetic parameter sets, seed 1): 12 cases, 0
failures on 1b71c70 (the 11 before and errstraddle). TRAIN_CYCLES of the three training
cases (8, 12, 16 dB records): 52,838 / 56,108 / 43,682 with the logic of b3e64b4 (run by
hand on an archive of it with this branch's bench), 52,403 / 56,183 / 43,439 after: the
adaptation's own steps move with the noise stream (323 / 353 / 239 before, 310 / 345 /
227 after) by more than the calibration's 1,419 cycles.

## The loss-of-lock case

The logic bench's new case errstraddle locks, then makes LOSS_CFG's limit (15) of
single-bit flips 1,024 bits apart ending 300 core cycles before the end of the first
window counted from the entry into mission, and as many from 300 cycles after it. On
b3e64b4's logic (an archive of it with this branch's bench) it fails: the lock dropped at
flip 31, in the second window. On this branch it drops at flip 16, the first after the
window's end, as every window of 2^16 cycles that holds both clusters requires. The
errdrop case now checks the drop at the limit + 1 exactly.

## Other checks, and what was not run

The mismatch bench, whose harness now runs the search engine (offset_search with
eom_count), was run once at tt (`signoff sim signoff/unmurk.toml mismatch --corner tt`, on
2ef9e17, schematic): its 56 printed figures other than costs equal CI 0e46b8c's at tt
(offset_trimmed_mv 2.75, offset_untrimmed_mv 49.84, 8 requests of the search, none
flagged). The unit tests (`python3 -m unittest discover -s tests -t .`, 627 tests), `make
lint`, `make synth` and `python3 benches/reset.py` (0 unknown of 143 output bits) pass on
2ef9e17. The planted fault of eom_count (tests/faults/eom_count_odd_bit.patch) was
written again on the new file, the same slip; applied by hand to an archive of 2ef9e17, the
logic bench failed 9 of its 12 cases (the training cases among them), as the fault run
expects of logic_failures. Not run on this branch: the lane bench (the
logic's training in transistors), the model and mismatch benches at ss and ff, the
calibration-path bench, a whole `signoff run` and CI.
