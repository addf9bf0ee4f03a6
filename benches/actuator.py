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
    state, measured = ring.search_state(bench, actuator.FORWARDED_HZ / 2, ring.Ring())
    for key, hertz in sorted(measured.items()):
        log(f"state: range {key[0]} band {key[1]:2d} parked at {hertz / 1e9:.4f} GHz")
    cost = ring.cost(bench)
    return state, cost.seconds, cost.instance_ns


def seed_figures(bench, state, workers, figures):
    def one(seed):
        try:
            return actuator.seed_spacings(seed_setup(bench, seed), state, f"seed{seed}")
        except (measure.MeasurementError, actuator.ActuatorError, spice.SimulationError) as error:
            return error
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = list(pool.map(one, SEEDS))
    measured = []
    for seed, run in zip(SEEDS, runs):
        if isinstance(run, Exception):
            log(f"seed {seed:2d}: not measured: {run}")
            continue
        ib, qb, period, _, _ = run
        lock = "locked" if abs(period / actuator.PERIOD - 1) < 1e-3 else "not locked"
        log(f"seed {seed:2d}: I to Ib {ib / 1e-12:+.3f} ps, Q to Qb {qb / 1e-12:+.3f} ps off half a period, "
            f"output period {period / 1e-12:.2f} ps, {lock}")
        measured.append(run)
    figures.take("seeds_measured", lambda: len(measured))
    if len(measured) < len(SEEDS):
        figures.missing["seeds"] = f"{len(SEEDS) - len(measured)} of {len(SEEDS)} seeds could not be measured"
    if measured:
        figures.take("ib_spacing_worst_ps", lambda: max(abs(run[0]) for run in measured) / 1e-12)
        figures.take("qb_spacing_worst_ps", lambda: max(abs(run[1]) for run in measured) / 1e-12)
    if len(measured) > 1:
        figures.take("ib_spacing_sigma_ps", lambda: float(np.std([run[0] for run in measured], ddof=1)) / 1e-12)
        figures.take("qb_spacing_sigma_ps", lambda: float(np.std([run[1] for run in measured], ddof=1)) / 1e-12)
    seconds = sum(run[3] for run in runs if not isinstance(run, Exception))
    instance_ns = sum(run[4] for run in runs if not isinstance(run, Exception))
    return seconds, instance_ns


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
    figures = actuator.Figures()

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
    actuator.curve_figures(result, bench.vdd, figures)

    # Run the mismatch seeds
    seed_seconds = seed_instance_ns = 0.0
    if not arguments.no_seeds:
        seed_seconds, seed_instance_ns = seed_figures(bench, state, arguments.workers, figures)
    else:
        log("the mismatch seeds were not run (--no-seeds), so no I-to-Ib or Q-to-Qb figure is printed")
    seconds = state_seconds + result["seconds"] + seed_seconds
    instance_ns = state_instance_ns + result["instance_ns"] + seed_instance_ns
    figures.take("range", lambda: state[0])
    figures.take("band", lambda: state[1])
    figures.take("cpu_s", lambda: seconds)
    figures.take("instance_ns", lambda: instance_ns)
    log(f"cost: state {state_seconds:.0f} s, curve {result['seconds']:.0f} s, seeds {seed_seconds:.0f} s of "
        f"analysis; {instance_ns:.0f} instance-ns; {time.time() - started:.0f} s wall")
    figures.report()
    judge(figures.values)
    return 1 if figures.missing else 0


def judge(values):
    """Log each requirement of the actuator against its figure."""
    rows = [("one sign, extremes within 3:1", values.get("gain_one_sign") == 1
             and values.get("gain_ratio", np.inf) <= GAIN_RATIO_MAX),
            ("reach of 13 ps each way", min(-values.get("reach_low_ps", 0), values.get("reach_high_ps", 0))
             >= REACH_MIN / 1e-12),
            ("duty move within 0.5%", values.get("duty_move_pct", np.inf) <= DUTY_MOVE_MAX),
            ("negative feedback", values.get("loop_sign_ok") == 1),
            ("time constant 3 to 12 ns", TAU_RANGE[0] / 1e-9 <= values.get("tau_ns", -1) <= TAU_RANGE[1] / 1e-9),
            ("both cells running", values.get("cells_running") == 1)]
    for text, met in rows:
        log(f"{text}: {'met' if met else 'not met'}")


if __name__ == "__main__":
    sys.exit(main())
