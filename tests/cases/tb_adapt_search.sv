// tb_adapt_search: unit bench of rtl/adapt_search.sv (Icarus, iverilog -g2012),
// run by tests/test_adapt_search.py.  adapt_search alone, its measurements
// answered by a behavioural eye-opening monitor whose openings come from a file.
//
// Plusargs: +land=FILE (required); +v0=N [11], +hmax=N [63], +thr=N [2],
// +settle=N [2], +thrsettle=N [0] (thr_settle_i, the cycles added after a
// change of V), +lat=N [3]: cycles from the count's start to eom_done_i;
// +pa, +pb [0 0]: err_a's and err_b's count in one window on a side that
// passes; +fa, +fb [100 60]: the same on a side that fails; +maxcyc=N
// [1000000]: cycles before the run is given up (the runs of the test take
// at most about 20000).
// The one-tap DFE: +dfe=1 (dfe_i: the tap searched), +cap=1 (cap_i: a tap
// is on, the early side capped) [0 0]; +taps=1: each table holds 128 x 32
// pairs, code-major with the tap minor (index 32 code + tap), the openings at
// the tap driven (tap_o) [0: 128 pairs, the tap ignored]; +unsettled=N [-1:
// off]: at a tap other than 0 the early side passes at every H > N, as an
// error slicer earlier than the tap's settling might read (the search must
// not trust it).
//
// FILE: the number of tables T (1..8), then T tables, each a V floor VLO and
// 128 pairs "L R" (code {boost, pw}, boost-major), white-space separated.
// At V the first table in file order with VLO <= V is used (none: every side
// closed).  L and R are the openings of the early and late sides in phase
// codes, -1..127: a side passes at half-width H when H <= its opening
// (-1: closed at every H).
//
// The monitor follows the mask conventions: in window 0 err_a is early and
// err_b late, in window 1 the other way round; each slicer's count is that
// of the side it is on (pa/pb when the side passes, fa/fb when it fails).
// A count starts as eom_count's does: eom_start_o with a wait of W =
// eom_wait_o cycles begins the count W cycles later (at the clock edge before
// the one at which eom_count takes its first word; with W = 0, at once).  The counts
// are sampled from the codes, V, H and window driven then; the bench stops
// with $fatal when any of them changes while a count waits or runs, when a
// second start comes during one, when a count begins fewer than settle + 1
// cycles after a change of them, or when the first count after the search's
// start or after a change of V begins fewer than settle + thrsettle + 1
// cycles after it.
//
// Prints, for each meas_done_o pulse:
//   MEAS step S boost B pw P tap T tscan Z v V h H win W final F
// and at the end (the first done_o, then 8 cycles more):
//   RESULT boost B pw P tap T v V h H steps S conv C me M final F busy Y
//          done_cycles D held K min_age A counts N min_vage G vcounts Q
//          tscan_cycles X
// D: the cycles with done_o = 1 (a pulse: 1); K: 1 when the codes, V, H,
// steps, me and converged were the same 8 cycles after done_o; A: the fewest
// cycles between a change of the driven mask or codes and a start; N: the
// counts (one a window, two a measurement) the bench answered; G: the
// fewest cycles between the search's start or a change of V and the next
// count's start; Q: the counts that were the first after the search's start
// or after a change of V; X: the cycles with tscan_o = 1.
// A missing or unreadable file, a garbled table, a protocol slip or no
// done_o ends the run with $fatal (non-zero exit).
`timescale 1ns / 1ps
`default_nettype none

module tb_adapt_search #(
  parameter int unsigned MAX_STEPS = 4095,
  parameter int unsigned MIN_W     = 8,
  parameter int unsigned H_MARGIN  = 1
);
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #0.64 clk = ~clk;

  logic        start = 1'b0, abort = 1'b0;
  logic [5:0]  v0 = 6'd11, hmax = 6'd63;
  logic [7:0]  thr = 8'd2;
  logic [15:0] settle = 16'd2;
  logic [15:0] thrsettle = 16'd0;
  logic        eom_start;
  logic [16:0] eom_wait;
  logic        eom_done = 1'b0;
  logic [15:0] ea = '0, eb = '0;
  logic [3:0]  boost;
  logic [2:0]  pw;
  logic [5:0]  v, h;
  logic [4:0]  tap;
  logic        dfe = 1'b0, cap = 1'b0, tscan;
  logic        win, busy, done, conv, fin, mdone;
  logic [15:0] steps;
  logic [17:0] me;

  adapt_search #(.COUNT_W(16), .MAX_STEPS(MAX_STEPS), .MIN_W(MIN_W), .H_MARGIN(H_MARGIN)) dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .start_i      (start),
    .abort_i      (abort),
    .v0_i         (v0),
    .hmax_i       (hmax),
    .thr_i        (thr),
    .settle_i     (settle),
    .thr_settle_i (thrsettle),
    .dfe_i        (dfe),
    .cap_i        (cap),
    .eom_start_o  (eom_start),
    .eom_wait_o   (eom_wait),
    .eom_done_i   (eom_done),
    .eom_a_i      (ea),
    .eom_b_i      (eb),
    .boost_o      (boost),
    .pw_o         (pw),
    .tap_o        (tap),
    .tscan_o      (tscan),
    .v_o          (v),
    .h_o          (h),
    .win_o        (win),
    .busy_o       (busy),
    .done_o       (done),
    .converged_o  (conv),
    .final_o      (fin),
    .meas_done_o  (mdone),
    .steps_o      (steps),
    .me_o         (me)
  );

  // ------------------------------------------------ the landscape
  int ntab;
  int vlo [8];
  int lo [8][4096];
  int ro [8][4096];
  int ncode = 128;              // pairs a table: 128, or 128 x 32 with +taps=1
  int unsettled = -1;
  int pa = 0, pb = 0, fa = 100, fb = 60, lat = 3;
  longint maxcyc = 1000000;

  task automatic load(input string path);
    int fd, r;
    logic signed [31:0] x, y;   // four-state: a number read as x or z shows
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_adapt_search: cannot open %s", path);
    r = $fscanf(fd, "%d", x);
    // (%d takes x and z as digits: a number with an unknown bit is refused)
    if (r != 1 || ^x === 1'bx || x < 1 || x > 8) $fatal(1, "tb_adapt_search: %s: no table count (1..8)", path);
    ntab = x;
    for (int t = 0; t < ntab; t++) begin
      r = $fscanf(fd, "%d", x);
      if (r != 1 || ^x === 1'bx || x < 0 || x > 63)
        $fatal(1, "tb_adapt_search: %s: table %0d has no V floor (0..63)", path, t);
      vlo[t] = x;
      for (int c = 0; c < ncode; c++) begin
        r = $fscanf(fd, "%d %d", x, y);
        if (r != 2 || ^x === 1'bx || ^y === 1'bx || x < -1 || x > 127 || y < -1 || y > 127)
          $fatal(1, "tb_adapt_search: %s: table %0d code %0d is missing or not two openings in -1..127",
                 path, t, c);
        lo[t][c] = x;
        ro[t][c] = y;
      end
    end
    r = $fscanf(fd, "%d", x);
    if (r == 1) $fatal(1, "tb_adapt_search: %s: more numbers after %0d tables", path, ntab);
    $fclose(fd);
  endtask

  // the two sides' verdicts at the driven code, V and H: {early passes, late passes}
  function automatic logic [1:0] sides(input int c, input int tp, input int vv, input int hh);
    int i = (ncode == 128) ? c : 32 * c + tp;
    logic e;
    for (int t = 0; t < ntab; t++)
      if (vlo[t] <= vv) begin
        e = (hh <= lo[t][i]) || (unsettled >= 0 && tp != 0 && hh > unsettled);
        return {e, hh <= ro[t][i]};
      end
    return {(unsettled >= 0 && tp != 0 && hh > unsettled), 1'b0};
  endfunction

  // ------------------------------------------------ the monitor
  logic [22:0] snap_q;          // {tap, boost, pw, v, h, win} at the start
  logic [22:0] drv;
  assign drv = {tap, boost, pw, v, h, win};
  logic [22:0] drv_prev;
  int     age = 0;              // cycles since drv last changed
  int     min_age = 1 << 30;
  int     vage = 0;             // cycles since the search's start or V's last change
  bit     vnew = 1'b0;          // no count since then
  int     min_vage = 1 << 30;
  int     nvcount = 0;
  logic [5:0] v_prev;
  int     cnt = -1;             // cycles left of the count running (-1: none)
  int     wcnt = -1;            // cycles left of the wait before a count (-1: none)
  int     nmeas = 0;
  longint cyc = 0;
  bit     count_begins;

  always @(posedge clk) begin : p_monitor
    bit e_ok, l_ok;
    int ca, cb;
    cyc <= cyc + 1;
    if (cyc > maxcyc) $fatal(1, "tb_adapt_search: no done_o within %0d cycles", maxcyc);
    drv_prev <= drv;
    v_prev   <= v;
    if (drv !== drv_prev) age = 0;
    else                  age = age + 1;
    if (start === 1'b1 || v !== v_prev) begin
      vage = 0;
      vnew = 1'b1;
    end else begin
      vage = vage + 1;
    end
    eom_done <= 1'b0;
    begin : p_wait
      bit begin_now;
      begin_now = 1'b0;
      if (rst_n && eom_start === 1'b1) begin
        if (cnt >= 0 || wcnt >= 0) $fatal(1, "tb_adapt_search: a start during a count");
        if (eom_wait == 17'd0) begin_now = 1'b1;
        else        wcnt = int'(eom_wait);
      end else if (wcnt > 0) begin
        wcnt = wcnt - 1;
      end
      if (wcnt == 0) begin
        wcnt = -1;
        begin_now = 1'b1;
      end
      count_begins = begin_now;
    end
    if (count_begins) begin
      if (age < min_age) min_age = age;
      if (age < int'(settle) + 1)
        $fatal(1, "tb_adapt_search: a start %0d cycles after a change of the mask or code", age);
      if (vnew) begin
        if (vage < min_vage) min_vage = vage;
        if (vage < int'(settle) + int'(thrsettle) + 1)
          $fatal(1, "tb_adapt_search: a start %0d cycles after a change of V or the search's start", vage);
        nvcount = nvcount + 1;
        vnew = 1'b0;
      end
      snap_q <= drv;
      cnt = lat;
    end else if (cnt > 0) begin
      if (drv !== snap_q) $fatal(1, "tb_adapt_search: the mask or code changed during a count");
      cnt = cnt - 1;
    end else if (cnt == 0) begin
      if (drv !== snap_q) $fatal(1, "tb_adapt_search: the mask or code changed during a count");
      {e_ok, l_ok} = sides(int'({boost, pw}), int'(tap), int'(v), int'(h));
      // window 0: a early, b late; window 1: a late, b early
      if (win === 1'b0) begin
        ca = e_ok ? pa : fa;
        cb = l_ok ? pb : fb;
      end else begin
        ca = l_ok ? pa : fa;
        cb = e_ok ? pb : fb;
      end
      ea <= 16'(ca);
      eb <= 16'(cb);
      eom_done <= 1'b1;
      nmeas = nmeas + 1;
      cnt = -1;
    end
  end

  always @(posedge clk)
    if (rst_n && mdone === 1'b1)
      $display("MEAS step %0d boost %0d pw %0d tap %0d tscan %0d v %0d h %0d win %0d final %0d",
               steps, boost, pw, tap, tscan, v, h, win, fin);

  int done_cycles = 0;
  int tscan_cycles = 0;
  always @(posedge clk) if (rst_n && done === 1'b1) done_cycles++;
  always @(posedge clk) if (rst_n && tscan === 1'b1) tscan_cycles++;

  initial begin : p_main
    string path;
    int x;
    logic [3:0]  b0;
    logic [2:0]  p0;
    logic [4:0]  t0;
    logic [5:0]  v0_, h0;
    logic [15:0] s0;
    logic [17:0] m0;
    logic        c0;
    if (!$value$plusargs("land=%s", path)) $fatal(1, "tb_adapt_search: no +land=FILE");
    if ($value$plusargs("v0=%d", x)) v0 = 6'(x);
    if ($value$plusargs("hmax=%d", x)) hmax = 6'(x);
    if ($value$plusargs("thr=%d", x)) thr = 8'(x);
    if ($value$plusargs("settle=%d", x)) settle = 16'(x);
    if ($value$plusargs("thrsettle=%d", x)) thrsettle = 16'(x);
    if ($value$plusargs("lat=%d", x)) lat = x;
    if ($value$plusargs("pa=%d", x)) pa = x;
    if ($value$plusargs("pb=%d", x)) pb = x;
    if ($value$plusargs("fa=%d", x)) fa = x;
    if ($value$plusargs("fb=%d", x)) fb = x;
    if ($value$plusargs("maxcyc=%d", x)) maxcyc = x;
    if ($value$plusargs("dfe=%d", x)) dfe = (x != 0);
    if ($value$plusargs("cap=%d", x)) cap = (x != 0);
    if ($value$plusargs("taps=%d", x)) ncode = (x != 0) ? 4096 : 128;
    if ($value$plusargs("unsettled=%d", x)) unsettled = x;
    load(path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge clk);
    while (done !== 1'b1) @(posedge clk);
    #0.1;
    {b0, p0, t0, v0_, h0, s0, m0, c0} = {boost, pw, tap, v, h, steps, me, conv};
    repeat (8) @(posedge clk);
    #0.1;
    $display("RESULT boost %0d pw %0d tap %0d v %0d h %0d steps %0d conv %0d me %0d final %0d busy %0d done_cycles %0d held %0d min_age %0d counts %0d min_vage %0d vcounts %0d tscan_cycles %0d",
             b0, p0, t0, v0_, h0, s0, c0, m0, fin, busy, done_cycles,
             {boost, pw, tap, v, h, steps, me, conv} === {b0, p0, t0, v0_, h0, s0, m0, c0}, min_age,
             nmeas, min_vage, nvcount, tscan_cycles);
    $finish;
  end
endmodule

`default_nettype wire
