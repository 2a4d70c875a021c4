# strongarm: offset trim, five tries

Measured with the staircase trip-point search of benches/slicer_char.py at tt
(and ss where stated), input and reference common mode 0.5 V.

1. **One series PMOS sign switch per side, shared by the bit capacitors.** The
   side whose sign switch was on carried five extra wire-loaded nodes
   (5 x 0.15 fF plus junctions) at trim code zero, so every decision went one
   way even at +50 mV (ss). Fix: one select per capacitor and side, so both sides
   always carry the same switches.
2. **Switch in series with a capacitor to vss.** Each switched node carries its
   own 0.15 fF wire load, which joins the capacitor when the switch closes: the
   smallest step was about 36 mV (0.1 fF LSB plus the wire load, at about
   80-250 mV/fF on the integrating nodes). Too coarse.
3. **Capacitor to a node that a PMOS ties to vdd when selected, floating when
   not.** The floating node charged by leakage during the run, so the same input
   level gave different decisions in successive rounds of the search. Rejected.
4. **MOS capacitors (gate on the integrating node, source/drain on a select
   line) driven by NAND gates.** -14 mV of systematic offset at code zero: the
   unselected NAND on one side pulled up with one PMOS, on the other with two,
   so the select lines bounced unequally with the integrating nodes. Fix: every
   select line is driven by an inverter of the same size on both sides.
5. **Unit sizes.** NMOS capacitors gave about 4.7 mV per fin (LSB too coarse);
   PMOS capacitors about 0.75 mV per fin, saturating above 32 fins. The cell
   uses PMOS capacitors of 2, 4, 8 fins for bits 0-2 and NMOS (rvt) capacitors
   of 6 and 12 fins for bits 3-4; the step and range at each corner are in the
   cell header and from benches/slicer_char.py.

**Left open.** The PMOS (bits 0-2) and NMOS (bits 3-4) capacitors do not track
over the corners. Measured with the PMOS capacitors' bulk on their select lines
(benches/slicer_char.py, 0.525 V common mode, trip points at 1.1 mV
resolution), the step at the 7/8 carry is +3.4 mV at tt, -2.2 mV at ss and
+8.2 mV at ff, and at 15/16 +2.6, -3.4 and +7.1 mV; the average step is 3.23,
2.89 and 3.93 mV and the range +-100.0, +-89.5 and +-121.7 mV. They are the same
as with the bulk at vdd: moving it shifts the trip points by less than the
search resolves. The trim is therefore not monotonic at ss, and its
largest gap (8.2 mV at ff) leaves up to about 4.1 mV after trim, above the 3 mV
aimed at though well under the specification's 12 mV. One device type for all
five bits (with a smaller unit than one NMOS fin) is the next try.
