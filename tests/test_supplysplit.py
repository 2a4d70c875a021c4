"""scripts/unmurk/supplysplit.py: the slice's supply split by block."""
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from unmurk import supplysplit as ss  # noqa: E402

SMALL = """* two blocks
.subckt rx_slice a b
+ vdd vss
Xf a m vdd vss ctle p=1
Xt m b
+ vdd vss thr_dac
Xk b vdd vss clk_buf
Xs a b dn dp vdd vss strongarm
Xd b a vdd vss deser_1to4
.ends rx_slice
.subckt other x vdd vss
Xo x vdd vss ctle
.ends other
"""


# Each group a known resistor from vdd to vss in a cell of its own: (cell, ohms) by group.
LOADS = {"front_end": ("ctle", 1e3), "thr_dac": ("thr_dac", 2e3), "clocking": ("clk_buf", 4e3),
         "slicers": ("strongarm", 8e3), "deser": ("deser_1to4", 16e3)}


def five_groups():
    """An rx_slice of one instance a group, each cell the group's known resistor."""
    deck = [".subckt rx_slice a vdd vss"] + [f"X{g} a vdd vss {cell}" for g, (cell, _) in LOADS.items()]
    deck.append(".ends rx_slice")
    for cell, r in LOADS.values():
        deck += [f".subckt {cell} a vdd vss", f"R1 vdd vss {r:g}", ".ends"]
    return "\n".join(deck)


def run_deck(d):
    """ngspice on d/t.sp; the columns of the o.txt that it writes."""
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=d, capture_output=True, check=True)
    return np.loadtxt(Path(d, "o.txt"))


class Split(unittest.TestCase):
    def test_small(self):
        text, groups = ss.split(SMALL)
        self.assertEqual(groups, list(ss.GROUPS))
        self.assertIn("Xf a m vdd_front_end vss ctle p=1", text)
        self.assertIn("Xt m b vdd_thr_dac vss thr_dac", text)          # a '+' line joined
        self.assertIn("Xd b a vdd_deser vss deser_1to4", text)
        self.assertIn("Xo x vdd vss ctle", text)                        # another subcircuit untouched
        for g in ss.GROUPS:
            self.assertEqual(text.count(f"Vsup_{g} vdd vdd_{g} 0"), 1)
        # the ammeters stand after the header's last line, inside the subcircuit
        lines = text.split("\n")
        self.assertEqual(lines[3], "* the supply split by block (scripts/unmurk/supplysplit.py): 0 V ammeters")
        self.assertTrue(lines[4].startswith("Vsup_front_end"))

    def test_the_slice(self):
        src = (ROOT / "circuits" / "rx_slice.sp").read_text()
        text, _ = ss.split(src)
        body = text[text.index(".subckt rx_slice"):text.index(".ends rx_slice")]
        xs = [ln for ln in body.split("\n") if ln.startswith("X")]
        self.assertEqual(len(xs), 21)                                   # every block instance of rx_slice
        self.assertFalse([ln for ln in xs if " vdd " in f" {ln} "])    # none left on the shared vdd
        self.assertEqual(sum(" vdd_slicers " in ln for ln in xs), 4)
        self.assertEqual(sum(" vdd_deser " in ln for ln in xs), 4)
        self.assertEqual(sum(" vdd_clocking " in ln for ln in xs), 6)
        self.assertEqual(sum(" vdd_thr_dac " in ln for ln in xs), 3)
        self.assertEqual(sum(" vdd_front_end " in ln for ln in xs), 4)

    def test_bad_netlists_raise(self):
        with self.assertRaises(ss.SplitError):
            ss.split(SMALL.replace("deser_1to4", "nokit_cell"))          # a cell in no group
        with self.assertRaises(ss.SplitError):
            ss.split(SMALL.replace("Xk b vdd vss clk_buf", "Xk b vss vss clk_buf"))   # no vdd pin
        with self.assertRaises(ss.SplitError):
            ss.split(SMALL.replace("Xk b vdd vss clk_buf", "Xk vdd vdd vss clk_buf"))  # two
        with self.assertRaises(ss.SplitError):
            ss.split(SMALL.replace("Xd b a vdd vss deser_1to4\n", ""))   # a group left empty
        with self.assertRaises(ss.SplitError):
            ss.split(SMALL.replace(".ends rx_slice", ""))                # no .ends
        with self.assertRaises(ss.SplitError):
            ss.split("* nothing\n")
        with self.assertRaises(ss.SplitError):                           # an element on vdd, no block
            ss.split(SMALL.replace("Xs a b dn dp vdd vss strongarm", "Xs a b dn dp vdd vss strongarm\nCx vdd vss 1f"))

    def test_ngspice_currents_and_energy(self):
        # each group a known resistor to ground: the ammeters' currents and the energy by group
        split, _ = ss.split(five_groups())
        vec = ss.current_vectors("xrx")
        names = " ".join(vec[g] for g in ss.GROUPS)
        with tempfile.TemporaryDirectory() as d:
            Path(d, "t.sp").write_text("* split\n" + split + "\nVvdd vdd 0 0.5\nXrx a vdd 0 rx_slice\n"
                                       ".control\ntran 10p 1n\nwrdata o.txt i(vvdd) " + names
                                       + "\n.endc\n.end\n")
            a = run_deck(d)
        t = a[:, 0]
        cur = {g: a[:, 3 + 2 * k] for k, g in enumerate(ss.GROUPS)}
        self.assertAlmostEqual(float(np.mean(-a[:, 1])), sum(0.5 / r for _, r in LOADS.values()), places=9)
        e = ss.energy_by_group(t, cur, 0.5, 0.0, 1e-9, 10)
        for g, (cell, r) in LOADS.items():
            # P = V^2 / R over 1 ns and 10 bits, in pJ: the front end 0.025 pJ, each next group half
            self.assertAlmostEqual(e[g], 0.25 / r * 1e-9 / 10 * 1e12, places=9)
        self.assertGreater(e["front_end"], e["thr_dac"])
        with self.assertRaises(ss.SplitError):
            ss.energy_by_group(t, {g: cur[g] for g in list(ss.GROUPS)[:-1]}, 0.5, 0.0, 1e-9, 10)
        with self.assertRaises(ValueError):                              # a current of the wrong sign
            ss.energy_by_group(t, {g: -cur[g] for g in ss.GROUPS}, 0.5, 0.0, 1e-9, 10)


class Reference(unittest.TestCase):
    def test_lines(self):
        self.assertEqual(ss.reference_lines(2e-5), ["Iref vdd iref_src 2e-05", "Riref vdd iref_src 1meg",
                                                    "Vsup_iref iref_src iref 0"])
        self.assertEqual(ss.reference_vector(), "i(vsup_iref)")
        with self.assertRaises(ss.SplitError):
            ss.reference_lines(0)
        with self.assertRaises(ss.SplitError):
            ss.reference_lines(-2e-5)

    def test_ngspice_reference_and_split(self):
        # five groups of known resistors, and the reference (20 uA and 1 Mohm from 0.7 V) into
        # 10 kohm: its node at (0.7 / 1M + 20 uA) / (1 / 1M + 1 / 10k) = 0.20495 V
        split, _ = ss.split(five_groups())
        vec = ss.current_vectors("xrx")
        names = " ".join(vec[g] for g in ss.GROUPS) + " " + ss.reference_vector()
        with tempfile.TemporaryDirectory() as d:
            Path(d, "t.sp").write_text("* split\n" + split + "\nVvdd vdd 0 0.7\nXrx a vdd 0 rx_slice\n"
                                       + "\n".join(ss.reference_lines(2e-5)) + "\nRload iref 0 10k\n"
                                       # as the lane: KLU, and a .nodeset on the supply node
                                       ".nodeset v(vdd)=0.7 v(iref)=0.2\n.options klu\n"
                                       ".control\ntran 10p 1n\nwrdata o.txt i(vvdd) " + names
                                       + "\n.endc\n.end\n")
            a = run_deck(d)
        t = a[:, 0]
        cur = {g: a[:, 3 + 2 * k] for k, g in enumerate(ss.GROUPS)}
        ref = a[:, 3 + 2 * len(ss.GROUPS)]
        v_ref = (0.7 / 1e6 + 2e-5) / (1 / 1e6 + 1 / 1e4)
        i_ref = 2e-5 + (0.7 - v_ref) / 1e6                               # 20.495 uA from the supply
        self.assertAlmostEqual(float(np.mean(ref)), i_ref, places=11)
        e_vdd = float(np.mean(-a[:, 1])) * 0.7 * 1e-9 / 10 * 1e12
        by, rest = ss.energy_split(t, cur, ref, 0.7, 0.0, 1e-9, 10, e_vdd)
        self.assertAlmostEqual(by["iref"], 0.7 * i_ref * 1e-9 / 10 * 1e12, places=9)   # 1.4347e-3 pJ
        for g, (cell, r) in LOADS.items():
            self.assertAlmostEqual(by[g], 0.49 / r * 1e-9 / 10 * 1e12, places=9)
        self.assertAlmostEqual(rest, 0.0, places=7)
        # a current no ammeter holds (the supply's energy larger by 1 %) fails, in either direction
        with self.assertRaises(ss.SplitError):
            ss.energy_split(t, cur, ref, 0.7, 0.0, 1e-9, 10, e_vdd * 1.01)
        with self.assertRaises(ss.SplitError):
            ss.energy_split(t, cur, ref, 0.7, 0.0, 1e-9, 10, e_vdd * 0.99)
        with self.assertRaises(ss.SplitError):                           # the reference's current missing
            ss.energy_split(t, cur, None, 0.7, 0.0, 1e-9, 10, e_vdd)
        with self.assertRaises(ValueError):                              # its sign swapped
            ss.energy_split(t, cur, -ref, 0.7, 0.0, 1e-9, 10, e_vdd)


if __name__ == "__main__":
    unittest.main()
