import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "residue_fit.py"
CASES = ROOT / "tests" / "cases" / "residue"


def run(name):
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / name)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result, figures


class Figures(unittest.TestCase):
    def test_cubic_bow(self):
        # 0.5 mV cubic at five points a segment leaves 0.150 mV at u = 0.5 after the best-fit gain
        result, figures = run("bow.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["error_mv"], 0.150, delta=0.015)

    def test_exact_line(self):
        result, figures = run("linear.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["error_mv"], 1e-3)
        self.assertAlmostEqual(figures["gain"], 3.98, places=6)
        self.assertAlmostEqual(figures["max_residue_v"], 0.401, places=6)

    def test_larger_error_low_segment(self):
        # a 0.6 mV step on a segment's middle row leaves 0.8 of it beside that segment's offset
        result, figures = run("uneven_low_segment_larger.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["error_mv"], 0.48, delta=0.005)

    def test_larger_error_high_segment(self):
        result, figures = run("uneven_high_segment_larger.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["error_mv"], 0.48, delta=0.005)


class DacLevels(unittest.TestCase):
    def assertLevels(self, figures, expected):
        for name, value in expected.items():
            self.assertAlmostEqual(figures[f"dac_level_k_{name}_lsb"], value, delta=1e-4, msg=name)

    def test_alternating_levels(self):
        # +-3 mV at the output is 0.48 LSB at the input; with five high and four low
        # segments their mean is 1/3 mV, so the levels read 0.4267 and 0.5333 about it
        result, figures = run("alternating.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["error_mv"], 1e-3)
        self.assertAlmostEqual(figures["dac_level_lsb"], 0.533333, delta=1e-4)
        even = {"m4": -0.426667, "m2": -0.426667, "0": -0.426667, "p2": -0.426667, "p4": -0.426667}
        odd = {"m3": 0.533333, "m1": 0.533333, "p1": 0.533333, "p3": 0.533333}
        self.assertLevels(figures, {**even, **odd})
        for low, high in (("m4", "m3"), ("m1", "0"), ("p3", "p4")):
            step = abs(figures[f"dac_level_k_{high}_lsb"] - figures[f"dac_level_k_{low}_lsb"])
            self.assertAlmostEqual(step, 2 * 0.48, delta=1e-4)

    def test_bow_beside_alternating_levels(self):
        # the bow of bow.txt in nine whole segments: its residue and the levels keep their size
        result, figures = run("alternating_bow.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["error_mv"], 0.150, delta=0.015)
        self.assertAlmostEqual(figures["gain"], 4.00425, places=5)
        self.assertAlmostEqual(figures["dac_level_lsb"], 0.533333 * 4 / 4.00425, delta=1e-4)
        self.assertLevels(figures, {"m4": -0.426214, "m3": 0.532767, "0": -0.426214, "p4": -0.426214})

    def test_raised_level_is_positive(self):
        # +1 LSB at k = 2 and -0.5 LSB at k = -3, against their mean
        result, figures = run("raised_level.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["dac_level_lsb"], 0.944444, delta=1e-4)
        self.assertLevels(figures, {"p2": 0.944444, "m3": -0.555556, "m2": -0.055556, "p4": -0.055556})

    def test_lowered_level_is_negative(self):
        # the same errors in the other order: the largest is now the lowered level
        result, figures = run("lowered_level.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["dac_level_lsb"], 0.944444, delta=1e-4)
        self.assertLevels(figures, {"m3": -0.944444, "p2": 0.555556, "m2": 0.055556, "p4": 0.055556})

    def test_ota_offset_reads_zero(self):
        result, figures = run("ota_offset.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLess(figures["dac_level_lsb"], 1e-6)
        self.assertAlmostEqual(figures["gain"], 3.98, places=6)

    def test_every_segment_printed(self):
        result, figures = run("linear.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        names = {name for name in figures if name.startswith("dac_level_k_")}
        expected = {f"dac_level_k_{name}_lsb" for name in ("m4", "m3", "m2", "m1", "0", "p1", "p2", "p3", "p4")}
        self.assertEqual(names, expected)


class EndSegments(unittest.TestCase):
    def test_three_rows_at_each_end(self):
        # the end segments' half at 0.2 V output steps, with levels of +1 LSB at k = -4 and
        # -0.5 LSB at k = 3
        result, figures = run("three_row_ends.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figures["gain"], 3.98, places=4)
        self.assertAlmostEqual(figures["dac_level_k_m4_lsb"] - figures["dac_level_k_0_lsb"], 1.0, delta=0.01)
        self.assertAlmostEqual(figures["dac_level_k_p3_lsb"] - figures["dac_level_k_0_lsb"], -0.5, delta=0.01)


class Refusals(unittest.TestCase):
    def assertRefused(self, name, words):
        result, _ = run(name)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)

    def test_garbled_line(self):
        self.assertRefused("garbled.txt", "not numeric")

    def test_missing_file(self):
        self.assertRefused("absent.txt", "cannot read")

    def test_empty_file(self):
        self.assertRefused("empty.txt", "no rows")

    def test_segment_outside_range(self):
        self.assertRefused("outside_segment.txt", "segment 5")

    def test_end_segment_of_two_rows(self):
        self.assertRefused("two_row_end.txt", "segment -4 has 2 rows")

    def test_segment_of_four_rows(self):
        self.assertRefused("short_segment.txt", "segment 1 has 4 rows")

    def test_negated_residue(self):
        self.assertRefused("negated.txt", "not positive")


if __name__ == "__main__":
    unittest.main()
