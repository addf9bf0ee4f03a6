#!/usr/bin/env python3
"""Quadrature actuator bench"""

import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import actuator, measure, ring, spice  # noqa: E402

ROOT = spice.ROOT
CROSSINGS = ROOT / "signoff" / "ourquad.crossings.toml"
SEEDS = tuple(range(1, 11))
SEED_SIGMA = 0.015
GAIN_RATIO_MAX = 3.0
REACH_MIN = 13e-12
DUTY_MOVE_MAX = 0.5
TAU_RANGE = (3e-9, 12e-9)


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"actuator bench: {text}", flush=True)


class Setup:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.corner = vdd, corner


def crossing_table():
    with open(CROSSINGS, "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["crossing"]}


def header_for(name, overrides=None, seed=1):
    """Return a corner's or a crossing's header and its supply."""
    if name in spice.corners():
        header = spice.corner_header(name, overrides, seed)
        vdd = (overrides or {}).get("vdd", spice.corners()[name]["vdd"])
        return header, vdd
    crossings = crossing_table()
    if name not in crossings:
        raise BenchError(f"'{name}' is neither a corner nor a crossing")
    return spice.crossing_header(crossings[name], overrides, seed), crossings[name]["vdd"]


def setup(arguments):
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set although SIGNOFF_HEADER is")
        return Setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    header, vdd = header_for(arguments.corner)
    folder = ROOT / "build" / "design" / f"actuator-{arguments.corner}"
    spice.prepare_folder(folder, header, spice.leaf_cells())
    return Setup(folder, str(folder / "header.spice"), str(folder / "cells.spice"), vdd, arguments.corner)


def seed_setup(bench, seed):
    """Return a setup whose header is the bench's with dvt_sigma and the seed set."""
    folder = bench.folder / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(bench.header).read_text()
    text = re.sub(r"^\.option seed=\d+$", f".option seed={seed}", text, flags=re.MULTILINE)
    text, count = re.subn(r"^\.param dvt_sigma=\S+$", f".param dvt_sigma={SEED_SIGMA}", text, flags=re.MULTILINE)
    if count != 1 or f".option seed={seed}" not in text:
        raise BenchError(f"{bench.header} has no single dvt_sigma parameter and seed option to set")
    (folder / "header.spice").write_text(text)
    return Setup(folder, str(folder / "header.spice"), bench.netlist, bench.vdd, bench.corner)


# State, by the range and band search's own rule

def pick_state(bench):
    """Return the range and band the search keeps for the 8 GHz clock, from short parked ring runs."""
    core = ring.Ring()
    target = actuator.FORWARDED_HZ / 2
    measured = {}
    while True:
        band8 = {key[0]: value for key, value in measured.items() if key[1] == 8}
        try:
            code = ring.choose_range(band8, target)
            break
        except measure.MeasurementError as error:
            found = re.search(r"range (\d+)", str(error))
            if not found:
                raise
            measured |= ring.free_running(bench, [(int(found.group(1)), 8)], 1, ring=core)
    while True:
        bands = {key[1]: value for key, value in measured.items() if key[0] == code}
        try:
            band = ring.choose_band(bands, target)
            break
        except ring.MissingBand as error:
            measured |= ring.free_running(bench, [(code, error.band)], 1, ring=core)
    for state, hertz in sorted(measured.items()):
        log(f"state: range {state[0]} band {state[1]:2d} parked at {hertz / 1e9:.4f} GHz")
    cost = ring.cost(bench)
    return (code, band), cost.seconds, cost.instance_ns


# Figures

class Figures:
    """Collect each figure, or the reason it could not be measured."""

    def __init__(self):
        self.values, self.missing = {}, {}

    def take(self, name, compute):
        try:
            self.values[name] = float(compute())
        except (measure.MeasurementError, actuator.ActuatorError, ValueError, ZeroDivisionError) as error:
            self.missing[name] = str(error)

    def report(self):
        for name, value in self.values.items():
            print(f"{name} = {value:.6g}", flush=True)
        for name, reason in self.missing.items():
            log(f"{name} could not be measured: {reason}")


def curve_figures(result, vdd, figures):
    levels = np.array(result["levels_v"])
    spacing = np.array(result["spacing_s"])
    middle = vdd / 2
    log("level   vq V    I-Q spacing ps   cell A ps   cell B ps   pump nA    duty I/Q/Ib/Qb %")
    for index, level in enumerate(levels):
        duty = result["duty"][index]
        log(f"{index:5d}   {level:.4f}  {spacing[index] * 1e12:+9.3f}     {result['delay_a_s'][index] * 1e12:8.3f}"
            f"    {result['delay_b_s'][index] * 1e12:8.3f}   {result['pump_a'][index] * 1e9:+8.1f}   "
            + "/".join(f"{duty[phase]:.3f}" for phase in measure.PHASES))
    gains, one_sign, ratio = actuator.gain_figures(levels, spacing)
    cell_a = actuator.slopes(levels, result["delay_a_s"])
    cell_b = actuator.slopes(levels, result["delay_b_s"])
    for index, gain in enumerate(gains):
        log(f"gain {levels[index]:.3f} to {levels[index + 1]:.3f} V: I-Q {gain / 1e-12:+.2f} ps/V, "
            f"cell A {cell_a[index] / 1e-12:+.2f} ps/V, cell B {cell_b[index] / 1e-12:+.2f} ps/V")
    figures.take("gain_ps_per_v", lambda: float(np.polyfit(levels, spacing, 1)[0]) / 1e-12)
    figures.take("gain_one_sign", lambda: one_sign)
    figures.take("gain_ratio", lambda: ratio)
    low, high = actuator.reach(levels, spacing, middle)
    figures.take("reach_low_ps", lambda: low / 1e-12)
    figures.take("reach_high_ps", lambda: high / 1e-12)
    figures.take("duty_move_pct", lambda: max(max(abs(duty[phase] - result["duty"][2][phase])
                                                  for phase in measure.PHASES) for duty in result["duty"]))
    figures.take("loop_sign_ok", lambda: actuator.loop_sign(levels, result["pump_a"]))
    figures.take("balance_vq_v", lambda: actuator.balance(levels, result["pump_a"]))
    figures.take("cells_running", lambda: result["running"])
    if result["cq_f"] is None:
        figures.missing["cq_ff"] = result["free_error"]
        figures.missing["tau_ns"] = "no Cq from the free run"
    else:
        tau, current, gain = actuator.time_constant(result["cq_f"], levels, spacing, result["pump_a"],
                                                    float(np.mean(result["period_s"])), middle)
        figures.take("cq_ff", lambda: result["cq_f"] / 1e-15)
        figures.take("pump_current_ua", lambda: current / 1e-6)
        figures.take("tau_ns", lambda: tau / 1e-9)


def seed_figures(bench, state, workers, figures):
    def one(seed):
        return actuator.seed_spacings(seed_setup(bench, seed), state, f"seed{seed}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(one, SEEDS))
    for seed, (ib, qb, _, _) in zip(SEEDS, runs):
        log(f"seed {seed:2d}: I to Ib {ib / 1e-12:+.3f} ps, Q to Qb {qb / 1e-12:+.3f} ps off half a period")
    figures.take("ib_spacing_worst_ps", lambda: max(abs(run[0]) for run in runs) / 1e-12)
    figures.take("qb_spacing_worst_ps", lambda: max(abs(run[1]) for run in runs) / 1e-12)
    figures.take("ib_spacing_sigma_ps", lambda: float(np.std([run[0] for run in runs], ddof=1)) / 1e-12)
    figures.take("qb_spacing_sigma_ps", lambda: float(np.std([run[1] for run in runs], ddof=1)) / 1e-12)
    return sum(run[2] for run in runs), sum(run[3] for run in runs)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="a corner, or a crossing of signoff/ourquad.crossings.toml")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--state", help="range,band instead of the search's pick")
    parser.add_argument("--no-seeds", action="store_true", help="skip the mismatch seeds")
    arguments = parser.parse_args()
    started = time.time()
    bench = setup(arguments)
    ring.limit_processes(arguments.workers)
    log(f"{bench.corner} at {bench.vdd} V in {bench.folder}")
    figures = Figures()

    # Pick the state
    if arguments.state:
        state = tuple(int(value) for value in arguments.state.split(","))
        state_seconds, state_instance_ns = 0.0, 0.0
        log(f"state range {state[0]} band {state[1]} as given")
    else:
        state, state_seconds, state_instance_ns = pick_state(bench)
        log(f"state range {state[0]} band {state[1]}, from {state_seconds:.0f} s of parked runs")

    # Run the curve
    result = actuator.curve(bench, state, arguments.workers)
    log(f"curve: {result['seconds']:.0f} s of analysis, {result['instance_ns']:.0f} instance-ns, in "
        + ", ".join(result["folders"]))
    curve_figures(result, bench.vdd, figures)

    # Run the mismatch seeds
    seed_seconds = seed_instance_ns = 0.0
    if not arguments.no_seeds:
        seed_seconds, seed_instance_ns = seed_figures(bench, state, arguments.workers, figures)
    else:
        figures.missing["ib_spacing_worst_ps"] = "the seeds were not run (--no-seeds)"
    seconds = state_seconds + result["seconds"] + seed_seconds
    instance_ns = state_instance_ns + result["instance_ns"] + seed_instance_ns
    figures.take("range", lambda: state[0])
    figures.take("band", lambda: state[1])
    figures.take("cpu_s", lambda: seconds)
    figures.take("instance_ns", lambda: instance_ns)
    log(f"cost: state {state_seconds:.0f} s, curve {result['seconds']:.0f} s, seeds {seed_seconds:.0f} s of "
        f"analysis; {instance_ns:.0f} instance-ns; {time.time() - started:.0f} s wall")
    figures.report()
    return 1 if figures.missing else 0


if __name__ == "__main__":
    sys.exit(main())
