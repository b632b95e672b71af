import re
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import converter_deck


def pairs(text):
    values = text.split()
    return [(float(time), float(value)) for time, value in zip(values[0::2], values[1::2])]


def pwl_points(deck, source):
    return pairs(re.search(rf"(?m)^{source} \S+ 0 pwl\(([^)]*)\)", deck).group(1))


def measure_time(deck, name):
    return float(re.search(rf"(?m)^meas tran {name} \S+ \S+ (?:at|from)=(\S+)", deck).group(1))


class ClockTest(unittest.TestCase):

    def test_every_rising_edge_has_both_corners(self):
        points = pairs(converter_deck.clock_points(3.1e-6))
        rises = [(start, end) for (start, low), (end, high) in zip(points, points[1:]) if high > low]
        edges = [0.25e-6 + index * 0.5e-6 for index in range(6)]
        self.assertEqual(len(rises), len(edges))
        for (start, end), edge in zip(rises, edges):
            self.assertAlmostEqual(start, edge, delta=1e-15)
            self.assertAlmostEqual(end - start, 2e-9, delta=1e-15)

    def test_clock_falls_over_the_rest_of_the_cycle(self):
        points = pairs(converter_deck.clock_points(3.1e-6))
        falls = [end - start for (start, high), (end, low) in zip(points, points[1:]) if low < high]
        self.assertTrue(falls)
        for length in falls:
            self.assertAlmostEqual(length, 498e-9, delta=1e-15)


class DelayTest(unittest.TestCase):

    def build(self, **keywords):
        return converter_deck.build([0.1, -0.2], 0, "logic.vvp", **keywords)

    def test_delay_moves_start_and_measures_by_whole_cycles(self):
        plain, delayed = self.build(), self.build(delay=3)
        shift = 3 * converter_deck.CLOCK_PERIOD
        start_plain = [time for time, value in pwl_points(plain, "vstart") if value > 0][0]
        start_delayed = [time for time, value in pwl_points(delayed, "vstart") if value > 0][0]
        self.assertAlmostEqual(start_delayed - start_plain, shift, delta=1e-15)
        for name in ("residue0", "residue1", "supply"):
            self.assertAlmostEqual(measure_time(delayed, name) - measure_time(plain, name), shift, delta=1e-15)

    def test_delay_leaves_reset_release_alone(self):
        self.assertEqual(pwl_points(self.build(), "vrst"), pwl_points(self.build(delay=2), "vrst"))

    def test_delay_outside_zero_to_three_fails(self):
        for delay in (4, -1, 1.5, True, "1"):
            with self.assertRaises(ValueError):
                self.build(delay=delay)


if __name__ == "__main__":
    unittest.main()
