import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import slot


class Slots(unittest.TestCase):
    def test_count_of_slots_is_held(self):
        with tempfile.TemporaryDirectory() as folder:
            first = slot.try_take(2, folder)
            second = slot.try_take(2, folder)
            self.assertIsNotNone(first)
            self.assertIsNotNone(second)
            self.assertIsNone(slot.try_take(2, folder))
            os.close(first)
            third = slot.try_take(2, folder)
            self.assertIsNotNone(third)
            os.close(second)
            os.close(third)

    def test_command_runs_and_keeps_its_status(self):
        done = subprocess.run([sys.executable, str(ROOT / "python/slot.py"), sys.executable, "-c",
                               "import sys; print('ran'); sys.exit(3)"], capture_output=True, text=True)
        self.assertEqual(done.returncode, 3)
        self.assertEqual(done.stdout.strip(), "ran")

    def test_missing_command_fails(self):
        done = subprocess.run([sys.executable, str(ROOT / "python/slot.py")], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        missing = subprocess.run([sys.executable, str(ROOT / "python/slot.py"), "no-such-command-here"],
                                 capture_output=True, text=True)
        self.assertNotEqual(missing.returncode, 0)


if __name__ == "__main__":
    unittest.main()
