#!/usr/bin/env python3
"""Model bench: block simulations at the run's corner and sample, then the real-number model
over the tester procedure, a slow ramp and a sine."""

import os
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck
import model_extract
import model_sim
import trim

SEED = 20261


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    started = time.process_time()
    parameters = model_extract.extract(folder / "extract", header, netlist)
    children = os.times()
    extract_cpu = children.children_user + children.children_system

    model_started = time.process_time()
    figures = model_sim.figures(folder / "extract" / "params.txt", folder / "model", SEED)
    children = os.times()
    model_cpu = children.children_user + children.children_system - extract_cpu

    for name in ("inl_lsb", "dnl_lsb", "inl_untrimmed_lsb", "dnl_untrimmed_lsb", "sfdr_db"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"trim_word = {figures['trim_word']}")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_extract_s = {extract_cpu + model_started - started:.0f}")
    print(f"cpu_model_s = {model_cpu + time.process_time() - model_started:.0f}")


if __name__ == "__main__":
    converter_deck.bench_main("model", main, [trim.TrimError])
