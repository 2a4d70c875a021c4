"""The CTLE curve measurements' known-answer checks (scripts/unmurk/ctle.py selftest).

A synthetic single-zero, single-pole stage has exact gains at DC, 3 and 6.25 GHz;
the figures taken from its curve must match them to 0.05 dB, with the signs of
the boost and the slope right; garbled, short, missing and empty data files must
raise.  No ngspice run is involved.
"""
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import ctle  # noqa: E402


class CtleCurves(unittest.TestCase):
    def test_selftest(self):
        with tempfile.TemporaryDirectory() as d:
            self.assertGreaterEqual(ctle.selftest(d), 11)


if __name__ == "__main__":
    unittest.main()
