"""Known-answer tests of the lane's start (scripts/unmurk/lanepick.py): the bench clocks'
quiet start (start_envelope, clock_source start_s) and the lane deck's clock lines: the
envelope is exactly 0 at t = 0 and exactly 1 from its rise's end on (at any later time:
nothing to overflow), a known value inside the rise, the enveloped clock equal to the plain
one to the last bit after the rise (its mid-edges where they were), in Python and in
ngspice; a rise of no time fails.  The DC run and its nodeset (dc_run_deck, dc_nodeset,
with_nodeset): the elements left out with their continuation lines, the control block and
the klu word replaced, the known node voltages of a small deck back from ngspice; an
element that is not in the deck, a deck with no control block, or a DC run that does not
converge fails.  The DC run's methods in turn (dc_solve: plain Newton, then gmin stepping,
then source stepping, the one that converged returned).  The defined latch states: the list of
the slice's bistables (slice_latches) addresses every latch of the four slicers, the four
deserialisers and the divider by hierarchical node, found in the lane's own deck
(check_latch_list), the ties in the DC run only; a node or an instance that is not in the deck
fails; a symmetric latch pair in ngspice is metastable without its tie and at a logic level with
it; the mid-rail check (check_latch_states) passes a clean solution and fails one with a node
at 0.38 V (naming it and its voltage) and one without a listed node."""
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


CASES = ROOT / "tests" / "cases"


def lane_deck():
    os.environ.setdefault("UNMURK_CORNER", "tt")
    import lane
    sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
    return lane, lane.build_deck(ngspice.cells_text(lane.CELLS), sent, lane.T_RESET, 1e-9, 15, 0, 37e-12, VDD,
                                 (0, 0, 0, 0), 0, -3e-12, 3e-12)


class LatchList(unittest.TestCase):
    def test_every_bistable_instance_and_its_latches(self):
        lat = lanepick.slice_latches()
        insts = {lt["tie"].rsplit(".", 1)[0] for lt in lat}
        self.assertEqual(insts, {f"xrx.{i}" for i in ("xsde", "xsdo", "xsea", "xseb", "xdse", "xdso", "xdsa", "xdsb",
                                                     "xdiv")})
        # 1 latch a slicer; 2 a flip-flop: 11 flip-flops in deser_1to4d, 13 in deser_1to4, 2 in clk_div
        self.assertEqual(len(lat), 4 * 1 + 2 * 22 + 2 * 26 + 4)
        for lt in lat:
            if lt["cell"] == "strongarm":       # only the set-reset latch, never a trim port
                self.assertEqual({n.rsplit(".", 1)[1] for n in lt["nodes"]}, {"lat_n", "lat_p"})
            self.assertIn(lt["tie"], lt["nodes"])
            self.assertIn(lt["rail"], ("vdd", "0"))
        self.assertFalse(any(lt["cell"] == "strongarm" for lt in lanepick.slice_latches(left_out=("strongarm",))))

    def test_found_in_the_lane_deck_and_tied_in_the_dc_run_only(self):
        lane, deck = lane_deck()
        lat = lanepick.slice_latches()
        self.assertTrue(lanepick.check_latch_list(deck, lat, set(lanepick.CELL_LATCHES)))
        ties = [(lt["tie"], lt["rail"]) for lt in lat]
        dc = lanepick.dc_run_deck(deck, lane.DC_RUN_LEAVES_OUT, "nodes.txt", ties=ties)
        tie_lines = [ln for ln in dc.splitlines() if ln.startswith("Rlatch_tie")]
        self.assertEqual(len(tie_lines), len(lat))
        self.assertIn("Rlatch_tie0 xrx.xsde.lat_n vdd 100000", tie_lines)
        self.assertNotIn("Rlatch_tie", deck)                       # the transient deck has none
        self.assertNotIn("optran", dc)                             # ngspice's own order unless a method is given
        one = lanepick.dc_run_deck(deck, lane.DC_RUN_LEAVES_OUT, "n.txt", ties=ties, method=(0, 1, 0))
        self.assertIn("optran 0 1 0 0 1n 0\nop\n", one)            # gmin stepping alone, no transient op

    def test_a_missing_node_or_instance_fails(self):
        lane, deck = lane_deck()
        lat = lanepick.slice_latches()
        for bad_node in ("xrx.xsde.lat_x", "xrx.xsdz.lat_n", "xrx.xdse.q0", "xrx.xdiv.f8_m"):
            with self.assertRaises(ngspice.SpiceError) as e:
                lanepick.dc_run_deck(deck, lane.DC_RUN_LEAVES_OUT, "n.txt", ties=[(bad_node, "0")])
            self.assertIn(bad_node, str(e.exception))
        # a slicer whose latch nodes were renamed: its listed nodes are not in the deck
        renamed = deck.replace("lat_n", "latch_n")
        with self.assertRaises(ngspice.SpiceError):
            lanepick.check_latch_list(renamed, lat)
        # a listed instance of another cell
        wrong = [dict(lt, cell="deser_1to4") if lt["tie"] == "xrx.xdse.fa_m" else lt for lt in lat]
        with self.assertRaises(ngspice.SpiceError):
            lanepick.check_latch_list(deck, wrong)
        # an instance of a bistable cell left out of the list
        with self.assertRaises(ngspice.SpiceError) as e:
            lanepick.check_latch_list(deck, [lt for lt in lat if not lt["tie"].startswith("xrx.xdiv.")],
                                      set(lanepick.CELL_LATCHES))
        self.assertIn("xrx.xdiv", str(e.exception))


class LatchStates(unittest.TestCase):
    NODES = ["xrx.xsde.lat_n", "xrx.xsde.lat_p", "xrx.xsdo.lat_n", "xrx.xsdo.lat_p", "xrx.xdse.fp0_m",
             "xrx.xdse.fp0_mb", "xrx.xdse.fp0_mk", "xrx.xdse.fp0_s", "xrx.xdse.fp0_sk", "xrx.xdse.p0"]

    def volts(self, name):
        return lanepick.op_voltages((CASES / name).read_text())

    def test_clean_passes(self):
        v = self.volts("lane_dc_latches_clean.txt")
        self.assertEqual(lanepick.latch_state_failures(v, self.NODES, VDD), [])
        lanepick.check_latch_states(v, self.NODES, VDD)

    def test_one_mid_rail_node_fails_and_is_named(self):
        v = self.volts("lane_dc_latches_midrail.txt")
        bad = lanepick.latch_state_failures(v, self.NODES, VDD)
        self.assertEqual([n for n, _ in bad], ["xrx.xsdo.lat_n"])
        self.assertAlmostEqual(bad[0][1], 0.380464812833, delta=1e-9)
        with self.assertRaises(ngspice.SpiceError) as e:
            lanepick.check_latch_states(v, self.NODES, VDD)
        self.assertIn("xrx.xsdo.lat_n at 0.3805 V", str(e.exception))
        self.assertNotIn("lat_p", str(e.exception))

    def test_a_missing_node_fails(self):
        v = self.volts("lane_dc_latches_clean.txt")
        with self.assertRaises(ngspice.SpiceError) as e:
            lanepick.check_latch_states(v, self.NODES + ["xrx.xsea.lat_n"], VDD)
        self.assertIn("xrx.xsea.lat_n not in the solution", str(e.exception))

    def test_the_band_ends(self):
        nodes = ["a", "b", "c", "d"]
        v = {"a": 0.2 * VDD, "b": 0.8 * VDD, "c": 0.2 * VDD + 1e-6, "d": 0.8 * VDD - 1e-6}
        self.assertEqual([n for n, _ in lanepick.latch_state_failures(v, nodes, VDD)], ["c", "d"])


class LatchInNgspice(TempDirCase):
    """A symmetric pair of cross-coupled inverters: its DC run without a tie sits at the balance
    point (both nodes mid-rail, the check fails); with a tie on one node, at a logic level (the
    check passes), by the first method, plain Newton.  The methods in turn on small decks."""

    def deck(self):
        os.environ.setdefault("UNMURK_CORNER", "tt")
        return "\n".join(["* latch pair", ngspice.header_text(), (CASES / "latch_pair.sp").read_text(),
                          ".control", "op", ".endc", ".end"]) + "\n"

    def test_tie_gives_a_logic_level(self):
        nodes = ["xp.a", "xp.b"]
        free = lanepick.dc_solve(self.deck(), self.dir, (), name="free")
        self.assertTrue(all(0.2 * VDD < free["voltages"][n] < 0.8 * VDD for n in nodes))
        with self.assertRaises(ngspice.SpiceError):
            lanepick.check_latch_states(free["voltages"], nodes, VDD)
        tied = lanepick.dc_solve(self.deck(), self.dir, (), name="tied", ties=[("xp.a", "0")])
        self.assertEqual(tied["method"], 1)
        self.assertEqual(tied["method_name"], "plain Newton")
        self.assertGreater(tied["iterations"], 0)
        # at a logic level, the two nodes apart (the tie biases the latch off its balance point;
        # here Newton from 0 V ends with the tied node high, 49 mV below its supply against
        # the tie: a 100 kohm tie decides that the latch leaves mid-rail, not always which way)
        va, vb = tied["voltages"]["xp.a"], tied["voltages"]["xp.b"]
        self.assertLess(min(va, vb), 0.05 * VDD)
        self.assertGreater(max(va, vb), 0.85 * VDD)
        lanepick.check_latch_states(tied["voltages"], nodes, VDD)
        self.assertIn("Rlatch_tie0 xp.a 0 100000", (self.dir / "tied_try1.sp").read_text())

    def test_methods_in_turn(self):
        said = []
        bad = SMALL.replace("R2 b 0 3k", "R2 b 0 3k\nC9 f 0 1p\nR9 f g 1k")   # f, g float at DC
        with self.assertRaises(ngspice.SpiceError) as e:
            lanepick.dc_solve(bad, self.dir, ("Vtx", "Rtx", "Cac"), name="bad", say=said.append)
        self.assertIn("plain Newton, gmin stepping, source stepping", str(e.exception))
        self.assertEqual(len(said), 3)
        for k in (1, 2, 3):                                     # each try a run of its own
            self.assertTrue((self.dir / f"bad_try{k}.log").exists())
        ok = lanepick.dc_solve(SMALL, self.dir, ("Vtx", "Rtx", "Cac"), name="ok", say=said.append)
        self.assertEqual((ok["method"], ok["method_name"]), (1, "plain Newton"))
        self.assertEqual(said[-1], "the DC run converged by plain Newton")
        self.assertFalse(any(ch.isdigit() for ch in said[-1]))    # a figure-free line
        # gmin stepping alone, when it is the only method given
        g = lanepick.dc_solve(SMALL, self.dir, ("Vtx", "Rtx", "Cac"), name="g", methods=lanepick.DC_METHODS[1:2])
        self.assertEqual(g["method_name"], "gmin stepping")
        self.assertIn("Dynamic gmin stepping completed", (self.dir / "g_try1.log").read_text())
        self.assertAlmostEqual(g["voltages"]["b"], 0.75, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
