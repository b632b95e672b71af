import concurrent.futures
import math
import pathlib
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import linearity  # noqa: E402
import model_sim  # noqa: E402
import trim  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL = CASES / "ideal.txt"
GAIN_3987 = CASES / "gain_3987.txt"
NOISY = CASES / "noisy.txt"

GARBLED = {
    "missing_name.txt": "missing tau_s",
    "unknown_name.txt": "unknown parameter gain_c",
    "bad_number.txt": "offset_b",
    "repeated_name.txt": "gain_a given twice",
}


def ramp_codes(hits=16, ends=40, planted=None):
    counts = np.full(linearity.CODES, hits)
    counts[0] = counts[-1] = ends
    for code, count in (planted or {}).items():
        counts[code] = count
    return np.repeat(np.arange(linearity.CODES), counts)


def tone(cycles, spurs, points=4096):
    index = np.arange(points)
    values = 300 * np.sin(2 * np.pi * cycles * index / points) + 512
    for harmonic, dbc in spurs.items():
        values += 300 * 10 ** (dbc / 20) * np.sin(2 * np.pi * harmonic * cycles * index / points + 0.3)
    return values


class ParameterFile(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ideal_file_reads(self):
        values = model_sim.read_params(IDEAL)
        self.assertEqual(sorted(values), sorted(model_sim.NAMES))
        self.assertEqual(len(values), 34)
        self.assertEqual(values["gain_a"], 4.0)
        self.assertEqual(values["threshold_0"], -0.7)

    def test_garbled_files_fail_in_python(self):
        for name, message in GARBLED.items():
            with self.assertRaisesRegex(model_sim.ModelError, message, msg=name):
                model_sim.read_params(CASES / name)

    def test_garbled_files_fail_in_the_model(self):
        for name in GARBLED:
            with self.assertRaises(model_sim.ModelError, msg=name):
                model_sim.run_harness(CASES / name, [0.0], 0, self.folder / name, False, 1)
            self.assertIn("FATAL", (self.folder / name / "vvp.log").read_text(), name)

    def test_missing_file_fails(self):
        with self.assertRaises(model_sim.ModelError):
            model_sim.read_params(self.folder / "none.txt")
        with self.assertRaises(model_sim.ModelError):
            model_sim.run_harness(self.folder / "none.txt", [0.0], 0, self.folder / "run", False, 1)


class Conversions(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_ideal_codes(self):
        rows = model_sim.convert(IDEAL, [0.0, 0.3, -0.5, 0.79, 0.101, -0.8], 0, self.folder, noise=False, seed=1)
        self.assertEqual([code for _, code in rows], [512, 704, 192, 1018, 577, 0])
        self.assertEqual(rows[0][0], 0x444444)

    def test_noise_switch_and_seed(self):
        inputs = [0.2003] * 24
        quiet = model_sim.convert(NOISY, inputs, 0, self.folder / "quiet", noise=False, seed=5)
        first = model_sim.convert(NOISY, inputs, 0, self.folder / "first", noise=True, seed=5)
        again = model_sim.convert(NOISY, inputs, 0, self.folder / "again", noise=True, seed=5)
        other = model_sim.convert(NOISY, inputs, 0, self.folder / "other", noise=True, seed=6)
        self.assertEqual(len({raw for raw, _ in quiet}), 1)
        self.assertGreater(len({raw for raw, _ in first}), 4)
        self.assertEqual(first, again)
        self.assertNotEqual(first, other)

    def test_source_and_elaborated_logic_agree(self):
        program = trim.tester_program(4)
        fast, _ = model_sim.run_harness(NOISY, program, 2, self.folder / "fast", True, 3, second_trim=0)
        source, _ = model_sim.run_harness(NOISY, program, 2, self.folder / "source", True, 3, second_trim=0,
                                          harness=model_sim.HARNESS_RTL)
        self.assertEqual(fast, source)
        self.assertGreater(len({raw for raw, _, _ in fast}), len(program) // 4)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(model_sim.ModelError):
            model_sim.convert(IDEAL, [], 0, self.folder, noise=False, seed=1)
        with self.assertRaises(model_sim.ModelError):
            model_sim.convert(IDEAL, [0.1, math.nan], 0, self.folder, noise=False, seed=1)
        with self.assertRaises(model_sim.ModelError):
            model_sim.convert(IDEAL, [0.1], 32, self.folder, noise=False, seed=1)


class Ramps(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp())
        ramp = model_sim.ramp_inputs()
        with concurrent.futures.ThreadPoolExecutor(2) as pool:
            ideal = pool.submit(model_sim.run_harness, IDEAL, ramp, 0, cls.folder / "ideal", False, 1)
            gain = pool.submit(model_sim.run_harness, GAIN_3987, ramp, 3, cls.folder / "gain", False, 1,
                               second_trim=0)
            cls.ideal, _ = ideal.result()
            cls.gain, _ = gain.result()

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_ideal_ramp(self):
        codes = [code for _, code, _ in self.ideal]
        self.assertEqual(set(codes), set(range(linearity.CODES)))
        dnl, inl = linearity.code_density(codes)
        self.assertLess(np.max(np.abs(inl)), 1 / 8)
        self.assertGreater(np.min(dnl), -1.0)

    def test_gain_3987_widths_at_trim_3(self):
        codes = [code for _, code, _ in self.gain]
        self.assertEqual(set(codes), set(range(linearity.CODES)))
        dnl, _ = linearity.code_density(codes)
        self.assertLessEqual(np.max(np.abs(dnl)), 0.2)

    def test_gain_3987_widths_at_trim_0(self):
        dnl, _ = linearity.code_density([second for _, _, second in self.gain])
        self.assertGreater(np.max(np.abs(dnl)), 0.2)


class CodeDensity(unittest.TestCase):
    def test_even_ramp_is_flat(self):
        for hits in (16, 21):
            dnl, inl = linearity.code_density(ramp_codes(hits))
            self.assertEqual(len(dnl), 1022)
            self.assertEqual(len(inl), 1023)
            self.assertLess(np.max(np.abs(dnl)), 1e-12)
            self.assertLess(np.max(np.abs(inl)), 1e-9)

    def test_planted_wide_and_narrow_codes(self):
        dnl, _ = linearity.code_density(ramp_codes(planted={300: 24}))
        self.assertAlmostEqual(dnl[299], 0.5, delta=0.01)
        self.assertAlmostEqual(linearity.worst(dnl), 0.5, delta=0.01)
        dnl, _ = linearity.code_density(ramp_codes(planted={700: 8}))
        self.assertAlmostEqual(dnl[699], -0.5, delta=0.01)
        self.assertAlmostEqual(linearity.worst(dnl), -0.5, delta=0.01)

    def test_missing_code(self):
        dnl, _ = linearity.code_density(ramp_codes(planted={512: 0}))
        self.assertAlmostEqual(linearity.worst(dnl), -1.0, delta=0.01)

    def test_end_codes_not_reached(self):
        dnl, _ = linearity.code_density(ramp_codes(planted={1021: 0, 1022: 0, 1023: 0}))
        self.assertAlmostEqual(dnl[1020], -1.0, delta=0.01)
        self.assertAlmostEqual(dnl[1021], -1.0, delta=0.01)
        self.assertAlmostEqual(linearity.worst(dnl), -1.0, delta=0.01)
        dnl, _ = linearity.code_density(ramp_codes(planted={0: 0, 1: 0}))
        self.assertAlmostEqual(dnl[0], -1.0, delta=0.01)

    def test_worst_in_both_orders(self):
        for wide, narrow in ((300, 700), (700, 300)):
            dnl, _ = linearity.code_density(ramp_codes(32, planted={wide: 48, narrow: 24}))
            self.assertAlmostEqual(linearity.worst(dnl), 0.5, delta=0.01)
            dnl, _ = linearity.code_density(ramp_codes(32, planted={wide: 40, narrow: 16}))
            self.assertAlmostEqual(linearity.worst(dnl), -0.5, delta=0.01)

    def test_raised_stretch(self):
        # edges of codes 101 to 300 raised by half an LSB, which leaves +0.33 LSB from the
        # best-fit line just below the upper end of the stretch
        _, inl = linearity.code_density(ramp_codes(planted={100: 24, 300: 8}))
        self.assertGreater(linearity.worst(inl), 0.30)
        self.assertLess(linearity.worst(inl), 0.36)
        _, inl = linearity.code_density(ramp_codes(planted={100: 8, 300: 24}))
        self.assertLess(linearity.worst(inl), -0.30)
        self.assertGreater(linearity.worst(inl), -0.36)

    def test_garbled_codes_fail(self):
        for codes in ([], [0, 1024], [-1, 1023], [0, 3.5, 1023], [0, math.nan, 1023], [512] * 40,
                      [[0, 1023]]):
            with self.assertRaises(ValueError, msg=str(codes)[:40]):
                linearity.code_density(codes)
        for values in ([], [math.nan], [[1.0]]):
            with self.assertRaises(ValueError):
                linearity.worst(values)


class Sfdr(unittest.TestCase):
    def test_planted_harmonic(self):
        self.assertAlmostEqual(linearity.sfdr(tone(127, {3: -60.0}), 127), 60.0, delta=0.5)
        self.assertAlmostEqual(linearity.sfdr(tone(127, {2: -40.0}), 127), 40.0, delta=0.5)

    def test_largest_spur_in_both_orders(self):
        self.assertAlmostEqual(linearity.sfdr(tone(127, {3: -60.0, 5: -70.0}), 127), 60.0, delta=0.5)
        self.assertAlmostEqual(linearity.sfdr(tone(127, {3: -70.0, 5: -60.0}), 127), 60.0, delta=0.5)

    def test_quantized_sine(self):
        # an ideal 10-bit quantizer at -0.5 dBFS stays between 75 and 95 dB
        index = np.arange(4096)
        codes = np.round(483 * np.sin(2 * np.pi * 127 * index / 4096 + 0.1) + 512)
        self.assertGreater(linearity.sfdr(codes, 127), 75.0)
        self.assertLess(linearity.sfdr(codes, 127), 95.0)

    def test_garbled_input_fails(self):
        good = tone(127, {3: -60.0})
        for codes, cycles in (([], 127), (np.full(4096, math.nan), 127), (good, 0), (good, 2048),
                              (good, 128), (good, 127.0), (good, True), ([good], 127), (np.full(4096, 5.0), 127)):
            with self.assertRaises(ValueError):
                linearity.sfdr(codes, cycles)


if __name__ == "__main__":
    unittest.main()
