#!/usr/bin/env python3
"""Model bench: block simulations at the run's corner and sample, then the real-number model
over the tester procedure, a slow ramp and a sine."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck
import model_extract
import model_sim
import trim

SEED = 20261


def printed(name, value):
    """A parameter as a figure line, in the unit that its size reads best in."""
    if name.startswith("gain"):
        return f"{name} = {value:.6f}"
    if name == "tau_s":
        return f"tau_ns = {value * 1e9:.2f}"
    if name == "slew_v_per_s":
        return f"slew_v_per_us = {value * 1e-6:.4f}"
    if name.startswith("noise"):
        return f"{name[:-2]}_uv = {value * 1e6:.2f}"
    if name.endswith("_v") or name.startswith(("offset", "level", "threshold")):
        return f"{name.removesuffix('_v')}_mv = {value * 1e3:.4f}"
    raise ValueError(f"parameter {name} has no unit to print it in")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    parameters = model_extract.extract(folder / "extract", header, netlist)
    figures = model_sim.figures(folder / "extract" / "params.txt", folder / "model", SEED)

    for name in ("inl_lsb", "dnl_lsb", "inl_untrimmed_lsb", "dnl_untrimmed_lsb", "sfdr_db"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"trim_word = {figures['trim_word']}")
    for name, value in parameters.items():
        print(printed(name, value))
    print(f"cpu_extract_s = {model_extract.read_cpu(folder / 'extract'):.0f}")
    print(f"cpu_model_s = {figures['icarus_cpu_s']:.0f}")


if __name__ == "__main__":
    converter_deck.bench_main("model", main, [trim.TrimError])
