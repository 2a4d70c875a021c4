// mask_ctrl: the eye-opening monitor's rectangular mask to the error slicers'
// threshold codes and interpolator phases.
//
// The mask is a half-height of V threshold codes and a half-width of H phase
// codes (UI/64 each) about the data clock.  err_a always takes +V and err_b
// -V; window 0 puts err_a early and err_b late, window 1 the other way round,
// so that the two windows together sample all four corners of the rectangle
// ("Eye opening monitor for optimized self-adaptation of low-power equalizers
// in multi-gigabit serial links", section 4.1, figure 4.1):
//     thr_a = V, sga = 0 (+V)        thr_b = V, sgb = 1 (-V)
//     window 0: ph_a = -H, ph_b = +H  window 1: ph_a = +H, ph_b = -H
// Phases are 7-bit two's complement, negative early; H <= 63 keeps them in
// -63..+63.  With zero_i = 1 (offset calibration) both thresholds are +0 and
// both phases 0, so that the error slicers see the same zero input as the
// data slicers.
//
// Timing: gates only, a 7-bit negation and a 2:1 choice after the inputs,
// which are registers (adapt_search's V and H, FORCE_MASK, the sequencer's
// state) or a 2:1 choice of them: no register holds the mask twice.  An
// output may glitch in the cycle in which the mask changes, which only moves
// a threshold DAC or an interpolator while the settling waits of CAL_CFG and
// THR_CFG run; the outputs are static in mission.
// No parameters: the code widths are the slice's (threshold DAC 6 bits and
// sign, interpolator 7 bits).
`default_nettype none

module mask_ctrl (
  input  wire logic [5:0] v_i,         // half-height, threshold codes
  input  wire logic [5:0] h_i,         // half-width, phase codes
  input  wire logic       win_i,       // 0: err_a early, err_b late; 1: swapped
  input  wire logic       zero_i,      // thresholds and phases at zero
  output logic      [5:0] thr_a_o,     // err_a threshold magnitude
  output logic            thr_a_sg_o,  // err_a threshold sign (0: +)
  output logic      [5:0] thr_b_o,     // err_b threshold magnitude
  output logic            thr_b_sg_o,  // err_b threshold sign (1: -)
  output logic      [6:0] ph_a_o,      // err_a phase, two's complement, negative early
  output logic      [6:0] ph_b_o       // err_b phase
);

  logic [6:0] early, late;

  assign late  = {1'b0, h_i};
  assign early = 7'(-{1'b0, h_i});

  always_comb begin : p_out
    if (zero_i) begin
      thr_a_o    = '0;
      thr_a_sg_o = 1'b0;
      thr_b_o    = '0;
      thr_b_sg_o = 1'b0;
      ph_a_o     = '0;
      ph_b_o     = '0;
    end else begin
      thr_a_o    = v_i;
      thr_a_sg_o = 1'b0;
      thr_b_o    = v_i;
      thr_b_sg_o = 1'b1;
      ph_a_o     = win_i ? late  : early;
      ph_b_o     = win_i ? early : late;
    end
  end

endmodule

`default_nettype wire
