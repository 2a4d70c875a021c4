# The DFE tap in the cycle after calibration

## What failed
The logic bench's case dfe_forced (DFE_CFG mode 2, forced tap 3, 8 dB synthetic
channel) failed its check "tap_o 0 while cal_o is 1": `tap_o` was the forced code
for one core cycle with `cal_o` still 1 (the bench's cases dfe_needs_tap and
dfe_forced run by hand, benches/logic.py's build and run_case, on the uncommitted
tree after commit af479af, with the model's stand-in tap of that commit).

## Cause
`tap_o` was zeroed from the sequencer's state alone (state 1, calibration).
`cal_o` is a register of its own, loaded a cycle after the state, so in the
first cycle of adaptation the slicers' inputs were still held at zero by
`cal_sw` while the tap was already on. Nothing is measured in that cycle, but
the tap moves each slicer's trip point by its size with the decision before,
the very thing calibration keeps the tap off for.

## Fix
`tap_o` is 0 while the state is calibration or `cal_o` is 1 (the sequencer's
`cal_q`): a gate more on the decode. The check passed after it (commit
0c82cbf, the same cases).
