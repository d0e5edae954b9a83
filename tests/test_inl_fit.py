"""Tests of the CTIA ramp linearity fit."""

import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import inl_fit  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "inl_fit.py")
STEP = 10e-9
VDD = 1.8


def make_ramp(residual=None, points=1701, extras=True):
    """A ramp on a 10 ns grid as the testbench writes it.

    The reset opens at 1.005 us. The fitted samples run from 1.51 us, linear from 0.52 to
    1.38 V, plus residual(x) with x from -1 to 1 across them. Before them the output sits
    in the window but inside the settling time; after them it steps above 1.4 V.
    Returns the rows and the x of each fitted sample.
    """
    first = 151
    last = first + points - 1
    rows, xs = [], []
    for index in range(last + 200):
        time = index * STEP
        rst = VDD if index <= 100 else 0.0
        if index <= 100:
            out = 0.45
        elif index < first:
            out = 0.50 + 0.02 * (index - 100) / (first - 100)
            if extras and index == 120:
                out = 1.0
        elif index <= last:
            x = 2 * (index - first) / (last - first) - 1
            xs.append(x)
            out = 0.52 + 0.86 * (x + 1) / 2 + (residual(x) if residual else 0.0)
        else:
            out = 1.45 + 0.001 * (index - last)
            if extras and index % 7 == 0:
                out = 0.3
        rows.append((time, out, rst))
    return rows, xs


def write_rows(path, rows, columns=4):
    with open(path, "w") as handle:
        for time, out, rst in rows:
            if columns == 4:
                handle.write(f" {time:.10e}  {out:.10e}  {time:.10e}  {rst:.10e} \n")
            else:
                handle.write(f" {time:.10e}  {out:.10e}  {rst:.10e} \n")


def run_script(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=env)


def mean_square(xs):
    return sum(x * x for x in xs) / len(xs)


class KnownAnswers(unittest.TestCase):
    def analyse(self, rows):
        return inl_fit.analyse([r[0] for r in rows], [r[1] for r in rows], [r[2] for r in rows])

    def test_parabola_of_known_sagitta(self):
        print("a 1.8 mV bow at mid-ramp")
        sagitta = 1.8e-3
        rows, xs = make_ramp(lambda x: sagitta * (1 - x * x))
        result = self.analyse(rows)
        # The line takes the bow's mean, s (1 - <x^2>), so the ends sit s (1 - <x^2>) below it.
        expected = sagitta * (1 - mean_square(xs)) / 0.9 * 100
        print(f"  {result['samples']} samples, inl {result['inl_pct']:.6f} %, "
              f"expected {expected:.6f} %")
        self.assertEqual(result["samples"], len(xs))
        self.assertAlmostEqual(result["inl_pct"], expected, delta=1e-6)
        self.assertAlmostEqual(expected, 0.1332, delta=0.0001)
        self.assertLess(result["worst"], 0)

    def test_straight_ramp_is_near_zero(self):
        print("a straight ramp")
        rows, _ = make_ramp()
        result = self.analyse(rows)
        print(f"  inl {result['inl_pct']:.2e} %")
        self.assertLess(result["inl_pct"], 1e-8)

    def test_samples_outside_the_window_are_ignored(self):
        print("the same bow with and without samples outside the window")
        bow = lambda x: 1.8e-3 * (1 - x * x)  # noqa: E731
        clean = self.analyse(make_ramp(bow, extras=False)[0])
        dirty = self.analyse(make_ramp(bow, extras=True)[0])
        print(f"  clean {clean['inl_pct']:.6f} %, with outliers {dirty['inl_pct']:.6f} %")
        self.assertAlmostEqual(clean["inl_pct"], dirty["inl_pct"], delta=1e-9)
        self.assertEqual(clean["samples"], dirty["samples"])

    def test_ramp_time_from_reset_to_top(self):
        print("the time from the reset opening to 1.4 V")
        rows, _ = make_ramp()
        result = self.analyse(rows)
        # 1.4 V is crossed between the last fitted sample (1.38 V) and the next (1.451 V).
        last = (151 + 1700) * STEP
        expected = (last + STEP * (1.4 - 1.38) / (1.451 - 1.38) - 1.005e-6) * 1e6
        print(f"  {result['ramp_us']:.4f} us, expected {expected:.4f} us")
        self.assertAlmostEqual(result["opened"], 1.005e-6, delta=1e-12)
        self.assertAlmostEqual(result["ramp_us"], expected, delta=1e-6)


class WorstResidual(unittest.TestCase):
    """Residuals that are orthogonal to the line, so that the fit returns them unchanged."""

    def check(self, bow, cubic, worst_at):
        rows, xs = make_ramp()
        m2 = mean_square(xs)
        k = sum(x ** 4 for x in xs) / sum(x * x for x in xs)
        residual = [bow * (x * x - m2) + cubic * (x ** 3 - k * x) for x in xs]
        rows, _ = make_ramp(lambda x: bow * (x * x - m2) + cubic * (x ** 3 - k * x))
        result = inl_fit.analyse([r[0] for r in rows], [r[1] for r in rows],
                                 [r[2] for r in rows])
        largest = max(residual, key=abs)
        print(f"  worst {result['worst'] * 1e3:+.4f} mV at {result['worst_time'] * 1e6:.3f} us, "
              f"expected {largest * 1e3:+.4f} mV")
        self.assertAlmostEqual(result["worst"], largest, delta=1e-9)
        self.assertAlmostEqual(result["inl_pct"], abs(largest) / 0.9 * 100, delta=1e-6)
        fitted_times = [r[0] for r in rows[151:151 + len(xs)]]
        if worst_at:
            expected_time = fitted_times[0] if worst_at == "first" else fitted_times[-1]
            self.assertAlmostEqual(result["worst_time"], expected_time, delta=1e-12)

    def test_bow_up_picks_the_positive_ends(self):
        print("bow up: ends +0.67 mV, middle -0.33 mV")
        self.check(1e-3, 0.0, None)

    def test_bow_down_picks_the_negative_ends(self):
        print("bow down: ends -0.67 mV, middle +0.33 mV")
        self.check(-1e-3, 0.0, None)

    def test_tilted_bow_picks_the_late_end(self):
        print("bow up with a cubic: the late end is larger")
        self.check(1e-3, 0.5e-3, "last")

    def test_tilted_bow_picks_the_early_end(self):
        print("bow up with the opposite cubic: the early end is larger")
        self.check(1e-3, -0.5e-3, "first")


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, inl_fit.RAMP_FILE)

    def tearDown(self):
        self.folder.cleanup()

    def assert_fails(self, result):
        print(f"  exit {result.returncode}: {result.stderr.strip()}")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("inl_pct", result.stdout)

    def test_good_file_through_signoff_dir(self):
        print("a good file found through SIGNOFF_DIR")
        write_rows(self.path, make_ramp(lambda x: 1.8e-3 * (1 - x * x))[0])
        env = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        result = run_script(env=env)
        print("  " + result.stdout.strip().splitlines()[-1])
        self.assertEqual(result.returncode, 0)
        figure = [line for line in result.stdout.splitlines() if line.startswith("inl_pct = ")]
        self.assertEqual(len(figure), 1)
        self.assertAlmostEqual(float(figure[0].split("=")[1]), 0.1332, delta=0.0001)

    def test_single_scale_columns(self):
        print("three columns, as wrdata writes with one scale")
        write_rows(self.path, make_ramp(lambda x: 1.8e-3 * (1 - x * x))[0], columns=3)
        result = run_script(self.path)
        self.assertEqual(result.returncode, 0)
        self.assertIn("inl_pct = 0.133", result.stdout)

    def test_missing_file(self):
        print("a missing file")
        self.assert_fails(run_script(os.path.join(self.folder.name, "absent.txt")))

    def test_missing_signoff_dir(self):
        print("no file and no SIGNOFF_DIR")
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        self.assert_fails(run_script(env=env))

    def test_empty_file(self):
        print("an empty file")
        open(self.path, "w").close()
        self.assert_fails(run_script(self.path))

    def test_text_in_the_file(self):
        print("a line of text among the numbers")
        write_rows(self.path, make_ramp()[0])
        with open(self.path, "a") as handle:
            handle.write("Error: vector out not found\n")
        self.assert_fails(run_script(self.path))

    def test_wrong_column_count(self):
        print("a row with two columns")
        write_rows(self.path, make_ramp()[0])
        with open(self.path, "a") as handle:
            handle.write(" 1.0e-4 1.0\n")
        self.assert_fails(run_script(self.path))

    def test_time_going_back(self):
        print("time steps backwards")
        rows = make_ramp()[0]
        rows[500], rows[501] = rows[501], rows[500]
        write_rows(self.path, rows)
        self.assert_fails(run_script(self.path))

    def test_not_a_number(self):
        print("a nan in the output column")
        rows = make_ramp()[0]
        rows[900] = (rows[900][0], float("nan"), rows[900][2])
        write_rows(self.path, rows)
        self.assert_fails(run_script(self.path))

    def test_too_few_samples(self):
        print("a short ramp with too few samples in the window")
        rows = make_ramp()[0]
        coarse = rows[:151] + rows[151:1852:50] + rows[1852:]
        write_rows(self.path, coarse)
        self.assert_fails(run_script(self.path))

    def test_reset_never_opens(self):
        print("the reset gate stays high")
        rows = [(t, out, VDD) for t, out, _ in make_ramp()[0]]
        write_rows(self.path, rows)
        self.assert_fails(run_script(self.path))

    def test_output_covers_too_little_of_the_swing(self):
        print("the output stops at 1.2 V")
        rows = [(t, min(out, 1.2), rst) for t, out, rst in make_ramp()[0]]
        write_rows(self.path, rows)
        self.assert_fails(run_script(self.path))

    def test_output_never_reaches_the_top(self):
        print("the output stops at 1.39 V")
        rows = [(t, min(out, 1.39), rst) for t, out, rst in make_ramp()[0]]
        write_rows(self.path, rows)
        self.assert_fails(run_script(self.path))


if __name__ == "__main__":
    unittest.main(verbosity=2)
