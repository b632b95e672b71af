"""Whole-converter transient deck: the analog macro at transistor level, the
control logic in d_cosim under Icarus, kit buffers on every switch enable."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CLOCK_PERIOD = 0.5e-6
CLOCK_RISE = 2e-9
CYCLES = 100

# The run starts from an operating point with reset asserted. The logic takes a start only on
# the fourth rising edge after a reset is released and on every fourth edge after that, so
# every release falls 3.3 cycles, or a multiple of four cycles more, before a conversion's
# first edge. A lead-in of 15 edges gave the same raw code and a first residue within 1.1 uV
# of this one in a one-conversion deck at typical.
TIME_STEP = 200e-9
MAX_STEP = 500e-9
CLOCK_START = 0.25e-6
RESET_RELEASE = 0.4e-6
FIRST_EDGE = 2.25e-6
START_LEAD = 0.25e-6
RELEASE_LEAD = 3.3 * CLOCK_PERIOD
SOURCE_OHMS = 1000.0
REFERENCE_OHMS = 100.0
VCM = 0.6

# end of step 1's amplify phase, and the cycle after bank A's bottom plates open
STEP1_END_CYCLE = 36.9
INPUT_MOVE_CYCLE = 14

BANK_BITS = ["top", "sum", "in", "out", "fb", "rst"] + \
    [f"dacp{j}" for j in range(8)] + [f"dacn{j}" for j in range(8)]
SHARED_BITS = ["cmp_in", "cmp_out", "cmp_sample", "cmp_tap", "cmp_strobe", "cmfb_p1", "cmfb_p2"]

MACRO_PORTS = (["vinp", "vinn", "vrefp", "vrefn", "vcm", "iref"]
               + [f"a_{name}" for name in BANK_BITS]
               + [f"b_{name}" for name in BANK_BITS]
               + SHARED_BITS
               + [f"cmp{j}" for j in range(8)]
               + ["vdd", "0"])


# The logic's outputs reach the buffers 2 ns into the run, so the operating point would be found
# with every switch open, the outputs at a rail and the summing nodes at a leakage level; the first
# conversion then read 0.36 to 0.51 LSB off the later ones. The enables start as the reset sets
# them, except that bank B is cleared, which puts the summing nodes at vcmi as a conversion does.
RESET_HIGH = {"a_top", "a_rst", "b_sum", "b_fb", "cmp_in", "cmp_sample", "cmfb_p1", "cmfb_p2"} \
    | {f"b_dacp{j}" for j in range(4, 8)} | {f"b_dacn{j}" for j in range(4)}
START_HIGH = (RESET_HIGH - {"b_fb"}) | {"b_top", "b_rst"}


def conversion_start(index):
    return FIRST_EDGE + index * CYCLES * CLOCK_PERIOD


def check_early(early):
    if not isinstance(early, int) or isinstance(early, bool) or not 0 <= early <= 3:
        raise ValueError(f"start {early!r} cycles early: a whole number of clock cycles from 0 to 3 expected")


def input_sources(inputs):
    """PWL of each input side: conversion n's value is applied after the
    previous conversion's bottom plates have opened."""
    points_p = [(0.0, VCM + inputs[0] / 2)]
    points_n = [(0.0, VCM - inputs[0] / 2)]
    for index in range(1, len(inputs)):
        moved = conversion_start(index - 1) + INPUT_MOVE_CYCLE * CLOCK_PERIOD
        before, after = inputs[index - 1], inputs[index]
        points_p += [(moved, VCM + before / 2), (moved + 0.5e-6, VCM + after / 2)]
        points_n += [(moved, VCM - before / 2), (moved + 0.5e-6, VCM - after / 2)]

    def pwl(points):
        return " ".join(f"{time:.9g} {value:.6f}" for time, value in points)

    return pwl(points_p), pwl(points_n)


def reset_points(reset, release=RESET_RELEASE):
    points = [(0.0, 0.0), (release, 0.0), (release + 2e-9, 1.2)]
    if reset:
        cycle, conversion = reset
        fall = conversion_start(0) + (cycle + 0.3) * CLOCK_PERIOD
        rise = conversion_start(conversion) - RELEASE_LEAD
        points += [(fall, 1.2), (fall + 2e-9, 0.0), (rise, 0.0), (rise + 2e-9, 1.2)]
    return " ".join(f"{time:.9g} {value:g}" for time, value in points)


# The clock rises in 2 ns and then falls for the rest of the cycle, so the falling edge, which
# drives nothing analog, sets no breakpoint. It is a PWL because a pulse source folds a time
# point a few ULPs short of its period's start into the previous period and then never asks for
# the ramp's end, which stepped over one rising edge in six.
def clock_points(stop):
    points = [(0.0, 0.0)]
    edge = CLOCK_START
    while edge < stop:
        points += [(edge, 0.0), (edge + CLOCK_RISE, 1.2)]
        edge += CLOCK_PERIOD
    points.append((edge, 0.0))
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


def digital_names(prefix, bits):
    return [f"{prefix}_{name}" for name in bits]


# KLU and a loose reltol cut the run time of 1,000 MOSFETs by three, and trapezoidal
# integration took 15 % fewer Newton iterations than gear in the same deck. On a fully loaded
# machine a typical run took 1,764 s of CPU at reltol 2e-3 against 2,528 s at 1e-3, where one
# process stopped on a time step and ran again; the trim word moved from +4 to +3 and the INL
# from 0.395 to 0.455 LSB. A 1 Tohm shunt on every node,
# which a floating comparator gate (150 fF) would need 150 ms to feel, lets the operating point
# converge and kept a strobe from stopping a run with "timestep too small"
OPTIONS = ".option method=trap klu reltol=2e-3 rshunt=1e12"

# a run that still stops on a time step is run again with these, in turn; the last one keeps
# the kit's own gear and reltol from the header
RETRY_OPTIONS = [".option method=trap klu reltol=1e-3 rshunt=1e12", ".option method=trap klu reltol=5e-4 rshunt=1e12",
                 ".option klu rshunt=1e12"]

# average branch currents of the last conversion, as the deck measures them
CURRENTS = {"supply": "vdd#branch", "drivers": "vdd_logic#branch", "reference": "vdd_reference#branch",
            "vrefp": "vrefp_source#branch", "vrefn": "vrefn_source#branch"}

# conversions a process: the chunks of one run go side by side, each from its own start
CHUNK = 2


def build(inputs, trim, vvp, reset=None, options=OPTIONS, drift=None, early=0):
    """Return the bench circuit (without models and cells) for the inputs; reset, if
    given, is a (cycle, conversion) pair: rst_n falls at that cycle of conversion 0 and
    rises RELEASE_LEAD before that conversion starts. drift, if given, is the voltage that
    holds the CMFB control node while the operating point is found with every switch
    open, so that the CMFB
    capacitors start with a wrong charge, as after leakage in a long reset, and the reset is
    then released RELEASE_LEAD before the first conversion. early raises start that many clock cycles sooner, on
    another phase of the idle CMFB refresh; the conversions keep their times."""
    check_early(early)
    conversions = len(inputs)
    first = conversion_start(0)
    end = conversion_start(conversions)

    # The recorder's falling clock crossing is often seen only at the next edge's ramp start,
    # and the bridge passes it on 1 ns later, so the run stops 1.5 ns after that edge, before
    # its rising crossing reaches the logic.
    stop = end + 1.5e-9
    source_p, source_n = input_sources(inputs)
    release = RESET_RELEASE if drift is None else first - RELEASE_LEAD
    start_rise = first - START_LEAD - early * CLOCK_PERIOD
    trim_bits = [(trim >> bit) & 1 for bit in range(6)]

    lines = [
        options,
        f".include {ROOT}/spice/ra_core.spice",
        f".include {ROOT}/spice/flash.spice",
        f".include {ROOT}/spice/asscyc10_analog.spice",
        "",
        "vdd vdd 0 {vdd}",
        "vdd_logic vddl 0 {vdd}",
        "vdd_reference vddr 0 {vdd}",
        "iref vddr iref 1u",
        "vrefp_source vrefp_ideal 0 1.0",
        "vrefn_source vrefn_ideal 0 0.2",
        f"vcm_source vcm_ideal 0 {VCM}",
        f"rrefp vrefp_ideal vrefp {REFERENCE_OHMS}",
        f"rrefn vrefn_ideal vrefn {REFERENCE_OHMS}",
        f"rcm vcm_ideal vcm {REFERENCE_OHMS}",
        f"vinp_source vinp_ideal 0 pwl({source_p})",
        f"vinn_source vinn_ideal 0 pwl({source_n})",
        f"rinp vinp_ideal vinp {SOURCE_OHMS}",
        f"rinn vinn_ideal vinn {SOURCE_OHMS}",
        "",
        "* clock, reset and start, into the logic",
        f"vclk clk 0 pwl({clock_points(stop)})",
        f"vrst rst_n 0 pwl({reset_points(reset, release)})",
        f"vstart start 0 pwl(0 0 {start_rise:.9g} 0 {start_rise + 2e-9:.9g} 1.2)",
        "vlow low 0 0",
        "vhigh high 0 1.2",
    ]

    trim_nodes = ["high" if bit else "low" for bit in reversed(trim_bits)]
    analog_in = [f"cmp{j}" for j in reversed(range(8))] + trim_nodes + ["start", "rst_n", "clk"]
    digital_in = [f"d_in{index}" for index in range(len(analog_in))]
    lines += [
        "",
        "* logic inputs",
        f"ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] bridge_in",
        ".model bridge_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n)",
    ]

    bank_a = digital_names("a", BANK_BITS)
    bank_b = digital_names("b", BANK_BITS)
    result = [f"code{bit}" for bit in range(10)] + ["done"]
    raw = [f"raw{bit}" for bit in range(24)]
    outputs = [f"d_{name}" for name in list(reversed(bank_a)) + list(reversed(bank_b))
               + list(reversed(SHARED_BITS))]
    unused = [f"d_{name}" for name in list(reversed(result)) + list(reversed(raw))]
    lines += [
        "",
        "* control logic",
        f"alogic [{' '.join(digital_in)}] [{' '.join(outputs + unused)}] control",
        f'.model control d_cosim simulation="ivlng" sim_args=["{vvp}"]',
    ]

    enables = bank_a + bank_b + SHARED_BITS
    lines += [
        "",
        "* logic outputs through kit buffers onto the switch enables",
        f"aout [{' '.join('d_' + name for name in enables)}] "
        f"[{' '.join('p_' + name for name in enables)}] bridge_out",
        ".model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)",
    ]
    for name in enables:
        lines.append(f"xdrive_{name} {name} p_{name} vddl 0 sg13g2_buf_1")

    lines += [
        "",
        f"xadc {' '.join(MACRO_PORTS)} asscyc10_analog",
        "",
    ]
    if drift is None:
        lines += [".ic " + " ".join(f"v({name})={{vdd}}" if name in START_HIGH else f"v({name})=0"
                                    for name in enables), ""]
    else:
        lines += [f".ic v(xadc.xcore.cmc)={drift:g}", ""]
    lines += [
        ".control",
        "set num_threads=1",
        "save xadc.outp xadc.outn vdd#branch vdd_logic#branch vdd_reference#branch vrefp_source#branch "
        "vrefn_source#branch",
        f"tran {TIME_STEP:.9g} {stop:.9g} 0 {MAX_STEP:.9g}",
        "let residue = v(xadc.outp) - v(xadc.outn)",
    ]
    for index in range(conversions):
        at = conversion_start(index) + STEP1_END_CYCLE * CLOCK_PERIOD
        lines.append(f"meas tran residue{index} find residue at={at:.9g}")

    # currents over the last conversion, which follows another back to back; the first one
    # starts with every comparator latch at its midpoint from the operating point
    window = f"from={conversion_start(conversions - 1):.9g} to={end:.9g}"
    for name, branch in CURRENTS.items():
        lines.append(f"meas tran {name} avg {branch} {window}")
    lines += [
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = source.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
    # ngspice cuts trtol to 1 for XSPICE devices, which doubles the time points here
    (folder / ".spiceinit").write_text("set num_threads=1\nset xtrtol=7\n" + text)


def run_chunks(folder, inputs, trim, vvp, header, netlist):
    """Simulate the inputs CHUNK at a time in parallel processes, each from its own operating point,
    and return the logic's records and the deck's measures in input order."""
    chunks = [inputs[start:start + CHUNK] for start in range(0, len(inputs), CHUNK)]
    results = run_side_by_side([dict(folder=folder / f"chunk{index}", inputs=chunk, trim=trim, vvp=vvp,
                                     header=header, netlist=netlist)
                                for index, chunk in enumerate(chunks)])
    records, measures = [], []
    for chunk_records, chunk_measures in results:
        records += chunk_records
        measures += [chunk_measures[f"residue{index}"] for index in range(len(chunk_records))]
    return records, measures


def run(folder, inputs, trim, vvp, header, netlist, reset=None, drift=None, early=0):
    """Simulate, and return (records, measures): the logic's conversions and the deck's measures."""
    return run_side_by_side([dict(folder=folder, inputs=inputs, trim=trim, vvp=vvp, header=header,
                                  netlist=netlist, reset=reset, drift=drift, early=early)])[0]


def run_side_by_side(jobs):
    """Start every job (the keyword arguments of start_run) at once, rerun those that stop
    on a time step, and return their (records, measures) in job order."""
    running = [start_run(**job) for job in jobs]
    results = [None] * len(running)
    while None in results:
        time.sleep(1)
        for index, started in enumerate(running):
            if results[index] is None and reaped(started[0][0], started[1]):
                outcome = finish_run(*started)
                if isinstance(outcome[0], tuple):
                    running[index] = outcome
                else:
                    results[index] = outcome
    return results


def reaped(folder, process):
    """Reap the process if it has ended, adding its CPU seconds to the folder's cpu_s.txt."""
    pid, status, usage = os.wait4(process.pid, os.WNOHANG)
    if pid == 0:
        return False
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "cpu_s.txt", "a") as listing:
        listing.write(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    return True


def bench_setup(build_name):
    """Return the sign-off run's folder, header and netlist, and the co-simulation build."""
    vvp = ROOT / "build/cosim" / build_name
    if not vvp.exists():
        raise RuntimeError(f"{vvp} is missing: run make first")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vvp


def bench_main(name, main, errors=()):
    """Run a command bench's main, turning its failures into one line and exit status 1."""
    try:
        main()
    except (RuntimeError, KeyError, ValueError, OSError) + tuple(errors) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def start_run(folder, inputs, trim, vvp, header, netlist, reset=None, drift=None, early=0,
              options=OPTIONS):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "conversions.txt").unlink(missing_ok=True)
    if options == OPTIONS:
        (folder / "cpu_s.txt").unlink(missing_ok=True)
    shutil.copy(vvp, folder / "logic.vvp")
    deck = folder / "converter.sp"
    cells = Path(netlist).read_text()
    circuit = build(inputs, trim, "logic.vvp", reset, options, drift, early)

    # a drawn core comes extracted in the netlist, in place of the schematic levels
    if re.search(r"(?im)^\.subckt\s+ra_core\s", cells):
        circuit = circuit.replace(f".include {ROOT}/spice/ra_core.spice\n", "")
    deck.write_text("asscyc10 converter\n" + Path(header).read_text() + cells + circuit + ".end\n")
    log = open(folder / "ngspice.log", "w")
    command = [sys.executable, str(ROOT / "python/slot.py"), "ngspice", "-b", deck.name]
    process = subprocess.Popen(command, cwd=folder, stdout=log,
                               stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    done = len(inputs) - (1 if reset else 0)
    job = (folder, inputs, trim, vvp, header, netlist, reset, drift, early)
    return job, process, log, done, options


def finish_run(job, process, log, done, options):
    returncode = process.wait()
    log.close()
    folder, inputs = job[0], job[1]
    log_text = (folder / "ngspice.log").read_text(errors="replace")
    ladder = [OPTIONS] + RETRY_OPTIONS
    attempt = ladder.index(options)
    if "Timestep too small" in log_text and attempt + 1 < len(ladder):
        (folder / "ngspice.log").rename(folder / f"ngspice.attempt{attempt + 1}.log")
        return start_run(*job, options=ladder[attempt + 1])
    count = len(inputs)
    if returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small",
                                           log_text):
        raise RuntimeError(f"ngspice failed in {folder}, see ngspice.log")

    records = read_records(folder / "conversions.txt")
    measures = read_measures(log_text, [f"residue{index}" for index in range(count)]
                             + list(CURRENTS))
    if len(records) != done:
        raise RuntimeError(f"{len(records)} conversions recorded in {folder}, {done} expected")
    return records, measures


def read_records(path):
    if not path.exists():
        raise RuntimeError(f"{path} is missing: the logic recorded no conversion")
    records = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 3:
            raise RuntimeError(f"unparsed conversion record: {line!r}")
        records.append((float(fields[0]) * 1e-9, int(fields[1], 16), int(fields[2])))
    return records


def read_measures(log_text, names):
    measures = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log_text)
        if not found:
            raise RuntimeError(f"measure {name} is missing from the ngspice log")
        measures[name] = float(found[-1])
    return measures
