// tx_model: the bench transmitter, as the bits it launches.
//
// Models: bit j is launched over [j ui, (j + 1) ui) (time 0 is the launch of
// bit 0); its open-circuit differential voltage is +-tx_swing_v / 2 with
// linear 0-100 % edges of tx_edge_s (the shape is channel_model's tx pulse;
// this class only keeps the bits).  Patterns (mode):
//   0  PRBS7, x^7 + x^6 + 1, Fibonacci form, state seeded 0x7F: the stream of
//      scripts/unmurk/bits.py prbs7() (0000001000001100...);
//   1  PRBS9, x^9 + x^5 + 1, state seeded 0x1FF;
//   2  a fixed random stream (splitmix64 from the fixed seed RND_SEED, the top
//      bit of each output): the same bits in every run;
//   3  the clock pattern 1010... (bit j = 1 for even j).
// None but mode 0 obeys the PRBS7 recursion, so none of them locks a PRBS7
// checker.  Each generator advances only while its mode is in use.
// Bit flip: flip_at(t) inverts the first bit launched at or after t.
// Leaves out: the transmitter's own jitter, noise, ISI and output impedance
// (its open-circuit voltage is ideal; the channel's taps include the
// termination divider).
`default_nettype none

package tx_model;

  localparam longint      RING     = 64'd1 << 17;              // bits kept for the models' look-back
  localparam longint unsigned RND_SEED = 64'h0055_4E4D_5552_4B00;  // mode 2's fixed seed

  class transmitter;
    real    ui_s;               // unit interval, s
    int     mode;               // pattern of the bits generated from now on (see the header)
    longint n_gen;              // bits generated: 0 .. n_gen - 1
    byte    bits_q[int'(RING)];       // bit j at j mod RING
    bit [6:0] s7;               // PRBS7 state b[6..0]
    bit [8:0] s9;               // PRBS9 state
    longint unsigned rs;        // mode 2's splitmix64 state
    real    flips_q[$];         // pending flip times, s, in order

    function new(real ui);
      ui_s   = ui;
      mode   = 0;
      n_gen  = 0;
      s7     = 7'h7F;
      s9     = 9'h1FF;
      rs     = RND_SEED;
    endfunction

    function void set_mode(int m);
      if (m < 0 || m > 3) $fatal(1, "tx_model: pattern mode %0d is not 0..3", m);
      mode = m;
    endfunction

    // Invert the first bit launched at or after t_s.
    function void flip_at(real t_s);
      flips_q.push_back(t_s);
    endfunction

    function automatic bit next_pattern_bit();
      bit b;
      unique case (mode)
        0: begin b = s7[6] ^ s7[5]; s7 = {s7[5:0], b}; end
        1: begin b = s9[8] ^ s9[4]; s9 = {s9[7:0], b}; end
        2: begin
          longint unsigned z;
          rs = rs + 64'h9E37_79B9_7F4A_7C15;
          z = rs;
          z = (z ^ (z >> 30)) * 64'hBF58_476D_1CE4_E5B9;
          z = (z ^ (z >> 27)) * 64'h94D0_49BB_1331_11EB;
          z = z ^ (z >> 31);
          b = z[63];
        end
        3: b = (n_gen % 2 == 0);
        default: b = 1'b0;
      endcase
      return b;
    endfunction

    // Generate every bit up to index j.
    function void generate_to(longint j);
      while (n_gen <= j) begin
        bit b = next_pattern_bit();
        if (flips_q.size() > 0 && flips_q[0] <= real'(n_gen) * ui_s) begin
          b = ~b;
          void'(flips_q.pop_front());
        end
        bits_q[int'(n_gen % RING)] = byte'(b);
        n_gen++;
      end
    endfunction

    // Bit j (0/1); bits are generated on demand.
    function automatic int get(longint j);
      if (j < 0) $fatal(1, "tx_model: bit %0d does not exist (bit 0 is the first)", j);
      if (j >= n_gen) generate_to(j);
      if (j < n_gen - RING)
        $fatal(1, "tx_model: bit %0d is older than the %0d bits kept", j, RING);
      return int'(bits_q[int'(j % RING)]);
    endfunction

    // What get(j) does for every j = j_lo .. j_hi in turn (0 <= j_lo <= j_hi), but
    // the bits themselves: they are then bits_q[j & (RING - 1)] (the models' sums
    // read them there).  Only j_lo can be older than the bits kept: a later j is
    // larger, or has just been generated.
    function automatic void make(longint j_lo, longint j_hi);
      if (j_lo < 0) $fatal(1, "tx_model: bit %0d does not exist (bit 0 is the first)", j_lo);
      if (j_lo < n_gen && j_lo < n_gen - RING)
        $fatal(1, "tx_model: bit %0d is older than the %0d bits kept", j_lo, RING);
      if (j_hi >= n_gen) generate_to(j_hi);
    endfunction
  endclass

endpackage

`default_nettype wire
