"""Tests of the rule that voids an ngspice run from its log (scripts/unmurk/ngspice.py).

The logs are short made-up excerpts in ngspice's own wording: a clean run, the
operating-point homotopy whose trial warnings are allowed when it completes,
and the cases that must void the run.
"""
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import ngspice  # noqa: E402
from unmurk.ngspice import bad_lines  # noqa: E402
from tests.tempdir import TempDirCase  # noqa: E402


class BadLines(unittest.TestCase):
    def test_clean_log(self):
        log = "Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\nv(a) = 1.0\n"
        self.assertEqual(bad_lines(log), [])

    def test_completed_homotopy_allows_its_trials(self):
        log = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check node n.x1.nmn0#t\n\n"
               "Warning: Dynamic gmin stepping failed\n"
               "Note: Starting true gmin stepping\n"
               "Warning: True gmin stepping failed\n"
               "Note: Starting source stepping\n"
               "Note: Source stepping completed\n"
               "Doing analysis at TEMP = 27.000000\n")
        self.assertEqual(bad_lines(log), [])

    def test_newton_try_before_a_completed_homotopy(self):
        log = ("Initial Transient Solution\n"
               "Warning: singular matrix:  check node n.xsa.nmn4#t\n\n"
               "Note: Starting dynamic gmin stepping\n"
               "Note: Dynamic gmin stepping completed\n")
        self.assertEqual(bad_lines(log), [])

    def test_newton_try_not_followed_by_a_homotopy(self):
        log = ("Warning: singular matrix:  check node n.xsa.nmn4#t\n"
               "Doing analysis at TEMP = 27.000000\n")
        self.assertEqual(bad_lines(log), ["Warning: singular matrix:  check node n.xsa.nmn4#t"])

    def test_homotopy_that_never_completes(self):
        log = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check node n.x1.nmn0#t\n")
        bad = bad_lines(log)
        self.assertIn("Warning: singular matrix:  check node n.x1.nmn0#t", bad)
        self.assertIn("an operating-point homotopy did not complete", bad)

    def test_homotopy_interrupted_by_other_output(self):
        log = ("Note: Starting dynamic gmin stepping\n"
               "Warning: singular matrix:  check node a\n"
               "Doing analysis at TEMP = 27.000000\n"
               "Note: Dynamic gmin stepping completed\n")
        self.assertEqual(bad_lines(log), ["Warning: singular matrix:  check node a"])

    def test_singular_matrix_outside_a_homotopy(self):
        log = "Doing analysis\nWarning: singular matrix:  check node x.di_n\n"
        self.assertEqual(bad_lines(log), ["Warning: singular matrix:  check node x.di_n"])

    def test_errors_void_the_run_even_after_a_homotopy(self):
        log = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
               "Error: no such vector v(q)\n")
        self.assertEqual(bad_lines(log), ["Error: no such vector v(q)"])

    def test_timestep_too_small(self):
        self.assertEqual(len(bad_lines("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")), 1)


if __name__ == "__main__":
    unittest.main()


class SpiceInit(TempDirCase):
    """The .spiceinit: the kit's OSDI model and one thread; rewriting it leaves the same
    whole file (never empty), and a stale text is replaced."""

    def test_written_whole_and_kept(self):
        ngspice.write_spiceinit(self.dir)
        p = self.dir / ".spiceinit"
        text = p.read_text()
        self.assertIn("osdi ", text)
        self.assertIn("set num_threads=1", text)
        ino = p.stat().st_ino
        ngspice.write_spiceinit(self.dir)          # same text: the file is left as it is
        self.assertEqual(p.stat().st_ino, ino)
        p.write_text("stale\n")
        ngspice.write_spiceinit(self.dir)
        self.assertEqual(p.read_text(), text)
        self.assertEqual([f.name for f in self.dir.iterdir() if f.name.endswith(".tmp")], [])

    def test_threads_of_one_process_write_at_once(self):
        """Many threads of one process (one process id) writing a folder's first .spiceinit at
        once: every call returns, the file is whole, no temporary file is left."""
        import threading
        errors = []
        start = threading.Barrier(8)

        def one():
            start.wait()
            try:
                ngspice.write_spiceinit(self.dir)
            except Exception as e:      # noqa: BLE001  (any failure of a call fails the test)
                errors.append(e)
        for _ in range(20):
            p = self.dir / ".spiceinit"
            if p.exists():
                p.unlink()
            ts = [threading.Thread(target=one) for _ in range(8)]
            for t in ts:
                t.start()
            for t in ts:
                t.join()
            self.assertEqual(errors, [])
            self.assertIn("osdi ", p.read_text())
        self.assertEqual([f.name for f in self.dir.iterdir() if f.name.endswith(".tmp")], [])
