# mismatch bench: its cost, nearly seven times the six CPU minutes aimed at

**Symptom.** The mismatch bench (20 draws, 80 copies of the front end, one for each
draw and slicer; the untrimmed search, the trim range, the real offset_cal's 8 steps
and the trimmed search, 24 transients in all) took 2409 CPU s at tt (1976 s of wall
time in two ngspice processes), measured by mismatch at tt (its `cpu_s`), against
about 360 CPU s aimed at for a corner, so that CI can run three corners side by side
and still end on a 2-core machine.  At ss, with ngspice's default homotopy for the
operating points, it took 3046 CPU s (2306 s of wall time), measured by mismatch at ss.

**Cause.** The transistors' time, not the searches' length.  A step is one transient
of every copy from its own DC operating point to one decision: about 80 to 95 Newton
iterations of source or gmin stepping for the operating point and about 200 for 140 ps at a
3 ps step limit (57 time points), every copy in every iteration.  BSIM-CMG through OSDI
costs 3.0 ms a copy a Newton iteration with 8 copies in one ngspice process, 3.8 ms
with 40 and about 6 ms with 80 (runs by hand at tt on a loaded machine): about 100 CPU
s a step for 80 copies in two processes (813.8 CPU s for the 9 untrimmed steps, 182.4
for the 2 of the range, 812.0 for offset_cal's 8, 525.1 for the 5 trimmed ones, at
tt).  The 24 steps are set by the searches: offset_cal's 8, two for the range, 9
untrimmed (0.75 mV resolution over +-180 mV at the slicers) and 5 trimmed.

**Tried** (runs by hand, one draw at tt unless said; run folders under build/, not
kept):

| change | effect |
|---|---|
| one evaluation a step instead of a warm-up and a decision, read 80 ps after the edge instead of 140, 4 ps limit instead of 2 | 61.5 -> 20.5 CPU s for the 8 untrimmed steps of 4 copies; trip points within one resolution step (0.75 mV) |
| one evaluation at 1 ps against two at 2 ps | the four trip points within 0.1 mV |
| step limit 1 / 2 / 3 / 4 ps | 4 ps: within one resolution step of 1 ps at tt, 'timestep too small' at ff; 6, 8 and 10 ps failed (a singular matrix, then 'timestep too small'); 3 ps kept |
| nodesets from a first operating point | 95 -> 4 iterations an operating point, but its set-up grew faster than the deck (54 CPU s for 7 iterations with 40 copies): dropped |
| gminsteps=0 (source stepping) | 174 -> 92 iterations an operating point after a trim change (with nodesets), about 83 from cold against 95; kept for the tt run above, then dropped: at ss it ended in a NaN operating point (step 4, copies 0..39) |
| two ngspice processes of 40 copies instead of one of 80 | about 140 -> 100 CPU s a step (the first steps of a run of each, at tt) |
| the first clock edge 15 ps earlier | 160 -> 140 ps a transient |

**Left open.** What would reach six minutes: fewer Newton iterations a copy (a trim
without the varactors' floating internal nodes, which would allow a larger step
limit: see the note on the singular matrix at the strongarm's trim varactors), an
operating point that starts from the last one (ngspice's nodesets did not scale), or
fewer steps (a search that reads an analog figure of the slicer's regeneration and
keeps decisions only for the final bracket).  The signoff time-out for the bench must
allow for about 40 CPU minutes a corner in two processes (about 35 minutes of wall time
on a free machine, an hour with three corners on two cores).
