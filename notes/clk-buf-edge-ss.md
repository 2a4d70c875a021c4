# clk_buf: rising edge at ss just over the aim

## What fell short
deser_char at ss (SS models, 0.665 V, 105 C) measures the clk_buf output's
10-90 % rising edge at the slicer at 15.7 ps (falling 12.0 ps), against an aim of
under 15 ps; tt gives 10.6 / 8.7 ps. The load is the 3 fF StrongARM clock-input
stand-in, one deser_1to4 ck pin and the wire load. The duty cycle stays at
50.1 % (ss) and 50.4 % (tt), and no bit error follows from it.

## Cause
The last stage (nfin=8) was sized at tt; the pmos pull-up at 105 C and 0.665 V
is the slow edge.

## Fix (checked, not yet in the cell)
A scratch run of clk_buf alone with the same load at ss, last two stages at
nfin=6 and nfin=11 (from 5 and 8), gives 12.0 ps rising and 9.5 ps falling. It
was not put in the cell because the corner runs of deser_char (which take all
clock phases through clk_buf and set the crossing's margins) were made with the
present sizes; the change moves every clock by the same amount to first order
and should be rerun through deser_char at all three corners when made.
