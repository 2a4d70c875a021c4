// channel_model: the transmitter's pulse and the bench channels, on the dt grid.
//
// Models (all differential, SI units, dt = dt_s of the parameter file):
//   - the open-circuit voltage of one transmitted bit launched at t = 0, per
//     volt of amplitude: p_tx(t) = r(t) - r(t - ui), r(t) = clamp(t / te, 0, 1),
//     te = tx_edge_s (linear 0-100 % edges, te <= ui).  The NRZ stream is
//     x(t) = (tx_swing_v / 2) sum_j (2 b_j - 1) p_tx(t - j ui): between j ui
//     and j ui + te it ramps linearly from bit j-1's level to bit j's.  Before
//     bit 0 the transmitter sends nothing (x = 0).
//   - the pad voltage of channel c (0: 8 dB, 1: 12 dB, 2: 16 dB, 3: the file's further
//     channel, when it carries one):
//     u[n] = sum_k h_c[k] x[n - k] (taps ch*_taps), on the time axis
//     t = n dt + chN_delay_s (the bulk delay taken out of the taps, added back).
//   - so the pad pulse of one bit, per volt: q_c[n] = sum_k h_c[k] p_tx((n - k) dt),
//     n = 0 .. len(h_c) + ui/dt + ceil(te/dt) - 1; the stream at the pad is
//     the sum of these pulses, one each ui (a linear, time-invariant channel).
// Leaves out: everything of the channel that its taps do not hold (the taps
// are the impulse response on dt of the fitted channel with its termination);
// reflections from the CTLE's input beyond what the fit holds; any
// nonlinearity.  The pad's common mode is not modelled (differential only).
`default_nettype none

package channel_model;
  import model_params::*;

  int  pp_off[MAX_CH];   // first sample of channel c's pad pulse in pad_pulse
  int  pp_len[MAX_CH];   // its length
  real pad_pulse[]; // q_c[n], per volt of transmitter amplitude
  int  tx_len;      // samples of p_tx: 0 .. tx_len - 1 (zero beyond)

  // p_tx(t): the open-circuit voltage of one bit launched at 0, per volt.
  function automatic real tx_pulse(real t);
    real te = tx_edge_s;
    real r0 = (t <= 0.0) ? 0.0 : ((t >= te) ? 1.0 : t / te);
    real t1 = t - ui_s;
    real r1 = (t1 <= 0.0) ? 0.0 : ((t1 >= te) ? 1.0 : t1 / te);
    return r0 - r1;
  endfunction

  // Bulk delay of channel c, s.
  function automatic real delay_s(int c);
    return ch_delay_s[c];
  endfunction

  function automatic void init();
    real ptx[];
    int total = 0;
    tx_len = ui_steps + int'($ceil(tx_edge_s / dt_s - 1e-9)) + 1;
    ptx = new[tx_len];
    for (int n = 0; n < tx_len; n++) ptx[n] = tx_pulse(n * dt_s);
    for (int c = 0; c < n_ch; c++) begin
      pp_off[c] = total;
      pp_len[c] = ch_len[c] + tx_len - 1;
      total += pp_len[c];
    end
    pad_pulse = new[total];
    for (int c = 0; c < n_ch; c++)
      for (int n = 0; n < pp_len[c]; n++) begin
        real s = 0.0;
        int k0 = (n - tx_len + 1 > 0) ? n - tx_len + 1 : 0;
        int k1 = (n < ch_len[c] - 1) ? n : ch_len[c] - 1;
        for (int k = k0; k <= k1; k++) s += ch_taps[ch_off[c] + k] * ptx[n - k];
        pad_pulse[pp_off[c] + n] = s;
      end
  endfunction

endpackage

`default_nettype wire
