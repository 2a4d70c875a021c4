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
// steps are now the larger part of a training run's CPU time (measured by
// hand, 150000 bits of training on the 16 dB channel with the tt block-run
// file, seed 1, on a shared 2 GHz machine: 1.9 to 2.6 s with the large-signal
// part returning 0, 4.9 to 6.3 s with it; 41 to 48 s with it before the
// sums were arranged as below).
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
// How it is computed (every sum still adds its terms in the order of the sums
// above, k and j rising, so the numbers do not depend on it): the sums read
// fixed-size copies of the pulses and tables (this Verilator release keeps a
// dynamic array in a std::deque); the live channel's pulses are copied by
// phase (pf), one sample's terms side by side; the sums and the stepping are
// static methods of class calc, each a C++ function of its own, not copied
// into the live run's coroutine; sums run side by side where their samples are
// asked for together (the pulses over eight taps at a time in init, the pad
// voltages of one UI, y_lin at y_at's two grid points, the dump stream's
// y_lin over one UI), a term that a sample does not have then being a zero of
// the padded copies (+-0 leaves a sum that started at +0 as it is); the pad
// voltages are kept from bit 0 on (padc: the dump stream starts again there
// at every code), the bits' signs as the sums read them; nl_look finds a
// table's segment from the last one found where that is certain.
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

  int  pl_off[MAX_CH];     // first sample of channel c's pulses; code k's at pl_off + k * pl_len
  int  pl_len[MAX_CH];     // samples of one code's pulse
  real pulse[];       // P_c,code[n], per volt of transmitter amplitude
  real cursor_s[MAX_CH * N_CODES];   // cursor of channel c, code k at c * 128 + k, s
  real cursor_max_s;  // the largest cursor over channels and codes, s
  real cursor_max_ch_s[MAX_CH];   // the largest cursor over the codes of channel c, s

  // ------------------------------------------------------------ fixed-size copies
  // This Verilator release keeps a dynamic array in a std::deque (every index a
  // call, a range check and a few loads); the sums read fixed-size copies of the
  // same values instead, in the same order (the large ones, with the caches
  // further down, some 60 MB in all).  Their sizes are powers of two (an index
  // is then masked, not compared, on every read).
  localparam int NL_QMAX = 16384;        // pad pulse samples kept
  localparam int NL_QSTEP = NL_QMAX + 512;   // each followed by zeros (pad_grid reads past its end)
  localparam int NL_QSIZE = 1 << 17;    // >= MAX_CH * NL_QSTEP, a power of two
  real    nl_qp[NL_QSIZE];    // channel c's q_c[n] at c * NL_QSTEP + n
  localparam int P_ONE = 1 << 17;        // > NL_QMAX + model_params' largest ctle_taps + 8
  real    p_one[P_ONE];                  // one code's pulse (init)
  // The pulses of one channel by phase: code k's sample p + m ui_steps (p < ui_steps)
  // at k * pf_code + p * pf_mm + m, copied from `pulse` at a code's first use; a
  // channel whose 128 pulses do not fit is read from `pulse` itself.
  localparam int PF_CAP = 1 << 21;
  real    pf[PF_CAP];
  int     pf_ch = -1;     // the channel copied (-1: none yet)
  int     pf_mm;          // samples a phase: ceil(pl_len / ui_steps)
  int     pf_code;        // ui_steps * pf_mm
  bit     pf_in[N_CODES]; // code k is copied
  real    pm_sgn[2] = '{-1.0, 1.0};      // the sign of a bit 0 / 1
  // The signs of the bits y_lin_grid has read: +-1 of bit j of yl_tx at j mod YB, for
  // j = yl_lo .. yl_hi - 1 (a bit's value never changes once it is generated; reading
  // a bit through the transmitter's handle costs two atomic reference counts).
  localparam int YB = 1 << 17;
  localparam longint YB_MASK = 64'd131071;   // YB - 1
  real        yl_sgn[YB];
  transmitter yl_tx;
  longint     yl_lo = 0, yl_hi = 0;

  // The dump stream's y_lin from the sample asked for to the end of its UI
  // (yb_lo .. yb_hi at yb_v[n - yb_lo]), of channel yb_ch, code yb_code, yb_tx's bits.
  localparam int YBK = 256;
  real        yb_v[YBK];
  real        yb_acc[YBK + 8];
  longint     yb_lo = 0, yb_hi = -1;
  int         yb_ch, yb_code;
  transmitter yb_tx;

  // ------------------------------------------------------------ large signal
  localparam int NL_NEWTON = 4;       // Newton steps a pair a time step, at most ...
  localparam real NL_TOL_V = 1e-12;   // ... ending at a step below this
  localparam longint NL_RING = 64'd8192;   // samples kept by each stream
  int  nl_shift;          // floor(ctle_delay_s / dt_s)
  real nl_frac;           // ctle_delay_s / dt_s - nl_shift
  real nl_g0[8];          // each table's slope at zero, stage s table t at s * 4 + t
  real nl_dx[8];          // each table's point spacing
  real nl_rdx[8];         // 1 / nl_dx (nl_look's guess of a segment)
  int  nl_ig[16];         // nl_look's last segment of table s * 4 + t in stream k at k * 8 + s * 4 + t
  real nl_p[8];           // stage s's trapezoidal step: X <- P X + Q (i + i_prev), P at s * 4
  real nl_q[8];
  // the tables (fixed-size copies): table t of stage s at (s * 4 + t) * nl_points + i:
  // its value at point i, the slope of segment i and the input at point i
  localparam int NL_TMAX = 1 << 20;   // > 8 x model_params' largest ctle_nl_points
  real    nl_tv[NL_TMAX];
  real    nl_ts[NL_TMAX];
  real    nl_tx[NL_TMAX];
  // a step's constants, stage s and pair pr at s * 2 + pr: the capacitance over dt
  // at boost b (at (s * 2 + pr) * 16 + b), the added conductance at peak width pw
  // (* 8 + pw), the small-signal twin's denominator at a code (* N_CODES + code)
  real    nl_cdt[4 * 16];
  real    nl_gx[4 * 8];
  real    nl_den[4 * N_CODES];
  // stream state (k = 0 live, 1 dump); per stream 2 twins (0 large signal, 1 small) x
  // 2 stages x 2 pairs: index ((k * 2 + twin) * 2 + s) * 2 + pair
  int     st_ch[2];
  int     st_code[2];
  longint st_next[2];     // the next pad sample to compute
  real    st_v[16];       // source-node difference
  real    st_i[16];       // the pair's current at the last step
  real    st_x[16];       // output network: the stage's output and pair B's drains
  real    st_ring[2 * NL_RING];   // the large-signal error at sample m: k * NL_RING + m mod NL_RING
  localparam longint NL_BITS = 64'd2048;   // bit signs kept by each stream (> a pad pulse's UIs)
  longint st_nbits[2];    // bits whose sign is loaded
  real    st_sgn[2 * NL_BITS];   // +-1 of bit j at k * NL_BITS + j mod NL_BITS
  // The pad voltage already computed, for both streams: sample ms < padc_n of
  // channel padc_ch and transmitter padc_tx at padc[ms] (the dump stream starts
  // again from bit 0 at every code; the pad voltage is the same at every code).
  localparam int PADC_CAP = 1 << 21;
  real        padc[PADC_CAP];
  transmitter padc_tx;
  int         padc_ch = -1;
  longint     padc_n = 0;
  // Each stream's pad voltages from the sample asked for to the end of its UI
  // (pb_lo[k] .. pb_hi[k] at k * PB_MAX + ms - pb_lo[k]), computed together when the
  // first of them is asked for: they need no bit after the UI's own, and their sums
  // then run side by side (each still in its own order).
  localparam int PB_MAX = 256;
  real        pb_v[2 * PB_MAX];
  real        pb_acc[PB_MAX + 8];
  longint     pb_lo[2] = '{0, 0};
  longint     pb_hi[2] = '{-1, -1};   // none yet
  int         pb_ch[2];
  transmitter pb_tx[2];

  function automatic real delay_s(int c);
    return ch_delay_s[c] + ctle_delay_s;
  endfunction

  function automatic real cursor(int c, int code);
    return cursor_s[c * N_CODES + code];
  endfunction

  // The largest cursor over the codes of channel c, s.
  function automatic real cursor_max_of(int c);
    return cursor_max_ch_s[c];
  endfunction

  // The peak of one pulse (p_one[0 .. len - 1]), in grid steps (parabola; middle of a flat top).
  function automatic real peak_index(int len);
    int   ipk = 0;
    real  vpk = p_one[0];
    int   ibeg, iend;
    real  tol;
    for (int n = 1; n < len; n++)
      if (p_one[n] > vpk) begin vpk = p_one[n]; ipk = n; end
    tol = 1e-9 * ((vpk < 0.0) ? -vpk : vpk);
    ibeg = ipk;
    iend = ipk;
    while (ibeg > 0 && p_one[ibeg - 1] >= vpk - tol) ibeg--;
    while (iend + 1 < len && p_one[iend + 1] >= vpk - tol) iend++;
    if (iend > ibeg) return 0.5 * (ibeg + iend);
    if (ipk == 0 || ipk == len - 1) return real'(ipk);
    begin
      real a = p_one[ipk - 1];
      real b = p_one[ipk];
      real d = p_one[ipk + 1];
      real den = a - 2.0 * b + d;
      if (den >= 0.0) return real'(ipk);
      return ipk + 0.5 * (a - d) / den;
    end
  endfunction

  // Table t of stage s at x: value, and the slope of the segment used (a package
  // function: Verilator copies it into calc::nl_step, its one caller).  The
  // segment is floor((x + span) / dx) clamped to 0 .. m - 2; nl_ig[gi] is the last
  // one found at this call site, taken again while (x + span) (1 / dx) lies inside
  // it by more than 1e-6 (the product is within 1e-10 of the quotient there, so
  // the quotient's floor is the same): the division is then off the Newton
  // steps' chain of dependent operations.
  function automatic real nl_look(int s, int t, int gi, real x, output real slope);
    int  m = nl_points;
    int  base = (s * 4 + t) * m;
    real span = nl_span[s * 4 + t];
    real w;
    int  i = nl_ig[gi];
    if (t % 2 == 0 && (x <= -span || x >= span)) begin
      slope = 0.0;
      return (x <= -span) ? nl_tv[base] : nl_tv[base + m - 1];
    end
    w = (x + span) * nl_rdx[s * 4 + t];
    if (!(w > real'(i) + 1e-6 && w < real'(i) + (1.0 - 1e-6))) begin
      real u = (x + span) / nl_dx[s * 4 + t];
      // i = floor(u) clamped to 0 .. m - 2 (truncation is floor for 0 <= u)
      if (u >= real'(m - 2)) i = m - 2;
      else if (u < 0.0) i = 0;
      else i = $rtoi(u);
      nl_ig[gi] = i;
    end
    slope = nl_ts[base + i];                    // (tab[i + 1] - tab[i]) / dx
    return nl_tv[base + i] + slope * (x - nl_tx[base + i]);   // nl_tx: i dx - span
  endfunction

  function automatic void nl_reset(int k, int c, int code);
    st_ch[k] = c;
    st_code[k] = code;
    st_next[k] = 0;
    st_nbits[k] = 0;
    pb_lo[k] = 0;
    pb_hi[k] = -1;
    for (int i = 0; i < 8; i++) begin
      st_v[k * 8 + i] = 0.0;
      st_i[k * 8 + i] = 0.0;
      st_x[k * 8 + i] = 0.0;
    end
  endfunction

  // The sums and the stepping, as static methods: Verilator compiles a method
  // as a C++ function of its own (its locals in registers), where it would copy
  // a package function into every caller, the live run's coroutine included.
  class calc;

    // Channel c's pulse of a code (per volt of amplitude) into p_one[0 .. pl_len - 1].
    // P[n] = sum over k (rising) of g[k] q[n - k], k = max(0, n - len(q) + 1) .. min(n, L - 1).
    // The sums run over k outside and n inside, eight k at a time, each P[n] adding
    // its terms in the order of k; a term out of the ranges is g 0 or 0 q, a zero,
    // which adds nothing to a sum that started at +0 (it never becomes -0).
    static function void pulse_of(int c, int code);
      int gb = code * ctle_taps;
      int qb = c * NL_QSTEP;
      int nq = pp_len[c];
      int nl = pl_len[c];
      real g[8];
      for (int n = 0; n < nl + 8; n++) p_one[n] = 0.0;
      for (int k0 = 0; k0 < ctle_taps; k0 += 8) begin
        real w0 = 0.0, w1 = 0.0, w2 = 0.0, w3 = 0.0, w4 = 0.0, w5 = 0.0, w6 = 0.0;   // q[n - k0 - 1 - d]
        for (int d = 0; d < 8; d++) g[d] = (k0 + d < ctle_taps) ? ctle_h[gb + k0 + d] : 0.0;
        for (int i = 0; i < nq + 7; i++) begin  // i = n - k0
          real q0 = (i < nq) ? nl_qp[qb + i] : 0.0;
          real a = p_one[k0 + i];
          a += g[0] * q0;
          a += g[1] * w0;
          a += g[2] * w1;
          a += g[3] * w2;
          a += g[4] * w3;
          a += g[5] * w4;
          a += g[6] * w5;
          a += g[7] * w6;
          p_one[k0 + i] = a;
          w6 = w5; w5 = w4; w4 = w3; w3 = w2; w2 = w1; w1 = w0; w0 = q0;
        end
      end
    endfunction

    // Whether channel c's pulse of a code is in pf (copying it there at its first use).
    static function bit pf_ready(int c, int code);
      int r = ui_steps;
      if (c != pf_ch) begin
        pf_ch = c;
        pf_mm = (pl_len[c] + r - 1) / r;
        pf_code = r * pf_mm;
        for (int k = 0; k < N_CODES; k++) pf_in[k] = 1'b0;
      end
      if (longint'(pf_code) * longint'(N_CODES) > longint'(PF_CAP)) return 1'b0;
      if (!pf_in[code]) begin
        int base = pl_off[c] + code * pl_len[c];
        for (int p = 0; p < r; p++)
          for (int m = 0; m < pf_mm; m++)
            pf[code * pf_code + p * pf_mm + m] = (p + m * r < pl_len[c]) ? pulse[base + p + m * r] : 0.0;
        pf_in[code] = 1'b1;
      end
      return 1'b1;
    endfunction

    // For y_lin at sample n >= 0 from pf: the bits j_lo .. j_hi whose pulses reach
    // it, made as get() would make them and their signs in yl_sgn, and q, the pf index
    // of pulse[base + n - j r] for j = j_lo (it falls by one for each later j: q is
    // at the code's phase n - j_hi r, sample j_hi - j).  0 (and nothing done but
    // pf_ready) when pf cannot hold the channel.
    static function bit lin_setup(transmitter tx, int c, int code, longint n,
                                  output longint j_lo, output longint j_hi, output int q);
      longint r = longint'(ui_steps);
      longint len = longint'(pl_len[c]);
      bit     fast;
      j_hi = n / r;                                 // bits launched by sample n
      // the oldest bit whose pulse still reaches sample n
      if (n - len + 1 <= 0) j_lo = 0;
      else j_lo = (n - len + r) / r;
      q = 0;
      fast = pf_ready(c, code);
      if (!fast) return 1'b0;
      q = code * pf_code + int'(n - j_hi * r) * pf_mm + int'(j_hi - j_lo);
      tx.make(j_lo, j_hi);
      if (tx != yl_tx || j_lo < yl_lo || j_lo > yl_hi) begin
        yl_tx = tx;
        yl_lo = j_lo;
        yl_hi = j_lo;
      end
      while (yl_hi <= j_hi) begin
        yl_sgn[int'(yl_hi & YB_MASK)] = pm_sgn[int'(tx.bits_q[int'(yl_hi & (RING - 64'd1))])];
        yl_hi++;
      end
      if (yl_hi - yl_lo > longint'(YB)) yl_lo = yl_hi - longint'(YB);
      return 1'b1;
    endfunction

    // The sum of y_lin (before the factor tx_swing_v / 2) from lin_setup's j_lo, j_hi, q.
    static function real lin_sum(int q, longint j_lo, longint j_hi);
      real s = 0.0;
      for (longint j = j_lo; j <= j_hi; j++) begin
        s += yl_sgn[int'(j & YB_MASK)] * pf[q];     // s + (-p) is s - p
        q--;
      end
      return s;
    endfunction

    // The same for samples n and n + 1 of one UI, side by side (n's j_lo, j_hi and q):
    // n + 1's sum starts with its pulse's sample at j_lo's, a zero when j_lo is older
    // than its own oldest bit (pf holds zeros there; +-0 leaves a sum that started at
    // +0 as it is).
    static function real lin_pair(int q, longint j_lo, longint j_hi, output real s1);
      real s0 = 0.0, t1 = 0.0;
      int  q1 = q + pf_mm;
      for (longint j = j_lo; j <= j_hi; j++) begin
        real sg = yl_sgn[int'(j & YB_MASK)];
        s0 += sg * pf[q];
        t1 += sg * pf[q1];
        q--;
        q1--;
      end
      s1 = t1;
      return s0;
    endfunction

    // y_lin[n] from `pulse` itself (a channel that pf cannot hold), n >= 0.
    static function real lin_slow(transmitter tx, int c, int code, longint n);
      int     base = pl_off[c] + code * pl_len[c];
      longint r = longint'(ui_steps);
      longint len = longint'(pl_len[c]);
      longint j_hi, j_lo;
      real    s = 0.0;
      int     b, idx;
      j_hi = n / r;
      if (n - len + 1 <= 0) j_lo = 0;
      else j_lo = (n - len + r) / r;
      for (longint j = j_lo; j <= j_hi; j++) begin
        b   = tx.get(j);
        idx = base + int'(n - j * r);
        if (b != 0) s += pulse[idx];
        else s -= pulse[idx];
      end
      return s;
    endfunction

    // y_lin[n] on the grid of channel c at a code (n may be negative: before the
    // first bit arrives y_lin = 0).
    static function real y_lin_grid(transmitter tx, int c, int code, longint n);
      real    s = 0.0;
      longint j_lo, j_hi;
      int     q;
      bit     fast;
      if (n >= 0) begin
        fast = lin_setup(tx, c, code, n, j_lo, j_hi, q);
        if (fast) s = lin_sum(q, j_lo, j_hi);
        else s = lin_slow(tx, c, code, n);
      end
      return 0.5 * tx_swing_v * s;
    endfunction

    // y_lin of the dump stream: samples n .. the end of n's UI (at most 256) computed
    // together, eight sums side by side (each from n's j_lo; a bit older than a
    // sample's own oldest meets a zero of pf), into yb_* when the first is asked for.
    static function real lin_dump(transmitter tx, int c, int code, longint n);
      longint j_lo, j_hi, r = longint'(ui_steps);
      int     q, nb;
      bit     fast;
      if (n >= yb_lo && n <= yb_hi && c == yb_ch && code == yb_code && tx == yb_tx)
        return yb_v[int'(n - yb_lo)];
      if (n < 0) return y_lin_grid(tx, c, code, n);
      fast = lin_setup(tx, c, code, n, j_lo, j_hi, q);
      if (!fast) return y_lin_grid(tx, c, code, n);
      nb = int'((j_hi + 1) * r - n);
      if (nb > YBK) nb = YBK;
      for (int i0 = 0; i0 < nb; i0 += 8) begin
        real a0 = 0.0, a1 = 0.0, a2 = 0.0, a3 = 0.0, a4 = 0.0, a5 = 0.0, a6 = 0.0, a7 = 0.0;
        int  m = pf_mm;
        int  qq = q + i0 * m;
        for (longint j = j_lo; j <= j_hi; j++) begin
          real sg = yl_sgn[int'(j & YB_MASK)];
          a0 += sg * pf[qq];
          a1 += sg * pf[qq + m];
          a2 += sg * pf[qq + 2 * m];
          a3 += sg * pf[qq + 3 * m];
          a4 += sg * pf[qq + 4 * m];
          a5 += sg * pf[qq + 5 * m];
          a6 += sg * pf[qq + 6 * m];
          a7 += sg * pf[qq + 7 * m];
          qq--;
        end
        yb_acc[i0] = a0; yb_acc[i0 + 1] = a1; yb_acc[i0 + 2] = a2; yb_acc[i0 + 3] = a3;
        yb_acc[i0 + 4] = a4; yb_acc[i0 + 5] = a5; yb_acc[i0 + 6] = a6; yb_acc[i0 + 7] = a7;
      end
      for (int i = 0; i < nb; i++) yb_v[i] = 0.5 * tx_swing_v * yb_acc[i];
      yb_lo = n;
      yb_hi = n + longint'(nb) - 1;
      yb_ch = c;
      yb_code = code;
      yb_tx = tx;
      return yb_v[0];
    endfunction

    // The pad voltage of channel c at its grid sample ms (0 before bit 0), stream k
    // (its bits' signs are loaded once each, in order), from the stream's block
    // (pb_*) when that holds it, else with the rest of ms's UI into a new block.
    static function real pad_grid(int k, transmitter tx, int c, longint ms);
      longint r = longint'(ui_steps);
      longint len = longint'(pp_len[c]);
      longint j_lo, j_hi, slot, ms_end;
      int     base, si, sb, nb;
      if (ms < 0) return 0.0;
      if (ms >= pb_lo[k] && ms <= pb_hi[k] && c == pb_ch[k] && tx == pb_tx[k])
        return pb_v[k * PB_MAX + int'(ms - pb_lo[k])];
      j_hi = ms / r;
      j_lo = (ms - len + 1 <= 0) ? 0 : (ms - len + r) / r;
      sb = k * int'(NL_BITS);
      while (st_nbits[k] <= j_hi) begin
        slot = st_nbits[k] % NL_BITS;
        si = sb + int'(slot);
        st_sgn[si] = (tx.get(st_nbits[k]) != 0) ? 1.0 : -1.0;
        st_nbits[k]++;
      end
      // samples ms .. ms_end: the same newest bit j_hi, sample ms + i adding bits j from
      // its own oldest (j r + len - 1 >= ms + i) on; eight samples' sums side by side,
      // each from j_lo(ms) on: a bit older than a sample's own oldest meets the zeros
      // after q (its term is +-0), which leave a sum that started at +0 as it is.
      ms_end = (j_hi + 1) * r - 1;
      if (ms_end - ms >= longint'(PB_MAX)) ms_end = ms + longint'(PB_MAX) - 1;
      nb = int'(ms_end - ms) + 1;
      slot = j_lo % NL_BITS;
      for (int i0 = 0; i0 < nb; i0 += 8) begin
        real a0 = 0.0, a1 = 0.0, a2 = 0.0, a3 = 0.0, a4 = 0.0, a5 = 0.0, a6 = 0.0, a7 = 0.0;
        base = c * NL_QSTEP + int'(ms - j_lo * r) + i0;
        si = int'(slot);
        for (longint j = j_lo; j <= j_hi; j++) begin
          real sg = st_sgn[sb + si];
          a0 += sg * nl_qp[base];
          a1 += sg * nl_qp[base + 1];
          a2 += sg * nl_qp[base + 2];
          a3 += sg * nl_qp[base + 3];
          a4 += sg * nl_qp[base + 4];
          a5 += sg * nl_qp[base + 5];
          a6 += sg * nl_qp[base + 6];
          a7 += sg * nl_qp[base + 7];
          base -= ui_steps;
          si = (si + 1 == int'(NL_BITS)) ? 0 : si + 1;
        end
        pb_acc[i0] = a0; pb_acc[i0 + 1] = a1; pb_acc[i0 + 2] = a2; pb_acc[i0 + 3] = a3;
        pb_acc[i0 + 4] = a4; pb_acc[i0 + 5] = a5; pb_acc[i0 + 6] = a6; pb_acc[i0 + 7] = a7;
      end
      for (int i = 0; i < nb; i++) pb_v[k * PB_MAX + i] = 0.5 * tx_swing_v * pb_acc[i];
      pb_lo[k] = ms;
      pb_hi[k] = ms_end;
      pb_ch[k] = c;
      pb_tx[k] = tx;
      return pb_v[k * PB_MAX];
    endfunction

    // pad_grid, from padc where it holds the sample (ms >= 0); the samples computed
    // in order from 0 are kept there.  A value from padc needs no sign loaded for
    // stream k: its bits were loaded (and generated) when it was computed.
    static function real pad_at(int k, transmitter tx, int c, longint ms);
      real u;
      bit  same = (tx == padc_tx && c == padc_ch);
      if (same && ms < padc_n) return padc[int'(ms)];
      u = pad_grid(k, tx, c, ms);
      if (!same) begin
        padc_tx = tx;
        padc_ch = c;
        padc_n = 0;
      end
      if (ms == padc_n && ms < longint'(PADC_CAP)) begin
        padc[int'(ms)] = u;
        padc_n++;
      end
      return u;
    endfunction

    // One grid step of stream k (both twins, both stages) at input u; returns y_nl - y_sm.
    static function real nl_step(int k, int code, real u);
      int  b = code / 8, pw = code % 8;
      real outv[2];
      for (int tw = 0; tw < 2; tw++) begin
        real x = u;
        for (int s = 0; s < 2; s++) begin
          real inow[2];
          int  o = ((k * 2 + tw) * 2 + s) * 2;
          for (int pr = 0; pr < 2; pr++) begin
            int  tf = 2 * pr, tg = 2 * pr + 1;
            real c = nl_cdt[(s * 2 + pr) * 16 + b];   // (Cp + C(b)) / dt
            real gx = nl_gx[(s * 2 + pr) * 8 + pw];
            real vp = st_v[o + pr];
            real v = vp;
            if (tw == 1) begin
              real gm = nl_g0[s * 4 + tf];
              v = (c * vp + gm * x) / nl_den[(s * 2 + pr) * N_CODES + code];   // c + gs + gx + gm
              inow[pr] = gm * (x - v);
            end else begin
              real fv, fd, gv, gd;
              for (int it = 0; it < NL_NEWTON; it++) begin
                real dv;
                fv = nl_look(s, tf, k * 8 + s * 4 + tf, x - v, fd);
                gv = nl_look(s, tg, k * 8 + s * 4 + tg, v, gd);
                dv = (c * (v - vp) + gv + gx * v - fv) / (c + gd + gx + fd);
                v -= dv;
                if (dv < NL_TOL_V && dv > -NL_TOL_V) break;
              end
              inow[pr] = nl_look(s, tf, k * 8 + s * 4 + tf, x - v, fd);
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
    static function real nl_error(int k, transmitter tx, int c, int code, longint ms);
      real    e;
      longint slot;
      int     ri;
      bit     same_c, same_b;
      if (ms < 0) return 0.0;
      if (k == 1 && (c != st_ch[1] || code != st_code[1] || ms < st_next[1] - NL_RING)) nl_reset(1, c, code);
      if (k == 0) begin
        if (c != st_ch[0]) nl_reset(0, c, code);
        else if (ms < st_next[0] - NL_RING)
          $fatal(1, "ctle_model: sample %0d is older than the %0d samples kept (the latest is %0d)",
                 ms, NL_RING, st_next[0] - 1);
        st_code[0] = code;
      end
      // pad_at's two caches read here without a call (a call copies the handle tx, two
      // atomic reference counts): same_c, same_b say that padc and the stream's block
      // are of this tx and channel
      same_c = (tx == padc_tx && c == padc_ch);
      same_b = (tx == pb_tx[k] && c == pb_ch[k]);
      while (st_next[k] <= ms) begin
        longint m = st_next[k];
        real    u;
        if (same_c && m < padc_n) u = padc[int'(m)];
        else if (same_c && same_b && m >= pb_lo[k] && m <= pb_hi[k]) begin
          u = pb_v[k * PB_MAX + int'(m - pb_lo[k])];
          if (m == padc_n && m < longint'(PADC_CAP)) begin
            padc[int'(m)] = u;
            padc_n++;
          end
        end else begin
          u = pad_at(k, tx, c, m);
          same_c = (tx == padc_tx && c == padc_ch);
          same_b = (tx == pb_tx[k] && c == pb_ch[k]);
        end
        e = nl_step(k, st_code[k], u);
        slot = longint'(k) * NL_RING + m % NL_RING;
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
    static function real nl_at(int k, transmitter tx, int c, int code, longint n);
      longint ms = n + longint'(nl_shift);
      real    e0, e1;
      if (nl_frac == 0.0) return nl_error(k, tx, c, code, ms);
      e1 = nl_error(k, tx, c, code, ms + 1);
      e0 = nl_error(k, tx, c, code, ms);
      return e0 + nl_frac * (e1 - e0);
    endfunction

    static function real y_grid(transmitter tx, int c, int code, longint n);
      real l = lin_dump(tx, c, code, n);
      return l + nl_at(1, tx, c, code, n);
    endfunction

    // y at time t: y0 + fr (y1 - y0) between grid points n0 and n0 + 1 (y_lin of the
    // two side by side when they are of one UI).
    static function real y_at(transmitter tx, int c, int code, real t);
      real    nf = (t - delay_s(c)) / dt_s;
      longint n0 = longint'($floor(nf));
      real    fr = nf - real'(n0);
      real    y0, y1;
      if (fr >= 1e-12 && n0 >= 0 && (n0 + 1) % longint'(ui_steps) != 0) begin
        longint j_lo, j_hi;
        int     q;
        real    s0, s1;
        bit     fast = lin_setup(tx, c, code, n0, j_lo, j_hi, q);
        if (fast) begin
          s0 = lin_pair(q, j_lo, j_hi, s1);
          y0 = 0.5 * tx_swing_v * s0;
          y0 += nl_at(0, tx, c, code, n0);
          y1 = 0.5 * tx_swing_v * s1;
          y1 += nl_at(0, tx, c, code, n0 + 1);
          return y0 + fr * (y1 - y0);
        end
      end
      y0 = y_lin_grid(tx, c, code, n0) + nl_at(0, tx, c, code, n0);
      if (fr < 1e-12) return y0;
      y1 = y_lin_grid(tx, c, code, n0 + 1) + nl_at(0, tx, c, code, n0 + 1);
      return y0 + fr * (y1 - y0);
    endfunction
  endclass

  // The pad pulses into nl_qp (init's sums and the stepping read them there).
  function automatic void nl_pads();
    for (int c = 0; c < n_ch; c++) begin
      if (longint'(pp_len[c]) / longint'(ui_steps) + 2 >= NL_BITS)
        $fatal(1, "ctle_model: channel %0d's pad pulse spans more than the %0d bits kept", c, NL_BITS);
      if (pp_len[c] > NL_QMAX)
        $fatal(1, "ctle_model: channel %0d's pad pulse has %0d samples, more than the %0d kept",
               c, pp_len[c], NL_QMAX);
      for (int n = 0; n < pp_len[c]; n++) nl_qp[c * NL_QSTEP + n] = pad_pulse[pp_off[c] + n];
    end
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
        int  base = (s * 4 + t) * nl_points;
        real span = nl_span[s * 4 + t];
        real dx;
        nl_dx[s * 4 + t] = 2.0 * nl_span[s * 4 + t] / real'(nl_points - 1);
        nl_g0[s * 4 + t] = nl_tab[base + nl_points / 2 + 1] / nl_dx[s * 4 + t];
        dx = nl_dx[s * 4 + t];
        nl_rdx[s * 4 + t] = 1.0 / dx;
        for (int i = 0; i < nl_points; i++) begin
          nl_tv[base + i] = nl_tab[base + i];
          nl_tx[base + i] = real'(i) * dx - span;
        end
        for (int i = 0; i + 1 < nl_points; i++)
          nl_ts[base + i] = (nl_tab[base + i + 1] - nl_tab[base + i]) / dx;
      end
      m11 = (co + cc) / dt_s; m12 = -cc / dt_s; m22 = (cb + cc) / dt_s;
      a11 = m11 + 0.5 / rla; a12 = m12; a22 = m22 + 0.5 / rlb;
      b11 = m11 - 0.5 / rla; b12 = m12; b22 = m22 - 0.5 / rlb;
      det = a11 * a22 - a12 * a12;
      i11 = a22 / det; i12 = -a12 / det; i22 = a11 / det;
      nl_q[s * 4 + 0] = i11; nl_q[s * 4 + 1] = i12; nl_q[s * 4 + 2] = i12; nl_q[s * 4 + 3] = i22;
      nl_p[s * 4 + 0] = i11 * b11 + i12 * b12; nl_p[s * 4 + 1] = i11 * b12 + i12 * b22;
      nl_p[s * 4 + 2] = i12 * b11 + i22 * b12; nl_p[s * 4 + 3] = i12 * b12 + i22 * b22;
      for (int b = 0; b < 16; b++) begin
        nl_cdt[(s * 2 + 0) * 16 + b] = (nl_net[s * NL_NET + 5] + nl_ca[s * 16 + b]) / dt_s;
        nl_cdt[(s * 2 + 1) * 16 + b] = (nl_net[s * NL_NET + 6] + nl_cb[s * 16 + b]) / dt_s;
      end
      for (int pw = 0; pw < 8; pw++) begin
        nl_gx[(s * 2 + 0) * 8 + pw] = nl_net[s * NL_NET + 7];
        nl_gx[(s * 2 + 1) * 8 + pw] = nl_net[s * NL_NET + 8] + nl_gpw[s * 8 + pw];
      end
    end
    for (int s = 0; s < 2; s++)
      for (int pr = 0; pr < 2; pr++)
        for (int code = 0; code < N_CODES; code++) begin
          real c = nl_cdt[(s * 2 + pr) * 16 + code / 8];
          real gx = nl_gx[(s * 2 + pr) * 8 + code % 8];
          real gm = nl_g0[s * 4 + 2 * pr], gs = nl_g0[s * 4 + 2 * pr + 1];
          nl_den[(s * 2 + pr) * N_CODES + code] = c + gs + gx + gm;
        end
    for (int k = 0; k < 2; k++) nl_reset(k, 0, 0);
  endfunction

  function automatic void init();
    int total = 0;
    channel_model::init();
    nl_pads();
    for (int c = 0; c < n_ch; c++) begin
      pl_off[c] = total;
      pl_len[c] = pp_len[c] + ctle_taps - 1;
      total += N_CODES * pl_len[c];
    end
    pulse = new[total];
    cursor_max_s = 0.0;
    for (int c = 0; c < n_ch; c++) cursor_max_ch_s[c] = 0.0;
    for (int c = 0; c < n_ch; c++)
      for (int code = 0; code < N_CODES; code++) begin
        int base = pl_off[c] + code * pl_len[c];
        calc::pulse_of(c, code);
        for (int n = 0; n < pl_len[c]; n++) pulse[base + n] = p_one[n];
        cursor_s[c * N_CODES + code] = delay_s(c) + peak_index(pl_len[c]) * dt_s;
        if (cursor_s[c * N_CODES + code] > cursor_max_s) cursor_max_s = cursor_s[c * N_CODES + code];
        if (cursor_s[c * N_CODES + code] > cursor_max_ch_s[c]) cursor_max_ch_s[c] = cursor_s[c * N_CODES + code];
      end
    nl_init();
  endfunction

  // y_lin[n] on the grid of channel c at a code (n < 0: 0).
  function automatic real y_lin_grid(transmitter tx, int c, int code, longint n);
    return calc::y_lin_grid(tx, c, code, n);
  endfunction

  // y[n] on the grid of channel c at a code: the dump stream (tb_lane's waveforms).
  function automatic real y_grid(transmitter tx, int c, int code, longint n);
    return calc::y_grid(tx, c, code, n);
  endfunction

  // y at physical time t, s (linear between grid points): the live stream.
  function automatic real y_at(transmitter tx, int c, int code, real t);
    return calc::y_at(tx, c, code, t);
  endfunction

endpackage

`default_nettype wire
