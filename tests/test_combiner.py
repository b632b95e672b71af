import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
import trim  # noqa: E402

BENCH = ROOT / "tests" / "rtl" / "combiner_words_tb.sv"
COMBINER = ROOT / "rtl" / "asscyc10_combiner.sv"
CLOCK_GATE = ROOT / "rtl" / "asscyc10_clock_gate.sv"
ROUND_HALF_DOWN = ROOT / "tests" / "cases" / "combiner" / "round_half_down.patch"


def random_words(count, seed):
    generator = np.random.default_rng(seed)
    rows = []
    for index in range(count):
        nibbles = generator.integers(0, 9, size=trim.STEPS)
        raw = sum(int(nibble) << (4 * step) for step, nibble in enumerate(nibbles))
        # a quarter at trim 0, where exact halves are common
        word = 0 if index % 4 == 0 else int(generator.integers(trim.LOWEST_TRIM, trim.HIGHEST_TRIM + 1))
        rows.append((raw, word))
    return rows


def simulate(folder, combiner, rows, text=None):
    program = folder / "combiner_words.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "combiner_words_tb", "-o", str(program), str(combiner),
                            str(CLOCK_GATE), str(BENCH)], capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        raise AssertionError(build.stderr)
    words = folder / "words.txt"
    codes = folder / "codes.txt"
    words.write_text(text if text is not None else "".join(f"{raw:06x} {word}\n" for raw, word in rows))
    run = subprocess.run(["vvp", "-n", str(program), f"+words={words}", f"+codes={codes}"], capture_output=True,
                         text=True, timeout=300)
    if run.returncode != 0 or f"words = {len(rows)}" not in run.stdout:
        raise AssertionError(run.stdout + run.stderr)
    results = []
    for line in codes.read_text().splitlines():
        raw, word, code = line.split()
        results.append((int(raw, 16), int(word), int(code)))
    if len(results) != len(rows):
        raise AssertionError(f"{len(results)} codes for {len(rows)} words")
    return results


def mismatches(results):
    return [(raw, word, code, trim.reconstruct(raw, word)[1]) for raw, word, code in results
            if code != trim.reconstruct(raw, word)[1]]


class CombinerAgainstScript(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_random_words_agree(self):
        rows = random_words(2000, seed=11)
        halves = sum(1 for raw, word in rows if trim.reconstruct(raw, word)[0] % 1 == 0.5)
        self.assertGreater(halves, 20)
        self.assertEqual(mismatches(simulate(self.folder, COMBINER, rows)), [])

    def test_round_half_down_is_caught(self):
        copy = self.folder / "rtl" / "asscyc10_combiner.sv"
        copy.parent.mkdir()
        shutil.copy(COMBINER, copy)
        applied = subprocess.run(["patch", "-p1", "-s", "-i", str(ROUND_HALF_DOWN)], cwd=self.folder,
                                 capture_output=True, text=True)
        self.assertEqual(applied.returncode, 0, applied.stdout + applied.stderr)
        found = mismatches(simulate(self.folder, copy, random_words(2000, seed=11)))
        self.assertGreater(len(found), 20)
        for raw, word, code, expected in found:
            self.assertEqual(code, expected - 1)

    def test_garbled_words_fail(self):
        with self.assertRaises(AssertionError):
            simulate(self.folder, COMBINER, [(0x444444, 0), (0x444444, 0)], text="444444 0\nnot a word\n")


if __name__ == "__main__":
    unittest.main()
