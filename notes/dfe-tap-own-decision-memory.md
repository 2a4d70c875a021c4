# The DFE tap: at high codes the slicer's decision alternated at a fixed input

**What was tried.** Taps whose bits each hang on the integrating nodes through a code switch
a side (2^k rvt fins), then the pair (gates on the other half's decision), then the tail to
vss: three clocked devices in series, or one clocked device and three devices on the code
line; every node between the switches left to the integrating node's reset (the strongarm's
2-fin PMOS) through the code switch.

**What failed.** With the previous decision held on static levels and the input held fixed
near the trip point, the slicer decided 1 0 1 0 ... from one cycle to the next at the high
codes: three clocked devices at ss, code 23, 70 mV held (inputs behind 50 ohm and the
references on ideal sources as well: the same pattern, so neither the CTLE's network nor the
thr_dac holds the memory); one clocked and three code devices at tt, codes 15 and 31. A
bisection on such a slicer closes on a third of its window, and the trip table read there
(the round 50, 75 and 100 mV of several runs) was that artefact. Design runs by hand, not
kept.

**Cause.** The decision of one cycle changed the start of the next: the nodes between the
code switch and the pair (xp, xn: 2^k fins of diffusion and 2^k wire loads a bit, 31 of each
at code 31) were reset through the code switch from the integrating node, an NMOS passing a
high level, slow near vdd less a threshold, and loading the integrating node's own reset.
How far they came back within the 80 ps reset depended on how the evaluation had ended, so
the next evaluation started from a state that remembered the previous decision.

**Fix.** A PMOS on each of those nodes, gate on ck, resets them to vdd while ck is low (1, 1, 1,
2, 4 fins for bits 0 to 4): the same runs at codes 15, 16 and 31 then gave ordinary bisection
records (no alternation), and every bit weighed its fins (tt: 1.09, 2.40, 5.19, 10.68, 21.30
mV for bits 0 to 4 alone, with three code devices below the clocked one). The bench `dfe` has no check of its own for such memory (its bisections would close on a
third of their windows without failing); the design runs above are what shows its absence.
