# Unmurk: a 12.5 Gb/s NRZ receive slice on ASAP7

Unmurk is the receive slice of the host-facing electrical input of a pluggable optical module's
retimer: 12.5 Gb/s NRZ over a host board trace and connector of up to 16 dB loss at 6.25 GHz, on
ASAP7 0.7 V FinFETs (supply +-5 %, junction -10 to 105 C), pre-layout on predictive models. It
terminates the line in 50 ohm per side, equalises it with a two-stage CTLE (boost and peak width),
samples it with four trimmed StrongARM slicers on half-rate clocks from the bench (two data, two
error slicers with threshold DACs for a two-dimensional eye-opening monitor), and deserialises it
in transistors to an 8-bit word at 1.5625 GHz. Synthesisable SystemVerilog (`rtl/`, top
`unmurk_ctrl`) calibrates the slicers, adapts the CTLE from the monitor, checks PRBS7 and declares
lock; it trains on real-number models (`model/`) whose parameters come from ngspice runs of the
project's own blocks at the same corner, and the transistor lane then runs on the codes it found.
No clock recovery (the bench supplies the phases), no layout.

## The slice

```
 bench TX (PRBS7, 1.6 Vppd open circuit = 800 mVppd into 100 ohm, 50 ohm/side,
           25 ps linear edges 0-100 % = 15 ps 20-80 %, AC-coupled)
   -> channel_16db (RLGC ladder + connector) -> pad_esd (150 fF/side)
   -> rx_term (50 ohm/side to vcm) -> cal_sw
   -> ctle: ctle_stage -> ctle_stage     (boost b0..b3, peak width pw0..pw2, both stages)
        |  eye width at a +-25 mV mask is measured here
   -> strongarm x4: data_e @ ck_i, data_o @ ck_ib, err_a @ ck_ea, err_b @ ck_eb
        (thr_dac per error slicer; the data slicers' zero threshold from a thr_dac at code 0)
   -> deser_1to4d x2 (data), deser_1to4 x2 (error: early select on the phase code's sign)
        -> d0..d7, ea0..ea3, eb0..eb3 at 1.5625 GHz, ck_word
   -> unmurk_ctrl (rtl/): deser_1to2 -> 16-bit word at 781.25 MHz -> prbs7_check, eom_count;
      sequencer (calibration, adaptation, lock), offset_cal, mask_ctrl, adapt_search, regs (APB)
      -> boost, peak width, four trims, the error slicers' thresholds and interpolator phases
 clocks: clk_buf per bench phase; clk_div (/2, /4) on ck_i; bias_gen from iref (20 uA)
```

## Set-up

The project needs the sign-off command `signoff` (installed on this machine;
read `signoff help`), ngspice 45 with the ASAP7 kit under `$PDK_ROOT`,
Verilator 5, Icarus Verilog 13, Yosys (with `read_slang`), OpenROAD-flow-scripts
with its asap7 platform in `$FLOW_HOME` (OpenROAD, Yosys and KLayout), and
Python 3 whose pip may install packages (a virtual environment will do:
`python3 -m venv .venv && . .venv/bin/activate`). The Python packages that the
project imports (NumPy, Matplotlib and KLayout's module, for the layout plot)
are pinned in `requirements.txt`; `make setup` installs them, and both commands
below run it first, so on a fresh machine they do all the set-up. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

    make lane     # the set-up, then the main job: the lane trained by the logic, then in transistors at typical
                  # (CORNER=ss or CORNER=ff for another corner)
    make test     # the set-up, then the tests of the project's own measurements, models and logic blocks

`make lane` takes about 20 minutes at tt (the block runs some 4 minutes on two
ngspice processes, the training about a minute, the transient of 341 bits about 14 at
2.4 CPU s a bit at the adapted code 14/0 in CI 0e46b8c, 3.4 in CI 50b5c26 on the same code and
about the same iterations with all eight cores busy; its step schedule keeps the corner's limit,
2.4 ps at tt, 2.8 at ss, 1.9 at ff, over each slicer's decision and coarser steps elsewhere). `signoff sim` keeps a bench's output in its run folder's
`command.log` and prints the figures when the bench ends, so `make lane` (and
`make model`, `make lane-corners`) follow that file while signoff runs: each
stage's start and cost, the block runs one by one with their time, and every
minute of the transient its CPU seconds, the simulated time it has reached (from
ngspice's own progress line) and the time left at the rate so far, each line
marked `  |`. The bench's stdout carries its figures only;
its progress goes to stderr.

`.ci/run` installs what the project uses (`requirements.txt`, the same file), runs `make test`, `make lint` and
`make synth`, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. `make` alone lists the other targets (`model`,
`logic`, `reset`, `channel`, `ctle`, `budget`, `plots`, `lane-corners`,
`signoff`).

A bench run by hand (`UNMURK_CORNER=tt python3 benches/lane.py`) takes its corner
from `UNMURK_CORNER` (tt, ss or ff; default tt; another name fails, naming
them) and writes the corner header itself: it says so on stderr, and its
figures are no sign-off figures. The make targets `mismatch`, `calpath`,
`slicer-drive` and `slicer-trim` run their bench by hand at tt, ss and ff in
turn, setting `UNMURK_CORNER` themselves (one set outside is not read); `lane`,
`ctle`, `budget`, `model` and `threshold` take `CORNER=tt|ss|ff` (default tt) and run
through `signoff sim`, which writes signoff's own corner header; `lane-corners`
runs ss and ff; `logic`, `reset`, `channel` and `flow` have no corner. A bench by
hand first checks that the programs it needs are on PATH (ngspice; openvaf,
Verilator, make and a C++ compiler where it uses them) and names a missing one in
one line. A make target that runs a bench through `signoff sim` checks the same
programs (`scripts/unmurk/tools.py`) and its CORNER before it starts `signoff sim`,
which empties the bench's last run folder first: a missing program or a corner
other than tt, ss, ff leaves the last run as it was. (`signoff sim` typed by hand
empties the folder before it refuses a corner.)

## Results

Every row of the specification, from CI fef5862 (below); the DFE mode's rows but its three channels are not built yet (its tap, model and logic are: "The DFE mode, so far" below); a stretch row that the
limits hold at tt alone (energy) is given at ss and ff from its bench's log in the same run, "(log)". Source: "schematic" is the project's transistor
netlists in ngspice at the corner (pre-layout, 0.15 fF of wire on every net); "model" the
real-number model with the real logic in Verilator, its parameters from the corner's own block
runs; "logic" the logic in Verilator or Icarus. What each bench simulated (bits, draws, codes),
the noise and jitter behind the model's error-rate margins, and the other figures a receiver
designer looks for are in the datasheet (docs/datasheet.md). ngspice's transients are noise-free:
the lane's 274 bits without error prove the eye open, not a low error rate.

<!-- generated: results (scripts/datasheet.py --readme; not edited by hand) -->
| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| prbs_tt (bits) | max 0 | 0 |  |  | schematic, lane |
| prbs_tt_bits (bits) | min 254 | 274 |  |  | schematic, lane |
| prbs (bits) | max 0 | 0 | 0 | 0 | schematic, lane |
| prbs_bits (bits) | min 254 | 274 | 274 | 274 | schematic, lane |
| prbs_rate (Gb/s) | min 12.5 | 12.5 | 12.5 | 12.5 | schematic, lane |
| lane_channel (dB) | min 15.75, max 16.25 | 16 | 16 | 16 | schematic, lane |
| eye_width_ss (UI) | min 0.35 |  | 0.8402 |  | schematic, lane |
| eye_width (UI) | - (stretch) | 0.8204 | 0.8402 | 0.8334 | schematic, lane |
| model_agreement (%) | max 20 | 3.95 | 3.96 | 0.36 | schematic, lane |
| energy (pJ/bit) | max 1 (stretch) | 0.1115 | 0.0992 (log) | 0.1248 (log) | schematic, lane |
| boost_low_ss (dB) | max 2 |  | -0.898 |  | schematic, ctle_ac |
| boost_high_ss (dB) | min 11 |  | 16.08 |  | schematic, ctle_ac |
| boost_lowest (dB) | - (stretch) | -0.99 | -0.898 | -1.043 | schematic, ctle_ac |
| boost_highest (dB) | - (stretch) | 18.58 | 16.08 | 19.17 | schematic, ctle_ac |
| peak_width_shift (dB) | min 3 | 4.481 | 3.906 | 4.09 | schematic, ctle_ac |
| offset_trimmed (mV) | max 12 | 2.75 | 2.25 | 3.75 | schematic, mismatch (held at the calibration's own supply and temperature) |
| offset_untrimmed (mV) | - (stretch) | 49.84 | 50.16 | 48.94 | schematic, mismatch |
| mismatch_sigma (mV) | min 10 | 10 | 10 | 10 | schematic, mismatch |
| mismatch_samples | min 20 | 20 | 20 | 20 | schematic, mismatch |
| threshold_range (mV) | min 80 | 116.6 | 116.1 | 118.7 | schematic, threshold |
| threshold_step (mV) | max 5 | 1.868 | 1.873 | 2.363 | schematic, threshold |
| deser_slack (ps) | min 5 | 20.1 | 23.01 | 14.47 | schematic, deser |
| adapt_8db (UI) | max 0.05 | 0.0223 | 0.0007 | 0.0025 | model, model |
| adapt_12db (UI) | max 0.05 | 0.0039 | 0.0204 | 0.0027 | model, model |
| adapt_16db (UI) | max 0.05 | 0.02 | 0 | 0 | model, model |
| margin_1e12_ui (UI) | - (stretch) | 0.7818 | 0.7995 | 0.7687 | model, model |
| margin_1e12_mv (mV) | - (stretch) | 290.9 | 272.7 | 297.3 | model, model |
| budget (mV) | min 0 | 182 | 178.3 | 157 | schematic block runs, budget |
| channel_8db (dB) | min 7.75, max 8.25 | 8 |  |  | board models, channel |
| channel_12db (dB) | min 11.75, max 12.25 | 12 |  |  | board models, channel |
| channel_16db (dB) | min 15.75, max 16.25 | 16 |  |  | board models, channel |
| channel_pulse (%) | max 5 | 0.0699 |  |  | board models, channel |
| logic_failures | max 0 | 0 |  |  | logic, logic |
| logic_cases | min 4 | 17 |  |  | logic, logic |
| logic_trim_fail | min 1 | 1 |  |  | logic, logic |
| reset_unknown | max 0 | 0 |  |  | logic, reset |
| reset_checked | min 1 | 148 |  |  | logic, reset |
| flow_setup_slow (ns) | min 0 | 0.0163 |  |  | stock flow, flow |
| flow_hold_slow (ns) | min 0 | 0.0555 |  |  | stock flow, flow |
| flow_setup_fast (ns) | min 0 | 0.1694 |  |  | stock flow, flow |
| flow_hold_fast (ns) | min 0 | 0.0171 |  |  | stock flow, flow |
| flow_route | max 0 | 0 |  |  | stock flow, flow |
| flow_derate (%) | min 5 | 5 |  |  | stock flow, flow |
| flow_period (ns) | max 0.64 | 0.64 |  |  | stock flow, flow |
| dfe_prbs (bits) | max 0 | not built yet | not built yet | not built yet | - |
| dfe_prbs_bits (bits) | min 254 | not built yet | not built yet | not built yet | - |
| dfe_channel (dB) | min 27.75, max 28.25 | not built yet | not built yet | not built yet | - |
| dfe_eye_width_ss (UI) | min 0.3 |  | not built yet |  | - |
| dfe_eye_width (UI) | - (stretch) | not built yet | not built yet | not built yet | - |
| dfe_model_agreement (%) | max 20 | not built yet | not built yet | not built yet | - |
| dfe_energy (pJ/bit) | max 1 (stretch) | not built yet |  |  | - |
| dfe_tap_range (mV) | min 60 | not built yet | not built yet | not built yet | - |
| dfe_tap_step (mV) | max 4 | not built yet | not built yet | not built yet | - |
| dfe_loop_slack (ps) | min 10 | not built yet | not built yet | not built yet | - |
| dfe_adapt_20db (UI) | max 0.05 | not built yet | not built yet | not built yet | - |
| dfe_adapt_24db (UI) | max 0.05 | not built yet | not built yet | not built yet | - |
| dfe_adapt_28db (UI) | max 0.05 | not built yet | not built yet | not built yet | - |
| dfe_gain_ss (UI) | min 0.2 |  | not built yet |  | - |
| channel_20db (dB) | min 19.75, max 20.25 | 20 |  |  | board models, channel |
| channel_24db (dB) | min 23.75, max 24.25 | 24 |  |  | board models, channel |
| channel_28db (dB) | min 27.75, max 28.25 | 28 |  |  | board models, channel |
<!-- end of generated results -->

**The run.** CI fef5862: `.ci/run` on a clean clone of fef5862 (the shared lock beside it)
with an empty HOME, on this 8-core machine, 2026-12-23 00:18 to 00:59 UTC, nothing else running:
`SIGNOFF OPEN unmurk (not signed off): 2 passed; open: spec` (spec 40 of 52 items in 1555 s:
every row built is met, the 20, 24 and 28 dB channels with them; the DFE mode's 12 other rows
are not built and stand in `signoff/pending`; faults 4 of 4 in 805 s), 739 tests, 2467 s of
wall time and 11,787 CPU s (196.5 CPU minutes: 11,542 user, 245 system; lane 2990, flow 1778
and its fault 1832, mismatch 1418, model 944 and the trim fault's 550, deser 707, threshold 367
and the ladder fault's 360, budget 215, logic 166 and its fault 199, channel 64, ctle_ac 13,
reset 2). Regenerated from it, the results table changed against CI 1aaed1e's only in the
flow's rows: its constraints now take the word inputs from the falling edge of the word clock
(notes: the logic's word inputs timed against the wrong clock edge). CI 49e7091, of the final
tree (after fef5862 documents and two rows of the pending list), on a clean clone the same way
(01:13 to 01:55 UTC, nothing else running): the same verdict, every figure of the datasheet and
the results table the same (both regenerated from it and compared), 2489 s of wall time and
12,176 CPU s (202.9 CPU minutes: 11,920 user, 256 system). The last release run is that of 59de6d6 (SIGNOFF PASS, 2026-12-21); this tree has not been through `--release`.

**The DFE mode, so far** (not in sign-off yet; notes: the DFE mode's benches outside sign-off).
The tap (circuits/dfe_tap.sp: a current summed into each strongarm's integration, a 5-bit
magnitude code, fed by the other half's decision), its bench `dfe` (`make dfe`), the tap in the
model with the equalised eye and the bench `model_dfe` (`make model-dfe`), and the logic's DFE
mode (DFE_CFG at 0x54: off, adapt or a forced tap; the tap searched with the CTLE's codes by the
eye-opening monitor; docs/interfaces.md) are built. The logic's DFE cases run in sign-off (the
logic bench's 17 cases); the two DFE benches do not yet: by hand the tap reads a range of 72.17 /
65.31 / 87.15 mV and a largest step of 2.99 / 2.60 / 3.61 mV at tt / ss / ff (schematic, the
bench's trip banks on 9834fa2), but its loop closes with 0.57 ps of slack at tt and not at all at
ss (the specification's 10 ps), and each bench costs some 25 to 30 CPU minutes a corner. The
model's DFE rows have figures only on a synthetic tap record (`signoff/pending`).

**Energy by block** (CI fef5862, schematic: the lane in transistors, 274 bits compared of 341
simulated, each kind of block on its own supply net behind a 0 V ammeter, the slicers' trim
lines on a supply of their own, the logic's; pJ a bit at tt / ss / ff). The reference's row
is metered by an ammeter of its own between the reference's source and the slice's iref pin
(notes: the lane's reference current behind its own ammeter), and the lane fails when the
supply delivers more than a part in a thousand beyond its ammeters: in this run 0.00000 pJ/bit
went unmetered at every corner. What the energy leaves out: the logic's own supply, what the bench's
clock sources deliver into the clock buffers' inputs, and the reference's own source.
<!-- generated: energy by block (scripts/datasheet.py --readme; not edited by hand) -->
| block | tt | ss | ff |
|---|---|---|---|
| front end (rx_term, bias_gen, cal_sw, CTLE) | 0.0881 | 0.0795 | 0.0961 |
| deserialisers (four) | 0.0092 | 0.0079 | 0.0111 |
| clocking (five clk_buf, clk_div) | 0.0068 | 0.0057 | 0.0085 |
| slicers (four) | 0.0057 | 0.0047 | 0.0072 |
| thr_dacs (three) | 0.0005 | 0.0004 | 0.0007 |
| the bench's reference current into iref (20 uA and its 1 Mohm branch) | 0.0011 | 0.0011 | 0.0012 |
| the slicers' trim lines (their drivers, the logic's outputs) | 0.0000 | 0.0000 | 0.0000 |
| the slice | 0.1115 | 0.0992 | 0.1248 |
<!-- end of generated energy by block -->

The front end is nearly all the CTLE (ctle_ac: 1.54 mA at tt).

**CI on two cores: not met.** CI is to take at most 200 CPU minutes and, pinned to two cores, end
within 110 minutes. fef5862 took 196.5 CPU minutes with nothing else running, 3.5 under the
bound, and the same tree's documents-only successor 49e7091 202.9, the same work as 0c1cbfa's
206.2 and 1aaed1e's 250.5 (a single-core run beside each), 50b5c26
263.7, as 0e46b8c did (263.4), and e5c2e1d 230.1: the flow and its
fault fell from 5650 to 3834 CPU s with the leaner logic (5,929 cells and 698 flip-flops in the
flow's synthesis, from 7,489 and 1,129), and every other bench rose by about as much with the
machine: the lane's transient at ff made 62,282 Newton iterations against 62,186 and took 1439
CPU s against 1004 (all eight cores busy here, six pinned there); the deser bench, untouched,
1131 against 811. The spread of the same work's runs is wider than fef5862's margin, 49e7091 was over, and no run
pinned to two cores was made of this tree. The row stands in
`signoff/pending` with these figures (the note on CI's time has each bench's before and after).

**Since the table before.** Against CI 0e46b8c (the README's table before this change):
- The lock means the specification's mask: the adaptation's start and the lock's V floor are 14
  threshold codes (25.90 / 25.77 / 26.22 mV at tt / ss / ff on the threshold bench; 11 codes were
  20.2 to 20.6 mV), and the H floor is 1 phase code, from the lock floors' sweep on channels of
  16 to 28 dB at tt and ss (docs/lock-sweep.md; notes: the lock floors against the
  specification's mask and the eye): the monitor's centred mask reads 0.11 to 0.30 UI narrower
  than the noise-free eye at +-25 mV, so a floor of 12 refused working eyes. Loss of lock counts
  over any window of LOSS_CFG's length (a logic-bench case whose errors straddle a window's end).
- A leaner logic (notes: the leaner logic): one trim search serving the four slicers in turn,
  one copy of each held value, resets only where the reset test needs them; the flow's
  synthesis 5,929 cells and 698 flip-flops (7,489 and 1,129), every flow row met (setup slack at
  slow 18.8 ps, 54.5 before; its read data now decoded from the access, unregistered). Training
  to lock on 16 dB at tt: 1,686,896 bits, 134.95 us (1,687,760 and 135.02 before; the serial
  calibration costs 22,704 bits, 1.82 us, about what the adaptation's length moves with the noise).
- The model's word latency is taken from the trained channel (6 words at 16 dB), and the model
  takes a further channel for the sweeps; the adaptation rows over seeds 1 to 5 at every corner
  are in docs/seed-spread.md (every gap at most 0.0230 UI).
- The bench channels of 20, 24 and 28 dB (the 16 dB trace lengthened) are in the channel bench,
  their rows met.
- The lane adapts 14/0 at tt and 15/0 at ss and ff (14/0, 13/0, 15/0 before) and is error-free at
  every corner: eye 0.8204 / 0.8402 / 0.8334 UI (0.8213 / 0.8028 / 0.8336), the model within 3.95
  / 3.96 / 0.36 %; energy 0.1115 / 0.0992 / 0.1248 pJ/bit. The mismatch bench's figures are
  unchanged (offset_trimmed 2.75 / 2.25 / 3.75 mV).
- The datasheet opens with its key figures; the figures that disagreed between documents are
  corrected; `make lane CORNER=ss` runs ss, make checks a bench's programs before signoff empties
  its folder, and a plot of fewer corners than it shows goes to build/plots-partial/.
The plots were drawn again from this run's folders (`make plots RUN_DIR=... PLOT_SKIP=channel,ctle`;
the channels' and the CTLE's come from runs by hand, each named in its caption); the 2x wire-load
report (docs/wire-loads.md) was not made again on this tree: it names the run and commit it comes from. The specification's locked
limits hold the DFE mode's rows; but for its channels none is built yet, and each stands in
`signoff/pending` as not built, so the run's last line is SIGNOFF OPEN.

A CTLE peaked at Nyquist (its narrow-peak codes at 5.7 to 7.4 GHz, a designed roll-off above,
26 fJ a bit with its reference against the 88 of the front end here) is a candidate, not landed
(notes/ctle-nyquist-candidate.md, with its netlist; the branch `ctle-nyquist`): on it the lane
is error-free at every corner, but at ff the model's eye is 22.6 % from the transistors' (the
specification's model_agreement, at most 20 %), because the model's large-signal part does not
yet hold that CTLE's network.

What is still open, with its reason, is in `signoff/pending`, which CI prints. Only a last line
of `SIGNOFF PASS` from `signoff run` (the project's sign-off command; `signoff help`) is signed off.

## Where the results are

Every `signoff sim` of a bench empties `build/signoff/unmurk.sim.BENCH/` first,
so a run at another corner replaces the last; in each run folder `command.log`
holds what the bench printed (its figures and its progress), beside its decks,
logs and data, and the sim folder's `spec/table.md` and `spec/values.csv` the
figures against the rows.

| Command | Results |
|---|---|
| `signoff run signoff/unmurk.toml` (`make signoff`, CI) | `build/signoff/unmurk/`: `report.json`, and each bench's run at each corner in `spec/BENCH/CORNER/` |
| `make lane` (`CORNER=tt\|ss\|ff`) | `build/signoff/unmurk.sim.lane/spec/lane/CORNER/` (each run empties the last): `lane.dat` (the transient), `eye.json`, `train_16db/` (the training), `params/` (the block runs) |
| `make lane-corners` | `build/lane-corners/ss/` and `ff/`, copies of each corner's run folder (the sim folder keeps only ff's) |
| `make model` | `build/signoff/unmurk.sim.model/spec/model/CORNER/`: `train_8db/`, `train_12db/`, `train_16db/`, `sweep_*`, `params/` |
| `make ctle`, `make budget`, `make threshold` | `build/signoff/unmurk.sim.ctle_ac/spec/ctle_ac/CORNER/`, `.../unmurk.sim.budget/spec/budget/CORNER/`, `.../unmurk.sim.threshold/spec/threshold/CORNER/` |
| `make channel`, `make flow` | `build/signoff/unmurk.sim.channel/spec/channel/tt/`, `build/signoff/unmurk.sim.flow/spec/flow/tt/` (no corner bears on them; signoff names the one run tt) |
| `make mismatch`, `make calpath` (by hand) | `build/mismatch/CORNER/` (`offsets.json`) and `build/mismatch_CORNER.log` (the figures); `build/cal_path/CORNER/` and `build/cal_path_CORNER.log` |
| `make slicer-drive`, `make slicer-trim` (by hand) | `build/slicer_drive/CORNER/` and `build/slicer_drive_CORNER.log`; `build/slicer_char/CORNER/` (`trim_table.txt`) and `build/slicer_trim_CORNER.log` |
| `make logic`, `make reset` (by hand) | `build/logic/`, `build/reset/` |
| `make synth` | `build/synth/`: `yosys.log`, `stat.txt`, `ltp.txt` |
| `make test`, `make lint` | the console |
| a bench by hand, `python3 benches/BENCH.py` | `build/BENCH/CORNER/` (the channels `build/channel/`); the figures on stdout |
| `make plots` | `plots/*.png`, each drawn where its run folders exist (a line names each plot not drawn and the command that makes its folder): the eyes from `make lane` and `make lane-corners`, the pulse, margin scan, sweep and training from `make model`, the threshold DAC from `make threshold`, the offsets from `make mismatch`, the layout from `make flow`; a `signoff run`'s folders with `RUN_DIR=build/signoff/unmurk` (and `PLOT_RUN="CI abc1234"` to name it); the channels and the CTLE from runs by hand at tt, and the CTLE at tt, ss and ff side by side (`plots/ctle_corners.png`) from the bench by hand at each corner (`build/ctle_ac/CORNER/`); a plot of several corners whose folders are not all there goes to `build/plots-partial/`, never over the one in `plots/`; each caption names its run, its folder inside its checkout and the commits |

## More

- The datasheet (docs/datasheet.md, its tables generated from a sign-off run by scripts/datasheet.py): pins, operating conditions, every figure with its source and what was simulated, the noise and jitter behind the model's error rates, the start-up sequence, what was not simulated.
- The detailed description (docs/description.md): how the lane trains itself; calibration, mismatch and thresholds in transistors; the logic through the stock flow; the measurements that the project writes.
- The interfaces between the blocks (docs/interfaces.md): levels, clocks, codes, the logic's ports and register map.
- The floorplan sketch (docs/floorplan.md) and how every margin moves when wire loads double (docs/wire-loads.md, generated by `make wires`).
- The longer model sweeps outside CI, each a generated document naming its commit and command: the lock floors' sweep, the monitor's mask against the eye on channels of 16 to 28 dB at tt and ss (docs/lock-sweep.md, `make lock-sweep`), and the adaptation rows over training seeds 1 to 5 at tt, ss and ff (docs/seed-spread.md, `make seed-spread`).
- Design notes (notes/): each design failure with its cause and fix, and the note on CI's time.
