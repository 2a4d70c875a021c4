"""Known-answer tests of the waveform table reader and the level crossings
(scripts/unmurk/wave.py).

A triangle wave has its crossings at times worked by hand; rising and falling
must not swap, a level off the middle must move them the right way, and a
missing, garbled or ragged table must raise.  The tables are written here.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tests.tempdir import TempDirCase  # noqa: E402
from unmurk.ngspice import SpiceError  # noqa: E402
from unmurk.wave import crossings, read_table  # noqa: E402

# a triangle 0 -> 1 -> 0 -> 1 with corners at 0, 10, 20, 30 ps (sampled every 1 ps)
T = np.arange(0, 31) * 1e-12
V = np.interp(T, [0, 10e-12, 20e-12, 30e-12], [0, 1, 0, 1])


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        np.testing.assert_allclose(crossings(T, V, 0.5, "r"), [5e-12, 25e-12], atol=1e-18)
        np.testing.assert_allclose(crossings(T, V, 0.5, "f"), [15e-12], atol=1e-18)
        np.testing.assert_allclose(crossings(T, V, 0.5, "a"), [5e-12, 15e-12, 25e-12], atol=1e-18)

    def test_level_off_the_middle(self):
        # at 0.8 the rising crossings come later and the falling one earlier
        np.testing.assert_allclose(crossings(T, V, 0.8, "r"), [8e-12, 28e-12], atol=1e-18)
        np.testing.assert_allclose(crossings(T, V, 0.8, "f"), [12e-12], atol=1e-18)

    def test_interpolates_between_samples(self):
        t = np.array([0.0, 1.0, 2.0])
        np.testing.assert_allclose(crossings(t, np.array([0.0, 0.25, 1.0]), 0.5, "r"), [1 + 1 / 3])

    def test_no_crossing(self):
        self.assertEqual(len(crossings(T, V, 2.0, "a")), 0)

    def test_bad_input_raises(self):
        for args in [(T, V[:-1], 0.5), (T[::-1], V, 0.5), (T, np.where(T > 5e-12, np.nan, V), 0.5), (T[:1], V[:1], 0.5)]:
            with self.assertRaises(ValueError):
                crossings(*args)
        with self.assertRaises(ValueError):
            crossings(T, V, 0.5, "rise")


class Table(TempDirCase):
    def write(self, text):
        p = self.dir / "w.txt"
        p.write_text(text)
        return p

    def test_reads_names_and_columns(self):
        p = self.write(" time V(a) i(vvdd)\n 0 0.5 -1e-3\n 1e-12 0.6 -2e-3\n 2e-12 0.7 -3e-3\n")
        w = read_table(p, required=["v(a)"])
        np.testing.assert_allclose(w["time"], [0, 1e-12, 2e-12])
        np.testing.assert_allclose(w["v(a)"], [0.5, 0.6, 0.7])
        np.testing.assert_allclose(w["i(vvdd)"], [-1e-3, -2e-3, -3e-3])

    def test_bad_tables_raise(self):
        bad = ["",
               " time v(a)\n 0 0.5\n 1e-12 abc\n",
               " time v(a)\n 0 0.5 0.1\n 1e-12 0.6 0.2\n",
               " v(a) time\n 0.5 0\n 0.6 1e-12\n",
               " time v(a)\n 1e-12 0.5\n 0 0.6\n",
               " time v(a)\n 0 nan\n 1e-12 0.6\n"]
        for text in bad:
            with self.assertRaises(SpiceError, msg=text):
                read_table(self.write(text))
        with self.assertRaises(SpiceError):
            read_table(self.dir / "none.txt")
        with self.assertRaises(SpiceError):
            read_table(self.write(" time v(a)\n 0 0.5\n 1e-12 0.6\n"), required=["v(b)"])


if __name__ == "__main__":
    unittest.main()
