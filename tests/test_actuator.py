"""Known-answer tests for the quadrature actuator measurement."""

import sys
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import actuator, measure  # noqa: E402
from ourquad.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12
PS = 1e-12
CYCLES = 10


def square_wave(time, rises, falls, edge=EDGE):
    """Return a trapezoidal wave from 0 to VDD that crosses VDD/2 at the given times."""
    edges = np.concatenate((rises, falls))
    directions = np.concatenate((np.ones(len(rises)), -np.ones(len(falls))))
    order = np.argsort(edges)
    edges, directions = edges[order], directions[order]
    index = np.searchsorted(edges - edge / 2, time, "right") - 1
    ramp = np.clip((time - edges[np.maximum(index, 0)]) / edge + 0.5, 0, 1)
    level = np.where(directions[np.maximum(index, 0)] > 0, ramp, 1 - ramp)
    level[index < 0] = 0.0 if directions[0] > 0 else 1.0
    return VDD * level


def waves(spacing=0.0, delay_a=100 * PS, delay_b=100 * PS, duty=0.5, ib_offset=0.0, pump=0.0):
    """Return a sampled run: ring nodes a quarter period apart, each phase delayed from its node."""
    time = np.arange(0, (CYCLES + 3) * PERIOD, 0.5 * PS)
    starts = 0.2 * PERIOD + PERIOD * np.arange(CYCLES + 2)
    high = duty * PERIOD
    nodes = {}
    ring = {"a_p": 0.0, "a_n": PERIOD / 2, "b_p": PERIOD / 4, "b_n": 3 * PERIOD / 4}
    for node, offset in ring.items():
        nodes[node] = square_wave(time, starts + offset, starts + offset + PERIOD / 2)

    # Stretch each phase's high time about its centre, so duty moves without moving the centre
    outputs = {"I": ("a_p", delay_a, 0.0), "Ib": ("a_n", delay_a, ib_offset),
               "Q": ("b_p", delay_b + spacing, 0.0), "Qb": ("b_n", delay_b + spacing, 0.0)}
    for phase, (node, delay, extra) in outputs.items():
        centre = starts + ring[node] + delay + extra + PERIOD / 4
        nodes[phase] = square_wave(time, centre - high / 2, centre + high / 2)
    return time, nodes, np.full_like(time, pump)


WINDOW = (2 * PERIOD, (CYCLES + 2) * PERIOD)


class LevelFigures(unittest.TestCase):
    def test_spacing_and_delays(self):
        print("level: a 7 ps I-to-Q spacing and 90 and 110 ps cell delays come back", flush=True)
        time, nodes, pump = waves(spacing=7 * PS, delay_a=90 * PS, delay_b=110 * PS - 7 * PS)
        level = actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)
        self.assertAlmostEqual(level.spacing_s / PS, 7.0 + 110 - 7 - 90, delta=0.05)
        self.assertAlmostEqual(level.delay_a_s / PS, 90.0, delta=0.05)
        self.assertAlmostEqual(level.delay_b_s / PS, 110.0, delta=0.05)
        self.assertAlmostEqual(level.period_s / PS, 250.0, delta=0.01)

    def test_negative_spacing(self):
        print("level: Q early by 5 ps gives -5 ps", flush=True)
        time, nodes, pump = waves(spacing=-5 * PS)
        level = actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)
        self.assertAlmostEqual(level.spacing_s / PS, -5.0, delta=0.05)

    def test_delay_past_half_period(self):
        print("level: a delay longer than half a period is still timed from its own node edge", flush=True)
        time, nodes, pump = waves(delay_a=140 * PS, delay_b=140 * PS)
        level = actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)
        self.assertAlmostEqual(level.delay_a_s / PS, 140.0, delta=0.05)

    def test_duty_and_complement(self):
        print("level: 52% duty and a 3 ps late Ib come back, the centre spacing unmoved", flush=True)
        time, nodes, pump = waves(duty=0.52, ib_offset=3 * PS, pump=-2e-7)
        level = actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)
        self.assertAlmostEqual(level.duty["I"], 52.0, delta=0.02)
        self.assertAlmostEqual(level.ib_spacing_s / PS, 3.0, delta=0.05)
        self.assertAlmostEqual(level.qb_spacing_s / PS, 0.0, delta=0.05)
        self.assertAlmostEqual(level.spacing_s / PS, 0.0, delta=0.05)
        self.assertAlmostEqual(level.pump_a, -2e-7, delta=1e-10)

    def test_missing_phase(self):
        print("level: a run without Qb fails", flush=True)
        time, nodes, pump = waves()
        del nodes["Qb"]
        with self.assertRaises(MeasurementError):
            actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)

    def test_stopped_cell(self):
        print("level: a stopped output fails", flush=True)
        time, nodes, pump = waves()
        nodes["Q"] = np.zeros_like(time)
        with self.assertRaises(MeasurementError):
            actuator.level_figures(time, nodes, pump, VDD, WINDOW, 0.35)


class CurveFigures(unittest.TestCase):
    LEVELS = [0.15, 0.25, 0.35, 0.45, 0.55]

    def test_gain_and_ratio(self):
        print("curve: 60 then 20 ps/V gives a 3:1 ratio of one sign", flush=True)
        spacing = np.array([-8, -2, 0, 2, 8]) * PS
        gains, one_sign, ratio = actuator.gain_figures(self.LEVELS, spacing)
        self.assertTrue(one_sign)
        self.assertAlmostEqual(gains[0] / PS, 60.0, places=6)
        self.assertAlmostEqual(ratio, 3.0, places=6)

    def test_ratio_either_order(self):
        print("curve: the ratio is the same with the steep part at either end", flush=True)
        first = actuator.gain_figures(self.LEVELS, np.array([0, 1, 2, 3, 9]) * PS)[2]
        second = actuator.gain_figures(self.LEVELS, np.array([0, 6, 7, 8, 9]) * PS)[2]
        self.assertAlmostEqual(first, 6.0, places=6)
        self.assertAlmostEqual(second, 6.0, places=6)

    def test_sign_change(self):
        print("curve: a gain that turns over is not one sign", flush=True)
        _, one_sign, _ = actuator.gain_figures(self.LEVELS, np.array([0, 3, 5, 4, 2]) * PS)
        self.assertFalse(one_sign)

    def test_reach(self):
        print("curve: reach is taken from the mid level to each end", flush=True)
        low, high = actuator.reach(self.LEVELS, np.array([-15, -7, 1, 9, 14]) * PS, 0.35)
        self.assertAlmostEqual(low / PS, -16.0, places=6)
        self.assertAlmostEqual(high / PS, 13.0, places=6)

    def test_loop_sign(self):
        print("curve: a pump current falling with vq is negative feedback, a rising one is not", flush=True)
        self.assertTrue(actuator.loop_sign(self.LEVELS, [4e-7, 2e-7, 0, -2e-7, -4e-7]))
        self.assertFalse(actuator.loop_sign(self.LEVELS, [-4e-7, -2e-7, 0, 2e-7, 4e-7]))
        self.assertFalse(actuator.loop_sign(self.LEVELS, [4e-7, 2e-7, 3e-7, -2e-7, -4e-7]))

    def test_balance(self):
        print("curve: the balance is where the pump current crosses zero", flush=True)
        self.assertAlmostEqual(actuator.balance(self.LEVELS, [3e-7, 1e-7, -1e-7, -3e-7, -5e-7]), 0.30, places=9)
        with self.assertRaises(MeasurementError):
            actuator.balance(self.LEVELS, [3e-7, 2e-7, 1e-7, 1e-7, 1e-8])

    def test_time_constant(self):
        print("curve: 15 fF, 2.5 uA and 65 ps/V give 5.77 ns", flush=True)
        gain = 65 * PS
        spacing = (np.array(self.LEVELS) - 0.35) * gain
        current = 2.5e-6
        pump = -current * 4 / PERIOD * spacing
        tau, found_current, found_gain = actuator.time_constant(15e-15, self.LEVELS, spacing, pump, PERIOD, 0.35)
        self.assertAlmostEqual(found_current / 1e-6, 2.5, places=6)
        self.assertAlmostEqual(found_gain / PS, 65.0, places=6)
        self.assertAlmostEqual(tau / 1e-9, 15e-15 * PERIOD / (4 * current * gain) / 1e-9, places=6)
        self.assertAlmostEqual(tau / 1e-9, 5.769, places=3)

    def test_free_capacitance(self):
        print("curve: vq falling 50 mV/ns on -0.75 uA weighs 15 fF", flush=True)
        time = np.linspace(0, 2e-9, 2001)
        vq = 0.55 - 0.05 * time / 1e-9
        capacitance = actuator.free_capacitance(time, vq, 0, 2e-9, [0.15, 0.55], [-0.75e-6, -0.75e-6])
        self.assertAlmostEqual(capacitance / 1e-15, 15.0, places=6)

    def test_free_run_that_does_not_move(self):
        print("curve: a free run that does not move vq fails", flush=True)
        time = np.linspace(0, 2e-9, 2001)
        with self.assertRaises(MeasurementError):
            actuator.free_capacitance(time, np.full_like(time, 0.55), 0, 2e-9, [0.15, 0.55], [1e-7, 1e-7])

    def test_unordered_levels(self):
        print("curve: levels out of order fail", flush=True)
        with self.assertRaises(MeasurementError):
            actuator.slopes([0.35, 0.15, 0.55], [0, 1, 2])


class Waves(unittest.TestCase):
    def test_garbled_file(self):
        print("waves: a garbled waveform file fails", flush=True)
        folder = CASES / "actuator_garbled"
        with self.assertRaises(MeasurementError):
            actuator.read_waves(folder)

    def test_missing_file(self):
        print("waves: a missing waveform file fails", flush=True)
        with self.assertRaises(MeasurementError):
            actuator.read_waves(CASES / "no_such_run")


class TopNetlist(unittest.TestCase):
    def test_instances(self):
        print("top: the deck takes both cells, the skew, detector and pump from the top netlist", flush=True)
        instances, wires = actuator.top_instances()
        cells = [tokens[-1] for tokens in instances]
        self.assertEqual(cells.count("qdelay"), 2)
        self.assertEqual(cells.count("buf"), 4)
        self.assertEqual(cells.count("ilro_stage"), 2)
        self.assertIn("qpump", cells)
        self.assertTrue(any(tokens[1] == "da_p" for tokens in wires))

    def test_top_without_cells(self):
        print("top: a top netlist without the qdelay cells fails", flush=True)
        with self.assertRaises(actuator.ActuatorError):
            actuator.top_instances(CASES / "ring_top_one_stage.sp")


if __name__ == "__main__":
    unittest.main()
