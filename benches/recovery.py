#!/usr/bin/env python3
"""Reset during step 2, then two conversions of one input: the first after the reset
must agree with the second."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck

# bank B holds a first-step residue of +0.35 V when the reset falls in step 2
INPUTS = [0.0875, 0.3125, 0.3125]
RESET_CYCLE = 45


def main():
    vvp = ROOT / "build/cosim/asscyc10_rtl.vvp"
    if not vvp.exists():
        raise RuntimeError(f"{vvp} is missing: run make first")
    records, measures = converter_deck.run(Path(os.environ["SIGNOFF_DIR"]) / "recovery", INPUTS, 0, vvp,
                                           os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                           reset=(RESET_CYCLE, 1))
    (_, raw_after, code_after), (_, raw_next, code_next) = records
    print(f"code_after_reset = {code_after}")
    print(f"code_next = {code_next}")
    print(f"residue_after_reset_v = {measures['residue1']:.4f}")
    print(f"residue_next_v = {measures['residue2']:.4f}")
    print(f"recovery_lsb = {abs(code_after - code_next)}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, ValueError) as error:
        print(f"recovery: {error}", file=sys.stderr)
        sys.exit(1)
