"""Tests of scripts/eye_levels.py: a lane folder's CTLE output levels from its eye.json and lane.dat
(a known triangle wave: +-100 mV differential peaks, +-50 mV at the centres 20 ps off the
peaks), the two sides' difference taken in the right order; a missing file or column fails."""
import io
import json
import sys
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

import numpy as np

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import eye_levels as el  # noqa: E402

UI = 80e-12


class Folder(TempDirCase):
    def write(self, centre=20e-12, cols=("v(xrx.ctle_out_p)", "v(xrx.ctle_out_n)")):
        t = np.arange(0, 6 * UI + 1e-15, 1e-12)
        k = np.floor(t / UI).astype(int)
        frac = (t - k * UI) / UI
        vd = np.where(k % 2 == 0, 0.1, -0.1) * (1 - np.abs(2 * frac - 1))     # peaks mid-UI
        vp, vn = 0.5 + vd / 2, 0.5 - vd / 2
        with open(self.dir / "lane.dat", "w") as f:
            f.write("time " + " ".join(cols) + "\n")
            for row in zip(t, vp, vn):
                f.write(" ".join(f"{x:.12e}" for x in row) + "\n")
        (self.dir / "eye.json").write_text(json.dumps(dict(corner="ss", ui_s=UI, first_bit_s=UI, centre_s=centre,
                                                           bits=4)))

    def test_known_answer(self):
        self.write()
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(el.main([str(self.dir)]), 0)
        text = out.getvalue()
        self.assertIn("corner = ss\n", text)
        self.assertIn("ctle_out_high_mv = 100.0\n", text)
        self.assertIn("ctle_out_low_mv = -100.0\n", text)
        self.assertIn("ctle_out_ppd_mv = 200.0\n", text)
        self.assertIn("ctle_out_inner_mv = 50.0\n", text)        # 20 ps into an 80 ps triangle: half its peak
        self.assertIn("ctle_out_centre_low_mv = -50.0\n", text)   # p - n, not n - p: UI 1 (odd) is negative

    def test_missing_input_fails(self):
        self.write(cols=("v(xrx.ctle_out_p)", "v(other)"))
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(el.main([str(self.dir)]), 1)
        self.write()
        (self.dir / "eye.json").write_text('{"corner": "ss"}')
        with redirect_stderr(io.StringIO()), redirect_stdout(io.StringIO()):
            self.assertEqual(el.main([str(self.dir)]), 1)
            self.assertEqual(el.main([str(self.dir / "none")]), 1)
            self.assertEqual(el.main([]), 1)
