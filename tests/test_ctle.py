"""Known-answer tests of the CTLE curve measurements (scripts/unmurk/ctle.py).

A synthetic stage k (1 + s/wz) / (1 + s/wp), fz = 1 GHz, fp = 10 GHz, k = 0.5,
written as an ac data file, has exact gains at DC, 3 and 6.25 GHz: the figures
taken from its curve must match them to 0.05 dB (a factor of 2 in a frequency,
or a swapped 3/6.25 GHz pair, is many times that), with the boost and the slope
of the right sign.  Garbled, short, ragged, empty and missing files must raise.
No ngspice run is involved.
"""
import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from tests.tempdir import TempDirCase  # noqa: E402
from unmurk import ctle  # noqa: E402
from unmurk.ngspice import SpiceError  # noqa: E402

FZ, FP, K = 1e9, 10e9, 0.5
F = np.logspace(np.log10(ctle.F_START), np.log10(ctle.F_STOP), ctle.N_POINTS)


def exact_db(x):
    return 20 * np.log10(abs(K * (1 + 1j * x / FZ) / (1 + 1j * x / FP)))


class Curves(TempDirCase):
    def test_figures_of_a_known_stage(self):
        h = K * (1 + 1j * F / FZ) / (1 + 1j * F / FP)
        path = self.dir / "ok.txt"
        np.savetxt(path, np.column_stack([F, h.real, h.imag]))
        r = ctle.figures(*ctle.read_curve(path))
        for got, want in ((r["dc_db"], exact_db(ctle.F_START)), (r["g3_db"], exact_db(3e9)),
                          (r["g625_db"], exact_db(6.25e9)),
                          (ctle.boost_db(r), exact_db(6.25e9) - exact_db(ctle.F_START)),
                          (ctle.slope_db(r), exact_db(3e9) - exact_db(6.25e9))):
            self.assertAlmostEqual(got, want, delta=0.05)
        self.assertGreater(ctle.boost_db(r), 10)
        self.assertLess(ctle.slope_db(r), -3)

    def test_bad_files_raise(self):
        bad = {"garbled.txt": "1e6 0.5 0.0\n2e6 abc 0.1\n",
               "short.txt": "\n".join(f"{x:g} 0.5 0.0" for x in F[:10]) + "\n",
               "cols.txt": "\n".join(f"{x:g} 0.5" for x in F) + "\n",
               "empty.txt": ""}
        for name, text in bad.items():
            (self.dir / name).write_text(text)
        for name in list(bad) + ["missing.txt"]:
            with self.assertRaises(SpiceError, msg=name):
                ctle.read_curve(self.dir / name)


if __name__ == "__main__":
    unittest.main()


class OpNodeset(unittest.TestCase):
    """The `.nodeset` line from an operating point's `print all`: node voltages only, each
    with its value; garbled or empty dumps raise."""

    DUMP = ("b0 = 3.683335581051e-10\n"
            "n.xbias.nref#di = 1.999999403839e-08\n"
            "vvdd#branch = -1.54e-03\n"
            "xctle.mid_p = 5.296642e-01\n"
            "out_n = -2.5e-01\n")

    def test_node_voltages_only(self):
        line = ctle.parse_op_nodes(self.DUMP)
        self.assertTrue(line.startswith(".nodeset "))
        self.assertEqual(line.split()[1:], ["v(b0)=3.683335581e-10", "v(xctle.mid_p)=0.5296642",
                                            "v(out_n)=-0.25"])

    def test_garbled_value_raises(self):
        with self.assertRaises(SpiceError):
            ctle.parse_op_nodes("out_p = 0.5x\n")
        with self.assertRaises(SpiceError):
            ctle.parse_op_nodes("out_p = nan\n")

    def test_empty_dump_raises(self):
        with self.assertRaises(SpiceError):
            ctle.parse_op_nodes("")
        with self.assertRaises(SpiceError):
            ctle.parse_op_nodes("vvdd#branch = 1e-3\n")

    def test_ac_deck_saves_the_nodes_of_its_gains(self):
        import re
        d = ctle.deck_text([(3, 1), (9, 0)], cells="* cells\n", mid=True)
        body = d.split(".control")[1]
        self.assertEqual(body.count("\nsave "), 1)
        save = body.index("\nsave ")
        self.assertLess(body.index("print ctle_ua"), save)        # the operating point keeps every node
        self.assertLess(save, body.index("ac dec"))
        saved = body[save:].split("\n")[1].split()[1:]
        self.assertEqual(tuple(saved), ctle.AC_SAVE)
        read = set(re.findall(r"v\((\S+?)\)", body[save:]))
        self.assertTrue(read, "no node read after the save")
        self.assertLessEqual(read, set(saved))                     # every node the sweeps read is saved
        for other in (dict(noise=(2e5, 2e11, 20)), dict(dc=(0.5, 0.6, 0.01)), dict(op_nodes="dump.txt")):
            self.assertNotIn("\nsave ", ctle.deck_text([(3, 1)], cells="* cells\n", **other))

    def test_deck_with_a_nodeset_starts_from_it(self):
        d = ctle.deck_text([(3, 1)], cells="* cells\n", nodeset=".nodeset v(out_p)=0.5")
        self.assertIn(".nodeset v(out_p)=0.5", d)
        self.assertNotIn("noopiter", d)
        self.assertNotIn("klu", d.lower().split(".control")[0].split("ctle.sp")[-1])
        op = ctle.deck_text([(3, 1), (4, 0)], cells="* cells\n", op_nodes="dump.txt")
        self.assertIn("print all > dump.txt", op)
        self.assertNotIn("ac dec", op)
