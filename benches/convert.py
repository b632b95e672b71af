#!/usr/bin/env python3
"""Convert a few DC inputs at the typical corner, outside sign-off, as a first look."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import converter_deck

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
INPUTS = [-0.45, 0.3125]


def main():
    folder = ROOT / "build/convert"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("".join(f".lib {MODELS}/{library} {section}\n" for library, section in (
        ("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")))
        + ".option method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    cells = folder / "cells.spice"
    cells.write_text("".join((ROOT / "build/xschem" / f"{cell}.spice").read_text() for cell in
                             ("ota", "cmfb", "bias", "cap_bank", "bottom_switches", "comparator", "ladder"))
                     + STDCELLS.read_text())
    records, residues = converter_deck.run_chunks(folder, INPUTS, 0, ROOT / "build/cosim/asscyc10_rtl.vvp",
                                                  header, cells)
    for value, (_, raw, code), residue in zip(INPUTS, records, residues):
        ideal = 512 + value * 1024 / 1.6
        print(f"{value:+.4f} V  raw 0x{raw:06x}  code {code:4d}  ideal {ideal:7.2f}  first residue {residue:+.3f} V")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        print(f"convert: {error}", file=sys.stderr)
        sys.exit(1)
