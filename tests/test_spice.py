"""Deck running tests"""

import subprocess
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace
from unittest import mock

from ourquad import spice

DONE = "ourquad: tran done\nTotal analysis time (seconds) = 1.0\n"
STALL = "doAnalyses: TRAN:  Timestep too small; time = 7.5e-09\n"


class Numbers(unittest.TestCase):
    def test_suffixes(self):
        print("SPICE numbers with suffixes", flush=True)
        self.assertAlmostEqual(spice.spice_number("2p"), 2e-12)
        self.assertAlmostEqual(spice.spice_number("1.5e-12"), 1.5e-12)
        self.assertAlmostEqual(spice.spice_number("10meg"), 1e7)
        self.assertAlmostEqual(spice.spice_number("3.2ns"), 3.2e-9)

    def test_garbled_number_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.spice_number("p2")


class Finer(unittest.TestCase):
    def test_largest_step_is_cut(self):
        print("finer step in every tran line", flush=True)
        text = spice.finer("* t\n.control\ntran 2p 40n 0 2p uic\n  tran 1p 8n 0 10p\n.endc\n")
        self.assertIn("tran 1p 40n 0 1p uic", text)
        self.assertIn("  tran 1p 8n 0 1p", text)

    def test_fine_deck_has_nothing_to_cut(self):
        self.assertIsNone(spice.finer("tran 1p 4n\ntran 1p 8n 0 1p uic\n"))

    def test_step_only_line_gets_largest_step(self):
        self.assertIn("tran 1p 4n 0 1p", spice.finer("tran 5p 4n\n"))

    def test_tran_without_stop_fails(self):
        with self.assertRaises(spice.SimulationError):
            spice.finer("tran 2p\n")


class StalledStep(unittest.TestCase):
    """A run that stalls on its time step is made again once with the 1 ps largest step."""

    def run_with(self, logs, deck="tran 2p 40n 0 2p uic\n", retry=True):
        decks = []

        def fake(command, cwd, **_):
            decks.append((Path(cwd) / command[-1]).read_text())
            return SimpleNamespace(returncode=0, stdout=logs[len(decks) - 1])

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(subprocess, "run", fake), \
                mock.patch.object(spice, "pdk_root", lambda: Path(folder)):
            output = spice.run(deck, folder, retry_fine=retry)
            names = sorted(path.name for path in Path(folder).glob("*.log"))
        return output, decks, names

    def test_stall_is_run_again_with_the_fine_step(self):
        print("stalled run made again with 1 ps", flush=True)
        output, decks, names = self.run_with([STALL, DONE])
        self.assertEqual(output, DONE)
        self.assertEqual([deck.strip() for deck in decks], ["tran 2p 40n 0 2p uic", "tran 1p 40n 0 1p uic"])
        self.assertEqual(names, ["deck.log", "deck_stalled.log"])

    def test_second_stall_fails(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with([STALL, STALL])

    def test_no_retry_unless_asked(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with([STALL, DONE], retry=False)

    def test_fine_deck_is_not_run_again(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with([STALL, DONE], deck="tran 1p 40n 0 1p uic\n")

    def test_other_failures_are_not_run_again(self):
        with self.assertRaises(spice.SimulationError):
            self.run_with(["Error: unknown model\n", DONE])


if __name__ == "__main__":
    unittest.main()
