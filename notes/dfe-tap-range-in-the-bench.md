# The DFE tap: the bench read less range than the design runs

**What was run.** The tap with its code device 2 lvt fins a unit, in the bench `dfe` by hand at
ss and ff (`UNMURK_CORNER=ss python3 benches/dfe.py` on da0935d; stopped after its pilot).

**What failed.** The pilot read h(31) = 59.2 mV at ss (the specification's floor is 60 mV) and
79.3 mV at ff, where the design runs of the same cell had read 70.4 and about 97 mV; codes 8 and
16 read 16.2 and 32.3 mV at ss against 20.2 and 38.3. The trip points after a 1 and after a 0
were not mirrors at codes 24 and 31 (ss, data_e: +48.2 / -46.9 and +57.6 / -60.9 mV).

**Cause (not established).** What the design runs left out and the bench holds: the other half
is a strongarm that decides every cycle (its decision toggling, on inputs of +-0.25 V), the two
slicers share one thr_dac (ref0 of the slice), its tap's gates come from that slicer's q through
its real output stage, and the transient's step is 2 ps (1 ps in the design runs). Which of
these takes the 18 % was not separated: no run isolated them.

**Fix.** The code device below the clocked one 3 lvt fins a unit (the cell's header gives the
bench's figures with it).
