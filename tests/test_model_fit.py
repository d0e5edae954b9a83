"""Tests of the column model's parameter fit"""

import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402


def dc_parameters():
    parameters = {"RON_PIXEL": 320.0, "R_TEST": 100e3, "I_FIX": 1.5e-6, "I_ZERO": 0.0}
    for bit in range(model.BITS):
        parameters[f"I_BIT{bit}"] = 11.65e-9 * 2**bit
    return parameters


def windows(parameters, code_a, code_b, vg, cint, step, pedestal, slope):
    """Integrated levels that a column with these values would give."""
    levels = {"vg_reset_v": vg, "vcm_v": model.VCM}
    for name, code in (("a", code_a), ("b", code_b)):
        out = vg + step + model.net_current(parameters, code, model.PIXEL, vg) * model.TINT / cint
        levels[f"out_{name}_v"] = out
        levels[f"held_{name}_v"] = out + pedestal + slope * (out - model.VREF)
    return levels


class FitTest(unittest.TestCase):
    def setUp(self):
        print(f"test: {self.id().split('.')[-1]}", flush=True)
        self.parameters = dc_parameters()

    def test_known_window_values_come_back(self):
        levels = windows(self.parameters, 139, 187, 0.49996, 17.2e-12, 0.36e-3, -0.2e-3, -0.6e-3)
        fitted = model.fit_windows(self.parameters, 139, 187, levels)
        self.assertAlmostEqual(fitted["VG_OFFSET"], -40e-6, delta=1e-9)
        self.assertAlmostEqual(fitted["CINT"] / 17.2e-12, 1.0, delta=1e-9)
        self.assertAlmostEqual(fitted["RESET_STEP"], 0.36e-3, delta=1e-9)
        self.assertAlmostEqual(fitted["PEDESTAL"], -0.2e-3, delta=1e-9)
        self.assertAlmostEqual(fitted["PEDESTAL_SLOPE"], -0.6e-3, delta=1e-9)

    def test_windows_in_either_order_fit_alike(self):
        levels = windows(self.parameters, 139, 187, 0.5001, 15.3e-12, 0.2e-3, 0.3e-3, 1e-3)
        swapped = dict(levels)
        for name in ("out", "held"):
            swapped[f"{name}_a_v"], swapped[f"{name}_b_v"] = levels[f"{name}_b_v"], levels[f"{name}_a_v"]
        forward = model.fit_windows(self.parameters, 139, 187, levels)
        backward = model.fit_windows(self.parameters, 187, 139, swapped)
        for name, value in forward.items():
            self.assertAlmostEqual(backward[name], value, delta=abs(value) * 1e-9 + 1e-15)

    def test_codes_swapped_against_levels_fail(self):
        levels = windows(self.parameters, 139, 187, 0.5, 16e-12, 0.0, 0.0, 0.0)
        with self.assertRaises(model.ModelError):
            model.fit_windows(self.parameters, 187, 139, levels)

    def test_close_levels_fail(self):
        levels = windows(self.parameters, 160, 161, 0.5, 16e-12, 0.0, 0.0, 0.0)
        with self.assertRaises(model.ModelError):
            model.fit_windows(self.parameters, 160, 161, levels)

    def test_missing_level_fails(self):
        levels = windows(self.parameters, 139, 187, 0.5, 16e-12, 0.0, 0.0, 0.0)
        del levels["held_b_v"]
        with self.assertRaises(model.ModelError):
            model.fit_windows(self.parameters, 139, 187, levels)

    def test_ideal_code_of_nominal_pixel(self):
        # 0.45 V over 20 us on 16 pF needs 0.36 uA net: 1.86 uA of sink less the pixel's 4.97 uA
        code = model.ideal_code(self.parameters, 100e3, 0.5, 16e-12)
        sink = 0.36e-6 + 1.5e-6 + 5e-6 - 0.5 / 100.32e3
        self.assertEqual(code, round(sink / 11.65e-9))


class SweepTest(unittest.TestCase):
    def setUp(self):
        print(f"test: {self.id().split('.')[-1]}", flush=True)

    def test_worst_is_largest_magnitude_in_either_order(self):
        rows = [(80e3, 57, 1, -13.5), (90e3, 110, 1, 4.0)]
        self.assertEqual(model.summarise_sweep(rows)["error_worst_mv"], "-13.500")
        self.assertEqual(model.summarise_sweep(rows[::-1])["error_worst_mv"], "-13.500")
        rows = [(80e3, 57, 1, 13.5), (90e3, 110, 1, -4.0)]
        self.assertEqual(model.summarise_sweep(rows)["error_worst_mv"], "13.500")
        self.assertEqual(model.summarise_sweep(rows[::-1])["error_worst_mv"], "13.500")

    def test_code_range(self):
        figures = model.summarise_sweep([(80e3, 57, 1, -1.0), (120e3, 234, 1, -2.0), (100e3, 163, 1, -3.0)])
        self.assertEqual((figures["sweep_code_low"], figures["sweep_code_high"]), (57, 234))

    def test_unfinished_search_fails(self):
        with self.assertRaises(model.ModelError):
            model.summarise_sweep([(80e3, 57, 1, -1.0), (81e3, 0, 0, -400.0)])

    def test_empty_sweep_fails(self):
        with self.assertRaises(model.ModelError):
            model.summarise_sweep([])

    def test_rows_are_read(self):
        rows = model.parse_sweep("pixel 80000.0 57 1 -10.3525\nnoise\npixel 80100.0 58 1 -1.5\n", 2)
        self.assertEqual(rows[1], (80100.0, 58, 1, -1.5))

    def test_garbled_row_fails(self):
        with self.assertRaises(model.ModelError):
            model.parse_sweep("pixel 80000.0 57 1 x\n", 1)
        with self.assertRaises(model.ModelError):
            model.parse_sweep("pixel 80000.0 57 1\n", 1)

    def test_missing_rows_fail(self):
        with self.assertRaises(model.ModelError):
            model.parse_sweep("pixel 80000.0 57 1 -10.0\n", 2)


class FigureTest(unittest.TestCase):
    def setUp(self):
        print(f"test: {self.id().split('.')[-1]}", flush=True)

    def test_name_value_lines(self):
        text = "vg_reset_v = 4.9996123457e-01\nout_a = 0.5 from=1\ncode = 163\n"
        self.assertEqual(model.read_figures(text), {"vg_reset_v": 0.49996123457, "code": 163.0})

    def test_missing_figure_fails(self):
        with self.assertRaises(model.ModelError):
            model.need({"code": 163.0}, ["code", "held_v"], "column")

    def test_missing_kit_cell_fails(self):
        path = Path(__file__).resolve().parent / "cases" / "kit_cells.spice"
        self.assertIn("nokit_buf_1", model.kit_subcircuits(path, ["nokit_buf_1"]))
        with self.assertRaises(model.ModelError):
            model.kit_subcircuits(path, ["nokit_inv_1"])


if __name__ == "__main__":
    unittest.main()
