# A new output of unmurk_ctrl stops the Verilator builds

## What failed
Once `tap_o` was added to unmurk_ctrl (commit 4849996), the logic bench's build
stopped: `%Warning-PINMISSING: model/lane_model.sv:144:15: Instance has missing
pin: 'tap_o'`, `%Error: Exiting due to 1 warning(s)` (`python3 benches/logic.py`,
build.log). The model bench builds the same sources (scripts/unmurk/rnm.py).

## Cause
Verilator's builds here run without -Wno-fatal, and a port of an instance left
out of its connection list is a warning that ends the build. lane_model's
instance of unmurk_ctrl names every port and had no `tap_o`.

## Fix
lane_model connects `tap_o` (to the model's tap), and every bench that
instantiates unmurk_ctrl or lane_model names the new ports (tb_reset's `tap`,
tb_logic's `ovr_tap_i` and `tap_o`). A port added to unmurk_ctrl needs its
connection in lane_model in the same change.
