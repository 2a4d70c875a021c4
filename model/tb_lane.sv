// tb_lane: the Verilator bench of the real-number lane (lane_model around the
// real unmurk_ctrl).  Build and run through scripts/unmurk/rnm.py.
//
// Plusargs (all modes): +params=PATH (the model parameter file), +mode=train|
// sweep|fixed, +channel=8|12|16|N (N: the parameter file's further channel
// record chN, when it carries one), +out=PATH (the result file), +seed=N
// (overrides the file's noise_seed).  Live modes (train, fixed) also take
// +tx_mode=M (lane_model's pattern, default 0 = PRBS7) and +flip_bit=K (a
// pulse on flip_i half a UI before bit K's launch: bit K is sent inverted).
// Every result file starts with its kind and version and ends with a line
// `end`; a run that ends early leaves no `end` and exits non-zero.
//
// +mode=train   from reset, with CTRL at its reset values (auto_start): the
//   logic calibrates the slicers, adapts the CTLE and waits for lock, on the
//   channel, noise on, PRBS7.  Optional +wrN=ADDR:DATA (hex, N = 0..7) are
//   APB writes made in order right after reset (to restart with them, end
//   with a CTRL write that sets start).  +dfe=adapt or +dfe=forced:N (N the
//   tap code 0..31) trains in DFE mode: DFE_CFG (0x54) is written right
//   after reset, before the +wrN writes, with mode 1 (adapt) or mode 2 and
//   the forced code N; without +dfe the logic keeps DFE_CFG's reset value.  The run stops at done_o or after
//   +max_bits=N bits launched (default 4000000); after a lock it runs
//   +mission_bits=N more bits (default 100000) before PRBS_ERR is read.
//   +trace=PATH: one row per state change (from the logic's ports) and one per
//   adapt_search measurement (its meas_done_o pulse, peeked inside
//   unmurk_ctrl at the instance named by the macro UNMURK_ADAPT_INST; built
//   without it, the trace holds state rows only and says so):
//     kind bit state status boost pw v h window count
//   kind `state` or `meas`; bit = bits launched by then; v = the driven
//   thr_a (err_a's threshold, the mask's V); for state rows h and window are
//   read from ph_a (h = |ph_a|, window 0 when ph_a <= 0) and count is -1; for
//   meas rows boost, pw, h, window are adapt_search's and count the
//   measurement's count (EOM_COUNT, the sequencer's sum of its four counts).
//   The summary (+out) is read from the logic's registers over APB at the
//   end: `key value...` lines: status, state, boost, pw, trims (de do ea eb,
//   signed), v, h, train_cycles (TRAIN_CYCLES), train_bits (16 x
//   train_cycles: the bits the logic takes a core cycle), lock, prbs_err
//   (PRBS_ERR), mission_bits (bits launched from done to that read), done,
//   trim_flags (STATUS[13:10]), bits (launched in all), bits_at_done,
//   eom_count (EOM_COUNT), id (ID), seed, max_bits, meas_rows (1 when the
//   trace has its measurement rows), latency_words (lane_model's), tap (the
//   logic's tap_o at the end), dfe_mode (0 without +dfe, 1 adapt, 2 forced),
//   dfe_cfg (DFE_CFG read back at the end; -1 without +dfe).
// +mode=sweep   no live run: for every (boost, pw), applied directly to the
//   CTLE model (not through FORCE_CTLE), noise off, the CTLE output y on the
//   dt grid (physical times) over +bits=N bits (default 286 = 2 PRBS7
//   periods + 32) of PRBS7 from bit k0 = (the pulse's length in UI) + 2, so
//   that the start of the transmission no longer shows; and each code's
//   cursor.  (+tx_mode and +flip_bit do not apply.)
// +mode=fixed   a live run with the codes applied to the models directly
//   (lane_model's ovr_* inputs; the logic runs but drives nothing that is
//   used): +boost=B +pw=P +trims=DE,DO,EA,EB (signed) +v=V +h=H (err_a at +V,
//   -H early; err_b at -V, +H late) +first_bit=K +nbits=N (default 1024,
//   at most 65536) +noise=0|1 +tap=T (the DFE tap code 0..31, default 0;
//   applied from word +tap_word=W on, default 1, so that bit 0, which has no
//   previous decision, is decided with the tap at 0 (W = 0 applies it from
//   the start: lane_model then stops at bit 0); a nonzero T needs +first_bit
//   of 64 or more).  Writes y over those bits, the bits, each bit's
//   launch and data-clock instants, the four slicers' decisions (the error
//   slicers' for the even bits) as the words brought them, and the mask
//   violation count: the even bits' error decisions that differ from their
//   data decisions, summed over err_a and err_b.
`default_nettype none

module tb_lane;
  timeunit 1ps;
  timeprecision 1fs;

  import model_params::*;
  import tx_model::*;

  // ------------------------------------------------------------ the lane
  logic        rst_n = 1'b0;
  logic [1:0]  chan = 2'd0;
  logic [1:0]  tx_mode = 2'd0;
  logic        flip = 1'b0;
  logic        noise_en = 1'b1;
  logic        ovr_en = 1'b0;
  logic [3:0]  ovr_boost = '0;
  logic [2:0]  ovr_pw = '0;
  logic [5:0]  ovr_trim[4] = '{default: '0};
  logic [5:0]  ovr_thr_a = '0, ovr_thr_b = '0;
  logic        ovr_thr_a_sg = 1'b0, ovr_thr_b_sg = 1'b0;
  logic [6:0]  ovr_ph_a = '0, ovr_ph_b = '0;
  logic [4:0]  ovr_tap = '0;
  logic [4:0]  tap;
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

  lane_model u_lane (
    .rst_ni (rst_n), .chan_i (chan), .tx_mode_i (tx_mode), .flip_i (flip),
    .noise_en_i (noise_en), .ovr_en_i (ovr_en), .ovr_boost_i (ovr_boost), .ovr_pw_i (ovr_pw),
    .ovr_trim_de_i (ovr_trim[0]), .ovr_trim_do_i (ovr_trim[1]), .ovr_trim_ea_i (ovr_trim[2]),
    .ovr_trim_eb_i (ovr_trim[3]), .ovr_thr_a_i (ovr_thr_a), .ovr_thr_b_i (ovr_thr_b),
    .ovr_thr_a_sg_i (ovr_thr_a_sg), .ovr_thr_b_sg_i (ovr_thr_b_sg), .ovr_ph_a_i (ovr_ph_a),
    .ovr_ph_b_i (ovr_ph_b), .ovr_cal_i (1'b0), .ovr_tap_i (ovr_tap), .tap_o (tap),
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

  // ------------------------------------------------------------ helpers
  string out_path;
  int    fo;
  int    ch;           // 0, 1, 2
  int    ch_db;

  function automatic void open_out(string kind);
    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "tb_lane: cannot write %s", out_path);
    $fwrite(fo, "%s 1\nparams %s\nprovenance %s\nchannel %0d\nui_s %.12e\ndt_s %.12e\n",
            kind, path, provenance, ch_db, ui_s, dt_s);
  endfunction

  function automatic int signed_of(logic [5:0] v);  // {sign, magnitude}
    return slicer_model::trim_value(v);
  endfunction

  function automatic logic [5:0] sign_mag(int v);
    if (v < -31 || v > 31) $fatal(1, "tb_lane: trim %0d is not -31..31", v);
    return (v < 0) ? {1'b1, 5'(-v)} : {1'b0, 5'(v)};
  endfunction

  // Mid-cycle of the core clock: the first falling word-clock edge after its
  // rising edge (a quarter core cycle away from every edge of both clocks).
  task automatic mid_cycle();
    @(posedge clk);
    @(negedge clk_word);
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] data);
    mid_cycle();
    psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
    mid_cycle();
    penable = 1'b1;
    @(negedge clk_word);                  // late in the access phase
    if (pready !== 1'b1) $fatal(1, "tb_lane: APB read of 0x%02h: pready is not 1", a);
    if (pslverr !== 1'b0) $fatal(1, "tb_lane: APB read of 0x%02h: pslverr", a);
    data = prdata;
    mid_cycle();
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic apb_write(input logic [7:0] a, input logic [31:0] data);
    mid_cycle();
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = data;
    mid_cycle();
    penable = 1'b1;
    @(negedge clk_word);
    if (pready !== 1'b1) $fatal(1, "tb_lane: APB write of 0x%02h: pready is not 1", a);
    if (pslverr !== 1'b0) $fatal(1, "tb_lane: APB write of 0x%02h: pslverr", a);
    mid_cycle();
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  // ------------------------------------------------------------ train
  int ft;   // trace file

  task automatic trace_row(string kind, int st, int stt, int b, int p, int v, int h, int win,
                           longint count);
    if (ft != 0)
      $fwrite(ft, "%s %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", kind, tx_bits, st, stt, b, p, v,
              h, win, count);
  endtask

  task automatic run_train();
    string  tpath, s;
    longint max_bits = 4000000, mission_bits = 100000, bits_done = -1;
    int     last_state = -1;
    logic [31:0] r_status, r_codes, r_trims, r_cyc, r_err, r_eom, r_id, r_dfe;
    bit     meas_peek = 1'b0;
    int     dfe_mode = 0, dfe_code = 0;
    string  dfe_arg;
    ft = 0;
    void'($value$plusargs("max_bits=%d", max_bits));
    void'($value$plusargs("mission_bits=%d", mission_bits));
    if ($value$plusargs("trace=%s", tpath)) begin
      ft = $fopen(tpath, "w");
      if (ft == 0) $fatal(1, "tb_lane: cannot write %s", tpath);
    end
`ifdef UNMURK_ADAPT_INST
    meas_peek = 1'b1;
`endif
    if (ft != 0)
      $fwrite(ft, "unmurk_trace 1\nparams %s\nchannel %0d\nmeas_rows %0d\n# kind bit state status boost pw v h window count\n",
              path, ch_db, meas_peek);
    if ($value$plusargs("dfe=%s", dfe_arg)) begin
      if (dfe_arg == "adapt") dfe_mode = 1;
      else if (dfe_arg.len() > 7 && dfe_arg.substr(0, 6) == "forced:") begin
        string num = dfe_arg.substr(7, dfe_arg.len() - 1);
        dfe_mode = 2;
        dfe_code = num.atoi();
        for (int i = 0; i < num.len(); i++)
          if (num[i] < "0" || num[i] > "9") dfe_mode = -1;
        if (dfe_code < 0 || dfe_code > 31) dfe_mode = -1;
      end else dfe_mode = -1;
      if (dfe_mode < 0) $fatal(1, "tb_lane: +dfe=%s is not adapt or forced:N (N 0..31)", dfe_arg);
    end
    noise_en = 1'b1;
    repeat (4) mid_cycle();
    rst_n = 1'b1;
    if (dfe_mode != 0) begin
      logic [31:0] cfg;
      cfg = (dfe_mode == 1) ? 32'h1 : ((32'(dfe_code) << 8) | 32'h2);
      apb_write(8'h54, cfg);
      $display("tb_lane: wrote 0x%08h to DFE_CFG (0x54)", cfg);
    end
    for (int n = 0; n < 8; n++) begin
      string key, w;
      logic [31:0] a, v;
      key = $sformatf("wr%0d=%%s", n);
      if ($value$plusargs(key, w)) begin
        if ($sscanf(w, "%h:%h", a, v) != 2) $fatal(1, "tb_lane: +wr%0d=%s is not ADDR:DATA (hex)", n, w);
        apb_write(a[7:0], v);
        $display("tb_lane: wrote 0x%08h to 0x%02h", v, a[7:0]);
      end
    end
    forever begin
      mid_cycle();
      if (int'(state) != last_state) begin
        trace_row("state", int'(state), int'(status), int'(boost), int'(pw), int'(thr_a),
                  (ph_a[6] ? -int'($signed(ph_a)) : int'(ph_a)), (ph_a[6] || ph_a == 0) ? 0 : 1, -1);
        last_state = int'(state);
      end
`ifdef UNMURK_ADAPT_INST
      if (u_lane.u_ctrl.`UNMURK_ADAPT_INST.meas_done_o)
        trace_row("meas", int'(state), int'(status),
                  int'(u_lane.u_ctrl.`UNMURK_ADAPT_INST.boost_o),
                  int'(u_lane.u_ctrl.`UNMURK_ADAPT_INST.pw_o), int'(thr_a),
                  int'(u_lane.u_ctrl.`UNMURK_ADAPT_INST.h_o),
                  int'(u_lane.u_ctrl.`UNMURK_ADAPT_INST.win_o),
                  longint'(u_lane.u_ctrl.eom_count_val));   // EOM_COUNT: the measurement's four counts
`endif
      if (done && bits_done < 0) begin
        bits_done = longint'(tx_bits);
        if (status != 4'd4) break;
      end
      if (bits_done >= 0 && longint'(tx_bits) >= bits_done + mission_bits) break;
      if (longint'(tx_bits) >= max_bits) break;
    end
    apb_read(8'h04, r_status);
    apb_read(8'h08, r_codes);
    apb_read(8'h0C, r_trims);
    apb_read(8'h3C, r_cyc);
    apb_read(8'h34, r_err);
    apb_read(8'h38, r_eom);
    apb_read(8'h40, r_id);
    r_dfe = '1;
    if (dfe_mode != 0) apb_read(8'h54, r_dfe);
    open_out("unmurk_train");
    $fwrite(fo, "seed %0d\nmax_bits %0d\n", u_lane.seed, max_bits);
    $fwrite(fo, "status %0d\nstate %0d\nlock %0d\ndone %0d\n", r_status[7:4], r_status[2:0],
            r_status[8], r_status[9]);
    $fwrite(fo, "trim_flags %0d\n", r_status[13:10]);
    $fwrite(fo, "boost %0d\npw %0d\nh %0d\nv %0d\n", r_codes[3:0], r_codes[6:4], r_codes[13:8],
            r_codes[21:16]);
    $fwrite(fo, "trims %0d %0d %0d %0d\n", signed_of(r_trims[5:0]), signed_of(r_trims[13:8]),
            signed_of(r_trims[21:16]), signed_of(r_trims[29:24]));
    $fwrite(fo, "train_cycles %0d\ntrain_bits %0d\n", r_cyc, 16 * longint'(r_cyc));
    $fwrite(fo, "prbs_err %0d\nmission_bits %0d\n", r_err,
            (bits_done >= 0 && r_status[7:4] == 4'd4) ? longint'(tx_bits) - bits_done : 0);
    $fwrite(fo, "bits_at_done %0d\nbits %0d\neom_count %0d\nid %0d\nmeas_rows %0d\nlatency_words %0d\n",
            bits_done, tx_bits, r_eom, r_id, meas_peek, latency);
    $fwrite(fo, "tap %0d\ndfe_mode %0d\ndfe_cfg %0d\n", tap, dfe_mode,
            (dfe_mode != 0) ? longint'(r_dfe) : -64'sd1);
    $fwrite(fo, "end\n");
    $fclose(fo);
    if (ft != 0) begin
      $fwrite(ft, "end\n");
      $fclose(ft);
    end
  endtask

  // ------------------------------------------------------------ sweep
  task automatic run_sweep();
    longint nb = 286;
    int     r = ui_steps;
    longint k0, n_a, n_b;
    real    d = ctle_model::delay_s(ch);
    real    cmax = 0.0;
    transmitter tx;
    void'($value$plusargs("bits=%d", nb));
    if (nb < 16 || nb > 65536) $fatal(1, "tb_lane: +bits=%0d is not 16..65536", nb);
    for (int c = 0; c < N_CODES; c++)
      if (ctle_model::cursor(ch, c) > cmax) cmax = ctle_model::cursor(ch, c);
    k0  = (longint'(ctle_model::pl_len[ch]) + longint'(r) - 1) / longint'(r) + 2;
    n_a = longint'($floor(((k0 - 1) * ui_s) / dt_s));
    n_b = longint'($ceil(((k0 + nb) * ui_s + cmax + 2.0 * ui_s - d) / dt_s));
    tx  = new(ui_s);
    open_out("unmurk_sweep");
    $fwrite(fo, "first_bit %0d\nt_first_bit_s %.12e\nnbits %0d\nbits ", k0, k0 * ui_s, nb);
    for (longint j = 0; j < nb; j++) $fwrite(fo, "%0d", tx.get(k0 + j));
    $fwrite(fo, "\nt0_s %.12e\nnsamples %0d\n", n_a * dt_s + d, n_b - n_a + 1);
    for (int c = 0; c < N_CODES; c++) begin
      $fwrite(fo, "code %0d %0d %.12e", c / 8, c % 8, ctle_model::cursor(ch, c));
      for (longint n = n_a; n <= n_b; n++) $fwrite(fo, " %.6e", ctle_model::y_grid(tx, ch, c, n));
      $fwrite(fo, "\n");
    end
    $fwrite(fo, "end\n");
    $fclose(fo);
  endtask

  // ------------------------------------------------------------ fixed
  // The fixed mode's tap code, applied from word fx_tap_word on (by then bit 0 is decided).
  int fx_tap = 0, fx_tap_word = 1;
  always @(posedge clk_word)
    if (fx_tap != 0 && word != '1 && word >= 64'(fx_tap_word)) ovr_tap = 5'(fx_tap);

  task automatic run_fixed();
    int     b = 0, p = 0, v = 0, h = 0, noise = 0, tap_code = 0, tap_word = 1;
    longint nbits = 1024;
    int     tr[4] = '{0, 0, 0, 0};
    longint k_first = 1000;
    string  s;
    byte    dd[], de_a[], de_b[];
    bit     got[];
    int     viol = 0;
    int     code;
    real    dl, cur;
    longint n_a, n_b;
    void'($value$plusargs("boost=%d", b));
    void'($value$plusargs("pw=%d", p));
    void'($value$plusargs("v=%d", v));
    void'($value$plusargs("h=%d", h));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("nbits=%d", nbits));
    void'($value$plusargs("first_bit=%d", k_first));
    void'($value$plusargs("tap=%d", tap_code));
    void'($value$plusargs("tap_word=%d", tap_word));
    if (tap_word < 0 || tap_word > 7) $fatal(1, "tb_lane: +tap_word=%0d is not 0..7", tap_word);
    if (tap_code < 0 || tap_code > 31) $fatal(1, "tb_lane: +tap=%0d is not 0..31", tap_code);
    if (tap_code != 0 && k_first < 64)
      $fatal(1, "tb_lane: +tap=%0d needs +first_bit of 64 or more (got %0d)", tap_code, k_first);
    if ($value$plusargs("trims=%s", s))
      if ($sscanf(s, "%d,%d,%d,%d", tr[0], tr[1], tr[2], tr[3]) != 4)
        $fatal(1, "tb_lane: +trims=%s is not four signed integers DE,DO,EA,EB", s);
    if (b < 0 || b > 15 || p < 0 || p > 7) $fatal(1, "tb_lane: code (%0d, %0d) is not boost 0..15, pw 0..7", b, p);
    if (v < 0 || v > 63 || h < 0 || h > 63) $fatal(1, "tb_lane: mask V %0d, H %0d not 0..63", v, h);
    if (nbits < 2 || nbits > 65536) $fatal(1, "tb_lane: +nbits=%0d is not 2..65536", nbits);
    if (k_first < 0) $fatal(1, "tb_lane: +first_bit=%0d is negative", k_first);
    code = 8 * b + p;
    ovr_boost = 4'(b); ovr_pw = 3'(p);
    for (int i = 0; i < 4; i++) ovr_trim[i] = sign_mag(tr[i]);
    ovr_thr_a = 6'(v); ovr_thr_a_sg = 1'b0;         // err_a at +V
    ovr_thr_b = 6'(v); ovr_thr_b_sg = (v != 0);     // err_b at -V
    ovr_ph_a = 7'(-h);                              // err_a early
    ovr_ph_b = 7'(h);                               // err_b late
    ovr_en = 1'b1;
    noise_en = noise[0];
    if (tap_code != 0 && tap_word == 0) ovr_tap = 5'(tap_code);
    fx_tap      = tap_code;
    fx_tap_word = tap_word;
    dd = new[int'(nbits)]; de_a = new[int'(nbits)]; de_b = new[int'(nbits)]; got = new[int'(nbits)];
    // capture the words as the logic would (at the word clock's rising edge)
    forever begin
      longint w0;
      @(posedge clk_word);
      if (word == '1) continue;
      w0 = longint'(word);
      for (int i = 0; i < 8; i++) begin
        longint k = 8 * w0 + longint'(i);
        if (k >= k_first && k < k_first + nbits) begin
          dd[k - k_first] = byte'(d[i]);
          got[k - k_first] = 1'b1;
          if (i % 2 == 0) begin
            de_a[k - k_first] = byte'(ea[i / 2]);
            de_b[k - k_first] = byte'(eb[i / 2]);
          end
        end
      end
      if (8 * w0 + 7 >= k_first + nbits - 1) break;
    end
    for (longint i = 0; i < nbits; i++)
      if (!got[i]) $fatal(1, "tb_lane: bit %0d was never presented in a word", k_first + i);
    dl  = ctle_model::delay_s(ch);
    cur = ctle_model::cursor(ch, code);
    n_a = longint'($floor((k_first * ui_s - ui_s) / dt_s));
    n_b = longint'($ceil(((k_first + nbits) * ui_s + cur + 2.0 * ui_s - dl) / dt_s));
    open_out("unmurk_fixed");
    $fwrite(fo, "boost %0d\npw %0d\ntrims %0d %0d %0d %0d\nv %0d\nh %0d\nnoise %0d\nseed %0d\ntap %0d\n",
            b, p, tr[0], tr[1], tr[2], tr[3], v, h, noise, u_lane.seed, tap_code);
    $fwrite(fo, "cursor_s %.12e\nfirst_bit %0d\nnbits %0d\n", cur, k_first, nbits);
    $fwrite(fo, "t0_s %.12e\nnsamples %0d\ny", n_a * dt_s + dl, n_b - n_a + 1);
    for (longint n = n_a; n <= n_b; n++) $fwrite(fo, " %.6e", ctle_model::y_grid(u_lane.tx, ch, code, n));
    $fwrite(fo, "\n# bit launch_s sample_s tx d ea eb (ea, eb: - for odd bits)\n");
    for (longint i = 0; i < nbits; i++) begin
      longint k = k_first + i;
      if (k % 2 == 0) begin
        $fwrite(fo, "bit %0d %.12e %.12e %0d %0d %0d %0d\n", k, k * ui_s, k * ui_s + cur,
                u_lane.tx.get(k), dd[i], de_a[i], de_b[i]);
        viol += int'(de_a[i] != dd[i]) + int'(de_b[i] != dd[i]);
      end else
        $fwrite(fo, "bit %0d %.12e %.12e %0d %0d - -\n", k, k * ui_s, k * ui_s + cur,
                u_lane.tx.get(k), dd[i]);
    end
    $fwrite(fo, "violations %0d\nend\n", viol);
    $fclose(fo);
  endtask

  // ------------------------------------------------------------ main
  initial begin : p_main
    string mode;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tb_lane: give +mode=train|sweep|fixed");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "tb_lane: give +out=PATH");
    if (!$value$plusargs("channel=%d", ch_db)) $fatal(1, "tb_lane: give +channel=8|12|16|N");
    begin
      int m;
      m = 0;
      void'($value$plusargs("tx_mode=%d", m));
      if (m < 0 || m > 3) $fatal(1, "tb_lane: +tx_mode=%0d is not 0..3", m);
      tx_mode = 2'(m);
    end
    wait (ready);
    // the channel's slot in the parameter file (lane_model reads chan_i at 8 ui)
    ch = slot_of(ch_db);
    if (ch < 0) $fatal(1, "tb_lane: +channel=%0d: the parameter file has no %0d dB channel (it has ch8, ch12, ch16%s)",
                       ch_db, ch_db, n_ch > 3 ? $sformatf(", ch%0d", model_params::ch_db[3]) : "");
    chan = 2'(ch);
    begin
      longint fb;
      if ($value$plusargs("flip_bit=%d", fb)) begin
        if (fb < 1) $fatal(1, "tb_lane: +flip_bit=%0d must be >= 1", fb);
        fork
          begin
            #((real'(fb) - 0.5) * ui_s * 1e12 - $realtime);
            flip = 1'b1;
            #(0.25 * ui_s * 1e12);
            flip = 1'b0;
          end
        join_none
      end
    end
    if (mode == "train") run_train();
    else if (mode == "sweep") run_sweep();
    else if (mode == "fixed") run_fixed();
    else $fatal(1, "tb_lane: +mode=%s is not train, sweep or fixed", mode);
    $display("tb_lane: %s done, %s", mode, out_path);
    $finish;
  end

endmodule

`default_nettype wire
