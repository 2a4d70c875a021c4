// unmurk_ctrl: the logic top of the Unmurk receive slice (ports as in the
// interfaces document, section "The logic: unmurk_ctrl").
//
// Blocks and their wiring:
//   deser_1to2   d_i, ea_i, eb_i (clk_word_i) -> 16-bit word d, ea, eb (clk_i)
//   prbs7_check  checks d; counts its bit errors in the lock and mission
//                states once locked (PRBS_ERR), cleared by a start or
//                CTRL.clear_errors; each word's count goes to the sequencer
//   eom_count    the one counter of the logic's measurements: the mask
//                violations of ea and eb over EOM_BITS even bits, started by
//                adapt_search (adaptation, with its settling wait) or by the
//                sequencer's monitor (mission mode); in calibration the ones
//                of the slicer that offset_cal searches (its wait and counts)
//   offset_cal   the trim search (CAL_CFG, CAL_CFG2), one engine serving the
//                four slicers in turn, started and stopped by the sequencer;
//                it holds the four trims
//   adapt_search the boost and peak-width search: a scan of every code, each
//                scored by its eye's width at V measured on each side of the
//                data clock (MASK_CFG V, largest H and threshold, settling
//                cycles of CAL_CFG, and THR_CFG's cycles added after a change
//                of V); with DFE_CFG mode 1 the tap too (CTLE and tap scans
//                in turn); it holds the CTLE codes, the tap and the mask's V and H
//   sequencer    the phases, their time-outs and status, the choice of the
//                driven codes (FORCE registers, DFE_CFG, skip_cal, skip_adapt,
//                TRAIN_CYCLES), EOM_COUNT, and the declared lock (lock_o): a
//                mask at least LOCK_CFG's floor, the lock check without a
//                PRBS7 error, and no more errors within any mission window of
//                LOSS_CFG's length than it allows
//   mask_ctrl    the mask (V, H, window, zero) to thresholds and phases (gates)
//   trim_lines   each slicer's held trim code to its strongarm's 10 trim
//                lines (tl_*_o); trim_*_o give the same codes
//   regs         the APB-style register port
// Everything but deser_1to2's word-clock registers runs on clk_i.  Each code
// is held in one register, where it is made (offset_cal's trims,
// adapt_search's CTLE codes and mask, the FORCE registers); the outputs are
// registers or gates from registers: state_o, status_o, lock_o, done_o and
// cal_o are registers; boost_o, pw_o, trim_*_o, thr_*_o and ph_*_o a 2:1
// choice of held registers (FORCE or not), tap_o a choice of DFE_CFG's forced
// code, the search's and 0 by DFE_CFG's mode and the state, and, for the mask, a negation and
// the state's decode; tl_*_o trim_lines' gates from the trims; prdata_o the
// read multiplexer of the access's address; pslverr_o the access's decode;
// pready_o the constant 1.  The codes are static in mission; a code may
// glitch in the cycle in which it changes, inside the settling waits below.
//
// Latency of a code: a code or mask reaches the outputs in the cycle its
// register changes; the settling cycles of CAL_CFG (16 at reset) cover the
// slice's response and the way back through the deserialisers.  A new
// threshold also needs the thr_dac's own settling (tens of ns): after a
// change of V adapt_search waits THR_CFG's cycles on top (128 at reset).
// Resets: only on the registers whose value leaves a block or steers it
// (states, held codes, the register file, counts read by software); the
// search, count, time-out and word registers load before they are read and
// carry none (the reset bench checks every output for x or z).
// No parameters: the counter widths are fixed by the register map.
`default_nettype none

module unmurk_ctrl (
  input  wire logic        clk_word_i,   // word clock, 1.5625 GHz (0.64 ns)
  input  wire logic        clk_i,        // core clock, 781.25 MHz (1.28 ns)
  input  wire logic        rst_ni,       // active-low asynchronous reset
  input  wire logic [7:0]  d_i,          // d0..d7 at clk_word_i, bit 0 earliest
  input  wire logic [3:0]  ea_i,         // err_a decisions of d_i[0], [2], [4], [6]
  input  wire logic [3:0]  eb_i,         // err_b decisions of d_i[0], [2], [4], [6]
  input  wire logic        psel_i,
  input  wire logic        penable_i,
  input  wire logic        pwrite_i,
  input  wire logic [7:0]  paddr_i,
  input  wire logic [31:0] pwdata_i,
  output logic [31:0]      prdata_o,
  output logic             pready_o,
  output logic             pslverr_o,
  output logic [3:0]       boost_o,
  output logic [2:0]       pw_o,
  output logic [4:0]       tap_o,        // DFE tap magnitude code (0: off)
  output logic [5:0]       trim_de_o,
  output logic [5:0]       trim_do_o,
  output logic [5:0]       trim_ea_o,
  output logic [5:0]       trim_eb_o,
  output logic [9:0]       tl_de_o,      // the slicers' trim lines (trim_lines): data_e,
  output logic [9:0]       tl_do_o,      //   data_o,
  output logic [9:0]       tl_ea_o,      //   err_a,
  output logic [9:0]       tl_eb_o,      //   err_b
  output logic [5:0]       thr_a_o,
  output logic [5:0]       thr_b_o,
  output logic             thr_a_sg_o,
  output logic             thr_b_sg_o,
  output logic [6:0]       ph_a_o,
  output logic [6:0]       ph_b_o,
  output logic             cal_o,
  output logic [2:0]       state_o,
  output logic [3:0]       status_o,
  output logic             lock_o,
  output logic             done_o
);
  localparam int unsigned CountW = 16;          // eom_count: one slicer, one window
  localparam int unsigned SumW   = CountW + 2;  // four counts summed

  // ------------------------------------------------ the word at clk_i
  logic [15:0] dw;
  logic [7:0]  eaw, ebw;

  deser_1to2 u_deser (
    .clk_word_i (clk_word_i),
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .d_i        (d_i),
    .ea_i       (ea_i),
    .eb_i       (eb_i),
    .d_o        (dw),
    .ea_o       (eaw),
    .eb_o       (ebw)
  );

  // ------------------------------------------------ registers
  logic        r_start, r_auto_start, r_force_ctle, r_force_trim, r_force_mask;
  logic        r_skip_cal, r_skip_adapt, r_clear_errors;
  logic [3:0]  r_f_boost;
  logic [2:0]  r_f_pw;
  logic [23:0] r_f_trims;
  logic [5:0]  r_f_v, r_f_h;
  logic [15:0] r_eom_bits;
  logic [5:0]  r_cfg_v, r_cfg_hmax;
  logic [7:0]  r_cfg_thr;
  logic [15:0] r_cal_ndec, r_cal_settle;
  logic [15:0] r_thr_settle;
  logic [15:0] r_cal_ndec2;
  logic [23:0] r_tmo_cal, r_tmo_adapt, r_tmo_lock;
  logic [5:0]  r_vmin, r_hmin;
  logic [4:0]  r_chk_log, r_win_log;
  logic [7:0]  r_err_max;
  logic [1:0]  r_dfe_mode;
  logic [4:0]  r_f_tap;

  // ------------------------------------------------ sequencer's nets
  logic              cal_start, cal_abort, cal_done;
  logic              cal_eom_own, cal_eom_start, cal_eom_keep_a;
  logic [16:0]       cal_eom_wait;
  logic [15:0]       cal_eom_nbits;
  logic [7:0]        cal_dec;
  logic [3:0]        cal_flags;
  logic [5:0]        cal_de, cal_do, cal_ea, cal_eb;
  logic              ad_start, ad_abort, ad_done;
  logic [3:0]        ad_boost;
  logic [2:0]        ad_pw;
  logic [5:0]        ad_v, ad_h;
  logic              ad_win;
  logic [4:0]        ad_tap;
  logic              ad_tscan;
  logic              ad_eom_start;
  logic [16:0]       ad_eom_wait;
  logic              mon_start;
  logic              eom_busy, eom_done;
  logic [CountW-1:0] eom_a, eom_b;
  logic              prbs_lock, prbs_count, prbs_clear;
  logic [31:0]       prbs_err;
  logic [4:0]        prbs_err_bits;
  logic              seq_lock;
  logic [23:0]       trims;
  logic [5:0]        mask_v, mask_h;
  logic              mask_win, mask_zero;
  logic [3:0]        seq_flags;
  logic [31:0]       eom_count_val;
  logic [23:0]       train_cycles;
  // Outputs of the engines that the top does not use (Verilator's lint passes
  // over nets named unused_*).
  logic              unused_cal_busy, unused_ad_busy, unused_ad_conv, unused_ad_final;
  logic              unused_ad_meas_done;
  logic [15:0]       unused_ad_steps;
  logic [SumW-1:0]   unused_ad_me;

  // ------------------------------------------------ PRBS7 checker
  prbs7_check #(
    .LOCK_WORDS   (8),
    .UNLOCK_WORDS (4),
    .CNT_W        (32)
  ) u_prbs (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .word_i     (dw),
    .count_en_i (prbs_count),
    .clear_i    (prbs_clear || r_clear_errors),
    .lock_o     (prbs_lock),
    .err_cnt_o  (prbs_err),
    .err_bits_o (prbs_err_bits)
  );

  // ------------------------------------------------ mask violation counter
  // Shared: the trim search's decision counts while offset_cal owns it (the
  // sequencer's calibration state), the adaptation's and the monitor's
  // violation counts otherwise (no wait, EOM_BITS even bits).
  eom_count #(
    .COUNT_W (CountW)
  ) u_eom (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .start_i   (cal_eom_start || ad_eom_start || mon_start),
    .wait_i    (cal_eom_own ? cal_eom_wait : ad_eom_start ? ad_eom_wait : 17'd0),
    .nbits_i   (cal_eom_own ? cal_eom_nbits : r_eom_bits),
    .cal_i     (cal_eom_own),
    .keep_a_i  (cal_eom_keep_a),
    .d_i       (dw),
    .ea_i      (eaw),
    .eb_i      (ebw),
    .dec_i     (cal_dec),
    .busy_o    (eom_busy),
    .done_o    (eom_done),
    .count_a_o (eom_a),
    .count_b_o (eom_b)
  );

  // ------------------------------------------------ offset calibration
  offset_cal u_cal (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .start_i   (cal_start),
    .abort_i   (cal_abort),
    .clear_i   (prbs_clear),     // a start of the sequence (the sequencer's, a cycle late)
    .ndec_i    (r_cal_ndec),
    .ndec2_i   (r_cal_ndec2),
    .settle_i  (r_cal_settle),
    .thr_settle_i (r_thr_settle),
    .d_i       (dw),
    .ea_i      (eaw),
    .eb_i      (ebw),
    .eom_own_o    (cal_eom_own),
    .eom_start_o  (cal_eom_start),
    .eom_wait_o   (cal_eom_wait),
    .eom_nbits_o  (cal_eom_nbits),
    .eom_keep_a_o (cal_eom_keep_a),
    .dec_o        (cal_dec),
    .eom_done_i   (eom_done),
    .eom_a_i      (eom_a),
    .eom_b_i      (eom_b),
    .busy_o    (unused_cal_busy),  // the sequencer follows done and its own state
    .done_o    (cal_done),
    .flags_o   (cal_flags),
    .trim_de_o (cal_de),
    .trim_do_o (cal_do),
    .trim_ea_o (cal_ea),
    .trim_eb_o (cal_eb)
  );

  // ------------------------------------------------ adaptation
  adapt_search #(
    .COUNT_W   (CountW),
    .MAX_STEPS (4095)
  ) u_adapt (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .start_i      (ad_start),
    .abort_i      (ad_abort),
    .v0_i         (r_cfg_v),
    .hmax_i       (r_cfg_hmax),
    .thr_i        (r_cfg_thr),
    .settle_i     (r_cal_settle),
    .thr_settle_i (r_thr_settle),
    .dfe_i        (r_dfe_mode == 2'd1),
    .cap_i        (r_dfe_mode == 2'd1 || r_dfe_mode == 2'd2),
    .eom_start_o  (ad_eom_start),
    .eom_wait_o   (ad_eom_wait),
    .eom_done_i   (eom_done),
    .eom_a_i      (eom_a),
    .eom_b_i      (eom_b),
    .boost_o      (ad_boost),
    .pw_o         (ad_pw),
    .tap_o        (ad_tap),
    .tscan_o      (ad_tscan),
    .v_o          (ad_v),
    .h_o          (ad_h),
    .win_o        (ad_win),
    .busy_o       (unused_ad_busy),  // the sequencer follows done and its own state
    .done_o       (ad_done),
    .converged_o  (unused_ad_conv),  // not in the register map (nor final, steps, me)
    .final_o      (unused_ad_final),
    .meas_done_o  (unused_ad_meas_done),  // the training trace's (model/tb_lane.sv)
    .steps_o      (unused_ad_steps),
    .me_o         (unused_ad_me)
  );

  // ------------------------------------------------ sequencer
  sequencer #(
    .SUM_W (SumW)
  ) u_seq (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .start_i        (r_start),
    .auto_start_i   (r_auto_start),
    .force_ctle_i   (r_force_ctle),
    .force_trim_i   (r_force_trim),
    .force_mask_i   (r_force_mask),
    .skip_cal_i     (r_skip_cal),
    .skip_adapt_i   (r_skip_adapt),
    .f_boost_i      (r_f_boost),
    .f_pw_i         (r_f_pw),
    .f_trims_i      (r_f_trims),
    .f_v_i          (r_f_v),
    .f_h_i          (r_f_h),
    .tmo_cal_i      (r_tmo_cal),
    .tmo_adapt_i    (r_tmo_adapt),
    .tmo_lock_i     (r_tmo_lock),
    .vmin_i         (r_vmin),
    .hmin_i         (r_hmin),
    .chk_log_i      (r_chk_log),
    .err_max_i      (r_err_max),
    .win_log_i      (r_win_log),
    .dfe_mode_i     (r_dfe_mode),
    .f_tap_i        (r_f_tap),
    .cal_start_o    (cal_start),
    .cal_abort_o    (cal_abort),
    .cal_done_i     (cal_done),
    .cal_flags_i    (cal_flags),
    .cal_trims_i    ({cal_eb, cal_ea, cal_do, cal_de}),
    .ad_start_o     (ad_start),
    .ad_abort_o     (ad_abort),
    .ad_done_i      (ad_done),
    .ad_boost_i     (ad_boost),
    .ad_pw_i        (ad_pw),
    .ad_v_i         (ad_v),
    .ad_h_i         (ad_h),
    .ad_win_i       (ad_win),
    .ad_tap_i       (ad_tap),
    .ad_tscan_i     (ad_tscan),
    .mon_start_o    (mon_start),
    .eom_busy_i     (eom_busy),
    .eom_done_i     (eom_done),
    .eom_a_i        (eom_a),
    .eom_b_i        (eom_b),
    .lock_i         (prbs_lock),
    .err_bits_i     (prbs_err_bits),
    .prbs_count_o   (prbs_count),
    .prbs_clear_o   (prbs_clear),
    .boost_o        (boost_o),
    .pw_o           (pw_o),
    .tap_o          (tap_o),
    .trims_o        (trims),
    .mask_v_o       (mask_v),
    .mask_h_o       (mask_h),
    .mask_win_o     (mask_win),
    .mask_zero_o    (mask_zero),
    .cal_o          (cal_o),
    .state_o        (state_o),
    .status_o       (status_o),
    .lock_o         (seq_lock),
    .done_o         (done_o),
    .flags_o        (seq_flags),
    .eom_count_o    (eom_count_val),
    .train_cycles_o (train_cycles)
  );

  assign trim_de_o = trims[5:0];
  assign trim_do_o = trims[11:6];
  assign trim_ea_o = trims[17:12];
  assign trim_eb_o = trims[23:18];
  assign lock_o    = seq_lock;

  // ------------------------------------------------ the trims to the slicers' trim lines
  trim_lines u_tl_de (.trim_i (trims[5:0]),   .lines_o (tl_de_o));
  trim_lines u_tl_do (.trim_i (trims[11:6]),  .lines_o (tl_do_o));
  trim_lines u_tl_ea (.trim_i (trims[17:12]), .lines_o (tl_ea_o));
  trim_lines u_tl_eb (.trim_i (trims[23:18]), .lines_o (tl_eb_o));

  // ------------------------------------------------ mask
  mask_ctrl u_mask (
    .v_i        (mask_v),
    .h_i        (mask_h),
    .win_i      (mask_win),
    .zero_i     (mask_zero),
    .thr_a_o    (thr_a_o),
    .thr_a_sg_o (thr_a_sg_o),
    .thr_b_o    (thr_b_o),
    .thr_b_sg_o (thr_b_sg_o),
    .ph_a_o     (ph_a_o),
    .ph_b_o     (ph_b_o)
  );

  // ------------------------------------------------ register port
  regs u_regs (
    .clk_i          (clk_i),
    .rst_ni         (rst_ni),
    .psel_i         (psel_i),
    .penable_i      (penable_i),
    .pwrite_i       (pwrite_i),
    .paddr_i        (paddr_i),
    .pwdata_i       (pwdata_i),
    .prdata_o       (prdata_o),
    .pready_o       (pready_o),
    .pslverr_o      (pslverr_o),
    .start_o        (r_start),
    .auto_start_o   (r_auto_start),
    .force_ctle_o   (r_force_ctle),
    .force_trim_o   (r_force_trim),
    .force_mask_o   (r_force_mask),
    .skip_cal_o     (r_skip_cal),
    .skip_adapt_o   (r_skip_adapt),
    .clear_errors_o (r_clear_errors),
    .f_boost_o      (r_f_boost),
    .f_pw_o         (r_f_pw),
    .f_trims_o      (r_f_trims),
    .f_v_o          (r_f_v),
    .f_h_o          (r_f_h),
    .eom_bits_o     (r_eom_bits),
    .cfg_v_o        (r_cfg_v),
    .cfg_hmax_o     (r_cfg_hmax),
    .cfg_thr_o      (r_cfg_thr),
    .cal_ndec_o     (r_cal_ndec),
    .cal_settle_o   (r_cal_settle),
    .thr_settle_o   (r_thr_settle),
    .cal_ndec2_o    (r_cal_ndec2),
    .tmo_cal_o      (r_tmo_cal),
    .tmo_adapt_o    (r_tmo_adapt),
    .tmo_lock_o     (r_tmo_lock),
    .vmin_o         (r_vmin),
    .hmin_o         (r_hmin),
    .chk_log_o      (r_chk_log),
    .err_max_o      (r_err_max),
    .win_log_o      (r_win_log),
    .dfe_mode_o     (r_dfe_mode),
    .f_tap_o        (r_f_tap),
    .state_i        (state_o),
    .status_i       (status_o),
    .lock_i         (seq_lock),
    .chk_lock_i     (prbs_lock),
    .done_i         (done_o),
    .flags_i        (seq_flags),
    .boost_i        (boost_o),
    .pw_i           (pw_o),
    .mask_h_i       (mask_h),
    .mask_v_i       (mask_v),
    .trims_i        (trims),
    .tap_i          (tap_o),
    .prbs_err_i     (prbs_err),
    .eom_count_i    (eom_count_val),
    .train_cycles_i (train_cycles)
  );

`ifndef SYNTHESIS
  // Invariants of the outputs, checked at every core-clock edge out of reset.
  function automatic logic trim_ok(input logic [5:0] t);
    // sign and magnitude, -31..+31: any 6-bit code is; "-0" is not produced
    return !(t[5] && t[4:0] == 5'd0);
  endfunction

  logic [2:0] state_prev_q;   // state_o one cycle before (cal_o is registered from it)
  logic       chk_lock_prev_q; // the PRBS7 checker's lock one cycle before
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      state_prev_q    <= 3'd0;
      chk_lock_prev_q <= 1'b0;
    end else begin
      state_prev_q    <= state_o;
      chk_lock_prev_q <= prbs_lock;
      StateLegal: assert (state_o <= 3'd5)
        else $error("unmurk_ctrl: state %0d is not a state", state_o);
      StatusLegal: assert (status_o <= 4'd5 || status_o >= 4'd8)
        else $error("unmurk_ctrl: status %0d is not a status code", status_o);
      DoneStatus: assert (!done_o || status_o >= 4'd4)
        else $error("unmurk_ctrl: done with status %0d", status_o);
      DoneState: assert (done_o == (state_o == 3'd4 || state_o == 3'd5))
        else $error("unmurk_ctrl: done %0d in state %0d", done_o, state_o);
      FailedStatus: assert ((state_o == 3'd5) == status_o[3])
        else $error("unmurk_ctrl: state %0d with status %0d", state_o, status_o);
      LockedStatus: assert ((state_o == 3'd4) == (status_o == 4'd4))
        else $error("unmurk_ctrl: state %0d with status %0d", state_o, status_o);
      LockState: assert (lock_o == (state_o == 3'd4))
        else $error("unmurk_ctrl: lock_o %0d in state %0d", lock_o, state_o);
      // lock_o is the state's register, the sequencer's decision of the cycle before
      LockOnChecker: assert (!lock_o || chk_lock_prev_q)
        else $error("unmurk_ctrl: lock_o without the PRBS7 checker's lock a cycle before");
      CalState: assert (cal_o == (state_prev_q == 3'd1))
        else $error("unmurk_ctrl: cal_o %0d a cycle after state %0d", cal_o, state_prev_q);
      TrimsLegal: assert (trim_ok(trim_de_o) && trim_ok(trim_do_o) && trim_ok(trim_ea_o)
                          && trim_ok(trim_eb_o))
        else $error("unmurk_ctrl: a trim is -0 (%h %h %h %h)", trim_de_o, trim_do_o,
                    trim_ea_o, trim_eb_o);
      // err_a takes +V, err_b -V (or +0 at calibration): the mask is symmetric.
      ThrSigns: assert (!thr_a_sg_o && (thr_b_sg_o || thr_b_o == 6'd0) && thr_a_o == thr_b_o)
        else $error("unmurk_ctrl: thresholds +%0d / %s%0d break the mask", thr_a_o,
                    thr_b_sg_o ? "-" : "+", thr_b_o);
      PhaseSym: assert (ph_a_o == 7'(-ph_b_o) && ph_a_o != 7'h40)
        else $error("unmurk_ctrl: phases %0d, %0d are not -H, +H", $signed(ph_a_o),
                    $signed(ph_b_o));
      ReadyAlways: assert (pready_o)
        else $error("unmurk_ctrl: pready_o is 0");
    end
  end
`endif

endmodule

`default_nettype wire
