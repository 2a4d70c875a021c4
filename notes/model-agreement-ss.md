# The model's eye is wider than the transistors' at the middle boost codes

**What was seen.** In the sign-off run of d1b10d1 the lane ran the transistor
deck on the codes that the logic adapted on the model (16 dB channel: boost
10 / 9 / 14, peak width 0, at tt / ss / ff) and the model at the same codes,
trims and 274 bits, noise off.  Eye widths at the +-25 mV mask:

| corner | model (UI) | transistors (UI) | difference |
|---|---|---|---|
| tt | 0.850 | 0.729 | 16.6 % |
| ss | 0.835 | 0.685 | 21.9 % (limit 20 %) |
| ff | 0.876 | 0.814 | 7.6 % |

At boost 15 the model's sweep gave 0.845 UI at tt and the first lane's
transistors (an earlier run, at boost 15) 0.837 UI; at the middle codes the
two part.  The monitor agrees: at the mission mask err_a saw 5 violations in
136 decisions at tt and ss in transistors, none in the model.

**Cause: not found yet.**  The model takes the CTLE's small-signal response
from an ac run as the lane loads it (four slicers in reset) and its large
signal from the DC transfer at code 0, 0, applied at every code.  What it
leaves out and the transistors have: the slicers' kickback into the CTLE
output at every clock edge (four slicers, two phases), the slicers' input load
changing between reset and evaluation, and any compression that depends on
the boost code (the degeneration network's switches carry the signal).
Which of these narrows the transistor eye at boost 9 to 10 and not at 15 is
the next step: a transient of the CTLE alone at the adapted code with and
without the slicers' clocks, against the model's waveform.  One attempt is
recorded (this run); the row stands on the pending list.
