"""Ring response fit and behavioural ring"""

import math
from typing import NamedTuple

import numpy as np

from ourquad import measure

PHASES = measure.PHASES
SPACINGS = measure.SPACINGS

# vq offsets from mid-rail of the fit's locked runs
FIT_OFFSETS = (-0.2, -0.1, -0.03, 0.0, 0.03, 0.1, 0.2)

# Behavioural ring's output drive, edge sharpness and the width of its lock edge
OUTPUT_OHMS = 300
SHARPNESS = 6.0
LOCK_EDGE_V = 2e-3


def nearest_reach(grid, moves, balance, step):
    """Return the grid level nearest the balance whose move reaches step either way, or else the level of the
    largest move, and that move."""
    reaching = np.flatnonzero(np.abs(moves) >= step - 1e-15)
    if reaching.size:
        best = reaching[np.argmin(np.abs(grid[reaching] - balance))]
    else:
        best = int(np.argmax(np.abs(moves)))
    return float(grid[best]), float(moves[best])

class FitError(ValueError):
    pass


class Level(NamedTuple):
    """One locked run of the transistor ring at a held vq.

    spacings holds each rising-edge spacing's deviation from a quarter period
    (seconds, as measure.quadrature gives them), duty each phase's duty in
    percent, and period the ring's mean period. locked is False where the
    run did not settle into lock, and its other figures are then unused.
    """
    vq: float
    locked: bool
    spacings: dict
    duty: dict
    period: float


def _finite(value):
    return isinstance(value, (int, float)) and math.isfinite(value)


def _check_level(level):
    if not _finite(level.vq):
        raise FitError(f"vq {level.vq!r} is not a number")
    if not level.locked:
        return
    for name in SPACINGS:
        if name not in level.spacings or not _finite(level.spacings[name]):
            raise FitError(f"vq {level.vq:.4f} V: no {name} spacing")
    for phase in PHASES:
        value = level.duty.get(phase)
        if not _finite(value) or not 0 < value < 100:
            raise FitError(f"vq {level.vq:.4f} V: {phase} duty {value!r} is not a percentage")
    if not _finite(level.period) or level.period <= 0:
        raise FitError(f"vq {level.vq:.4f} V: period {level.period!r} is not a positive time")


class Fit:
    """The locked ring's response against vq, piecewise linear between the locked runs.

    The locked span is the run of locked levels that holds the level nearest
    mid-rail; levels outside it are left out even where they locked again.
    """

    def __init__(self, levels, middle):
        levels = sorted(levels, key=lambda level: level.vq)
        if len({round(level.vq, 6) for level in levels}) != len(levels):
            raise FitError("two fit runs share one vq")
        for level in levels:
            _check_level(level)
        if not levels:
            raise FitError("no fit runs")
        nearest = min(range(len(levels)), key=lambda k: abs(levels[k].vq - middle))
        if not levels[nearest].locked:
            raise FitError(f"the ring is not locked at vq {levels[nearest].vq:.4f} V, the run nearest mid-rail")
        first = last = nearest
        while first > 0 and levels[first - 1].locked:
            first -= 1
        while last + 1 < len(levels) and levels[last + 1].locked:
            last += 1
        self.levels = levels[first:last + 1]
        if len(self.levels) < 2:
            raise FitError(f"the ring is locked only at vq {levels[nearest].vq:.4f} V, so there is no slope to fit")
        self.span = (self.levels[0].vq, self.levels[-1].vq)
        self.vq = np.array([level.vq for level in self.levels])
        self.period = float(np.mean([level.period for level in self.levels]))
        self.rise = np.array([level.spacings["I-Q"] for level in self.levels])
        self.centre = np.array([level.spacings["I-Q"] + (level.duty["Q"] - level.duty["I"]) / 100 * level.period / 2
                                for level in self.levels])

    def rise_at(self, vq):
        """Return I-to-Q rising-edge spacing's deviation from a quarter period at vq."""
        return float(np.interp(vq, self.vq, self.rise))

    def centre_at(self, vq):
        """Return I-to-Q pulse-centre spacing's deviation from a quarter period at vq."""
        return float(np.interp(vq, self.vq, self.centre))

    def gain(self, vq, kind="centre"):
        """Return the slope of one spacing, in s/V, on the segment holding vq."""
        values = self.centre if kind == "centre" else self.rise
        segment = int(np.clip(np.searchsorted(self.vq, vq, "right") - 1, 0, len(self.vq) - 2))
        return float((values[segment + 1] - values[segment]) / (self.vq[segment + 1] - self.vq[segment]))

    def locked_at(self, vq):
        return self.span[0] <= vq <= self.span[1]

    def centres(self):
        """Return each phase's pulse centre in cycles after I's rising edge, per fit level."""
        table = {phase: [] for phase in PHASES}
        for level in self.levels:
            period = level.period
            rise = {"I": 0.0}
            rise["Q"] = 0.25 + level.spacings["I-Q"] / period
            rise["Ib"] = rise["Q"] + 0.25 + level.spacings["Q-Ib"] / period
            rise["Qb"] = rise["Ib"] + 0.25 + level.spacings["Ib-Qb"] / period
            for phase in PHASES:
                table[phase].append(rise[phase] + level.duty[phase] / 200)
        return {phase: np.array(values) for phase, values in table.items()}

    def preset(self, balance, step, resolution=1e-4):
        """Return the vq in the locked span nearest the balance whose rising-edge spacing moves by step either
        way, or else the vq of the largest move the span holds, and the move it gives."""
        if not _finite(balance):
            raise FitError(f"balance {balance!r} is not a number")
        grid = np.arange(self.span[0], self.span[1] + resolution / 2, resolution)
        moves = np.interp(grid, self.vq, self.rise) - self.rise_at(balance)
        return nearest_reach(grid, moves, balance, step)


def _table(argument, xs, ys):
    """Return an ngspice pwl() of argument clamped to the table's ends."""
    low, high = xs[0], xs[-1]
    pairs = ", ".join(f"{x:.6f}, {y:.9e}" for x, y in zip(xs, ys))
    return f"pwl(min(max({argument}, {low:.6f}), {high:.6f}), {pairs})"


def behavioural_ring(fit, locked_hz, free_hz, name="behavioural_ring"):
    """Return a subcircuit (vq a_p a_n b_p b_n vdd vss) whose outputs follow the fit while vq is in its
    locked span and slip at the parked ring's frequency outside it.

    locked_hz is the injection-locked frequency (half the clock); free_hz maps
    vq to the parked ring's frequency and needs two or more points.
    """
    if not (_finite(locked_hz) and locked_hz > 0):
        raise FitError(f"locked frequency {locked_hz!r} is not positive")
    points = sorted(free_hz.items())
    if len(points) < 2 or not all(_finite(hz) and hz > 0 for _, hz in points):
        raise FitError(f"the parked frequency needs two or more positive points, got {points}")
    low, high = fit.span
    centres = fit.centres()
    duty = {phase: np.array([level.duty[phase] / 100 for level in fit.levels]) for phase in PHASES}
    xs = list(fit.vq)
    nodes = {"I": "a_p", "Ib": "a_n", "Q": "b_p", "Qb": "b_n"}
    lines = [f".subckt {name} vq a_p a_n b_p b_n vdd vss",
             "* lock weight, one inside the fitted span and zero a few mV beyond",
             f"Bweight weight vss v = min(1, max(0, (v(vq) - {low:.6f}) / {LOCK_EDGE_V} + 1))"
             f" * min(1, max(0, ({high:.6f} - v(vq)) / {LOCK_EDGE_V} + 1))",
             "* cycles slipped against the clock, integrated on 1 pF",
             f"Bslip vss slip i = (1 - v(weight)) * ({_table('v(vq)', *zip(*points))} - {locked_hz:.9e}) * 1e-12",
             "Cslip slip vss 1p",
             "Rslip slip vss 1e15",
             f"Bphase phase vss v = {locked_hz:.9e} * time + v(slip)"]
    for phase in PHASES:
        node = nodes[phase]
        lines += [f"Bcentre_{node} centre_{node} vss v = {_table('v(vq)', xs, centres[phase])}",
                  f"Bduty_{node} duty_{node} vss v = {_table('v(vq)', xs, duty[phase])}",
                  f"Bdrive_{node} drive_{node} vss v = v(vdd, vss) / 2 * (1 + tanh({SHARPNESS} * "
                  f"(cos(2 * pi * (v(phase) - v(centre_{node}))) - cos(pi * v(duty_{node})))))",
                  f"Rout_{node} drive_{node} {node} {OUTPUT_OHMS}"]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
