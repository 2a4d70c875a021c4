"""Known-answer tests of the energy per bit from ngspice supply currents.

ngspice gives a voltage source's current as flowing into its + terminal, so a
source that supplies the circuit has a negative current and delivers
P = -V * I.  The energies below are worked out by hand.
"""
import sys, pathlib; sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / 'scripts'))  # noqa: E401,E702

import unittest

import numpy as np

from unmurk.energy import energy_pj_per_bit, supply_energy

NS = 1e-9
UI = 80e-12
# Non-uniform time points over 0..10 ns, as ngspice writes them.
T = np.unique(np.concatenate((np.linspace(0, 10 * NS, 11),
                              np.random.default_rng(11).uniform(0, 10 * NS, 700))))


class Energy(unittest.TestCase):
    def test_constant_current(self):
        # 2 mA from 0.7 V over 1..9 ns (8 ns = 100 bits of 80 ps):
        # E = 0.7 V * 2 mA * 8 ns = 11.2 pJ, 0.112 pJ/bit.
        i = np.full(T.size, -2e-3)
        self.assertAlmostEqual(energy_pj_per_bit(T, i, 0.7, 1 * NS, 9 * NS, 100), 0.112,
                               delta=1e-12)
        self.assertAlmostEqual(supply_energy(T, [i], [0.7], 1 * NS, 9 * NS), 11.2e-12,
                               delta=1e-24)

    def test_two_supplies_both_orders(self):
        # 0.7 V at 2 mA (1.4 mW) and 0.4 V at 5 mA (2.0 mW) over 8 ns, 100 bits:
        # E = 3.4 mW * 8 ns = 27.2 pJ, 0.272 pJ/bit.  (One voltage for both would
        # give 0.392 or 0.224, voltages paired the wrong way round 0.344.)
        ia, ib = np.full(T.size, -2e-3), np.full(T.size, -5e-3)
        for cur, vdd in (([ia, ib], [0.7, 0.4]), ([ib, ia], [0.4, 0.7])):
            self.assertAlmostEqual(energy_pj_per_bit(T, cur, vdd, 1 * NS, 9 * NS, 100), 0.272,
                                   delta=1e-12)

    def test_sign_convention(self):
        i = np.full(T.size, 1e-3)                 # into + : the source absorbs
        with self.assertRaises(ValueError):
            energy_pj_per_bit(T, i, 0.7, 1 * NS, 9 * NS, 100)
        # One supply absorbs 1 mA at 0.2 V (0.2 mW) while another delivers 2 mA at
        # 0.7 V (1.4 mW): the net is 1.2 mW * 8 ns = 9.6 pJ, 0.096 pJ/bit.
        cur = [np.full(T.size, -2e-3), np.full(T.size, 1e-3)]
        self.assertAlmostEqual(energy_pj_per_bit(T, cur, [0.7, 0.2], 1 * NS, 9 * NS, 100),
                               0.096, delta=1e-12)

    def test_ramp_with_window_ends_between_samples(self):
        # i(t) = -k t, k = 1 mA/ns = 1e6 A/s, at 0.7 V over a = 2.05 ns .. b = 7.33 ns,
        # both between time points: E = 0.7 * k * (b^2 - a^2) / 2
        # = 0.35e6 * (53.7289 - 4.2025) * 1e-18 J = 17.33424 pJ; over 66 bits.
        a, b = 2.05 * NS, 7.33 * NS
        self.assertFalse(np.isin([a, b], T).any())
        i = -1e6 * T
        e = 0.7 * 1e6 * (b ** 2 - a ** 2) / 2
        self.assertAlmostEqual(e, 17.33424e-12, delta=1e-18)
        self.assertAlmostEqual(energy_pj_per_bit(T, i, 0.7, a, b, 66), e / 66 * 1e12,
                               delta=1e-9)

    def test_supply_voltage_as_a_waveform(self):
        # A supply drooping linearly from 0.70 V to 0.60 V over 0..10 ns at a constant
        # 3 mA; over 0..10 ns the mean voltage is 0.65 V: E = 0.65 * 3e-3 * 10e-9 = 19.5 pJ.
        vdd = 0.70 - 0.10 * T / (10 * NS)
        self.assertAlmostEqual(supply_energy(T, np.full(T.size, -3e-3), vdd, 0, 10 * NS),
                               19.5e-12, delta=1e-22)

    def test_empty_or_garbled_input_raises(self):
        i = np.full(T.size, -2e-3)
        nan_i = i.copy()
        nan_i[4] = np.nan
        back = T.copy()
        back[[3, 4]] = back[[4, 3]]
        cases = {
            "empty window": (T, i, 0.7, 5 * NS, 5 * NS, 10),
            "inverted window": (T, i, 0.7, 6 * NS, 5 * NS, 10),
            "window past the end": (T, i, 0.7, 5 * NS, 11 * NS, 10),
            "window before the start": (T, i, 0.7, -1 * NS, 5 * NS, 10),
            "NaN current": (T, nan_i, 0.7, 1 * NS, 9 * NS, 100),
            "NaN voltage": (T, i, np.nan, 1 * NS, 9 * NS, 100),
            "NaN window end": (T, i, 0.7, np.nan, 9 * NS, 100),
            "t not increasing": (back, i, 0.7, 1 * NS, 9 * NS, 100),
            "lengths differ": (T, i[:-1], 0.7, 1 * NS, 9 * NS, 100),
            "ragged currents": (T, [i, i[:-1]], [0.7, 0.7], 1 * NS, 9 * NS, 100),
            "more currents than voltages": (T, [i, i], [0.7], 1 * NS, 9 * NS, 100),
            "voltage array of the wrong length": (T, i, np.full(5, 0.7), 1 * NS, 9 * NS, 100),
            "no time points": ([], [], 0.7, 1 * NS, 9 * NS, 100),
            "zero bits": (T, i, 0.7, 1 * NS, 9 * NS, 0),
            "fractional bits": (T, i, 0.7, 1 * NS, 9 * NS, 99.5),
        }
        for name, args in cases.items():
            with self.assertRaises(ValueError, msg=name):
                energy_pj_per_bit(*args)
        with self.assertRaisesRegex(ValueError, "empty window"):
            energy_pj_per_bit(T, i, 0.7, 5 * NS, 5 * NS, 10)


if __name__ == "__main__":
    unittest.main()
