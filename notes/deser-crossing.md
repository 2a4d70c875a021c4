# deser_1to4: placing the clock-domain crossing

## What failed
The first deserialiser that passed at tt had the crossing flip-flops (the bit
pair `b`, `c` taken on falling `ck2`) clocked straight from the `ck2` pin through
the two local phase inverters. The stage separations printed by deser_char showed
the odd instance's `b` changing 0.5 ps before the falling `ck2` pin edge, so a
chain of four rvt inverters (nfin=1) was added in front of the local `ck2` phases
to move the sampling edge later. With it, deser_char at ss (d delay 60 ps) gave
8 bit errors on the error-slicer instance at -40 ps, none on the others.

## Cause
The sampling instant of the crossing is not the pin edge. A scratch run with the
own clock walking slowly against ck_i (161.5-162 ps period, alternating data)
located the instant, as the largest delay of a `b` transition after the falling
`ck2` pin edge that still reaches `p0`:

| ck2 delay chain | tt | ss | deser_char result |
|---|---|---|---|
| four rvt inverters (nfin=1) | 27..31 ps | 43..45 ps | ss: 8 errors, error instance at -40 ps |
| none | not measured | not measured | ss: 5 errors, odd instance (+80 ps) |
| two stacked lvt inverters | 26..29 ps | 35..38 ps | not run (instant too late) |

The transitions of `b` over the four phases (-40..+80 ps) leave a gap of only
-1.5..+37.7 ps around the pin edge (deser_char, tt and ss alike, both data
polarities), whose middle is about +18 ps. With the chain the instant sat 7 ps
inside the gap's late end at ss, where the -40 ps phase's `b` arrives.

## Fix
Without a chain the instant sits at the pin edge (the master's closing through
the two local phase inverters is about as long as its setup), on the odd
instance's `b`; the rvt chain grows 1.5x from tt to ss, more than the `b` path
it must track. The chain kept is one stacked lvt inverter (two nfin=1 devices in
series each side) and one nfin=1 lvt inverter, aimed at an instant of about
+16 ps at tt and +20 ps at ss. deser_char measures the instant at each corner
(`instant_crossing_*`, a walking-phase deck) and prints the crossing's setup and
hold slack from it (`slack_s3_b_ck2fall_*`).

## Why the gap is only 40 ps
All four instances are the same cell on the same `ck2`, and their clocks span
-40..+80 ps (120 ps) within the 160 ps bit period. Any single sampling instant
in the ck_i domain must fall where none of the four `b` streams change, which
leaves 160 - 120 = 40 ps less the flip-flops' aperture, whatever the structure.
Widening it needs a phase-dependent choice of retiming edge (not in the cell's
ports) or a narrower span of the error-slicer phases.
