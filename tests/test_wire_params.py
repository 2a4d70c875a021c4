"""Tests of the wire loads between blocks (scripts/unmurk/ngspice.py, wire_param_lines and
header_text): each parameter defaults to cwire, a value that the corner header sets wins, and
an unknown name or a garbled header fails."""
import os
import re
import subprocess
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import ngspice  # noqa: E402

HEADER = """* ss cw_ctle_out=2e-15
.include kit/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 105
.param vdd=0.665
.param rscale=1.15
.param cscale=1.15
.param cwire=1.5e-16
.param vt_sigma=0.01
"""


def params(lines):
    out = {}
    for ln in lines:
        m = re.fullmatch(r"\.param (\w+)=(.*)", ln)
        assert m, ln
        out[m.group(1)] = m.group(2)
    return out


class WireParams(unittest.TestCase):
    def test_defaults_are_cwire(self):
        p = params(ngspice.wire_param_lines(HEADER))
        self.assertEqual(sorted(p), sorted(ngspice.WIRE_PARAMS))
        self.assertTrue(all(v == ngspice.WIRE_DEFAULTS.get(k, "{cwire}") for k, v in p.items()))
        # the DFE's feedback net defaults to its floorplan estimate, every other net to cwire
        self.assertEqual(p["cw_dfe_fb"], "7.6e-16")
        self.assertEqual(sum(v != "{cwire}" for v in p.values()), 1)

    def test_a_value_in_the_header_wins(self):
        h = HEADER + ".param cw_ctle_out=2e-15\n.param cw_ctle_mid=3e-15\n"
        p = params(ngspice.wire_param_lines(h))
        self.assertNotIn("cw_ctle_out", p)
        self.assertNotIn("cw_ctle_mid", p)
        self.assertEqual(p["cw_ref"], "{cwire}")
        self.assertEqual(len(p), len(ngspice.WIRE_PARAMS) - 2)

    def test_unknown_name_fails(self):
        with self.assertRaises(ngspice.SpiceError) as cm:
            ngspice.wire_param_lines(HEADER + ".param cw_ctle_ot=2e-15\n")
        self.assertIn("cw_ctle_ot", str(cm.exception))

    def test_garbled_header_fails(self):
        for bad in (".param cw_ctle_out 2e-15\n", ".param cw_ctle_out=two\n", ".param cw_ref=-1e-15\n",
                    ".param cw_ref=nan\n", ".param cw_ref=1e-15\n.param cw_ref=2e-15\n",
                    ".param a=1 b=2\n"):
            with self.subTest(bad=bad), self.assertRaises(ngspice.SpiceError):
                ngspice.wire_param_lines(HEADER + bad)
        with self.assertRaises(ngspice.SpiceError):
            ngspice.wire_param_lines(HEADER.replace(".param cwire=1.5e-16\n", ""))

    def test_signoff_header_gets_the_defaults_after_it(self):
        path = Path(self._tmp()) / "header.spice"
        path.write_text(HEADER + ".param cw_ctle_out=2e-15\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": str(path), "SIGNOFF_CORNER": "ss"}):
            text = ngspice.header_text()
        self.assertTrue(text.startswith(HEADER + ".param cw_ctle_out=2e-15\n"))
        self.assertEqual(text.count("cw_ctle_out"), 2)    # the comment line and the header's value
        self.assertIn(".param cw_ctle_mid={cwire}\n", text)

    def test_by_hand_header_sets_every_default(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith(("SIGNOFF_", "UNMURK_"))}
        env["UNMURK_CORNER"] = "tt"
        with mock.patch.dict(os.environ, env, clear=True):
            ngspice._told_by_hand = True
            try:
                text = ngspice.header_text()
            finally:
                ngspice._told_by_hand = False
        for n in ngspice.WIRE_PARAMS:
            self.assertIn(f".param {n}={ngspice.WIRE_DEFAULTS.get(n, '{cwire}')}\n", text)
        self.assertIn(".param cwire=1.5e-16\n", text)

    def test_every_parameter_is_used_and_every_use_is_known(self):
        # each name is read by some deck, and no deck reads a cw_ name that has no default
        used = set()
        for d in ("circuits", "benches", "scripts/unmurk"):
            for f in (ROOT / d).rglob("*"):
                if f.suffix in (".sp", ".py") and f.name != "ngspice.py":
                    used |= set(re.findall(r"\{(cw_[a-z0-9_]+)\}", f.read_text()))
        self.assertEqual(used, set(ngspice.WIRE_PARAMS))

    def test_ngspice_reads_the_header_value_and_the_default(self):
        # a deck as the benches write it: the header, its defaults, two wire loads
        h = HEADER.replace(".include kit/asap7/models/ngspice/7nm_SS.pm\n", "") \
            + ".param cw_ctle_out=2e-15\n"
        deck = "\n".join(["* wire parameter check", h, *ngspice.wire_param_lines(h),
                          "Cwo a 0 {cw_ctle_out}", "Cwr a 0 {cw_ref}", "R1 a 0 1k", ".control", "op",
                          "print @cwo[capacitance] @cwr[capacitance]", ".endc", ".end", ""])
        d = Path(self._tmp())
        (d / "t.sp").write_text(deck)
        r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, text=True, timeout=60)
        got = dict(re.findall(r"@(cw\w)\[capacitance\]\s*=\s*(\S+)", r.stdout))
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        self.assertAlmostEqual(float(got["cwo"]), 2e-15, delta=1e-21)     # the header's value
        self.assertAlmostEqual(float(got["cwr"]), 1.5e-16, delta=1e-21)   # cwire

    def _tmp(self):
        import tempfile
        d = tempfile.TemporaryDirectory()
        self.addCleanup(d.cleanup)
        return d.name


if __name__ == "__main__":
    unittest.main()
