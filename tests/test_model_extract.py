import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import model_extract
import model_sim

CASES = ROOT / "tests" / "cases" / "extract"
ExtractError = model_extract.ExtractError


def nominal_residue(code, value):
    return 4 * (value - 0.2 * code)


def synthetic_rows(gains, offsets, errors):
    """Rows of the schedule's readings from known banks: level k is 0.2 k + errors[bank][k]."""
    _, readings, _ = model_extract.residue_schedule()
    rows = {"a": [], "b": []}
    held = {}
    for reading in readings:
        bank = reading.bank
        level = 0.2 * reading.code + errors[bank].get(reading.code, 0.0) - errors[bank].get(0, 0.0)
        value = reading.input if bank == "a" else held[reading.input_cycle]
        residue = gains[bank] * (value - level) + offsets[bank]
        held[reading.cycle] = residue
        rows[bank].append((reading.code, value, residue))
    return rows


class Schedule(unittest.TestCase):
    def setUp(self):
        self.timeline, self.readings, self.reads = model_extract.residue_schedule()

    def test_every_segment_of_bank_a_has_two_inputs(self):
        for k in range(-4, 5):
            inputs = {reading.input for reading in self.readings if reading.bank == "a" and reading.code == k}
            self.assertGreaterEqual(len(inputs), 2, k)

    def test_bank_b_reaches_its_centre_segments_twice(self):
        rows = synthetic_rows({"a": 4, "b": 4}, {"a": 0, "b": 0}, {"a": {}, "b": {}})
        for k in range(-2, 3):
            inputs = {round(v, 6) for code, v, _ in rows["b"] if code == k}
            self.assertEqual(len(inputs), 2, k)
        self.assertEqual({code for code, _, _ in rows["b"]}, set(range(-2, 3)))

    def test_nominal_residues_stay_in_range(self):
        for point in model_extract.POINTS:
            last = None
            for code in point.codes_a:
                last = nominal_residue(code, point.input)
                self.assertLessEqual(abs(last), 0.4 + 1e-9, point)
            for code in point.codes_b:
                self.assertLessEqual(abs(nominal_residue(code, last)), 0.4 + 1e-9, point)

    def test_refresh_quiet_before_every_reading(self):
        refresh = self.timeline.levels["cmfb_p2"]
        for cycle in self.reads:
            self.assertEqual(refresh[cycle - 4:cycle], [0, 0, 0, 0], cycle)
        self.assertGreater(sum(refresh), 20)

    def test_bank_b_never_amplifies_with_bank_a(self):
        amplify_a, hold_b = self.timeline.levels["a_amp"], self.timeline.levels["b_hold"]
        for cycle in range(self.timeline.cycles):
            self.assertFalse(amplify_a[cycle] and hold_b[cycle], cycle)
            if amplify_a[cycle] and cycle > 0:
                self.assertFalse(hold_b[cycle - 1] and not amplify_a[cycle - 1], cycle)

    def test_inner_nodes_of_extracted_and_schematic_core(self):
        extracted = ".subckt ra_core a b\nX13 xbankb_topp botpb2 cap_cmim l=10u w=10u\n.ends\n"
        self.assertTrue(model_extract.core_in_netlist(extracted))
        self.assertEqual(model_extract.bank_node(extracted, "fbn"), "xcore.xbankb_fbn")
        schematic = ".subckt cap_bank a b\nxtop topp a cap_cmim\n.ends\n"
        self.assertFalse(model_extract.core_in_netlist(schematic))
        self.assertEqual(model_extract.bank_node(schematic, "fbn"), "xcore.xbankb.fbn")

    def test_thermometer_code(self):
        self.assertEqual(model_extract.thermometer(-4), [False] * 8)
        self.assertEqual(model_extract.thermometer(1), [True] * 5 + [False] * 3)

    def test_pwl_ramps_on_changes(self):
        self.assertEqual(model_extract.pwl([0, 0, 1, 1, 0], "{vdd}"),
                         "0 0 1e-06 0 1.001e-06 {vdd} 2e-06 {vdd} 2.001e-06 0")


class BankFit(unittest.TestCase):
    def test_known_banks_recovered(self):
        # bank A 0.4 % low with its unit 6 level 1 mV high, bank B 0.2 % high with a level
        # 0.5 mV low, and output offsets of opposite sign
        errors = {"a": {3: 1e-3, 4: 1e-3, -2: -0.3e-3}, "b": {-1: -0.5e-3, 2: 0.2e-3}}
        rows = synthetic_rows({"a": 3.984, "b": 4.008}, {"a": 1.5e-3, "b": -0.8e-3}, errors)
        gain_a, offset_a, levels_a = model_extract.fit_bank(rows["a"])
        gain_b, offset_b, levels_b = model_extract.fit_bank(rows["b"])
        self.assertAlmostEqual(gain_a, 3.984, places=9)
        self.assertAlmostEqual(gain_b, 4.008, places=9)
        self.assertAlmostEqual(offset_a, 1.5e-3, places=9)
        self.assertAlmostEqual(offset_b, -0.8e-3, places=9)
        self.assertAlmostEqual(levels_a[3], 0.601, places=9)
        self.assertAlmostEqual(levels_a[-2], -0.4003, places=9)
        self.assertAlmostEqual(levels_a[0], 0.0, places=12)
        self.assertAlmostEqual(levels_b[-1], -0.2005, places=9)
        self.assertEqual(sorted(levels_b), [-2, -1, 0, 1, 2])

    def test_negative_gain_fails(self):
        rows = synthetic_rows({"a": -4, "b": 4}, {"a": 0, "b": 0}, {"a": {}, "b": {}})
        with self.assertRaises(ExtractError):
            model_extract.fit_bank(rows["a"])

    def test_single_input_segment_fails(self):
        rows = [(0, -0.1, -0.4), (0, 0.1, 0.4), (1, 0.1, -0.4)]
        with self.assertRaisesRegex(ExtractError, "segment 1"):
            model_extract.fit_bank(rows)

    def test_missing_centre_segment_fails(self):
        rows = [(1, 0.1, -0.4), (1, 0.3, 0.4), (2, 0.3, -0.4), (2, 0.5, 0.4)]
        with self.assertRaisesRegex(ExtractError, "segment 0"):
            model_extract.fit_bank(rows)

    def test_outer_levels_extrapolated_with_mean_step(self):
        levels = {-2: -0.404, -1: -0.2, 0: 0.0, 1: 0.201, 2: 0.4}
        result = model_extract.all_levels(levels)
        step = (0.4 + 0.404) / 4
        self.assertAlmostEqual(result[0], -0.404 - 2 * step, places=12)
        self.assertAlmostEqual(result[1], -0.404 - step, places=12)
        self.assertAlmostEqual(result[5], 0.201, places=12)
        self.assertAlmostEqual(result[8], 0.4 + 2 * step, places=12)

    def test_gap_in_levels_fails(self):
        with self.assertRaises(ExtractError):
            model_extract.all_levels({-1: -0.2, 0: 0.0, 2: 0.4})


class Settling(unittest.TestCase):
    def test_exponential_recovered(self):
        times = np.concatenate([np.linspace(0, 6e-6, 400), [6.1e-6]])
        values = -0.4 + 0.8 * np.exp(-times / 0.45e-6)
        tau = model_extract.settling_tau(times, values, -0.4, -0.8)
        self.assertAlmostEqual(tau, 0.45e-6, delta=0.45e-6 * 1e-3)

    def test_exponential_with_kicks_recovered(self):
        # each kick restarts the tail higher: one slope, one intercept a piece
        times = np.linspace(0, 6e-6, 601)
        error = 0.8 * np.exp(-times / 0.6e-6)
        for moment in (1e-6, 3e-6):
            error = error + np.where(times >= moment, 0.03 * np.exp(-(times - moment) / 0.6e-6), 0.0)
        tau = model_extract.settling_tau(times, 0.4 - error, 0.4, 0.8, breaks=[1e-6, 3e-6])
        self.assertAlmostEqual(tau, 0.6e-6, delta=0.6e-6 * 1e-3)

    def test_no_tail_fails(self):
        times = np.linspace(0, 1e-6, 50)
        with self.assertRaises(ExtractError):
            model_extract.settling_tau(times, np.full(50, 0.4), 0.4, 0.8)

    def test_ramp_recovered(self):
        times = np.linspace(0, 1e-6, 300)
        values = 0.4 - 0.75e6 * times
        self.assertAlmostEqual(model_extract.slew_rate(times, values, 20e-9, 0.5e-6), 0.75e6, delta=1.0)

    def test_rising_ramp_after_a_kick(self):
        times = np.linspace(0, 1e-6, 1001)
        values = np.where(times < 10e-9, -0.4 - 2e6 * times, -0.42 + 1.2e6 * (times - 10e-9))
        self.assertAlmostEqual(model_extract.slew_rate(times, values, 20e-9, 0.5e-6), 1.2e6, delta=1.0)

    def test_window_outside_waveform_fails(self):
        times = np.linspace(0, 1e-6, 100)
        with self.assertRaises(ExtractError):
            model_extract.slew_rate(times, times, 0.9e-6, 1.5e-6)


class Thresholds(unittest.TestCase):
    def decisions(self, thresholds):
        steps = []
        low = [model_extract.ideal_threshold(j) - model_extract.THRESHOLD_SPAN for j in range(8)]
        high = [model_extract.ideal_threshold(j) + model_extract.THRESHOLD_SPAN for j in range(8)]
        for _ in range(model_extract.THRESHOLD_STEPS):
            step = []
            for j in range(8):
                middle = (low[j] + high[j]) / 2
                step.append(middle > thresholds[j])
                if step[-1]:
                    high[j] = middle
                else:
                    low[j] = middle
            steps.append(step)
        return steps

    def test_known_thresholds_recovered(self):
        known = [-0.7112, -0.497, -0.3, -0.1031, 0.0958, 0.3121, 0.5004, 0.6777]
        found, _ = model_extract.bisect_thresholds(self.decisions(known))
        bin_width = 2 * model_extract.THRESHOLD_SPAN / 2 ** model_extract.THRESHOLD_STEPS
        for expected, value in zip(known, found):
            self.assertLessEqual(abs(value - expected), bin_width / 2 + 1e-12)

    def test_threshold_beyond_the_search_fails(self):
        known = [-0.7, -0.5, -0.3, -0.1, 0.1, 0.3, 0.5, 0.75]
        with self.assertRaisesRegex(ExtractError, "threshold 7"):
            model_extract.bisect_thresholds(self.decisions(known))


class Noise(unittest.TestCase):
    def test_known_kt_c(self):
        echoes = model_extract.read_echoes((CASES / "noise.log").read_text(),
                                           ["kelvin", "unit_f", "output_v", "check_v"])
        sample, step = model_extract.noise_figures(echoes)
        expected = math.sqrt(2 * 1.380649e-23 * 300.15 * 1.52e-12 / 1.2e-12 ** 2)
        self.assertAlmostEqual(sample, expected, delta=expected * 1e-9)
        self.assertAlmostEqual(step, math.sqrt(3e-4 ** 2 + expected ** 2), delta=1e-12)

    def test_resistor_without_noise_fails(self):
        echoes = {"kelvin": 300.15, "unit_f": 150e-15, "output_v": 3e-4, "check_v": 1e-7}
        with self.assertRaisesRegex(ExtractError, "rppd"):
            model_extract.noise_figures(echoes)

    def test_missing_echo_fails(self):
        with self.assertRaisesRegex(ExtractError, "check_v"):
            model_extract.read_echoes((CASES / "noise_missing.log").read_text(), ["check_v"])

    def test_nan_echo_fails(self):
        with self.assertRaisesRegex(ExtractError, "output_v"):
            model_extract.read_echoes((CASES / "noise_nan.log").read_text(), ["output_v"])


class Output(unittest.TestCase):
    def test_garbled_waves_fail(self):
        for name in ("garbled_wave.txt", "columns_wave.txt", "backwards_wave.txt", "nan_wave.txt",
                     "empty_wave.txt", "absent_wave.txt"):
            with self.subTest(name), self.assertRaises(ExtractError):
                model_extract.read_wave(CASES / name, 2)

    def test_stopped_transient_fails(self):
        wave = np.array([[0.0, 0.0], [1e-6, 0.1]])
        with self.assertRaisesRegex(ExtractError, "stopped"):
            model_extract.check_reached(wave, 2e-6, "residue")

    def test_failed_ngspice_runs_fail(self):
        circuits = {"unread": "r1 a\n.control\nop\n.endc\n",
                    "unknown": "xdevice a 0 nocell\n.control\nop\n.endc\n"}
        for name, circuit in circuits.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as folder:
                deck = model_extract.write_deck(Path(folder), name, name, CASES / "empty_header.spice", "",
                                                circuit, [])
                with self.assertRaises(ExtractError):
                    model_extract.run_decks([deck], 1)

    def test_parameter_file_round_trip(self):
        names = model_sim.NAMES
        params = {name: index * 0.125 + 0.5 for index, name in enumerate(names)}
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "params.txt"
            model_extract.write_params(path, params)
            self.assertEqual(model_sim.read_params(path), params)
            self.assertEqual(len(path.read_text().splitlines()), 34)

    def test_incomplete_parameters_fail(self):
        params = {name: 1.0 for name in model_sim.NAMES}
        del params["tau_s"]
        with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(ExtractError, "tau_s"):
            model_extract.write_params(Path(folder) / "params.txt", params)

    def test_repeated_parameter_fails(self):
        with self.assertRaisesRegex(model_sim.ModelError, "twice"):
            model_sim.read_params(CASES / "repeated_params.txt")



class Cpu(unittest.TestCase):
    def test_decks_add_up_and_garbled_lines_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "cpu_s.txt").write_text("residue0 57.7\nthreshold 34.4\nunit 0.2\n")
            self.assertAlmostEqual(model_extract.read_cpu(folder), 92.3, places=6)
            (Path(folder) / "cpu_s.txt").write_text("residue0 57.7\nthreshold\n")
            with self.assertRaises(model_extract.ExtractError):
                model_extract.read_cpu(folder)
            (Path(folder) / "cpu_s.txt").write_text("residue0 many\n")
            with self.assertRaises(ValueError):
                model_extract.read_cpu(folder)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(OSError):
                model_extract.read_cpu(folder)

if __name__ == "__main__":
    unittest.main()
