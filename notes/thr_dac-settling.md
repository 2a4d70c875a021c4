# The threshold DAC's settling before the eye-opening monitor counts

**Symptom.** adapt_search waited CAL_CFG's settling (16 + 1 core cycles,
21.8 ns at 1.28 ns) after a change of the mask's half-height V, as after a
CTLE code. The error slicers' thresholds come from thr_dacs whose outputs sit
on 100 fF behind about 150 kohm, so the first count after calibration (the
thresholds rising from zero to +-V) and the first after each halving of V ran
with thresholds still on their way: at 21.8 ns a step from code 0 to +11 is
2.71 codes short at tt (11 exp(-21.76 / 15.61)) and 3.87 codes at ss
(11 exp(-21.76 / 20.82)), the count at 75 / 65 % of the mask's height.
The model applied a threshold code at once, so the training never saw it.

**Cause.** The wait was sized for the logic's latency and the deserialisers'
way back, not for the DAC: nothing measured the DAC's settling, and the
model left it out (its header said so).

**Measurement** (scripts/unmurk/thrsettle.py, schematic): one thr_dac driving
one strongarm as in the slice (inputs and sense pins at the CTLE's output
common mode behind its load resistance, a clk_buf from a 6.25 GHz bench clock
behind 50 ohm, q_p loaded by the deserialiser's input stage), codes
0 -> +11 -> -11, the output averaged over each clock period and fitted by a
first-order step; the settling time to a quarter of a code read on the
waveform.  The figures below are from that clocked run; the block runs now
hold the strongarm's clock in reset (below, "The run's cost").

| corner | tau 0 -> +11 | tau +11 -> -11 | to 1/4 code, 0 -> +11 | to 1/4 code, +11 -> -11 | run |
|---|---|---|---|---|---|
| tt | 15.61 ns | 15.60 ns | 59.19 ns | 69.87 ns | the model bench's block runs, `signoff sim signoff/unmurk.toml model --corner tt` on 4e155cd's tree |
| ss | 20.82 ns | 20.81 ns | 78.95 ns | 93.13 ns | by hand (the same deck and reading, CTLE output common mode 0.4743 V), 4e155cd's tree |
| ff | 11.24 ns | 11.23 ns | 42.63 ns | 50.32 ns | by hand (CTLE output common mode 0.5830 V), 4e155cd's tree |

The fits' rms error was below 0.001 code and the settled values within
0.001 code (tt, ss) and 0.002 code (ff) of the DAC's .op at the same code:
the strongarm's kickback moves the mean of the outputs by less than that,
and the settling
is first order (the two steps' time constants agree within 0.05 %). The
by-hand run at tt with segments of 120 ns gave the same figures (59.19 /
69.88 ns).

**Fix.** A register of its own, THR_CFG at 0x44 ([15:0], 128 core cycles at
reset, 164 ns): adapt_search adds it to CAL_CFG's settling before the first
count after its start and after each change of V (the window swap moves the
phases only). 128 cycles (163.8 ns) are 1.76 times the slower step's 93.1 ns
at ss (2.35 times at tt, as the model bench prints it: thr_cfg_reset_margin),
and 1.42 times the 115 ns that a full-scale step from 0 to 63 codes would
take at ss's time constant (first order, not measured). A faster DAC was
the other way: settling to a quarter of a code within the 21.8 ns would need a time constant
under 5.8 ns at ss, 3.6 times faster, by a smaller capacitor (more kickback on
the thresholds) or smaller resistances (3.6 times the current of three DACs),
in a circuit that the threshold, mismatch, ctle_ac, budget, lane and model
benches all run; the wait costs 164 ns of training where V changes (once a
training in every run below: V stayed 11). The model now settles each error
slicer's threshold with the block runs' time constant (thr_tau_s, the larger
of the two steps'), and the block runs make the settling figures in every
model and lane run (benches/model.py prints them with the reset value's
margin).

**Figures** (the model bench at tt, `signoff sim signoff/unmurk.toml model
--corner tt`, model; before: this tree's parent commit, the same command on
an exported copy):

| | adapt_8db | adapt_12db | adapt_16db | training 8 / 12 / 16 dB |
|---|---|---|---|---|
| before | 0.0000 | 0.0039 | 0.0200 UI | 144.110 / 124.717 / 115.788 us |
| after | 0.0126 | 0.0138 | 0.0200 UI | 145.390 / 129.066 / 116.091 us |

Adapted codes before / after: 8 dB (8, 1) / (6, 2), 12 dB (12, 0) / (11, 0),
16 dB (14, 0) both; V stayed 11 in every training (no halving). The first
count now ends 2048 bits later (bit 7657 against 5609 in the traces: the
128 cycles of THR_CFG); the rest of the change in training time (+1.3 / +4.3 /
+0.3 us) is the search taking other paths (1035 / 918 / 825 measurements
against 1027 / 888 / 824 in the traces), most likely because the model's
seeded noise falls on other decisions once everything after the first count
moves by 128 cycles (not checked by a run); the adaptation rows stay within
the specification's 0.05 UI. A run with the settling in the model and
THR_CFG at 0 was not made.

**Left open.** A restart that enters calibration drops the error slicers'
thresholds from +-V to zero, and offset_cal waits CAL_CFG's settling only: its
first trim steps on err_a and err_b can count against a DAC still on its way
(from reset the thresholds start at zero, so the first calibration is not
affected). A change of V by software (MASK_CFG, FORCE_MASK) while a count runs
is not waited for.

## The run's cost

**Symptom.** The settling transient took 613 CPU s at tt in the model bench's
block runs (segments of 100 / 110 ns; 821 and 584 s of wall time by hand at
ss and ff at nice 10 on a shared machine). It runs in every model and lane
bench's block runs at every corner and in the trim fault's model runs, about
60 CPU minutes of a CI run: the model bench's block runs at tt took 690 s of
wall time and 1275 ngspice CPU s against 497 s and 847 s before it (its
whole run 838 against 715 s).

**Cause.** One strongarm clocked at 6.25 GHz costs about 6 ms of CPU a time
point, whatever the step (2269 points, 13.7 CPU s for 4 ns at tt; 1118
points at a 5 ps largest step, 11.4 CPU s; by hand), and a 212 ns run at a
2 ps largest step has about 106,000 of them.

**Fix.** The block runs hold the strongarm's clock low (its bench source at
0 V through its 50 ohm and its clk_buf), so that the strongarm stays in its
reset phase: the DAC keeps its load (the threshold pair's gates and the
wires), and the strongarm's kickback is left out, as the run's header says.
With no clock edge the transient starts from its operating point and runs
by Gear at a 50 ps largest step (200 ps since: notes, the model's block runs, whose last section
gives the time constants within 1.1 ps and the steps within 1.2 nV; trapezoidal integration failed with
"timestep too small" at the CTLE side's inp at 20 to 50 ps from the
operating point, and at 25 and 50 ps from `uic`; by hand at tt). The clocked
deck stays in the module for runs by hand (`clocked=True`).

**Figures** (by hand, schematic, scripts/unmurk/thrsettle.py run() on this
change's tree with `clocked=True` and without, the same CTLE operating point
and thr_dac .op for both; codes 0 -> +11 / +11 -> -11; ngspice CPU s of the
run alone, at nice 10 on a shared machine):

| corner | deck | tau | to 1/4 code | final value - .op | CPU s |
|---|---|---|---|---|---|
| tt | clocked | 15.607 / 15.602 ns | 59.19 / 69.87 ns | +0.0007 / -0.0005 code | 649 |
| tt | held in reset | 15.587 / 15.587 ns | 59.12 / 69.80 ns | under 0.0001 code | 20.0 |
| ss | clocked | 20.818 / 20.813 ns | 78.95 / 93.13 ns | +0.0004 / +0.0000 code | 656 |
| ss | held in reset | 20.802 / 20.802 ns | 78.90 / 93.10 ns | under 0.0001 code | 20.4 |

Holding the clock in reset moves the time constant by -0.13 % at tt and
-0.08 % at ss, the settling times by less
than 0.1 ns, the settled values by less than 0.001 code. THR_CFG's 128 cycles
(163.8 ns) stay 1.76 times the slower step's 93.1 ns at ss by either deck.
The clocked deck at tt gave the same figures as the model bench's block runs
on 4e155cd's tree (15.61 / 15.60 ns, 59.19 / 69.87 ns). ff was not rerun.

The model bench at tt on this change's tree (`signoff sim signoff/unmurk.toml
model --corner tt`, schematic block runs, model): thr_settle 18.2 ngspice CPU s
and 18.6 s of wall time; tau 15.587 ns both steps, 59.12 / 69.80 ns to a
quarter code, thr_cfg_reset_margin 2.347; the block runs 513 s of wall time
and 870 ngspice CPU s (690 s and 1275 CPU s with the clocked run), the whole
bench 718 s (838); adapt_8db / 12db / 16db 0.0126 / 0.0138 / 0.0200 UI and
training 145.390 / 129.066 / 116.091 us, as with the clocked run (the "after"
row of the first Figures table).
