// model_params: the parameter set of the real-number models, read from the
// text file that the block runs write (`+params=PATH`), in the format of
// "Unmurk: interfaces between the blocks", section "Model parameters".
//
// What it holds: every record of the file, in SI units (V, s), under the
// file's own key names.  Arrays are flat dynamic arrays (the channels' taps
// one after the other, with offsets; the CTLE's 128 codes one after the other,
// L taps each) because this Verilator release mishandles unpacked arrays of
// dynamic arrays written in a loop.
//
// What it checks (each failure stops the simulation with $fatal, exit code
// non-zero, and a message "model_params: FILE: key 'KEY': ..."):
//   - the file opens;
//   - every record comes in the format's order under its own key;
//   - every value is a finite decimal number (sign, digits, point, exponent:
//     `nan`, `inf`, hexadecimal and trailing garbage are refused) and every
//     count, code and the seed an integer;
//   - every count is the one the format states (ctle_h 128 records, in
//     boost-major order with their own boost and peak-width codes;
//     ctle_noise_v 128; sl_trim_trip_v 63; sl_thr_trip_v 127; sl_offset_v 4;
//     ctle_comp_in_v and ctle_comp_out_v of one count M >= 2; the large-
//     signal records ctle_s1_* and ctle_s2_*: net 9, ca_f 16, cb_f 16,
//     gpw_s 8, span_v 4, and four tables of ctle_nl_points values each, an
//     odd count 5..100001);
//   - after ch16's records, at most one further channel's chN_delay_s and
//     chN_taps (N 1..99 dB, not 8, 12 or 16; its taps key the same N), then
//     ctle_delay_s;
//   - after noise_seed, either `end` or the optional DFE record: dfe_tap_v
//     (32 values, the tap's equivalent input at tap codes 0..31, V) and
//     dfe_settle_s (>= 0: from the previous decision's clock edge to the tap
//     settled, s), then `end`; a file without it sets dfe_on = 0 (the
//     CTLE-only mode: lane_model stops a run at a nonzero tap code);
//   - the file ends with `end` and nothing after it;
//   - ui_s / dt_s is an integer (to 1e-6), 0 < tx_edge_s <= ui_s, the
//     channels' delays are >= 0 and so is each channel's delay plus the
//     CTLE's (the CTLE's alone may be negative: its taps can start before the
//     input's own bulk delay where a band-limited response rings ahead of its
//     peak), the table that is interpolated (ctle_comp_in_v) rises
//     strictly and its outputs (ctle_comp_out_v) do not fall, the noise,
//     sensitivity, clock-to-q, the threshold DAC's time constant and the
//     jitter are >= 0; in the large-signal
//     records the loads and spans are > 0 and every other value >= 0, each
//     table is 0 at its middle point (input 0), the pairs' tables (fa, fb)
//     do not fall and the degenerations' (ga, gb) rise strictly.
// Not checked: the physical sense of the values (a channel's loss, the trim
// table's steps); the models use them as they are.
`default_nettype none

package model_params;

  localparam int N_CODES = 128;  // 16 boost x 8 peak-width codes
  localparam int N_TRIM  = 63;   // trims -31..+31
  localparam int N_THR   = 127;  // thresholds -63..+63
  localparam int N_SL    = 4;    // slicers: data_e, data_o, err_a, err_b
  localparam int N_TAP   = 32;   // DFE tap codes 0..31
  localparam int VERSION = 1;

  // ------------------------------------------------------------ the values
  string path;              // the file read
  string provenance;        // what wrote it
  real   ui_s;              // unit interval, s
  real   dt_s;              // waveform step, s
  int    ui_steps;          // ui_s / dt_s (an integer)
  real   tx_swing_v;        // open-circuit differential swing, peak to peak, V
  real   tx_edge_s;         // 0-100 % linear edge, s
  // Channels: slots 0, 1, 2 the 8, 12, 16 dB records; a file may carry one further
  // channel record (chN_delay_s, chN_taps, N its loss in dB, after ch16's), slot 3.
  localparam int MAX_CH = 4;
  int    n_ch;              // channel records in the file (3 or 4)
  int    ch_db[MAX_CH];     // each slot's loss in dB, from its key (8, 12, 16, N)
  real   ch_delay_s[MAX_CH];  // bulk delay of each slot's channel, s
  int    ch_off[MAX_CH];    // first tap of channel c in ch_taps
  int    ch_len[MAX_CH];    // its tap count
  real   ch_taps[];         // pad voltage per open-circuit voltage, on dt
  real   ctle_delay_s;      // bulk delay of every CTLE code, s
  int    ctle_taps;         // L, taps a code
  real   ctle_h[];          // tap k of code c (c = 8 boost + pw) at c * L + k
  int    comp_n;            // M, points of the compression table
  real   comp_in_v[];       // linear output the DC gain predicts, V (rising)
  real   comp_out_v[];      // measured output, V (not falling)
  // the CTLE's large signal, two stages (s = 0: pads -> mid, 1: mid -> output)
  localparam int NL_NET = 9;   // rla rlb cc co cb cpa cpb gxa gxb (ohm, F, S)
  int    nl_points;         // points of every large-signal table (odd)
  real   nl_net[2 * NL_NET];    // stage s's network at s * NL_NET + i
  real   nl_ca[2 * 16];     // pair A's switched capacitance at boost b: s * 16 + b, F
  real   nl_cb[2 * 16];     // pair B's, F
  real   nl_gpw[2 * 8];     // pair B's added conductance at peak width pw: s * 8 + pw, S
  real   nl_span[2 * 4];    // half-span of table t (fa ga fb gb) of stage s: s * 4 + t, V
  real   nl_tab[];          // table t of stage s at (s * 4 + t) * nl_points + i, A
  real   ctle_noise_v[N_CODES];   // rms output noise of each code, V
  real   sl_trim_trip_v[N_TRIM];  // trip point at trim -31..+31, V
  real   sl_thr_trip_v[N_THR];    // trip point at threshold -63..+63, V
  real   sl_sens_v;         // smallest input difference resolved, V
  real   sl_clk_q_s;        // clock-to-q, s
  real   thr_step_v;        // threshold DAC step, V
  real   thr_tau_s;         // threshold DAC's settling time constant (first order), s
  real   sl_offset_v[N_SL]; // extra offsets of data_e, data_o, err_a, err_b, V
  real   clk_rj_s;          // rms random jitter of every sampling clock, s
  longint unsigned noise_seed;  // seed of noise and jitter
  // the optional DFE record
  bit    dfe_on = 1'b0;     // 1: the file carries it
  real   dfe_tap_v[N_TAP];  // the tap's equivalent input at code 0..31, V (0 without the record)
  real   dfe_settle_s;      // previous decision's clock edge to the tap settled, s
  bit    loaded = 1'b0;

  // ------------------------------------------------------------ the reader
  int    fd_;
  string key_;               // the record being read, for the messages
  string ctx_;               // where in it (an array's value i of n), for the messages

  function automatic void fail(string msg);
    $fatal(1, "model_params: %s: key '%s': %s", path, key_, msg);
  endfunction

  // The next white-space separated token; the end of the file is an error.
  function automatic string next_token();
    string tok;
    int n;
    n = $fscanf(fd_, "%s", tok);
    if (n != 1) fail("the file ends before this record is complete (no `end`?)");
    return tok;
  endfunction

  // A decimal number: [+-] digits [. digits] [(e|E) [+-] digits], with at
  // least one digit before the exponent.
  function automatic bit is_number(string s);
    int i = 0;
    int n = s.len();
    int mant = 0;
    if (n == 0) return 1'b0;
    if (s[i] == "+" || s[i] == "-") i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; mant++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; mant++; end
    end
    if (mant == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      int ex = 0;
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; ex++; end
      if (ex == 0) return 1'b0;
    end
    return i == n;
  endfunction

  function automatic real next_real();
    string tok = next_token();
    real r;
    if (!is_number(tok)) fail($sformatf("'%s' is not a finite number%s", tok, ctx_));
    r = tok.atoreal();
    if (r != r || r > 1.0e308 || r < -1.0e308)
      fail($sformatf("'%s' is not a finite number", tok));
    return r;
  endfunction

  function automatic longint next_int();
    real r = next_real();
    if (r != $floor(r) || r > 9.0e15 || r < -9.0e15)
      fail($sformatf("%g is not an integer", r));
    return longint'(r);
  endfunction

  function automatic void expect_key(string want);
    string tok;
    key_ = want;
    ctx_ = "";
    if ($fscanf(fd_, "%s", tok) != 1) fail("missing: the file ends before it");
    if (tok != want) fail($sformatf("out of order or missing: found '%s' in its place", tok));
  endfunction

  function automatic int expect_count(int want);  // want < 0: any count >= 1
    longint n = next_int();
    longint w = longint'(want);
    if (want >= 0 && n != w) fail($sformatf("count %0d, the format states %0d", n, want));
    if (want < 0 && (n < 1 || n > 1000000)) fail($sformatf("count %0d is not 1..1000000", n));
    return int'(n);
  endfunction

  function automatic void read_scalar(string key, output real v);
    expect_key(key);
    v = next_real();
  endfunction

  function automatic void need(bit ok, string msg);
    if (!ok) fail(msg);
  endfunction

  // A record of n values (its count must be n) into vals_[0 .. n - 1].
  real   vals_[];
  function automatic void read_vals(string key, int n);
    expect_key(key);
    void'(expect_count(n));
    vals_ = new[n];
    for (int i = 0; i < n; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, n);
      vals_[i] = next_real();
    end
  endfunction

  // The slot of the channel of db dB (-1: the file has none).
  function automatic int slot_of(int db);
    for (int c = 0; c < n_ch; c++) if (ch_db[c] == db) return c;
    return -1;
  endfunction

  // Read the whole file; any error is fatal (see the header).
  function automatic void load(string file);
    int n;
    real ver;
    string names[MAX_CH] = '{"ch8", "ch12", "ch16", ""};
    string tok;
    path = file;
    key_ = "(file)";
    fd_ = $fopen(file, "r");
    if (fd_ == 0) fail("cannot open the file");

    read_scalar("unmurk_model_params", ver);
    need(ver == VERSION, $sformatf("format version %g, this reader reads %0d", ver, VERSION));
    expect_key("provenance");
    provenance = next_token();

    read_scalar("ui_s", ui_s);
    need(ui_s > 0.0, "must be > 0");
    read_scalar("dt_s", dt_s);
    need(dt_s > 0.0, "must be > 0");
    ui_steps = int'($floor(ui_s / dt_s + 0.5));
    need(ui_steps >= 1 && (ui_s / dt_s - ui_steps) < 1e-6 && (ui_steps - ui_s / dt_s) < 1e-6,
         $sformatf("ui_s / dt_s = %.9g is not an integer", ui_s / dt_s));
    read_scalar("tx_swing_v", tx_swing_v);
    need(tx_swing_v > 0.0, "must be > 0");
    read_scalar("tx_edge_s", tx_edge_s);
    need(tx_edge_s > 0.0 && tx_edge_s <= ui_s, "must be > 0 and <= ui_s");

    ch_taps = new[0];
    ch_db[0] = 8; ch_db[1] = 12; ch_db[2] = 16;
    n_ch = 3;
    for (int c = 0; c < MAX_CH; c++) begin
      real d;
      if (c == 3) begin
        // a further channel record, or the CTLE's records
        key_ = "ch16_taps";
        ctx_ = " (what follows it)";
        tok = next_token();
        if (tok == "ctle_delay_s") break;
        begin
          int db;
          string suf;
          db = 0;
          need(tok.len() > 10 && tok.substr(0, 1) == "ch" && tok.substr(tok.len() - 8, tok.len() - 1) == "_delay_s",
               $sformatf("'%s' is neither a further channel's chN_delay_s nor ctle_delay_s", tok));
          suf = tok.substr(2, tok.len() - 9);
          for (int i = 0; i < suf.len(); i++) begin
            need(suf[i] >= "0" && suf[i] <= "9", $sformatf("'%s': N is not a whole number of dB", tok));
            db = db * 10 + int'(suf[i]) - 48;
          end
          need(db >= 1 && db <= 99 && db != 8 && db != 12 && db != 16,
               $sformatf("'%s': a further channel is 1..99 dB and not 8, 12 or 16", tok));
          ch_db[3] = db;
          names[3] = {"ch", suf};
          key_ = tok;
          d = next_real();
        end
      end else
        read_scalar({names[c], "_delay_s"}, d);
      need(d >= 0.0, "must be >= 0");
      ch_delay_s[c] = d;
      expect_key({names[c], "_taps"});
      n = expect_count(-1);
      ch_off[c] = ch_taps.size();
      ch_len[c] = n;
      ch_taps = new[ch_off[c] + n](ch_taps);
      for (int k = 0; k < n; k++) begin
        ctx_ = $sformatf(" (value %0d of the %0d stated)", k + 1, n);
        ch_taps[ch_off[c] + k] = next_real();
      end
      n_ch = c + 1;
    end

    if (n_ch == MAX_CH) read_scalar("ctle_delay_s", ctle_delay_s);
    else begin
      key_ = "ctle_delay_s";
      ctx_ = "";
      ctle_delay_s = next_real();
    end
    for (int c = 0; c < n_ch; c++)
      need(ch_delay_s[c] + ctle_delay_s >= 0.0,
           $sformatf("%s_delay_s + ctle_delay_s = %g s must be >= 0", names[c], ch_delay_s[c] + ctle_delay_s));
    expect_key("ctle_taps");
    ctle_taps = int'(next_int());
    need(ctle_taps >= 1 && ctle_taps <= 100000, $sformatf("L = %0d is not 1..100000", ctle_taps));
    expect_key("ctle_h");
    void'(expect_count(N_CODES));
    ctle_h = new[N_CODES * ctle_taps];
    for (int c = 0; c < N_CODES; c++) begin
      longint b, p, bw, pw;
      ctx_ = $sformatf(" (record %0d's codes)", c);
      b  = next_int();
      p  = next_int();
      bw = longint'(c) >> 3;
      pw = longint'(c) & 64'd7;
      need(b == bw && p == pw,
           $sformatf("record %0d is boost %0d, peak width %0d; boost-major order wants %0d, %0d",
                     c, b, p, c / 8, c % 8));
      ctx_ = $sformatf(" (in record %0d, boost %0d, peak width %0d, of L = %0d taps)", c, c / 8, c % 8, ctle_taps);
      for (int k = 0; k < ctle_taps; k++) ctle_h[c * ctle_taps + k] = next_real();
    end

    expect_key("ctle_comp_in_v");
    comp_n = expect_count(-1);
    need(comp_n >= 2, "the table needs at least 2 points");
    comp_in_v = new[comp_n];
    for (int i = 0; i < comp_n; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, comp_n);
      comp_in_v[i] = next_real();
    end
    for (int i = 1; i < comp_n; i++)
      need(comp_in_v[i] > comp_in_v[i - 1],
           $sformatf("not rising at point %0d (%g after %g): it is interpolated",
                     i, comp_in_v[i], comp_in_v[i - 1]));
    expect_key("ctle_comp_out_v");
    void'(expect_count(comp_n));
    comp_out_v = new[comp_n];
    for (int i = 0; i < comp_n; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, comp_n);
      comp_out_v[i] = next_real();
    end
    for (int i = 1; i < comp_n; i++)
      need(comp_out_v[i] >= comp_out_v[i - 1],
           $sformatf("falls at point %0d (%g after %g): a compression does not fold",
                     i, comp_out_v[i], comp_out_v[i - 1]));

    expect_key("ctle_nl_points");
    begin
      longint m = next_int();
      need(m >= 5 && m <= 100001 && m % 2 == 1, $sformatf("%0d points: an odd number 5..100001", m));
      nl_points = int'(m);
    end
    nl_tab = new[8 * nl_points];
    for (int st = 0; st < 2; st++) begin
      string pre = $sformatf("ctle_s%0d_", st + 1);
      string tn[4] = '{"fa_a", "ga_a", "fb_a", "gb_a"};
      read_vals({pre, "net"}, NL_NET);
      for (int i = 0; i < NL_NET; i++) nl_net[st * NL_NET + i] = vals_[i];
      need(nl_net[st * NL_NET] > 0.0 && nl_net[st * NL_NET + 1] > 0.0, "the loads (first two values) must be > 0");
      for (int i = 2; i < NL_NET; i++)
        need(nl_net[st * NL_NET + i] >= 0.0, $sformatf("value %0d is negative", i + 1));
      read_vals({pre, "ca_f"}, 16);
      for (int i = 0; i < 16; i++) nl_ca[st * 16 + i] = vals_[i];
      for (int i = 0; i < 16; i++) need(nl_ca[st * 16 + i] >= 0.0, $sformatf("value %0d is negative", i + 1));
      read_vals({pre, "cb_f"}, 16);
      for (int i = 0; i < 16; i++) nl_cb[st * 16 + i] = vals_[i];
      for (int i = 0; i < 16; i++) need(nl_cb[st * 16 + i] >= 0.0, $sformatf("value %0d is negative", i + 1));
      read_vals({pre, "gpw_s"}, 8);
      for (int i = 0; i < 8; i++) nl_gpw[st * 8 + i] = vals_[i];
      for (int i = 0; i < 8; i++) need(nl_gpw[st * 8 + i] >= 0.0, $sformatf("value %0d is negative", i + 1));
      read_vals({pre, "span_v"}, 4);
      for (int i = 0; i < 4; i++) nl_span[st * 4 + i] = vals_[i];
      for (int i = 0; i < 4; i++) need(nl_span[st * 4 + i] > 0.0, $sformatf("value %0d must be > 0", i + 1));
      for (int t = 0; t < 4; t++) begin
        int base = (st * 4 + t) * nl_points;
        read_vals({pre, tn[t]}, nl_points);
        for (int i = 0; i < nl_points; i++) nl_tab[base + i] = vals_[i];
        need(nl_tab[base + nl_points / 2] == 0.0, "the middle value (input 0) must be 0");
        for (int i = 1; i < nl_points; i++)
          if (t % 2 == 0) need(nl_tab[base + i] >= nl_tab[base + i - 1],
                               $sformatf("falls at point %0d: a pair's current does not fall", i));
          else need(nl_tab[base + i] > nl_tab[base + i - 1],
                    $sformatf("does not rise at point %0d: a degeneration's current rises", i));
      end
    end

    expect_key("ctle_noise_v");
    void'(expect_count(N_CODES));
    for (int c = 0; c < N_CODES; c++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", c + 1, N_CODES);
      ctle_noise_v[c] = next_real();
      need(ctle_noise_v[c] >= 0.0, $sformatf("value %0d is negative", c));
    end
    expect_key("sl_trim_trip_v");
    void'(expect_count(N_TRIM));
    for (int i = 0; i < N_TRIM; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, N_TRIM);
      sl_trim_trip_v[i] = next_real();
    end
    expect_key("sl_thr_trip_v");
    void'(expect_count(N_THR));
    for (int i = 0; i < N_THR; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, N_THR);
      sl_thr_trip_v[i] = next_real();
    end
    read_scalar("sl_sens_v", sl_sens_v);
    need(sl_sens_v >= 0.0, "must be >= 0");
    read_scalar("sl_clk_q_s", sl_clk_q_s);
    need(sl_clk_q_s >= 0.0, "must be >= 0");
    read_scalar("thr_step_v", thr_step_v);
    read_scalar("thr_tau_s", thr_tau_s);
    need(thr_tau_s >= 0.0, "must be >= 0");
    expect_key("sl_offset_v");
    void'(expect_count(N_SL));
    for (int i = 0; i < N_SL; i++) begin
      ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, N_SL);
      sl_offset_v[i] = next_real();
    end
    read_scalar("clk_rj_s", clk_rj_s);
    need(clk_rj_s >= 0.0, "must be >= 0");
    expect_key("noise_seed");
    begin
      longint s = next_int();
      need(s >= 0, "must be >= 0");
      noise_seed = longint'(s);
    end
    // the optional DFE record, or the end
    dfe_on = 1'b0;
    for (int i = 0; i < N_TAP; i++) dfe_tap_v[i] = 0.0;
    dfe_settle_s = 0.0;
    key_ = "end";
    ctx_ = " (or the DFE record dfe_tap_v)";
    begin
      string tok2;
      tok2 = next_token();
      if (tok2 == "dfe_tap_v") begin
        key_ = "dfe_tap_v";
        void'(expect_count(N_TAP));
        for (int i = 0; i < N_TAP; i++) begin
          ctx_ = $sformatf(" (value %0d of the %0d stated)", i + 1, N_TAP);
          dfe_tap_v[i] = next_real();
        end
        read_scalar("dfe_settle_s", dfe_settle_s);
        need(dfe_settle_s >= 0.0, "must be >= 0");
        dfe_on = 1'b1;
        expect_key("end");
      end else if (tok2 != "end")
        fail($sformatf("out of order or missing: found '%s' in its place", tok2));
    end
    begin
      string extra;
      key_ = "end";
      if ($fscanf(fd_, "%s", extra) == 1)
        fail($sformatf("'%s' follows the end of the file", extra));
    end
    $fclose(fd_);
    loaded = 1'b1;
  endfunction

endpackage

`default_nettype wire
