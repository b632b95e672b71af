"""Parameters of the real-number model from short transistor runs at the run's corner and sample."""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import model_sim  # noqa: E402

CYCLE = 0.5e-6
EDGE = 1e-9
STEP_V = 0.2
SEGMENTS = tuple(range(-4, 5))
BOLTZMANN = 1.380649e-23
PARALLEL = 3


class ExtractError(RuntimeError):
    pass


# Residue schedule, in clock cycles. A code change within an amplify phase leaves the sampled
# charge as it was, so one sample is read with two codes. Each sample is taken in a sample phase
# of its own with bank B cleared and holding the OTA at k = 0, as in the converter, because bank
# A's residues moved by up to 0.6 mV at typical when bank B held the last residue instead. The
# sample phase is 8 cycles and not the converter's 12, and bank B settles for 8 cycles and not
# 12; against the longer phases this moved bank A's residues by 17 uV and bank B's by 0.18 mV
# at slow_hot, and cut the run by a sixth.
SAMPLE = 8
SETTLE_A = 12
SETTLE_B = 8


@dataclass(frozen=True)
class Point:
    """One sample of the input: bank A amplifies it with each of codes_a in turn, then bank
    B, when codes_b holds any, amplifies the last residue with each of them."""
    input: float
    codes_a: tuple
    codes_b: tuple = ()


# Bank A reads every inner segment boundary with the codes on both sides, at +0.4 and -0.4 V,
# in either order so that the output steps both ways. Bank B sees only bank A's residues: the
# four inputs in the end segments leave it +-0.1 and +-0.3 V, read with the codes on both
# sides, and the inputs at +-0.7 V leave it -0.4 and +0.4 V.
POINTS = (
    Point(-0.775, (-4,), (0, 1)),
    Point(-0.725, (-4,), (1, 2)),
    Point(-0.7, (-3,), (-2,)),
    Point(-0.5, (-3, -2)),
    Point(-0.3, (-2, -1)),
    Point(-0.1, (-1, 0)),
    Point(0.1, (1, 0)),
    Point(0.3, (2, 1)),
    Point(0.5, (3, 2)),
    Point(0.7, (3,), (2,)),
    Point(0.725, (4,), (-2, -1)),
    Point(0.775, (4,), (-1, 0)),
)


@dataclass(frozen=True)
class Reading:
    bank: str
    code: int
    cycle: int
    input: float = None
    input_cycle: int = None


def thermometer(code):
    """Units on vrefp for step code k: the k + 4 lowest, as the flash decides them."""
    return [unit < code + 4 for unit in range(8)]


# bank B holds the OTA at k = 0 in idle with units 4 to 7 on vrefp
IDLE_CODE = [unit >= 4 for unit in range(8)]

SWITCHED = ["a_top", "a_in", "a_out", "a_amp", "b_top", "b_out", "b_hold", "cmfb_p1", "cmfb_p2"] + \
    [f"{bank}_dac{side}{unit}" for bank in "ab" for side in "pn" for unit in range(8)]

# buffered enables of the deck and the schedule signal that drives each
ENABLES = {"a_top": "a_top", "a_rst": "a_top", "a_in": "a_in", "a_out": "a_out",
           "a_sum": "a_amp", "a_fb": "a_amp",
           "b_top": "b_top", "b_rst": "b_top", "b_out": "b_out", "b_sum": "b_hold", "b_fb": "b_hold",
           "cmfb_p1": "cmfb_p1", "cmfb_p2": "cmfb_p2", "off": "off"}
ENABLES.update({f"{bank}_dac{side}{unit}": f"{bank}_dac{side}{unit}"
                for bank in "ab" for side in "pn" for unit in range(8)})


class Timeline:
    """Level of every switch signal and of the input in each clock cycle."""

    def __init__(self, cycles, names):
        self.cycles = cycles
        self.levels = {name: [0] * cycles for name in names}

    def set(self, name, first, last, value=1):
        track = self.levels[name]
        for cycle in range(first, min(last, self.cycles - 1) + 1):
            track[cycle] = value

    def code(self, bank, first, last, units):
        for unit, high in enumerate(units):
            self.set(f"{bank}_dacp{unit}", first, last, 1 if high else 0)
            self.set(f"{bank}_dacn{unit}", first, last, 0 if high else 1)


def point_cycles(point):
    cycles = SAMPLE + 4 + SETTLE_A * len(point.codes_a) + 4
    if point.codes_b:
        cycles += SETTLE_B * len(point.codes_b) + 4
    return cycles


def residue_schedule(points=POINTS):
    """Return the timeline, the readings and every cycle whose starting edge is read or
    samples, each of which the CMFB refresh leaves quiet for four cycles."""
    cycles = sum(point_cycles(point) for point in points) + 1
    timeline = Timeline(cycles, SWITCHED + ["input"])
    timeline.set("input", 0, cycles - 1, points[0].input)
    readings = []
    reads = []
    begin = 0
    for index, point in enumerate(points):
        # the converter's sample phase: bank A on the input, bank B cleared and then holding
        # the OTA at k = 0; the first one starts from the operating point
        sample = begin + SAMPLE
        timeline.set("a_top", begin, sample - 1)
        timeline.set("a_in", begin, sample)
        timeline.set("b_top", begin + 1, begin + 3)
        timeline.code("b", begin, sample + 2, IDLE_CODE)
        timeline.set("b_hold", begin + 5, sample + 2)
        reads.append(sample)
        if index + 1 < len(points):
            timeline.set("input", sample + 3, cycles - 1, points[index + 1].input)

        # bank A amplifies with each code while bank B tracks the output
        amplify = sample + 4
        cycle = amplify
        for code in point.codes_a:
            timeline.code("a", cycle, cycle + SETTLE_A - 1, thermometer(code))
            cycle += SETTLE_A
            readings.append(Reading("a", code, cycle, input=point.input))
            reads.append(cycle)
        opened = cycle
        timeline.set("a_amp", amplify, opened + 2)
        timeline.set("b_top", amplify, opened - 1)
        timeline.set("b_out", amplify + 1, opened)
        begin = opened + 4

        # bank B amplifies with each code while bank A tracks the output
        if point.codes_b:
            amplify = opened + 4
            cycle = amplify
            for code in point.codes_b:
                timeline.code("b", cycle, cycle + SETTLE_B - 1, thermometer(code))
                cycle += SETTLE_B
                readings.append(Reading("b", code, cycle, input_cycle=opened))
                reads.append(cycle)
            timeline.set("b_hold", amplify, cycle + 2)
            timeline.set("a_top", amplify, cycle - 1)
            timeline.set("a_out", amplify + 1, cycle)
            begin = cycle + 4

    # cmfb refresh of the sequencer: p1 in every fourth cycle, p2 two cycles later but never
    # in the four cycles before a reading or a sampling edge, because its kick must settle first
    quiet = {cycle - back for cycle in reads for back in range(1, 5)}
    for cycle in range(cycles):
        if cycle % 4 == 0:
            timeline.set("cmfb_p1", cycle, cycle)
        if cycle % 4 == 2 and cycle not in quiet:
            timeline.set("cmfb_p2", cycle, cycle)
    return timeline, readings, reads


def pwl(levels, high=None):
    """PWL of one level a cycle with an EDGE ramp at each change; with high, levels are
    0 and 1 and 1 becomes high."""
    def text(level):
        if high is None:
            return f"{level:.6g}"
        return high if level else "0"

    points = [f"0 {text(levels[0])}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            at = cycle * CYCLE
            points += [f"{at:.9g} {text(levels[cycle - 1])}", f"{at + EDGE:.9g} {text(levels[cycle])}"]
    return " ".join(points)


def core_in_netlist(cells):
    return re.search(r"(?im)^\.subckt\s+ra_core\s", cells) is not None


def bank_node(cells, name):
    """Inner node of bank B: an extracted core flattens xbankb.topp to xbankb_topp."""
    joiner = "_" if re.search(r"\bxbankb_topp\b", cells) else "."
    return f"xcore.xbankb{joiner}{name}"


CORE = """xcore
+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7
+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7
+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7
+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7
+ outp outn outp outn vcmi vcm vbn vbp vbpc vbnc
+ a_top a_sum a_fb a_rst b_top b_sum b_fb b_rst cmfb_p1 cmfb_p2 vdd 0 ra_core
"""


RESIDUE_OPTIONS = ".option method=gear reltol=5e-4 chgtol=1e-13 trtol=20"


def residue_deck(cells, timeline, stop, options=RESIDUE_OPTIONS):
    """Circuit and control of the forced-code residue transient, without header and cells."""
    lines = [
        "* integration of the residue bench",
        options,
        "",
        "vdd vdd 0 {vdd}",
        "iref vdd iref 1u",
        "vcm vcm 0 0.6",
        "vrefp vrefp 0 1.0",
        "vrefn vrefn 0 0.2",
        "xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd 0 bias",
        CORE,
        "xswitchesa vinp vinn outp outn vrefp vrefn a_in a_out",
        "+ " + " ".join(f"a_dacp{unit}" for unit in range(8)),
        "+ " + " ".join(f"a_dacn{unit}" for unit in range(8)),
        "+ botpa0 botpa1 botpa2 botpa3 botpa4 botpa5 botpa6 botpa7",
        "+ botna0 botna1 botna2 botna3 botna4 botna5 botna6 botna7 vdd 0 bottom_switches",
        "xswitchesb vinp vinn outp outn vrefp vrefn off b_out",
        "+ " + " ".join(f"b_dacp{unit}" for unit in range(8)),
        "+ " + " ".join(f"b_dacn{unit}" for unit in range(8)),
        "+ botpb0 botpb1 botpb2 botpb3 botpb4 botpb5 botpb6 botpb7",
        "+ botnb0 botnb1 botnb2 botnb3 botnb4 botnb5 botnb6 botnb7 vdd 0 bottom_switches",
        "",
        "* the flash's eight comparator input capacitors and their plate capacitors",
        "xloadp vcmc outp cap_cmim w=10u l=10u m=8",
        "xloadn vcmc outn cap_cmim w=10u l=10u m=8",
        "xplatep outp 0 cap_cmim w=4.08u l=4.08u m=8",
        "xplaten outn 0 cap_cmim w=4.08u l=4.08u m=8",
        "",
        "* wiring estimates of asscyc10_analog and flash",
        "cwire_vinp vinp 0 120f",
        "cwire_vinn vinn 0 120f",
        "cwire_vrefp vrefp 0 100f",
        "cwire_vrefn vrefn 0 100f",
        "cwire_outp outp 0 120f",
        "cwire_outn outn 0 120f",
        "cwire_vcmc vcmc 0 40f",
        "",
        "* differential input, 1 kOhm a side",
        f"vstair stair 0 pwl({pwl(timeline.levels['input'])})",
        "evinp sourcep vcm stair 0 0.5",
        "evinn sourcen vcm stair 0 -0.5",
        "rinp sourcep vinp 1k",
        "rinn sourcen vinn 1k",
        "",
        "* switch signals through kit buffers",
        "voff off_in 0 0",
    ]
    for name in SWITCHED:
        lines.append(f"v{name} {name}_in 0 pwl({pwl(timeline.levels[name], '{vdd}')})")
    for enable, signal in ENABLES.items():
        lines += [f"r{enable} {signal}_in {enable}_a 1k",
                  f"xbuf_{enable} {enable} {enable}_a vdd 0 sg13g2_buf_1"]

    # operating point ties of the residue bench, which carry current only at time zero
    top_p, top_n = bank_node(cells, "topp"), bank_node(cells, "topn")
    feedback_p, feedback_n = bank_node(cells, "fbp"), bank_node(cells, "fbn")
    lines += [
        "",
        "* operating point ties: bank b cleared, summing nodes held as in idle, cmfb settled",
        f"bop_btopp {top_p} 0 i = time > 0 ? 0 : 1u*(v({top_p})-v(vcmi))",
        f"bop_btopn {top_n} 0 i = time > 0 ? 0 : 1u*(v({top_n})-v(vcmi))",
        f"bop_bfbp {feedback_p} 0 i = time > 0 ? 0 : 1u*(v({feedback_p})-v(vcm))",
        f"bop_bfbn {feedback_n} 0 i = time > 0 ? 0 : 1u*(v({feedback_n})-v(vcm))",
        "bop_sump xcore.sump 0 i = time > 0 ? 0 : 1u*(v(xcore.sump)-v(vcmi)-0.2*(v(outp)-v(vcm)))",
        "bop_sumn xcore.sumn 0 i = time > 0 ? 0 : 1u*(v(xcore.sumn)-v(vcmi)-0.2*(v(outn)-v(vcm)))",
        "bop_cmc xcore.cmc 0 i = time > 0 ? 0 : 1u*(v(xcore.cmc)-v(vbn)-(v(outp)+v(outn))/2+v(vcm))",
        "",
        ".control",
        "set num_threads=1",
        "save outp outn",
        f"tran 50n {stop:.9g} 0 1u",
        "rusage all",
        "let output = v(outp)-v(outn)",
        "wrdata residue_wave.txt output",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    source = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    text = source.read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"]).replace("$PDK", "ihp-sg13g2")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + text)


def write_deck(folder, name, title, header, cells, circuit, includes):
    """Write folder/name/name.sp from the sign-off header and netlist; a drawn core comes
    extracted in the netlist, in place of the schematic level."""
    deck_folder = folder / name
    deck_folder.mkdir(parents=True, exist_ok=True)
    spiceinit(deck_folder)
    lines = []
    for include in includes:
        if include == "ra_core" and core_in_netlist(cells):
            continue
        lines.append(f".include {ROOT}/spice/{include}.spice")
    text = f"{title}\n" + Path(header).read_text() + cells + "\n".join(lines) + "\n" + circuit + ".end\n"
    (deck_folder / f"{name}.sp").write_text(text)
    return deck_folder


def run_decks(folders, parallel=PARALLEL):
    """Run each folder's deck, at most parallel at once; return {name: (log text, cpu s)}.
    A failed run stops the others."""
    waiting = list(folders)
    running = {}
    results = {}
    try:
        while waiting or running:
            while waiting and len(running) < parallel:
                folder = waiting.pop(0)
                log = open(folder / "ngspice.log", "w")
                command = [sys.executable, str(ROOT / "python/slot.py"), "ngspice", "-b", f"{folder.name}.sp"]
                process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                           env=dict(os.environ, PDK="ihp-sg13g2"))
                running[process.pid] = (folder, process, log)
            time.sleep(0.2)
            for pid in list(running):
                ended, status, usage = os.wait4(pid, os.WNOHANG)
                if ended:
                    break
            else:
                continue
            folder, process, log = running.pop(pid)
            log.close()
            process.returncode = os.waitstatus_to_exitcode(status)
            text = (folder / "ngspice.log").read_text(errors="replace")
            cpu = usage.ru_utime + usage.ru_stime
            (folder / "cpu_s.txt").write_text(f"{cpu:.1f}\n")

            # ngspice only warns about a netlist line that it cannot read, and leaves it out
            failed = re.search(r"(?im)^\s*error|simulation interrupted|timestep too small|aborted|fatal|"
                               r"^warning:.*ignored", text)
            if process.returncode != 0 or failed:
                raise ExtractError(f"ngspice failed in {folder}, see ngspice.log")
            results[folder.name] = (text, cpu)
    finally:
        for folder, process, log in running.values():
            process.kill()
            process.wait()
            log.close()
    return results


# comparator thresholds: every comparator of the flash on its own signal, so that one
# bisection serves all eight; a first decision from the operating point only warms the latches.
# each decision is read in the cycle after its strobe, from the output latch: at slow_cold a
# decision 1 mV from its threshold was still moving where the strobe fell
THRESHOLD_STEPS = 5
THRESHOLD_SPAN = 0.04
SLOT = 6
SIGNAL_CM = 0.6


def ideal_threshold(index):
    return (2 * index - 7) * 0.1


def threshold_slots():
    """First cycle (gates open) of the warm-up slot and of each bisection step."""
    return [1 + SLOT * slot for slot in range(THRESHOLD_STEPS + 1)]


# reltol 1e-3 took 990 time points against 2087 at the header's 1e-4, but left every output
# latch at its metastable point through the whole run at slow_cold; trtol 20 moved the
# thresholds by up to 6 mV
THRESHOLD_OPTIONS = ".option rshunt=1e12 reltol=5e-4"


def threshold_deck(options=THRESHOLD_OPTIONS):
    slots = threshold_slots()
    cycles = slots[-1] + SLOT + 1
    sample, select, tap, strobe = ([1] * cycles, [1] * cycles, [0] * cycles, [0] * cycles)
    windows = []
    for first in slots:
        for cycle in range(first, first + 4):
            sample[cycle] = 0
        for cycle in range(first + 1, first + 4):
            select[cycle] = 0
        tap[first + 2] = tap[first + 3] = 1
        strobe[first + 3] = 1
        window = [0] * cycles
        window[first + 4] = 1
        windows.append(window)
    lines = [
        options,
        "",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* references through the board's buffer, capacitor and wiring, as in the comparator bench",
        "vrefp_source refp_buffer 0 1.0",
        "rrefp_buffer refp_buffer refp_board 10",
        "crefp_board refp_board 0 10n",
        "rrefp refp_board vrefp 100",
        "cwire_vrefp vrefp 0 100f",
        "vrefn_source refn_buffer 0 0.2",
        "rrefn_buffer refn_buffer refn_board 10",
        "crefn_board refn_board 0 10n",
        "rrefn refn_board vrefn 100",
        "cwire_vrefn vrefn 0 100f",
        "",
        "iref vdd iref 1u",
        "xbias iref vbp vbpc vbnc vbn vcmi vcmc vdd vss bias",
        "vinp vinp 0 0.6",
        "vinn vinn 0 0.6",
        "",
        "* the flash's ladder and comparators, each comparator with its own signal pair",
        "xladder vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder",
    ]
    for index in range(8):
        high, low = 2 * index + 1, 15 - 2 * index
        lines.append(f"xcomparator{index} vinp vinn outp{index} outn{index} t{high} t{low} vcmc "
                     f"sel_in sel_out tap sample strobe d{index} vdd vss comparator")
    lines += [
        "",
        "* wiring estimates of the flash, the shared output pair's split over the eight pairs",
        "cwire_vinp vinp vss 40f",
        "cwire_vinn vinn vss 40f",
        "cwire_vcmc vcmc vss 40f",
        "cwire_sel_in sel_in vss 30f",
        "cwire_sel_out sel_out vss 30f",
        "cwire_tap tap vss 30f",
        "cwire_sample sample vss 30f",
        "cwire_strobe strobe vss 30f",
    ]
    for index in range(8):
        lines += [f"cwire_outp{index} outp{index} vss 5f", f"cwire_outn{index} outn{index} vss 5f",
                  f"cwire_t{2 * index + 1} t{2 * index + 1} vss 10f", f"cload{index} d{index} 0 2f"]

    # Bisection in the deck: in the cycle after strobe k, hold node h<j>_<k> follows decision j
    # through 1 ns, and one cycle later the signal moves by span/2^k down after a high decision
    # and up after a low one.
    lines += ["", "* bisection of every threshold, 5 kOhm signal sources"]
    for step in range(1, THRESHOLD_STEPS + 1):
        captured = [0] * cycles
        for cycle in range(slots[step] + 5, cycles):
            captured[cycle] = 1
        lines += [f"vwindow{step} window{step} 0 pwl({pwl(windows[step], '1')})",
                  f"vcaptured{step} captured{step} 0 pwl({pwl(captured, '1')})"]
    for index in range(8):
        terms = []
        for step in range(1, THRESHOLD_STEPS + 1):
            hold = f"h{index}_{step}"
            lines += [f"bhold{index}_{step} {hold} 0 i = v(window{step})*1m*(v({hold})-v(d{index}))",
                      f"chold{index}_{step} {hold} 0 1p"]
            terms.append(f"v(captured{step})*(1-2*v({hold})/v(vdd))*{THRESHOLD_SPAN / 2 ** step:.9g}")
        lines += [f"bsignal{index} signal{index} 0 v = {ideal_threshold(index):.3f}+" + "+".join(terms),
                  f"bsourcep{index} sourcep{index} 0 v = {SIGNAL_CM}+v(signal{index})/2",
                  f"bsourcen{index} sourcen{index} 0 v = {SIGNAL_CM}-v(signal{index})/2",
                  f"rsignalp{index} sourcep{index} outp{index} 5k",
                  f"rsignaln{index} sourcen{index} outn{index} 5k"]

    lines += ["", "* registered enables through kit buffers",
              "vsel_in_register sel_in_q 0 0"]
    for name, levels in (("sel_out", select), ("sample", sample), ("tap", tap), ("strobe", strobe)):
        lines += [f"v{name}_register {name}_q 0 pwl({pwl(levels, '{vdd}')})",
                  f"xbuffer_{name} {name} {name}_q vdd vss sg13g2_buf_1"]
    lines.append("xbuffer_sel_in sel_in sel_in_q vdd vss sg13g2_buf_1")

    vectors = " ".join(f"d{index}" for index in range(8)) + " " + \
        " ".join(f"signal{index}" for index in range(8))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {vectors} vdd",
        f"tran 100n {(cycles - 1) * CYCLE:.9g} 0 {CYCLE:.9g}",
        "rusage all",
        f"wrdata threshold_wave.txt v(vdd) {vectors}",
        ".endc",
    ]
    return "\n".join(lines) + "\n", cycles


# noise: the amplify network of the noise bench, bank A amplifying with k = 0 and bank B
# sampling the output, through its own .noise, which needs the sparse solver. Each analysis
# solves the operating point again, so temperature, unit capacitor and the check that rppd
# makes noise come from a deck of their own.
NOISE_START = 4.05e3
NOISE_STOP = 1e9


def noise_deck():
    bench = (ROOT / "benches/noise.sp").read_text()
    circuit = bench[bench.index("\n") + 1:bench.index(".control")]
    circuit = "\n".join(line for line in circuit.splitlines() if not line.lower().startswith(".include"))
    return circuit + f"""
.control
set num_threads=1
noise v(outp,outn) vcm dec 20 {NOISE_START:g} {NOISE_STOP:g}
rusage all
let output_v = noise2.onoise_total
echo "output_v = $&output_v"
.endc
"""


def unit_deck():
    return f"""* unit capacitor, temperature, and rppd of the bias divider on a 1 pF bench capacitor
.option sparse
vunit unit 0 dc 0 ac 1
xunit unit 0 cap_cmim w=10u l=10u m=1
vcheck source 0 dc 0 ac 1
xcheck check source 0 rppd w=0.5u l=962u b=0
ccheck check 0 1p
btemp celsius 0 v=temper
rtemp celsius 0 1

.control
set num_threads=1
op
ac lin 1 1meg 1meg
noise v(check) vcheck dec 20 {NOISE_START:g} {NOISE_STOP:g}
let kelvin = op1.v(celsius)+273.15
let unit_f = abs(imag(ac1.i(vunit)))/(2*pi*1e6)
let check_v = noise2.onoise_total
echo "kelvin = $&kelvin"
echo "unit_f = $&unit_f"
echo "check_v = $&check_v"
.endc
"""


# reading the runs

def read_wave(path, columns):
    """Rows of a wrdata file with one time column and columns - 1 vectors."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise ExtractError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ExtractError(f"{path}:{number}: not numeric: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise ExtractError(f"{path}:{number}: not finite: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 2:
        raise ExtractError(f"{path}: no waveform")
    wave = np.array(rows)
    if np.any(np.diff(wave[:, 0]) <= 0):
        raise ExtractError(f"{path}: time does not increase")
    return wave


def check_reached(wave, stop, name):
    if wave[-1, 0] < stop - 1e-9:
        raise ExtractError(f"{name}: transient stopped at {wave[-1, 0]:.6g} s of {stop:.6g} s")


def read_echoes(text, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ExtractError(f"{name} is missing from the ngspice log")
        try:
            value = float(found[-1])
        except ValueError:
            raise ExtractError(f"{name} is not numeric in the ngspice log: {found[-1]!r}")
        if not math.isfinite(value):
            raise ExtractError(f"{name} is not finite in the ngspice log")
        values[name] = value
    return values


# fits

def fit_bank(rows):
    """One gain and one offset a segment to rows (k, v, r); return (gain, offset, levels)
    with r = gain (v - level[k]) + offset and level[0] = 0."""
    segments = sorted({k for k, _, _ in rows})
    if 0 not in segments:
        raise ExtractError("no row in segment 0, which defines the offset")
    for segment in segments:
        inputs = {round(v, 9) for k, v, _ in rows if k == segment}
        if len(inputs) < 2:
            raise ExtractError(f"segment {segment} has {len(inputs)} distinct inputs, two are needed")
    column = {segment: 1 + index for index, segment in enumerate(segments)}
    design = np.zeros((len(rows), 1 + len(segments)))
    residue = np.zeros(len(rows))
    for index, (k, v, r) in enumerate(rows):
        design[index, 0] = v - STEP_V * k
        design[index, column[k]] = 1.0
        residue[index] = r
    solution = np.linalg.lstsq(design, residue, rcond=None)[0]
    gain = solution[0]
    if not gain > 0:
        raise ExtractError(f"fitted gain {gain:.6g} is not positive")
    offset = solution[column[0]]
    levels = {k: STEP_V * k - (solution[column[k]] - offset) / gain for k in segments}
    return gain, offset, levels


def all_levels(levels):
    """Levels of k = -4 ... 4. Bank B samples only the OTA output, so its outer segments
    are never reached; they are extrapolated from the reached ones with their mean step."""
    reached = sorted(levels)
    if len(reached) < 2 or reached != list(range(reached[0], reached[-1] + 1)):
        raise ExtractError(f"levels of segments {reached} are not a run of two or more")
    step = (levels[reached[-1]] - levels[reached[0]]) / (reached[-1] - reached[0])
    result = []
    for k in SEGMENTS:
        if k < reached[0]:
            result.append(levels[reached[0]] - step * (reached[0] - k))
        elif k > reached[-1]:
            result.append(levels[reached[-1]] + step * (k - reached[-1]))
        else:
            result.append(levels[k])
    return result


def settling_tau(times, values, final, step, breaks=(), blank=30e-9, floor=2e-3, ceiling=0.2):
    """Time constant of the exponential tail towards final: ln|v - final| against time with
    one slope and an intercept between each pair of breaks (the CMFB refresh kicks, each
    a new start of the same exponential), over errors from floor to ceiling times the step,
    leaving out blank after each break."""
    times = np.asarray(times)
    error = np.abs(np.asarray(values) - final)
    breaks = sorted(breaks)
    keep = (error > floor) & (error < ceiling * abs(step))
    for moment in breaks:
        keep &= ~((times >= moment) & (times < moment + blank))
    piece = np.searchsorted(breaks, times, side="right")
    pieces = sorted(set(piece[keep]))
    if keep.sum() < len(pieces) + 3:
        raise ExtractError(f"{keep.sum()} points on the settling tail, too few for a time constant")
    design = np.zeros((keep.sum(), 1 + len(pieces)))
    design[:, 0] = times[keep]
    for column, index in enumerate(pieces, 1):
        design[piece[keep] == index, column] = 1.0
    slope = np.linalg.lstsq(design, np.log(error[keep]), rcond=None)[0][0]
    if not slope < 0:
        raise ExtractError(f"the settling tail does not decay (slope {slope:.6g} per s)")
    return -1.0 / slope


def slew_rate(times, values, start, stop, window=50e-9):
    """Largest output slope over any chord of length window between start and stop."""
    times = np.asarray(times)
    values = np.asarray(values)
    if stop - start < window or times[0] > start or times[-1] < stop:
        raise ExtractError("the slew window lies outside the waveform")
    grid = np.arange(start, stop - window + 1e-15, window / 10)
    slopes = (np.interp(grid + window, times, values) - np.interp(grid, times, values)) / window
    return float(np.max(np.abs(slopes)))


# thresholds

def bisect_thresholds(decisions):
    """Replay the deck's bisection: decisions[step][j] is True when comparator j decided
    high at that step's signal; return each threshold and the signal of every step."""
    thresholds = []
    signals = []
    for index in range(8):
        low = ideal_threshold(index) - THRESHOLD_SPAN
        high = ideal_threshold(index) + THRESHOLD_SPAN
        path = []
        for step in decisions:
            middle = (low + high) / 2
            path.append(middle)
            if step[index]:
                high = middle
            else:
                low = middle
        if low <= ideal_threshold(index) - THRESHOLD_SPAN + 1e-9 or \
                high >= ideal_threshold(index) + THRESHOLD_SPAN - 1e-9:
            raise ExtractError(f"threshold {index} lies beyond {THRESHOLD_SPAN * 1e3:g} mV of "
                               f"{ideal_threshold(index):+.1f} V, at an end of the search")
        thresholds.append((low + high) / 2)
        signals.append(path)
    return thresholds, signals


def read_thresholds(path):
    wave = read_wave(path, 18)
    slots = threshold_slots()
    check_reached(wave, (slots[-1] + SLOT) * CYCLE, "threshold")
    times = wave[:, 0]
    decisions = []
    for first in slots[1:]:
        at = (first + 4.8) * CYCLE
        supply = np.interp(at, times, wave[:, 1])
        step = []
        for index in range(8):
            level = np.interp(at, times, wave[:, 2 + index])
            if level > 0.8 * supply:
                step.append(True)
            elif level < 0.2 * supply:
                step.append(False)
            else:
                raise ExtractError(f"comparator {index} undecided at {at:.6g} s ({level:.3f} V)")
        decisions.append(step)
    thresholds, signals = bisect_thresholds(decisions)

    # the deck's own bisection must have applied the same signals
    for index in range(8):
        for first, expected in zip(slots[1:], signals[index]):
            applied = np.interp(first * CYCLE, times, wave[:, 10 + index])
            if abs(applied - expected) > 1e-4:
                raise ExtractError(f"comparator {index} saw {applied:.6f} V at {first * CYCLE:.6g} s, "
                                   f"the bisection asks {expected:.6f} V")
    return thresholds


# residue, settling and slew

def residue_rows(wave, readings):
    times, output = wave[:, 0], wave[:, 1]
    rows = {"a": [], "b": []}
    for reading in readings:
        value = np.interp(reading.cycle * CYCLE, times, output)
        if reading.bank == "a":
            rows["a"].append((reading.code, reading.input, value))
        else:
            rows["b"].append((reading.code, np.interp(reading.input_cycle * CYCLE, times, output), value))
    return rows


def settling(wave, timeline, readings):
    """Time constant and slew rate from bank A's code changes within one amplify phase,
    medians over the changes."""
    taus, slews = settling_changes(wave, timeline, readings)
    return float(np.median(taus)), float(np.median(slews))


def settling_changes(wave, timeline, readings):
    """Time constant and slew rate of each of bank A's code changes within one amplify phase."""
    times, output = wave[:, 0], wave[:, 1]
    edges = sorted({cycle * CYCLE for levels in timeline.levels.values()
                    for cycle in range(1, timeline.cycles) if levels[cycle] != levels[cycle - 1]})
    taus, slews = [], []
    for before, after in zip(readings, readings[1:]):
        if before.bank != "a" or after.bank != "a" or before.input != after.input:
            continue
        start, stop = before.cycle * CYCLE, after.cycle * CYCLE
        window = (times >= start) & (times <= stop)
        final = np.interp(stop, times, output)
        step = final - np.interp(start, times, output)
        breaks = [moment for moment in edges if start <= moment < stop]
        taus.append(settling_tau(times[window], output[window], final, step, breaks))
        slews.append(slew_rate(times, output, start + 20e-9, start + CYCLE))
    if not taus:
        raise ExtractError("no code change of bank A to settle from")
    return taus, slews


# noise

def noise_figures(echoes):
    """Input-referred kT/C of one sampling of bank A (8 Cu on the input, top plates and
    the 2 Cu feedback capacitor reset, with the 20 fF top-plate wire estimate of the noise
    bench), and the noise that each residue carries: the OTA's over the amplify network,
    and the same kT/C as the tracking bank samples it."""
    if not 0.9 < echoes["check_v"] / math.sqrt(BOLTZMANN * echoes["kelvin"] / 1e-12) < 1.1:
        raise ExtractError("rppd shows no thermal noise in .noise, so the noise figures are void")
    unit = echoes["unit_f"]
    if not 50e-15 < unit < 500e-15:
        raise ExtractError(f"unit capacitor of {unit:.6g} F")
    sampled = 2 * BOLTZMANN * echoes["kelvin"] * (10 * unit + 20e-15) / (8 * unit) ** 2
    return math.sqrt(sampled), math.sqrt(echoes["output_v"] ** 2 + sampled)


# parameter file

def write_params(path, params):
    names = model_sim.NAMES
    if set(params) != set(names):
        raise ExtractError(f"parameters {sorted(set(names) ^ set(params))} are missing or unknown")
    for name in names:
        if not math.isfinite(params[name]):
            raise ExtractError(f"parameter {name} is not finite")
    Path(path).write_text("".join(f"{name} {params[name]:.9g}\n" for name in names))


def extract(folder, header, netlist, parallel=PARALLEL):
    """Simulate the extraction decks at the header's corner and sample, write
    folder/params.txt and return the parameters."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = Path(netlist).read_text()

    # the residue points in two transients side by side, each half from its own operating point
    schedules = [residue_schedule(points) for points in (POINTS[:len(POINTS) // 2], POINTS[len(POINTS) // 2:])]
    stops = [reads[-1] * CYCLE + 10e-9 for _, _, reads in schedules]
    threshold_circuit, _ = threshold_deck()
    decks = [
        write_deck(folder, f"residue{index}", "model extraction: forced-code residues", header, cells,
                   residue_deck(cells, timeline, stop), ["ra_core"])
        for index, ((timeline, _, _), stop) in enumerate(zip(schedules, stops))
    ] + [
        write_deck(folder, "threshold", "model extraction: comparator thresholds", header, cells,
                   threshold_circuit, []),
        write_deck(folder, "noise", "model extraction: noise", header, cells, noise_deck(),
                   ["ra_core", "flash"]),
        write_deck(folder, "unit", "model extraction: unit capacitor and temperature", header, "",
                   unit_deck(), []),
    ]
    results = run_decks(decks, parallel)

    rows = {"a": [], "b": []}
    taus, slews = [], []
    for index, ((timeline, readings, _), stop) in enumerate(zip(schedules, stops)):
        wave = read_wave(folder / f"residue{index}/residue_wave.txt", 2)
        check_reached(wave, stop, "residue")
        for bank, part in residue_rows(wave, readings).items():
            rows[bank] += part
        changes = settling_changes(wave, timeline, readings)
        taus += changes[0]
        slews += changes[1]
    params = {}
    for bank in "ab":
        gain, offset, levels = fit_bank(rows[bank])
        params[f"gain_{bank}"] = gain
        params[f"offset_{bank}"] = offset
        for index, level in enumerate(all_levels(levels)):
            params[f"level_{bank}_{index}"] = level
    params["tau_s"], params["slew_v_per_s"] = float(np.median(taus)), float(np.median(slews))
    for index, threshold in enumerate(read_thresholds(folder / "threshold/threshold_wave.txt")):
        params[f"threshold_{index}"] = threshold
    echoes = read_echoes(results["unit"][0], ["kelvin", "unit_f", "check_v"])
    echoes.update(read_echoes(results["noise"][0], ["output_v"]))
    params["noise_sample_v"], params["noise_step_v"] = noise_figures(echoes)

    write_params(folder / "params.txt", params)
    with open(folder / "cpu_s.txt", "w") as listing:
        for name, (_, cpu) in results.items():
            listing.write(f"{name} {cpu:.1f}\n")
    return params


def read_cpu(folder):
    """CPU seconds of every deck of an extraction, from its cpu_s.txt."""
    total = 0.0
    for line in (Path(folder) / "cpu_s.txt").read_text().splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ExtractError(f"unparsed CPU line {line!r} in {folder}")
        total += float(fields[1])
    return total


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: model_extract.py FOLDER [PARALLEL]", file=sys.stderr)
        return 2
    try:
        started = time.time()
        params = extract(argv[1], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         int(argv[2]) if len(argv) == 3 else PARALLEL)
    except (ExtractError, KeyError, ValueError, OSError) as error:
        print(f"model_extract: {error}", file=sys.stderr)
        return 1
    print((Path(argv[1]) / "params.txt").read_text(), end="")
    for line in (Path(argv[1]) / "cpu_s.txt").read_text().splitlines():
        print(f"cpu_s {line}")
    print(f"wall_s {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
