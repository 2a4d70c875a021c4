"""A test case with a temporary folder of its own (self.dir), removed after each test."""
import tempfile
import unittest
from pathlib import Path


class TempDirCase(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.dir = Path(self.tmp.name)

    def tearDown(self):
        self.tmp.cleanup()
