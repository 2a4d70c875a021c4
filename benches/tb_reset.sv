// tb_reset: the reset test of unmurk_ctrl (Icarus, iverilog -g2012); run by
// benches/reset.py, which compiles it with rtl/*.sv in build/reset/.
//
// Clocks: clk_word_i 0.64 ns and clk_i 1.28 ns, both running from time 0;
// every rising edge of clk_i coincides with a rising edge of clk_word_i (the
// first at 320 ps).
// Inputs: every input has a known value from time 0 (declaration
// initialisers).  rst_ni is 0 from time 0 and rises half a core cycle after
// the RESET_EDGES-th rising edge of clk_i.  The slice's bits are a PRBS7
// stream (x^7 + x^6 + 1), 8 bits a word-clock period; the error slicers'
// bits are the even data bits (no violation).  While cal_o is 1, each
// slicer's bits are those of a slicer with no offset and zero input: 1 for a
// negative trim, 0 for a positive one, the PRBS7 bit at trim 0 (an unknown
// trim gives the PRBS7 bit, so that the inputs stay known).  After release a
// few register accesses run (reads of ID, THR_CFG, DFE_CFG and STATUS, a
// write to an unknown and to a read-only address), so that prdata_o and
// pslverr_o move; THR_CFG's and DFE_CFG's reads are checked against their
// reset values (ThrCfgReset, DfeCfgReset, the interfaces document's) and their
// error flags against 0 (an "ERROR" line otherwise).
// Check: 1 ps after every rising edge of clk_i, from the first one, through
// the RESET_EDGES edges in reset and RUN_EDGES edges after release, every bit
// of every output is tested for x or z; a bit seen x or z once counts once.
// Prints (stdout): unknown_outputs = N (output bits seen x or z),
// outputs_checked = M (distinct output bits checked: the sum of the output
// widths), thr_cfg_reset = R (THR_CFG as read after reset; an "ERROR" line
// when it is not ThrCfgReset or the read gave pslverr), a line with the
// edges checked, the state reached, and the end marker "tb_reset: end".
`timescale 1ps / 1ps
`default_nettype none

module tb_reset;
  localparam int ResetEdges = 8;      // rising edges of clk_i with rst_ni = 0
  localparam int RunEdges   = 2000;   // rising edges of clk_i checked after release
  localparam logic [31:0] ThrCfgReset = 32'd128;   // THR_CFG's reset value (the register map)
  localparam logic [31:0] DfeCfgReset = 32'd0;     // DFE_CFG's (the DFE off)

  // ------------------------------------------------ clocks
  logic clk_word = 1'b0;
  logic clk      = 1'b0;

  always begin : p_clk_word
    #320 clk_word = 1'b1;
    #320 clk_word = 1'b0;
  end

  always begin : p_clk
    #320 clk = 1'b1;
    #640 clk = 1'b0;
    #320;
  end

  // ------------------------------------------------ inputs, known from time 0
  logic        rst_n   = 1'b0;
  logic [7:0]  d       = 8'h00;
  logic [3:0]  ea      = 4'h0;
  logic [3:0]  eb      = 4'h0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'h0;

  // ------------------------------------------------ outputs
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  boost;
  logic [2:0]  pw;
  logic [4:0]  tap;
  logic [5:0]  trim_de, trim_do, trim_ea, trim_eb;
  logic [9:0] tl_de, tl_do, tl_ea, tl_eb;
  logic [5:0]  thr_a, thr_b;
  logic        thr_a_sg, thr_b_sg;
  logic [6:0]  ph_a, ph_b;
  logic        cal;
  logic [2:0]  state;
  logic [3:0]  status;
  logic        lock, done;

  unmurk_ctrl dut (
    .clk_word_i (clk_word),
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .d_i        (d),
    .ea_i       (ea),
    .eb_i       (eb),
    .psel_i     (psel),
    .penable_i  (penable),
    .pwrite_i   (pwrite),
    .paddr_i    (paddr),
    .pwdata_i   (pwdata),
    .prdata_o   (prdata),
    .pready_o   (pready),
    .pslverr_o  (pslverr),
    .boost_o    (boost),
    .pw_o       (pw),
    .tap_o      (tap),
    .trim_de_o  (trim_de),
    .trim_do_o  (trim_do),
    .trim_ea_o  (trim_ea),
    .trim_eb_o  (trim_eb),
    .tl_de_o    (tl_de),
    .tl_do_o    (tl_do),
    .tl_ea_o    (tl_ea),
    .tl_eb_o    (tl_eb),
    .thr_a_o    (thr_a),
    .thr_b_o    (thr_b),
    .thr_a_sg_o (thr_a_sg),
    .thr_b_sg_o (thr_b_sg),
    .ph_a_o     (ph_a),
    .ph_b_o     (ph_b),
    .cal_o      (cal),
    .state_o    (state),
    .status_o   (status),
    .lock_o     (lock),
    .done_o     (done)
  );

  // Every output, in port order.
  wire [147:0] outs = {prdata, pready, pslverr, boost, pw, tap, trim_de, trim_do, trim_ea, trim_eb,
                       tl_de, tl_do, tl_ea, tl_eb,
                       thr_a, thr_b, thr_a_sg, thr_b_sg, ph_a, ph_b, cal, state, status, lock,
                       done};

  // ------------------------------------------------ the slice's bits
  logic [6:0] prbs = 7'h7F;   // the last 7 bits, [0] the latest

  // A slicer with no offset at zero input, at trim t: its decision.
  function automatic logic zero_in(input logic [5:0] t, input logic b);
    if (^t === 1'bx)         return b;      // unknown trim: keep the inputs known
    else if (t[4:0] == 5'd0) return b;      // at its trip point: the PRBS7 bit
    else                     return t[5];   // negative trim: 1, positive: 0
  endfunction

  always @(posedge clk_word) begin : p_slice
    logic [6:0] s;
    logic [7:0] w;
    s = prbs;
    for (int i = 0; i < 8; i++) begin
      w[i] = s[6] ^ s[5];          // s[n] = s[n-7] ^ s[n-6]
      s    = {s[5:0], w[i]};
    end
    prbs <= s;
    if (cal === 1'b1) begin
      for (int k = 0; k < 4; k++) begin
        d[2*k]   <= zero_in(trim_de, w[2*k]);
        d[2*k+1] <= zero_in(trim_do, w[2*k+1]);
        ea[k]    <= zero_in(trim_ea, w[2*k]);
        eb[k]    <= zero_in(trim_eb, w[2*k]);
      end
    end else begin
      d <= w;
      for (int k = 0; k < 4; k++) begin
        ea[k] <= w[2*k];
        eb[k] <= w[2*k];
      end
    end
  end

  // ------------------------------------------------ register accesses (at falling edges)
  logic [31:0] rd_data;          // prdata_o and pslverr_o in the access phase of the last access
  logic        rd_err;
  task automatic apb(input logic wr, input logic [7:0] addr, input logic [31:0] data);
    @(negedge clk);
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = wr;
    paddr   = addr;
    pwdata  = data;
    @(negedge clk);
    penable = 1'b1;
    #1;
    rd_data = prdata;
    rd_err  = pslverr;
    @(negedge clk);
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  // ------------------------------------------------ the check
  int   edges = 0;            // rising edges of clk_i so far
  int   edges_reset = 0;      // checked with rst_n = 0
  int   edges_run = 0;        // checked after release
  logic [147:0] seen = '0;    // bits seen x or z

  always @(posedge clk) begin : p_check
    #1;
    edges = edges + 1;
    if (rst_n === 1'b0) edges_reset = edges_reset + 1;
    else                edges_run   = edges_run + 1;
    for (int i = 0; i < $bits(outs); i++) begin
      if (outs[i] === 1'bx || outs[i] === 1'bz) seen[i] = 1'b1;
    end
  end

  initial begin : p_main
    int n;
    repeat (ResetEdges) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    repeat (50) @(posedge clk);
    apb(1'b0, 8'h40, 32'h0);          // ID
    apb(1'b0, 8'h44, 32'h0);          // THR_CFG: its reset value
    $display("thr_cfg_reset = %0d", rd_data);
    if (rd_data !== ThrCfgReset || rd_err !== 1'b0)
      $display("ERROR: THR_CFG reads 0x%08h with pslverr %b after reset (0x%08h, 0)", rd_data, rd_err,
               ThrCfgReset);
    apb(1'b0, 8'h54, 32'h0);          // DFE_CFG: its reset value
    if (rd_data !== DfeCfgReset || rd_err !== 1'b0)
      $display("ERROR: DFE_CFG reads 0x%08h with pslverr %b after reset (0x%08h, 0)", rd_data, rd_err,
               DfeCfgReset);
    apb(1'b1, 8'h58, 32'hFFFF_FFFF);  // unknown address: pslverr (0x00..0x54 are the map's)
    apb(1'b0, 8'h04, 32'h0);          // STATUS
    apb(1'b1, 8'h04, 32'hFFFF_FFFF);  // read-only: pslverr
    wait (edges_run == RunEdges);
    n = 0;
    for (int i = 0; i < $bits(outs); i++) n = n + int'(seen[i]);
    $display("unknown_outputs = %0d", n);
    $display("outputs_checked = %0d", $bits(outs));
    $display("edges checked: %0d rising edges of clk_i in reset (from the first) and %0d after release, 1 ps after each edge",
             edges_reset, edges_run);
    $display("reached: state %0d, status %0d, lock %0d, done %0d", state, status, lock, done);
    for (int i = 0; i < $bits(outs); i++) begin
      if (seen[i]) $display("unknown: output bit %0d of the port-order concatenation", i);
    end
    $display("tb_reset: end");
    $finish;
  end

endmodule

`default_nettype wire
