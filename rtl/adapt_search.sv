// adapt_search: the CTLE's boost and peak-width search from the eye-opening
// monitor's mask-violation counts.  A full scan of the 128 codes, each code
// scored by the width of its eye at the mask height V, measured on each side
// of the data clock apart, with a bound that drops a code as soon as it can
// no longer beat the best so far.  It takes the place of the neighbour
// search with a shrinking mask of "Eye opening monitor for optimized
// self-adaptation of low-power equalizers in multi-gigabit serial links",
// section 5.2 (the search the block table names), for the reasons below.
//
// Why not the neighbour search.  With the mask centred on the data clock,
// a code passes at H only when both sides of its eye reach H: its score is
// twice the narrower side.  The data clock sits on each code's cursor (the
// pulse's peak), not in the middle of its eye, so that score ranks codes by
// where their cursor falls as much as by how wide their eye is; and the
// search stops at the first code that passes once at H + 2.  On the model
// with the tt transistor parameters it ended 0.13 UI (8 dB) and 0.16 UI
// (16 dB) short of the sweep's best eye.  On the noise-free sweep of those
// parameters, the code with the widest opening counted one side at a time
// (left plus right, in phase codes) is within 0.02 UI of the sweep's best on
// all three channels at every mask height from 10 to 45 mV, while the code
// with the widest centred score is 0.13 to 0.15 UI off at 8 dB at every
// height: the two sides must be measured apart.  And the search must look at
// every code, or argue that the score has a single peak over the codes,
// which nothing promises (on the same sweep the cursor moves by about 0.2 UI
// within its eye from boost 2 to 3 at peak width 0, 8 dB): a full scan needs
// no such argument, and the bound below makes it cheap.
//
// A measurement at half-width H (as before: drive the code under test and H;
// window 0, err_a early at +V and err_b late at -V; wait settle_i + 1 cycles,
// or settle_i + thr_settle_i + 1 when V has changed, see below; count
// EOM_BITS even bits with eom_count; then window 1, swapped; wait
// settle_i + 1; count).  The waits are eom_count's: each count is started
// with the code and mask it measures and a wait (eom_wait_o) of those cycles
// plus one, so that its first word is one of settle_i + 1 cycles or more after
// the change, as when the wait was counted here.  err_a at +V checks the ones (a one below +V is a violation) and
// err_b at -V the zeros, so the four counts split into the two sides of the
// data clock, each checking ones and zeros there:
//     early = a(window 0) + b(window 1)    phase -H, both rails
//     late  = b(window 0) + a(window 1)    phase +H, both rails
// A side passes at H when its count is at or below thr_i (MASK_CFG[23:16]).
// Each side's count is held to 9 bits, saturating at 511: thr_i is at most
// 255, so a saturated side fails as its whole count would.  The four counts'
// sum (EOM_COUNT) is the sequencer's, added up as each window ends.
//
// The score of a code: the opening of each side, pL (pR) = the number of
// phases 0, 1, .. H that pass on the early (late) side, found by bisection
// over 0 .. hmax_i (MASK_CFG[13:8]), and W = pL + pR, the eye's width at the
// mask in phase codes (UI/64).  Each side keeps a bracket: pL phases are known
// to pass, phase fL is known to fail (fL = hmax_i + 1 at first), so the side's
// opening is in pL .. fL.  One measurement at H updates each side whose
// bracket holds H (pass: pL = H + 1; fail: fL = H), so a probe chosen for one
// side often narrows the other as well.  Probe: for the code's first
// measurement H = Wbest / 2 (if both sides fail there, W <= Wbest and the
// code is dropped at once); after it, the middle of the wider bracket.
// Bound: the code can score at most fL + fR; when that is <= Wbest the code
// is dropped.  A code whose brackets close (pL = fL, pR = fR) without being
// dropped scores W = pL + pR > Wbest and becomes the best (ties keep the
// earlier code).  The scan order is boost-major, (0, 0), (0, 1) .. (15, 7);
// the best starts as (8, 4) with Wbest = 0, so a lane with no opening at V
// anywhere keeps the mid-range code.
//
// Too tall a mask: V is a number of threshold codes, a different height in
// mV at each corner.  When a whole scan ends with Wbest below MIN_W (no code
// opens UI x MIN_W / 64 at V) and V > 0, V is halved (v_o) and the scan runs
// again from the first code; at V = 0 the eye's width at the slicers' own
// threshold is compared.  v_o = v0_i >> (the halvings so far), which hold
// until the next start.
//
// End: the best code is driven with H = min(pL, pR) - 1 - H_MARGIN (the
// widest centred mask that both its sides passed, less a margin; 0 when
// that is below 0), and one confirming measurement is made there: its larger
// side count is me_o.  converged_o = 1 when the scan ran to the end, Wbest >=
// MIN_W, and both sides of the confirming measurement pass.  Codes, V, H and
// the trace outputs then hold until the next start; in mission mode the
// sequencer keeps this mask as the monitor (window 0).
//
// The one-tap DFE (dfe_i: DFE_CFG mode 1, the tap searched; cap_i: mode 1
// or 2, a tap on; both taken at start_i).  The tap (tap_o, 0..31) is summed
// into all four slicers, the error slicers included, so every count measures
// the eye as the tap equalises it, and the same score (W = pL + pR at V)
// ranks a tap as it ranks a CTLE code.  What the search visits:
//   1. a CTLE scan, as above, of the 128 codes at the tap TAP_START;
//   2. a tap scan of the 32 taps, 0..31, at the best CTLE code so far
//      (boost_o, pw_o held there; tscan_o = 1, the sequencer's status 5);
//   3. a CTLE scan at the best tap, then a tap scan at the best code, and so
//      on, until a scan after the first finds nothing better than the best
//      it started from (the pair agrees), or a tap scan ends with no
//      opening of MIN_W: the start is done;
//   4. the same from a second start tap, 31 (the top), and then a third,
//      TAP_START / 2 = 8: a CTLE scan at that tap, then on as in 3;
//   at most MAX_SCANS scans at one V (then not converged).
// Each scan after the first starts from the best so far and its score
// (Wbest, min(pL, pR)): the setting it starts from is one of the settings it
// visits, so it only moves to a strictly wider eye, and its bound drops
// most settings after one count.  Why this finds the widest equalised eye:
// each scan is exhaustive along its own axis (every CTLE code at a tap,
// every tap at a code), and a start ends only where neither axis holds a
// wider eye: a setting that no single change of the CTLE code or of the tap
// improves.  That is the best over all 128 x 32 settings when the best tap
// at each code and the best code at each tap move together smoothly (the
// tap cancels the first post-cursor, the CTLE the rest); nothing promises
// it in general.  On the model at ff (28 dB, a synthetic tap record) a
// search from 16 alone settled at boost 15, peak width 0, tap 14 (0.385 UI)
// where the sweep's best was peak width 1 at tap 31 (0.444 UI): the codes
// of peak width 1 were shut at taps up to 20 (notes: the DFE mode's
// 28 dB adaptation at ff).  The further starts look at the CTLE's codes at
// the top tap and at a low one as well; each begins from the best so far,
// so it moves only where some code at its start tap already beats the best
// (a basin narrower than the best at the start tap is not entered).  A full
// scan of the 4096 settings (some 30 times the CTLE-only scan's counts) was
// left out for its training time: the model bench's DFE rows compare the
// adapted setting with the exhaustive best.  The first start TAP_START = 16
// (mid-range, 35 mV on the logic bench's synthetic record): the tap that
// helps most is the one that cancels the first post-cursor, which on a
// channel long enough to need the tap is well above 0; at 28 dB the CTLE
// alone may open no code at tap 0 (the V-halving fallback below).  When the
// first CTLE scan opens no code, the tap scan runs at the code it kept (the
// mid-range (8, 4)).  V is halved only when all three starts are done (or
// MAX_SCANS scans have run) with Wbest below MIN_W; the search then starts
// again at the halved V from the first step, the tap back at TAP_START.
// The lock floor then refuses the halved V, as in the CTLE-only mode.
// The early side with a tap on: an error slicer earlier than the tap's
// settling (about -(loop slack)/UI x 64 phase codes, -15 to -20 expected)
// decides before the previous decision's tap has settled, so it reads the
// eye with the tap of the decision before: not the eye the data slicers see.
// With cap_i the early side's bracket ends at EARLY_MAX (fL = min(hmax,
// EARLY_MAX) + 1): its opening counts at most EARLY_MAX + 1 phases, no
// verdict of the early side is taken beyond -EARLY_MAX, and the final H (at
// most EARLY_MAX - H_MARGIN) keeps the mission monitor's early slicer within
// the settled phases too.  A probe beyond EARLY_MAX chosen for the late side
// still counts both sides; only the late side's verdict is used.  In mode 2
// (a forced tap) the CTLE scan alone runs (no tap scan), capped the same
// way; in modes 0 and 3 nothing is capped and the search is the CTLE-only
// one above, state for state.  EARLY_MAX = 14 keeps a code or more inside
// the earliest settling expected (-15 codes).
//
// Bounds: every measurement counts a step; a code takes at most
// 2 x ceil(log2(hmax + 2)) + 1 of them (15 at hmax 63: the first probe, then
// each one halves the wider bracket);
// at MAX_STEPS the scan stops with the best so far (not converged) and the
// confirming measurement is made, so the search ends after at most
// MAX_STEPS + 1 measurements, whatever the counts.  The sequencer's
// adaptation time-out bounds it in time as well.  Cost on the model (the tt
// transistor parameters, three variants of them and four synthetic sets,
// three channels, seeds 1 to 3): 176 to 486 measurements, and 0.32 to
// 0.86 M bits from the start of calibration to lock (26 to 69 us of link
// time), at the reset values of the registers.
//
// The wait after a threshold change.  The error slicers' thresholds move
// only when V does: at the first measurement after start_i (from
// calibration's zero thresholds, or whatever the last search left) and at
// the first after each halving of V (the window swap moves the phases, not
// the thresholds: err_a stays at +V, err_b at -V).  Those measurements wait
// settle_i + thr_settle_i (THR_CFG) cycles before their first count, every
// other one settle_i: settle_i covers the way of a code to the slice and of
// the decisions back through the deserialisers, thr_settle_i the thr_dac's
// own settling, which starts once the code reaches its pins.  A change is
// marked (vnew_q) at start_i and at each halving of V (v_o = v0_i >> the
// halvings, which changes V whenever V > 0); a change of MASK_CFG V by
// software while a search runs is not seen.  The 17-bit wait keeps the sum
// whole.
// Why a wait and not a faster DAC.  The thr_dac's outputs sit on 100 fF
// behind about 150 kohm: a time constant of 15.6 ns at tt and 20.8 ns at ss
// (scripts/unmurk/thrsettle.py, the thr_dac with its strongarm as in the
// slice, schematic, by hand), so that at CAL_CFG's 17 cycles (21.8 ns) a
// step from code 0 to +11 was still 2.71 (tt) and 3.87 (ss) codes short,
// and the first count after calibration and after each halving ran at 65 to
// 75 % of the mask's height (notes: the threshold DAC's settling before the
// eye-opening monitor counts).  To settle to a quarter of a code within
// those 17 cycles the DAC's time constant at ss would have to fall below
// 21.8 ns / ln(44) = 5.8 ns, 3.6 times faster: its 100 fF cut to under
// 28 fF, which lets more of the strongarm's kickback onto the thresholds
// (the capacitor is there to filter it; by how much was not measured), or
// its resistances cut 3.6 times, which multiplies
// the current of each of the three DACs by as much; either changes a circuit
// that the threshold, mismatch, ctle_ac, budget, lane and model benches all
// run.  A longer wait changes no circuit and costs training time only where
// V changes: THR_CFG's 128 cycles (164 ns) once at the start and once after
// each halving; V stayed at 11 in the model bench's three trainings at tt,
// where 164 ns is 0.11 to 0.14 % of their 116 to 144 us (benches/model.py,
// model, before this change).  THR_CFG's reset value: at ss the thr_dac
// settles to a quarter of a code 93.1 ns after a step from +11 to -11 (the
// slower of the two steps measured), so 128 cycles are 1.76 times that.
//
// Handshake: start_i (pulse) starts from any state; abort_i returns to idle.
// done_o is a one-cycle pulse; the codes, V, H, steps, me_o and converged_o
// then hold until the next start.  meas_done_o pulses after each
// measurement, with steps_o, the code measured (boost_o, pw_o), h_o and win_o
// (1: the second window was the last), and the sequencer's EOM_COUNT the
// measurement's count: the training trace.
//
// Registers: the code driven is the scan's index (idx_q) while the scan runs
// and the best code (best_*_q) from the confirming measurement on (final_q);
// no register holds a copy of either.  In a tap scan the index's [4:0] is
// the tap driven and the CTLE code is best_b_q, best_p_q; in a CTLE scan the
// tap driven is scan_t_q (the start tap, or the best tap after a tap scan;
// 0 outside the DFE search), and best_t_q from final_q on.  p_ctrl's registers (the state, the
// index, final_q, V's halvings, H, the window and the pulses) carry the
// reset; p_data's are loaded before they are read and carry none.
//
// Timing (clk_i, 1.28 ns): one operation a state.  The widest paths are the
// 10-bit saturating add of a count into a side's sum (after a 2:1 choice of
// a or b), and in Decide the 8-bit compare of fL + fR (a 7-bit add) with
// Wbest, and the brackets' widths (7-bit subtractions) compared with each
// other to choose the next probe's midpoint (a 7-bit add).
//
// Parameters and the reason for each default:
//   COUNT_W   = 16:   eom_count's counter width (one slicer, one window).
//   MAX_STEPS = 4095: measurements before the scan gives up; at the reset
//                     values of the registers a measurement takes about 105
//                     cycles, so 4096 of them (430 k cycles) end well inside
//                     the adaptation time-out (4194304 cycles); a scan on a
//                     sound channel takes a few hundred, a scan at most
//                     128 x 15.
//   MIN_W     = 8:    the smallest best opening (phase codes, UI/64) that a
//                     scan accepts at V: below UI/8 the widths at V say little
//                     about the widths at the specification's mask, and V is
//                     halved.
//   TAP_START = 16:   the DFE search's first tap (see the DFE above).
//   EARLY_MAX = 14:   the early side's largest phase trusted with a tap on
//                     (the settling expected at -15 to -20 codes, a code of
//                     margin or more).
//   MAX_SCANS = 12:   scans at one V in the DFE search, over the three
//                     starts; a start that agrees at once takes three (CTLE,
//                     tap, CTLE) and each further start one or more, so the
//                     bound leaves room for some six moves of the best.
//   H_MARGIN  = 1:    phase codes taken off the final H.  At the edge itself
//                     the noise decides: in an emulation of the counts on the
//                     model's noise-free sweeps (the tt set, one variant of
//                     it, three synthetic sets; 120 runs) the worst of five
//                     repeats of the edge measurement exceeded the
//                     threshold in 32 runs, one code inside the edge in 1;
//                     so the confirming count and the mission monitor read
//                     about 0 on a sound lane.
`default_nettype none

module adapt_search #(
  parameter int unsigned COUNT_W   = 16,    // eom_count's counter width (4..32)
  parameter int unsigned MAX_STEPS = 4095,  // measurement limit (1..65535)
  parameter int unsigned MIN_W     = 8,     // smallest accepted best opening, UI/64 (1..127)
  parameter int unsigned H_MARGIN  = 1,     // phase codes off the final H (0..62)
  parameter int unsigned TAP_START = 16,    // the DFE search's first tap (0..31)
  parameter int unsigned EARLY_MAX = 14,    // DFE: the early side's largest phase probed (0..62)
  parameter int unsigned MAX_SCANS = 12,    // DFE: scans at one V, CTLE and tap (2..15)
  localparam int unsigned SUM_W    = COUNT_W + 2  // four counts summed
) (
  input  wire logic               clk_i,        // core clock
  input  wire logic               rst_ni,       // active-low asynchronous reset
  input  wire logic               start_i,      // start the search (pulse)
  input  wire logic               abort_i,      // stop, hold the codes
  input  wire logic [5:0]         v0_i,         // V at the start (MASK_CFG[5:0])
  input  wire logic [5:0]         hmax_i,       // the largest H tried (MASK_CFG[13:8])
  input  wire logic [7:0]         thr_i,        // a side passes at or below this count
  input  wire logic [15:0]        settle_i,     // cycles after a code or window change
  input  wire logic [15:0]        thr_settle_i, // cycles added after a change of V (THR_CFG)
  input  wire logic               dfe_i,        // search the tap as well (DFE_CFG mode 1; at start_i)
  input  wire logic               cap_i,        // a tap is on: the early side capped (at start_i)
  output logic                    eom_start_o,  // start a count (pulse)
  output logic      [16:0]        eom_wait_o,   // its wait before the first word (eom_count's)
  input  wire logic               eom_done_i,   // count final (pulse)
  input  wire logic [COUNT_W-1:0] eom_a_i,      // err_a violations
  input  wire logic [COUNT_W-1:0] eom_b_i,      // err_b violations
  output logic      [3:0]         boost_o,      // code under measurement, or the result
  output logic      [2:0]         pw_o,
  output logic      [4:0]         tap_o,        // tap under measurement, or the result
  output logic                    tscan_o,      // a scan of the tap runs
  output logic      [5:0]         v_o,          // mask half-height, threshold codes
  output logic      [5:0]         h_o,          // mask half-width
  output logic                    win_o,        // mask window
  output logic                    busy_o,
  output logic                    done_o,       // search ended (one-cycle pulse)
  output logic                    converged_o,  // see the notes above
  output logic                    final_o,      // in (or ended with) the confirming measurement
  output logic                    meas_done_o,  // a measurement ended (one-cycle pulse)
  output logic      [15:0]        steps_o,      // measurements so far
  output logic      [SUM_W-1:0]   me_o          // larger side count of the confirming measurement
);

  localparam logic [3:0] BoostStart = 4'd8;
  localparam logic [2:0] PwStart    = 3'd4;
  localparam logic [7:0] MinW       = 8'(MIN_W);
  localparam logic [4:0] TapStart   = 5'(TAP_START);
  localparam logic [4:0] TapHigh    = 5'd31;               // the second start: the top tap
  localparam logic [4:0] TapLow     = 5'(TAP_START / 2);   // the third: half the first
  localparam logic [6:0] EarlyMax   = 7'(EARLY_MAX);
  localparam logic [3:0] MaxScans   = 4'(MAX_SCANS);
  localparam logic [6:0] HBack      = 7'(H_MARGIN + 1);
  // steps_q counts to MAX_STEPS + 1 (the confirming measurement after the limit)
  localparam int unsigned StepsW    = $clog2(MAX_STEPS + 2);

  typedef enum logic [3:0] {
    Idle     = 4'd0,
    ScanInit = 4'd1,   // a scan from the first code at the present V
    CodeInit = 4'd2,   // brackets of the code idx_q
    Decide   = 4'd4,   // drop, score, or the next probe
    Launch   = 4'd5,   // begin a measurement, or stop at the step limit
    MWait    = 4'd8,   // wait for it, add it to the sides
    MDone    = 4'd9,   // the measurement's result
    Update   = 4'd10,  // brackets from the side counts
    NextCode = 4'd11,
    ScanEnd  = 4'd12,  // accept the scan, or halve V
    FinalH   = 4'd13,  // the narrower opening of the best code
    FinalSet = 4'd14,  // drive the best code and its centred H
    FinalChk = 4'd15   // the confirming measurement's verdict, end
  } state_e;

  (* fsm_encoding = "none" *) state_e state_q;   // binary, as the enum (not one-hot)
  logic [6:0]       idx_q;      // code under scan: {boost, pw}, or the tap in [4:0] (tscan_q)
  logic [3:0]       best_b_q;
  logic [2:0]       best_p_q;
  logic [4:0]       best_t_q;   // the best tap: driven from final_q on
  logic [4:0]       scan_t_q;   // the tap driven in a CTLE scan
  logic [1:0]       nstart_q;   // DFE: the start tap in use (0: TAP_START, 1: 31, 2: TAP_START / 2)
  logic             tscan_q;    // the scan is of the tap (DFE), at the best CTLE code
  logic             dfe_q;      // the search of this start includes the tap
  logic             cap_q;      // the early side is capped at EARLY_MAX (a tap is on)
  logic             fresh_q;    // the next scan is the first at this V (the best starts anew)
  logic             chg_q;      // the present scan found a new best
  logic [3:0]       nscan_q;    // scans ended at this V (DFE)
  logic             sbound_q;   // the DFE search stopped at MAX_SCANS
  logic [7:0]       wb_q;       // Wbest, 0..128
  logic [6:0]       bmn_q;      // the best code's narrower opening, min(pL, pR)
  logic [6:0]       pl_q, pr_q;     // phases known to pass, 0..64
  logic [6:0]       fl_q, fr_q;     // first phase known to fail, 0..64
  logic             first_q;    // the code's first probe is next
  logic [2:0]       vsh_q;      // V = v0_i >> vsh_q
  logic [5:0]       h_q;
  logic             win_q;
  logic             vnew_q;     // V moved (start, halving) since the last measurement
  logic [8:0]       early_q, late_q;  // the sides' counts, saturating at 511
  logic             final_q;
  logic             limit_q;    // the scan stopped at MAX_STEPS
  logic             conv_q;
  logic             done_q;
  logic             mdone_q;
  logic [StepsW-1:0] steps_q;
  logic [8:0]       me_q;

  logic             pass_e, pass_l;
  logic             in_l, in_r;   // h_q inside the side's bracket
  logic [6:0]       h_w, h_inc;
  logic [5:0]       v_cur;
  logic [6:0]       dl, dr;       // fL - pL, fR - pR
  logic [5:0]       midl, midr;   // (pX + fX - 1) / 2
  logic [7:0]       fsum;         // fL + fR: the most the code can score
  logic [6:0]       pmn;
  logic [5:0]       bmn_back;      // the final H: min(pL, pR) - 1 - H_MARGIN, at least 0
  logic [6:0]       fl_init;       // the early side's first failing phase: hmax + 1, capped
  logic             last_code;     // the scan's last code (127, or tap 31)
  // ScanEnd's choices in the DFE search: halve V, the next start tap, end (FinalH), or
  // the other scan
  logic             dfe_agree, dfe_shut, dfe_bound, dfe_sdone, dfe_more, dfe_vlow;
  logic             dfe_halve, dfe_next, dfe_end;
  logic [4:0]       next_start;   // the next start's tap

  // A count added to a side, saturating at 511 (a side passes at or below
  // thr_i, at most 255, so a saturated side fails as the whole count would).
  function automatic logic [8:0] sat_add(input logic [8:0] s, input logic [COUNT_W-1:0] c);
    logic [9:0] sum;
    if (COUNT_W > 9 && (c >> 9) != '0) return 9'h1FF;
    sum = {1'b0, s} + 10'(c[8:0]);
    return sum[9] ? 9'h1FF : sum[8:0];
  endfunction

  assign pass_e = (early_q <= {1'b0, thr_i});
  assign pass_l = (late_q <= {1'b0, thr_i});
  assign dl     = fl_q - pl_q;
  assign dr     = fr_q - pr_q;
  assign midl   = 6'((pl_q + fl_q - 7'd1) >> 1);
  assign midr   = 6'((pr_q + fr_q - 7'd1) >> 1);
  assign fsum   = {1'b0, fl_q} + {1'b0, fr_q};
  assign pmn    = (pl_q < pr_q) ? pl_q : pr_q;
  assign bmn_back = (bmn_q > HBack) ? 6'(bmn_q - HBack) : 6'd0;
  assign h_w    = {1'b0, h_q};
  assign h_inc  = h_w + 7'd1;
  assign in_l   = (pl_q <= h_w) && (h_w < fl_q);
  assign in_r   = (pr_q <= h_w) && (h_w < fr_q);
  assign v_cur  = v0_i >> vsh_q;
  assign fl_init = (cap_q && hmax_i > 6'(EarlyMax)) ? EarlyMax + 7'd1 : {1'b0, hmax_i} + 7'd1;
  assign last_code = tscan_q ? (idx_q[4:0] == 5'd31) : (idx_q == 7'd127);
  // A CTLE scan is followed by a tap scan, a tap scan by a CTLE scan, until a
  // scan after the first changes nothing (the pair agrees) or a tap scan ends
  // with no opening of MIN_W: then the start is done, and the next start tap's
  // CTLE scan follows (from the best so far).  After the last start (or at
  // MAX_SCANS scans at this V) the search ends, or halves V when no opening of
  // MIN_W was found (as the CTLE-only search does after its scan).
  assign dfe_agree  = (nscan_q != 4'd0) && !chg_q;
  assign dfe_shut   = tscan_q && (wb_q < MinW);
  assign dfe_bound  = (nscan_q + 4'd1 >= MaxScans);
  assign dfe_sdone  = dfe_agree || dfe_shut;
  assign dfe_more   = (nstart_q != 2'd2);
  assign dfe_vlow   = (wb_q < MinW) && (v_cur != 6'd0);
  assign dfe_halve  = (dfe_bound || (dfe_sdone && !dfe_more)) && dfe_vlow;
  assign dfe_next   = !dfe_bound && dfe_sdone && dfe_more;
  assign dfe_end    = (dfe_bound || dfe_sdone) && !dfe_halve && !dfe_next;
  assign next_start = (nstart_q == 2'd0) ? TapHigh : TapLow;

  // ------------------------------------------------ state
  // Two processes of the same states: p_ctrl holds what leaves the module
  // (the state, the code and mask driven, the pulses) and carries the reset;
  // p_data holds the search's own registers, each loaded before it is read
  // (at start_i, ScanInit, CodeInit or Launch), with no reset.
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_ctrl
    if (!rst_ni) begin
      state_q  <= Idle;
      idx_q    <= {BoostStart, PwStart};   // the code driven out of reset
      best_t_q <= '0;
      scan_t_q <= '0;
      tscan_q  <= 1'b0;
      final_q  <= 1'b0;
      vsh_q    <= '0;
      h_q      <= '0;
      win_q    <= 1'b0;
      done_q   <= 1'b0;
      mdone_q  <= 1'b0;
    end else begin
      done_q  <= 1'b0;
      mdone_q <= 1'b0;
      if (start_i) begin
        idx_q   <= '0;
        tscan_q <= 1'b0;
        final_q <= 1'b0;
        vsh_q   <= '0;
        h_q     <= '0;
        win_q   <= 1'b0;
        state_q <= ScanInit;
      end else if (abort_i) begin
        win_q   <= 1'b0;
        state_q <= Idle;
      end else begin
        unique case (state_q)
          Idle: ;
          ScanInit: begin
            idx_q   <= '0;
            if (fresh_q) begin
              best_t_q <= dfe_q ? TapStart : 5'd0;
              scan_t_q <= dfe_q ? TapStart : 5'd0;
            end
            state_q <= CodeInit;
          end
          CodeInit: state_q <= Decide;
          Decide: begin
            if (fsum <= wb_q) begin
              state_q <= NextCode;                 // cannot beat the best
            end else if (dl == 7'd0 && dr == 7'd0) begin
              best_t_q <= tscan_q ? idx_q[4:0] : scan_t_q;  // the new best's tap (the rest in p_data)
              state_q <= NextCode;                 // the new best (p_data)
            end else begin
              if (first_q)        h_q <= wb_q[6:1];
              else if (dl >= dr)  h_q <= midl;
              else                h_q <= midr;
              state_q <= Launch;
            end
          end
          Launch: begin
            if (!final_q && steps_q >= StepsW'(MAX_STEPS)) begin
              state_q <= FinalH;
            end else begin
              win_q   <= 1'b0;
              state_q <= MWait;                    // eom_count starts (eom_start_o)
            end
          end
          MWait: begin
            if (eom_done_i) begin
              if (!win_q) begin
                win_q   <= 1'b1;                   // the second window's count starts
              end else begin
                state_q <= MDone;
              end
            end
          end
          MDone: begin
            mdone_q <= 1'b1;
            if (final_q) state_q <= FinalChk;
            else         state_q <= Update;
          end
          Update:   state_q <= Decide;
          NextCode: begin
            if (last_code) begin
              state_q <= ScanEnd;
            end else begin
              idx_q   <= idx_q + 7'd1;
              state_q <= CodeInit;
            end
          end
          ScanEnd: begin
            if (!dfe_q) begin
              if (wb_q < MinW && v_cur != 6'd0) begin
                vsh_q   <= vsh_q + 3'd1;
                state_q <= ScanInit;
              end else begin
                state_q <= FinalH;
              end
            end else if (dfe_halve) begin
              vsh_q   <= vsh_q + 3'd1;
              tscan_q <= 1'b0;
              state_q <= ScanInit;
            end else if (dfe_next) begin
              tscan_q  <= 1'b0;                    // a CTLE scan at the next start tap
              scan_t_q <= next_start;
              state_q  <= ScanInit;
            end else if (dfe_end) begin
              tscan_q <= 1'b0;
              state_q <= FinalH;
            end else begin
              if (tscan_q) scan_t_q <= best_t_q;   // the CTLE scan at the best tap
              tscan_q <= !tscan_q;                 // the other scan, the best kept
              state_q <= ScanInit;
            end
          end
          FinalH: begin
            h_q     <= bmn_back;
            state_q <= FinalSet;
          end
          FinalSet: begin
            final_q <= 1'b1;                       // the best code is driven
            state_q <= Launch;
          end
          FinalChk: begin
            win_q   <= 1'b0;
            done_q  <= 1'b1;
            state_q <= Idle;
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  always_ff @(posedge clk_i) begin : p_data
    if (start_i) begin
      limit_q  <= 1'b0;
      conv_q   <= 1'b0;
      steps_q  <= '0;
      me_q     <= '0;
      vnew_q   <= 1'b1;
      dfe_q    <= dfe_i;
      cap_q    <= cap_i;
      fresh_q  <= 1'b1;
      nscan_q  <= '0;
      nstart_q <= '0;
      sbound_q <= 1'b0;
    end else if (!abort_i) begin
      unique case (state_q)
        ScanInit: begin
          if (fresh_q) begin
            wb_q     <= '0;
            best_b_q <= BoostStart;
            best_p_q <= PwStart;
            bmn_q    <= '0;
          end
          fresh_q <= 1'b0;
          chg_q   <= 1'b0;
        end
        CodeInit: begin
          pl_q    <= '0;
          pr_q    <= '0;
          fl_q    <= fl_init;
          fr_q    <= {1'b0, hmax_i} + 7'd1;
          first_q <= 1'b1;
        end
        Decide: begin
          if (fsum <= wb_q) begin
            // dropped
          end else if (dl == 7'd0 && dr == 7'd0) begin
            wb_q     <= fsum;                      // pL + pR = fL + fR > wb: the new best
            if (!tscan_q) begin
              best_b_q <= idx_q[6:3];
              best_p_q <= idx_q[2:0];
            end
            bmn_q    <= pmn;
            chg_q    <= 1'b1;
          end else begin
            first_q <= 1'b0;
          end
        end
        Launch: begin
          if (!final_q && steps_q >= StepsW'(MAX_STEPS)) begin
            limit_q <= 1'b1;
          end else begin
            early_q <= '0;
            late_q  <= '0;
            vnew_q  <= 1'b0;
          end
        end
        MWait: begin
          if (eom_done_i) begin
            early_q <= sat_add(early_q, win_q ? eom_b_i : eom_a_i);
            late_q  <= sat_add(late_q, win_q ? eom_a_i : eom_b_i);
          end
        end
        MDone:  steps_q <= steps_q + 1'b1;
        Update: begin
          if (in_l) begin
            if (pass_e) pl_q <= h_inc;
            else        fl_q <= h_w;
          end
          if (in_r) begin
            if (pass_l) pr_q <= h_inc;
            else        fr_q <= h_w;
          end
        end
        ScanEnd: begin
          if (!dfe_q) begin
            if (wb_q < MinW && v_cur != 6'd0) begin
              vnew_q  <= 1'b1;                     // V halves (v_cur > 0: it changes)
              fresh_q <= 1'b1;
            end
          end else if (dfe_halve) begin
            vnew_q   <= 1'b1;
            fresh_q  <= 1'b1;
            nscan_q  <= '0;
            nstart_q <= '0;
          end else begin
            nscan_q <= nscan_q + 4'd1;
            if (dfe_next) nstart_q <= nstart_q + 2'd1;
            // ended at the bound before the last start was done: not converged
            if (dfe_end && dfe_bound && !(dfe_sdone && !dfe_more)) sbound_q <= 1'b1;
          end
        end
        FinalChk: begin
          me_q   <= (early_q > late_q) ? early_q : late_q;
          conv_q <= !limit_q && !sbound_q && (wb_q >= MinW) && pass_e && pass_l;
        end
        default: ;
      endcase
    end
  end

  // A count starts with the code and mask it measures (Launch) and again with
  // the second window (the first window's end in MWait); eom_count waits
  // settle_i + 2 cycles before its first word (thr_settle_i more after a
  // change of V: the first count after start_i or a halving), so that the
  // words counted are those of settle_i + 1 cycles and more after the change.
  logic launch_count;
  assign launch_count = (state_q == Launch) && !(!final_q && steps_q >= StepsW'(MAX_STEPS));
  assign eom_start_o  = !start_i && !abort_i &&
                        (launch_count || (state_q == MWait && eom_done_i && !win_q));
  assign eom_wait_o   = {1'b0, settle_i} + ((state_q == Launch && vnew_q) ? {1'b0, thr_settle_i} : 17'd0)
                        + 17'd2;
  assign boost_o      = (final_q || tscan_q) ? best_b_q : idx_q[6:3];
  assign pw_o         = (final_q || tscan_q) ? best_p_q : idx_q[2:0];
  assign tap_o        = final_q ? best_t_q : tscan_q ? idx_q[4:0] : scan_t_q;
  assign tscan_o      = tscan_q && !final_q && (state_q != Idle);
  assign v_o          = v_cur;
  assign h_o          = h_q;
  assign win_o        = win_q;
  assign busy_o       = (state_q != Idle);
  assign done_o       = done_q;
  assign converged_o  = conv_q;
  assign final_o      = final_q;
  assign meas_done_o  = mdone_q;
  assign steps_o      = 16'(steps_q);
  assign me_o         = SUM_W'(me_q);

`ifndef SYNTHESIS
  initial begin : p_params
    CountWidthRange: assert (COUNT_W >= 4 && COUNT_W <= 32)
      else $error("adapt_search: COUNT_W = %0d is outside 4..32", COUNT_W);
    MaxStepsRange: assert (MAX_STEPS >= 1 && MAX_STEPS <= 65535)
      else $error("adapt_search: MAX_STEPS = %0d is outside 1..65535", MAX_STEPS);
    MinWRange: assert (MIN_W >= 1 && MIN_W <= 127)
      else $error("adapt_search: MIN_W = %0d is outside 1..127", MIN_W);
    HMarginRange: assert (H_MARGIN <= 62)
      else $error("adapt_search: H_MARGIN = %0d is outside 0..62", H_MARGIN);
    TapStartRange: assert (TAP_START <= 31)
      else $error("adapt_search: TAP_START = %0d is outside 0..31", TAP_START);
    EarlyMaxRange: assert (EARLY_MAX <= 62)
      else $error("adapt_search: EARLY_MAX = %0d is outside 0..62", EARLY_MAX);
    MaxScansRange: assert (MAX_SCANS >= 2 && MAX_SCANS <= 15)
      else $error("adapt_search: MAX_SCANS = %0d is outside 2..15", MAX_SCANS);
  end
  // The brackets stay ordered and inside 0 .. hmax + 1 while a code is scored.
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      // nothing is checked in reset
    end else if (state_q == Decide) begin
      BracketL: assert (pl_q <= fl_q && fl_q <= 7'd64)
        else $error("adapt_search: early bracket %0d..%0d", pl_q, fl_q);
      BracketR: assert (pr_q <= fr_q && fr_q <= 7'd64)
        else $error("adapt_search: late bracket %0d..%0d", pr_q, fr_q);
    end
  end
`endif

endmodule

`default_nettype wire
