"""Known-answer tests of the deserialiser cells as the slice and the deser bench join them.

- deser_1to4d is deser_1to4 less the early fold (fd, fe, es1, es2, mx0, mx1: 60 devices)
  plus the matched delay md0, md1 (12): 220 devices against 268, every shared device
  line the same, no `early` port;
- in rx_slice every instance names as many nodes as its cell has ports, the data slicers'
  deserialisers are deser_1to4d and the error slicers' deser_1to4 on psa, psb;
- the deser bench's deck does the same (the data phases on deser_1to4d, the error codes
  on deser_1to4 with an early source each), and a data cell asked for an early select
  or an unknown cell fails;
- the bench walks the crossing with every d held, then fa with the clocks held.
"""
import re
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import deser  # noqa: E402

FOLD = re.compile(r"^N(fd|fe|es1|es2|mx0|mx1)_?")


def subckt(name):
    """(ports, device lines, wire-load lines) of circuits/<name>.sp's subcircuit."""
    text = (ROOT / "circuits" / f"{name}.sp").read_text().splitlines()
    head = [i for i, ln in enumerate(text) if ln.lower().startswith(f".subckt {name} ")]
    if len(head) != 1:
        raise AssertionError(f"{name}: {len(head)} .subckt lines")
    if not any(ln.strip().lower() == f".ends {name}" for ln in text):
        raise AssertionError(f"{name}: no .ends line")
    words = text[head[0]].split()[2:]
    for ln in text[head[0] + 1:]:              # its continuation lines
        if not ln.startswith("+"):
            break
        words += ln[1:].split()
    ports = [w for w in words if "=" not in w]  # less the parameters' defaults
    return ports, [ln for ln in text if ln.startswith("N")], [ln for ln in text if ln.startswith("Cw_")]


def instances(lines):
    """{instance: (nodes, cell)} of the X lines (no continuation lines among them)."""
    out = {}
    for ln in lines:
        if ln.startswith("X"):
            tok = ln.split()
            params = [t for t in tok if "=" in t]
            tok = [t for t in tok if "=" not in t]
            out[tok[0]] = (tok[1:-1], tok[-1], params)
    return out


def rx_slice_instances():
    text = (ROOT / "circuits" / "rx_slice.sp").read_text().splitlines()
    return instances(ln for ln in text if ln.startswith("X"))


class Cells(unittest.TestCase):
    def test_data_cell_is_the_error_cell_less_the_fold(self):
        p4, n4, c4 = subckt("deser_1to4")
        pd, nd, cd = subckt("deser_1to4d")
        self.assertEqual(len(n4), 268)
        self.assertEqual(len(nd), 220)
        self.assertEqual(pd, [p for p in p4 if p != "early"])
        self.assertNotIn("early", pd)
        fold = [ln for ln in n4 if FOLD.match(ln)]
        self.assertEqual(len(fold), 60)
        md = [ln for ln in nd if ln.startswith("Nmd")]
        self.assertEqual(len(md), 12)
        # every other device the same line in both cells (fp0, fp1 on m0, m1 in both)
        self.assertEqual(sorted(ln for ln in n4 if not FOLD.match(ln)),
                         sorted(ln for ln in nd if not ln.startswith("Nmd")))
        # m0 follows b, m1 follows c through two inverters: b -> m0_b -> m0
        gates = {}
        for ln in md:
            t = ln.split()
            gates.setdefault((t[1], t[2]), []).append(t[0])
        for a, m in (("b", "m0"), ("c", "m1")):
            self.assertIn((f"{m}_b", a), gates)
            self.assertIn((m, f"{m}_b"), gates)
        # no net of the fold left in the data cell, and every net of it has its wire load
        nets = set()
        for ln in nd:
            nets.update(ln.split()[1:5])
        for gone in ("bd", "cd", "esb", "esi", "mx0_u", "early"):
            self.assertNotIn(gone, nets)
        loaded = {ln.split()[1] for ln in cd}
        for net in ("m0", "m1", "m0_b", "m1_b", "md0_xn", "md0_xp", "md1_xn", "md1_xp"):
            self.assertIn(net, loaded)
        self.assertFalse({"bd", "cd", "esb", "mx0_u"} & loaded)

    def test_rx_slice_instances_match_their_cells(self):
        inst = rx_slice_instances()
        ports = {}
        for x, (nodes, cell, _) in inst.items():
            if cell not in ports:
                path = ROOT / "circuits" / f"{cell}.sp"
                if not path.exists():
                    continue        # ctle (its own file, a parent) and the leaf cells only
                ports[cell] = subckt(cell)[0]
            self.assertEqual(len(nodes), len(ports[cell]), f"{x} ({cell})")
        self.assertEqual(inst["Xdse"][1], "deser_1to4d")
        self.assertEqual(inst["Xdso"][1], "deser_1to4d")
        self.assertEqual(inst["Xdsa"][1], "deser_1to4")
        self.assertEqual(inst["Xdsb"][1], "deser_1to4")
        p4 = subckt("deser_1to4")[0]
        self.assertEqual(inst["Xdsa"][0][p4.index("early")], "psa")
        self.assertEqual(inst["Xdsb"][0][p4.index("early")], "psb")
        # the data deserialisers on their own slicers' outputs and clocks, d0 the earliest
        self.assertEqual(inst["Xdse"][0][:2], ["se_p", "cke"])
        self.assertEqual(inst["Xdso"][0][:2], ["so_p", "cko"])
        pd = subckt("deser_1to4d")[0]
        self.assertEqual(inst["Xdse"][0][pd.index("q0")], "d0")
        self.assertEqual(inst["Xdso"][0][pd.index("q0")], "d1")

    def test_bench_deck_drives_each_cell_as_the_slice(self):
        plan = deser.Plan("tt")
        deck, vecs = deser.deck_text(plan, 0.7, "tt")
        lines = deck.splitlines()
        inst = instances(lines)
        self.assertEqual(inst["Xde_e"][1], "deser_1to4d")
        self.assertEqual(inst["Xde_o"][1], "deser_1to4d")
        self.assertEqual(inst["Xde_a"][1], "deser_1to4")
        self.assertEqual(inst["Xde_b"][1], "deser_1to4")
        for i in deser.INST:
            nodes, cell, _ = inst[f"Xde_{i}"]
            self.assertEqual(len(nodes), len(subckt(cell)[0]), i)
        self.assertEqual(inst["Xde_a"][0][4], "early_a")
        self.assertEqual(inst["Xde_b"][0][4], "early_b")
        self.assertFalse(any(ln.startswith(("Vearly_e", "Vearly_o")) for ln in lines))
        self.assertTrue(any(ln.startswith("Vearly_a") for ln in lines))
        # the deck holds both cells' netlists and reads both cells' crossing inputs
        self.assertIn(".subckt deser_1to4d ", deck)
        self.assertIn(".subckt deser_1to4 ", deck)
        for i in deser.INST:
            self.assertIn(f"v(xde_{i}.m0)", vecs)
        # the walk: e and o on their b path (o a period later), b half a period later with
        # early = 1; every instance ends it within 65 ps of its first mission phase
        for i in deser.INST:
            p0, p1 = plan.walk[i]
            self.assertAlmostEqual((p1 - p0) * 1e12, deser.WALK_SPAN * 1e12, places=6)
            self.assertLess(abs(p1 - plan.mission_phase(i, 0)), 65e-12, i)
        self.assertAlmostEqual(plan.walk["o"][0] - plan.walk["e"][0],
                               deser.PER + deser.WALK_SPAN / deser.WALK_CAPS / 4, delta=1e-15)

    def test_bench_walks_the_crossing_then_fa(self):
        PS = 1e-12
        plan = deser.Plan("ss")
        # the crossing's walk, then fa's, then the segments, each a whole number of ck2 periods
        self.assertEqual(plan.t_fa0, plan.t_walk1)
        self.assertAlmostEqual((plan.t_fa1 - plan.t_fa0) / (2 * deser.PER), deser.FA_CAPS, places=9)
        self.assertEqual(plan.seg_t[0], plan.t_fa1)
        # d still through the crossing's walk, ramping through fa's with a quarter-step
        # stagger (10 ps a polarity: -2.5 ps an instance), timed on each instance's edge
        # less its phase, as the deck places it
        for i, n in zip(deser.INST, range(4)):
            ph = plan.walk[i][1]
            self.assertAlmostEqual(deser.fa_u(plan, i, plan.t_walk0 + 1e-9) / PS, 20 - 2.5 * n, places=6)
            self.assertAlmostEqual(deser.fa_u(plan, i, plan.t_walk1 + ph) / PS, 20 - 2.5 * n, places=6)
            mid = 0.5 * (plan.t_fa0 + plan.t_fa1) + ph
            self.assertAlmostEqual(deser.fa_u(plan, i, mid) / PS, -10 - 2.5 * n, places=6)
            self.assertAlmostEqual(deser.fa_u(plan, i, plan.t_fa1 + ph + 1e-9) / PS, -40 - 2.5 * n, places=6)
        # the four take one u (less the stagger) at their edges of one index in fa's walk
        k = 6 + int(round((plan.t_fa0 - deser.T0) / deser.PER))
        us = [deser.fa_u(plan, i, plan.planned_edges(i)[k]) + 2.5 * PS * n
              for n, i in enumerate(deser.INST)]
        self.assertLess(max(us) - min(us), 0.2 * PS)
        self.assertLess(max(us), 0)
        edges = plan.rising_edges("a")
        _, launch = deser.bits_for(plan, "a", edges)
        k = int(np.searchsorted(edges, plan.t_walk0 + 1e-9))
        self.assertAlmostEqual(launch[k] / PS, 160 + 20 - 2 * 2.5, places=6)
        k = int(np.searchsorted(edges, plan.seg_t[0] + 1e-9))
        self.assertIn(round(launch[k] / PS, 6), (20.0, 60.0))
        # the clocks hold their phases through fa's walk
        for i in deser.INST:
            a = plan.phase_at(i, plan.t_fa0 + 100 * PS)
            b = plan.phase_at(i, plan.t_fa1 - 100 * PS)
            self.assertAlmostEqual(a / PS, b / PS, delta=0.01)
            self.assertAlmostEqual(a, plan.walk[i][1], delta=0.01 * PS)

    def test_bench_refuses_a_data_cell_with_an_early_select(self):
        plan = deser.Plan("tt")
        old = dict(deser.WALK_EARLY)
        try:
            deser.WALK_EARLY["o"] = 1
            with self.assertRaises(deser.BenchError):
                deser.deser_lines(plan, "o", 0.7)
        finally:
            deser.WALK_EARLY.clear()
            deser.WALK_EARLY.update(old)
        old = dict(deser.CELL)
        try:
            deser.CELL["e"] = "deser_1to8"
            with self.assertRaises(deser.BenchError):
                deser.deser_lines(plan, "e", 0.7)
        finally:
            deser.CELL.clear()
            deser.CELL.update(old)



class PortLimit(unittest.TestCase):
    """ngspice reads a subcircuit's ports past the 100th as references to a parameter of the
    same name (the corner header's `.param vdd`), so a block's supply can come loose (notes:
    the slice's ports): every subcircuit of circuits/ keeps to 100 ports or fewer."""

    def test_every_cell_within_100_ports(self):
        counts = {}
        for path in sorted((ROOT / "circuits").glob("*.sp")):
            counts[path.stem] = len(subckt(path.stem)[0])
        self.assertIn("rx_slice", counts)
        self.assertGreater(counts["rx_slice"], 80)          # the slice, read whole
        for name, n in counts.items():
            self.assertLessEqual(n, 100, f"{name} has {n} ports")

if __name__ == "__main__":
    unittest.main()
