"""Tests of the CTLE corners' plot (scripts/plot_ctle_corners.py): the bench's figures computed again
from known curves (a peak at 15 GHz for boost 15, 10 GHz for boost 8; a boost that grows with the
code), the check against the printed figures passing on equal ones and failing on a peak frequency
doubled or a boost of the wrong sign; a missing code, a garbled file, a grid that misses 6.25 GHz,
and a corner given twice failing; the corners drawn in the order tt, ss, ff."""
import json
import sys
from pathlib import Path

import numpy as np

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import plot_ctle_corners as pc  # noqa: E402
import ctle_ac  # noqa: E402

F = np.logspace(6, np.log10(40e9), 185)


def curve(b, pw, scale=1.0):
    """A gain curve: -3 dB at DC, a bump of (b + 1) x scale dB whose peak sits at 15 GHz (boost
    15), 10 GHz (boost 8) or 12 GHz (every other boost), the peak width code widening it."""
    fp = {15: 15e9, 8: 10e9}.get(b, 12e9)
    x = np.log10(F / fp)
    width = 0.8 + 0.05 * pw
    return -3.0 + (b + 1) * scale * np.exp(-(x / width) ** 2)


def write_run(folder, corner, scale=1.0, printed=None, drop=None):
    codes = [(b, 0) for b in range(16)] + [(b, 7) for b in range(16)] + [(8, pw) for pw in range(1, 7)]
    d = {f"{b},{pw}": list(curve(b, pw, scale)) for b, pw in codes if (b, pw) != drop}
    folder.mkdir(parents=True, exist_ok=True)
    run = dict(corner=corner, f_hz=list(F), codes=d, printed={})
    (folder / "curves.json").write_text(json.dumps(run))
    if printed is None:     # the bench's figures: those the curves give, printed to 3 decimals
        printed = {k: f"{v:.3f}" for k, v in pc.figures(pc.read_curves(folder)).items()}
    run["printed"] = printed
    (folder / "curves.json").write_text(json.dumps(run))
    return printed


class Corners(TempDirCase):
    def test_known_figures(self):
        write_run(self.dir / "tt", "tt")
        fg = pc.figures(pc.read_curves(self.dir / "tt"))
        self.assertAlmostEqual(fg["peak_freq_b15_ghz"], 15.0, delta=0.15)
        self.assertAlmostEqual(fg["peak_freq_b8_ghz"], 10.0, delta=0.1)
        self.assertAlmostEqual(fg["peak_gain_b15_db"], -3 + 16, delta=0.02)
        # the boost at the highest codes: gain at 6.25 GHz over DC, positive and near 16 x the bump there
        want = 16 * np.exp(-(np.log10(6.25 / 15) / 1.15) ** 2)
        self.assertAlmostEqual(fg["boost_highest_db"], want, delta=0.02)
        self.assertGreater(fg["boost_highest_db"], fg["boost_lowest_db"])
        self.assertGreater(fg["peak_width_shift_db"], 0)        # the wider code's slope is smaller

    def test_printed_figures_checked(self):
        printed = write_run(self.dir / "tt", "tt")
        pc.load([self.dir / "tt"])                                # equal: passes
        for key, bad in (("peak_freq_b15_ghz", 2 * float(printed["peak_freq_b15_ghz"])),
                         ("boost_highest_db", -float(printed["boost_highest_db"])),
                         ("peak_width_shift_db", float(printed["peak_width_shift_db"]) + 0.002)):
            wrong = dict(printed, **{key: f"{bad:.3f}"})
            write_run(self.dir / "tt", "tt", printed=wrong)
            with self.assertRaises(pc.PlotError):
                pc.load([self.dir / "tt"])
        write_run(self.dir / "tt", "tt", printed={k: v for k, v in printed.items() if k != "peak_gain_b8_db"})
        with self.assertRaises(pc.PlotError):                     # a figure the bench did not print
            pc.load([self.dir / "tt"])

    def test_bad_input_fails(self):
        write_run(self.dir / "a", "tt", drop=(15, 7), printed={})
        with self.assertRaises(pc.PlotError):
            pc.read_curves(self.dir / "a")
        (self.dir / "b").mkdir()
        (self.dir / "b" / "curves.json").write_text('{"corner": "tt", "f_hz": [1, 2')
        with self.assertRaises(pc.PlotError):
            pc.read_curves(self.dir / "b")
        with self.assertRaises(pc.PlotError):
            pc.read_curves(self.dir / "nothing_here")
        write_run(self.dir / "c", "tt")
        d = json.loads((self.dir / "c" / "curves.json").read_text())
        d["f_hz"] = list(np.logspace(6, 9, 185))                  # the grid stops at 1 GHz
        (self.dir / "c" / "curves.json").write_text(json.dumps(d))
        with self.assertRaises(pc.PlotError):
            pc.read_curves(self.dir / "c")
        write_run(self.dir / "d", "tt")
        write_run(self.dir / "e", "tt")
        with self.assertRaises(pc.PlotError):                     # one corner twice
            pc.load([self.dir / "d", self.dir / "e"])

    def test_order_and_draw(self):
        write_run(self.dir / "ff", "ff", scale=1.1)
        write_run(self.dir / "tt", "tt")
        write_run(self.dir / "ss", "ss", scale=0.8)
        loaded = pc.load([self.dir / "ff", self.dir / "tt", self.dir / "ss"])
        self.assertEqual([c for c, *_ in loaded], ["tt", "ss", "ff"])
        self.assertLess(loaded[1][2]["boost_highest_db"], loaded[0][2]["boost_highest_db"])   # ss below tt
        out = self.dir / "out" / "ctle_corners.png"
        self.assertEqual(pc.main([str(self.dir / "ff"), str(self.dir / "tt"), str(self.dir / "ss"),
                                  "--out", str(out)]), 0)
        self.assertGreater(out.stat().st_size, 10000)
        self.assertEqual(pc.main([str(self.dir / "nothing"), "--out", str(out)]), 1)

    def test_the_bench_writes_what_the_plot_reads(self):
        # ctle_ac.write_curves on the bench's own result form, read back by the plot unchanged
        codes = [(b, 0) for b in range(16)] + [(b, 7) for b in range(16)] + [(8, pw) for pw in range(1, 7)]
        res = {c: dict(f=F, db=curve(*c)) for c in codes}
        path = self.dir / "run" / "curves.json"
        path.parent.mkdir()
        ctle_ac.write_curves(path, res, "ss", {"boost_highest_db": "1.000"})
        run = pc.read_curves(path.parent)
        self.assertEqual(run["corner"], "ss")
        self.assertEqual(run["printed"], {"boost_highest_db": "1.000"})
        np.testing.assert_allclose(run["codes"][(15, 7)]["db"], curve(15, 7), rtol=0, atol=1e-12)
        np.testing.assert_array_equal(run["f"], F)
        res[(3, 0)] = dict(f=F * 1.01, db=curve(3, 0))            # one code on another grid
        with self.assertRaises(SystemExit):
            ctle_ac.write_curves(path, res, "ss", {})
