"""Known-answer tests of the PRBS7 generator, the word order and the bit comparison."""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk.bits import (AlignError, PolarityError, align, compare, latency_max, mask_violations, prbs7,
                         sample_logic, words_to_bits)

# The first 28 bits from the all-ones state, worked out by hand from the
# recurrence (not from the code): the new bit is b[6] XOR b[5], i.e. the bit
# sent 7 steps earlier XOR the one sent 6 steps earlier, s[n] = s[n-7] ^ s[n-6],
# with the seed's seven ones as s[-7..-1]:
#   s0..s5  = 1^1            = 0 0 0 0 0 0
#   s6      = s[-1]^s0 = 1^0 = 1
#   s7..s11 = s0^s1 .. s4^s5 = 0 0 0 0 0
#   s12     = s5^s6          = 1,   s13 = s6^s7 = 1
#   s14..s17 = s7^s8 .. s10^s11 = 0 0 0 0
#   s18 = s11^s12 = 1, s19 = s12^s13 = 0, s20 = s13^s14 = 1
#   s21..s23 = 0 0 0, s24 = s17^s18 = 1, s25 = s18^s19 = 1,
#   s26 = s19^s20 = 1, s27 = s20^s21 = 1
FIRST_28 = "0000001000001100001010001111"


def bits_of(s):
    return np.array([int(c) for c in s], dtype=np.uint8)


class Prbs7(unittest.TestCase):
    def test_first_bits_typed_in(self):
        np.testing.assert_array_equal(prbs7(28), bits_of(FIRST_28))

    def test_period_is_127(self):
        p = prbs7(3 * 127 + 10)
        np.testing.assert_array_equal(p[:127], p[127:254])
        np.testing.assert_array_equal(p[:127], p[254:381])
        for s in range(1, 127):           # no shorter period
            self.assertFalse(np.array_equal(p[:127], p[s:s + 127]), f"period {s}")

    def test_64_ones_per_period(self):
        self.assertEqual(int(prbs7(127).sum()), 64)
        self.assertEqual(int(prbs7(127, seed=0x15).sum()), 64)

    def test_recurrence_and_all_states(self):
        p = prbs7(400).astype(int)
        np.testing.assert_array_equal(p[7:], p[:-7] ^ p[1:-6])
        # every non-zero 7-bit window appears once per period (maximal length)
        windows = {tuple(p[i:i + 7]) for i in range(127)}
        self.assertEqual(len(windows), 127)
        self.assertNotIn((0,) * 7, windows)

    def test_seed_is_the_state(self):
        # From state 0x40 (only b6 set): new = 1 and the state becomes 0x01; the lone
        # one then climbs b0..b5 with new = 0 for five steps, and at 0x20 (b5 set) new = 1.
        np.testing.assert_array_equal(prbs7(7, seed=0x40), bits_of("1000001"))
        with self.assertRaises(ValueError):
            prbs7(10, seed=0)
        with self.assertRaises(ValueError):
            prbs7(10, seed=128)


class Words(unittest.TestCase):
    def test_d0_first_unequal_word(self):
        # 0x0B = 0b00001011: d0 = 1, d1 = 1, d2 = 0, d3 = 1, d4..d7 = 0.
        np.testing.assert_array_equal(words_to_bits([0x0B]), bits_of("11010000"))
        # the reversed order would read 00001011
        self.assertFalse(np.array_equal(words_to_bits([0x0B]), bits_of("00001011")))

    def test_two_dimensional_columns_are_d0_to_d7(self):
        w = np.array([[1, 1, 0, 1, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])
        np.testing.assert_array_equal(words_to_bits(w), bits_of("1101000000000001"))
        np.testing.assert_array_equal(words_to_bits([0x0B, 0x80]), bits_of("1101000000000001"))

    def test_garbled_words_raise(self):
        for bad in ([], [256], [-1], [1.5], np.zeros((2, 7)), [[2, 0, 0, 0, 0, 0, 0, 0]],
                    [float("nan")]):
            with self.assertRaises(ValueError, msg=repr(bad)):
                words_to_bits(bad)


class Align(unittest.TestCase):
    sent = prbs7(400)

    def test_known_latency(self):
        lat = 13
        rx = np.concatenate((np.ones(lat, np.uint8), self.sent[:300]))   # rx[j] = sent[j - 13]
        m = align(self.sent, rx, settle=20)
        self.assertEqual((m.latency, m.errors, m.compared), (13, 0, 293))
        self.assertGreater(m.second, 100)

    def test_negative_latency(self):
        rx = self.sent[50:250]                                       # rx[j] = sent[j + 50]
        self.assertEqual(compare(self.sent, rx, settle=0), (0, 200, -50))

    def test_periodic_stream_is_not_ambiguous(self):
        # The sent stream repeats every 127 bits: latencies 127 apart predict the same
        # bits and are equivalent; the one nearest zero is returned.
        rx = self.sent[140:394]
        self.assertEqual(compare(self.sent, rx, settle=0), (0, 254, -13))

    def test_fourteen_bits_is_enough_thirteen_is_not(self):
        sent = prbs7(127)
        self.assertEqual(compare(sent, sent[30:44], settle=0), (0, 14, -30))
        with self.assertRaises(AlignError):
            compare(sent, sent[30:43], settle=0)
        with self.assertRaises(AlignError):
            compare(sent, sent[30:50], settle=7)     # 13 bits after settle

    def test_exactly_three_errors(self):
        rx = np.concatenate((np.zeros(5, np.uint8), self.sent[:250])).copy()
        settle = 16
        for j in (30, 31, 200):                       # three errors after settle
            rx[j] ^= 1
        for j in (2, 9):                              # two before settle: not counted
            rx[j] ^= 1
        self.assertEqual(compare(self.sent, rx, settle), (3, len(rx) - settle, 5))

    def test_inverted_stream_raises_polarity(self):
        rx = 1 - self.sent[10:260]
        with self.assertRaises(PolarityError):
            compare(self.sent, rx, settle=0)

    def test_garbled_stream_raises(self):
        rx = np.random.default_rng(7).integers(0, 2, 250).astype(np.uint8)
        with self.assertRaises(AlignError) as cm:
            compare(self.sent, rx, settle=0)
        self.assertNotIsInstance(cm.exception, PolarityError)

    def test_constant_stream_raises(self):
        for v in (0, 1):
            with self.assertRaisesRegex(AlignError, f"all {v}"):
                compare(self.sent, np.full(200, v, np.uint8), settle=0)

    def test_stream_between_two_latencies_raises(self):
        # Two 16-bit windows of PRBS7 that differ in only 3 bits (the least for 16
        # bits); the received bits take one of those 3 from the second window, so
        # one latency has 1 error and the other 2: no unique best.
        sent = prbs7(127)
        n = 16
        pairs = ((a, b) for a in range(100) for b in range(100)
                 if a != b and np.count_nonzero(sent[a:a + n] != sent[b:b + n]) == 3)
        a, b = next(pairs)
        rx = sent[a:a + n].copy()
        k = int(np.flatnonzero(sent[a:a + n] != sent[b:b + n])[0])
        rx[k] = sent[b + k]
        with self.assertRaisesRegex(AlignError, "no unique latency"):
            compare(sent, rx, settle=0)
        # With the three bits left alone, the same window aligns with no error.
        self.assertEqual(compare(sent, sent[a:a + n], settle=0), (0, n, -a))

    def test_latency_outside_the_range_raises(self):
        rx = np.concatenate((np.zeros(40, np.uint8), self.sent[:200]))   # latency 40
        self.assertEqual(compare(self.sent, rx, 48)[2], 40)
        with self.assertRaises(AlignError):
            compare(self.sent, rx, 48, min_latency=0, max_latency=30)

    def test_garbled_input_raises(self):
        with self.assertRaises(ValueError):
            compare(self.sent, np.array([0, 1, 2] * 10), 0)
        with self.assertRaises(ValueError):
            compare([], self.sent[:50], 0)
        with self.assertRaises(AlignError):
            compare(self.sent[:20], self.sent[:50], 0)          # fewer sent than received

    def test_words_end_to_end(self):
        # Captured words: the lane lags by 11 bits; d0 is the earliest bit of each word.
        stream = np.concatenate((np.zeros(11, np.uint8), self.sent))[:8 * 40]
        words = (stream.reshape(40, 8).astype(int) << np.arange(8)).sum(axis=1)
        self.assertEqual(compare(self.sent, words_to_bits(words), 24), (0, 8 * 40 - 24, 11))
        # Read with the bit order reversed, the same words no longer align.
        rev = (stream.reshape(40, 8)[:, ::-1].astype(int) << np.arange(8)).sum(axis=1)
        with self.assertRaises(AlignError):
            compare(self.sent, words_to_bits(rev), 24)


class LatencyWindow(unittest.TestCase):
    """The lane's latency window from the flight measured in its run (benches/lane.py)."""
    SETTLE, COMPARE, PIPELINE = 40, 256, 19         # the lane bench's

    def test_known_windows(self):
        # the project's channel: 2.27 ns at 80 ps a bit is 28.4 bits, so 29, plus the pipeline
        self.assertEqual(latency_max(2.27e-9, 19), 48)
        self.assertEqual(latency_max(2.40e-9, 19), 49)          # exactly 30 bits: not 31
        self.assertEqual(latency_max(2.41e-9, 19), 50)
        self.assertEqual(latency_max(2.27e-9, 19, ui=40e-12), 76)  # 56.75 -> 57 bits at half the UI
        self.assertEqual(latency_max(7.5e-9, 19), 113)
        self.assertEqual(latency_max(0.0, 0), 0)

    def test_garbled_inputs_raise(self):
        for args in ((float("nan"), 18), (float("inf"), 18), (-1e-9, 18), (2e-9, 1.5), (2e-9, -1),
                     ("x", 18)):
            with self.subTest(args=args), self.assertRaises(ValueError):
                latency_max(*args)
        with self.assertRaises(ValueError):
            latency_max(2e-9, 18, ui=0.0)

    def lane_streams(self, latency, window):
        """The lane's sent bits for a window, and received bits `latency` behind them (the
        slicers' constant output before the first bit arrives), as long as the run's capture."""
        n_bits = window + self.SETTLE + self.COMPARE + 12 + 1
        sent = prbs7(n_bits)
        rx = np.concatenate((np.ones(latency, np.uint8), sent))[:n_bits - 5]
        return sent, rx

    def test_long_board_aligns_with_its_flight(self):
        # a longer board: 7.5 ns of channel delay and 102 bits of latency
        window = latency_max(7.5e-9, self.PIPELINE)
        sent, rx = self.lane_streams(102, window)
        m = align(sent, rx, settle=window + self.SETTLE)
        self.assertEqual((m.latency, m.errors), (102, 0))
        errors, compared, lat = compare(sent, rx, m.latency + self.SETTLE)
        self.assertEqual((errors, lat), (0, 102))
        self.assertGreaterEqual(compared, self.COMPARE)

    def test_long_board_fails_in_the_fixed_window(self):
        # the former fixed 48 bits: the run too short and the latency past the window
        sent, rx = self.lane_streams(102, 48)
        with self.assertRaises(AlignError):
            align(sent, rx, settle=48 + self.SETTLE)

    def test_project_channel_keeps_its_window(self):
        window = latency_max(2.27e-9, self.PIPELINE)
        for lat in (38, 46, 48):
            with self.subTest(latency=lat):
                sent, rx = self.lane_streams(lat, window)
                self.assertEqual(align(sent, rx, settle=window + self.SETTLE).latency, lat)


class MaskViolations(unittest.TestCase):
    def setUp(self):
        rng = np.random.default_rng(7)
        self.d = rng.integers(0, 2, size=(20, 8)).astype(np.uint8)
        self.e = self.d[:, 0::2].copy()            # error decisions equal to the even data bits

    def test_none_when_equal(self):
        self.assertEqual(mask_violations(self.d, self.e), (0, 80))

    def test_known_count_and_both_slicers_in_both_orders(self):
        a, b = self.e.copy(), self.e.copy()
        for w, k in ((0, 0), (3, 2), (7, 3)):
            a[w, k] ^= 1
        for w, k in ((1, 1), (2, 0), (9, 3), (10, 2), (19, 0), (19, 1), (19, 3)):
            b[w, k] ^= 1
        self.assertEqual(mask_violations(self.d, a)[0], 3)
        self.assertEqual(mask_violations(self.d, b)[0], 7)

    def test_odd_bits_take_no_part(self):
        d = self.d.copy()
        d[:, 1::2] ^= 1                              # every odd bit flipped
        self.assertEqual(mask_violations(d, self.e)[0], 0)

    def test_pairing_with_the_odd_bit_is_caught(self):
        # Error decisions that copy the odd bits d1, d3, d5, d7 differ from the
        # even ones wherever the two differ.
        wrong = self.d[:, 1::2]
        expect = int(np.sum(self.d[:, 1::2] != self.d[:, 0::2]))
        self.assertGreater(expect, 10)
        self.assertEqual(mask_violations(self.d, wrong)[0], expect)

    def test_garbled_input_raises(self):
        for d, e in ((self.d[:, :7], self.e), (self.d, self.e[:, :3]), (self.d[:5], self.e),
                     (self.d[:0], self.e[:0]), (self.d * 2, self.e),
                     (self.d.astype(float) * np.nan, self.e)):
            with self.assertRaises(ValueError):
                mask_violations(d, e)


class SampleLogic(unittest.TestCase):
    t = np.array([0.0, 1e-10, 1.2e-10, 3e-10])
    v = np.array([0.0, 0.0, 0.7, 0.7])

    def test_levels(self):
        np.testing.assert_array_equal(sample_logic(self.t, self.v, [5e-11, 2e-10], 0.7), [0, 1])

    def test_mid_rail_and_outside_raise(self):
        with self.assertRaises(ValueError):
            sample_logic(self.t, self.v, [1.1e-10], 0.7)       # 0.35 V: switching
        with self.assertRaises(ValueError):
            sample_logic(self.t, self.v, [4e-10], 0.7)         # after the waveform
        with self.assertRaises(ValueError):
            sample_logic(self.t, np.array([0, np.nan, 0.7, 0.7]), [2e-10], 0.7)


if __name__ == "__main__":
    unittest.main()


class PwlNrz(unittest.TestCase):
    """The transmitter's PWL: levels, edge times and the idle start, known answers."""

    def points(self, line):
        body = line[line.index("PWL(") + 4:-1].split()
        return [(float(body[i][:-1]) * 1e-12, float(body[i + 1])) for i in range(0, len(body), 2)]

    def test_known_stream(self):
        from unmurk.bits import pwl_nrz
        line = pwl_nrz([1, 1, 0], 1e-9, 0.8, "Vtx a 0")
        self.assertTrue(line.startswith("Vtx a 0 PWL("))
        pts = self.points(line)
        want = [(0.0, 0.0), (1e-9, 0.0), (1.025e-9, 0.4), (1.16e-9, 0.4), (1.185e-9, -0.4), (1.32e-9, -0.4)]
        self.assertEqual(len(pts), len(want))
        for (t, v), (tw, vw) in zip(pts, want):
            self.assertAlmostEqual(t, tw, delta=1e-15)
            self.assertAlmostEqual(v, vw, places=6)

    def test_sign_and_amplitude(self):
        from unmurk.bits import pwl_nrz
        pts = self.points(pwl_nrz([0], 0.0, 0.5, "V1 x 0"))
        self.assertAlmostEqual(pts[-1][1], -0.25, places=6)     # a 0 is the negative half swing

