#!/usr/bin/env python3
"""Flow bench: the kit's stock OpenROAD flow on asscyc10_ctrl from its synthesized netlist, then the
routing violations and the worst setup and hold slack at the slow and the fast corner."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
NETLIST = ROOT / "build" / "synth" / "asscyc10_ctrl.v"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "asscyc10_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "asscyc10_ctrl" / "base"
THREADS = 2

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {"slow": LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
           "fast": LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib"}

# one corner a session, so no clock latency mixes two corners
TIMING = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""

ANTENNAS = """\
read_db {odb}
check_antennas
"""

DRC_LINES = [r"violation type: .+", r"\tsrcs: .*", r"\tcomment: .*",
             r"\tbbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+"]


def drc_markers(text):
    """Markers in the detailed router's report; every line must be one of its known kinds, and
    every marker must have its box."""
    markers = boxes = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        kind = next((index for index, pattern in enumerate(DRC_LINES) if re.fullmatch(pattern, line)), None)
        if kind is None:
            raise ValueError(f"unparsed line in the DRC report: {line!r}")
        markers += kind == 0
        boxes += kind == 3
    if boxes != markers:
        raise ValueError(f"{markers} markers but {boxes} boxes in the DRC report")
    return markers


def antenna_violations(text):
    """Net and pin violations that check_antennas found."""
    counts = {}
    for kind in ("net", "pin"):
        found = re.findall(rf"(?m)^\[INFO ANT-\d+\] Found (\d+) {kind} violations\.$", text)
        if len(found) != 1:
            raise ValueError(f"expected one count of {kind} violations from check_antennas, found {len(found)}")
        counts[kind] = int(found[0])
    return counts["net"] + counts["pin"]


def worst_slacks(text):
    """Worst setup (max) and hold (min) slack of one timing session, in ns. The session prints
    nothing else, so any other line, such as a warning on the parasitics, fails."""
    for line in text.splitlines():
        if line.strip() and not re.fullmatch(r"worst slack (max|min) \S+", line):
            raise ValueError(f"unexpected line in the timing session: {line!r}")
    slacks = []
    for kind in ("max", "min"):
        found = re.findall(rf"(?m)^worst slack {kind} (\S+)$", text)
        if len(found) != 1:
            raise ValueError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"unparsed worst {kind} slack {found[0]!r}") from None
        # no constrained path at all comes out as infinity or OpenSTA's 1e30
        if not math.isfinite(value) or abs(value) >= 1e20:
            raise ValueError(f"worst {kind} slack {found[0]} times no path")
        slacks.append(value)
    return tuple(slacks)


def openroad(name, script):
    path = WORK / f"{name}.tcl"
    path.write_text(script)
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                            cwd=WORK, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    (WORK / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"(?m)^\[ERROR", log):
        raise RuntimeError(f"openroad {name} failed, see {WORK / (name + '.log')}")
    return log


def main():
    if not NETLIST.is_file():
        raise RuntimeError(f"{NETLIST} is missing: run make logic first")
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # stock flow from floorplan to the final database, work and results under build/
    started = time.monotonic()
    flow = subprocess.run(["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
                           f"NUM_CORES={THREADS}", "finish"],
                          stdout=open(WORK / "make.log", "w"), stderr=subprocess.STDOUT, timeout=1800)
    if flow.returncode != 0:
        raise RuntimeError(f"the flow failed, see {WORK / 'make.log'}")
    files = {name: RESULTS / f"6_final.{name}" for name in ("odb", "sdc", "spef")}
    for path in list(files.values()) + [REPORTS / "5_route_drc.rpt"]:
        if not path.is_file():
            raise RuntimeError(f"the flow left no {path}")

    violations = drc_markers((REPORTS / "5_route_drc.rpt").read_text())
    violations += antenna_violations(openroad("antennas", ANTENNAS.format(odb=files["odb"])))

    setup = []
    hold = []
    for corner, liberty in CORNERS.items():
        log = openroad(f"timing_{corner}", TIMING.format(liberty=liberty, **files))
        corner_setup, corner_hold = worst_slacks(log)
        setup.append(corner_setup)
        hold.append(corner_hold)
        print(f"{corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU, "
          f"{THREADS} threads", file=sys.stderr)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
