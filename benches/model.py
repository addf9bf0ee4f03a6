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

try:
    from ourquad import actuator
    ACTUATOR_IMPORT_ERROR = None
except ImportError as error:
    actuator = None
    ACTUATOR_IMPORT_ERROR = error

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
CASE_CORNERS = ("tt", "ss_hot", "ff_cold")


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


# Quadrature delay table

def qdelay_table(levels_v, delay_a_s, delay_b_s, duty, fall_offset_s, period_s):
    """Return the model's qdelay table from the actuator's block run at one state.

    The run gives, at each vq level, the mean delay from the ring nodes to
    cell A's outputs (I and Ib) and to cell B's (Q and Qb), buffers included,
    and each output's duty. The model's buffers add their own duty error at
    base trim (fall_offset_s, seconds), so the table keeps only what the
    cells add to it. Levels must rise, and every value must be finite.
    """
    count = len(levels_v)
    columns = {"delay_a_s": delay_a_s, "delay_b_s": delay_b_s} | {f"duty {phase}": duty.get(phase) for phase in PHASES}
    for name, column in columns.items():
        if column is None or len(column) != count:
            raise BenchError(f"the qdelay run gives {0 if column is None else len(column)} values of {name} "
                             f"against {count} levels")
    if count < 2:
        raise BenchError(f"the qdelay run has {count} vq levels, at least 2 needed")
    values = [levels_v, *columns.values()]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for column in values for value in column):
        raise BenchError("the qdelay run has a value that is not a finite number")
    if any(later <= earlier for earlier, later in zip(levels_v, levels_v[1:])):
        raise BenchError(f"the qdelay run's levels {list(levels_v)} do not rise")
    if min(*delay_a_s, *delay_b_s) <= 0:
        raise BenchError("the qdelay run has a delay that is not positive")
    if not all(0 < value < 1 for phase in PHASES for value in duty[phase]):
        raise BenchError("the qdelay run has a duty outside 0 to 1")
    return [{"level_v": float(levels_v[k]), "delay_s": (float(delay_a_s[k]), float(delay_b_s[k])),
             "duty": {phase: float(duty[phase][k]) - fall_offset_s[phase] / period_s for phase in PHASES}}
            for k in range(count)]


def centre_spacing(point):
    """Return the pulse-centre I-to-Q spacing that the cells add at one table point."""
    return point["delay_s"][1] - point["delay_s"][0]


def centre_gain(table, level_v):
    """Return the cells' I-to-Q pulse-centre gain in s/V over the table segment that holds level_v.

    A level beyond the table takes its end segment.
    """
    k = max(0, min(len(table) - 2, int(np.searchsorted([point["level_v"] for point in table], level_v)) - 1))
    first, second = table[k], table[k + 1]
    return (centre_spacing(second) - centre_spacing(first)) / (second["level_v"] - first["level_v"])


def loop_negative(p):
    """Return whether the loop is negative feedback: vq moves the centres against the error that moved it.

    With Q late, the detector's up less dn is positive, so vq moves with the
    sign of the pump current and the spacing with the gain times that.
    """
    return p["pump_current_a"] * p["skew_gain_s_per_v"] < 0


def ring_parameters(setup, workers=WORKERS):
    """Measure the ring at this corner through ourquad/ring.py.

    The model needs every state's free-running frequency, and the lock range
    and injection shift at the state an 8 GHz clock picks. The lock figures
    of that state stand for every range, because the injection tail copies
    the range DAC.
    """
    if ring is None:
        raise BenchError(f"ourquad/ring.py could not be imported ({RING_IMPORT_ERROR}), and the ring's "
                         "frequencies, lock range and injection shift come from it")
    queue = 64
    core = ring.Ring()
    first = [(r, SEARCH_BAND) for r in range(RANGES)] + [(0, BANDS - 1), (RANGES - 1, 0)]
    log(f"ring: free-running frequency of {len(first)} states, injection parked")
    measured = ring.free_running(setup, first, queue, ring=core)
    middle = ring.choose_range({r: measured[(r, SEARCH_BAND)] for r in range(RANGES)}, NOMINAL_HZ / 2)
    sweep = [(middle, b) for b in range(BANDS) if (middle, b) not in measured]
    log(f"ring: every band of range {middle}, {len(sweep)} more states")
    measured.update(ring.free_running(setup, sweep, queue, ring=core))
    table, worst = fit_table(measured)
    log(f"ring: separable fit of {len(measured)} measured states, worst error {worst * 100:.2f}%")

    # Lock figures at the 8 GHz state
    state = ring.choose_state(table, NOMINAL_HZ)
    log(f"ring: injection shift and lock half-range at range {state[0]} band {state[1]}")
    shift = ring.injection_shift(setup, state, queue, table=table, ring=core)
    half = ring.lock_ranges(setup, table, [state], queue, ring=core, centres={state: shift})[state].half_range
    log(f"ring: range {state[0]} band {state[1]}: injection shift {shift * 100:+.2f}%, "
        f"lock half-range {half * 100:.2f}%")
    cost = ring.cost(setup)
    log(f"ring: {cost.runs} runs, {cost.simulated_ns:.0f} ns, {cost.instance_ns:.0f} instance-ns, "
        f"{cost.seconds:.0f} s of analysis")
    return {"free_running_hz": table, "measured_states": sorted(measured), "table_fit_error": worst,
            "lock_half_range": lock_table({state: half}, table), "lock_states": [state], "nominal_state": state,
            "injection_shift": lock_table({state: shift}, table, signed=True),
            "ring_seconds": cost.seconds, "ring_instance_ns": cost.instance_ns}


def qdelay_parameters(setup, state, buffers, workers=WORKERS):
    """Measure the qdelay cells against vq through ourquad/actuator.py at the loop bench's state.

    The run's pump current against vq also gives the loop's sign on the whole
    loop as the top wires it, which is printed beside the model's own.
    """
    if actuator is None:
        raise BenchError(f"ourquad/actuator.py could not be imported ({ACTUATOR_IMPORT_ERROR}), and the qdelay "
                         "cells' delay against vq comes from it")
    run = actuator.curve(setup, state, workers=workers)
    duty = {phase: [level[phase] / 100 for level in run["duty"]] for phase in PHASES}
    period = float(np.mean(run["period_s"]))
    table = qdelay_table(run["levels_v"], run["delay_a_s"], run["delay_b_s"], duty, buffers["fall_offset_s"], period)
    for k, point in enumerate(table):
        log(f"qdelay: vq {point['level_v']:.4f} V: cell A {point['delay_s'][0] * 1e12:.2f} ps, cell B "
            f"{point['delay_s'][1] * 1e12:.2f} ps with buffers, centre spacing {run['spacing_s'][k] * 1e12:+.2f} ps "
            f"({centre_spacing(point) * 1e12:+.2f} ps from the delays), pump {run['pump_a'][k] * 1e9:+.1f} nA, duty "
            + ", ".join(f"{phase} {duty[phase][k] * 100:.2f}%" for phase in PHASES))
    slopes = np.diff(run["pump_a"]) / np.diff(run["levels_v"])
    block = actuator.Figures()
    actuator.curve_figures(run, setup.vdd, block)
    for name, reason in block.missing.items():
        log(f"actuator: {name} could not be measured: {reason}")
    return {"actuator_figures": block.values, "qdelay_table": table, "qdelay_state": tuple(state), "qdelay_period_s": period,
            "qdelay_pump_slopes": [float(value) for value in slopes], "qdelay_seconds": run["seconds"],
            "qdelay_instance_ns": run["instance_ns"]}


def measure_parameters(setup, workers=WORKERS):
    """Measure every model parameter at this corner.

    One process gate holds the block and ring runs together to the bench's
    workers. The pump and the qdelay cells wait for the state the ring runs
    pick, because the pump's current follows its range code.
    """
    if ring is None:
        raise BenchError(f"ourquad/ring.py could not be imported ({RING_IMPORT_ERROR}), and the ring's "
                         "frequencies, lock range and injection shift come from it")
    ring.limit_processes(workers)
    log(f"block and ring runs at {setup.corner} in {setup.folder}, {workers} ngspice processes at most")
    with ThreadPoolExecutor(1) as pool:
        block_runs = pool.submit(blocks.measure_all, setup, len(blocks.MEASUREMENTS), ring.PROCESSES["limit"])
        found = ring_parameters(setup, workers)
        found |= block_runs.result()
    found |= qdelay_parameters(setup, found["nominal_state"], found, workers)
    state = found["qdelay_state"]
    pump = blocks.measure_all(setup, 1, ring.PROCESSES["limit"], (lambda bench: blocks.pump(bench, state[0]),))
    runs, seconds = found["runs"] | pump.pop("runs"), found["seconds"] + pump.pop("seconds")
    found |= pump | {"runs": runs, "seconds": seconds}
    found["skew_gain_s_per_v"] = centre_gain(found["qdelay_table"], found["pump_reset_v"])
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

    state = p["qdelay_state"]
    lines = [f"// Model parameters at {p['corner']}, written by benches/model.py from {source}",
             "// Every value comes from that run's block and ring simulations (schematic).",
             "",
             f"localparam real VDD = {real(p['vdd'])};",
             f"localparam real VREF_V = {real(p['vref_v'])};",
             # the ring runs once ring_rst has fallen and the starve references have settled
             f"localparam real BIAS_START_S = {real(max(p['ring_rst_fall_s'], p['bias_settle_s']))};",
             "",
             "// qdelay cells and pump, at the state of their block runs",
             f"localparam integer STATE_RANGE = {state[0]};",
             f"localparam integer STATE_BAND = {state[1]};",
             "// I-to-Q pulse-centre spacing per volt of vq at the pump's reset level",
             f"localparam real SKEW_GAIN_S_PER_V = {real(p['skew_gain_s_per_v'])};",
             "// net current into vq per unit of up less dn, signed as the top netlist wires the pump",
             f"localparam real PUMP_CURRENT_A = {real(p['pump_current_a'])};",
             f"localparam real PUMP_OFFSET_A = {real(p['pump_offset_a'])};",
             f"localparam real PUMP_CQ_F = {real(p['pump_cq_f'])};",
             f"localparam real PUMP_RESET_V = {real(p['pump_reset_v'])};",
             "",
             "// buffers, detectors, DAC and comparator",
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

    # Qdelay table: vq levels, each cell's delay with its buffers, each output's duty less the buffer's own
    table = p["qdelay_table"]
    lines += [f"localparam integer QDELAY_POINTS = {len(table)};", "",
              "function automatic real qdelay_level_v(input integer k);", "  case (k)"]
    lines += [f"    {k}: return {real(point['level_v'])};" for k, point in enumerate(table)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", "",
              "function automatic real qdelay_delay_s(input integer stage, input integer k);",
              f"  case (stage * {len(table)} + k)"]
    lines += [f"    {stage * len(table) + k}: return {real(point['delay_s'][stage])};  // cell {'AB'[stage]}"
              for stage in range(2) for k, point in enumerate(table)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", "",
              "function automatic real qdelay_duty(input integer phase, input integer k);",
              f"  case (phase * {len(table)} + k)"]
    lines += [f"    {index * len(table) + k}: return {real(point['duty'][phase])};  // {phase}"
              for index, phase in enumerate(PHASES) for k, point in enumerate(table)]
    lines += ["    default: return 0.0;", "  endcase", "endfunction", ""]

    # Per-phase figures
    for name, key in (("fall_offset_s", "fall_offset_s"),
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


def expected_tau(p, forwarded_hz):
    """Return the quadrature loop's time constant from the block figures, T Cq / (4 |G I|).

    It is a settling time only where loop_negative(p) holds, and the growth
    time of the error elsewhere.
    """
    period = 2 / forwarded_hz
    return period * p["pump_cq_f"] / (4 * abs(p["skew_gain_s_per_v"] * p["pump_current_a"]))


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
        f"{expected_tau(model.parameters, forwarded_hz) * 1e9:.3f} ns from T Cq / (4 G I) with the cells' "
        "pulse-centre gain")
    return step, tau


def settle_case(forwarded_hz, step_s=QUAD_STEP, state=None):
    """Return the settle case: a cold start, then a step of the quadrature from vq preset, in the state given."""
    chosen = [f"range={state[0]}", f"band={state[1]}"] if state else []
    return ("settle", ["case=settle", f"ghz={forwarded_hz / 1e9:.6f}", f"step_ps={step_s * 1e12:.4f}",
                       "edges=settle_edges.txt", f"limit_us={CASE_LIMIT_US}", *chosen])


def prepare(setup, workers=WORKERS, parameters=None):
    """Measure this corner's parameters (unless given) and compile the model."""
    parameters = parameters or measure_parameters(setup, workers)
    return Model(setup, parameters)


def settle_tau(setup, forwarded_hz, step_s=QUAD_STEP, model=None, workers=WORKERS, state=None):
    """Return the model's quadrature settling time constant after a step, in state (range, band) or the calibrated one."""
    model = model or prepare(setup, workers)
    name, arguments = settle_case(forwarded_hz, step_s, state)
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
    p = model.parameters
    figures["expected_tau_ns"] = expected_tau(p, NOMINAL_HZ) * 1e9
    figures["centre_gain_ps_per_v"] = p["skew_gain_s_per_v"] * 1e12
    figures["pump_current_ua"] = p["pump_current_a"] * 1e6
    figures["loop_negative_feedback"] = int(loop_negative(p))
    slopes = p["qdelay_pump_slopes"]
    log("loop sign: the qdelay run's pump current moves " + ", ".join(f"{value * 1e6:+.1f}" for value in slopes)
        + " nA per mV of vq between its levels, where the model's pump and cells make the loop "
        + ("negative" if loop_negative(p) else "positive") + " feedback")
    figures["loop_sign_agrees"] = int(all((value < 0) == loop_negative(p) for value in slopes))

    # Assertions over every case that ran
    ran = [result for result in results.values() if "assertion_failures" in result]
    if len(ran) == len(results):
        figures["assertion_failures"] = sum(result["assertion_failures"] for result in ran)
    else:
        failures.append(f"assertion_failures: {len(results) - len(ran)} cases did not finish, so their assertions "
                        "are not counted")
    figures["lock_glitches"] = sum(result.get("lock_glitches", 0) for result in ran)
    return figures, failures


def source_commit():
    """Return the commit the bench ran from, marked where the worktree had changes."""
    def git(*arguments):
        result = subprocess.run(["git", "-C", str(ROOT), *arguments], stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True)
        if result.returncode != 0:
            raise BenchError(f"git {' '.join(arguments)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short=7", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no", "--", "circuits", "model", "logic", "ourquad",
                  "benches")
    return commit + (" with uncommitted changes" if changed else "")


def write_case(model):
    """Copy this corner's include into tests/cases for the logic bench, naming the run that made it."""
    corner = model.setup.corner
    if corner not in CASE_CORNERS:
        raise BenchError(f"--write-case takes {', '.join(CASE_CORNERS)}, not {corner}")
    case = ROOT / "tests" / "cases" / f"model_params_{corner}.svh"
    header = [f"// Model parameters at {corner} for the logic bench, copied by benches/model.py --write-case",
              f"// from a model bench run at commit {source_commit()} (schematic block and ring runs),",
              "// whose include follows unchanged."]
    case.write_text("\n".join(header) + "\n" + model.include.read_text())
    log(f"wrote {case.relative_to(ROOT)}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--write-case", action="store_true",
                        help="copy the parameter include to tests/cases/model_params_CORNER.svh")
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
        log(f"block runs {p['seconds']:.0f} s, ring runs {p['ring_seconds']:.0f} s and qdelay run "
            f"{p['qdelay_seconds']:.0f} s of analysis; ring {p['ring_instance_ns']:.0f} and qdelay "
            f"{p['qdelay_instance_ns']:.0f} instance-ns")
        if arguments.write_case:
            write_case(model)
        results = run_cases(model, cases(p), arguments.workers)
        figures, failures = bench_figures(model, results)
        figures |= {f"actuator_{name}": value for name, value in p.get("actuator_figures", {}).items()}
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
