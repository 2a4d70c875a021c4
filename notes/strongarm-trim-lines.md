# The strongarm's trim lines from the logic: the heavy bits' step back

**What was done.** The strongarm held a trim decoder of 82 devices (a NAND of each
magnitude bit and side, then two inverters sized with the bit's capacitors), static in
every bench and evaluated at every Newton iteration of every slicer transient. The
decoding moved into the logic (rtl/trim_lines.sv), and the capacitor lines became ports
that the logic drives. A logic output is a standard cell: the benches stand for it by
2 kohm from the rail of the line's level (scripts/unmurk/trimlines.py, R_LINE: about an
ASAP7 BUFx2's pull-up at ss, 2.09 kohm by an .op of its 6-fin output devices 10 mV from
the rail; 1.34 kohm at tt, 0.96 at ff).

**What failed.** With all 18 capacitor lines on the logic's 2 kohm (the cell 47 devices),
the trim was no longer monotonic: `slicer_char --trim-only` by hand (the inputs at the
CTLE's own output common mode behind its output network, 0.5 mV resolution):

| corner | step 7 to 8 | step 15 to 16 | range | steps back |
|---|---|---|---|---|
| tt | 2.50 mV | -3.17 mV | +-139.8 mV | 2 (+-16) |
| ss | 2.67 mV | -0.67 mV | +-117.1 mV | 2 |
| ff | 2.33 mV | -10.83 mV | +-178.9 mV | 2 |

With the decoder in the cell the same runs read no step back at any corner, range
+-145.1 / +-120.3 / +-189.6 mV.

**Cause.** A MOS trim capacitor works through its line: while the integrating node falls
in the evaluation, the capacitor's charge must flow through the line's driver. Bits 3 and
4 carry 4 and 8 fins a half; on 2 kohm their lines follow the integrating node for part
of the 80 ps evaluation, so those bits weigh less than 8 and 16 times bit 0, the most at
ff, where the evaluation is shortest. The decoder had given those bits inverters of 4 and
8 fins; bits 0 to 2 (1 and 2 fins) were not short on 2 kohm (their carries 4.8 to 7.3 mV
at ff, as the neighbouring steps).

**Tried** (codes 0, 7, 8, 15, 16, 31 in one staircase run each, by hand on a copy of the
cell; step 7 to 8 and 15 to 16):
- a 500 ohm driver at tt: 3.47 and 2.89 mV, range +-145.8 mV;
- a capacitor from every line to vss, sized by the fins of the trim capacitor on it: at tt
  5 fF on every line 3.22 / 1.74 mV, 20 fF 3.47 / 3.14 mV; 1.25, 2.5 and 5 fF a fin at ff
  4.51 / 4.56, 4.81 / 4.86 and 4.81 / 5.27 mV; 2.5 fF a fin at ss 2.92 / 2.95 mV. They make
  the lines as stiff as the decoder's inverters did, but with 2 kohm they slow a code change
  to about 20 ps of RC (bit 4's 10 fF at 1.25 fF a fin), which the benches that change a
  code between two decisions a clock cycle apart (the mismatch bench's bank: 45 ps from the
  change to the next clock edge) would read as a trim not yet settled. Not kept.

**Fix.** Bits 3 and 4 kept the decoder's output stages in the cell first: from the logic's
select of each side, two inverters of 4 (bit 3) or 8 (bit 4) fins make the select and its
complement, which drive the capacitors as before; bits 0 to 2 hung on the logic's lines (14
lines a slicer, 63 devices). Its trim, by the same runs: no step back at any corner, 4.68 /
3.88 / 6.13 mV average, range +-145.1 / +-120.3 / +-190.1 mV. But with it the slice had 107
ports, past what ngspice reads right (notes: the slice's ports), so bits 1 and 2 took their
local drivers too (1 and 2 fins, the decoder's sizes): 10 lines a slicer, 79 devices (129 with
the decoder), bit 0 alone on the logic's lines. `slicer_char --trim-only` at tt / ss / ff on the
kept cell: no step back, step 4.68 / 3.88 / 6.12 mV average (3.00..6.00, 2.83..4.83, 4.67..7.90
mV), range +-145.1 / +-120.3 / +-189.6 mV, hysteresis at codes 0 / +31 0.00 / 0.00 mV at tt
and ff, 0.00 / -0.53 mV at ss, at 0.53 mV resolution (one resolution step at ss +31, where the
decoder's cell read 0.00). With the decoder the same runs read 4.68 / 3.88 / 6.12 mV, 3.50..5.50
/ 2.83..4.83 / 4.67..7.90 mV and +-145.1 / +-120.3 / +-189.6 mV: only tt's smallest step moved
(code 0 to 1, bit 0 on the logic's line, 3.00 against 3.50 mV). The block runs' trim knots every
8 codes (scripts/unmurk/modelparams.py) fit these tables within 0.33 / 0.46 / 0.30 mV at tt /
ss / ff (tables at 0.5 mV resolution), so they stay as they were; with the 14-line cell a curve
through them missed code 20 by +0.599 mV at ss in the block runs.
