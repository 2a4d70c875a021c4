# The DFE tap: a trip-point shift at code 0 from the pair's on side

**What was tried.** A first dfe_tap: for each code bit k, a pair of 2^k lvt fins (gates on
the other half's q_p / q_n, drains on di_p / di_n) whose common source went through a
clocked device and then the bit's code device (both 2^k fins) to vss; the code device at the
bottom, so that an unset bit left the pair hanging with no path to vss.

**What failed.** At code 0 (no tail current) the previous decision still moved the trip
point: half the difference of the trip points with the previous decision 1 and 0 read
-45.9 mV (tt, the previous decision held on static levels through 1 kohm, the inputs behind
the network that stands for the CTLE's output at its common mode, thr_dac at code 0,
bisection to 0.2 mV; a design run by hand, not kept), of the wrong sign; code 1 read -33.4 mV.

**Cause.** The pair's device that is on (its gate at vdd) joins its integrating node to the
pair's source nets and, through the clocked device while ck is high, to the nets above the
code devices: 31 fins of diffusion and wire on the side of the previous decision. The extra
capacitance slows that side's fall while the input pair integrates, which reads as an input
of the opposite sign to the tap's, and it is there whether or not the tail conducts.

**Fix.** Each side's path starts with the bit's code switch (the code device moved to the top,
one a side, between the integrating node and the pair): an unset bit leaves both sides with
the same off device on their integrating nodes, whatever the previous decision. Code 0 then
read 0.1 mV (the bisection's resolution 0.2 mV) with the same bench.
