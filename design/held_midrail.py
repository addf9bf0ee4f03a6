#!/usr/bin/env python3
"""Loop held at mid-rail"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from loop import PHASES, measure  # noqa: E402

# States, model trims and buffer trim steps (rise, fall in s) of the loop bench's CI run of commit ba2f521
STATES = {
    "tt": {"range": 4, "band": 5,
           "trims": {"I": (18, 14), "Q": (22, 10), "Ib": (18, 14), "Qb": (22, 10)},
           "steps": {"I": (0.468e-12, 0.467e-12), "Q": (0.469e-12, 0.469e-12),
                     "Ib": (0.469e-12, 0.469e-12), "Qb": (0.469e-12, 0.469e-12)}},
    "ss_hot": {"range": 6, "band": 6,
               "trims": {"I": (16, 16), "Q": (17, 16), "Ib": (16, 16), "Qb": (17, 16)},
               "steps": {"I": (0.576e-12, 0.548e-12), "Q": (0.576e-12, 0.549e-12),
                         "Ib": (0.577e-12, 0.550e-12), "Qb": (0.576e-12, 0.549e-12)}},
    "ff_cold": {"range": 2, "band": 6,
                "trims": {"I": (20, 13), "Q": (29, 3), "Ib": (20, 13), "Qb": (29, 3)},
                "steps": {"I": (0.411e-12, 0.414e-12), "Q": (0.411e-12, 0.414e-12),
                          "Ib": (0.413e-12, 0.416e-12), "Qb": (0.413e-12, 0.416e-12)}},
}
LOCK_TIME = 10e-9
CYCLES = 16
OUTPUT_PERIOD = 2 / loop.FORWARDED_HZ
MAX_RUNS = 3


def held_run(bench, name, state, band, trims, vq):
    """Run the whole deck with vq tied to vq and the pump frozen throughout, and return its figures."""
    ring_release = loop.START_RING_RELEASE
    start = ring_release + LOCK_TIME
    stop = start + (CYCLES + 2) * OUTPUT_PERIOD

    # A release at the stop keeps the bench switch closed and qhold high for the whole run
    text = loop.deck(bench, f"Loop held at mid-rail, {name}", state["range"], band, trims, True, vq, stop, stop,
                     ring_release)
    run = loop.Run(bench, name, text, stop)
    window = (start, stop)
    figures = {"seconds": run.seconds, "stop_ns": stop * 1e9}

    # Read what the run allows
    def take(label, compute):
        try:
            figures[label] = compute()
        except measure.MeasurementError as error:
            loop.log(f"{name}: {label} not measured: {error}")

    take("duty", lambda: measure.duty(run.edges, window, CYCLES).percent)
    take("lock", lambda: measure.lock(run.edges, run.clock, window, CYCLES))
    take("quadrature", lambda: measure.quadrature(run.edges, window, CYCLES))
    take("period", lambda: measure.mean_period(run.edges, window, CYCLES))
    take("order", lambda: measure.phase_order(run.edges, window, CYCLES))
    take("vq", lambda: run.mean_vq(run.last_cycles(window, CYCLES)))

    # Pulse-centre error of I to Q, as the two-run form reckons it
    if "quadrature" in figures and "duty" in figures and "period" in figures:
        figures["centre"] = (figures["quadrature"].deviations["I-Q"]
                             + (figures["duty"]["Q"] - figures["duty"]["I"]) / 100 * figures["period"] / 2)
    report(name, trims, figures)
    return figures


def report(name, trims, figures):
    print(f"{name}: trims " + ", ".join(f"{phase} {trims[phase][0]}/{trims[phase][1]}" for phase in PHASES), flush=True)
    if "vq" in figures:
        print(f"{name}: vq {figures['vq']:.4f} V", flush=True)
    if "duty" in figures:
        print(f"{name}: duty " + ", ".join(f"{phase} {value:.3f}%" for phase, value in figures["duty"].items()),
              flush=True)
    if "quadrature" in figures:
        result = figures["quadrature"]
        print(f"{name}: rising-edge spacings off a quarter period " + ", ".join(
            f"{spacing} {value * 1e12:+.3f} ps" for spacing, value in result.deviations.items())
            + f", error {result.error * 1e12:.3f} ps", flush=True)
    if "centre" in figures:
        print(f"{name}: pulse-centre error I-Q {figures['centre'] * 1e12:+.3f} ps", flush=True)
    if "lock" in figures:
        lock = figures["lock"]
        print(f"{name}: locked {int(lock.locked)}, period ratio {lock.ratio_error_ppm:+.1f} ppm, "
              f"drift {lock.drift * 1e12:.3f} ps over {CYCLES} cycles", flush=True)
    if "order" in figures:
        print(f"{name}: phase order {int(figures['order'])}", flush=True)
    print(f"{name}: {figures['seconds']:.0f} s of analysis for {figures['stop_ns']:.2f} ns", flush=True)


def parse_trims(text):
    """Return trims from 'RISE/FALL' for every phase or 'I=RISE/FALL,Q=...' per phase."""
    if "=" not in text:
        return {phase: tuple(int(code) for code in text.split("/")) for phase in PHASES}
    trims = {}
    for item in text.split(","):
        phase, codes = item.split("=")
        trims[phase] = tuple(int(code) for code in codes.split("/"))
    if sorted(trims) != sorted(PHASES) or any(len(codes) != 2 for codes in trims.values()):
        raise SystemExit(f"trims '{text}' do not give a rise and fall code for each of {', '.join(PHASES)}")
    return trims


def gain_runs(bench, state, band, trims, offsets):
    """Run the held deck at each vq offset from mid-rail side by side, with the trims fixed."""
    def one(offset):
        name = f"held_r{state['range']}_b{band:02d}_vq{offset * 1e3:+.0f}mV"
        return held_run(bench, name, state, band, trims, bench.vdd / 2 + offset)

    with ThreadPoolExecutor(len(offsets)) as pool:
        list(pool.map(one, offsets))
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=sorted(STATES), required=True)
    parser.add_argument("--band", type=int, help="band instead of the CI run's")
    parser.add_argument("--trims", help="fixed trims for the vq offset runs, RISE/FALL or I=RISE/FALL,Q=...")
    parser.add_argument("--offset", type=float, action="append", default=[], metavar="MV",
                        help="hold vq this far from mid-rail with the fixed trims, instead of the trims search")
    parser.add_argument("--set", action="append", default=[], metavar="NAME=VALUE")
    arguments = parser.parse_args()
    state = STATES[arguments.corner]
    band = state["band"] if arguments.band is None else arguments.band
    bench = loop.setup(arguments)
    if arguments.offset:
        if not arguments.trims:
            raise SystemExit("--offset needs --trims")
        loop.log(f"{arguments.corner}: range {state['range']} band {band}, vq held "
                 + ", ".join(f"{offset:+.0f} mV" for offset in arguments.offset) + " from mid-rail")
        return gain_runs(bench, state, band, parse_trims(arguments.trims), [offset / 1e3 for offset in arguments.offset])
    vq = bench.vdd / 2
    loop.log(f"{arguments.corner}: range {state['range']} band {band}, vq held at {vq:.4f} V")

    # Model trims first, then the duty loop's trims from each run's duty
    trims = state["trims"]
    rise_steps = {phase: step[0] for phase, step in state["steps"].items()}
    fall_steps = {phase: step[1] for phase, step in state["steps"].items()}
    for number in range(1, MAX_RUNS + 1):
        name = f"held_r{state['range']}_b{band:02d}_{number}"
        figures = held_run(bench, name, state, band, trims, vq)
        if "duty" not in figures or "period" not in figures:
            loop.log(f"{name}: no duty over {CYCLES} cycles, so no trims follow")
            return 1
        found, ends = loop.trims_from_duty(figures["duty"], trims, rise_steps, fall_steps, figures["period"])
        print(f"{name}: duty loop's trims " + ", ".join(f"{phase} {found[phase][0]}/{found[phase][1]}"
                                                        for phase in PHASES), flush=True)
        for phase in ends:
            loop.log(f"{name}: the search for {phase} ends at the end of its range")
        moved = max(abs(found[phase][k] - trims[phase][k]) for phase in PHASES for k in (0, 1))
        if number > 1 and moved <= 1:
            loop.log(f"{name}: no code moved by more than one, so no further run")
            break
        if number == MAX_RUNS:
            loop.log(f"{name}: codes still moved by {moved}, and no further run is made")
            break
        trims = found
    return 0


if __name__ == "__main__":
    sys.exit(main())
