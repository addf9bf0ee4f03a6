"""Known-answer tests for the loop bench's calibration steps."""

import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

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


class PresetTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: vq preset", flush=True)

    def setUp(self):
        # 47.5 ps/V over the step, +6.5 ps at the high end and -5.2 ps at the low end
        self.parameters = {"skew_step_v": 0.03, "skew_span_v": 0.2, "skew_gain_s_per_v": 47.5 * PS,
                           "skew_reach_up_s": 6.5 * PS, "skew_reach_down_s": -5.2 * PS}

    def test_curve_cut_at_unlocked_end(self):
        # The unlocked side stops halfway to the 30 mV step
        points = loop.skew_curve(self.parameters, 0.7, {"high": False, "low": True})
        self.assertAlmostEqual(points[0][0], 0.15)
        self.assertAlmostEqual(points[-1][0], 0.365)
        self.assertAlmostEqual(points[-1][1] / PS, 0.7125)
        self.assertAlmostEqual(points[1][0], 0.32)

    def test_full_step_held(self):
        # A 40 ps/V line reaches 10 ps 0.25 V from balance, on the nearer side
        points = [(0.10, -10 * PS), (0.35, 0.0), (0.60, 10 * PS)]
        level, move = loop.preset_level(points, 0.30)
        self.assertAlmostEqual(level, 0.55, places=3)
        self.assertAlmostEqual(move / PS, 10.0, places=2)

    def test_full_step_negative_side(self):
        points = [(0.10, -10 * PS), (0.35, 0.0), (0.60, 10 * PS)]
        level, move = loop.preset_level(points, 0.40)
        self.assertAlmostEqual(level, 0.15, places=3)
        self.assertAlmostEqual(move / PS, -10.0, places=2)

    def test_largest_held(self):
        # Neither end reaches 10 ps, so the larger move is taken: +6.5 - 0 at the high end
        points = loop.skew_curve(self.parameters, 0.7, {"high": True, "low": True})
        level, move = loop.preset_level(points, 0.35)
        self.assertAlmostEqual(level, 0.55, places=4)
        self.assertAlmostEqual(move / PS, 6.5, places=3)

    def test_largest_held_other_order(self):
        self.parameters["skew_reach_up_s"], self.parameters["skew_reach_down_s"] = 5.2 * PS, -6.5 * PS
        points = loop.skew_curve(self.parameters, 0.7, {"high": True, "low": True})
        level, move = loop.preset_level(points, 0.35)
        self.assertAlmostEqual(level, 0.15, places=4)
        self.assertAlmostEqual(move / PS, -6.5, places=3)

    def test_garbled_curve(self):
        with self.assertRaisesRegex(loop.BenchError, "rising vq"):
            loop.preset_level([(0.4, 0.0), (0.3, 1 * PS)], 0.35)
        with self.assertRaisesRegex(loop.BenchError, "two or more"):
            loop.preset_level([(0.35, 0.0)], 0.35)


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

    def test_unknown_start(self):
        with self.assertRaises(loop.BenchError):
            loop.deck(None, "title", 4, 5, {}, True, 0.3, 20e-9, 12e-9, 2e-9, start="warm")

    def test_ring_released_under_clamps(self):
        with self.assertRaises(loop.BenchError):
            loop.deck(None, "title", 4, 5, {}, True, 0.3, 20e-9, 10.6e-9, loop.START_CLAMP_OPEN, start="preset")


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


if __name__ == "__main__":
    unittest.main()


class TwoRunHelpersTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("\nloop: two-run helpers", flush=True)

    def test_code_round_trip(self):
        # Code 31 clips its fall trim and shares code 30's trims, so it is left out
        for code in (-32, -7, -1, 0, 1, 8, 30):
            self.assertEqual(loop.code_of(loop.duty_trims(code)), code)

    def test_code_of_foreign_trims_fails(self):
        # Rise and fall three apart is no duty code's pair
        with self.assertRaises(loop.BenchError):
            loop.code_of((16, 19))

    def test_filled_table_log_linear(self):
        # 3.8 GHz at range 4 band 8, 10% a range up and 4% a band down
        def hertz(state):
            return 3.8e9 * 1.1 ** (state[0] - 4) * 0.96 ** (state[1] - 8)
        measured = {state: hertz(state) for state in ((4, 8), (6, 8), (5, 8), (5, 0), (5, 12), (5, 10))}
        table = loop.filled_table(measured)
        self.assertEqual(len(table), loop.RANGES * loop.BANDS)
        self.assertAlmostEqual(table[(0, 15)] / hertz((0, 15)), 1.0, places=9)
        self.assertAlmostEqual(table[(7, 0)] / hertz((7, 0)), 1.0, places=9)
        self.assertEqual(table[(5, 12)], measured[(5, 12)])

    def test_filled_table_needs_both_directions(self):
        with self.assertRaises(loop.BenchError):
            loop.filled_table({(4, 8): 3.8e9, (6, 8): 4.2e9, (5, 8): 4.0e9})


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
