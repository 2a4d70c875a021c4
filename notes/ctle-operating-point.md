# CTLE: the operating point that would not converge

**Floating capacitor plates.** The first ctle_stage put each boost capacitor
between two MOS switches and nothing else.  With a bit off, both plates of its
capacitor float (only the off switches' leakage reaches them), and the ac
deck's operating point failed: plain Newton, dynamic and true gmin stepping and
source stepping all failed, and only the transient operating point converged
(ngspice warnings, which the project's run rules treat as a failed run).
Fix: a 200 kohm bleeder from each plate to its own pair's source node (RK in
ctle_stage), so that every plate has a DC path whatever the code; an off branch
(400 kohm plus the capacitor) across the 2.27 kohm degeneration changes it by
0.6 %.  After it, gmin stepping converges at every code.

**A singular first Newton step.** With the bleeders in, one code (b=8, pw=0) at
tt still printed "singular matrix" naming the internal node of an off device of
the peak-width array (triode devices between pair B's sources, Vds = 0 at the
operating point); removing the array removes the message, and gmin stepping,
which ngspice runs next anyway, converges.  The ac deck (scripts/unmurk/ctle.py)
therefore starts its operating point with gmin stepping (`.option noopiter`).
A deck that includes the CTLE and starts from plain Newton (a transient's
operating point) may meet the same message at some codes; `.option noopiter`
is the cure there too.
