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

    def test_segment_of_four_rows(self):
        self.assertRefused("short_segment.txt", "segment 1 has 4 rows")


if __name__ == "__main__":
    unittest.main()
