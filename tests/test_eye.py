"""Known-answer tests of the eye width at a mask and of the bit-to-waveform alignment.

The test waveform is NRZ with straight-line edges.  An edge between bits k-1
and k crosses zero at tc (nominally t0 + k*ui) and ramps linearly from -A to
+A (or back) over its 0-100 % time tr, centred on tc:
    v(t) = +-A * 2 * (t - tc) / tr   for |t - tc| <= tr/2.
So a rising edge is at or above +mask from tc + tr*m/2 on, with m = mask/A, and
a falling edge is at or below -mask from the same instant; the bit before the
edge keeps its mask until tc - tr*m/2.  A bit between edges at tc_a and tc_b
therefore meets the mask over [tc_a + tr_a*m/2, tc_b - tr_b*m/2]; where two
neighbouring bits are equal there is no edge and no bound.  The eye is the
intersection of those intervals over every bit:
    width = ui - tr*m                 (every edge on its UI boundary, one tr)
With ui = 80 ps, A = 50 mV, mask = 25 mV (m = 1/2) and tr = 48 ps:
    width = 80 - 48/2 = 56 ps = 0.70 UI, open from 12 ps to 68 ps.
(A mask taken as the full height would give 0.40 UI, no mask 1.0 UI, tr doubled
0.40 UI, tr halved 0.85 UI.)  The waveform is piecewise linear and its corners
are sample points, so the linear interpolation is exact and the widths below
hold to the bisection's resolution (well under 0.01 ps).
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk.bits import prbs7
from unmurk.eye import eye_scan, eye_width, find_t0, levels

UI = 80e-12
A = 0.05
MASK = 0.025
TR = 48e-12
PS = 1e-12
TOL = 0.01 * PS / UI          # 0.01 ps, in UI


def nrz(bits, t_start, ui=UI, amp=A, tr_rise=TR, tr_fall=TR, shift=None):
    """Corner points (t, v) of NRZ with linear edges; edge k (into bit k) at t_start + k*ui + shift[k]."""
    shift = shift or {}
    b = np.asarray(bits)
    lv = np.where(b == 1, amp, -amp)
    t, v = [t_start], [lv[0]]
    for k in range(1, b.size):
        if b[k] == b[k - 1]:
            continue
        tr = tr_rise if b[k] == 1 else tr_fall
        tc = t_start + k * ui + shift.get(k, 0.0)
        t += [tc - tr / 2, tc + tr / 2]
        v += [lv[k - 1], lv[k]]
    t.append(t_start + b.size * ui)
    v.append(lv[-1])
    t, v = np.array(t), np.array(v)
    assert np.all(np.diff(t) > 0), "test waveform: edges overlap"
    return t, v


# 130 bits of PRBS7: one extra bit before the 128 measured and one after.
ALL = prbs7(130)
BITS = ALL[1:-1]
T_START = 1e-9
T0 = T_START + UI            # UI 0 of BITS


def edges(kind):
    """Indices k (into ALL) of rising (kind=1) or falling (kind=0) edges."""
    return [k for k in range(1, ALL.size) if ALL[k] != ALL[k - 1] and ALL[k] == kind]


class EyeWidth(unittest.TestCase):
    def test_known_width(self):
        t, v = nrz(ALL, T_START)
        e = eye_scan(t, v, UI, BITS, T0, MASK)
        self.assertAlmostEqual(e.width, 0.70, delta=TOL)
        self.assertAlmostEqual(e.left, 12 * PS, delta=0.01 * PS)
        self.assertAlmostEqual(e.right, 68 * PS, delta=0.01 * PS)

    def test_mask_and_edge_time_scale(self):
        t, v = nrz(ALL, T_START)
        # mask 12.5 mV: m = 1/4, width = 80 - 12 = 68 ps = 0.85 UI
        self.assertAlmostEqual(eye_width(t, v, UI, BITS, T0, MASK / 2), 0.85, delta=TOL)
        # mask zero: every sample of the right sign away from the crossings: 1.0 UI
        self.assertAlmostEqual(eye_width(t, v, UI, BITS, T0, 0.0), 1.0, delta=TOL)
        # tr = 24 ps: width = 80 - 12 = 68 ps
        t, v = nrz(ALL, T_START, tr_rise=24 * PS, tr_fall=24 * PS)
        self.assertAlmostEqual(eye_width(t, v, UI, BITS, T0, MASK), 0.85, delta=TOL)

    def test_straddles_the_ui_boundary(self):
        # Every edge 0.4 UI late: bit k open over [32 + 12, 112 - 12] ps = [44, 100] ps
        # of its nominal UI, across the boundary at 80 ps.
        late = {k: 0.4 * UI for k in range(1, ALL.size)}
        t, v = nrz(ALL, T_START, shift=late)
        e = eye_scan(t, v, UI, BITS, T0, MASK)
        self.assertAlmostEqual(e.width, 0.70, delta=TOL)
        self.assertAlmostEqual(e.centre, 72 * PS, delta=0.01 * PS)
        # 0.4 UI early: open over [-20, 36] ps, across the boundary at 0.
        early = {k: -0.4 * UI for k in range(1, ALL.size)}
        t, v = nrz(ALL, T_START, shift=early)
        e = eye_scan(t, v, UI, BITS, T0, MASK)
        self.assertAlmostEqual(e.width, 0.70, delta=TOL)
        self.assertAlmostEqual(e.centre, 8 * PS, delta=0.01 * PS)

    def test_one_ui_glitch_closes(self):
        wrong = ALL.copy()
        wrong[60] ^= 1                       # the waveform carries one wrong bit
        t, v = nrz(wrong, T_START)
        self.assertEqual(eye_width(t, v, UI, BITS, T0, MASK), 0.0)

    def test_glitch_to_zero_closes(self):
        # A run of ones (ALL[k-1..k+1] = 1) whose middle UI sags to 10 mV (< mask).
        k = next(i for i in range(2, ALL.size - 2) if ALL[i - 1] == ALL[i] == ALL[i + 1] == 1)
        t, v = nrz(ALL, T_START)
        tk = T_START + k * UI
        extra_t = np.array([tk + 2 * PS, tk + 3 * PS, tk + 77 * PS, tk + 78 * PS])
        extra_v = np.array([A, 0.010, 0.010, A])
        tt = np.concatenate((t, extra_t))
        vv = np.concatenate((v, extra_v))
        o = np.argsort(tt)
        self.assertEqual(eye_width(tt[o], vv[o], UI, BITS, T0, MASK), 0.0)

    def test_split_eye_counts_the_wider_part_both_orders(self):
        # One 1-bit sags to 0 V in a 4 ps V-shaped dip centred at phase p: below the
        # 25 mV mask over (p - 1, p + 1) ps.  The eye splits into [12, p - 1] and
        # [p + 1, 68] ps; the wider part is the width (37 ps = 0.4625 UI for p = 30
        # and p = 50), not the sum (54 ps).
        k = next(i for i in range(40, ALL.size) if ALL[i] == 1)
        tk = T_START + k * UI
        base_t, base_v = nrz(ALL, T_START)
        for p, left, right in ((30 * PS, 31 * PS, 68 * PS), (50 * PS, 12 * PS, 49 * PS)):
            tt = np.concatenate((base_t, tk + p + np.array([-2, 0, 2]) * PS))
            vv = np.concatenate((base_v, [A, 0.0, A]))
            o = np.argsort(tt)
            e = eye_scan(tt[o], vv[o], UI, BITS, T0, MASK)
            self.assertAlmostEqual(e.width, 37 * PS / UI, delta=TOL, msg=f"dip at {p}")
            self.assertAlmostEqual(e.left, left, delta=0.01 * PS)
            self.assertAlmostEqual(e.right, right, delta=0.01 * PS)

    def test_inverted_waveform_is_closed(self):
        t, v = nrz(ALL, T_START)
        self.assertEqual(eye_width(t, -v, UI, BITS, T0, MASK), 0.0)

    def test_non_uniform_steps(self):
        t, v = nrz(ALL, T_START)
        rng = np.random.default_rng(3)
        extra = rng.uniform(t[0], t[-1], 4000)
        tt = np.unique(np.concatenate((t, extra)))
        vv = np.interp(tt, t, v)             # the same piecewise-linear waveform
        self.assertGreater(np.ptp(np.diff(tt)) / np.min(np.diff(tt)), 100)
        self.assertAlmostEqual(eye_width(tt, vv, UI, BITS, T0, MASK), 0.70, delta=TOL)

    def test_slower_edge_sets_the_width_both_orders(self):
        # Rising 48 ps, falling 24 ps (and the reverse): both sides of the eye are set
        # by the slower edge, width = 80 - 48/2 = 56 ps = 0.70 UI.
        for rise, fall in ((48 * PS, 24 * PS), (24 * PS, 48 * PS)):
            t, v = nrz(ALL, T_START, tr_rise=rise, tr_fall=fall)
            self.assertAlmostEqual(eye_width(t, v, UI, BITS, T0, MASK), 0.70, delta=TOL,
                                   msg=f"rise {rise}, fall {fall}")

    def test_early_side_narrow_then_late_side_narrow(self):
        # One edge late by dl narrows the early side (left = 12 + dl ps); another edge
        # early by de narrows the late side (right = 68 - de ps).
        up, down = edges(1), edges(0)
        k_late, k_early = up[10], down[20]
        for dl, de in ((8 * PS, 4 * PS), (4 * PS, 8 * PS)):
            t, v = nrz(ALL, T_START, shift={k_late: dl, k_early: -de})
            e = eye_scan(t, v, UI, BITS, T0, MASK)
            self.assertAlmostEqual(e.left, 12 * PS + dl, delta=0.01 * PS)
            self.assertAlmostEqual(e.right, 68 * PS - de, delta=0.01 * PS)
            self.assertAlmostEqual(e.width, (56 * PS - dl - de) / UI, delta=TOL)   # 0.55 UI

    def test_worst_of_two_late_edges_both_orders(self):
        # Two late edges, 4 ps and 10 ps, in both orders along the stream: the later
        # one sets the early side, left = 12 + 10 = 22 ps, width = 46 ps.
        up = edges(1)
        for first, second in ((4 * PS, 10 * PS), (10 * PS, 4 * PS)):
            t, v = nrz(ALL, T_START, shift={up[5]: first, up[25]: second})
            e = eye_scan(t, v, UI, BITS, T0, MASK)
            self.assertAlmostEqual(e.left, 22 * PS, delta=0.01 * PS)
            self.assertAlmostEqual(e.width, 46 * PS / UI, delta=TOL)

    def test_worst_of_two_early_edges_both_orders(self):
        down = edges(0)
        for first, second in ((3 * PS, 9 * PS), (9 * PS, 3 * PS)):
            t, v = nrz(ALL, T_START, shift={down[4]: -first, down[22]: -second})
            e = eye_scan(t, v, UI, BITS, T0, MASK)
            self.assertAlmostEqual(e.right, 59 * PS, delta=0.01 * PS)
            self.assertAlmostEqual(e.width, 47 * PS / UI, delta=TOL)

    def test_missing_or_garbled_input_raises(self):
        t, v = nrz(ALL, T_START)
        bad_t = t.copy()
        bad_t[5], bad_t[6] = bad_t[6], bad_t[5]
        nan_v = v.copy()
        nan_v[7] = np.nan
        nan_t = t.copy()
        nan_t[3] = np.nan
        cases = {
            "empty": ([], [], BITS, T0),
            "one sample": (t[:1], v[:1], BITS, T0),
            "lengths differ": (t, v[:-1], BITS, T0),
            "NaN in v": (t, nan_v, BITS, T0),
            "NaN in t": (nan_t, v, BITS, T0),
            "t not increasing": (bad_t, v, BITS, T0),
            "too short for the bits": (t[: t.size // 2], v[: t.size // 2], BITS, T0),
            "no margin before t0": (t, v, BITS, T_START),
            "no bits": (t, v, [], T0),
            "bits not 0/1": (t, v, np.full(BITS.size, 2), T0),
            "bits without a transition": (t, v, np.ones(BITS.size, int), T0),
        }
        for name, (tt, vv, bb, t0) in cases.items():
            with self.assertRaises(ValueError, msg=name):
                eye_width(tt, vv, UI, bb, t0, MASK)
        for ui, mask in ((0.0, MASK), (-UI, MASK), (UI, -MASK), (UI, np.nan)):
            with self.assertRaises(ValueError, msg=f"ui {ui} mask {mask}"):
                eye_width(t, v, ui, BITS, T0, mask)

    def test_eye_at_the_search_edge_raises(self):
        # Edges 0.9 UI late: bit k's eye lies at [84, 140] ps of its UI, past 1.5 UI.
        shift = {k: 0.9 * UI for k in range(1, ALL.size)}
        t, v = nrz(np.concatenate((ALL, [ALL[-1]])), T_START, shift=shift)
        with self.assertRaises(ValueError):
            eye_width(t, v, UI, BITS, T0, MASK)


class FindT0(unittest.TestCase):
    D = 3.3 * UI            # launch-to-output delay of the test waveform

    def wave(self, bits=ALL, sign=1.0):
        t, v = nrz(bits, T_START + self.D)
        # flat from the launch on, as a channel's output before the first bit arrives
        t = np.concatenate(([T_START], t))
        v = np.concatenate(([v[0]], v))
        return t, sign * v

    def test_finds_the_delay_and_the_eye(self):
        t, v = self.wave()
        a = find_t0(t, v, UI, ALL, T_START, 0.0, 8 * UI)
        self.assertAlmostEqual(a.delay, self.D, delta=UI / 32)
        self.assertEqual(a.score, 1.0)
        self.assertAlmostEqual(a.t0, T_START + a.delay, delta=1e-18)
        e = eye_scan(t, v, UI, ALL[1:-1], a.t0 + UI, MASK)
        self.assertAlmostEqual(e.width, 0.70, delta=TOL)

    def test_inverted_waveform_raises(self):
        t, v = self.wave(sign=-1.0)
        with self.assertRaisesRegex(ValueError, "inverted"):
            find_t0(t, v, UI, ALL, T_START, 0.0, 8 * UI)

    def test_noise_raises(self):
        t = np.linspace(T_START, T_START + 150 * UI, 20000)
        v = np.random.default_rng(5).normal(0, A, t.size)
        with self.assertRaises(ValueError):
            find_t0(t, v, UI, ALL, T_START, 0.0, 8 * UI)

    def test_periodic_pattern_is_ambiguous(self):
        clock = np.arange(130) % 2
        t, v = self.wave(bits=clock)
        with self.assertRaisesRegex(ValueError, "ambiguous"):
            find_t0(t, v, UI, clock, T_START, 0.0, 8 * UI)

    def test_a_bit_near_zero_does_not_pull_the_centre(self):
        # One 1 between two 1s dips to -A over the last 75 % of its UI (from
        # 0.3 UI before its centre): every delay but a narrow run at the left
        # side of the eye then scores 127/128, and only that run scores 1.  The
        # eye that carries the bits is still centred on D: the delay must come
        # out there (the middle of the near-best plateau), not 0.4 UI early at
        # the middle of the narrow run, and no rival whole-UI shift scores
        # near the best.
        ones = [k for k in range(2, ALL.size - 2) if ALL[k - 1] == ALL[k] == ALL[k + 1] == 1]
        j = ones[3]
        t, v = nrz(ALL, T_START + self.D, tr_rise=6 * PS, tr_fall=6 * PS)
        c = T_START + self.D + (j + 0.5) * UI
        ta, tb = c - 0.3 * UI, c + 0.45 * UI
        keep = (t < ta - PS) | (t > tb + PS)
        t2 = np.concatenate((t[keep], [ta - PS, ta, tb, tb + PS]))
        v2 = np.concatenate((v[keep], [A, -A, -A, A]))
        o = np.argsort(t2)
        t2 = np.concatenate(([T_START], t2[o]))
        v2 = np.concatenate(([v2[o][0]], v2[o]))
        a = find_t0(t2, v2, UI, ALL, T_START, 0.0, 8 * UI)
        self.assertAlmostEqual(a.delay, self.D, delta=UI / 32)
        self.assertEqual(a.score, 1.0)

    def test_a_wide_eye_over_a_long_flight_is_not_ambiguous(self):
        # A short channel's wide eye, far from the transmitter: NRZ of +-0.4 V
        # through two equal 30 ps poles (an eye of about 0.82 UI at +-25 mV)
        # and 1.2 ns of flight, aligned over a 0..3 ns window.  Delays a UI
        # and a half from the centre sit at the crossings of later bits and
        # score about 0.5 there; the whole-UI shifts score about 0.  The rule
        # must not call this ambiguous, and must centre on the eye.
        ui, dt, tau, flight = 80e-12, 0.5e-12, 30e-12, 1.2e-9
        n = 300
        sent = prbs7(n)
        t = np.arange(0.0, (n + 40) * ui, dt)
        x = np.where(sent[np.clip((t // ui).astype(int), 0, n - 1)] > 0, 0.4, -0.4)
        y = x.copy()
        for _ in range(2):
            z = np.empty_like(y)
            z[0] = y[0]
            a = dt / tau
            for i in range(1, y.size):
                z[i] = z[i - 1] + a * (y[i] - z[i - 1])
            y = z
        t = t + flight
        a = find_t0(t, y, ui, sent[:288], 0.0, 0.0, 3e-9)
        e = eye_scan(t, y, ui, sent[8:280], a.t0 + 8 * ui, 0.025)
        self.assertGreater(e.width, 0.75)
        self.assertLess(e.width, 0.9)
        # The eye's centre is a phase within each UI of the alignment: mid-UI.
        self.assertAlmostEqual(e.centre, 0.5 * ui, delta=0.05 * ui)
        self.assertGreater(a.delay, flight)
        self.assertLess(a.delay, flight + 2 * tau + ui / 4)

    def test_too_few_bits_raises(self):
        t, v = self.wave()
        with self.assertRaises(ValueError):
            find_t0(t, v, UI, ALL[:10], T_START, 0.0, 2 * UI)



class Levels(unittest.TestCase):
    """levels: a triangle of +60 / -40 mV peaks a UI (peaks at the UI's middle, 0 V at its ends),
    over 4 UIs from t0 = 0: the extremes +60 and -40 mV, at the centres (40 ps into each UI) the
    peaks themselves; 10 ps off the centre, 3/4 of them."""

    def wave(self):
        t = np.arange(0, 8 * UI + 1e-15, 1e-12)
        k = np.floor(t / UI).astype(int)
        frac = (t - k * UI) / UI
        peak = np.where(k % 2 == 0, 0.060, -0.040)
        return t, peak * (1 - np.abs(2 * frac - 1))

    def test_known_answer(self):
        t, v = self.wave()
        lv = levels(t, v, UI, 4, 0.0, 40e-12)
        self.assertAlmostEqual(lv.high, 0.060, places=9)
        self.assertAlmostEqual(lv.low, -0.040, places=9)
        self.assertAlmostEqual(lv.inner, 0.040, places=9)     # the smaller of the two peaks' sizes
        self.assertAlmostEqual(lv.outer_high, 0.060, places=9)
        self.assertAlmostEqual(lv.outer_low, -0.040, places=9)
        off = levels(t, v, UI, 4, 0.0, 30e-12)                  # 10 ps early of the centre
        self.assertAlmostEqual(off.inner, 0.030, places=9)
        self.assertAlmostEqual(off.outer_high, 0.045, places=9)
        one = levels(t, v, UI, 1, UI, 40e-12)                   # the second UI alone: its -40 mV
        self.assertAlmostEqual(one.high, 0.0, places=9)
        self.assertAlmostEqual(one.low, -0.040, places=9)

    def test_bad_input_fails(self):
        t, v = self.wave()
        for args in ((t, v, UI, 0, 0.0, 40e-12), (t, v, UI, 9, 0.0, 40e-12), (t, v, -UI, 2, 0.0, 40e-12),
                     (t, v, UI, 2.5, 0.0, 40e-12), (t[::-1], v, UI, 2, 0.0, 40e-12),
                     (t, v, UI, 2, 0.0, float("nan")), (t, v[:-1], UI, 2, 0.0, 40e-12)):
            with self.assertRaises(ValueError):
                levels(*args)


if __name__ == "__main__":
    unittest.main()
