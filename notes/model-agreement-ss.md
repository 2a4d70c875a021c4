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
signal from the DC transfer at code 0, 0, applied at every code; its taps give
the CTLE's gain at 100 MHz, 2.5 % above its 1 MHz gain, and keep the channels'
tails to 0.5 % of their DC gain.  Kickback is ruled out: the tt deck of the
same run, by hand, with the four slicers' clocks held low (slicers in reset,
no kickback, the load of the ac run) gave 0.730 UI at the CTLE output against
0.729 UI with them (the same 274 bits, the same measurement).  What remains is
the CTLE's large signal at the middle boost codes (the DC transfer at code
0, 0 compresses 0.44 V of linear output to 0.22 V; at a middle boost code the
stages' internal swings differ) and the taps' low-frequency shelf.  Next: the
DC transfer at the adapted code in the model, and a transient of the CTLE
alone at that code against the model's waveform.  Two attempts are recorded
(this run, and the run without kickback); the row stands on the pending list.
