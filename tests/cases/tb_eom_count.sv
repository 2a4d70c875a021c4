// tb_eom_count: unit bench of rtl/eom_count.sv (Icarus, iverilog -g2012), run by
// tests/test_eom_count.py.
//
// Plusargs: +stim=FILE (required) and +nbits=N (even bits to count, required).
// FILE holds the count of words W and then W words in hex, each
// {eb[7:0], ea[7:0], d[15:0]} (32 bits), white-space separated.
// One start pulse is given after reset; word j of the file is on d_i, ea_i,
// eb_i in the j-th cycle after the start cycle (the first the counter takes),
// and the words keep coming after the count has ended (words past the end of
// the file are all zero).  The bench waits for done_o (at most W + 40 cycles),
// then lets 8 more cycles pass and reads the counts again (they must hold).
// Prints one line:
//   RESULT count_a A count_b B cycles C held H busy_cycles K
// done_o is 1 in the C-th cycle after the start cycle; H is 1 when the
// counts were the same 8 cycles later, K the cycles with busy_o = 1.
// A missing or unreadable file, a missing plusarg or no done_o ends the run
// with $fatal (non-zero exit).
`timescale 1ns / 1ps
`default_nettype none

module tb_eom_count #(
  parameter int unsigned COUNT_W = 16
);
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #0.64 clk = ~clk;

  logic               start = 1'b0;
  logic [15:0]        nbits = '0;
  logic [15:0]        d = '0;
  logic [7:0]         ea = '0, eb = '0;
  logic               busy, done;
  logic [COUNT_W-1:0] ca, cb;

  eom_count #(.COUNT_W(COUNT_W)) dut (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .start_i   (start),
    .wait_i    (17'd0),
    .nbits_i   (nbits),
    .cal_i     (1'b0),
    .keep_a_i  (1'b0),
    .dec_i     (8'd0),
    .d_i       (d),
    .ea_i      (ea),
    .eb_i      (eb),
    .busy_o    (busy),
    .done_o    (done),
    .count_a_o (ca),
    .count_b_o (cb)
  );

  logic [31:0] words [];
  int          nw;

  task automatic load(input string path);
    int fd, r;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_eom_count: cannot open %s", path);
    r = $fscanf(fd, "%d", nw);
    if (r != 1 || nw < 1 || nw > 100000) $fatal(1, "tb_eom_count: %s: no word count", path);
    words = new[nw];
    for (int j = 0; j < nw; j++) begin
      logic [31:0] w;
      r = $fscanf(fd, "%h", w);
      // (%h takes x and z as digits: a word with an unknown bit is refused too)
      if (r != 1 || ^w === 1'bx)
        $fatal(1, "tb_eom_count: %s: word %0d of %0d is missing or not hex", path, j, nw);
      words[j] = w;
    end
    $fclose(fd);
  endtask

  int busy_cycles = 0;
  always @(posedge clk) if (busy === 1'b1) busy_cycles++;

  initial begin : p_main
    string path;
    int n, cycles;
    logic [COUNT_W-1:0] a0, b0;
    if (!$value$plusargs("stim=%s", path)) $fatal(1, "tb_eom_count: no +stim=FILE");
    if (!$value$plusargs("nbits=%d", n)) $fatal(1, "tb_eom_count: no +nbits=N");
    load(path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    nbits = 16'(n);
    start = 1'b1;
    @(negedge clk);               // the start cycle's edge has passed
    start = 1'b0;
    cycles = 0;
    for (int j = 0; ; j++) begin  // word j for the edge of cycle j + 1 after the start
      {eb, ea, d} = (j < nw) ? words[j] : 32'h0;
      @(posedge clk);
      cycles++;
      #0.1;
      if (done === 1'b1) break;
      if (cycles > nw + 40) $fatal(1, "tb_eom_count: no done_o within %0d cycles", cycles);
      @(negedge clk);
    end
    a0 = ca;
    b0 = cb;
    repeat (8) @(posedge clk);
    #0.1;
    $display("RESULT count_a %0d count_b %0d cycles %0d held %0d busy_cycles %0d", a0, b0,
             cycles, (ca === a0) && (cb === b0), busy_cycles);
    $finish;
  end
endmodule

`default_nettype wire
