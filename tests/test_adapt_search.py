"""Known-answer tests of the CTLE code search (rtl/adapt_search.sv), in Icarus.

The bench tests/cases/tb_adapt_search.sv drives adapt_search alone and answers
each of its counts from a landscape written here: for each of the 128 codes an
opening of the early and of the late side in phase codes (a side's count is
low while H <= its opening, else high), one table for each range of V.  The
landscapes have known answers: the code with the largest sum of the two
sides' openings, the earlier one in scan order on a tie; the final H the
narrower side's opening less the margin (H_MARGIN); V halved while no code
opens by UI/8 (MIN_W phase codes, each side counting its passing phases
0 .. opening); the step limit ending the scan with the best so far.  The
module counts a side's passing phases, 0 .. opening, so a side open to
phase o scores o + 1 and a closed one (o = -1) 0: the sums of openings below
keep that offset in mind where a limit is tested.  By default a side that
fails counts 100 on err_a and 60 on err_b (unequal, so a mix-up of the two
slicers or the two windows shows), and one that passes 0.

The one-tap DFE's search (dfe_i, cap_i) has landscapes of its own, an
opening pair for each code and tap (32 x code + tap), with known answers
too: the CTLE scan at the start tap (TAP_START), the tap scan at its best
code, again until a scan changes nothing; then the same from the further
start taps 31 and TAP_START / 2, each from the best so far; at most
MAX_SCANS scans at one V; the
early side capped at EARLY_MAX with a tap on (an early phase beyond it is
never trusted, whatever it reads); V halved when a tap scan ends with no
opening of UI/8.

A missing tool, a compile failure, a missing or garbled landscape, a
protocol slip seen by the bench or no end of the search fail the test.
"""
import random
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "tb_adapt_search.sv"
RTL = ROOT / "rtl" / "adapt_search.sv"

START = (8, 4)          # the code kept when no code opens (the module's start code)
TAP_START = 16          # the DFE search's first tap (the module's default)
EARLY_MAX = 14          # the early side's largest phase trusted with a tap on (the default)
MAX_SCANS = 12
START_TAPS = (16, 31, 8)   # TAP_START, the top tap, TAP_START / 2


def idx(boost, pw):
    return 8 * boost + pw


def compile_tb(folder, max_steps=4095, min_w=8, h_margin=1, rtl=None):
    """Compile the bench into folder (rtl: the module's file, RTL unless given); returns the vvp file.

    Raises AssertionError on failure."""
    rtl = RTL if rtl is None else rtl
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not on PATH")
    exe = Path(folder) / f"tb_adapt_search_{max_steps}_{min_w}_{h_margin}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb_adapt_search",
                        f"-Ptb_adapt_search.MAX_STEPS={max_steps}",
                        f"-Ptb_adapt_search.MIN_W={min_w}",
                        f"-Ptb_adapt_search.H_MARGIN={h_margin}", str(TB), str(rtl)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not exe.is_file():
        raise AssertionError(f"iverilog failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    return exe


def _fields(line):
    tok = line.split()[1:]
    if len(tok) % 2:
        raise RuntimeError(f"tb_adapt_search: odd field count in: {line}")
    return {k: int(v) for k, v in zip(tok[0::2], tok[1::2])}


def run_tb(exe, land, **plus):
    """Run the bench on a landscape file; returns (RESULT fields, list of MEAS fields).  Raises on any failure."""
    args = ["vvp", "-n", str(exe)]
    if land is not None:
        args.append(f"+land={land}")
    args += [f"+{k}={v}" for k, v in plus.items()]
    r = subprocess.run(args, capture_output=True, text=True, timeout=60)
    res = [ln for ln in r.stdout.splitlines() if ln.startswith("RESULT ")]
    if r.returncode != 0 or len(res) != 1 or "FATAL" in r.stdout + r.stderr:
        raise RuntimeError(f"tb_adapt_search failed ({r.returncode}):\n{r.stdout[-3000:]}{r.stderr}")
    meas = [_fields(ln) for ln in r.stdout.splitlines() if ln.startswith("MEAS ")]
    return _fields(res[0]), meas


def flat(left=-1, right=-1):
    """Openings of every code: two lists of 128."""
    return [left] * 128, [right] * 128


def write_land(path, tables):
    """tables: [(V floor, L list, R list), ...], the first whose floor is <= V applies."""
    text = [f"{len(tables)}"]
    for vlo, L, R in tables:
        assert len(L) == len(R) and len(L) in (128, 128 * 32)
        text.append(f"{vlo}")
        text += [f"{a} {b}" for a, b in zip(L, R)]
    Path(path).write_text("\n".join(text) + "\n")
    return path


def expect(tables, v0=11, hmax=63, min_w=8, h_margin=1):
    """The search's stated result (not its probe order): code, V, H and converged."""
    shift = 0
    while True:
        v = v0 >> shift
        tab = next(((L, R) for vlo, L, R in tables if vlo <= v), None)
        best, wbest, bl, br = idx(*START), 0, 0, 0
        for c in range(128):
            ol, orr = (tab[0][c], tab[1][c]) if tab else (-1, -1)
            pl, pr = min(ol + 1, hmax + 1), min(orr + 1, hmax + 1)
            if pl + pr > wbest:
                best, wbest, bl, br = c, pl + pr, pl, pr
        if wbest < min_w and v != 0:
            shift += 1
            continue
        break
    h = max(0, min(bl, br) - 1 - h_margin)
    ol, orr = (tab[0][best], tab[1][best]) if tab else (-1, -1)
    conv = int(wbest >= min_w and h <= ol and h <= orr)
    return {"boost": best >> 3, "pw": best & 7, "v": v, "h": h, "conv": conv}


class SearchCase(TempDirCase):
    """One compiled bench for the class (default parameters unless the class says otherwise)."""
    PARAMS = {}

    @classmethod
    def setUpClass(cls):
        cls._build = tempfile.TemporaryDirectory()
        cls.exe = compile_tb(cls._build.name, **cls.PARAMS)

    @classmethod
    def tearDownClass(cls):
        cls._build.cleanup()

    def search(self, tables, exe=None, **plus):
        path = write_land(self.dir / "land.txt", tables)
        res, meas = run_tb(exe or self.exe, path, **plus)
        # every run: one done pulse, idle after it, the outputs held, two counts a measurement,
        # the last measurement the confirming one at the result's code and H
        self.assertEqual(res["done_cycles"], 1)
        self.assertEqual((res["busy"], res["held"], res["final"]), (0, 1, 1))
        self.assertEqual(len(meas), res["steps"])
        self.assertEqual(res["counts"], 2 * res["steps"])
        self.assertEqual([m["step"] for m in meas], list(range(1, len(meas) + 1)))
        self.assertEqual([m["final"] for m in meas].count(1), 1)
        last = meas[-1]
        self.assertEqual((last["final"], last["boost"], last["pw"], last["h"], last["v"], last["win"]),
                         (1, res["boost"], res["pw"], res["h"], res["v"], 1))
        return res, meas

    def code(self, res):
        return (res["boost"], res["pw"])


class UniqueBest(SearchCase):
    def test_best_at_a_low_code(self):
        L, R = flat(4, 4)
        L[idx(0, 2)], R[idx(0, 2)] = 20, 18          # 38, the best
        L[idx(14, 6)], R[idx(14, 6)] = 17, 20        # 37, next
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (0, 2))
        self.assertEqual((res["v"], res["h"], res["conv"], res["me"]), (11, 17, 1, 0))

    def test_best_at_a_high_code(self):
        L, R = flat(4, 4)
        L[idx(0, 2)], R[idx(0, 2)] = 17, 20          # 37, next
        L[idx(14, 6)], R[idx(14, 6)] = 20, 18        # 38, the best
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (14, 6))
        self.assertEqual((res["v"], res["h"], res["conv"], res["me"]), (11, 17, 1, 0))

    def test_best_at_the_ends_of_the_scan(self):
        for best, other in (((0, 0), (15, 7)), ((15, 7), (0, 0))):
            with self.subTest(best=best):
                L, R = flat(4, 4)
                L[idx(*best)], R[idx(*best)] = 21, 21        # 42
                L[idx(*other)], R[idx(*other)] = 20, 21      # 41
                res, _ = self.search([(0, L, R)])
                self.assertEqual((self.code(res), res["h"], res["conv"]), (best, 20, 1))

    def test_best_among_a_smooth_hill(self):
        # a hill whose top (6, 3) is one phase above its neighbours
        L, R = [], []
        for b in range(16):
            for p in range(8):
                w = max(0, 30 - 2 * abs(b - 6) - 3 * abs(p - 3))
                L.append(w // 2)
                R.append(w - w // 2)
        L[idx(6, 3)] += 1
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (6, 3))
        self.assertEqual(res["h"], 14)


class UnequalSides(SearchCase):
    def test_wide_left_narrow_right_beats_equal_sides_of_a_smaller_sum(self):
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 30, 6           # sum 36, narrower side 6
        L[idx(10, 5)], R[idx(10, 5)] = 16, 16        # sum 32, narrower side 16
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (3, 1))
        self.assertEqual((res["h"], res["conv"]), (5, 1))

    def test_wide_right_narrow_left_later_in_scan_order(self):
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 16, 16          # sum 32, first in scan order
        L[idx(10, 5)], R[idx(10, 5)] = 6, 30         # sum 36
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (10, 5))
        self.assertEqual((res["h"], res["conv"]), (5, 1))

    def test_equal_sides_win_when_the_sums_swap(self):
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 30, 6           # sum 36
        L[idx(10, 5)], R[idx(10, 5)] = 19, 19        # sum 38
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (10, 5))
        self.assertEqual((res["h"], res["conv"]), (18, 1))

    def test_one_side_closed(self):
        # the best sum has a side closed at every H: it is chosen, its H is 0, the
        # confirming count is the closed side's (err_a 100 + err_b 60), not converged
        L, R = flat(2, 2)
        L[idx(5, 0)], R[idx(5, 0)] = -1, 40          # scores 0 + 41
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (5, 0))
        self.assertEqual((res["h"], res["conv"], res["me"]), (0, 0, 160))


class Ties(SearchCase):
    def test_tie_keeps_the_earlier_code(self):
        L, R = flat(5, 5)
        L[idx(2, 4)], R[idx(2, 4)] = 30, 10
        L[idx(11, 2)], R[idx(11, 2)] = 10, 30
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (2, 4))

    def test_tie_keeps_the_earlier_code_sides_swapped(self):
        L, R = flat(5, 5)
        L[idx(2, 4)], R[idx(2, 4)] = 10, 30
        L[idx(11, 2)], R[idx(11, 2)] = 30, 10
        res, _ = self.search([(0, L, R)])
        self.assertEqual(self.code(res), (2, 4))

    def test_flat_landscape_keeps_the_first_code(self):
        res, _ = self.search([(0, *flat(12, 12))])
        self.assertEqual(self.code(res), (0, 0))
        self.assertEqual(res["h"], 11)


class FinalMask(SearchCase):
    def test_h_is_the_narrower_side_less_one(self):
        for ol, orr in ((23, 17), (17, 23)):
            with self.subTest(sides=(ol, orr)):
                L, R = flat(3, 3)
                L[idx(9, 1)], R[idx(9, 1)] = ol, orr
                res, _ = self.search([(0, L, R)])
                self.assertEqual(self.code(res), (9, 1))
                self.assertEqual((res["h"], res["conv"], res["me"]), (16, 1, 0))

    def test_h_at_the_edge_of_the_range(self):
        L, R = flat(3, 3)
        L[idx(9, 5)], R[idx(9, 5)] = 63, 63
        res, _ = self.search([(0, L, R)])
        self.assertEqual((self.code(res), res["h"], res["conv"]), ((9, 5), 62, 1))
        # the largest H tried 20: each side counts 21 phases, H = 20 - 1
        res, meas = self.search([(0, L, R)], hmax=20)
        self.assertEqual((self.code(res), res["h"], res["conv"]), ((9, 5), 19, 1))
        self.assertLessEqual(max(m["h"] for m in meas), 20)

    def test_h_not_below_zero(self):
        L, R = flat(-1, -1)
        L[idx(1, 1)], R[idx(1, 1)] = 0, 40           # narrower side open at H = 0 only
        res, _ = self.search([(0, L, R)])
        self.assertEqual((self.code(res), res["h"], res["conv"], res["me"]), ((1, 1), 0, 1, 0))

    def test_side_threshold_is_inclusive(self):
        # a passing side counts exactly the threshold (2: err_a 2, err_b 0), a failing
        # one one more (err_a 2, err_b 1): the answers are those of the default counts
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 30, 6
        L[idx(10, 5)], R[idx(10, 5)] = 16, 16
        res, _ = self.search([(0, L, R)], pa=2, pb=0, fa=2, fb=1)
        self.assertEqual((self.code(res), res["h"], res["conv"], res["me"]), ((3, 1), 5, 1, 2))

    def test_settle_before_every_count(self):
        L, R = flat(3, 3)
        L[idx(4, 4)], R[idx(4, 4)] = 20, 20
        for settle in (0, 2, 7):
            with self.subTest(settle=settle):
                res, _ = self.search([(0, L, R)], settle=settle)
                self.assertEqual(res["min_age"], settle + 1)
                self.assertEqual((self.code(res), res["h"]), ((4, 4), 19))


class ThresholdWait(SearchCase):
    """THR_CFG's cycles (thr_settle_i) are added to the settle wait of the first count after
    the search's start and after each change of V, and to no other.  min_vage counts from the
    start pulse or the change of V, a few states before the wait begins: its difference
    between runs with and without thr_settle_i is the added wait itself."""

    def test_first_count_waits_the_threshold_settling(self):
        L, R = flat(3, 3)
        L[idx(4, 4)], R[idx(4, 4)] = 20, 20
        for settle in (0, 2, 7):
            base, _ = self.search([(0, L, R)], settle=settle, thrsettle=0)
            for thr in (1, 13, 40):
                with self.subTest(settle=settle, thr=thr):
                    res, _ = self.search([(0, L, R)], settle=settle, thrsettle=thr)
                    # V never changes: the first count alone waits the longer time
                    self.assertEqual(res["vcounts"], 1)
                    self.assertGreaterEqual(res["min_vage"], settle + thr + 1)
                    self.assertEqual(res["min_vage"] - base["min_vage"], thr)
                    self.assertEqual(res["min_age"], settle + 1)
                    self.assertEqual(res["steps"], base["steps"])
                    self.assertEqual((self.code(res), res["h"]), ((4, 4), 19))

    def test_each_halving_waits_the_threshold_settling(self):
        # closed at every V >= 1: V 11 -> 5 -> 2 -> 1 -> 0, one long wait at each V
        L, R = flat(6, 6)
        L[idx(2, 6)], R[idx(2, 6)] = 9, 11
        tabs = [(1, *flat(-1, -1)), (0, L, R)]
        base, _ = self.search(tabs, settle=3, thrsettle=0)
        res, meas = self.search(tabs, settle=3, thrsettle=57)
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5, 2, 1, 0])
        self.assertEqual(res["vcounts"], 5)
        self.assertGreaterEqual(res["min_vage"], 3 + 57 + 1)
        self.assertEqual(res["min_vage"] - base["min_vage"], 57)
        self.assertEqual(res["min_age"], 3 + 1)
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((2, 6), 0, 8, 1))

    def test_the_wait_is_not_cut_to_16_bits(self):
        # settle + thr_settle above 65535: the sum is kept whole (cut, it would be 2)
        L, R = flat(3, 3)
        L[idx(4, 4)], R[idx(4, 4)] = 20, 20
        res, _ = self.search([(0, L, R)], settle=3, thrsettle=65535)
        self.assertGreaterEqual(res["min_vage"], 65535 + 3 + 1)


class FinalMaskMargin3(SearchCase):
    PARAMS = {"h_margin": 3}

    def test_h_is_the_narrower_side_less_three(self):
        L, R = flat(3, 3)
        L[idx(9, 1)], R[idx(9, 1)] = 23, 17
        res, _ = self.search([(0, L, R)])
        self.assertEqual((self.code(res), res["h"], res["conv"]), ((9, 1), 14, 1))


class HalvingV(SearchCase):
    def test_no_code_open_by_ui_over_8_halves_v(self):
        # at V >= 6 the best code scores 4 + 3 = 7 phases (< 8): V 11 -> 5, where (12, 2) is best
        La, Ra = flat(1, 1)
        La[idx(7, 7)], Ra[idx(7, 7)] = 3, 2
        Lb, Rb = flat(4, 4)
        Lb[idx(12, 2)], Rb[idx(12, 2)] = 15, 13
        res, meas = self.search([(6, La, Ra), (0, Lb, Rb)])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((12, 2), 5, 12, 1))
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5])
        self.assertTrue(all(m["v"] == 11 for m in meas[:10]))

    def test_open_by_exactly_ui_over_8_keeps_v(self):
        # 4 + 4 = 8 phases at V = 11: accepted, V not halved
        La, Ra = flat(1, 1)
        La[idx(7, 7)], Ra[idx(7, 7)] = 3, 3
        Lb, Rb = flat(4, 4)
        Lb[idx(12, 2)], Rb[idx(12, 2)] = 15, 13
        res, meas = self.search([(6, La, Ra), (0, Lb, Rb)])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((7, 7), 11, 2, 1))
        self.assertEqual({m["v"] for m in meas}, {11})

    def test_halves_down_to_zero(self):
        # closed at every V >= 1, open at the slicers' own threshold
        L, R = flat(6, 6)
        L[idx(2, 6)], R[idx(2, 6)] = 9, 11
        res, meas = self.search([(1, *flat(-1, -1)), (0, L, R)])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((2, 6), 0, 8, 1))
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5, 2, 1, 0])

    def test_v_from_another_start(self):
        L, R = flat(6, 6)
        res, meas = self.search([(4, *flat(-1, -1)), (0, L, R)], v0=40)
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [40, 20, 10, 5, 2])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((0, 0), 2, 5, 1))

    def test_a_new_scan_forgets_the_last(self):
        # V = 11, 5, 2, 1: (7, 7) best with 4 + 3 = 7 phases; V = 0: (1, 3) best with 3 + 2,
        # every other code closed: the result is the last scan's best, not converged
        La, Ra = flat(-1, -1)
        La[idx(7, 7)], Ra[idx(7, 7)] = 3, 2
        Lb, Rb = flat(-1, -1)
        Lb[idx(1, 3)], Rb[idx(1, 3)] = 2, 1
        res, meas = self.search([(1, La, Ra), (0, Lb, Rb)])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), ((1, 3), 0, 0, 0))
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5, 2, 1, 0])

    def test_fully_closed_ends_not_converged(self):
        res, meas = self.search([(0, *flat(-1, -1))])
        self.assertEqual((self.code(res), res["v"], res["h"], res["conv"]), (START, 0, 0, 0))
        self.assertEqual(res["me"], 160)
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5, 2, 1, 0])
        # each code is dropped after one count at H = 0 in each of the five scans
        self.assertEqual(res["steps"], 5 * 128 + 1)


class StepLimit(SearchCase):
    PARAMS = {"max_steps": 30}

    def landscape(self):
        # (0, 0) opens 20 + 20 phases, every other code 10 + 10 (dropped after one count
        # once (0, 0) is scored), (12, 4) 50 + 50: the best, out of the limit's reach
        L, R = flat(9, 9)
        L[0], R[0] = 19, 19
        L[idx(12, 4)], R[idx(12, 4)] = 49, 49
        return [(0, L, R)]

    def test_limit_ends_with_the_best_so_far(self):
        res, meas = self.search(self.landscape())
        self.assertEqual(res["steps"], 31)
        self.assertEqual([m["final"] for m in meas[:30]], [0] * 30)
        self.assertEqual((self.code(res), res["h"], res["conv"], res["me"]), ((0, 0), 18, 0, 0))
        self.assertLess(max(idx(m["boost"], m["pw"]) for m in meas[:30]), idx(12, 4))

    def test_without_the_limit_the_best_is_found(self):
        with tempfile.TemporaryDirectory() as d:
            exe = compile_tb(d)
            res, _ = self.search(self.landscape(), exe=exe)
        self.assertGreater(res["steps"], 31)
        self.assertEqual((self.code(res), res["h"], res["conv"]), ((12, 4), 48, 1))


class StepCost(SearchCase):
    def test_a_narrower_code_costs_one_measurement(self):
        # (0, 0) opens 20 + 20 phases: probes H = 0 (both pass), then the middle of the
        # (equal) brackets 32, 16, 24, 20, 18, 19: 7 measurements; every later code opens
        # 10 + 10, fails on both sides at the first probe H = 40 / 2 and is dropped: one
        # each; then the confirming one
        L, R = flat(9, 9)
        L[0], R[0] = 19, 19
        res, meas = self.search([(0, L, R)])
        self.assertEqual(res["steps"], 7 + 127 + 1)
        self.assertEqual([m["h"] for m in meas[:7]], [0, 32, 16, 24, 20, 18, 19])
        self.assertEqual({m["h"] for m in meas[7:-1]}, {20})
        self.assertEqual((self.code(res), res["h"], res["conv"]), ((0, 0), 18, 1))


class StepLimitOne(SearchCase):
    PARAMS = {"max_steps": 1}

    def test_one_step_then_the_confirming_one(self):
        L, R = flat(19, 19)
        res, meas = self.search([(0, L, R)])
        self.assertEqual(res["steps"], 2)
        self.assertEqual((self.code(res), res["h"], res["conv"]), (START, 0, 0))
        self.assertEqual((meas[0]["boost"], meas[0]["pw"], meas[0]["final"]), (0, 0, 0))


class RandomLandscapes(SearchCase):
    def test_random_hills(self):
        rng = random.Random(7)
        for trial in range(4):
            cb, cp = rng.randrange(16), rng.randrange(8)
            L, R = [], []
            for b in range(16):
                for p in range(8):
                    w = max(0, 40 - 3 * abs(b - cb) - 4 * abs(p - cp) + rng.randrange(-3, 4))
                    sk = rng.randrange(-10, 11)
                    L.append(max(-1, min(70, w // 2 + sk)))
                    R.append(max(-1, min(70, w - w // 2 - sk)))
            tables = [(0, L, R)]
            with self.subTest(trial=trial):
                res, _ = self.search(tables)
                want = expect(tables)
                self.assertEqual({k: res[k] for k in want}, want)


class BadInput(SearchCase):
    def run_file(self, text):
        p = self.dir / "bad.txt"
        p.write_text(text)
        return run_tb(self.exe, p)

    def good_table(self):
        return "\n".join(["1", "0"] + ["3 3"] * 128) + "\n"

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(RuntimeError, "cannot open"):
            run_tb(self.exe, self.dir / "no_such_file.txt")

    def test_no_plusarg_fails(self):
        with self.assertRaisesRegex(RuntimeError, r"no \+land=FILE"):
            run_tb(self.exe, None)

    def test_garbled_opening_fails(self):
        text = self.good_table().replace("3 3\n", "3 q\n", 1)
        with self.assertRaisesRegex(RuntimeError, "table 0 code 0 is missing"):
            self.run_file(text)

    def test_unknown_digit_fails(self):
        # the simulator's %d reads x and z as digits: the bench must refuse them
        text = self.good_table().replace("3 3\n", "3 x\n", 1)
        with self.assertRaisesRegex(RuntimeError, "table 0 code 0 is missing"):
            self.run_file(text)
        text = self.good_table().replace("3 3\n", "z 3\n", 1)
        with self.assertRaisesRegex(RuntimeError, "table 0 code 0 is missing"):
            self.run_file(text)

    def test_short_table_fails(self):
        text = "\n".join(["1", "0"] + ["3 3"] * 100) + "\n"
        with self.assertRaisesRegex(RuntimeError, "table 0 code 100 is missing"):
            self.run_file(text)

    def test_opening_out_of_range_fails(self):
        text = self.good_table().replace("3 3\n", "-2 3\n", 1)
        with self.assertRaisesRegex(RuntimeError, "table 0 code 0 is missing or not two openings"):
            self.run_file(text)

    def test_missing_second_table_fails(self):
        text = self.good_table().replace("1\n", "2\n", 1)
        with self.assertRaisesRegex(RuntimeError, "table 1 has no V floor"):
            self.run_file(text)

    def test_trailing_numbers_fail(self):
        with self.assertRaisesRegex(RuntimeError, "more numbers after 1 tables"):
            self.run_file(self.good_table() + "5 5\n")

    def test_no_table_count_fails(self):
        with self.assertRaisesRegex(RuntimeError, "no table count"):
            self.run_file("x\n")


if __name__ == "__main__":
    unittest.main()


def tidx(boost, pw, tap):
    return 32 * idx(boost, pw) + tap


def flat_taps(left=-1, right=-1):
    """Openings of every code at every tap: two lists of 128 x 32."""
    return [left] * 4096, [right] * 4096


def per_tap(L, R):
    """128-code openings the same at every tap."""
    return [L[c] for c in range(128) for _ in range(32)], [R[c] for c in range(128) for _ in range(32)]


class DfeSearch(SearchCase):
    """adapt_search with the tap searched (dfe 1) and the early side capped (cap 1)."""

    def dfe(self, tables, **plus):
        args = {"dfe": 1, "cap": 1, "taps": 1}
        args.update(plus)
        return self.search(tables, **args)

    def result(self, res):
        return (res["boost"], res["pw"], res["tap"], res["v"], res["h"], res["conv"])

    def test_joint_best_on_a_hill(self):
        # openings 13 - |b - 6| - |p - 3| - |t - 22| on both sides: at the start tap 16 the
        # CTLE scan finds (6, 3); the tap scan there 22; the CTLE scan at 22 changes nothing
        L, R = flat_taps()
        for b in range(16):
            for p in range(8):
                for t in range(32):
                    L[tidx(b, p, t)] = R[tidx(b, p, t)] = max(-1, 13 - abs(b - 6) - abs(p - 3) - abs(t - 22))
        res, meas = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res), (6, 3, 22, 11, 12, 1))
        scans = [m for m in meas if m["final"] == 0]
        first_t = next(i for i, m in enumerate(scans) if m["tscan"] == 1)
        self.assertTrue(all(m["tap"] == TAP_START and m["tscan"] == 0 for m in scans[:first_t]))
        # the tap scan holds the CTLE code found and visits the taps in order
        tsc = [m for m in scans if m["tscan"] == 1]
        self.assertTrue(all((m["boost"], m["pw"]) == (6, 3) for m in tsc))
        self.assertEqual([m["tap"] for m in tsc], sorted(m["tap"] for m in tsc))
        # then CTLE scans alone: at 22 (the pair agrees), at the further starts 31 and 8
        after = scans[first_t + len(tsc):]
        self.assertTrue(after and all(m["tscan"] == 0 for m in after))
        taps = [m["tap"] for m in after]
        self.assertEqual([t for i, t in enumerate(taps) if i == 0 or taps[i - 1] != t], [22, 31, 8])
        self.assertGreater(res["tscan_cycles"], 0)

    def test_nothing_open_at_the_start_tap(self):
        # only taps 26..31 open: (8, 4) (the code kept when nothing opens) to 10 - |t - 29|,
        # (9, 1) to 12 - |t - 29|: the tap scan at (8, 4) finds 29, the CTLE scan there (9, 1)
        L, R = flat_taps()
        for t in range(26, 32):
            L[tidx(8, 4, t)] = R[tidx(8, 4, t)] = 10 - abs(t - 29)
            L[tidx(9, 1, t)] = R[tidx(9, 1, t)] = 12 - abs(t - 29)
        res, meas = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res), (9, 1, 29, 11, 11, 1))
        self.assertEqual({m["v"] for m in meas}, {11})

    def test_early_side_capped(self):
        # (3, 1) opens 30 early and 5 late, (10, 5) 14 and 18, the rest 2 and 2, at every tap:
        # the early side counts at most EARLY_MAX + 1 phases, so (10, 5) wins (15 + 19 against
        # 15 + 6); without the cap (3, 1) would (31 + 6 against 15 + 19)
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 30, 5
        L[idx(10, 5)], R[idx(10, 5)] = 14, 18
        res, meas = self.dfe([(0, *per_tap(L, R))])
        self.assertEqual(self.result(res), (10, 5, TAP_START, 11, 13, 1))
        # no measurement judged the early side beyond EARLY_MAX: the same run with every early
        # phase beyond it passing (an unsettled tap's reading) is the same, count for count
        res_u, meas_u = self.dfe([(0, *per_tap(L, R))], unsettled=EARLY_MAX)
        self.assertEqual((self.result(res_u), meas_u), (self.result(res), meas))
        # and without the cap the unsettled reading moves the search (the test can tell)
        res_n, meas_n = self.dfe([(0, *per_tap(L, R))], unsettled=EARLY_MAX, cap=0)
        self.assertNotEqual(meas_n, meas)

    def test_forced_tap_caps_without_a_tap_scan(self):
        # DFE_CFG's forced mode: the CTLE scan alone (no tap scan, the search's tap 0), capped
        L, R = flat(2, 2)
        L[idx(3, 1)], R[idx(3, 1)] = 30, 5
        L[idx(10, 5)], R[idx(10, 5)] = 14, 18
        res, meas = self.search([(0, L, R)], dfe=0, cap=1)
        self.assertEqual(self.result(res), (10, 5, 0, 11, 13, 1))
        self.assertEqual(res["tscan_cycles"], 0)
        self.assertTrue(all(m["tap"] == 0 and m["tscan"] == 0 for m in meas))
        # the CTLE-only mode: no cap, (3, 1) wins; the tap 0 throughout
        res0, meas0 = self.search([(0, L, R)])
        self.assertEqual(self.result(res0), (3, 1, 0, 11, 4, 1))
        self.assertEqual(res0["tscan_cycles"], 0)
        self.assertTrue(all(m["tap"] == 0 for m in meas0))

    def test_no_opening_halves_v_and_starts_again(self):
        # closed at V >= 6 at every code and tap; at V = 5 (12, 2) opens 15 and 13 at every tap:
        # at V 11 a CTLE scan at 16 and a tap scan at (8, 4), both empty, halve V; at 5 the
        # search starts again at the start tap
        La, Ra = flat_taps()
        Lb, Rb = flat(4, 4)
        Lb[idx(12, 2)], Rb[idx(12, 2)] = 15, 13
        res, meas = self.dfe([(6, La, Ra), (0, *per_tap(Lb, Rb))])
        self.assertEqual(self.result(res), (12, 2, TAP_START, 5, 12, 1))
        self.assertEqual(sorted({m["v"] for m in meas}, reverse=True), [11, 5])
        at11 = [m for m in meas if m["v"] == 11]
        self.assertEqual(sum(1 for m in at11 if m["tscan"] == 1), 32)    # every tap, dropped at once
        self.assertTrue(all((m["boost"], m["pw"]) == START for m in at11 if m["tscan"] == 1))
        first5 = next(m for m in meas if m["v"] == 5)
        self.assertEqual((first5["tscan"], first5["tap"]), (0, TAP_START))

    def test_scan_bound(self):
        # a chain: each scan finds a better setting one step on, so only MAX_SCANS (12) ends
        # it, not converged: CTLE at 16 -> (1, 0); taps -> 18; CTLE -> (2, 0); taps -> 20;
        # ... CTLE -> (6, 0); taps -> 28 (openings 3 .. 14, the early cap not reached)
        L, R = flat_taps()
        o = 3
        for k in range(6):
            for t in (16 + 2 * k, 18 + 2 * k):
                L[tidx(k + 1, 0, t)] = R[tidx(k + 1, 0, t)] = o
                o += 1
        L[tidx(7, 0, 28)], R[tidx(7, 0, 28)] = 14, 20      # one more step, past the bound
        res, meas = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res), (6, 0, 28, 11, 13, 0))
        # twelve scans: the scan kind changes eleven times before the confirming measurement
        kinds = [m["tscan"] for m in meas if m["final"] == 0]
        self.assertEqual(sum(1 for a, b in zip(kinds, kinds[1:]) if a != b), MAX_SCANS - 1)

    def test_second_start_at_the_top_tap(self):
        # two basins: (15, 0) opens 8 - |t - 12| (taps 4..20), (15, 1) only from tap 24 on,
        # 6 + (t - 24): from 16 the pair settles at (15, 0), tap 12 (18 phases); the CTLE scan
        # at the top tap 31 finds (15, 1) wider (28); the tap scan there keeps 31
        L, R = flat_taps()
        for t in range(4, 21):
            L[tidx(15, 0, t)] = R[tidx(15, 0, t)] = 8 - abs(t - 12)
        for t in range(24, 32):
            L[tidx(15, 1, t)] = R[tidx(15, 1, t)] = 6 + (t - 24)
        res, meas = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res), (15, 1, 31, 11, 12, 1))
        ctle_taps = [m["tap"] for m in meas if m["final"] == 0 and m["tscan"] == 0]
        self.assertEqual([t for i, t in enumerate(ctle_taps) if i == 0 or ctle_taps[i - 1] != t],
                         [16, 12, 31, 8])

    def test_third_start_at_half_the_first(self):
        # (15, 0) opens 5 at taps 14..18 only; (2, 0) opens 8 at tap 8 and 10 at tap 6: the
        # starts 16 and 31 keep (15, 0); the CTLE scan at 8 finds (2, 0), the tap scan 6
        L, R = flat_taps()
        for t in range(14, 19):
            L[tidx(15, 0, t)] = R[tidx(15, 0, t)] = 5
        L[tidx(2, 0, 8)] = R[tidx(2, 0, 8)] = 8
        L[tidx(2, 0, 6)] = R[tidx(2, 0, 6)] = 10
        res, _ = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res), (2, 0, 6, 11, 9, 1))

    def test_a_later_start_keeps_a_narrower_basin_out(self):
        # the later starts begin from the best so far: (2, 0) opens 3 at tap 8 (narrower than
        # the best, 5 + 5 at (15, 0)) and 14 at tap 6, but its scan at 8 cannot beat the best,
        # so tap 6 is never tried there: the stated limit of the search
        L, R = flat_taps()
        for t in range(14, 19):
            L[tidx(15, 0, t)] = R[tidx(15, 0, t)] = 5
        L[tidx(2, 0, 8)] = R[tidx(2, 0, 8)] = 3
        L[tidx(2, 0, 6)] = R[tidx(2, 0, 6)] = 14
        res, _ = self.dfe([(0, L, R)])
        self.assertEqual(self.result(res)[:3], (15, 0, 16))
