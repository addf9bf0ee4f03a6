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


class SkewTable(unittest.TestCase):
    def points(self):
        # Spacing and I's duty at each run, Q's duty moving the other way
        runs = {"low": (-0.2, 20e-12, 0.40), "down": (-0.03, 24e-12, 0.47), "middle": (0.0, 25e-12, 0.50),
                "step": (0.03, 27e-12, 0.52), "high": (0.2, 31e-12, 0.56)}
        return {name: {"offset_v": offset, "spacing_s": spacing,
                       "duty": {"I": duty, "Q": 1 - duty, "Ib": duty, "Qb": 1 - duty}}
                for name, (offset, spacing, duty) in runs.items()}

    def test_known_table(self):
        print("skew table: five locked runs", flush=True)
        table, filled = model.skew_table(self.points())
        self.assertEqual(filled, [])
        self.assertEqual([round(offset, 3) for offset, _, _ in table], [-0.2, -0.03, 0.0, 0.03, 0.2])
        spacings = [spacing * 1e12 for _, spacing, _ in table]
        for found, expected in zip(spacings, [-5, -1, 0, 2, 6]):
            self.assertAlmostEqual(found, expected, places=6)
        self.assertAlmostEqual(table[0][2]["I"], -0.10, places=9)
        self.assertAlmostEqual(table[0][2]["Q"], 0.10, places=9)
        self.assertAlmostEqual(table[3][2]["Qb"], -0.02, places=9)

    def test_unlocked_end_holds_its_own_side(self):
        points = self.points()
        points["high"] = None
        table, filled = model.skew_table(points)
        self.assertEqual(filled, ["high"])
        self.assertAlmostEqual(table[4][0], 0.2, places=9)
        self.assertAlmostEqual(table[4][1] * 1e12, 2, places=6)
        self.assertAlmostEqual(table[4][2]["I"], 0.02, places=9)
        points = self.points()
        points["low"] = None
        table, filled = model.skew_table(points)
        self.assertEqual(filled, ["low"])
        self.assertAlmostEqual(table[0][1] * 1e12, -1, places=6)
        self.assertAlmostEqual(table[0][2]["Q"], 0.03, places=9)

    def test_unlocked_step_mirrors_the_other(self):
        points = self.points()
        points["down"] = None
        table, filled = model.skew_table(points)
        self.assertEqual(filled, ["down"])
        self.assertAlmostEqual(table[1][1] * 1e12, -2, places=6)
        self.assertAlmostEqual(table[1][2]["I"], -0.02, places=9)

    def test_unlocked_middle_or_steps_fail(self):
        points = self.points()
        points["middle"] = None
        with self.assertRaises(model.BenchError):
            model.skew_table(points)
        points = self.points()
        points["step"] = points["down"] = None
        with self.assertRaises(model.BenchError):
            model.skew_table(points)


class SkewResponse(unittest.TestCase):
    def test_known_time_constant(self):
        print("skew response: 300 ps and 600 ps steps of either sign", flush=True)
        time = np.linspace(0, 6e-9, 6001)
        for tau, sign in ((300e-12, 1), (600e-12, -1)):
            value = 0.3 + sign * 0.003 * np.where(time > 1e-9, 1 - np.exp(-(time - 1e-9) / tau), 0.0)
            self.assertAlmostEqual(blocks.response_time(time, value, 1e-9) / tau, 1, places=2)

    def test_flat_is_none_and_unsettled_fails(self):
        time = np.linspace(0, 4e-9, 4001)
        self.assertIsNone(blocks.response_time(time, np.full_like(time, 0.3), 1e-9))
        ramp = 0.3 + 0.01 * np.clip(time - 1e-9, 0, None) / 3e-9
        with self.assertRaises(blocks.BlockError):
            blocks.response_time(time, ramp, 1e-9)


class Include(unittest.TestCase):
    def test_missing_or_garbled_parameter_fails(self):
        with self.assertRaises(KeyError):
            model.include_text({"corner": "tt", "vdd": 0.7}, "a test")
        with self.assertRaises(model.BenchError):
            model.include_text({"corner": "tt", "vdd": float("nan")}, "a test")

    def test_expected_tau(self):
        # 250 ps output period, 5 fF, 39 ps/V, 2 uA gives 4.0 ns
        duty = {"I": 0.0, "Q": 0.0, "Ib": 0.0, "Qb": 0.0}
        p = {"pump_cq_f": 5e-15, "skew_gain_s_per_v": -39e-12, "pump_current_a": 2e-6, "skew_duty_per_v": duty}
        self.assertAlmostEqual(model.expected_tau(p, 8e9) * 1e9, 4.006, places=3)

    def test_centre_gain(self):
        # Q's duty falling 16%/V against I's 4.6%/V takes 14.25 ps/V off the centre spacing at 8 GHz
        p = {"skew_gain_s_per_v": 29.8e-12, "skew_duty_per_v": {"I": -0.046, "Q": -0.16, "Ib": -0.046, "Qb": -0.16}}
        self.assertAlmostEqual(model.centre_gain(p, 8e9) * 1e12, 15.55, places=2)


class CoupledRing(unittest.TestCase):
    """The model ring alone at the skew's state, with the tt parameters of the logic bench."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        folder = Path(cls.folder.name)
        shutil.copy(ROOT / "tests" / "cases" / "model_params_tt.svh", folder / "model_params.svh")
        sources = [ROOT / "tests" / "cases" / "ring_tb.sv"] + [ROOT / "model" / f"{name}.sv" for name in
                                                              ("forwarded_clock", "skew", "ring", "model_checks")]
        cls.binary = folder / "ring_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-s", "ring_tb", "-I", str(folder), "-o", str(cls.binary)]
                       + [str(path) for path in sources], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_mode(self, *arguments):
        result = subprocess.run(["vvp", "-n", str(self.binary)] + [f"+{item}" for item in arguments],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=True)
        return result.stdout

    def failures(self, text):
        return int(re.search(r"^result failures (\d+)$", text, re.M).group(1))

    def test_locked_curve_matches_the_skew_table(self):
        print("coupled ring: locked spacing and duty at each vq of the skew table", flush=True)
        text = self.run_mode("mode=table")
        number = r"(-?[\d.]+)"
        found = re.findall(rf"^result point(\d) spacing_ps {number} duty {number} {number} {number} {number}", text, re.M)
        table = re.findall(rf"^table point(\d) offset_v \S+ spacing_ps {number} duty {number} {number} {number} "
                           rf"{number}", text, re.M)
        self.assertEqual(len(found), len(table))
        self.assertGreaterEqual(len(found), 5)
        worst_spacing = worst_duty = 0.0
        for model_row, table_row in zip(found, table):
            model_values = [float(value) for value in model_row[1:]]
            table_values = [float(value) for value in table_row[1:]]
            worst_spacing = max(worst_spacing, abs(model_values[0] - table_values[0]))
            # Ib and Qb are timed from a rise after their last fall, so their high time is taken modulo the period
            worst_duty = max(worst_duty, *(abs((got - want + 0.5) % 1.0 - 0.5)
                                           for got, want in zip(model_values[1:], table_values[1:])))
        print(f"coupled ring: worst difference {worst_spacing:.4f} ps of spacing, {worst_duty * 100:.4f}% of duty",
              flush=True)
        self.assertLess(worst_spacing, 0.05)
        self.assertLess(worst_duty, 2e-4)
        self.assertEqual(self.failures(text), 0)

    def test_stages_pushed_apart_break_the_order(self):
        print("coupled ring: stage detune of 0.3 holds the order, 1.5 breaks it", flush=True)
        held = self.run_mode("mode=apart", "detune=0.3")
        self.assertEqual(self.failures(held), 0)
        self.assertLess(abs(float(re.search(r"^result error_cycles (\S+)$", held, re.M).group(1))), 0.25)
        self.assertGreater(self.failures(self.run_mode("mode=apart", "detune=1.5")), 0)

    def test_stop_holds_common_mode_until_kick(self):
        print("coupled ring: stop, then kick and restart after the bias start", flush=True)
        text = self.run_mode("mode=stop")
        self.assertIn("result stop_nodes 1111", text)
        self.assertIn("result stopped_toggles 0 nodes 1111", text)
        self.assertIn("result kick_nodes 0101", text)
        restart = float(re.search(r"^result restart_ps (\S+)$", text, re.M).group(1)) * 1e-12
        bias = float(re.search(r"BIAS_START_S = (\S+);", (ROOT / "tests" / "cases" / "model_params_tt.svh")
                               .read_text()).group(1))
        self.assertGreaterEqual(restart, bias)
        self.assertLess(restart, bias + 1e-9)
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
