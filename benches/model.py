#!/usr/bin/env python3
"""Model bench"""

import argparse
import math
import os
import pickle
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import blocks, measure, spice  # noqa: E402

try:
    from ourquad import ring
    RING_IMPORT_ERROR = None
except ImportError as error:
    ring = None
    RING_IMPORT_ERROR = error

ROOT = spice.ROOT
PHASES = ("I", "Q", "Ib", "Qb")
RANGES = 8
BANDS = 16
SEARCH_BAND = 8
NOMINAL_HZ = 8e9
COLD_GHZ = (7.2, 8.0, 8.8)
LOW_GHZ, HIGH_GHZ = 3.6, 17.6
OUT_OF_RANGE = 0.10
DRIFT_PER_US = 0.08
QUAD_STEP = 10e-12
# ngspice and Icarus processes at once: four keep the block and ring runs, whose longest chain
# sets the loop bench's start, short when the sign-off's other benches have finished
WORKERS = 4
CASE_LIMIT_US = 6.0
RANGE_LIMIT_US = 8.0
STOP_US = 24.0
SETTLE_CYCLES = 64
MODEL_CASE = ROOT / "tests" / "cases" / "model_params_tt.svh"


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"model: {text}", flush=True)


# Corner set-up

class Setup:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.corner = vdd, corner


def setup(arguments):
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set although SIGNOFF_HEADER is")
        return Setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    overrides = dict(item.split("=", 1) for item in arguments.set)
    overrides = {key: float(value) for key, value in overrides.items()}
    folder = ROOT / "build" / f"model-{arguments.corner}"
    spice.prepare_folder(folder, spice.corner_header(arguments.corner, overrides), spice.leaf_cells())
    vdd = overrides.get("vdd", spice.corners()[arguments.corner]["vdd"])
    return Setup(folder, str(folder / "header.spice"), str(folder / "cells.spice"), vdd, arguments.corner)


# Ring table

def fit_table(measured):
    """Return every (range, band) frequency from a log-separable fit, f = A(range) B(band), and its worst error.

    Measured states keep their own values. Every range and every band must
    appear in some measured state, and the states must link every range to
    every band, or the fit can't place them.
    """
    if not measured:
        raise BenchError("no measured ring frequencies to fit")
    for state, hertz in measured.items():
        if not (0 <= state[0] < RANGES and 0 <= state[1] < BANDS):
            raise BenchError(f"state {state} is outside ranges 0 to {RANGES - 1} and bands 0 to {BANDS - 1}")
        if not (isinstance(hertz, (int, float)) and math.isfinite(hertz) and hertz > 0):
            raise BenchError(f"state {state} has frequency {hertz!r}, not a positive number")
    missing_ranges = sorted(set(range(RANGES)) - {state[0] for state in measured})
    missing_bands = sorted(set(range(BANDS)) - {state[1] for state in measured})
    if missing_ranges or missing_bands:
        raise BenchError(f"the ring table has no measured state in ranges {missing_ranges} or bands {missing_bands}")

    # Solve log f = a[range] + b[band] by least squares
    states = sorted(measured)
    design = np.zeros((len(states), RANGES + BANDS))
    for row, (range_code, band) in enumerate(states):
        design[row, range_code] = 1
        design[row, RANGES + band] = 1
    values = np.log([measured[state] for state in states])
    if np.linalg.matrix_rank(design) < RANGES + BANDS - 1:
        raise BenchError("the measured states do not link every range with every band")
    solution = np.linalg.lstsq(design, values, rcond=None)[0]
    fitted = {(r, b): float(np.exp(solution[r] + solution[RANGES + b])) for r in range(RANGES) for b in range(BANDS)}
    worst = max(abs(fitted[state] / measured[state] - 1) for state in states)
    table = dict(fitted)
    table.update(measured)
    return table, worst


def lock_table(measured, table, signed=False):
    """Return a figure of every state, linear in range code between the measured states.

    The injection-to-stage current ratio is set by the range code, so the lock
    half-range and the injection shift follow the range and not the band.
    The figure is a half-range, a fraction between 0 and 1, or with signed set
    a frequency shift between -1 and 1. States measured in one range are averaged.
    """
    if not measured:
        raise BenchError("no measured lock figure")
    for state, value in measured.items():
        if not (math.isfinite(value) and (-1 < value < 1 if signed else 0 < value < 1)):
            raise BenchError(f"state {state} has {value!r}, not a fraction {'from -1' if signed else 'from 0'} to 1")
        if state not in table:
            raise BenchError(f"state {state} has a lock figure but no frequency")
    ranges = sorted({state[0] for state in measured})
    levels = [float(np.mean([value for state, value in measured.items() if state[0] == code])) for code in ranges]
    return {state: float(np.interp(state[0], ranges, levels)) for state in table}


SKEW_LEVELS = (("low", -1), ("down", -2), ("middle", 0), ("step", 2), ("high", 1))


def skew_offsets():
    """Return {name: vq offset from mid-rail} of the skew's locked runs: the pump's ends and a small step either side."""
    return {name: {-1: -ring.PUMP_SPAN, -2: -ring.GAIN_STEP, 0: 0.0, 2: ring.GAIN_STEP, 1: ring.PUMP_SPAN}[key]
            for name, key in SKEW_LEVELS}


def skew_table(points):
    """Return the skew's piecewise-linear table from its locked runs.

    points maps each run name of SKEW_LEVELS to None (not locked) or a dict
    with offset_v, spacing_s and duty {phase: fraction}. Spacing and duty are
    taken relative to mid-rail. An unlocked small step mirrors the other
    side's through mid-rail. An unlocked end holds its own side's small-step
    values, because beyond the last locked run the ring was seen to leave
    lock and the table has nothing to draw a line through; extending the
    small-step slope to the pump's end at ff_cold put stage B's edges past
    stage A's in the model. Mid-rail and at least one small step must be
    locked.
    """
    names = [name for name, _ in SKEW_LEVELS]
    offsets = skew_offsets()
    middle = points.get("middle")
    if middle is None:
        raise BenchError("the ring left lock with vq at mid-rail, so the model has no skew at this corner")
    if points.get("step") is None and points.get("down") is None:
        raise BenchError(f"the ring left lock {ring.GAIN_STEP * 1e3:.0f} mV either side of mid-rail, so the model "
                         "has no skew gain at this corner")

    def relative(point):
        return {"spacing_s": point["spacing_s"] - middle["spacing_s"],
                "duty": {phase: point["duty"][phase] - middle["duty"][phase] for phase in PHASES}}

    table = {name: relative(points[name]) for name in names if points.get(name) is not None}
    filled = []

    # Mirror an unlocked small step through mid-rail
    for near, far in (("step", "down"), ("down", "step")):
        if near not in table:
            scale = offsets[near] / offsets[far]
            table[near] = {"spacing_s": table[far]["spacing_s"] * scale,
                           "duty": {phase: table[far]["duty"][phase] * scale for phase in PHASES}}
            filled.append(near)

    # Hold an unlocked end at its own side's small step
    for end, near in (("high", "step"), ("low", "down")):
        if end not in table:
            table[end] = {"spacing_s": table[near]["spacing_s"], "duty": dict(table[near]["duty"])}
            filled.append(end)
    for name in filled:
        log(f"skew: the ring left lock at vq {offsets[name] * 1e3:+.0f} mV from mid-rail, so the model takes the "
            "next point in there")
    return [(offsets[name], table[name]["spacing_s"], table[name]["duty"]) for name in
            sorted(names, key=lambda item: offsets[item])], filled


SKEW_LONG_SETTLE = 3


def locked_skew_job(state, clock_hz, vq, name, settle=1):
    """Return a locked run of the ring at one vq, timed as the ring bench's skew runs or settle times longer."""
    clock = ring.Clock([(0.0, clock_hz)])
    stop = clock.delay + settle * ring.SKEW_SETTLE_CYCLES / clock_hz + (ring.LOCK_CYCLES + 1) * 2 / clock_hz
    return ring.Job(name, state, stop, clock, vq=vq)


def skew_runs(setup, state, table, centre_hz, workers):
    """Measure the skew at one state: locked runs at the SKEW_LEVELS, parked runs at the pump's ends.

    Locked runs with the clock at twice the lock centre give the I-to-Q
    rising-edge spacing and each node's duty at every level, and parked runs
    the free-running frequency change at either end. All runs go at once,
    and the process gate set by ring.limit_processes keeps no more than the
    bench's workers running.
    """
    core = ring.Ring()
    middle = setup.vdd / 2
    offsets = skew_offsets()
    clock_hz = 2 * centre_hz
    jobs = [locked_skew_job(state, clock_hz, middle + offsets[name], f"skew_{state_label(state)}_{name}")
            for name, _ in SKEW_LEVELS]
    with ThreadPoolExecutor(3) as pool:
        parked = {name: pool.submit(ring.free_running, setup, [state], 1, middle + offsets[name], core)
                  for name in ("high", "low")}
        waves = dict(zip([name for name, _ in SKEW_LEVELS], ring.run_jobs(setup, core, jobs, len(jobs))))
        ends = {name: future.result()[state] for name, future in parked.items()}

    # Run a small step again, three times longer, where the ring's phase was still moving
    slow = [name for name in ("down", "step") if not ring.settled(waves[name])]
    if slow:
        log(f"skew: the ring's phase still moved at the end of the run at {', '.join(slow)}, so it runs "
            f"{SKEW_LONG_SETTLE} times longer there")
        longer = [locked_skew_job(state, clock_hz, middle + offsets[name], f"skew_{state_label(state)}_{name}_long",
                                  SKEW_LONG_SETTLE) for name in slow]
        waves.update(zip(slow, ring.run_jobs(setup, core, longer, len(longer))))
    points = {}
    for name, wave in waves.items():
        if not ring.settled(wave):
            log(f"skew: not locked at vq {offsets[name] * 1e3:+.0f} mV from mid-rail")
            points[name] = None
            continue
        edges = measure.output_edges(wave.time, wave.nodes, setup.vdd)
        window = (0.0, wave.time[-1])
        points[name] = {"offset_v": offsets[name],
                        "spacing_s": measure.quadrature(edges, window, ring.LOCK_CYCLES).deviations["I-Q"],
                        "duty": {phase: value / 100 for phase, value in
                                 measure.duty(edges, window, ring.LOCK_CYCLES).percent.items()}}
    shifts = {name: ends[name] / table[state] - 1 for name in ends}
    return points, shifts


def state_label(state):
    return f"r{state[0]}_b{state[1]:02d}"


def ring_parameters(setup, workers=WORKERS):
    """Measure the ring at this corner through ourquad/ring.py.

    The model needs every state's free-running frequency, and the lock range,
    injection shift, skew and node duty at the state an 8 GHz clock picks.
    The lock figures of that state stand for every range, because the
    injection tail copies the range DAC.
    """
    if ring is None:
        raise BenchError(f"ourquad/ring.py could not be imported ({RING_IMPORT_ERROR}), and the ring's "
                         "frequencies, lock range, injection shift and skew come from it")
    queue = 64
    first = [(r, SEARCH_BAND) for r in range(RANGES)] + [(0, BANDS - 1), (RANGES - 1, 0)]
    log(f"ring: free-running frequency of {len(first)} states, injection parked")
    measured = ring.free_running(setup, first, queue)
    middle = ring.choose_range({r: measured[(r, SEARCH_BAND)] for r in range(RANGES)}, NOMINAL_HZ / 2)
    sweep = [(middle, b) for b in range(BANDS) if (middle, b) not in measured]
    log(f"ring: every band of range {middle}, {len(sweep)} more states")
    measured.update(ring.free_running(setup, sweep, queue))
    table, worst = fit_table(measured)
    log(f"ring: separable fit of {len(measured)} measured states, worst error {worst * 100:.2f}%")

    # Lock figures and skew at the 8 GHz state, the skew at the lock centre
    state = ring.choose_state(table, NOMINAL_HZ)
    log(f"ring: injection shift, lock half-range and skew at range {state[0]} band {state[1]}")

    shift = ring.injection_shift(setup, state, queue, table=table)
    with ThreadPoolExecutor(1) as pool:
        locking = pool.submit(ring.lock_ranges, setup, table, [state], queue, centres={state: shift})
        points, frequency_shifts = skew_runs(setup, state, table, table[state] * (1 + shift), queue)
        half = locking.result()[state].half_range
    log(f"ring: range {state[0]} band {state[1]}: injection shift {shift * 100:+.2f}%, "
        f"lock half-range {half * 100:.2f}%")
    skew_points, filled = skew_table(points)
    step = dict((offset, (spacing, duty)) for offset, spacing, duty in skew_points)
    gain = step[ring.GAIN_STEP][0] / ring.GAIN_STEP
    duty_gain = {phase: step[ring.GAIN_STEP][1][phase] / ring.GAIN_STEP for phase in PHASES}
    duty = points["middle"]["duty"]
    for offset, spacing, change in skew_points:
        log(f"ring: skew at {offset * 1e3:+4.0f} mV: I-to-Q {spacing * 1e12:+7.2f} ps, duty "
            + ", ".join(f"{p} {change[p] * 100:+6.2f}%" for p in PHASES))
    log(f"ring: skew gain {gain * 1e12:+.1f} ps/V, frequency {frequency_shifts['high'] * 100:+.2f}% and "
        f"{frequency_shifts['low'] * 100:+.2f}% at the pump's ends")
    log("ring: node duty at mid-rail vq " + ", ".join(f"{p} {duty[p] * 100:.2f}%" for p in PHASES))
    cost = ring.cost(setup)
    log(f"ring: {cost.runs} runs, {cost.simulated_ns:.0f} ns, {cost.instance_ns:.0f} instance-ns, "
        f"{cost.seconds:.0f} s of analysis")
    one = {state: half}
    return {"free_running_hz": table, "measured_states": sorted(measured), "table_fit_error": worst,
            "lock_half_range": lock_table(one, table), "lock_states": [state], "nominal_state": state,
            "injection_shift": lock_table({state: shift}, table, signed=True),
            "skew_gain_s_per_v": gain, "skew_step_v": ring.GAIN_STEP, "skew_span_v": ring.PUMP_SPAN,
            "skew_points": skew_points, "skew_filled": filled,
            "skew_reach_up_s": step[ring.PUMP_SPAN][0], "skew_reach_down_s": step[-ring.PUMP_SPAN][0],
            "skew_frequency_shift_up": frequency_shifts["high"], "skew_frequency_shift_down": frequency_shifts["low"],
            "skew_duty_per_v": duty_gain, "ring_duty": duty,
            "ring_seconds": cost.seconds, "ring_instance_ns": cost.instance_ns}


def measure_parameters(setup, workers=WORKERS):
    """Measure every model parameter at this corner, the blocks and the ring side by side.

    One process gate holds the block and ring runs together to the bench's
    workers, so neither waits for the other to finish.
    """
    if ring is None:
        raise BenchError(f"ourquad/ring.py could not be imported ({RING_IMPORT_ERROR}), and the ring's "
                         "frequencies, lock range, injection shift and skew come from it")
    ring.limit_processes(workers)
    log(f"block and ring runs at {setup.corner} in {setup.folder}, {workers} ngspice processes at most")
    with ThreadPoolExecutor(1) as pool:
        block_runs = pool.submit(blocks.measure_all, setup, len(blocks.MEASUREMENTS), ring.PROCESSES["limit"])
        found = ring_parameters(setup, workers)
        found |= block_runs.result()
    found["vdd"] = setup.vdd
    found["corner"] = setup.corner
    found["folder"] = str(setup.folder)
    return found


# Parameter include

def include_text(p, source):
    """Return model_params.svh for the parameters p, naming the run they came from."""
    def real(value):
        if not math.isfinite(value):
            raise BenchError(f"parameter value {value!r} is not finite")
        return f"{value:.9e}"

    lines = [f"// Model parameters at {p['corner']}, written by benches/model.py from {source}",
             "// Every value comes from that run's block and ring simulations (schematic).",
             "",
             f"localparam real VDD = {real(p['vdd'])};",
             f"localparam real VREF_V = {real(p['vref_v'])};",
             # the ring runs once ring_rst has fallen and the starve references have settled
             f"localparam real BIAS_START_S = {real(max(p['ring_rst_fall_s'], p['bias_settle_s']))};",
             "",
             "// ring",
             f"localparam real SKEW_GAIN_S_PER_V = {real(p['skew_gain_s_per_v'])};",
             f"localparam real SKEW_STEP_V = {real(p['skew_step_v'])};",
             f"localparam real SKEW_SPAN_V = {real(p['skew_span_v'])};",
             f"localparam real SKEW_REACH_UP_S = {real(p['skew_reach_up_s'])};",
             f"localparam real SKEW_REACH_DOWN_S = {real(p['skew_reach_down_s'])};",
             f"localparam real SKEW_FREQUENCY_SHIFT_UP = {real(p['skew_frequency_shift_up'])};",
             f"localparam real SKEW_FREQUENCY_SHIFT_DOWN = {real(p['skew_frequency_shift_down'])};",
             f"localparam real SKEW_RESPONSE_S = {real(p['skew_response_s'])};",
             f"localparam integer SKEW_RANGE = {p['nominal_state'][0]};  // state of the skew's locked runs",
             f"localparam integer SKEW_BAND = {p['nominal_state'][1]};",
             "",
             "// pump, buffers, detectors, DAC and comparator",
             f"localparam real PUMP_CURRENT_A = {real(p['pump_current_a'])};",
             f"localparam real PUMP_OFFSET_A = {real(p['pump_offset_a'])};",
             f"localparam real PUMP_CQ_F = {real(p['pump_cq_f'])};",
             f"localparam real BUFFER_DELAY_S = {real(float(np.mean(list(p['buffer_delay_s'].values()))))};",
             f"localparam real DUTY_R1C1_S = {real(p['duty_rc_s'][0])};",
             f"localparam real DUTY_R2C1_S = {real(p['duty_rc_s'][1])};",
             f"localparam real DUTY_R2C2_S = {real(p['duty_rc_s'][2])};",
             f"localparam real MON_R1C1_S = {real(p['monitor_rc_s'][0])};",
             f"localparam real MON_R2C1_S = {real(p['monitor_rc_s'][1])};",
             f"localparam real MON_R2C2_S = {real(p['monitor_rc_s'][2])};",
             f"localparam real RDAC_MID_V = {real(p['rdac_mid_v'])};",
             f"localparam real RDAC_STEP_V = {real(p['rdac_step_v'])};",
             f"localparam real COMPARATOR_OFFSET_V = {real(p['comparator_offset_v'])};",
             ""]

    # Skew table, offsets from mid-rail in rising order
    points = p["skew_points"]
    lines += [f"localparam integer SKEW_POINTS = {len(points)};", ""]
    for name, pick in (("skew_offset_v", lambda point: point[0]), ("skew_spacing_s", lambda point: point[1])):
        lines += [f"function automatic real {name}(input integer k);", "  case (k)"]
        lines += [f"    {k}: return {real(pick(point))};" for k, point in enumerate(points)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    lines += ["function automatic real skew_duty(input integer phase, input integer k);",
              f"  case (phase * {len(points)} + k)"]
    lines += [f"    {index * len(points) + k}: return {real(point[2][phase])};  // {phase}"
              for index, phase in enumerate(PHASES) for k, point in enumerate(points)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]

    # Per-phase figures
    for name, key in (("ring_duty", "ring_duty"), ("fall_offset_s", "fall_offset_s"),
                      ("trim_rise_step_s", "trim_rise_step_s"), ("trim_fall_step_s", "trim_fall_step_s")):
        lines += [f"function automatic real {name}(input integer phase);",
                  "  case (phase)"]
        lines += [f"    {index}: return {real(p[key][phase])};  // {phase}" for index, phase in enumerate(PHASES)]
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]

    # Ring tables, measured states marked
    measured = set(map(tuple, p["measured_states"]))
    lock_measured = set(map(tuple, p["lock_states"]))
    for name, key, marked in (("free_running_hz", "free_running_hz", measured),
                              ("lock_half_range", "lock_half_range", lock_measured),
                              ("injection_shift", "injection_shift", lock_measured)):
        lines += [f"function automatic real {name}(input integer range_code, input integer band);",
                  f"  case (range_code * {BANDS} + band)"]
        for r in range(RANGES):
            for b in range(BANDS):
                note = "measured" if (r, b) in marked else ("fit" if key == "free_running_hz" else "by range")
                lines.append(f"    {r * BANDS + b}: return {real(p[key][(r, b)])};  // range {r} band {b}, {note}")
        lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]
    return "\n".join(lines)


# Model runs

class Model:
    """The model compiled with the logic around one corner's parameter include."""

    def __init__(self, setup, parameters, source=None):
        self.setup, self.parameters = setup, parameters
        self.folder = Path(setup.folder) / "model"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.include = self.folder / "model_params.svh"
        folder = Path(setup.folder).resolve()
        named = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        self.include.write_text(include_text(parameters, source or f"the run in {named}") + "\n")
        self.binary = self.folder / "ourquad_model.vvp"
        compile_model(self.folder, self.binary)

    def run(self, name, arguments):
        """Run one case and return its results; raise on any failure to run."""
        command = ["vvp", "-n", str(self.binary), f"+stop_us={STOP_US}"] + [f"+{item}" for item in arguments]
        process = subprocess.Popen(command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        process.stdout.close()

        # Reap the run here, so its own CPU time is known even with cases side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        cpu_s = usage.ru_utime + usage.ru_stime
        (self.folder / f"{name}.log").write_text(output)
        log(f"{name}: Icarus {cpu_s:.1f} s of CPU")
        if process.returncode != 0:
            raise BenchError(f"case {name}: vvp exited with {process.returncode}; see {self.folder / name}.log")
        results = parse_results(output, name)
        results["cpu_s"] = cpu_s
        return results


def model_sources():
    files = [ROOT / "model" / "rc_sections.sv"]
    files += sorted(path for path in (ROOT / "model").glob("*.sv") if path.name != "rc_sections.sv")
    logic = sorted((ROOT / "logic").glob("*.sv"))
    if not any(path.name == "ourquad_logic.sv" for path in logic):
        raise BenchError("logic/ourquad_logic.sv is missing, and the model wraps the real logic")
    package = [path for path in logic if path.name.endswith("_pkg.sv")]
    return files + package + [path for path in logic if path not in package]


def compile_model(folder, binary):
    command = ["iverilog", "-g2012", "-s", "ourquad_model_tb", "-I", str(folder), "-o", str(binary)]
    command += [str(path) for path in model_sources()]
    result = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "compile.log").write_text(result.stdout)
    if result.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed ({result.returncode}); see {folder / 'compile.log'}:\n{result.stdout[-2000:]}")
    log(f"compiled the model and the logic into {binary}")


RESULT = re.compile(r"^result (\S+) (\S+)$")


def parse_results(text, name):
    """Return the 'result NAME VALUE' lines of a case; fail on an error line or an unparsed result."""
    errors = [line for line in text.splitlines() if line.startswith("model: error")]
    if errors:
        raise BenchError(f"case {name}: {errors[0]}")
    results = {}
    for line in text.splitlines():
        if line.startswith("result"):
            match = RESULT.match(line)
            if not match:
                raise BenchError(f"case {name}: can't read '{line}'")
            try:
                results[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"case {name}: '{match.group(2)}' in '{line}' is not a number") from None
    for key in ("lock_us", "lock", "band_fail", "lock_rises", "lock_glitches", "assertion_failures", "end_us"):
        if key not in results:
            raise BenchError(f"case {name}: no {key} in its results")
    return results


def read_edges(path):
    """Return the rising edges of each phase and the release time written by the settle case."""
    edges = {phase: [] for phase in PHASES}
    release = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: can't read the settle case's edges ({error.strerror})") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 or (fields[0] not in edges and fields[0] != "release"):
            raise BenchError(f"{path}, line {number}: '{line}' is not a phase and a time")
        try:
            value = float(fields[1]) * 1e-12
        except ValueError:
            raise BenchError(f"{path}, line {number}: '{fields[1]}' is not a time") from None
        if fields[0] == "release":
            release = value
        else:
            edges[fields[0]].append(value)
    if release is None:
        raise BenchError(f"{path}: no release time")
    return {phase: measure.Edges(np.array(times), np.array([])) for phase, times in edges.items()}, release


def centre_gain(p, forwarded_hz):
    """Return the skew's gain on the I-to-Q pulse-centre spacing, which the XOR detector sees, in s/V."""
    period = 2 / forwarded_hz
    duty = p["skew_duty_per_v"]
    return p["skew_gain_s_per_v"] + (duty["Q"] - duty["I"]) * period / 2


def expected_tau(p, forwarded_hz):
    """Return the quadrature loop's time constant from the block figures, T Cq / (4 |centre gain| I)."""
    period = 2 / forwarded_hz
    return period * p["pump_cq_f"] / (4 * abs(centre_gain(p, forwarded_hz)) * p["pump_current_a"])


def injected_table(p):
    return {state: hertz * (1 + p["injection_shift"][state]) for state, hertz in p["free_running_hz"].items()}


def middle_clock(p, forwarded_hz=NOMINAL_HZ):
    """Return a forwarded clock midway (in ratio) between the two band centres around forwarded_hz."""
    table = injected_table(p)
    range_code, band = ring.choose_state(table, forwarded_hz)
    target = forwarded_hz / 2
    neighbour = band + 1 if table[(range_code, band)] > target else band - 1
    if not 0 <= neighbour < BANDS:
        neighbour = band - 1 if neighbour >= BANDS else band + 1
    return 2 * math.sqrt(table[(range_code, band)] * table[(range_code, neighbour)])


def out_of_range_clocks(p):
    table = injected_table(p)
    return 2 * table[(0, BANDS - 1)] * (1 - OUT_OF_RANGE), 2 * table[(RANGES - 1, 0)] * (1 + OUT_OF_RANGE)


def settle_figures(model, results, forwarded_hz):
    edges, release = read_edges(model.folder / "settle_edges.txt")
    step = measure.quadrature_step(edges, release)
    tau = measure.settling_time_constant(edges, release, SETTLE_CYCLES)
    log(f"settle: step {step * 1e12:.2f} ps at release, time constant {tau * 1e9:.3f} ns, "
        f"{expected_tau(model.parameters, forwarded_hz) * 1e9:.3f} ns from T Cq / (4 gain I) with the pulse-centre gain")
    return step, tau


def settle_case(forwarded_hz, step_s=QUAD_STEP):
    return ("settle", ["case=settle", f"ghz={forwarded_hz / 1e9:.6f}", f"step_ps={step_s * 1e12:.4f}",
                       "edges=settle_edges.txt", f"limit_us={CASE_LIMIT_US}"])


def prepare(setup, workers=WORKERS, parameters=None):
    """Measure this corner's parameters (unless given) and compile the model."""
    parameters = parameters or measure_parameters(setup, workers)
    return Model(setup, parameters)


def calibrate(setup, forwarded_hz, model=None, workers=WORKERS):
    """Return the model's calibration at this corner for a forwarded clock.

    The result holds range, band, trims {phase: (rise, fall)}, vq (its mean
    over 64 locked cycles), skew_gain_s_per_v and model_tau_s, the model's
    settling time constant after a 10 ps quadrature step from that state.
    """
    model = model or prepare(setup, workers)
    name, arguments = settle_case(forwarded_hz)
    results = model.run(name, arguments)
    if results["lock_us"] < 0:
        raise BenchError(f"the model did not lock at {forwarded_hz / 1e9:g} GHz in {CASE_LIMIT_US} us")
    _, tau = settle_figures(model, results, forwarded_hz)
    trims = {phase: (int(results[f"trim_rise{k}"]), int(results[f"trim_fall{k}"])) for k, phase in enumerate(PHASES)}
    return {"range": int(results["range"]), "band": int(results["band"]), "trims": trims, "vq": results["vq"],
            "skew_gain_s_per_v": model.parameters["skew_gain_s_per_v"], "model_tau_s": tau}


def settle_tau(setup, forwarded_hz, step_s=QUAD_STEP, model=None, workers=WORKERS):
    """Return the model's quadrature settling time constant after a step from the calibrated state."""
    model = model or prepare(setup, workers)
    name, arguments = settle_case(forwarded_hz, step_s)
    return settle_figures(model, model.run(name, arguments), forwarded_hz)[1]


# The bench's cases

def cases(p):
    low, high = out_of_range_clocks(p)
    middle = middle_clock(p)
    log(f"cases: midway clock {middle / 1e9:.4f} GHz, out-of-range clocks {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    limit = f"limit_us={CASE_LIMIT_US}"
    table = [(f"cold_{ghz:g}", ["case=cold", f"ghz={ghz}", limit]) for ghz in COLD_GHZ]
    table += [("cold_midway", ["case=cold", f"ghz={middle / 1e9:.6f}", limit]),
              ("cold_retry", ["case=cold", f"ghz={COLD_GHZ[0]}", "retry", limit]),
              ("range_low", ["case=range", f"ghz={low / 1e9:.6f}", f"limit_us={RANGE_LIMIT_US}"]),
              ("range_high", ["case=range", f"ghz={high / 1e9:.6f}", f"limit_us={RANGE_LIMIT_US}"]),
              ("state_3.6", ["case=range", f"ghz={LOW_GHZ}", f"limit_us={RANGE_LIMIT_US}"]),
              ("state_17.6", ["case=range", f"ghz={HIGH_GHZ}", f"limit_us={RANGE_LIMIT_US}"]),
              ("stop", ["case=stop", f"ghz={NOMINAL_HZ / 1e9:g}", limit]),
              ("drift", ["case=drift", f"ghz={NOMINAL_HZ / 1e9:g}", f"drift_per_us={DRIFT_PER_US}",
                         f"limit_us={RANGE_LIMIT_US}"]),
              settle_case(NOMINAL_HZ)]
    return table


def run_cases(model, table, workers=WORKERS):
    def one(name, arguments):
        log(f"{name}: running " + " ".join(arguments))
        try:
            results = model.run(name, arguments)
        except BenchError as error:
            log(f"{name}: failed to run: {error}")
            return name, {"error": str(error)}
        log(f"{name}: lock at {results['lock_us']:.3f} us, range {results.get('range', -1):.0f} band "
            f"{results.get('band', -1):.0f}, lock {results['lock']:.0f}, band fail {results['band_fail']:.0f}, "
            f"{results['assertion_failures']:.0f} assertion failures")
        return name, results

    with ThreadPoolExecutor(workers) as pool:
        futures = [pool.submit(one, name, arguments) for name, arguments in table]
    return dict(future.result() for future in futures)


def bench_figures(model, results):
    """Return the bench's printed figures and the cases that could not give theirs."""
    figures, failures = {}, []

    def usable(name):
        if "error" in results[name]:
            failures.append(f"{name}: {results[name]['error']}")
            return False
        return True

    # Cold starts, a start that never locks printed as the span it ran
    names = [f"cold_{ghz:g}" for ghz in COLD_GHZ] + ["cold_midway", "cold_retry"]
    times = {}
    for name in names:
        if not usable(name):
            continue
        result = results[name]
        if result["lock_us"] < 0:
            log(f"{name}: never locked in {CASE_LIMIT_US} us, printed as {CASE_LIMIT_US} us")
        times[name] = result["lock_us"] if result["lock_us"] >= 0 else CASE_LIMIT_US
        figures[f"{name.replace('.', 'g')}_us"] = times[name]
    if "cold_retry" in times and results["cold_retry"]["lock_us"] >= 0:
        retries = results["cold_retry"].get("retries", 0)
        figures["cold_retry_band_steps"] = retries
        if retries < 1:
            failures.append("cold_retry: the detuned ring locked without a band retry, so no retry was timed")
            del times["cold_retry"]
    if len(times) == len(names):
        figures["cold_start_us"] = max(times.values())

    # Clocks beyond the span
    if usable("range_low") & usable("range_high"):
        flagged = 0
        for name in ("range_low", "range_high"):
            result = results[name]
            log(f"{name}: band fail {result['band_fail']:.0f}, lock rose {result['lock_rises']:.0f} times")
            flagged += result["band_fail"] == 1 and result["lock_rises"] == 0 and result["lock"] == 0
        figures["out_of_range_flagged"] = flagged

    # States at 3.6 and 17.6 GHz
    for name, label in (("state_3.6", "low_3g6"), ("state_17.6", "high_17g6")):
        if usable(name):
            for key in ("range", "band", "lock", "band_fail"):
                figures[f"{label}_{key}"] = results[name][key]

    # Stopped clock and drift, each from lock at 8 GHz
    # A model that never locks has already failed cold_start_us, so these
    # printed-only cases are left out with a log line rather than an error.
    for name in ("stop", "drift", "settle"):
        if usable(name) and results[name]["lock_us"] < 0:
            log(f"{name}: not run, because the model never locked at {NOMINAL_HZ / 1e9:g} GHz "
                f"(cold_start_us shows it)")
            results[name]["error"] = "no lock"
    if "error" not in results["stop"]:
        figures["stop_lock_dropped"] = int(results["stop"]["drop_ns"] >= 0 and results["stop"]["lock"] == 0)
        figures["stop_no_clock"] = int(results["stop"]["no_clock"])
    if "error" not in results["drift"]:
        drift = results["drift"]
        log(f"drift: clock moved {8 * drift['drift_sign']:+.0f}%, away from the kept band's centre")
        figures["drift_lock_dropped"] = int(drift["drop_us"] >= 0)
        if drift["drop_us"] >= 0:
            figures["drift_relock_us"] = drift["relock_us"]

    # Quadrature settling
    if "error" not in results["settle"]:
        try:
            step, tau = settle_figures(model, results["settle"], NOMINAL_HZ)
            figures["settle_step_ps"] = step * 1e12
            figures["model_tau_ns"] = tau * 1e9
        except measure.MeasurementError as error:
            failures.append(f"settle: no time constant ({error})")
    figures["expected_tau_ns"] = expected_tau(model.parameters, NOMINAL_HZ) * 1e9
    figures["centre_gain_ps_per_v"] = centre_gain(model.parameters, NOMINAL_HZ) * 1e12

    # Assertions over every case that ran
    ran = [result for result in results.values() if "assertion_failures" in result]
    if len(ran) == len(results):
        figures["assertion_failures"] = sum(result["assertion_failures"] for result in ran)
    else:
        failures.append(f"assertion_failures: {len(results) - len(ran)} cases did not finish, so their assertions "
                        "are not counted")
    figures["lock_glitches"] = sum(result.get("lock_glitches", 0) for result in ran)
    return figures, failures


def write_case(model):
    """Copy the tt include into tests/cases, saying which run wrote it."""
    if model.setup.corner != "tt":
        raise BenchError(f"--write-case takes the tt parameters, not {model.setup.corner}")
    source = model.include.resolve()
    named = source.relative_to(ROOT) if source.is_relative_to(ROOT) else source
    header = ["// Model parameters at tt for the logic bench, copied by benches/model.py --write-case",
              f"// from {named}, which follows unchanged."]
    MODEL_CASE.write_text("\n".join(header) + "\n" + model.include.read_text())
    log(f"wrote {MODEL_CASE.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--write-case", action="store_true",
                        help="copy the tt parameter include to tests/cases/model_params_tt.svh")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice and Icarus runs at once")
    parser.add_argument("--reuse", action="store_true",
                        help="design runs only: take the block and ring results saved by the last run at this corner")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        bench = setup(arguments)
        log(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
        saved = Path(bench.folder) / "parameters.pickle"
        if arguments.reuse:
            if os.environ.get("SIGNOFF_HEADER"):
                raise BenchError("--reuse is for design runs, and sign-off measures every parameter afresh")
            log(f"reusing the block and ring results of {saved}")
            try:
                parameters = pickle.loads(saved.read_bytes())
            except OSError as error:
                raise BenchError(f"{saved}: can't read the saved parameters ({error.strerror})") from None
            model = prepare(bench, parameters=parameters)
        else:
            model = prepare(bench, arguments.workers)
            if not os.environ.get("SIGNOFF_HEADER"):
                saved.write_bytes(pickle.dumps(model.parameters))
        p = model.parameters
        log(f"block runs {p['seconds']:.0f} s, ring runs {p['ring_seconds']:.0f} s of analysis")
        if arguments.write_case:
            write_case(model)
        results = run_cases(model, cases(p), arguments.workers)
        figures, failures = bench_figures(model, results)
        log(f"Icarus CPU of the cases {sum(result.get('cpu_s', 0.0) for result in results.values()):.1f} s")
        log(f"bench wall time {time.monotonic() - started:.0f} s")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
        if failures:
            raise BenchError("cases that did not run to their figures:\n  " + "\n  ".join(failures))
    except (BenchError, blocks.BlockError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"model: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception as error:
        if ring is not None and isinstance(error, ring.RingError):
            print(f"model: error: {error}", file=sys.stderr, flush=True)
            sys.exit(1)
        raise


if __name__ == "__main__":
    main()
