"""Tests of `make plots`'s driver (scripts/plot_all.py): with no run folder every plot is named as
not drawn with the command that makes its folder and the exit is 0; a present folder that is
garbled fails the run (exit 1) and is named; a plot of several corners draws without the missing
ones, names them, and goes into the partial folder, not the plots' own; a folder given in another form than CORNER=FOLDER, or an unknown step to
skip, fails."""
import subprocess
import sys
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_all.py"
KINDS = ("lane", "model", "threshold", "mismatch", "flow")


class Driver(TempDirCase):
    def run_all(self, folders, *extra):
        args = [sys.executable, str(SCRIPT), "--out-dir", str(self.dir / "out"), "--partial-dir",
                str(self.dir / "partial"), "--skip", "channel,ctle"]
        for kind, pairs in folders.items():
            for c, d in pairs.items():
                args += [f"--{kind}", f"{c}={d}"]
        return subprocess.run(args + list(extra), capture_output=True, text=True, cwd=ROOT)

    def nowhere(self):
        return {k: {c: self.dir / "none" / k / c for c in (("tt",) if k == "flow" else ("tt", "ss", "ff"))}
                for k in KINDS}

    def test_no_folders_draws_nothing_and_passes(self):
        r = self.run_all(self.nowhere())
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        out = r.stdout
        self.assertIn("plots: 0 drawn, 10 not drawn (no run folder), 0 failed, 3 skipped", out)
        self.assertIn("eye_ctle_ss.png: not drawn, no lane run at ss", out)
        self.assertIn("(make lane-corners)", out)
        self.assertIn("training_16db_tt.png: not drawn, no model run at tt", out)
        self.assertIn("(make model)", out)
        self.assertIn("threshold_dac.png: not drawn, no threshold run at tt, ss, ff", out)
        self.assertIn("logic_layout.png: not drawn, no flow run at tt", out)
        # one line a plot
        self.assertEqual(sum("threshold_dac.png: not drawn" in ln for ln in out.splitlines()), 1)

    def test_run_dir_hint(self):
        r = self.run_all(self.nowhere(), "--run-dir", str(self.dir / "run"))
        self.assertEqual(r.returncode, 0)
        self.assertIn("make signoff", r.stdout)

    def test_garbled_folder_fails(self):
        f = self.nowhere()
        lane_ss = self.dir / "lane_ss"
        lane_ss.mkdir()
        (lane_ss / "eye.json").write_text('{"corner": "ss"')
        f["lane"]["ss"] = lane_ss
        r = self.run_all(f)
        self.assertEqual(r.returncode, 1, r.stdout)
        self.assertIn("eye_ctle_ss.png: FAILED", r.stdout)
        self.assertIn("1 failed", r.stdout)
        self.assertIn("plot_eye: FAILED", r.stderr)

    def test_some_corners_missing(self):
        f = self.nowhere()
        thr = self.dir / "thr_tt"
        thr.mkdir()                      # present but empty: the script runs and fails
        f["threshold"]["tt"] = thr
        r = self.run_all(f)
        self.assertIn(f"threshold_dac.png: drawn without ss, ff into {self.dir / 'partial'}/ (not "
                      f"{self.dir / 'out'}/: it does not replace a plot of every corner), no threshold run at ss, ff",
                      r.stdout)
        # the script is given the partial folder, not the plots' own: a full plot there stays
        self.assertIn(f"{self.dir / 'partial' / 'threshold_dac.png'}: FAILED", r.stdout)
        self.assertFalse((self.dir / "out" / "threshold_dac.png").exists())
        self.assertEqual(r.returncode, 1)

    def test_bad_arguments_fail(self):
        r = subprocess.run([sys.executable, str(SCRIPT), "--lane", str(self.dir)], capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("CORNER=FOLDER", r.stderr)
        r = subprocess.run([sys.executable, str(SCRIPT), "--skip", "eyes"], capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("no such step", r.stderr)
