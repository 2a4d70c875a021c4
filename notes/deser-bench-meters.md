# deser_char: 0 V current meters stopped the long run

## What failed
The first full run of deser_char (tt, four deserialisers, 16 ns) stopped at
13.1 ns with `Timestep too small ... trouble with node "vm_d#branch"`: the 0 V
source used to measure the d pin's input charge, between the bench driver and
the deser's d pin, was the node ngspice named.

## Fix
The three 0 V meters (ck_in of clk_buf, ck and d of deser_1to4) are only in the
short calibration deck that deser_char runs first at each corner (about 1.3 ns,
ck2 and ck4 held low); the long run has none. Input capacitance is taken there as
the charge into the pin over one rising edge (+-40 ps around the 50 % point)
divided by vdd.
