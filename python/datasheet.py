#!/usr/bin/env python3
"""Results table and plots of doc/datasheet.rst from a sign-off run of signoff/asscyc10.toml."""

import csv
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import linearity
import residue_fit

EXTRACTED = "transistors, extracted core"
SCHEMATIC = "transistors, schematic"
MODEL = "model, parameters from extracted-core runs"

# parameter, conditions, rows, source
TABLE = [
    ("INL after trim", "8 DC inputs, typical", ["inl_typical"], EXTRACTED),
    ("INL after trim", "8 DC inputs, every corner", ["inl_corners"], EXTRACTED),
    ("INL after trim", "8 DC inputs, mismatch samples", ["inl_typical_mismatch"], EXTRACTED),
    ("Offset, untrimmed", "best-fit line, every corner", ["offset"], EXTRACTED),
    ("Gain error, untrimmed", "best-fit line, every corner", ["gain_error"], EXTRACTED),
    ("Model agreement", "largest code difference, model noise off", ["model_agreement"], EXTRACTED + " and model"),
    ("INL after trim", "code density, every corner", ["model_inl"], MODEL),
    ("INL after trim", "code density, mismatch samples", ["model_inl_mismatch"], MODEL),
    ("DNL after trim", "code density, every corner", ["model_dnl"], MODEL),
    ("DNL after trim", "code density, mismatch samples", ["model_dnl_mismatch"], MODEL),
    ("INL at trim 0", "code density, every corner", ["model_inl_untrimmed"], MODEL),
    ("DNL at trim 0", "code density, every corner", ["model_dnl_untrimmed"], MODEL),
    ("SFDR", "-0.5 dBFS sine, 4,096 conversions", ["model_sfdr"], MODEL),
    ("First-step residue error", "±0.4 V output, best-fit gain and one offset a segment removed, so DAC level errors are excluded", ["residue_error", "residue_error_mismatch"], EXTRACTED),
    ("OTA phase margin", "amplify-phase feedback network", ["phase_margin"], EXTRACTED),
    ("CMFB phase margin", "amplify phase", ["phase_margin_cm"], EXTRACTED),
    ("Input-referred noise", "estimate from .noise and kT/C", ["noise"], EXTRACTED),
    ("Start-up time", "supply ramp from 0 V", ["startup"], EXTRACTED),
    ("Supply current", "typical, 20 kS/s, bias included", ["supply_current"], EXTRACTED + ", logic from OpenSTA"),
    ("Comparator threshold error", "signal common mode 20 mV off vcm", ["comparator_threshold", "comparator_threshold_mismatch"], SCHEMATIC),
    ("Recovery from a reset in step 2", "typical", ["reset_recovery"], EXTRACTED),
    ("Recovery from a long reset", "typical", ["drift_recovery"], EXTRACTED),
    ("Conversions that depend on the start phase", "4 starts, typical", ["refresh_phase"], EXTRACTED),
    ("Control logic, failed checks", "self-checking bench around the model", ["logic_bench"], "Icarus, source"),
    ("Control logic, unknown outputs after reset", "source and synthesized gates", ["logic_reset"], "Icarus"),
    ("Routing violations", "stock OpenROAD flow", ["flow_violations"], "OpenROAD"),
    ("Setup slack at 2 MHz", "slow and fast corners, 5 % derate", ["flow_setup_slack"], "OpenROAD, routed"),
    ("Hold slack", "slow and fast corners, 5 % derate", ["flow_hold_slack"], "OpenROAD, routed"),
]


class DatasheetError(Exception):
    pass


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run signoff run signoff/asscyc10.toml first")
    values = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            try:
                value = float(row["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"unparsed row in {path}: {row}")
            values.setdefault(row["row"], []).append((row["where"], value, row["unit"]))
    return values


def read_limits(*paths):
    rows = []
    for path in paths:
        with open(path, "rb") as source:
            rows += tomllib.load(source).get("spec", [])
    limits = {}
    for row in rows:
        if row.get("stretch"):
            bound = ("stretch " + (f"≥ {row['min']:g}" if "min" in row else f"≤ {row['max']:g}")
                     if "min" in row or "max" in row else "reported")
        elif "min" in row:
            bound = f"≥ {row['min']:g}"
        else:
            bound = f"≤ {row['max']:g}"
        limits[row["name"]] = bound
    return limits


def number(value):
    return f"{value:.4g}" if abs(value) < 100 else f"{value:.1f}"


def results_table(values, limits, supply):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 22 26 8 8 8 8 10 20", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ", "     - Max", "     - Unit",
             "     - Limit", "     - Source"]
    for parameter, conditions, rows, source in TABLE:
        found = [entry for row in rows for entry in values.get(row, [])]
        if not found:
            raise DatasheetError(f"no figure of {', '.join(rows)} in the run")
        numbers = [value for _, value, _ in found]
        typical = [value for where, value, _ in found if where == "typical"]
        cells = [parameter, conditions, number(min(numbers)), number(typical[0]) if typical else "",
                 number(max(numbers)), found[0][2], limits.get(rows[0], ""), source]
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    for name, parameter in (("iref_ua", "Bias current into iref"), ("vrefp_ua", "Current from vrefp")):
        if name not in supply:
            raise DatasheetError(f"the supply bench printed no {name}")
        value = number(float(supply[name]))
        lines.append(f"   * - {parameter}")
        lines.extend(f"     - {cell}" for cell in ["typical, 20 kS/s, not in the supply current", "", value, "", "uA", "",
                                                  EXTRACTED])
    return "\n".join(lines) + "\n"


def read_figures(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    return dict(re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text()))


def read_conversions(path):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 3:
            raise DatasheetError(f"unparsed conversion in {path}: {line!r}")
        rows.append((float(fields[0]), int(fields[2])))
    return rows


def plot_residue(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    rows = residue_fit.read_table(run / "residue" / "typical" / "residue.txt")
    segments = np.array([row[0] for row in rows])
    inputs = np.array([row[1] for row in rows])
    residues = np.array([row[2] for row in rows])
    columns = [inputs] + [(segments == k).astype(float) for k in sorted(set(segments))]
    fit, *_ = np.linalg.lstsq(np.column_stack(columns), residues, rcond=None)
    error = residues - np.column_stack(columns) @ fit

    figure, axes = plot.subplots(figsize=(6, 3.2))
    for k in sorted(set(segments)):
        chosen = segments == k
        axes.plot(residues[chosen], 1e3 * error[chosen], "o-", markersize=3, label=f"k = {int(k)}")
    axes.set_xlabel("residue (V)")
    axes.set_ylabel("error (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def plot_linearity(run, corners, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    figure, (upper, lower) = plot.subplots(2, 1, figsize=(6, 4.4), sharex=True)
    for corner in corners:
        rows = read_conversions(run / "model" / corner / "model" / "ramp_sine" / "conversions.txt")
        ramp = [code for _, code in rows[:len(rows) - 4096]]
        dnl, inl = linearity.code_density(ramp)
        upper.plot(np.arange(1, 1 + len(inl)), inl, linewidth=0.6, label=corner)
        lower.plot(np.arange(1, 1 + len(dnl)), dnl, linewidth=0.6, label=corner)
    upper.set_ylabel("INL (LSB)")
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def plot_spectrum(run, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    rows = read_conversions(run / "model" / "typical" / "model" / "ramp_sine" / "conversions.txt")
    codes = np.array([code for _, code in rows[-4096:]], dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    level = 10 * np.log10(spectrum / spectrum.max() + 1e-20)
    figure, axes = plot.subplots(figsize=(6, 3.2))
    axes.plot(np.arange(len(level)) / 4096 * 20, level, linewidth=0.6)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def worst_corner(values):
    corners = [(value, where) for where, value, _ in values.get("model_inl", []) if where != "typical"]
    if not corners:
        raise DatasheetError("no model_inl figure away from typical in the run")
    return max(corners)[1]


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py SIGNOFF_FOLDER RUN_NAME", file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        values = read_values(folder / "spec" / "values.csv")
        limits = read_limits(ROOT / "signoff" / "asscyc10.limits.toml", ROOT / "signoff" / "asscyc10.toml")
        header = (f"Figures of {argv[2]}, generated by python/datasheet.py. Limits are the "
                  f"specification's; a stretch row gates nothing.\n\n")
        supply = read_figures(folder / "spec" / "supply" / "typical" / "command.log")
        (ROOT / "doc" / "datasheet_results.rst").write_text(header + results_table(values, limits, supply))
        run = folder / "spec"
        plot_residue(run, ROOT / "doc" / "datasheet_residue.png")
        plot_linearity(run, ["typical", worst_corner(values)], ROOT / "doc" / "datasheet_linearity.png")
        plot_spectrum(run, ROOT / "doc" / "datasheet_spectrum.png")
    except (DatasheetError, residue_fit.FitError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
