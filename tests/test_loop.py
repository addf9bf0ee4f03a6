"""Known-answer tests for the loop bench's calibration steps."""

import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import settle  # noqa: E402

PS = 1e-12
PERIOD = 250e-12
PHASES = loop.PHASES


def linear_duty(base, slope_per_code):
    """Return a duty curve in percent that crosses 50% between codes."""
    return lambda code: base + slope_per_code * code


class DutyTrimsTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: duty codes", flush=True)

    def test_mapping(self):
        # Codes alternate rise and fall steps about the base, as the logic maps them
        self.assertEqual(loop.duty_trims(0), (16, 16))
        self.assertEqual(loop.duty_trims(1), (16, 17))
        self.assertEqual(loop.duty_trims(2), (15, 17))
        self.assertEqual(loop.duty_trims(-1), (17, 16))
        self.assertEqual(loop.duty_trims(-2), (17, 15))
        self.assertEqual(loop.duty_trims(31), (1, 31))
        self.assertEqual(loop.duty_trims(-32), (31, 0))

    def test_search_finds_crossing(self):
        # 48.2% at code 0 and 0.24% a code cross 50% between codes 7 and 8
        code, at_end = loop.duty_search(linear_duty(48.2, 0.24))
        self.assertEqual(code, 7)
        self.assertFalse(at_end)

    def test_search_negative(self):
        # 51.1% at code 0 crosses 50% between codes -5 and -4
        code, at_end = loop.duty_search(linear_duty(51.1, 0.24))
        self.assertEqual(code, -5)
        self.assertFalse(at_end)

    def test_search_slope_halved(self):
        # Half the trim step needs twice the code
        code, _ = loop.duty_search(linear_duty(48.2, 0.12))
        self.assertEqual(code, 14)

    def test_search_out_of_reach(self):
        code, at_end = loop.duty_search(linear_duty(30.0, 0.24))
        self.assertEqual(code, 31)
        self.assertTrue(at_end)

    def test_trims_from_duty(self):
        # 0.6 ps steps at a 250 ps period move duty 0.24% per code; Q starts at code 2 and 50.36%
        steps = dict.fromkeys(PHASES, 0.6 * PS)
        percent = {"I": 48.2, "Q": 50.36, "Ib": 50.0, "Qb": 51.1}
        trims = {"I": (16, 16), "Q": (15, 17), "Ib": (16, 16), "Qb": (16, 16)}
        found, ends = loop.trims_from_duty(percent, trims, steps, steps, PERIOD)
        self.assertEqual(found["I"], loop.duty_trims(7))
        self.assertEqual(found["Q"], loop.duty_trims(0))
        self.assertEqual(found["Qb"], loop.duty_trims(-5))
        self.assertEqual(ends, [])

    def test_trims_rise_and_fall_not_swapped(self):
        # A fall step twice the rise step gives unequal moves on odd and even codes
        rise = dict.fromkeys(PHASES, 0.3 * PS)
        fall = dict.fromkeys(PHASES, 0.9 * PS)
        percent = dict.fromkeys(PHASES, 49.7)
        trims = dict.fromkeys(PHASES, (16, 16))
        found, _ = loop.trims_from_duty(percent, trims, rise, fall, PERIOD)
        # Code 1 moves the fall by 0.9 ps, 0.36%, past 50%; code 0 is below
        self.assertEqual(found["I"], loop.duty_trims(0))
        found, _ = loop.trims_from_duty(percent, trims, fall, rise, PERIOD)
        # Swapped, code 1 moves only 0.12% and code 2 adds a 0.9 ps rise, to 50.18%
        self.assertEqual(found["I"], loop.duty_trims(1))

    def test_missing_phase(self):
        steps = dict.fromkeys(PHASES, 0.6 * PS)
        with self.assertRaisesRegex(loop.BenchError, "Qb"):
            loop.trims_from_duty({"I": 50, "Q": 50, "Ib": 50}, dict.fromkeys(PHASES, (16, 16)), steps, steps, PERIOD)

    def test_garbled_duty(self):
        steps = dict.fromkeys(PHASES, 0.6 * PS)
        percent = {"I": 50, "Q": float("nan"), "Ib": 50, "Qb": 50}
        with self.assertRaisesRegex(loop.BenchError, "finite"):
            loop.trims_from_duty(percent, dict.fromkeys(PHASES, (16, 16)), steps, steps, PERIOD)


class ControlWaveTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: hold and switch control", flush=True)

    def levels(self, text):
        values = [float(word) for word in text[len("pwl("):-1].split()]
        return list(zip(values[0::2], values[1::2]))

    def test_hold_then_held(self):
        points = self.levels(loop.control_wave(0.7, [(0.0, 10e-9), (40e-9, None)], edge=25e-12))
        self.assertEqual(points[0], (0.0, 0.7))
        self.assertEqual(points[1], (10e-9, 0.7))
        self.assertEqual(points[2], (10.025e-9, 0.0))
        self.assertEqual(points[3], (40e-9, 0.0))
        self.assertEqual(points[4], (40.025e-9, 0.7))

    def test_hold_only(self):
        points = self.levels(loop.control_wave(0.7, [(0.0, 10e-9)], edge=25e-12))
        self.assertEqual(points[-1], (10.025e-9, 0.0))
        self.assertEqual(len(points), 3)


class StartTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: preset start", flush=True)

    def bias(self):
        values = {node: 0.3 for node in loop.START_CLAMPS}
        return values | {"vsn": 0.31, "xbias.rstn": 0.7, "xbias.nref": 0.24, "n.xbias.ndsp#di": 0.69,
                         "xrxp.g": 0.35, "ck": 0.35, "xstage_a.x": 0.1}

    def test_levels_picked(self):
        levels = loop.start_levels(self.bias(), 0.7)
        self.assertEqual(levels["xdut.vsn"], 0.31)
        self.assertEqual(levels["xdut.xbias.nref"], 0.24)
        self.assertEqual(levels["xdut.a_p"], 0.7 - 20e-3)
        self.assertEqual(levels["xdut.a_n"], 20e-3)
        self.assertEqual(levels["xdut.avg_q"], 0.35)
        self.assertEqual(levels["xdut.xmon_xor.pair3_mid"], 0.35)
        for node in ("xdut.xbias.rstn", "xdut.n.xbias.ndsp#di", "xdut.xrxp.g", "xdut.ck", "xdut.xstage_a.x"):
            self.assertNotIn(node, levels)

    def test_ring_nodes_left_out(self):
        levels = loop.start_levels(self.bias(), 0.7, ring_nodes=False)
        for node in ("xdut.a_p", "xdut.a_n", "xdut.b_p", "xdut.b_n"):
            self.assertNotIn(node, levels)
        self.assertEqual(levels["xdut.vsn"], 0.31)
        self.assertEqual(levels["xdut.avg_i"], 0.35)

    def test_missing_clamped_node(self):
        bias = self.bias()
        del bias["vspa"]
        with self.assertRaises(loop.BenchError):
            loop.start_levels(bias, 0.7)

    def test_clamps_open_and_follow(self):
        levels = loop.start_levels(self.bias(), 0.7)
        lines = loop.start_clamps(levels, 0.7)
        follower = [line for line in lines if line.startswith("Bclamp_vspa ")]
        self.assertEqual(follower, [f"Bclamp_vspa clamp_vspa 0 v = time < {loop.START_CLAMP_OPEN:.6e} ? 0.300000 "
                                    ": v(xdut.vspa)"])
        switches = [line for line in lines if line.startswith("Nclamp_vspa_")]
        self.assertEqual(len(switches), 2 * loop.START_CLAMPS["vspa"])

    def test_ring_released_under_clamps(self):
        with self.assertRaises(loop.BenchError):
            loop.deck(None, "title", 4, 5, {}, True, 0.3, 20e-9, 10.6e-9, loop.START_CLAMP_OPEN)

    def test_vq_steps_out_of_order(self):
        with self.assertRaisesRegex(loop.BenchError, "vq steps"):
            loop.deck(None, "title", 4, 5, {}, True, 0.3, 20e-9, 20e-9, 1.5e-9, vq_steps=[(8e-9, 0.2), (6e-9, 0.3)])
        with self.assertRaisesRegex(loop.BenchError, "vq steps"):
            loop.deck(None, "title", 4, 5, {}, True, 0.3, 20e-9, 12e-9, 1.5e-9, vq_steps=[(12e-9, 0.2)])


class FiguresTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: figures", flush=True)

    def test_missing_figure_named_and_others_printed(self):
        figures = loop.Figures()
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            figures.take("locked", lambda: 1)
            figures.take("model_settle_error_pct", lambda: (_ for _ in ()).throw(loop.BenchError("no model tau")))
            figures.take("power_mw", lambda: 0.5)
            figures.report()
        lines = output.getvalue().splitlines()
        self.assertIn("locked = 1", lines)
        self.assertIn("power_mw = 0.5", lines)
        self.assertFalse(any(line.startswith("model_settle_error_pct =") for line in lines))
        self.assertTrue(any("model_settle_error_pct not printed: no model tau" in line for line in lines))

    def test_other_errors_are_not_swallowed(self):
        figures = loop.Figures()
        with self.assertRaises(ZeroDivisionError):
            figures.take("locked", lambda: 1 / 0)



class CodesTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: duty code round trip", flush=True)

    def test_code_round_trip(self):
        # Code 31 clips its fall trim and shares code 30's trims, so it is left out
        for code in (-32, -7, -1, 0, 1, 8, 30):
            self.assertEqual(loop.code_of(loop.duty_trims(code)), code)

    def test_code_of_foreign_trims_fails(self):
        # Rise and fall three apart is no duty code's pair
        with self.assertRaises(loop.BenchError):
            loop.code_of((16, 19))


class DeckInstancesTest(unittest.TestCase):
    def test_blank_lines_and_comments_are_not_instances(self):
        print("loop: deck instance count", flush=True)
        text = ("* deck\n.subckt pair a b vdd vss\n\n* two devices and a resistor\n"
                "Nn a b vss vss nmos_lvt nfin=2 l=20n\nNp a b vdd vdd pmos_lvt nfin=2 l=20n\n\n"
                "Rf a b 1k\n.ends pair\n\nXone a b vdd 0 pair\n\nCw_a a 0 0.15f\n* load\nXtwo b a vdd 0 pair\n"
                ".control\nrun\n.endc\n")
        self.assertEqual(loop.deck_instances(text), 2 * 3 + 1)

    def test_unknown_subcircuit_fails(self):
        with self.assertRaises(loop.BenchError):
            loop.deck_instances("* deck\nXone a b vdd 0 missing_cell\n")


class CurveScheduleTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: curve deck schedule", flush=True)

    def test_levels_and_windows(self):
        levels, steps, windows, stop = loop.curve_schedule(0.7, 1.5e-9)
        self.assertEqual(len(levels), len(loop.CURVE_OFFSETS))
        self.assertGreaterEqual(len(levels), 3)
        self.assertAlmostEqual(levels[0], 0.15)
        self.assertAlmostEqual(levels[-1], 0.55)
        self.assertEqual([level for _, level in steps], levels[1:])
        period = 2 / loop.FORWARDED_HZ
        self.assertAlmostEqual(windows[0][0], 1.5e-9 + loop.CURVE_LOCK)
        for (moment, _), window in zip(steps, windows[1:]):
            self.assertAlmostEqual(window[0] - moment, loop.LEVEL_SETTLE)
        for window in windows:
            self.assertGreater(window[1] - window[0], (loop.LEVEL_CYCLES + 1) * period)
        self.assertAlmostEqual(stop, windows[-1][1])


class ConvergedTrimsTest(unittest.TestCase):
    """The trims from a made-up curve whose outputs' duty moves with vq."""

    @classmethod
    def setUpClass(cls):
        print("\nloop: trims found again at the balance", flush=True)

    def curve(self, duty_i, duty_q, duty_gain):
        levels = []
        for offset in (-0.2, 0.0, 0.2):
            rise = 40 * PS * offset
            duty = {"I": duty_i - duty_gain * offset, "Q": duty_q + duty_gain * offset, "Ib": 49.9, "Qb": 49.9}
            spacings = {"I-Q": rise, "Q-Ib": -rise, "Ib-Qb": rise, "Qb-I": -rise}
            error = settle.centre_error(spacings, duty, PERIOD)
            levels.append(settle.Level(0.35 + offset, spacings, duty, PERIOD, 200 * error / PERIOD))
        return settle.Curve(levels, 0.35)

    def steps(self, size):
        return {phase: size for phase in PHASES}, {phase: size for phase in PHASES}

    def test_trims_at_balance(self):
        # The search keeps the last code below 50%: I at 48.7% with 0.6 ps steps (0.24% a code) ends at
        # code 5 (49.9%) and Q at 51.3% at -6 (49.86%); Ib and Qb at 49.9% stay at code 0
        curve = self.curve(48.7, 51.3, 0.0)
        balance, _ = curve.balance()
        trims, here, ends, converged = loop.converged_trims(curve, balance, *self.steps(0.6 * PS))
        self.assertEqual(loop.code_of(trims["I"]), 5)
        self.assertEqual(loop.code_of(trims["Q"]), -6)
        self.assertEqual(trims["Ib"], (16, 16))
        self.assertTrue(converged)
        self.assertEqual(ends, [])

    def test_balance_moves_with_trims(self):
        # The trims move I's and Q's centres, so the balance moves and the duty there is found again
        curve = self.curve(48.8, 51.2, 10.0)
        balance, _ = curve.balance()
        trims, here, _, converged = loop.converged_trims(curve, balance, *self.steps(0.6 * PS))
        self.assertTrue(converged)
        self.assertNotAlmostEqual(here, balance, places=4)
        moves = settle.trim_moves(trims, loop.BASE_TRIMS, *self.steps(0.6 * PS))
        self.assertAlmostEqual(curve.balance_with(balance, moves), here, places=9)
        again, _ = loop.trims_from_duty(curve.duty_at(here), loop.BASE_TRIMS, *self.steps(0.6 * PS), PERIOD)
        for phase in PHASES:
            self.assertLessEqual(abs(loop.code_of(again[phase]) - loop.code_of(trims[phase])), 1)

    def test_step_halved_doubles_codes(self):
        curve = self.curve(48.7, 51.3, 0.0)
        balance, _ = curve.balance()
        trims, _, _, _ = loop.converged_trims(curve, balance, *self.steps(0.3 * PS))
        self.assertEqual(loop.code_of(trims["I"]), 10)
        self.assertEqual(loop.code_of(trims["Q"]), -11)

    def test_missing_steps_fail(self):
        curve = self.curve(48.8, 51.2, 0.0)
        rise, fall = self.steps(0.6 * PS)
        del fall["Qb"]
        with self.assertRaises(loop.BenchError):
            loop.converged_trims(curve, 0.35, rise, fall)


if __name__ == "__main__":
    unittest.main()
