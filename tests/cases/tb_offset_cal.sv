// tb_offset_cal (tests): rtl/offset_cal.sv, the four slicers searched one after the other
// by one engine, with rtl/eom_count.sv counting for it as in unmurk_ctrl, on noise-free
// slicers with planted trip codes (Icarus, iverilog -g2012; run by tests/test_offset.py).
//
// Slicer s decides 1 when the value of its trim code (as offset_cal drives it) lies below
// its planted trip code c0[s] (plusargs +c0_0..+c0_3, in tenths of a code), 0 otherwise,
// the same for all 8 decisions of a word: data_e on d_i[2k], data_o on d_i[2k+1], err_a on
// ea_i[k], err_b on eb_i[k].  Each word is formed from the codes of the cycle before the edge
// that takes it.  Plusargs +ndec, +ndec2, +settle, +thr_settle as CAL_CFG, CAL_CFG2 and
// THR_CFG.  Prints
//     RESULT cycles C t0 T t1 T t2 T t3 T f0 F f1 F f2 F f3 F first0 A last0 B ... overlap O
// C the clock edges from the one that takes start to the one that raises done_o, T the
// final codes' values, F the flags, A and B the first and last cycle in which slicer s's code
// changed (-1: never), O 1 when the codes of two slicers changed while another slicer's
// search had started and not ended (offset_cal's one engine serves one slicer at a time).
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic [15:0] ndec, ndec2, settle, thr_settle;
  logic [15:0] d;
  logic [7:0]  ea, eb;
  logic        busy, done;
  logic [3:0]  flags;
  logic [5:0]  t [4];
  int          c0 [4];   // tenths of a code

  always #640 clk = ~clk;

  logic        own, e_start, keep, e_done;
  logic [16:0] e_wait;
  logic [15:0] e_nbits, e_a, e_b;
  logic [7:0]  dec;

  offset_cal u_cal (
    .clk_i (clk), .rst_ni (rst_n), .start_i (start), .abort_i (1'b0), .clear_i (1'b0),
    .ndec_i (ndec), .ndec2_i (ndec2), .settle_i (settle), .thr_settle_i (thr_settle),
    .d_i (d), .ea_i (ea), .eb_i (eb),
    .eom_own_o (own), .eom_start_o (e_start), .eom_wait_o (e_wait), .eom_nbits_o (e_nbits),
    .eom_keep_a_o (keep), .dec_o (dec), .eom_done_i (e_done), .eom_a_i (e_a), .eom_b_i (e_b),
    .busy_o (busy), .done_o (done), .flags_o (flags),
    .trim_de_o (t[0]), .trim_do_o (t[1]), .trim_ea_o (t[2]), .trim_eb_o (t[3])
  );

  // as in unmurk_ctrl: offset_cal's while it owns the counter (nothing else starts it here)
  eom_count #(.COUNT_W (16)) u_eom (
    .clk_i (clk), .rst_ni (rst_n), .start_i (e_start), .wait_i (own ? e_wait : 17'd0),
    .nbits_i (own ? e_nbits : 16'd256), .cal_i (own), .keep_a_i (keep), .d_i (d), .ea_i (ea),
    .eb_i (eb), .dec_i (dec), .busy_o (), .done_o (e_done), .count_a_o (e_a), .count_b_o (e_b)
  );

  function automatic int value_of(input logic [5:0] c);
    return c[5] ? -int'(c[4:0]) : int'(c[4:0]);
  endfunction

  // the decisions of the word the next edge takes
  always @(negedge clk) begin
    for (int k = 0; k < 8; k++) begin
      d[2*k]   = (10 * value_of(t[0]) < c0[0]);
      d[2*k+1] = (10 * value_of(t[1]) < c0[1]);
      ea[k]    = (10 * value_of(t[2]) < c0[2]);
      eb[k]    = (10 * value_of(t[3]) < c0[3]);
    end
  end

  int ncyc, first [4], last [4], overlap, a0, a1, a2, a3;
  logic [5:0] prev [4];

  initial begin
    if (!$value$plusargs("ndec=%d", ndec)) ndec = 16'd64;
    if (!$value$plusargs("ndec2=%d", ndec2)) ndec2 = 16'd1024;
    if (!$value$plusargs("settle=%d", settle)) settle = 16'd16;
    if (!$value$plusargs("thr_settle=%d", thr_settle)) thr_settle = 16'd128;
    for (int s = 0; s < 4; s++) begin
      first[s] = -1;
      last[s] = -1;
    end
    if (!$value$plusargs("c0_0=%d", a0) || !$value$plusargs("c0_1=%d", a1) ||
        !$value$plusargs("c0_2=%d", a2) || !$value$plusargs("c0_3=%d", a3))
      $fatal(1, "tb_offset_cal: +c0_0..+c0_3 are needed");
    c0[0] = a0; c0[1] = a1; c0[2] = a2; c0[3] = a3;
    d = '0; ea = '0; eb = '0;
    overlap = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    for (int s = 0; s < 4; s++) prev[s] = t[s];
    @(negedge clk);
    start = 1'b0;
    ncyc = 1;
    while (!done) begin
      for (int s = 0; s < 4; s++) begin
        if (t[s] != prev[s]) begin
          if (first[s] < 0) first[s] = ncyc;
          last[s] = ncyc;
          // a change of slicer s while a later slicer has begun, or an earlier one has not ended
          for (int r = 0; r < 4; r++)
            if (r != s && first[r] >= 0 && r > s) overlap = 1;
        end
        prev[s] = t[s];
      end
      if (ncyc > 400000) $fatal(1, "tb_offset_cal: no done within 400000 cycles");
      @(negedge clk);
      ncyc++;
    end
    $write("RESULT cycles %0d", ncyc - 1);
    for (int s = 0; s < 4; s++) $write(" t%0d %0d", s, value_of(t[s]));
    for (int s = 0; s < 4; s++) $write(" f%0d %0d", s, flags[s]);
    for (int s = 0; s < 4; s++) $write(" first%0d %0d last%0d %0d", s, first[s], s, last[s]);
    $write(" overlap %0d\n", overlap);
    $finish;
  end
endmodule

`default_nettype wire
