// prbs7_check: parallel PRBS7 checker, 16 bits a core clock (781.25 MHz).
//
// Sequence: x^7 + x^6 + 1 in Fibonacci form, s[n] = s[n-7] XOR s[n-6]; bit 0
// of a word is the earliest, so bit i of a word follows bit 15 of the word
// before.
//
// Search (not locked): each received bit is predicted from the 7 received
// bits before it (which for bits 0..6 lie in the previous word, kept in
// hist_q), so the checker synchronises itself with no seed.  A word is good
// when every prediction holds and it is not all zeros (the all-zero stream
// satisfies the recursion too, and PRBS7 never has more than 6 zeros in a
// row, so every one of its 16-bit words holds a one).  LOCK_WORDS good words
// in a row set the lock; the reference state is then loaded from the last 7
// received bits.
//
// Locked: the prediction runs from the checker's own reference (ref_q, the 7
// bits before the word, advanced 16 bits a word by the same recursion), not
// from the received bits, so that one wrong bit counts as one error (in the
// search mode it would spoil three predictions).  UNLOCK_WORDS words in a row
// with at least one error drop the lock (a slip or a wrong stream makes every
// word wrong; random errors rarely hit that many words in a row), and the
// search starts again.
//
// Error counter: bit errors of the locked mode while count_en_i is 1,
// saturating at all ones (CNT_W bits), cleared by clear_i.  Pipeline: the
// error vector's population count is registered (pc_q), then the count is
// added, so no cycle holds more than the prediction's XORs with a 16-to-5
// population count, or one CNT_W-bit add with its carry.  err_cnt_o lags the
// word by 2 cycles; clear_i also clears the pipeline.  err_bits_o is the
// population-count register itself (pc_q): the bit errors counted in one
// word, a cycle after it (0 for a word not counted), so
// that the sequencer can judge errors word by word (the lock check and the
// mission window) without a counter of its own for PRBS_ERR's increments.
//
// Timing: all on clk_i (1.28 ns).  The longest cycle is the locked-mode
// prediction: the recursion unrolled over 16 bits is at most 3 XORs deep,
// then the compare and a 16-input OR into the lock counters.
//
// Parameters and the reason for each default:
//   LOCK_WORDS   = 8:  128 error-free bits, a PRBS7 period and then some; a
//                      random stream passes 8 words with probability 2^-128.
//   UNLOCK_WORDS = 4:  4 wrong words in a row: at a bit error rate of 1e-3 a
//                      word is wrong with probability 1.6 %, 4 in a row 7e-8.
//   CNT_W        = 32: the PRBS_ERR register's width.
`default_nettype none

module prbs7_check #(
  parameter int unsigned LOCK_WORDS   = 8,   // good words in a row to lock (1..255)
  parameter int unsigned UNLOCK_WORDS = 4,   // wrong words in a row to unlock (1..255)
  parameter int unsigned CNT_W        = 32   // error counter width (8..32)
) (
  input  wire logic             clk_i,       // core clock
  input  wire logic             rst_ni,      // active-low asynchronous reset
  input  wire logic [15:0]      word_i,      // received word, bit 0 earliest
  input  wire logic             count_en_i,  // count bit errors (and locked)
  input  wire logic             clear_i,     // clear the error counter
  output logic                  lock_o,      // locked to PRBS7
  output logic      [CNT_W-1:0] err_cnt_o,   // saturating bit error count
  output logic      [4:0]       err_bits_o   // bit errors of one counted word (0..16), a cycle late
);

  // ------------------------------------------------------------ predictions
  // The 7 bits before the word: received bits 9..15 of the previous word in
  // the search, the reference's in the locked mode (the two are never needed
  // at once; at the lock they are the same bits).  After a loss of lock the
  // first word is predicted from the reference's bits, not the received ones:
  // a slip makes that word wrong, which delays the new lock by a word.
  logic [6:0]  prev_q;
  logic [22:0] x;        // received stream: {word, hist}, x[0] earliest
  logic [22:0] y;        // reference stream: {generated word, ref}
  logic [15:0] err_s;    // search-mode prediction errors
  logic [15:0] err_l;    // locked-mode bit errors

  always_comb begin : p_predict
    x = {word_i, prev_q};
    y = {16'h0000, prev_q};
    for (int i = 0; i < 16; i++) begin
      err_s[i] = word_i[i] ^ x[i] ^ x[i+1];   // s[n] vs s[n-7] ^ s[n-6]
      y[i+7]   = y[i] ^ y[i+1];
      err_l[i] = word_i[i] ^ y[i+7];
    end
  end

  // ------------------------------------------------------------ lock control
  // the run counters, as wide as their parameters need
  localparam int unsigned GoodW = (LOCK_WORDS > 1) ? $clog2(LOCK_WORDS) : 1;
  localparam int unsigned BadW  = (UNLOCK_WORDS > 1) ? $clog2(UNLOCK_WORDS) : 1;

  logic            lock_q;
  logic [GoodW-1:0] good_q;    // good words in a row (search), 0..LOCK_WORDS - 1
  logic [BadW-1:0]  bad_q;     // wrong words in a row (locked), 0..UNLOCK_WORDS - 1
  logic       word_ok_s; // search: every prediction holds and the word is not all zeros
  logic       word_ok_l; // locked: no bit error

  assign word_ok_s = (err_s == 16'h0000) && (word_i != 16'h0000);
  assign word_ok_l = (err_l == 16'h0000);

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_lock
    if (!rst_ni) begin
      lock_q <= 1'b0;
      good_q <= '0;
      bad_q  <= '0;
    end else begin
      if (!lock_q) begin
        bad_q <= '0;
        if (!word_ok_s) begin
          good_q <= '0;
        end else if (good_q == GoodW'(LOCK_WORDS - 1)) begin
          good_q <= '0;
          lock_q <= 1'b1;
        end else begin
          good_q <= good_q + 1'b1;
        end
      end else begin
        good_q <= '0;
        if (word_ok_l) begin
          bad_q <= '0;
        end else if (bad_q == BadW'(UNLOCK_WORDS - 1)) begin
          bad_q  <= '0;
          lock_q <= 1'b0;
        end else begin
          bad_q <= bad_q + 1'b1;
        end
      end
    end
  end

  assign lock_o = lock_q;

  // The bits before the next word: no reset (loaded every cycle).
  always_ff @(posedge clk_i) begin : p_prev
    prev_q <= lock_q ? y[22:16] : word_i[15:9];
  end

  // ------------------------------------------------------------ error count
  logic [15:0]      errv;    // bit errors of this word, when counted
  logic [4:0]       pc_q;    // their number
  logic [CNT_W-1:0] cnt_q;
  logic [4:0]       pc_d;
  logic [CNT_W:0]   sum;

  assign errv = (lock_q && count_en_i) ? err_l : 16'h0000;

  always_comb begin : p_popcount
    pc_d = '0;
    for (int i = 0; i < 16; i++) pc_d = pc_d + {4'b0000, errv[i]};
  end

  assign sum = {1'b0, cnt_q} + {{(CNT_W - 4){1'b0}}, pc_q};

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_count
    if (!rst_ni) begin
      cnt_q  <= '0;
    end else if (clear_i) begin
      cnt_q  <= '0;
    end else begin
      cnt_q  <= sum[CNT_W] ? {CNT_W{1'b1}} : sum[CNT_W-1:0];
    end
  end

  // The word's errors: no reset (0 while not locked, which reset sets).
  always_ff @(posedge clk_i) begin : p_pc
    pc_q <= clear_i ? 5'd0 : pc_d;
  end

  assign err_cnt_o  = cnt_q;
  assign err_bits_o = pc_q;

`ifndef SYNTHESIS
  // Parameter limits (elaboration-time checks, simulation only).
  initial begin : p_params
    LockWordsRange: assert (LOCK_WORDS >= 1 && LOCK_WORDS <= 255)
      else $error("prbs7_check: LOCK_WORDS = %0d is outside 1..255", LOCK_WORDS);
    UnlockWordsRange: assert (UNLOCK_WORDS >= 1 && UNLOCK_WORDS <= 255)
      else $error("prbs7_check: UNLOCK_WORDS = %0d is outside 1..255", UNLOCK_WORDS);
    CntWidthRange: assert (CNT_W >= 8 && CNT_W <= 32)
      else $error("prbs7_check: CNT_W = %0d is outside 8..32", CNT_W);
  end
`endif

endmodule

`default_nettype wire
