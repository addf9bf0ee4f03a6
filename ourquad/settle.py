"""Skew curve and behavioural ring"""

import math
from typing import NamedTuple

import numpy as np

from ourquad import measure

PHASES = measure.PHASES
SPACINGS = measure.SPACINGS

# Behavioural ring's output drive and the points of its one-cycle table
OUTPUT_OHMS = 300
CYCLE_POINTS = 96


class FitError(ValueError):
    pass


class Level(NamedTuple):
    """The outputs over one held vq of the curve deck.

    spacings holds each rising-edge spacing's deviation from a quarter period
    (seconds, as measure.quadrature gives them), duty each phase's duty in
    percent, period the mean output period, and detector the detector's up
    duty less its dn duty in percent, or None where it was not read.
    """
    vq: float
    spacings: dict
    duty: dict
    period: float
    detector: float = None


def _finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check_level(level):
    if not _finite(level.vq):
        raise FitError(f"vq {level.vq!r} is not a number")
    for name in SPACINGS:
        if name not in level.spacings or not _finite(level.spacings[name]):
            raise FitError(f"vq {level.vq:.4f} V: no {name} spacing")
    for phase in PHASES:
        value = level.duty.get(phase)
        if not _finite(value) or not 0 < value < 100:
            raise FitError(f"vq {level.vq:.4f} V: {phase} duty {value!r} is not a percentage")
    if not _finite(level.period) or level.period <= 0:
        raise FitError(f"vq {level.vq:.4f} V: period {level.period!r} is not a positive time")
    if level.detector is not None and not _finite(level.detector):
        raise FitError(f"vq {level.vq:.4f} V: detector imbalance {level.detector!r} is not a number")


def centre_error(spacings, duty, period):
    """Return the centre error the detector pairs see: the mean of the I-to-Q and Ib-to-Qb pulse-centre
    spacings' deviations from a quarter period."""
    pair_iq = spacings["I-Q"] + (duty["Q"] - duty["I"]) / 100 * period / 2
    pair_bb = spacings["Ib-Qb"] + (duty["Qb"] - duty["Ib"]) / 100 * period / 2
    return (pair_iq + pair_bb) / 2


def high_fraction(time, wave, level, window, resolution=0.05e-12):
    """Return the fraction of the window that the wave spends above level, linear between its samples."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    start, stop = window
    if not (_finite(start) and _finite(stop) and stop > start):
        raise FitError(f"window {window!r} is not a span of time")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise FitError(f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns is outside the wave")
    grid = np.arange(start, stop, resolution)
    samples = np.interp(grid, time, wave)
    if not np.all(np.isfinite(samples)):
        raise FitError("the wave has no finite level over the window")
    return float(np.mean(samples > level))


def trim_moves(trims, base, rise_steps, fall_steps):
    """Return each phase's (rising-edge delay, falling-edge delay) at trims against base, from the block steps."""
    moves = {}
    for phase in PHASES:
        rise, fall = trims[phase]
        rise0, fall0 = base[phase]
        moves[phase] = ((rise - rise0) * rise_steps[phase], (fall - fall0) * fall_steps[phase])
    return moves


def _root(xs, ys, near):
    """Return the zero of a piecewise-linear table nearest near, or None where it has none."""
    roots = []
    for k in range(len(xs) - 1):
        y0, y1 = ys[k], ys[k + 1]
        if y0 == 0:
            roots.append(xs[k])
        if y0 * y1 < 0:
            roots.append(xs[k] - y0 * (xs[k + 1] - xs[k]) / (y1 - y0))
    if ys[-1] == 0:
        roots.append(xs[-1])
    return min(roots, key=lambda x: abs(x - near)) if roots else None


class Curve:
    """The outputs against vq held at three or more levels, piecewise linear between them.

    The ring never sees vq, so every level shares one locked ring and the
    curve is the qdelay cells' and buffers' response alone.
    """

    def __init__(self, levels, middle):
        levels = sorted(levels, key=lambda level: level.vq if _finite(level.vq) else math.inf)
        for level in levels:
            _check_level(level)
        if len(levels) < 3:
            raise FitError(f"the curve needs three or more levels, got {len(levels)}")
        if len({round(level.vq, 6) for level in levels}) != len(levels):
            raise FitError("two curve levels share one vq")
        self.levels, self.middle = levels, middle
        self.vq = np.array([level.vq for level in levels])
        self.period = float(np.mean([level.period for level in levels]))
        self.rise = np.array([level.spacings["I-Q"] for level in levels])
        self.centre = np.array([level.spacings["I-Q"] + (level.duty["Q"] - level.duty["I"]) / 100 * level.period / 2
                                for level in levels])
        self.error = np.array([centre_error(level.spacings, level.duty, level.period) for level in levels])
        self.duty = {phase: np.array([level.duty[phase] for level in levels]) for phase in PHASES}
        detectors = [level.detector for level in levels]
        self.detector = None if any(value is None for value in detectors) else np.array(detectors)

    def rise_at(self, vq):
        return float(np.interp(vq, self.vq, self.rise))

    def centre_at(self, vq):
        return float(np.interp(vq, self.vq, self.centre))

    def error_at(self, vq):
        return float(np.interp(vq, self.vq, self.error))

    def duty_at(self, vq):
        return {phase: float(np.interp(vq, self.vq, values)) for phase, values in self.duty.items()}

    def segment_gains(self, kind="centre"):
        """Return the slope of each segment in s/V."""
        values = {"centre": self.centre, "rise": self.rise, "error": self.error}[kind]
        return np.diff(values) / np.diff(self.vq)

    def gain(self, vq, kind="centre"):
        """Return the slope of the segment holding vq, in s/V."""
        gains = self.segment_gains(kind)
        segment = int(np.clip(np.searchsorted(self.vq, vq, "right") - 1, 0, len(gains) - 1))
        return float(gains[segment])

    def one_sign(self, kind="centre"):
        gains = self.segment_gains(kind)
        return bool(np.all(gains > 0) or np.all(gains < 0))

    def gain_ratio(self, kind="centre"):
        """Return the largest segment gain over the smallest, in magnitude."""
        gains = np.abs(self.segment_gains(kind))
        return math.inf if gains.min() == 0 else float(gains.max() / gains.min())

    def reach(self, balance, kind="centre"):
        """Return the spacing's move from the balance to the curve's low and high ends."""
        values = {"centre": self.centre, "rise": self.rise}[kind]
        here = float(np.interp(balance, self.vq, values))
        return float(values[0] - here), float(values[-1] - here)

    def balance(self):
        """Return the vq where the pump's up and dn charges balance and what it was found from.

        The detector's up and dn duty give it where the curve deck read them,
        and the centre error's zero otherwise. A curve with no crossing gives
        the end nearest one.
        """
        if self.detector is not None:
            values, source = self.detector, "the detector's up and dn duty"
        else:
            values, source = self.error, "the outputs' pulse centres"
        root = _root(self.vq, values, self.middle)
        if root is None:
            end = int(np.argmin(np.abs(values)))
            raise FitError(f"{source} do not balance between {self.vq[0]:.4f} and {self.vq[-1]:.4f} V; "
                           f"the nearest is {values[end]:+.4g} at {self.vq[end]:.4f} V")
        return float(root), source

    def balance_with(self, balance, moves):
        """Return the balance after trims that move each phase's edges by moves {phase: (rise, fall)}.

        The detector pairs see the centre error, which the trims shift by a
        constant, so the balance moves to where the curve's centre error
        makes up that shift.
        """
        centre = {phase: (rise + fall) / 2 for phase, (rise, fall) in moves.items()}
        shift = ((centre["Q"] - centre["I"]) + (centre["Qb"] - centre["Ib"])) / 2
        target = self.error_at(balance) - shift
        root = _root(self.vq, self.error - target, balance)
        if root is None:
            raise FitError(f"the trims shift the centre error by {shift * 1e12:+.3f} ps, beyond the curve's "
                           f"{(self.error.min() - self.error_at(balance)) * 1e12:+.3f} to "
                           f"{(self.error.max() - self.error_at(balance)) * 1e12:+.3f} ps")
        return float(root)

    def preset(self, balance, step, limits, resolution=1e-4):
        """Return the vq nearest the balance whose rising-edge I-to-Q spacing moves by step either way, the
        move it gives and whether it lies beyond the curve's levels.

        Beyond the levels the end segments are extended, within limits (the
        lowest and highest vq the bench switch may take), so the preset is
        never clipped at the curve's ends.
        """
        if not (_finite(balance) and _finite(step) and step > 0):
            raise FitError(f"balance {balance!r} and step {step!r} must be a number and a positive step")
        low, high = limits
        grid = np.arange(low, high + resolution / 2, resolution)
        gains = self.segment_gains("rise")
        values = np.interp(grid, self.vq, self.rise)
        below, above = grid < self.vq[0], grid > self.vq[-1]
        values[below] = self.rise[0] + gains[0] * (grid[below] - self.vq[0])
        values[above] = self.rise[-1] + gains[-1] * (grid[above] - self.vq[-1])
        moves = values - self.rise_at(balance)
        reaching = np.flatnonzero(np.abs(moves) >= step - 1e-15)
        if reaching.size:
            best = reaching[np.argmin(np.abs(grid[reaching] - balance))]
        else:
            best = int(np.argmax(np.abs(moves)))
        level = float(grid[best])
        return level, float(moves[best]), not self.vq[0] <= level <= self.vq[-1]


def ring_cycle(time, nodes, start, period, points=CYCLE_POINTS):
    """Return one cycle of each ring node from start, sampled at points even steps of the period."""
    if not (_finite(start) and _finite(period) and period > 0):
        raise FitError(f"cycle start {start!r} and period {period!r} must be a time and a positive time")
    time = np.asarray(time, dtype=float)
    if start < time[0] or start + period > time[-1]:
        raise FitError(f"the cycle {start * 1e9:.4f} to {(start + period) * 1e9:.4f} ns is outside the run")
    grid = start + period * np.arange(points + 1) / points
    cycle = {}
    for node, values in nodes.items():
        samples = np.interp(grid, time, np.asarray(values, dtype=float))
        if not np.all(np.isfinite(samples)):
            raise FitError(f"node {node} has no finite level over the cycle")

        # Meet the two ends, so the table wraps without a step
        ends = (samples[0] + samples[-1]) / 2
        samples[0] = samples[-1] = ends
        cycle[node] = samples
    return cycle


def behavioural_ring(cycle, locked_hz, start, name="behavioural_ring"):
    """Return a subcircuit (each node of cycle, then vdd and vss) that repeats the ring's nodes at locked_hz.

    cycle maps each node to one cycle of samples from ring_cycle, taken from a
    whole-deck run at the same state; start is that cycle's start in the run,
    so the nodes keep their phase against the forwarded clock.
    """
    if not (_finite(locked_hz) and locked_hz > 0):
        raise FitError(f"locked frequency {locked_hz!r} is not positive")
    if not cycle:
        raise FitError("no ring node to repeat")
    lines = [f".subckt {name} {' '.join(cycle)} vdd vss",
             "* cycles since the run's own cycle start, and their fraction",
             f"Bphase phase vss v = ({locked_hz:.9e}) * (time - {start:.9e})",
             "Bfraction fraction vss v = v(phase) - floor(v(phase))"]
    for node, samples in cycle.items():
        fractions = np.arange(len(samples)) / (len(samples) - 1)
        pairs = ", ".join(f"{x:.6f}, {y:.6f}" for x, y in zip(fractions, samples))
        lines += [f"Bdrive_{node} drive_{node} vss v = pwl(v(fraction), {pairs})",
                  f"Rout_{node} drive_{node} {node} {OUTPUT_OHMS}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
