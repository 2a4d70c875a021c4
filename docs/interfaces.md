# Unmurk: interfaces between the blocks

The levels, timing and code conventions that every block of the slice keeps, so
that each can be designed and benched alone and still joins the lane. Block
names and port orders are those of the block table (blocks and ports).

## Supplies and corners
- `vdd` 0.700 V typical, 0.665 V at ss (105 C), 0.735 V at ff (-10 C); `vss` 0.
- Every designed R and C is scaled by `{rscale}` / `{cscale}`; every internal
  net of every block carries `Cw_<net> <net> vss {cwire}`.
- Devices: `nmos_rvt|lvt|slvt`, `pmos_rvt|lvt|slvt`, `l=20n` (the kit's one
  gate length; a longer channel is a stack), size by `nfin=`; instance names
  start with `N`.

## Codes and static controls
All code bits are CMOS levels (0 or vdd), static during a run, bit 0 the LSB.
- CTLE boost `b0..b3` (16 codes, 0 = least boost), peak width `pw0..pw2`
  (8 codes, 0 = narrowest peak, the same code drives both stages).
- Slicer trim `t0..t5`: `t0..t4` magnitude, `t5` sign. Trim code +m moves the
  input-referred trip point by about +m x (trim step), code -m by -m x step.
- Threshold DAC `th0..th5` magnitude, `sg` sign: the error slicer's
  input-referred trip point is +code x step for `sg` = 0 and -code x step for
  `sg` = 1.
- `rst_n`: active-low reset of the clock dividers, from the bench.

## Analog signal path
- Pads: `pad_p`/`pad_n` are the receiver ends of the channel; the bench
  transmitter is AC-coupled (bench capacitors), so `rx_term` sets the input
  common mode (`vcm`), chosen to suit the CTLE input pair.
- CTLE output `out_p`/`out_n`: common mode 0.45..0.60 V over corners, linear
  for the equalised eye (about 0.3 Vppd); it drives the four slicers' `in_p`,
  `in_n` gates and nothing else.
- Eye width is measured on the CTLE output, differential, at a +-25 mV mask.

## Slicers
- `strongarm`: evaluates while `ck` is high, resets while it is low; `q_p`/`q_n`
  are full-swing CMOS outputs of its set-reset latch, valid a clock-to-q after
  the rising edge of `ck` and held until a clock-to-q after the next rising edge.
- Decision: `q_p` = 1 when (in_p - in_n) exceeds the trip point, which is
  G x (ref_p - ref_n) plus trim and offset.
- Data slicers take a zero threshold: their `ref_p`, `ref_n` are the outputs of
  a `thr_dac` held at code zero, so that all four slicers see the same
  reference common mode.

## Clocks
- Bench clocks: `ck_i`, `ck_ib`, `ck_q`, `ck_qb` (6.25 GHz quadrature) and the
  interpolated error-slicer phases `ck_ea`, `ck_eb`, each rail-to-rail with
  15 ps 20-80 % edges through 50 ohm of source resistance.
- Each phase goes through its own `clk_buf` (non-inverting) to its slicer.
- Rising `ck_i` samples the even bits (`data_e`), rising `ck_ib` the odd bits
  (`data_o`). The error slicers sample the even bits, `ck_ea` early and `ck_eb`
  late of `ck_i` by the interpolator's phase.
- `clk_div` makes /2 and /4 of the buffered `ck_i` after `rst_n` rises; `ck4`
  is the word clock `ck_word` at 1.5625 GHz.

## Deserialised word
- `d0..d7` change once per `ck_word` period and are stable around its rising
  edge; `d0` is the earliest bit of the word in time, even bits on
  `d0 d2 d4 d6`, odd bits on `d1 d3 d5 d7`.
- The error-slicer decisions are deserialised the same way into `ea0..ea3` and
  `eb0..eb3`, each of the same even bit as `d0 d2 d4 d6`.
