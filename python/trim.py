#!/usr/bin/env python3
import math
import sys

import numpy as np

STEPS = 6
LOWEST_TRIM = -32
HIGHEST_TRIM = 31
FRACTION = 20

TRANSITION_V = 0.1
OFFSETS_V = (0.030, 0.045, 0.060, 0.075)
EXPECTED_V = tuple(sorted([TRANSITION_V - offset for offset in OFFSETS_V] + [TRANSITION_V + offset for offset in OFFSETS_V]))
MATCH_V = 1e-3

# each input is applied as a staircase of 16 levels 1/64 LSB apart, a quarter LSB in all; without
# it a noiseless converter repeats one quantization error of the sixth decision (up to 1/16 LSB)
# in every conversion of an input, and the fitted step misses by up to two trim words
LEVELS = 16
LEVEL_STEP_V = 1.6 / 1024 / 64

# floating sums of equal steps can differ in the last bits, and a tie must go to the word nearer zero
TIE_LSB = 1e-9


class TrimError(Exception):
    pass


def tester_program(repeats=LEVELS):
    """Input levels in V, in the order the tester applies them."""
    return [v + (level - (repeats - 1) / 2) * LEVEL_STEP_V for v in EXPECTED_V for level in range(repeats)]


def step_codes(raw):
    if raw < 0 or raw >> (4 * STEPS):
        raise TrimError(f"raw word {raw:#x} is wider than {4 * STEPS} bits")
    nibbles = [(raw >> (4 * i)) & 0xF for i in range(STEPS)]
    for i, nibble in enumerate(nibbles):
        if nibble > 8:
            raise TrimError(f"raw word {raw:#08x} holds {nibble} in step {i + 1}, above 8")
    return [nibble - 4 for nibble in nibbles]


def reconstruct(raw, trim):
    if not LOWEST_TRIM <= trim <= HIGHEST_TRIM:
        raise TrimError(f"trim word {trim} is outside {LOWEST_TRIM}..{HIGHEST_TRIM}")

    # fixed point exactly as the combiner
    stage = 1024 + trim
    power = 1 << FRACTION
    total = 0
    for step in step_codes(raw):
        total += step * power
        power = power * stage >> 12

    value = 512 + total / 8192
    code = min(max(512 + ((total + 4096) >> 13), 0), 1023)
    return value, code


def parse_raw(field):
    if field[:2].lower() == "0x" and field[2:] and set(field[2:].lower()) <= set("0123456789abcdef"):
        return int(field[2:], 16)
    if field and set(field) <= set("0123456789"):
        return int(field)
    raise ValueError(field)


def read_conversions(path):
    try:
        with open(path) as table:
            text = table.read()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2:
            raise TrimError(f"{path}:{number}: expected 'v raw', got {line.strip()!r}")
        try:
            v = float(fields[0])
            raw = parse_raw(fields[1])
        except ValueError:
            raise TrimError(f"{path}:{number}: not a number: {line.strip()!r}")
        if not math.isfinite(v):
            raise TrimError(f"{path}:{number}: not finite: {line.strip()!r}")
        try:
            step_codes(raw)
        except TrimError as error:
            raise TrimError(f"{path}:{number}: {error}")
        rows.append((v, raw))

    if not rows:
        raise TrimError(f"{path}: no conversions")
    return rows


def group_inputs(rows):
    groups = {}
    for v, raw in rows:
        nearest = min(EXPECTED_V, key=lambda expected: abs(v - expected))
        if abs(v - nearest) > MATCH_V:
            raise TrimError(f"input {v:g} V is not one of the expected inputs")
        groups.setdefault(nearest, []).append((v, raw))

    below = sum(1 for expected in groups if expected < TRANSITION_V)
    above = len(groups) - below
    for side, count in (("below", below), ("above", above)):
        if count < len(OFFSETS_V):
            raise TrimError(f"{count} distinct inputs {side} {TRANSITION_V} V, {len(OFFSETS_V)} are needed")

    # a first step on the wrong side of its transition leaves no step between the groups to fit
    for expected, members in groups.items():
        wanted = 1 if expected > TRANSITION_V else 0
        for v, raw in members:
            first = step_codes(raw)[0]
            if first != wanted:
                raise TrimError(f"first step code {first} at {v:g} V, {wanted} expected")

    return [groups[expected] for expected in sorted(groups)]


def fit_step(inputs, values):
    design = np.column_stack([np.ones(len(inputs)), inputs, (np.asarray(inputs) > TRANSITION_V).astype(float)])
    solution, _, _, _ = np.linalg.lstsq(design, np.asarray(values), rcond=None)
    return solution[2]


def choose_trim(rows):
    groups = group_inputs(rows)
    inputs = [np.mean([v for v, _ in members]) for members in groups]

    steps = {}
    for trim in range(LOWEST_TRIM, HIGHEST_TRIM + 1):
        values = [np.mean([reconstruct(raw, trim)[0] for _, raw in members]) for members in groups]
        steps[trim] = fit_step(inputs, values)

    best = min(steps, key=lambda trim: (round(abs(steps[trim]) / TIE_LSB), abs(trim)))
    return best, float(steps[best])


def main(argv):
    if len(argv) != 2:
        print("usage: trim.py FILE", file=sys.stderr)
        return 2
    try:
        trim, step = choose_trim(read_conversions(argv[1]))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"trim = {trim}")
    print(f"step_lsb = {step:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
