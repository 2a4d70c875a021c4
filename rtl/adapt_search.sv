// adapt_search: the CTLE's boost and peak-width search from the eye-opening
// monitor's mask-violation counts, the neighbour search with a shrinking mask
// of "Eye opening monitor for optimized self-adaptation of low-power
// equalizers in multi-gigabit serial links", section 5.2 (its flowchart,
// figure 5.3).
//
// A measurement of a code (boost b, peak width p) at half-width H: drive the
// code and H with window 0 (err_a early, err_b late), wait settle_i + 1
// cycles, count (eom_count: a + b over the EOM_BITS even bits), then window 1
// (swapped), wait, count again; the result ME is the sum of the four counts,
// so each corner of the rectangular mask is checked.  Steps counts the
// measurements.
//
// Search (ME(c) the count of code c at the present H; thr_i the MASK_CFG
// threshold, 20 at reset as in the thesis):
//   start:  c = (8, 4), mid-range of 16 boost and 8 peak-width codes; H = h0_i;
//           run 1; measure c.
//   check:  ME(c) = 0          -> zero.
//           ME(c) > thr_i, H>0 -> H = H - 1, measure c, check.
//           otherwise          -> neighbours.
//   neighbours: measure (b+1, p), (b-1, p), (b, p+1), (b, p-1), those inside
//           0..15 and 0..7, in that order; the first with the fewest
//           violations, if fewer than ME(c), becomes c (with its count) ->
//           check.  If none has fewer: H = 0 -> end (not converged: the
//           degenerate channel, c is the best code at the smallest mask);
//           else H = H - 1, measure c, check.
//   zero:   run 1 -> run 2, H = min(H + 2, 63), measure c, check (the
//           thesis's Tmask += 2, which lets the search leave a local minimum).
//           run 2 -> end (converged).
// A move needs a strictly smaller count at the same H, H only falls except
// for the one widening, and every measurement counts a step: the search ends
// after at most MAX_STEPS measurements (then not converged), whatever the
// counts.  The sequencer's adaptation time-out bounds it in time as well.
//
// Handshake: start_i (pulse) starts from any state; abort_i returns to idle.
// done_o is a one-cycle pulse; the codes, H, steps, the last count and
// converged_o then hold until the next start.  meas_done_o pulses after each
// measurement, with last_count_o, steps_o, the code measured (boost_o, pw_o)
// and h_o: the training trace.
//
// Timing (clk_i, 1.28 ns): one operation a state; the widest is the
// three-operand add of the accumulated count and the two slicers' counts,
// or one SUM_W-bit compare.
//
// Parameters and the reason for each default:
//   COUNT_W   = 16:   eom_count's counter width (one slicer, one window).
//   MAX_STEPS = 4095: measurements before the search gives up; at the reset
//                     values of the registers a measurement takes about 105
//                     cycles, so 4095 of them (430 k cycles) end well inside
//                     the adaptation time-out (4194304 cycles); a search on a
//                     sound channel takes tens.
`default_nettype none

module adapt_search #(
  parameter int unsigned COUNT_W   = 16,    // eom_count's counter width (4..32)
  parameter int unsigned MAX_STEPS = 4095,  // measurement limit (1..65535)
  localparam int unsigned SUM_W    = COUNT_W + 2  // four counts summed
) (
  input  wire logic               clk_i,        // core clock
  input  wire logic               rst_ni,       // active-low asynchronous reset
  input  wire logic               start_i,      // start the search (pulse)
  input  wire logic               abort_i,      // stop, hold the codes
  input  wire logic [5:0]         h0_i,         // H at the start (MASK_CFG[13:8])
  input  wire logic [7:0]         thr_i,        // count at or below which neighbours are compared
  input  wire logic [15:0]        settle_i,     // cycles after a code or window change
  output logic                    eom_start_o,  // start a count (pulse)
  input  wire logic               eom_done_i,   // count final (pulse)
  input  wire logic [COUNT_W-1:0] eom_a_i,      // err_a violations
  input  wire logic [COUNT_W-1:0] eom_b_i,      // err_b violations
  output logic      [3:0]         boost_o,      // code under measurement, or the result
  output logic      [2:0]         pw_o,
  output logic      [5:0]         h_o,          // mask half-width
  output logic                    win_o,        // mask window
  output logic                    busy_o,
  output logic                    done_o,       // search ended (one-cycle pulse)
  output logic                    converged_o,  // ended by a zero count in run 2
  output logic                    run2_o,       // in (or ended in) run 2
  output logic                    meas_done_o,  // a measurement ended (one-cycle pulse)
  output logic      [15:0]        steps_o,      // measurements so far
  output logic      [SUM_W-1:0]   last_count_o  // the last measurement's count
);

  localparam logic [3:0] BoostStart = 4'd8;
  localparam logic [2:0] PwStart    = 3'd4;

  typedef enum logic [3:0] {
    Idle    = 4'd0,
    Launch  = 4'd1,   // begin a measurement of (cand_b, cand_p), or end at the step limit
    MSettle = 4'd2,   // wait after a change
    MStart  = 4'd3,   // start the count
    MWait   = 4'd4,   // wait for it, add it
    MDone   = 4'd5,   // the measurement's result
    Check   = 4'd6,
    NbNext  = 4'd7,   // the next neighbour inside the range
    NbCmp   = 4'd8,   // compare its count
    NbEnd   = 4'd9,   // move, or shrink H
    Zero    = 4'd10,  // a zero count
    Finish  = 4'd11
  } state_e;

  state_e           state_q;
  logic [3:0]       cur_b_q, cand_b_q, best_b_q;
  logic [2:0]       cur_p_q, cand_p_q, best_p_q;
  logic [5:0]       h_q;
  logic             win_q;
  logic [15:0]      wait_q;
  logic [SUM_W-1:0] acc_q;      // the measurement being summed
  logic [SUM_W-1:0] me_q;       // ME of the current code at the present H
  logic [SUM_W-1:0] best_q;     // fewest violations among the neighbours so far
  logic             has_best_q; // a neighbour with fewer than me_q
  logic [2:0]       nb_q;       // neighbour index 0..3, 4 when all are done
  logic             meas_nb_q;  // the measurement is of a neighbour
  logic             run2_q;
  logic             conv_q;
  logic             done_q;
  logic             mdone_q;
  logic [15:0]      steps_q;
  logic [SUM_W-1:0] last_q;

  // ------------------------------------------------ the neighbour nb_q
  logic [3:0] nb_b;
  logic [2:0] nb_p;
  logic       nb_ok;   // inside the code range

  always_comb begin : p_neighbour
    nb_b  = cur_b_q;
    nb_p  = cur_p_q;
    nb_ok = 1'b0;
    unique case (nb_q)
      3'd0: begin nb_b = cur_b_q + 4'd1; nb_ok = (cur_b_q != 4'd15); end
      3'd1: begin nb_b = cur_b_q - 4'd1; nb_ok = (cur_b_q != 4'd0);  end
      3'd2: begin nb_p = cur_p_q + 3'd1; nb_ok = (cur_p_q != 3'd7);  end
      3'd3: begin nb_p = cur_p_q - 3'd1; nb_ok = (cur_p_q != 3'd0);  end
      default: nb_ok = 1'b0;
    endcase
  end

  logic [SUM_W-1:0] thr_w;
  logic [SUM_W-1:0] acc_add;
  logic [5:0]       h_wide;

  assign thr_w   = {{(SUM_W - 8){1'b0}}, thr_i};
  assign acc_add = acc_q + {2'b00, eom_a_i} + {2'b00, eom_b_i};
  assign h_wide  = (h_q >= 6'd62) ? 6'd63 : h_q + 6'd2;

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      state_q    <= Idle;
      cur_b_q    <= BoostStart;
      cur_p_q    <= PwStart;
      cand_b_q   <= BoostStart;
      cand_p_q   <= PwStart;
      best_b_q   <= BoostStart;
      best_p_q   <= PwStart;
      h_q        <= '0;
      win_q      <= 1'b0;
      wait_q     <= '0;
      acc_q      <= '0;
      me_q       <= '0;
      best_q     <= '0;
      has_best_q <= 1'b0;
      nb_q       <= '0;
      meas_nb_q  <= 1'b0;
      run2_q     <= 1'b0;
      conv_q     <= 1'b0;
      done_q     <= 1'b0;
      mdone_q    <= 1'b0;
      steps_q    <= '0;
      last_q     <= '0;
    end else begin
      done_q  <= 1'b0;
      mdone_q <= 1'b0;
      if (start_i) begin
        cur_b_q   <= BoostStart;
        cur_p_q   <= PwStart;
        cand_b_q  <= BoostStart;
        cand_p_q  <= PwStart;
        h_q       <= h0_i;
        win_q     <= 1'b0;
        run2_q    <= 1'b0;
        conv_q    <= 1'b0;
        steps_q   <= '0;
        last_q    <= '0;
        meas_nb_q <= 1'b0;
        state_q   <= Launch;
      end else if (abort_i) begin
        win_q   <= 1'b0;
        state_q <= Idle;
      end else begin
        unique case (state_q)
          Idle: ;
          Launch: begin
            if (steps_q >= 16'(MAX_STEPS)) begin
              state_q <= Finish;
            end else begin
              win_q   <= 1'b0;
              acc_q   <= '0;
              wait_q  <= settle_i;
              state_q <= MSettle;
            end
          end
          MSettle: begin
            if (wait_q == 16'd0) state_q <= MStart;
            else                 wait_q  <= wait_q - 16'd1;
          end
          MStart: state_q <= MWait;
          MWait: begin
            if (eom_done_i) begin
              acc_q <= acc_add;
              if (!win_q) begin
                win_q   <= 1'b1;
                wait_q  <= settle_i;
                state_q <= MSettle;
              end else begin
                state_q <= MDone;
              end
            end
          end
          MDone: begin
            win_q   <= 1'b0;
            steps_q <= steps_q + 16'd1;
            last_q  <= acc_q;
            mdone_q <= 1'b1;
            if (meas_nb_q) begin
              state_q <= NbCmp;
            end else begin
              me_q    <= acc_q;
              state_q <= Check;
            end
          end
          Check: begin
            cand_b_q  <= cur_b_q;
            cand_p_q  <= cur_p_q;
            meas_nb_q <= 1'b0;
            if (me_q == '0) begin
              state_q <= Zero;
            end else if (me_q > thr_w && h_q != 6'd0) begin
              h_q     <= h_q - 6'd1;
              state_q <= Launch;
            end else begin
              nb_q       <= 3'd0;
              best_q     <= me_q;
              has_best_q <= 1'b0;
              state_q    <= NbNext;
            end
          end
          NbNext: begin
            if (nb_q[2]) begin
              state_q <= NbEnd;
            end else if (nb_ok) begin
              cand_b_q  <= nb_b;
              cand_p_q  <= nb_p;
              meas_nb_q <= 1'b1;
              state_q   <= Launch;
            end else begin
              nb_q <= nb_q + 3'd1;
            end
          end
          NbCmp: begin
            if (acc_q < best_q) begin
              best_q     <= acc_q;
              best_b_q   <= cand_b_q;
              best_p_q   <= cand_p_q;
              has_best_q <= 1'b1;
            end
            nb_q    <= nb_q + 3'd1;
            state_q <= NbNext;
          end
          NbEnd: begin
            meas_nb_q <= 1'b0;
            if (has_best_q) begin
              cur_b_q  <= best_b_q;
              cur_p_q  <= best_p_q;
              cand_b_q <= best_b_q;
              cand_p_q <= best_p_q;
              me_q     <= best_q;
              state_q  <= Check;
            end else begin
              cand_b_q <= cur_b_q;
              cand_p_q <= cur_p_q;
              if (h_q == 6'd0) begin
                state_q <= Finish;
              end else begin
                h_q     <= h_q - 6'd1;
                state_q <= Launch;
              end
            end
          end
          Zero: begin
            if (!run2_q) begin
              run2_q  <= 1'b1;
              h_q     <= h_wide;
              state_q <= Launch;
            end else begin
              conv_q  <= 1'b1;
              state_q <= Finish;
            end
          end
          Finish: begin
            cand_b_q <= cur_b_q;
            cand_p_q <= cur_p_q;
            win_q    <= 1'b0;
            done_q   <= 1'b1;
            state_q  <= Idle;
          end
          default: state_q <= Idle;
        endcase
      end
    end
  end

  assign eom_start_o  = (state_q == MStart);
  assign boost_o      = cand_b_q;
  assign pw_o         = cand_p_q;
  assign h_o          = h_q;
  assign win_o        = win_q;
  assign busy_o       = (state_q != Idle);
  assign done_o       = done_q;
  assign converged_o  = conv_q;
  assign run2_o       = run2_q;
  assign meas_done_o  = mdone_q;
  assign steps_o      = steps_q;
  assign last_count_o = last_q;

`ifndef SYNTHESIS
  initial begin : p_params
    CountWidthRange: assert (COUNT_W >= 4 && COUNT_W <= 32)
      else $error("adapt_search: COUNT_W = %0d is outside 4..32", COUNT_W);
    MaxStepsRange: assert (MAX_STEPS >= 1 && MAX_STEPS <= 65535)
      else $error("adapt_search: MAX_STEPS = %0d is outside 1..65535", MAX_STEPS);
  end
`endif

endmodule

`default_nettype wire
