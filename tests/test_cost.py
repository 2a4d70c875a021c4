"""scripts/unmurk/cost.py: a bench's cost at its exit, and the cost log's summary for .ci/run."""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702
import os
import subprocess
import unittest

from unmurk import cost
from tests.tempdir import TempDirCase

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "cost"
ROOT = pathlib.Path(__file__).resolve().parents[1]


class Summary(unittest.TestCase):
    def test_known_log(self):
        lines, total = cost.summarise(cost.read_log(CASES / "four_runs.tsv"))
        self.assertAlmostEqual(total, 2100.0 + 1900.5 + 1000.0 + 900.0)
        # the benches' own runs first, each bench summed over its corners; the fault's apart
        self.assertIn("lane", lines[0])
        self.assertIn("4000 CPU s", lines[0])
        self.assertIn("ss 1900, tt 2100", lines[0])
        self.assertTrue(lines[1].startswith("bench") and "model" in lines[1] and " 900 CPU s" in lines[1])
        self.assertTrue(lines[2].startswith("fault strongarm_trim_sign") and "1000 CPU s" in lines[2])
        self.assertIn("5900 CPU s", lines[3])

    def test_where(self):
        self.assertEqual(cost.where_run("build/signoff/u/spec/lane/tt"), "bench")
        self.assertEqual(cost.where_run("build/signoff/u/faults/x_y/run/spec/lane/tt"), "fault x_y")

    def test_garbled_records_fail(self):
        for name in ("six_fields.tsv", "not_a_number.tsv"):
            with self.assertRaises(cost.CostLogError):
                cost.read_log(CASES / name)

    def test_missing_log_fails(self):
        r = subprocess.run([sys.executable, str(ROOT / "scripts" / "unmurk" / "cost.py"), str(CASES / "none.tsv")],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


class Track(TempDirCase):
    def test_a_child_counts(self):
        """A bench that burns about a CPU second in a child logs at least that, and no more than
        its wall time allows."""
        log = self.dir / "cost.tsv"
        code = ("import sys, subprocess; sys.path.insert(0, %r); from unmurk import cost; cost.track('probe'); "
                "subprocess.run([sys.executable, '-c', 'import time\\nt=time.process_time()\\n"
                "while time.process_time() - t < 1.0: pass'])" % str(ROOT / "scripts"))
        env = dict(os.environ, UNMURK_COST_LOG=str(log), SIGNOFF_CORNER="ss", SIGNOFF_DIR="run/spec/probe/ss")
        r = subprocess.run([sys.executable, "-c", code], env=env, capture_output=True, text=True)
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertIn("cost: bench probe, corner ss:", r.stderr)
        (rec,) = cost.read_log(log)
        self.assertEqual((rec["bench"], rec["corner"], rec["run_folder"]), ("probe", "ss", "run/spec/probe/ss"))
        self.assertGreaterEqual(rec["cpu_s"], 0.95)
        self.assertLessEqual(rec["cpu_s"], rec["wall_s"] + 0.5)


if __name__ == "__main__":
    unittest.main()
