import shutil
import struct
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
import model_sim  # noqa: E402
import trim  # noqa: E402

IDEAL = model_sim.read_params(ROOT / "tests/cases/model/ideal.txt")

BENCH_LOG = """failed: cycle 37 of conversion 5: b_top cmp_sample
failed: reset asserted, conversion 9: cmfb_p2
checks = 1200
conversions = 14
failures = 2
"""

RESET_LOG = """unknown: gates done is x as the reset is asserted
unknown: rtl code[3] is z at 1250 ns
unknown: gates raw[0] is x at 1250 ns
checks = 366
reset_unknowns = 3
"""


def conversion(value, raw, code, word):
    bits = struct.pack(">d", value).hex()
    return f"{bits} {raw:06x} {code} {word}\n"


# 0.3125 V leaves residues of -0.35, 0.2 and then about 0 V, so k is 2, -2, 1, 0, 0, 0 and the
# code is 512 + 128 (2 - 2 q + q^2), 713.51 at trim -32 and 710.55 at trim +31
KNOWN_RAW = 0x444526


class BenchOutput(unittest.TestCase):
    def test_known_output(self):
        failures, counts = logic.parse_bench(BENCH_LOG)
        self.assertEqual(len(failures), 2)
        self.assertEqual(counts, {"checks": 1200, "conversions": 14, "failures": 2})

    def test_clean_output(self):
        failures, counts = logic.parse_bench("checks = 10\nconversions = 1\nfailures = 0\n")
        self.assertEqual((failures, counts["failures"]), ([], 0))

    def test_count_against_lines(self):
        with self.assertRaises(logic.LogicError):
            logic.parse_bench(BENCH_LOG.replace("failures = 2", "failures = 0"))

    def test_missing_summary(self):
        for name in ("checks", "conversions", "failures"):
            text = "".join(line + "\n" for line in BENCH_LOG.splitlines() if not line.startswith(name))
            with self.assertRaises(logic.LogicError):
                logic.parse_bench(text)
        with self.assertRaises(logic.LogicError):
            logic.parse_bench("")

    def test_garbled_output(self):
        for text in (BENCH_LOG + "VCD info: dumpfile open\n",
                     BENCH_LOG.replace("failures = 2", "failures = two"),
                     BENCH_LOG.replace("failed: cycle", "FAILED cycle"),
                     BENCH_LOG + "failures = 2\n",
                     BENCH_LOG.replace("checks = 1200", "checks = 0")):
            with self.assertRaises(logic.LogicError):
                logic.parse_bench(text)


class ResetOutput(unittest.TestCase):
    def test_known_output(self):
        unknowns, counts = logic.parse_reset(RESET_LOG)
        self.assertEqual(len(unknowns), 3)
        self.assertEqual(counts["reset_unknowns"], 3)

    def test_garbled_or_missing(self):
        for text in (RESET_LOG.replace("reset_unknowns = 3", "reset_unknowns = 1"),
                     RESET_LOG.replace("reset_unknowns = 3\n", ""),
                     RESET_LOG.replace("checks = 366\n", ""),
                     RESET_LOG + "ERROR: something\n",
                     ""):
            with self.assertRaises(logic.LogicError):
                logic.parse_reset(text)


class Conversions(unittest.TestCase):
    def test_known_raw(self):
        self.assertEqual(logic.ideal_raw(0.3125, IDEAL), KNOWN_RAW)
        self.assertEqual(logic.ideal_raw(0.0, IDEAL), 0x444444)
        self.assertEqual(logic.ideal_raw(-0.3125, IDEAL), 0x444362)
        self.assertEqual(logic.ideal_raw(0.75, IDEAL), 0x444438)

    def test_matching_conversions(self):
        text = conversion(0.3125, KNOWN_RAW, 714, -32) + conversion(0.3125, KNOWN_RAW, 711, 31)
        self.assertEqual(logic.check_conversions(text, IDEAL, 2), [])
        swapped = conversion(0.3125, KNOWN_RAW, 711, -32) + conversion(0.3125, KNOWN_RAW, 714, 31)
        self.assertEqual(len(logic.check_conversions(swapped, IDEAL, 2)), 2)

    def test_wrong_code_and_raw(self):
        text = (conversion(0.3125, KNOWN_RAW, 712, 31)
                + conversion(-0.3125, KNOWN_RAW, 714, -32)
                + conversion(0.3125, 0x444529, 711, 31))
        failures = logic.check_conversions(text, IDEAL, 3)
        self.assertEqual(len(failures), 4)
        self.assertIn("code 712 at trim 31", failures[0])
        self.assertIn("raw 444526, the model gives 444362", failures[1])
        self.assertIn("above 8", failures[3])

    def test_garbled_or_missing(self):
        good = conversion(0.3125, KNOWN_RAW, 714, -32)
        top = conversion(0.0, 0x444444, 512, 31)
        for text, count in ((good + top, 3),
                            (good, 1),
                            (good + top.replace("444444", "44z444"), 2),
                            (good + top.replace(" 31", " 40"), 2),
                            (good + top.replace(" 512", ""), 2),
                            (good + top[3:], 2)):
            with self.assertRaises(logic.LogicError):
                logic.check_conversions(text, IDEAL, count)


class Runs(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_missing_build(self):
        with self.assertRaises(logic.LogicError):
            logic.run(self.folder / "absent.vvp", [], self.folder / "absent.log")

    def test_crash(self):
        broken = self.folder / "broken.vvp"
        broken.write_text("not a compiled design\n")
        with self.assertRaises(logic.LogicError):
            logic.run(broken, [], self.folder / "broken.log")


if __name__ == "__main__":
    unittest.main()
