import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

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


def reset_high(text):
    """Switch enables that the logic's asynchronous reset sets high, one name a bit; an enable
    assigned from a registered one follows it."""
    registers = text[text.index("// registered switch enables"):]
    blocks = re.findall(r"if \(!rst_n\) begin(.*?)end else begin", registers, re.S)
    if not blocks:
        raise ValueError("no reset block after the registered switch enables")
    constants = {name: int(value, 16) for name, value in re.findall(r"localparam logic \[7:0\] (\w+) = 8'h(\w+);", text)}
    high = set()
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*<=\s*([^;]+);", "".join(blocks)):
        if value in constants:
            high |= {f"{name}{bit}" for bit in range(8) if constants[value] >> bit & 1}
        elif re.fullmatch(r"1'b[01]|8'h00", value):
            if value == "1'b1":
                high.add(name)
        else:
            raise ValueError(f"unparsed reset value {value!r} of {name}")
    for name, source in re.findall(r"(?m)^\s*assign\s+(\w+)\s*=\s*(\w+);", registers):
        if source in high:
            high.add(name)
    return high


def start_values(deck):
    line = re.search(r"(?m)^\.ic (v\(a_top\).*)$", deck).group(1)
    return dict(re.findall(r"v\((\w+)\)=(\S+)", line))


class OperatingPointTest(unittest.TestCase):

    def build(self, **keywords):
        return converter_deck.build([0.1, -0.2], 0, "logic.vvp", **keywords)

    def test_reset_enables_follow_the_logic(self):
        self.assertEqual(reset_high((ROOT / "rtl" / "asscyc10_ctrl.sv").read_text()), converter_deck.RESET_HIGH)

    def test_garbled_reset_block_fails(self):
        text = (ROOT / "rtl" / "asscyc10_ctrl.sv").read_text().replace("cmp_in     <= 1'b1;", "cmp_in     <= go;")
        with self.assertRaises(ValueError):
            reset_high(text)

    def test_bank_b_cleared_at_the_operating_point(self):
        values = start_values(self.build())
        bits = ["top", "sum", "in", "out", "fb", "rst"] + [f"dac{side}{j}" for side in "pn" for j in range(8)]
        self.assertEqual(len(values), 2 * len(bits) + 7)
        high = {name for name, value in values.items() if value == "{vdd}"}
        self.assertEqual(set(values.values()), {"{vdd}", "0"})
        self.assertEqual(high, {"a_top", "a_rst", "b_top", "b_sum", "b_rst", "cmp_in", "cmp_sample", "cmfb_p1", "cmfb_p2",
                                "b_dacp4", "b_dacp5", "b_dacp6", "b_dacp7", "b_dacn0", "b_dacn1", "b_dacn2", "b_dacn3"})

    def test_drift_keeps_every_switch_open(self):
        deck = self.build(drift=1.08)
        self.assertIsNone(re.search(r"(?m)^\.ic v\(a_top\)", deck))
        self.assertRegex(deck, r"(?m)^\.ic v\(xadc\.xcore\.cmc\)=1\.08$")


if __name__ == "__main__":
    unittest.main()
