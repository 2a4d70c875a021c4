# Unmurk: a 12.5 Gb/s NRZ receive slice on ASAP7

Unmurk is the receive slice of the host-facing electrical input of a pluggable
optical module's retimer: 12.5 Gb/s NRZ over a host board trace and connector of
up to 16 dB loss at 6.25 GHz, on ASAP7 0.7 V FinFETs (supply +-5 %, junction -10
to 105 C), pre-layout on predictive models. It terminates the line in 50 ohm per
side, equalises it with a two-stage two-degree-of-freedom CTLE (a switched
degeneration-capacitor array sets the boost, a MOS degeneration resistor the
width of the peak), samples it with four StrongARM slicers on half-rate
6.25 GHz clocks (two data slicers, and two error slicers with threshold DACs for
a two-dimensional eye-opening monitor; all four with offset trim), and
deserialises each half 1:4 in transistors to an 8-bit word at 1.5625 GHz. The
logic that calibrates the slicers and adapts the CTLE from the eye-opening
monitor, and the real-number models around it, are not built yet (see
`signoff/pending`).

```
 bench TX (PRBS7, 800 mVppd, 15 ps 20-80 %, 50 ohm/side, AC-coupled)
   -> channel_16db (RLGC ladder + connector) -> pad_esd (150 fF/side)
   -> rx_term (50 ohm/side to vcm)
   -> ctle: ctle_stage -> ctle_stage     (boost b0..b3, peak width pw0..pw2, both stages)
        |  eye width at a +-25 mV mask is measured here
   -> strongarm x4: data_e @ ck_i, data_o @ ck_ib, err_a @ ck_ea, err_b @ ck_eb
        (thr_dac per error slicer; the data slicers' zero threshold from a thr_dac at code 0)
   -> deser_1to4 x4 -> d0..d7, ea0..ea3, eb0..eb3 at 1.5625 GHz, ck_word
 clocks: clk_buf per bench phase; clk_div (/2, /4) on ck_i; bias_gen from iref (20 uA)
```

## Results

Figures of the signoff run named below (`signoff run signoff/unmurk.toml`,
the CI run of 2026-12-19 by `.ci/run` on a clean clone of commit 4ba3a40
with an empty HOME: SIGNOFF OPEN, 15 of 36 items passed, every failure on the
pending list; 29 minutes for the benches on 8 cores; the same run on commits
ec8ffe6 and dfe376d gave the same figures, in 27 and 31 minutes). "Schematic" means the project's transistor netlists in ngspice at
the corner (pre-layout, with 0.15 fF of wire on every local net); no figure here
comes from a model, which is not built yet. Bits: those simulated by the lane
deck (357) and compared after it settled (274). Limits are the specification's.

| Row | Limit | tt | ss | ff | Source | Bits |
|---|---|---|---|---|---|---|
| prbs_tt: bit errors, PRBS7, 16 dB channel | 0 | 0 | | | schematic, lane | 357 / 274 |
| prbs_tt_bits: bits compared | >= 254 | 274 | | | schematic, lane | 357 / 274 |
| prbs: bit errors at every corner | 0 | 0 | 0 | 0 | schematic, lane | 357 / 274 |
| prbs_bits | >= 254 | 274 | 274 | 274 | schematic, lane | 357 / 274 |
| prbs_rate (Gb/s) | >= 12.5 | 12.500 | 12.500 | 12.500 | schematic, lane | 357 |
| lane_channel: loss at 6.25 GHz in the lane deck (dB) | 15.75 .. 16.25 | 16.000 | 16.000 | 16.000 | ac of the channel in the lane deck | - |
| eye_width_ss: CTLE output, +-25 mV mask (UI) | >= 0.35 at ss | | 0.833 | | schematic, lane | 274 |
| eye_width (stretch) | - | 0.837 | 0.833 | 0.830 | schematic, lane | 274 |
| energy (stretch, pJ/bit) | <= 1.0 at tt | 0.110 | 0.098 | 0.123 | schematic, lane | 274 |
| model_agreement (%) | <= 20 | pending | pending | pending | model not built | - |
| boost_low_ss: boost at the lowest code (dB) | <= 2 at ss | | -0.89 | | schematic, ctle_ac | - |
| boost_high_ss: boost at the highest code (dB) | >= 11 at ss | | 16.10 | | schematic, ctle_ac | - |
| boost_lowest (stretch, dB) | - | -0.99 | -0.89 | -1.04 | schematic, ctle_ac | - |
| boost_highest (stretch, dB) | - | 18.59 | 16.10 | 19.17 | schematic, ctle_ac | - |
| peak_width_shift (dB) | >= 3 | 4.45 | 3.88 | 4.07 | schematic, ctle_ac | - |
| budget: swing margin at the slicers (mV) | >= 0 | 182.0 | 178.1 | 157.1 | schematic block runs, budget | - |
| offset_trimmed, offset_untrimmed, mismatch_sigma, mismatch_samples | <= 12 mV, -, >= 10 mV, >= 20 | pending | pending | pending | mismatch bench not built | - |
| threshold_range (mV) | >= +-80 | pending (+-142 by hand) | pending (+-124) | pending (+-162) | schematic, benches/threshold.py by hand, not in signoff | - |
| threshold_step (mV) | <= 5 | pending (3.03 by hand) | pending (1.80) | pending (3.82) | as above; 5.28 at ff, 0.45 V by a finer search | - |
| adapt_8db, adapt_12db, adapt_16db (UI) | <= 0.05 | pending | pending | pending | model not built | - |
| margin_1e12_ui, margin_1e12_mv (stretch) | - | pending | pending | pending | model not built | - |
| channel_8db, channel_12db, channel_16db (dB) | 8, 12, 16 +-0.25 | 8.000, 12.000, 16.000 | | | ac of the RLGC ladders, channel | - |
| channel_pulse: transient against FFT of S21 (%) | <= 5 | 0.036 | | | channel bench | - |
| logic, reset and flow rows | see the specification | pending | | | logic not built | - |

The budget's terms at tt (budget bench): 16.00 dB of channel loss at 6.25 GHz
(0.24 dB at DC), CTLE -2.68 dB at DC and +12.54 dB at 6.25 GHz at the picked codes
15, 0 (15.2 dB of boost, 0.55 dB of the channel's slope left), 684 mVppd of
Nyquist swing, 219.5 mV of linear peak-distortion eye half-height, against
37.5 mV of needs (25 mV mask, 12 mV residual offset, the specification's limit,
and 0.5 mV of measured slicer sensitivity, an upper bound). Every bench picked
codes 15, 0 at every corner. The eye at the CTLE output at tt, from the same
lane run: `plots/eye_ctle_tt.png` (drawn by `scripts/plot_eye.py` from that run's
lane folder).

What is still open, with its reason, is in `signoff/pending`, which CI prints.

## Set-up

The project needs the sign-off command `signoff` (installed on this machine;
read `signoff help`), ngspice 45 with the ASAP7 kit under `$PDK_ROOT`, and
Python 3 with NumPy and Matplotlib. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed
is on the pending list.

    make lane     # the main job: the whole lane in transistors at typical (signoff sim)
    make test     # the tests of the project's own measurements

`.ci/run` installs what the project uses, runs `make test`, then
`signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. `make` alone lists the other targets (`channel`, `ctle`,
`budget`, `plots`, `lane-corners`, `signoff`).

## How the lane picks its codes and phase

The lane bench picks the CTLE codes inside its own run, at its corner, by one
rule: for each of the 128 (boost, peak-width) pairs it forms the pulse response
at the CTLE output to one 80 ps bit (25 ps edges, from a 50 ohm source) as the
product of the 16 dB channel's S21 (an ngspice ac run of the channel) and the
CTLE's gain from its pads (an ngspice ac run of rx_term, the two stages and the
four slicer loads at the corner, to 40 GHz), and takes the pair whose
peak-distortion eye opening (the cursor less the sum of the magnitudes of every
other UI's sample, at the best phase) is largest; ties within 0.1 mV for a 1 V
bit go to the lower boost, then the lower peak width. The data slicers' clock
edge is put on that pulse's cursor, less the clock path's delay through clk_buf
that a short transient at the corner measures; the error slicers' phases are
10 ps early and late of it. Trims and threshold codes other than the error
slicers' +-10 are at zero. The budget bench applies the same rule.

This is the bench's stand-in for the adaptation: the logic that searches the
codes from the eye-opening monitor is not built yet.

## Measurements that the project writes

- Bit comparison (`scripts/unmurk/bits.py`): PRBS7, the latency found once by
  correlation over a window after settling, then every bit after settling
  compared; a capture that can't be aligned fails the bench.
- Eye width (`scripts/unmurk/eye.py`): the differential CTLE output over the
  compared bits, the widest span of sampling phases at which every 1 lies above
  +25 mV and every 0 below -25 mV, in UI.
- Energy per bit (`scripts/unmurk/energy.py`): the charge drawn from the one
  supply that feeds every supply pin of the slice (and the reference current's
  branch), times its voltage, over the compared bits.
- Link budget (`scripts/unmurk/budget.py`): its equations are in the file.
- Slicer trip point and sensitivity (`benches/slicer_char.py`, which the budget
  bench uses): a staircase search of the trip point, one DC level a clock cycle,
  and inputs alternating about it by +-5, 2, 1, 0.5 mV; its tests replace the
  ngspice run by an ideal comparator with a known trip point and clock-to-q.
- Waveform tables and level crossings (`scripts/unmurk/wave.py`), which the lane,
  slicer and deserialiser benches read their transients with.
- The rule that voids an ngspice run from its log (`scripts/unmurk/ngspice.py`):
  any error, failure or singular matrix, except the trial warnings of an
  operating-point homotopy that ngspice then completes.

Each has known-answer tests under `tests/` (`make test`). The specification
names ngspice, Verilator and NumPy; each is served here (ngspice 45, and NumPy
and Matplotlib from PyPI at the versions that `.ci/run` pins).

