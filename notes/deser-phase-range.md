# deser_1to4: no room at the crossing for the error slicers' whole phase range

## What failed
deser_char characterised the deserialisers with the error slicers' clocks within
+-40 ps of ck_i, but the logic drives each error slicer's interpolator over its
whole code range: mask_ctrl puts err_a and err_b at -H and +H, H up to 63 codes
of UI/64, that is -78.75..+78.75 ps. The crossing took b of all four instances
on one falling ck2 edge, in the 40 ps that the phases -40..+80 ps left free
(note "deser_1to4: placing the clock-domain crossing"). Even within +-40 ps the
room was small: at ss a setup separation of 0.02 ps and a hold slack of 9.0 ps,
at ff a setup slack of 7.6 ps on the odd slicer's path, and with the wire loads
doubled at ss deser_char's own read instant (70 ps after ck2 falls, with ck2 to
p0 taking 67..97 ps) failed. In a run at ss with ck_ea 55 ps early, err_a's
word held 9 wrong bits in 48.

## Cause
With the error clocks anywhere in -78.75..+78.75 ps and ck_ib at +80 ps, the
four clocks cover 159 of the 160 ps period: no one sampling instant in the ck_i
domain leaves room for every phase. Nor can a circuit pick a retiming edge for
itself: a clock at +78.75 ps is the same waveform as one at -81.25 ps, yet the
error word must hold the decision of the same even bit as d0, d2, d4, d6, which
is bit k for the first and bit k+1 for the second. Only the code tells which.

## Fix
Each deser_1to4 has a pin `early`, the sign of its slicer's interpolator code
(rx_slice's psa, psb: the logic's ph_a[6], ph_b[6]; tied low for the data
slicers). With early = 1 the pair is taken half a period later: two more
flip-flops on the rising own clock (fd: b to bd, fe: c to cd) and a NAND-NAND
selector before each crossing flip-flop. That folds the codes -63..-1 onto
+1.25..+80 ps, so that every instance's pair changes within the same 80 ps of
the period (0..+80 ps), and the crossing's sampling instant was moved into the
middle of the other 80 ps: the ck2 delay in front of the local ck2 phases grew
from two stages (a stacked inverter and an inverter) to six. The logic is
unchanged: it already drives ph_a and ph_b as two's complement codes.

The new bench `deser` measures the crossing flip-flops' setup and hold slack
at the data phases and at err_a -1, -32, -63 and err_b +1, +32, +63 (the ends of
each sign and the middle: within a sign the slack is a line in the phase), with
the sampling instant from a walk in the same run and every value read at an
instant taken from the clock's own waveform. Under signoff sim on 535116c the
crossing's worst slack read 18.03 ps (tt), 23.43 ps (ss) and 16.68 ps (ff), and
11.45 ps at ss with the wire load doubled (cwire 0.3 fF); but in that bench every
slicer clock ran 8 to 14 ps early of its plan in the last segment (the codes
-63 and +1), which cut the hold side there by about 11 ps (note "deser bench: the
slicer clocks drifted off their plan"). With the clock ramps made overflow-safe and
every clock checked on its plan (signoff sim by hand on 0868444 with that
change) the crossing's worst is 18.03 ps (tt), 23.33 ps (ss), 16.67 ps (ff) and
21.95 ps at ss with the wire load doubled, the row's (with fa) 18.03, 20.53,
16.67 and 21.95 ps. Those figures are of 0868444 and superseded: the data slicers
have since moved to deser_1to4d (notes: the data slicers' deserialisers without the
fold, 0ec6049). In CI 0e46b8c's deser bench (schematic, `signoff run`) the row
deser_slack is 20.10 / 23.01 / 14.47 ps at tt / ss / ff: at ss fa's hold (23.01 ps),
the crossing's worst there 29.43 ps (setup, err_b at +63, fp1); at tt and ff the
crossing's setup at err_b +63 (fp1), fa's hold 23.04 and 18.08 ps. That run's log
names each path (its slack_*_min_ps lines); circuits/deser_1to4.sp's header
("margins") gives the same figures from signoff sim by hand on 0ec6049, not the
0868444 ones above.
The lane at ss on 535116c (signoff sim, err_a at code -24 through the
select): 0 errors in 274 bits, eye width 0.8203 UI, mask violations 0 and 0,
energy 0.0999 pJ/bit, against 0, 0.8203 UI, 0 and 0, 0.097 pJ/bit before.

## Why not bound the phases in the logic
The monitor measures each side of the eye apart (adapt_search) up to MASK_CFG's
hmax, 63 codes. Bounding H to about 32 codes (40 ps) would make every side wider
than 40 ps score the same, on the 8 dB channel among others, and change the
logic that the flow takes; and within +-40 ps the old crossing kept only 9.0 ps
(ss, hold) and 7.6 ps (ff, setup), and failed at ss with the wire loads doubled.
