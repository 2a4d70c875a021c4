// regs: the control and status registers of unmurk_ctrl on an APB-style port
// (register map of the interfaces document, section "The logic:
// unmurk_ctrl").
//
// Protocol (clk_i): a setup phase (psel_i = 1, penable_i = 0) names the
// address and direction; the access phase (psel_i = 1, penable_i = 1)
// follows it and ends in the same cycle, since pready_o is 1 in every access
// phase (no wait states).  prdata_o is the read data of paddr_i, gates from
// the registers and the address (no register of its own: the access phase
// holds the address of its setup phase, so prdata_o holds the read data
// through the access phase).  pslverr_o = 1 in the access phase of a write to
// a read-only or unknown address, or a read of an unknown one, decoded from
// the access's own address and direction; such a write changes nothing.  A
// good write takes effect at the clock edge that ends its access phase.
//
// Known addresses are the word-aligned ones of the map (0x00..0x54); any
// other address (past 0x54 or with paddr_i[1:0] != 0) is unknown.  Bits of a
// RW register outside its fields are not stored and read 0.
//
// Pulses: CTRL.start and CTRL.clear_errors are not stored: a write of 1 gives
// a one-cycle pulse (start_o, clear_errors_o) in the cycle after the access
// phase; both read 0.
//
// STATUS[14] and [15] are decoded from the status code (12; 13 or 14), and
// STATUS[16] is the PRBS7 checker's own lock, beside [8], the declared lock.
//
// Timing (1.28 ns): the read multiplexer (22 words of 32 bits, an 8-bit
// address decode) lies between the address port and prdata_o, within the
// ports' budgets (flow/unmurk_ctrl.sdc: 384 ps of the cycle at each port);
// a write is an address decode and an enable.
// No parameters: the map is the interfaces document's.
`default_nettype none

module regs (
  input  wire logic        clk_i,           // core clock
  input  wire logic        rst_ni,          // active-low asynchronous reset
  // APB-style port
  input  wire logic        psel_i,
  input  wire logic        penable_i,
  input  wire logic        pwrite_i,
  input  wire logic [7:0]  paddr_i,
  input  wire logic [31:0] pwdata_i,
  output logic      [31:0] prdata_o,
  output logic             pready_o,
  output logic             pslverr_o,
  // CTRL
  output logic             start_o,         // start written 1 (pulse)
  output logic             auto_start_o,
  output logic             force_ctle_o,
  output logic             force_trim_o,
  output logic             force_mask_o,
  output logic             skip_cal_o,
  output logic             skip_adapt_o,
  output logic             clear_errors_o,  // clear_errors written 1 (pulse)
  // FORCE_CTLE, FORCE_TRIM, FORCE_MASK
  output logic      [3:0]  f_boost_o,
  output logic      [2:0]  f_pw_o,
  output logic      [23:0] f_trims_o,       // {eb, ea, do, de}, 6 bits each
  output logic      [5:0]  f_v_o,
  output logic      [5:0]  f_h_o,
  // EOM_BITS, MASK_CFG, CAL_CFG, time-outs
  output logic      [15:0] eom_bits_o,
  output logic      [5:0]  cfg_v_o,
  output logic      [5:0]  cfg_hmax_o,
  output logic      [7:0]  cfg_thr_o,
  output logic      [15:0] cal_ndec_o,
  output logic      [15:0] cal_settle_o,
  output logic      [15:0] thr_settle_o,    // THR_CFG: cycles added after a threshold change
  output logic      [15:0] cal_ndec2_o,     // CAL_CFG2
  output logic      [23:0] tmo_cal_o,
  output logic      [23:0] tmo_adapt_o,
  output logic      [23:0] tmo_lock_o,
  output logic      [5:0]  vmin_o,          // LOCK_CFG: the mask's floor at lock
  output logic      [5:0]  hmin_o,
  output logic      [4:0]  chk_log_o,       // LOCK_CFG: the lock check, 2^n core cycles
  output logic      [7:0]  err_max_o,       // LOSS_CFG: errors allowed in a mission window
  output logic      [4:0]  win_log_o,       // LOSS_CFG: the mission window, 2^n core cycles
  output logic      [1:0]  dfe_mode_o,      // DFE_CFG: 0 off, 1 adapt, 2 forced, 3 off
  output logic      [4:0]  f_tap_o,         // DFE_CFG: the forced tap code
  // read-only values
  input  wire logic [2:0]  state_i,
  input  wire logic [3:0]  status_i,
  input  wire logic        lock_i,          // the declared lock (state 4)
  input  wire logic        chk_lock_i,      // the PRBS7 checker's own lock
  input  wire logic        done_i,
  input  wire logic [3:0]  flags_i,         // trim out of range: de, do, ea, eb
  input  wire logic [3:0]  boost_i,         // driven codes
  input  wire logic [2:0]  pw_i,
  input  wire logic [5:0]  mask_h_i,        // the mask the sequencer drives to mask_ctrl
  input  wire logic [5:0]  mask_v_i,        // (mask_ctrl zeroes it during calibration)
  input  wire logic [23:0] trims_i,         // driven trims {eb, ea, do, de}
  input  wire logic [4:0]  tap_i,           // the tap code driven (tap_o)
  input  wire logic [31:0] prbs_err_i,
  input  wire logic [31:0] eom_count_i,
  input  wire logic [23:0] train_cycles_i
);

  // ------------------------------------------------ the map
  localparam logic [7:0] AddrCtrl      = 8'h00;
  localparam logic [7:0] AddrStatus    = 8'h04;
  localparam logic [7:0] AddrCodes     = 8'h08;
  localparam logic [7:0] AddrTrims     = 8'h0C;
  localparam logic [7:0] AddrFCtle     = 8'h10;
  localparam logic [7:0] AddrFTrim     = 8'h14;
  localparam logic [7:0] AddrFMask     = 8'h18;
  localparam logic [7:0] AddrEomBits   = 8'h1C;
  localparam logic [7:0] AddrMaskCfg   = 8'h20;
  localparam logic [7:0] AddrCalCfg    = 8'h24;
  localparam logic [7:0] AddrTmoCal    = 8'h28;
  localparam logic [7:0] AddrTmoAdapt  = 8'h2C;
  localparam logic [7:0] AddrTmoLock   = 8'h30;
  localparam logic [7:0] AddrPrbsErr   = 8'h34;
  localparam logic [7:0] AddrEomCount  = 8'h38;
  localparam logic [7:0] AddrTrainCyc  = 8'h3C;
  localparam logic [7:0] AddrId        = 8'h40;
  localparam logic [7:0] AddrThrCfg    = 8'h44;
  localparam logic [7:0] AddrCalCfg2   = 8'h48;
  localparam logic [7:0] AddrLockCfg   = 8'h4C;
  localparam logic [7:0] AddrLossCfg   = 8'h50;
  localparam logic [7:0] AddrDfeCfg    = 8'h54;

  localparam logic [31:0] IdValue      = 32'h554D_0001;

  // Reset values of the RW fields.
  localparam logic [15:0] EomBitsReset   = 16'd256;
  localparam logic [5:0]  MaskVReset     = 6'd14;
  localparam logic [5:0]  MaskHmaxReset  = 6'd63;
  localparam logic [7:0]  MaskThrReset   = 8'd2;
  localparam logic [15:0] CalNdecReset   = 16'd64;
  localparam logic [15:0] CalSettleReset = 16'd16;
  // THR_CFG's wait: the thr_dac's settling to a quarter of a code after a step from +14 to
  // -14 at ss, with margin (the interfaces document, THR_CFG, gives the figures).
  localparam logic [15:0] ThrSettleReset = 16'd128;
  localparam logic [15:0] CalNdec2Reset  = 16'd1024;
  localparam logic [23:0] TmoCalReset    = 24'd65536;
  localparam logic [23:0] TmoAdaptReset  = 24'd4194304;
  localparam logic [23:0] TmoLockReset   = 24'd4096;
  // LOCK_CFG and LOSS_CFG (the interfaces document, "When the logic declares lock", gives
  // the reasons in full).  The floor: V 14 codes, the adaptation's start (MASK_CFG V),
  // 25.8 to 26.2 mV at the slicers on the threshold bench at tt, ss, ff (13 codes are
  // below 25 mV), at least the specification's +-25 mV eye-width mask, so that no halving
  // of V (to 7 codes) is locked on; H 1 phase code: the monitor's centred mask reads the
  // eye at +-25 mV up to 0.30 UI narrower near 0.35 UI (the lock floors' sweep, 16 to 28 dB
  // at tt and ss), so that an eye of 0.35 UI may read H 1; H 0 (no mask width) is refused.
  localparam logic [5:0]  VminReset      = 6'd14;
  localparam logic [5:0]  HminReset      = 6'd1;
  // The lock check: 2^14 core cycles (262,144 bits, 21.0 us) with no bit error after the
  // checker locks; a lane at 4e-5 passes it with probability exp(-10.5) = 3e-5.
  localparam logic [4:0]  ChkLogReset    = 5'd14;
  // Mission: more than 15 bit errors within a window of 2^16 core cycles (1,048,576 bits,
  // 83.9 us), a rate above 1.5e-5, drop the lock (status 14).
  localparam logic [7:0]  ErrMaxReset    = 8'd15;
  localparam logic [4:0]  WinLogReset    = 5'd16;

  // ------------------------------------------------ registers
  logic        auto_start_q, force_ctle_q, force_trim_q, force_mask_q;
  logic        skip_cal_q, skip_adapt_q;
  logic        start_q, clear_q;
  logic [3:0]  f_boost_q;
  logic [2:0]  f_pw_q;
  logic [23:0] f_trims_q;
  logic [5:0]  f_v_q, f_h_q;
  logic [15:0] eom_bits_q;
  logic [5:0]  cfg_v_q, cfg_hmax_q;
  logic [7:0]  cfg_thr_q;
  logic [15:0] cal_ndec_q, cal_settle_q;
  logic [15:0] thr_settle_q;
  logic [15:0] cal_ndec2_q;
  logic [23:0] tmo_cal_q, tmo_adapt_q, tmo_lock_q;
  logic [5:0]  vmin_q, hmin_q;
  logic [4:0]  chk_log_q, win_log_q;
  logic [7:0]  err_max_q;
  logic [1:0]  dfe_mode_q;
  logic [4:0]  f_tap_q;

  // ------------------------------------------------ decode
  logic access;
  assign access = psel_i && penable_i;

  logic known, writable;   // of paddr_i
  always_comb begin : p_decode
    known    = 1'b0;
    writable = 1'b0;
    unique case (paddr_i)
      AddrCtrl, AddrFCtle, AddrFTrim, AddrFMask, AddrEomBits, AddrMaskCfg, AddrCalCfg,
      AddrTmoCal, AddrTmoAdapt, AddrTmoLock: begin
        known    = 1'b1;
        writable = 1'b1;
      end
      AddrStatus, AddrCodes, AddrTrims, AddrPrbsErr, AddrEomCount, AddrTrainCyc, AddrId: begin
        known = 1'b1;
      end
      AddrThrCfg: begin known = 1'b1; writable = 1'b1; end
      AddrCalCfg2, AddrLockCfg, AddrLossCfg, AddrDfeCfg: begin
        known    = 1'b1;
        writable = 1'b1;
      end
      default: ;
    endcase
  end

  // The value read at paddr_i (0 for an unknown address).
  logic [31:0] rmux;
  always_comb begin : p_read
    rmux = '0;
    unique case (paddr_i)
      AddrCtrl:     rmux = {24'd0, 1'b0, skip_adapt_q, skip_cal_q, force_mask_q, force_trim_q,
                            force_ctle_q, auto_start_q, 1'b0};
      AddrStatus:   rmux = {15'd0, chk_lock_i, (status_i == 4'd13) || (status_i == 4'd14),
                            status_i == 4'd12, flags_i, done_i, lock_i, status_i, 1'b0, state_i};
      AddrCodes:    rmux = {3'd0, tap_i, 2'd0, mask_v_i, 2'd0, mask_h_i, 1'b0, pw_i, boost_i};
      AddrTrims:    rmux = {2'd0, trims_i[23:18], 2'd0, trims_i[17:12], 2'd0, trims_i[11:6],
                            2'd0, trims_i[5:0]};
      AddrFCtle:    rmux = {25'd0, f_pw_q, f_boost_q};
      AddrFTrim:    rmux = {2'd0, f_trims_q[23:18], 2'd0, f_trims_q[17:12], 2'd0, f_trims_q[11:6],
                            2'd0, f_trims_q[5:0]};
      AddrFMask:    rmux = {18'd0, f_h_q, 2'd0, f_v_q};
      AddrEomBits:  rmux = {16'd0, eom_bits_q};
      AddrMaskCfg:  rmux = {8'd0, cfg_thr_q, 2'd0, cfg_hmax_q, 2'd0, cfg_v_q};
      AddrCalCfg:   rmux = {cal_settle_q, cal_ndec_q};
      AddrTmoCal:   rmux = {8'd0, tmo_cal_q};
      AddrTmoAdapt: rmux = {8'd0, tmo_adapt_q};
      AddrTmoLock:  rmux = {8'd0, tmo_lock_q};
      AddrPrbsErr:  rmux = prbs_err_i;
      AddrEomCount: rmux = eom_count_i;
      AddrTrainCyc: rmux = {8'd0, train_cycles_i};
      AddrId:       rmux = IdValue;
      AddrThrCfg:   rmux = {16'd0, thr_settle_q};
      AddrCalCfg2:  rmux = {16'd0, cal_ndec2_q};
      AddrLockCfg:  rmux = {11'd0, chk_log_q, 2'd0, hmin_q, 2'd0, vmin_q};
      AddrLossCfg:  rmux = {19'd0, win_log_q, err_max_q};
      AddrDfeCfg:   rmux = {19'd0, f_tap_q, 6'd0, dfe_mode_q};
      default:      rmux = '0;
    endcase
  end

  // A write that takes effect: the access phase of a write to a RW address.
  logic wr;
  assign wr = access && pwrite_i && writable;

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_regs
    if (!rst_ni) begin
      auto_start_q <= 1'b1;
      force_ctle_q <= 1'b0;
      force_trim_q <= 1'b0;
      force_mask_q <= 1'b0;
      skip_cal_q   <= 1'b0;
      skip_adapt_q <= 1'b0;
      start_q      <= 1'b0;
      clear_q      <= 1'b0;
      f_boost_q    <= '0;
      f_pw_q       <= '0;
      f_trims_q    <= '0;
      f_v_q        <= '0;
      f_h_q        <= '0;
      eom_bits_q   <= EomBitsReset;
      cfg_v_q      <= MaskVReset;
      cfg_hmax_q   <= MaskHmaxReset;
      cfg_thr_q    <= MaskThrReset;
      cal_ndec_q   <= CalNdecReset;
      cal_settle_q <= CalSettleReset;
      thr_settle_q <= ThrSettleReset;
      cal_ndec2_q  <= CalNdec2Reset;
      tmo_cal_q    <= TmoCalReset;
      tmo_adapt_q  <= TmoAdaptReset;
      tmo_lock_q   <= TmoLockReset;
      vmin_q       <= VminReset;
      hmin_q       <= HminReset;
      chk_log_q    <= ChkLogReset;
      err_max_q    <= ErrMaxReset;
      win_log_q    <= WinLogReset;
      dfe_mode_q   <= '0;
      f_tap_q      <= '0;
    end else begin
      start_q <= 1'b0;
      clear_q <= 1'b0;
      if (wr) begin
        unique case (paddr_i)
          AddrCtrl: begin
            start_q      <= pwdata_i[0];
            auto_start_q <= pwdata_i[1];
            force_ctle_q <= pwdata_i[2];
            force_trim_q <= pwdata_i[3];
            force_mask_q <= pwdata_i[4];
            skip_cal_q   <= pwdata_i[5];
            skip_adapt_q <= pwdata_i[6];
            clear_q      <= pwdata_i[7];
          end
          AddrFCtle: begin
            f_boost_q <= pwdata_i[3:0];
            f_pw_q    <= pwdata_i[6:4];
          end
          AddrFTrim:    f_trims_q <= {pwdata_i[29:24], pwdata_i[21:16], pwdata_i[13:8],
                                      pwdata_i[5:0]};
          AddrFMask: begin
            f_v_q <= pwdata_i[5:0];
            f_h_q <= pwdata_i[13:8];
          end
          AddrEomBits:  eom_bits_q <= pwdata_i[15:0];
          AddrMaskCfg: begin
            cfg_v_q    <= pwdata_i[5:0];
            cfg_hmax_q <= pwdata_i[13:8];
            cfg_thr_q  <= pwdata_i[23:16];
          end
          AddrCalCfg: begin
            cal_ndec_q   <= pwdata_i[15:0];
            cal_settle_q <= pwdata_i[31:16];
          end
          AddrTmoCal:   tmo_cal_q   <= pwdata_i[23:0];
          AddrTmoAdapt: tmo_adapt_q <= pwdata_i[23:0];
          AddrTmoLock:  tmo_lock_q  <= pwdata_i[23:0];
          AddrThrCfg:   thr_settle_q <= pwdata_i[15:0];
          AddrCalCfg2:  cal_ndec2_q <= pwdata_i[15:0];
          AddrLockCfg: begin
            vmin_q    <= pwdata_i[5:0];
            hmin_q    <= pwdata_i[13:8];
            chk_log_q <= pwdata_i[20:16];
          end
          AddrLossCfg: begin
            err_max_q <= pwdata_i[7:0];
            win_log_q <= pwdata_i[12:8];
          end
          AddrDfeCfg: begin
            dfe_mode_q <= pwdata_i[1:0];
            f_tap_q    <= pwdata_i[12:8];
          end
          default: ;   // not writable: wr is 0
        endcase
      end
    end
  end

  // ------------------------------------------------ outputs
  assign prdata_o  = rmux;
  assign pready_o  = 1'b1;
  assign pslverr_o = access && (pwrite_i ? !writable : !known);

  assign start_o        = start_q;
  assign auto_start_o   = auto_start_q;
  assign force_ctle_o   = force_ctle_q;
  assign force_trim_o   = force_trim_q;
  assign force_mask_o   = force_mask_q;
  assign skip_cal_o     = skip_cal_q;
  assign skip_adapt_o   = skip_adapt_q;
  assign clear_errors_o = clear_q;
  assign f_boost_o      = f_boost_q;
  assign f_pw_o         = f_pw_q;
  assign f_trims_o      = f_trims_q;
  assign f_v_o          = f_v_q;
  assign f_h_o          = f_h_q;
  assign eom_bits_o     = eom_bits_q;
  assign cfg_v_o        = cfg_v_q;
  assign cfg_hmax_o     = cfg_hmax_q;
  assign cfg_thr_o      = cfg_thr_q;
  assign cal_ndec_o     = cal_ndec_q;
  assign cal_settle_o   = cal_settle_q;
  assign thr_settle_o   = thr_settle_q;
  assign cal_ndec2_o    = cal_ndec2_q;
  assign tmo_cal_o      = tmo_cal_q;
  assign tmo_adapt_o    = tmo_adapt_q;
  assign tmo_lock_o     = tmo_lock_q;
  assign vmin_o         = vmin_q;
  assign hmin_o         = hmin_q;
  assign chk_log_o      = chk_log_q;
  assign err_max_o      = err_max_q;
  assign win_log_o      = win_log_q;
  assign dfe_mode_o     = dfe_mode_q;
  assign f_tap_o        = f_tap_q;

`ifndef SYNTHESIS
  // An access phase follows a setup phase of the same address and direction
  // (the APB rule; prdata_o and pslverr_o are of the access phase's own address).
  logic       setup_q;
  logic [7:0] setup_addr_q;
  logic       setup_wr_q;
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      setup_q      <= 1'b0;
      setup_addr_q <= '0;
      setup_wr_q   <= 1'b0;
    end else begin
      if (access) begin
        AccessAfterSetup: assert (setup_q && setup_addr_q == paddr_i && setup_wr_q == pwrite_i)
          else $error("regs: access phase at 0x%02h without a setup phase of the same access",
                      paddr_i);
      end
      setup_q      <= psel_i && !penable_i;
      setup_addr_q <= paddr_i;
      setup_wr_q   <= pwrite_i;
    end
  end
`endif

endmodule

`default_nettype wire
