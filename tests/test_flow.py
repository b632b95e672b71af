import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import ctrl_flow  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


class DrcReport(unittest.TestCase):
    def test_two_markers(self):
        self.assertEqual(ctrl_flow.drc_markers(case("two_markers.rpt")), 2)

    def test_empty_report_has_no_marker(self):
        self.assertEqual(ctrl_flow.drc_markers(""), 0)

    def test_marker_without_box_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.drc_markers(case("markers_without_box.rpt"))

    def test_garbled_line_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.drc_markers(case("garbled_markers.rpt"))


class Antennas(unittest.TestCase):
    def test_net_and_pin_violations_add(self):
        self.assertEqual(ctrl_flow.antenna_violations(case("antennas.log")), 5)

    def test_missing_pin_count_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.antenna_violations(case("antennas.log").splitlines()[0] + "\n")

    def test_repeated_count_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.antenna_violations(case("antennas.log") * 2)


class Slacks(unittest.TestCase):
    def test_setup_and_hold_in_order(self):
        self.assertEqual(ctrl_flow.worst_slacks(case("timing.log")), (188.7484, -0.0431))

    def test_order_of_lines_does_not_matter(self):
        lines = case("timing.log").splitlines()
        self.assertEqual(ctrl_flow.worst_slacks("\n".join(reversed(lines)) + "\n"), (188.7484, -0.0431))

    def test_unconstrained_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.worst_slacks(case("timing_unconstrained.log"))

    def test_missing_hold_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.worst_slacks(case("timing.log").splitlines()[0] + "\n")

    def test_warning_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.worst_slacks("Warning: 6_final.spef line 12, net _0412_ not found.\n" + case("timing.log"))

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            ctrl_flow.worst_slacks(case("timing.log").replace("188.7484", "188.74.84"))


if __name__ == "__main__":
    unittest.main()
