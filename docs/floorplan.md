# Floorplan sketch of the receive slice

**This is an estimate before layout.** No block of the slice has been drawn. The outlines below
are estimated from each block's devices, the placement is a plan, and the route lengths are
measured on that plan between assumed pin positions. The resulting capacitances are the
between-block wire parameters (cw_*) of the slice's decks, which `make wires` runs at these
estimates and at twice them. When the blocks are laid out, extracted wiring replaces all of it.

## How the outlines are estimated

- **Transistors.** ASAP7 has a gate pitch of 54 nm and a fin pitch of 27 nm. A device of F fins
  (L = 20 nm) is counted as 2 gate pitches (its gate and its share of the diffusion break and
  contacts) by F + 2 fin pitches (two for the gap to the next device row), times 1.5 for
  the wiring inside the block: A = 1.5 x 2 x 54 nm x (F + 2) x 27 nm. Checked against the flow
  platform's standard cells: the rule gives 0.044 um2 for an inverter of two 3-fin devices,
  and the platform's INVx1_ASAP7_75t_R is 0.162 x 0.270 um = 0.044 um2 (cell height 0.270 um,
  ten fin pitches: asap7sc7p5t_28_R_1x_220121a.lef). Blocks of logic-like cells (strongarm,
  clk_buf, clk_div, deserialisers) are given a height of whole 0.270 um rows.
- **Capacitors** (ideal in the netlists): 2 fF/um2, a metal finger capacitor over the device
  layers, assumed.
- **Resistors** (ideal in the netlists; the kit has no resistor device): 50 kohm/um2, a strip of
  1 kohm/square, 0.1 um wide at a 0.2 um pitch, assumed.

| block | devices | fins | devices' area (um2) | R (kohm) | C (fF) | area (um2) | outline W x H (um) |
|---|---|---|---|---|---|---|---|
| rx_term | 0 | 0 | 0 | 35.1 | 2000 | 1001 | 32 x 32 |
| cal_sw | 14 | 388 | 1.82 | 0 | 0 | 1.8 | 2.4 x 0.81 |
| bias_gen | 1 | 4 | 0.03 | 20 | 1000 | 500 | 22.5 x 22.5 |
| ctle_stage (each of X1, X2) | 27 | 1008 | 4.65 | 3210 | 312.5 | 225 | 15 x 15 |
| strongarm (each of 4) | 79 | 282 | 1.92 | 0 | 0 | 1.9 | 2.4 x 0.81 |
| thr_dac (each of 3) | 50 | 174 | 1.20 | 24916 | 400 | 700 | 26.5 x 26.5 |
| clk_buf (each of 5) | 8 | 36 | 0.23 | 0 | 0 | 0.23 | 0.6 x 0.54 |
| clk_div | 60 | 92 | 0.93 | 0 | 0 | 0.93 | 1.8 x 0.54 |
| deser_1to4 (each of 2) | 268 | 306 | 3.68 | 0 | 0 | 3.7 | 4.6 x 0.81 |
| deser_1to4d (each of 2) | 220 | 246 | 3.00 | 0 | 0 | 3.0 | 4.6 x 0.81 (drawn as wide as deser_1to4) |
| dfe_tap (each of 4, the DFE lane) | 64 | 268 | 1.73 | 0 | 0 | 1.7 | 2.2 x 0.81 (not yet in the slice) |

The passives set the size of the slice: rx_term's 2 pF, bias_gen's 1 pF and the thr_dacs'
ladders are almost all of its area; the slicers, clock buffers, divider and deserialisers fit
in a core of about 4.8 x 7.3 um (planned with the slicer at 129 devices, when it held its trim
decoder; at 79 devices each slicer is 0.9 um narrower and the core is kept at that outline, so the
route lengths below stand).

## Placement

Coordinates in um, origin at the lower left corner of rx_term; the pads enter at its left
edge. Not to scale.

```
 y
 53.1               +----------------------+
                    |  bias_gen            |
 30.6               +---------+------------+          +------------------+ 41.1
 32 +----------+         vbn  |     vbn    |          |                  |
    |          |    +---------+ +-----------+  core   |  tha             |
    | rx_term  |    | CTLE X1 | | CTLE X2   | +----+  |                  |
    |          |[cs]|         |=|           |=|    |  |                  |
    |          |    +---------+ +-----------+ +----+  +------------------+ 14.6
    |          | 14.6      +----------------------+ P +------------------+ 14.4
    |          |           |  thz                 |   |  thb             |
  0 +----------+           +----------------------+   +------------------+ -12
    0         32 33  37   52 53  46.4      68   72.9 73                 99.5
```

Outline: 99.5 x 65.1 um (x 0..99.5, y -12..53.1: the bounding box of the blocks below), 6477 um2,
an estimate before layout.

- rx_term x 0..32, y 0..32; cal_sw [cs] x 33..35.4 at the height of the CTLE's inputs.
- CTLE X1 x 37..52 and X2 x 53..68, both y 14.6..29.6; the first stage's outputs face the
  second stage's inputs (mid_p/n), the second's outputs sit in its lower right quarter.
- bias_gen x 37..59.5, y 30.6..53.1, above both stages, its output over their tails.
- The three thr_dacs meet at one corner P = (72.9, 14.5): thz below the core (x 46.4..72.9,
  y -12..14.4, under CTLE X2), tha to its right (x 73..99.5, y 14.6..41.1), thb below tha
  (x 73..99.5, y -12..14.4). Each has its outputs (ref_p/n) and its common-mode sense taps
  (the 500 kohm sense resistors' ends on ctle_out) at that corner.
- The core, x 68.1..72.9, between CTLE X2 and the DACs, from the bottom:
  - y 14.6..17.84: the four strongarms in rows of 0.81 um (x 69.6..72.9), data e, data o,
    error b, error a, their inputs on the ctle_out trunk along the column's left side;
  - y 17.9..18.44: the five clk_bufs (e, o, b, a, d) and clk_div in one row (x 68.1..72.9);
  - y 18.6..21.84: the four deserialisers in rows (x 68.3..72.9), each above its slicer's
    row order (e, o, b, a), ck2 and ck_word up their right side.

## Routes

A route is measured pin to pin on the plan: the gap between the blocks, the span along the
blocks it serves, and a reach into each block of a quarter of its side (the devices that a
port drives sit in the half of the block next to that port). Horizontal runs are on M4,
vertical runs on M5 (the platform's first pair of inter-block layers: M1 to M3 are the cells'
own, asap7_tech_1x_201209.lef gives M4 horizontal and M5 vertical at a 48 nm pitch).

Capacitance per micron, from the flow platform's `setRC.tcl` (OpenROAD's `set_layer_rc`, its
correlation result): M4 `-capacitance 1.89434E-01`, M5 `-capacitance 1.71593E-01`. The unit
is the Liberty capacitance unit per micron (OpenROAD's Gate Resizer documentation, "Set Wire
RC": Liberty capacitance_unit / distance_unit), and the platform's Liberty gives
`capacitive_load_unit (1,ff)`: so 0.189434 fF/um on M4 and 0.171593 fF/um on M5, that is
1.89434e-10 F/m and 1.71593e-10 F/m. These are per-length averages fitted to extracted routed
designs (ground and coupling together); vias and a neighbour's switching are not counted apart.

| net(s) | from -> to | M4 (um) | M5 (um) | route |
|---|---|---|---|---|
| vcm_in | rx_term's divider tap -> cal_sw | 3.5 | 0 | tap at rx_term's right edge (2), gap (1), into cal_sw (0.5) |
| ctle_in_p/n | cal_sw -> X1's input pair | 6 | 0 | into cal_sw (0.6), gap (1.6), into X1 (3.75) |
| vbn | bias_gen -> the tails of X1 and X2 | 16 | 8.5 | along both stages' tails (16); down into X1 and X2 (2 x 3.75) and from bias_gen (1) |
| mid_p/n | X1's outputs -> X2's inputs | 8.5 | 0 | into X1 (3.75), gap (1), into X2 (3.75) |
| ctle_out_p/n | X2 -> the four slicers and the three thr_dacs' sense taps | 7.05 | 5.04 | into X2 (3.75), gap (1.6), to P (1.7); along the slicer column (3.24), to X2's pin (0.3), the three sense spurs (1.5) |
| ref0, refa, refb _p/n | each thr_dac at P -> its slicers | 2.65 | 2.05 | the longest, refb: up from P to the third row (2.05), across half a slicer (1.65) and into the DAC (1) |
| cke cko cka ckb | each clk_buf -> its slicer and deserialiser | 2.0 | 3.8 | the longest, cke: down to the first slicer row (2.9), up to the first deserialiser row (0.9), reaches (0.8 + 1.15) |
| ckd | clk_buf d -> clk_div | 1.0 | 0 | beside it in the same row |
| ck2 | clk_div -> the four deserialisers | 2.2 | 3.7 | up the deserialiser column (3.24 + 0.5), across to it (1) and into each (1.15) |
| ck_word (ck4) | clk_div -> the four deserialisers | 2.2 | 3.7 | as ck2, within the slice; the route on to the logic is the logic's |
| se so sa sb _p/n | each slicer -> its deserialiser | 2.0 | 4.4 | the longest: up past the clock row from the fourth slicer row to the fourth deserialiser row (4.4), reaches (0.8 + 1.15) |
| so, se _p/n on to the DFE's taps | data_o's q -> the taps of data_e, err_b and err_a; data_e's q -> data_o's tap | 1.8 | 2.43 | the longest, data_o's: down one slicer row to data_e's tap and up two to err_a's (2.43), reaches into its slicer (0.6) and into each of three taps (3 x 0.4); each tap beside its slicer in the slicer's row (the DFE lane, later) |

## Estimates per parameter

C = M4 length x 0.189434 fF/um + M5 length x 0.171593 fF/um, rounded to 0.01 fF; a parameter
that groups nets takes its longest. These are the values of `make wires` case (b) (twice them
in case (c)); scripts/wire_report.py holds the same figures, and its tests compare the two.
Today every one of them is cwire, 0.15 fF, but cw_dfe_fb, whose default is its estimate (the
DFE loop's own wire, in the bench `dfe` alone until the DFE lane).

| parameter | nets | M4 (um) | M5 (um) | estimate (fF) |
|---|---|---|---|---|
| cw_vcm_in | vcm_in | 3.5 | 0 | 0.66 |
| cw_ctle_in | ctle_in_p/n | 6 | 0 | 1.14 |
| cw_vbn | vbn | 16 | 8.5 | 4.49 |
| cw_ctle_mid | mid_p/n (ctle.sp) | 8.5 | 0 | 1.61 |
| cw_ctle_out | ctle_out_p/n | 7.05 | 5.04 | 2.20 |
| cw_ref | ref0, refa, refb _p/n | 2.65 | 2.05 | 0.85 |
| cw_ck_slicer | cke cko cka ckb | 2.0 | 3.8 | 1.03 |
| cw_ck_div | ckd | 1.0 | 0 | 0.19 |
| cw_ck2 | ck2 | 2.2 | 3.7 | 1.05 |
| cw_ck_word | ck_word (ck4 in the deserialiser benches) | 2.2 | 3.7 | 1.05 |
| cw_slicer_q | se so sa sb _p/n | 2.0 | 4.4 | 1.13 |
| cw_dfe_fb | so, se _p/n on to the DFE's taps, beside cw_slicer_q | 1.8 | 2.43 | 0.76 |

## Where the parameters apply

circuits/rx_slice.sp and circuits/ctle.sp carry them on the nets above; the benches that build
the same nets in decks of their own carry the same parameter on them (the CTLE's and the front
end's decks in scripts/unmurk/ctle.py and ctleout.py, the slicer banks of benches/threshold.py,
benches/mismatch.py, scripts/unmurk/slicerbank.py and thrsettle.py, the front end of
benches/cal_path.py and benches/slicer_drive.py, the deserialiser benches benches/deser.py and
benches/deser_char.py, the clock of benches/slicer_char.py). A bench's own nets (its sources, the
pads, the reference current, trim and code lines, the stand-ins for the next stage's input) keep
cwire. Each parameter is cwire unless the corner header sets it (`signoff sim ... --at
cw_ctle_out=2.2e-15`): scripts/unmurk/ngspice.py adds `.param NAME={cwire}` after the header for
every name that the header does not set. rx_slice.sp has no wire load on ck_word today, so
cw_ck_word reaches only the deserialiser benches' ck4.
