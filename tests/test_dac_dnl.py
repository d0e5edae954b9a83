"""Tests of the DAC linearity script"""

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "dac_dnl.py")

spec = importlib.util.spec_from_file_location("dac_dnl", SCRIPT)
dac_dnl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_dnl)

LSB = 11.72e-9
OFFSET = -1.5e-6


def binary_dac(weights, lsb=LSB, offset=OFFSET):
    """Current at every code of a DAC whose bit k weighs weights[k] LSB."""
    return [offset + lsb * sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) for code in range(256)]


def ideal_weights():
    return [2 ** bit for bit in range(8)]


def with_steps(extra):
    """An ideal ramp with extra LSB added to the step into each code in extra."""
    currents, level = [OFFSET], OFFSET
    for code in range(1, 256):
        level += LSB * (1 + extra.get(code, 0))
        currents.append(level)
    return currents


class Run:
    """The script run as signoff runs it, on a file in a scratch folder."""

    def __init__(self, text):
        self.folder = tempfile.TemporaryDirectory()
        if text is not None:
            with open(os.path.join(self.folder.name, dac_dnl.FILE_NAME), "w") as handle:
                handle.write(text)
        environment = dict(os.environ, SIGNOFF_DIR=self.folder.name)
        done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.code, self.output = done.returncode, done.stdout
        self.folder.cleanup()

    def figures(self):
        found = {}
        for line in self.output.splitlines():
            name, sign, value = line.partition(" = ")
            if sign:
                found[name.strip()] = float(value)
        return found


def as_text(currents):
    return "".join(f" {code:.10e} {current:.10e}\n" for code, current in enumerate(currents))


class Linearity(unittest.TestCase):

    def test_ideal_dac(self):
        print("\nideal DAC: DNL 0, no reversal, LSB as built")
        lsb, dnl, reversals = dac_dnl.linearity(binary_dac(ideal_weights()))
        self.assertAlmostEqual(lsb, LSB, delta=LSB * 1e-9)
        self.assertLess(max(map(abs, dnl)), 1e-9)
        self.assertEqual(reversals, 0)

    def test_light_msb(self):
        print("\nbit 7 light by 1.5 LSB: DNL -1.503 at the 127 to 128 carry, one reversal")
        weights = ideal_weights()
        weights[7] -= 1.5
        lsb, dnl, reversals = dac_dnl.linearity(binary_dac(weights))
        end_point = LSB * 253.5 / 255
        self.assertAlmostEqual(lsb, end_point, delta=LSB * 1e-9)
        self.assertAlmostEqual(dnl[127], -0.5 * LSB / end_point - 1, places=9)
        self.assertAlmostEqual(dnl[127], -1.502959, places=5)
        self.assertAlmostEqual(dnl[0], LSB / end_point - 1, places=9)
        self.assertEqual(reversals, 1)

    def test_heavy_bit_rises_without_reversal(self):
        print("\nbit 4 heavy by 0.6 LSB: DNL +0.6 at each carry into bit 4, the carry into bit 5 low")
        weights = ideal_weights()
        weights[4] += 0.6
        lsb, dnl, reversals = dac_dnl.linearity(binary_dac(weights))
        end_point = LSB * 255.6 / 255
        self.assertAlmostEqual(dnl[15], 1.6 * LSB / end_point - 1, places=9)
        self.assertAlmostEqual(dnl[31], 0.4 * LSB / end_point - 1, places=9)
        self.assertEqual(reversals, 0)


class WorstStep(unittest.TestCase):

    def check(self, extra, code, expected):
        currents = with_steps(extra)
        result = Run(as_text(currents))
        self.assertEqual(result.code, 0, result.output)
        figures = result.figures()
        lsb = (currents[-1] - currents[0]) / 255
        self.assertAlmostEqual(figures["dnl_lsb"], abs((currents[code] - currents[code - 1]) / lsb - 1), places=5)
        self.assertAlmostEqual(figures["dnl_lsb"], expected, places=3)
        return figures

    def test_positive_early_beats_negative_late(self):
        print("\n+0.9 LSB at code 10 and -0.4 LSB at code 200: the positive one is worst")
        self.check({10: 0.9, 200: -0.4}, 10, 0.8963)

    def test_negative_late_beats_positive_early(self):
        print("\n+0.4 LSB at code 10 and -0.9 LSB at code 200: the negative one is worst")
        self.check({10: 0.4, 200: -0.9}, 200, 0.8998)

    def test_negative_early_beats_positive_late(self):
        print("\n-0.9 LSB at code 3 and +0.4 LSB at code 250: the negative one is worst")
        self.check({3: -0.9, 250: 0.4}, 3, 0.8998)

    def test_positive_late_beats_negative_early(self):
        print("\n-0.4 LSB at code 3 and +0.9 LSB at code 250: the positive one is worst")
        self.check({3: -0.4, 250: 0.9}, 250, 0.8963)

    def test_light_unit(self):
        print("\nbit 0 light by 0.3 LSB: unit_lsb 0.7 against the end-point LSB")
        weights = ideal_weights()
        weights[0] -= 0.3
        currents = binary_dac(weights)
        result = Run(as_text(currents))
        self.assertEqual(result.code, 0, result.output)
        figures = result.figures()
        end_point = LSB * 254.7 / 255
        self.assertAlmostEqual(figures["unit_lsb"], 0.7 * LSB / end_point, places=5)
        self.assertAlmostEqual(figures["unit_na"], 0.7 * 11.72, places=4)

    def test_reversal_count(self):
        print("\ntwo steps of -1.3 LSB: two reversals")
        figures = self.check({64: -1.3, 192: -1.3}, 64, 1.3031)
        self.assertEqual(figures["reversals"], 2)

    def test_lsb_and_unit_figures(self):
        print("\nideal ramp: lsb_na and unit_na are 11.72, dnl_lsb and reversals 0")
        result = Run(as_text(binary_dac(ideal_weights())))
        self.assertEqual(result.code, 0, result.output)
        figures = result.figures()
        self.assertAlmostEqual(figures["lsb_na"], 11.72, places=4)
        self.assertAlmostEqual(figures["unit_na"], 11.72, places=4)
        self.assertAlmostEqual(figures["unit_lsb"], 1.0, places=6)
        self.assertLess(figures["dnl_lsb"], 1e-5)
        self.assertEqual(figures["reversals"], 0)


class BadInput(unittest.TestCase):

    def refuse(self, text, why):
        print(f"\n{why}: must fail with no figure")
        result = Run(text)
        self.assertNotEqual(result.code, 0)
        self.assertEqual(result.figures(), {}, result.output)

    def test_missing_file(self):
        self.refuse(None, "missing file")

    def test_empty_file(self):
        self.refuse("", "empty file")

    def test_short_file(self):
        self.refuse(as_text(binary_dac(ideal_weights()))[:-1].rsplit("\n", 1)[0] + "\n", "255 codes")

    def test_long_file(self):
        self.refuse(as_text(binary_dac(ideal_weights())) + " 2.56e+02 1.5e-06\n", "257 codes")

    def test_garbled_number(self):
        lines = as_text(binary_dac(ideal_weights())).splitlines(True)
        lines[100] = " 1.0000000000e+02 1.2x4e-07\n"
        self.refuse("".join(lines), "garbled current")

    def test_missing_field(self):
        lines = as_text(binary_dac(ideal_weights())).splitlines(True)
        lines[5] = " 5.0000000000e+00\n"
        self.refuse("".join(lines), "line with one field")

    def test_not_a_number(self):
        lines = as_text(binary_dac(ideal_weights())).splitlines(True)
        lines[7] = " 7.0000000000e+00 nan\n"
        self.refuse("".join(lines), "nan current")

    def test_codes_out_of_order(self):
        lines = as_text(binary_dac(ideal_weights())).splitlines(True)
        lines[20], lines[21] = lines[21], lines[20]
        self.refuse("".join(lines), "codes out of order")

    def test_dead_reference(self):
        self.refuse(as_text([1e-12] * 256), "flat transfer")

    def test_no_folder(self):
        print("\nno SIGNOFF_DIR and no argument: must fail with no figure")
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        done = subprocess.run([sys.executable, SCRIPT], cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn(" = ", done.stdout)


if __name__ == "__main__":
    unittest.main()
