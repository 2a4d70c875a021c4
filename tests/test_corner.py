"""Tests of the corner check of the benches' runs (scripts/unmurk/ngspice.py).

Outside sign-off a bench takes its corner from UNMURK_CORNER: an unknown one must
fail with the names of the corners that exist (never a KeyError), and a run by hand
must say on stderr that it is outside sign-off.  `nokit` is a made-up corner name.
"""
import contextlib
import io
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from unmurk import ngspice  # noqa: E402


def env_without_signoff(**extra):
    env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "UNMURK_"))}
    env.update(extra)
    return env


class CornerCheck(unittest.TestCase):
    def setUp(self):
        ngspice._told_by_hand = False

    def tearDown(self):
        ngspice._told_by_hand = False

    def call(self, fn, *args, **env):
        err = io.StringIO()
        with mock.patch.dict(os.environ, env_without_signoff(**env), clear=True), \
                contextlib.redirect_stderr(err):
            return fn(*args), err.getvalue()

    def test_unknown_corner_names_the_corners(self):
        for fn, args in ((ngspice.corner_name, ()), (ngspice.corner_value, ("vdd",)),
                         (ngspice.header_text, ())):
            with self.subTest(fn=fn.__name__):
                with self.assertRaises(ngspice.CornerError) as cm:
                    self.call(fn, *args, UNMURK_CORNER="nokit")
                msg = str(cm.exception)
                self.assertIn("'nokit'", msg)
                for name in ("tt", "ss", "ff"):
                    self.assertIn(name, msg)
                self.assertNotIsInstance(cm.exception, KeyError)

    def test_unknown_corner_exits_non_zero(self):
        with self.assertRaises(SystemExit) as cm:
            self.call(ngspice.corner_value, "temp", UNMURK_CORNER="xx")
        self.assertNotIn(cm.exception.code, (0, None))

    def test_known_corners_take_their_values(self):
        # unequal values in both directions: ss is the low supply and the hot end, ff the reverse
        self.assertEqual(self.call(ngspice.corner_value, "vdd", UNMURK_CORNER="ss")[0], 0.665)
        self.assertEqual(self.call(ngspice.corner_value, "vdd", UNMURK_CORNER="ff")[0], 0.735)
        self.assertEqual(self.call(ngspice.corner_value, "temp", UNMURK_CORNER="ss")[0], 105.0)
        self.assertEqual(self.call(ngspice.corner_value, "temp", UNMURK_CORNER="ff")[0], -10.0)

    def test_default_is_tt(self):
        self.assertEqual(self.call(ngspice.corner_name)[0], "tt")

    def test_by_hand_says_so_once(self):
        name, err = self.call(ngspice.corner_name, UNMURK_CORNER="ss")
        self.assertEqual(name, "ss")
        self.assertIn("outside sign-off", err)
        self.assertIn("not sign-off figures", err)
        self.assertIn("corner ss", err)
        _, again = self.call(ngspice.corner_name, UNMURK_CORNER="ss")
        self.assertEqual(again, "")

    def test_under_signoff_silent_and_unchecked_name(self):
        # signoff owns its corners: its name is taken as given, its values from its variables
        name, err = self.call(ngspice.corner_name, SIGNOFF_CORNER="nokit")
        self.assertEqual((name, err), ("nokit", ""))
        v, err = self.call(ngspice.corner_value, "vdd", SIGNOFF_CORNER="nokit", SIGNOFF_VDD="0.5")
        self.assertEqual((v, err), (0.5, ""))

    def test_under_signoff_missing_value_of_unknown_corner_fails(self):
        with self.assertRaises(ngspice.CornerError) as cm:
            self.call(ngspice.corner_value, "vt_sigma", SIGNOFF_CORNER="nokit")
        self.assertIn("tt, ss, ff", str(cm.exception))


if __name__ == "__main__":
    unittest.main()
