// eom_model: the eye-opening monitor's analog side, the error slicers'
// thresholds and sampling phases from the logic's codes.
//
// Models (the conventions of "Unmurk: interfaces between the blocks", section
// "The logic: unmurk_ctrl", and the EOM of the reference thesis, chapter 4):
//   threshold thr = sg ? -mag : +mag (-63..+63); its input-referred trip
//   offset thr_offset_v(thr) = sl_thr_trip_v[thr + 63] - sl_thr_trip_v[63]
//   (the table at trim 0 less its own zero, so trim and threshold add);
//   the threshold DAC's settling: after a code change the trip offset moves
//   from where the DAC was towards the new code's offset as a first-order
//   step, v(t) = v_new + (v_old - v_new) exp(-t / thr_tau_s), thr_tau_s the
//   time constant that the block runs measure at the corner (the thr_dac
//   with its strongarm, scripts/unmurk/thrsettle.py); thr_tau_s = 0 applies
//   a code at once (lane_model keeps the DAC's state from one word-clock
//   slot of codes to the next; the DAC starts at code 0);
//   phase ph (7-bit two's complement, -64..+63, negative early): the error
//   slicer samples even bit k at t_k + ph ui / 64, t_k the data clock's
//   instant of the bit (ctle_model's cursor rule);
//   the slicers' clock-to-q sl_clk_q_s only as latency: a decision is
//   usable sl_clk_q_s after its sampling instant (lane_model's word latency
//   counts it).
// The mask (in the logic): err_a at +V, err_b at -V, one window err_a early
// (ph_a = -H) and err_b late (ph_b = +H), the next swapped; a violation is an
// error decision that differs from the data decision of the same bit.
// Leaves out: the interpolator's own jitter beyond clk_rj_s, its phase steps'
// nonlinearity (ideal UI/64 steps), the threshold DAC's settling beyond
// first order (one time constant for every step and code, the larger of the
// two steps that the block runs measure), the DAC's kickback ripple.
`default_nettype none

package eom_model;
  import model_params::*;

  // Threshold {sg, mag} to its signed value.
  function automatic int thr_value(logic sg, logic [5:0] mag);
    return sg ? -int'(mag) : int'(mag);
  endfunction

  // Phase code (two's complement) to its signed value.
  function automatic int phase_value(logic [6:0] ph);
    return int'($signed(ph));
  endfunction

  // Trip-point offset of threshold thr (-63..63), V.
  function automatic real thr_offset_v(int thr);
    return sl_thr_trip_v[thr + 63] - sl_thr_trip_v[63];
  endfunction

  // The threshold DAC's trip offset dt_s after a change from v_old to v_new (V).
  function automatic real thr_settled_v(real v_old, real v_new, real dt);
    if (thr_tau_s <= 0.0) return v_new;
    if (dt <= 0.0) return v_old;
    return v_new + (v_old - v_new) * $exp(-dt / thr_tau_s);
  endfunction

  // Sampling offset of phase ph from the data clock, s.
  function automatic real phase_s(int ph);
    return ph * ui_s / 64.0;
  endfunction

  // Latency of a decision after its sampling instant, s.
  function automatic real latency_s();
    return sl_clk_q_s;
  endfunction

endpackage

`default_nettype wire
