"""The lane bench's step limit at each corner and its test of a stop in the transient."""
import os
import sys
import unittest
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
os.environ.setdefault("UNMURK_CORNER", "tt")
import lane  # noqa: E402

# ngspice's own lines, as its logs print them
STOP_TRAN = ('doAnalyses: TRAN:  Timestep too small; time = 5.5445e-10, timestep = 3.875e-24: '
             'trouble with node "iref"\ntran simulation(s) aborted\n')
STOP_OP = ('Error: Transient op failed, timestep too small\n'
           'doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "iref"\n')


class StoppedInTransient(TempDirCase):
    def write(self, text):
        p = self.dir / "lane.log"
        p.write_text(text)
        return p

    def test_a_stop_after_the_operating_point_is_one(self):
        self.assertTrue(lane.stopped_in_transient(self.write("Initial Transient Solution\n" + STOP_TRAN)))

    def test_a_stop_at_the_operating_point_is_not(self):
        self.assertFalse(lane.stopped_in_transient(self.write(STOP_OP)))

    def test_a_run_that_ended_is_not(self):
        self.assertFalse(lane.stopped_in_transient(self.write("Initial Transient Solution\nUNMURK_TRAN_DONE\n")))

    def test_a_missing_log_is_not(self):
        # no log: no evidence of a step-limit stop, so the bench's own error stands
        self.assertFalse(lane.stopped_in_transient(self.dir / "none.log"))


class StepLimits(unittest.TestCase):
    def test_every_corner_has_one_and_ff_is_the_fallback(self):
        self.assertEqual(set(lane.TRAN_STEP_PS), {"tt", "ss", "ff"})
        self.assertEqual(lane.TRAN_STEP_PS["ff"], lane.TRAN_STEP_FALLBACK_PS)
        self.assertTrue(all(s >= lane.TRAN_STEP_FALLBACK_PS for s in lane.TRAN_STEP_PS.values()))

    def test_no_whole_number_of_steps_is_an_odd_multiple_of_5_ps(self):
        # the transmitter's corners lie 5 ps x an odd number apart (25 ps edges, 80 ps bits)
        for corner in ("tt", "ss"):
            step = round(lane.TRAN_STEP_PS[corner] * 10)          # in 0.1 ps
            for n in range(1, 20000):
                span = n * step                                   # 0.1 ps
                self.assertFalse(span % 50 == 0 and (span // 50) % 2 == 1, f"{corner}: {n} steps")

    def test_the_deck_carries_the_corner_limit(self):
        sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
        deck = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                               -3e-12, 3e-12, step_ps=2.8)
        self.assertIn("tran 1p 1000.0p 0 2.8p", deck)
        deck = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                               -3e-12, 3e-12)
        self.assertIn(f"0 {lane.TRAN_STEP_PS['tt']:.1f}p", deck)

    def test_the_deck_saves_the_supply_split(self):
        sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
        deck = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                               -3e-12, 3e-12, slice_file="/nowhere/rx_slice_split.sp")
        self.assertIn(".include /nowhere/rx_slice_split.sp\n", deck)
        wr = [ln for ln in deck.split("\n") if ln.startswith("wrdata lane.dat")][0]
        self.assertTrue(wr.endswith("i(vvdd) i(vvtl) i(v.xrx.vsup_front_end) i(v.xrx.vsup_thr_dac) "
                                    "i(v.xrx.vsup_clocking) i(v.xrx.vsup_slicers) i(v.xrx.vsup_deser) i(vsup_iref)"))
        # the reference from vdd itself (vdd keeps a diagonal element for the .nodeset), its
        # ammeter between it and the slice's iref pin
        for ln in ("Iref vdd iref_src 2e-05", "Riref vdd iref_src 1meg", "Vsup_iref iref_src iref 0"):
            self.assertIn(ln + "\n", deck)
        plain = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                                -3e-12, 3e-12)
        self.assertIn("circuits/rx_slice.sp\n", plain)
        self.assertNotIn("i(v.xrx.vsup", plain)
        self.assertNotIn("i(vsup_iref)", plain)


# the lines that `rusage all` prints after a transient (ngspice 45), a small deck's
RUSAGE = """Total iterations = 1133
Transient iterations = 1130
Circuit Equations = 4
Transient timepoints = 566
Accepted timepoints = 566
Rejected timepoints = 0
Total analysis time (seconds) = 0.00285091
Transient iterations for the last time point = 0
"""


class TranCounters(unittest.TestCase):
    def test_the_counters_read_back(self):
        self.assertEqual(lane.tran_counters("Initial Transient Solution\n" + RUSAGE),
                         dict(tran_timepoints=566, tran_accepted=566, tran_rejected=0, tran_iterations=1130))

    def test_the_deck_asks_for_them_after_the_transient(self):
        sent = [1, 0, 1, 1, 0, 0, 1, 0] * 4
        lines = lane.build_deck("* no cells\n", sent, lane.T_RESET, 1e-9, 14, 0, 37e-12, 0.7, (0, 0, 0, 0), 0,
                                -3e-12, 3e-12).split("\n")
        i = [k for k, ln in enumerate(lines) if ln.startswith("tran ")][0]
        self.assertIn("rusage all", lines[i:i + 4])

    def test_a_missing_counter_fails(self):
        with self.assertRaises(lane.ngspice.SpiceError):
            lane.tran_counters(RUSAGE.replace("Rejected timepoints = 0\n", ""))
        with self.assertRaises(lane.ngspice.SpiceError):
            lane.tran_counters("")

    def test_a_garbled_counter_fails(self):
        for bad in ("Transient timepoints = 56x6", "Transient timepoints = -3", "Transient timepoints = 5.5"):
            with self.assertRaises(lane.ngspice.SpiceError):
                lane.tran_counters(RUSAGE.replace("Transient timepoints = 566", bad))
        # more time points than Newton iterations: no transient gives that
        with self.assertRaises(lane.ngspice.SpiceError):
            lane.tran_counters(RUSAGE.replace("Transient iterations = 1130", "Transient iterations = 12"))


if __name__ == "__main__":
    unittest.main()
