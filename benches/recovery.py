#!/usr/bin/env python3
"""Recovery bench: the first conversion after a reset during step 2, and the first after a
long reset that left the CMFB capacitors drifted to either rail, each against the second of
two conversions of the same input from the usual start."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck

# bank B holds a first-step residue of +0.35 V when the reset falls in step 2
INPUT = 0.3125
RESET_INPUTS = [0.0875, INPUT]
RESET_CYCLE = 45

# CMFB control node held low drives both OTA outputs to vdd, held high drives them to vss
DRIFTS = {"high": 0.0, "low": 1.08}


def main():
    folder, header, netlist, vvp = converter_deck.bench_setup("asscyc10_rtl.vvp")
    common = dict(trim=0, vvp=vvp, header=header, netlist=netlist)
    jobs = [dict(folder=folder / "reference", inputs=[INPUT, INPUT], **common),
            dict(folder=folder / "reset", inputs=RESET_INPUTS, reset=(RESET_CYCLE, 1), **common)]
    jobs += [dict(folder=folder / f"drift_{side}", inputs=[INPUT], drift=level, **common)
             for side, level in DRIFTS.items()]
    (reference, reference_measures), (after_reset, reset_measures), *drifted = \
        converter_deck.run_side_by_side(jobs)

    # the reference follows a whole conversion instead of the operating point
    code_reference = reference[1][2]
    code_after = after_reset[0][2]
    print(f"code_reference = {code_reference}")
    print(f"residue_reference_v = {reference_measures['residue1']:.4f}")
    print(f"code_first_from_start = {reference[0][2]}")
    print(f"residue_first_from_start_v = {reference_measures['residue0']:.4f}")
    print(f"code_after_reset = {code_after}")
    print(f"residue_after_reset_v = {reset_measures['residue1']:.4f}")
    print(f"recovery_lsb = {abs(code_after - code_reference)}")

    worst = 0
    for side, (records, measures) in zip(DRIFTS, drifted):
        code = records[0][2]
        print(f"code_drift_{side} = {code}")
        print(f"residue_drift_{side}_v = {measures['residue0']:.4f}")
        worst = max(worst, abs(code - code_reference))
    print(f"drift_lsb = {worst}")


if __name__ == "__main__":
    converter_deck.bench_main("recovery", main)
