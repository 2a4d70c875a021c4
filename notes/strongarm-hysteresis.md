# strongarm: hysteresis from the set-reset latch load

**Symptom.** With the NAND set-reset latch driven straight from the StrongARM
outputs `o_n`/`o_p`, the trip point depended on the decision held from the
previous cycle: about -15 mV after a 1 and +15 mV after a 0 (inputs alternating
between +-100 mV and a test level, tt and ss, benches/slicer_char.py deck,
first cut of the cell). A monotonic staircase search then reported +16.6 mV of
"offset" at tt, 0.45 V common mode.

**Cause.** Each NAND input's capacitance depends on the state the latch holds
(gate-drain coupling to a node that sits at vdd or at 0), so `o_n` and `o_p`
carried unequal loads during evaluation, set by the last decision.

**Fix.** An inverter on each StrongARM output (both low in reset, whatever the
held decision), then a NOR pair with active-high set/reset, then the output
inverters. With the same test the decision no longer depends on the previous
bit at 5 mV resolution (tt, ss, ff). The NOR pair replaces the NAND pair of the
first cut.
