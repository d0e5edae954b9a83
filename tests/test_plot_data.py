"""Tests of the measurements behind the datasheet plots"""

import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

from noise_fixtures import CINT, KT300, integrator_spectrum  # noqa: E402

STEP = 10e-9
FIRST = 151
LAST = 1850


def bowed_ramp(bow):
    """A ramp from 0.52 to 1.38 V plus bow x^2, x from -1 to 1 across the fitted samples.

    The reset opens at 1.005 us. Before the fitted samples the output sits under 0.5 V, and
    after them it steps above 1.4 V. Returns the time, out and rst lists and the x of each sample.
    """
    time, out, rst, xs = [], [], [], []
    for index in range(LAST + 100):
        time.append(index * STEP)
        rst.append(1.8 if index <= 100 else 0.0)
        if index < FIRST:
            out.append(0.45)
        elif index <= LAST:
            x = 2 * (index - FIRST) / (LAST - FIRST) - 1
            xs.append(x)
            out.append(0.52 + 0.86 * (x + 1) / 2 + bow * x * x)
        else:
            out.append(1.45)
    return time, out, rst, xs


def pure_integrator(f0, phase_at, per_decade=20):
    """Loop gain f0/f with a phase function of f, on a grid that holds f0."""
    freq = [0.1 * 10 ** (k / per_decade) for k in range(10 * per_decade + 1)]
    return freq, [f0 / f for f in freq], [phase_at(f) for f in freq]


class RampResidual(unittest.TestCase):
    def expected(self, bow, xs):
        mean = sum(x * x for x in xs) / len(xs)
        return [bow * (x * x - mean) / 0.9 * 100 for x in xs]

    def test_bow_gives_known_residual(self):
        print("a 1 mV bow: +0.0741 % at the ends, -0.0370 % in the middle")
        time, out, rst, xs = bowed_ramp(1e-3)
        levels, residual, result = plots.ramp_residual(time, out, rst)
        expected = self.expected(1e-3, xs)
        self.assertEqual(len(residual), len(expected))
        for found, wanted in zip(residual, expected):
            self.assertAlmostEqual(found, wanted, delta=1e-6)
        self.assertAlmostEqual(residual[0], 0.0741, delta=0.0002)
        self.assertAlmostEqual(residual[len(residual) // 2], -0.0370, delta=0.0002)
        self.assertAlmostEqual(max(abs(value) for value in residual), result["inl_pct"], delta=1e-9)
        self.assertAlmostEqual(levels[0], 0.52 + 1e-3, delta=1e-9)

    def test_sign_follows_the_bow(self):
        print("a bow the other way turns the residual over")
        time, out, rst, xs = bowed_ramp(-1e-3)
        _, residual, _ = plots.ramp_residual(time, out, rst)
        self.assertLess(residual[0], -0.07)
        self.assertGreater(residual[len(residual) // 2], 0.03)

    def test_reset_that_never_opens_raises(self):
        print("a reset that never switches is refused")
        time, out, rst, _ = bowed_ramp(1e-3)
        with self.assertRaises(plots.inl_fit.RampError):
            plots.ramp_residual(time, out, [1.8] * len(rst))


class WeightedNoise(unittest.TestCase):
    density = math.sqrt(2 * 4 * KT300 / 100e3)

    def test_two_resistors_accumulate_to_114_uv(self):
        print("two 100 kOhm resistors accumulate to 113.7 uV rms")
        freq, onoise, inoise = integrator_spectrum(self.density, per_decade=20)
        _, cumulative = plots.weighted_noise(freq, onoise, inoise)
        self.assertAlmostEqual(cumulative[-1] * 1e6, 113.7, delta=1.0)
        variance, _, _ = plots.noise_window.window_variance(freq, onoise, inoise)
        self.assertAlmostEqual(cumulative[-1], math.sqrt(variance), delta=1e-12)
        self.assertTrue(all(later >= earlier for earlier, later in zip(cumulative, cumulative[1:])))

    def test_density_known_at_both_ends(self):
        print("weighted density is i T/C well below 1/T and sqrt(2) onoise well above")
        freq, onoise, inoise = integrator_spectrum(self.density, per_decade=20)
        density, _ = plots.weighted_noise(freq, onoise, inoise)
        low = min(range(len(freq)), key=lambda k: abs(freq[k] - 100))
        self.assertAlmostEqual(density[low] / (self.density * 20e-6 / CINT), 1.0, delta=0.002)
        high = min(range(len(freq)), key=lambda k: abs(freq[k] - 1e7))
        self.assertAlmostEqual(density[high] / onoise[high], math.sqrt(2), delta=0.03)

    def test_unequal_columns_raise(self):
        print("columns of unequal length are refused")
        freq, onoise, inoise = integrator_spectrum(self.density, per_decade=20)
        with self.assertRaises(ValueError):
            plots.weighted_noise(freq, onoise[:-1], inoise)

    def test_worst_pixel_in_either_order(self):
        print("the noisier pixel is picked in either order")
        quiet = integrator_spectrum(self.density, per_decade=20)
        loud = integrator_spectrum(2 * self.density, per_decade=20)
        self.assertEqual(plots.worst_pixel({"quiet": quiet, "loud": loud}), "loud")
        self.assertEqual(plots.worst_pixel({"loud": loud, "quiet": quiet}), "loud")
        with self.assertRaises(ValueError):
            plots.worst_pixel({})


class RunFiles(unittest.TestCase):
    def test_temperature_from_deck(self):
        print("the run's .temp line gives its temperature")
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "run.sp"
            deck.write_text("title\n.temp 85\n.param vdd=1.89\n")
            self.assertEqual(plots.run_temperature(deck), 85.0)
            deck.write_text("title\n.param vdd=1.89\n")
            with self.assertRaises(ValueError):
                plots.run_temperature(deck)

    def test_loop_gain_file(self):
        print("a loop gain file is read, and a garbled one refused")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop_gain_reset.txt"
            rows = [(10.0 ** (k / 20), 100 / 10 ** (k / 20), -90.0) for k in range(40)]
            path.write_text("".join(f" {f:.9e} {m:.9e} {f:.9e} {p:.9e}\n" for f, m, p in rows))
            freq, magnitude, phase = plots.read_loop_gain(path)
            self.assertEqual(len(freq), 40)
            self.assertAlmostEqual(magnitude[20], 10.0, delta=1e-6)
            self.assertEqual(phase[0], -90.0)

            path.write_text("".join(f" {f:.9e} {m:.9e} {p:.9e}\n" for f, m, p in rows))
            with self.assertRaises(ValueError):
                plots.read_loop_gain(path)
            path.write_text("".join(f" {f:.9e} {m:.9e} {2 * f:.9e} {p:.9e}\n" for f, m, p in rows))
            with self.assertRaises(ValueError):
                plots.read_loop_gain(path)
            with self.assertRaises(OSError):
                plots.read_loop_gain(Path(folder) / "loop_gain_int_low.txt")

    def test_missing_run_fails_without_a_plot(self):
        print("a missing run folder fails with its command and writes no plot")
        saved = plots.ROOT
        with tempfile.TemporaryDirectory() as folder:
            plots.ROOT = Path(folder)
            (plots.ROOT / "doc").mkdir()
            errors = io.StringIO()
            try:
                with contextlib.redirect_stderr(errors), contextlib.redirect_stdout(io.StringIO()):
                    code = plots.main(["loop_gain"])
            finally:
                plots.ROOT = saved
            self.assertEqual(code, 1)
            self.assertIn("signoff sim signoff/pitskim.toml stability --corner tt", errors.getvalue())
            self.assertEqual(list((Path(folder) / "doc").iterdir()), [])


class LoopMargin(unittest.TestCase):
    def test_integrator_with_second_pole(self):
        print("f0/f with -135 deg at f0: ugf 1 MHz, margin 45 deg")
        freq, magnitude, phase = pure_integrator(1e6, lambda f: -90 - math.degrees(math.atan(f / 1e6)))
        ugf, phase_u, margin = plots.loop_margin(freq, magnitude, phase)
        self.assertAlmostEqual(ugf, 1e6, delta=1.0)
        self.assertAlmostEqual(phase_u, -135.0, delta=0.01)
        self.assertAlmostEqual(margin, 45.0, delta=0.01)

    def test_doubled_gain_doubles_ugf(self):
        print("2 f0/f crosses at 2 MHz")
        freq, magnitude, phase = pure_integrator(2e6, lambda f: -120.0)
        ugf, _, margin = plots.loop_margin(freq, magnitude, phase)
        self.assertAlmostEqual(ugf / 2e6, 1.0, delta=0.01)
        self.assertAlmostEqual(margin, 60.0, delta=1e-9)

    def test_margin_folds_negative(self):
        print("-225 deg at unity gain is a margin of -45 deg")
        freq, magnitude, phase = pure_integrator(1e6, lambda f: -225.0)
        self.assertAlmostEqual(plots.loop_margin(freq, magnitude, phase)[2], -45.0, delta=1e-9)
        freq, magnitude, phase = pure_integrator(1e6, lambda f: 135.0)
        self.assertAlmostEqual(plots.loop_margin(freq, magnitude, phase)[2], -45.0, delta=1e-9)

    def test_last_fall_is_taken(self):
        print("a gain that rises through 1 and falls again is measured at the fall")
        freq = [0.1 * 10 ** (k / 20) for k in range(201)]
        magnitude = [(f / 10) / (1 + f / 1e3) ** 2 for f in freq]
        phase = [-100.0] * len(freq)
        ugf, _, _ = plots.loop_margin(freq, magnitude, phase)

        # Solve f/10 = (1 + f/1e3)^2 for its upper root, 98 kHz (the lower one is 10 Hz)
        fall = 1e3 * (98 + math.sqrt(98**2 - 4)) / 2
        self.assertAlmostEqual(ugf / fall, 1.0, delta=0.005)

    def test_no_crossing_raises(self):
        print("a loop gain that stays above 1 is refused")
        freq, _, phase = pure_integrator(1e6, lambda f: -90.0)
        with self.assertRaises(ValueError):
            plots.loop_margin(freq, [10.0] * len(freq), phase)

    def test_least_margin_in_either_order(self):
        print("the smallest margin is picked in either order")
        self.assertEqual(plots.least_margin({"int_low": 70.8, "reset": 64.7}), "reset")
        self.assertEqual(plots.least_margin({"reset": 64.7, "int_low": 70.8}), "reset")
        with self.assertRaises(ValueError):
            plots.least_margin({})


if __name__ == "__main__":
    unittest.main()


class SweepSummaryTest(unittest.TestCase):
    def setUp(self):
        print(f"test: {self.id().split('.')[-1]}", flush=True)

    def test_worst_is_largest_magnitude_in_either_order(self):
        rows = [[80e3, 57, 1, -13.5], [90e3, 110, 1, 4.0]]
        self.assertEqual(plots.sweep_summary(rows)["worst_mv"], -13.5)
        self.assertEqual(plots.sweep_summary(rows[::-1])["worst_mv"], -13.5)
        rows = [[80e3, 57, 1, 13.5], [90e3, 110, 1, -4.0]]
        self.assertEqual(plots.sweep_summary(rows)["worst_mv"], 13.5)
        self.assertEqual(plots.sweep_summary(rows[::-1])["worst_mv"], 13.5)

    def test_codes_and_unfinished(self):
        summary = plots.sweep_summary([[80e3, 57, 1, -1.0], [120e3, 234, 0, -2.0], [100e3, 163, 1, -3.0]])
        self.assertEqual((summary["code_low"], summary["code_high"], summary["unfinished"]), (57, 234, 1))

    def test_empty_sweep_fails(self):
        with self.assertRaises(ValueError):
            plots.sweep_summary([])
