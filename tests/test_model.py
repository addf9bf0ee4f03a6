"""Known-answer tests of the model bench's fits and readers."""

import math
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from ourquad import blocks, measure  # noqa: E402
import model  # noqa: E402


def separable(range_code, band):
    return 3.0e9 * 1.1 ** range_code / 1.054 ** band


class RingTable(unittest.TestCase):
    def measured(self):
        states = [(r, 8) for r in range(8)] + [(3, b) for b in range(16)] + [(0, 15), (7, 0)]
        return {state: separable(*state) for state in states}

    def test_fit_recovers_unmeasured_states(self):
        print("ring table: separable fit from 25 states", flush=True)
        table, worst = model.fit_table(self.measured())
        self.assertLess(worst, 1e-9)
        self.assertEqual(len(table), 128)
        self.assertAlmostEqual(table[(6, 13)] / separable(6, 13), 1, places=9)
        self.assertAlmostEqual(table[(1, 2)] / separable(1, 2), 1, places=9)

    def test_measured_values_stand(self):
        measured = self.measured()
        measured[(7, 0)] *= 1.02
        table, worst = model.fit_table(measured)
        self.assertEqual(table[(7, 0)], measured[(7, 0)])
        self.assertGreater(worst, 0.005)

    def test_missing_band_fails(self):
        measured = {state: value for state, value in self.measured().items() if state[1] != 11}
        with self.assertRaises(model.BenchError):
            model.fit_table(measured)

    def test_garbled_frequency_fails(self):
        measured = self.measured()
        measured[(3, 4)] = float("nan")
        with self.assertRaises(model.BenchError):
            model.fit_table(measured)
        measured[(3, 4)] = -1.0
        with self.assertRaises(model.BenchError):
            model.fit_table(measured)

    def test_lock_interpolates_in_range_code(self):
        table = {(r, b): separable(r, b) for r in range(8) for b in range(16)}
        lock = model.lock_table({(0, 15): 0.18, (7, 0): 0.06, (5, 8): 0.08}, table)
        self.assertAlmostEqual(lock[(0, 3)], 0.18)
        self.assertAlmostEqual(lock[(6, 9)], 0.07)
        self.assertAlmostEqual(lock[(1, 0)], 0.18 - 0.10 / 5)
        shift = model.lock_table({(0, 15): -0.04, (7, 0): -0.02}, table, signed=True)
        self.assertAlmostEqual(shift[(7, 5)], -0.02)
        with self.assertRaises(model.BenchError):
            model.lock_table({(0, 0): 1.5}, table)
        with self.assertRaises(model.BenchError):
            model.lock_table({(0, 0): -0.1}, table)


class PumpFit(unittest.TestCase):
    def test_known_pump(self):
        print("pump fit: 2 uA, -10 nA offset, 5 fF", flush=True)
        current, offset, cq = 2e-6, -10e-9, 5e-15
        skew, period = 5e-12, 250e-12
        gain = 4 * skew / period
        late_a = -(current * gain + offset)
        early_a = -(-current * gain + offset)
        slope = (current * gain + offset) / cq
        found = blocks.pump_fit(late_a, early_a, slope, skew, period)
        self.assertAlmostEqual(found[0] / current, 1, places=9)
        self.assertAlmostEqual(found[1] / offset, 1, places=9)
        self.assertAlmostEqual(found[2] / cq, 1, places=9)

    def test_reversed_pump(self):
        print("pump fit: a pump that acts the wrong way, -2 uA, 5 fF", flush=True)
        current, offset, cq = -2e-6, 10e-9, 5e-15
        skew, period = 5e-12, 250e-12
        gain = 4 * skew / period
        late_a = -(current * gain + offset)
        early_a = -(-current * gain + offset)
        slope = (current * gain + offset) / cq
        found = blocks.pump_fit(late_a, early_a, slope, skew, period)
        self.assertAlmostEqual(found[0] / current, 1, places=9)
        self.assertAlmostEqual(found[2] / cq, 1, places=9)

    def test_inconsistent_slope_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.pump_fit(1e-7, -1e-7, 1e7, 5e-12, 250e-12)
        with self.assertRaises(blocks.BlockError):
            blocks.pump_fit(-1e-7, 1e-7, -1e7, 5e-12, 250e-12)


class BufferFit(unittest.TestCase):
    def test_known_steps(self):
        print("buffer fit: 0.5 ps rise step, 0.4 ps fall step, 1 ps late fall", flush=True)
        period = 250e-12
        base = 0.5 + 1e-12 / period
        offset, rise, fall = blocks.buffer_fit(0.5, base, base + 8 * 0.5e-12 / period, base + 8 * 0.4e-12 / period,
                                               period)
        self.assertAlmostEqual(offset * 1e12, 1.0, places=9)
        self.assertAlmostEqual(rise * 1e12, 0.5, places=9)
        self.assertAlmostEqual(fall * 1e12, 0.4, places=9)

    def test_backwards_trim_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.buffer_fit(0.5, 0.5, 0.49, 0.51, 250e-12)

    def test_edge_duty(self):
        rises = np.arange(10) * 250e-12
        edges = measure.Edges(rises, rises + 100e-12)
        self.assertAlmostEqual(blocks.edge_duty(edges, 0, 2.3e-9, 250e-12), 0.4)
        broken = measure.Edges(rises, (rises + 100e-12)[::2])
        with self.assertRaises(blocks.BlockError):
            blocks.edge_duty(broken, 0, 2.3e-9, 250e-12)


class DutyFilterFit(unittest.TestCase):
    def test_known_scale(self):
        print("duty filter fit: sections 1.2 times nominal", flush=True)
        nominal = (1 / 8e-9, 1 / 8e-9, 1 / 8e-9)
        time = np.linspace(0, 120e-9, 2000)
        response = blocks.two_section_step(time, *(rate / 1.2 for rate in nominal))
        scale, residual = blocks.duty_time_scale(time, response, nominal)
        self.assertAlmostEqual(scale, 1.2, places=4)
        self.assertLess(residual, 1e-6)

    def test_step_response_shape(self):
        # Two equal loaded sections: slow pole at 0.382 / RC
        time = np.array([0.0, 1e-3, 200e-9])
        value = blocks.two_section_step(time, 1 / 8e-9, 1 / 8e-9, 1 / 8e-9)
        self.assertAlmostEqual(value[0], 0.0)
        self.assertAlmostEqual(value[2], 1.0, places=3)
        late = blocks.two_section_step(np.array([80e-9]), 1 / 8e-9, 1 / 8e-9, 1 / 8e-9)[0]
        slow = (3 - math.sqrt(5)) / 2 / 8e-9
        fast = (3 + math.sqrt(5)) / 2 / 8e-9
        self.assertAlmostEqual(1 - late, fast / (fast - slow) * math.exp(-slow * 80e-9), places=6)

    def test_unsettled_or_garbled_fails(self):
        time = np.linspace(0, 20e-9, 200)
        response = blocks.two_section_step(time, 1 / 8e-9, 1 / 8e-9, 1 / 8e-9)
        with self.assertRaises(blocks.BlockError):
            blocks.duty_time_scale(time, response, (1 / 8e-9,) * 3)
        with self.assertRaises(blocks.BlockError):
            blocks.duty_time_scale(time[:5], response[:5], (1 / 8e-9,) * 3)


class SettleTime(unittest.TestCase):
    def test_known_settling(self):
        time = np.linspace(0, 40e-9, 4001)
        value = np.where(time > 2e-9, 0.3 * (1 - np.exp(-(time - 2e-9) / 1e-9)), 0.0)
        found = blocks.settle_time(time, value, 2e-9, 0.01)
        self.assertAlmostEqual(found * 1e9, math.log(100), delta=0.02)

    def test_flat_fails(self):
        time = np.linspace(0, 40e-9, 100)
        with self.assertRaises(blocks.BlockError):
            blocks.settle_time(time, np.zeros(100), 2e-9, 0.01)


class FinePwl(unittest.TestCase):
    def points(self, text, vdd=0.7):
        words = text[len("pwl("):-1].split()
        times = [float(word) for word in words[0::2]]
        values = [eval(word.strip("{}").replace("vdd", repr(vdd))) for word in words[1::2]]
        return np.array(times), np.array(values)

    def test_rising_edge_on_the_ramp(self):
        times, values = self.points(blocks.fine_pwl(2e-9, 20e-12, "0", "vdd", 100e-12))
        self.assertEqual(list(times[:2]), [0.0, 2e-9])
        self.assertTrue(np.allclose(np.diff(times[1:]), 1e-12))
        self.assertAlmostEqual(times[-1], 2.12e-9, delta=1e-15)
        expected = 0.7 * np.clip((times - 2e-9) / 20e-12, 0, 1)
        self.assertTrue(np.allclose(values, expected, atol=1e-9))
        self.assertAlmostEqual(float(np.interp(2.01e-9, times, values)), 0.35)

    def test_falling_edge_from_zero(self):
        times, values = self.points(blocks.fine_pwl(0, 4e-12, "vdd/2", "vdd/2-0.02"))
        self.assertEqual(len(times), 5)
        self.assertTrue(np.allclose(values, [0.35, 0.345, 0.34, 0.335, 0.33]))


class Readers(unittest.TestCase):
    def test_deck_figures(self):
        text = "ourquad: late_a = -1.5e-07\nourquad: early_a = 1.2e-07\n"
        self.assertEqual(blocks.figures(text, ("late_a",), "pump"), {"late_a": -1.5e-07})
        for bad in ("ourquad: late_a = \n", "ourquad: late_a = abc\n", text + text, ""):
            with self.assertRaises(blocks.BlockError):
                blocks.figures(bad, ("late_a",), "pump")

    def test_case_results(self):
        good = "\n".join(f"result {key} 1" for key in ("lock_us", "lock", "band_fail", "lock_rises", "lock_glitches",
                                                       "assertion_failures", "end_us"))
        self.assertEqual(model.parse_results(good, "cold")["lock_us"], 1.0)
        for bad in (good.replace("result lock 1", ""), good + "\nresult range", good + "\nresult range x",
                    good + "\nmodel: error: the case ran past 20 us"):
            with self.assertRaises(model.BenchError):
                model.parse_results(bad, "cold")

    def test_edges(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "edges.txt"
            path.write_text("I 0\nQ 62.5\nrelease 100\n")
            edges, release = model.read_edges(path)
            self.assertAlmostEqual(release, 100e-12)
            self.assertAlmostEqual(edges["Q"].rise[0], 62.5e-12)
            path.write_text("I 0\nQ x\nrelease 100\n")
            with self.assertRaises(model.BenchError):
                model.read_edges(path)
            path.write_text("I 0\n")
            with self.assertRaises(model.BenchError):
                model.read_edges(path)
            with self.assertRaises(model.BenchError):
                model.read_edges(Path(folder) / "missing.txt")


PERIOD = 250e-12
NO_OFFSET = {phase: 0.0 for phase in model.PHASES}


def synthetic_table(levels, delay_a, delay_b, duty=None):
    duty = duty or {phase: [0.5] * len(levels) for phase in model.PHASES}
    return model.qdelay_table(levels, delay_a, delay_b, duty, NO_OFFSET, PERIOD)


def synthetic_parameters(table, gain):
    """Return a whole parameter set: a separable ring table and plain block figures around the given qdelay table."""
    states = [(r, b) for r in range(model.RANGES) for b in range(model.BANDS)]
    frequencies = {state: separable(*state) for state in states}
    state = min(states, key=lambda item: abs(frequencies[item] - 4e9))
    return {"corner": "tt", "vdd": 0.7, "vref_v": 0.35, "ring_rst_fall_s": 50e-9, "bias_settle_s": 20e-9,
            "qdelay_state": state, "qdelay_table": table, "skew_gain_s_per_v": gain,
            "pump_current_a": -1e-6, "pump_offset_a": 0.0, "pump_cq_f": 10e-15, "pump_reset_v": 0.35,
            "buffer_delay_s": {phase: 30e-12 for phase in model.PHASES}, "duty_rc_s": [5e-9] * 3,
            "monitor_rc_s": [8e-9] * 3, "rdac_mid_v": 0.35, "rdac_step_v": 0.7 / 1024, "comparator_offset_v": 0.0,
            "fall_offset_s": NO_OFFSET, "trim_rise_step_s": {phase: 0.6e-12 for phase in model.PHASES},
            "trim_fall_step_s": {phase: 0.6e-12 for phase in model.PHASES},
            "measured_states": states, "lock_states": [state], "free_running_hz": frequencies,
            "lock_half_range": {item: 0.045 for item in states}, "injection_shift": {item: 0.0 for item in states}}


class QdelayTable(unittest.TestCase):
    def test_known_table(self):
        print("qdelay table: three levels, the buffers' own duty taken off", flush=True)
        duty = {"I": [0.52, 0.51, 0.50], "Q": [0.48, 0.49, 0.50], "Ib": [0.5] * 3, "Qb": [0.5] * 3}
        offset = {"I": 5e-12, "Q": -2.5e-12, "Ib": 0.0, "Qb": 0.0}
        table = model.qdelay_table([0.15, 0.35, 0.55], [60e-12, 50e-12, 40e-12], [40e-12, 50e-12, 60e-12], duty,
                                   offset, PERIOD)
        self.assertEqual([point["level_v"] for point in table], [0.15, 0.35, 0.55])
        self.assertAlmostEqual(table[0]["duty"]["I"], 0.50, places=12)
        self.assertAlmostEqual(table[0]["duty"]["Q"], 0.49, places=12)
        self.assertAlmostEqual(model.centre_spacing(table[0]) * 1e12, -20, places=9)
        self.assertAlmostEqual(model.centre_spacing(table[2]) * 1e12, 20, places=9)

    def test_garbled_runs_fail(self):
        good = ([0.15, 0.35], [50e-12, 50e-12], [50e-12, 50e-12])
        cases = {"falling levels": ([0.35, 0.15], *good[1:]),
                 "one level": ([0.35], [50e-12], [50e-12]),
                 "short column": (good[0], [50e-12], good[2]),
                 "not a number": (good[0], [50e-12, float("nan")], good[2]),
                 "negative delay": (good[0], [50e-12, -1e-12], good[2])}
        for name, (levels, delay_a, delay_b) in cases.items():
            with self.subTest(name), self.assertRaises(model.BenchError):
                synthetic_table(levels, delay_a, delay_b, {phase: [0.5] * len(levels) for phase in model.PHASES})
        with self.assertRaises(model.BenchError):
            model.qdelay_table(*good, {"I": [0.5, 0.5]}, NO_OFFSET, PERIOD)
        with self.assertRaises(model.BenchError):
            synthetic_table(*good, {phase: [0.5, 1.5] for phase in model.PHASES})


class CentreGain(unittest.TestCase):
    def test_known_gain_in_each_segment(self):
        print("centre gain: 100 ps/V below 0.35 V and 50 ps/V above, of either sign", flush=True)
        for sign in (1, -1):
            table = synthetic_table([0.15, 0.35, 0.55], [50e-12, 50e-12, 50e-12],
                                    [50e-12 - sign * 20e-12, 50e-12, 50e-12 + sign * 10e-12])
            self.assertAlmostEqual(model.centre_gain(table, 0.25) * 1e12, sign * 100, places=6)
            self.assertAlmostEqual(model.centre_gain(table, 0.45) * 1e12, sign * 50, places=6)
            self.assertAlmostEqual(model.centre_gain(table, 0.05) * 1e12, sign * 100, places=6)
            self.assertAlmostEqual(model.centre_gain(table, 0.65) * 1e12, sign * 50, places=6)

    def test_loop_sign_and_time_constant(self):
        print("loop sign: the pump's sign against the gain's; 250 ps, 10 fF, 50 ps/V, 2 uA gives 6.25 ns", flush=True)
        for current, gain, negative in ((2e-6, -50e-12, True), (-2e-6, 50e-12, True),
                                        (2e-6, 50e-12, False), (-2e-6, -50e-12, False)):
            p = {"pump_current_a": current, "skew_gain_s_per_v": gain, "pump_cq_f": 10e-15}
            self.assertEqual(model.loop_negative(p), negative)
            self.assertAlmostEqual(model.expected_tau(p, 8e9) * 1e9, 6.25, places=9)


class TopWiring(unittest.TestCase):
    def test_pump_deck_wires_the_detector_as_the_top(self):
        print("pump deck: the detector reaches the pump's up and dn as in circuits/ourquad.sp", flush=True)
        _, top = blocks.top_nets("Xqpump")
        setup = type("Setup", (), {"header": "header.spice", "netlist": "cells.spice"})()
        deck = blocks.pump_deck(setup, "late", 3)
        line = next(text for text in deck if text.startswith("Xqpump "))
        ports, _ = blocks.subcircuit("qpump")
        nets = dict(zip(ports, line.split()[1:-1]))
        self.assertEqual((nets["up"], nets["dn"]), (top["up"], top["dn"]))
        bias = next(text for text in deck if text.startswith("Xbias ")).split()
        _, bias_top = blocks.top_nets("Xbias")
        ranges = [bias[1 + list(bias_top).index(port)] for port in bias_top if bias_top[port].startswith("range_t")]
        self.assertEqual(ranges, ["vdd"] * 3 + ["0"] * 4)

    def test_missing_instance_fails(self):
        with self.assertRaises(blocks.BlockError):
            blocks.top_nets("Xnothing")


class Include(unittest.TestCase):
    def test_missing_or_garbled_parameter_fails(self):
        with self.assertRaises(KeyError):
            model.include_text({"corner": "tt", "vdd": 0.7}, "a test")
        table = synthetic_table([0.15, 0.55], [50e-12, 50e-12], [50e-12, 50e-12])
        p = synthetic_parameters(table, 0.0)
        p["vdd"] = float("nan")
        with self.assertRaises(model.BenchError):
            model.include_text(p, "a test")


class CoupledRing(unittest.TestCase):
    """The model ring and qdelay cells alone, locked at the include's state, on made-up tables."""

    def compile(self, folder, table, gain):
        (folder / "model_params.svh").write_text(model.include_text(synthetic_parameters(table, gain), "a test"))
        sources = [ROOT / "tests" / "cases" / "ring_tb.sv"] + [ROOT / "model" / f"{name}.sv" for name in
                                                              ("forwarded_clock", "qdelay", "ring", "model_checks")]
        binary = folder / "ring_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "ring_tb", "-I", str(folder), "-o", str(binary)]
                       + [str(path) for path in sources], check=True)
        return binary

    def run_mode(self, binary, *arguments):
        result = subprocess.run(["vvp", "-n", str(binary)] + [f"+{item}" for item in arguments],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=True)
        return result.stdout

    def failures(self, text, name="failures"):
        return int(re.search(rf"^result {name} (\d+)$", text, re.M).group(1))

    def test_locked_outputs_match_the_table(self):
        print("coupled ring: spacing and duty at the cells' outputs at each level of a made-up table", flush=True)
        duty = {"I": [0.47, 0.50, 0.52], "Q": [0.53, 0.50, 0.49], "Ib": [0.50, 0.51, 0.50], "Qb": [0.50, 0.50, 0.48]}
        table = synthetic_table([0.15, 0.35, 0.55], [70e-12, 60e-12, 50e-12], [50e-12, 60e-12, 70e-12], duty)
        with tempfile.TemporaryDirectory() as name:
            text = self.run_mode(self.compile(Path(name), table, 100e-12), "mode=table")
        number = r"(-?[\d.]+)"
        found = re.findall(rf"^result point(\d) spacing_ps {number} duty {number} {number} {number} {number}", text, re.M)
        expected = re.findall(rf"^table point(\d) level_v \S+ spacing_ps {number} duty {number} {number} {number} "
                              rf"{number}", text, re.M)
        self.assertEqual(len(found), 3)
        self.assertEqual(len(expected), 3)
        worst_spacing = worst_duty = 0.0
        for model_row, table_row in zip(found, expected):
            model_values = [float(value) for value in model_row[1:]]
            table_values = [float(value) for value in table_row[1:]]
            worst_spacing = max(worst_spacing, abs(model_values[0] - table_values[0]))
            # Ib and Qb are timed from a rise after their last fall, so their high time is taken modulo the period
            worst_duty = max(worst_duty, *(abs((got - want + 0.5) % 1.0 - 0.5)
                                           for got, want in zip(model_values[1:], table_values[1:])))
        print(f"coupled ring: worst difference {worst_spacing:.4f} ps of spacing, {worst_duty * 100:.4f}% of duty",
              flush=True)
        # The first level's rising-edge spacing is -20 ps less 7.5 ps of duty, the last's +20 ps less -3.75 ps
        self.assertAlmostEqual(float(found[0][1]), -27.5, delta=0.05)
        self.assertAlmostEqual(float(found[2][1]), 23.75, delta=0.05)
        self.assertLess(worst_spacing, 0.05)
        self.assertLess(worst_duty, 2e-4)
        self.assertEqual(self.failures(text), 0)
        self.assertEqual(self.failures(text, "ring_failures"), 0)

    def test_cells_pushed_apart_break_the_order(self):
        print("coupled ring: cell B 100 ps behind cell A breaks the outputs' order, the ring's holds", flush=True)
        table = synthetic_table([0.15, 0.55], [50e-12, 30e-12], [50e-12, 130e-12])
        with tempfile.TemporaryDirectory() as name:
            text = self.run_mode(self.compile(Path(name), table, 250e-12), "mode=table")
        self.assertGreater(self.failures(text), 0)
        self.assertEqual(self.failures(text, "ring_failures"), 0)

    def test_stop_holds_common_mode_until_kick(self):
        print("coupled ring: stop, then kick and restart after the bias start", flush=True)
        table = synthetic_table([0.15, 0.55], [50e-12, 50e-12], [50e-12, 50e-12])
        with tempfile.TemporaryDirectory() as name:
            text = self.run_mode(self.compile(Path(name), table, 0.0), "mode=stop")
        self.assertIn("result stop_nodes 1111", text)
        self.assertIn("result stopped_toggles 0 nodes 1111", text)
        self.assertIn("result kick_nodes 0101", text)
        restart = float(re.search(r"^result restart_ps (\S+)$", text, re.M).group(1)) * 1e-12
        self.assertGreaterEqual(restart, 50e-9)
        self.assertLess(restart, 50e-9 + 1e-9)
        self.assertIn("result restarted spacing_ps", text)
        self.assertEqual(self.failures(text), 0)


class LockAgainstLimits(unittest.TestCase):
    """The testbench's own check of lock against the monitor registers, on the real logic and a planted copy."""

    def compile(self, folder, patch=None):
        shutil.copytree(ROOT / "model", folder / "model")
        shutil.copytree(ROOT / "logic", folder / "logic")
        shutil.copy(ROOT / "tests" / "cases" / "model_params_tt.svh", folder / "model_params.svh")
        if patch:
            subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=folder, check=True)
        model_files = sorted((folder / "model").glob("*.sv"), key=lambda path: path.name != "rc_sections.sv")
        logic_files = sorted((folder / "logic").glob("*.sv"), key=lambda path: not path.name.endswith("_pkg.sv"))
        binary = folder / "model.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "ourquad_model_tb", "-I", str(folder), "-o", str(binary)]
                       + [str(path) for path in model_files + logic_files], check=True)
        return binary

    def cold_start(self, binary):
        # Limits of 2 codes put every reading out of its limit, so the logic must never hold lock
        result = subprocess.run(["vvp", "-n", str(binary), "+stop_us=24", "+case=cold", "+ghz=8.0", "+limit_us=6",
                                 "+limit_duty=2", "+limit_quad=2"], stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, check=True)
        values = dict(re.findall(r"^result (\S+) (\S+)$", result.stdout, re.M))
        return float(values["lock_us"]), int(values["assertion_failures"])

    def test_real_logic_passes_and_planted_fault_fails(self):
        print("lock against limits: cold start at 8 GHz with 2-code limits, real logic and planted fault", flush=True)
        with tempfile.TemporaryDirectory() as name:
            folder = Path(name)
            lock_us, failures = self.cold_start(self.compile(folder / "real"))
            self.assertLess(lock_us, 0)
            self.assertEqual(failures, 0)
            lock_us, failures = self.cold_start(self.compile(folder / "planted",
                                                             ROOT / "tests" / "cases" / "lock_ignores_monitor.patch"))
            print(f"lock against limits: planted fault locked at {lock_us:.3f} us, {failures} assertion failures",
                  flush=True)
            self.assertGreater(failures, 0)


if __name__ == "__main__":
    unittest.main()
