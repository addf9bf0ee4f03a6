"""Known-answer tests for the ring measurements."""

import math
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure, ring  # noqa: E402
from ourquad.measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def lock_result(locked):
    return measure.Lock(locked, 0.0 if locked else 5000.0, 0.0 if locked else 1e-11)


def adler_phases(detunings, half_range, centre, reference):
    return [reference + math.asin((detuning - centre) / half_range) / (2 * math.pi) for detuning in detunings]


def adler_beat(ring_hz, clock_hz, half_range_hz, stop, points=50000):
    """Return rising times of an unlocked ring that obeys Adler's equation.

    theta, the phase of the clock against the ring's second harmonic,
    advances at 2 pi (clock - 2 ring) - 2 pi 2 half_range sin(theta). Time is
    found by integrating dt = dtheta / theta' on a fine grid of theta, and
    the ring's own cycles are half the clock's less theta over 4 pi.
    """
    detuning = 2 * math.pi * (clock_hz - 2 * ring_hz)
    strength = 2 * math.pi * 2 * half_range_hz
    turns = math.ceil(stop * math.sqrt(detuning ** 2 - strength ** 2) / (2 * math.pi)) + 2
    theta = np.linspace(0.0, math.copysign(2 * math.pi * turns, detuning), points * turns + 1)
    speed = detuning - strength * np.sin(theta)
    time = np.concatenate(([0.0], np.cumsum(np.diff(theta) * (1 / speed[1:] + 1 / speed[:-1]) / 2)))
    cycles = clock_hz / 2 * time - theta / (4 * math.pi)
    count = int(cycles[time <= stop][-1])
    return np.interp(np.arange(1, count + 1), cycles, time)


class AdlerFit(unittest.TestCase):
    def test_three_points_give_half_range_and_centre(self):
        print("three-point Adler fit", flush=True)
        phases = adler_phases([0.0, 0.02, -0.02], 0.05, -0.01, 0.2)
        half, centre, reference = ring.adler_fit([0.0, 0.02, -0.02], phases)
        self.assertAlmostEqual(half, 0.05, places=9)
        self.assertAlmostEqual(centre, -0.01, places=9)
        self.assertAlmostEqual(reference, 0.2, places=9)

    def test_point_order_does_not_matter(self):
        phases = adler_phases([0.03, -0.01, 0.0], 0.06, 0.005, 0.9)
        half, centre, reference = ring.adler_fit([0.03, -0.01, 0.0], phases)
        self.assertAlmostEqual(half, 0.06, places=9)
        self.assertAlmostEqual(centre, 0.005, places=9)
        self.assertAlmostEqual(reference, 0.9, places=9)

    def test_doubled_detuning_doubles_half_range(self):
        phases = adler_phases([0.0, 0.02, -0.02], 0.05, 0.0, 0.3)
        half, _, _ = ring.adler_fit([0.0, 0.04, -0.04], phases)
        self.assertAlmostEqual(half, 0.10, places=9)

    def test_two_points_at_zero_and_one_detuning(self):
        print("two-point Adler fit", flush=True)
        half, centre, reference = ring.adler_fit([0.0, 0.02], [0.25, 0.25 + math.asin(0.4) / (2 * math.pi)])
        self.assertAlmostEqual(half, 0.05, places=9)
        self.assertEqual(centre, 0.0)
        self.assertAlmostEqual(reference, 0.25, places=9)

    def test_held_centre(self):
        print("Adler fit with the centre held", flush=True)
        phases = adler_phases([0.0, 0.02, -0.02], 0.05, -0.017, 0.2)
        half, centre, reference = ring.adler_fit([0.0, 0.02, -0.02], phases, centre=-0.017)
        self.assertAlmostEqual(half, 0.05, places=6)
        self.assertEqual(centre, -0.017)
        self.assertAlmostEqual(reference, 0.2, places=5)
        half, _, _ = ring.adler_fit([0.02, 0.0], phases[1::-1], centre=-0.017)
        self.assertAlmostEqual(half, 0.05, places=6)
        half, _, _ = ring.adler_fit([0.0, 0.04, -0.04], phases, centre=-0.034)
        self.assertAlmostEqual(half, 0.10, places=5)

    def test_held_centre_against_detuning_fails(self):
        phases = adler_phases([0.0, 0.02, -0.02], 0.05, -0.017, 0.2)
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0, 0.02, -0.02], [phases[0], phases[2], phases[1]], centre=-0.017)
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0], [0.2], centre=0.0)

    def test_phase_moving_against_detuning_fails(self):
        phases = adler_phases([0.0, 0.02, -0.02], 0.05, -0.01, 0.2)
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0, 0.02, -0.02], [phases[0], phases[2], phases[1]])
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0, 0.02], [0.25, 0.25 - math.asin(0.4) / (2 * math.pi)])

    def test_missing_or_garbled_points_fail(self):
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.02, -0.02], [0.3, 0.2])
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0, 0.02, -0.02], [0.2, float("nan"), 0.1])
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0, 0.02, 0.02], [0.2, 0.25, 0.25])
        with self.assertRaises(MeasurementError):
            ring.adler_fit([0.0], [0.2])

    def test_lock_interval_and_predicted_phase(self):
        lock = ring.Lock(half_range=0.05, centre_hz=4e9, parked_hz=4.1e9, reference_phase=0.2, detuning=0.02)
        low, high = lock.interval()
        self.assertAlmostEqual(low, 7.6e9, delta=1)
        self.assertAlmostEqual(high, 8.4e9, delta=1)
        self.assertAlmostEqual(lock.phase_at(8.2e9), 0.2 + math.asin(0.5) / (2 * math.pi), places=9)
        self.assertAlmostEqual(lock.phase_at(7.8e9), 0.2 - math.asin(0.5) / (2 * math.pi), places=9)
        self.assertIsNone(lock.phase_at(8.5e9))


class SteadyPhase(unittest.TestCase):
    def test_geometric_settling_is_extrapolated(self):
        print("settled phase", flush=True)
        steps = np.arange(12)
        phases = 0.3 + 0.04 * 0.8 ** steps + 1e-5 * (-1) ** steps
        self.assertAlmostEqual(ring.steady_phase(phases), 0.3, delta=2e-4)
        self.assertGreater(abs(phases[-1] - 0.3), 2e-3)

    def test_settling_from_above_and_below(self):
        steps = np.arange(12)
        self.assertAlmostEqual(ring.steady_phase(0.6 - 0.03 * 0.7 ** steps), 0.6, delta=2e-4)
        self.assertAlmostEqual(ring.steady_phase(0.6 + 0.03 * 0.7 ** steps), 0.6, delta=2e-4)

    def test_wraps_through_zero(self):
        steps = np.arange(12)
        phases = (1.002 - 0.02 * 0.75 ** steps) % 1.0
        self.assertAlmostEqual(float(ring.wrap(ring.steady_phase(phases) - 0.002)), 0.0, delta=2e-4)

    def test_beat_fails(self):
        with self.assertRaises(MeasurementError):
            ring.steady_phase(np.arange(12) * 0.013 % 1.0)
        with self.assertRaises(MeasurementError):
            ring.steady_phase([0.3, 0.31, 0.32])


class Beat(unittest.TestCase):
    def test_mean_over_whole_beats_matches_adler(self):
        print("beat frequency against Adler's equation", flush=True)
        ring_hz, clock_hz, half_hz = 4.0e9, 2 * 4.0e9 * 0.8, 0.05 * 4.0e9
        rises = adler_beat(ring_hz, clock_hz, half_hz, 6e-9)
        offset = clock_hz / 2 - ring_hz
        expected = clock_hz / 2 - math.copysign(math.sqrt(offset ** 2 - half_hz ** 2), offset)
        mean = ring.beat_frequency(rises, clock_hz)
        self.assertAlmostEqual(mean / expected, 1.0, delta=2e-5)
        self.assertGreater(mean, ring_hz * 0.99)
        self.assertAlmostEqual(ring.pulled_centre(mean, clock_hz, half_hz) / ring_hz, 1.0, delta=2e-5)

    def test_clock_above_ring(self):
        ring_hz, clock_hz, half_hz = 4.0e9, 2 * 4.0e9 * 1.3, 0.06 * 4.0e9
        rises = adler_beat(ring_hz, clock_hz, half_hz, 6e-9)
        mean = ring.beat_frequency(rises, clock_hz)
        self.assertGreater(mean, ring_hz * 1.005)
        self.assertAlmostEqual(ring.pulled_centre(mean, clock_hz, half_hz) / ring_hz, 1.0, delta=2e-5)

    def test_too_short_or_garbled_fails(self):
        with self.assertRaises(MeasurementError):
            ring.beat_frequency(np.arange(8) * 250e-12, 8e9 * 0.99)
        with self.assertRaises(MeasurementError):
            ring.beat_frequency([1e-9, 0.9e-9, 1.2e-9, 1.5e-9, 1.8e-9], 6e9)
        with self.assertRaises(MeasurementError):
            ring.pulled_centre(4e9, 8e9, 0.2e9)


class Choice(unittest.TestCase):
    def table(self):
        return {(code, band): 3.0e9 * 1.15 ** code / 1.05 ** band for code in range(8) for band in range(16)}

    def test_range_search_keeps_the_fastest_slow_range(self):
        print("range and band choice", flush=True)
        band8 = {code: 3e9 * 1.1 ** code for code in range(8)}
        self.assertEqual(ring.choose_range(band8, 3.8e9), 2)
        self.assertEqual(ring.choose_range(band8, 2.9e9), 0)
        self.assertEqual(ring.choose_range(band8, 9e9), 7)

    def test_band_search_keeps_the_nearer_neighbour(self):
        bands = {band: 4.4e9 / 1.05 ** band for band in range(16)}
        self.assertEqual(ring.choose_band(bands, 4.0e9), 2)
        self.assertEqual(ring.choose_band(bands, 4.15e9), 1)
        self.assertEqual(ring.choose_band(bands, 5e9), 0)
        self.assertEqual(ring.choose_band(bands, 1e9), 15)

    def test_state_for_a_clock(self):
        table = self.table()
        self.assertEqual(ring.choose_state(table, 8.0e9), (4, 6))
        self.assertEqual(ring.choose_state(table, 7.2e9), (4, 8))

    def test_missing_states_fail(self):
        table = self.table()
        del table[(4, 8)]
        with self.assertRaises(MeasurementError):
            ring.choose_state(table, 8.0e9)
        with self.assertRaises(ring.MissingBand):
            ring.choose_band({band: 4e9 for band in range(16) if band != 8}, 4e9)

    def test_search_runs_only_the_visited_states(self):
        table, runs = self.table(), []

        def parked(setup, states, workers=4, ring=None, known=None):
            runs.extend(states)
            return {state: table[state] for state in states}

        original = ring.free_running
        ring.free_running = parked
        try:
            state, measured = ring.search_state(None, 4.0e9)
        finally:
            ring.free_running = original
        self.assertEqual(state, ring.choose_state(table, 8.0e9))
        self.assertEqual(set(runs), set(measured))
        self.assertEqual(len(runs), len(set(runs)))
        self.assertEqual([key for key in runs if key[1] == 8][:3], [(4, 8), (6, 8), (5, 8)])
        with self.assertRaises(ring.MissingRange):
            ring.choose_range({}, 4.0e9)

    def test_unvisited_bands_are_not_needed(self):
        table = self.table()
        clock = 8.0e9
        state = ring.choose_state(table, clock)
        visited = {key: value for key, value in table.items() if key[1] == 8}
        for _ in range(ring.BANDS):
            missing = ring.unvisited(visited, clock, clock, 1e6)
            if not missing:
                break
            visited |= {key: table[key] for key in missing}
        self.assertEqual(ring.choose_state(visited, clock), state)
        self.assertLess(len(visited), len(table))


class Ranges(unittest.TestCase):
    def test_contiguous_union_in_any_order(self):
        print("locked range and overlaps", flush=True)
        spans = [(7.0, 7.6), (7.5, 8.1), (8.0, 8.7), (8.9, 9.2)]
        self.assertEqual(ring.contiguous(spans, 8.0), (7.0, 8.7))
        self.assertEqual(ring.contiguous(spans[::-1], 8.0), (7.0, 8.7))
        self.assertEqual(ring.contiguous(spans, 9.0), (8.9, 9.2))
        self.assertIsNone(ring.contiguous(spans, 8.8))

    def test_empty_interval_fails(self):
        with self.assertRaises(MeasurementError):
            ring.contiguous([(7.0, 7.6), (8.1, 8.1)], 7.2)

    def test_overlap_and_gap(self):
        pairs = ring.overlaps({"b": (7.5, 8.1), "a": (7.0, 7.6), "c": (8.2, 8.8)})
        self.assertEqual([(slower, faster) for slower, faster, _, _ in pairs], [("a", "b"), ("b", "c")])
        self.assertAlmostEqual(pairs[0][2], 0.1 / 7.55, places=12)
        self.assertAlmostEqual(pairs[0][3], 7.55, places=12)
        self.assertAlmostEqual(pairs[1][2], -0.1 / 8.15, places=12)
        worst = min(pairs, key=lambda pair: pair[2])
        self.assertEqual(worst[:2], ("b", "c"))
        reordered = ring.overlaps({"c": (8.2, 8.8), "b": (7.5, 8.1), "a": (7.0, 7.6)})
        self.assertEqual(pairs, reordered)


class Reconcile(unittest.TestCase):
    def checks(self, failing=()):
        cases = [((7, 5), 7.2e9), ((7, 0), 8.8e9), ((7, 3), 7.5e9 * 1.005), ((7, 2), 7.5e9 * 0.995),
                 ((7, 2), 8.1e9 * 1.005), ((7, 1), 8.1e9 * 0.995)]
        return [(state, clock, lock_result(index not in failing)) for index, (state, clock) in enumerate(cases)]

    def pairs(self):
        return [((7, 3), (7, 2), 0.05, 7.5e9), ((7, 2), (7, 1), 0.03, 8.1e9)]

    def test_passing_runs_keep_the_estimate(self):
        print("locked range against the locked runs", flush=True)
        low, high, overlap = ring.reconcile((7.0e9, 9.0e9), self.checks(), self.pairs(), 7.2e9, 8.8e9, 8e9, 0.005)
        self.assertEqual((low, high), (7.0e9, 9.0e9))
        self.assertEqual(overlap, [0.05, 0.03])

    def test_failed_ends_move_inside(self):
        low, high, _ = ring.reconcile((7.0e9, 9.0e9), self.checks({0}), self.pairs(), 7.2e9, 8.8e9, 8e9, 0.005)
        self.assertAlmostEqual(low, 7.5e9 * 0.995, delta=1)
        self.assertEqual(high, 9.0e9)
        low, high, _ = ring.reconcile((7.0e9, 9.0e9), self.checks({1}), self.pairs(), 7.2e9, 8.8e9, 8e9, 0.005)
        self.assertEqual(low, 7.0e9)
        self.assertAlmostEqual(high, 8.1e9 * 1.005, delta=1)
        low, high, _ = ring.reconcile((7.0e9, 9.0e9), self.checks({0, 1, 2, 3, 4, 5}), self.pairs(),
                                      7.2e9, 8.8e9, 8e9, 0.005)
        self.assertEqual((low, high), (8e9, 8e9))

    def test_failed_pair_loses_its_overlap(self):
        _, _, overlap = ring.reconcile((7.0e9, 9.0e9), self.checks({3}), self.pairs(), 7.2e9, 8.8e9, 8e9, 0.005)
        self.assertEqual(overlap, [0.0, 0.03])
        _, _, overlap = ring.reconcile((7.0e9, 9.0e9), self.checks({4}), self.pairs(), 7.2e9, 8.8e9, 8e9, 0.005)
        self.assertEqual(overlap, [0.05, 0.0])
        self.assertEqual(min(overlap), 0.0)

    def test_chosen_states_follow_the_clock(self):
        table = {(code, band): 3.0e9 * 1.15 ** code / 1.05 ** band for code in range(8) for band in range(16)}
        states = ring.chosen_states(table, 7.2e9, 8.8e9, 10e6)
        self.assertEqual(states[0], (4, 8))
        self.assertEqual(states[-1], ring.choose_state(table, 8.8e9))
        self.assertIn((4, 6), states)
        with self.assertRaises(MeasurementError):
            ring.chosen_states(table, 8.8e9, 7.2e9, 10e6)


class Crossings(unittest.TestCase):
    def test_period_from_quarter_events(self):
        print("ring crossings and clock", flush=True)
        events = 20e-12 + np.arange(10) * 62.5e-12
        events[0] += 7e-12
        self.assertAlmostEqual(ring.period_from_events(events), 250e-12, delta=1e-18)
        with self.assertRaises(MeasurementError):
            ring.period_from_events(events[:5])
        with self.assertRaises(MeasurementError):
            ring.period_from_events(events[::-1])

    def test_clock_phase(self):
        clock = np.arange(20) * 125e-12
        times, phases = ring.clock_phases([300e-12, 430e-12, 3e-9], clock)
        np.testing.assert_allclose(phases, [0.4, 0.44], atol=1e-9)
        self.assertEqual(len(times), 2)
        with self.assertRaises(MeasurementError):
            ring.clock_phases([1e-10], [1e-10])

    def test_clock_steps_frequency_in_phase(self):
        clock = ring.Clock([(0.0, 8e9), (1e-9, 4e9)])
        crossings = clock.crossings(2e-9)
        self.assertAlmostEqual(crossings[15], 942.5e-12, delta=1e-18)
        self.assertAlmostEqual(crossings[16], 1010e-12, delta=1e-18)
        self.assertAlmostEqual(crossings[17] - crossings[16], 125e-12, delta=1e-18)
        with self.assertRaises(ring.RingError):
            ring.Clock([(1e-9, 8e9)]).crossings(2e-9)
        with self.assertRaises(ring.RingError):
            ring.Clock([(0.0, -8e9)]).crossings(2e-9)


def start_waves(release, lock_after, stop=40e-9, step=1e-12, vdd=0.7, settle=1e-9):
    """Return Waves of a ring held until release, then running at half an 8 GHz clock.

    Its phase against the clock starts 0.2 clock cycles off and decays with
    time constant settle, so it stays within 0.02 cycles from
    settle * ln(10) after the release; lock_after=None leaves it beating.
    """
    time = np.arange(0.0, stop, step)
    clock = vdd / 2 + 0.2 * np.sin(2 * np.pi * 8e9 * time)
    after = np.clip(time - release, 0.0, None)
    if lock_after is None:
        phase = 0.01 * 8e9 * after
    else:
        phase = 0.2 * np.exp(-after / settle)
    ring_phase = 2 * np.pi * 4e9 * time - np.pi * phase
    held = time < release
    nodes = {"I": np.where(held, vdd, vdd / 2 + vdd / 2 * np.sin(ring_phase)),
             "Ib": np.where(held, 0.0, vdd / 2 - vdd / 2 * np.sin(ring_phase)),
             "Q": np.where(held, vdd, vdd / 2 + vdd / 2 * np.cos(ring_phase)),
             "Qb": np.where(held, 0.0, vdd / 2 - vdd / 2 * np.cos(ring_phase))}
    reset = np.where(held, vdd, 0.0)
    job = ring.Job("start_synthetic", (0, 15), stop, ring.Clock([(0.0, 8e9)]))
    return ring.Waves(time, nodes, clock, 0.0, job, vdd, reset)


class Start(unittest.TestCase):
    def test_release_oscillation_and_time_to_lock(self):
        print("start through ring_rst, synthetic waves", flush=True)
        start = ring.judge_start(start_waves(10e-9, 1e-9))
        self.assertAlmostEqual(start.release, 10e-9, delta=2e-12)
        self.assertTrue(start.oscillates)
        self.assertTrue(start.locked)
        self.assertAlmostEqual(start.lock_time, 1e-9 * np.log(10), delta=0.3e-9)
        self.assertLess(start.swing_time, 0.3e-9)
        self.assertAlmostEqual(start.frequency, 4e9, delta=4e7)

    def test_held_levels_before_the_fall(self):
        print("start through ring_rst, held levels", flush=True)
        waves = start_waves(10e-9, 1e-9)
        held = waves.time < 10e-9
        waves.nodes["I"] = np.where(held, 0.46, waves.nodes["I"])
        waves.nodes["Ib"] = np.where(held, 0.15, waves.nodes["Ib"])
        waves.nodes["Q"] = np.where(held, 0.695, waves.nodes["Q"])
        waves.nodes["Qb"] = np.where(held, 0.01, waves.nodes["Qb"])
        start = ring.judge_start(waves)
        self.assertAlmostEqual(start.held["I"], 0.46, delta=1e-6)
        self.assertAlmostEqual(start.held["Ib"], 0.15, delta=1e-6)
        self.assertAlmostEqual(start.held["Q"], 0.695, delta=1e-6)
        self.assertAlmostEqual(start.held["Qb"], 0.01, delta=1e-6)

    def test_held_levels_need_samples_before_the_fall(self):
        waves = start_waves(10e-9, 1e-9, step=2e-9)
        with self.assertRaises(MeasurementError):
            ring.judge_start(waves)

    def test_beating_ring_is_not_locked(self):
        start = ring.judge_start(start_waves(10e-9, None))
        self.assertTrue(start.oscillates)
        self.assertFalse(start.locked)
        self.assertIsNone(start.lock_time)

    def test_reset_that_never_falls(self):
        start = ring.judge_start(start_waves(50e-9, 1e-9))
        self.assertIsNone(start.release)
        self.assertFalse(start.oscillates)

    def test_held_ring_does_not_oscillate(self):
        waves = start_waves(10e-9, 1e-9)
        for name in waves.nodes:
            waves.nodes[name] = np.full_like(waves.time, 0.35)
        start = ring.judge_start(waves)
        self.assertEqual(start.release is not None, True)
        self.assertFalse(start.oscillates)
        self.assertFalse(start.locked)


class Netlist(unittest.TestCase):
    def test_top_netlist_gives_the_ring(self):
        print("ring blocks from the top netlist", flush=True)
        circuit = ring.Ring()
        self.assertEqual(set(circuit.phases), {"I", "Q", "Ib", "Qb"})
        self.assertEqual(len(set(circuit.phases.values())), 4)
        self.assertIn("injen", circuit.controls)
        self.assertIn("range_t6", circuit.controls)
        self.assertIn("kick", circuit.controls)
        self.assertEqual(circuit.reset, "ring_rst")

    def test_kick_is_low_unless_driven(self):
        print("kick source in the ring deck", flush=True)
        circuit = ring.Ring()
        setup = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
        job = ring.Job("idle", (0, 15), 1e-9, ring.Clock([(0.0, 8e9)]))
        self.assertIn("Vkick kick 0 0\n", ring.deck(setup, circuit, job))
        job.kick = (2e-10, 4e-10)
        text = ring.deck(setup, circuit, job)
        self.assertIn("Vkick_source kick_source 0 pwl(0 0 2.00000e-10 0 2.20000e-10 0.7 4.00000e-10 0.7", text)
        self.assertIn("Nkick_p2 kick kick_mid vdd vdd pmos_lvt", text)
        with self.assertRaises(ring.RingError):
            ring.pulsed("kick", 4e-10, 2e-10, 0.7)

    def test_start_from_the_operating_point_holds_kick(self):
        print("start jobs from rest and from the bias operating point", flush=True)
        circuit = ring.Ring()
        folder = Path(tempfile.mkdtemp())
        (folder / "header.spice").write_text(".param res_scale=1.1\n.param cap_scale=1.2\n")
        setup = SimpleNamespace(header=str(folder / "header.spice"), netlist="cells.spice", vdd=0.7)
        rest = ring.start_job(setup, "common_a_low", (4, 5), 8e9)
        self.assertAlmostEqual(rest.stop, ring.ENABLE_AT + (49.7 * 1.32 * 1.02 + 10) * 1e-9, delta=1e-12)
        self.assertEqual(rest.enable_at, ring.ENABLE_AT)
        self.assertIsNone(rest.kick)
        preset = ring.start_job(setup, "common_a_low", (4, 5), 8e9, "preset")
        self.assertAlmostEqual(preset.stop, ring.KICK_RELEASE + 10e-9, delta=1e-15)
        self.assertIsNone(preset.enable_at)
        self.assertNotEqual(preset.name, rest.name)
        text = ring.deck(setup, circuit, preset)
        self.assertIn("Ven en 0 0.7\n", text)
        self.assertIn("Vkick_source kick_source 0 pwl(0 0.7 1.50000e-09 0.7 1.52000e-09 0)", text)
        self.assertNotIn("rshunt", text)
        with self.assertRaises(ring.RingError):
            ring.start_job(setup, "common_a_low", (4, 5), 8e9, "warm")
        with self.assertRaises(ring.RingError):
            ring.start_cases(setup, ["common_a_low", "common_b_low"], 1, (4, 5), circuit)

    def test_qdelay_cells_load_the_ring(self):
        print("ring deck with the qdelay cells as load", flush=True)
        circuit = ring.Ring(CASES / "ring_top_qdelay.sp")
        self.assertEqual(circuit.phases, {"I": "a_n", "Ib": "a_p", "Q": "b_p", "Qb": "b_n"})
        self.assertEqual(circuit.loads, {"I": "da_n", "Ib": "da_p", "Q": "db_p", "Qb": "db_n"})
        setup = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
        text = ring.deck(setup, circuit, ring.Job("idle", (4, 5), 1e-9, ring.Clock([(0.0, 8e9)])))
        self.assertIn("Xskew vref vsn vsp vsna vspa vsnb vspb ibias vdd 0 skew\n", text)
        self.assertIn("Xqdelay_a a_p a_n da_p da_n vsna vspa vdd 0 qdelay\n", text)
        self.assertIn("Xqdelay_b b_p b_n db_p db_n vsnb vspb vdd 0 qdelay\n", text)
        self.assertIn("Xload_i da_n vdd 0 buf_input\n", text)
        self.assertIn("Cw_a_p a_p 0 {0.15f*wire_scale}\n", text)
        self.assertIn("Cw_vsna vsna 0 {0.15f*wire_scale}\n", text)
        self.assertIn("Cw_vq vref 0 {0.15f*wire_scale}\n", text)
        self.assertIn("v(a_n) v(b_p) v(a_p) v(b_n)", text)
        for absent in ("Vq", " vq ", "Xbuf"):
            self.assertNotIn(absent, text)

    def test_qdelay_cells_on_one_skew_pair_fail(self):
        with self.assertRaises(ring.RingError):
            ring.Ring(CASES / "ring_top_shared_starve.sp")

    def test_qdelay_cell_on_the_bias_references_fails(self):
        with self.assertRaises(ring.RingError):
            ring.Ring(CASES / "ring_top_tied_starve.sp")

    def test_skewed_stage_fails(self):
        with self.assertRaises(ring.RingError):
            ring.Ring(CASES / "ring_top_skewed_stage.sp")

    def test_one_stage_feeding_both_qdelay_cells_fails(self):
        with self.assertRaises(ring.RingError):
            ring.Ring(CASES / "ring_top_one_qdelay_input.sp")

    def test_missing_stage_fails(self):
        with self.assertRaises(ring.RingError):
            ring.Ring(CASES / "ring_top_one_stage.sp")


class Receivers(unittest.TestCase):
    def test_levels_interpolate_in_frequency(self):
        print("receiver levels between the two receiver runs", flush=True)
        setup, circuit = SimpleNamespace(), SimpleNamespace()
        ring.RECEIVER_LEVELS[(id(setup), id(circuit))] = [{"Xrxp": 0.360, "Xrxn": 0.370}, {"Xrxp": 0.380, "Xrxn": 0.350}]
        middle = ring.receiver_levels(setup, circuit, 8.0e9)
        self.assertAlmostEqual(middle["Xrxp"], 0.370, places=9)
        self.assertAlmostEqual(middle["Xrxn"], 0.360, places=9)
        self.assertAlmostEqual(ring.receiver_levels(setup, circuit, 7.6e9)["Xrxp"], 0.365, places=9)
        self.assertAlmostEqual(ring.receiver_levels(setup, circuit, 7.6e9)["Xrxn"], 0.365, places=9)
        self.assertEqual(ring.receiver_levels(setup, circuit, 3e9), {"Xrxp": 0.360, "Xrxn": 0.370})
        self.assertEqual(ring.receiver_levels(setup, circuit, 18e9), {"Xrxp": 0.380, "Xrxn": 0.350})

    def test_settled_level_is_the_mean_over_the_last_cycles(self):
        print("receiver level from a settling wave", flush=True)
        folder = Path(tempfile.mkdtemp())
        time = np.arange(0.0, 48e-9 + 1e-13, 2e-12)
        creep = 0.36 + 0.005 * (1 - np.exp(-time / 7e-9))
        swing = 0.2 * np.sin(2 * math.pi * 8e9 * time)
        lines = ["time v(xrxp.g) time v(xrxn.g)"]
        lines += [f"{t:.6e} {a:.7f} {t:.6e} {b:.7f}" for t, a, b in zip(time, creep + swing, 0.7 - creep - swing)]
        (folder / "waves.txt").write_text("\n".join(lines) + "\n")
        levels = ring.settled_levels(folder / "waves.txt", ["Xrxp", "Xrxn"], 8e9, 48e-9)
        self.assertAlmostEqual(levels["Xrxp"], 0.365, delta=2e-5)
        self.assertAlmostEqual(levels["Xrxn"], 0.335, delta=2e-5)
        with self.assertRaises(ring.RingError):
            ring.settled_levels(folder / "waves.txt", ["Xrxp", "Xrxn"], 8e9, 60e-9)
        with self.assertRaises(MeasurementError):
            ring.settled_levels(folder / "missing.txt", ["Xrxp", "Xrxn"], 8e9, 48e-9)
        with self.assertRaises(MeasurementError):
            ring.settled_levels(folder / "waves.txt", ["Xrxq"], 8e9, 48e-9)

    def test_decks_start_the_receivers_at_their_levels(self):
        print("receiver levels in the decks", flush=True)
        circuit = ring.Ring(CASES / "ring_top_qdelay.sp")
        setup = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
        job = ring.Job("idle", (4, 5), 1e-9, ring.Clock([(0.0, 8e9)]))
        text = ring.deck(setup, circuit, job, receivers={"Xrxp": 0.3646, "Xrxn": 0.3644})
        self.assertIn(" v(xrxp.g)=0.36460 v(xrxn.g)=0.36440\n", text)
        self.assertNotIn("xrxp.g", ring.deck(setup, circuit, job))
        text, names = ring.receiver_deck(setup, circuit, 7.2e9)
        self.assertEqual(names, ["Xrxp", "Xrxn"])
        self.assertIn("Xrxp ckp ck vdd 0 rx\n", text)
        self.assertIn("Rckp ckp_source ckp 50\n", text)
        self.assertIn("wrdata waves.txt v(xrxp.g) v(xrxn.g)\n", text)
        self.assertNotIn("inject", text)

    def test_receiver_delay_and_clock_placement(self):
        print("receiver delay and the locked runs' clock placement", flush=True)
        clock = ring.Clock([(0.0, 8e9)])
        time = np.arange(0.0, 1e-9, 0.5e-12)
        for delay in (12e-12, 30e-12):
            phase = 2 * math.pi * 8e9 * (time - clock.delay - delay)
            level = np.where(time < clock.delay + delay, 0.35, 0.35 + 0.35 * np.sin(phase))
            waves = ring.Waves(time, {}, level, 0.0, ring.Job("idle", (4, 5), 1e-9, clock), 0.7)
            self.assertAlmostEqual(ring.receiver_delay(waves), delay, delta=0.3e-12)
        flat = ring.Waves(time, {}, np.full_like(time, 0.35), 0.0, ring.Job("idle", (4, 5), 1e-9, clock), 0.7)
        self.assertIsNone(ring.receiver_delay(flat))

        # Place the source a period fraction and the receiver delay before the ring's first rise
        setup = SimpleNamespace()
        ring.FIRST_RISES[(id(setup), (4, 5))] = (200e-12, 250e-12, 12e-12)
        placed = ring.preset_clock(setup, (4, 5), 8e9, 0.25)
        self.assertAlmostEqual(placed.delay, 200e-12 - 0.25 * 125e-12 - 12e-12 - 125e-12, delta=1e-15)
        ring.FIRST_RISES[(id(setup), (4, 5))] = (200e-12, 250e-12, 30e-12)
        self.assertAlmostEqual(ring.preset_clock(setup, (4, 5), 8e9, 0.25).delay, 200e-12 - 0.25 * 125e-12 - 30e-12 - 125e-12,
                               delta=1e-15)
        self.assertEqual(ring.preset_clock(setup, (4, 5), 8e9, None).delay, ring.FIRST_EDGE)

    def test_receiver_without_its_coupling_capacitor_fails(self):
        self.assertEqual(sum(line[0] in "NRC" for line in ring.receiver_cell_lines()), 8)
        folder = Path(tempfile.mkdtemp())
        text = (ring.ROOT / "circuits" / "rx.sp").read_text()
        (folder / "rx.sp").write_text(text.replace("Cc in g", "Cc in h"))
        with self.assertRaises(ring.RingError):
            ring.receiver_cell_lines(folder / "rx.sp")


class Instances(unittest.TestCase):
    def test_blank_lines_and_comments_are_not_instances(self):
        print("ring deck instance count", flush=True)
        folder = Path(tempfile.mkdtemp())
        (folder / "cells.spice").write_text(
            "* cells\n.subckt pair a b vdd vss\n\n* two devices and a resistor\n"
            "Nn a b vss vss nmos_lvt nfin=2 l=20n\nNp a b vdd vdd pmos_lvt nfin=2 l=20n\n\n"
            "Rf a b {1k*res_scale}\n.ends pair\n")
        circuit = SimpleNamespace(text=lambda: "Xone a b vdd 0 pair\n\nCw_a a 0 {0.15f*wire_scale}\n"
                                               "* load\nXtwo b a vdd 0 pair\n")
        setup = SimpleNamespace(netlist=str(folder / "cells.spice"))
        self.assertEqual(ring.instance_count(setup, circuit), 2 * 3 + 1 + 4)

    def test_unknown_subcircuit_fails(self):
        folder = Path(tempfile.mkdtemp())
        (folder / "cells.spice").write_text("* no cells\n")
        circuit = SimpleNamespace(text=lambda: "Xone a b vdd 0 missing\n")
        with self.assertRaises(ring.RingError):
            ring.instance_count(SimpleNamespace(netlist=str(folder / "cells.spice")), circuit)


class Scheduling(unittest.TestCase):
    def test_longest_runs_start_first_and_return_in_order(self):
        print("ring run order", flush=True)
        started = []

        def fake(setup, circuit, job):
            started.append(job.name)
            return job.name
        jobs = [ring.Job(name, (4, 5), stop, ring.Clock([(0.0, 8e9)]))
                for name, stop in (("short", 1e-9), ("long", 9e-9), ("middle", 4e-9), ("tie", 4e-9))]
        original = ring.simulate
        ring.simulate = fake
        try:
            self.assertEqual(ring.run_jobs(None, None, jobs, 1), ["short", "long", "middle", "tie"])
        finally:
            ring.simulate = original
        self.assertEqual(started, ["long", "middle", "tie", "short"])

    def record_jobs(self, call):
        """Return the jobs of the first batch that call hands to the ring runs."""
        class Stop(Exception):
            pass
        recorded = []

        def fake(setup, circuit, jobs, workers):
            recorded.extend(jobs)
            raise Stop()
        original = ring._simulate_all
        ring._simulate_all = fake
        try:
            with self.assertRaises(Stop):
                call()
        finally:
            ring._simulate_all = original
        return recorded

    def test_known_table_sizes_parked_runs(self):
        print("parked run lengths from a known table", flush=True)
        setup = SimpleNamespace(vdd=0.7)
        known = {(0, 8): 2e9, (7, 8): 5e9, (0, 15): 1.5e9, (7, 0): 7e9}
        jobs = self.record_jobs(lambda: ring.free_running(setup, [(0, 8), (4, 5)], 1, ring=object(), known=known))
        self.assertEqual([job.state for job in jobs], [(0, 8), (4, 5)])
        self.assertAlmostEqual(jobs[0].stop, ring.FREE_PERIODS * 1.1 / 2e9 + 30e-12, delta=2e-12)
        self.assertLess(jobs[1].stop, jobs[0].stop)
        jobs = self.record_jobs(lambda: ring.free_running(setup, [(0, 8), (4, 5)], 1, ring=object()))
        self.assertEqual([job.stop for job in jobs], [ring.FREE_FIRST_NS * 1e-9] * 2)

    def test_adler_windows_set_the_run_length(self):
        print("Adler run lengths", flush=True)
        setup = SimpleNamespace(vdd=0.7)
        table = {(4, 5): 4e9}
        jobs = self.record_jobs(lambda: ring.lock_ranges(setup, table, [(4, 5)], 1, object(), {(4, 5): 0.006},
                                                         one_side=True, zero_cycles=18, step_cycles=14))
        self.assertAlmostEqual(jobs[0].stop, 18 / 8e9 + 14 / (8e9 * 0.98), delta=1e-15)
        jobs = self.record_jobs(lambda: ring.lock_ranges(setup, table, [(4, 5)], 1, object(), {(4, 5): -0.006},
                                                         one_side=True))
        self.assertAlmostEqual(jobs[0].stop, ring.ZERO_CYCLES / 8e9 + ring.STEP_CYCLES / (8e9 * 1.02), delta=1e-15)

    def test_no_workers_fails(self):
        with self.assertRaises(ring.RingError):
            ring.run_jobs(None, None, [ring.Job("one", (4, 5), 1e-9, ring.Clock([(0.0, 8e9)]))], 0)


if __name__ == "__main__":
    unittest.main()
