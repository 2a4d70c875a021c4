// tb_offset_cal: the real rtl/offset_cal.sv, NDRAW instances in lock-step, its slicers'
// decisions asked of the caller (the mismatch bench, which takes them from the
// transistors) over stdin/stdout.
//
// Each instance is one draw's four slicers (0 data_e, 1 data_o, 2 err_a, 3 err_b).  All
// instances start together and, since offset_cal's step timing does not depend on its
// data, run their steps in the same cycles.  Whenever, while they are busy, the trim codes
// of any instance differ from those last asked about, the harness prints
//     REQ <k> <code> ... (4 x NDRAW signed codes, draw-major, slicer order as above)
// and reads one line
//     DEC <4 x NDRAW x ndec digits 0/1>  (draw-major, then slicer, then decision)
// whose decisions it then presents on d_i / ea_i / eb_i (decision j of data_e on d_i[2j],
// of data_o on d_i[2j+1], of err_a on ea_i[j], of err_b on eb_i[j]; ndec <= 8, so one
// word of each holds them; offset_cal masks the rest).  A step whose codes equal the last
// ones asked about (every slicer already converged) reuses those decisions, which a
// deterministic transient would repeat.  When done_o pulses it prints
//     DONE <flag> ... | <code> ...
// and finishes.  Plusargs: +ndec=N (decisions a step, 1..8; CAL_CFG ndec), +settle=N
// (settling cycles, default 1: the harness's decisions do not travel through the
// deserialisers).  A garbled DEC line, more than MAX_REQ requests or MAX_CYCLES cycles
// stop it with $fatal (non-zero exit).
`timescale 1ps/1ps
`default_nettype none

module tb_offset_cal #(
  parameter int NDRAW = 20,
  parameter int MAX_REQ = 32,
  parameter int MAX_CYCLES = 20000
);
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [15:0] ndec, settle;

  logic [15:0] d_w  [NDRAW];
  logic [7:0]  ea_w [NDRAW];
  logic [7:0]  eb_w [NDRAW];
  logic        busy [NDRAW];
  logic        done [NDRAW];
  logic [3:0]  flags [NDRAW];
  logic [5:0]  trim [NDRAW][4];

  always #640 clk = ~clk;   // the core clock, 1.28 ns

  for (genvar g = 0; g < NDRAW; g++) begin : g_cal
    offset_cal u_cal (
      .clk_i (clk), .rst_ni (rst_n), .start_i (start), .abort_i (1'b0),
      .ndec_i (ndec), .settle_i (settle),
      .d_i (d_w[g]), .ea_i (ea_w[g]), .eb_i (eb_w[g]),
      .busy_o (busy[g]), .done_o (done[g]), .flags_o (flags[g]),
      .trim_de_o (trim[g][0]), .trim_do_o (trim[g][1]),
      .trim_ea_o (trim[g][2]), .trim_eb_o (trim[g][3])
    );
  end

  function automatic int value_of(input logic [5:0] t);
    return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
  endfunction

  int fd, nreq, ncyc, rc, j;
  string key, digits;
  logic [5:0] last [NDRAW][4];
  logic changed, any_busy, all_done;

  initial begin
    if (!$value$plusargs("ndec=%d", ndec)) ndec = 16'd1;
    if (!$value$plusargs("settle=%d", settle)) settle = 16'd1;
    if (ndec < 1 || ndec > 8) $fatal(1, "tb_offset_cal: ndec %0d outside 1..8", ndec);
    fd = $fopen("/dev/stdin", "r");
    if (fd == 0) $fatal(1, "tb_offset_cal: cannot read stdin");
    for (int g = 0; g < NDRAW; g++) begin
      d_w[g] = '0; ea_w[g] = '0; eb_w[g] = '0;
      for (int s = 0; s < 4; s++) last[g][s] = 6'b100000;   // -0: never a code offset_cal drives
    end
    nreq = 0;
    ncyc = 0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    forever begin
      @(negedge clk);
      ncyc++;
      if (ncyc > MAX_CYCLES) $fatal(1, "tb_offset_cal: no done within %0d cycles", MAX_CYCLES);
      all_done = 1'b1;
      any_busy = 1'b0;
      changed = 1'b0;
      for (int g = 0; g < NDRAW; g++) begin
        all_done = all_done & done[g];
        any_busy = any_busy | busy[g];
        for (int s = 0; s < 4; s++) if (trim[g][s] != last[g][s]) changed = 1'b1;
      end
      if (done[0]) begin
        if (!all_done) $fatal(1, "tb_offset_cal: the instances left lock-step");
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
      if (any_busy && changed) begin
        nreq++;
        if (nreq > MAX_REQ) $fatal(1, "tb_offset_cal: more than %0d requests", MAX_REQ);
        $write("REQ %0d", nreq);
        for (int g = 0; g < NDRAW; g++)
          for (int s = 0; s < 4; s++) begin
            $write(" %0d", value_of(trim[g][s]));
            last[g][s] = trim[g][s];
          end
        $write("\n");
        $fflush();
        rc = $fscanf(fd, "%s %s", key, digits);
        if (rc != 2 || key != "DEC" || digits.len() != NDRAW * 4 * int'(ndec))
          $fatal(1, "tb_offset_cal: garbled DEC line (%0d fields, %0d digits)", rc, digits.len());
        j = 0;
        for (int g = 0; g < NDRAW; g++) begin
          d_w[g] = '0; ea_w[g] = '0; eb_w[g] = '0;
          for (int s = 0; s < 4; s++)
            for (int k = 0; k < int'(ndec); k++) begin
              if (digits[j] != "0" && digits[j] != "1")
                $fatal(1, "tb_offset_cal: DEC digit '%s' is not 0 or 1", digits[j]);
              case (s)
                0: d_w[g][2*k]   = (digits[j] == "1");
                1: d_w[g][2*k+1] = (digits[j] == "1");
                2: ea_w[g][k]    = (digits[j] == "1");
                default: eb_w[g][k] = (digits[j] == "1");
              endcase
              j++;
            end
        end
      end
    end
  end
endmodule

`default_nettype wire
