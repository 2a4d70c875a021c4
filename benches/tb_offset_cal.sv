// tb_offset_cal: the real trim search of the logic (rtl/offset_search.sv, the engine that
// rtl/offset_cal.sv runs for each slicer in turn, with rtl/eom_count.sv counting its
// decisions), 4 x NDRAW engines in lock-step, one for each slicer of each draw, each with
// its own eom_count in the calibration mode, its slicers' decisions asked of the caller (the mismatch bench,
// which takes them from the transistors, and tests/test_offset.py's known-answer cases)
// over stdin/stdout.  offset_cal searches the four slicers of the chip one after the other
// with this engine; each slicer's search depends on its own decisions only, so running the
// four side by side here gives the codes and flags of the four searches one after the
// other, in a quarter of the requests (tests/test_offset.py runs offset_cal itself for the
// order, the held trims and the cycles).
//
// Each draw is four slicers (0 data_e, 1 data_o, 2 err_a, 3 err_b).  All engines start
// together and, since the search's step timing does not depend on its data, run their
// measurements in the same cycles.  Each engine's code is held in a register of the bench
// (offset_cal's trim register in the logic), loaded when the engine's set_o is 1, and its
// flag when pick_o is 1.  When a measurement begins (draw 0's data_e engine enters its
// measuring state; the harness reads its state and step, and its eom_count's state, through
// hierarchical references, the only internals it reads), the harness prints
//     REQ <k> <n> <code> ... (n decisions a slicer; 4 x NDRAW signed codes, draw-major,
//                             slicer order as above)
// and reads lines
//     DEC <up to 4096 digits 0/1>
// until it has 4 x NDRAW x n digits (draw-major, then slicer, then decision in time order).
// n is +ndec in the bisection steps (0..5) and +ndec2 at the last bracket's two codes
// (steps 6, 7).  Every measurement is asked for, whether or not its codes changed (a
// noisy slicer gives new decisions at the same code).  The decisions go to each engine's
// eom_count (dec_i) a word at a time, 8 decisions an engine, in the cycles in which the
// counts take words (decision 8w + j on dec_i[j] in its w-th word); outside them the inputs
// are 0.
// When done_o pulses it prints
//     CYCLES <c>   (clock edges from the one that took start to the one that raised done_o:
//                   one slicer's search)
//     DONE <flag> ... | <code> ...
// and finishes.  Plusargs: +ndec=N (CAL_CFG ndec, default 1), +ndec2=N (CAL_CFG2, default
// 1), each 1..65535, +settle=N (settling cycles, default 1: the harness's decisions do not
// travel through the deserialisers), +thr_settle=N (THR_CFG, added before the first step,
// default 0: the harness's thresholds do not move).  A garbled DEC line, more than MAX_REQ requests,
// MAX_CYCLES cycles or engines that leave lock-step stop it with $fatal (non-zero exit).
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

  logic [7:0]  dec_w [NDRAW][4];   // each engine's decisions of the word
  logic        done  [NDRAW][4];
  logic        e_set [NDRAW][4];
  logic        e_pick[NDRAW][4];
  logic        e_flag[NDRAW][4];
  logic [5:0]  e_code[NDRAW][4];
  logic [3:0]  flags [NDRAW];
  logic [5:0]  trim  [NDRAW][4];
  logic [2:0]  st    [NDRAW][4];
  logic [1:0]  est   [NDRAW][4];   // each eom_count's state
  logic [2:0]  stp;

  always #640 clk = ~clk;   // the core clock, 1.28 ns

  for (genvar g = 0; g < NDRAW; g++) begin : g_draw
    for (genvar s = 0; s < 4; s++) begin : g_sl
      logic        c_start, c_keep, c_done;
      logic [16:0] c_wait;
      logic [15:0] c_nbits, c_a, c_b;
      offset_search u_search (
        .clk_i (clk), .rst_ni (rst_n), .start_i (start), .abort_i (1'b0),
        .ndec_i (ndec), .ndec2_i (ndec2), .settle_i (settle), .thr_settle_i (thr_settle),
        .eom_start_o (c_start), .eom_wait_o (c_wait), .eom_nbits_o (c_nbits),
        .eom_keep_a_o (c_keep), .eom_done_i (c_done), .eom_a_i (c_a), .eom_b_i (c_b),
        .busy_o (), .done_o (done[g][s]), .set_o (e_set[g][s]),
        .code_o (e_code[g][s]), .pick_o (e_pick[g][s]), .flag_o (e_flag[g][s])
      );
      eom_count #(.COUNT_W (16)) u_eom (
        .clk_i (clk), .rst_ni (rst_n), .start_i (c_start), .wait_i (c_wait),
        .nbits_i (c_nbits), .cal_i (1'b1), .keep_a_i (c_keep), .d_i (16'd0), .ea_i (8'd0),
        .eb_i (8'd0), .dec_i (dec_w[g][s]), .busy_o (), .done_o (c_done),
        .count_a_o (c_a), .count_b_o (c_b)
      );
      assign st[g][s]  = u_search.state_q;
      assign est[g][s] = u_eom.state_q;
      // the trim register and flag of offset_cal, one for each engine here
      always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
          trim[g][s]  <= '0;
          flags[g][s] <= 1'b0;
        end else begin
          if (e_set[g][s])  trim[g][s]  <= e_code[g][s];
          if (e_pick[g][s]) flags[g][s] <= e_flag[g][s];
        end
    end
  end
  assign stp = g_draw[0].g_sl[0].u_search.step_q;

  localparam logic [2:0] StMeas = 3'd1;     // offset_search's state encoding
  localparam logic [1:0] StRun  = 2'd1;     // eom_count's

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
    for (int g = 0; g < NDRAW; g++)
      for (int s = 0; s < 4; s++) dec_w[g][s] = '0;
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
      for (int g = 0; g < NDRAW; g++)
        for (int s = 0; s < 4; s++)
          if (st[g][s] != st[0][0] || est[g][s] != est[0][0])
            $fatal(1, "tb_offset_cal: the engines left lock-step");
      all_done = 1'b1;
      for (int g = 0; g < NDRAW; g++)
        for (int s = 0; s < 4; s++) all_done = all_done & done[g][s];
      if (done[0][0]) begin
        if (!all_done) $fatal(1, "tb_offset_cal: the engines left lock-step");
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
      if (st[0][0] == StMeas && st_prev != StMeas) begin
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
      // the word that the next rising edge takes, while the engines take words
      for (int g = 0; g < NDRAW; g++)
        for (int s = 0; s < 4; s++) dec_w[g][s] = '0;
      if (est[0][0] == StRun) begin
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++)
            for (int k = 0; k < 8; k++) begin
              automatic int i = 8 * word + k;
              dec_w[g][s][k] = (i < n) && (digits[(4 * g + s) * n + i] == "1");
            end
        word++;
      end
      st_prev = st[0][0];
      @(negedge clk);
    end
  end
endmodule

`default_nettype wire
