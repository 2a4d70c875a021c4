# Unmurk: 12.5 Gb/s NRZ receive slice, datasheet

Pre-layout IP on ASAP7 (predictive 7 nm FinFET models) at 0.7 V: a receive slice with no clock
recovery (the four clock phases come from the bench). The key figures, from one `signoff run`
(named under "Provenance" below; "schematic" is transistors in ngspice, "model" the real-number
model with the real logic):

<!-- generated: key -->

What the energy and the power count: every supply pin of the slice (rx_slice) and the bench's
20 uA reference current with its 1 Mohm branch, both drawn from vdd, and the drivers of the
slicers' trim lines. What they leave out: the logic (unmurk_ctrl, whose flow gives no power
figure), what the bench's clock sources deliver into the clock buffers' inputs through their 50
ohm (the four phases come from ideal sources), and the reference's own source (the chip's bias
generator that would make the 20 uA). The energy by block is in section 5, "Other figures".

## Provenance

The tables of figures in this datasheet are generated from one `signoff run` of the project by
scripts/datasheet.py (the run and the commit are named below); the text around them is written.
A figure's source is either the schematic (transistors in ngspice) or the model (the real-number
model built from the corner's own transistor runs, with the real logic in Verilator); each table
says which.

<!-- generated: run -->

That run is CI fef5862's: `.ci/run` on a clean clone of commit fef5862 with an empty HOME, on
this 8-core machine, 2026-12-23 00:18 to 00:59 UTC (nothing else running): SIGNOFF OPEN (every
row of the CTLE-only mode met, and the 20, 24 and 28 dB channels: 40 of 52; the DFE mode's other
rows not built yet, on the pending list, shown below as "not built yet"; the 4 planted faults
caught; the shared lock beside the clone, compared). Against CI 1aaed1e's, only the flow's
figures moved: its constraints now take the word inputs from the falling edge of the word
clock. The DFE mode's tap, model and benches are built but not yet in sign-off (the README's
"The DFE mode, so far"). A stretch row that the
specification's limits hold at fewer corners (energy, at tt) is given at the others too, from
its bench's own log in the same run, marked "(log)": the figure the bench printed there, which
the sign-off did not judge.

## 1. Features

- 12.5 Gb/s NRZ, half-rate: two data slicers on complementary 6.25 GHz clocks (ck_i and ck_ib,
  180 degrees apart), two error slicers with 6-bit-and-sign threshold DACs on interpolated phases
  (the eye-opening monitor).
- 50 ohm per side termination to an on-die common mode; a calibration state that ties the
  equaliser's inputs together at the mission common mode.
- Two-stage continuous-time linear equaliser with two controls: boost (4 bits, a binary
  degeneration-capacitor array) and peak width (3 bits, a MOS degeneration resistor).
- Four StrongARM slicers, each with a 5-bit-and-sign offset trim (decoded in the logic into 10 trim lines); transistor 1:4
  deserialisers to an 8-bit word at 1.5625 GHz, the error decisions retimed into the same word.
- Synthesisable control logic (`unmurk_ctrl`): offset calibration of the four slicers, the
  equaliser's adaptation from a two-dimensional eye-opening monitor, a PRBS7 checker, lock with a
  mask floor and a lock check, loss of lock, an APB-style register port.
- Trains itself: on the 8, 12 and 16 dB channels at every corner the logic finds the
  equaliser code whose eye is within 0.05 UI of the widest of all 128 (boost, peak-width) codes
  (the model's sweep of every code).

## 2. Description

The receive slice takes the far end of a board channel (up to the specification's 16 dB at
6.25 GHz), terminates it, equalises it, slices it at the centre and at two interpolated edges,
and deserialises it. The logic first calibrates the four slicers' offsets with their inputs
held at zero difference, then scores every (boost, peak-width) code by the width of its eye at
the monitor's mask, drives the best, and declares lock when the PRBS7 checker has locked on a
mask at least the floor with no bit error over the lock check.

What it is not, plainly: it has no clock recovery (the bench supplies the four clock phases and
the interpolated error-slicer phases: no CDR, no phase detector, no jitter tolerance); it is
not laid out (every net carries an estimated wire capacitance; docs: the slice's floorplan
sketch); the models are predictive (ASAP7), not a foundry's; its transients are noise-free.

```
pad_p/pad_n -> rx_term (50 ohm/side) -> cal_sw -> ctle (2 x ctle_stage) -> ctle_out
   ctle_out -> strongarm x4 (data_e @ ck_i, data_o @ ck_ib, err_a @ ck_ea, err_b @ ck_eb)
            -> deser_1to4d x2 (data), deser_1to4 x2 (error) -> d0..d7, ea0..ea3, eb0..eb3, ck_word
            -> unmurk_ctrl (rtl/): deser_1to2, prbs7_check, eom_count, offset_cal, adapt_search,
               mask_ctrl, sequencer, regs
```

## 3. Pins

### The slice (`rx_slice`)

| Pin | Dir | Level | What the benches assume |
|---|---|---|---|
| pad_p, pad_n | in | AC-coupled NRZ; DC level set by rx_term (0.714 vdd: 0.475 / 0.500 / 0.525 V at ss / tt / ff) | a transmitter of 1.6 Vppd open circuit, 800 mVppd into 100 ohm differential (50 ohm a side), with 25 ps linear edges 0 to 100 % (15 ps 20-80 %), through the channel, AC-coupled by bench capacitors |
| ck_i, ck_ib | in | CMOS, 6.25 GHz, 80 ps high | rail-to-rail, 15 ps 20-80 % edges, through 50 ohm of source resistance; ck_ib the complement of ck_i |
| ck_ea, ck_eb | in | CMOS, 6.25 GHz | as ck_i, each shifted by the logic's phase code (ph_a_o, ph_b_o: UI/64 = 1.25 ps a code, -63..+63) by the bench's interpolator |
| iref | in | current | 20 uA reference from the chip's bias into bias_gen |
| rst_n | in | CMOS | active-low reset of the clock dividers; released after the clocks run |
| cal | in | CMOS | the logic's cal_o: 1 in offset calibration |
| b0..b3, pw0..pw2 | in | CMOS, static | the logic's boost_o, pw_o |
| de_tn0b..de_tp4, do_*, ea_*, eb_* (10 a slicer) | in | CMOS, static | the four slicers' trim lines, logic outputs (`tl_*_o`, decoded in the logic from each 5-bit-and-sign trim code; "Unmurk: interfaces between the blocks", "Trim lines"); the benches drive each through 2 kohm |
| tha0..tha5, sga, thb0..thb5, sgb | in | CMOS, static | the logic's thresholds of err_a, err_b |
| psa, psb | in | CMOS, static | the signs of the phase codes, ph_a_o[6], ph_b_o[6] (1 = early of ck_i) |
| d0..d7 | out | CMOS | the deserialised word, d0 earliest, valid about the rising ck_word |
| ea0..ea3, eb0..eb3 | out | CMOS | the error slicers' decisions of d0, d2, d4, d6 |
| ck_word | out | CMOS, 1.5625 GHz | the word clock (ck_i divided by 4) |
| vdd, vss | supply | 0.665..0.735 V | one supply for the whole slice |

The clock inputs' requirements in one place: four phases at 6.25 GHz, rail-to-rail, 15 ps
20-80 % edges, each through 50 ohm, ck_ib at 180 degrees of ck_i; the error phases within
-63..+63 codes of ck_i (a code is 1.25 ps); rst_n released after the clocks have started (the
lane bench: clocks from 0 V at t = 0 to full swing by 200 ps, rst_n from 400 ps).

### The logic (`unmurk_ctrl`)

The ports are listed with their meaning in "Unmurk: interfaces between the blocks", section
"The logic": two clocks (clk_word_i, the slice's word clock ck_word; clk_i, the core clock at
781.25 MHz, which the slice does not make: ck_word divided by two outside the slice, each of
its rising edges on a rising edge of ck_word within the 30 ps that the logic's constraints
allow between the two clocks), an active-low asynchronous reset, the word and the error
bits from the slice, the APB-style port (8-bit byte address, 32-bit data, no wait states), and
every static control of the slice.

## 4. Recommended operating conditions

| Condition | Min | Typ | Max | Note |
|---|---|---|---|---|
| supply vdd | 0.665 | 0.700 | 0.735 V | ss at 0.665 V, ff at 0.735 V |
| junction temperature | -10 | 25 | 105 C | ff at -10 C, ss at 105 C: the ends of the range, the corners' own |
| process | ss | tt | ff | the kit's three corners; resistors and capacitors -15 % / 0 / +15 % (rscale, cscale) |
| data rate | | 12.5 | | Gb/s NRZ (PRBS7 in every bench) |
| channel loss at 6.25 GHz | | | 16 | dB; the benches' 8, 12 and 16 dB channels (board models) |
| transmitter swing | | 800 | | mVppd into 100 ohm differential (1.6 Vppd open circuit, 50 ohm a side) |
| clock phases | | | | see Pins: four phases from the bench |

## 5. Electrical characteristics

Every row of the specification, at the corners it holds (an empty cell: the row does not hold
that corner). A stretch row gates nothing. "Simulated" names what the bench ran: bits compared
and simulated for the lane, draws for the mismatch bench, the training bits for the model.

<!-- generated: electrical -->

### Other figures a receiver designer looks for

<!-- generated: other -->

Not measured by any bench yet, and so not given: the input common-mode range and the input
swing range as figures of their own (the benches run one transmitter swing and rx_term's own
common mode), the termination's resistance as a measured figure (it is 50 ohm x rscale by
construction: 42.5 / 50 / 57.5 ohm at ff / tt / ss).

The energy per bit by block comes from the same lane transient as the slice's: the lane bench
includes rx_slice with each kind of block on a supply net of its own behind a 0 V ammeter
(scripts/unmurk/supplysplit.py), and integrates each net's power over the compared bits. From
commit 9782653 on, the bench's 20 uA reference current and its 1 Mohm branch have an ammeter of
their own between them and the slice's iref pin, and what the supply delivers beyond every
ammeter is printed (energy_unmetered_pj_bit) and fails the bench beyond a part in a thousand;
in a run before that, the reference's row is the supply's energy less the five blocks'. The
table's "how" says which this run is. Power in mW is the energy per bit times 12.5 Gb/s (0.1
pJ/bit is 1.25 mW).

## 6. The noise and jitter behind every error rate

A figure from the model that is an error rate or a margin at an error rate (margin_1e12_ui,
margin_1e12_mv) is an estimate: the model adds the CTLE's output noise from a transistor
`.noise` run of the CTLE and its slicers at the corner and the adapted code (the model bench's
block runs; 0.2 MHz to 200 GHz, about 4.7 to 5.0 mV rms: see the table above) and a random jitter of every sampling clock of 0.3 ps rms, which is an assumption of the
model and not a measurement. It carries no supply noise, no crosstalk and no deterministic
jitter of the clocks. ngspice's transients are noise-free: the lane's 274 compared bits with no
error at every corner prove that the eye is open in transistors with the adapted codes, not any
low error rate.

## 7. Register map and start-up sequence

The register map, the status codes and the flags are in "Unmurk: interfaces between the
blocks", section "The logic" (the register table and "When the logic declares lock"). The
start-up sequence, in one place:

1. Power and clocks: the supply up, the four clock phases running, iref on; rst_n released
   (the dividers start), then the logic's rst_ni. The sequence should start only once the pads'
   common mode has settled behind the AC-coupling capacitors: rx_term's 7.1 kohm times the two
   capacitors in parallel (142 us with 10 nF a side).
2. Start: CTRL.start, or at once after reset when CTRL's auto-start bit is set (its reset
   value).
3. Calibration (state 1, cal_o = 1): cal_sw ties the CTLE's inputs to vcm; after CAL_CFG's
   settling wait ({rtl:CalSettleReset} core cycles at reset) offset_cal bisects each slicer's trim in six steps on
   counted decisions (CAL_CFG's count: {rtl:CalNdecReset} decisions a step at reset, rtl/regs.sv's CalNdecReset),
   then counts CAL_CFG2's decisions ({rtl:CalNdec2Reset} at reset: CalNdec2Reset) at each of its last bracket's
   two codes and keeps the one whose share of ones is nearer a half; a trim out of range ends in
   status 9; TIMEOUT_CAL bounds it (status 8).
4. Adaptation (state 2): after a change of the mask's height, THR_CFG's wait ({rtl:ThrSettleReset} core cycles at
   reset) for the threshold DACs to settle; adapt_search scores every code by its eye width at
   the mask height V ({rtl:MaskVReset} codes at reset), each side found by bisection on the error slicers' phase;
   TIMEOUT_ADAPT bounds it (status 10). With DFE_CFG's mode at adapt (the DFE mode; off at
   reset) the tap is searched with the CTLE's codes: CTLE scans at a start tap and tap scans at
   the best code in turn, from start taps 16, 31 and 8 (status 5 while the tap is scanned;
   status 15 for the time-out in this mode); with a forced tap, the CTLE scan alone at that tap
   (docs/interfaces.md, the DFE mode). The DFE mode's rows are not yet in sign-off (the README's
   "The DFE mode, so far").
5. Lock (state 3): the best code and the widest centred mask that both sides passed are driven;
   the PRBS7 checker locks (TIMEOUT_LOCK bounds the wait: status 11); the mask must be at least
   LOCK_CFG's floor (V {rtl:VminReset}, H {rtl:HminReset} at reset: else status 12), and the lock check (2^{rtl:ChkLogReset} core cycles) must count
   no bit error (else status 13).
6. Mission (state 4, status 4, lock_o = 1): more than LOSS_CFG's {rtl:ErrMaxReset} errors in a window of 2^{rtl:WinLogReset}
   core cycles end it with status 14; a loss of the checker's own lock returns to state 3.

The reset values in this sequence are read from rtl/regs.sv when the datasheet is generated.

Every failure ends in state 5 with done_o = 1, lock_o = 0 and the codes held until a new start.

## 8. Typical characteristics

The plots in plots/, each naming in its caption its run, the folder it read (inside its
checkout, with that checkout's commit), whether it comes from the model or the schematic, and
what was simulated. `make plots RUN_DIR=<a signoff run's folder> PLOT_RUN="..."` draws them
from one sign-off run; the channels and the CTLE come from runs of their benches by hand at
tt, and the CTLE's three corners side by side from the bench by hand at tt, ss and ff. A plot
of several corners whose run folders are not all there is drawn into build/plots-partial/, and
never replaces the one in plots/.

- the channels' loss (plots/channel_loss.png): the board models, S21 at 6.25 GHz;
- the CTLE's gain over its codes (plots/ctle_boost.png, plots/ctle_peak_width.png): schematic
  .ac at tt, loaded by the four slicers, the 38 codes that the bench sweeps;
- the CTLE at tt, ss and ff side by side (plots/ctle_corners.png): the highest codes, the
  lowest and the peak-width ends at each corner, each curve's peak frequency stated, and the
  boost against the code with the specification's limits (the boost rows bind at ss);
- the 16 dB channel's pulse before and after the CTLE at the adapted code
  (plots/pulse_16db_tt.png): schematic .ac of the channel and of the CTLE from the model bench's
  block runs at tt, an FFT pulse of one bit, with the model's taps at the same code overlaid;
- the eye at the CTLE output at tt, ss and ff (plots/eye_ctle_tt.png, eye_ctle_ss.png,
  eye_ctle_ff.png): transistors, the 274 compared bits of the lane at each corner's adapted codes;
- the margin scan (plots/margin_16db.png): the model's estimated error rate against sampling
  phase and against vertical margin at the adapted code, a Gaussian estimate from the
  noise-free sweep's eye of 286 bits with each corner's stated output noise and 0.30 ps rms
  jitter (the rule of the model bench's 1e-12 margins at each rate): an estimate, not counted
  errors;
- the 128-code sweep on 16 dB (plots/sweep_16db.png): the model, noise off, 286 bits a code,
  every boost and peak-width code's eye width, the adapted code boxed and the widest starred;
- the threshold DAC's transfer (plots/threshold_dac.png): transistors, each code -63..+63
  through a strongarm fed by its own thr_dac at tt, ss and ff, with the specification's range
  and step limits;
- the training trace on 16 dB at tt (plots/training_16db_tt.png): the model with the real
  logic, its stated noise and jitter;
- the offsets before and after trim over the mismatch draws (plots/offset_trim.png):
  transistors, 20 seeded draws a corner;
- the routed logic (plots/logic_layout.png): the stock flow's final layout, drawn through
  klayout.

## 9. What was not simulated

- No layout: no parasitics beyond the wire estimate on every net (cwire, 0.15 fF, and the nets
  between blocks at their own parameters; docs: how every margin moves when wire loads double).
- No supply noise, no substrate coupling, no crosstalk between lanes or from the transmitter.
- No device noise in any transient (ngspice's transients are noise-free); device noise enters
  only the model's error-rate estimates, from `.noise`.
- No clock recovery and no clock jitter in transistors: the bench's clocks are ideal sources
  behind 50 ohm with finite edges; the model's 0.3 ps rms is assumed.
- Mismatch only as threshold-voltage draws on the input pairs of the four slicers and both CTLE
  stages (20 seeded draws a corner), not on every device.
- ESD and the package: the pads' ESD load is a bench part (benches/channels), not designed here.
