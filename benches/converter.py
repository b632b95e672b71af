#!/usr/bin/env python3
"""Converter bench: tester inputs, trim word, then eight DC inputs at that word."""

import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck
import linearity
import model_extract
import model_sim
import trim

# Four inputs on each side of the +0.1 V first-step transition. Each chunk's first conversion
# starts from the operating point and reads about 0.5 LSB off the later ones at typical, so it
# takes the outer inputs of each side, where a common offset moves neither the fitted slope nor
# the step; with the first and third inputs it moved the step by 1.4 times that offset.
TESTER_INPUTS = [0.025, 0.040, 0.070, 0.055, 0.130, 0.145, 0.175, 0.160]


def read_inputs(path):
    values = []
    for line in path.read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if line:
            values.append(float(line))
    if len(values) != 8:
        raise RuntimeError(f"{path} holds {len(values)} inputs, eight expected")
    return values


def cpu_seconds(started):
    children = os.times()
    return children.children_user + children.children_system + time.process_time() - started


def main():
    folder, header, netlist, vvp = converter_deck.bench_setup("asscyc10_rtl.vvp")
    dc_inputs = read_inputs(ROOT / "tests/cases/converter/dc_inputs.txt")
    started = time.process_time()

    # the model's parameters from this run's own block simulations, beside the tester conversions
    extracted = {}

    def extract():
        try:
            extracted["parameters"] = model_extract.extract(folder / "extract", header, netlist)
        except Exception as error:
            extracted["error"] = error

    extraction = threading.Thread(target=extract)
    extraction.start()

    # tester inputs, raw codes, trim word
    records, residues = converter_deck.run_chunks(folder / "tester", TESTER_INPUTS, 0, vvp, header, netlist)
    tester_records = records
    tester_cpu = cpu_seconds(started)
    table = folder / "tester_raw.txt"
    table.write_text("".join(f"{value:.4f} 0x{raw:06x}\n"
                             for value, (_, raw, _) in zip(TESTER_INPUTS, records)))
    word, step = trim.choose_trim(trim.read_conversions(table))

    # DC inputs at that word
    records, dc_residues = converter_deck.run_chunks(folder / "dc", dc_inputs, word, vvp, header, netlist)
    codes = [code for _, _, code in records]
    reconstructed = [trim.reconstruct(raw, word) for _, raw, _ in records]
    values = [value for value, _ in reconstructed]
    for (_, raw, code), (_, expected) in zip(records, reconstructed):
        if code != expected:
            raise RuntimeError(f"the logic gave code {code} for raw 0x{raw:06x}, the combiner's "
                               f"arithmetic gives {expected}")
    residues += dc_residues
    inl, offset, gain_error = linearity.fit(dc_inputs, codes)
    inl_fine = linearity.fit(dc_inputs, values)[0]

    # the model, noise off, on the same inputs and words
    extraction.join()
    if "error" in extracted:
        raise extracted["error"]
    parameters = folder / "extract" / "params.txt"
    model_tester = model_sim.convert(parameters, TESTER_INPUTS, 0, folder / "model_tester", noise=False)
    model_dc = model_sim.convert(parameters, dc_inputs, word, folder / "model_dc", noise=False)
    tester_codes = [code for _, _, code in tester_records]
    differences = [model - transistor for (_, model), transistor
                   in zip(model_tester + model_dc, tester_codes + codes)]
    with open(folder / "model_codes.txt", "w") as listing:
        for value, word_used, (model_raw, model), transistor in zip(
                TESTER_INPUTS + dc_inputs, [0] * 8 + [word] * 8, model_tester + model_dc, tester_codes + codes):
            listing.write(f"{value:+.5f} V  trim {word_used:+d}  model 0x{model_raw:06x} {model}  transistors {transistor}\n")

    with open(folder / "codes.txt", "w") as listing:
        for value, (_, raw, code) in zip(dc_inputs, records):
            listing.write(f"{value:+.5f} V  raw 0x{raw:06x}  code {code}\n")

    print(f"trim_word = {word}")
    print(f"trim_step_lsb = {step:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"inl_fine_lsb = {inl_fine:.4f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"model_diff_lsb = {max(abs(value) for value in differences)}")
    print(f"residue_max_v = {max(abs(value) for value in residues):.4f}")
    total_cpu = cpu_seconds(started)
    print(f"cpu_s = {total_cpu:.0f}")
    print(f"cpu_tester_s = {tester_cpu:.0f}")
    print(f"cpu_dc_s = {total_cpu - tester_cpu:.0f}")
    # the extraction runs beside the tester conversions, so cpu_tester_s holds it as well
    print(f"cpu_extract_s = {model_extract.read_cpu(folder / 'extract'):.0f}")


if __name__ == "__main__":
    converter_deck.bench_main("converter", main, [trim.TrimError])
