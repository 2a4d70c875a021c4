"""The strongarm's trim lines: scripts/unmurk/trimlines.py against known answers, and
against rtl/trim_lines.sv run in Icarus over every six-bit code."""
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import trimlines as tl  # noqa: E402

from tests.tempdir import TempDirCase  # noqa: E402

TB = """`timescale 1ns/1ps
module tb;
  logic [5:0] t;
  logic [9:0] l;
  trim_lines dut (.trim_i (t), .lines_o (l));
  initial begin
    for (int c = 0; c < 64; c++) begin
      t = 6'(c);
      #1 $display("%0d %b", c, l);
    end
    $finish;
  end
endmodule
"""


class Levels(unittest.TestCase):
    def test_port_order(self):
        self.assertEqual(tl.LINES, ("tn0b", "tp0b", "tn1", "tp1", "tn2", "tp2", "tn3", "tp3", "tn4", "tp4"))

    def test_code_zero_sets_no_bit(self):
        # bit 0's capacitors off (their lines high), no bit selected toward either side
        self.assertEqual(tl.levels(0), [1, 1] + [0, 0] * 4)

    def test_known_codes(self):
        # +5: bits 0 and 2 toward side n (trip point up)
        self.assertEqual(tl.levels(5), [0, 1, 0, 0, 1, 0, 0, 0, 0, 0])
        # -5: the same bits toward side p; a sign error would give +5's lines
        self.assertEqual(tl.levels(-5), [1, 0, 0, 0, 0, 1, 0, 0, 0, 0])
        # +16: bit 4 alone, not bit 3 (a factor of two)
        self.assertEqual(tl.levels(16), [1, 1, 0, 0, 0, 0, 0, 0, 1, 0])
        self.assertEqual(tl.levels(8), [1, 1, 0, 0, 0, 0, 1, 0, 0, 0])
        self.assertEqual(tl.levels(-31), [1, 0, 0, 1, 0, 1, 0, 1, 0, 1])

    def test_out_of_range_and_garbled(self):
        for bad in (32, -32, 100):
            with self.assertRaises(tl.TrimError):
                tl.levels(bad)
        with self.assertRaises(ValueError):
            tl.levels("three")

    def test_every_code_its_own_lines(self):
        seen = {tuple(tl.levels(c)) for c in range(-31, 32)}
        self.assertEqual(len(seen), 63)

    def test_driver_lines(self):
        lines = tl.tie_lines("x_", -1, hi="vdd", lo="0")
        self.assertIn("Rtl_x_tp0b x_tp0b 0 2000", lines)
        self.assertIn("Rtl_x_tn0b x_tn0b vdd 2000", lines)
        self.assertEqual(len(lines), 10)
        src = tl.source_lines("y_", 1, 0.7)
        self.assertIn("Vtl_y_tn0b y_tn0b_s 0 dc 0", src)
        self.assertIn("Rtl_y_tn0b y_tn0b_s y_tn0b 2000", src)
        self.assertEqual(tl.alter_lines("y_", 1, 1, 0.7), [])
        self.assertEqual(tl.alter_lines("y_", 0, 1, 0.7), ["alter vtl_y_tn0b dc = 0.0"])
        self.assertEqual(len(tl.alter_lines("y_", 31, -31, 0.7)), 10)


class AgainstTheLogic(TempDirCase):
    def test_every_code_as_rtl_trim_lines_decodes_it(self):
        # Icarus missing fails here (FileNotFoundError), as any check that can't run does
        d = self.dir
        (d / "tb.sv").write_text(TB)
        subprocess.run(["iverilog", "-g2012", "-o", str(d / "tb.vvp"), str(d / "tb.sv"),
                        str(ROOT / "rtl" / "trim_lines.sv")], check=True, capture_output=True)
        out = subprocess.run(["vvp", "-n", str(d / "tb.vvp")], check=True, capture_output=True,
                             text=True).stdout
        rows = [ln.split() for ln in out.splitlines() if ln and ln[0].isdigit()]
        self.assertEqual(len(rows), 64)
        for c, bits in rows:
            c = int(c)
            signed = -(c & 31) if c & 32 else (c & 31)
            got = [int(b) for b in reversed(bits)]      # lines_o[0] first
            self.assertEqual(got, tl.levels(signed), f"code {c:06b}")


if __name__ == "__main__":
    unittest.main()
