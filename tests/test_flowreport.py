"""Known-answer tests of the flow bench's readers (scripts/unmurk/flowreport.py).

Inputs are small hand-written reports in tests/cases/flow/, in the formats that the
stock flow writes (flow/final_corners.tcl's 6_corners.rpt, the detailed router's DRC
report and log lines, the SDC that write_sdc writes, the final report's design area).
Times in the reports are ps and the readers give ns: a missed or doubled unit shows.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

from unmurk import flowreport as fr
from tests.tempdir import TempDirCase

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ("slow", "fast")


class Corners(unittest.TestCase):
    def test_known_answer(self):
        got = fr.read_corners(CASES / "corners_ok.rpt", CORNERS)
        self.assertAlmostEqual(got["slow"][0], 0.0125, places=9)
        self.assertAlmostEqual(got["slow"][1], 0.00325, places=9)
        self.assertAlmostEqual(got["fast"][0], 0.250, places=9)
        self.assertAlmostEqual(got["fast"][1], -0.0015, places=9)

    def test_order_of_lines_does_not_matter(self):
        self.assertEqual(fr.read_corners(CASES / "corners_swapped.rpt", CORNERS),
                         fr.read_corners(CASES / "corners_ok.rpt", CORNERS))

    def test_bad_reports_fail(self):
        for name in ("corners_missing_fast.rpt", "corners_no_end.rpt", "corners_garbled.rpt",
                     "corners_twice.rpt", "corners_inf.rpt", "does_not_exist.rpt"):
            with self.subTest(name=name), self.assertRaises(fr.ReportError):
                fr.read_corners(CASES / name, CORNERS)

    def test_a_corner_not_asked_for_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.read_corners(CASES / "corners_ok.rpt", ("slow",))


class Route(unittest.TestCase):
    def test_two_violations(self):
        self.assertEqual(fr.read_route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log"), 2)

    def test_zero_is_the_last_count(self):
        self.assertEqual(fr.read_route_violations(CASES / "route_drc_empty.rpt", CASES / "route_zero.log"), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(fr.ReportError):
            fr.read_route_violations(CASES / "route_drc_empty.rpt", CASES / "route_two.log")
        with self.assertRaises(fr.ReportError):
            fr.read_route_violations(CASES / "route_drc_two.rpt", CASES / "route_zero.log")

    def test_unfinished_or_missing_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.read_route_violations(CASES / "route_drc_empty.rpt", CASES / "route_unfinished.log")
        with self.assertRaises(fr.ReportError):
            fr.read_route_violations(CASES / "no_such.rpt", CASES / "route_zero.log")
        with self.assertRaises(fr.ReportError):
            fr.read_route_violations(CASES / "route_drc_empty.rpt", CASES / "no_such.log")


class Derate(unittest.TestCase):
    def test_five_percent(self):
        self.assertAlmostEqual(fr.read_derate_pct(CASES / "derate_5.sdc"), 5.0, places=9)

    def test_smaller_side_in_either_order(self):
        self.assertAlmostEqual(fr.read_derate_pct(CASES / "derate_3_late_first.sdc"), 3.0, places=9)
        self.assertAlmostEqual(fr.read_derate_pct(CASES / "derate_3_early_first.sdc"), 3.0, places=9)

    def test_cell_and_net_derates(self):
        self.assertAlmostEqual(fr.read_derate_pct(CASES / "derate_net_cell.sdc"), 4.0, places=9)

    def test_swapped_sides_are_negative(self):
        self.assertAlmostEqual(fr.read_derate_pct(CASES / "derate_swapped.sdc"), -5.0, places=9)

    def test_bad_sdc_fails(self):
        for name in ("derate_early_only.sdc", "derate_garbled.sdc", "no_clock_at_all.sdc"):
            with self.subTest(name=name), self.assertRaises(fr.ReportError):
                fr.read_derate_pct(CASES / name)


class Periods(unittest.TestCase):
    def test_known_answer_in_either_order(self):
        for name in ("derate_5.sdc", "derate_3_late_first.sdc"):
            with self.subTest(name=name):
                self.assertEqual(fr.read_periods(CASES / name), {"clk_word": 0.64, "clk_core": 1.28})
                self.assertAlmostEqual(fr.fastest_period_ns(CASES / name), 0.64, places=12)

    def test_bad_clocks_fail(self):
        for name in ("clock_no_period.sdc", "no_clock.sdc"):
            with self.subTest(name=name), self.assertRaises(fr.ReportError):
                fr.read_periods(CASES / name)


class Area(unittest.TestCase):
    def test_last_line_wins(self):
        self.assertEqual(fr.read_design_area(CASES / "report_area.log"), (1234.5, 45.0))

    def test_missing_line_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.read_design_area(CASES / "report_no_area.log")


class Die(TempDirCase):
    """read_die_um on the DIEAREA statement of a floorplan file; the few lines it reads are
    written here (the project commits no layout file)."""

    def write(self, name, lines):
        p = self.dir / name
        p.write_text("\n".join(["VERSION 5.8 ;", "DESIGN unmurk_ctrl ;", *lines, "END DESIGN"]) + "\n")
        return p

    def test_width_and_height_not_swapped(self):
        w, h = fr.read_die_um(self.write("final.def", ["UNITS DISTANCE MICRONS 1000 ;",
                                                       "DIEAREA ( 0 0 ) ( 57240 28620 ) ;"]))
        self.assertAlmostEqual(w, 57.24, places=9)
        self.assertAlmostEqual(h, 28.62, places=9)

    def test_missing_diearea_fails(self):
        with self.assertRaises(fr.ReportError):
            fr.read_die_um(self.write("no_diearea.def", []))

    def test_die_bbox_from_the_floorplan_log(self):
        log = self.dir / "2_1_floorplan.log"
        log.write_text("[INFO IFP-0107] Defining die area using utilization: 35.00% and aspect ratio: 1.\n"
                       "[INFO IFP-0100] Die BBox:  (  0.000  0.000 ) ( 58.881 29.440 ) um\n"
                       "[INFO IFP-0101] Core BBox: (  2.052  2.160 ) ( 56.862 27.000 ) um\n")
        w, h = fr.read_die_bbox_um(log)
        self.assertAlmostEqual(w, 58.881, places=9)                 # the die's, not the core's
        self.assertAlmostEqual(h, 29.44, places=9)                  # width and height not swapped
        log.write_text("[INFO IFP-0100] Die BBox:  (  1.000  2.000 ) ( 11.000 7.000 ) um\n")
        self.assertEqual(fr.read_die_bbox_um(log), (10.0, 5.0))     # an origin other than 0
        for bad in ("[INFO IFP-0101] Core BBox: ( 2.0 2.1 ) ( 56.8 56.7 ) um\n",
                    "[INFO IFP-0100] Die BBox:  ( 5.0 5.0 ) ( 5.0 9.0 ) um\n"):
            log.write_text(bad)
            with self.assertRaises(fr.ReportError):
                fr.read_die_bbox_um(log)
        with self.assertRaises(fr.ReportError):
            fr.read_die_bbox_um(self.dir / "no_such.log")

if __name__ == "__main__":
    unittest.main()
