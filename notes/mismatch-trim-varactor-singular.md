# mismatch bench: singular matrix at the strongarm's trim varactors

**Symptom.** The mismatch bench's deck (one copy of the front end for each draw and
slicer, seeded delvtrand on the input devices) ran with 4 and 8 copies at tt, but with
24 copies the first transient (3 ps step limit) stopped: ngspice warned of a singular
matrix at `n.xs_12.nmp0#di`, the internal drain node of the PMOS trim varactor of bit 0
(side p) in copy 12 (draw 4, data_e), then 'timestep too small' at 59 ps, in the
evaluation just after the clock edge.  With 80 copies the first transient ran for
minutes without ending.  At ff, with 4 copies, a 4 ps step limit gave the same (a
singular matrix at `xs_1.di_hn2`, then 'timestep too small' at node `ck`); 6 and 8 ps
failed at tt as well (runs by hand, run folders under build/, not kept).

**Cause.** Not settled.  The trim varactors are BSIM-CMG devices with source, drain and
bulk on one select line and the gate on an integrating node; in some states their
internal drain node (and the NAND select nodes) carry no conductance to anything but
each other, and the solver's pivot there vanishes.  Which draw meets it depends on the
mismatch values, so a larger deck meets it sooner.  The strongarm's header records the
same kind of trouble in the operating point with the varactors' bulk at vdd.

**Work-around in the bench.** `.options rshunt=1e9` (1 nS from every node to ground):
with it the 24-copy transient ran (213 Newton iterations, 61 points), and one draw's
four untrimmed offsets at tt, with it at a 3 ps limit, were those found without it at a
1 ps limit within 0.01 mV (-1.88, 22.11, 2.63, -1.88 mV against -1.875, 22.100, 2.625,
-1.875 mV; runs by hand of the bench with one draw).  1 nS moves a 500 kohm node
(thr_dac's common-mode sense) by about 0.25 mV in common mode and a 0.5 fF strongarm
node by about 80 uV over an 80 ps evaluation.  A transient that still fails is run
again, whole, at a 1.5 ps limit (counted as transients_retried).

**Left open.** The cell itself: a trim whose capacitors have no floating internal node,
after which the bench should run without rshunt and with a larger step limit.

**Since.** The strongarm's trim is now NMOS capacitors steered between the sides (no PMOS
varactors), and the mismatch bench is one bank transient of 80 slicers (see the note on
its cost).  With it the bench runs without rshunt at step limits of 1 to 4 ps at tt, ss
and ff; at 5 ps and above the transient meets a singular matrix at the NMOS trim
capacitors' internal nodes, with or without rshunt, with Gear as with the trapezoidal
rule (by hand at tt).  The bench's 2 ps limit is set by accuracy, not by this.
