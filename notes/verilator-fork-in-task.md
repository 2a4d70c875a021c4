# A fork inside tb_lane's fixed-mode task stopped the model at run time

## What failed
The fixed mode's DFE tap (tb_lane `+tap=T`) was first applied by a `fork ... join_none`
inside the automatic task `run_fixed`, whose branch waited for the second word
(`wait (word != '1 && word >= 1)`) and then drove `ovr_tap`. The model built, and every
fixed-mode run then stopped, with or without a tap: `%Error: model/tb_lane.sv:370: Null
pointer dereferenced` (the `wait` line; `rnm.fixed` on tests/cases/params_ideal.txt,
Verilator 5.046, `--binary --timing`).

## Cause
Not traced inside Verilator. The branch read two of the task's automatic variables from a
process that the task left running; the same wait written as a module-level process runs.

## Fix
The task hands the tap code and its first word to two module-level variables, and an
`always @(posedge clk_word)` drives `ovr_tap` once the word has come. tests/test_dfe_model.py
runs the fixed mode with and without a tap.
