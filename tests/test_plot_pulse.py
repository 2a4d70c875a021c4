"""Tests of the pulse plot's reading and pulses (scripts/plot_pulse.py): the channel's S21 read
back from channel.sweep's files (its DC point from the log, the grid checked); the pulses of a
delayed through and a flat CTLE gain by the project's FFT pulse: the channel alone is S21/2 (a
1 V bit stays 1 V through H = 1, not 2), the CTLE's gain scales it with its sign, the delay moves
it; a garbled grid, a missing DC point, a value that is not finite, a missing code all fail."""
import json
import sys
from pathlib import Path

import numpy as np

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import plot_pulse as pp  # noqa: E402
from unmurk import ctle, lanepick  # noqa: E402

DF, FMAX = 50e6, 100e9
TAU = 200e-12


def write_s21(folder, f, s21, dc=True, name="channel_16db"):
    folder.mkdir(parents=True, exist_ok=True)
    rows = [f"{x:.15e} {h.real:.15e} {x:.15e} {h.imag:.15e}" for x, h in zip(f[1:], s21[1:])]
    (folder / f"s21_{name}.txt").write_text("\n".join(rows) + "\n")
    (folder / f"s21_{name}.log").write_text(f"Circuit\ns21_dc = {s21[0].real:.15e}\n" if dc else "Circuit\n")


def through(f, tau=TAU):
    return 2 * np.exp(-2j * np.pi * f * tau)        # S21 of a matched delay line: H = S21/2 = 1


def flat_ctle(gain):
    fc = np.logspace(6, np.log10(lanepick.CTLE_F_STOP), ctle.n_points(lanepick.CTLE_F_STOP))
    return fc, np.full(fc.shape, gain, dtype=complex)


class ReadS21(TempDirCase):
    def test_round_trip(self):
        f = np.arange(2001) * DF
        s21 = through(f) * 0.5 + 0.0j
        s21[0] = 0.97
        write_s21(self.dir, f, s21)
        fr, sr = pp.read_s21(self.dir)
        np.testing.assert_allclose(fr, f)
        np.testing.assert_allclose(sr, s21, rtol=1e-12, atol=1e-14)

    def test_grid_not_uniform_fails(self):
        f = np.arange(101) * DF
        f[50] += 0.3 * DF
        write_s21(self.dir, f, through(f))
        with self.assertRaisesRegex(ValueError, "uniform grid"):
            pp.read_s21(self.dir)

    def test_no_dc_point_fails(self):
        f = np.arange(101) * DF
        write_s21(self.dir, f, through(f), dc=False)
        with self.assertRaisesRegex(ValueError, "s21_dc"):
            pp.read_s21(self.dir)

    def test_not_finite_or_missing_fails(self):
        f = np.arange(101) * DF
        s21 = through(f)
        s21[7] = np.nan
        write_s21(self.dir, f, s21)
        with self.assertRaisesRegex(ValueError, "not finite"):
            pp.read_s21(self.dir)
        with self.assertRaises(ValueError):
            pp.read_s21(self.dir / "nowhere")


class Pulses(TempDirCase):
    def setUp(self):
        super().setUp()
        self.f = np.arange(round(FMAX / DF) + 1) * DF
        self.s21 = through(self.f)

    def test_through_keeps_the_bit(self):
        t, before, after = pp.pulses(self.f, self.s21, *flat_ctle(0.5))
        # a 1 V bit through H = S21/2 = 1: 1 V (S21 itself would give 2 V)
        self.assertAlmostEqual(before.max(), 1.0, delta=0.02)
        # its flat top (25 .. 80 ps after launch) lands TAU later
        self.assertTrue(TAU + 20e-12 < t[int(np.argmax(before))] < TAU + 85e-12)
        # a CTLE of flat gain 0.5 halves it
        self.assertAlmostEqual(after.max(), 0.5, delta=0.015)
        opening, tc = lanepick.pulse_eye(t, before)
        self.assertAlmostEqual(opening, 1.0, delta=0.03)     # no ISI through a matched delay

    def test_delay_moves_the_pulse(self):
        t, b1, _ = pp.pulses(self.f, through(self.f, TAU), *flat_ctle(1.0))
        _, b2, _ = pp.pulses(self.f, through(self.f, TAU + 160e-12), *flat_ctle(1.0))
        self.assertAlmostEqual(t[int(np.argmax(b2))] - t[int(np.argmax(b1))], 160e-12, delta=2e-12)

    def test_inverting_ctle_gives_a_negative_pulse(self):
        _, _, after = pp.pulses(self.f, self.s21, *flat_ctle(-0.5))
        self.assertAlmostEqual(after.min(), -0.5, delta=0.015)
        self.assertLess(after.max(), 0.05)

    def test_garbled_grid_fails(self):
        f = self.f.copy()
        f[10] += 1e6
        with self.assertRaises(ValueError):
            pp.pulses(f, self.s21, *flat_ctle(1.0))


class Codes(TempDirCase):
    def test_adapted_code(self):
        (self.dir / "model.json").write_text(json.dumps(
            {"corner": "tt", "channels": {"16": {"status": 4, "boost": 14, "pw": 3}}}))
        self.assertEqual(pp.adapted_code(self.dir), (14, 3, 4))

    def test_missing_code_fails(self):
        (self.dir / "model.json").write_text(json.dumps({"corner": "tt", "channels": {"12": {}}}))
        with self.assertRaisesRegex(ValueError, "16 dB"):
            pp.adapted_code(self.dir)
        with self.assertRaises(ValueError):
            pp.adapted_code(self.dir / "nowhere")

    def test_ctle_code_out_of_range_or_missing_fails(self):
        with self.assertRaisesRegex(ValueError, "outside"):
            pp.read_ctle(self.dir, (16, 0))
        with self.assertRaises(ValueError):
            pp.read_ctle(self.dir, (3, 2))            # no ac_26.txt
