// tb_logic: the `logic` bench's top (Verilator): the real unmurk_ctrl inside the
// real-number lane (model/lane_model.sv), its loops closed around the models,
// one self-checking case a run.  Built and run by benches/logic.py.
//
// Plusargs: +params=PATH (the model parameter file, read by the models),
// +case=NAME (below), +channel=8|12|16 (default 8: the channel record
// ch8_taps, ch12_taps or ch16_taps of the file, whatever its loss), +seed=N
// (the models' noise seed, default the file's), +mission_bits=N (default
// 1048576), +max_cycles=N (core cycles a case may take before it fails,
// default 400000), +tol=N (trim tolerance in codes, default 1), +floor=v|h
// (noeye: the floor the adapted mask must miss), +lock_cfg=HEX (noeye: LOCK_CFG
// written right after reset, a host's floors in place of the reset values),
// +dfe_cfg=HEX (train, errors, noeye: DFE_CFG written right after reset, while
// the calibration runs, and read back; the checks of the DFE below).
// Cases (noise and jitter on in all, PRBS7 unless stated):
//   train    from reset with the registers at their reset values
//            (auto_start): calibration, adaptation, lock.  Checks: done with
//            status 4, state 4, lock, STATUS[16:14] 100 (the checker locked,
//            neither failure flag); each trim within tol codes of the code
//            nearest the slicer's planted offset (the trim table and offsets
//            of the parameter file, zero input); adapt_search's confirming
//            measurement of the adapted code at its final H: the larger of
//            its two side counts (adapt_search's me_q) at or below the
//            MASK_CFG threshold; then mission_bits more bits: PRBS_ERR 0, no
//            loss of lock, the monitor's EOM_COUNT at or below the threshold.
//            With +dfe_cfg (DFE_CFG read back as written, in state 1): mode 1
//            (adapt) a tap scan ran (status 5 seen) and tap_o equals
//            CODES[28:24] and is not 0; mode 2 (forced) tap_o and
//            CODES[28:24] are the forced code, the tap in adaptation never
//            above it and no tap scan (status 5 never seen); in both the
//            final H at most adapt_search's EARLY_MAX - 1 (the monitor's
//            early phase within the settled tap), and tap_o 0 whenever cal_o
//            is 1.
//   offset   as train, on a set with an offset beyond the trim range on one
//            slicer (err_a): done with status 9, state 5, STATUS[13:10] with
//            that slicer's bit alone, and the other three trims found (within
//            tol); err_a's trim at -31.  Prints FLAG trim_fail 1 when all of
//            these hold, else 0.
//   nolock   the transmitter sends PRBS9 (never PRBS7).  TIMEOUT_LOCK written
//            (300 cycles, read back), then CTRL.start: done with status 11,
//            state 5, no lock, and exactly 301 core cycles in state 3 (the
//            time-out's limit + 1).
//   force    FORCE_CTLE, FORCE_TRIM, FORCE_MASK written, then CTRL with the
//            three force bits, skip_cal, skip_adapt and start: the outputs
//            (boost, pw, four trims, thresholds and signs, phases of window
//            0) and CODES / TRIMS are the forced values; the forced V (9)
//            is below LOCK_CFG's floor (14), so the sequence ends in status
//            12 with no lock; once done, writes
//            to a read-only address (STATUS) and to unknown ones (past the
//            map, aliases of mapped ones, unaligned) give pslverr, a read of
//            an unknown address gives pslverr, and every register reads the
//            same before and after (EOM_COUNT, which the monitor rewrites,
//            left out); pready 1 in every access phase; CAL_CFG2 reads its
//            reset value 1024 and keeps bits 15:0 of a write; LOCK_CFG and
//            LOSS_CFG read their reset values and keep only their fields;
//            DFE_CFG reads 0 (its reset value), keeps only [12:8] and [1:0]
//            of a write of all ones, and tap_o and CODES[28:24] are 0 in its
//            modes 0 and 3 and its forced code (21) in mode 2.
//   errors   as train to lock; then 5 single-bit flips at the transmitter,
//            1024 bits apart: PRBS_ERR reads 5 more than before; CTRL with
//            clear_errors: PRBS_ERR 0 with the state still 4; 3 more flips:
//            PRBS_ERR 3 (8 errors in all, within LOSS_CFG's 15 a window:
//            the lock holds).
//   noeye    from reset as train, on a channel whose eye does not open at
//            LOCK_CFG's floor: done with status 12, state 5, lock 0,
//            STATUS[14] 1 and [15] 0, the driven mask (CODES) below the floor
//            named by +floor (v: V < the V floor; h: V at or above its floor
//            and H below the H floor), and the lock never declared (lock_o
//            and state 4 never seen).  With +lock_cfg, LOCK_CFG is written
//            (and read back) right after reset: the floors compared are its.
//            With +dfe_cfg, the DFE's checks as in train.  Prints FLAG no_eye
//            1 when it ended in status 12 with STATUS[15:14] 01, never
//            locked, else 0.
//   lockerr  from reset as train; once the state is 3 (waiting for lock),
//            a single-bit flip at the transmitter every 1024 bits: the lock
//            check sees an error, done with status 13, state 5, lock 0,
//            STATUS[15] 1, PRBS_ERR at least 1, and the lock never declared.
//   errdrop  as train to lock; then a single-bit flip at the transmitter
//            every 1024 bits until the state leaves 4 (at most 64 flips):
//            status 14, state 5, lock_o and STATUS[8] 0, STATUS[15] 1, the
//            PRBS7 checker itself still locked (STATUS[16] 1), PRBS_ERR equal
//            to the flips made, and those exactly LOSS_CFG's limit + 1 (the
//            flips span far less than a window, wherever they fall).
//   errstraddle as train to lock; then LOSS_CFG's limit of single-bit flips
//            (1024 bits apart) ending 300 core cycles before the end of the
//            first window of 2^LOSS_CFG[12:8] cycles counted from the entry
//            into state 4, and from 300 cycles after that end as many again,
//            until the state leaves 4: windows one after the other from the
//            entry would hold the limit each and keep the lock; a window of
//            the documented length that holds both clusters holds more, so
//            the lock must drop: status 14, state 5, lock_o 0, STATUS[16:14]
//            110, PRBS_ERR equal to the flips made, and those exactly the
//            limit + 1 (the first flip after the window's end).
//   adapttmo from reset as train; TIMEOUT_ADAPT written right after reset
//            (+tmo_adapt, default 1000; read back, in state 1) and DFE_CFG
//            with +dfe_cfg: done with status +status (default 10; 15 with
//            DFE_CFG mode 1), state 5, lock 0, exactly the limit + 1 core
//            cycles in state 2, and the lock never declared.
// Prints one line a check, "CHECK case ok|FAIL: what", a line "INFO ..."
// with the run's figures of interest, "RESULT case pass|fail", and the end
// marker "tb_logic: end".  Assertions (below) stop the run with an error.
`default_nettype none

module tb_logic;
  timeunit 1ps;
  timeprecision 1fs;

  import model_params::*;

  // ------------------------------------------------------------ the lane
  logic        rst_n = 1'b0;
  logic [1:0]  chan = 2'd0;
  logic [1:0]  tx_mode = 2'd0;
  logic        flip = 1'b0;
  logic        noise_en = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        clk_word, clk;
  logic [3:0]  boost;
  logic [2:0]  pw;
  logic [5:0]  trim_de, trim_do, trim_ea, trim_eb, thr_a, thr_b;
  logic        thr_a_sg, thr_b_sg, cal, lock, done, ready;
  logic [6:0]  ph_a, ph_b;
  logic [2:0]  state;
  logic [3:0]  status;
  logic [63:0] tx_bits, word;
  logic [7:0]  d;
  logic [3:0]  ea, eb;
  logic [31:0] latency;
  logic [4:0]  tap;            // the DFE tap code (the logic's tap_o)

  lane_model u_lane (
    .rst_ni (rst_n), .chan_i (chan), .tx_mode_i (tx_mode), .flip_i (flip),
    .noise_en_i (noise_en), .ovr_en_i (1'b0), .ovr_boost_i (4'd0), .ovr_pw_i (3'd0),
    .ovr_trim_de_i (6'd0), .ovr_trim_do_i (6'd0), .ovr_trim_ea_i (6'd0),
    .ovr_trim_eb_i (6'd0), .ovr_thr_a_i (6'd0), .ovr_thr_b_i (6'd0),
    .ovr_thr_a_sg_i (1'b0), .ovr_thr_b_sg_i (1'b0), .ovr_ph_a_i (7'd0),
    .ovr_ph_b_i (7'd0), .ovr_cal_i (1'b0), .ovr_tap_i (5'd0), .tap_o (tap),
    .psel_i (psel), .penable_i (penable), .pwrite_i (pwrite), .paddr_i (paddr),
    .pwdata_i (pwdata), .prdata_o (prdata), .pready_o (pready), .pslverr_o (pslverr),
    .clk_word_o (clk_word), .clk_o (clk),
    .boost_o (boost), .pw_o (pw), .trim_de_o (trim_de), .trim_do_o (trim_do),
    .trim_ea_o (trim_ea), .trim_eb_o (trim_eb), .thr_a_o (thr_a), .thr_b_o (thr_b),
    .thr_a_sg_o (thr_a_sg), .thr_b_sg_o (thr_b_sg), .ph_a_o (ph_a), .ph_b_o (ph_b),
    .cal_o (cal), .state_o (state), .status_o (status), .lock_o (lock), .done_o (done),
    .ready_o (ready), .tx_bits_o (tx_bits), .word_o (word), .d_o (d), .ea_o (ea),
    .eb_o (eb), .latency_o (latency)
  );

  // ------------------------------------------------------------ register map
  localparam logic [7:0] A_CTRL = 8'h00, A_STATUS = 8'h04, A_CODES = 8'h08, A_TRIMS = 8'h0C,
                         A_FCTLE = 8'h10, A_FTRIM = 8'h14, A_FMASK = 8'h18, A_EOMBITS = 8'h1C,
                         A_MASKCFG = 8'h20, A_CALCFG = 8'h24, A_TMOCAL = 8'h28,
                         A_TMOADAPT = 8'h2C, A_TMOLOCK = 8'h30, A_PRBSERR = 8'h34,
                         A_EOMCOUNT = 8'h38, A_TRAINCYC = 8'h3C, A_ID = 8'h40,
                         A_THRCFG = 8'h44;
  localparam logic [7:0] A_CALCFG2 = 8'h48, A_LOCKCFG = 8'h4C, A_LOSSCFG = 8'h50,
                         A_DFECFG = 8'h54;
  localparam int         NREGS = 22;    // 0x00 .. 0x54

  // ------------------------------------------------------------ bookkeeping
  string  case_name = "none";
  int     nfail = 0;
  longint cyc = 0;            // core cycles since time 0
  longint lock_cycles = 0;    // core cycles in state 3 since the counter was cleared
  longint adapt_cycles = 0;   // core cycles in state 2 since time 0
  longint lock_drops = 0;     // falls of lock_o while counted
  bit     count_drops = 1'b0;
  logic   lock_q = 1'b0;
  bit     ever_locked = 1'b0; // lock_o or state 4 seen since time 0
  longint mission_entry = -1; // cyc of the first cycle in state 4 (-1: none yet)
  bit     tap_in_cal = 1'b0;  // a tap other than 0 driven while cal_o = 1
  bit     seen_st5 = 1'b0;    // status 5 (the tap scan) seen
  int     tap_max = 0;        // the largest tap driven in adaptation

  always @(posedge clk) begin
    cyc <= cyc + 1;
    if (state == 3'd4 && mission_entry < 0) mission_entry <= cyc;
    if (state == 3'd3) lock_cycles <= lock_cycles + 1;
    if (state == 3'd2) adapt_cycles <= adapt_cycles + 1;
    lock_q <= lock;
    if (count_drops && lock_q && !lock) lock_drops <= lock_drops + 1;
    if (lock === 1'b1 || state == 3'd4) ever_locked <= 1'b1;
    if (cal === 1'b1 && tap != 5'd0) tap_in_cal <= 1'b1;
    if (status == 4'd5) seen_st5 <= 1'b1;
    if (state == 3'd2 && int'(tap) > tap_max) tap_max <= int'(tap);
  end

  function automatic void check(bit ok, string what);
    string verdict;
    if (ok) verdict = "ok";
    else    verdict = "FAIL";
    $display("CHECK %s %s: %s", case_name, verdict, what);
    if (!ok) nfail++;
  endfunction

  // ------------------------------------------------------------ assertions
  // pready is 1 in every access phase; done only with a final status; the
  // error slicers' thresholds keep the mask's signs; cal_o only in
  // calibration (state 1, a cycle later).
  ReadyInAccess: assert property (@(posedge clk) disable iff (!rst_n)
                                  (psel && penable) |-> pready)
    else $error("tb_logic: pready is 0 in an access phase");
  DoneFinal: assert property (@(posedge clk) disable iff (!rst_n)
                              done |-> (status == 4'd4 || status[3]))
    else $error("tb_logic: done with status %0d", status);
  MaskSigns: assert property (@(posedge clk) disable iff (!rst_n)
                              !thr_a_sg && (thr_b_sg || thr_b == 6'd0))
    else $error("tb_logic: threshold signs %0d/%0d", thr_a_sg, thr_b_sg);
  CalOnlyInCal: assert property (@(posedge clk) disable iff (!rst_n)
                                 cal |-> $past(state) == 3'd1)
    else $error("tb_logic: cal_o outside calibration");

  // ------------------------------------------------------------ APB (away from the edges)
  // Mid-cycle of the core clock: the first falling word-clock edge after its
  // rising edge, a quarter core cycle from every edge of both clocks.
  task automatic mid_cycle();
    @(posedge clk);
    @(negedge clk_word);
  endtask

  task automatic apb(input logic wr, input logic [7:0] a, input logic [31:0] wdata,
                     output logic [31:0] rdata, output logic err);
    mid_cycle();
    psel = 1'b1; penable = 1'b0; pwrite = wr; paddr = a; pwdata = wdata;
    mid_cycle();
    penable = 1'b1;
    @(negedge clk_word);                    // late in the access phase
    if (pready !== 1'b1) check(1'b0, $sformatf("pready 1 in the access phase at 0x%02h", a));
    err   = pslverr;
    rdata = prdata;
    mid_cycle();
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic rd(input logic [7:0] a, output logic [31:0] v);
    logic e;
    apb(1'b0, a, 32'h0, v, e);
    if (e) check(1'b0, $sformatf("a read of 0x%02h gives no pslverr", a));
  endtask

  task automatic wr(input logic [7:0] a, input logic [31:0] v);
    logic e;
    logic [31:0] r;
    apb(1'b1, a, v, r, e);
    if (e) check(1'b0, $sformatf("a write of 0x%02h gives no pslverr", a));
  endtask

  task automatic cycles(input longint n);
    repeat (int'(n)) @(posedge clk);
  endtask

  // ------------------------------------------------------------ helpers
  function automatic int sval(logic [5:0] t);   // {sign, magnitude} to its value
    return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
  endfunction

  // The trim nearest slicer s's 50 % point at zero input: the code whose
  // trip point (trim table plus the planted offset) is nearest 0.
  function automatic int expected_trim(int s);
    int  best = 0;
    real bv = 1.0e9;
    for (int t = -31; t <= 31; t++) begin
      real v = sl_trim_trip_v[t + 31] + sl_offset_v[s];
      if (v < 0.0) v = -v;
      if (v < bv) begin
        bv = v;
        best = t;
      end
    end
    return best;
  endfunction

  function automatic bit in_range(int s);   // the offset can be trimmed
    return (sl_trim_trip_v[0] + sl_offset_v[s] <= 0.0) &&
           (sl_trim_trip_v[62] + sl_offset_v[s] >= 0.0);
  endfunction

  longint max_cycles = 400000;
  longint mission_bits = 1048576;
  int     tol = 1;

  task automatic release_reset();
    repeat (8) mid_cycle();
    rst_n = 1'b1;
  endtask

  // Wait for done_o, at most max_cycles from now; returns 1 when it came.
  task automatic wait_done(output bit ok);
    longint c0 = cyc;
    ok = 1'b0;
    while (cyc - c0 < max_cycles) begin
      @(posedge clk);
      if (done === 1'b1) begin
        ok = 1'b1;
        break;
      end
    end
  endtask

  task automatic flip_bit();
    mid_cycle();
    flip = 1'b1;
    mid_cycle();
    flip = 1'b0;
  endtask

  string slname[4] = '{"de", "do", "ea", "eb"};

  // The four trims as TRIMS reads them, checked against the expected codes
  // (skip: a slicer left out of the check).
  task automatic check_trims(input logic [31:0] r, input int skip);
    logic [5:0] t[4];
    t[0] = r[5:0]; t[1] = r[13:8]; t[2] = r[21:16]; t[3] = r[29:24];
    for (int s = 0; s < 4; s++) begin
      int e = expected_trim(s);
      int v = sval(t[s]);
      if (s == skip) continue;
      check(v >= e - tol && v <= e + tol,
            $sformatf("trim %s %0d within %0d of %0d (offset %.1f mV)", slname[s], v, tol, e,
                      sl_offset_v[s] * 1e3));
    end
  endtask

  // DFE_CFG from +dfe_cfg=HEX, written (and read back) right after reset, while
  // the calibration runs (the tap is 0 there in every mode; the adaptation takes
  // the mode at its start); returns 0 when the plusarg is not given.
  task automatic set_dfe(output logic [31:0] cfg);
    logic [31:0] r;
    cfg = '0;
    if ($value$plusargs("dfe_cfg=%h", cfg)) begin
      wr(A_DFECFG, cfg);
      rd(A_DFECFG, r);
      check(r == (cfg & 32'h0000_1F03) && state == 3'd1,
            $sformatf("DFE_CFG reads 0x%08h after a write of 0x%08h, in state %0d (1)", r, cfg, state));
    end
  endtask

  // The DFE's checks at the end of a training: mode 1 (adapt) a tap scan ran
  // (status 5 seen) and the tap driven is the one CODES shows and not 0; mode
  // 2 (forced) the tap driven is the forced code, no tap scan ran; either way
  // no tap in calibration and H within the settled early side (the early
  // side's opening counted to EARLY_MAX at most, the final H one code
  // inside it less H_MARGIN's 1: EARLY_MAX - 1).
  task automatic check_dfe(input logic [31:0] cfg, input logic [31:0] codes);
    if (cfg[1:0] == 2'd1) begin
      check(seen_st5, "status 5 (the tap scan) seen in adaptation");
      check(tap == codes[28:24] && tap != 5'd0,
            $sformatf("tap_o %0d, CODES[28:24] %0d (equal, not 0)", tap, codes[28:24]));
    end else if (cfg[1:0] == 2'd2) begin
      check(!seen_st5 && tap_max == int'(cfg[12:8]),
            $sformatf("no tap scan (status 5 seen %0d), the largest tap in adaptation %0d (%0d)",
                      seen_st5, tap_max, cfg[12:8]));
      check(tap == cfg[12:8] && codes[28:24] == cfg[12:8],
            $sformatf("tap_o %0d, CODES[28:24] %0d (the forced %0d)", tap, codes[28:24], cfg[12:8]));
    end
    if (cfg[1:0] == 2'd1 || cfg[1:0] == 2'd2)
      check(int'(codes[13:8]) <= int'(u_lane.u_ctrl.u_adapt.EARLY_MAX) - 1,
            $sformatf("H %0d within the settled early side (at most %0d)", codes[13:8],
                      int'(u_lane.u_ctrl.u_adapt.EARLY_MAX) - 1));
    check(!tap_in_cal, "tap_o 0 while cal_o is 1");
  endtask

  // ------------------------------------------------------------ cases
  task automatic case_train(input bit errors_after);
    bit ok;
    logic [31:0] st, codes, trims, mcfg, perr, eomc, tcyc, p0, dcfg;
    longint me, steps;
    release_reset();
    set_dfe(dcfg);
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok) return;
    me    = longint'(u_lane.u_ctrl.u_adapt.me_q);
    steps = longint'(u_lane.u_ctrl.u_adapt.steps_q);
    rd(A_STATUS, st);
    rd(A_CODES, codes);
    rd(A_TRIMS, trims);
    rd(A_MASKCFG, mcfg);
    rd(A_TRAINCYC, tcyc);
    check(st[7:4] == 4'd4 && st[2:0] == 3'd4 && st[8] && st[9],
          $sformatf("STATUS status %0d state %0d lock %0d done %0d (4, 4, 1, 1)", st[7:4], st[2:0],
                    st[8], st[9]));
    check(st[16:14] == 3'b100, $sformatf("STATUS[16:14] %b (checker locked, no flag: 100)",
                                          st[16:14]));
    check(st[13:10] == 4'd0, $sformatf("no trim out of range (STATUS[13:10] %b)", st[13:10]));
    check_trims(trims, -1);
    check(me <= longint'(mcfg[23:16]),
          $sformatf("adapted code (%0d, %0d) larger side count %0d at H %0d at or below the threshold %0d",
                    codes[3:0], codes[6:4], me, codes[13:8], mcfg[23:16]));
    $display("INFO %s boost %0d pw %0d H %0d V %0d adapt_steps %0d converged %0d train_cycles %0d train_bits %0d",
             case_name, codes[3:0], codes[6:4], codes[13:8], codes[21:16], steps,
             u_lane.u_ctrl.u_adapt.conv_q, tcyc, 16 * tcyc);
    if (dcfg[1:0] != 2'd0)
      $display("INFO %s DFE_CFG 0x%08h tap %0d (CODES[28:24] %0d) scans %0d", case_name, dcfg, tap,
               codes[28:24], u_lane.u_ctrl.u_adapt.nscan_q);
    check_dfe(dcfg, codes);
    // mission
    lock_drops  = 0;
    count_drops = 1'b1;
    rd(A_PRBSERR, p0);
    cycles(mission_bits / 16);
    rd(A_PRBSERR, perr);
    rd(A_EOMCOUNT, eomc);
    rd(A_STATUS, st);
    check(perr == 0 && p0 == 0,
          $sformatf("PRBS_ERR %0d after %0d mission bits (0; %0d at lock)", perr, mission_bits, p0));
    check(lock_drops == 0 && st[7:4] == 4'd4,
          $sformatf("lock held over the mission bits (%0d losses, status %0d)", lock_drops, st[7:4]));
    check(eomc <= mcfg[23:16],
          $sformatf("monitor EOM_COUNT %0d at or below the threshold %0d", eomc, mcfg[23:16]));
    if (errors_after) begin
      logic [31:0] e1, e2, e3, c;
      rd(A_PRBSERR, e1);
      for (int k = 0; k < 5; k++) begin
        flip_bit();
        cycles(1024 / 16);
      end
      cycles(64);
      rd(A_PRBSERR, e2);
      check(e2 == e1 + 5, $sformatf("5 flips: PRBS_ERR %0d -> %0d (+5)", e1, e2));
      rd(A_CTRL, c);
      wr(A_CTRL, (c & 32'h7E) | 32'h80);   // clear_errors, the other fields kept, no start
      cycles(8);
      rd(A_PRBSERR, e3);
      rd(A_STATUS, st);
      check(e3 == 0 && st[2:0] == 3'd4,
            $sformatf("clear_errors: PRBS_ERR %0d (0), state %0d (4)", e3, st[2:0]));
      for (int k = 0; k < 3; k++) begin
        flip_bit();
        cycles(1024 / 16);
      end
      cycles(64);
      rd(A_PRBSERR, e3);
      check(e3 == 3, $sformatf("3 more flips: PRBS_ERR %0d (3)", e3));
      check(lock_drops == 0, $sformatf("lock held through the flips (%0d losses)", lock_drops));
    end
  endtask

  // The eye does not open at the floor: the sequence must end flagged, never locked.
  task automatic case_noeye(input string which);
    bit ok;
    logic [31:0] st, codes, lcfg, dcfg;
    int v, h, vmin, hmin;
    logic [31:0] want_cfg;
    bit flagged;
    release_reset();
    set_dfe(dcfg);
    if ($value$plusargs("lock_cfg=%h", want_cfg)) begin
      wr(A_LOCKCFG, want_cfg);
      rd(A_LOCKCFG, lcfg);
      check(lcfg == want_cfg, $sformatf("LOCK_CFG reads 0x%08h after a write of 0x%08h", lcfg, want_cfg));
    end
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok) return;
    rd(A_STATUS, st);
    rd(A_CODES, codes);
    rd(A_LOCKCFG, lcfg);
    v = int'(codes[21:16]); h = int'(codes[13:8]);
    vmin = int'(lcfg[5:0]); hmin = int'(lcfg[13:8]);
    $display("INFO %s boost %0d pw %0d H %0d V %0d (floor H %0d V %0d) adapt_steps %0d converged %0d",
             case_name, codes[3:0], codes[6:4], h, v, hmin, vmin,
             longint'(u_lane.u_ctrl.u_adapt.steps_q), u_lane.u_ctrl.u_adapt.conv_q);
    check(st[7:4] == 4'd12 && st[2:0] == 3'd5 && !st[8] && st[9],
          $sformatf("STATUS status %0d state %0d lock %0d done %0d (12, 5, 0, 1)", st[7:4], st[2:0],
                    st[8], st[9]));
    check(st[15:14] == 2'b01, $sformatf("STATUS[15:14] %b (01: no eye at the floor)", st[15:14]));
    if (which == "v")
      check(v < vmin, $sformatf("mask V %0d below the V floor %0d", v, vmin));
    else
      check(v >= vmin && h < hmin, $sformatf("mask V %0d at or above the V floor %0d, H %0d below the H floor %0d",
                                             v, vmin, h, hmin));
    check(!ever_locked, "lock never declared (no lock_o, no state 4)");
    if (dcfg[1:0] != 2'd0) begin
      $display("INFO %s DFE_CFG 0x%08h tap %0d (CODES[28:24] %0d) scans %0d", case_name, dcfg, tap,
               codes[28:24], u_lane.u_ctrl.u_adapt.nscan_q);
      check_dfe(dcfg, codes);
    end
    flagged = (st[7:4] == 4'd12 && st[2:0] == 3'd5 && st[15:14] == 2'b01 && !ever_locked);
    $display("FLAG no_eye %0d", flagged);
  endtask

  // Errors at the lock check: from the wait for lock on, a flip every 1024 bits.
  task automatic case_lockerr();
    bit ok = 1'b0;
    logic [31:0] st, perr;
    longint c0;
    int flips = 0;
    release_reset();
    c0 = cyc;
    while (state != 3'd3 && cyc - c0 < max_cycles) @(posedge clk);
    check(state == 3'd3, $sformatf("state 3 within %0d core cycles of reset", max_cycles));
    if (state != 3'd3) return;
    while (flips < 64 && done !== 1'b1) begin
      flip_bit();
      flips++;
      cycles(1024 / 16);
    end
    cycles(8);
    ok = (done === 1'b1);
    check(ok, $sformatf("done within %0d flips of state 3", flips));
    if (!ok) return;
    rd(A_STATUS, st);
    rd(A_PRBSERR, perr);
    $display("INFO %s flips %0d PRBS_ERR %0d", case_name, flips, perr);
    check(st[7:4] == 4'd13 && st[2:0] == 3'd5 && !st[8] && st[9],
          $sformatf("STATUS status %0d state %0d lock %0d done %0d (13, 5, 0, 1)", st[7:4], st[2:0],
                    st[8], st[9]));
    check(st[15:14] == 2'b10, $sformatf("STATUS[15:14] %b (10: PRBS7 errors)", st[15:14]));
    check(perr >= 1, $sformatf("PRBS_ERR %0d (at least 1: the lock check's error)", perr));
    check(!ever_locked, "lock never declared (no lock_o, no state 4)");
  endtask

  // Errors after lock: a flip every 1024 bits until the lock drops.
  task automatic case_errdrop();
    bit ok;
    logic [31:0] st, perr, p0, loss;
    int flips = 0, lim;
    release_reset();
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok) return;
    rd(A_STATUS, st);
    check(st[7:4] == 4'd4 && st[8], $sformatf("locked first (status %0d, lock %0d)", st[7:4], st[8]));
    if (st[7:4] != 4'd4) return;
    rd(A_LOSSCFG, loss);
    lim = int'(loss[7:0]);
    rd(A_PRBSERR, p0);
    cycles(4096);                            // some error-free mission first
    while (flips < 64 && state == 3'd4) begin
      flip_bit();
      flips++;
      cycles(1024 / 16);
    end
    cycles(8);
    rd(A_STATUS, st);
    rd(A_PRBSERR, perr);
    $display("INFO %s flips %0d PRBS_ERR %0d (%0d at lock) limit %0d window 2^%0d core cycles",
             case_name, flips, perr, p0, lim, loss[12:8]);
    check(st[7:4] == 4'd14 && st[2:0] == 3'd5 && !st[8] && st[9] && lock === 1'b0,
          $sformatf("STATUS status %0d state %0d lock %0d (lock_o %0d) done %0d (14, 5, 0, 1)",
                    st[7:4], st[2:0], st[8], lock, st[9]));
    check(st[16:14] == 3'b110, $sformatf("STATUS[16:14] %b (110: the checker still locked, PRBS7 errors)",
                                          st[16:14]));
    check(p0 == 0 && perr == 32'(flips), $sformatf("PRBS_ERR %0d, the flips made %0d (0 at lock)", perr, flips));
    check(flips == lim + 1,
          $sformatf("the lock dropped at flip %0d (%0d: the limit + 1)", flips, lim + 1));
  endtask

  // Errors straddling the end of the first mission window (counted from the entry into
  // state 4): the limit's worth on each side of it, within far less than a window.
  task automatic case_errstraddle();
    bit ok;
    logic [31:0] st, perr, p0, loss;
    int flips = 0, lim;
    longint win, edge_cyc, t0;
    release_reset();
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok) return;
    rd(A_STATUS, st);
    check(st[7:4] == 4'd4 && st[8] && mission_entry >= 0,
          $sformatf("locked first (status %0d, lock %0d)", st[7:4], st[8]));
    if (st[7:4] != 4'd4 || mission_entry < 0) return;
    rd(A_LOSSCFG, loss);
    lim = int'(loss[7:0]);
    win = longint'(1) << ((loss[12:8] > 5'd24) ? 24 : int'(loss[12:8]));
    edge_cyc = mission_entry + win;            // the end of the first window from the entry
    rd(A_PRBSERR, p0);
    // the first cluster: lim flips 1024 bits (64 core cycles) apart, the last 300 cycles
    // before the window's end
    t0 = edge_cyc - 64'(300) - 64'(64) * (64'(lim) - 64'(1));
    check(t0 > cyc + 64, $sformatf("the first flip (cycle %0d) after lock (cycle %0d)", t0, cyc));
    if (t0 <= cyc + 64) return;
    cycles(t0 - cyc);
    while (flips < lim && state == 3'd4) begin
      flip_bit();
      flips++;
      cycles(1024 / 16 - 2);
    end
    check(state == 3'd4, $sformatf("the lock held through the first %0d flips (state %0d)", flips, state));
    // the second cluster from 300 cycles after the window's end
    if (cyc < edge_cyc + 300) cycles(edge_cyc + 300 - cyc);
    while (flips < 2 * lim + 2 && state == 3'd4) begin
      flip_bit();
      flips++;
      cycles(1024 / 16 - 2);
    end
    cycles(8);
    rd(A_STATUS, st);
    rd(A_PRBSERR, perr);
    $display("INFO %s flips %0d PRBS_ERR %0d (%0d at lock) limit %0d window %0d core cycles, entry cycle %0d, window end %0d, last cycle %0d",
             case_name, flips, perr, p0, lim, win, mission_entry, edge_cyc, cyc);
    check(st[7:4] == 4'd14 && st[2:0] == 3'd5 && !st[8] && st[9] && lock === 1'b0,
          $sformatf("STATUS status %0d state %0d lock %0d (lock_o %0d) done %0d (14, 5, 0, 1)",
                    st[7:4], st[2:0], st[8], lock, st[9]));
    check(st[16:14] == 3'b110, $sformatf("STATUS[16:14] %b (110: the checker still locked, PRBS7 errors)",
                                          st[16:14]));
    check(p0 == 0 && perr == 32'(flips), $sformatf("PRBS_ERR %0d, the flips made %0d (0 at lock)", perr, flips));
    check(flips == lim + 1,
          $sformatf("the lock dropped at flip %0d (%0d: the first after the window's end)", flips, lim + 1));
  endtask

  task automatic case_offset();
    bit ok;
    logic [31:0] st, trims;
    int  bad = -1, nbad = 0;
    bit  flagged;
    for (int s = 0; s < 4; s++) begin
      if (!in_range(s)) begin
        bad = s;
        nbad++;
      end
    end
    check(nbad == 1, $sformatf("the parameter set has one slicer beyond the trim range (%0d: %s)",
                               nbad, (bad >= 0) ? slname[bad] : "-"));
    release_reset();
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok || nbad != 1) begin
      $display("FLAG trim_fail 0");
      return;
    end
    rd(A_STATUS, st);
    rd(A_TRIMS, trims);
    flagged = 1'b1;
    if (!(st[7:4] == 4'd9 && st[2:0] == 3'd5 && st[9])) flagged = 1'b0;
    check(st[7:4] == 4'd9 && st[2:0] == 3'd5 && st[9],
          $sformatf("STATUS status %0d state %0d done %0d (9, 5, 1)", st[7:4], st[2:0], st[9]));
    if (st[13:10] != 4'(1 << bad)) flagged = 1'b0;
    check(st[13:10] == 4'(1 << bad),
          $sformatf("STATUS[13:10] %b: the bit of %s alone", st[13:10], slname[bad]));
    begin
      int n0 = nfail;
      check_trims(trims, bad);
      if (nfail != n0) flagged = 1'b0;
    end
    begin
      logic [5:0] tb = (bad == 0) ? trims[5:0] : (bad == 1) ? trims[13:8] :
                       (bad == 2) ? trims[21:16] : trims[29:24];
      int want = (sl_trim_trip_v[0] + sl_offset_v[bad] > 0.0) ? -31 : 31;
      check(sval(tb) == want, $sformatf("trim %s at %0d (%0d: the end it ran out at)",
                                        slname[bad], sval(tb), want));
    end
    $display("FLAG trim_fail %0d", flagged);
  endtask

  task automatic case_nolock();
    bit ok;
    logic [31:0] v, st;
    tx_mode = 2'd1;                       // PRBS9 from time 0
    release_reset();
    wr(A_TMOLOCK, 32'd300);
    rd(A_TMOLOCK, v);
    check(v == 32'd300, $sformatf("TIMEOUT_LOCK reads %0d (300)", v));
    wr(A_CTRL, 32'h3);                    // auto_start kept, start
    @(posedge clk);
    lock_cycles = 0;
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of the start", max_cycles));
    if (!ok) return;
    cycles(4);
    rd(A_STATUS, st);
    check(st[7:4] == 4'd11 && st[2:0] == 3'd5 && !st[8],
          $sformatf("STATUS status %0d state %0d lock %0d (11, 5, 0)", st[7:4], st[2:0], st[8]));
    check(lock_cycles == 301, $sformatf("%0d core cycles waiting for lock (301)", lock_cycles));
  endtask

  // The adaptation's time-out: TIMEOUT_ADAPT written right after reset (during
  // calibration), DFE_CFG too with +dfe_cfg; the status expected is +status.
  task automatic case_adapttmo();
    bit ok;
    logic [31:0] v, st, dcfg;
    int want = 10, tmo = 1000;
    void'($value$plusargs("status=%d", want));
    void'($value$plusargs("tmo_adapt=%d", tmo));
    release_reset();
    wr(A_TMOADAPT, 32'(tmo));
    rd(A_TMOADAPT, v);
    check(v == 32'(tmo) && state == 3'd1,
          $sformatf("TIMEOUT_ADAPT reads %0d (%0d), in state %0d (1)", v, tmo, state));
    set_dfe(dcfg);
    wait_done(ok);
    check(ok, $sformatf("done within %0d core cycles of reset", max_cycles));
    if (!ok) return;
    cycles(4);
    rd(A_STATUS, st);
    $display("INFO %s DFE_CFG 0x%08h status %0d, %0d core cycles in state 2, status 5 seen %0d",
             case_name, dcfg, st[7:4], adapt_cycles, seen_st5);
    check(st[7:4] == 4'(want) && st[2:0] == 3'd5 && !st[8] && st[9],
          $sformatf("STATUS status %0d state %0d lock %0d done %0d (%0d, 5, 0, 1)", st[7:4], st[2:0],
                    st[8], st[9], want));
    check(adapt_cycles == longint'(tmo) + 1,
          $sformatf("%0d core cycles in adaptation (%0d: the time-out's limit + 1)", adapt_cycles, tmo + 1));
    check(!ever_locked, "lock never declared (no lock_o, no state 4)");
  endtask

  task automatic case_force();
    bit ok;
    logic [31:0] v, snap0[NREGS], snap1[NREGS], r;
    logic        e;
    logic [7:0]  bad_wr[8] = '{8'h04, 8'h58, 8'h5C, 8'h60, 8'h9C, 8'hE0, 8'h11, 8'h22};
    logic [7:0]  bad_rd[3] = '{8'h58, 8'h80, 8'h13};
    release_reset();
    wr(A_FCTLE, 32'h0000_0025);           // boost 5, pw 2
    wr(A_FTRIM, 32'h2107_2403);           // de +3, do -4, ea +7, eb -1
    wr(A_FMASK, 32'h0000_0C09);           // V 9, H 12
    wr(A_CTRL,  32'h0000_007F);           // start, auto_start, force x3, skip_cal, skip_adapt
    cycles(40);
    check(boost == 4'd5 && pw == 3'd2, $sformatf("boost %0d pw %0d driven (5, 2)", boost, pw));
    check(sval(trim_de) == 3 && sval(trim_do) == -4 && sval(trim_ea) == 7 && sval(trim_eb) == -1,
          $sformatf("trims %0d %0d %0d %0d driven (3 -4 7 -1)", sval(trim_de), sval(trim_do),
                    sval(trim_ea), sval(trim_eb)));
    check(thr_a == 6'd9 && !thr_a_sg && thr_b == 6'd9 && thr_b_sg,
          $sformatf("thresholds +%0d / %s%0d driven (+9 / -9)", thr_a, thr_b_sg ? "-" : "+", thr_b));
    check($signed(ph_a) == -7'sd12 && $signed(ph_b) == 7'sd12,
          $sformatf("phases %0d / %0d driven (-12 / +12, window 0)", $signed(ph_a), $signed(ph_b)));
    rd(A_CODES, v);
    check(v == 32'h0009_0C25, $sformatf("CODES 0x%08h (0x00090c25)", v));
    rd(A_TRIMS, v);
    check(v == 32'h2107_2403, $sformatf("TRIMS 0x%08h (0x21072403)", v));
    wait_done(ok);
    check(ok, "done after the forced start");
    rd(A_STATUS, v);
    check(v[7:4] == 4'd12 && !v[8], $sformatf("status %0d lock %0d (12, 0: the forced V 9 is below the floor)",
                                             v[7:4], v[8]));
    cycles(8);
    for (int i = 0; i < NREGS; i++) rd(8'(4 * i), snap0[i]);
    for (int i = 0; i < 8; i++) begin
      apb(1'b1, bad_wr[i], 32'hFFFF_FFFF, r, e);
      check(e, $sformatf("write to 0x%02h gives pslverr", bad_wr[i]));
    end
    for (int i = 0; i < 3; i++) begin
      apb(1'b0, bad_rd[i], 32'h0, r, e);
      check(e, $sformatf("read of 0x%02h gives pslverr", bad_rd[i]));
    end
    apb(1'b1, A_EOMBITS, 32'd256, r, e);  // a good write (the same value): no pslverr
    check(!e, "write to EOM_BITS gives no pslverr");
    cycles(8);
    for (int i = 0; i < NREGS; i++) rd(8'(4 * i), snap1[i]);
    for (int i = 0; i < NREGS; i++) begin
      if (8'(4 * i) == A_EOMCOUNT) continue;
      check(snap0[i] == snap1[i], $sformatf("0x%02h reads 0x%08h before and 0x%08h after", 4 * i,
                                             snap0[i], snap1[i]));
    end
    check(snap1[16] == 32'h554D_0001, $sformatf("ID 0x%08h", snap1[16]));
    check(snap1[int'(A_THRCFG) / 4] == 32'd128,
          $sformatf("THR_CFG 0x%08h (its reset value, 128)", snap1[int'(A_THRCFG) / 4]));
    rd(A_CALCFG2, v);
    check(v == 32'd1024, $sformatf("CAL_CFG2 reads 0x%08h (reset 1024)", v));
    apb(1'b1, A_CALCFG2, 32'hABCD_0200, r, e);
    rd(A_CALCFG2, v);
    check(!e && v == 32'h0000_0200, $sformatf("CAL_CFG2 after a write of 0xabcd0200 reads 0x%08h (0x200)", v));
    check(snap1[int'(A_LOCKCFG) / 4] == 32'h000E_010E,
          $sformatf("LOCK_CFG 0x%08h (reset: check 14, H floor 1, V floor 14: 0x000e010e)",
                    snap1[int'(A_LOCKCFG) / 4]));
    check(snap1[int'(A_LOSSCFG) / 4] == 32'h0000_100F,
          $sformatf("LOSS_CFG 0x%08h (reset: window 16, limit 15: 0x0000100f)", snap1[int'(A_LOSSCFG) / 4]));
    apb(1'b1, A_LOCKCFG, 32'hFFFF_FFFF, r, e);
    rd(A_LOCKCFG, v);
    check(!e && v == 32'h001F_3F3F, $sformatf("LOCK_CFG after a write of all ones reads 0x%08h (0x001f3f3f)", v));
    apb(1'b1, A_LOSSCFG, 32'hFFFF_FFFF, r, e);
    rd(A_LOSSCFG, v);
    check(!e && v == 32'h0000_1FFF, $sformatf("LOSS_CFG after a write of all ones reads 0x%08h (0x00001fff)", v));
    check(snap1[int'(A_DFECFG) / 4] == 32'h0000_0000,
          $sformatf("DFE_CFG 0x%08h (reset: off, forced tap 0)", snap1[int'(A_DFECFG) / 4]));
    check(tap == 5'd0, $sformatf("tap_o %0d with DFE_CFG off (0)", tap));
    apb(1'b1, A_DFECFG, 32'hFFFF_FFFF, r, e);
    rd(A_DFECFG, v);
    check(!e && v == 32'h0000_1F03, $sformatf("DFE_CFG after a write of all ones reads 0x%08h (0x00001f03)", v));
    cycles(2);
    rd(A_CODES, r);
    check(tap == 5'd0 && r[28:24] == 5'd0, $sformatf("tap_o %0d, CODES[28:24] %0d in mode 3 (off: 0)", tap, r[28:24]));
    wr(A_DFECFG, 32'h0000_1502);          // forced, tap 21
    cycles(2);
    rd(A_CODES, r);
    check(tap == 5'd21 && r[28:24] == 5'd21,
          $sformatf("tap_o %0d, CODES[28:24] %0d in mode 2 with the forced 21 (21)", tap, r[28:24]));
  endtask

  // ------------------------------------------------------------ main
  initial begin : p_main
    int ch_db;
    string floor_which;
    ch_db = 8;
    floor_which = "";
    void'($value$plusargs("case=%s", case_name));
    void'($value$plusargs("channel=%d", ch_db));
    void'($value$plusargs("mission_bits=%d", mission_bits));
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("tol=%d", tol));
    unique case (ch_db)
      8:  chan = 2'd0;
      12: chan = 2'd1;
      16: chan = 2'd2;
      default: $fatal(1, "tb_logic: +channel=%0d is not 8, 12 or 16", ch_db);
    endcase
    wait (ready === 1'b1);
    void'($value$plusargs("floor=%s", floor_which));
    $display("INFO %s channel record ch%0d_taps, parameters %s, mission bits %0d, trim tolerance %0d",
             case_name, ch_db, path, mission_bits, tol);
    if (case_name == "train")        case_train(1'b0);
    else if (case_name == "errors")  case_train(1'b1);
    else if (case_name == "offset")  case_offset();
    else if (case_name == "nolock")  case_nolock();
    else if (case_name == "force")   case_force();
    else if (case_name == "noeye") begin
      if (floor_which != "v" && floor_which != "h")
        $fatal(1, "tb_logic: case noeye needs +floor=v or +floor=h, not '%s'", floor_which);
      case_noeye(floor_which);
    end
    else if (case_name == "lockerr") case_lockerr();
    else if (case_name == "errdrop") case_errdrop();
    else if (case_name == "errstraddle") case_errstraddle();
    else if (case_name == "adapttmo") case_adapttmo();
    else $fatal(1, "tb_logic: +case=%s is not train, errors, offset, nolock, force, noeye, lockerr, errdrop, errstraddle or adapttmo",
                case_name);
    $display("INFO %s bits launched %0d, core cycles %0d", case_name, tx_bits, cyc);
    if (nfail == 0) $display("RESULT %s pass", case_name);
    else            $display("RESULT %s fail", case_name);
    $display("tb_logic: end");
    $finish;
  end

endmodule

`default_nettype wire
