"""Tests of the plots' captions (scripts/unmurk/plotinfo.py): a run folder named by its path
inside the git checkout that holds it and that checkout's commit, never a path of the machine;
"with changes" when a tracked file differs; the folders of one checkout named together; a
folder in no checkout by its last two names; the caption broken into lines of the width."""
import subprocess
import sys
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import plotinfo  # noqa: E402


def git(top, *args):
    return subprocess.run(["git", "-C", str(top), "-c", "user.name=t", "-c", "user.email=t@t", *args],
                          capture_output=True, text=True, check=True).stdout.strip()


class Where(TempDirCase):
    def setUp(self):
        super().setUp()
        self.top = self.dir / "checkout"
        (self.top / "build" / "run" / "spec" / "lane").mkdir(parents=True)
        (self.top / "file.txt").write_text("a\n")
        git(self.top, "init", "-q")
        git(self.top, "add", "file.txt")
        git(self.top, "commit", "-q", "-m", "one")
        self.head = git(self.top, "rev-parse", "--short", "HEAD")

    def test_folder_in_its_checkout(self):
        f = self.top / "build" / "run" / "spec" / "lane"
        (f / "tt").mkdir()
        text = plotinfo.where([f / "tt"])
        self.assertEqual(text, f"build/run/spec/lane/tt in a checkout at {self.head}")
        self.assertNotIn(str(self.dir), text)

    def test_with_changes(self):
        (self.top / "file.txt").write_text("b\n")
        self.assertEqual(plotinfo.commit(self.top), f"{self.head} with changes")
        self.assertIn("with changes", plotinfo.where([self.top / "build"]))

    def test_folders_together(self):
        lane = self.top / "build" / "run" / "spec" / "lane"
        dirs = [lane / c for c in ("tt", "ss", "ff")]
        for d in dirs:
            d.mkdir()
        self.assertEqual(plotinfo.where(dirs), f"build/run/spec/lane/{{tt, ss, ff}} in a checkout at {self.head}")

    def test_folder_in_no_checkout(self):
        d = self.dir / "loose" / "model" / "tt"
        d.mkdir(parents=True)
        text = plotinfo.where([d])
        self.assertEqual(text, ".../model/tt (in no git checkout)")

    def test_caption_lines(self):
        d = self.top / "build"
        cap = plotinfo.caption([d], run="CI abc1234", how="a rather long description " * 4, width=60)
        lines = cap.split("\n")
        self.assertGreater(len(lines), 1)
        self.assertTrue(all(len(ln) <= 60 for ln in lines), lines)
        self.assertTrue(cap.startswith("run CI abc1234; a rather"))
        self.assertIn(f"build in a checkout at {self.head}", cap.replace("\n", " "))
        self.assertIn("drawn on commit", cap.replace("\n", " "))
