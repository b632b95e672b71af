#!/usr/bin/env python3
import os
import re
import struct
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck  # noqa: E402
import model_sim  # noqa: E402
import trim  # noqa: E402

BENCH = ROOT / "build/sim/logic_tb.vvp"
RESET_TEST = ROOT / "build/sim/logic_reset_tb.vvp"
IDEAL = ROOT / "tests/cases/model/ideal.txt"

STEPS = 6
TIMEOUT_S = 300
SHOWN = 20

SUMMARY = re.compile(r"(\w+) = (\d+)")


class LogicError(Exception):
    pass


def parse_log(text, prefix, names):
    """Lines that start with prefix, and the summary counts, of one Icarus run; any other line fails."""
    lines, counts = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(prefix):
            lines.append(line)
            continue
        match = SUMMARY.fullmatch(line)
        if match and match.group(1) in names and match.group(1) not in counts:
            counts[match.group(1)] = int(match.group(2))
            continue
        raise LogicError(f"line {number}: unparsed {line!r}")

    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"no summary line for {', '.join(missing)}")
    if counts["checks"] == 0:
        raise LogicError("no check was made")
    return lines, counts


def parse_bench(text):
    failures, counts = parse_log(text, "failed: ", ("checks", "conversions", "failures"))
    if counts["failures"] != len(failures):
        raise LogicError(f"{len(failures)} failure lines against a summary of {counts['failures']}")
    return failures, counts


def parse_reset(text):
    unknowns, counts = parse_log(text, "unknown: ", ("checks", "reset_unknowns"))
    if counts["reset_unknowns"] != len(unknowns):
        raise LogicError(f"{len(unknowns)} unknown outputs listed against a summary of {counts['reset_unknowns']}")
    return unknowns, counts


def ideal_raw(value, params):
    """Step codes k + 4 that the model gives for an input with these parameters and no noise."""
    thresholds = [params[f"threshold_{j}"] for j in range(8)]
    raw = 0
    for step in range(STEPS):
        high = sum(value > threshold for threshold in thresholds)
        raw |= high << (4 * step)
        bank = "a" if step % 2 == 0 else "b"
        value = params[f"gain_{bank}"] * (value - params[f"level_{bank}_{high}"]) + params[f"offset_{bank}"]
    return raw


def parse_conversion(number, line):
    fields = line.split()
    if len(fields) != 4 or len(fields[0]) != 16 or len(fields[1]) != 6:
        raise LogicError(f"conversion {number}: unparsed {line!r}")
    try:
        value = struct.unpack(">d", bytes.fromhex(fields[0]))[0]
        raw = int(fields[1], 16)
        code = int(fields[2])
        word = int(fields[3])
    except ValueError:
        raise LogicError(f"conversion {number}: unparsed {line!r}")
    if not trim.LOWEST_TRIM <= word <= trim.HIGHEST_TRIM:
        raise LogicError(f"conversion {number}: trim word {word} outside the pin's range")
    return value, raw, code, word


def check_conversions(text, params, count):
    """Failure lines of the conversions against the model's step codes and the combiner's formula."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != count:
        raise LogicError(f"{len(lines)} conversions written, the bench reported {count}")

    failures, words = [], set()
    for number, line in enumerate(lines, 1):
        value, raw, code, word = parse_conversion(number, line)
        words.add(word)
        expected = ideal_raw(value, params)
        if raw != expected:
            failures.append(f"failed: conversion {number} of {value:.9f} V: raw {raw:06x}, the model gives {expected:06x}")
        try:
            formula = trim.reconstruct(raw, word)[1]
        except trim.TrimError as error:
            failures.append(f"failed: conversion {number}: {error}")
            continue
        if code != formula:
            failures.append(f"failed: conversion {number}: code {code} at trim {word}, raw {raw:06x} gives {formula}")

    for word in (trim.LOWEST_TRIM, trim.HIGHEST_TRIM):
        if word not in words:
            raise LogicError(f"no conversion at trim word {word}")
    return failures


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def run(vvp, arguments, log):
    if not vvp.exists():
        raise LogicError(f"{vvp} is missing: run make logic first")
    try:
        result = subprocess.run(["vvp", "-n", str(vvp), *arguments], capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{vvp.name} ran longer than {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or result.stderr.strip():
        raise LogicError(f"{vvp.name} failed (exit {result.returncode}), see {log}")
    return result.stdout


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    conversions = folder / "conversions.txt"
    conversions.unlink(missing_ok=True)
    params = model_sim.read_params(IDEAL)
    started = children_cpu()

    bench = run(BENCH, [f"+params={IDEAL}", "+noise=0", "+seed=1", f"+conversions={conversions}"],
                folder / "bench.log")
    failures, counts = parse_bench(bench)
    failures += check_conversions(conversions.read_text(), params, counts["conversions"])

    reset = run(RESET_TEST, [], folder / "reset.log")
    unknowns, reset_counts = parse_reset(reset)
    cpu = children_cpu() - started

    for line in (failures + unknowns)[:SHOWN]:
        print(line)
    print(f"failures = {len(failures)}")
    print(f"reset_unknowns = {reset_counts['reset_unknowns']}")
    print(f"conversions = {counts['conversions']}")
    print(f"checks = {counts['checks'] + reset_counts['checks']}")
    print(f"icarus_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    converter_deck.bench_main("logic", main, [LogicError, model_sim.ModelError, trim.TrimError])
