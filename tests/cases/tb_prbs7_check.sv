// tb_prbs7_check: unit bench of rtl/prbs7_check.sv (Icarus, iverilog -g2012), run
// by tests/test_prbs7_check.py.
//
// Plusargs: +stim=FILE (required); +clear=J (optional: clear_i is 1 in the
// cycle of word J); count_en_i is 1 throughout.
// FILE holds the count of words W and then W 16-bit words in hex (bit 0 the
// earliest), white-space separated; word j is on word_i in cycle j after
// reset; after the last word 4 all-zero words follow (with count_en_i at 0),
// so that the counter's pipeline has drained when the count is read.
// Prints one line:
//   RESULT lock L first_lock F drops D errors E
// L: lock_o after the last word of the file; F: the first word j after whose
// edge lock_o is 1 (-1 if never); D: times lock_o fell while the file's words
// were applied; E: err_cnt_o at the end.
// A missing or unreadable file or a missing plusarg ends the run with $fatal
// (non-zero exit).
`timescale 1ns / 1ps
`default_nettype none

module tb_prbs7_check #(
  parameter int unsigned CNT_W = 32
);
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  always #0.64 clk = ~clk;

  logic [15:0]      word = '0;
  logic             count_en = 1'b0;
  logic             clear = 1'b0;
  logic             lock;
  logic [CNT_W-1:0] cnt;

  prbs7_check #(.CNT_W(CNT_W)) dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .word_i     (word),
    .count_en_i (count_en),
    .clear_i    (clear),
    .lock_o     (lock),
    .err_cnt_o  (cnt)
  );

  logic [15:0] words [];
  int          nw;

  task automatic load(input string path);
    int fd, r;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "tb_prbs7_check: cannot open %s", path);
    r = $fscanf(fd, "%d", nw);
    if (r != 1 || nw < 1 || nw > 1000000) $fatal(1, "tb_prbs7_check: %s: no word count", path);
    words = new[nw];
    for (int j = 0; j < nw; j++) begin
      logic [15:0] w;
      r = $fscanf(fd, "%h", w);
      // (%h takes x and z as digits: a word with an unknown bit is refused too)
      if (r != 1 || ^w === 1'bx)
        $fatal(1, "tb_prbs7_check: %s: word %0d of %0d is missing or not hex", path, j, nw);
      words[j] = w;
    end
    $fclose(fd);
  endtask

  initial begin : p_main
    string path;
    int clear_at, first, drops;
    logic was;
    if (!$value$plusargs("stim=%s", path)) $fatal(1, "tb_prbs7_check: no +stim=FILE");
    if (!$value$plusargs("clear=%d", clear_at)) clear_at = -1;
    load(path);
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    first = -1;
    drops = 0;
    was = 1'b0;
    count_en = 1'b1;
    for (int j = 0; j < nw; j++) begin
      @(negedge clk);
      word  = words[j];
      clear = (j == clear_at);
      @(posedge clk);
      #0.1;
      if (lock === 1'b1 && first < 0) first = j;
      if (was && lock !== 1'b1) drops++;
      was = (lock === 1'b1);
    end
    @(negedge clk);
    clear    = 1'b0;
    count_en = 1'b0;
    word     = '0;
    repeat (4) @(posedge clk);
    #0.1;
    $display("RESULT lock %0d first_lock %0d drops %0d errors %0d", was, first, drops, cnt);
    $finish;
  end
endmodule

`default_nettype wire
