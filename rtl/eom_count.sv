// eom_count: the eye-opening monitor's mask-violation counter, and the
// decision counter of the offset-trim search.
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
// Offset calibration (cal_i = 1, from offset_cal): both counters count the
// ones of dec_i, the 8 decisions of the slicer under search (va = vb = dec_i),
// over nbits_i decisions, except that with keep_a_i = 1 counter A is neither
// cleared at start_i nor added to (its count of the code before is kept, and
// B counts the code now under test).  cal_i and keep_a_i are read in every
// cycle of a count and must hold through it.
//
// Handshake: a start_i pulse clears the counts (A not with keep_a_i) and
// starts a count (while busy it abandons the count in progress and starts
// again).  With wait_i = 0 it latches nbits_i, and the word on d_i/ea_i/eb_i
// (or dec_i) in each of the following cycles is counted until nbits_i bits are
// taken.  With wait_i = W > 0 the count begins W cycles later: nbits_i is
// taken at the end of the wait (it must hold through it) and the words from
// the cycle after.  busy_o is 1 from the cycle after start_i until the counts
// are final; done_o is a one-cycle pulse with the final counts, which then
// hold until the next start.  nbits_i = 0 gives counts of zero.  For a count
// of N bits done_o is 1 in the cycle W + ceil(N / 8) + 1 cycles after the
// cycle in which start_i is 1 (33 at N = 256 and W = 0): start_i, W cycles of
// the wait, ceil(N / 8) cycles that take words (N > 0), then one more.
//
// Pipeline: none inside: the word comes from a register (deser_1to2's
// hand-over), and a cycle of Run adds the population count (0..8) of its
// masked bits to the counter, saturating: an XOR, the mask, an 8-to-4
// population count and one COUNT_W-bit add in a core cycle.  Drain is a
// cycle of its own, kept so that done_o comes when it always did.
//
// Registers: the state and done (with the reset); the two counts and one
// 17-bit counter of the wait and then of the bits left (no reset: loaded at
// start_i).
//
// Timing: clk_i (1.28 ns).
//
// Parameters and the reason for the default:
//   COUNT_W = 16: a window spans at most 65535 bits (the EOM_BITS, CAL_CFG
//                 and CAL_CFG2 fields), so a 16-bit count of one slicer never
//                 saturates in use; tests set it small to see the saturation.
`default_nettype none

module eom_count #(
  parameter int unsigned COUNT_W = 16  // width of each violation counter (4..32)
) (
  input  wire logic               clk_i,      // core clock
  input  wire logic               rst_ni,     // active-low asynchronous reset
  input  wire logic               start_i,    // start a count (pulse)
  input  wire logic [16:0]        wait_i,     // cycles before the count begins (0: none)
  input  wire logic [15:0]        nbits_i,    // bits to span
  input  wire logic               cal_i,      // count the ones of dec_i (offset calibration)
  input  wire logic               keep_a_i,   // (cal_i) keep count A, count into B only
  input  wire logic [15:0]        d_i,        // data word, bit 0 earliest
  input  wire logic [7:0]         ea_i,       // err_a decision of d_i[2k]
  input  wire logic [7:0]         eb_i,       // err_b decision of d_i[2k]
  input  wire logic [7:0]         dec_i,      // (cal_i) the decisions of the slicer under search
  output logic                    busy_o,     // counting
  output logic                    done_o,     // counts final (one-cycle pulse)
  output logic      [COUNT_W-1:0] count_a_o,  // err_a violations (cal_i: ones)
  output logic      [COUNT_W-1:0] count_b_o   // err_b violations (cal_i: ones)
);

  typedef enum logic [1:0] {
    Idle  = 2'd0,
    Run   = 2'd1,   // words are taken
    Drain = 2'd2,   // the counts are final
    Wait  = 2'd3    // before the count
  } state_e;

  state_e       state_q;
  logic [16:0]  left_q;     // cycles of the wait, then bits still to take
  logic [7:0]   va, vb;     // masked bits of this word
  logic         done_q;
  logic [COUNT_W-1:0] cnt_a_q, cnt_b_q;

  // ------------------------------------------------ violations of this word
  logic [7:0] even;     // d[2k]
  logic [7:0] mask;     // the bits still to take in this word
  logic [3:0] take;     // how many: min(left, 8)
  logic       last;     // this word takes the last bits

  always_comb begin : p_violations
    for (int k = 0; k < 8; k++) even[k] = d_i[2*k];
    if (left_q[16:3] != 14'd0) begin        // 8 or more left
      take = 4'd8;
      mask = 8'hFF;
      last = (left_q == 17'd8);
    end else begin                          // 0..7 left: this word ends it
      take = {1'b0, left_q[2:0]};
      mask = 8'((9'd1 << left_q[2:0]) - 9'd1);
      last = 1'b1;
    end
  end

  // ------------------------------------------------ population counts
  logic [3:0] pc_a, pc_b;

  always_comb begin : p_popcount
    va   = (cal_i ? dec_i : (ea_i ^ even)) & mask;
    vb   = (cal_i ? dec_i : (eb_i ^ even)) & mask;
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

  logic keep_a;
  assign keep_a = cal_i && keep_a_i;

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q <= Idle;
      done_q  <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        if (wait_i == 17'd0) state_q <= Run;
        else                 state_q <= Wait;
      end else begin
        unique case (state_q)
          Idle: ;
          Wait: if (left_q == 17'd1) state_q <= Run;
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

  // The counts and the counter of the wait and the bits left: no reset
  // (cleared or loaded at start_i).
  always_ff @(posedge clk_i) begin : p_count
    if (start_i) begin
      left_q  <= (wait_i == 17'd0) ? {1'b0, nbits_i} : wait_i;
      if (!keep_a) cnt_a_q <= '0;
      cnt_b_q <= '0;
    end else if (state_q == Wait) begin
      left_q <= (left_q == 17'd1) ? {1'b0, nbits_i} : left_q - 17'd1;
    end else if (state_q == Run) begin
      // the counters add this word's bits
      if (!keep_a) cnt_a_q <= sum_a[COUNT_W] ? {COUNT_W{1'b1}} : sum_a[COUNT_W-1:0];
      cnt_b_q <= sum_b[COUNT_W] ? {COUNT_W{1'b1}} : sum_b[COUNT_W-1:0];
      left_q  <= left_q - {13'd0, take};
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
