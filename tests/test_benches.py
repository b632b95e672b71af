import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import converter  # noqa: E402
import converter_deck  # noqa: E402
import recovery  # noqa: E402
import supply  # noqa: E402
import trim  # noqa: E402

LSB_V = 1.6 / 1024
THRESHOLDS_V = (-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.7)


class Records(unittest.TestCase):
    def write(self, text):
        folder = Path(tempfile.mkdtemp())
        path = folder / "conversions.txt"
        path.write_text(text)
        return path

    def test_known_records(self):
        records = converter_deck.read_records(self.write("57750 544b3c 713\n107750 453a35 300\n"))
        self.assertEqual([(raw, code) for _, raw, code in records], [(0x544b3c, 713), (0x453a35, 300)])
        self.assertAlmostEqual(records[0][0], 57.75e-6, delta=1e-15)
        self.assertAlmostEqual(records[1][0], 107.75e-6, delta=1e-15)

    def test_garbled_record_fails(self):
        with self.assertRaises(RuntimeError):
            converter_deck.read_records(self.write("57750000 544b3c\n"))
        with self.assertRaises(ValueError):
            converter_deck.read_records(self.write("57750000 54zz3c 713\n"))

    def test_missing_records_fail(self):
        with self.assertRaises(RuntimeError):
            converter_deck.read_records(Path(tempfile.mkdtemp()) / "conversions.txt")


class Measures(unittest.TestCase):
    LOG = "residue0            =  -3.460000e-01\nsupply              =  -1.640000e-05\nresidue1 = 3.5e-01\n"

    def test_known_measures(self):
        found = converter_deck.read_measures(self.LOG, ["residue0", "residue1", "supply"])
        self.assertEqual(found, {"residue0": -0.346, "residue1": 0.35, "supply": -1.64e-05})

    def test_later_value_wins(self):
        found = converter_deck.read_measures(self.LOG + "residue0 = 1.0e-01\n", ["residue0"])
        self.assertEqual(found["residue0"], 0.1)

    def test_missing_measure_fails(self):
        with self.assertRaises(RuntimeError):
            converter_deck.read_measures(self.LOG, ["drivers"])

    def test_garbled_measure_fails(self):
        with self.assertRaises(ValueError):
            converter_deck.read_measures("supply = failed\n", ["supply"])


class SupplySign(unittest.TestCase):
    def test_delivered_current_is_positive(self):
        self.assertAlmostEqual(supply.drawn_ua({"supply": -16.0e-6, "drivers": -0.4e-6}, ["supply", "drivers"]),
                               16.4, places=9)

    def test_absorbing_supply_fails(self):
        for measures in ({"supply": 16.0e-6, "drivers": -0.4e-6}, {"supply": -16.0e-6, "drivers": 0.4e-6}):
            with self.assertRaises(RuntimeError):
                supply.drawn_ua(measures, ["supply", "drivers"])

    def test_missing_supply_fails(self):
        with self.assertRaises(KeyError):
            supply.drawn_ua({"supply": -16.0e-6}, ["supply", "drivers"])


class RecoveryWorst(unittest.TestCase):
    def test_worst_in_both_orders(self):
        self.assertAlmostEqual(recovery.worst_difference(712.5, [712.0, 714.25]), 1.75)
        self.assertAlmostEqual(recovery.worst_difference(712.5, [714.25, 712.0]), 1.75)
        self.assertAlmostEqual(recovery.worst_difference(712.5, [710.0, 713.0]), 2.5)

    def test_unrounded_value(self):
        self.assertEqual(recovery.value((0.0, 0x454444, 513)), 512.5)
        self.assertEqual(recovery.value((0.0, 0x444434, 384)), 480.0)

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(RuntimeError):
            recovery.worst_difference(712.5, [])


def convert(v, gain):
    residue, raw = v, 0
    for step in range(trim.STEPS):
        count = sum(residue > threshold for threshold in THRESHOLDS_V)
        raw |= count << (4 * step)
        residue = gain * (residue - 0.2 * (count - 4))
    return raw


def tester_rows(order, gain, first_offset_lsb):
    """One conversion per input in chunks as the bench runs them, the first of each chunk
    with an input-referred offset."""
    rows = []
    for index, v in enumerate(order):
        offset = first_offset_lsb * LSB_V if index % converter_deck.CHUNK == 0 else 0.0
        rows.append((v, convert(v + offset, gain)))
    return rows


class TesterOrder(unittest.TestCase):
    INTERLEAVED = [0.025, 0.040, 0.055, 0.070, 0.130, 0.145, 0.160, 0.175]

    def firsts(self, order):
        inputs = sorted(order)
        starts = set(order[::converter_deck.CHUNK])
        return inputs, [1.0 if v in starts else 0.0 for v in inputs]

    def test_bench_order_holds_the_expected_inputs(self):
        self.assertEqual(sorted(converter.TESTER_INPUTS), [round(v, 6) for v in trim.EXPECTED_V])

    def test_first_conversions_leave_the_step_alone(self):
        self.assertAlmostEqual(trim.fit_step(*self.firsts(converter.TESTER_INPUTS)), 0.0, places=9)

    def test_interleaved_firsts_move_the_step(self):
        self.assertAlmostEqual(trim.fit_step(*self.firsts(self.INTERLEAVED)), 1.4, places=9)

    def test_word_with_first_conversion_offsets(self):
        # stage gain 3.987 asks for word 3; 0.5 LSB is the offset of a first conversion at typical
        for offset in (0.5, -0.5):
            word, _ = trim.choose_trim(tester_rows(converter.TESTER_INPUTS, 3.987, offset))
            self.assertLessEqual(abs(word - 3), 1, (offset, word))

        word, _ = trim.choose_trim(tester_rows(self.INTERLEAVED, 3.987, 0.5))
        self.assertGreaterEqual(word - 3, 3)


if __name__ == "__main__":
    unittest.main()
