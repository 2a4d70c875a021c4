"""Known-answer tests of scripts/unmurk/ctleout.py: the network that stands for the CTLE's
output in the slicer banks (its elements, its DC levels, the source's gain over the input's)
and the impedance check (misfit in both directions, the band, a zero or missing impedance,
a table that is missing, garbled or short, a misfit over the tolerance)."""
import sys
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import ctleout, ngspice  # noqa: E402
from tests.tempdir import TempDirCase  # noqa: E402


class Network(unittest.TestCase):
    def test_source_gain(self):
        # RLA (1.78 k x rscale) || R_O over the sense's 500 k x rscale: about 1.0034 at tt
        rs = ngspice.corner_value("rscale")
        r = 1 / (1 / (1.78e3 * rs) + 1 / ctleout.R_O)
        self.assertAlmostEqual(ctleout.source_gain(), 1 + r / (500e3 * rs), places=12)
        self.assertTrue(1.002 < ctleout.source_gain() < 1.005)

    def test_lines_of_both_sides(self):
        L = ctleout.network_lines(7)
        self.assertEqual(len(L), 10)
        self.assertIn("Rlap7 isp7 inp7 {1.78k*rscale}", L)
        self.assertIn("Rlan7 isn7 inn7 {1.78k*rscale}", L)
        self.assertIn("Rlbp7 isp7 obp7 {850*rscale}", L)
        self.assertIn("Cccn7 obn7 inn7 {100f*cscale}", L)
        self.assertIn("Cop7 inp7 0 3f", L)
        self.assertIn("Ron7 isn7 inn7 50000", L)
        # pair B's node is not tied to the input (its only way there is CC)
        self.assertFalse(any(ln.startswith("Rlbp7") and "inp7" in ln for ln in L))

    def test_lines_with_named_inputs(self):
        L = ctleout.network_lines("", inputs=("in_p", "in_n"))
        self.assertIn("Rlap isp in_p {1.78k*rscale}", L)
        self.assertIn("Cccn obn in_n {100f*cscale}", L)
        self.assertFalse(any(" inp " in f" {ln} " for ln in L))

    def test_dc_nodes(self):
        g = ctleout.source_gain()
        d = ctleout.dc_nodes(3, 0.5, 0.1)
        self.assertAlmostEqual(d["inp3"], 0.55, places=12)
        self.assertAlmostEqual(d["inn3"], 0.45, places=12)
        self.assertAlmostEqual(d["obp3"], 0.5 + 0.05 * g, places=12)
        self.assertAlmostEqual(d["obn3"], 0.5 - 0.05 * g, places=12)
        d = ctleout.dc_nodes("", 0.5, -0.02, inputs=("in_p", "in_n"))
        self.assertLess(d["in_p"], d["in_n"])          # a negative level: p side below


class Misfit(unittest.TestCase):
    """The largest relative error up to 12.5 GHz, in either direction; out-of-band points
    do not count; an empty band or a zero impedance raises."""

    def test_known_misfit_both_directions(self):
        fs = np.array([1e9, 6.25e9, 12.5e9, 50e9])
        zf = np.array([1000, 900, 700, 300], complex)
        ze = zf * np.array([1.01, 0.97, 1.02, 2.0])
        self.assertAlmostEqual(ctleout.misfit(fs, zf, ze), 0.03, places=9)
        self.assertAlmostEqual(ctleout.misfit(fs, ze, zf), 1 / 0.97 - 1, places=9)

    def test_empty_band_or_zero_raises(self):
        with self.assertRaises(ctleout.ZoutError):
            ctleout.misfit(np.array([50e9]), np.array([1.0 + 0j]), np.array([1.0 + 0j]))
        with self.assertRaises(ctleout.ZoutError):
            ctleout.misfit(np.array([1e9]), np.array([0j]), np.array([1.0 + 0j]))
        with self.assertRaises(ctleout.ZoutError):
            ctleout.misfit(np.array([1e9]), np.array([np.nan + 0j]), np.array([1.0 + 0j]))


class ReadAndCheck(TempDirCase):
    def write(self, rows, head=" frequency zf zf ze ze"):
        p = self.dir / "zout.txt"
        p.write_text(head + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in r) for r in rows) + "\n")
        return p

    def test_interpolates_at_the_check_frequencies(self):
        f = np.logspace(7, np.log10(2e11), 60)
        zf = 1000.0 - f / 1e9            # a known line in f, real; the instance's 2 % above
        p = self.write([[x, a, -1.0, 1.02 * a, -1.02] for x, a in zip(f, zf)])
        fs, a, b = ctleout.read_zout(p)
        np.testing.assert_allclose(fs, ctleout.ZOUT_F)
        np.testing.assert_allclose(a.real, 1000.0 - fs / 1e9, rtol=2e-3)
        np.testing.assert_allclose(a.imag, -1.0)
        np.testing.assert_allclose(b.real / a.real, 1.02, rtol=1e-9)
        self.assertAlmostEqual(ctleout.misfit(fs, a, b), 0.02, places=4)

    def test_missing_short_or_garbled_raises(self):
        with self.assertRaises(ctleout.ZoutError):
            ctleout.read_zout(self.dir / "none.txt")
        f = np.logspace(7, np.log10(2e11), 10)
        p = self.write([[x, 1.0, 0.0, 1.0] for x in f])                  # a column short
        with self.assertRaises(ctleout.ZoutError):
            ctleout.read_zout(p)
        p = self.dir / "zout.txt"
        p.write_text(" frequency zf zf ze ze\n1e7 1 0 1 x\n")
        with self.assertRaises(ctleout.ZoutError):
            ctleout.read_zout(p)
        p = self.write([[x, 1.0, 0.0, 1.0, 0.0] for x in np.logspace(7, 10, 10)])   # stops at 10 GHz
        with self.assertRaises(ctleout.ZoutError):
            ctleout.read_zout(p)

    def test_check_fails_over_the_tolerance(self):
        fs = np.array(ctleout.ZOUT_F)
        zf = np.full(fs.shape, 600.0 + 0j)
        for k, ok in ((1.04, True), (1.06, False), (0.94, False)):
            with mock.patch.object(ctleout, "zout", return_value=(fs, zf, zf * k)):
                if ok:
                    m, _ = ctleout.check("", 0.7, self.dir, 0.5)
                    self.assertAlmostEqual(m, 0.04, places=9)
                else:
                    with self.assertRaises(ctleout.ZoutError):
                        ctleout.check("", 0.7, self.dir, 0.5)


if __name__ == "__main__":
    unittest.main()
