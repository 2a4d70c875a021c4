"""The check of the programs that a bench needs (scripts/unmurk/tools.py)."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import tools  # noqa: E402


class Tools(unittest.TestCase):
    def setUp(self):
        # a PATH of one folder holding one program, "have", and nothing else
        self.tmp = tempfile.TemporaryDirectory()
        prog = Path(self.tmp.name) / "have"
        prog.write_text("#!/bin/sh\n")
        prog.chmod(0o755)
        self.env = mock.patch.dict(os.environ, {"PATH": self.tmp.name})
        self.env.start()

    def tearDown(self):
        self.env.stop()
        self.tmp.cleanup()

    def test_missing_in_order(self):
        self.assertEqual(tools.missing(["have", "nokit_b", "nokit_a"]), ["nokit_b", "nokit_a"])
        self.assertEqual(tools.missing(["nokit_a", "have", "nokit_b"]), ["nokit_a", "nokit_b"])
        self.assertEqual(tools.missing([]), [])

    def test_alternatives(self):
        self.assertEqual(tools.missing(["nokit_cc|have"]), [])
        self.assertEqual(tools.missing(["have|nokit_cc"]), [])
        self.assertEqual(tools.missing(["nokit_cc|nokit_gcc"]), ["nokit_cc|nokit_gcc"])

    def test_garbled_entries_fail(self):
        for bad in ([""], ["have|"], ["two words"], "ngspice"):
            with self.assertRaises(tools.ToolsError):
                tools.missing(bad)

    def test_need_exits_with_one_line(self):
        err = io.StringIO()
        with redirect_stderr(err), self.assertRaises(SystemExit) as cm:
            tools.need("lane", ["have", "ngspice", "c++|g++"])
        self.assertEqual(cm.exception.code, 2)
        lines = err.getvalue().splitlines()
        self.assertEqual(len(lines), 1)
        self.assertEqual(lines[0], "lane: needs ngspice (the transistor runs), c++ or g++ (Verilator's builds), "
                                   "not found on PATH")

    def test_need_passes_when_all_present(self):
        err = io.StringIO()
        with redirect_stderr(err):
            self.assertIsNone(tools.need("lane", ["have"]))
        self.assertEqual(err.getvalue(), "")


ROOT = Path(__file__).resolve().parents[1]


class BenchTable(unittest.TestCase):
    def test_the_table_is_each_bench_own_list(self):
        # every bench's need() call, as its source has it, against BENCH_TOOLS
        import ast
        seen = {}
        for src in sorted((ROOT / "benches").glob("*.py")):
            for node in ast.walk(ast.parse(src.read_text())):
                if (isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute)
                        and node.func.attr == "need" and getattr(node.func.value, "id", "") == "tools"):
                    name = ast.literal_eval(node.args[0])
                    seen[name] = (ast.literal_eval(node.args[1]) if not isinstance(node.args[1], ast.Subscript)
                                  else tools.BENCH_TOOLS[name])
        for b, want in tools.BENCH_TOOLS.items():
            if b == "flow":
                continue                                   # the flow bench checks its own programs
            self.assertIn(b, seen, f"bench {b}: no tools.need call in benches/")
            self.assertEqual(seen[b], want, f"bench {b}")

    def test_main(self):
        prog = Path(self.tmp.name) / "have"
        with mock.patch.dict(tools.BENCH_TOOLS, {"small": ["have"], "big": ["have", "nokit_sim"]}):
            self.assertEqual(tools.main(["small"]), 0)
            err = io.StringIO()
            with redirect_stderr(err), self.assertRaises(SystemExit) as cm:
                tools.main(["small", "big"])
            self.assertEqual(cm.exception.code, 2)
            self.assertIn("big: needs nokit_sim", err.getvalue())
            with redirect_stderr(io.StringIO()):
                self.assertEqual(tools.main(["nokit_bench"]), 2)   # an unknown bench
                self.assertEqual(tools.main([]), 2)                # none named
        self.assertTrue(prog.exists())

    setUp = Tools.setUp
    tearDown = Tools.tearDown


if __name__ == "__main__":
    unittest.main()
