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
// then the ones among the next ndec_i decisions of each slicer are counted
// (ceil(ndec_i / 8) words, the last one masked to the first ndec_i mod 8
// decisions, bit 0 first).  "Mostly ones" is 2 ones > N, "mostly zeros"
// 2 ones < N, with N = ndec_i.
//
// Search, the same 8 steps for every slicer in lock-step:
//   step 0: all at +31.  A slicer that is mostly ones there cannot reach its
//           50 % point: flagged (trim out of range), left at +31.
//           Otherwise hi = +31 with its count.
//   step 1: all unflagged at -31.  Mostly zeros: flagged, left at -31.
//           Otherwise lo = -31 with its count.
//   steps 2..7: each unflagged slicer whose bracket (lo, hi) is wider than
//           one code is measured at mid = floor((lo + hi) / 2); mostly ones
//           moves lo to mid, otherwise hi to mid.  Six halvings take the
//           62-code bracket to one code.
//   end:    of the two bracketing codes, the one whose count is nearer to
//           N / 2: hi when ones(lo) + ones(hi) >= N (the tie goes to hi),
//           else lo.
// Invariant: 2 ones(lo) >= N >= 2 ones(hi), so the pick is the code nearest
// the 50 % point of a monotonic slicer.  The count is a sum over the window,
// so a slicer with noise picks its median crossing.
//
// Handshake: start_i (pulse) starts the search from any state; abort_i
// (while not starting) returns to idle and the trims hold.  done_o is a
// one-cycle pulse with the final trims and flags, which hold until the next
// start.  Cycles of a run: 8 x (settle_i + 1 + ceil(ndec_i / 8) + 5) + 3,
// that is 243 at the reset values (settle 16, 64 decisions).
//
// Pipeline (clk_i, 1.28 ns): the masked decisions are registered, their
// population count is added the next cycle, the compares with N are
// registered before the bracket moves, the new mid is formed in a cycle of
// its own, and the final sum ones(lo) + ones(hi) is registered before its
// compare: no cycle chains an adder into a comparator.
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
  input  wire logic [15:0] ndec_i,     // decisions counted a step (CAL_CFG[15:0])
  input  wire logic [15:0] settle_i,   // settling cycles after a code change (CAL_CFG[31:16])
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
  localparam logic signed [6:0] TrimMax = 7'sd31;
  localparam logic signed [6:0] TrimMin = -7'sd31;
  localparam logic [2:0] LastStep = 3'd7;

  typedef enum logic [3:0] {
    Idle   = 4'd0,
    Settle = 4'd1,   // wait after a code change
    Count  = 4'd2,   // take words
    Drain  = 4'd3,   // add the last word
    Cmp    = 4'd4,   // compare the counts with N / 2
    Upd    = 4'd5,   // move the brackets, flag
    Mid    = 4'd6,   // next codes
    Sum    = 4'd7,   // ones(lo) + ones(hi)
    Pick   = 4'd8    // the nearer of lo and hi
  } state_e;

  state_e      state_q;
  logic [2:0]  step_q;
  logic [15:0] wait_q;      // settle count-down
  logic [15:0] left_q;      // decisions still to take
  logic        done_q;

  logic signed [6:0] cur_q   [NS];  // trim applied
  logic signed [6:0] lo_q    [NS];  // bracket: mostly ones here
  logic signed [6:0] hi_q    [NS];  // bracket: not mostly ones here
  logic [15:0]       ones_q  [NS];  // ones of this step
  logic [15:0]       onlo_q  [NS];  // ones at lo
  logic [15:0]       onhi_q  [NS];  // ones at hi
  logic [16:0]       sum_q   [NS];  // ones at lo + ones at hi
  logic [7:0]        v_q     [NS];  // masked decisions of the word taken last cycle
  logic [NS-1:0]     gt_q;          // 2 ones > N
  logic [NS-1:0]     lt_q;          // 2 ones < N
  logic [NS-1:0]     flag_q;        // out of range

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
      for (int k = 0; k < 8; k++) pc[s] = pc[s] + {3'b000, v_q[s][k]};
    end
  end

  // ------------------------------------------------ bracket arithmetic
  logic signed [6:0] mid  [NS];
  logic signed [6:0] span [NS];
  logic [16:0]       twice [NS];
  logic [16:0]       n17;

  assign n17 = {1'b0, ndec_i};

  always_comb begin : p_bracket
    for (int s = 0; s < NS; s++) begin
      mid[s]   = (lo_q[s] + hi_q[s]) >>> 1;
      span[s]  = hi_q[s] - lo_q[s];
      twice[s] = {ones_q[s], 1'b0};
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
        cur_q[s]  <= '0;
        lo_q[s]   <= TrimMin;
        hi_q[s]   <= TrimMax;
        ones_q[s] <= '0;
        onlo_q[s] <= '0;
        onhi_q[s] <= '0;
        sum_q[s]  <= '0;
        v_q[s]    <= '0;
      end
    end else begin
      done_q <= 1'b0;
      for (int s = 0; s < NS; s++) begin
        v_q[s]    <= '0;
        ones_q[s] <= ones_q[s] + {12'd0, pc[s]};   // at most ndec_i: no overflow
      end
      if (start_i) begin
        state_q <= Settle;
        step_q  <= '0;
        wait_q  <= settle_i;
        flag_q  <= '0;
        for (int s = 0; s < NS; s++) begin
          cur_q[s]  <= TrimMax;
          lo_q[s]   <= TrimMin;
          hi_q[s]   <= TrimMax;
          ones_q[s] <= '0;
        end
      end else if (abort_i) begin
        state_q <= Idle;
      end else begin
        unique case (state_q)
          Idle: ;
          Settle: begin
            for (int s = 0; s < NS; s++) ones_q[s] <= '0;
            if (wait_q == 16'd0) begin
              state_q <= Count;
              left_q  <= ndec_i;
            end else begin
              wait_q <= wait_q - 16'd1;
            end
          end
          Count: begin
            for (int s = 0; s < NS; s++) v_q[s] <= dec[s] & mask;
            left_q <= left_q - {12'd0, take};
            if (last) state_q <= Drain;
          end
          Drain: state_q <= Cmp;
          Cmp: begin
            for (int s = 0; s < NS; s++) begin
              gt_q[s] <= (twice[s] > n17);
              lt_q[s] <= (twice[s] < n17);
            end
            state_q <= Upd;
          end
          Upd: begin
            for (int s = 0; s < NS; s++) begin
              if (!flag_q[s]) begin
                if (step_q == 3'd0) begin
                  if (gt_q[s]) begin
                    flag_q[s] <= 1'b1;           // mostly ones at +31
                  end else begin
                    hi_q[s]   <= TrimMax;
                    onhi_q[s] <= ones_q[s];
                  end
                end else if (step_q == 3'd1) begin
                  if (lt_q[s]) begin
                    flag_q[s] <= 1'b1;           // mostly zeros at -31
                  end else begin
                    lo_q[s]   <= TrimMin;
                    onlo_q[s] <= ones_q[s];
                  end
                end else if (span[s] > 7'sd1) begin
                  if (gt_q[s]) begin
                    lo_q[s]   <= cur_q[s];
                    onlo_q[s] <= ones_q[s];
                  end else begin
                    hi_q[s]   <= cur_q[s];
                    onhi_q[s] <= ones_q[s];
                  end
                end
              end
            end
            if (step_q == LastStep) state_q <= Sum;
            else                    state_q <= Mid;
          end
          Mid: begin
            for (int s = 0; s < NS; s++) begin
              if (!flag_q[s]) cur_q[s] <= (step_q == 3'd0) ? TrimMin : mid[s];
            end
            step_q  <= step_q + 3'd1;
            wait_q  <= settle_i;
            state_q <= Settle;
          end
          Sum: begin
            for (int s = 0; s < NS; s++) sum_q[s] <= {1'b0, onlo_q[s]} + {1'b0, onhi_q[s]};
            state_q <= Pick;
          end
          Pick: begin
            for (int s = 0; s < NS; s++) begin
              if (!flag_q[s]) cur_q[s] <= (sum_q[s] >= n17) ? hi_q[s] : lo_q[s];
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
  function automatic logic [5:0] sign_mag(input logic signed [6:0] v);
    logic [4:0] m;
    m = v[6] ? 5'(-v) : 5'(v);
    return {v[6], m};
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
