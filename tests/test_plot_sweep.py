"""Tests of the sweep plot's check against the model bench's log (scripts/plot_sweep.py): the
adapted code's width, the best width and the gap equal to their printed digits pass; each one
unequal, above or below, fails naming it; a log without them fails."""
import sys
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_sweep as ps  # noqa: E402

LOG = "adapt_gap_16db_ui = 0.0200\neye_adapted_16db_ui = 0.8538\neye_best_16db_ui = 0.8738\n"


class CheckLog(TempDirCase):
    def test_equal_passes_unequal_fails(self):
        (self.dir / "command.log").write_text(LOG)
        r = dict(folder=self.dir, adapted=0.85381, best_w=0.87379, gap=0.01998)
        ps.check_log(r)
        for key, name in (("adapted", "eye_adapted_16db_ui"), ("best_w", "eye_best_16db_ui"),
                          ("gap", "adapt_gap_16db_ui")):
            for d in (+0.001, -0.001):
                bad = dict(r)
                bad[key] += d
                with self.assertRaisesRegex(ValueError, name):
                    ps.check_log(bad)

    def test_missing_log_or_key_fails(self):
        r = dict(folder=self.dir, adapted=0.8538, best_w=0.8738, gap=0.02)
        with self.assertRaises(ValueError):
            ps.check_log(r)
        (self.dir / "command.log").write_text("eye_adapted_16db_ui = 0.8538\n")
        with self.assertRaisesRegex(ValueError, "eye_best_16db_ui"):
            ps.check_log(r)
