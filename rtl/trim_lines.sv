// trim_lines: one slicer's offset-trim code to the strongarm's 14 trim lines (circuits/strongarm.sp holds no decoder; the interfaces document,
// section "Trim lines").
//
// trim_i is sign and magnitude as offset_cal and the registers hold it:
// trim_i[4:0] the magnitude, trim_i[5] the sign (0: the bits act on the
// cell's side n, the trip point moves up; 1: side p, down; -0 is +0).
// lines_o, in the cell's port order (bit 0 first):
//   [0]  tn0b   bit 0's capacitor on side n, on while low: ~(m[0] & ~s)
//   [1]  tp0b   bit 0's capacitor on side p:                ~(m[0] &  s)
//   for K = 1, 2, at [2 + 4 (K - 1)] onward (each line carries a capacitor):
//        tnK    m[K] & ~s  (bit K set toward side n)
//        tnKb   ~tnK
//        tpK    m[K] &  s  (bit K set toward side p)
//        tpKb   ~tpK
//   [10] tn3  [11] tp3  [12] tn4  [13] tp4: bits 3 and 4's selects, into the
//        cell's local drivers of those bits' heavier capacitors
// scripts/unmurk/trimlines.py gives the benches the same levels;
// tests/test_trimlines.py runs this module in Icarus over every code and
// compares the two.
//
// Combinational from its input, which is a register (the sequencer's held
// trims): a line may glitch in the core-clock cycle in which a code changes,
// which only moves a capacitor while the slicer is being calibrated at the
// new code; the lines are static in mission.
`default_nettype none

module trim_lines (
  input  wire logic [5:0]  trim_i,   // {sign, magnitude[4:0]}
  output logic      [13:0] lines_o   // tn0b tp0b tn1 tn1b tp1 tp1b tn2 tn2b tp2 tp2b tn3 tp3 tn4 tp4
);
  logic       neg;
  logic [4:0] n_sel, p_sel;   // bit K set toward side n / side p

  assign neg   = trim_i[5];
  assign n_sel = trim_i[4:0] & {5{~neg}};
  assign p_sel = trim_i[4:0] & {5{neg}};

  always_comb begin
    lines_o[0] = ~n_sel[0];
    lines_o[1] = ~p_sel[0];
    for (int k = 1; k < 3; k++) begin
      lines_o[2 + 4 * (k - 1)] =  n_sel[k];
      lines_o[3 + 4 * (k - 1)] = ~n_sel[k];
      lines_o[4 + 4 * (k - 1)] =  p_sel[k];
      lines_o[5 + 4 * (k - 1)] = ~p_sel[k];
    end
    for (int k = 3; k < 5; k++) begin
      lines_o[10 + 2 * (k - 3)] = n_sel[k];
      lines_o[11 + 2 * (k - 3)] = p_sel[k];
    end
  end
endmodule

`default_nettype wire
