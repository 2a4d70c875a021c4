# strongarm bench: operating point and start-up

**Symptom.** The transient decks' initial operating point printed
"singular matrix" and "gmin stepping failed" warnings (which the run helper
rightly treats as failures), at random nodes of the trim decoder and the
set-reset latch, depending on the trim code and the first input level.
Adding `.nodeset` on the outputs made it worse; `rshunt` and `noopiter`
moved the warning elsewhere.

**Fix.** The decks start with `tran ... uic` (no operating point: every node at
zero, the supplies and code sources at their values), and the first two clock
cycles are warm-up. The thr_dac outputs, which settle with 30 kohm x 200 fF
(6 ns), are set by `.ic` to the values that a separate `.op` of the thr_dac alone
gives at the same corner and code; without that the reference drifted during the
run and the staircase decisions were not monotonic.

The thr_dac's own `.op` (used for those `.ic` values) also stalled once, at ff
("singular matrix" at a decoder NAND output, sign bit set). benches/slicer_char.py
then settles the thr_dac alone in a 100 ns `uic` transient (about 16 output time
constants) and takes its end values; the log says when it did.

**Operating point with the trim capacitors.** The operating point of decks
holding the strongarm also met "singular matrix" at the internal nodes of the PMOS
trim capacitors (bits 0-2) while their bulk sat at vdd, a net apart from their
source and drain on the select line. Their bulk moved to the select line
(source = drain = bulk, gate on the integrating node: an inversion-mode MOS
varactor), which removed those warnings and left the trim figures unchanged at
the search's 1.1 mV resolution. scripts/unmurk/ngspice.py now accepts the trial
warnings of an operating-point homotopy that completes: a singular matrix in
the direct Newton try just before gmin stepping starts, at a gmin or source
step, or a stepping stage that failed, when the homotopy then prints "stepping
completed". A homotopy that does not complete, or a singular matrix anywhere
else (in a transient step, say), still voids the run. Such trial warnings still
appear at other devices' internal `#t` nodes in a direct Newton try that gmin
stepping then completes: at the bit-4 NMOS trim capacitor (bulk at vss) in the
lane's clock-path deck at tt, and at a ladder driver inverter of the thr_dac
alone at ff, code 63, whose `.op` now passes instead of falling back to the
transient.
