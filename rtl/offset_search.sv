// offset_search: the offset-trim search of one slicer, the engine that
// offset_cal runs once for each of the four slicers in turn.
//
// While it runs, cal_o of the top is 1: the analog front end gives the
// slicers zero input difference and the error slicers' thresholds are at
// zero, so a slicer's ones fraction falls from 1 to 0 as its trim code rises
// through the code that cancels its offset ("Eye opening monitor for
// optimized self-adaptation of low-power equalizers in multi-gigabit serial
// links", section 4.2.3.2, does the same with a toggling search; here it is a
// bisection on counted decisions).  The decisions are counted by eom_count
// (the eye-opening monitor's counter, idle while the search runs), which
// offset_cal gives the slicer's 8 decisions a word (cal_i = 1).
//
// One measurement: the trim code changes, settle_i + 1 cycles pass (the code's
// path to the slicer and the decisions' way back through the deserialisers:
// eom_count's wait), then the ones among the next N decisions are counted
// (ceil(N / 8) words, the last one masked to the first N mod 8 decisions,
// bit 0 first).  N is ndec_i (CAL_CFG) in the bisection and ndec2_i
// (CAL_CFG2) at the last bracket's two codes.
//
// Search, 8 measurements:
//   steps 0..5: a bisection of the codes -32..+32 (a successive-approximation
//           register, sar = lo + 32, built from its top bit): the bracket
//           before step j is (lo, lo + 2^(6 - j)), at first (-32, +32), both
//           ends virtual ("mostly ones" below -31, "not mostly ones" above +31);
//           step j measures mid = lo + 2^(5 - j), always one of -31..+31, and
//           "mostly ones" (2 ones > ndec_i) moves lo to mid.  After six
//           halvings the bracket is (lo, lo + 1), lo in -32..+31.
//   steps 6, 7: the last bracket's two codes, a = max(lo, -31) and then
//           b = min(lo + 1, +31), ndec2_i decisions each, their ones summed
//           into one count S (a = b at an end: the same code twice): a's in
//           eom_count's counter A, kept through step 7 (keep_a), b's in B.
// Both counters count every step, so their sum is twice the ones of a
// bisection step and S at the last: one sum, compared with N, serves both.
//   end:    lo = +31 (mostly ones at +31 in the bisection): trim +31, flagged
//           (trim out of range) when 2 ndec2_i decisions there are mostly
//           ones, S > ndec2_i.  lo = -32 (not mostly ones at -31): trim -31,
//           flagged when S < ndec2_i.  Otherwise the code of the two whose
//           share of ones is nearer a half: b when S >= ndec2_i (the tie goes
//           to b), else a.
// Why S: for a monotonic slicer ones(a) >= ones(b), and then "b when
// ones(a) + ones(b) >= N, else a" takes the code whose share is nearer a
// half, or one of two equally near: both shares above a half, b (the smaller)
// is the nearer and S > N; both below, a and S < N; one each side, the sum
// itself compares the two distances.  So one count of both codes' ones makes
// the pick.
//
// Where the sub-step information comes from.  From noise-free decisions at
// two integer codes alone the nearer code cannot be told: the slicer says 1
// at a and 0 at b whatever the distances, S = N, and the pick is b, one step
// above the trip point at worst.  On the chip the slicer's input carries the
// CTLE's output noise and the slicer's own (the CTLE's alone 3.07 mV rms in
// the calibration state at tt by the mismatch bench's `.noise` run, against a
// trim step of about 5 mV), and it decides once a clock cycle, so
// each of the two codes' counts is a sample of the ones probability
// P(x) = Phi(-x / sigma) at that code's trip point x from the input: the
// nearer code's share lies nearer a half, and with N decisions the pick's
// threshold (the midpoint of the two codes' trip points) is known to about
// sigma / sqrt(N): an rms spread of 1.07 sigma / sqrt(N) for codes 2 sigma
// apart, 0.93 for codes sigma apart (0.1 mV at sigma 3 mV and N = 1024).
// So the last bracket counts more decisions (ndec2_i,
// reset 1024: 128 words a code) than a bisection step (ndec_i, reset 64),
// whose majority only has to be right away from the trip point (64 decisions
// err in 1 of 50 or more only within about a third of sigma of it): a step
// that errs there leaves that code an end of the last bracket (every later
// step lies on the other side, where the decisions are clear), and the final
// count then finds it.  With no noise at all the pick degrades to the upper
// code, as before.  The mismatch bench gives the last bracket the CTLE's
// noise as a seeded stimulus (benches/mismatch.py, header).
//
// Handshake: start_i (pulse) starts the search from any state; abort_i
// (while not starting) returns to idle.  The code under test is not held
// here: set_o is 1 in each cycle whose clock edge loads code_o into the
// slicer's trim register (offset_cal's): at start_i (code 0), at each new
// measurement's code and at the pick; pick_o is 1 at the pick's edge, with
// flag_o the slicer's out-of-range flag.  done_o is a one-cycle pulse the
// cycle after the pick.  Clock edges from the one that takes start_i to the
// one that raises done_o: thr_settle_i + 6 x (settle_i + ceil(ndec_i / 8) + 5)
// + 2 x (settle_i + ceil(ndec2_i / 8) + 5), 600 at the reset values (THR_CFG
// 128, settle 16, 64 and 1024 decisions; tests/test_offset.py counts them at
// other values).  The first step waits thr_settle_i cycles as well (offset_cal
// gives THR_CFG's for its first slicer, 0 for the others): a start from
// mission mode drops the error slicers' thresholds from +-V to zero (mask_ctrl
// zeroes them while cal_o is 1), and the threshold DACs settle with a time
// constant of tens of ns (the interfaces document, THR_CFG).
//
// Registers: the bisection's register (6 bits), two compare bits, the state
// and the step.  No register holds the bracket's ends, the code under test,
// a count or a wait (eom_count's).  Only the state, the step and done carry a
// reset: the others are loaded before they are read (at start_i, at the end
// of a count).
//
// Timing (clk_i, 1.28 ns): the compares of the two counts' 17-bit sum with N
// are registered before the bisection moves, and the next code is formed in
// a cycle of its own.
//
// code_o: sign and magnitude as the slicers take it, {t5, t4..t0}, t5 = 1 for
// a negative value; value -31..+31.
// No parameters: the code range (-31..+31) is the slicers'.
`default_nettype none

module offset_search (
  input  wire logic        clk_i,        // core clock
  input  wire logic        rst_ni,       // active-low asynchronous reset
  input  wire logic        start_i,      // start the search (pulse)
  input  wire logic        abort_i,      // stop
  input  wire logic [15:0] ndec_i,       // decisions counted a bisection step (CAL_CFG[15:0])
  input  wire logic [15:0] ndec2_i,      // decisions counted at each code of the last bracket (CAL_CFG2[15:0])
  input  wire logic [15:0] settle_i,     // settling cycles after a code change (CAL_CFG[31:16])
  input  wire logic [15:0] thr_settle_i, // added before the first step (THR_CFG[15:0], or 0)
  // eom_count, in its calibration mode (cal_i = 1)
  output logic             eom_start_o,  // start a count (pulse)
  output logic      [16:0] eom_wait_o,   // its wait: settle_i + 1 (and thr_settle_i at the first)
  output logic      [15:0] eom_nbits_o,  // the decisions it counts
  output logic             eom_keep_a_o, // keep count A (the last bracket's second code)
  input  wire logic        eom_done_i,   // the counts are final (pulse)
  input  wire logic [15:0] eom_a_i,      // ones counted (A: the first code of the last bracket at step 7)
  input  wire logic [15:0] eom_b_i,
  output logic             busy_o,       // searching
  output logic             done_o,       // search ended (one-cycle pulse)
  output logic             set_o,        // the coming edge loads code_o into the trim
  output logic      [5:0]  code_o,       // the code loaded, sign and magnitude
  output logic             pick_o,       // the coming edge loads the pick (and flag_o)
  output logic             flag_o        // out of range (valid with pick_o)
);

  localparam logic signed [5:0] TrimMax = 6'sd31;
  localparam logic signed [5:0] TrimMin = -6'sd31;
  localparam logic [2:0] StepA = 3'd6;            // the last bracket's lower code
  localparam logic [2:0] StepB = 3'd7;            // and its upper code

  typedef enum logic [2:0] {
    Idle   = 3'd0,
    Meas   = 3'd1,   // eom_count waits and counts; its counts compared with N
    Upd    = 3'd5,   // move the bisection
    Mid    = 3'd6,   // next code, the next count started
    Pick   = 3'd7    // the nearer of the last bracket's codes, the flag
  } state_e;

  (* fsm_encoding = "none" *) state_e state_q;   // binary, as the enum (not one-hot)
  logic [2:0]  step_q;
  logic        done_q;
  // not reset: loaded before they are read
  logic [5:0]  sar_q;       // the bisection's lower end lo, as lo + 32
  logic        gt_q;        // count above N
  logic        lt_q;        // count below N

  logic last_pair;          // steps 6 and 7
  assign last_pair = (step_q == StepA) || (step_q == StepB);

  // ------------------------------------------------ codes and compares
  // The code of a bisection register value v (0..63) is v - 32, as six bits
  // of two's complement the top bit inverted.
  function automatic logic signed [5:0] code_of(input logic [5:0] v);
    return {~v[5], v[4:0]};
  endfunction

  logic [5:0]        trial;   // the next step's register value, its bit set
  logic signed [5:0] nxt;     // the next measurement's code
  logic signed [5:0] pick;    // the code picked at the end
  logic [16:0]       x;       // what is compared with N: A + B
  logic [16:0]       n17;

  assign n17 = {1'b0, last_pair ? ndec2_i : ndec_i};
  assign x   = {1'b0, eom_a_i} + {1'b0, eom_b_i};

  always_comb begin : p_next
    // step_q is the step just ended: its successor's bit is 4 - step_q
    trial = sar_q | (6'd16 >> step_q);
    if (step_q < 3'd5)        nxt = code_of(trial);
    else if (step_q == 3'd5)  nxt = (sar_q == 6'd0)  ? TrimMin : code_of(sar_q);
    else                      nxt = (sar_q == 6'd63) ? TrimMax : code_of(sar_q + 6'd1);
    if (sar_q == 6'd63)      pick = TrimMax;
    else if (sar_q == 6'd0)  pick = TrimMin;
    else                     pick = lt_q ? code_of(sar_q) : code_of(sar_q + 6'd1);
  end

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q <= Idle;
      step_q  <= '0;
      done_q  <= 1'b0;
    end else begin
      done_q <= 1'b0;
      if (start_i) begin
        state_q <= Meas;
        step_q  <= '0;
      end else if (abort_i) begin
        state_q <= Idle;
      end else begin
        unique case (state_q)
          Idle: ;
          Meas:   if (eom_done_i) state_q <= Upd;
          Upd: begin
            if (step_q == StepB) state_q <= Pick;
            else                 state_q <= Mid;
          end
          Mid: begin
            step_q  <= step_q + 3'd1;
            state_q <= Meas;
          end
          Pick: begin
            done_q  <= 1'b1;
            state_q <= Idle;
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  always_ff @(posedge clk_i) begin : p_data
    if (start_i) begin
      sar_q  <= 6'd32;                // step 0's trial: mid = 0
    end else if (!abort_i) begin
      unique case (state_q)
        Meas: begin
          if (eom_done_i) begin
            gt_q <= (x > n17);
            lt_q <= (x < n17);
          end
        end
        Upd: begin
          // a bisection step: not mostly ones clears the bit it tried
          if (!last_pair && !gt_q) sar_q <= sar_q & ~(6'd32 >> step_q);
        end
        Mid: if (step_q < 3'd5) sar_q <= trial;
        default: ;
      endcase
    end
  end

  // ------------------------------------------------ outputs
  // The magnitude of a value in -31..+31 fits 5 bits, so only the low 5 bits
  // of |v| are formed.
  function automatic logic [5:0] sign_mag(input logic signed [5:0] v);
    logic [4:0] m;
    m = v[5] ? 5'(-v) : 5'(v);
    return {v[5], m};
  endfunction

  logic run;   // the state machine moves this cycle
  assign run    = !start_i && !abort_i;
  // eom_count: a count at each code, started with the code (settle_i + 1
  // cycles of wait, THR_CFG's added at the first); counter A kept from the
  // last bracket's first code (step 6) through its second (step 7).
  assign eom_start_o  = start_i || (run && state_q == Mid);
  assign eom_wait_o   = {1'b0, settle_i} + (start_i ? {1'b0, thr_settle_i} : 17'd0) + 17'd1;
  assign eom_nbits_o  = last_pair ? ndec2_i : ndec_i;
  assign eom_keep_a_o = !start_i && ((step_q == StepB) || (state_q == Mid && step_q == StepA));
  assign pick_o = run && (state_q == Pick);
  assign set_o  = start_i || (run && (state_q == Mid || state_q == Pick));
  assign code_o = start_i ? 6'd0 : sign_mag((state_q == Pick) ? pick : nxt);
  assign flag_o = (sar_q == 6'd63) ? gt_q : (sar_q == 6'd0) ? lt_q : 1'b0;
  assign busy_o = (state_q != Idle);
  assign done_o = done_q;

`ifndef SYNTHESIS
  // The codes loaded never leave -31..+31 ("-0" is not produced).
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      // nothing is checked in reset
    end else if (set_o) begin
      CodeRange: assert (!(code_o[5] && code_o[4:0] == 5'd0))
        else $error("offset_search: code -0 loaded");
    end
  end
`endif

endmodule

`default_nettype wire
