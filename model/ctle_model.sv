// ctle_model: the CTLE's output y on the dt grid, at a code driven by the logic.
//
// Models (differential, SI units):
//   y_lin[n] = sum_k g_code[k] u[n - k]      (taps ctle_h of the code (boost, pw))
//   y[n]     = interp(y_lin[n], ctle_comp_in_v, ctle_comp_out_v), clamped at
//              the table's ends
// on the time axis t_n = n dt + chN_delay_s + ctle_delay_s, time 0 being the
// launch of bit 0 at the transmitter (both bulk delays added back).  The code
// is the one driven at the moment of the output sample: y_lin[n] uses the
// taps of the code of time t_n (a code change switches the taps, not the
// state, of the filter).
// Evaluated as a sum of pulses: with the channel-and-CTLE pulse of one bit,
// P_c,code[n] = sum_k g_code[k] q_c[n - k] (q_c the pad pulse of
// channel_model), y_lin[n] = (tx_swing_v / 2) sum_j (2 b_j - 1) P_c,code[n - j ui/dt],
// which is the same linear operator as the two FIRs in cascade; only the
// samples the slicers and the benches ask for are computed.
// Between grid points y is interpolated linearly (both grid points at the
// code of the asked time).
// Cursor of each channel and code: the time of the peak of P_c,code (the
// linear pulse, before the compression, which is monotonic), refined by a
// parabola through the largest sample and its two neighbours (a flat top of
// equal samples gives its middle), plus both bulk delays: the data clock's
// phase rule (t_k = k ui + cursor), a stand-in for a CDR.
// Leaves out (stated approximations): the compression table is the DC transfer
// at code (0, 0) and is applied at every code; the compression is static
// (no memory); the output common mode, the slicers' kickback and load are not
// modelled (the taps come from the CTLE loaded by its slicers); noise is added
// at the slicers (slicer_model), not here.
`default_nettype none

package ctle_model;
  import model_params::*;
  import channel_model::*;
  import tx_model::*;

  int  pl_off[3];     // first sample of channel c's pulses; code k's at pl_off + k * pl_len
  int  pl_len[3];     // samples of one code's pulse
  real pulse[];       // P_c,code[n], per volt of transmitter amplitude
  real cursor_s[3 * N_CODES];   // cursor of channel c, code k at c * 128 + k, s
  real cursor_max_s;  // the largest cursor over channels and codes, s

  function automatic real delay_s(int c);
    return ch_delay_s[c] + ctle_delay_s;
  endfunction

  function automatic real cursor(int c, int code);
    return cursor_s[c * N_CODES + code];
  endfunction

  // The compression table, clamped at its ends, linear between its points.
  function automatic real compress(real x);
    int lo = 0;
    int hi = comp_n - 1;
    if (x <= comp_in_v[0]) return comp_out_v[0];
    if (x >= comp_in_v[hi]) return comp_out_v[hi];
    while (hi - lo > 1) begin
      int mid = (lo + hi) / 2;
      if (comp_in_v[mid] <= x) lo = mid;
      else hi = mid;
    end
    return comp_out_v[lo] + (comp_out_v[hi] - comp_out_v[lo]) * (x - comp_in_v[lo])
           / (comp_in_v[hi] - comp_in_v[lo]);
  endfunction

  // The peak of one pulse, in grid steps (parabola; middle of a flat top).
  function automatic real peak_index(int base, int len);
    int   ipk = 0;
    real  vpk = pulse[base];
    int   ibeg, iend;
    real  tol;
    for (int n = 1; n < len; n++)
      if (pulse[base + n] > vpk) begin vpk = pulse[base + n]; ipk = n; end
    tol = 1e-9 * ((vpk < 0.0) ? -vpk : vpk);
    ibeg = ipk;
    iend = ipk;
    while (ibeg > 0 && pulse[base + ibeg - 1] >= vpk - tol) ibeg--;
    while (iend + 1 < len && pulse[base + iend + 1] >= vpk - tol) iend++;
    if (iend > ibeg) return 0.5 * (ibeg + iend);
    if (ipk == 0 || ipk == len - 1) return real'(ipk);
    begin
      real a = pulse[base + ipk - 1];
      real b = pulse[base + ipk];
      real d = pulse[base + ipk + 1];
      real den = a - 2.0 * b + d;
      if (den >= 0.0) return real'(ipk);
      return ipk + 0.5 * (a - d) / den;
    end
  endfunction

  function automatic void init();
    int total = 0;
    channel_model::init();
    for (int c = 0; c < 3; c++) begin
      pl_off[c] = total;
      pl_len[c] = pp_len[c] + ctle_taps - 1;
      total += N_CODES * pl_len[c];
    end
    pulse = new[total];
    cursor_max_s = 0.0;
    for (int c = 0; c < 3; c++)
      for (int code = 0; code < N_CODES; code++) begin
        int base = pl_off[c] + code * pl_len[c];
        int gb = code * ctle_taps;
        for (int n = 0; n < pl_len[c]; n++) begin
          real s = 0.0;
          int k0 = (n - pp_len[c] + 1 > 0) ? n - pp_len[c] + 1 : 0;
          int k1 = (n < ctle_taps - 1) ? n : ctle_taps - 1;
          for (int k = k0; k <= k1; k++) s += ctle_h[gb + k] * pad_pulse[pp_off[c] + n - k];
          pulse[base + n] = s;
        end
        cursor_s[c * N_CODES + code] = delay_s(c) + peak_index(base, pl_len[c]) * dt_s;
        if (cursor_s[c * N_CODES + code] > cursor_max_s) cursor_max_s = cursor_s[c * N_CODES + code];
      end
  endfunction

  // y[n] on the grid of channel c at a code (n may be negative: before the
  // first bit arrives y_lin = 0).
  function automatic real y_grid(transmitter tx, int c, int code, longint n);
    int     base = pl_off[c] + code * pl_len[c];
    longint r = longint'(ui_steps);
    longint len = longint'(pl_len[c]);
    longint j_hi, j_lo;
    real    s = 0.0;
    int     b, idx;
    if (n >= 0) begin
      j_hi = n / r;                                 // bits launched by sample n
      // the oldest bit whose pulse still reaches sample n
      if (n - len + 1 <= 0) j_lo = 0;
      else j_lo = (n - len + r) / r;
      for (longint j = j_lo; j <= j_hi; j++) begin
        b   = tx.get(j);
        idx = base + int'(n - j * r);
        if (b != 0) s += pulse[idx];
        else s -= pulse[idx];
      end
    end
    return compress(0.5 * tx_swing_v * s);
  endfunction

  // y at physical time t, s (linear between grid points).
  function automatic real y_at(transmitter tx, int c, int code, real t);
    real    nf = (t - delay_s(c)) / dt_s;
    longint n0 = longint'($floor(nf));
    real    fr = nf - real'(n0);
    real    y0 = y_grid(tx, c, code, n0);
    if (fr < 1e-12) return y0;
    return y0 + fr * (y_grid(tx, c, code, n0 + 1) - y0);
  endfunction

endpackage

`default_nettype wire
