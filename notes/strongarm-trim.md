# strongarm: offset trim, the tries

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

## Attempts 6 onwards: one device type for all five bits

Attempts 6 to 10 were measured on variants of the cell by a by-hand harness
(not kept in the project) around the trip-point search of benches/slicer_char.py
that the bench now uses for the whole trim (`trip_multi`: one transient a round,
one rising staircase a trim code; here three rounds of 16 levels from a
-20..+200 mV window, 0.59 mV resolution), 0.525 V input common mode, with
the thr_dac at code 0 before its reference common mode followed the input's
(0.50 V at code 0, tt). Trip points in mV at the codes named; each run cost
120 to 260 CPU s.

6. **All five bits NMOS rvt capacitors of 1, 2, 4, 8, 16 fins on the selected
   side** (gate on the integrating node, source and drain on a line driven low
   when selected; drivers of 1, 1, 1, 2, 4 fins). tt: 0.0 / 6.11 / 10.80 /
   19.01 / 36.61 / 69.47 / 100.56 / 126.37 at codes 0 / 1 / 2 / 4 / 8 / 16 /
   24 / 31 (-6.11 at -1); ss: 4.93 / 60.08 / 108.19 at 1 / 16 / 31. The first
   step is 6.1 mV at tt, the steps fall to 3.7 mV a code between 24 and 31:
   the trip point follows the difference of the two sides' capacitance over
   their sum, and here the sum grows with the code. Range at ss 108 mV.
   Rejected (largest step over 5 mV at tt, compressed, short at ss).
7. **Per-device effect (attempt 6 with bit 0 of 2 fins).** Code 1 then gives
   10.80 mV, as the one 2-fin device of bit 1 did, but code 3 (two 2-fin
   devices, 4 fins) gives 21.36 mV against 19.01 mV for the one 4-fin device of
   bit 2 at code 4: a capacitor on a line whose driver is small for it is less
   effective, because the line follows the integrating node through the
   capacitor during evaluation. Binary weights then need drivers in the same
   ratio as the capacitors.
8. **Steered halves, 1-fin drivers.** So that the sum of the two sides'
   capacitance no longer changes with the code: bit 0 as before (1 fin on the
   selected side); bits 1-4 have halves a and b of 1, 2, 4, 8 fins on each side,
   a on unless the bit is set for the other side, b on while the bit is set for
   this side. A set bit moves its a half from the other side to this side and
   turns b on, so the imbalance is 2 halves (1, 2, 4, 8 x 2 fins: binary) and
   the sum is unchanged; at code 0 the a halves (15 fins) are on at both sides.
   tt: 4.35 / 9.04 / 57.15 / 124.03 at 1 / 2 / 16 / 31: bit 4 (8-fin halves on
   2-fin drivers) gives 3.57 mV a code against 4.35 for bit 0, so the carry into
   bit 4 would step back. Rejected.
9. **Steered halves with drivers scaled to them** (both inverters of bit k of
   1, 1, 2, 4, 8 fins). tt: 4.35 / 8.45 / 16.67 / 33.09 / 67.12 / 133.41 at
   1 / 2 / 4 / 8 / 16 / 31 (4.14 to 4.35 mV a code); ss: 3.76 / 53.04 / 57.15 /
   112.29 at 1 / 15 / 16 / 31 (15/16 step 4.11 mV); ff: 4.93 / 77.68 / 83.55 /
   169.20 (15/16 step 5.87 mV, 5.46 mV a code on average, rising with the code).
   Linear and binary at tt, but the average step is 3.62 mV at ss and 5.46 mV
   at ff: 1.51 times. Kept (see below).
10. **Attempt 9 with slvt capacitors.** ss: 4.35 / 134.00 at 1 / 31; ff: 6.11
   / 197.36: 1.47 times from ss to ff, barely better, and every step larger.
   Rejected.

**Why the corners do not track.** A capacitive trim (as a current trim would)
unbalances the two sides by a ratio; the input difference that cancels a ratio
is about that ratio times the input pair's I/gm, which at a fixed 0.525 V input
common mode grows with the overdrive: about 1.5 times from ss (high threshold,
0.665 V) to ff. A trim with at most 5 mV a step at ff and +-110 mV at ss needs
no more than 1.41 times from ss to ff even with equal steps, so no sizing of
such a trim meets both: the one kept holds the range and misses the step at ff.
11. **Attempt 9 at every code** (the cell as attempt 9, now with the thr_dac
   whose reference common mode follows the input's: 0.526 V at 0.525 V, which
   makes every step about 6 % larger than in attempts 6 to 10), measured by
   `UNMURK_CORNER=tt python3 benches/slicer_char.py --trim-only` (and ss): tt
   range +-142.1 mV, 4.58 mV a code on average, 3.69..6.69 mV, no step back;
   ss +-120.8 mV, 3.90 mV, 2.91..5.41 mV, no step back. The steps alternate:
   bit 0 is added to one side, not steered, so the sum of the two sides grows
   by its fin and it weakens as the imbalance grows (3.7 mV at 30/31 against
   4.9 at 0/1, tt), while the steered bits do not; the largest step is where
   bit 0 turns off and bit 1 on near the ends (29/30: bit 1 less bit 0).
12. **Attempt 9 with an slvt fin for bit 0** (1.17..1.19 times an rvt fin at
   ss and ff in attempt 10), so that bit 0 matches the others at mid codes.
   Measured by `UNMURK_CORNER=<corner> python3 benches/slicer_char.py
   --trim-only` at every code, 0.5 mV levels (0.14..0.17 of the smallest
   step), no staircase with more than one change:

   | corner | range (mV) | average step | smallest | largest (from code) | steps back | hysteresis at 0 / +31 (mV) | CPU s |
   |---|---|---|---|---|---|---|---|
   | tt | +-142.7 | 4.60 | 3.53 | 5.76 (-30, and 29) | 0 | 0.00 / -0.40 | 1502 + 285 |
   | ss | +-121.3 | 3.92 | 2.87 | 4.87 (-1, and 0) | 0 | -0.05 / -0.40 | 1584 + 296 |
   | ff | +-178.9 | 5.77 | 4.33 | 7.62 (-28, and 27) | 0 | 0.00 / 0.00 | 1588 + 295 |

   Kept. The hysteresis is within the 0.4 mV resolution of its search at
   every corner. Speed and load at code 0, measured by
   `UNMURK_CORNER=<corner> python3 benches/slicer_char.py --no-trim
   --no-threshold` (154 / 165 / 168 CPU s): clock-to-q at +-50 mV 29.8 / 36.0,
   39.4 / 47.4 and 24.1 / 29.2 ps rising / falling at tt / ss / ff (2 to 4 %
   slower than before), 44.5 / 58.8 / 35.6 ps at +-0.5 mV (resolved at every
   corner); supply 33.0 / 29.5 / 38.4 uA at 6.25 GHz (7 to 10 % more); in_p
   0.18 / 0.39, 0.19 / 0.33, 0.19 / 0.40 fF and ck 0.90 / 0.98, 0.84 / 0.83,
   1.04 / 1.22 fF (ck low / high), as before within 0.03 fF, except ck high at
   ff, 1.22 against 1.28 fF. Monotonic at every corner with the range to spare; the largest
   step is 7.62 (-28, and 27)STEP at ff and 5.76 mV at tt, over the 5 mV aimed at: up to
   about 0.00 / 0.00ALF mV left after a bisection, well under the specification's
   12 mV.

**Left open (now).** The largest step: at tt bit 0 is still added rather
than steered (its weight falls by about a fifth from code 0 to code 31); a
steered bit 0 needs half a fin a side, or every bit at twice the fins with
enough fixed capacitance on the integrating nodes to bring the step back,
which would slow the slicer. At ff the step is 1.5 times that at ss whatever
the sizing (the input pair's I/gm at 0.525 V, see above), so +-110 mV at ss
and 5 mV at ff cannot both hold for a trim that unbalances the latch by a
ratio; a trim in the voltage domain, through the reference as the reference
thesis calibrates its difference amplifier ("Eye opening monitor for optimized
self-adaptation of low-power equalizers in multi-gigabit serial links",
section 4.2.3.2), would track the input as the threshold gain G does (about
1.2 times from ss to ff at 0.525 V) and is the next try.
