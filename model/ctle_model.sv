// ctle_model: the CTLE's output y on the dt grid, at a code driven by the logic.
//
// Models (differential, SI units):
//   y[n]     = y_lin[n] + y_nl[n] - y_sm[n]
//   y_lin[n] = sum_k g_code[k] u[n - k]      (taps ctle_h of the code (boost, pw))
// on the time axis t_n = n dt + chN_delay_s + ctle_delay_s, time 0 being the
// launch of bit 0 at the transmitter (both bulk delays added back).  y_lin
// is the small-signal response from the ac runs; y_nl - y_sm is the CTLE's
// large-signal error: y_nl is the output of a two-stage circuit model driven
// by the pad voltage u, y_sm the same model's small-signal twin (every table
// replaced by its slope at zero), both on the pads' own grid (n dt +
// chN_delay_s) and shifted by ctle_delay_s onto y's (linear between
// samples where ctle_delay_s is not a whole number of steps).  With linear tables y_nl = y_sm and y = y_lin exactly.
// The circuit model, one a stage (stage 1: pads -> mid, stage 2: mid ->
// output; records ctle_s1_* and ctle_s2_*), for each of its two pairs P
// (A: the output pair, B: the AC-coupled boost pair):
//   f_P(x - v) = g_P(v) + gx_P v + (Cp_P + C_P(b)) dv/dt
// v the pair's source-node difference, x the stage's input; f_P (table fa/fb)
// the pair's current against its gate-source difference and g_P (ga/gb) its
// degeneration's current against v, both from the stage's DC sweep; C_P(b)
// the switched capacitors at boost b, gx_P (and for pair B gpw(pw)) the
// degeneration's added conductance above a few MHz (and at the peak-width
// code), Cp_P the source nodes' own capacitance.  Each pair's current i_P =
// f_P(x - v) drives the output network: RLA || Co on the output, RLB || Cb on
// pair B's drains, CC between them (node equations of the differential half
// circuit, sources 2 i_A and 2 i_B).  Stepping on dt: per pair, backward
// Euler with at most NL_NEWTON Newton steps from the last step's v, ending
// at a step below NL_TOL_V (the residual is strictly rising in v, so the
// root is unique; on the tables' straight segments one step is exact); the
// output network by the trapezoidal rule.  The tables are linear between their points; beyond its
// span a pair's table holds its end value (the current saturates) and a
// degeneration's goes on along its end segment.
// The large-signal part is stateful and computed in order along the grid,
// in two streams with a ring of NL_RING samples each: the live stream (y_at,
// the slicers' and the monitor's samples) advances with the code of the
// time asked for (a code change switches the state's capacitors, not its
// state); a time older than the ring is an error.  The dump stream (y_grid,
// the benches' waveforms after the fact) starts again from bit 0 whenever it
// is asked for another channel or code or a time before its ring, so a
// dump at one code is the run of that code from the first bit (the live
// run's code may have changed on the way).  Cost: the pad voltage at every
// step (a sum over the pad pulse, some 200 bits) and the eight pairs' Newton
// steps added half to a training run's CPU time (150000 bits of training on
// the 16 dB channel with the ss parameter file: 36.8 s with the large-signal
// part returning 0, 55.1 s with it).
// y_lin is a sum of pulses: with the channel-and-CTLE pulse of one bit,
// P_c,code[n] = sum_k g_code[k] q_c[n - k] (q_c the pad pulse of
// channel_model), y_lin[n] = (tx_swing_v / 2) sum_j (2 b_j - 1) P_c,code[n - j ui/dt],
// which is the same linear operator as the two FIRs in cascade; the pad
// voltage u is the same sum over q_c.  y_lin uses the taps of the code of
// time t_n (a code change switches the taps, not the state, of the filter).
// Between grid points y is interpolated linearly (both grid points at the
// code of the asked time).
// Cursor of each channel and code: the time of the peak of P_c,code (the
// linear pulse), refined by a parabola through the largest sample and its
// two neighbours (a flat top of equal samples gives its middle), plus both
// bulk delays: the data clock's phase rule (t_k = k ui + cursor), a
// stand-in for a CDR.
// Leaves out (stated approximations): the circuit model's own small-signal
// error (it only sets the large-signal part; the taps set the linear one);
// the pairs' output-side nonlinearity (a drain's swing changes its current
// only as far as the DC sweep holds it); pair B's peak-width devices as a
// nonlinear resistor (a linear conductance a code); the second stage's
// input current drawn from the first; the output common mode, the slicers'
// kickback and load (the taps and tables come from the CTLE loaded by its
// slicers); noise, added at the slicers (slicer_model).  The compression
// table (ctle_comp_in_v / ctle_comp_out_v, the DC transfer at code (0, 0))
// is read but not applied: the stages' tables hold the DC transfer.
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
    nl_init();
  endfunction

  // y_lin[n] on the grid of channel c at a code (n may be negative: before the
  // first bit arrives y_lin = 0).
  function automatic real y_lin_grid(transmitter tx, int c, int code, longint n);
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
    return 0.5 * tx_swing_v * s;
  endfunction

  // ------------------------------------------------------------ large signal
  localparam int NL_NEWTON = 4;       // Newton steps a pair a time step, at most ...
  localparam real NL_TOL_V = 1e-12;   // ... ending at a step below this
  localparam longint NL_RING = 64'd8192;   // samples kept by each stream
  int  nl_shift;          // floor(ctle_delay_s / dt_s)
  real nl_frac;           // ctle_delay_s / dt_s - nl_shift
  real nl_g0[8];          // each table's slope at zero, stage s table t at s * 4 + t
  real nl_dx[8];          // each table's point spacing
  real nl_p[8];           // stage s's trapezoidal step: X <- P X + Q (i + i_prev), P at s * 4
  real nl_q[8];
  // stream state (k = 0 live, 1 dump); per stream 2 twins (0 large signal, 1 small) x
  // 2 stages x 2 pairs: index ((k * 2 + twin) * 2 + s) * 2 + pair
  int     st_ch[2];
  int     st_code[2];
  longint st_next[2];     // the next pad sample to compute
  real    st_v[16];       // source-node difference
  real    st_i[16];       // the pair's current at the last step
  real    st_x[16];       // output network: the stage's output and pair B's drains
  real    st_ring[];      // the large-signal error at sample m: k * NL_RING + m mod NL_RING
  localparam longint NL_BITS = 64'd2048;   // bit signs kept by each stream (> a pad pulse's UIs)
  longint st_nbits[2];    // bits whose sign is loaded
  real    st_sgn[2 * NL_BITS];   // +-1 of bit j at k * NL_BITS + j mod NL_BITS
  // the pad pulses again, in a fixed-size array (the stepping reads them at every step)
  localparam int NL_QMAX = 16384;
  real    nl_qp[3 * NL_QMAX];    // channel c's q_c[n] at c * NL_QMAX + n

  // Table t of stage s at x: value, and the slope of the segment used.
  function automatic real nl_look(int s, int t, real x, output real slope);
    int  m = nl_points;
    int  base = (s * 4 + t) * m;
    real span = nl_span[s * 4 + t];
    real dx = nl_dx[s * 4 + t];
    real u;
    int  i;
    if (t % 2 == 0 && (x <= -span || x >= span)) begin
      slope = 0.0;
      return (x <= -span) ? nl_tab[base] : nl_tab[base + m - 1];
    end
    u = (x + span) / dx;
    i = int'($floor(u));
    if (i < 0) i = 0;
    if (i > m - 2) i = m - 2;
    slope = (nl_tab[base + i + 1] - nl_tab[base + i]) / dx;
    return nl_tab[base + i] + slope * (x - (real'(i) * dx - span));
  endfunction

  function automatic void nl_init();
    real d = ctle_delay_s / dt_s;
    nl_shift = int'($floor(d + 1e-9));
    nl_frac = d - real'(nl_shift);
    if (nl_frac < 1e-9) nl_frac = 0.0;
    for (int s = 0; s < 2; s++) begin
      real rla = nl_net[s * NL_NET], rlb = nl_net[s * NL_NET + 1], cc = nl_net[s * NL_NET + 2];
      real co = nl_net[s * NL_NET + 3], cb = nl_net[s * NL_NET + 4];
      real m11, m12, m22, a11, a12, a22, det, i11, i12, i22, b11, b12, b22;
      for (int t = 0; t < 4; t++) begin
        int base = (s * 4 + t) * nl_points;
        nl_dx[s * 4 + t] = 2.0 * nl_span[s * 4 + t] / real'(nl_points - 1);
        nl_g0[s * 4 + t] = nl_tab[base + nl_points / 2 + 1] / nl_dx[s * 4 + t];
      end
      m11 = (co + cc) / dt_s; m12 = -cc / dt_s; m22 = (cb + cc) / dt_s;
      a11 = m11 + 0.5 / rla; a12 = m12; a22 = m22 + 0.5 / rlb;
      b11 = m11 - 0.5 / rla; b12 = m12; b22 = m22 - 0.5 / rlb;
      det = a11 * a22 - a12 * a12;
      i11 = a22 / det; i12 = -a12 / det; i22 = a11 / det;
      nl_q[s * 4 + 0] = i11; nl_q[s * 4 + 1] = i12; nl_q[s * 4 + 2] = i12; nl_q[s * 4 + 3] = i22;
      nl_p[s * 4 + 0] = i11 * b11 + i12 * b12; nl_p[s * 4 + 1] = i11 * b12 + i12 * b22;
      nl_p[s * 4 + 2] = i12 * b11 + i22 * b12; nl_p[s * 4 + 3] = i12 * b12 + i22 * b22;
    end
    st_ring = new[2 * int'(NL_RING)];
    for (int c = 0; c < 3; c++) begin
      if (longint'(pp_len[c]) / longint'(ui_steps) + 2 >= NL_BITS)
        $fatal(1, "ctle_model: channel %0d's pad pulse spans more than the %0d bits kept", c, NL_BITS);
      if (pp_len[c] > NL_QMAX)
        $fatal(1, "ctle_model: channel %0d's pad pulse has %0d samples, more than the %0d kept",
               c, pp_len[c], NL_QMAX);
      for (int n = 0; n < pp_len[c]; n++) nl_qp[c * NL_QMAX + n] = pad_pulse[pp_off[c] + n];
    end
    for (int k = 0; k < 2; k++) nl_reset(k, 0, 0);
  endfunction

  function automatic void nl_reset(int k, int c, int code);
    st_ch[k] = c;
    st_code[k] = code;
    st_next[k] = 0;
    st_nbits[k] = 0;
    for (int i = 0; i < 8; i++) begin
      st_v[k * 8 + i] = 0.0;
      st_i[k * 8 + i] = 0.0;
      st_x[k * 8 + i] = 0.0;
    end
  endfunction

  // The pad voltage of channel c at its grid sample ms (0 before bit 0), stream k
  // (its bits' signs are loaded once each, in order).
  function automatic real pad_grid(int k, transmitter tx, int c, longint ms);
    longint r = longint'(ui_steps);
    longint len = longint'(pp_len[c]);
    longint j_lo, j_hi, slot;
    real    s = 0.0;
    int     base, idx, si, sb;
    if (ms < 0) return 0.0;
    j_hi = ms / r;
    j_lo = (ms - len + 1 <= 0) ? 0 : (ms - len + r) / r;
    sb = k * int'(NL_BITS);
    while (st_nbits[k] <= j_hi) begin
      slot = st_nbits[k] % NL_BITS;
      si = sb + int'(slot);
      st_sgn[si] = (tx.get(st_nbits[k]) != 0) ? 1.0 : -1.0;
      st_nbits[k]++;
    end
    base = c * NL_QMAX + int'(ms - j_lo * r);
    slot = j_lo % NL_BITS;
    si = int'(slot);
    for (longint j = j_lo; j <= j_hi; j++) begin
      s += st_sgn[sb + si] * nl_qp[base];
      base -= ui_steps;
      si = (si + 1 == int'(NL_BITS)) ? 0 : si + 1;
    end
    return 0.5 * tx_swing_v * s;
  endfunction

  // One grid step of stream k (both twins, both stages) at input u; returns y_nl - y_sm.
  function automatic real nl_step(int k, int code, real u);
    int  b = code / 8, pw = code % 8;
    real outv[2];
    for (int tw = 0; tw < 2; tw++) begin
      real x = u;
      for (int s = 0; s < 2; s++) begin
        real inow[2];
        int  o = ((k * 2 + tw) * 2 + s) * 2;
        for (int pr = 0; pr < 2; pr++) begin
          int  tf = 2 * pr, tg = 2 * pr + 1;
          real c = ((pr == 0) ? nl_net[s * NL_NET + 5] + nl_ca[s * 16 + b]
                              : nl_net[s * NL_NET + 6] + nl_cb[s * 16 + b]) / dt_s;
          real gx = (pr == 0) ? nl_net[s * NL_NET + 7] : nl_net[s * NL_NET + 8] + nl_gpw[s * 8 + pw];
          real vp = st_v[o + pr];
          real v = vp;
          if (tw == 1) begin
            real gm = nl_g0[s * 4 + tf], gs = nl_g0[s * 4 + tg];
            v = (c * vp + gm * x) / (c + gs + gx + gm);
            inow[pr] = gm * (x - v);
          end else begin
            real fv, fd, gv, gd;
            for (int it = 0; it < NL_NEWTON; it++) begin
              real dv;
              fv = nl_look(s, tf, x - v, fd);
              gv = nl_look(s, tg, v, gd);
              dv = (c * (v - vp) + gv + gx * v - fv) / (c + gd + gx + fd);
              v -= dv;
              if (dv < NL_TOL_V && dv > -NL_TOL_V) break;
            end
            inow[pr] = nl_look(s, tf, x - v, fd);
          end
          st_v[o + pr] = v;
        end
        begin
          real sa = inow[0] + st_i[o], sb = inow[1] + st_i[o + 1];
          real x0 = st_x[o], x1 = st_x[o + 1];
          st_x[o]     = nl_p[s * 4 + 0] * x0 + nl_p[s * 4 + 1] * x1 + nl_q[s * 4 + 0] * sa + nl_q[s * 4 + 1] * sb;
          st_x[o + 1] = nl_p[s * 4 + 2] * x0 + nl_p[s * 4 + 3] * x1 + nl_q[s * 4 + 2] * sa + nl_q[s * 4 + 3] * sb;
          st_i[o] = inow[0];
          st_i[o + 1] = inow[1];
          x = st_x[o];
        end
      end
      outv[tw] = x;
    end
    return outv[0] - outv[1];
  endfunction

  // The large-signal error at pad sample ms of channel c, stream k (see the header).
  function automatic real nl_error(int k, transmitter tx, int c, int code, longint ms);
    real    e;
    longint slot;
    int     ri;
    if (ms < 0) return 0.0;
    if (k == 1 && (c != st_ch[1] || code != st_code[1] || ms < st_next[1] - NL_RING)) nl_reset(1, c, code);
    if (k == 0) begin
      if (c != st_ch[0]) nl_reset(0, c, code);
      else if (ms < st_next[0] - NL_RING)
        $fatal(1, "ctle_model: sample %0d is older than the %0d samples kept (the latest is %0d)",
               ms, NL_RING, st_next[0] - 1);
      st_code[0] = code;
    end
    while (st_next[k] <= ms) begin
      e = nl_step(k, st_code[k], pad_grid(k, tx, c, st_next[k]));
      slot = longint'(k) * NL_RING + st_next[k] % NL_RING;
      ri = int'(slot);
      st_ring[ri] = e;
      st_next[k]++;
    end
    slot = longint'(k) * NL_RING + ms % NL_RING;
    ri = int'(slot);
    return st_ring[ri];
  endfunction

  // The large-signal error at y's grid point n (pad sample n + ctle_delay_s / dt_s,
  // linear between pad samples when that is not a whole number), stream k.
  function automatic real nl_at(int k, transmitter tx, int c, int code, longint n);
    longint ms = n + longint'(nl_shift);
    real    e0, e1;
    if (nl_frac == 0.0) return nl_error(k, tx, c, code, ms);
    e1 = nl_error(k, tx, c, code, ms + 1);
    e0 = nl_error(k, tx, c, code, ms);
    return e0 + nl_frac * (e1 - e0);
  endfunction

  // y[n] on the grid of channel c at a code: the dump stream (tb_lane's waveforms).
  function automatic real y_grid(transmitter tx, int c, int code, longint n);
    return y_lin_grid(tx, c, code, n) + nl_at(1, tx, c, code, n);
  endfunction

  // y at physical time t, s (linear between grid points): the live stream.
  function automatic real y_at(transmitter tx, int c, int code, real t);
    real    nf = (t - delay_s(c)) / dt_s;
    longint n0 = longint'($floor(nf));
    real    fr = nf - real'(n0);
    real    y0 = y_lin_grid(tx, c, code, n0) + nl_at(0, tx, c, code, n0);
    real    y1;
    if (fr < 1e-12) return y0;
    y1 = y_lin_grid(tx, c, code, n0 + 1) + nl_at(0, tx, c, code, n0 + 1);
    return y0 + fr * (y1 - y0);
  endfunction

endpackage

`default_nettype wire
