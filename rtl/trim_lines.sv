// trim_lines: one slicer's offset-trim code to the strongarm's 10 trim lines
// (circuits/strongarm.sp holds no decoder; the interfaces document, section
// "Trim lines").
//
// trim_i is sign and magnitude as offset_cal and the registers hold it:
// trim_i[4:0] the magnitude, trim_i[5] the sign (0: the bits act on the
// cell's side n, the trip point moves up; 1: side p, down; -0 is +0).
// lines_o, in the cell's port order (bit 0 first):
//   [0]  tn0b   bit 0's capacitor on side n, on while low: ~(m[0] & ~s)
//   [1]  tp0b   bit 0's capacitor on side p:                ~(m[0] &  s)
//   [2 K] tnK = m[K] & ~s, [2 K + 1] tpK = m[K] & s, K = 1..4: bit K set toward
//        side n / side p, into the cell's local drivers of the bit's capacitors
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
  output logic      [9:0]  lines_o   // tn0b tp0b tn1 tp1 tn2 tp2 tn3 tp3 tn4 tp4
);
  logic       neg;
  logic [4:0] n_sel, p_sel;   // bit K set toward side n / side p

  assign neg   = trim_i[5];
  assign n_sel = trim_i[4:0] & {5{~neg}};
  assign p_sel = trim_i[4:0] & {5{neg}};

  always_comb begin
    lines_o[0] = ~n_sel[0];
    lines_o[1] = ~p_sel[0];
    for (int k = 1; k < 5; k++) begin
      lines_o[2 * k]     = n_sel[k];
      lines_o[2 * k + 1] = p_sel[k];
    end
  end
endmodule

`default_nettype wire
