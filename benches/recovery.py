#!/usr/bin/env python3
"""Recovery bench: the first conversion after a reset during step 2, and the first after a
long reset that left the CMFB capacitors drifted to either rail, each against the second of
two conversions of the same input from the usual start; then one conversion started on each
phase of the idle CMFB refresh."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck
import trim

# bank B holds a first-step residue of +0.35 V when the reset falls in step 2
INPUT = 0.3125
RESET_INPUTS = [0.0875, INPUT]
RESET_CYCLE = 45

# CMFB control node held low drives both OTA outputs to vdd, held high drives them to vss
DRIFTS = {"high": 0.0, "low": 1.08}

# start raised 0 to 3 cycles sooner meets each phase of the idle refresh
PHASES = range(4)


def value(record):
    """Unrounded result of a conversion at trim word 0, in LSB."""
    return trim.reconstruct(record[1], 0)[0]


def worst_difference(reference, values):
    if not values:
        raise RuntimeError("no conversion to compare")
    return max(abs(item - reference) for item in values)


def main():
    folder, header, netlist, vvp = converter_deck.bench_setup("asscyc10_rtl.vvp")
    common = dict(trim=0, vvp=vvp, header=header, netlist=netlist)
    jobs = [dict(folder=folder / "reference", inputs=[INPUT, INPUT], **common),
            dict(folder=folder / "reset", inputs=RESET_INPUTS, reset=(RESET_CYCLE, 1), **common)]
    jobs += [dict(folder=folder / f"drift_{side}", inputs=[INPUT], drift=level, **common)
             for side, level in DRIFTS.items()]
    jobs += [dict(folder=folder / f"phase{early}", inputs=[INPUT], early=early, **common) for early in PHASES]
    (reference, reference_measures), (after_reset, reset_measures), *others = \
        converter_deck.run_side_by_side(jobs)
    drifted, phased = others[:len(DRIFTS)], others[len(DRIFTS):]

    # the reference follows a whole conversion instead of the operating point
    reference_value = value(reference[1])
    print(f"value_reference_lsb = {reference_value:.4f}")
    print(f"residue_reference_v = {reference_measures['residue1']:.4f}")
    print(f"value_first_from_start_lsb = {value(reference[0]):.4f}")
    print(f"residue_first_from_start_v = {reference_measures['residue0']:.4f}")
    print(f"value_after_reset_lsb = {value(after_reset[0]):.4f}")
    print(f"residue_after_reset_v = {reset_measures['residue1']:.4f}")
    print(f"recovery_lsb = {worst_difference(reference_value, [value(after_reset[0])]):.4f}")

    for side, (records, measures) in zip(DRIFTS, drifted):
        print(f"value_drift_{side}_lsb = {value(records[0]):.4f}")
        print(f"residue_drift_{side}_v = {measures['residue0']:.4f}")
    drifted_values = [value(records[0]) for records, _ in drifted]
    print(f"drift_lsb = {worst_difference(reference_value, drifted_values):.4f}")

    raws = [records[0][1] for records, _ in phased]
    for early, raw, (_, measures) in zip(PHASES, raws, phased):
        print(f"raw_phase{early} = {raw}")
        print(f"residue_phase{early}_v = {measures['residue0']:.5f}")
    print(f"phase_raw_differences = {sum(raw != raws[0] for raw in raws)}")
    print(f"phase_lsb = {worst_difference(value(phased[0][0][0]), [value(records[0]) for records, _ in phased]):.4f}")


if __name__ == "__main__":
    converter_deck.bench_main("recovery", main)
