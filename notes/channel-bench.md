# The bench channels and the `channel` bench

What is here, what each figure is and which run made it, and what a lane deck
needs to know about the channel.

## Parts (benches/channels/)

| File | Subcircuit, ports | What it is |
|---|---|---|
| channel_8db.sp | `channel_8db in_p in_n out_p out_n vss` | 175.080 mm of host trace + connector |
| channel_12db.sp | `channel_12db in_p in_n out_p out_n vss` | 262.830 mm of host trace + connector |
| channel_16db.sp | `channel_16db in_p in_n out_p out_n vss` | 350.530 mm of host trace + connector |
| channel_20db.sp | `channel_20db in_p in_n out_p out_n vss` | 438.337 mm of the same trace + connector (ladder of 60 cells) |
| channel_24db.sp | `channel_24db in_p in_n out_p out_n vss` | 526.139 mm of the same trace + connector (72 cells) |
| channel_28db.sp | `channel_28db in_p in_n out_p out_n vss` | 613.944 mm of the same trace + connector (84 cells) |
| pad_esd.sp | `pad_esd p n vss` (param `cpad`, 150 fF) | 150 fF to vss on each line, at the receiver |

Each channel is two identical, uncoupled single-ended 50 ohm lines (no mutual
L or C, so no crosstalk or mode conversion). The trace is an FR4-class
stripline (er 4.0, tan d 0.020, 127 um by 17.8 um copper, R_ac 1.00 ohm/cm at
1 GHz going as sqrt(f)). Each line is, in this order:

1. a lossless 50 ohm T line (`T ... z0=50 td=... rel=10`) that carries the
   trace's time of flight less the ladder's: 967 / 1548 / 2129 ps for the
   8 / 12 / 16 dB channel;
2. a compressed RLGC ladder of 48 cells (192 ps) that carries all of the trace's loss.
   Each cell holds the R(f) and G(f) of 1/48 of the trace: a series R_dc,
   5 parallel R-L pairs (skin effect, R(f) within -4.2/+1.4 % of the sqrt(f)
   law from 50 MHz to 40 GHz), L_ext in two halves, C_inf split 1/4, 1/2, 1/4,
   and 4 series R-C branches (dielectric loss, G(f) within -3.0/+2.2 % of the
   f law from 300 MHz to 40 GHz). The branches are the same per metre as
   before, so the R(f) and G(f) totals, the internal inductance and the rise
   of C toward DC are those of the whole trace. Only the lossless L_ext and
   C_inf are scaled down together, so that the ladder's real C at 6.25 GHz is
   the trace's times 192 ps over its time of flight (16.6 / 11.0 / 8.3 %) and its
   |Zc(6.25 GHz)| is 50.0 ohm. Each LC half-cell's cutoff is 158 GHz with
   L and C at 6.25 GHz;
3. the connector: 8 LC sections of 55 ohm, 3.73 ps each (cutoff 85 GHz),
   10 mohm each, with 30 fF at both ends (unchanged).

The 20, 24 and 28 dB channels are the 16 dB channel's trace lengthened
(`python3 benches/channel.py --fit channel_20db channel_24db channel_28db`):
the same per-metre ladder, skin and dielectric branches, connector and pads.
Their ladders have 4 more cells for each 30 mm begun beyond 360 mm (benches/channel.py
cells_for), so that the ladder keeps 8.27 % of the time of flight as the 16 dB
channel's does: at 48 cells a 614 mm trace would leave the ladder 4.7 %, too
little for C_inf beside the dielectric branches (4.6 % of C at 6.25 GHz). The
channel bench measures all six (`signoff sim signoff/unmurk.toml channel --out
build/runs/channel` on this branch: 8.0000 / 11.9998 / 16.0000 / 20.0000 /
23.9999 / 27.9999 dB at 6.25 GHz, pulse error 0.0699 % at worst, on the 28 dB
channel; delay 2945.3 / 3533.9 / 4124.8 ps for 20 / 24 / 28 dB).

Each file's header gives the per-metre values, the compressed ladder's values,
and the comparison with the 1 mm-cell ladder that it replaced (see below).

R and C are not scaled by `rscale`/`cscale`: the board is not on the die. The
pad capacitance is fixed at 150 fF too, as the specification gives it. A deck
that wants the die's C spread on it can pass `cpad={150f*cscale}`.

The netlists are written by `python3 benches/channel.py --fit`. The fit moves
only the trace length (a secant on the ngspice loss at 6.25 GHz, stopping
within 0.0002 dB). The per-metre values, the branch corners, the cell count
and the cell delay (`LADDER`) are constants in that script. Change the script
and refit; don't hand-edit the netlists.

## What changed, and why: the lane's cost

Before, each line was the whole trace as a ladder of 1 mm cells: 350 cells for
the 16 dB channel, about 13k unknowns for the two lines. In a transient that
ladder cost about 8 ms of ngspice time per time point. A 30 ns lane at 1 ps
steps spent about 4 minutes in the channel, most of the lane's cost.

Now most of the time of flight is a lossless T line, and the loss sits in a
48-cell ladder (about 0.9k unknowns per line with the connector). The T line
is exact in ac, and in transient it reads its history at the delay, so it
costs almost nothing per time point. LTRA stalls, and TXL and CPL have no
valid ac (the tool facts), so the lossless T line with the loss in a ladder
is the split that keeps ac and transient the same circuit.

Cost, measured on this machine (8 cores shared with other runs, so the
absolute times move by about 1.5x with the load). The deck is a 10 ns
transient at 1 ps largest step: a 12.5 Gb/s PRBS7 of 800 mVppd with 25 ps
0-100 % edges behind 50 ohm per side, channel_16db, pad_esd, and 50 ohm
loads. It has 10392 time points in both cases, with no breakpoints added by
the T line at rel=10. The time is ngspice's "Transient analysis time", one
thread:

| channel_16db | all vectors saved | only v(op), v(on) saved | per time point |
|---|---|---|---|
| 1 mm cells (before) | 100.5 s, 111.8 s | 76.1 s, 110.6 s | 7.3 .. 10.8 ms |
| T line + 48 cells (now) | 4.11 s, 5.06 s | 3.36 s, 3.59 s | 0.32 .. 0.49 ms |

Run side by side, at the same load, the new one is 22x cheaper with all
vectors saved (111.8 s against 5.06 s) and 31x cheaper with only the outputs
saved (110.6 s against 3.59 s). A 30 ns lane at 1 ps steps now spends about
10 to 15 s in the channel instead of about 4 minutes.

The whole bench, `python3 benches/channel.py`, now runs two ngspice runs at a
time (it ran all three channels at once before). Measured with
`/usr/bin/time`, one after the other on the same load, both with two
ngspice runs at a time: 6.9 s of wall time and 10.2 s of CPU time (user and
system, Python included) now, against 130 s and 200 s for the previous
netlists. That is 19x less wall time and 20x less CPU time.

## What the compression does to the channel

The skin pairs and dielectric branches keep their per-metre values, so the
compressed ladder has the internal inductance and the rise of C of the whole
trace on 8 to 17 % of its L_ext and C_inf. Three things follow.

- Impedance. At 6.25 GHz the ladder's |Zc| is 50.0 ohm by construction. At
  20 GHz it is 51.0 / 51.5 / 51.8 ohm, at 1 GHz 51.6 / 52.5 / 53.5 ohm, and at
  100 MHz 63.7 / 68.7 / 72.5 ohm (8 / 12 / 16 dB). The trace's own |Zc| is
  50.2, 50.2 and 52.3 ohm at those frequencies. The ladder is electrically
  short where it deviates most, but it reflects more at low frequency: |S11|
  of channel_16db peaks at 0.138 near 0.3 GHz (the 1 mm ladder: 0.077, at
  0.1 GHz). This reflection does not depend on how many cells the ladder has
  or how long they are: the deviation goes as 1/s while the ladder's
  electrical length goes as s. Cutting the ladder into 2, 4 or 8 pieces along
  the T line did not lower it either (ABCD, on a 40-cell trial: 0.146,
  0.147, 0.122 against 0.140 in one piece). From 2 to 20 GHz, |S11| is
  0.053 (the 1 mm ladder: 0.013) and |S22|, the receiver's side, which is
  what a lane's reflections see, is 0.152 (0.168). The connector sets that,
  unchanged.
- Loss. The fit centres 6.25 GHz. Against the 1 mm ladder refitted to the
  same loss (ABCD in the fit, and ngspice ac of both netlists), the loss
  of channel_16db differs by -0.122 dB at 1 GHz (less loss: near 1 GHz the
  ladder's higher |Zc| takes less R/(2 Zc) loss), +0.008 dB at 12.5 GHz and
  +0.065 dB at 20 GHz. It is within 0.135 dB of the 1 mm ladder everywhere
  from 50 MHz to 20 GHz. For 8 dB: -0.036, -0.035 and -0.140 dB (largest
  0.140); for 12 dB: -0.074, -0.022 and -0.076 dB (largest 0.081). The
  ngspice ac sweeps of the old and new netlists, 50 MHz to 20 GHz, give the
  same differences as the ABCD to 0.0004 dB.
- Delay and dispersion. The 1 mm ladder had an LC discretisation delay that
  grew with frequency: its phase delay at 20 GHz was 2358.7 ps for the 16 dB
  trace, against 2326.4 ps now. The T line has none, so the pulse delay is
  19 ps shorter (2359.4 against 2378.6 ps, -0.8 %) and the pulse a little
  less smeared: its peak is 183.3 mV (was 183.1), 237.5 mV for 12 dB (was
  235.3) and 310.6 mV for 8 dB (was 305.2, +1.8 %: the 8 dB pulse is the
  sharpest, so it lost most to the old ladder's dispersion, and its new S21
  has 0.14 dB less loss at 20 GHz).

Against the distributed line of the same R, L, G, C per metre and the same
loss at 6.25 GHz, the new channel_16db's loss differs by -0.133 dB at
1 GHz, +0.198 dB at 12.5 GHz and +0.930 dB at 20 GHz (+ = more loss). The
1 mm ladder had 0.96 dB more loss at 20 GHz than the distributed line of the
same length (its header's figure), so the compressed ladder stays about as
far from the distributed line as the ladder it replaced.

## Figures

From `python3 benches/channel.py --plot`, run on this tree with SIGNOFF_DIR set
to a scratch folder. Everything is ngspice on the netlists above: the model is
the channel netlist itself, and there are no transistors.

| Figure | Value | Run |
|---|---|---|
| loss_8db_db | 8.0000 dB | ngspice ac, one point at 6.25 GHz, 50 ohm ports |
| loss_12db_db | 11.9998 dB | same |
| loss_16db_db | 16.0000 dB | same |
| pulse_error_pct | 0.0358 % (8 dB), 0.0201 % (12 dB), 0.0174 % (16 dB) | transient (largest step 0.5 ps) against the FFT of the ac sweep |
| dc_loss_8/12/16db_db | 0.1218 / 0.1788 / 0.2354 dB | the sweep's DC point, an operating point |
| delay_8/12/16db_ps | 1198.39 / 1777.60 / 2359.41 ps | transient pulse peak less the input bit's centre |
| pulse_peak_8/12/16db_mv | 310.57 / 237.46 / 183.26 mV | peak of the response to a 1 V differential bit, 50 ohm per side |

Before the change these were 8.0000 / 12.0000 / 16.0001 dB, a pulse error of
0.174 / 0.137 / 0.113 %, DC losses of 0.1217 / 0.1787 / 0.2354 dB and delays of
1205.9 / 1791.4 / 2378.6 ps.

The pulse peak is for a 1 V differential source EMF. Through matched ports the
through gain is 1/2, so a lossless channel would give 500 mV. Scale it by the
transmitter's swing, and note that pad_esd and the CTLE input load it further.

The pulse comparison works like this. One 80 ps bit with linear edges of
25 ps 0-100 % (15 ps 20-80 %) goes into both sides: as a PWL source in the
transient, and as its analytic spectrum on the FFT side. The FFT side is the
complex S21dd from an ac sweep, 50 MHz to 100 GHz in 50 MHz steps, plus the
DC point from an operating point. It multiplies S21dd/2 by the bit's spectrum,
zero-fills up to 500 GHz and takes the inverse FFT: a 20 ns period on a 1 ps
grid. The transient runs to 1.5 ns past the peak. The error is the largest
|difference| over that span, in % of the transient's peak. Checks made on
this tree:
- with a largest step of 0.25 ps the error is 0.015 % (8 dB) and 0.014 %
  (16 dB); with 1 ps it is 0.13 % (8 dB) and 0.036 % (16 dB). Most of what is
  left is ngspice's time-step error in the ladder, which is now 192 ps long
  instead of the whole trace;
- at the end of the 20 ns period the FFT pulse is 0.02 % of its peak (16 dB).
  The bench refuses a result above 0.1 %, since that would mean wrap-around;
- twice the sum of |S21/2 X| df above 50 GHz is below 1e-4 of the peak (8 dB;
  3e-7 for 16 dB), so stopping the sweep at 100 GHz costs nothing.

## For the lane deck

- Order: TX (50 ohm per side, AC-coupled) -> `channel_16db` -> `pad_esd` ->
  `rx_term`. The channel's `vss` goes to ground. Names and ports are as before.
- Delay of a bit through channel_16db: 2359.4 ps, peak less the bit's centre,
  50 ohm ports, no pad. pad_esd adds an estimated 4 ps (150 fF into 25 ohm). Time
  of flight: 2321 ps of trace (2129 ps of T line and 192 ps of ladder) plus
  30 ps of connector.
- DC loss of channel_16db: 0.235 dB (R = 2.747 ohm per line). With the AC
  coupling the DC path doesn't matter, but the low-frequency loss does.
- Cost: channel_16db costs 0.3 to 0.5 ms of ngspice time per transient time
  point (see the table above), 22 to 31 times less than before.
- Loss run in the lane deck: `channel.ac_lines("channel_16db")` returns the
  netlist lines of a copy between 50 ohm ports (nets `lc_*`) and the
  `.control` lines that echo `channel_loss_db = ...`. A copy in the same
  circuit is solved at every transient step. `ac_lines(...,
  own_circuit=channel.channel_path("channel_16db"))` builds the copy as a
  second circuit of the same ngspice run (`circbyline`), runs the ac point
  there, and goes back with `setcirc 2`, so the transient doesn't carry it.
  A test covers this on a small deck.
- S21 for the code search: `channel.sweep(name, fmax, df)` returns (f,
  S21dd) with its DC point. The transfer from the source EMF to the load is
  S21dd/2. `channel.fft_pulse(f, h, channel.pulse_spectrum(f), dt)` gives
  the pulse on a dt grid. Codes found on the old netlists were found on an
  S21 within 0.135 dB of the new one to 20 GHz, with 19 ps more delay; a
  search rerun on the new netlists settles it.

## Not done, or left out

- No coupling between the two lines, no crosstalk, and no common-mode figure.
- The skin and dielectric fits hold only in the bands given above. Below
  50 MHz the R(f) pairs run out and R falls to R_dc. Below 300 MHz G(f) falls
  faster than f.
- The compressed ladder reflects more below 2 GHz than the trace would (see
  above). It can't be made shorter than about 4.6 % of the time of flight:
  below that the dielectric branches alone hold more C at 6.25 GHz than the
  ladder may have, and `layout()` refuses it.
- The channel bench is not registered in signoff/unmurk.toml from this work.
  The entry that was tried is `name = "channel"`,
  `command = "python3 benches/channel.py"`, with `no_corners = "the channels
  are board models on which no corner of the die bears"`.
- plots/channel_loss.png is written by `python3 benches/channel.py --plot`:
  loss from 0 to 20 GHz, with 6.25 GHz marked.
