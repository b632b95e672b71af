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


class StartTest(unittest.TestCase):

    def build(self, **keywords):
        return converter_deck.build([0.1, -0.2], 0, "logic.vvp", **keywords)

    def test_early_start_moves_start_alone(self):
        plain, early = self.build(), self.build(early=3)
        start_plain = [time for time, value in pwl_points(plain, "vstart") if value > 0][0]
        start_early = [time for time, value in pwl_points(early, "vstart") if value > 0][0]
        self.assertAlmostEqual(start_plain - start_early, 3 * converter_deck.CLOCK_PERIOD, delta=1e-15)
        for name in ("residue0", "residue1", "supply"):
            self.assertEqual(measure_time(early, name), measure_time(plain, name))
        self.assertEqual(pwl_points(plain, "vrst"), pwl_points(early, "vrst"))

    def test_releases_line_up_with_the_start_phase(self):
        # a start is taken on the fourth rising edge after a release and every fourth after that
        period = converter_deck.CLOCK_PERIOD
        first = converter_deck.conversion_start(0)
        decks = {"plain": self.build(), "drift": self.build(drift=0.0), "reset": self.build(reset=(45, 1))}
        for name, deck in decks.items():
            rises = [time for (time, low), (_, high) in zip(pwl_points(deck, "vrst"), pwl_points(deck, "vrst")[1:])
                     if high > low]
            for rise in rises:
                following = [edge for edge in (first + index * period for index in range(-40, 120)) if edge > rise]
                self.assertIn(following[3], [converter_deck.conversion_start(index) for index in range(2)],
                              (name, rise))

    def test_early_start_outside_zero_to_three_fails(self):
        for early in (4, -1, 1.5, True, "1"):
            with self.assertRaises(ValueError):
                self.build(early=early)


if __name__ == "__main__":
    unittest.main()
