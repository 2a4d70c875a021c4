// slicer_model: one StrongARM slicer as a decision at a sampling instant.
//
// Models (input-referred, differential, SI units):
//   decision = (y(t + j) + n) > trip
//   trip     = sl_trim_trip_v[trim + 31] + sl_offset_v[i], trim read from the
//              strongarm's trim lines as the logic drives them (trim_of_lines)
//              (+ sl_thr_trip_v[thr + 63] - sl_thr_trip_v[63] for the error
//              slicers: eom_model::thr_offset_v)
//              (+ dfe_tap_v[tap] (2 prev - 1) with the parameter file's DFE
//              record, prev the previous bit's data decision as the tap has
//              settled at the decision's instant: lane_model's timing)
//   n ~ N(0, ctle_noise_v[code]) and j ~ N(0, clk_rj_s), drawn afresh for each
//   decision of each slicer (a conservative reading: the CTLE's whole-band
//   noise, taken as independent from one decision to the next, and
//   independent between the slicers);
//   |y + n - trip| < sl_sens_v / 2: the decision is a fair coin (seeded), the
//   input the slicer does not resolve within its clock phase.
// While the logic holds cal_o = 1 the lane gives the slicers y = 0 (plus n).
// Randomness: splitmix64, one stream per slicer, seeded from noise_seed and the
// slicer's index; draws per decision: jitter (only with noise on), noise
// (only with noise on), the coin (only inside the sensitivity band), so a run
// repeats exactly for a seed.
// Leaves out: hysteresis and memory between decisions (the latch is reset
// every cycle), kickback into the CTLE, the decision's dependence on the
// input slope (aperture: the sample is an instant), the clock-to-q as
// anything but latency (eom_model), input-referred noise of the slicer
// itself beyond the CTLE's output noise.
`default_nettype none

package slicer_model;
  import model_params::*;

  localparam int DE = 0;  // data_e
  localparam int DO = 1;  // data_o
  localparam int EA = 2;  // err_a
  localparam int EB = 3;  // err_b

  // Trim code {t5, t4..t0} to its signed value: t5 = 1 negative.
  function automatic int trim_value(logic [5:0] t);
    return t[5] ? -int'(t[4:0]) : int'(t[4:0]);
  endfunction

  // The strongarm's 10 trim lines (rtl/trim_lines.sv's order: tn0b tp0b, then tnK tpK for
  // K = 1..4) to the signed trim they set, as the cell reads them: the bits set toward side n
  // (tnK, or tn0b low) are a positive code, toward side p a negative one.  Lines that no
  // code gives (an unknown line, bits set toward both sides) stop the run: the transistors'
  // trip point would then be no entry of the trim table.
  function automatic int trim_of_lines(logic [9:0] l);
    logic [4:0] n, p;
    if ($isunknown(l))
      $fatal(1, "slicer_model: a trim line is unknown (%b)", l);
    n[0] = ~l[0];
    p[0] = ~l[1];
    for (int k = 1; k < 5; k++) begin
      n[k] = l[2 * k];
      p[k] = l[2 * k + 1];
    end
    if (n != 5'd0 && p != 5'd0)
      $fatal(1, "slicer_model: trim lines set toward both sides (%b)", l);
    return (p != 5'd0) ? -int'(p) : int'(n);
  endfunction

  function automatic longint unsigned mix64(longint unsigned z);
    z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
    return z ^ (z >> 31);
  endfunction

  class slicer;
    int              idx;    // DE, DO, EA, EB
    longint unsigned st;     // splitmix64 state
    longint          ndec;   // decisions made

    function new(int i, longint unsigned seed);
      idx  = i;
      st   = mix64(seed ^ (64'hD1B5_4A32_D192_ED03 * (longint'(i) + 64'd1)));
      ndec = 0;
    endfunction

    function real uniform();  // (0, 1]
      st = st + 64'h9E37_79B9_7F4A_7C15;
      return (real'(mix64(st) >> 11) + 1.0) * (2.0 ** -53);
    endfunction

    function real gauss();    // N(0, 1), Box-Muller
      real u1 = uniform();
      real u2 = uniform();
      return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // The sampling instant's jitter, s.
    function real jitter(bit noise_on);
      return noise_on ? clk_rj_s * gauss() : 0.0;
    endfunction

    // Trip point at a trim (and a threshold offset, 0 for the data slicers), V.
    function real trip_v(int trim, real thr_off_v);
      return sl_trim_trip_v[trim + 31] + sl_offset_v[idx] + thr_off_v;
    endfunction

    // One decision of input y (V) at a trip point, with the code's noise.
    function bit decide(real y, real trip, real noise_rms_v, bit noise_on);
      real v = y - trip;
      ndec++;
      if (noise_on) v += noise_rms_v * gauss();
      if (v < 0.5 * sl_sens_v && v > -0.5 * sl_sens_v) return uniform() > 0.5;
      return v > 0.0;
    endfunction
  endclass

endpackage

`default_nettype wire
