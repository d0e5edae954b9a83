"""Tests of the window-weighted noise estimate."""

import math
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise_window  # noqa: E402

from noise_fixtures import CINT, KT300, integrator_spectrum, log_grid, write_op, write_raw, write_spectrum  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "noise_window.py")


class WindowVariance(unittest.TestCase):
    def test_two_resistors_give_114_uv(self):
        print("two 100 kOhm resistors through a 20 us window on 16 pF")
        density = math.sqrt(2 * 4 * KT300 / 100e3)
        for per_decade in (20, 200):
            spectrum = integrator_spectrum(density, per_decade=per_decade)
            variance, cint, corner = noise_window.window_variance(*spectrum)
            sigma = math.sqrt(variance)
            print(f"  {per_decade} points a decade: {sigma * 1e6:.2f} uV rms, Cint {cint * 1e12:.2f} pF")
            self.assertAlmostEqual(cint, CINT, delta=0.01e-12)
            self.assertAlmostEqual(sigma * 1e6, 113.7, delta=1.0)

    def test_doubled_current_power_doubles_variance(self):
        print("one 50 kOhm resistor added doubles the noise power")
        density = math.sqrt(2 * 4 * KT300 / 100e3)
        single, _, _ = noise_window.window_variance(*integrator_spectrum(density))
        double, _, _ = noise_window.window_variance(*integrator_spectrum(density * math.sqrt(2)))
        self.assertAlmostEqual(double / single, 2.0, delta=0.01)

    def test_window_length_scales_variance(self):
        print("a 10 us window halves the variance of white current noise")
        density = math.sqrt(2 * 4 * KT300 / 100e3)
        full, _, _ = noise_window.window_variance(*integrator_spectrum(density), tint=20e-6)
        half, _, _ = noise_window.window_variance(*integrator_spectrum(density), tint=10e-6)
        self.assertAlmostEqual(full / half, 2.0, delta=0.02)

    def test_loop_corner_is_found_and_bridged(self):
        print("a loop corner at 10 Hz: the continuous spectrum under-reads, the estimate does not")
        density = math.sqrt(2 * 4 * KT300 / 100e3)
        freq, onoise, inoise = integrator_spectrum(density, corner=10.0)
        variance, _, corner = noise_window.window_variance(freq, onoise, inoise)
        self.assertGreater(corner, 9.0)
        self.assertLess(corner, 12.0)
        self.assertAlmostEqual(math.sqrt(variance) * 1e6, 113.7, delta=1.0)

    def test_flicker_below_corner_counts(self):
        print("1/f current noise below the corner is weighted by (T/C)^2")
        freq = log_grid(0.1, 1e9, 200)
        white = math.sqrt(2 * 4 * KT300 / 100e3)
        flicker = [white * math.sqrt(1.0 + 1e4 / f) for f in freq]
        corner = 10.0
        onoise = [i / (2 * math.pi * CINT * math.hypot(f, corner)) for f, i in zip(freq, flicker)]
        with_flicker, _, _ = noise_window.window_variance(freq, onoise, flicker)
        plain, _, _ = noise_window.window_variance(*integrator_spectrum(white, corner=corner))
        below = sum(
            white**2 * 1e4 / f1 * (f2 - f1) * (20e-6 / CINT) ** 2
            for f1, f2 in zip(freq, freq[1:]) if f2 <= corner
        )
        self.assertGreater(with_flicker - plain, below)


class Script(unittest.TestCase):
    def run_script(self, folder, temp="27"):
        env = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_TEMP=temp)
        return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)

    def make_case(self, folder, densities):
        for name, density in zip(noise_window.PIXEL_FILES, densities):
            freq, onoise, inoise = integrator_spectrum(density, corner=10.0)
            write_spectrum(os.path.join(folder, name), freq, onoise, inoise)
            write_raw(os.path.join(folder, name.replace(".txt", ".raw")), freq, onoise, inoise,
                      {"onoise_rpix": onoise})
        write_op(os.path.join(folder, noise_window.OP_FILE),
                 [[0.5002, 0.9502, 0.5]] * len(noise_window.PIXEL_FILES))

    def figures(self, output):
        return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}

    def test_worst_pixel_in_either_order(self):
        base = math.sqrt(2 * 4 * KT300 / 100e3)
        for order in ([1.0, 1.5, 2.0], [2.0, 1.5, 1.0], [1.5, 2.0, 1.0]):
            with self.subTest(order=order), tempfile.TemporaryDirectory() as folder:
                print(f"pixel noise scaled {order}: the worst is taken")
                self.make_case(folder, [base * k for k in order])
                result = self.run_script(folder)
                self.assertEqual(result.returncode, 0, result.stderr)
                sigma = self.figures(result.stdout)["noise_uv"] * 1e-6
                expected = math.sqrt((113.7e-6 * 2.0) ** 2 + 1.380649e-23 * 300.15 / 0.89e-12)
                self.assertAlmostEqual(sigma, expected, delta=2e-6)
                self.assertAlmostEqual(self.figures(result.stdout)["dr_db"], 20 * math.log10(0.9 / expected), delta=0.1)

    def test_operating_point_off_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            print("vg 3 mV away from vcm must fail")
            self.make_case(folder, [1e-12] * 3)
            write_op(os.path.join(folder, noise_window.OP_FILE),
                     [[0.5, 0.95, 0.5], [0.503, 0.953, 0.5], [0.5, 0.95, 0.5]])
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("dr_db", result.stdout)

    def test_servo_not_holding_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            print("out not 0.45 V above vg must fail")
            self.make_case(folder, [1e-12] * 3)
            write_op(os.path.join(folder, noise_window.OP_FILE), [[0.5, 1.7, 0.5]] * 3)
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("dr_db", result.stdout)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            print("a missing pixel spectrum must fail")
            self.make_case(folder, [1e-12] * 3)
            os.remove(os.path.join(folder, noise_window.PIXEL_FILES[1]))
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("dr_db", result.stdout)

    def test_garbled_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            print("a garbled spectrum must fail")
            self.make_case(folder, [1e-12] * 3)
            with open(os.path.join(folder, noise_window.PIXEL_FILES[0]), "a") as handle:
                handle.write("1e9 nan-ish garbage\n")
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)
            self.assertNotIn("dr_db", result.stdout)

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            print("an empty spectrum must fail")
            self.make_case(folder, [1e-12] * 3)
            open(os.path.join(folder, noise_window.PIXEL_FILES[2]), "w").close()
            result = self.run_script(folder)
            self.assertNotEqual(result.returncode, 0)

    def test_missing_environment_fails(self):
        print("no run folder named must fail")
        env = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "SIGNOFF_TEMP")}
        result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
