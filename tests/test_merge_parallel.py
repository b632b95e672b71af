import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import merge_parallel  # noqa: E402

CASES = ROOT / "tests" / "cases" / "extracted"


def devices(text):
    found = {}
    for line in text.splitlines():
        device = merge_parallel.parse_device(line)
        if device:
            name, nets, model, params = device
            found[name] = (nets, params)
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        self.text, self.before, self.after = merge_parallel.merge((CASES / "fingers.spice").read_text())
        self.found = devices(self.text.split(".subckt single")[0])

    def test_counts(self):
        self.assertEqual((self.before, self.after), (8, 5))

    def test_swapped_finger_joins(self):
        # X1 is X0 with drain and source exchanged, and its diffusions with them
        nets, params = self.found["X0"]
        self.assertEqual(params["m"], "3")
        self.assertEqual(sorted([nets[0], nets[2]]), ["a", "tail"])
        drain_area = params["ad"] if nets[0] == "a" else params["as"]
        self.assertEqual(drain_area, "0.4p")

    def test_other_net_or_size_stays(self):
        self.assertEqual(self.found["X3"][1]["m"], "1")
        self.assertEqual(self.found["X4"][1]["m"], "1")
        self.assertEqual(self.found["X5"][1]["m"], "1")

    def test_each_cell_on_its_own(self):
        single = self.text.split(".subckt single")[1]
        self.assertEqual(devices(single)["X0"][1]["m"], "2")
        self.assertNotIn("X1 ", single)

    def test_other_lines_pass(self):
        self.assertIn("X6 a vss cap_cmim l=10u w=10u", self.text)
        self.assertIn("C1 a vss 1.5e-16", self.text)


class Refusals(unittest.TestCase):
    def test_three_nets(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge((CASES / "garbled.spice").read_text())

    def test_multiplied_input(self):
        with self.assertRaises(merge_parallel.NetlistError):
            merge_parallel.merge((CASES / "premultiplied.spice").read_text())

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "python" / "merge_parallel.py"),
                                     str(pathlib.Path(folder) / "none.spice"), str(pathlib.Path(folder) / "out.spice")],
                                    capture_output=True, text=True)
            self.assertNotEqual(result.returncode, 0)
            self.assertFalse((pathlib.Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
