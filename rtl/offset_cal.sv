// offset_cal: the offset-trim search of the four slicers, one engine
// (offset_search) time-shared over them: slicer 0 data_e (the even data bits
// d[2k]), then 1 data_o (the odd bits d[2k+1]), 2 err_a (ea[k]) and 3 err_b
// (eb[k]), each searched to its end before the next starts.  Each gives 8
// decisions a core-clock word; the slicer under search's are picked out of
// the word (dec_o) for eom_count, which counts them for the engine while it
// runs (eom_own_o = 1: the top gives eom_count the engine's start, wait, bit
// count and keep_a, and sets its cal_i).  offset_search's header gives the
// search itself (six bisection steps of ndec_i decisions, then ndec2_i
// decisions at each of the last bracket's two codes, the pick and the
// out-of-range flag).
//
// While it runs, cal_o of the top is 1: the analog front end gives the
// slicers zero input difference and the error slicers' thresholds are at
// zero.  A slicer's decisions depend on its own trim only, so searching the
// four one after the other finds the codes that searching them side by side
// found; what it costs is time: 4 searches instead of one, see below.
//
// The trims are held here and nowhere else: one 6-bit register a slicer,
// sign and magnitude as the slicers take them ({t5, t4..t0}, t5 = 1 for a
// negative value; -31..+31).  start_i sets all four to 0; the engine then
// loads the code under test into the register of the slicer it searches,
// and at its end the pick.  The sequencer drives these (or FORCE_TRIM's)
// codes to the slicers.
//
// Handshake: start_i (pulse) starts the search from any state; abort_i
// (while not starting) returns to idle and the trims hold.  done_o is a
// one-cycle pulse with the final trims and flags, which hold until the next
// start.  Clock edges from the one that takes start_i to the one that
// raises done_o: thr_settle_i + 4 x C + 3, C = 6 x (settle_i + ceil(ndec_i
// / 8) + 5) + 2 x (settle_i + ceil(ndec2_i / 8) + 5) one slicer's search,
// the 3 the edges at which the engine starts again for the next slicer.
// 2019 at the reset values (THR_CFG 128, settle 16, 64 and 1024 decisions;
// C = 472), against 600 for four engines side by side: 1419 core cycles
// (1.82 us, 22,704 bits) more a training.  Only the first slicer's first
// step waits THR_CFG's cycles (a start from mission mode drops the error
// slicers' thresholds from +-V to zero; they stay there for the other
// three).
//
// Registers: the four trims (24), the four flags, the slicer under search
// (2 bits) and a run bit, besides the engine's (and eom_count's, shared).
// No parameters: the code range (-31..+31) and the four slicers are the
// slice's.
`default_nettype none

module offset_cal (
  input  wire logic        clk_i,      // core clock
  input  wire logic        rst_ni,     // active-low asynchronous reset
  input  wire logic        start_i,    // start the search (pulse)
  input  wire logic        abort_i,    // stop and hold the trims
  input  wire logic        clear_i,    // clear the flags (a start of the sequence)
  input  wire logic [15:0] ndec_i,     // decisions counted a bisection step (CAL_CFG[15:0])
  input  wire logic [15:0] ndec2_i,    // decisions counted at each code of the last bracket (CAL_CFG2[15:0])
  input  wire logic [15:0] settle_i,   // settling cycles after a code change (CAL_CFG[31:16])
  input  wire logic [15:0] thr_settle_i, // added before the first step (THR_CFG[15:0])
  input  wire logic [15:0] d_i,        // data word: de = d[2k], do = d[2k+1]
  input  wire logic [7:0]  ea_i,       // err_a decisions
  input  wire logic [7:0]  eb_i,       // err_b decisions
  // eom_count, shared: driven from here while eom_own_o is 1
  output logic             eom_own_o,    // the search runs or starts: eom_count is the search's
  output logic             eom_start_o,
  output logic      [16:0] eom_wait_o,
  output logic      [15:0] eom_nbits_o,
  output logic             eom_keep_a_o,
  output logic      [7:0]  dec_o,        // the decisions of the slicer under search
  input  wire logic        eom_done_i,
  input  wire logic [15:0] eom_a_i,
  input  wire logic [15:0] eom_b_i,
  output logic             busy_o,     // searching
  output logic             done_o,     // search ended (one-cycle pulse)
  output logic      [3:0]  flags_o,    // trim out of range: [0] de, [1] do, [2] ea, [3] eb
  output logic      [5:0]  trim_de_o,  // sign and magnitude
  output logic      [5:0]  trim_do_o,
  output logic      [5:0]  trim_ea_o,
  output logic      [5:0]  trim_eb_o
);

  logic [1:0] sel_q;          // the slicer under search
  logic       run_q;          // a search of the four runs
  logic [5:0] trim_q [4];     // the held trims, sign and magnitude
  logic [3:0] flag_q;

  // ------------------------------------------------ the slicer's decisions
  logic [7:0] dec;
  always_comb begin : p_select
    for (int k = 0; k < 8; k++) begin
      unique case (sel_q)
        2'd0:    dec[k] = d_i[2*k];
        2'd1:    dec[k] = d_i[2*k+1];
        2'd2:    dec[k] = ea_i[k];
        default: dec[k] = eb_i[k];
      endcase
    end
  end

  // ------------------------------------------------ the engine
  logic        e_start, e_done, e_set, e_pick, e_flag, e_busy;
  logic [5:0]  e_code;
  logic [15:0] e_thr;
  logic        next;            // the engine's search ended, a slicer is left

  assign next    = run_q && e_done && (sel_q != 2'd3);
  assign e_start = start_i || (!abort_i && next);
  assign e_thr   = start_i ? thr_settle_i : 16'd0;

  offset_search u_search (
    .clk_i        (clk_i),
    .rst_ni       (rst_ni),
    .start_i      (e_start),
    .abort_i      (abort_i),
    .ndec_i       (ndec_i),
    .ndec2_i      (ndec2_i),
    .settle_i     (settle_i),
    .thr_settle_i (e_thr),
    .eom_start_o  (eom_start_o),
    .eom_wait_o   (eom_wait_o),
    .eom_nbits_o  (eom_nbits_o),
    .eom_keep_a_o (eom_keep_a_o),
    .eom_done_i   (eom_done_i),
    .eom_a_i      (eom_a_i),
    .eom_b_i      (eom_b_i),
    .busy_o       (e_busy),
    .done_o       (e_done),
    .set_o        (e_set),
    .code_o       (e_code),
    .pick_o       (e_pick),
    .flag_o       (e_flag)
  );

  // ------------------------------------------------ state
  always_ff @(posedge clk_i or negedge rst_ni) begin : p_state
    if (!rst_ni) begin
      sel_q  <= '0;
      run_q  <= 1'b0;
      flag_q <= '0;
      for (int s = 0; s < 4; s++) trim_q[s] <= '0;
    end else begin
      if (start_i) begin
        sel_q  <= '0;
        run_q  <= 1'b1;
        flag_q <= '0;
        for (int s = 0; s < 4; s++) trim_q[s] <= '0;
      end else if (abort_i) begin
        run_q <= 1'b0;
        if (clear_i) flag_q <= '0;
      end else begin
        if (clear_i) flag_q <= '0;
        // (the engine's start for the next slicer loads code 0, which that slicer's trim
        // holds since start_i: sel_q still names the slicer just searched)
        if (e_set && !next) trim_q[sel_q] <= e_code;
        if (e_pick) flag_q[sel_q] <= e_flag;
        if (run_q && e_done) begin
          if (sel_q == 2'd3) run_q <= 1'b0;
          else               sel_q <= sel_q + 2'd1;
        end
      end
    end
  end

  assign busy_o    = run_q;
  assign eom_own_o = run_q || start_i;
  assign dec_o     = dec;
  assign done_o    = run_q && e_done && (sel_q == 2'd3);
  assign flags_o   = flag_q;
  assign trim_de_o = trim_q[0];
  assign trim_do_o = trim_q[1];
  assign trim_ea_o = trim_q[2];
  assign trim_eb_o = trim_q[3];

`ifndef SYNTHESIS
  // The engine runs only while a search of the four runs.
  always @(posedge clk_i or negedge rst_ni) begin : p_check
    if (!rst_ni) begin
      // nothing is checked in reset
    end else begin
      EngineInRun: assert (!e_busy || run_q)
        else $error("offset_cal: the engine runs outside a search");
    end
  end
`endif

endmodule

`default_nettype wire
