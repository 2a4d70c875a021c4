"""Known-answer tests of the deser bench's clock phase ramps (benches/deser.py), in ngspice.

ngspice clamps a B source's exp() at exp(227.96), so a ramp written as
tau*ln(1+exp(x/tau)) stops growing 228 tau after its corner.  The bench's form must read
the ramp itself far past that (200, 300, 400, 1000 and 5000 taus), and ln(2) tau at its
corner; and each clock's phase as the deck writes it must equal the plan from which the
bench places its data and against which it checks the measured clock edges, at every
corner's plan, to 0.01 ps over the whole run (the mission phases at each segment's
capture among them: code -63 is -78.75 ps).
"""
import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import deser  # noqa: E402
from unmurk import ngspice  # noqa: E402
from unmurk.wave import read_table  # noqa: E402

from tests.tempdir import TempDirCase  # noqa: E402

PS = 1e-12


def run_sources(folder, exprs, tstop, step):
    """Transient of B sources V = expr (one a node, each behind 1 ohm), sampled every
    `step` s; returns {name: values} and the time."""
    lines = ["* B sources of the deser bench's ramps"]
    for n, e in exprs.items():
        lines += [f"B{n} {n} 0 V={e}", f"R{n} {n} 0 1"]
    vecs = [f"v({n})" for n in exprs]
    lines += [".control", "set num_threads=1", f"tran {step:.4e} {tstop:.5e} 0 {step:.4e}",
              "set wr_singlescale", "set wr_vecnames", "wrdata ramps.txt " + " ".join(vecs),
              "echo ramps_done", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "ramps", done_marker="ramps_done")
    w = read_table(Path(folder) / "ramps.txt", required=vecs)
    return w["time"], {n: w[f"v({n})"] for n in exprs}


class Ramp(TempDirCase):
    def test_softplus_reads_right_far_past_the_clamp(self):
        # tau = 1 ps: the plain form would read 227.96 ps from 228 ps on
        t, v = run_sources(self.dir, {"sp": deser.softplus("time", 1 * PS),
                                      "sq": deser.softplus("time-300p", 1 * PS)}, 5e-9, 1 * PS)
        for at in (200, 300, 400, 1000, 5000):
            got = float(np.interp(at * PS, t, v["sp"]))
            self.assertAlmostEqual(got / PS, at, delta=1e-3 * at)
        self.assertAlmostEqual(float(v["sp"][0]) / PS, math.log(2), delta=1e-3)
        # a corner at 300 ps: 0 well before it, ln 2 at it, the line after it
        self.assertAlmostEqual(float(np.interp(200 * PS, t, v["sq"])) / PS, 0.0, delta=1e-6)
        self.assertAlmostEqual(float(np.interp(300 * PS, t, v["sq"])) / PS, math.log(2), delta=0.05)
        self.assertAlmostEqual(float(np.interp(4300 * PS, t, v["sq"])) / PS, 4000.0, delta=1.0)
        # the plan's copy: the same values, without overflow
        self.assertEqual(deser.softplus_value(1000.0), 1000.0)
        self.assertAlmostEqual(deser.softplus_value(0.0), math.log(2), places=12)
        self.assertAlmostEqual(deser.softplus_value(-50.0), math.exp(-50.0), delta=1e-30)

    def test_deck_phase_is_the_plan(self):
        for corner in deser.WALK_PHASE:
            plan = deser.Plan(corner)
            # each phase in ps as volts
            exprs = {i: f"1e12*({plan.phase_expr(i)})" for i in deser.INST}
            t, v = run_sources(self.dir, exprs, plan.tstop, 2.5 * PS)
            for i in deser.INST:
                want = np.array([plan.phase_at(i, x) for x in t]) * 1e12
                self.assertLess(float(np.abs(v[i] - want).max()), 0.01, f"{corner}, clock {i}")
            # in each segment's last ck2 period (its capture's) every clock has its mission
            # phase (the next segment's ramp starts at the period's end)
            for j, ts in enumerate(plan.seg_t):
                x = ts + deser.SEG_CAPS * 2 * deser.PER - deser.PER
                for i in deser.INST:
                    got = float(np.interp(x, t, v[i]))
                    self.assertAlmostEqual(got, plan.mission_phase(i, j) * 1e12, delta=0.01)
            self.assertAlmostEqual(plan.mission_phase("a", 2) * 1e12, -78.75, places=9)

    def test_planned_edges_follow_the_phase(self):
        plan = deser.Plan("ss")
        for i in deser.INST + ("dv",):
            for fall in (False, True):
                e = plan.planned_edges(i, fall)
                k = np.arange(len(e))
                off = deser.T0 + (0.5 * deser.PER if fall else 0.0) + k * deser.PER
                ph = np.array([plan.phase_at(i, x) for x in e])
                np.testing.assert_allclose(e, off + ph, atol=1e-18)
        np.testing.assert_allclose(plan.planned_edges("dv"),
                                   deser.T0 + deser.PER * np.arange(len(plan.planned_edges("dv"))))


if __name__ == "__main__":
    unittest.main()
