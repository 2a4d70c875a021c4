"""Known-answer tests of the longer sweeps' own arithmetic (scripts/lock_sweep.py,
scripts/seed_spread.py, scripts/unmurk/sweeps.py): LOCK_CFG's value, the status at a floor,
the H floor's choice, the seed spread, the reset values read from the RTL."""
import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from unmurk import rnm, sweeps  # noqa: E402


def _load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ls = _load("lock_sweep")
ss = _load("seed_spread")


def row(h, eye, status=4, v=14):
    return dict(status=status, v=v, h=h, eye_adapted_ui=eye)


class LockCfg(unittest.TestCase):
    def test_fields(self):
        self.assertEqual(ls.lock_cfg(0, 0, 14), 0x0E0000)
        self.assertEqual(ls.lock_cfg(14, 12, 14), 0x0E0C0E)
        self.assertEqual(ls.lock_cfg(11, 9, 1), 0x01090B)     # V and H not swapped
        for bad in ((64, 0, 14), (0, -1, 14), (0, 0, 32)):
            with self.assertRaises(ValueError):
                ls.lock_cfg(*bad)


class StatusAtFloors(unittest.TestCase):
    def test_floor_refuses_below_either(self):
        self.assertEqual(ls.status_at(row(11, 0.5), 14, 12), 12)          # H below
        self.assertEqual(ls.status_at(row(12, 0.5), 14, 12), 4)           # at the floor: passes
        self.assertEqual(ls.status_at(row(20, 0.5, v=7), 14, 12), 12)     # V halved
        self.assertEqual(ls.status_at(row(20, 0.5, status=13), 14, 12), 13)
        self.assertEqual(ls.status_at(row(5, 0.2, status=13), 14, 12), 12)  # the floor comes first
        self.assertEqual(ls.status_at(row(5, 0.0, status=11), 14, 12), 11)  # a time-out stays


class HFloor(unittest.TestCase):
    def test_lowest_good_h_in_both_orders(self):
        # offsets (eye - 2H/64) in the band: 0.40 - 9/32 = 0.11875, 0.30 - 8/32 = 0.05, 0.45 - 10/32 = 0.1375
        rows = [row(19, 0.74), row(9, 0.40), row(8, 0.30), row(10, 0.45)]
        for rs in (rows, list(reversed(rows))):
            c = ls.choose_h_floor(rs)
            self.assertEqual((c["good_h"], c["bad_h"], c["n_band"]), (9, 8, 3))
            self.assertAlmostEqual(c["d_max"], 0.1375)
            self.assertAlmostEqual(c["d_min"], 0.05)
            self.assertEqual(c["h_at_spec"], 6)            # (0.35 - 0.1375) x 32 = 6.8
            self.assertEqual(c["floor"], 6)

    def test_good_h_wins_when_lower(self):
        c = ls.choose_h_floor([row(3, 0.36), row(19, 0.74)])     # 0.36 - 6/64 = 0.266: h_at_spec 2
        self.assertEqual((c["good_h"], c["h_at_spec"], c["floor"]), (3, 2, 2))
        c = ls.choose_h_floor([row(4, 0.36), row(19, 0.74)])     # 0.36 - 0.125 = 0.235: 3.68 -> 3
        self.assertEqual((c["good_h"], c["h_at_spec"], c["floor"]), (4, 3, 3))

    def test_failed_lock_check_counts_as_bad(self):
        c = ls.choose_h_floor([row(19, 0.74), row(11, 0.5, status=13)])
        self.assertEqual((c["good_h"], c["bad_h"]), (11, 11))
        self.assertEqual(len(c["failed_accepted"]), 1)

    def test_no_good_eye(self):
        c = ls.choose_h_floor([row(4, 0.2)])
        self.assertEqual((c["floor"], c["good_h"], c["bad_h"]), (None, None, 4))
        self.assertIsNone(ls.choose_h_floor([])["floor"])


class Join(unittest.TestCase):
    def test_trainings_take_their_channels_eyes(self):
        w = {f"{b},{p}": 0.1 for b in range(16) for p in range(8)}
        w["15,0"], w["14,0"] = 0.60, 0.55
        w2 = dict(w, **{"15,0": 0.30})
        res = [dict(kind="sweep", corner="tt", db=24, widths=w, cpu_s=5.0),
               dict(kind="sweep", corner="ss", db=24, widths=w2, cpu_s=6.0),
               dict(kind="train", corner="ss", db=24, seed=1, status=4, boost=15, pw=0, h=5, exe="x"),
               dict(kind="train", corner="tt", db=24, seed=2, status=13, boost=14, pw=0, h=10)]
        rows = ls.join(res)
        self.assertEqual(len(rows), 2)
        ss_, tt = rows
        self.assertAlmostEqual(ss_["eye_adapted_ui"], 0.30)
        self.assertAlmostEqual(ss_["eye_best_ui"], 0.55)
        self.assertEqual(ss_["best_code"], [14, 0])
        self.assertAlmostEqual(tt["eye_adapted_ui"], 0.55)
        self.assertAlmostEqual(tt["mask_ui"], 20 / 64)
        self.assertEqual(tt["sweep_cpu_s"], 5.0)
        self.assertNotIn("exe", ss_)
        with self.assertRaises(KeyError):                       # a training without its sweep
            ls.join(res[2:])


class SeedSpread(unittest.TestCase):
    def test_spread_known_answer(self):
        self.assertEqual(ss.spread({1: (0.02,), 2: (0.05,), 3: (0.01,)}), (0.01, 0.05, 0.05 - 0.01))
        with self.assertRaises(ValueError):
            ss.spread({})

    def test_gaps_from_sweep_and_trainings(self):
        widths = {f"{b},{p}": 0.0 for b in range(16) for p in range(8)}
        widths["3,1"], widths["4,0"] = 0.80, 0.75
        rows = [dict(kind="sweep", corner="tt", db=8, widths=widths),
                dict(kind="train", corner="tt", db=8, seed=1, status=4, boost=4, pw=0),
                dict(kind="train", corner="tt", db=8, seed=2, status=4, boost=3, pw=1),
                dict(kind="train", corner="tt", db=8, seed=3, status=12, boost=3, pw=1)]
        g = ss.gaps(rows)[("tt", 8)]
        self.assertAlmostEqual(g[1][0], 0.05, places=9)
        self.assertAlmostEqual(g[2][0], 0.0, places=9)
        self.assertAlmostEqual(g[3][0], 0.80, places=9)       # not locked: the best width
        self.assertEqual(g[1][3], (3, 1))


class ResetValues(unittest.TestCase):
    def test_read_and_missing(self):
        d = Path(tempfile.mkdtemp())
        (d / "regs.sv").write_text("  localparam logic [5:0]  HminReset      = 6'd9;\n"
                                   "  localparam logic [4:0]  ChkLogReset    = 5'd14;\n")
        self.assertEqual(sweeps.reset_value("HminReset", d / "regs.sv"), 9)
        self.assertEqual(sweeps.reset_value("ChkLogReset", d / "regs.sv"), 14)
        with self.assertRaises(ValueError):
            sweeps.reset_value("VminReset", d / "regs.sv")
        self.assertGreater(sweeps.reset_value("VminReset"), 0)


class ChannelArg(unittest.TestCase):
    def test_further_channels_pass_and_garbage_fails(self):
        self.assertEqual(rnm._channel(16), "+channel=16")
        self.assertEqual(rnm._channel(24), "+channel=24")
        for bad in (0, 100, "16", 16.0, True):
            with self.assertRaises(ValueError):
                rnm._channel(bad)


if __name__ == "__main__":
    unittest.main()
