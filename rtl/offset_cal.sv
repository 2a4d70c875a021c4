// offset_cal: the offset-trim search of the four slicers, all at once.
//
// While it runs, cal_o of the top is 1: the analog front end gives the
// slicers zero input difference and the error slicers' thresholds are at
// zero, so a slicer's ones fraction falls from 1 to 0 as its trim code rises
// through the code that cancels its offset ("Eye opening monitor for
// optimized self-adaptation of low-power equalizers in multi-gigabit serial
// links", section 4.2.3.2, does the same with a toggling search; here it is a
// bisection on counted decisions).  Slicer s = 0 data_e (the even data bits
// d[2k]), 1 data_o (the odd bits d[2k+1]), 2 err_a (ea[k]), 3 err_b (eb[k]);
// each gives 8 decisions a core-clock word.
//
// One measurement: the trim codes change, settle_i + 1 cycles pass (the codes'
// path to the slicers and the decisions' way back through the deserialisers),
// then the ones among the next N decisions of each slicer are counted
// (ceil(N / 8) words, the last one masked to the first N mod 8 decisions,
// bit 0 first).  N is ndec_i (CAL_CFG) in the bisection and ndec2_i
// (CAL_CFG2) at the last bracket's two codes.
//
// Search, the same 8 measurements for every slicer in lock-step:
//   steps 0..5: a bisection of the codes -32..+32 (a successive-approximation
//           register, sar = lo + 32, built from its top bit): the bracket
//           before step j is (lo, lo + 2^(6 - j)), at first (-32, +32), both
//           ends virtual ("mostly ones" below -31, "not mostly ones" above +31);
//           step j measures mid = lo + 2^(5 - j), always one of -31..+31, and
//           "mostly ones" (2 ones > ndec_i) moves lo to mid.  After six
//           halvings the bracket is (lo, lo + 1), lo in -32..+31.
//   steps 6, 7: the last bracket's two codes, a = max(lo, -31) and then
//           b = min(lo + 1, +31), ndec2_i decisions each, their ones summed
//           into one count S (a = b at an end: the same code twice).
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
// (while not starting) returns to idle and the trims hold.  done_o is a
// one-cycle pulse with the final trims and flags, which hold until the next
// start.  Clock edges from the one that takes start_i to the one that
// raises done_o: thr_settle_i + 6 x (settle_i + ceil(ndec_i / 8) + 5) +
// 2 x (settle_i + ceil(ndec2_i / 8) + 5), 600 at the reset values (THR_CFG
// 128, settle 16, 64 and 1024 decisions; tests/test_offset.py counts them at
// other values).  The first step waits THR_CFG's cycles as well: a start
// from mission mode drops the error slicers' thresholds from +-V to zero
// (mask_ctrl zeroes them while cal_o is 1), and the threshold DACs settle
// with a time constant of tens of ns (the interfaces document, THR_CFG).
//
// Registers, each as wide as what it holds: a slicer's count (17 bits: at
// most 2 x 65535 ones, the two windows of the last bracket), the population
// count of the word taken last cycle (4 bits), the bisection's register
// (6 bits), the trim driven (6 bits: -31..+31), two compare bits and the
// flag; shared, the state, step, settle and decision counters.  No register
// holds the bracket's ends or a second count.
//
// Pipeline (clk_i, 1.28 ns): the masked decisions' population count is
// registered, added to the count the next cycle, the compares with N are
// registered before the bisection moves, and the next codes are formed in a
// cycle of their own: no cycle chains an adder into a comparator.
//
// Trim outputs: sign and magnitude as the slicers take them, {t5, t4..t0},
// t5 = 1 for a negative value; value -31..+31.
// No parameters: the code range (-31..+31) and the four slicers are the
// slice's.
`default_nettype none

module offset_cal (
  input  wire logic        clk_i,      // core clock
  input  wire logic        rst_ni,     // active-low asynchronous reset
  input  wire logic        start_i,    // start the search (pulse)
  input  wire logic        abort_i,    // stop and hold the trims
  input  wire logic [15:0] ndec_i,     // decisions counted a bisection step (CAL_CFG[15:0])
  input  wire logic [15:0] ndec2_i,    // decisions counted at each code of the last bracket (CAL_CFG2[15:0])
  input  wire logic [15:0] settle_i,   // settling cycles after a code change (CAL_CFG[31:16])
  input  wire logic [15:0] thr_settle_i, // added before the first step (THR_CFG[15:0])
  input  wire logic [15:0] d_i,        // data word: de = d[2k], do = d[2k+1]
  input  wire logic [7:0]  ea_i,       // err_a decisions
  input  wire logic [7:0]  eb_i,       // err_b decisions
  output logic             busy_o,     // searching
  output logic             done_o,     // search ended (one-cycle pulse)
  output logic      [3:0]  flags_o,    // trim out of range: [0] de, [1] do, [2] ea, [3] eb
  output logic      [5:0]  trim_de_o,  // sign and magnitude
  output logic      [5:0]  trim_do_o,
  output logic      [5:0]  trim_ea_o,
  output logic      [5:0]  trim_eb_o
);

  localparam int unsigned NS = 4;                 // slicers
  localparam logic signed [5:0] TrimMax = 6'sd31;
  localparam logic signed [5:0] TrimMin = -6'sd31;
  localparam logic [2:0] StepA = 3'd6;            // the last bracket's lower code
  localparam logic [2:0] StepB = 3'd7;            // and its upper code

  typedef enum logic [2:0] {
    Idle   = 3'd0,
    Settle = 3'd1,   // wait after a code change
    Count  = 3'd2,   // take words
    Drain  = 3'd3,   // add the last word
    Cmp    = 3'd4,   // compare the counts with N
    Upd    = 3'd5,   // move the bisection
    Mid    = 3'd6,   // next codes
    Pick   = 3'd7    // the nearer of the last bracket's codes, the flags
  } state_e;

  state_e      state_q;
  logic [2:0]  step_q;
  logic [16:0] wait_q;      // settle count-down (the first step's: settle + THR_CFG)
  logic [15:0] left_q;      // decisions still to take
  logic        done_q;

  logic signed [5:0] cur_q  [NS];  // trim applied
  logic [5:0]        sar_q  [NS];  // the bisection's lower end lo, as lo + 32
  logic [16:0]       cnt_q  [NS];  // ones of this step (of both last codes at steps 6, 7)
  logic [3:0]        pc_q   [NS];  // ones of the word taken last cycle
  logic [NS-1:0]     gt_q;         // count above N
  logic [NS-1:0]     lt_q;         // count below N
  logic [NS-1:0]     flag_q;       // out of range

  logic last_pair;                 // steps 6 and 7
  assign last_pair = (step_q == StepA) || (step_q == StepB);

  // ------------------------------------------------ decisions of this word
  logic [7:0] dec [NS];
  logic [7:0] mask;
  logic [3:0] take;
  logic       last;

  always_comb begin : p_decisions
    for (int k = 0; k < 8; k++) begin
      dec[0][k] = d_i[2*k];
      dec[1][k] = d_i[2*k+1];
    end
    dec[2] = ea_i;
    dec[3] = eb_i;
    if (left_q[15:3] != 13'd0) begin
      take = 4'd8;
      mask = 8'hFF;
      last = (left_q == 16'd8);
    end else begin
      take = {1'b0, left_q[2:0]};
      mask = 8'((9'd1 << left_q[2:0]) - 9'd1);
      last = 1'b1;
    end
  end

  // ------------------------------------------------ population counts
  logic [3:0] pc [NS];

  always_comb begin : p_popcount
    for (int s = 0; s < NS; s++) begin
      pc[s] = '0;
      for (int k = 0; k < 8; k++) pc[s] = pc[s] + {3'b000, dec[s][k] & mask[k]};
    end
  end

  // ------------------------------------------------ codes and compares
  // The code of a bisection register value v (0..63) is v - 32, as six bits
  // of two's complement the top bit inverted.
  function automatic logic signed [5:0] code_of(input logic [5:0] v);
    return {~v[5], v[4:0]};
  endfunction

  logic [5:0]        trial [NS];   // the next step's register value, its bit set
  logic signed [5:0] nxt   [NS];   // the next measurement's code
  logic [16:0]       x     [NS];   // what is compared with N
  logic [16:0]       n17;

  assign n17 = {1'b0, last_pair ? ndec2_i : ndec_i};

  always_comb begin : p_next
    for (int s = 0; s < NS; s++) begin
      // step_q is the step just ended: its successor's bit is 4 - step_q
      trial[s] = sar_q[s] | (6'd16 >> step_q);
      if (step_q < 3'd5)        nxt[s] = code_of(trial[s]);
      else if (step_q == 3'd5)  nxt[s] = (sar_q[s] == 6'd0)  ? TrimMin : code_of(sar_q[s]);
      else                      nxt[s] = (sar_q[s] == 6'd63) ? TrimMax : code_of(sar_q[s] + 6'd1);
      x[s] = last_pair ? cnt_q[s] : {cnt_q[s][15:0], 1'b0};
    end
  end

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q <= Idle;
      step_q  <= '0;
      wait_q  <= '0;
      left_q  <= '0;
      done_q  <= 1'b0;
      gt_q    <= '0;
      lt_q    <= '0;
      flag_q  <= '0;
      for (int s = 0; s < NS; s++) begin
        cur_q[s] <= '0;
        sar_q[s] <= '0;
        cnt_q[s] <= '0;
        pc_q[s]  <= '0;
      end
    end else begin
      done_q <= 1'b0;
      for (int s = 0; s < NS; s++) begin
        pc_q[s]  <= '0;
        cnt_q[s] <= cnt_q[s] + {13'd0, pc_q[s]};   // at most 2 x 65535: no overflow
      end
      if (start_i) begin
        state_q <= Settle;
        step_q  <= '0;
        wait_q  <= {1'b0, settle_i} + {1'b0, thr_settle_i};
        flag_q  <= '0;
        for (int s = 0; s < NS; s++) begin
          sar_q[s] <= 6'd32;                 // step 0's trial: mid = 0
          cur_q[s] <= '0;
          cnt_q[s] <= '0;
        end
      end else if (abort_i) begin
        state_q <= Idle;
      end else begin
        unique case (state_q)
          Idle: ;
          Settle: begin
            // a fresh count at every step but the last bracket's second code
            if (step_q != StepB)
              for (int s = 0; s < NS; s++) cnt_q[s] <= '0;
            if (wait_q == 17'd0) begin
              state_q <= Count;
              left_q  <= last_pair ? ndec2_i : ndec_i;
            end else begin
              wait_q <= wait_q - 17'd1;
            end
          end
          Count: begin
            for (int s = 0; s < NS; s++) pc_q[s] <= pc[s];
            left_q <= left_q - {12'd0, take};
            if (last) state_q <= Drain;
          end
          Drain: state_q <= Cmp;
          Cmp: begin
            for (int s = 0; s < NS; s++) begin
              gt_q[s] <= (x[s] > n17);
              lt_q[s] <= (x[s] < n17);
            end
            state_q <= Upd;
          end
          Upd: begin
            // a bisection step: not mostly ones clears the bit it tried
            if (!last_pair)
              for (int s = 0; s < NS; s++)
                if (!gt_q[s]) sar_q[s] <= sar_q[s] & ~(6'd32 >> step_q);
            if (step_q == StepB) state_q <= Pick;
            else                 state_q <= Mid;
          end
          Mid: begin
            for (int s = 0; s < NS; s++) begin
              cur_q[s] <= nxt[s];
              if (step_q < 3'd5) sar_q[s] <= trial[s];
            end
            step_q  <= step_q + 3'd1;
            wait_q  <= {1'b0, settle_i};
            state_q <= Settle;
          end
          Pick: begin
            for (int s = 0; s < NS; s++) begin
              if (sar_q[s] == 6'd63) begin
                cur_q[s]  <= TrimMax;
                flag_q[s] <= gt_q[s];            // mostly ones at +31
              end else if (sar_q[s] == 6'd0) begin
                cur_q[s]  <= TrimMin;
                flag_q[s] <= lt_q[s];            // mostly zeros at -31
              end else begin
                cur_q[s]  <= lt_q[s] ? code_of(sar_q[s]) : code_of(sar_q[s] + 6'd1);
              end
            end
            done_q  <= 1'b1;
            state_q <= Idle;
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  // ------------------------------------------------ outputs
  // The magnitude of a value in -31..+31 fits 5 bits (the assertion below
  // holds cur_q there), so only the low 5 bits of |v| are formed.
  function automatic logic [5:0] sign_mag(input logic signed [5:0] v);
    logic [4:0] m;
    m = v[5] ? 5'(-v) : 5'(v);
    return {v[5], m};
  endfunction

  assign busy_o    = (state_q != Idle);
  assign done_o    = done_q;
  assign flags_o   = flag_q;
  assign trim_de_o = sign_mag(cur_q[0]);
  assign trim_do_o = sign_mag(cur_q[1]);
  assign trim_ea_o = sign_mag(cur_q[2]);
  assign trim_eb_o = sign_mag(cur_q[3]);

`ifndef SYNTHESIS
  // The trims never leave -31..+31.
  // Clocked like the registers (reset as an asynchronous input only), so
  // that rst_ni is never sampled as data.
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      // nothing is checked in reset
    end else begin
      for (int s = 0; s < NS; s++) begin
        TrimRange: assert (cur_q[s] >= TrimMin && cur_q[s] <= TrimMax)
          else $error("offset_cal: trim of slicer %0d is %0d, outside -31..+31", s, cur_q[s]);
      end
    end
  end
`endif

endmodule

`default_nettype wire
