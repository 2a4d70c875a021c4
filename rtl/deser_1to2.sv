// deser_1to2: the slice's 8-bit words at the word clock (1.5625 GHz) to a
// 16-bit word at the core clock (781.25 MHz), with the error slicers' bits
// alongside (4 + 4 at the word clock, 8 + 8 at the core clock).
//
// Clocks: clk_i is clk_word_i divided by two; every rising edge of clk_i
// coincides with a rising edge of clk_word_i.  The word-clock edges that fall
// half-way between two clk_i edges are called "mid" edges here.
//
// Structure (all register to register, no logic between the domains):
//   clk_word_i: early_q <= {eb_i, ea_i, d_i}              at coincident edges only
//               hold_q  <= {pins, early_q} words           at mid edges only
//   clk_i:      out_q   <= hold_q                          every edge (the hand-over)
// (a coincident edge is one that falls on a clk_i edge).  The pins are taken
// straight into early_q and into hold_q's later half, each register loading
// at every other word-clock edge.
// hold_q changes only at mid edges, so it is stable for a whole word-clock
// period (0.64 ns) before each clk_i edge samples it: the only paths between
// the domains are hold_q -> out_q (fast to slow, one fast period) and the
// phase toggle below (slow to fast, one fast period), both a single register
// to a single register, which a flow times with clk_i as a generated clock of
// clk_word_i.  In a simulator it is also free of the race between a clock
// made from the other with a non-blocking assignment and the data it samples.
//
// Mid edges are found without a clock used as data: tgl_q toggles at every
// clk_i edge; the word clock samples it (tgl_s_q) and delays it once more
// (tgl_d_q).  A clk_word_i edge that coincides with a clk_i edge samples the
// value before the toggle, so tgl_s_q changes at mid edges only; after a mid
// edge tgl_s_q != tgl_d_q, after a coincident edge they are equal.  So the
// edge at which they are equal (before it) is a mid edge.
//
// Word order: bit 0 is the earliest.  d_o[7:0] is the earlier 8-bit word and
// d_o[15:8] the later one; ea_o[3:0] / eb_o[3:0] belong to the earlier word
// and ea_o[7:4] / eb_o[7:4] to the later one, so ea_o[k] and eb_o[k] are the
// error decisions of the data bit d_o[2k].  Which two 8-bit words form a
// 16-bit word is fixed after reset but not otherwise defined: the PRBS7
// checker synchronises itself and the counters work per bit.
//
// Latency: a word taken at a coincident edge reaches out_q at the clk_i edge
// after it, the word taken at the mid edge between them half a core cycle
// later (0.5 to 1 core cycle from the pins).
// Reset: only the phase detector (tgl_*) carries one; the word registers
// load from the pins within a core cycle of the clocks' start and carry no
// state (the reset test runs the clocks through reset).
// No parameters.
`default_nettype none

module deser_1to2 (
  input  wire logic        clk_word_i,  // word clock, 0.64 ns
  input  wire logic        clk_i,       // core clock, 1.28 ns, clk_word_i / 2
  input  wire logic        rst_ni,      // active-low asynchronous reset
  input  wire logic [7:0]  d_i,         // data bits at clk_word_i, bit 0 earliest
  input  wire logic [3:0]  ea_i,        // err_a decisions of d_i[0], [2], [4], [6]
  input  wire logic [3:0]  eb_i,        // err_b decisions of d_i[0], [2], [4], [6]
  output logic      [15:0] d_o,         // 16-bit data word at clk_i, bit 0 earliest
  output logic      [7:0]  ea_o,        // err_a decisions of d_o[2k]
  output logic      [7:0]  eb_o         // err_b decisions of d_o[2k]
);

  // ---------------------------------------------------------- core clock side
  logic tgl_q;  // toggles at every clk_i edge: the phase reference

  always_ff @(posedge clk_i or negedge rst_ni) begin : p_tgl
    if (!rst_ni) tgl_q <= 1'b0;
    else         tgl_q <= ~tgl_q;
  end

  // ---------------------------------------------------------- word clock side
  logic [15:0] early_q;  // {eb, ea, d} from the pins at a coincident edge
  logic [31:0] hold_q;   // {eb[7:0], ea[7:0], d[15:0]}, changed at mid edges only
  logic        tgl_s_q;  // tgl_q sampled at the word clock
  logic        tgl_d_q;  // tgl_s_q one word-clock period later
  logic        mid;      // the coming clk_word_i edge is a mid edge

  assign mid = (tgl_s_q == tgl_d_q);

  always_ff @(posedge clk_word_i or negedge rst_ni) begin : p_fast
    if (!rst_ni) begin
      tgl_s_q <= 1'b0;
      tgl_d_q <= 1'b0;
    end else begin
      tgl_s_q <= tgl_q;
      tgl_d_q <= tgl_s_q;
    end
  end

  always_ff @(posedge clk_word_i) begin : p_words
    if (mid) begin
      // the pins are the later word, early_q the earlier one
      hold_q <= {eb_i, early_q[15:12],   // eb: later, earlier
                 ea_i, early_q[11:8],    // ea: later, earlier
                 d_i,  early_q[7:0]};    // d:  later, earlier
    end else begin
      early_q <= {eb_i, ea_i, d_i};
    end
  end

  // ---------------------------------------------------------- the hand-over
  logic [31:0] out_q;

  always_ff @(posedge clk_i) begin : p_out
    out_q <= hold_q;
  end

  assign d_o  = out_q[15:0];
  assign ea_o = out_q[23:16];
  assign eb_o = out_q[31:24];

endmodule

`default_nettype wire
