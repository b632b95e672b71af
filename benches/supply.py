#!/usr/bin/env python3
"""Supply bench: two conversions after reset; analog and driver current of the second from
the transient, logic current from OpenSTA on the synthesized netlist with the same conversion's
activity."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck

INPUTS = [0.05, -0.45]


def drawn_ua(measures, names):
    """Average current drawn from the named supplies; ngspice gives a source that delivers
    current a negative branch current."""
    currents = {name: -measures[name] * 1e6 for name in names}
    for name, current in currents.items():
        if current < 0:
            raise RuntimeError(f"supply {name} takes in {-current:.3f} uA instead of delivering it")
    return sum(currents.values())


def main():
    folder, header, netlist, vvp = converter_deck.bench_setup("asscyc10_gates.vvp")
    _, measures = converter_deck.run(folder / "supply", INPUTS, 0, vvp, header, netlist)
    analog_ua = drawn_ua(measures, ["supply", "drivers"])

    # the logic draws nothing in co-simulation: its share is a Liberty estimate
    vcd = folder / "supply" / "activity.vcd"
    report = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/power.tcl")],
                            cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, LOGIC_VCD=str(vcd)))
    (folder / "power.log").write_text(report.stdout + report.stderr)
    found = re.findall(r"(?m)^logic_ua = (\S+)$", report.stdout)
    if report.returncode != 0 or len(found) != 1:
        raise RuntimeError(f"OpenSTA gave no logic power, see {folder / 'power.log'}")
    logic_ua = float(found[0])

    print(f"analog_ua = {analog_ua:.3f}")
    print(f"logic_ua = {logic_ua:.3f}")
    print(f"idd_ua = {analog_ua + logic_ua:.3f}")

    # bench references, printed beside the supply and not part of it
    print(f"iref_ua = {drawn_ua(measures, ['reference']):.3f}")
    print(f"vrefp_ua = {-measures['vrefp'] * 1e6:.3f}")
    print(f"vrefn_ua = {-measures['vrefn'] * 1e6:.3f}")


if __name__ == "__main__":
    converter_deck.bench_main("supply", main)
