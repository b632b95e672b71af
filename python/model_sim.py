#!/usr/bin/env python3
"""Real-number model of asscyc10 in Icarus: conversions, trim word, ramp and sine figures."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import linearity  # noqa: E402
import trim  # noqa: E402

HARNESS = ROOT / "build/model/asscyc10_model.vvp"
HARNESS_RTL = ROOT / "build/model/asscyc10_model_rtl.vvp"

NAMES = (["gain_a", "gain_b", "offset_a", "offset_b"]
         + [f"level_a_{index}" for index in range(9)]
         + [f"level_b_{index}" for index in range(9)]
         + ["tau_s", "slew_v_per_s"]
         + [f"threshold_{j}" for j in range(8)]
         + ["noise_sample_v", "noise_step_v"])

LSB_V = linearity.FULL_SCALE / linearity.CODES

# the ramp runs 8 LSB past each end, so a gain error of a few LSB still leaves the end codes
# to collect the overrange
RAMP_POINTS_PER_LSB = 16
RAMP_OVERRANGE_LSB = 8

# a sine at -0.5 dBFS over 127 periods, odd, so the 4,096 points fall on 4,096 different phases
SINE_POINTS = 4096
SINE_CYCLES = 127
SINE_AMPLITUDE_V = linearity.FULL_SCALE / 2 * 10 ** (-0.5 / 20)
SINE_PHASE = 0.1


class ModelError(Exception):
    pass


def read_params(path):
    """Parameter file as a dict; any missing, repeated, unknown or unparsable name raises."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
        name, field = fields
        if name not in NAMES:
            raise ModelError(f"{path}:{number}: unknown parameter {name}")
        if name in values:
            raise ModelError(f"{path}:{number}: parameter {name} given twice")
        try:
            value = float(field)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} is not a number: {field!r}")
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        values[name] = value

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    if values["tau_s"] <= 0 or values["slew_v_per_s"] <= 0:
        raise ModelError(f"{path}: tau_s and slew_v_per_s must be positive")
    if values["noise_sample_v"] < 0 or values["noise_step_v"] < 0:
        raise ModelError(f"{path}: a noise figure is negative")
    return values


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def run_harness(params_path, inputs, trim_word, folder, noise, seed, second_trim=None, harness=HARNESS):
    """Convert inputs in one Icarus run; rows of (raw, code, second code or None) and the run's CPU."""
    if not Path(harness).exists():
        raise ModelError(f"{harness} is missing: run make model first")
    if isinstance(trim_word, bool) or int(trim_word) != trim_word:
        raise ModelError(f"trim word {trim_word!r} is not a whole number")
    if noise not in (True, False, 0, 1):
        raise ModelError(f"noise switch {noise!r} is neither on nor off")
    inputs = [float(value) for value in inputs]
    if not inputs or not all(math.isfinite(value) for value in inputs):
        raise ModelError("no inputs, or an input that is not finite")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    input_path = folder / "inputs.txt"
    out_path = folder / "conversions.txt"
    input_path.write_text("".join(f"{value:.12e}\n" for value in inputs))
    out_path.unlink(missing_ok=True)

    command = ["vvp", "-n", str(harness), f"+params={Path(params_path).resolve()}", f"+inputs={input_path}",
               f"+trim={int(trim_word)}", f"+noise={int(noise)}", f"+seed={int(seed)}", f"+out={out_path}"]
    if second_trim is not None:
        command.append(f"+second_trim={int(second_trim)}")
    started = children_cpu()
    with open(folder / "vvp.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    cpu = children_cpu() - started
    log_text = (folder / "vvp.log").read_text()
    if result.returncode != 0 or "FATAL" in log_text:
        raise ModelError(f"the model failed in {folder}: {log_text.strip().splitlines()[-2:]}")
    if f"conversions = {len(inputs)}" not in log_text:
        raise ModelError(f"the model did not report {len(inputs)} conversions in {folder}")

    rows = []
    columns = 3 if second_trim is None else 4
    lines = out_path.read_text().splitlines()
    if len(lines) != len(inputs):
        raise ModelError(f"{len(lines)} conversions in {out_path}, {len(inputs)} expected")
    for number, (line, value) in enumerate(zip(lines, inputs), 1):
        fields = line.split()
        try:
            if len(fields) != columns:
                raise ValueError
            echoed = float(fields[0])
            raw = int(fields[1], 16)
            codes = [int(field) for field in fields[2:]]
        except ValueError:
            raise ModelError(f"{out_path}:{number}: unparsed conversion {line!r}")
        if abs(echoed - value) > 1e-12 + 1e-8 * abs(value):
            raise ModelError(f"{out_path}:{number}: input {echoed} converted, {value} applied")
        trim.step_codes(raw)
        for code, word in zip(codes, [trim_word, second_trim]):
            expected = trim.reconstruct(raw, word)[1]
            if code != expected:
                raise ModelError(f"{out_path}:{number}: the combiner gave {code} for raw {raw:06x} at word "
                                 f"{word}, its arithmetic gives {expected}")
        rows.append((raw, codes[0], codes[1] if columns == 4 else None))
    return rows, cpu


def convert(params_path, inputs, trim, folder, noise=True, seed=1):
    """List of (raw, code), one a conversion of each input in V at trim word trim."""
    read_params(params_path)
    rows, _ = run_harness(params_path, inputs, trim, folder, noise, seed)
    return [(raw, code) for raw, code, _ in rows]


def ramp_inputs():
    half = (linearity.CODES // 2 + RAMP_OVERRANGE_LSB) * RAMP_POINTS_PER_LSB
    return [(index + 0.5) / RAMP_POINTS_PER_LSB * LSB_V for index in range(-half, half)]


def sine_inputs():
    return [SINE_AMPLITUDE_V * math.sin(2 * math.pi * SINE_CYCLES * index / SINE_POINTS + SINE_PHASE)
            for index in range(SINE_POINTS)]


def figures(params_path, folder, seed=1, noise=True):
    """Trim word from model conversions of the tester program, then code-density INL and DNL of a
    ramp at that word and at word 0, and SFDR of a sine at that word."""
    read_params(params_path)
    folder = Path(folder)

    # tester procedure
    program = trim.tester_program()
    rows, tester_cpu = run_harness(params_path, program, 0, folder / "tester", noise, seed)
    (folder / "tester_raw.txt").write_text("".join(f"{value:.9f} 0x{raw:06x}\n"
                                                   for value, (raw, _, _) in zip(program, rows)))
    word, step = trim.choose_trim(trim.read_conversions(folder / "tester_raw.txt"))

    # ramp and sine in one run, word 0 replayed
    ramp = ramp_inputs()
    sine = sine_inputs()
    rows, run_cpu = run_harness(params_path, ramp + sine, word, folder / "ramp_sine", noise, seed + 1,
                                second_trim=0)
    ramp_rows = rows[:len(ramp)]
    sine_codes = [code for _, code, _ in rows[len(ramp):]]

    dnl, inl = linearity.code_density([code for _, code, _ in ramp_rows])
    dnl_untrimmed, inl_untrimmed = linearity.code_density([second for _, _, second in ramp_rows])
    results = {
        "trim_word": word,
        "trim_step_lsb": step,
        "inl_lsb": abs(linearity.worst(inl)),
        "dnl_lsb": abs(linearity.worst(dnl)),
        "inl_untrimmed_lsb": abs(linearity.worst(inl_untrimmed)),
        "dnl_untrimmed_lsb": abs(linearity.worst(dnl_untrimmed)),
        "inl_signed_lsb": linearity.worst(inl),
        "dnl_signed_lsb": linearity.worst(dnl),
        "sfdr_db": linearity.sfdr(sine_codes, SINE_CYCLES),
        "icarus_cpu_s": tester_cpu + run_cpu,
    }

    report = "".join(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.4f}\n"
                     for name, value in results.items())
    (folder / "figures.txt").write_text(report)
    return results


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: model_sim.py PARAMS FOLDER [SEED]", file=sys.stderr)
        return 2
    try:
        figures(argv[1], argv[2], int(argv[3]) if len(argv) == 4 else 1)
        print((Path(argv[2]) / "figures.txt").read_text(), end="")
    except (ModelError, trim.TrimError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
