"""Known-answer tests for the skew curve and the behavioural ring."""

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure, settle  # noqa: E402

PS = 1e-12
PERIOD = 250e-12
MIDDLE = 0.35
OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)


def synthetic(rise_gain, duty_gain=0.0, null=0.0, detector=True, offsets=OFFSETS, bent=1.0):
    """Return curve levels of made-up cells: rise_gain s/V on Q's and Qb's rising edges, duty_gain %/V up on
    Q and Qb and down on I and Ib, the centre error zero at null V from mid-rail; bent scales the gain above
    mid-rail."""
    levels = []
    for offset in offsets:
        vq = MIDDLE + offset
        scale = bent if offset > 0 else 1.0
        rise = rise_gain * (offset - null) * scale
        move = duty_gain * (offset - null) * scale
        duty = {"I": 50 - move, "Q": 50 + move, "Ib": 50 - move, "Qb": 50 + move}
        spacings = {"I-Q": rise, "Q-Ib": -rise, "Ib-Qb": rise, "Qb-I": -rise}
        error = settle.centre_error(spacings, duty, PERIOD)
        levels.append(settle.Level(vq, spacings, duty, PERIOD, 200 * error / PERIOD if detector else None))
    return levels


class CurveTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nsettle: skew curve", flush=True)

    def test_gains_recovered(self):
        # 40 ps/V on the rising edge, and 2%/V each way on duty adds 2.5 ps/V on the centres
        curve = settle.Curve(synthetic(40 * PS, 1.0), MIDDLE)
        self.assertAlmostEqual(curve.gain(MIDDLE, "rise") / PS, 40.0, places=6)
        self.assertAlmostEqual(curve.gain(MIDDLE, "centre") / PS, 42.5, places=6)
        self.assertAlmostEqual(curve.gain(MIDDLE, "error") / PS, 42.5, places=6)

    def test_sign_swapped(self):
        curve = settle.Curve(synthetic(-40 * PS), MIDDLE)
        self.assertAlmostEqual(curve.gain(MIDDLE + 0.15) / PS, -40.0, places=6)
        self.assertTrue(curve.one_sign())

    def test_factor_two(self):
        curve = settle.Curve(synthetic(80 * PS), MIDDLE)
        self.assertAlmostEqual(curve.gain(MIDDLE - 0.15) / PS, 80.0, places=6)

    def test_spread_and_sign_change(self):
        curve = settle.Curve(synthetic(30 * PS, bent=3.5), MIDDLE)
        self.assertAlmostEqual(curve.gain_ratio(), 3.5, places=6)
        self.assertTrue(curve.one_sign())
        curve = settle.Curve(synthetic(30 * PS, bent=-1.0), MIDDLE)
        self.assertFalse(curve.one_sign())

    def test_reach(self):
        # 65 ps/V over 0.2 V each way is 13 ps, counted from the balance
        curve = settle.Curve(synthetic(65 * PS), MIDDLE)
        low, high = curve.reach(MIDDLE)
        self.assertAlmostEqual(low / PS, -13.0, places=6)
        self.assertAlmostEqual(high / PS, 13.0, places=6)
        low, high = curve.reach(MIDDLE + 0.1)
        self.assertAlmostEqual(low / PS, -19.5, places=6)
        self.assertAlmostEqual(high / PS, 6.5, places=6)

    def test_balance_from_detector(self):
        # The detector's zero sits 37 mV above mid-rail, either sign of gain
        for gain in (40 * PS, -25 * PS):
            balance, source = settle.Curve(synthetic(gain, null=0.037), MIDDLE).balance()
            self.assertAlmostEqual(balance, MIDDLE + 0.037, places=6)
            self.assertIn("detector", source)

    def test_balance_detector_offset_against_centres(self):
        # A detector 0.5% up at every level balances where the centres are 0.5% of T/2 early
        levels = [level._replace(detector=level.detector + 0.5) for level in synthetic(40 * PS)]
        balance, _ = settle.Curve(levels, MIDDLE).balance()
        self.assertAlmostEqual(balance, MIDDLE - 0.005 * PERIOD / 2 / (40 * PS), places=6)

    def test_balance_from_centres(self):
        balance, source = settle.Curve(synthetic(40 * PS, null=-0.061, detector=False), MIDDLE).balance()
        self.assertAlmostEqual(balance, MIDDLE - 0.061, places=6)
        self.assertIn("centres", source)

    def test_no_balance_fails(self):
        with self.assertRaises(settle.FitError):
            settle.Curve(synthetic(40 * PS, null=0.3), MIDDLE).balance()

    def test_balance_with_trims(self):
        # Q's centre 1 ps late and Qb's 1 ps late move the error 1 ps, so a 40 ps/V curve moves 25 mV down
        curve = settle.Curve(synthetic(40 * PS), MIDDLE)
        moves = {"I": (0.0, 0.0), "Q": (1 * PS, 1 * PS), "Ib": (0.0, 0.0), "Qb": (0.5 * PS, 1.5 * PS)}
        self.assertAlmostEqual(curve.balance_with(MIDDLE, moves), MIDDLE - 0.025, places=6)
        moves = {"I": (1 * PS, 1 * PS), "Q": (0.0, 0.0), "Ib": (2 * PS, 0.0), "Qb": (0.0, 0.0)}
        self.assertAlmostEqual(curve.balance_with(MIDDLE, moves), MIDDLE + 0.025, places=6)

    def test_trim_moves(self):
        moves = settle.trim_moves({"I": (14, 19), "Q": (16, 16), "Ib": (17, 16), "Qb": (16, 15)},
                                  {phase: (16, 16) for phase in settle.PHASES},
                                  {phase: 0.5 * PS for phase in settle.PHASES},
                                  {phase: 0.6 * PS for phase in settle.PHASES})
        self.assertAlmostEqual(moves["I"][0] / PS, -1.0)
        self.assertAlmostEqual(moves["I"][1] / PS, 1.8)
        self.assertAlmostEqual(moves["Ib"][0] / PS, 0.5)
        self.assertAlmostEqual(moves["Qb"][1] / PS, -0.6)

    def test_duty_at_balance(self):
        curve = settle.Curve(synthetic(40 * PS, 2.0), MIDDLE)
        duty = curve.duty_at(MIDDLE + 0.05)
        self.assertAlmostEqual(duty["Q"], 50.1, places=6)
        self.assertAlmostEqual(duty["I"], 49.9, places=6)

    def test_preset_full_step(self):
        # 80 ps/V above mid-rail reaches +10 ps 0.125 V up, nearer than -10 ps 0.25 V down at 40 ps/V
        curve = settle.Curve(synthetic(40 * PS, bent=2.0), MIDDLE)
        level, move, beyond = curve.preset(MIDDLE, 10 * PS, (0.05, 0.65))
        self.assertAlmostEqual(level, MIDDLE + 0.125, places=3)
        self.assertAlmostEqual(move / PS, 10.0, places=2)
        self.assertFalse(beyond)

    def test_preset_beyond_levels(self):
        # 20 ps/V above mid-rail can't reach +10 ps inside the limits, so -10 ps is taken at 0.12 V, on the
        # lowest segment's 40 ps/V extended past the 0.15 V level
        curve = settle.Curve(synthetic(40 * PS, bent=0.5), MIDDLE)
        level, move, beyond = curve.preset(MIDDLE + 0.04, 10 * PS, (0.05, 0.65))
        self.assertAlmostEqual(level, 0.12, places=3)
        self.assertAlmostEqual(move / PS, -10.0, places=2)
        self.assertTrue(beyond)

    def test_preset_inside(self):
        curve = settle.Curve(synthetic(-80 * PS), MIDDLE)
        level, move, beyond = curve.preset(MIDDLE, 10 * PS, (0.05, 0.65))
        self.assertAlmostEqual(abs(level - MIDDLE), 0.125, places=3)
        self.assertAlmostEqual(abs(move) / PS, 10.0, places=2)
        self.assertFalse(beyond)

    def test_preset_largest_within_limits(self):
        # 20 ps/V holds 6 ps at the upper limit 0.3 V away and 5 ps at the lower one, so the upper is taken
        curve = settle.Curve(synthetic(20 * PS), MIDDLE)
        level, move, _ = curve.preset(MIDDLE, 10 * PS, (MIDDLE - 0.25, MIDDLE + 0.3))
        self.assertAlmostEqual(level, MIDDLE + 0.3, places=3)
        self.assertAlmostEqual(move / PS, 6.0, places=2)
        level, move, _ = curve.preset(MIDDLE, 10 * PS, (MIDDLE - 0.3, MIDDLE + 0.25))
        self.assertAlmostEqual(level, MIDDLE - 0.3, places=3)
        self.assertAlmostEqual(move / PS, -6.0, places=2)

    def test_garbled_inputs_fail(self):
        levels = synthetic(30 * PS)
        broken = levels[2]._replace(duty={"I": 50.0, "Q": 50.0, "Ib": 50.0})
        with self.assertRaises(settle.FitError):
            settle.Curve(levels[:2] + [broken] + levels[3:], MIDDLE)
        broken = levels[2]._replace(spacings=dict(levels[2].spacings, **{"I-Q": float("nan")}))
        with self.assertRaises(settle.FitError):
            settle.Curve(levels[:2] + [broken] + levels[3:], MIDDLE)
        broken = levels[2]._replace(detector=float("inf"))
        with self.assertRaises(settle.FitError):
            settle.Curve(levels[:2] + [broken] + levels[3:], MIDDLE)
        with self.assertRaises(settle.FitError):
            settle.Curve(levels + [levels[0]], MIDDLE)
        with self.assertRaises(settle.FitError):
            settle.Curve(levels[:2], MIDDLE)
        with self.assertRaises(settle.FitError):
            settle.Curve(levels, MIDDLE).preset(MIDDLE, -1 * PS, (0.05, 0.65))


class HighFractionTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nsettle: detector duty", flush=True)

    def wave(self, duty):
        # A 125 ps trapezoid, 10 ps edges, high for duty of the period at mid-swing
        time = np.arange(0, 2e-9, 1e-12)
        phase = (time % 125e-12) / 125e-12
        level = np.clip(np.minimum((phase - 0.1) / 0.08, (0.1 + duty - phase) / 0.08) + 0.5, 0, 1)
        return time, 0.7 * level

    def test_known_duty(self):
        for duty in (0.3, 0.55):
            time, wave = self.wave(duty)
            fraction = settle.high_fraction(time, wave, 0.35, (0.5e-9, 1.5e-9))
            self.assertAlmostEqual(fraction, duty, delta=0.002)

    def test_window_outside_fails(self):
        time, wave = self.wave(0.5)
        with self.assertRaises(settle.FitError):
            settle.high_fraction(time, wave, 0.35, (1.5e-9, 2.5e-9))
        with self.assertRaises(settle.FitError):
            settle.high_fraction(time, wave, 0.35, (1.0e-9, 0.5e-9))


class BehaviouralRingTest(unittest.TestCase):
    """A 4 ns ngspice run of the behavioural ring alone, repeating one cycle of made-up nodes."""

    @classmethod
    def setUpClass(cls):
        print("\nsettle: behavioural ring in ngspice", flush=True)
        time = np.arange(0, 1e-9, 1e-12)
        start = 0.3e-9 + 17e-12
        nodes = {}
        for node, (delay, duty) in {"a_p": (0.0, 0.52), "b_p": (0.25, 0.5), "a_n": (0.5, 0.48),
                                    "b_n": (0.75, 0.5)}.items():
            phase = ((time - start) / PERIOD - delay) % 1
            nodes[node] = 0.7 * np.clip(np.minimum(phase / 0.1, (duty - phase) / 0.1 + 0.5), 0, 1)
        cycle = settle.ring_cycle(time, nodes, start, PERIOD)
        text = ["* Behavioural ring alone", settle.behavioural_ring(cycle, 4e9, start),
                "Vdd vdd 0 0.7", "Xring " + " ".join(cycle) + " vdd 0 behavioural_ring"]
        text += [f"Cload_{node} {node} 0 1f" for node in cycle]
        text += [".control", "tran 1p 4n 0 1p", "set wr_singlescale", "set wr_vecnames",
                 "wrdata waves.txt v(a_p) v(b_p) v(a_n) v(b_n)", ".endc", ".end"]
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "ring.sp").write_text("\n".join(text) + "\n")
            Path(folder, ".spiceinit").write_text("set num_threads=1\n")
            environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
            result = subprocess.run(["ngspice", "-b", "ring.sp"], cwd=folder, env=environment,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            if result.returncode != 0:
                raise AssertionError(f"ngspice exited with {result.returncode}:\n{result.stdout[-2000:]}")
            waves = measure.read_wrdata(Path(folder, "waves.txt"), ["v(a_p)", "v(b_p)", "v(a_n)", "v(b_n)"])
        names = {"I": "v(a_p)", "Q": "v(b_p)", "Ib": "v(a_n)", "Qb": "v(b_n)"}
        cls.edges = measure.output_edges(waves["time"], {phase: waves[net] for phase, net in names.items()}, 0.7)

    def test_frequency_and_order(self):
        window = (0.5e-9, 4e-9)
        self.assertAlmostEqual(measure.mean_period(self.edges, window, 12) / PS, 250.0, places=1)
        self.assertTrue(measure.phase_order(self.edges, window, 12))
        quadrature = measure.quadrature(self.edges, window, 12)
        self.assertLess(quadrature.error / PS, 0.3)

    def test_duty_kept(self):
        duty = measure.duty(self.edges, (0.5e-9, 4e-9), 12).percent
        # High from 5% of the cycle to its duty figure, so 47% and 43%
        self.assertAlmostEqual(duty["I"], 47.0, delta=0.5)
        self.assertAlmostEqual(duty["Ib"], 43.0, delta=0.5)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(settle.FitError):
            settle.behavioural_ring({}, 4e9, 0.0)
        with self.assertRaises(settle.FitError):
            settle.behavioural_ring({"a_p": np.zeros(4)}, -4e9, 0.0)
        with self.assertRaises(settle.FitError):
            settle.ring_cycle(np.arange(0, 1e-9, 1e-12), {"a_p": np.zeros(1000)}, 0.9e-9, PERIOD)


if __name__ == "__main__":
    unittest.main()
