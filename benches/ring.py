#!/usr/bin/env python3
"""Ring and injection bench"""

import argparse
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import model as model_bench  # noqa: E402
from benches.loop import BenchError, Setup  # noqa: E402
from ourquad import measure, ring, spice  # noqa: E402

ROOT = spice.ROOT
LOW_HZ = 7.2e9
HIGH_HZ = 8.8e9
CENTRE_HZ = 8.0e9
GRID_HZ = 10e6
RANGE_BAND = 8
SLOWEST = (0, 15)
FASTEST = (7, 0)
OVERLAP_CHECK = 0.005
# A 20-cycle settle passed every go/no-go run at tt, but failed 14 of 22 at ff_cold, whose reruns with the
# 40-cycle settle cost more than 28 cycles saves elsewhere
CHECK_SETTLE = 28
BUDGET_INSTANCE_NS = 120_000


def log(text):
    print(f"ring bench: {text}", flush=True)


def setup(arguments, name="ringbench"):
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set although SIGNOFF_HEADER is")
        return Setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    overrides = {}
    for item in arguments.set:
        key, _, value = item.partition("=")
        if not value:
            raise BenchError(f"'--set {item}' is not KEY=VALUE")
        overrides[key] = float(value)
    folder = ROOT / "build" / f"{name}-{arguments.corner}"
    spice.prepare_folder(folder, spice.corner_header(arguments.corner, overrides), spice.leaf_cells())
    vdd = overrides.get("vdd", spice.corners()[arguments.corner]["vdd"])
    return Setup(folder, str(folder / "header.spice"), str(folder / "cells.spice"), vdd, arguments.corner)


def ghz(hertz):
    return f"{hertz / 1e9:.4f} GHz"


def start_text(start):
    if start.release is None:
        return "ring_rst did not fall"
    held = ", ".join(f"{phase} {level:.3f}" for phase, level in start.held.items())
    text = (f"ring_rst fell {(start.release - ring.KICK_RELEASE) * 1e12:.0f} ps after kick fell, held at {held} V, "
            f"oscillates {int(start.oscillates)}, locked {int(start.locked)}")
    if start.swing_time is not None:
        text += f", first ring cycle {start.swing_time * 1e9:.2f} ns after the fall"
    if start.lock_time is not None:
        text += f", locked {start.lock_time * 1e9:.2f} ns after the fall"
    if start.frequency is not None:
        text += f", ring at {start.frequency / 1e9:.4f} GHz (forwarded-clock {2 * start.frequency / 1e9:.4f} GHz)"
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--workers", type=int, default=4, help="ngspice processes at once")
    arguments = parser.parse_args()
    wall = time.time()
    try:
        bench = setup(arguments)
        ring.limit_processes(arguments.workers)
        workers = arguments.workers
        circuit = ring.Ring()
        log(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}, {workers} workers")
        log("deck: receivers, injection, bias and both stages on the bias's vsn and vsp, each ring node loaded by "
            "its qdelay cell on the skew's references, the skew's vq joined to the bias's vref, and each cell "
            "output by one buffer input")
        # Band 8 of every range and the two ends of the tuning span first, then the bands that the band
        # search visits for clocks in the specification's range
        first = [(code, RANGE_BAND) for code in range(ring.RANGES)] + [SLOWEST, FASTEST]

        with ThreadPoolExecutor(2) as pool:
            table = ring.free_running(bench, first, workers, ring=circuit)
            band8 = {code: table[(code, RANGE_BAND)] for code in range(ring.RANGES)}
            kept = sorted({ring.choose_range(band8, clock / 2)
                           for clock in np.arange(LOW_HZ, HIGH_HZ + GRID_HZ / 2, GRID_HZ)})
            log(f"ranges {kept} hold clocks from {ghz(LOW_HZ)} to {ghz(HIGH_HZ)} at band {RANGE_BAND}; "
                "the bands their searches visit are measured")
            for _ in range(ring.BANDS):
                sweep = ring.unvisited(table, LOW_HZ, HIGH_HZ, GRID_HZ)
                if not sweep:
                    break
                table |= ring.free_running(bench, sweep, workers, ring=circuit, known=table)
            log(f"{len(table)} states measured")
            log("parked frequencies, forwarded-clock GHz, ranges down, bands across (- not measured):")
            for code in range(ring.RANGES):
                log(f"  range {code}: " + " ".join(f"{2 * table[(code, band)] / 1e9:6.3f}" if (code, band) in table
                                                     else f"{'-':>6}" for band in range(ring.BANDS)))
            slowest = min(table, key=table.get)
            fastest = max(table, key=table.get)
            log(f"span {ghz(2 * table[slowest])} at range {slowest[0]} band {slowest[1]} to "
                f"{ghz(2 * table[fastest])} at range {fastest[0]} band {fastest[1]}")

            # Find the lock centre of each range calibration keeps, then fit the lock range of its states
            states = ring.chosen_states(table, LOW_HZ, HIGH_HZ, GRID_HZ)
            log("calibration keeps " + ", ".join(f"range {c} band {b}" for c, b in states)
                + f" for clocks from {ghz(LOW_HZ)} to {ghz(HIGH_HZ)}")
            centre_state = ring.choose_state(table, CENTRE_HZ)
            # The start is run at the state the search picks for the centre clock, as a kick restarts a
            # calibrated ring there, so its lock can be judged; it runs beside the lock fits
            starting = pool.submit(ring.start_cases, bench, [ring.WORST_START], workers, centre_state, circuit,
                                   clock_hz=CENTRE_HZ, origin="preset")
            shifts = {centre_state[0]: ring.injection_shift(bench, centre_state, workers, table, None, circuit)}
            others = [state for state in states if state[0] not in shifts]
            shifts |= ring.range_centres(bench, table, others, workers, circuit) if others else {}
            for code, shift in sorted(shifts.items()):
                log(f"range {code}: mean frequency {shift * 100:+.2f}% off the parked one with injection on")
            centres = {state: shifts[state[0]] for state in states}

            # Shorter Adler windows (18 and 14 cycles) moved lock_low and lock_high by about 5 MHz at tt
            # and the overlaps by a tenth of a per cent, more than the figures' resolution, so the fits
            # keep 24 and 18 cycles
            locks = ring.lock_ranges(bench, table, states, workers, circuit, centres, one_side=True)
            for state, lock in locks.items():
                low, high = lock.interval()
                log(f"range {state[0]} band {state[1]}: parked {ghz(2 * lock.parked_hz)}, centre "
                    f"{ghz(2 * lock.centre_hz)}, half range {lock.half_range * 100:.2f}%, locks {ghz(low)} to "
                    f"{ghz(high)} by Adler's relation")
            try:
                start = starting.result()[ring.WORST_START]
            except (ring.RingError, spice.SimulationError, measure.MeasurementError) as error:
                log(f"the start through ring_rst was not measured: {error}")
                start = None

        # Report the start through ring_rst
        if start is not None:
            log(f"start from the bias operating point with en high, the reset delay run out and kick holding the "
                f"ring until {ring.KICK_RELEASE * 1e9:.1f} ns, {ring.WORST_START} preset, range {centre_state[0]} "
                f"band {centre_state[1]}, {ghz(CENTRE_HZ)}: " + start_text(start))

        # Estimate the locked range and the overlaps
        intervals = {state: locks[state].interval() for state in states}
        estimate = ring.contiguous(intervals.values(), CENTRE_HZ)
        if estimate is None:
            log(f"no state calibration keeps locks {ghz(CENTRE_HZ)} by Adler's relation")
            estimate = (CENTRE_HZ, CENTRE_HZ)
        pairs = [pair for pair in ring.overlaps(intervals) if LOW_HZ <= pair[3] <= HIGH_HZ]
        if not pairs:
            raise BenchError(f"no two adjacent states meet between {ghz(LOW_HZ)} and {ghz(HIGH_HZ)}, "
                             "so the band overlap is not measured")
        for slower, faster, fraction, point in pairs:
            log(f"range {slower[0]} band {slower[1]} and range {faster[0]} band {faster[1]} overlap by "
                f"{fraction * 100:+.2f}% about {ghz(point)}")

        # Check lock at the range ends and the overlap points
        cases = [(ring.choose_state(table, LOW_HZ), LOW_HZ), (ring.choose_state(table, HIGH_HZ), HIGH_HZ)]

        # Lock each pair half the specification's 1% overlap either side of its overlap's centre
        for slower, faster, _, point in pairs:
            cases += [(slower, point * (1 + OVERLAP_CHECK)), (faster, point * (1 - OVERLAP_CHECK))]
        checks = ring.go_no_go(bench, cases, workers, locks, circuit, CHECK_SETTLE, ring.SETTLE_CYCLES)
        for state, clock, result in checks:
            log(f"range {state[0]} band {state[1]} at {ghz(clock)}: locked {int(result.locked)}, period ratio "
                f"{result.ratio_error_ppm:+.1f} ppm, drift {result.drift * 1e12:.3f} ps")
        for state, clock, result in checks:
            if not result.locked:
                log(f"range {state[0]} band {state[1]} does not lock at {ghz(clock)} although its Adler fit "
                    f"spans {ghz(intervals[state][0])} to {ghz(intervals[state][1])}")
        low, high, overlap = ring.reconcile(estimate, checks, pairs, LOW_HZ, HIGH_HZ, CENTRE_HZ, OVERLAP_CHECK)
        if (low, high) != estimate:
            log(f"locked range cut back to the locked runs, {ghz(low)} to {ghz(high)}")
        for (slower, faster, fraction, _), kept in zip(pairs, overlap):
            if kept != fraction:
                log(f"overlap of range {slower[0]} band {slower[1]} and range {faster[0]} band {faster[1]} is not "
                    "confirmed by its locked runs, so it is reported as no overlap")

        # Report the cost
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        ledger = ring.cost(bench)
        for kind, (runs, instance_ns, seconds) in sorted(ledger.kinds.items()):
            log(f"  {kind} runs: {runs}, {instance_ns:.0f} instance-ns, {seconds:.0f} s of ngspice analysis")
        log(f"{ledger.runs} runs, {ledger.simulated_ns:.1f} ns simulated, {ledger.instance_ns:.0f} instance-ns, "
            f"{ledger.seconds:.0f} s of ngspice analysis, {children.ru_utime + children.ru_stime:.0f} s of CPU, "
            f"{time.time() - wall:.0f} s of wall time")
        log(f"{ledger.instance_ns:.0f} instance-ns against the bench's budget of {BUDGET_INSTANCE_NS:,}, "
            + ("within it" if ledger.instance_ns <= BUDGET_INSTANCE_NS
               else f"{ledger.instance_ns / BUDGET_INSTANCE_NS * 100 - 100:.0f}% over it"))
    except (BenchError, model_bench.BenchError, ring.RingError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"ring bench: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    results = {"lock_low_ghz": low / 1e9, "lock_high_ghz": high / 1e9, "band_overlap_pct": min(overlap) * 100,
               "injection_shift_pct": shifts[centre_state[0]] * 100, "measured_states": len(table),
               "span_low_ghz": 2 * table[slowest] / 1e9, "span_high_ghz": 2 * table[fastest] / 1e9,
               "lock_checks_failed": sum(not result.locked for _, _, result in checks)}
    if start is not None:
        results |= {"start_oscillates": int(start.oscillates), "start_locked": int(start.locked)}
    if start is not None and start.lock_time is not None:
        results["start_lock_ns"] = start.lock_time * 1e9
    results |= {"cpu_s": children.ru_utime + children.ru_stime, "wall_s": time.time() - wall,
                "instance_ns": ledger.instance_ns, "instance_ns_budget": BUDGET_INSTANCE_NS}
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
