#!/usr/bin/env python3
"""Lock transient of the closed loop: I-to-Q spacing and vq against time, from a loop bench run's folder.

Reads the closed_loop run that benches/loop.py left (deck.sp for the bench's
release and hold times, waves.txt for the outputs and vq) and draws two
panels: each output cycle's I-to-Q rising-edge spacing off a quarter of that
cycle's period, and vq. It never reads a committed waveform; `make
lock-transient` makes a fresh run first.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure  # noqa: E402

NETS = ["v(i)", "v(q)", "v(vq_test)"]


class PlotError(RuntimeError):
    pass


def marks(deck):
    """Return the ring's release from reset, vq's release and the start of the held window from the deck."""
    def pwl(source):
        match = re.search(rf"^{source} \S+ 0 pwl\((.*)\)$", deck, re.MULTILINE)
        if not match:
            raise PlotError(f"the deck has no pwl source {source}")
        values = [float(word) for word in match.group(1).split()]
        return list(zip(values[0::2], values[1::2]))
    hold = pwl("Vhold")
    kick = pwl("Vkick")
    if len(hold) < 3 or len(kick) < 3:
        raise PlotError("the hold or kick source has fewer points than a release needs")
    release = hold[1][0]
    held = hold[3][0] if len(hold) >= 5 else None
    return kick[1][0], release, held


def spacing(time, i, q, vdd):
    """Return (time of each I rise, I-to-Q spacing off a quarter period) over every whole cycle."""
    edges = measure.output_edges(time, {"I": i, "Q": q}, vdd)
    rises_i, rises_q = edges["I"].rise, edges["Q"].rise
    if len(rises_i) < 3 or len(rises_q) < 2:
        raise PlotError(f"{len(rises_i)} I and {len(rises_q)} Q rising edges, too few for a spacing")
    points = []
    for start, stop in zip(rises_i[:-1], rises_i[1:]):
        after = rises_q[(rises_q > start) & (rises_q < stop)]
        if len(after):
            points.append((start, after[0] - start - (stop - start) / 4))
    if not points:
        raise PlotError("no output cycle holds a Q rising edge")
    return np.array(points).T


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the closed_loop folder of a loop bench run")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--title", default="", help="the run the plot comes from, for its title")
    arguments = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        print(f"lock plot: error: matplotlib is needed ({error}); `make lock-transient` installs it",
              file=sys.stderr)
        return 1
    try:
        deck = (arguments.folder / "deck.sp").read_text()
        ring_release, release, held = marks(deck)
        waves = measure.read_wrdata(arguments.folder / "waves.txt", NETS)
        times, offsets = spacing(waves["time"], waves["v(i)"], waves["v(q)"], arguments.vdd)
    except (OSError, PlotError, measure.MeasurementError) as error:
        print(f"lock plot: error: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=90)
    top.plot(times * 1e9, offsets * 1e12, ".-", markersize=2, linewidth=0.8, color="tab:blue")
    top.axhline(0, color="0.6", linewidth=0.6)
    top.set_ylabel("I-to-Q spacing\noff T/4 (ps)")
    bottom.plot(waves["time"] * 1e9, waves["v(vq_test)"], linewidth=0.8, color="tab:red")
    bottom.set_ylabel("vq (V)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.axvline(ring_release * 1e9, color="0.4", linestyle=":", linewidth=0.8)
        axis.axvline(release * 1e9, color="0.2", linestyle="--", linewidth=0.8)
        if held is not None:
            axis.axvline(held * 1e9, color="0.4", linestyle="-.", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.text(ring_release * 1e9, top.get_ylim()[1], " ring let go", va="top", fontsize=7)
    top.text(release * 1e9, top.get_ylim()[1], " vq released", va="top", fontsize=7)
    if held is not None:
        top.text(held * 1e9, top.get_ylim()[1], " vq held", va="top", fontsize=7)
    top.set_title(arguments.title or "Closed-loop lock transient", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"lock plot: wrote {arguments.output}, {len(times)} output cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
