// sequencer: reset -> calibration -> adaptation -> lock -> mission, each
// phase with its own time-out, and the codes that the logic drives.
//
// States (state_o) and status codes (status_o), as in the interfaces
// document:
//   0 Reset   idle; status 0.  Left by a start: CTRL.start, or the first cycle
//             after reset when CTRL.auto_start is 1 (its reset value).
//   1 Cal     offset_cal runs, cal_o = 1; status 1.  Ends when it is done:
//             a trim out of range -> Failed, status 9; else -> Adapt.
//             More than TIMEOUT_CAL cycles -> Failed, status 8.
//   2 Adapt   adapt_search runs; status 2, or 5 while it scans the DFE tap
//             (DFE_CFG mode 1).  Done -> Lock; more than TIMEOUT_ADAPT
//             cycles -> Failed, status 10, or 15 in DFE_CFG mode 1 (the
//             search with the tap).
//   3 Lock    mission mode, the mask at its last size with err_a early and
//             err_b late, waiting for the PRBS7 lock; status 3.  A mask below
//             the floor (V < LOCK_CFG V floor or H < LOCK_CFG H floor, the
//             mask driven, forced or not) -> Failed, status 12, in any cycle
//             of Lock.  Not yet locked: more than TIMEOUT_LOCK cycles ->
//             Failed, status 11.  When the PRBS7 checker locks, the lock check
//             starts: 2^LOCK_CFG[20:16] cycles (tmo_q reloaded) in which no
//             PRBS7 bit error may be counted and the checker must stay locked;
//             an error or a loss -> Failed, status 13; the check's end ->
//             Mission.
//   4 Mission locked; status 4, lock_o = 1, done_o = 1; the PRBS7 errors are
//             counted and the eye-opening monitor counts window 0 again and
//             again (eom_count_o).  Loss of lock (below): more than
//             LOSS_CFG[7:0] bit errors within any 2^LOSS_CFG[12:8] cycles
//             -> Failed, status 14 (the compare is registered: a cycle after
//             the count passes the limit).  A mask below the floor -> Failed,
//             status 12.  A loss of the checker's lock (with no more errors
//             than that) returns to Lock with a fresh time-out, and lock is
//             declared again only after a new check.
//   5 Failed  status 8..15, done_o = 1, lock_o = 0; the codes hold.
// lock_o is the declared lock (state Mission), not the checker's own lock,
// which STATUS shows apart.  lock_o and done_o are registers of their own,
// loaded from the next state, so they equal the state's decode each cycle.
// skip_cal leaves Cal out (the trims hold), skip_adapt leaves Adapt out (the
// CTLE codes and H hold).  A start from any state clears the PRBS7 error
// counter, offset_cal's trim flags (prbs_clear_o, a cycle later) and
// TRAIN_CYCLES and starts again; so does nothing else.  flags_o (STATUS[13:10])
// is offset_cal's own: each slicer's flag as its search ends.
// TRAIN_CYCLES counts the core cycles from the start to the first entry into
// Mission (or Failed), saturating.
//
// Codes at the outputs (a 2:1 choice of the registers that hold them, each
// held once: adapt_search's, offset_cal's, the FORCE registers): boost, peak
// width from adapt_search or, with force_ctle, from FORCE_CTLE; the trims from
// offset_cal or, with force_trim, FORCE_TRIM; the mask (V, H, window, zero,
// decoded from the state register) from the state
// (Cal: zero; Adapt: adapt_search's V, H and window; otherwise
// adapt_search's V and H, window 0) or, with force_mask, V and H from
// FORCE_MASK with the state's window and no zeroing.  adapt_search's V is
// MASK_CFG V shifted right by the halvings of its last search (none unless a
// scan found no opening at V; they hold until its next start).  A forced
// code is driven in every state, calibration and adaptation included.
//
// Time-outs: a down-counter loaded with the phase's limit on entry; the
// phase fails in the cycle it is found at zero with the phase not done, that
// is after limit + 1 cycles.  The counter's decrement and its zero test are of
// the register itself, not chained.
//
// The lock check and the mission's buckets reuse the time-out's down-counter
// (idle in both before).  The check spans 2^n cycles, n = LOCK_CFG[20:16]
// (loaded as 2^n - 1; n >= 24 gives 2^24).  The errors come from
// prbs7_check's pipeline (err_bits_i, the bit errors of one counted word, a
// cycle after the word): the checker counts in Lock and Mission while it is
// locked, so PRBS_ERR shows the errors of a failed lock check as well.
//
// Loss of lock over any window.  A window is T = 2^n cycles, n =
// LOSS_CFG[12:8] (n >= 24: 2^24).  Mission time is cut into buckets of
// B = T / 2 cycles (B = 1 at n = 0), one after the other from the entry into
// Mission, timed by tmo_q.  Three saturating counts (0..255) run: errz_q the
// errors of the present bucket, erry_q those of the bucket before and the
// present one, errx_q those of the two buckets before and the present one;
// at each bucket's end errx_q takes erry_q's count, erry_q errz_q's, errz_q
// starts afresh (each with the cycle's own errors added).  All three are 0
// on entry (the lock check saw no error).  errx_q spans at least 2B = T
// cycles (the two whole buckets before the present one, with at least its
// first cycle) and at most 3B = 1.5 T (3 cycles at n = 0), ending with the
// present cycle, or all of Mission when that is shorter.  So:
//   - any T consecutive cycles of Mission with more than LOSS_CFG[7:0]
//     errors end the sequence (status 14): at the window's last cycle
//     errx_q holds all of its errors;
//   - the sequence is never ended unless some 1.5 T consecutive cycles (3 at
//     n = 0) hold more than LOSS_CFG[7:0] errors.
// With LOSS_CFG[7:0] = 255 it never ends (the counts saturate at 255).
//
// Widths: the time-outs and TRAIN_CYCLES are 24 bits (16.7 M core cycles,
// 21.5 ms), four times the adaptation's reset limit of 4,194,304 cycles;
// TRAIN_CYCLES saturates at 2^24 - 1; the mission's error counts 8 bits
// (LOSS_CFG[7:0]'s range; at 255 the limit can never be exceeded).
// Registers without a reset: tmo_q and the three error counts, each loaded
// before it is read (on entry into every phase that reads it).
// Timing: clk_i (1.28 ns); the widest paths are the 24-bit decrement and the
// 24-bit saturating increment of TRAIN_CYCLES; the check's and bucket's
// lengths are a 24-bit mask from a 5-bit shift into the counter's load
// multiplexer; each error count an 8-bit add of 5 bits, saturating.  The two
// compares that the next state reads are registered apart (floor_ok_q from
// the mask driven, a cycle late; over_q from the count), so that neither
// lies on the path through the next state into the counter's load.
// EOM_COUNT (eom_count_o): in Adapt the sum of adapt_search's counts as
// eom_count ends each window (err_a + err_b of the first window, then the four
// counts of both), in Mission the monitor's a + b; SUM_W bits.
// Parameters and the reason for the default:
//   SUM_W = 18: a measurement's count width (eom_count's 16 + 2: four counts).
`default_nettype none

module sequencer #(
  parameter int unsigned SUM_W = 18   // width of a mask violation count (6..32)
) (
  input  wire logic             clk_i,           // core clock
  input  wire logic             rst_ni,          // active-low asynchronous reset
  // control (regs)
  input  wire logic             start_i,         // CTRL.start written 1 (pulse)
  input  wire logic             auto_start_i,    // CTRL.auto_start
  input  wire logic             force_ctle_i,
  input  wire logic             force_trim_i,
  input  wire logic             force_mask_i,
  input  wire logic             skip_cal_i,
  input  wire logic             skip_adapt_i,
  input  wire logic [3:0]       f_boost_i,       // FORCE_CTLE
  input  wire logic [2:0]       f_pw_i,
  input  wire logic [23:0]      f_trims_i,       // FORCE_TRIM: {eb, ea, do, de}, 6 bits each
  input  wire logic [5:0]       f_v_i,           // FORCE_MASK
  input  wire logic [5:0]       f_h_i,
  input  wire logic [23:0]      tmo_cal_i,
  input  wire logic [23:0]      tmo_adapt_i,
  input  wire logic [23:0]      tmo_lock_i,
  input  wire logic [5:0]       vmin_i,          // LOCK_CFG: the mask's floor, V and H
  input  wire logic [5:0]       hmin_i,
  input  wire logic [4:0]       chk_log_i,       // LOCK_CFG: the lock check, 2^n cycles
  input  wire logic [7:0]       err_max_i,       // LOSS_CFG: errors allowed in a mission window
  input  wire logic [4:0]       win_log_i,       // LOSS_CFG: the mission window, 2^n cycles
  input  wire logic [1:0]       dfe_mode_i,      // DFE_CFG: 0 off, 1 adapt, 2 forced, 3 off
  input  wire logic [4:0]       f_tap_i,         // DFE_CFG: the forced tap code
  // offset_cal
  output logic                  cal_start_o,
  output logic                  cal_abort_o,
  input  wire logic             cal_done_i,
  input  wire logic [3:0]       cal_flags_i,
  input  wire logic [23:0]      cal_trims_i,     // {eb, ea, do, de}
  // adapt_search
  output logic                  ad_start_o,
  output logic                  ad_abort_o,
  input  wire logic             ad_done_i,
  input  wire logic [3:0]       ad_boost_i,
  input  wire logic [2:0]       ad_pw_i,
  input  wire logic [5:0]       ad_v_i,
  input  wire logic [5:0]       ad_h_i,
  input  wire logic             ad_win_i,
  input  wire logic [4:0]       ad_tap_i,        // the search's tap code
  input  wire logic             ad_tscan_i,      // the search scans the tap (status 5)
  // eom_count (the mission-mode monitor)
  output logic                  mon_start_o,
  input  wire logic             eom_busy_i,
  input  wire logic             eom_done_i,
  input  wire logic [SUM_W-3:0] eom_a_i,
  input  wire logic [SUM_W-3:0] eom_b_i,
  // prbs7_check
  input  wire logic             lock_i,
  input  wire logic [4:0]       err_bits_i,      // bit errors of one counted word (a cycle late)
  output logic                  prbs_count_o,    // count PRBS7 errors
  output logic                  prbs_clear_o,    // clear the PRBS7 error count
  // outputs of the logic
  output logic      [3:0]       boost_o,
  output logic      [2:0]       pw_o,
  output logic      [4:0]       tap_o,           // the DFE tap code (0: no tap)
  output logic      [23:0]      trims_o,         // {eb, ea, do, de}
  output logic      [5:0]       mask_v_o,
  output logic      [5:0]       mask_h_o,
  output logic                  mask_win_o,
  output logic                  mask_zero_o,
  output logic                  cal_o,
  output logic      [2:0]       state_o,
  output logic      [3:0]       status_o,
  output logic                  lock_o,          // locked: state Mission
  output logic                  done_o,
  output logic      [3:0]       flags_o,         // trims out of range of the last calibration
  output logic      [31:0]      eom_count_o,     // the last mask violation count
  output logic      [23:0]      train_cycles_o
);

  typedef enum logic [2:0] {
    Reset   = 3'd0,
    Cal     = 3'd1,
    Adapt   = 3'd2,
    Lock    = 3'd3,
    Mission = 3'd4,
    Failed  = 3'd5
  } state_e;

  localparam logic [3:0] StIdle       = 4'd0;
  localparam logic [3:0] StCal        = 4'd1;
  localparam logic [3:0] StAdapt      = 4'd2;
  localparam logic [3:0] StLock       = 4'd3;
  localparam logic [3:0] StLocked     = 4'd4;
  localparam logic [3:0] StAdaptTap   = 4'd5;
  localparam logic [3:0] StCalTmo     = 4'd8;
  localparam logic [3:0] StTrimRange  = 4'd9;
  localparam logic [3:0] StAdaptTmo   = 4'd10;
  localparam logic [3:0] StLockTmo    = 4'd11;
  localparam logic [3:0] StNoEye      = 4'd12;
  localparam logic [3:0] StLockErr    = 4'd13;
  localparam logic [3:0] StErrLoss    = 4'd14;
  localparam logic [3:0] StTapTmo     = 4'd15;

  state_e      state_q, state_d;
  logic [3:0]  status_q, status_d;
  logic [23:0] tmo_q;
  logic        boot_q;       // the first cycle after reset
  logic        training_q;   // TRAIN_CYCLES counts
  logic [23:0] train_q;
  logic        cal_start_q, ad_start_q, clear_q;
  logic        mon_q;        // a monitor count was started and not yet taken
  logic [SUM_W-1:0] eomc_q;  // EOM_COUNT (at most 4 x 65535: SUM_W bits)
  logic        go;           // start the sequence
  logic        chk_q;        // Lock: the PRBS7 checker locked, the lock check runs
  // Mission: bit errors counted from the start of the bucket two before the present one
  // (errx_q), of the one before (erry_q) and of the present one (errz_q), each saturating
  // at 255; a bucket is half a window (see "Loss of lock" above)
  logic [7:0]  errx_q, erry_q, errz_q;
  logic        over_q;       // errx_q above LOSS_CFG's limit (a cycle later)
  logic        lock_q;       // state_q == Mission, as a register of its own
  logic        done_q;       // state_q == Mission or Failed, as a register of its own
  logic        floor_ok_q;   // the mask driven the cycle before is at least the floor
  logic [5:0]  v_d, h_d;     // the mask driven (gates from registers)

  assign go = start_i || (boot_q && auto_start_i);

  // The state entered at a start, or after Cal / Adapt.
  state_e after_start, after_cal;
  always_comb begin : p_after
    if (skip_adapt_i) after_cal = Lock;
    else              after_cal = Adapt;
    if (skip_cal_i)   after_start = after_cal;
    else              after_start = Cal;
  end

  // ------------------------------------------------ next state
  logic tmo_zero;
  assign tmo_zero = (tmo_q == 24'd0);

  // The mask driven the cycle before is at least the floor (floor_ok_q, the
  // compare registered); a word of the lock check or of mission mode held a
  // bit error.
  logic floor_ok, err_seen;
  assign floor_ok = floor_ok_q;
  assign err_seen = (err_bits_i != 5'd0);

  // 2^n - 1: the counter's load for a check or window of 2^n cycles.
  function automatic logic [23:0] span(input logic [4:0] n);
    return ~(24'hFF_FFFF << n);
  endfunction
  // A bucket of the mission count: half a window of 2^n cycles, 2^(min(n, 24) - 1)
  // cycles (1 at n = 0), loaded as its length less 1.
  function automatic logic [23:0] bucket(input logic [4:0] n);
    logic [4:0] m;
    m = (n > 5'd24) ? 5'd23 : (n == 5'd0) ? 5'd0 : n - 5'd1;
    return ~(24'hFF_FFFF << m);
  endfunction
  // A count of the mission's errors with this cycle's added, saturating at 255.
  function automatic logic [7:0] add_err(input logic [7:0] c, input logic [4:0] e);
    logic [8:0] s;
    s = {1'b0, c} + {4'd0, e};
    return s[8] ? 8'd255 : s[7:0];
  endfunction

  always_comb begin : p_next
    state_d  = state_q;
    status_d = status_q;
    if (go) begin
      state_d = after_start;
    end else begin
      unique case (state_q)
        Reset: ;
        Cal: begin
          if (cal_done_i) begin
            if (cal_flags_i != 4'd0) begin
              state_d  = Failed;
              status_d = StTrimRange;
            end else begin
              state_d = after_cal;
            end
          end else if (tmo_zero) begin
            state_d  = Failed;
            status_d = StCalTmo;
          end
        end
        Adapt: begin
          if (ad_done_i) begin
            state_d = Lock;
          end else if (tmo_zero) begin
            state_d  = Failed;
            status_d = (dfe_mode_i == 2'd1) ? StTapTmo : StAdaptTmo;
          end
        end
        Lock: begin
          if (!floor_ok) begin
            state_d  = Failed;
            status_d = StNoEye;
          end else if (!chk_q) begin
            // waiting for the checker's lock; its lock starts the check (p_state)
            if (!lock_i && tmo_zero) begin
              state_d  = Failed;
              status_d = StLockTmo;
            end
          end else if (err_seen || !lock_i) begin
            state_d  = Failed;
            status_d = StLockErr;
          end else if (tmo_zero) begin
            state_d = Mission;
          end
        end
        Mission: begin
          if (!floor_ok) begin
            state_d  = Failed;
            status_d = StNoEye;
          end else if (over_q) begin
            state_d  = Failed;
            status_d = StErrLoss;
          end else if (!lock_i) begin
            state_d = Lock;
          end
        end
        Failed: ;
        default: begin
          state_d  = Reset;
          status_d = StIdle;
        end
      endcase
    end
    // The status code of a running phase follows its state.
    unique case (state_d)
      Reset:   status_d = StIdle;
      Cal:     status_d = StCal;
      Adapt:   status_d = ad_tscan_i ? StAdaptTap : StAdapt;
      Lock:    status_d = StLock;
      Mission: status_d = StLocked;
      default: ;   // Failed keeps the code set above
    endcase
  end

  // ------------------------------------------------ state registers
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q     <= Reset;
      status_q    <= StIdle;
      chk_q       <= 1'b0;
      over_q      <= 1'b0;
      lock_q      <= 1'b0;
      done_q      <= 1'b0;
      boot_q      <= 1'b1;
      training_q  <= 1'b0;
      train_q     <= '0;
      cal_start_q <= 1'b0;
      ad_start_q  <= 1'b0;
      clear_q     <= 1'b0;
    end else begin
      boot_q   <= 1'b0;
      state_q  <= state_d;
      status_q <= status_d;
      lock_q   <= (state_d == Mission);
      done_q   <= (state_d == Mission) || (state_d == Failed);
      // Engine starts: one pulse on entry (or re-entry at a start).
      cal_start_q <= (state_d == Cal)   && (go || state_q != Cal);
      ad_start_q  <= (state_d == Adapt) && (go || state_q != Adapt);
      clear_q     <= go;
      // The lock check runs from the checker's lock to the end of Lock.
      if (go || state_q != Lock || state_d != Lock) chk_q <= 1'b0;
      else if (lock_i)                              chk_q <= 1'b1;
      // The limit's compare a cycle after the count (a register between the
      // count and the next state).
      over_q <= (state_q == Mission) && (errx_q > err_max_i);
      // Calibration flags, kept for STATUS.
      // Training time.
      if (go) begin
        training_q <= 1'b1;
        train_q    <= '0;
      end else if (training_q) begin
        if (state_d == Mission || state_d == Failed) training_q <= 1'b0;
        if (train_q != 24'hFF_FFFF) train_q <= train_q + 24'd1;
      end
    end
  end

  // The counters: no reset, each loaded before it is read (tmo_q on entry
  // into every phase that reads it, the error counts on entry into Mission).
  always_ff @(posedge clk_i) begin : p_count
    // Time-out of the phase entered; in Lock the check once the checker
    // locks; in Mission one bucket after the other.
    if (go || state_d != state_q) begin
      unique case (state_d)
        Cal:     tmo_q <= tmo_cal_i;
        Adapt:   tmo_q <= tmo_adapt_i;
        Lock:    tmo_q <= tmo_lock_i;
        Mission: tmo_q <= bucket(win_log_i);
        default: tmo_q <= '0;
      endcase
    end else if (state_q == Lock && !chk_q && lock_i) begin
      tmo_q <= span(chk_log_i);
    end else if (state_q == Mission && tmo_zero) begin
      tmo_q <= bucket(win_log_i);
    end else if (!tmo_zero) begin
      tmo_q <= tmo_q - 24'd1;
    end
    // The mission's errors: none on entry into Mission (the check saw none);
    // at the end of a bucket each count takes over the next younger one's
    // (the oldest bucket drops out of errx_q), errz_q starts afresh, and
    // each adds the cycle's own.
    if (go || state_q != Mission || state_d != Mission) begin
      errx_q <= '0;
      erry_q <= '0;
      errz_q <= '0;
    end else if (tmo_zero) begin
      errx_q <= add_err(erry_q, err_bits_i);
      erry_q <= add_err(errz_q, err_bits_i);
      errz_q <= {3'd0, err_bits_i};
    end else begin
      errx_q <= add_err(errx_q, err_bits_i);
      erry_q <= add_err(erry_q, err_bits_i);
      errz_q <= add_err(errz_q, err_bits_i);
    end
  end

  assign cal_start_o  = cal_start_q;
  assign cal_abort_o  = (state_q != Cal);
  assign ad_start_o   = ad_start_q;
  assign ad_abort_o   = (state_q != Adapt);
  assign prbs_count_o = (state_q == Lock) || (state_q == Mission);
  assign prbs_clear_o = clear_q;

  // ------------------------------------------------ the eye-opening monitor
  // Adaptation: EOM_COUNT is the count of adapt_search's measurement, summed
  // here as eom_count ends each window: err_a + err_b of its first window
  // once that ends, the four counts of both windows once the second ends
  // (when adapt_search's meas_done_o pulses), held until its next
  // measurement's first window ends.
  // Mission: window 0 is counted again and again (a start whenever
  // eom_count is idle and no count of the monitor is in flight); EOM_COUNT
  // is a + b of the last count.
  logic [SUM_W-1:0] eom_sum;   // this count's a + b, added to the first window's in the second
  logic             mon_start;
  assign eom_sum = ((state_q == Adapt && ad_win_i) ? eomc_q : '0)
                   + {2'b00, eom_a_i} + {2'b00, eom_b_i};

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_monitor
    if (!rst_ni) begin
      mon_q       <= 1'b0;
      eomc_q      <= '0;
    end else begin
      if (state_q != Mission) begin
        mon_q <= 1'b0;
      end else if (mon_start) begin
        mon_q <= 1'b1;
      end else if (mon_q && eom_done_i) begin
        mon_q <= 1'b0;
      end
      if (go) begin
        eomc_q <= '0;
      end else if (state_q == Adapt && eom_done_i) begin
        eomc_q <= eom_sum;
      end else if (state_q == Mission && mon_q && eom_done_i) begin
        eomc_q <= eom_sum;
      end
    end
  end

  assign mon_start   = (state_q == Mission) && !mon_q && !eom_busy_i;
  assign mon_start_o = mon_start;

  // ------------------------------------------------ driven codes
  // Each code is held once, where it is made (adapt_search's codes and mask,
  // offset_cal's trims, the FORCE registers); the sequencer chooses between
  // them with gates.  The state's choices (window, zero) are decodes of the
  // state register.  cal_o is a register of its own, a cycle after the state.
  logic cal_q;

  assign v_d = force_mask_i ? f_v_i : ad_v_i;
  assign h_d = force_mask_i ? f_h_i : ad_h_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_codes
    if (!rst_ni) begin
      floor_ok_q <= 1'b0;
      cal_q      <= 1'b0;
    end else begin
      floor_ok_q <= (v_d >= vmin_i) && (h_d >= hmin_i);
      cal_q      <= (state_q == Cal);
    end
  end

  assign boost_o        = force_ctle_i ? f_boost_i : ad_boost_i;
  assign pw_o           = force_ctle_i ? f_pw_i    : ad_pw_i;
  assign trims_o        = force_trim_i ? f_trims_i : cal_trims_i;
  // The tap: DFE_CFG's forced code in mode 2, the search's in mode 1, none in
  // modes 0 and 3; none in calibration in any mode, from the state's entry to
  // the cycle after it while cal_o lags it by a cycle (a tap would move each
  // slicer's trip point by its size with the decision before, and the trim
  // search would settle anywhere within that band).
  assign tap_o          = (state_q == Cal || cal_q) ? 5'd0 :
                          (dfe_mode_i == 2'd2)    ? f_tap_i :
                          (dfe_mode_i == 2'd1)    ? ad_tap_i : 5'd0;
  assign mask_v_o       = v_d;
  assign mask_h_o       = h_d;
  assign mask_win_o     = (state_q == Adapt) && ad_win_i;
  assign mask_zero_o    = (state_q == Cal) && !force_mask_i;
  assign cal_o          = cal_q;
  assign state_o        = state_q;
  assign status_o       = status_q;
  assign lock_o         = lock_q;
  assign done_o         = done_q;
  assign flags_o        = cal_flags_i;   // offset_cal's, cleared at each start (prbs_clear_o)
  assign eom_count_o    = 32'(eomc_q);
  assign train_cycles_o = train_q;

`ifndef SYNTHESIS
  initial begin : p_params
    SumWidthRange: assert (SUM_W >= 6 && SUM_W <= 32)
      else $error("sequencer: SUM_W = %0d is outside 6..32", SUM_W);
  end
  // Clocked like the registers (reset as an asynchronous input only), so
  // that rst_ni is never sampled as data.
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      // nothing is checked in reset
    end else begin
      StateKnown: assert (state_q <= Failed)
        else $error("sequencer: state %0d is not a state", state_q);
      FailedCode: assert (state_q != Failed || status_q[3])
        else $error("sequencer: failed with status %0d", status_q);
      LockReg: assert (lock_q == (state_q == Mission) &&
                       done_q == (state_q == Mission || state_q == Failed))
        else $error("sequencer: lock %0d done %0d in state %0d", lock_q, done_q, state_q);
      CheckInLock: assert (!chk_q || state_q == Lock)
        else $error("sequencer: the lock check runs in state %0d", state_q);
    end
  end
`endif

endmodule

`default_nettype wire
