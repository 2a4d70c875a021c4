// eom_count: the eye-opening monitor's mask-violation counter.
//
// Each 16-bit core-clock word carries 8 even data bits d[0], d[2] .. d[14] and
// the two error slicers' decisions of the same bits, ea[k] and eb[k] of d[2k].
// A violation is an error decision that differs from the data decision of the
// same bit (the XOR of the two samples of one bit, as in "Eye opening monitor
// for optimized self-adaptation of low-power equalizers in multi-gigabit
// serial links", section 4.1):
//     va[k] = ea[k] ^ d[2k],   vb[k] = eb[k] ^ d[2k].
// The counter counts the violations of err_a and of err_b apart, over
// nbits_i even bits (nbits_i / 8 words and the first nbits_i mod 8 even bits,
// bit 0 first, of one more word), each in its own saturating counter.
//
// Handshake: a start_i pulse clears both counts and latches nbits_i (while
// busy it abandons the count in progress and starts again); the word on d_i/ea_i/eb_i in each of the
// following cycles is counted until nbits_i even bits are taken.  busy_o is 1
// from the cycle after start_i until the counts are final; done_o is a
// one-cycle pulse with the final counts, which then hold until the next start.
// nbits_i = 0 gives counts of zero.  For a count of N even bits done_o is 1
// in the cycle ceil(N / 8) + 1 cycles after the cycle in which start_i is 1
// (33 at N = 256): start_i and ceil(N / 8) cycles that take words (N > 0),
// then one that adds the last word.
//
// Pipeline: none inside: the word comes from a register (deser_1to2's
// hand-over), and a cycle of Run adds the population count (0..8) of its
// masked violation bits to the counter, saturating: an XOR, the mask, an
// 8-to-4 population count and one COUNT_W-bit add in a core cycle.  Drain is
// a cycle of its own, kept so that done_o comes when it always did.
//
// Timing: clk_i (1.28 ns).
//
// Parameters and the reason for the default:
//   COUNT_W = 16: a window spans at most 65535 even bits (the EOM_BITS field),
//                 so a 16-bit count of one slicer never saturates in use;
//                 tests set it small to see the saturation.
`default_nettype none

module eom_count #(
  parameter int unsigned COUNT_W = 16  // width of each violation counter (4..32)
) (
  input  wire logic               clk_i,      // core clock
  input  wire logic               rst_ni,     // active-low asynchronous reset
  input  wire logic               start_i,    // start a count (pulse)
  input  wire logic [15:0]        nbits_i,    // even data bits to span
  input  wire logic [15:0]        d_i,        // data word, bit 0 earliest
  input  wire logic [7:0]         ea_i,       // err_a decision of d_i[2k]
  input  wire logic [7:0]         eb_i,       // err_b decision of d_i[2k]
  output logic                    busy_o,     // counting
  output logic                    done_o,     // counts final (one-cycle pulse)
  output logic      [COUNT_W-1:0] count_a_o,  // err_a violations
  output logic      [COUNT_W-1:0] count_b_o   // err_b violations
);

  typedef enum logic [1:0] {
    Idle  = 2'd0,
    Run   = 2'd1,   // words are taken
    Drain = 2'd2    // the last masked word is added
  } state_e;

  state_e       state_q;
  logic [15:0]  left_q;     // even bits still to take
  logic [7:0]   va, vb;     // masked violations of this word
  logic         done_q;
  logic [COUNT_W-1:0] cnt_a_q, cnt_b_q;

  // ------------------------------------------------ violations of this word
  logic [7:0] even;     // d[2k]
  logic [7:0] mask;     // the even bits still to take in this word
  logic [3:0] take;     // how many: min(left, 8)
  logic       last;     // this word takes the last bits

  always_comb begin : p_violations
    for (int k = 0; k < 8; k++) even[k] = d_i[2*k];
    if (left_q[15:3] != 13'd0) begin        // 8 or more left
      take = 4'd8;
      mask = 8'hFF;
      last = (left_q == 16'd8);
    end else begin                          // 0..7 left: this word ends it
      take = {1'b0, left_q[2:0]};
      mask = 8'((9'd1 << left_q[2:0]) - 9'd1);
      last = 1'b1;
    end
  end

  // ------------------------------------------------ population counts
  logic [3:0] pc_a, pc_b;

  always_comb begin : p_popcount
    va   = (ea_i ^ even) & mask;
    vb   = (eb_i ^ even) & mask;
    pc_a = '0;
    pc_b = '0;
    for (int k = 0; k < 8; k++) begin
      pc_a = pc_a + {3'b000, va[k]};
      pc_b = pc_b + {3'b000, vb[k]};
    end
  end

  logic [COUNT_W:0] sum_a, sum_b;
  assign sum_a = {1'b0, cnt_a_q} + {{(COUNT_W - 3){1'b0}}, pc_a};
  assign sum_b = {1'b0, cnt_b_q} + {{(COUNT_W - 3){1'b0}}, pc_b};

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q <= Idle;
      done_q  <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        state_q <= Run;
      end else begin
        unique case (state_q)
          Idle: ;
          Run:  if (last) state_q <= Drain;
          Drain: begin
            state_q <= Idle;
            done_q  <= 1'b1;
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  // The counts and the bits left: no reset (cleared or loaded at start_i).
  always_ff @(posedge clk_i) begin : p_count
    if (start_i) begin
      left_q  <= nbits_i;
      cnt_a_q <= '0;
      cnt_b_q <= '0;
    end else if (state_q == Run) begin
      // the counters add this word's violations
      cnt_a_q <= sum_a[COUNT_W] ? {COUNT_W{1'b1}} : sum_a[COUNT_W-1:0];
      cnt_b_q <= sum_b[COUNT_W] ? {COUNT_W{1'b1}} : sum_b[COUNT_W-1:0];
      left_q  <= left_q - {12'd0, take};
    end
  end

  assign busy_o    = (state_q != Idle);
  assign done_o    = done_q;
  assign count_a_o = cnt_a_q;
  assign count_b_o = cnt_b_q;

`ifndef SYNTHESIS
  initial begin : p_params
    CountWidthRange: assert (COUNT_W >= 4 && COUNT_W <= 32)
      else $error("eom_count: COUNT_W = %0d is outside 4..32", COUNT_W);
  end
`endif

endmodule

`default_nettype wire
