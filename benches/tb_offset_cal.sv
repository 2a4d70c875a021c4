// tb_offset_cal: the real rtl/offset_cal.sv, NDRAW instances in lock-step, its slicers'
// decisions asked of the caller (the mismatch bench, which takes them from the
// transistors, and tests/test_offset.py's known-answer cases) over stdin/stdout.
//
// Each instance is one draw's four slicers (0 data_e, 1 data_o, 2 err_a, 3 err_b).  All
// instances start together and, since offset_cal's step timing does not depend on its
// data, run their measurements in the same cycles.  When a measurement begins (instance
// 0's offset_cal enters its settling state; the harness reads its state and step through
// hierarchical references, the only internals it reads), the harness prints
//     REQ <k> <n> <code> ... (n decisions a slicer; 4 x NDRAW signed codes, draw-major,
//                             slicer order as above)
// and reads lines
//     DEC <up to 4096 digits 0/1>
// until it has 4 x NDRAW x n digits (draw-major, then slicer, then decision in time order).
// n is +ndec in the bisection steps (0..5) and +ndec2 at the last bracket's two codes
// (steps 6, 7).  Every measurement is asked for, whether or not its codes changed (a
// noisy slicer gives new decisions at the same code).  The decisions go to d_i / ea_i /
// eb_i a word at a time, 8 decisions a slicer, in the cycles in which offset_cal takes
// words (decision 8w + j of data_e on d_i[2j], of data_o on d_i[2j+1], of err_a on
// ea_i[j], of err_b on eb_i[j] in its w-th word); outside them the inputs are 0.  When
// done_o pulses it prints
//     CYCLES <c>   (clock edges from the one that took start to the one that raised done_o)
//     DONE <flag> ... | <code> ...
// and finishes.  Plusargs: +ndec=N (CAL_CFG ndec, default 1), +ndec2=N (CAL_CFG2, default
// 1), each 1..65535, +settle=N (settling cycles, default 1: the harness's decisions do not
// travel through the deserialisers), +thr_settle=N (THR_CFG, added before the first step,
// default 0: the harness's thresholds do not move).  A garbled DEC line, more than MAX_REQ requests,
// MAX_CYCLES cycles or instances that leave lock-step stop it with $fatal (non-zero exit).
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal #(
  parameter int NDRAW = 20,
  parameter int MAX_REQ = 32,
  parameter int MAX_CYCLES = 400000
);
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [15:0] ndec, ndec2, settle, thr_settle;

  logic [15:0] d_w  [NDRAW];
  logic [7:0]  ea_w [NDRAW];
  logic [7:0]  eb_w [NDRAW];
  logic        busy [NDRAW];
  logic        done [NDRAW];
  logic [3:0]  flags [NDRAW];
  logic [5:0]  trim [NDRAW][4];
  logic [2:0]  st [NDRAW];
  logic [2:0]  stp;

  always #640 clk = ~clk;   // the core clock, 1.28 ns

  for (genvar g = 0; g < NDRAW; g++) begin : g_cal
    offset_cal u_cal (
      .clk_i (clk), .rst_ni (rst_n), .start_i (start), .abort_i (1'b0),
      .ndec_i (ndec), .ndec2_i (ndec2), .settle_i (settle), .thr_settle_i (thr_settle),
      .d_i (d_w[g]), .ea_i (ea_w[g]), .eb_i (eb_w[g]),
      .busy_o (busy[g]), .done_o (done[g]), .flags_o (flags[g]),
      .trim_de_o (trim[g][0]), .trim_do_o (trim[g][1]),
      .trim_ea_o (trim[g][2]), .trim_eb_o (trim[g][3])
    );
    assign st[g] = u_cal.state_q;
  end
  assign stp = g_cal[0].u_cal.step_q;

  localparam logic [2:0] StSettle = 3'd1;   // offset_cal's state encoding
  localparam logic [2:0] StCount  = 3'd2;

  function automatic int value_of(input logic [5:0] t);
    return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
  endfunction

  int fd, nreq, ncyc, rc, n, word;
  string key, digits, chunk;
  localparam int CHUNK = 4096;   // digits a DEC line at most (Verilator's $fscanf reads a
                                 // string of 8192 characters, but not 16000)
  logic [2:0] st_prev;
  logic all_done;

  initial begin
    if (!$value$plusargs("ndec=%d", ndec)) ndec = 16'd1;
    if (!$value$plusargs("ndec2=%d", ndec2)) ndec2 = 16'd1;
    if (!$value$plusargs("settle=%d", settle)) settle = 16'd1;
    if (!$value$plusargs("thr_settle=%d", thr_settle)) thr_settle = 16'd0;
    if (ndec < 1) $fatal(1, "tb_offset_cal: ndec %0d outside 1..65535", ndec);
    if (ndec2 < 1) $fatal(1, "tb_offset_cal: ndec2 %0d outside 1..65535", ndec2);
    fd = $fopen("/dev/stdin", "r");
    if (fd == 0) $fatal(1, "tb_offset_cal: cannot read stdin");
    for (int g = 0; g < NDRAW; g++) begin
      d_w[g] = '0; ea_w[g] = '0; eb_w[g] = '0;
    end
    nreq = 0;
    ncyc = 0;
    n = 0;
    word = 0;
    digits = "";
    st_prev = 3'd0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    forever begin
      ncyc++;
      if (ncyc > MAX_CYCLES) $fatal(1, "tb_offset_cal: no done within %0d cycles", MAX_CYCLES);
      for (int g = 1; g < NDRAW; g++)
        if (st[g] != st[0]) $fatal(1, "tb_offset_cal: the instances left lock-step");
      all_done = 1'b1;
      for (int g = 0; g < NDRAW; g++) all_done = all_done & done[g];
      if (done[0]) begin
        if (!all_done) $fatal(1, "tb_offset_cal: the instances left lock-step");
        $write("CYCLES %0d\n", ncyc - 1);
        $write("DONE");
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++) $write(" %0d", flags[g][s]);
        $write(" |");
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++) $write(" %0d", value_of(trim[g][s]));
        $write("\n");
        $fflush();
        $finish;
      end
      if (st[0] == StSettle && st_prev != StSettle) begin
        // a measurement begins: its codes are driven, its decisions are asked for
        nreq++;
        if (nreq > MAX_REQ) $fatal(1, "tb_offset_cal: more than %0d requests", MAX_REQ);
        n = (stp >= 3'd6) ? int'(ndec2) : int'(ndec);
        $write("REQ %0d %0d", nreq, n);
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++) $write(" %0d", value_of(trim[g][s]));
        $write("\n");
        $fflush();
        digits = "";
        while (digits.len() < NDRAW * 4 * n) begin
          rc = $fscanf(fd, "%s %s", key, chunk);
          if (rc != 2 || key != "DEC" || chunk.len() > CHUNK)
            $fatal(1, "tb_offset_cal: garbled DEC line (%0d fields, %0d digits so far, %0d expected)",
                   rc, digits.len(), NDRAW * 4 * n);
          digits = {digits, chunk};
        end
        if (digits.len() != NDRAW * 4 * n)
          $fatal(1, "tb_offset_cal: %0d DEC digits, %0d expected", digits.len(), NDRAW * 4 * n);
        for (int j = 0; j < digits.len(); j++)
          if (digits[j] != "0" && digits[j] != "1")
            $fatal(1, "tb_offset_cal: DEC digit '%s' is not 0 or 1", digits[j]);
        word = 0;
      end
      // the word that the next rising edge takes, while offset_cal takes words
      for (int g = 0; g < NDRAW; g++) begin
        d_w[g] = '0; ea_w[g] = '0; eb_w[g] = '0;
      end
      if (st[0] == StCount) begin
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++)
            for (int k = 0; k < 8; k++) begin
              automatic int i = 8 * word + k;
              automatic logic b = (i < n) && (digits[(4 * g + s) * n + i] == "1");
              case (s)
                0: d_w[g][2*k]   = b;
                1: d_w[g][2*k+1] = b;
                2: ea_w[g][k]    = b;
                default: eb_w[g][k] = b;
              endcase
            end
        word++;
      end
      st_prev = st[0];
      @(negedge clk);
    end
  end
endmodule

`default_nettype wire
