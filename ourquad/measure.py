"""Waveform measurements for ourquad benches."""

import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

PHASES = ("I", "Q", "Ib", "Qb")
SPACINGS = ("I-Q", "Q-Ib", "Ib-Qb", "Qb-I")
LOCK_RATIO_PPM = 100.0
LOCK_DRIFT = 1e-12
SETTLED_FRACTION = 0.1


class MeasurementError(ValueError):
    pass


class Edges(NamedTuple):
    rise: np.ndarray
    fall: np.ndarray


class Quadrature(NamedTuple):
    error: float
    deviations: dict


class Duty(NamedTuple):
    percent: dict
    low: float
    high: float


class Lock(NamedTuple):
    locked: bool
    ratio_error_ppm: float
    drift: float


# Read waveform files

def read_wrdata(path, names):
    """Return "time" and each named vector of an ngspice wrdata file as arrays.

    Names are matched case-insensitively against the file's header line and
    returned as the caller spelled them.
    """
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: can't read waveform file ({error.strerror})") from None
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasurementError(f"{path}: waveform file is empty or has no header line")

    # Map header names to columns
    header = lines[0].split()
    if header[0].lower() != "time":
        raise MeasurementError(f"{path}: header starts with '{header[0]}', not 'time' "
                               f"(was the file written with wr_vecnames and wr_singlescale?)")
    columns = {}
    for index, name in enumerate(header):
        columns.setdefault(name.lower(), []).append(index)
    wanted = {"time": 0}
    for name in names:
        found = columns.get(name.lower())
        if not found:
            raise MeasurementError(f"{path}: no vector '{name}' in header ({' '.join(header)})")
        if len(found) > 1:
            raise MeasurementError(f"{path}: vector '{name}' appears {len(found)} times in header")
        wanted[name] = found[0]

    # Parse rows, then locate the faulty one only if parsing fails
    rows = len(_line_numbers(lines))
    if rows < 2:
        raise MeasurementError(f"{path}: {rows} data rows, at least 2 needed")
    try:
        table = np.loadtxt(lines[1:], comments=None, ndmin=2, dtype=float)
    except ValueError as error:
        raise MeasurementError(_find_bad_row(path, lines, header) or f"{path}: {error}") from None
    if table.shape[1] != len(header):
        raise MeasurementError(_find_bad_row(path, lines, header))
    if not np.all(np.isfinite(table)):
        raise MeasurementError(_find_bad_row(path, lines, header))

    # Check the time column
    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.flatnonzero(steps <= 0)[0]) + 1
        number = _line_numbers(lines)[row]
        raise MeasurementError(f"{path}, line {number}: time {table[row, 0]:.10g} s does not "
                               f"increase on the previous row's {table[row - 1, 0]:.10g} s")
    return {name: table[:, index].copy() for name, index in wanted.items()}


def _line_numbers(lines):
    return [number for number, line in enumerate(lines[1:], start=2) if line.strip()]


def _find_bad_row(path, lines, header):
    for number in _line_numbers(lines):
        fields = lines[number - 1].split()
        if len(fields) != len(header):
            return (f"{path}, line {number}: {len(fields)} fields where the header "
                    f"names {len(header)} vectors")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                return f"{path}, line {number}: '{field}' in column {name} is not a number"
            if not math.isfinite(value):
                return f"{path}, line {number}: '{field}' in column {name} is not finite"
    return None


# Find edges

def crossings(time, value, level, edge, hysteresis=None):
    """Return the times at which value passes level on the given edge ("rise" or "fall").

    A rising crossing counts only once the waveform has been below level minus
    the hysteresis since the last rising one, and a falling one only once it
    has been above level plus it. The default hysteresis is 10% of the level.
    """
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape ({time.shape} and {value.shape})")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("time or value holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase at every sample")
    if hysteresis is None:
        hysteresis = 0.1 * abs(level)
    if hysteresis < 0:
        raise MeasurementError(f"hysteresis must not be negative, got {hysteresis}")

    # Mirror falling edges so that both are found as upward zero crossings
    shifted = (value - level) if edge == "rise" else (level - value)
    candidates = np.flatnonzero((shifted[:-1] < 0) & (shifted[1:] >= 0)) + 1

    # Keep a candidate only if the waveform was armed since the previous one
    armed = np.cumsum(shifted < -hysteresis)
    since = armed[candidates - 1] - np.concatenate(([0], armed[candidates[:-1]]))
    after = candidates[since > 0]
    before = after - 1
    fraction = -shifted[before] / (shifted[after] - shifted[before])
    return time[before] + fraction * (time[after] - time[before])


def output_edges(time, phases, vdd, hysteresis=None):
    """Return the rising and falling crossings at vdd/2 of each output phase."""
    unknown = set(phases) - set(PHASES)
    if unknown:
        raise MeasurementError(f"unknown phase names {sorted(unknown)}, expected {PHASES}")
    return {name: Edges(crossings(time, value, vdd / 2, "rise", hysteresis),
                        crossings(time, value, vdd / 2, "fall", hysteresis))
            for name, value in phases.items()}


def _window_text(window):
    return f"window {window[0] * 1e9:.4f} to {window[1] * 1e9:.4f} ns"


def _phase(edges, name):
    if name not in edges:
        raise MeasurementError(f"no edges given for phase {name}")
    return edges[name]


def _last_cycles(rises, window, cycles, name="I"):
    start, stop = window
    if not start < stop:
        raise MeasurementError(f"{_window_text(window)} is empty")
    inside = rises[(rises >= start) & (rises <= stop)]
    if len(inside) < cycles + 1:
        raise MeasurementError(f"{_window_text(window)} holds {max(len(inside) - 1, 0)} "
                               f"cycles of {name}, {cycles} needed")
    return inside[-(cycles + 1):]


def _one_per_cycle(times, bounds, name):
    first = np.searchsorted(times, bounds[:-1], "left")
    count = np.searchsorted(times, bounds[1:], "left") - first
    wrong = np.flatnonzero(count != 1)
    if wrong.size:
        cycle = wrong[0]
        raise MeasurementError(f"{name} has {count[cycle]} edges in the cycle from "
                               f"{bounds[cycle] * 1e9:.4f} to {bounds[cycle + 1] * 1e9:.4f} ns, "
                               f"exactly one expected")
    return times[first]


def _quarter_deviation(edges, bounds):
    rises = _one_per_cycle(_phase(edges, "Q").rise, bounds, "Q rising")
    return (rises - bounds[:-1]) - np.diff(bounds) / 4


# Measure the last output cycles

def mean_period(edges, window, cycles=64):
    """Return the mean period of I over the last cycles in the window."""
    bounds = _last_cycles(_phase(edges, "I").rise, window, cycles)
    return (bounds[-1] - bounds[0]) / cycles


def quadrature(edges, window, cycles=64):
    """Return the quadrature error and each averaged spacing's deviation from a quarter period.

    Output cycles run from one I rising edge to the next, over the last cycles
    in the window.
    """
    bounds = _last_cycles(_phase(edges, "I").rise, window, cycles)
    rises = {name: _one_per_cycle(_phase(edges, name).rise, bounds, f"{name} rising")
             for name in PHASES[1:]}
    spacings = (rises["Q"] - bounds[:-1],
                rises["Ib"] - rises["Q"],
                rises["Qb"] - rises["Ib"],
                bounds[1:] - rises["Qb"])
    quarter = (bounds[-1] - bounds[0]) / cycles / 4
    deviations = {name: float(np.mean(spacing)) - quarter for name, spacing in zip(SPACINGS, spacings)}
    return Quadrature(max(abs(deviation) for deviation in deviations.values()), deviations)


def duty(edges, window, cycles=64):
    """Return each phase's duty cycle in percent and the lowest and highest of them.

    Each phase is taken over its own last cycles in the window, from one of its
    rising edges to the next.
    """
    percent = {}
    for name in PHASES:
        phase = _phase(edges, name)
        rises = _last_cycles(phase.rise, window, cycles, name)
        falls = _one_per_cycle(phase.fall, rises, f"{name} falling")
        percent[name] = 100 * float(np.mean((falls - rises[:-1]) / np.diff(rises)))
    return Duty(percent, min(percent.values()), max(percent.values()))


def phase_order(edges, window, cycles=64):
    """Return True only if the rising edges run I, Q, Ib, Qb in every one of the last cycles."""
    bounds = _last_cycles(_phase(edges, "I").rise, window, cycles)
    times = [bounds]
    labels = [np.zeros(len(bounds), dtype=int)]
    for label, name in enumerate(PHASES[1:], start=1):
        rises = _phase(edges, name).rise
        inside = rises[(rises > bounds[0]) & (rises < bounds[-1])]
        times.append(inside)
        labels.append(np.full(len(inside), label))
    order = np.argsort(np.concatenate(times), kind="stable")
    sequence = np.concatenate(labels)[order]
    expected = np.append(np.tile(np.arange(len(PHASES)), cycles), 0)
    return bool(len(sequence) == len(expected) and np.array_equal(sequence, expected))


def lock(edges, input_rises, window, cycles=64):
    """Return whether I is locked at half the input clock, the period ratio error and the drift.

    input_rises holds the input clock's rising crossings over the whole run.
    Note that an I edge that sits within its jitter of an input edge makes the
    offsets wrap by one input period, which reads as drift.
    """
    bounds = _last_cycles(_phase(edges, "I").rise, window, cycles)
    input_rises = np.asarray(input_rises, dtype=float)
    inside = input_rises[(input_rises >= bounds[0]) & (input_rises <= bounds[-1])]
    if len(inside) < 2:
        raise MeasurementError(f"{len(inside)} input clock rising edges in the last {cycles} "
                               f"cycles of {_window_text(window)}, at least 2 needed")

    # Compare the mean periods
    output_period = (bounds[-1] - bounds[0]) / cycles
    input_period = (inside[-1] - inside[0]) / (len(inside) - 1)
    ratio_error_ppm = (output_period / (2 * input_period) - 1) * 1e6

    # Fit the offset of I to the latest input edge
    latest = np.searchsorted(input_rises, bounds, "right") - 1
    if latest[0] < 0:
        raise MeasurementError(f"no input clock rising edge at or before the I edge at "
                               f"{bounds[0] * 1e9:.4f} ns in {_window_text(window)}")
    offsets = bounds - input_rises[latest]
    centred = bounds - np.mean(bounds)
    slope = np.sum(centred * (offsets - np.mean(offsets))) / np.sum(centred ** 2)
    drift = float(abs(slope) * (bounds[-1] - bounds[0]))

    locked = abs(ratio_error_ppm) <= LOCK_RATIO_PPM and drift < LOCK_DRIFT
    return Lock(locked, float(ratio_error_ppm), drift)


# Measure the quadrature step

def quadrature_step(edges, release, cycles=8):
    """Return the mean deviation of the I-to-Q spacing from a quarter of the local period
    over the cycles that end at or before release."""
    rises = _phase(edges, "I").rise
    bounds = rises[rises <= release][-(cycles + 1):]
    if len(bounds) < cycles + 1:
        raise MeasurementError(f"{max(len(bounds) - 1, 0)} output cycles end before the release "
                               f"at {release * 1e9:.4f} ns, {cycles} needed")
    return float(np.mean(_quarter_deviation(edges, bounds)))


def settling_time_constant(edges, release, final_cycles=64):
    """Return the time constant of the quadrature error's decay after release.

    The decay is fitted on cycles that start after release, each timed at its
    I rising edge, up to the first one within 10% of the step. The search stops
    where the last final_cycles of the run begin, because their mean is the
    final value and some cycle in them always lies within 10% of it.
    """
    rises = _phase(edges, "I").rise
    final = rises[-(final_cycles + 1):]
    if len(final) < final_cycles + 1:
        raise MeasurementError(f"the run holds {max(len(final) - 1, 0)} output cycles, "
                               f"{final_cycles} needed for the final value")
    if final[0] < release:
        raise MeasurementError(f"the last {final_cycles} cycles start at {final[0] * 1e9:.4f} ns, "
                               f"before the release at {release * 1e9:.4f} ns")
    final_error = float(np.mean(_quarter_deviation(edges, final)))
    step = quadrature_step(edges, release) - final_error
    if step == 0:
        raise MeasurementError(f"no quadrature step at the release at {release * 1e9:.4f} ns")

    # Find the first cycle within 10% of the step
    bounds = rises[(rises > release) & (rises <= final[0])]
    if len(bounds) < 2:
        raise MeasurementError(f"no output cycle between the release at {release * 1e9:.4f} ns "
                               f"and the final cycles")
    ratio = (_quarter_deviation(edges, bounds) - final_error) / step
    settled = np.flatnonzero(ratio <= SETTLED_FRACTION)
    if not settled.size:
        raise MeasurementError(f"quadrature error after the release at {release * 1e9:.4f} ns never "
                               f"falls to 10% of the step before the final cycles "
                               f"(it ends at {ratio[-1] * 100:.1f}%)")
    count = settled[0] + 1
    if count < 3:
        raise MeasurementError(f"quadrature error is within 10% of the step by cycle {count} "
                               f"after release, at least 3 cycles needed for the fit")
    if ratio[count - 1] <= 0:
        raise MeasurementError(f"quadrature error crosses its final value in the cycle at "
                               f"{bounds[count - 1] * 1e9:.4f} ns, so its logarithm is undefined")

    # Fit the logarithm through the origin
    elapsed = bounds[:count] - release
    slope = np.sum(elapsed * np.log(ratio[:count])) / np.sum(elapsed ** 2)
    if slope >= 0:
        raise MeasurementError(f"quadrature error grows after the release at {release * 1e9:.4f} ns")
    return float(-1 / slope)


# Measure supply power

def power(time, current, vdd, window):
    """Return the mean of the supply current (positive into the circuit) over the window times vdd."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    start, stop = window
    if time.shape != current.shape or len(time) < 2:
        raise MeasurementError(f"time and current differ in shape ({time.shape} and {current.shape})")
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise MeasurementError("time does not increase at every sample or current is not finite")
    if not start < stop:
        raise MeasurementError(f"{_window_text(window)} is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"{_window_text(window)} runs outside the record "
                               f"({time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns)")

    # Integrate by trapezoids, with the window ends interpolated
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, current)], current[inside],
                              [np.interp(stop, time, current)]))
    charge = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(charge / (stop - start) * vdd)
