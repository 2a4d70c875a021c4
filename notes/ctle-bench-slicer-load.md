# ctle_ac: the slicers' operating point voids the ac run

**Symptom.** With the four circuits/strongarm.sp instances as its load (clock
low, trim codes 0, references at the output common mode), every ctle_ac deck
finished all 38 ac runs, and its log still held 27 to 35 "singular matrix"
warnings (tt, ss, ff), inside the gmin stepping of each code's operating
point, at internal nodes (`#t`, `#di`) of the slicers' trim MOS capacitors
(`Nmn*`, `Nmp*`: drain and source on one net).  The project's run rules treat
such a log as a failed run, so the bench exits non-zero.  One strongarm alone
(clock low, trim 0, inputs and references at 0.527 V, tt) reproduces it in its
own operating point; the strongarm benches start their transients with `uic`,
which an ac analysis can't.  `rshunt`, a larger `gmin`, plain Newton first,
source stepping only: each left singular-matrix warnings in place.

**State.** The committed bench keeps the real slicers and fails until the
slicer's operating point converges without warnings; that is for
circuits/strongarm.sp.  For bring-up, `python3 benches/ctle_ac.py
--slicer-equivalent` (refused under signoff, prints `slicer_equivalent = 1`)
loads the output with the slicers' input network in reset in transistors
(input and threshold pairs on the shared tail, tail off, reset devices holding
the integrating nodes at vdd).  Its figures match, to the third decimal at tt,
ss and ff, those computed from the ac data of the failed real-slicer runs: the
load in reset is the input network.

**Fix.** The cause was in the slicer, so the fix went there: the PMOS trim
capacitors became S=D=B varactors, and the run rule accepts the trial warnings
of an operating-point homotopy that then completes (see the strongarm bench
note).  The bench has loaded the CTLE with the four real slicers in every run
since, and the bring-up option was removed with its load.
