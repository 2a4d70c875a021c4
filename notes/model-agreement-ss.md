# The model's eye is wider than the transistors' at the middle boost codes

**What was seen.** In the sign-off run of d1b10d1 the lane ran the transistor
deck on the codes that the logic adapted on the model (16 dB channel: boost
10 / 9 / 14, peak width 0, at tt / ss / ff) and the model at the same codes,
trims and 274 bits, noise off.  Eye widths at the +-25 mV mask:

| corner | model (UI) | transistors (UI) | difference |
|---|---|---|---|
| tt | 0.850 | 0.729 | 16.6 % |
| ss | 0.835 | 0.685 | 21.9 % (limit 20 %) |
| ff | 0.876 | 0.814 | 7.6 % |

At boost 15 the model's sweep gave 0.845 UI at tt and the first lane's
transistors (an earlier run, at boost 15) 0.837 UI; at the middle codes the
two part.  The monitor agrees: at the mission mask err_a saw 5 violations in
136 decisions at tt and ss in transistors, none in the model.

**Cause.** The CTLE's large signal moves the zero crossings, which a static
compression of the output (what the model did) cannot.  Found in the third
attempt below; the first two (the sign-off run, and the tt deck run by hand
with the slicers' clocks held low, which ruled kickback out: 0.730 UI at the
CTLE output against 0.729 UI with them) are kept as they were:

*First and second attempts.* The model took the CTLE's small-signal
response from an ac run as the lane loads it (four slicers in reset) and its
large signal from the DC transfer at code 0, 0, applied at every code; its
taps give the CTLE's gain at 100 MHz, 2.5 % above its 1 MHz gain, and keep
the channels' tails to 0.5 % of their DC gain.  Left then: the CTLE's large
signal at the middle boost codes (the DC transfer at code 0, 0 compresses
0.44 V of linear output to 0.22 V; at a middle boost code the stages'
internal swings differ) and the taps' low-frequency shelf.

## Third attempt: the CTLE alone, and its large signal in the model

**The CTLE alone.** Transients of the 16 dB channel, pad, rx_term and the
CTLE at boost 9 (the code adapted then), 12 and 15, peak width 0, the four
slicers as load held in reset, the lane bench's 357 PRBS7 bits (same
source, edges, bits), at ss:

- the CTLE alone reproduces the lane's CTLE output (2.4 mV rms at boost 9):
  slicers, clocks and kickback do not matter;
- at a tenth of the transmitter's swing the crossings spread 0.099 UI peak to
  peak, the model's linear part 0.098 UI: the taps are right (gain about 7 %
  low);
- at the full swing they spread 0.239 UI: the large signal moves the
  crossings.  Against the small-signal run, the full-swing run keeps 0.77 to
  0.80 of the gain below 2 GHz, 0.735 at 2 to 4 GHz, and more than 1 above
  7 GHz (distortion).  A static table after the linear response keeps the
  0.098 UI.

**Where.** Each stage's pair B (the AC-coupled boost pair) is degenerated
by RSB and its switched capacitors: above their corner its degeneration is
bypassed, its gate-source voltage is the whole input, and its current
saturates: the boost the stage gives falls at large signal.  Pair A's
degeneration is bypassed likewise at the higher boost codes.  In the circuit
model below (boost 9, ss), making one part linear at a time gives the eye at
the +-25 mV mask: all nonlinear 0.691 UI (transistors 0.687), stage 1
linear 0.812, stage 2 linear 0.720, pair B linear in both 0.859, pair A
linear in both 0.670: the first stage's pair B sets it.  Cascades of filters
and static tables did not reproduce it: stage-by-stage FIRs with each stage's
DC transfer at its input gave 0.17 UI of crossing spread, with it at each
output 0.106 UI (transistors 0.239).

**The circuit model.** Per stage, per pair P: the pair's current
f_P(x - v) (its gate-source voltage, x the stage's input, v its source
nodes' difference) equals its degeneration's current g_P(v) + gx_P v
+ (Cp_P + C_P(b)) dv/dt; the two pairs' currents drive RLA || Co, RLB || Cb
and CC between them.  f and g come from one .dc run (the CTLE's first stage
in place; the second as a stand-alone copy at its input common mode, so that
its tables reach +-0.4 V, which the CTLE's own second stage never sees at
DC); the capacitances and gx from a fit of each stage's gain to the ac run
of every code (the gain to the node between the stages is written too); RLA,
RLB, CC and the switched capacitors are the netlist's.  Stepped on the
model's 2.5 ps grid (backward Euler and Newton on each pair's source node,
trapezoidal on the outputs); 1 ps gives the same eye (0.691 UI both).

**In the model.** y = the taps' output + (the circuit model's output - its
own small-signal twin's), both driven by the pad voltage: the taps keep the
linear response at every code (the circuit model's small-signal fit is
within 0.66 dB on stage 1 and 1.12 dB on stage 2 at the peak-width-0 codes
up to 40 GHz, 0.89 / 1.22 dB at the others; its peak-width devices are a
linear conductance a code), the circuit model adds the large-signal error.
Offline, with the parameter file of the model bench's block runs at ss and
the transient's own pad voltage as input, the eye at +-25 mV and the
crossings' spread (peak to peak):

| ss, code | transistors | model before (taps, static table) | circuit model alone | model now (taps + large-signal error) |
|---|---|---|---|---|
| boost 9, pw 0 | 0.687 UI, 0.238 UI | 0.832 (+21.2 %), 0.095 | 0.712 (+3.6 %), 0.214 | 0.725 (+5.6 %), 0.203 (-15 %) |
| boost 12, pw 0 | 0.777, 0.158 | 0.838 (+7.8 %), 0.101 | 0.795 (+2.2 %), 0.141 | 0.809 (+4.1 %), 0.129 (-19 %) |
| boost 15, pw 0 | 0.838, 0.104 | 0.806 (-3.8 %), 0.140 | 0.845 (+0.9 %), 0.096 | 0.869 (+3.7 %), 0.073 (-30 %) |

The model's eye now follows the transistors' at the three codes (within
6 %, where it was 21 % off at boost 9 and moved the wrong way with the
boost); the crossings' spread is 15 to 30 % short (the circuit model alone
is within 11 %: the taps' linear response and the circuit model's differ by
up to 1 dB, and their sum is not the circuit model's).  Not checked: tt and
ff (the tt transient was not run to its end), codes with peak width above 0.

**The lane with the new model** (measured by benches/lane.py at ss): the
logic, trained on the new model (16 dB channel, noise on, seed 1), adapted
boost 15, peak width 0 (it was 9 with the static table) in 1 325 264 bits,
locked, no bit errors; the transistor deck at that code: eye 0.8358 UI at
+-25 mV, the model at the same code, trims and 274 bits 0.8768 UI:
eye_width_model_error_pct 4.91 (it was 21.9; the specification's 20 %).
The monitor agrees: no violation at the mission mask (V 11, H 24) in 136
decisions, in transistors and in the model.  CPU: 1561 s to the end of the
training (block runs, build, training), 1487 s the transient.  Cost of the
change: ctle_ac 151 CPU s against 136 (it writes the middle node too),
ctle_dc 6.0 against 2.4 s (the stand-alone stage), the fit 6.6 s of Python;
a training run about 1.5 times as long (150 000 bits at ss on the 16 dB
channel: 55.1 CPU s against 36.8 s with the large-signal part off).

**Left open.** tt and ff are not run with the new model (the rows at tt and
ff stand on their last figures, 16.6 % and 7.6 %, with the old model); the
model bench at ss (the adapt gaps of the three channels) is not part of this
attempt's figures; peak-width codes above 0 are not checked against
transistors.
