"""The lane's progress: ngspice's progress lines read while it runs (scripts/unmurk/ngspice.py)
and the time left at the rate so far (benches/lane.py, time_left_s)."""
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
from unmurk import ngspice  # noqa: E402
import lane  # noqa: E402


class Reference(unittest.TestCase):
    TEXT = ("Doing analysis at TEMP = 27.000000\n"
            " Reference value :  3.15253e-09\r Reference value :  6.58913e-09\r"
            " Reference value :  1.96726e-07\rNo. of Data Rows : 1234\n")

    def test_last_of_several(self):
        self.assertEqual(ngspice.last_reference(self.TEXT), 1.96726e-07)

    def test_none_without_progress_lines(self):
        self.assertIsNone(ngspice.last_reference("Doing analysis\nNo. of Data Rows : 12\n"))
        self.assertIsNone(ngspice.last_reference(""))

    def test_garbled_number_fails(self):
        with self.assertRaises(ngspice.SpiceError):
            ngspice.last_reference(" Reference value :  1.2e-0e9\r")

    def test_stripped_from_the_log(self):
        out = ngspice.without_reference(self.TEXT)
        self.assertNotIn("Reference", out)
        self.assertEqual(out, "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1234\n")


class TimeLeft(unittest.TestCase):
    def test_known_answer(self):
        # a quarter of 40 ns in 300 s: three times as long again
        self.assertAlmostEqual(lane.time_left_s(300.0, 10e-9, 40e-9), 900.0)
        self.assertAlmostEqual(lane.time_left_s(300.0, 30e-9, 40e-9), 100.0)
        self.assertEqual(lane.time_left_s(300.0, 40e-9, 40e-9), 0.0)

    def test_unknown_or_outside(self):
        self.assertIsNone(lane.time_left_s(300.0, None, 40e-9))
        self.assertIsNone(lane.time_left_s(300.0, 0.0, 40e-9))
        self.assertIsNone(lane.time_left_s(300.0, 41e-9, 40e-9))
        self.assertIsNone(lane.time_left_s(300.0, -1e-9, 40e-9))


if __name__ == "__main__":
    unittest.main()
