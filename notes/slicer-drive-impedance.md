# The slicers measured behind 50 ohm

**Failure.** The error slicer's threshold figures (the threshold bench), the
model's slicer tables (`sl_trim_trip_v`, `sl_thr_trip_v`: the slicer bank of
`scripts/unmurk/slicerbank.py`) and the trim's characterisation
(`benches/slicer_char.py --trim-only`, at a fixed 0.525 V) all fed the
strongarm's inputs from 50 ohm bench sources. In the slice the CTLE drives
them: about 1.7 kohm a side at DC and 0.55 to 0.65 kohm from 3 to 12.5 GHz.
The documents gave the 50 ohm figures as the slice's (a threshold gain of
1.002..1.005 at tt, +63 at 113.97 mV).

**Cause.** A strongarm's trip point depends on the impedance behind its
inputs: while it evaluates, its input pair kicks charge back onto them, which
50 ohm absorbs within a fraction of a picosecond and the CTLE's output does
not. The kickback moves the input pair's operating point against the
threshold pair's (which sits behind the thr_dac's 150 kohm and 100 fF), so the
threshold gain moves and code 0 does not (-0.008 mV behind the network, tt).
The same holds for the other slicers on the same nodes: one that decides at
the same instant adds its kickback. The specification asks that each block be
loaded and driven as in the slice; these benches drove the slicer as no stage
of the slice does.

**Measured** (`benches/slicer_drive.py` at each corner on fe46110's tree,
schematic, err_a at +63 and err_b at -63 in every run, each level held three
clock cycles, 1 ps steps, brackets of 0.16 mV or less; the trip point read as
the slicer's input difference; the runs with `--early-ps` on 10db92a's tree,
which added it):

| set-up | tt +63 / -63 (mV) | ss | ff |
|---|---|---|---|
| the slice: pads DC-driven behind 50 ohm, pad_esd, rx_term, cal_sw, bias_gen, the CTLE at 0, 0, three thr_dacs, four clk_bufs and strongarms; err_a on ck_i's instants, err_b on ck_ib's | 120.84 / -121.44 | 123.18 / -123.59 | 125.15 / -125.89 |
| the four slicers and their thr_dacs on the network below, same clocks | 119.85 / -120.39 | 122.25 / -122.71 | 123.09 / -123.84 |
| the measured slicer alone on the network | 116.83 / -117.36 | 117.44 / -117.87 | 118.34 / -119.04 |
| the measured slicer alone behind 50 ohm | 113.71 / -114.20 | 113.79 / -114.25 | 114.97 / -115.62 |

The network with the slice's four slicers reads within 0.8 / 0.8 / 1.6 % of
the slice. Pair A's 1.78 kohm alone in place of the network (pair B's path
behind CC left out: the impedance at the kickback's frequencies three times
the CTLE's) reads 126.64 / -127.22 mV at tt (slicer_drive's network1 with the
network's lines replaced by the two resistors, by hand on 37d81a4's tree, not
kept): the slicer is not driven by its DC impedance. With the error clocks 20 ps apart from the data clocks (`--early-ps
20`: err_a early, err_b late, as the mission mask puts them), no other slicer
decides at the measured one's instant:

| set-up, error clocks 20 ps apart | tt +63 / -63 (mV) | ss | ff |
|---|---|---|---|
| the slice | 118.46 / -118.71 | 119.56 / -119.70 | 118.45 / -120.31 |
| the four slicers on the network | 116.82 / -116.96 | 117.32 / -117.30 | 117.82 / -118.33 |

(at tt with `--early-ps -20`, err_a late and err_b early: 118.19 / -119.08 and
116.47 / -117.31 mV.) The four slicers on the network then read as the slicer
alone on it (within 0.6 mV), and the slice lies 0.1 to 1.9 % beyond: the part
of the CTLE's own response to the kickback that a linear network fitted to its
small-signal impedance leaves out.

The threshold bench's own figure for the slicer alone on the network (116.65 /
115.81 / 118.08 mV at +63) lies 0.2 / 1.4 / 0.2 % below slicer_drive's at
tt / ss / ff. Not the cause (ss, by hand): the timing of the level change
(read and set 105 ps after the edge instead of 15 ps before the next one: every
decision the same), the step (1 ps: 116.19 mV against 115.77 at 2 ps, in the
bench's deck), slicer_drive's hold (one cycle a level: 117.40 against 117.44
mV at three) and its clock's shape (a PULSE source of 25 ps edges: 117.48 mV).
Not tried: the two benches' output loads (1 fF and a 1-fin inverter on each of
q_p and q_n, against the deserialiser's two inverters on q_p) and their start
(`uic` with the thr_dac's nets set, against an operating point).

**Fix.** `scripts/unmurk/ctleout.py` holds the network that stands for one
side of the CTLE's output (pair A's load 1.78 kohm x rscale with its 50 kohm
output resistance, pair B's 850 ohm x rscale behind the 100 fF x cscale
coupling capacitor, 3 fF to ground; fitted at tt for the mismatch bench, which
used it before) and its check against the CTLE (an ac current into the outputs
of a front end as rx_slice builds it and into the inputs of one slicer on the
network; more than 5 % apart up to 12.5 GHz fails). The threshold bench, the
slicer bank (the model's trim and threshold tables, in every model and lane
run's block runs) and slicer_char's trim sweep and hysteresis now drive every
slicer through it, at the CTLE's own output common mode, and run the check.
The threshold bench prints the ends +-63 behind 50 ohm beside
(`trip_p63_50ohm_mv`, `ctle_over_50ohm_p63`).

**After** (by hand on fe46110's tree, schematic):

| corner | threshold range (mV) | largest step (mV) | gain G, codes 8..63 | +63 behind 50 ohm (mV) | trim range (mV) | trim step (mV) |
|---|---|---|---|---|---|---|
| tt | 116.65 (113.97) | 1.881 (1.828) | 1.025..1.029 (1.002..1.005) | 113.83 | +-145.1 (+-142.7) | 3.50..5.50 (3.53..5.76) |
| ss | 115.81 (113.51) | 1.866 (1.822) | 1.068..1.074 (1.051..1.055) | 113.39 | +-120.3 (+-121.3) | 2.83..4.83 (2.87..4.87) |
| ff | 118.08 (114.95) | 1.926 (1.868) | 0.974..0.990 (0.949..0.969) | 115.13 | +-189.6 (+-178.9) | 4.67..7.90 (4.33..7.62) |

(in brackets the figures behind 50 ohm, the trim's at 0.525 V.) The
specification's rows hold with the same margins (80 mV and 5 mV). The model's
block runs at tt read trims +-145.5 mV and thresholds +-116.0 mV
(`benches/model_params.py`, by hand), every mirror and interpolation check
within 0.4 mV. The mismatch bench, which had the network already, read every
figure as before at tt.

**Left out, and why.** The model's tables come from a slicer alone on the
network: at the mask's centre, where an error slicer's clock is a data
slicer's, the chip's thresholds stand 3.5
to 6.4 % beyond the threshold bench's (+63: 120.8 / 123.2 / 125.1 against 116.6
/ 115.8 / 118.1 mV at tt / ss / ff), and 0.3 to 3.2 % beyond with the error
clocks 20 ps apart (118.5 / 119.6 / 118.5 mV). Putting the slice's four slicers on every
bank instance would cost four times the banks' CPU time, in every model and
lane run. The slicer's clock-to-q and sensitivity (the model's `sl_clk_q_s`,
`sl_sens_v`, the budget bench) are still measured behind 50 ohm; the
thr_dac's settling run likewise.
