#!/usr/bin/env python3
"""Ring start cases through ring_rst"""

import argparse
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import ring as ring_bench  # noqa: E402
from benches.loop import BenchError  # noqa: E402
from ourquad import measure, ring, spice  # noqa: E402


def log(text):
    print(f"ring start: {text}", flush=True)


def describe(name, start):
    if start.release is None:
        return f"{name}: ring_rst did not fall"
    held = ", ".join(f"{phase} {level:.3f}" for phase, level in start.held.items())
    text = f"{name}: ring_rst fell at {start.release * 1e9:.2f} ns, held at {held} V, " \
           f"oscillates {int(start.oscillates)}, locked {int(start.locked)}"
    if start.swing_time is not None:
        text += f", first ring cycle {start.swing_time * 1e9:.2f} ns after the fall"
    if start.lock_time is not None:
        text += f", locked {start.lock_time * 1e9:.2f} ns after the fall"
    if start.frequency is not None:
        text += f", ring at {start.frequency / 1e9:.4f} GHz (forwarded-clock {2 * start.frequency / 1e9:.4f} GHz)"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    parser.add_argument("--judge-only", action="store_true", help="judge the waves an earlier run left")
    parser.add_argument("--state", default=None, metavar="RANGE,BAND",
                        help="range and band (default the reset state, range 0 band 15)")
    parser.add_argument("--clock", type=float, default=ring.PARK_CLOCK_HZ / 1e9, metavar="GHZ",
                        help="forwarded clock (default 8 GHz)")
    parser.add_argument("--start", choices=ring.START_ORIGINS, default="rest",
                        help="start the bias from rest and raise en (default), or from its operating point "
                             "with kick holding the ring")
    parser.add_argument("--case", action="append", default=[], choices=ring.START_CASES,
                        help="run only this preset (default every case)")
    arguments = parser.parse_args()
    wall = time.time()
    try:
        bench = ring_bench.setup(arguments, "ringstart")
        ring.limit_processes(arguments.workers)
        cases = arguments.case or list(ring.START_CASES)
        state = ring.RESET_STATE
        if arguments.state:
            try:
                state = tuple(int(part) for part in arguments.state.split(","))
            except ValueError:
                state = ()
            if len(state) != 2:
                raise BenchError(f"'--state {arguments.state}' is not RANGE,BAND")
        log(f"corner {bench.corner}, {len(cases)} cases at range {state[0]} band {state[1]}, "
            f"{arguments.clock:g} GHz, start from {'rest' if arguments.start == 'rest' else 'the bias operating point'}, "
            f"folder {bench.folder}")
        results = ring.start_cases(bench, cases, arguments.workers, state, judge_only=arguments.judge_only,
                                   clock_hz=arguments.clock * 1e9, origin=arguments.start)
        for name, start in results.items():
            log(describe(name, start))
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        ledger = ring.cost(bench)
        log(f"{ledger.runs} runs, {ledger.simulated_ns:.1f} ns simulated, {ledger.instance_ns:.0f} instance-ns, "
            f"{ledger.seconds:.0f} s of ngspice analysis, {children.ru_utime + children.ru_stime:.0f} s of CPU, "
            f"{time.time() - wall:.0f} s of wall time")
    except (BenchError, ring.RingError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"ring start: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    print(f"start_cases = {len(results)}", flush=True)
    print(f"start_cases_oscillating = {sum(start.oscillates for start in results.values())}", flush=True)
    print(f"start_cases_locked = {sum(start.locked for start in results.values())}", flush=True)


if __name__ == "__main__":
    main()
