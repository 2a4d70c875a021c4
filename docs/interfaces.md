# Unmurk: interfaces between the blocks

The levels, timing and code conventions that every block of the slice keeps, so
that each can be designed and benched alone and still joins the lane. Block
names and port orders are those of the block table (blocks and ports).

## Supplies and corners
- `vdd` 0.700 V typical, 0.665 V at ss (105 C), 0.735 V at ff (-10 C); `vss` 0.
- Every designed R and C is scaled by `{rscale}` / `{cscale}`; every internal
  net of every block carries `Cw_<net> <net> vss {cwire}`. A net between blocks
  (in rx_slice and ctle, and in the benches that build the same nets) carries
  `Cw_<net> <net> vss {cw_<kind>}` instead, one parameter for each kind of net
  (cw_vcm_in, cw_ctle_in, cw_vbn, cw_ctle_mid, cw_ctle_out, cw_ref, cw_ck_slicer,
  cw_ck_div, cw_ck2, cw_ck_word, cw_slicer_q). Each is cwire unless the corner
  header sets it (`signoff sim ... --at cw_ctle_out=2.2e-15`); the slice's
  floorplan sketch (docs: the slice's floorplan sketch) estimates them at 0.19 to 4.49 fF.
- Devices: `nmos_rvt|lvt|slvt`, `pmos_rvt|lvt|slvt`, `l=20n` (the kit's one
  gate length; a longer channel is a stack), size by `nfin=`; instance names
  start with `N`.

## Codes and static controls
All code bits are CMOS levels (0 or vdd), static during a run, bit 0 the LSB.
- CTLE boost `b0..b3` (16 codes, 0 = least boost), peak width `pw0..pw2`
  (8 codes, 0 = narrowest peak, the same code drives both stages).
- Slicer trim: a six-bit code in the logic, `t0..t4` magnitude and `t5` sign
  (trim code +m moves the input-referred trip point by about +m x (trim step),
  code -m by -m x step), decoded in the logic (rtl/trim_lines.sv) into the
  strongarm's 10 trim lines, which are logic outputs ("Trim lines" below); the
  cell holds no decoder.
- Trim lines (one set a slicer; in rx_slice prefixed `de_`, `do_`, `ea_`, `eb_`),
  in the strongarm's port order: `tn0b tp0b tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4`.
  `tn0b` (`tp0b`) drives the source and drain of bit 0's MOS trim capacitor on
  side n (p), on while the line is low: low when bit 0 is set toward that side.
  `tnK` = 1 (`tpK` = 1), K = 1..4, when bit K is set toward side n (p); the cell's
  own drivers make each select's complement for the bit's capacitors (a line on
  the logic's driver alone left bits 3 and 4 short of their weight, a step back of
  up to 10.8 mV at ff).  A code >= 0 sets its bits toward side n (the trip point
  moves up), a code < 0 toward side p; -0 is +0.  At code 0: `tn0b tp0b` high,
  every `tnK tpK` low.  Each line's driver is a logic output, a standard cell: the
  benches drive it through 2 kohm from its rail, about an ASAP7 BUFx2's pull-up
  at ss (scripts/unmurk/trimlines.py, R_LINE).  The lines are static in mission;
  they change only while the trim search runs, between decisions.
- Threshold DAC `th0..th5` magnitude, `sg` sign: the error slicer's
  input-referred trip point is +code x step for `sg` = 0 and -code x step for
  `sg` = 1.
- `rst_n`: active-low reset of the clock dividers, from the bench.
- `cal`: the calibration state, from the logic's `cal_o` (1 while `offset_cal`
  runs): `cal_sw` cuts the pads off the CTLE's inputs and ties those to rx_term's
  `vcm`, so that the CTLE and all four slicers see zero difference at the mission
  common mode; 0 in mission.

## Analog signal path
- Pads: `pad_p`/`pad_n` are the receiver ends of the channel; the bench
  transmitter is AC-coupled (bench capacitors), so `rx_term` sets the input
  common mode (`vcm`), chosen to suit the CTLE input pair. The CTLE's inputs
  sit behind `cal_sw` (series transmission gates, on in mission).
- CTLE output `out_p`/`out_n`: common mode 0.45..0.60 V over corners, linear
  for the equalised eye; it drives the four slicers' `in_p`, `in_n` gates and
  nothing else. Its swing on the 16 dB channel at the adapted codes, over the
  lane's 274 compared bits: 516 / 494 / 447 mVppd at tt / ss / ff (+257 / -259,
  +247 / -247, +223 / -224 mV), the inner eye at its centre at least 188 / 181
  / 176 mV from zero (schematic: the lanes of CI 0e46b8c, read by
  `python3 scripts/eye_levels.py` on their run folders).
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
- Each `thr_dac` senses the common mode of the slicers' inputs (`sen_p`,
  `sen_n` on the CTLE's outputs) and sets its reference common mode from it, so
  that G stays within 2 % over the codes 8..63 at each corner: 1.025..1.029 /
  1.068..1.074 / 0.974..0.990 at tt / ss / ff, the slicer's inputs behind the
  network that stands for the CTLE's output (benches/threshold.py), and the
  threshold's step is G times the DAC's.  G depends on what drives the
  inputs (the input pair's kickback): behind 50 ohm the ends read 2 to 3 %
  lower, and in the slice a second slicer evaluating at the same instant on
  the same nodes (an error slicer's clock on a data slicer's, at the mask's
  centre) moves them 3 to 6 % further out (benches/slicer_drive.py).

## The DFE tap (`dfe_tap`; the DFE mode, not yet in the slice)
- Ports, in order: `di_n di_p fb_p fb_n ck c0 c1 c2 c3 c4 vdd vss`.
- `di_n`, `di_p`: a strongarm's integrating nodes, the strongarm's ports of those names
  (every strongarm instance carries them, before `vdd vss`; where no tap hangs, two local
  nets that go nowhere).
- `fb_p`, `fb_n`: the other half's decision, that strongarm's `q_p`, `q_n` (full-swing
  CMOS), into the tap's own two inverters; the net from one slicer's q to the taps it
  feeds carries `Cw_<net> <net> vss {cw_dfe_fb}` beside the slice's `{cw_slicer_q}`
  (the floorplan sketch's estimate, 0.76 fF, is its default).  A previous decision 1
  raises this slicer's trip point: the tap subtracts h x sign(previous decision).
- `ck`: this slicer's clock (the tap's tail conducts while it is high).
- `c0..c4`: the tap code, magnitude only, bit 0 the LSB, 0..31; code 0: no tail
  current, the tap is off.  Static CMOS logic outputs, one set of five lines shared by
  the four slicers' taps; each line into the tap's own two inverters (the benches drive
  each line through trimlines.R_LINE from its rail, as the trim lines).
- In the slice (the DFE lane, later): data_e's tap from data_o's decision, data_o's from
  data_e's, err_a's and err_b's from data_o's (they decide the even bits, as data_e).
- The bench `dfe` measures the tap's equivalent input h(code) (half the trip-point
  difference with the previous decision 1 and 0) at every code on both data slicers, and
  the loop's slack; the model takes h from the same block run
  (scripts/unmurk/dfetap.py, block_record: `dfe_tap_v`, `dfe_settle_s`, `dfe_slack_s`).

## Clocks
- Bench clocks: `ck_i` and its complement `ck_ib` (6.25 GHz, 180 degrees
  apart: ck_ib is ck_i delayed by one UI, 80 ps) and the interpolated
  error-slicer phases `ck_ea`, `ck_eb`, each rail-to-rail with 15 ps 20-80 %
  edges through 50 ohm of source resistance. The slice has no quadrature
  clock.
- Each phase goes through its own `clk_buf` (non-inverting) to its slicer.
- Rising `ck_i` samples the even bits (`data_e`), rising `ck_ib` the odd bits
  (`data_o`). The error slicers sample the even bits, `ck_ea` early and `ck_eb`
  late of `ck_i` by the interpolator's phase.
- `clk_div` makes /2 and /4 of the buffered `ck_i` after `rst_n` rises; `ck4`
  is the word clock `ck_word` at 1.5625 GHz.

## Deserialised word
- `d0..d7` change once per `ck_word` period, after its falling edge (the
  deserialisers' output flip-flops take the falling `ck4`), and are stable
  around its rising edge; `d0` is the earliest bit of the word in time, even
  bits on `d0 d2 d4 d6`, odd bits on `d1 d3 d5 d7`.
- The error-slicer decisions are deserialised the same way into `ea0..ea3` and
  `eb0..eb3`, each of the same even bit as `d0 d2 d4 d6`, at every interpolator
  code -63..+63. The slice takes the sign of each error slicer's code, `psa` =
  `ph_a_o[6]` and `psb` = `ph_b_o[6]` (1 = early of `ck_i`): an error
  deserialiser whose clock is early takes its bits half a period later, so that
  every deserialiser's bits reach the common `ck2` with room (`deser_1to4`'s
  header). After a change of code the words are valid again two `ck_word`
  periods later (one core cycle), inside CAL_CFG's settling wait (16 core cycles at reset).
  The data slicers' clocks are never early: their deserialisers are `deser_1to4d`,
  the same cell without the select, with a matched delay in its mux's place
  (`deser_1to4d`'s header); the data word's timing is the error words'.

## The logic: `unmurk_ctrl` (rtl/)
Two clocks: `clk_word_i`, the slice's 1.5625 GHz word clock `ck_word`
(0.64 ns), and `clk_i`, the 781.25 MHz core clock (1.28 ns). The slice does
not make `clk_i` (its only clock output is `ck_word`; `clk_div` makes `ck2`
and `ck4` = `ck_word` and nothing slower): it is `ck_word` divided by two
outside the slice, each of its rising edges on a rising edge of `ck_word`
(every other one) within the 30 ps that the logic's constraints allow between
the two clocks. Active-low asynchronous reset `rst_ni`. Everything but
`deser_1to2`'s input register runs on `clk_i`.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_word_i | in | 1 | word clock, 1.5625 GHz |
| clk_i | in | 1 | core clock, 781.25 MHz |
| rst_ni | in | 1 | active-low asynchronous reset |
| d_i | in | 8 | `d0..d7` of the slice at `clk_word_i`, bit 0 earliest, even bits on 0, 2, 4, 6 |
| ea_i, eb_i | in | 4 each | `ea0..ea3`, `eb0..eb3`: the error slicers' decisions of the data bits `d_i[0]`, `d_i[2]`, `d_i[4]`, `d_i[6]` |
| psel_i, penable_i, pwrite_i | in | 1 each | APB-style port on `clk_i` (setup phase: psel; access phase: psel and penable) |
| paddr_i | in | 8 | byte address, word-aligned |
| pwdata_i | in | 32 | write data |
| prdata_o | out | 32 | read data of paddr_i, valid in the access phase (the read multiplexer of the address, not a register) |
| pready_o | out | 1 | 1 in every access phase (no wait states) |
| pslverr_o | out | 1 | 1 in the access phase of a write to a read-only or unknown address, or a read of an unknown one; such a write changes nothing |
| boost_o | out | 4 | CTLE boost `b0..b3` |
| pw_o | out | 3 | CTLE peak width `pw0..pw2` |
| tap_o | out | 5 | the one-tap DFE's magnitude code, 0..31 (0: no tap), summed into all four slicers: DFE_CFG's forced code in mode 2, the tap search's code in mode 1, 0 in modes 0 and 3, and 0 in calibration (state 1) in every mode; a choice of held registers (gates), like boost_o |
| trim_de_o, trim_do_o, trim_ea_o, trim_eb_o | out | 6 each | slicer trim code `{t5, t4..t0}`: t5 the sign (0: trip point up, +), t4..t0 the magnitude; value -31..+31 (the codes that the trim lines carry) |
| tl_de_o, tl_do_o, tl_ea_o, tl_eb_o | out | 10 each | the slicers' trim lines, bit 0 `tn0b` ... bit 9 `tp4` ("Trim lines" above), decoded from the trim codes by `trim_lines`: gates from the held trim registers, not registers themselves |
| thr_a_o, thr_b_o | out | 6 each | threshold magnitude `th0..th5` of err_a, err_b |
| thr_a_sg_o, thr_b_sg_o | out | 1 each | threshold sign `sga`, `sgb` (0: +, 1: -); value -63..+63 |
| ph_a_o, ph_b_o | out | 7 each | the bench interpolator's phase of `ck_ea`, `ck_eb` relative to the data clock `ck_i`, two's complement, in steps of UI/64 (1.25 ps); negative is early |
| cal_o | out | 1 | 1 while the slicers' inputs must be at zero difference (offset calibration) |
| state_o | out | 3 | sequencer state: 0 reset, 1 calibration, 2 adaptation, 3 lock (mission mode, waiting for PRBS7 lock, then the lock check), 4 mission (locked), 5 failed |
| status_o | out | 4 | status code: 0 idle, 1 calibrating, 2 adapting, 3 waiting for lock, 4 locked, 5 adapting: the DFE tap scan (DFE_CFG mode 1); 8 calibration time-out, 9 a trim ran out of range, 10 adaptation time-out, 11 lock time-out, 12 no eye at the floor (the mask below LOCK_CFG's floor), 13 PRBS7 errors at the lock check, 14 PRBS7 errors in mission beyond LOSS_CFG's limit within a window of its length, wherever the window falls (see "When the logic declares lock" below), 15 adaptation time-out in DFE_CFG mode 1 (the search with the tap; status 10 is the time-out in the other modes) |
| lock_o | out | 1 | the declared lock: 1 in state 4 (status 4) only, so 0 in every failed state; the PRBS7 checker's own lock is STATUS[16] |
| done_o | out | 1 | the sequence has ended: locked (status 4) or failed (status 8 to 15) |

The EOM's mask is rectangular: a half-height of V threshold codes and a
half-width of H phase codes about the data clock. err_a always takes +V
(`thr_a = V`, `sga = 0`) and err_b -V; one count window has err_a early
(`ph_a = -H`) and err_b late (`ph_b = +H`), the next has them swapped, and a
mask violation count is the sum over both windows, so that each corner of the
rectangle is checked. A violation is an error decision that differs from the
data decision of the same bit. err_a at +V checks the ones (a one below +V
is a violation) and err_b at -V the zeros, so the four counts also split into
the two sides of the data clock: the early side (err_a of the first window
plus err_b of the second) and the late side (the other two). The adaptation
scores every code by the width of its eye at V, each side's opening found
apart (a side passes at H when its count is at or below the MASK_CFG
threshold), and keeps the widest; it starts from MASK_CFG V and halves V when
a whole scan finds no code open by UI/8. EOM_COUNT shows the sum of the four
counts (summed as each window ends: between the two windows of a
measurement it shows the first window's two). In mission mode the mask stays at its last size (the adapted code's V
and the widest centred H that both its sides passed, less one phase code)
with err_a early and err_b late, as a monitor.

**The one-tap DFE (DFE_CFG).** A tap of magnitude code 0..31 (`tap_o`) is
summed into each StrongARM: each slicer's decision takes its input less the
tap times the sign of the previous data decision, the error slicers'
included, so that the monitor's counts are those of the equalised eye.
DFE_CFG[1:0] is the mode: 0 (reset) and 3 off, `tap_o` 0 and the logic as
without the tap; 1 adapt, the tap searched with the CTLE's codes; 2 forced,
`tap_o` = DFE_CFG[12:8] and no tap search (the CTLE scan runs at that tap).
`tap_o` is 0 in calibration in every mode (state 1 and the cycle after it,
while `cal_o` is 1): with a tap on, each slicer's trip point would move by the
tap with the decision before, and the trim search would settle anywhere
within that band. The tap driven reads back in CODES[28:24].

- The search (adapt_search's header gives it in full): a scan of the 128
  CTLE codes at a start tap of 16 (mid-range), then a scan of the 32 taps at
  the best code, then the CTLE's again at the best tap, and so on until a
  scan after the first finds no wider eye than the best it started from;
  then the same from the start taps 31 and 8, each beginning with a CTLE
  scan at its tap; at most twelve scans at one V. Each scan scores as the
  CTLE-only scan does (the eye's width at V, each side apart) and starts from
  the best so far, so it moves only to a wider eye. Status 5 while a tap scan
  runs, 2 otherwise. When the three starts end with no setting open by UI/8,
  V is halved and the search starts again at the first start tap (and the
  lock floor then refuses the halved V: status 12, as in the CTLE-only
  mode).
- The early side with a tap on (modes 1 and 2): an error slicer earlier than
  the tap's settling (about -(loop slack)/UI x 64 phase codes, -15 to -20
  expected) decides before the previous decision's tap has settled and sees
  the tap of the decision before. The adaptation takes no verdict of the
  early side beyond phase -14 (adapt_search's EARLY_MAX): the early side's
  opening counts at most 15 phases, and the final H, at most 13, keeps the
  mission monitor's early slicer within the settled phases too. The late side
  is measured to MASK_CFG's largest H as in the CTLE-only mode.
- Lock: as in the CTLE-only mode (the floors of LOCK_CFG, the lock check,
  the loss of lock); TIMEOUT_ADAPT bounds the whole search (status 15 in mode
  1). The search's measurements are bounded as the CTLE-only scan's (4096
  at most, then the best so far).
- Start-up: DFE_CFG resets to 0, so the sequence that auto_start begins
  after reset is the CTLE-only one. For the DFE a host writes DFE_CFG and
  then CTRL.start (calibration and adaptation again); a write while
  calibration still runs serves as well, since the adaptation takes the mode
  at its start (the logic bench writes it right after reset). A later write
  moves `tap_o` at once (mode 2's code, or 0 in modes 0 and 3) but not the
  adapted codes, which wait for the next start.
- Training time, logic bench (synthetic sets, the model, seed 1, commit
  b2a0a4b; `python3 benches/logic.py`): the 24 dB channel with the tap
  searched trained in 89,407 core cycles (1,430,512 bits, 641 measurements,
  five scans: CTLE, tap and CTLE from the first start, a CTLE scan at each
  further start) and locked with tap 14, where the CTLE-only mode halves V
  and fails at the floor; with a forced tap of 3 on the 8 dB channel, 74,003
  cycles (1,184,048 bits, CTLE scan only). The CTLE-only trainings of the
  same bench take 38,147 to 57,803 cycles (610,352 to 924,848 bits, 8 to
  16 dB): the DFE search cost 1.5 to 2.3 times them there. The bound is the
  CTLE-only scan's: 4096 measurements (about 430,000 cycles at the reset
  values), well inside TIMEOUT_ADAPT. On the model with a corner's
  parameters (the DFE model bench) it was not run here.

**When the logic declares lock.** Status 4 (state 4, `lock_o` = 1) means that
three things held, each with its own failure (state 5, `done_o` = 1, `lock_o`
= 0, the codes held until a start):

1. The mask is at least the floor: in state 3 and in state 4, the mask driven
   (the adapted one, or FORCE_MASK's under force_mask) has V at least
   LOCK_CFG's V floor and H at least its H floor; otherwise status 12, no eye
   at the floor, STATUS[14] = 1. An adaptation that halved V, or whose eye
   narrowed the centred mask below the H floor, ends here instead of locking.
2. The lock check: once the PRBS7 checker locks in state 3, no PRBS7 bit
   error may be counted (and the checker must stay locked) for
   2^LOCK_CFG[20:16] core cycles; otherwise status 13, STATUS[15] = 1, and
   PRBS_ERR holds the errors counted. The check's end enters state 4.
   TIMEOUT_LOCK bounds the wait for the checker's lock only.
3. In state 4, more than LOSS_CFG[7:0] PRBS7 bit errors within any
   2^LOSS_CFG[12:8] consecutive core cycles (a window, T cycles) end the
   sequence with status 14, STATUS[15] = 1; `lock_o` falls with the state.
   The errors are counted apart from PRBS_ERR (saturating at 255, not
   cleared by clear_errors) in buckets of T/2 cycles, one after the other
   from the entry into state 4: the count compared with the limit holds the
   errors of the present bucket and of the two before it (none before the
   entry: the lock check saw none), so it spans at least T cycles and at most
   1.5 T, ending with the present cycle. The exact guarantee: any window of T
   cycles in state 4 with more than the limit ends the sequence (a cycle
   after the window's last error, the compare being registered), wherever
   it falls; and the sequence is never ended unless some 1.5 T consecutive
   cycles hold more than the limit (n = 0: T = 1, buckets of 1 cycle, spans
   of 2 to 3 cycles). A loss of the checker's own
   lock (four wrong words in a row) within the limit returns to state 3
   (status 3, `lock_o` = 0), where lock is declared again only after a new
   lock check.

The reset values and what they are in millivolts, picoseconds and bits:

- V floor 14 codes, and the adaptation's start (MASK_CFG V) 14 codes with it.
  A threshold code is the thr_dac's step times the slicer's threshold gain;
  the threshold bench (the slicer behind the CTLE's output network, schematic)
  prints the mask that n codes draw, min(trip(+n), -trip(-n)) (err_a at +n,
  err_b at -n), and the fewest codes for 25 mV: 14 codes are 25.896 / 25.773
  / 26.215 mV at tt / ss / ff, and mask_codes_25mv is 14 at all three
  (`signoff sim signoff/unmurk.toml threshold --corner C --out DIR` on commit
  c47bc6d, one run a corner; 1.8516 / 1.8446 / 1.8837 mV a code on average
  over the 126 steps, so 13 codes are about 24.1 / 24.0 / 24.5 mV, below the
  mask). 14 codes are the fewest that make the monitor's mask at least the
  specification's +-25 mV at every corner; with the floor equal to the start,
  any halving of V (to 7 codes, about 13 mV) is refused. In the lock floors'
  sweep (below) V was halved only at 28 dB at ss, where the sweep's eye at
  +-25 mV is 0 UI at every code and yet the lock check passed (0 errors in
  262,144 bits, every seed): the V floor, not the check, refuses those. With
  the 3 to 6 % more of a second slicer deciding on the same nodes in the slice
  the mask is taller still; on the synthetic sets' 2.3 mV step, 14 codes are
  32 mV.
- H floor 1 phase code. A phase code is UI/64 = 1.25 ps; the centred mask
  spans 2H codes. The monitor's H (min(pL, pR) - 2 of the adapted code,
  counted with noise at V) reads narrower than the noise-free eye at
  +-25 mV, and more so as the eye closes and at ss. The lock floors' sweep
  ("The lock floors' sweep: the monitor's mask against the eye", generated by
  `make lock-sweep`: the model around the
  real logic with V starting at 14, channels of 16 to 28 dB, the 16 dB
  channel's trace lengthened, at tt and ss, seeds 1 to 5, LOCK_CFG's floors
  written to 0 so that every adapted mask went on to the lock check) gives
  the relation: the eye at +-25 mV less the mask 2H/64 is 0.11 to 0.21 UI at
  tt and 0.12 to 0.30 UI at ss over the runs at V 14 (0.12 to 0.30 UI over
  those with an eye of 0.25 to 0.5 UI), and the same
  eye reads H over a range of up to 5 codes from seed to seed (ss, 26 dB:
  eye 0.3906 UI, H 3 to 7). An eye of 0.35 UI at the widest offset reads
  H = floor((0.35 - 0.297) x 32) = 1, and the lowest H of an eye of at least
  0.35 UI in the runs is 3 (ss, 26 dB, seed 3). So the floor is 1: no eye of
  0.35 UI or more, in these runs or at the relation's widest offset, is
  refused; H 0 (a mask of no width, a monitor that sees nothing) is. No run
  failed the lock check (status 13 never came, down to eyes of 0 UI at
  +-25 mV), so none that fails it is accepted by the floor. Left to the lock
  check and the V floor: eyes below 0.35 UI that lock with no error, 28 dB
  at tt (0.3273 UI, H 4 to 6) and 27 dB at ss (0.2876 UI, H 1 to 3), ten
  runs; a floor high enough to refuse them (7 for the one, 4 for the other)
  also refuses the 0.3906 UI eye of 26 dB at ss (H 3 to 7). The benches' locks on 8 to 16 dB
  end at H 17 to 26 (the logic bench, synthetic sets) and 22 to 28 (the model
  bench at tt, ss and ff, V 14, on this floor's commit). The floor was 12 (0.375 UI read directly as the mask's
  width), which refused eyes of 0.39 to 0.54 UI from about 25.6 dB at tt and
  24 dB at ss (notes: the lock floors against the specification's mask and the
  eye). A higher floor is a
  write of LOCK_CFG.
- Lock check 2^14 core cycles: 16,384 cycles, 262,144 bits, 21.0 us, added
  to every training (TRAIN_CYCLES counts to the check's end). A lane with a
  bit error rate p passes it with probability exp(-262,144 p): 3e-5 at
  4e-5 (the rate that the logic had locked on at 28.6 dB at ss: 4 errors in
  100,336 bits), 7 % at 1e-5, and a lane at 1e-12 fails it with
  probability 2.6e-7.
- Loss of lock: more than 15 bit errors within any 2^16 consecutive core
  cycles (65,536 cycles, 1,048,576 bits, 83.9 us), a rate above 1.5e-5 held
  over a window, wherever the window starts: 15 errors just before a
  boundary of windows counted one after the other and 15 just after it no
  longer keep the lock (the logic bench's errstraddle case). At 4e-5 every
  window holds 42 errors on average (16 or more with probability 1 - 2e-6);
  at 1e-6 the count's longest span (1.5 windows, 1,572,864 bits) holds 1.57
  on average (16 or more with probability 1.5e-11; 4e-14 for one window);
  single upsets and short bursts (the 8 flips of the logic bench's errors
  case) stay within it, and PRBS_ERR counts them for a host.
  LOSS_CFG[7:0] = 255 turns the loss off (the count saturates at 255).

Registers (32-bit, byte addresses; RO read-only, RW read-write, reset values in brackets):

| Addr | Name | Access | Fields |
|---|---|---|---|
| 0x00 | CTRL | RW | [0] start: writing 1 restarts the sequence (reads 0); [1] auto_start [1]: start after reset; [2] force_ctle; [3] force_trim; [4] force_mask: drive the outputs from the FORCE registers instead of the logic's own codes; [5] skip_cal; [6] skip_adapt; [7] clear_errors: writing 1 clears the PRBS7 error counter (reads 0). Start the sequence (reset with auto_start, or start) only once the pads' common mode has settled: time constant rx_term's 7.1 kohm times the two AC-coupling capacitors in parallel (142 us with 10 nF a side) |
| 0x04 | STATUS | RO | [2:0] state, [7:4] status code, [8] lock (the declared lock, `lock_o`), [9] done, [13:10] trim out of range, one bit a slicer (de, do, ea, eb; each set as that slicer's search ends, all cleared at a start), [14] no eye at the floor (status 12), [15] PRBS7 errors ended the sequence (status 13 or 14), [16] the PRBS7 checker's own lock |
| 0x08 | CODES | RO | the driven codes: [3:0] boost, [6:4] peak width, [13:8] mask H, [21:16] mask V, [28:24] the DFE tap (`tap_o`) |
| 0x0C | TRIMS | RO | driven trims: [5:0] de, [13:8] do, [21:16] ea, [29:24] eb |
| 0x10 | FORCE_CTLE | RW | [3:0] boost [0], [6:4] peak width [0] |
| 0x14 | FORCE_TRIM | RW | as TRIMS [0] |
| 0x18 | FORCE_MASK | RW | [5:0] V [0], [13:8] H [0] |
| 0x1C | EOM_BITS | RW | [15:0] data bits a violation count spans in each of its two windows (even bits, those the error slicers see) [256] |
| 0x20 | MASK_CFG | RW | [5:0] V at the start of adaptation [14] (CODES shows the V driven), [13:8] the largest H the adaptation tries [63], [23:16] the count at or below which one side of the mask passes [2] |
| 0x24 | CAL_CFG | RW | [15:0] decisions counted at each of the trim search's six bisection steps [64], [31:16] settling cycles after a code change [16]; the default (17 core cycles, 21.8 ns) does not cover a change of the error slicers' thresholds, which settle with the thr_dac's time constant (15.6 / 20.8 / 11.2 ns at tt / ss / ff), longer than this wait: THR_CFG adds it (see "What each wait covers" below) |
| 0x28 | TIMEOUT_CAL | RW | [23:0] core cycles [65536] |
| 0x2C | TIMEOUT_ADAPT | RW | [23:0] core cycles [4194304] |
| 0x30 | TIMEOUT_LOCK | RW | [23:0] core cycles [4096] |
| 0x34 | PRBS_ERR | RO | saturating PRBS7 error count of states 3 and 4 while the checker is locked (the lock check's errors and mission mode's) |
| 0x38 | EOM_COUNT | RO | last mask violation count: in adaptation the measurement's four counts, summed as each window ends (the first window's two between its windows); in mission the monitor's last count (err_a + err_b of window 0) |
| 0x3C | TRAIN_CYCLES | RO | [23:0] core cycles from the start of calibration to the declared lock (the lock check's end) or a failure, saturating at 2^24 - 1 |
| 0x40 | ID | RO | 0x554D0001 |
| 0x44 | THR_CFG | RW | [15:0] core cycles added to CAL_CFG's settling after a change of the error slicers' thresholds [128] (see below) |
| 0x48 | CAL_CFG2 | RW | [15:0] decisions counted at each of the two codes of the trim search's last bracket, whose counts pick the code nearer the trip point, 1 to 65535 [1024] |
| 0x4C | LOCK_CFG | RW | [5:0] V floor, threshold codes [14]; [13:8] H floor, phase codes [1]; [20:16] n: the lock check spans 2^n core cycles (n >= 24: 2^24) [14] (see "When the logic declares lock") |
| 0x50 | LOSS_CFG | RW | [7:0] bit errors allowed within any mission window; one more ends the sequence with status 14 (255: never) [15]; [12:8] n: a window spans 2^n core cycles (n >= 24: 2^24) [16] (the exact rule: "When the logic declares lock", 3) |
| 0x54 | DFE_CFG | RW | [1:0] mode [0]: 0 off, 1 adapt (the tap searched with the CTLE's codes), 2 forced (the tap at [12:8], no tap search), 3 off; [12:8] the forced tap code, 0..31 [0]. The tap driven reads back in CODES[28:24] |

Known addresses are the word-aligned ones from 0x00 to 0x54; any other is unknown.

The trim search (`offset_cal`, while `cal_o` is 1) searches the four slicers one after the
other (data_e, data_o, err_a, err_b) with one engine, the others' trims held: for each it
bisects the codes in six steps of CAL_CFG's count each, then counts CAL_CFG2's number of
decisions at each of its last bracket's two codes and keeps the code whose share of ones
is nearer a half; a slicer mostly ones at +31 or mostly zeros at -31 (by the last count)
is left there and flagged (its STATUS[13:10] bit as its search ends; status 9 once all four
are searched).  The
counts tell the nearer code only through the noise on the slicers' inputs (the CTLE's and
the slicers' own); without noise the pick is the upper code, up to one trim step above the
trip point.  One slicer's search takes C = 6 x (settle + ceil(CAL_CFG count / 8) + 5) +
2 x (settle + ceil(CAL_CFG2 count / 8) + 5) core cycles; a run takes 4 x C + 3, plus
THR_CFG's before the first step: 2019 at the reset values (C = 472), 1419 more than four
searches side by side (1.82 us, 22,704 bits of link time), which TIMEOUT_CAL (65536 at
reset) must cover.  The decisions are counted by eom_count, which the eye-opening monitor
does not use in calibration.

**What each wait covers.** Every count of mask violations (adapt_search) and
every trim step's count (offset_cal) starts only after a wait, so that the
decisions it counts were all made with the codes under test:

- CAL_CFG [31:16], the settling cycles (16 at reset, 16 + 1 = 17 core
  cycles, 21.8 ns): after a change of a CTLE code (boost, peak width), a trim
  code or the mask's window and phases.  It does not cover a change of the
  error slicers' thresholds (the mask's V), which settle with the thr_dac's
  time constant, longer than this wait: THR_CFG below adds that.  It covers the logic's own latency
  (a code reaches the outputs in the cycle its register changes: gates
  from the held registers), the slice's response to a CTLE or trim code, and the
  decisions' way back through the transistor deserialisers and
  `deser_1to2` (the lane model's word latency).
- THR_CFG [15:0] (128 at reset): after a change of the mask's half-height V
  (the first count after adaptation starts, from calibration's zero
  thresholds, and the first after each halving of V), adapt_search waits
  CAL_CFG's cycles plus these, for the threshold DACs' own settling: their
  outputs sit on 100 fF behind about 150 kohm (circuits/thr_dac.sp), a time
  constant of tens of ns.  The reset value covers the thr_dac's settling to
  a quarter of a code after the slower of the two steps measured at ss,
  with margin.  The thr_dac with its strongarm as in the slice
  (scripts/unmurk/thrsettle.py, schematic; the block runs of the lock
  floors' sweep on commit f8b5456, `python3 scripts/lock_sweep.py -j 3 --dir
  build/lock-sweep`, each corner's model_params_summary.json) settles to a
  quarter of a code 83.9 ns after a step from code 0 to +14, the
  adaptation's start, and 98.2 ns after one from +14 to -14 at ss (time
  constant 20.8 ns), 62.9 and 73.6 ns at tt (15.6 ns), so that 128 cycles
  (163.8 ns) are 1.67 times the slower step at ss (2.23 at tt; with the
  start at 11 they were 78.9 / 93.1 ns at ss, 1.76 times); a full-scale step from 0 to 63 codes would take 115 ns at ss's time
  constant (first order, not measured), and the reset value is 1.42 times
  that.  The block runs of every model and lane run measure the same two
  steps at their corner (the summary's thr_settle; the model bench prints
  thr_settle_quarter_ns and thr_cfg_reset_margin, the reset value's 164 ns
  over the slower step).  A count without this wait ran at 65 to 75 % of
  the mask's height (notes: the threshold DAC's settling before the
  eye-opening monitor counts).  offset_cal waits CAL_CFG's cycles plus
  these before its first step too, since a start from mission mode drops the
  error slicers' thresholds from +-V to zero.  Not covered: a change of V by
  software (MASK_CFG or FORCE_MASK) while a count runs.

## Model parameters (`model_params.txt`, written into the run folder)
The block runs at the corner write one text file that the models read
(`+params=PATH`); nothing of it is committed. Tokens are separated by
white space; records come in this order, each a key and then its values; an
array is its count and then its values. All values are SI (V, s). A missing
file, a key out of order, a count that differs from the one stated, or a value
that is not a finite number stops the model with a message naming the file and
the key.

| Key | Values | Meaning |
|---|---|---|
| unmurk_model_params | 1 | format version |
| provenance | one token | what wrote it, e.g. `benches/model.py:tt` |
| ui_s | 1 | 80e-12 |
| dt_s | 1 | waveform step of the channel and CTLE models, 2.5e-12 (UI/32) |
| tx_swing_v | 1 | the transmitter's open-circuit differential swing, peak to peak (each side 0.8 Vpp, so 1.6) |
| tx_edge_s | 1 | its linear 0-100 % edge (25e-12: 15 ps 20-80 %) |
| ch8_delay_s, ch8_taps | 1; N and N values | the 8 dB channel: bulk delay taken out, and the impulse response h[k] on dt: pad voltage (differential) = sum over k of h[k] x[n-k], x the transmitter's open-circuit differential voltage |
| ch12_delay_s, ch12_taps | as above | 12 dB channel |
| ch16_delay_s, ch16_taps | as above | 16 dB channel |
| chN_delay_s, chN_taps | as above; optional | one further channel of N dB (1..99, not 8, 12 or 16), the model's channel slot 3 (`+channel=N`). The block runs never write it; the longer sweeps outside sign-off (scripts/lock_sweep.py) add it to a copy of the block runs' file (modelparams.with_channel), the three records above kept as they are |
| ctle_delay_s | 1 | bulk delay taken out of every code's response |
| ctle_taps | 1 | L, taps a code |
| ctle_h | 128 records: boost, peak width, then L values | CTLE output (differential) = sum over k of g[k] u[n-k], u the differential pad voltage; boost-major order (b = 0..15, each with pw = 0..7) |
| ctle_comp_in_v | M and M values | compression (DC transfer at code 0, 0): the linear output that the DC gain predicts ... |
| ctle_comp_out_v | M and M values | ... and the measured differential output (the model reads it but does not apply it: the stages' tables below hold the DC transfer) |
| ctle_nl_points | 1 | K, points of each large-signal table (odd, 5 or more) |
| ctle_s1_net | 9 values | the first stage's network (pads to mid): RLA, RLB (ohm), CC, Co, Cb, CpA, CpB (F), gxA, gxB (S): pair A's load, pair B's load, the coupling capacitor between pair B's drains and the output, the capacitance on the output and on pair B's drains, on each pair's source nodes (differential), and each pair's degeneration conductance added above a few MHz |
| ctle_s1_ca_f, ctle_s1_cb_f | 16 values each | pair A's and pair B's switched degeneration capacitance (differential) at boost 0..15, F |
| ctle_s1_gpw_s | 8 values | pair B's degeneration conductance added at peak width 0..7, S |
| ctle_s1_span_v | 4 values | the half-span (V) of the four tables that follow, in their order |
| ctle_s1_fa_a, ctle_s1_ga_a | K values each | pair A: its current (A, half the difference of its two devices' currents) against its differential gate-source voltage, and its degeneration's current against its source nodes' difference, each on K uniform points over +-its span, 0 at the middle point; the current table does not fall, the degeneration's rises |
| ctle_s1_fb_a, ctle_s1_gb_a | K values each | the same for pair B |
| ctle_s2_net ... ctle_s2_gb_a | as ctle_s1_* | the second stage (mid to output) |
| ctle_noise_v | 128 values | rms differential output noise of each code over the CTLE's whole bandwidth (`.noise`), same order as ctle_h |
| sl_trim_trip_v | 63 values | input-referred trip point at trim -31..+31, threshold code 0, at the CTLE's output common mode, the slicer alone with its inputs behind the network that stands for the CTLE's output (scripts/unmurk/ctleout.py) |
| sl_thr_trip_v | 127 values | input-referred trip point of an error slicer at threshold -63..+63, trim 0, likewise; in the slice a second slicer deciding at the same instant moves the ends 3 to 6 % further out (benches/slicer_drive.py) |
| sl_sens_v | 1 | the smallest input difference that the slicer resolves within a clock phase |
| sl_clk_q_s | 1 | clock-to-q of the slicer's latch output |
| thr_step_v | 1 | thr_dac's differential output step a code |
| thr_tau_s | 1 | the thr_dac's settling time constant, s (first order: a code change moves the trip offset as v_new + (v_old - v_new) exp(-t / thr_tau_s)), the larger of the two steps 0 -> +11 -> -11 of the block runs' settling transient (the thr_dac with its strongarm); >= 0, 0 applies a code at once |
| sl_offset_v | 4 values | extra input-referred offsets of data_e, data_o, err_a, err_b (0 in the corner runs; test cases set them) |
| clk_rj_s | 1 | rms random jitter of every sampling clock (a stated assumption) |
| noise_seed | 1 | seed of the model's noise and jitter |
| dfe_tap_v | 32 values; optional, with dfe_settle_s | the one-tap DFE's equivalent input at tap codes 0..31, V: half the difference of a data slicer's input-referred trip point with the previous decision 1 and with it 0 (the bench `dfe`'s block record, scripts/unmurk/dfetap.py); each slicer's trip point gets + dfe_tap_v[code] (2 prev - 1). The block runs write it only when asked (modelparams.write(dfe=...)); a file without it runs the CTLE-only mode, and a nonzero tap code then stops the model |
| dfe_settle_s | 1; only after dfe_tap_v | from the previous decision's clock edge to the tap settled within a tenth of a step, s (>= 0); a decision earlier than the previous bit's data instant plus this sees the tap that the other half's latch still holds (bit k - 3) |
| end | 0 | end of the file |

The large-signal records are the CTLE's circuit model, one a stage, each of two
source-degenerated pairs: pair P's current is f_P(x - v), its degeneration
takes g_P(v) + (gx_P [+ gpw(pw) for pair B]) v + (Cp_P + C_P(b)) dv/dt, and
the two currents drive the output network (RLA and Co on the output, RLB and
Cb on pair B's drains, CC between them).  The tables come from the stage's
DC sweep (the first stage inside the CTLE, the second as a stand-alone copy
at its input common mode, both loaded as in the lane), the capacitances and
conductances from a fit of the stage's small-signal gain to the ac sweep of
every code (the gain to the node between the stages and to the output); RLA,
RLB, CC and the switched capacitors are the netlist's values at the corner.
The model adds the circuit model's large-signal error (its output less its
own small-signal twin's) to the taps' output (ctle_model).
