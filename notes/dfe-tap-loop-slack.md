# The DFE tap: the loop's slack is short of 10 ps

**What was run.** The tap as the cell holds it (code device 3 lvt fins a unit) in the bench
`dfe`'s loop run on 9834fa2 (`signoff sim signoff/unmurk.toml dfe --corner tt`;
`UNMURK_CORNER=ss|ff python3 benches/dfe.py` by hand), both halves deciding 1 1 0 0 ... 25 mV
from their trip points; its loop timing judged again on those loop runs with ef7e77c's probe
(up to the next slicer's clock edge), by hand.

**What failed.** At tt the smallest slack is 0.57 ps (code 31, data_o's tap fed by data_e's
decision: settled 79.4 ps after data_e's clock edge); code 16 reads 9.0 to 16.1 ps, code 1 7.1 to
26.2 ps. At ss data_o's or data_e's tap at code 16 had not settled within a tenth of a step
(0.59 % of its swing) by the next slicer's clock edge: no slack figure, a negative one. At ff
the probe's .op did not converge at a sample of code 16 ("Dynamic gmin stepping failed"), so ff
has no loop figure at all. The
specification's floor is 10 ps at every corner.

**Cause (in part).** A tenth of a step is 1 / (10 code) of the tap's swing: at code 31 its
current must come within 0.32 % of its end value, and the pair's gates (each of the tap's
4-fin inverters into 31 fins of the pair) approach their rails slowly at the end; the previous
decision itself comes some 35 ps (tt) after its clock edge at 25 mV of overdrive.

**Not done.** A faster gate drive (larger inverters, or a pair whose gates the q drives through
less load), a previous decision that comes sooner, or a slicer whose own integration waits less
for it; none was tried.
