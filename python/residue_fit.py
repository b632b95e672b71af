#!/usr/bin/env python3
import math
import sys

import numpy as np

STEP_V = 0.2
LSB_V = 0.8 / 512
LOWEST_SEGMENT = -4
HIGHEST_SEGMENT = 4

# two rows a segment fit any bow exactly, so five is the least; the end segments span
# half the output range, so three
LEAST_ROWS = 5
LEAST_END_ROWS = 3


class FitError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as table:
            text = table.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise FitError(f"{path}:{number}: expected 'k v r', got {line.strip()!r}")
        try:
            k, v, r = (float(field) for field in fields)
        except ValueError:
            raise FitError(f"{path}:{number}: not numeric: {line.strip()!r}")
        if not all(math.isfinite(value) for value in (k, v, r)):
            raise FitError(f"{path}:{number}: not finite: {line.strip()!r}")
        if k != round(k) or not LOWEST_SEGMENT <= k <= HIGHEST_SEGMENT:
            raise FitError(f"{path}:{number}: segment {fields[0]} is not an integer from {LOWEST_SEGMENT} to {HIGHEST_SEGMENT}")
        rows.append((int(round(k)), v, r))

    if not rows:
        raise FitError(f"{path}: no rows")
    return rows


def fit(rows):
    segments = sorted({k for k, _, _ in rows})
    for segment in segments:
        count = sum(1 for k, _, _ in rows if k == segment)
        least = LEAST_END_ROWS if segment in (LOWEST_SEGMENT, HIGHEST_SEGMENT) else LEAST_ROWS
        if count < least:
            raise FitError(f"segment {segment} has {count} rows, at least {least} are needed")

    column = {segment: 1 + i for i, segment in enumerate(segments)}
    design = np.zeros((len(rows), 1 + len(segments)))
    residue = np.zeros(len(rows))
    for i, (k, v, r) in enumerate(rows):
        design[i, 0] = v - STEP_V * k
        design[i, column[k]] = 1.0
        residue[i] = r

    solution, _, rank, _ = np.linalg.lstsq(design, residue, rcond=None)
    if rank < design.shape[1]:
        raise FitError("no gain can be fitted: every segment holds a single input")

    residual = residue - design @ solution
    offsets = {segment: solution[column[segment]] for segment in segments}
    return solution[0], offsets, residual


def segment_name(segment):
    if segment < 0:
        return f"m{-segment}"
    if segment > 0:
        return f"p{segment}"
    return "0"


def dac_levels(gain, offsets):
    # levels against the mean offset, so that an OTA offset, which moves every
    # segment alike, reads zero; positive is a level above its ideal value
    common = np.mean(list(offsets.values()))
    return {segment: -(offset - common) / gain / LSB_V for segment, offset in offsets.items()}


def main(argv):
    if len(argv) != 2:
        print("usage: residue_fit.py FILE", file=sys.stderr)
        return 2
    try:
        rows = read_table(argv[1])
        gain, offsets, residual = fit(rows)
        if not gain > 0:
            raise FitError(f"fitted gain {gain:.6g} is not positive")
        levels = dac_levels(gain, offsets)
    except FitError as error:
        print(f"residue_fit: {error}", file=sys.stderr)
        return 1

    print(f"gain = {gain:.6f}")
    print(f"error_mv = {np.max(np.abs(residual)) * 1e3:.6g}")
    print(f"max_residue_v = {max(abs(r) for _, _, r in rows):.6g}")
    print(f"dac_level_lsb = {max(abs(level) for level in levels.values()):.6g}")
    for segment, level in levels.items():
        print(f"dac_level_k_{segment_name(segment)}_lsb = {level:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
