import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "python" / "trim.py"
CASES = ROOT / "tests" / "cases" / "trim"

sys.path.insert(0, str(SCRIPT.parent))
import trim  # noqa: E402

LSB_V = 1.6 / 1024
THRESHOLDS_V = (-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7)
NO_OFFSETS = (0.0,) * 8


def convert(v, gain, offsets, generator, noise_v):
    residue = v + (generator.normal(0.0, noise_v) if noise_v else 0.0)
    raw = 0
    for step in range(trim.STEPS):
        count = sum(residue > threshold + offset for threshold, offset in zip(THRESHOLDS_V, offsets))
        raw |= count << (4 * step)
        residue = gain * (residue - 0.2 * (count - 4))
    return raw


def conversions(gain, offsets=NO_OFFSETS, noise_lsb=0.0, repeats=1, seed=7):
    generator = np.random.default_rng(seed)
    return [(v, convert(v, gain, offsets, generator, noise_lsb * LSB_V)) for v in trim.EXPECTED_V for _ in range(repeats)]


def program(gain, offsets=NO_OFFSETS, noise_lsb=0.0, seed=7):
    generator = np.random.default_rng(seed)
    return [(v, convert(v, gain, offsets, generator, noise_lsb * LSB_V)) for v in trim.tester_program()]


def right_word(gain):
    return round(1024 * (4 / gain - 1))


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        key, value = line.split(" = ")
        figures[key] = float(value)
    return result, figures


def run_rows(rows):
    with tempfile.TemporaryDirectory() as folder:
        path = pathlib.Path(folder) / "conversions.txt"
        path.write_text("".join(f"{v:.7f} {raw:#08x}\n" for v, raw in rows))
        return run(path)


class Reconstruction(unittest.TestCase):
    def test_all_steps_zero(self):
        self.assertEqual(trim.reconstruct(0x444444, 0), (512.0, 512))

    def test_first_step_alone(self):
        self.assertEqual(trim.reconstruct(0x444445, 0), (640.0, 640))
        self.assertEqual(trim.reconstruct(0x444443, 0), (384.0, 384))
        self.assertEqual(trim.reconstruct(0x444445, 31), (640.0, 640))

    def test_second_step_follows_trim_sign(self):
        # p2 = floor(2^20 (1024 + t) / 4096) is 270080 at t = 31 and 253952 at t = -32
        self.assertEqual(trim.reconstruct(0x444454, 0), (544.0, 544))
        self.assertEqual(trim.reconstruct(0x444454, 31), (544.96875, 545))
        self.assertEqual(trim.reconstruct(0x444454, -32), (543.0, 543))
        self.assertEqual(trim.reconstruct(0x444434, 31), (479.03125, 479))

    def test_rounding_half_up(self):
        self.assertEqual(trim.reconstruct(0x454444, 0), (512.5, 513))
        self.assertEqual(trim.reconstruct(0x434444, 0), (511.5, 512))

    def test_clipped_ends(self):
        self.assertEqual(trim.reconstruct(0x888888, 0), (1194.5, 1023))
        self.assertEqual(trim.reconstruct(0x000000, 0), (-170.5, 0))

    def test_nibble_above_eight(self):
        with self.assertRaises(trim.TrimError):
            trim.reconstruct(0x449444, 0)

    def test_trim_outside_range(self):
        with self.assertRaises(trim.TrimError):
            trim.reconstruct(0x444444, 32)
        with self.assertRaises(trim.TrimError):
            trim.reconstruct(0x444444, -33)


class Choice(unittest.TestCase):
    def assertNearRight(self, gain, rows):
        result, figures = run_rows(rows)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLessEqual(abs(figures["trim"] - right_word(gain)), 1, figures)

    def test_gain_3987(self):
        self.assertEqual(right_word(3.987), 3)
        self.assertNearRight(3.987, program(3.987))

    def test_gain_3987_without_staircase(self):
        self.assertNearRight(3.987, conversions(3.987))

    def test_gain_3987_with_comparator_offsets(self):
        offsets = (0.012, -0.015, 0.009, -0.011, 0.015, -0.013, 0.010, -0.015)
        self.assertNearRight(3.987, program(3.987, offsets=offsets))
        self.assertNearRight(3.987, program(3.987, offsets=tuple(-offset for offset in offsets)))

    def test_gain_high(self):
        self.assertEqual(right_word(4.04), -10)
        self.assertNearRight(4.04, program(4.04))

    def test_gain_low(self):
        self.assertEqual(right_word(3.96), 10)
        self.assertNearRight(3.96, program(3.96))

    def test_staircase_removes_quantization_error(self):
        # the continuous word is 3.34 at stage gain 3.987; a single level per input gives 2
        word, _ = trim.choose_trim(program(3.987))
        self.assertEqual(word, right_word(3.987))
        errors = []
        for gain in np.linspace(3.9, 4.1, 41):
            word, _ = trim.choose_trim(program(gain))
            errors.append(word - 1024 * (4 / gain - 1))
        share = np.mean(np.abs(errors) <= 0.75)
        print(f"\nnoiseless staircase: {share:.0%} of 41 gains within 0.75 word, largest miss {max(np.abs(errors)):.2f}")
        self.assertGreaterEqual(share, 0.9)

    def test_noise_over_seeds(self):
        # 0.3 LSB rms of input noise, four times the converter's own estimate; misses are printed
        misses = []
        for seed in range(100):
            word, _ = trim.choose_trim(program(3.987, noise_lsb=0.3, seed=seed))
            if abs(word - right_word(3.987)) > 1:
                misses.append((seed, word))
        print(f"\n0.3 LSB noise: {100 - len(misses)} of 100 seeds within one word; missed: {misses}")
        self.assertGreater(100 - len(misses), 50)

    def test_decimal_raw_words(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "decimal.txt"
            path.write_text("".join(f"{v:.7f} {raw}\n" for v, raw in program(3.987)))
            result, figures = run(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLessEqual(abs(figures["trim"] - right_word(3.987)), 1, figures)

    def test_tie_goes_to_zero(self):
        # with every later step at zero no word changes the step
        rows = [(v, 0x444445 if v > trim.TRANSITION_V else 0x444444) for v in trim.EXPECTED_V]
        word, step = trim.choose_trim(rows)
        self.assertEqual(word, 0)
        self.assertAlmostEqual(step, 128.0, places=9)

    def test_committed_case(self):
        lines = [line for line in (CASES / "gain_3987.txt").read_text().splitlines() if not line.startswith("#")]
        self.assertEqual(lines, [f"{v:.7f} {raw:#08x}" for v, raw in program(3.987)])
        result, figures = run(CASES / "gain_3987.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertLessEqual(abs(figures["trim"] - right_word(3.987)), 1, figures)
        self.assertLess(abs(figures["step_lsb"]), 0.1335, figures)


class RoundedCodes(unittest.TestCase):
    def test_codes_hide_one_trim_step(self):
        groups = trim.group_inputs(conversions(3.987))
        inputs = [members[0][0] for members in groups]
        value_steps, code_steps = [], []
        for word in (2, 3, 4):
            results = [trim.reconstruct(members[0][1], word) for members in groups]
            value_steps.append(trim.fit_step(inputs, [value for value, _ in results]))
            code_steps.append(trim.fit_step(inputs, [code for _, code in results]))

        self.assertGreater(min(abs(np.diff(value_steps))), 0.1)
        self.assertAlmostEqual(code_steps[0], code_steps[1], places=9)
        self.assertAlmostEqual(code_steps[1], code_steps[2], places=9)


class Refusals(unittest.TestCase):
    def assertRefused(self, name, words):
        result, _ = run(CASES / name)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(words, result.stderr)
        self.assertEqual(len(result.stderr.splitlines()), 1)

    def test_missing_file(self):
        self.assertRefused("absent.txt", "cannot read")

    def test_empty_file(self):
        self.assertRefused("empty.txt", "no conversions")

    def test_garbled_line(self):
        self.assertRefused("garbled.txt", ":5: not a number")

    def test_nibble_above_eight(self):
        self.assertRefused("nibble_above_eight.txt", "holds 9 in step 3")

    def test_unexpected_input(self):
        self.assertRefused("unexpected_input.txt", "input 0.05 V is not one of the expected inputs")

    def test_short_side(self):
        self.assertRefused("short_side.txt", "3 distinct inputs above")

    def test_first_step_wrong_side(self):
        self.assertRefused("first_step_wrong_side.txt", "first step code 0 at 0.13 V")


if __name__ == "__main__":
    unittest.main()
