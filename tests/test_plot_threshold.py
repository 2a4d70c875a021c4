"""Tests of the threshold plot's reading (scripts/plot_threshold.py): a bank's trip points from its
log's decision records as the bench judges them (the middle of the highest 0 and the lowest 1),
the codes a bank leaves unbracketed taken from its retry's log in order; a missing retry log, a
retry log with nothing to retry, a garbled record, a header without vdd fail; the figures
compared with the bench's printed ones (each of unequal values, either way, fails)."""
import sys
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_threshold as pt  # noqa: E402

VDD = 0.7


def rec_log(folder, name, records):
    """records: one list of (level V, decided 1) a slicer, in the bank's order."""
    d = folder / name
    d.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: bank"]
    for i, rec in enumerate(records):
        for k, (x, one) in enumerate(rec):
            lines.append(f"REC {i} {k} {x / 2:.9g} {VDD if one else 1e-6:.6g}")
    (d / f"{name}.log").write_text("\n".join(lines) + "\n")


class Banks(TempDirCase):
    def test_trips_and_retry_order(self):
        # three codes; the second is not bracketed (both decisions 1), its retry brackets it
        rec_log(self.dir, "pilot", [[(0.010, 0), (0.012, 1)], [(0.020, 1), (0.022, 1)], [(-0.030, 1), (-0.034, 0)]])
        rec_log(self.dir, "pilot_retry", [[(0.016, 0), (0.018, 1), (0.017, 0)]])
        got = pt.bank(self.dir, "pilot", [5, 9, -7], VDD)
        self.assertAlmostEqual(got[5][0], 0.011)
        self.assertAlmostEqual(got[5][1], 0.002)
        self.assertAlmostEqual(got[9][0], 0.0175)       # between the highest 0 (17 mV) and the lowest 1
        self.assertAlmostEqual(got[9][1], 0.001)
        self.assertAlmostEqual(got[-7][0], -0.032)     # a negative trip keeps its sign

    def test_missing_retry_fails(self):
        rec_log(self.dir, "main", [[(0.010, 0), (0.012, 1)], [(0.020, 0), (0.022, 0)]])
        with self.assertRaisesRegex(ValueError, "no trip point"):
            pt.bank(self.dir, "main", [1, 2], VDD)

    def test_retry_without_codes_fails(self):
        rec_log(self.dir, "main", [[(0.010, 0), (0.012, 1)]])
        rec_log(self.dir, "main_retry", [[(0.010, 0), (0.012, 1)]])
        with self.assertRaisesRegex(ValueError, "no code left"):
            pt.bank(self.dir, "main", [1], VDD)

    def test_garbled_records_fail(self):
        rec_log(self.dir, "main", [[(0.010, 1), (0.012, 0)]])     # 1 below a 0: a swapped sign
        with self.assertRaises(ValueError):
            pt.bank(self.dir, "main", [1], VDD)
        rec_log(self.dir, "main", [[(0.010, 0), (0.012, 1)]])
        with self.assertRaises(ValueError):
            pt.bank(self.dir, "main", [1, 2], VDD)                # a slicer with no record
        (self.dir / "main" / "main.log").write_text("REC 0 0 nan 0.7\nREC 0 1 0.006 0\n")
        with self.assertRaises(ValueError):
            pt.bank(self.dir, "main", [1], VDD)

    def test_supply(self):
        (self.dir / "header.spice").write_text("* corner\n.param vdd=0.665\n.param rscale=1.0\n")
        self.assertAlmostEqual(pt.supply_v(self.dir), 0.665)
        (self.dir / "header.spice").write_text("* corner\n.param rscale=1.0\n")
        with self.assertRaisesRegex(ValueError, "vdd"):
            pt.supply_v(self.dir)


class Printed(TempDirCase):
    FIGS = dict(trip_p63_mv=116.649, trip_m63_mv=-116.931, trip_0_mv=-0.008, step_mv=1.881, range_mv=116.649,
                resolution_mv=0.900, gain_min=1.0253, gain_max=1.0292)

    def test_equal_passes_unequal_fails_either_way(self):
        pt.check_printed(dict(self.FIGS), dict(self.FIGS), self.dir)
        for key in self.FIGS:
            for d in (+0.01, -0.01):
                figs = dict(self.FIGS)
                figs[key] += d
                with self.assertRaisesRegex(ValueError, key):
                    pt.check_printed(figs, self.FIGS, self.dir)
