import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "power.tcl"
CASES = ROOT / "tests" / "cases" / "power"
NETLIST = ROOT / "build" / "synth" / "asscyc10_ctrl.v"
GATES = ROOT / "build" / "synth" / "asscyc10_ctrl_gates.v"
CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
STA = ["sta", "-no_init", "-no_splash", "-exit"]

# OpenSTA adds the clock-pin group without a condition to the one whose condition holds, so a
# sg13g2_dfrbpq_1 costs 21.68 fJ (!D*RESET_B*!Q) or 32.30 fJ (D*RESET_B*Q) plus 31.90 fJ a cycle
# at zero input slew in the typical Liberty, and leaks 0.476 nW or 0.557 nW
FLOP_LOW_NW = 53.58e-15 * 2e6 * 1e9 + 0.476
FLOP_HIGH_NW = 64.20e-15 * 2e6 * 1e9 + 0.557

# smallest clock-pin energy per cycle of sg13g2_dfrbpq_1 with reset released (D high, Q low)
FLOP_FLOOR_J = 52.6e-15


def run_power(vcd, scope, netlist=None, top=None, liberty=None):
    environment = dict(os.environ, LOGIC_VCD=str(vcd), LOGIC_SCOPE=scope)
    if netlist is not None:
        environment["LOGIC_NETLIST"] = str(netlist)
    if top is not None:
        environment["LOGIC_TOP"] = top
    if liberty is not None:
        environment["LOGIC_LIBERTY"] = str(liberty)
    return subprocess.run(STA + [str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=300)


def figure(result):
    found = re.fullmatch(r"logic_ua = (\S+)\n", result.stdout)
    if not found:
        raise AssertionError(f"no figure in {result.stdout!r}, stderr {result.stderr[-2000:]!r}")
    return float(found.group(1))


def flop_vcd(path, level, cycles=40):
    nets = {"clk": "!", "rst_n": '"', "d": "#", "q": "-"}
    lines = ["$timescale 1ns $end", "$scope module tb $end", "$scope module dut $end"]
    lines += [f"$var wire 1 {nets['clk']} clk $end", f"$var wire 1 {nets['rst_n']} rst_n $end",
              f"$var wire 4 {nets['d']} d [3:0] $end", f"$var wire 4 {nets['q']} q [3:0] $end"]
    for index in range(4):
        lines += [f"$scope module flop{index} $end", f"$var wire 1 ! CLK $end", f"$var wire 1 \" RESET_B $end",
                  f"$var wire 1 {chr(37 + 2 * index)} D $end", f"$var wire 1 {chr(38 + 2 * index)} Q $end",
                  "$upscope $end"]
    lines += ["$upscope $end", "$upscope $end", "$enddefinitions $end", "#0", "$dumpvars", "0!", '1"',
              f"b{str(level) * 4} #", f"b{str(level) * 4} -"]
    for index in range(4):
        lines += [f"{level}{chr(37 + 2 * index)}", f"{level}{chr(38 + 2 * index)}"]
    lines.append("$end")
    for edge in range(1, 2 * cycles + 1):
        lines += [f"#{250 * edge}", f"{edge % 2}!"]
    path.write_text("\n".join(lines) + "\n")


def gate_level_vcd(folder):
    if not NETLIST.is_file() or not GATES.is_file():
        raise AssertionError(f"{NETLIST} and {GATES} are missing: make build/synth/asscyc10_ctrl.v first")
    program = folder / "ctrl_gates_tb.vvp"
    vcd = folder / "ctrl_gates.vcd"
    models = [CELLS / "verilog" / "sg13g2_stdcell.v", CELLS / "verilog" / "sg13g2_udp.v"]
    sources = [GATES, ROOT / "rtl" / "asscyc10_ctrl.sv", ROOT / "rtl" / "asscyc10_combiner.sv",
               ROOT / "rtl" / "asscyc10_clock_gate.sv", ROOT / "tests" / "rtl" / "ctrl_gates_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_gates_tb", "-o", str(program)] +
                           [str(path) for path in models + sources], capture_output=True, text=True, timeout=300)
    if build.returncode != 0:
        raise AssertionError(build.stderr)
    run = subprocess.run(["vvp", "-n", str(program), f"+vcd={vcd}"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    if run.returncode != 0 or "passed" not in run.stdout:
        raise AssertionError(run.stdout + run.stderr)
    return vcd


class KnownAnswer(unittest.TestCase):
    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp())

    def tearDown(self):
        shutil.rmtree(self.folder)

    def test_four_flops_data_low(self):
        vcd = self.folder / "low.vcd"
        flop_vcd(vcd, 0)
        result = run_power(vcd, "tb/dut", CASES / "flops.v", "flops")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result), 4 * FLOP_LOW_NW / 1.2 / 1000, delta=0.004)

    def test_four_flops_data_high(self):
        vcd = self.folder / "high.vcd"
        flop_vcd(vcd, 1)
        result = run_power(vcd, "tb/dut", CASES / "flops.v", "flops")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(figure(result), 4 * FLOP_HIGH_NW / 1.2 / 1000, delta=0.004)


class TwoConversions(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = pathlib.Path(tempfile.mkdtemp())
        cls.vcd = gate_level_vcd(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def test_current_between_clock_floors(self):
        # the flops on the free clock set the floor; every flop clocked on every cycle would cost more
        # than the whole gated logic, so a figure above that ceiling means the gated clocks' own
        # activity was not read from the VCD
        text = NETLIST.read_text()
        flops = re.findall(r"^\s*sg13g2_dfrbpq_1\s+\S+\s*\(\s*\.CLK\((\S+?)\s*\)", text, re.MULTILINE)
        free = flops.count("clk")
        self.assertGreater(free, 0)
        self.assertGreater(len(flops) - free, 0)
        floor = free * FLOP_FLOOR_J * 2e6 / 1.2 * 1e6
        ceiling = len(flops) * FLOP_FLOOR_J * 2e6 / 1.2 * 1e6
        result = run_power(self.vcd, "ctrl_gates_tb/gates")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertGreater(figure(result), floor)
        self.assertLess(figure(result), ceiling)

    def test_wrong_scope_refused(self):
        result = run_power(self.vcd, "asscyc10_cosim/ctrl")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("annotates 0.000", result.stderr)

    def test_headless_vcd_refused(self):
        text = self.vcd.read_text()
        cut = self.folder / "headless.vcd"
        cut.write_text(text[text.index("$enddefinitions"):])
        result = run_power(cut, "ctrl_gates_tb/gates")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_missing_netlist_refused(self):
        result = run_power(self.vcd, "ctrl_gates_tb/gates", netlist=self.folder / "absent.v")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("cannot read", result.stderr)

    def test_missing_liberty_refused(self):
        result = run_power(self.vcd, "ctrl_gates_tb/gates", liberty=self.folder / "nokit.lib")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("cannot read", result.stderr)


class Refusals(unittest.TestCase):
    def test_missing_vcd(self):
        result = run_power(CASES / "absent.vcd", "tb/dut", CASES / "flops.v", "flops")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("cannot read", result.stderr)

    def test_garbled_vcd(self):
        result = run_power(CASES / "garbled.vcd", "tb/dut", CASES / "flops.v", "flops")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_unset_vcd(self):
        environment = {key: value for key, value in os.environ.items() if key != "LOGIC_VCD"}
        result = subprocess.run(STA + [str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=300)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class ReportParsing(unittest.TestCase):
    def parse(self, name):
        script = (f"source {ROOT / 'flow' / 'power_report.tcl'}\n"
                  f"set file [open {CASES / name}]\n"
                  "set text [read $file]\n"
                  "close $file\n"
                  "if {[catch {total_power $text} watts]} { exit 1 }\n"
                  "puts \"watts = $watts\"\n"
                  "exit 0\n")
        with tempfile.NamedTemporaryFile("w", suffix=".tcl") as file:
            file.write(script)
            file.flush()
            return subprocess.run(STA + [file.name], capture_output=True, text=True, timeout=60)

    def test_good_report(self):
        result = self.parse("good_report.txt")
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertEqual(result.stdout, "watts = 1.84e-05\n")

    def test_garbled_total(self):
        result = self.parse("garbled_report.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("watts", result.stdout)

    def test_total_that_does_not_add_up(self):
        result = self.parse("mismatched_report.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("watts", result.stdout)

    def test_missing_report(self):
        result = self.parse("absent_report.txt")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("watts", result.stdout)


if __name__ == "__main__":
    unittest.main()
