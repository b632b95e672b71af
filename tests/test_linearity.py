import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

import linearity

INPUTS = [-0.71205, -0.45055, -0.3119, -0.0879, 0.05055, 0.31205, 0.4504, 0.7119]
CENTRES = [-0.7125, -0.45, -0.3125, -0.0875, 0.05, 0.3125, 0.45, 0.7125]


def ideal(value, offset=0.0, gain=1.0):
    return 512 + offset + gain * value * 640.0


class FitTest(unittest.TestCase):

    def test_ideal_line(self):
        codes = [ideal(value) for value in INPUTS]
        inl, offset, gain_error = linearity.fit(INPUTS, codes)
        self.assertLess(inl, 1e-9)
        self.assertAlmostEqual(offset, 0.0, places=9)
        self.assertAlmostEqual(gain_error, 0.0, places=9)

    def test_offset_and_gain_are_removed(self):
        codes = [ideal(value, offset=-3.0, gain=1.02) for value in INPUTS]
        inl, offset, gain_error = linearity.fit(INPUTS, codes)
        self.assertLess(inl, 1e-9)
        self.assertAlmostEqual(offset, -3.0, places=6)
        self.assertAlmostEqual(gain_error, 2.0, places=6)

    def test_known_bow(self):
        # a code that sits 1 LSB above the line of the others
        codes = [ideal(value) for value in INPUTS]
        codes[4] += 1.0
        inl, _, _ = linearity.fit(INPUTS, codes)
        self.assertGreater(inl, 0.8)
        self.assertLess(inl, 1.0)

    def test_worst_picked_in_both_orders(self):
        for small, large in ((2, 5), (5, 2)):
            codes = [ideal(value) for value in INPUTS]
            codes[small] += 0.3
            codes[large] -= 1.5
            inl, _, _ = linearity.fit(INPUTS, codes)
            self.assertGreater(inl, 1.2, (small, large))

    def test_alternating_error_seen_unrounded(self):
        # raw values at 1/8 LSB keep an error that whole codes on code centres would hide
        values = [ideal(value) + (0.49 if index % 2 else -0.49) for index, value in enumerate(INPUTS)]
        inl, _, _ = linearity.fit(INPUTS, values)
        self.assertAlmostEqual(inl, 0.63, delta=0.02)
        centred = [round(ideal(value) + (0.49 if index % 2 else -0.49)) for index, value in enumerate(CENTRES)]
        hidden, _, _ = linearity.fit(CENTRES, centred)
        self.assertLess(hidden, 1e-9)

    def test_single_error_seen_unrounded(self):
        values = [ideal(value) for value in INPUTS]
        values[3] += 1.45
        inl, _, _ = linearity.fit(INPUTS, values)
        self.assertAlmostEqual(inl, 1.45 * (1 - 1 / 8 - 0.0879 ** 2 / sum(v * v for v in INPUTS)), delta=0.05)

    def test_swapped_sign_of_gain(self):
        codes = [ideal(-value) for value in INPUTS]
        _, _, gain_error = linearity.fit(INPUTS, codes)
        self.assertAlmostEqual(gain_error, -200.0, places=6)

    def test_refused_inputs(self):
        with self.assertRaises(ValueError):
            linearity.fit(INPUTS, [512.0] * 7)
        with self.assertRaises(ValueError):
            linearity.fit(INPUTS[:2], [500.0, 520.0])
        with self.assertRaises(ValueError):
            linearity.fit(INPUTS, [float("nan")] + [512.0] * 7)
        with self.assertRaises(ValueError):
            linearity.fit([0.1] * 8, list(range(8)))


if __name__ == "__main__":
    unittest.main()
