"""Known-answer tests for the ring response fit and the behavioural ring."""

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


def synthetic(rise_gain, duty_gain, unlocked=(), offsets=settle.FIT_OFFSETS):
    """Return fit levels of a made-up ring: rise_gain s/V on I-to-Q, duty_gain %/V up on I and down on Q."""
    levels = []
    for offset in offsets:
        vq = MIDDLE + offset
        if round(offset, 3) in unlocked:
            levels.append(settle.Level(vq, False, {}, {}, float("nan")))
            continue
        rise = rise_gain * offset
        spacings = {"I-Q": rise, "Q-Ib": -rise, "Ib-Qb": rise, "Qb-I": -rise}
        duty = {"I": 50 + duty_gain * offset, "Q": 50 - duty_gain * offset, "Ib": 50.0, "Qb": 50.0}
        levels.append(settle.Level(vq, True, spacings, duty, PERIOD))
    return levels


class FitTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nsettle: ring response fit", flush=True)

    def test_gains_recovered(self):
        # 30 ps/V rising, 20 %/V of duty each way: centre gain 30 - 40 * 1.25 = -20 ps/V
        fit = settle.Fit(synthetic(30 * PS, 20.0), MIDDLE)
        self.assertAlmostEqual(fit.gain(MIDDLE, "rise") / PS, 30.0, places=6)
        self.assertAlmostEqual(fit.gain(MIDDLE) / PS, -20.0, places=6)
        self.assertAlmostEqual(fit.centre_at(MIDDLE + 0.1) / PS, -2.0, places=6)
        self.assertAlmostEqual(fit.rise_at(MIDDLE - 0.2) / PS, -6.0, places=6)

    def test_sign_swapped(self):
        fit = settle.Fit(synthetic(-30 * PS, -20.0), MIDDLE)
        self.assertAlmostEqual(fit.gain(MIDDLE, "rise") / PS, -30.0, places=6)
        self.assertAlmostEqual(fit.gain(MIDDLE) / PS, 20.0, places=6)

    def test_factor_two(self):
        fit = settle.Fit(synthetic(60 * PS, 0.0), MIDDLE)
        self.assertAlmostEqual(fit.gain(MIDDLE) / PS, 60.0, places=6)

    def test_span_stops_at_unlocked_levels(self):
        fit = settle.Fit(synthetic(30 * PS, 0.0, unlocked=(0.2, -0.1)), MIDDLE)
        self.assertAlmostEqual(fit.span[0], MIDDLE - 0.03)
        self.assertAlmostEqual(fit.span[1], MIDDLE + 0.1)
        self.assertFalse(fit.locked_at(MIDDLE - 0.05))
        self.assertTrue(fit.locked_at(MIDDLE + 0.05))

    def test_preset_full_step(self):
        # 100 ps/V above mid-rail and 50 ps/V below: 10 ps is nearer above, and nearer below once swapped
        levels = synthetic(100 * PS, 0.0)
        for index, level in enumerate(levels):
            if level.vq < MIDDLE:
                levels[index] = level._replace(spacings={name: value / 2 for name, value in level.spacings.items()})
        fit = settle.Fit(levels, MIDDLE)
        level, move = fit.preset(MIDDLE, 10 * PS)
        self.assertAlmostEqual(level, MIDDLE + 0.1, places=3)
        self.assertAlmostEqual(move / PS, 10.0, places=1)
        mirrored = [settle.Level(2 * MIDDLE - level.vq, True,
                                 {name: -value for name, value in level.spacings.items()}, level.duty, PERIOD)
                    for level in levels]
        level, move = settle.Fit(mirrored, MIDDLE).preset(MIDDLE, 10 * PS)
        self.assertAlmostEqual(level, MIDDLE - 0.1, places=3)
        self.assertAlmostEqual(move / PS, -10.0, places=1)

    def test_preset_largest_held(self):
        # 30 ps/V holds 6 ps at most; the span's ends give -6 and +6 ps, and an unlocked high end gives -6 ps
        fit = settle.Fit(synthetic(30 * PS, 0.0, unlocked=(0.2,)), MIDDLE)
        level, move = fit.preset(MIDDLE, 10 * PS)
        self.assertAlmostEqual(level, MIDDLE - 0.2, places=3)
        self.assertAlmostEqual(move / PS, -6.0, places=3)
        fit = settle.Fit(synthetic(30 * PS, 0.0, unlocked=(-0.2,)), MIDDLE)
        level, move = fit.preset(MIDDLE, 10 * PS)
        self.assertAlmostEqual(level, MIDDLE + 0.2, places=3)
        self.assertAlmostEqual(move / PS, 6.0, places=3)

    def test_phase_centres(self):
        fit = settle.Fit(synthetic(30 * PS, 20.0), MIDDLE)
        centres = fit.centres()
        middle = list(fit.vq).index(MIDDLE)
        self.assertAlmostEqual(centres["I"][middle], 0.25)
        self.assertAlmostEqual(centres["Q"][middle], 0.5)
        self.assertAlmostEqual(centres["Ib"][middle], 0.75)
        self.assertAlmostEqual(centres["Qb"][middle], 1.0)

    def test_unlocked_middle_fails(self):
        with self.assertRaises(settle.FitError):
            settle.Fit(synthetic(30 * PS, 0.0, unlocked=(0.0,)), MIDDLE)

    def test_single_locked_level_fails(self):
        with self.assertRaises(settle.FitError):
            settle.Fit(synthetic(30 * PS, 0.0, unlocked=(-0.03, 0.03)), MIDDLE)

    def test_garbled_inputs_fail(self):
        levels = synthetic(30 * PS, 0.0)
        broken = levels[3]._replace(duty={"I": 50.0, "Q": 50.0, "Ib": 50.0})
        with self.assertRaises(settle.FitError):
            settle.Fit(levels[:3] + [broken] + levels[4:], MIDDLE)
        broken = levels[3]._replace(spacings=dict(levels[3].spacings, **{"I-Q": float("nan")}))
        with self.assertRaises(settle.FitError):
            settle.Fit(levels[:3] + [broken] + levels[4:], MIDDLE)
        with self.assertRaises(settle.FitError):
            settle.Fit(levels + [levels[0]], MIDDLE)
        with self.assertRaises(settle.FitError):
            settle.Fit([], MIDDLE)


class BehaviouralRingTest(unittest.TestCase):
    """A 20 ns ngspice run of the behavioural ring alone, vq inside its span and then beyond it."""

    @classmethod
    def setUpClass(cls):
        print("\nsettle: behavioural ring in ngspice", flush=True)
        fit = settle.Fit(synthetic(30 * PS, 20.0, unlocked=(0.2, -0.2)), MIDDLE)
        cls.span = fit.span
        free = {MIDDLE - 0.2: 3.6e9, MIDDLE: 3.95e9, MIDDLE + 0.2: 4.3e9}
        text = ["* Behavioural ring alone", settle.behavioural_ring(fit, 4e9, free),
                "Vdd vdd 0 0.7",
                f"Vq vq 0 pwl(0 {MIDDLE + 0.05} 10n {MIDDLE + 0.05} 10.05n {MIDDLE + 0.15})",
                "Xring vq a_p a_n b_p b_n vdd 0 behavioural_ring"]
        text += [f"Cload_{node} {node} 0 1f" for node in ("a_p", "a_n", "b_p", "b_n")]
        text += [".control", "tran 2p 20n 0 2p", "set wr_singlescale", "set wr_vecnames",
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
        nodes = {"I": "v(a_p)", "Q": "v(b_p)", "Ib": "v(a_n)", "Qb": "v(b_n)"}
        cls.edges = measure.output_edges(waves["time"], {phase: waves[net] for phase, net in nodes.items()}, 0.7)

    def test_locked_inside_span(self):
        # At +50 mV the fit gives 1.5 ps on I-to-Q, I at 51% and Q at 49%, at exactly 4 GHz
        window = (1e-9, 10e-9)
        self.assertAlmostEqual(measure.mean_period(self.edges, window, 16) / PS, 250.0, places=1)
        quadrature = measure.quadrature(self.edges, window, 16)
        self.assertAlmostEqual(quadrature.deviations["I-Q"] / PS, 1.5, delta=0.1)
        duty = measure.duty(self.edges, window, 16).percent
        self.assertAlmostEqual(duty["I"], 51.0, delta=0.1)
        self.assertAlmostEqual(duty["Q"], 49.0, delta=0.1)

    def test_slips_outside_span(self):
        # At +150 mV, beyond the span's +100 mV, it runs at the parked 4.2125 GHz
        period = measure.mean_period(self.edges, (12e-9, 20e-9), 16)
        self.assertAlmostEqual(1 / period / 1e9, 4.2125, delta=0.002)
