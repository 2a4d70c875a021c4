// lane_model: the Unmurk receive slice in real-number models around the real
// logic (an unmurk_ctrl instance), from the transmitter to the deserialised
// words.
//
// Ports (this list is kept; new ports are added, none renamed):
//   bench controls (inputs)
//     rst_ni          active-low reset of the logic (asynchronous); the models
//                     and clocks run from time 0 whatever it is
//     chan_i [1:0]    channel: 0 = 8 dB, 1 = 12 dB, 2 = 16 dB, 3 = the parameter
//                     file's further channel (a slot the file does not carry
//                     stops the run); read at the word clock's second falling
//                     edge (8 ui), where it sets the word latency; static
//                     from there (a change stops the run)
//     tx_mode_i [1:0] pattern: 0 PRBS7 (bits.py prbs7(), seed 0x7F), 1 PRBS9,
//                     2 a fixed random stream, 3 the clock pattern 1010
//                     (tx_model); 1..3 never lock the PRBS7 checker
//     flip_i          a rising edge inverts the next bit launched
//     noise_en_i      1: slicer noise and sampling jitter on; 0: off (the
//                     sensitivity band's seeded coin stays)
//     ovr_en_i        1: the models take the codes from the ovr_* inputs
//                     instead of the logic's outputs (the logic still runs)
//     ovr_boost_i [3:0], ovr_pw_i [2:0], ovr_trim_de_i/do/ea/eb [5:0]
//     ({t5 sign, t4..t0}), ovr_thr_a_i/ovr_thr_b_i [5:0], ovr_thr_a_sg_i,
//     ovr_thr_b_sg_i, ovr_ph_a_i/ovr_ph_b_i [6:0], ovr_cal_i: as the logic's
//                     outputs of the same names
//     ovr_tap_i [4:0] the DFE tap code, as the logic's tap_o (taken with the
//                     other ovr_* inputs when ovr_en_i is 1)
//   the logic's APB port, passed through (on clk_o; drive it away from the
//   edges of clk_o):
//     psel_i, penable_i, pwrite_i, paddr_i [7:0], pwdata_i [31:0] (in),
//     prdata_o [31:0], pready_o, pslverr_o (out)
//   clocks made by the model (out)
//     clk_word_o      the word clock, period 8 ui (0.64 ns at 80 ps); its
//                     falling edges are at 8 m ui (m = 0, 1, ..), its rising
//                     edges half-way between
//     clk_o           the core clock, clk_word_o / 2: it toggles at every
//                     rising edge of clk_word_o (first rising at 4 ui)
//   the logic's outputs (out), as unmurk_ctrl's: boost_o, pw_o, trim_de_o,
//     trim_do_o, trim_ea_o, trim_eb_o, thr_a_o, thr_b_o, thr_a_sg_o,
//     thr_b_sg_o, ph_a_o, ph_b_o, cal_o, state_o, status_o, lock_o, done_o,
//     tap_o [4:0] (the DFE tap code: 0 when the logic's DFE mode is off)
//   observation (out)
//     ready_o         1 once the parameter file is read and the pulses computed
//     tx_bits_o [63:0]  bits launched so far (at each falling clk_word_o edge)
//     word_o [63:0]   index w of the word on d_o (its bits are 8w .. 8w+7);
//                     all ones before the first word
//     d_o [7:0], ea_o [3:0], eb_o [3:0]  the word presented to the logic
//     latency_o [31:0]  words from a word's last bit launched to its
//                     presentation (fixed for a parameter file and a channel;
//                     0 until chan_i is read)
//
// Plusargs read here: +params=PATH (required), +seed=N (overrides noise_seed).
//
// Timing (time 0 = the launch of bit 0 at the transmitter; simulation time
// in ps is physical time):
//   - the data clock: bit k is sampled at t_k = k ui + cursor(channel, code),
//     the cursor rule of ctle_model, the code being the one driven at
//     k ui + the bulk delays (when the bit reaches the CTLE's output);
//     data_e takes the even bits, data_o the odd; err_a and err_b the even
//     bits at t_k + ph_a ui/64 and t_k + ph_b ui/64 (eom_model), each
//     against its threshold DAC's trip offset as it has settled at t_k
//     (eom_model::thr_settled_v, carried from slot to slot).  Each
//     instant gets its own jitter (slicer_model).
//   - the logic's outputs are sampled at every falling clk_word_o edge; a
//     value seen there is taken to hold from the rising edge before it (the
//     logic's outputs are registers on clk_i) to the next one.  Each sample
//     uses the codes, trims, cal_o and noise enable of its own instant.
//   - word w (bits 8w .. 8w+7; d[0] the earliest, d[2i] = data_e, d[2i+1] =
//     data_o, ea[i]/eb[i] the error decisions of d[2i]) is computed and
//     driven at the falling clk_word_o edge m = w + latency, so it changes
//     half a word clock away from the logic's clock edges and is stable
//     around the rising edge that captures it.  latency = ceil((7 ui +
//     the largest cursor over the codes of the channel run + 63/64 ui +
//     8 clk_rj_s + sl_clk_q_s) / (8 ui)) + 1:
//     every decision of the word exists (clk-to-q included) before it is
//     driven, plus one word for the deserialiser's register.
//   - the DFE tap (the parameter file's optional DFE record): every slicer's
//     trip point gets + dfe_tap_v[tap] (2 prev - 1), tap the code of the
//     decision's instant (tap_o, or ovr_tap_i), prev the data decision of the
//     previous bit (data_e's and data_o's of each other's bits, data_o's odd
//     bit for err_a and err_b) as the data slicers made it, noise and all.
//     The tap settles dfe_settle_s after the previous bit's data instant (its
//     jittered instant): a decision earlier than that sees the tap that the
//     other half's slicer still holds, its decision before the previous bit,
//     i.e. of bit k - 3 (error slicers at early phases): the tap is fed by
//     the other half's latch, which changes only when that half decides.
//     A previous decision that does not exist (bit 0, or bits 1 and 2 before
//     the tap has settled) stops the run while the tap code is nonzero, and adds
//     nothing at code 0; a tap code that is unknown, or nonzero with a file
//     that has no DFE record, stops the run.  Without the record the trip
//     points are the CTLE-only mode's, unchanged.
// Leaves out: the transistor deserialisers' and clock dividers' own timing
// (a fixed latency stands for them), clock-tree skew between the four
// slicers, the CDR (the cursor rule stands for it), the DFE tap's settling
// waveform (a step at dfe_settle_s: before it the tap of bit k - 3, from it
// on the previous bit's) and its load on the CTLE's output.
`default_nettype none

module lane_model (
  input  wire logic        rst_ni,
  input  wire logic [1:0]  chan_i,
  input  wire logic [1:0]  tx_mode_i,
  input  wire logic        flip_i,
  input  wire logic        noise_en_i,
  input  wire logic        ovr_en_i,
  input  wire logic [3:0]  ovr_boost_i,
  input  wire logic [2:0]  ovr_pw_i,
  input  wire logic [5:0]  ovr_trim_de_i,
  input  wire logic [5:0]  ovr_trim_do_i,
  input  wire logic [5:0]  ovr_trim_ea_i,
  input  wire logic [5:0]  ovr_trim_eb_i,
  input  wire logic [5:0]  ovr_thr_a_i,
  input  wire logic [5:0]  ovr_thr_b_i,
  input  wire logic        ovr_thr_a_sg_i,
  input  wire logic        ovr_thr_b_sg_i,
  input  wire logic [6:0]  ovr_ph_a_i,
  input  wire logic [6:0]  ovr_ph_b_i,
  input  wire logic        ovr_cal_i,
  input  wire logic [4:0]  ovr_tap_i,
  input  wire logic        psel_i,
  input  wire logic        penable_i,
  input  wire logic        pwrite_i,
  input  wire logic [7:0]  paddr_i,
  input  wire logic [31:0] pwdata_i,
  output logic      [31:0] prdata_o,
  output logic             pready_o,
  output logic             pslverr_o,
  output logic             clk_word_o,
  output logic             clk_o,
  output logic      [3:0]  boost_o,
  output logic      [2:0]  pw_o,
  output logic      [5:0]  trim_de_o,
  output logic      [5:0]  trim_do_o,
  output logic      [5:0]  trim_ea_o,
  output logic      [5:0]  trim_eb_o,
  output logic      [5:0]  thr_a_o,
  output logic      [5:0]  thr_b_o,
  output logic             thr_a_sg_o,
  output logic             thr_b_sg_o,
  output logic      [6:0]  ph_a_o,
  output logic      [6:0]  ph_b_o,
  output logic             cal_o,
  output logic      [2:0]  state_o,
  output logic      [3:0]  status_o,
  output logic             lock_o,
  output logic             done_o,
  output logic      [4:0]  tap_o,
  output logic             ready_o,
  output logic      [63:0] tx_bits_o,
  output logic      [63:0] word_o,
  output logic      [7:0]  d_o,
  output logic      [3:0]  ea_o,
  output logic      [3:0]  eb_o,
  output logic      [31:0] latency_o
);
  timeunit 1ps;
  timeprecision 1fs;

  import model_params::*;
  import tx_model::*;
  import slicer_model::*;

  localparam longint NSLOT = 256;   // control history kept, in word-clock periods

  // ------------------------------------------------------------ the logic
  unmurk_ctrl u_ctrl (
    .clk_word_i (clk_word_o),
    .clk_i      (clk_o),
    .rst_ni     (rst_ni),
    .d_i        (d_o),
    .ea_i       (ea_o),
    .eb_i       (eb_o),
    .psel_i     (psel_i),
    .penable_i  (penable_i),
    .pwrite_i   (pwrite_i),
    .paddr_i    (paddr_i),
    .pwdata_i   (pwdata_i),
    .prdata_o   (prdata_o),
    .pready_o   (pready_o),
    .pslverr_o  (pslverr_o),
    .boost_o    (boost_o),
    .pw_o       (pw_o),
    .tap_o      (tap_logic),
    .trim_de_o  (trim_de_o),
    .trim_do_o  (trim_do_o),
    .trim_ea_o  (trim_ea_o),
    .trim_eb_o  (trim_eb_o),
    .tl_de_o    (tl_de),
    .tl_do_o    (tl_do),
    .tl_ea_o    (tl_ea),
    .tl_eb_o    (tl_eb),
    .thr_a_o    (thr_a_o),
    .thr_b_o    (thr_b_o),
    .thr_a_sg_o (thr_a_sg_o),
    .thr_b_sg_o (thr_b_sg_o),
    .ph_a_o     (ph_a_o),
    .ph_b_o     (ph_b_o),
    .cal_o      (cal_o),
    .state_o    (state_o),
    .status_o   (status_o),
    .lock_o     (lock_o),
    .done_o     (done_o)
  );

  // The logic's DFE tap code (unmurk_ctrl's tap_o), passed out.
  logic [4:0] tap_logic;
  assign tap_o = tap_logic;

  // The trims as the slicers take them: each code's 10 trim lines (rtl/trim_lines.sv),
  // from the logic, or from the override codes through the same decoder; the models read
  // the lines back (slicer_model::trim_of_lines).
  logic [9:0] tl_de, tl_do, tl_ea, tl_eb;               // the logic's
  logic [9:0] otl_de, otl_do, otl_ea, otl_eb;           // the override codes'
  trim_lines u_otl_de (.trim_i (ovr_trim_de_i), .lines_o (otl_de));
  trim_lines u_otl_do (.trim_i (ovr_trim_do_i), .lines_o (otl_do));
  trim_lines u_otl_ea (.trim_i (ovr_trim_ea_i), .lines_o (otl_ea));
  trim_lines u_otl_eb (.trim_i (ovr_trim_eb_i), .lines_o (otl_eb));

  // ------------------------------------------------------------ the models
  transmitter tx;
  slicer      sl[4];
  real        ui_ps;       // ui in simulation time units
  real        word_ps;     // 8 ui
  longint     lat_words;
  int         ch_run;      // the channel slot read at the second falling edge

  // The word latency on channel slot c: every decision of a word exists before it is driven.
  function automatic longint latency_words(int c);
    real worst;
    worst = 7.0 * ui_s + ctle_model::cursor_max_of(c) + 63.0 / 64.0 * ui_s + 8.0 * clk_rj_s
            + eom_model::latency_s();
    return longint'($ceil(worst / (8.0 * ui_s))) + 1;
  endfunction
  longint     seed;

  // Control history: slot j holds what the logic drove over
  // [(j + 1/2) 8 ui, (j + 3/2) 8 ui), sampled at the falling edge j + 1.
  int  s_code [int'(NSLOT)];     // 8 boost + pw
  int  s_trim [4 * int'(NSLOT)]; // signed trims of DE, DO, EA, EB at 4 j + i
  int  s_thr_a[int'(NSLOT)], s_thr_b[int'(NSLOT)];   // signed thresholds
  int  s_ph_a [int'(NSLOT)], s_ph_b [int'(NSLOT)];   // signed phases
  bit  s_cal  [int'(NSLOT)];
  int  s_tap  [int'(NSLOT)];     // DFE tap code
  bit  s_noise[int'(NSLOT)];
  // The threshold DACs (eom_model::thr_settled_v): each slot's trip offset of err_a and
  // err_b at the slot's start and the offset of its code, V; the state carried to the
  // next slot.
  real s_va0 [int'(NSLOT)], s_vb0[int'(NSLOT)];
  real s_ta  [int'(NSLOT)], s_tb [int'(NSLOT)];
  real dac_a, dac_b;
  longint slot_last;       // the latest slot written

  function automatic int slot_index(longint j);
    return int'(((j % NSLOT) + NSLOT) % NSLOT);
  endfunction

  // The slot number holding physical time t (s): later than the last written -> the last.
  function automatic longint slot_num(real t);
    longint j = longint'($floor(t / (8.0 * ui_s) - 0.5));
    if (j > slot_last) j = slot_last;
    if (j < -1) j = -1;
    if (j <= slot_last - NSLOT)
      $fatal(1, "lane_model: time %g s is older than the %0d word clocks of control history",
             t, NSLOT);
    return j;
  endfunction

  function automatic int slot_at(real t);
    return slot_index(slot_num(t));
  endfunction

  // err_a's (a = 1) or err_b's threshold trip offset at time t (s), its DAC settling.
  function automatic real dac_offset(bit a, real t);
    longint j  = slot_num(t);
    int     i  = slot_index(j);
    real    t0 = (real'(j) + 0.5) * 8.0 * ui_s;    // the slot's start
    return a ? eom_model::thr_settled_v(s_va0[i], s_ta[i], t - t0)
             : eom_model::thr_settled_v(s_vb0[i], s_tb[i], t - t0);
  endfunction

  // The tap code as the slicers take it: unknown, or nonzero with no DFE record, stops the run.
  function automatic int tap_code(logic [4:0] c);
    if ($isunknown(c)) $fatal(1, "lane_model: the DFE tap code is unknown (%b)", c);
    if (!dfe_on && c != 5'd0)
      $fatal(1, "lane_model: DFE tap code %0d, but the parameter file %s has no DFE record (dfe_tap_v)",
             c, path);
    return int'(c);
  endfunction

  function automatic void store_slot(longint j);
    int i = slot_index(j);
    if (ovr_en_i) begin
      s_code[i]        = int'(ovr_boost_i) * 8 + int'(ovr_pw_i);
      s_trim[4 * i + DE] = trim_of_lines(otl_de);
      s_trim[4 * i + DO] = trim_of_lines(otl_do);
      s_trim[4 * i + EA] = trim_of_lines(otl_ea);
      s_trim[4 * i + EB] = trim_of_lines(otl_eb);
      s_thr_a[i]       = eom_model::thr_value(ovr_thr_a_sg_i, ovr_thr_a_i);
      s_thr_b[i]       = eom_model::thr_value(ovr_thr_b_sg_i, ovr_thr_b_i);
      s_ph_a[i]        = eom_model::phase_value(ovr_ph_a_i);
      s_ph_b[i]        = eom_model::phase_value(ovr_ph_b_i);
      s_cal[i]         = ovr_cal_i;
      s_tap[i]         = tap_code(ovr_tap_i);
    end else begin
      s_code[i]        = int'(boost_o) * 8 + int'(pw_o);
      s_trim[4 * i + DE] = trim_of_lines(tl_de);
      s_trim[4 * i + DO] = trim_of_lines(tl_do);
      s_trim[4 * i + EA] = trim_of_lines(tl_ea);
      s_trim[4 * i + EB] = trim_of_lines(tl_eb);
      s_thr_a[i]       = eom_model::thr_value(thr_a_sg_o, thr_a_o);
      s_thr_b[i]       = eom_model::thr_value(thr_b_sg_o, thr_b_o);
      s_ph_a[i]        = eom_model::phase_value(ph_a_o);
      s_ph_b[i]        = eom_model::phase_value(ph_b_o);
      s_cal[i]         = cal_o;
      s_tap[i]         = tap_code(tap_logic);
    end
    s_noise[i] = noise_en_i;
    s_va0[i]   = dac_a;
    s_vb0[i]   = dac_b;
    s_ta[i]    = eom_model::thr_offset_v(s_thr_a[i]);
    s_tb[i]    = eom_model::thr_offset_v(s_thr_b[i]);
    dac_a      = eom_model::thr_settled_v(dac_a, s_ta[i], 8.0 * ui_s);
    dac_b      = eom_model::thr_settled_v(dac_b, s_tb[i], 8.0 * ui_s);
    slot_last  = j;
  endfunction

  // The data decisions made so far (bit k at k % NHIST) and their instants (jitter
  // included), for the DFE tap.
  localparam int NHIST = 64;
  bit     h_d[NHIST];
  real    h_t[NHIST];
  longint h_last;          // the latest bit decided (-1: none)

  function automatic bit decided(longint j);
    return j >= 0 && j <= h_last && j > h_last - longint'(NHIST);
  endfunction

  // The tap's part of the trip point of a decision of bit k at instant t (s), tap code code.
  function automatic real tap_feedback_v(int code, longint k, real t);
    longint j = k - 1;     // the previous bit, once the tap has settled
    if (code < 0 || code >= N_TAP)
      $fatal(1, "lane_model: DFE tap code %0d is not 0..%0d", code, N_TAP - 1);
    if (decided(j) && t < h_t[int'(j % longint'(NHIST))] + dfe_settle_s) j = k - 3;
    if (!decided(j)) begin
      if (code != 0)
        $fatal(1, "lane_model: bit %0d: the DFE tap (code %0d) needs the decision of bit %0d, which does not exist",
               k, code, j);
      return 0.0;
    end
    return h_d[int'(j % longint'(NHIST))] ? dfe_tap_v[code] : -dfe_tap_v[code];
  endfunction

  // One decision of slicer s for bit k, nominally at t_nom (s), with a threshold offset;
  // t_dec is its instant (jitter included).
  function automatic bit sample(int s, int ch, real t_nom, real thr_off_v, longint k,
                                output real t_dec);
    int  i0 = slot_at(t_nom);
    real t  = t_nom + sl[s].jitter(s_noise[i0]);
    int  i  = slot_at(t);
    int  code = s_code[i];
    real y  = s_cal[i] ? 0.0 : ctle_model::y_at(tx, ch, code, t);
    real trip = sl[s].trip_v(s_trim[4 * i + s], thr_off_v);
    if (dfe_on) trip = trip + tap_feedback_v(s_tap[i], k, t);
    t_dec = t;
    return sl[s].decide(y, trip, ctle_noise_v[code], s_noise[i]);
  endfunction

  // Word w's decisions.
  function automatic void compute_word(longint w, int ch, output logic [7:0] d,
                                       output logic [3:0] ea, output logic [3:0] eb);
    for (int b = 0; b < 8; b++) begin
      longint k = 8 * w + longint'(b);
      real tl = real'(k) * ui_s;                                   // launch of bit k
      int  ia = slot_at(tl + ctle_model::delay_s(ch));
      real tk = tl + ctle_model::cursor(ch, s_code[ia]);           // the data clock
      real td, te;
      d[b] = sample((b % 2 == 0) ? DE : DO, ch, tk, 0.0, k, td);
      h_d[int'(k % longint'(NHIST))] = d[b];
      h_t[int'(k % longint'(NHIST))] = td;
      h_last = k;
      if (b % 2 == 0) begin
        int ik = slot_at(tk);
        // the thresholds as the DACs have settled at the data clock's instant
        ea[b / 2] = sample(EA, ch, tk + eom_model::phase_s(s_ph_a[ik]), dac_offset(1'b1, tk), k, te);
        eb[b / 2] = sample(EB, ch, tk + eom_model::phase_s(s_ph_b[ik]), dac_offset(1'b0, tk), k, te);
      end
    end
  endfunction

  // ------------------------------------------------------------ start
  initial begin : p_start
    string p;
    ready_o    = 1'b0;
    clk_word_o = 1'b0;
    clk_o      = 1'b0;
    tx_bits_o  = '0;
    word_o     = '1;
    d_o        = '0;
    ea_o       = '0;
    eb_o       = '0;
    latency_o  = '0;
    slot_last  = -2;
    h_last     = -1;
    dac_a      = 0.0;      // both DACs start at code 0 (its offset is 0 by thr_offset_v)
    dac_b      = 0.0;
    if (!$value$plusargs("params=%s", p))
      $fatal(1, "lane_model: no parameter file: give +params=PATH");
    load(p);
    ctle_model::init();
    seed = longint'(noise_seed);
    if ($value$plusargs("seed=%d", seed))
      $display("lane_model: seed %0d from +seed (the file's noise_seed is %0d)", seed, noise_seed);
    ui_ps   = ui_s * 1e12;
    word_ps = 8.0 * ui_ps;
    tx = new(ui_s);
    for (int i = 0; i < 4; i++) sl[i] = new(i, longint'(seed));
    lat_words = 64'h7FFF_FFFF_FFFF_FFFF;   // no word before chan_i is read (p_run)
    latency_o = 32'd0;
    begin
      real nmin, nmax;
      nmin = ctle_noise_v[0];
      nmax = ctle_noise_v[0];
      for (int c = 1; c < N_CODES; c++) begin
        if (ctle_noise_v[c] < nmin) nmin = ctle_noise_v[c];
        if (ctle_noise_v[c] > nmax) nmax = ctle_noise_v[c];
      end
      $display("lane_model: parameters %s (provenance %s): ui %g s, dt %g s (%0d a UI)",
               path, provenance, ui_s, dt_s, ui_steps);
      $display("lane_model: noise when on: CTLE output %.4g..%.4g V rms over the codes, independent a decision; clock jitter %.4g s rms a sampling instant; sensitivity band %.4g V; seed %0d",
               nmin, nmax, clk_rj_s, sl_sens_v, seed);
      $display("lane_model: cursor at code (0,0): %.6g / %.6g / %.6g s (8 / 12 / 16 dB)",
               ctle_model::cursor(0, 0), ctle_model::cursor(1, 0), ctle_model::cursor(2, 0));
    end
    ready_o = 1'b1;
  end

  always @(posedge flip_i) if (ready_o) tx.flip_at($realtime * 1e-12);

  // ------------------------------------------------------------ clocks and words
  initial begin : p_run
    longint m;
    logic [7:0] d;
    logic [3:0] ea, eb;
    wait (ready_o);
    m = 0;
    forever begin
      // falling edge m of the word clock, at 8 m ui
      int ch;
      ch = int'(chan_i);
      clk_word_o = 1'b0;
      if (ch >= n_ch) $fatal(1, "lane_model: channel select %0d is not 0..%0d (the parameter file's channels)",
                             ch, n_ch - 1);
      if (m == 1) begin
        ch_run = ch;
        lat_words = latency_words(ch);
        latency_o = 32'(lat_words);
        $display("lane_model: channel slot %0d (%0d dB): largest cursor %.6g s, word latency %0d words",
                 ch, ch_db[ch], ctle_model::cursor_max_of(ch), lat_words);
      end else if (m > 1 && ch != ch_run)
        $fatal(1, "lane_model: channel select changed from %0d to %0d during the run", ch_run, ch);
      store_slot(m - 1);
      tx.set_mode(int'(tx_mode_i));
      tx.generate_to(longint'($floor(real'(8 * m) + 1e-9)));
      tx_bits_o = 64'(tx.n_gen);
      if (m - lat_words >= 0) begin
        compute_word(m - lat_words, ch, d, ea, eb);
        d_o    = d;
        ea_o   = ea;
        eb_o   = eb;
        word_o = 64'(m - lat_words);
      end
      // rising edge, half a word clock later; the core clock toggles with it
      #((real'(m) + 0.5) * word_ps - $realtime);
      clk_word_o = 1'b1;
      clk_o      = ~clk_o;
      m++;
      #(real'(m) * word_ps - $realtime);
    end
  end

endmodule

`default_nettype wire
