"""Known-answer tests for the waveform measurements."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure  # noqa: E402
from ourquad.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
PERIOD = 250e-12
EDGE = 20e-12
STEP = 1e-12
FIRST = 100e-12
PS = 1e-12
FS = 1e-15


def uneven_times(stop, seed=1, knots=()):
    """Return sample times from 0 to stop with steps between 0.3 and 1.7 ps."""
    rng = np.random.default_rng(seed)
    steps = STEP * rng.uniform(0.3, 1.7, int(stop / STEP) + 10)
    times = np.concatenate(([0.0], np.cumsum(steps)))
    times = np.concatenate((times[times < stop], [stop], knots))
    return np.unique(times)


def square_wave(time, rises, falls, edge=EDGE):
    """Return a trapezoidal wave from 0 to VDD that crosses VDD/2 at the given times."""
    edges = np.concatenate((rises, falls))
    directions = np.concatenate((np.ones(len(rises)), -np.ones(len(falls))))
    order = np.argsort(edges)
    edges, directions = edges[order], directions[order]
    assert np.all(directions[1:] != directions[:-1]), "rises and falls must alternate"
    assert np.all(np.diff(edges) > edge), "edges must not overlap"
    index = np.searchsorted(edges - edge / 2, time, "right") - 1
    ramp = np.clip((time - edges[np.maximum(index, 0)]) / edge + 0.5, 0, 1)
    level = np.where(directions[np.maximum(index, 0)] > 0, ramp, 1 - ramp)
    level[index < 0] = 0.0 if directions[0] > 0 else 1.0
    return VDD * level


def phase_times(cycles, spacings=None, duties=(0.5, 0.5, 0.5, 0.5), period=PERIOD):
    """Return rising and falling times of the four phases for a run of cycles."""
    spacings = spacings if spacings is not None else [period / 4] * 4
    offsets = np.concatenate(([0.0], np.cumsum(spacings[:3])))
    base = FIRST + period * np.arange(cycles)
    return {name: (base + offset, base + offset + fraction * period)
            for name, offset, fraction in zip(measure.PHASES, offsets, duties)}


def measured_edges(times, seed=1):
    """Sample each phase as a square wave and return the stop time and the measured edges."""
    stop = max(falls[-1] for _, falls in times.values()) + 2 * EDGE
    time = uneven_times(stop, seed)
    waves = {name: square_wave(time, rises, falls) for name, (rises, falls) in times.items()}
    return stop, measure.output_edges(time, waves, VDD)


class CrossingTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: crossings", flush=True)

    def setUp(self):
        # Build a piecewise-linear wave around 0.35 V with a runt pulse and a shallow dip
        knots_ps = [0, 10, 30, 50, 60, 70, 80, 90, 100, 120]
        volts = [0.0, 0.0, 0.7, 0.7, 0.30, 0.36, 0.32, 0.40, 0.0, 0.0]
        knots = np.array(knots_ps) * PS
        self.time = uneven_times(knots[-1], seed=3, knots=knots)
        self.value = np.interp(self.time, knots, volts)

    def check(self, found, expected_ps):
        self.assertEqual(len(found), len(expected_ps), f"found {found / PS} ps")
        np.testing.assert_allclose(found / PS, expected_ps, rtol=0, atol=1e-9)

    def test_default_hysteresis(self):
        self.check(measure.crossings(self.time, self.value, 0.35, "rise"), [20, 60 + 50 / 6])
        self.check(measure.crossings(self.time, self.value, 0.35, "fall"), [58.75, 91.25])

    def test_narrow_hysteresis(self):
        self.check(measure.crossings(self.time, self.value, 0.35, "rise", hysteresis=0.012),
                   [20, 60 + 50 / 6, 83.75])
        self.check(measure.crossings(self.time, self.value, 0.35, "fall", hysteresis=0.012),
                   [58.75, 91.25])

    def test_no_hysteresis(self):
        self.check(measure.crossings(self.time, self.value, 0.35, "rise", hysteresis=0),
                   [20, 60 + 50 / 6, 83.75])
        self.check(measure.crossings(self.time, self.value, 0.35, "fall", hysteresis=0),
                   [58.75, 72.5, 91.25])

    def test_ripple(self):
        # Add 30 mV of ripple to slow edges, less than the 35 mV hysteresis
        rises = FIRST + PERIOD * np.arange(8)
        falls = rises + PERIOD / 2
        time = uneven_times(falls[-1] + PERIOD, seed=4)
        value = square_wave(time, rises, falls, edge=80e-12)
        value += np.random.default_rng(9).uniform(-0.015, 0.015, len(time))
        slope = VDD / 80e-12
        found_rises = measure.crossings(time, value, VDD / 2, "rise")
        found_falls = measure.crossings(time, value, VDD / 2, "fall")
        self.assertEqual(len(found_rises), len(rises))
        self.assertEqual(len(found_falls), len(falls))
        np.testing.assert_allclose(found_rises, rises, rtol=0, atol=0.015 / slope + 1.7 * PS)
        np.testing.assert_allclose(found_falls, falls, rtol=0, atol=0.015 / slope + 1.7 * PS)
        self.assertGreater(len(measure.crossings(time, value, VDD / 2, "rise", hysteresis=0)),
                           len(rises))

    def test_bad_edge(self):
        with self.assertRaisesRegex(MeasurementError, "'up'"):
            measure.crossings(self.time, self.value, 0.35, "up")


class WrdataTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: wrdata files", flush=True)

    def test_good_file(self):
        data = measure.read_wrdata(CASES / "good.wrdata", ["V(XDUT.I)", "i(vdd_ip)"])
        self.assertEqual(set(data), {"time", "V(XDUT.I)", "i(vdd_ip)"})
        np.testing.assert_allclose(data["time"], [0, 1e-12, 2e-12, 3.5e-12, 5e-12], rtol=1e-12)
        np.testing.assert_allclose(data["V(XDUT.I)"], [0, 0.035, 0.07, 0.1225, 0.175], rtol=1e-12)
        np.testing.assert_allclose(data["i(vdd_ip)"], [1.25e-3, 1.5e-3, 1.75e-3, -2.5e-4, 2e-3],
                                   rtol=1e-12)

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasurementError, r"absent\.wrdata.*can't read.*No such file"):
            measure.read_wrdata(CASES / "absent.wrdata", ["v(xdut.i)"])

    def test_empty_file(self):
        with self.assertRaisesRegex(MeasurementError, r"empty\.wrdata.*empty"):
            measure.read_wrdata(CASES / "empty.wrdata", ["v(xdut.i)"])

    def test_missing_vector(self):
        with self.assertRaisesRegex(MeasurementError, r"good\.wrdata.*no vector 'v\(xdut\.ib\)'"):
            measure.read_wrdata(CASES / "good.wrdata", ["v(xdut.i)", "v(xdut.ib)"])

    def test_garbled_row(self):
        with self.assertRaisesRegex(MeasurementError,
                                    r"garbled\.wrdata, line 4: '7\.0000O000e-02' in column "
                                    r"v\(xdut\.i\) is not a number"):
            measure.read_wrdata(CASES / "garbled.wrdata", ["v(xdut.i)"])

    def test_short_row(self):
        with self.assertRaisesRegex(MeasurementError,
                                    r"short_row\.wrdata, line 6: 3 fields where the header names 4"):
            measure.read_wrdata(CASES / "short_row.wrdata", ["v(xdut.i)"])

    def test_time_not_increasing(self):
        with self.assertRaisesRegex(MeasurementError, r"backwards\.wrdata, line 5: time .* does not increase"):
            measure.read_wrdata(CASES / "backwards.wrdata", ["v(xdut.i)"])

    def test_one_row(self):
        with self.assertRaisesRegex(MeasurementError, r"one_row\.wrdata: 1 data rows, at least 2"):
            measure.read_wrdata(CASES / "one_row.wrdata", ["v(xdut.i)"])

    def test_not_finite(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "nan.wrdata"
            path.write_text(" time v(a)\n 0 0.1\n 1e-12 nan\n")
            with self.assertRaisesRegex(MeasurementError, r"nan\.wrdata, line 3: 'nan' .* not finite"):
                measure.read_wrdata(path, ["v(a)"])


class QuadratureTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: period and quadrature", flush=True)

    def measure_spacings(self, deviations_ps):
        spacings = [PERIOD / 4 + deviation * PS for deviation in deviations_ps]
        stop, edges = measured_edges(phase_times(70, spacings))
        return measure.quadrature(edges, (0, stop))

    def test_mean_period(self):
        for period in (250e-12, 277.5e-12):
            with self.subTest(period=period):
                stop, edges = measured_edges(phase_times(70, period=period))
                self.assertAlmostEqual(measure.mean_period(edges, (0, stop)) / period, 1, delta=1e-9)

    def test_ideal(self):
        result = self.measure_spacings([0, 0, 0, 0])
        self.assertLess(result.error, 0.01 * FS)

    def test_one_spacing_off(self):
        # Shift one spacing by d and share -d among the other three
        for index, name in enumerate(measure.SPACINGS):
            for offset in (1.2, -1.2):
                with self.subTest(spacing=name, offset=offset):
                    deviations = [-offset / 3] * 4
                    deviations[index] = offset
                    result = self.measure_spacings(deviations)
                    self.assertAlmostEqual(result.error / PS, 1.2, delta=1e-4)
                    for other, expected in zip(measure.SPACINGS, deviations):
                        self.assertAlmostEqual(result.deviations[other] / PS, expected, delta=1e-4)

    def test_worst_in_either_order(self):
        for deviations in ([0.9, -1.5, 0.6, 0.0], [0.0, 0.6, -1.5, 0.9],
                           [1.5, -0.9, -0.6, 0.0], [0.0, -0.6, -0.9, 1.5]):
            with self.subTest(deviations=deviations):
                self.assertAlmostEqual(self.measure_spacings(deviations).error / PS, 1.5, delta=1e-4)

    def test_too_few_cycles(self):
        stop, edges = measured_edges(phase_times(60))
        with self.assertRaisesRegex(MeasurementError, "holds 59 cycles of I, 64 needed"):
            measure.quadrature(edges, (0, stop))


class DutyTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: duty", flush=True)

    def test_duty_per_phase(self):
        for duties in ((0.47, 0.495, 0.51, 0.53), (0.53, 0.51, 0.495, 0.47), (0.50, 0.53, 0.47, 0.49)):
            with self.subTest(duties=duties):
                stop, edges = measured_edges(phase_times(70, duties=duties))
                result = measure.duty(edges, (0, stop))
                for name, expected in zip(measure.PHASES, duties):
                    self.assertAlmostEqual(result.percent[name], 100 * expected, delta=1e-6)
                self.assertAlmostEqual(result.low, 47.0, delta=1e-6)
                self.assertAlmostEqual(result.high, 53.0, delta=1e-6)


class PhaseOrderTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: phase order", flush=True)

    def test_correct_order(self):
        stop, edges = measured_edges(phase_times(70))
        self.assertTrue(measure.phase_order(edges, (0, stop)))

    def test_swapped_pair(self):
        times = phase_times(70)
        times["Q"], times["Ib"] = times["Ib"], times["Q"]
        stop, edges = measured_edges(times)
        self.assertFalse(measure.phase_order(edges, (0, stop)))

    def test_missing_edge(self):
        times = phase_times(70)
        rises, falls = times["Q"]
        times["Q"] = (np.delete(rises, 40), np.delete(falls, 40))
        stop, edges = measured_edges(times)
        self.assertFalse(measure.phase_order(edges, (0, stop)))


class LockTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: lock", flush=True)

    def measure_lock(self, output_period, cycles=64):
        input_period = PERIOD / 2
        count = cycles + 6
        input_rises = FIRST + input_period * np.arange(2 * count + 4)
        output_rises = FIRST + 40e-12 + output_period * np.arange(count)
        stop = input_rises[-1] + input_period
        time = uneven_times(stop, seed=5)
        clock = square_wave(time, input_rises, input_rises + input_period / 2)
        output = square_wave(time, output_rises, output_rises + output_period / 2)
        edges = measure.output_edges(time, {"I": output}, VDD)
        input_edges = measure.crossings(time, clock, VDD / 2, "rise")
        return measure.lock(edges, input_edges, (0, stop), cycles)

    def test_exact_ratio(self):
        result = self.measure_lock(PERIOD)
        self.assertTrue(result.locked)
        self.assertAlmostEqual(result.ratio_error_ppm, 0, delta=1e-3)
        self.assertLess(result.drift, 0.001 * PS)

    def test_ratio_off(self):
        for ppm in (200, -200):
            with self.subTest(ppm=ppm):
                result = self.measure_lock(PERIOD * (1 + ppm * 1e-6))
                self.assertFalse(result.locked)
                self.assertAlmostEqual(result.ratio_error_ppm, ppm, delta=0.01)
                self.assertAlmostEqual(result.drift / PS, 64 * PERIOD * 200e-6 / PS, delta=1e-3)

    def test_slow_drift(self):
        # Drift I by 2 ps over 128 cycles, which stays inside the ratio limit
        cycles = 128
        result = self.measure_lock(PERIOD + 2 * PS / cycles, cycles)
        self.assertFalse(result.locked)
        self.assertAlmostEqual(result.ratio_error_ppm, 62.5, delta=0.01)
        self.assertAlmostEqual(result.drift / PS, 2.0, delta=1e-3)

        result = self.measure_lock(PERIOD + 0.5 * PS / cycles, cycles)
        self.assertTrue(result.locked)
        self.assertAlmostEqual(result.ratio_error_ppm, 15.625, delta=0.01)
        self.assertAlmostEqual(result.drift / PS, 0.5, delta=1e-3)


class SettlingTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: quadrature step and settling", flush=True)

    def measure_run(self, deviation, before=12, after=100, final=64):
        """Build I and Q whose I-to-Q deviation follows deviation(t) from release on."""
        count = before + 1 + after + final + 1
        rises = FIRST + PERIOD * np.arange(count)
        release = rises[before] + 30e-12
        elapsed = rises - release
        shifts = np.array([deviation(t) for t in elapsed])
        time = uneven_times(rises[-1] + PERIOD, seed=6)
        waves = {"I": square_wave(time, rises, rises + PERIOD / 2),
                 "Q": square_wave(time, rises + PERIOD / 4 + shifts, rises + 3 * PERIOD / 4 + shifts)}
        return measure.output_edges(time, waves, VDD), release

    def decay(self, step, final, tau):
        return lambda t: final + step if t <= 0 else final + step * math.exp(-t / tau)

    def test_exponential(self):
        for step, final in ((10 * PS, 0.3 * PS), (-10 * PS, -0.2 * PS)):
            with self.subTest(step=step):
                edges, release = self.measure_run(self.decay(step, final, 2e-9))
                self.assertAlmostEqual(measure.quadrature_step(edges, release) / PS,
                                       (step + final) / PS, delta=1e-4)
                tau = measure.settling_time_constant(edges, release)
                self.assertAlmostEqual(tau / 2e-9, 1, delta=0.005)

    def test_never_settles(self):
        edges, release = self.measure_run(self.decay(10 * PS, 0, 200e-9))
        with self.assertRaisesRegex(MeasurementError, "never falls to 10%"):
            measure.settling_time_constant(edges, release)

    def test_grows(self):
        def deviation(t):
            if t <= 0:
                return 10 * PS
            if t < 20 * PERIOD:
                return 10 * PS * math.exp(t / 4e-9)
            if t < 21 * PERIOD:
                return 0.5 * PS
            return 0.0
        edges, release = self.measure_run(deviation)
        with self.assertRaisesRegex(MeasurementError, "grows"):
            measure.settling_time_constant(edges, release)

    def test_too_fast(self):
        edges, release = self.measure_run(self.decay(10 * PS, 0, 50e-12))
        with self.assertRaisesRegex(MeasurementError, "by cycle 1 after release, at least 3"):
            measure.settling_time_constant(edges, release)


class PowerTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nmeasure: power", flush=True)

    def test_linear_current(self):
        time = uneven_times(10e-9, seed=7)
        current = 2e-3 + 1e-3 * time / 10e-9
        window = (3.1234e-9, 8.0123e-9)
        mean = 2e-3 + 1e-3 * (window[0] + window[1]) / 2 / 10e-9
        self.assertAlmostEqual(measure.power(time, current, VDD, window) / (mean * VDD), 1, delta=1e-9)
        self.assertAlmostEqual(measure.power(time, -current, VDD, window) / (mean * VDD), -1, delta=1e-9)

    def test_pulsed_current(self):
        # Draw 3 mA for 0.4 ns of each 1 ns cycle and 1 mA otherwise
        knots = np.array([0, 0.1, 0.5, 0.6, 1.0, 1.1, 1.5, 1.6, 2.0]) * 1e-9
        amps = np.array([1, 1, 1, 3, 3, 1, 1, 3, 3]) * 1e-3
        time = uneven_times(2e-9, seed=8, knots=knots)
        current = np.interp(time, knots, amps)
        expected = (0.4 * 1e-3 + 0.2 * 2e-3 + 0.4 * 3e-3) * VDD
        self.assertAlmostEqual(measure.power(time, current, VDD, (0.5e-9, 1.5e-9)) / expected, 1,
                               delta=1e-9)

    def test_window_outside(self):
        time = uneven_times(1e-9)
        with self.assertRaisesRegex(MeasurementError, "outside the record"):
            measure.power(time, np.ones_like(time), VDD, (0.5e-9, 2e-9))


if __name__ == "__main__":
    unittest.main()
