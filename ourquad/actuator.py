"""Quadrature actuator block run."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ourquad import measure, ring, spice

ROOT = spice.ROOT
TOP = ROOT / "circuits" / "ourquad.sp"
FORWARDED_HZ = 8e9
PERIOD = 2 / FORWARDED_HZ
LEVEL_OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)
START = 4e-9
CYCLES = 8
FREE = 2e-9
SEED_CYCLES = 4
STEP = "2p"
TRIM_CODE = (16, 16)

# Blocks of the top that the actuator deck keeps, and the divider inputs among the rest
DECK_CELLS = ("rx", "inject", "bias", "skew", "ilro_stage", "qdelay", "buf", "qdet", "qpump", "duty_det", "mon_xor")
DIVIDER_INPUTS = ("i", "q", "ib", "qb", "ck", "ckb")
RING_NODES = {"A": ("a_p", "a_n"), "B": ("b_p", "b_n")}
CELL_OUTPUTS = {"A": ("I", "Ib"), "B": ("Q", "Qb")}
PHASE_NETS = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}


class ActuatorError(RuntimeError):
    pass


def log(text):
    print(f"actuator: {text}", flush=True)


# Top netlist

def top_lines(path=TOP):
    """Return the top subcircuit's ports and its body lines, continuations joined."""
    text = Path(path).read_text()
    match = re.search(r"^\.subckt\s+ourquad\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ActuatorError(f"{path} has no .subckt ourquad")
    lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
    return lines[0].split(), [line.split() for line in lines[1:] if line.strip() and not line.startswith("*")]


def top_instances(path=TOP):
    """Return the instance lines of the actuator deck and the top's wire loads on their nets."""
    _, lines = top_lines(path)
    kept = []
    for tokens in lines:
        if tokens[0][:1].upper() != "X":
            continue
        cell = tokens[-1]
        if cell in DECK_CELLS or (cell == "tspc_div2" and tokens[1] in DIVIDER_INPUTS):
            kept.append(tokens)
    for cell in ("qdelay", "skew", "qpump", "qdet"):
        if not any(tokens[-1] == cell for tokens in kept):
            raise ActuatorError(f"{path} has no {cell} instance")
    nets = {net for tokens in kept for net in tokens[1:-1]}
    wires = [tokens for tokens in lines if tokens[0].lower().startswith("cw_") and tokens[1] in nets]
    return kept, wires


# Deck

def levels(vdd):
    return [vdd / 2 + offset for offset in LEVEL_OFFSETS]


def schedule(free=False):
    """Return the measurement window (start, end) of a level's deck and its stop time.

    A deck with the free run opens the bench switch at the window's end and runs FREE longer after it.
    """
    # Run a period past the window, so the last pulse that starts in it also ends in the run
    window = (START, START + (CYCLES + 1.5) * PERIOD)
    return window, window[1] + PERIOD + (FREE if free else 0.0)


def control_levels(vdd, state, trims=TRIM_CODE):
    code, band = state
    on = {f"band_t{k}": k < band for k in range(ring.BANDS - 1)}
    on |= {f"range_t{k}": k < code for k in range(ring.RANGES - 1)}
    for phase in range(4):
        for bit in range(5):
            on[f"trim_rise{5 * phase + bit}"] = bool(trims[0] >> bit & 1)
            on[f"trim_fall{5 * phase + bit}"] = bool(trims[1] >> bit & 1)
    on |= {"en": True, "injen": True, "kick": False, "qhold": False, "qrst": False,
           "mon_sel0": False, "mon_sel1": False}
    return on


def deck(setup, state, vq, free=False, margin=ring.PRESET_MARGIN):
    """Return the actuator deck at one vq level, and its stop time.

    The deck holds the ring at its state, the skew, both cells, the buffers with their loads, the detector and
    the pump. vq is tied to a bench source through an ammeter and a bench switch from the operating point, so
    the pump starts settled at that level. With free, the switch opens after the window and vq then moves on
    the pump's own current.
    """
    vdd = setup.vdd
    instances, wires = top_instances()
    window, stop = schedule(free)
    on = control_levels(vdd, state)
    used = {net for tokens in instances for net in tokens[1:-1]}
    lines = [f"* Quadrature actuator, range {state[0]} band {state[1]}, vq {vq:.4f} V",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT}/benches/loads/sampler.sp",
             "",
             "* supply and static controls",
             f"Vdd vdd 0 {vdd}"]
    for net, level in sorted(on.items()):
        if net in used:
            lines.append(f"V{net} {net} 0 {vdd if level else 0}")
    missing = sorted(net for net in used if net not in on and re.fullmatch(r"(band|range)_t\d+|trim_\w+", net))
    if missing:
        raise ActuatorError(f"top nets {missing} have no bench level")
    lines += ["", "* vq from a bench source through an ammeter and a bench switch",
              f"Vforce vforce 0 {vq:.5f}",
              "Vam vforce vammeter 0"]
    if free:
        opens = window[1] + PERIOD
        lines += [f"Vclosed closed 0 pwl(0 1 {opens:.5e} 1 {opens + 10e-12:.5e} 0)",
                  "Sforce vammeter vq closed 0 bench_switch",
                  ".model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13"]
    else:
        lines += ["Rforce vammeter vq 1"]
    lines += ["", "* forwarded clock through 50 ohm with pad capacitance"]
    lines += ring.Clock([(0.0, FORWARDED_HZ)]).sources(vdd, stop)
    lines += ["", "* blocks as the top netlist wires them"]
    lines += [" ".join("0" if token == "vss" else token for token in tokens) for tokens in instances]
    lines += [" ".join("0" if token == "vss" else token for token in tokens) for tokens in wires]
    lines += ["", "* lane samplers"]
    lines += [f"Xsampler_{net} {net} vdd 0 sampler" for net in PHASE_NETS.values()]

    # Start the ring turning, I high and stage B at mid-rail, as the ring bench does
    # Preset the cells and buffers past stage B's mid-rail too, because a chain of gates at its trip point
    # lost the operating point at tt
    high, low = vdd - margin, margin
    preset = {"a_p": high, "a_n": low, "b_p": vdd / 2, "b_n": vdd / 2, "da_p": high, "da_n": low,
              "db_p": high, "db_n": low, "i": high, "ib": low, "q": high, "qb": low}
    lines += ["", ".ic " + " ".join(f"v({node})={level:.4f}" for node, level in preset.items())]
    vectors = ["v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)", "v(i)", "v(q)", "v(ib)", "v(qb)", "v(vq)", "i(Vam)",
               "v(da_p)", "v(db_p)"]
    lines += [".option method=trap cshunt=1e-18 rshunt=1e9",
              ".control",
              "save " + " ".join(vectors),
              f"tran {STEP} {stop:.6e} 0 {STEP}",
              'echo "ourquad: tran done"',
              "rusage everything",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(vectors),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n", stop


def instance_count(netlist, deck_text):
    """Return the transistors, resistors and capacitors a deck instantiates."""
    cells = {}
    for path in (Path(netlist), ROOT / "benches" / "loads" / "sampler.sp"):
        text = re.sub(r"\n\+", " ", Path(path).read_text())
        for name, inner in re.findall(r"^\.subckt\s+(\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
            cells[name] = inner

    def count(body):
        total = 0
        for line in body.splitlines():
            kind = line[:1].upper()
            if kind in ("N", "R", "C"):
                total += 1
            elif kind == "X":
                name = line.split()[-1]
                if name not in cells:
                    raise ActuatorError(f"subcircuit {name} is not in {netlist}")
                total += count(cells[name])
        return total
    return count(deck_text)


# Measurements

def centres(edges, bounds, name):
    """Return the centre of each high pulse of a phase whose rising edge falls in each cycle."""
    rises = measure._one_per_cycle(edges.rise, bounds, f"{name} rising")
    index = np.searchsorted(edges.fall, rises, "right")
    if np.any(index >= len(edges.fall)):
        raise measure.MeasurementError(f"{name} has no falling edge after its last rising edge in the window")
    return (rises + edges.fall[index]) / 2


def delays(node_edges, output_edges, bounds, name):
    """Return the mean delay to each output edge in the cycles from the last node edge of the same kind before it.

    Each delay is taken as shorter than one period.
    """
    values = []
    for edge in ("rise", "fall"):
        ends = measure._one_per_cycle(getattr(output_edges, edge), bounds, f"{name} {edge}")
        starts = getattr(node_edges, edge)
        index = np.searchsorted(starts, ends, "left") - 1
        if np.any(index < 0):
            raise measure.MeasurementError(f"{name} has an output {edge} before its node's first one")
        values.append(ends - starts[index])
    return float(np.mean(values))


def window_average(time, value, start, stop):
    """Return the time average of a sampled signal from start to stop."""
    if not start < stop or start < time[0] or stop > time[-1]:
        raise measure.MeasurementError(f"average window {start:.4e} to {stop:.4e} s is outside the run")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.trapezoid(v, t) / (stop - start)) if hasattr(np, "trapezoid") else \
        float(np.trapz(v, t) / (stop - start))


@dataclass
class Level:
    vq: float
    period_s: float
    spacing_s: float
    delay_a_s: float
    delay_b_s: float
    duty: dict
    pump_a: float
    ib_spacing_s: float = 0.0
    qb_spacing_s: float = 0.0


def level_figures(time, nodes, pump_current, vdd, window, vq, cycles=CYCLES):
    """Return one level's figures from the waves over the last cycles of its window.

    nodes holds the ring nodes (a_p, a_n, b_p, b_n) and the phases (I, Q, Ib, Qb); pump_current is the current
    the pump drives into vq.
    """
    for name in ("a_p", "a_n", "b_p", "b_n") + measure.PHASES:
        if name not in nodes:
            raise measure.MeasurementError(f"no wave for {name}")
    edges = measure.output_edges(time, {phase: nodes[phase] for phase in measure.PHASES}, vdd)
    ring_edges = {node: measure.Edges(measure.crossings(time, nodes[node], vdd / 2, "rise"),
                                      measure.crossings(time, nodes[node], vdd / 2, "fall"))
                  for node in ("a_p", "a_n", "b_p", "b_n")}
    bounds = measure._last_cycles(edges["I"].rise, window, cycles)
    period = (bounds[-1] - bounds[0]) / cycles
    # Count edges in cycles that start an eighth of a period before I rises, because Ib falls there
    shifted = bounds - period / 8
    centre = {phase: centres(edges[phase], shifted, phase) for phase in measure.PHASES}
    spacing = float(np.mean(centre["Q"] - centre["I"])) - period / 4
    ib_spacing = float(np.mean(centre["Ib"] - centre["I"])) - period / 2
    qb_spacing = float(np.mean(centre["Qb"] - centre["Q"])) - period / 2

    delay = {}
    for cell, (positive, negative) in RING_NODES.items():
        first, second = CELL_OUTPUTS[cell]
        delay[cell] = (delays(ring_edges[positive], edges[first], shifted, first)
                       + delays(ring_edges[negative], edges[second], shifted, second)) / 2
    duty = measure.duty(edges, window, cycles).percent
    pump = window_average(time, pump_current, bounds[0], bounds[-1])
    return Level(vq, period, spacing, delay["A"], delay["B"], duty, pump, ib_spacing, qb_spacing)


def slopes(x, y):
    """Return the slope of each interval between successive points."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < 2 or len(x) != len(y):
        raise measure.MeasurementError(f"slopes need two or more matched points, got {len(x)} and {len(y)}")
    if np.any(np.diff(x) <= 0):
        raise measure.MeasurementError("levels must increase")
    return np.diff(y) / np.diff(x)


def gain_figures(levels_v, spacing_s):
    """Return the I-to-Q gain at each interval (s/V), one sign's flag and the ratio of its extremes."""
    gains = slopes(levels_v, spacing_s)
    one_sign = bool(np.all(gains > 0) or np.all(gains < 0))
    ratio = float(np.max(np.abs(gains)) / np.min(np.abs(gains))) if np.all(gains != 0) else float("inf")
    return gains, one_sign, ratio


def reach(levels_v, spacing_s, centre_v):
    """Return the spacing change from the level at centre_v to the lowest and to the highest level."""
    levels_v, spacing_s = np.asarray(levels_v, float), np.asarray(spacing_s, float)
    middle = float(np.interp(centre_v, levels_v, spacing_s))
    return float(spacing_s[0] - middle), float(spacing_s[-1] - middle)


def loop_sign(levels_v, pump_a):
    """Return whether the pump's net current into vq falls as vq rises over every interval (negative feedback)."""
    return bool(np.all(slopes(levels_v, pump_a) < 0))


def balance(levels_v, pump_a):
    """Return the vq at which the pump's net current crosses zero, interpolated between levels."""
    levels_v, pump_a = np.asarray(levels_v, float), np.asarray(pump_a, float)
    crossing = np.flatnonzero(np.sign(pump_a[:-1]) != np.sign(pump_a[1:]))
    if crossing.size != 1:
        raise measure.MeasurementError(f"the pump's net current changes sign {crossing.size} times over the levels")
    k = int(crossing[0])
    return float(levels_v[k] - pump_a[k] * (levels_v[k + 1] - levels_v[k]) / (pump_a[k + 1] - pump_a[k]))


def free_capacitance(time, vq, start, stop, levels_v, pump_a):
    """Return the capacitance on vq from the free run, the charge the measured curve gives over the voltage moved.

    The pump current at each instant is read off the forced levels' curve at that instant's vq.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise measure.MeasurementError("the free run holds fewer than 10 samples")
    t, v = time[inside], vq[inside]
    current = np.interp(v, levels_v, pump_a)
    charge = float(np.trapezoid(current, t)) if hasattr(np, "trapezoid") else float(np.trapz(current, t))
    moved = float(v[-1] - v[0])
    if abs(moved) < 5e-3:
        raise measure.MeasurementError(f"vq moved {moved * 1e3:.2f} mV in the free run, too little to weigh Cq")
    capacitance = charge / moved
    if capacitance <= 0:
        raise measure.MeasurementError(f"the free run gives {capacitance * 1e15:.2f} fF, the curve and vq disagree")
    return capacitance


def time_constant(capacitance, levels_v, spacing_s, pump_a, period, centre_v):
    """Return tau = Cq*T/(4*Ip*G), the pump current Ip and the gain G at centre_v.

    G is the I-to-Q spacing's slope against vq, and Ip follows from the pump's net current against that
    spacing: Inet = Ip*4/T per unit of centre error.
    """
    levels_v = np.asarray(levels_v, float)
    near = np.argsort(np.abs(levels_v - centre_v))[:3]
    near = np.sort(near)
    gain = float(np.polyfit(levels_v[near], np.asarray(spacing_s)[near], 1)[0])
    per_error = float(np.polyfit(np.asarray(spacing_s)[near], np.asarray(pump_a)[near], 1)[0])
    current = abs(per_error) * period / 4
    if gain == 0 or current == 0:
        raise measure.MeasurementError("zero gain or pump current, so no time constant")
    return capacitance * period / (4 * current * abs(gain)), current, gain


# Runs

@dataclass
class Curve:
    """The actuator's curve at one state and corner."""
    state: tuple
    levels: list
    free: tuple = None
    waves: dict = field(default_factory=dict)
    seconds: float = 0.0
    instance_ns: float = 0.0


def read_waves(folder):
    names = ["v(a_p)", "v(a_n)", "v(b_p)", "v(b_n)", "v(i)", "v(q)", "v(ib)", "v(qb)", "v(vq)", "i(Vam)",
             "v(da_p)", "v(db_p)"]
    data = measure.read_wrdata(Path(folder) / "waves.txt", names)
    nodes = {"a_p": data["v(a_p)"], "a_n": data["v(a_n)"], "b_p": data["v(b_p)"], "b_n": data["v(b_n)"],
             "I": data["v(i)"], "Q": data["v(q)"], "Ib": data["v(ib)"], "Qb": data["v(qb)"],
             "da_p": data["v(da_p)"], "db_p": data["v(db_p)"]}

    # The ammeter's current flows from the bench source into vq, so the pump drives its negative
    return data["time"], nodes, -data["i(Vam)"], data["v(vq)"]


def simulate(setup, state, vq, name, free=False):
    """Run one level's deck and return its folder, its waves, analysis seconds and instance-ns."""
    folder = Path(setup.folder) / "actuator" / name
    folder.mkdir(parents=True, exist_ok=True)

    # Retry an operating point that fails with the preset nearer the rails, as the ring bench does
    margins = (ring.PRESET_MARGIN,) + ring.PRESET_RETRIES
    for attempt, margin in enumerate(margins):
        text, stop = deck(setup, state, vq, free, margin)
        try:
            output = spice.run(text, folder, name="deck", header=setup.header, netlist=setup.netlist,
                               retry_fine=True)
            break
        except spice.SimulationError:
            log_text = (folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").exists() else ""
            if attempt + 1 == len(margins) or not any(words in log_text for words in ring.FIRST_STEP_FAILURES):
                raise
            (folder / "deck.log").rename(folder / f"deck_margin_{margin * 1e3:.0f}mV.log")
            log(f"{name}: the operating point failed with the preset {margin * 1e3:.0f} mV inside the rails, "
                f"so the run is made again with {margins[attempt + 1] * 1e3:.0f} mV")
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", output, re.MULTILINE)
    if not match:
        raise ActuatorError(f"{name}: ngspice printed no analysis time; see {folder / 'deck.log'}")
    count = instance_count(setup.netlist, (folder / "deck.sp").read_text())
    return folder, read_waves(folder), float(match.group(1)), count * stop * 1e9


def curve(setup, state, workers=2, name="curve"):
    """Return the actuator's response at each vq level, one deck a level at the given ring state.

    The return value is a dict:
      levels_v     vq levels (V), rising, vdd/2 and 0.1 and 0.2 V either side
      delay_a_s    mean delay from stage A's nodes to I and Ib, cell A and the buffers (s), one per level
      delay_b_s    the same from stage B's nodes to Q and Qb (s)
      spacing_s    I-to-Q pulse-centre spacing minus a quarter period (s)
      duty         one dict per level of each phase's duty cycle (%)
      pump_a       the pump's net current into vq (A), positive raising vq
      period_s     output period at each level (s)
      ib_spacing_s, qb_spacing_s   I-to-Ib and Q-to-Qb centre spacings minus half a period (s)
      swing_v      the smaller swing of the two cells' outputs at the end levels (V), 0 where one misses a cycle
      cq_f         capacitance on vq from the free run after the highest level (F), or None
      free_error   why cq_f is None, else None
      seconds, instance_ns   analysis time and size summed over the decks
      folders      each level's run folder
    """
    vq_levels = levels(setup.vdd)
    window, _ = schedule()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(simulate, setup, state, level, f"{name}_{index}", index == len(vq_levels) - 1)
                   for index, level in enumerate(vq_levels)]
        runs = [future.result() for future in futures]
    figures = [level_figures(time, nodes, pump, setup.vdd, window, level)
               for level, (_, (time, nodes, pump, _vq), _, _) in zip(vq_levels, runs)]
    result = {"levels_v": [level.vq for level in figures],
              "delay_a_s": [level.delay_a_s for level in figures],
              "delay_b_s": [level.delay_b_s for level in figures],
              "spacing_s": [level.spacing_s for level in figures],
              "duty": [level.duty for level in figures],
              "pump_a": [level.pump_a for level in figures],
              "period_s": [level.period_s for level in figures],
              "ib_spacing_s": [level.ib_spacing_s for level in figures],
              "qb_spacing_s": [level.qb_spacing_s for level in figures],
              "cq_f": None, "free_error": None,
              "seconds": sum(run[2] for run in runs), "instance_ns": sum(run[3] for run in runs),
              "folders": [str(run[0]) for run in runs]}
    ends = [runs[0], runs[-1]]
    result["swing_v"] = min(running(run[1][0], run[1][1], setup.vdd, window) for run in ends)
    time, _, _, vq = runs[-1][1]
    try:
        result["cq_f"] = free_capacitance(time, vq, window[1] + PERIOD + 0.25e-9, time[-1], result["levels_v"],
                                          result["pump_a"])
    except measure.MeasurementError as error:
        result["free_error"] = str(error)
    return result


def running(time, nodes, vdd, window):
    """Return the smaller swing of the two cells' outputs (V) over the window, or 0 where either misses a cycle."""
    swings = []
    for node in ("da_p", "db_p"):
        rises = measure.crossings(time, nodes[node], vdd / 2, "rise")
        inside = rises[(rises >= window[0]) & (rises <= window[1])]
        if len(inside) < CYCLES:
            return 0.0
        swings.append(float(np.ptp(nodes[node][(time >= window[0]) & (time <= window[1])])))
    return min(swings)


def seed_spacings(setup, state, name):
    """Return the I-to-Ib and Q-to-Qb centre spacings minus half a period, and the output period (s), with vq at
    mid-rail, one run, with its analysis seconds and instance-ns.

    The setup's header carries the seed and dvt_sigma.
    """
    folder, (time, nodes, pump, _), seconds, instance_ns = simulate(setup, state, setup.vdd / 2, name)
    window, _ = schedule()
    level = level_figures(time, nodes, pump, setup.vdd, window, setup.vdd / 2, SEED_CYCLES)
    return level.ib_spacing_s, level.qb_spacing_s, level.period_s, seconds, instance_ns


# Figures of the curve

# A cell runs while its outputs cross mid-rail every cycle and swing half the supply
RUNNING_SWING = 0.5


class Figures:
    """Collect each figure, or the reason it could not be measured."""

    def __init__(self):
        self.values, self.missing = {}, {}

    def take(self, name, compute):
        try:
            self.values[name] = float(compute())
        except (measure.MeasurementError, ActuatorError, ValueError, ZeroDivisionError) as error:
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
    gains, one_sign, ratio = gain_figures(levels, spacing)
    cell_a = slopes(levels, result["delay_a_s"])
    cell_b = slopes(levels, result["delay_b_s"])
    for index, gain in enumerate(gains):
        log(f"gain {levels[index]:.3f} to {levels[index + 1]:.3f} V: I-Q {gain / 1e-12:+.2f} ps/V, "
            f"cell A {cell_a[index] / 1e-12:+.2f} ps/V, cell B {cell_b[index] / 1e-12:+.2f} ps/V")
    figures.take("gain_ps_per_v", lambda: float(np.polyfit(levels, spacing, 1)[0]) / 1e-12)
    figures.take("gain_one_sign", lambda: one_sign)
    figures.take("gain_ratio", lambda: ratio)
    low, high = reach(levels, spacing, middle)
    figures.take("reach_low_ps", lambda: low / 1e-12)
    figures.take("reach_high_ps", lambda: high / 1e-12)
    figures.take("duty_move_pct", lambda: max(max(abs(duty[phase] - result["duty"][2][phase])
                                                  for phase in measure.PHASES) for duty in result["duty"]))
    figures.take("loop_sign_ok", lambda: loop_sign(levels, result["pump_a"]))
    figures.take("balance_vq_v", lambda: balance(levels, result["pump_a"]))
    figures.take("cell_swing_v", lambda: result["swing_v"])
    figures.take("cells_running", lambda: result["swing_v"] >= RUNNING_SWING * vdd)
    if result["cq_f"] is None:
        figures.missing["cq_ff"] = result["free_error"]
        figures.missing["tau_ns"] = "no Cq from the free run"
    else:
        tau, current, gain = time_constant(result["cq_f"], levels, spacing, result["pump_a"],
                                           float(np.mean(result["period_s"])), middle)
        figures.take("cq_ff", lambda: result["cq_f"] / 1e-15)
        figures.take("pump_current_ua", lambda: current / 1e-6)
        figures.take("tau_ns", lambda: tau / 1e-9)
