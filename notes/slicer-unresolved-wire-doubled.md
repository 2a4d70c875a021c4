# The slicer banks at ss with the wire load doubled: decisions not resolved when read

**What was seen.** In the wire-load sweep (`make wires`' case (a), `signoff sim ... --at
cwire=3e-16`, on 4e5e36a), the lane bench at ss stopped in its block runs, and with it every
figure of the lane at ss in that case:

    unmurk.slicerbank.BankError: decision(s) of cycle(s) [3] not resolved when read:
    q_p 0.117 V, more than 0.1 vdd from either rail

In the main threshold bank, two slicers of 17 left their fourth decision between the rails 40 ps
after their clock's fall (q_p 0.117 and 0.500 V at vdd = 0.665 V), and in the main trim bank one
its fifth (0.208 V). Each was a bisection's test at the middle of a 0.195 mV bracket, so within
0.1 mV of its trip point (threshold slicer 3: 57.2266 mV decided 0, 57.4219 decided 1, 57.3243
unresolved). At 1x every decision of these banks at ss lies within 3.3 mV of a rail, and the
cases with the nets between blocks at the floorplan sketch's estimate and at twice it (cwire at
1x inside the blocks) ran their block runs at ss through.

**Cause.** Doubling cwire doubles the wire load on every internal net of the strongarm (52 of
them: the integration nodes, the latch outputs, the set-reset latch), and the slicer slows: its
timing run at ss (one instance, 0.2 mV, the bank's clock) reads the pin clock's 10 % point at
23.50 ps against 20.09, the integration's end at 42.86 against 36.97 ps and the regeneration's time
constant at 3.65 against 3.13 ps. An input within 0.1 mV of the trip point is then not resolved
within the clock's high phase, and the set-reset latch is left between its states through the
reset phase. It is not the banks' step schedule: the same deck with the step limited to 1 ps all
through (by hand) left two decisions unresolved too (q_p 0.120 and 0.347 V), as did 2 ps in the
regeneration window and 2 ps in the reset phase. The bank's rule that every decision be read
within 0.1 vdd of a rail (a latch read unsettled gives no trip point) then stops the block runs.

**Fix.** A decision read between the rails says that its input lay at the trip point to within
the slicer's resolving window; it says nothing about the latch being broken, and the search's
other decisions still bracket the trip point. The banks (scripts/unmurk/slicerbank.py, `judge`)
now leave such a decision out of the record and accept it only where its level lies within
UNRESOLVED_NEAR_V (0.1 mV) of the bracket that the resolved decisions leave; an unresolved
decision anywhere else still raises (a latch left unsettled away from its trip point), and so
does a record whose resolved decisions are not monotonic. The trip point and its resolution
come from the resolved decisions alone. Tests: tests/test_modelparams.py (an unresolved test
inside a 50 mV and a 0.2 mV bracket stands, 0.05 mV beyond the 0.2 mV one stands, 0.2 mV beyond
it raises). At 1x no decision was ever left unresolved, so no figure of the sign-off moves (the
code path is the same when every decision is resolved).

**Measured** (f4ec679: `signoff sim signoff/unmurk.toml model lane --corner ss --at cwire=3e-16
-j 2` on a clean clone, pinned to two cores, beside other runs; 27.4 minutes). In the block runs,
the same three decisions as above were left unresolved (main_trim slicer 3, cycle 4, at
15.149 mV; main_thr slicers 3 and 5, cycle 3, at 57.324 and -29.199 mV) and two more in the
negative-threshold bank of the lane's block runs (slicers 1 and 4, cycle 11); each lay inside its bracket and stood. Every
row then ran: the lane at ss with the wire doubled 0 errors in 274 bits, eye 0.823 UI (0.8217 at
1x in CI b2598fc), the model's eye within 5.06 %, energy 0.1039 pJ/bit, codes 14/0; the model
bench adapt_8db / 12db / 16db 0.0017 / 0.0369 / 0.0129 UI, margin_1e12 0.7898 UI / 271.13 mV.
The wire-load report is regenerated on this rule by `make wires`.
