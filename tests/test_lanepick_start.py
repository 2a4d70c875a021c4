"""Known-answer tests of the lane's start (scripts/unmurk/lanepick.py): the bench clocks'
quiet start (start_envelope, clock_source start_s) and the lane deck's clock lines: the
envelope is exactly 0 at t = 0 and exactly 1 from its rise's end on (at any later time:
nothing to overflow), a known value inside the rise, the enveloped clock equal to the plain
one to the last bit after the rise (its mid-edges where they were), in Python and in
ngspice; a rise of no time fails.  The DC run and its nodeset (dc_run_deck, dc_nodeset,
with_nodeset): the elements left out with their continuation lines, the control block and
the klu word replaced, the known node voltages of a small deck back from ngspice; an
element that is not in the deck, a deck with no control block, or a DC run that does not
converge fails."""
import os
import re
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import lanepick, ngspice, wave  # noqa: E402
from tests.tempdir import TempDirCase  # noqa: E402

VDD = 0.7
RISE = 200e-12


def b_value(line, t):
    """The value of a B-source line `Bname n+ n- V=expr` at the times t, by numpy, reading
    the expression as ngspice does (u2: its argument clamped to [0, 1])."""
    m = re.match(r"^B\S+ \S+ \S+ V=(.*)$", line.strip())
    if not m:
        raise ValueError(f"not a B-source voltage line: {line!r}")
    names = dict(u2=lambda x: np.clip(x, 0.0, 1.0), tanh=np.tanh, sin=np.sin, pi=np.pi,
                 time=np.asarray(t, dtype=float))
    return eval(m.group(1), {"__builtins__": {}}, names)  # noqa: S307 (a test's own deck line)


def env_value(t, start_s=RISE):
    return b_value(f"Be e 0 V={lanepick.start_envelope(start_s)}", t)


class Envelope(unittest.TestCase):
    def test_zero_at_start_one_after_rise(self):
        self.assertEqual(float(env_value(0.0)), 0.0)
        late = np.array([RISE, 1.0001 * RISE, 0.5e-9, 30e-9, 1e-6, 1.0, 1e6, 1e9])
        self.assertTrue(np.all(env_value(late) == 1.0))
        self.assertTrue(np.all(np.isfinite(env_value(late))))

    def test_known_values_in_the_rise(self):
        # the quintic smoothstep: s(1/4) = 53/512, s(1/2) = 1/2, s(3/4) = 459/512
        self.assertAlmostEqual(float(env_value(RISE / 4)), 53 / 512, delta=1e-12)
        self.assertAlmostEqual(float(env_value(RISE / 2)), 0.5, delta=1e-12)
        self.assertAlmostEqual(float(env_value(3 * RISE / 4)), 459 / 512, delta=1e-12)
        t = np.linspace(0, RISE, 2001)
        e = env_value(t)
        self.assertTrue(np.all(np.diff(e) >= 0))
        self.assertTrue(np.all((e >= 0) & (e <= 1)))
        # flat at both ends: the first steps move it by about 10 (dt/RISE)^3
        self.assertLess(float(e[1]), 20 * (1 / 2000) ** 3)
        self.assertLess(1 - float(e[-2]), 20 * (1 / 2000) ** 3)

    def test_a_rise_of_no_time_fails(self):
        for bad in (0.0, -1e-12, float("nan")):
            with self.assertRaises(ValueError):
                lanepick.start_envelope(bad)
        with self.assertRaises(ValueError):
            lanepick.clock_source("ck", 10e-12, VDD, start_s=0.0)


class Clock(unittest.TestCase):
    def test_plain_clock_unchanged(self):
        line = lanepick.clock_source("ck", 30e-12, VDD).splitlines()[0]
        self.assertNotIn("u2", line)
        self.assertEqual(line, "Bck ck_s 0 V=0.7/2*(1+tanh(2.3276*sin(2*pi*6.2500000e+09*(time-4.2500000e-11)))"
                               "/tanh(2.3276))")

    def test_quiet_clock_low_at_start_and_equal_after_rise(self):
        for delay in (0.0, 30e-12, 77e-12, 150e-12):
            q = lanepick.clock_source("ck", delay, VDD, start_s=RISE).splitlines()
            p = lanepick.clock_source("ck", delay, VDD).splitlines()
            self.assertEqual(q[1], p[1])                  # the same 50 ohm
            self.assertEqual(float(b_value(q[0], 0.0)), 0.0)
            t = np.linspace(RISE, RISE + 20 * lanepick.T_CK, 20001)
            self.assertTrue(np.array_equal(b_value(q[0], t), b_value(p[0], t)))
            t0 = np.linspace(0, RISE, 4001)
            vq = b_value(q[0], t0)
            self.assertTrue(np.all((vq >= 0) & (vq <= VDD + 1e-12)))
        # the plain clock at t = 0 is not low at every phase (here near its top); the quiet one is
        self.assertGreater(float(b_value(lanepick.clock_source("ck", 77e-12, VDD).splitlines()[0], 0.0)), 0.5)


class LaneDeck(unittest.TestCase):
    def test_every_bench_clock_starts_quiet(self):
        os.environ.setdefault("UNMURK_CORNER", "tt")
        import lane
        sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
        deck = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, VDD, (0, 0, 0, 0), 0,
                               -3e-12, 3e-12)
        clocks = [ln for ln in deck.splitlines() if re.match(r"^Bck_(i|ib|ea|eb) ", ln)]
        self.assertEqual(len(clocks), 4)
        self.assertLess(lane.CLOCK_START_S, lane.T_RESET - 100e-12)
        t = np.linspace(lane.CLOCK_START_S, lane.CLOCK_START_S + 4 * lanepick.T_CK, 4001)
        for ln in clocks:
            self.assertEqual(float(b_value(ln, 0.0)), 0.0)
            name = ln.split()[0][1:]
            delay = float(re.search(r"time-([0-9.e+-]+)\)", ln).group(1)) - lanepick.EDGE_0_100 / 2
            plain = lanepick.clock_source(name, delay, VDD).splitlines()[0]
            self.assertTrue(np.allclose(b_value(ln, t), b_value(plain, t), atol=1e-12, rtol=0))
        # its DC run: every element it leaves out is in the deck, the slice stays whole
        dc = lanepick.dc_run_deck(deck, lane.DC_RUN_LEAVES_OUT, "nodes.txt").splitlines()
        firsts = [ln.split()[0].lower() for ln in dc if ln.strip()]
        for name in lane.DC_RUN_LEAVES_OUT:
            self.assertNotIn(name.lower(), firsts)
        self.assertIn("xrx", firsts)
        k = firsts.index("xrx")
        self.assertEqual(firsts[k + 1:k + 4], ["+"] * 3)   # its three continuation lines
        self.assertEqual(sum(ln.startswith("Bck_") for ln in dc), 4)
        self.assertFalse(any(ln.lower().startswith("tran ") or ln.lower().startswith("circbyline") for ln in dc))


SMALL = """* a divider behind a transmitter and a coupling capacitor
V1 a 0 1
R1 a b 1k
R2 b 0 3k
Vtx t 0 PWL(0 0 1n 0.5
+ 2n 0.5)
Rtx t u 50
Cac u b 1n
.options klu
.control
tran 1p 1n
echo small done
.endc
.end
"""


class DcRun(unittest.TestCase):
    def test_deck_text(self):
        d = lanepick.dc_run_deck(SMALL, ("Vtx", "Rtx", "Cac"), "nodes.txt")
        self.assertNotIn("Vtx", d)
        self.assertNotIn("+ 2n", d)                      # the continuation went with its line
        self.assertNotIn("Cac", d)
        self.assertIn("R2 b 0 3k", d)
        self.assertNotIn("klu", d)
        self.assertNotIn("tran 1p", d)
        self.assertIn("print all > nodes.txt", d)
        self.assertIn(lanepick.OP_DONE, d)
        self.assertEqual(d.count(".control"), 1)
        self.assertTrue(d.rstrip().endswith(".end"))
        self.assertIn(".options klu", lanepick.dc_run_deck(SMALL, ("Vtx",), "n.txt", klu=True))

    def test_missing_element_fails(self):
        with self.assertRaises(ngspice.SpiceError):
            lanepick.dc_run_deck(SMALL, ("Vtx", "Xch"), "nodes.txt")

    def test_with_nodeset(self):
        d = lanepick.with_nodeset(SMALL, ".nodeset v(b)=0.75")
        lines = d.splitlines()
        self.assertEqual(lines[lines.index(".control") - 1], ".nodeset v(b)=0.75")
        with self.assertRaises(ValueError):
            lanepick.with_nodeset(SMALL, "v(b)=0.75")
        with self.assertRaises(ValueError):
            lanepick.with_nodeset("* no control\nR1 a 0 1\n.end\n", ".nodeset v(a)=0")


class InNgspice(TempDirCase):
    """The same source in ngspice: 0 V at the operating point, the plain clock's values and
    mid-edges from the rise's end on, nothing out of range up to 10 ns."""

    def test_ngspice_quiet_clock(self):
        delay, stop = 30e-12, 10e-9
        q = lanepick.clock_source("cq", delay, VDD, start_s=RISE)
        p = lanepick.clock_source("cp", delay, VDD)
        deck = "\n".join([
            "* quiet-start clock against the plain one", q, p,
            "Rlq cq 0 1meg", "Rlp cp 0 1meg",
            ".control", "op", "print v(cq_s) v(cp_s)",
            f"tran 0.2p {stop * 1e12:.0f}p 0 0.5p",
            f"meas tran dmax max_at v(cq_s) from={RISE * 1e12:.0f}p to={stop * 1e12:.0f}p",
            "let dd = abs(v(cq_s) - v(cp_s))",
            f"meas tran diff max dd from={RISE * 1e12:.0f}p to={stop * 1e12:.0f}p",
            "meas tran vlo min v(cq_s)", "meas tran vhi max v(cq_s)",
            "wrdata quiet.dat v(cq_s) v(cp_s)",
            "echo quiet done", ".endc", ".end"]) + "\n"
        log = ngspice.run(deck, self.dir, name="quiet", done_marker="quiet done")
        op = dict(re.findall(r"^v\((c[qp]_s)\)\s*=\s*([-+0-9.eE]+)", log, re.M))
        self.assertEqual(float(op["cq_s"]), 0.0)
        self.assertGreater(float(op["cp_s"]), 0.0)   # the plain one is not low at this phase
        m = ngspice.measures(log, ["diff", "vlo", "vhi"])
        self.assertLess(m["diff"], 1e-12)
        self.assertGreaterEqual(m["vlo"], -1e-12)
        self.assertLessEqual(m["vhi"], VDD + 1e-9)
        t, (vq, vp) = ngspice.read_wrdata(self.dir / "quiet.dat", 2)
        rq = wave.crossings(t, vq, VDD / 2, "r")
        rq = rq[rq > RISE]
        t_mid = delay + lanepick.EDGE_0_100 / 2
        n = np.round((rq - t_mid) / lanepick.T_CK)
        self.assertGreater(len(rq), 55)
        self.assertLess(np.max(np.abs(rq - (t_mid + n * lanepick.T_CK))), 0.01e-12)

    def test_dc_nodeset_known_divider(self):
        ns = lanepick.dc_nodeset(SMALL, self.dir, ("Vtx", "Rtx", "Cac"), name="small_dc")
        vals = dict(re.findall(r"v\(([^)]+)\)=([-+0-9.eE]+)", ns))
        self.assertAlmostEqual(float(vals["b"]), 0.75, delta=1e-9)
        self.assertAlmostEqual(float(vals["a"]), 1.0, delta=1e-12)
        self.assertNotIn("t", vals)                      # left out: no such node in the DC run
        self.assertNotIn("u", vals)
        # the transient deck starts from it and runs
        log = ngspice.run(lanepick.with_nodeset(SMALL, ns), self.dir, name="small", done_marker="small done")
        self.assertNotIn("stepping", log.lower())

    def test_dc_run_that_fails_raises(self):
        bad = SMALL.replace("R2 b 0 3k", "R2 b 0 3k\nC9 f 0 1p\nR9 f g 1k")   # f, g float at DC
        with self.assertRaises(ngspice.SpiceError):
            lanepick.dc_nodeset(bad, self.dir, ("Vtx", "Rtx", "Cac"), name="bad_dc")


if __name__ == "__main__":
    unittest.main()
