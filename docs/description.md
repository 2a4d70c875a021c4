# Unmurk: detailed description

How the lane trains itself, how calibration, mismatch and the thresholds are measured in transistors, the logic through the stock flow, and the measurements that the project writes. The figures quoted here name their runs; the datasheet's tables hold the figures of the last sign-off run.

## How the lane trains itself

Both benches `model` and `lane` begin the same way at their corner, in their own
run folder (`scripts/unmurk/training.py`):

1. **Block runs** (`scripts/unmurk/modelparams.py`): ngspice runs of the
   project's netlists at the corner give the model its parameter file: each
   channel's S21 (its impulse response on a 2.5 ps grid), the CTLE's response
   from the pads at all 128 codes as the lane loads it (ac to 40 GHz, with the
   node between its stages), each stage's DC tables (each pair's current and
   its degeneration's, from a DC sweep of the CTLE and of a stand-alone second
   stage) with the capacitances of a circuit model of each stage fitted to the
   ac runs of every code, its output noise at every
   code from a `.noise` run over 0.2 MHz to 200 GHz, the slicers' trip points
   against trim and threshold code at the CTLE's output common mode (the
   trims measured at ten codes and interpolated in the code, even and odd
   codes apart, four more codes as checks; the thresholds measured at five
   codes through the slicer's own thr_dac and interpolated on the DAC's
   output from a .op at every code, three more codes as checks; the negative
   codes from the netlists' mirror symmetry, three of each measured as
   checks), their
   sensitivity and clock-to-q, the threshold DAC's step, and its settling
   (`scripts/unmurk/thrsettle.py`: a transient of one thr_dac loading its
   strongarm, codes 0 -> +11 -> -11, the strongarm's clock held in its reset
   phase; its time constant is the model's `thr_tau_s`; notes: the model's
   block runs; the threshold DAC's settling before the eye-opening monitor
   counts). Nothing of it is
   committed; the models stop, naming the file and the key, on a missing or
   garbled file. Each bench makes everything it prints: the model and lane benches each run the block runs, the model's build and their own trainings in their own run folder (`training.params_and_model`), by hand and under sign-off alike, and no bench reads another's results or leaves a cache.
2. **The models** (`model/`): the transmitter (PRBS7), `channel_model` and
   `ctle_model` (the CTLE output as a sum of each code's pulse response, plus
   the large-signal error of a two-stage circuit model of the CTLE, two
   degenerated transconductors a stage stepped on the model's grid and driven
   by the pad voltage, less its own small-signal twin), `slicer_model` (a decision against the trip
   point that the trim and threshold tables give, with Gaussian noise of the
   code's `.noise` figure on every decision, Gaussian clock jitter of 0.3 ps rms
   on every sampling instant, an assumption, and a coin toss inside the
   sensitivity), `eom_model` (the error slicers' thresholds, each settling to
   its code with the DAC's time constant, and interpolator phases from the
   logic's codes), and `lane_model`, the models around the
   real `unmurk_ctrl`. Each file opens with what it models and what it leaves
   out. The data clock sits on the cursor (peak) of each code's pulse response:
   the phase rule, a stand-in for a clock recovery that the slice does not have.
3. **The logic** (`rtl/`) trains from reset with noise on: `offset_cal` trims
   the four slicers by bisection on counted decisions (CAL_CFG, 64 a step at
   reset) while `cal` holds their
   inputs at zero difference, and keeps, of its last bracket's two codes, the
   one whose share of ones is nearer a half (CAL_CFG2, 1024 decisions each;
   it flags a slicer whose trim runs out of range: status 9); `adapt_search` then scores every (boost, peak-width) code
   by the width of its eye at the mask height V (11 threshold codes), each side
   of the data clock found apart by bisection on the error slicers' phase (a
   side passes while its mask violations stay at or below 2 in 256 bits), with
   a bound that drops a code as soon as it can't beat the best; the best code
   is driven with the widest centred mask that both its sides passed, and the
   sequencer waits for PRBS7 lock. It declares lock (status 4) only on a mask at
   least LOCK_CFG's floor (V 14 codes, at least 25 mV at every corner; H 1 phase code)
   and after a lock check with no PRBS7 error (2^14 core cycles); otherwise it
   ends flagged (status 12, no eye at the floor; 13, errors at the lock check),
   and in mission more than LOSS_CFG's 15 errors in a window of 2^16 core cycles
   drop the lock (status 14). After a change of the mask's
   height V (and before calibration's first step) the logic waits `THR_CFG`
   (0x44, 128 core cycles at reset) on top of `CAL_CFG`'s settling, for the
   threshold DACs' settling (time constant 15.6 / 20.8 / 11.2 ns at tt / ss /
   ff; to a quarter of a code after a step from +11 to -11 in 69.9 / 93.1 /
   50.3 ns; schematic, by hand; notes: the threshold DAC's settling before the eye-opening monitor counts). Each
   step has a time-out and a status code. The mask, the register map and the codes are in
   `docs/interfaces.md`. The reference thesis's neighbour search with a
   shrinking mask (Eye opening monitor for optimized self-adaptation of
   low-power equalizers in multi-gigabit serial links, section 5.2) was the
   first search built; on the tt parameters it stopped 0.13 and 0.16 UI short
   of the best on the 8 and 16 dB channels (notes: the adaptation that stopped
   early), so the search is now a bounded scan.
4. **The sweep**: every code in the model, noise off, at the same phase rule;
   its eye width at the +-25 mV mask by the same measurement as the
   transistors' (`scripts/unmurk/eye.py`). A channel's gap is the sweep's best
   width less the adapted code's.

The lane bench trains on the 16 dB channel, then runs the transistor deck with
the logic's boost, peak width, trims and mission mask (err_a at +V and H phase
codes early, err_b at -V and H late), its data clock on the model's cursor of
that code less the measured clock path, reads the error slicers' decisions
against the data decisions (the monitor's violations, printed beside the
model's for the same mask and bits) and runs the model at the same corner,
codes and bits to compare eye widths. The first lane's bench rule (the code
with the largest peak-distortion eye of the combined pulse) is kept only as
the model bench's cross-check, printed as `crosscheck_rule_*`; the budget bench
uses it for its own estimate.

## Calibration, mismatch and thresholds in transistors

**The calibration state** (`circuits/cal_sw.sp`). While `offset_cal` runs,
the logic's `cal` opens a series transmission gate on each side between the
pads and the CTLE's inputs and ties the two CTLE inputs together and to
rx_term's common mode through three shunt gates; rx_term keeps the pads
terminated and the link keeps its data. The calibration point is the CTLE's
input, so that the offset the trim removes is the whole offset the slicers see
(both CTLE stages' input pairs and the slicers'). With PRBS7 from the 8 dB
channel live at the pads (638 / 684 / 586 mVppd at tt / ss / ff), the
difference left at the slicers' sampling instants is at most 0.0015 / 0.082 /
0.00005 mV (the hot slow corner's is the off switches' leakage at 105 C);
in mission the switch moves the CTLE's gain at 6.25 GHz by -0.008 / -0.015 /
-0.003 dB at the highest code (by hand: `make calpath`, `benches/cal_path.py`
at each corner, schematic; not in CI, about 3.5 CPU minutes a corner). Its
off-state load is in every deck that holds the CTLE (the lane, ctle_ac, the
model's block runs). Start the sequence (release `rst_ni` with CTRL's
auto_start at its reset value 1, or write CTRL.start) only once the pads'
common mode has settled: cal_sw ties the CTLE's inputs to rx_term's vcm, which
follows the pads while the AC-coupling capacitors charge through rx_term's
7.1 kohm divider, with a time constant of 7.1 kohm times the two coupling
capacitors in parallel (design values, first order, not simulated: 10 nF a
side gives 142 us, within 5 mV of the final 0.50 V after about 0.66 ms from
power-up; the lane bench's 100 nF ten times that). A calibration started
sooner trims at a common mode that is not the mission's.

**The offset trim** (`circuits/strongarm.sp`). Each of bits 1..4 steers a pair
of NMOS capacitors of 1, 2, 4, 8 fins from one integrating node to the other,
so that the two sides' total never changes; bit 0 adds one fin on the chosen
side. Every code -31..+31 measured (`make slicer-trim`:
`benches/slicer_char.py --trim-only` at each corner, by hand on fe46110's tree,
schematic, 0.5 mV resolution; the inputs at the CTLE's own output common mode
behind the network that stands for its output impedance): no step back at any
corner, range +-145.1 / +-120.3 / +-189.6 mV, largest step 5.50 / 4.83 /
7.90 mV at tt / ss / ff, no hysteresis at codes 0 and +31 (0.53 mV
resolution). Twelve attempts
are recorded (notes: the StrongARM's offset trim); why a ratio trim cannot keep
its step and range together over the corners is in the same note.

**The thresholds** (`circuits/thr_dac.sp`). Two complementary R-2R ladders
about the sensed common mode of the slicers' inputs (500 kohm a side from the
CTLE's outputs), so that the reference common mode follows the signal's and
stays put as the code changes. The bench `threshold` (in sign-off) measures
every code -63..+63 through each code's own slicer and DAC at the CTLE's own
output common mode from the same run, each slicer's inputs behind the network
that stands for the CTLE's output impedance (`scripts/unmurk/ctleout.py`:
pair A's load and output resistance, pair B's load behind the coupling
capacitor, the output's capacitance; checked against the CTLE's own impedance
in every run, within 1.15 / 3.19 / 0.96 % to 12.5 GHz at tt / ss / ff), with a
trip-point resolution of 0.9 mV. The slicer's threshold gain is 1.025..1.029 /
1.068..1.074 / 0.974..0.990 over codes 8..63 (it moved from 0.85 to 1.73 with
a fixed reference common mode; notes: the slicer's threshold gain), so the
monitor's mask is within 5 % of the same number of millivolts at every
corner. The gain depends on what drives the slicer's inputs, through the
input pair's kickback (notes: the slicers measured behind 50 ohm): at code +63
the bench prints the trip point behind 50 ohm beside the network's (113.8 /
113.4 / 115.1 mV against 116.6 / 115.8 / 118.1 mV, by hand on fe46110's tree),
and `make slicer-drive` (`benches/slicer_drive.py`, by hand) measures it in the
slice itself, where a second slicer deciding at the same instant on the same
nodes (err_a on the data slicer's clock, the mask's centre) moves it further:
at tt / ss / ff 120.8 / 123.2 / 125.1 mV in the slice, 119.9 / 122.2 / 123.1 mV
with the four slicers on the network, 116.8 / 117.4 / 118.3 mV with the slicer
alone on it, 113.7 / 113.8 / 115.0 mV behind 50 ohm (by hand on fe46110's
tree, schematic). The model's threshold and trim tables come from slicers
alone on the network; so at the mask's centre the chip's thresholds stand
3.5 to 6.4 % beyond the threshold bench's
and the model's, and with the error clocks 20 ps apart from the data clocks
0.3 to 3.2 % beyond (118.5 / 119.6 / 118.5 mV in the slice, `--early-ps 20` by
hand on 10db92a's tree; notes: the slicers measured behind 50 ohm).

**The mismatch bench** (`benches/mismatch.py`, in sign-off at every corner;
`make mismatch` by hand): 20 draws (seed 20261219, the same draws at every
corner) of `delvtrand` with sigma vt_sigma (10 mV) on the 24 input devices of
the four slicers and the two CTLE stages. At zero pad difference and in the
calibration state the CTLE's output is DC, so the front end ahead of the
slicers (pads at their common mode behind 50 ohm, pad_esd, rx_term, cal_sw,
bias_gen, the CTLE at codes 0, 0 with its draw's offsets, loaded by its four
strongarms and three thr_dacs) is an operating point a draw, and the 80
slicers (each with its thr_dac, clk_buf and the deserialiser's input stage)
stand in one bank transient behind a network with the CTLE's output impedance
at their draw's CTLE output (checked against the front end's own impedance in
every run: within 1.15 / 3.18 / 0.96 % to 12.5 GHz at tt / ss / ff). A decision
a clock cycle: the offset before trim (3 cycles about a prediction from the
draw's values, 1 mV resolution), then the real trim search of `offset_cal`
(its engine `offset_search` with `eom_count` counting for it, one copy for each
of the 80 slicers, Verilator, `benches/tb_offset_cal.sv`; on the chip one engine
searches the four slicers one after the other) in lock-step: its six bisection steps,
one cycle each on the transistors' decisions at the calibration state's
output; at each of its last bracket's two codes the slicer's trip point
measured in the transistors (4 cycles, 0.5 mV resolution) and 1024 decisions
made from it with seeded samples of the CTLE's output noise in the
calibration state (3.07 / 3.36 / 2.82 mV rms at tt / ss / ff, the bench's own
`.noise` run; the transistors are silent in transient, and on the chip this
noise grades the counts); the offset after trim is the trip point at the
code chosen. CI 0e46b8c (schematic, 20 draws x 4 slicers): before trim at
worst 49.84 / 50.16 / 48.94 mV, after trim at worst 2.75 / 2.25 / 3.75 mV (the specification's 12 mV),
rms 1.47 / 1.27 / 1.79 mV, 30 / 47 / 39 of the 80 above zero and 50 / 33 / 41
below, none flagged, 587 / 561 / 627 CPU s a corner in two ngspice processes. The trimmed figure is measured at the
calibration's own supply and temperature (the bench calibrates and reads at
one corner); offset_cal runs once a start, so a change of temperature or
supply after calibration moves the residual, by an amount not measured here. Left out: the other three slicers'
kickback on the CTLE output while a slicer decides, and the slicer's own
noise (notes: the mismatch bench's cost). Without noise on the slicers'
inputs the pick would be the upper code of the last bracket, up to one step
above the trip point (notes: offset_cal: with noise-free decisions the trim
always lands above the trip point). Plot: `plots/offset_trim.png`
(`scripts/plot_offsets.py`).

## The logic through the stock flow

`benches/flow.py` (the bench `flow`, in sign-off; `make flow` by hand) takes
`unmurk_ctrl` through OpenROAD-flow-scripts as installed (`$FLOW_HOME`, its
asap7 platform unchanged) in its run folder: `flow/config.mk` (every setting
with its reason), `flow/unmurk_ctrl.sdc` and `flow/final_corners.tcl`. The
flow reads every `rtl/*.sv` file through `read_slang` with SYNTHESIS defined,
as lint and synthesis read them, synthesises at the slow corner (CORNER = WC,
no half-adder map), repairs timing at the slow and fast corners (CORNERS =
slow fast: the asap7 SS and FF Liberty, 10 ps setup and hold margins), and
routes to the end of detailed routing; its final step extracts the routed
logic (OpenRCX) and times each corner on its own. The constraints: the word
clock 0.64 ns on `clk_word_i` and the core clock 1.28 ns on `clk_i`, timed as
one synchronous pair (every rising edge of the core clock is one of the word
clock's; the core clock is not made in the slice, but divided by two from the
word clock outside it), 10 ps of jitter on each and 30 ps between them (the
divider's edge offset, a budget for the divider and its wiring); 5 % derates
early and late on cells and nets; every input driven by a 2x buffer and every
output loading 3 fF; the slice's 16 word inputs at 10 to 50 ps after the word
clock's falling edge, the edge that the deserialisers' output flip-flops take
(the runs behind it in the constraints' comment), the register port's inputs
and the reset's release at 20 to 384 ps after the core clock's (the reset's
recovery and removal are timed), every output registered and given 384 ps of
the core clock's period outside. The bench
prints the four slacks (the worst of every path group at that corner:
register paths of both clocks, the ports, recovery and removal), the
violations after detailed routing (its DRC report, equal to the router's
last count), the derate and the fastest period of the SDC that the final
timing read, each from the flow's own reports, with the flow's CPU seconds;
a report that is missing, cut short or unreadable fails it. The floorplan
(35 % utilisation, placement density 0.45) is the cheaper of two that met
every row, and detailed placement keeps one site free on each side of every
cell, which spares the router's pin access most of its work; the bench gives
the flow at most 3 threads (notes: the logic's flow and its cost). The fault: the word
clock's create_clock copied from the core clock's with its 1.28 ns period
(`tests/faults/flow_word_clock_period.patch`), caught by flow_period.
CI fef5862, the last run of the bench (the logic with its DFE mode, 6,363 cells and
726 flip-flops after the flow's synthesis; 923 um2 of cells on a 52.6 um square die,
39 % utilisation): setup slack 16.3 / 169.4 ps and hold slack 55.5 / 17.1 ps at slow /
fast, 0 violations, 5 % derates, 0.64 ns; 1778 CPU s and 12.7 minutes on 3 threads
beside the other benches (the bench's log: flow_cpu_s, flow_wall_s; the flow's
synth_stat.txt and floorplan log for the cells and the die).
The flow's cost over its earlier runs is in the note on the logic's flow and its cost.
Plot: `plots/logic_layout.png` (`scripts/plot_layout.py`).

## Measurements that the project writes

- Bit comparison (`scripts/unmurk/bits.py`): PRBS7, the latency found once by
  correlation over a window after settling, then every bit after settling
  compared; a capture that can't be aligned fails the bench. The window (and
  the transient's length) reaches the channel's delay measured in the run (the
  model's `ch16_delay_s`) in bits plus the pipeline's 19 (`latency_max`), 48
  bits on the project's channel; a longer board lengthens both. The monitor's
  mask violations of captured words (`mask_violations`): each error decision
  against the data decision of the same even bit.
- Eye width (`scripts/unmurk/eye.py`): the differential CTLE output over the
  compared bits, the widest span of sampling phases at which every 1 lies above
  +25 mV and every 0 below -25 mV, in UI; aligned by the sign of the
  waveform at mid-UI (the middle of the near-best plateau of delays, ambiguity
  judged at whole-UI shifts) in a window of +-3 UI about the cursor. The same
  function measures the model's waveforms and the transistors'.
- The adaptation gap and the 1e-12 estimates (`scripts/unmurk/training.py`):
  the sweep's best code (ties to the lower boost, then peak width), the gap,
  and the dual-tail estimates: the eye's width at a mask of Q x sigma_n less
  2 Q x sigma_j, and its inner height at the data clock, the worst over
  +-Q x sigma_j, less 2 Q x sigma_n, with Q = 7.034 (1e-12), sigma_n the
  code's CTLE output noise and sigma_j the clock jitter; an estimate, not a
  measured rate.
- Energy per bit (`scripts/unmurk/energy.py`): the charge drawn from the one
  supply that feeds every supply pin of the slice (and the reference current's
  branch), times its voltage, over the compared bits.
- Link budget (`scripts/unmurk/budget.py`): its equations are in the file.
- Slicer trip point and sensitivity (`benches/slicer_char.py`, which the budget
  bench uses; `scripts/unmurk/slicerbank.py`, a bank of slicers searched in one
  transient, for the model's trip-point tables).
- Waveform tables and level crossings (`scripts/unmurk/wave.py`), which the lane,
  slicer and deserialiser benches read their transients with.
- The rule that voids an ngspice run from its log (`scripts/unmurk/ngspice.py`):
  any error, failure or singular matrix, except the trial warnings of an
  operating-point homotopy that ngspice then completes. The corner of a run by hand
  (`UNMURK_CORNER`): one of the table's tt, ss, ff, or the run fails naming
  them (`tests/test_corner.py`).
- The flow's figures (`scripts/unmurk/flowreport.py`): each corner's worst
  slack from the flow's per-corner report, the route violations (the DRC
  report's entries, which must equal the router's last count), the SDC's
  derates and clock periods (`tests/test_flowreport.py`).
- The threshold DAC's settling (`scripts/unmurk/thrsettle.py`): the time
  constant fitted to the DAC's output averaged over a clock period, and the
  time to a quarter of a code read on the waveform (`tests/test_thrsettle.py`).
- The logic's counter and checker (`rtl/eom_count.sv`, `rtl/prbs7_check.sv`):
  known-answer benches in Icarus (`tests/test_eom_count.py`,
  `tests/test_prbs7_check.py`).

Each has known-answer tests under `tests/` (`make test`), as have the models
(`tests/test_rnm.py`: an ideal channel's eye, the cursor of known delays,
planted offsets found by the real calibration, noise and jitter against their
Gaussian tails, garbled parameter files). The specification names ngspice,
Verilator and NumPy; each is served here (ngspice 45, Verilator 5.046, and
NumPy and Matplotlib from PyPI at the versions that `.ci/run` pins).
