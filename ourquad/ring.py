"""Ring measurements on transistors."""

import math
import re
import threading
from contextlib import nullcontext
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ourquad import measure, spice

ROOT = spice.ROOT
RANGES = 8
BANDS = 16
PHASES = measure.PHASES
RING_CELLS = {"rx": 2, "inject": 1, "bias": 1, "ilro_stage": 2, "qdelay": 2, "skew": 1}
SKEW_PAIRS = (("vsna", "vspa"), ("vsnb", "vspb"))
BUFFER_OUTPUTS = {"i": "I", "q": "Q", "ib": "Ib", "qb": "Qb"}
RESET_STATE = (0, 15)

PAD_OHMS = 50
PAD_FARADS = 50e-15
CLOCK_SWING = 0.4
CLOCK_EDGE = 25e-12
FIRST_EDGE = 5e-12
# Largest time step of the ring decks. Against 1 ps in the model bench at tt (design failure
# "Sign-off over its time limits"), 2 ps moved the skew points by at most 0.05 ps and 0.05% of duty,
# the injection shift by 0.03% and the parked frequencies by about 0.03%, and took 45% less CPU.
STEP = "2p"
PRESET_MARGIN = 20e-3
PRESET_RETRIES = (5e-3, 0.0)
FIRST_STEP_FAILURES = ("initial timepoint", "Transient op failed", "operating point could not be simulated")
PARK_CLOCK_HZ = 8e9
RECEIVER_NODE = "g"
RECEIVER_CLOCKS = (7.2e9, 8.8e9)
RECEIVER_NS = 48.0
RECEIVER_WINDOW = 16


DETUNING = 0.02
RETRY_DETUNING = 0.01
FREE_SKIP = 1
FREE_PERIODS = 1.75
FREE_FIRST_NS = 1.6
FREE_ATTEMPTS = 3
ZERO_CYCLES = 24
STEP_CYCLES = 18
SETTLE_CYCLES = 40
LOCK_CYCLES = 8
BEAT_OFFSET = 0.4
BEAT_RING_CYCLES = 11
RESET_NS = 49.7
RESET_MARGIN = 1.02
AFTER_RESET_NS = 10.0
KICK_RELEASE = 1.5e-9
HELD_WINDOW = 0.5e-9
START_ORIGINS = ("rest", "preset")
START_TOLERANCE = 0.02
START_WINDOW = 0.25
START_EVENTS = 8
ENABLE_AT = 0.2e-9
IMBALANCE = 1e-3
WRAP_GUARD = 0.15
SETTLED_STEP = 3e-4


class RingError(RuntimeError):
    pass


def log(text):
    print(f"ring: {text}", flush=True)


# Ring part of the top netlist

class Ring:
    """The ring's blocks as circuits/ourquad.sp wires them, with the qdelay cells and the skew as the ring's load.

    phases maps each output phase to the ring node that feeds it: the
    qdelay input on the same side as the qdelay output that drives that
    phase's buffer. loads holds the qdelay outputs, each loaded by one
    buffer input. The skew's vq is joined to the bias's vref, where the
    quadrature loop holds it when disabled, so the cells are balanced.
    """

    def __init__(self, path=None):
        path = Path(path or ROOT / "circuits" / "ourquad.sp")
        text = path.read_text()
        match = re.search(r"^\.subckt\s+ourquad\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise RingError(f"{path} has no .subckt ourquad")
        lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
        self.ports = lines[0].split()
        self.instances, self.wires = [], []
        buffers = {}
        counts = dict.fromkeys(RING_CELLS, 0)
        for line in lines[1:]:
            tokens = line.split()
            if not tokens or tokens[0][:1].upper() != "X":
                continue
            cell = tokens[-1]
            if cell in RING_CELLS:
                self.instances.append(tokens)
                counts[cell] += 1
            elif cell == "buf" and tokens[2] in BUFFER_OUTPUTS:
                buffers[BUFFER_OUTPUTS[tokens[2]]] = tokens[1]
        for cell, count in counts.items():
            if count != RING_CELLS[cell]:
                raise RingError(f"{path}: {count} instances of {cell}, {RING_CELLS[cell]} expected")
        if set(buffers) != set(PHASES):
            raise RingError(f"{path}: buffers found for {sorted(buffers)}, all of {PHASES} expected")
        bias = self._bias(path)
        references = {port: cell_net(bias, port) for port in ("vsn", "vsp")}

        # Join the skew's vq to the bias's vref
        skew = next(tokens for tokens in self.instances if tokens[-1] == "skew")
        for port, net in references.items():
            if cell_net(skew, port) != net:
                raise RingError(f"{path}: {skew[0]} takes {cell_net(skew, port)} on {port}, not the bias's {net}")
        tie = {cell_net(skew, "vq"): cell_net(bias, "vref")}
        self.instances = [[tie.get(token, token) for token in tokens[:-1]] + [tokens[-1]] for tokens in self.instances]
        skew = next(tokens for tokens in self.instances if tokens[-1] == "skew")
        starves = [tuple(cell_net(skew, port) for port in pair) for pair in SKEW_PAIRS]

        # Check that both stages take the bias's own starve references
        stages = [tokens for tokens in self.instances if tokens[-1] == "ilro_stage"]
        for tokens in stages:
            for port, net in references.items():
                if cell_net(tokens, port) != net:
                    raise RingError(f"{path}: {tokens[0]} takes {cell_net(tokens, port)} on {port}, not the bias's "
                                    f"{net}, so the ring is not symmetric")
        ring_nodes = {cell_net(tokens, port) for tokens in stages for port in ("outp", "outn")}

        # Trace each buffer back through its qdelay cell to the ring node
        self.phases, self.loads = {}, {}
        used = set()
        for tokens in self.instances:
            if tokens[-1] != "qdelay":
                continue
            for side in ("p", "n"):
                node, output = cell_net(tokens, f"in{side}"), cell_net(tokens, f"out{side}")
                if node not in ring_nodes:
                    raise RingError(f"{path}: {tokens[0]} takes {node}, which is not a ring stage output")
                for phase, net in buffers.items():
                    if net == output:
                        self.phases[phase], self.loads[phase] = node, output

            # Check that the cell hangs on one of the skew's reference pairs
            starve = (cell_net(tokens, "vsn"), cell_net(tokens, "vsp"))
            if starve not in starves:
                raise RingError(f"{path}: {tokens[0]} takes {starve[0]} and {starve[1]} as its starve, not one of "
                                f"the skew's pairs {starves}")
            if starve in used:
                raise RingError(f"{path}: both qdelay cells take the skew's {starve[0]} and {starve[1]}")
            used.add(starve)
        if set(self.phases) != set(PHASES) or len(set(self.phases.values())) != len(PHASES):
            raise RingError(f"{path}: the qdelay cells drive buffers {sorted(self.phases)} from ring nodes "
                            f"{sorted(set(self.phases.values()))}, four of each expected")

        # Find the clock leg and the nets that need sources
        receivers = [tokens for tokens in self.instances if tokens[-1] == "rx"]
        legs = {tokens[1]: tokens[2] for tokens in receivers}
        if "ckp" not in legs:
            raise RingError(f"{path}: no receiver takes ckp")
        self.clock = legs["ckp"]
        resets = {cell_net(tokens, "rst") for tokens in stages}
        if len(resets) != 1 or resets != {cell_net(bias, "ring_rst")}:
            raise RingError(f"{path}: the stages' rst nets {sorted(resets)} are not the one ring_rst of the bias")
        self.reset = resets.pop()
        nets = {net for tokens in self.instances for net in tokens[1:-1]}
        self.controls = sorted(net for net in nets & set(self.ports) if net not in ("ckp", "ckn", "vdd", "vss"))
        for net in self.controls:
            if not (net in ("en", "injen", "kick") or re.fullmatch(r"(band|range)_t\d+", net)):
                raise RingError(f"{path}: top port {net} reaches the ring's blocks but has no source in the ring bench")
        for line in lines[1:]:
            tokens = [tie.get(token, token) for token in line.split()]
            if tokens and tokens[0].lower().startswith("cw_") and tokens[1] in nets:
                self.wires.append(tokens)

    def _bias(self, path):
        found = [tokens for tokens in self.instances if tokens[-1] == "bias"]
        if len(found) != 1:
            raise RingError(f"{path}: {len(found)} bias instances, one expected")
        return found[0]

    def text(self):
        """Return the instances and wire loads with vss as ground."""
        def ground(tokens):
            return " ".join("0" if token == "vss" else token for token in tokens)
        lines = [ground(tokens) for tokens in self.instances]
        lines += [f"Xload_{phase.lower()} {node} vdd 0 buf_input" for phase, node in self.loads.items()]
        lines += [ground(tokens) for tokens in self.wires]
        return "\n".join(lines)


CELL_PORTS = {}


def cell_ports(cell):
    """Return the port list of a block's subcircuit in circuits/."""
    if cell not in CELL_PORTS:
        path = ROOT / "circuits" / f"{cell}.sp"
        text = re.sub(r"\n\+", " ", path.read_text())
        match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise RingError(f"{path} has no .subckt {cell}")
        CELL_PORTS[cell] = match.group(1).split()
    return CELL_PORTS[cell]


def cell_net(tokens, port):
    """Return the net an instance line connects to a named port of its cell."""
    ports = cell_ports(tokens[-1])
    if port not in ports or len(ports) != len(tokens) - 2:
        raise RingError(f"{tokens[0]}: {tokens[-1]} has no port {port}, or the instance has "
                        f"{len(tokens) - 2} nets for {len(ports)} ports")
    return tokens[1 + ports.index(port)]


def thermometer(prefix, code, width):
    return {f"{prefix}{k}": k < code for k in range(width)}


# Clock source

@dataclass
class Clock:
    """A forwarded clock whose frequency steps at given times, phase-continuous.

    segments holds (start time, Hz) pairs, the first starting at 0. Both legs
    sit at mid-rail for the operating point, so the receivers' coupling
    capacitors start charged as in steady running, and the first edge of ckp
    rises at delay.
    """
    segments: list
    delay: float = FIRST_EDGE

    def crossings(self, stop):
        """Return the mid-rail crossing times of ckp up to stop, rising first."""
        starts = [start for start, _ in self.segments]
        if starts[0] != 0 or any(b <= a for a, b in zip(starts, starts[1:])):
            raise RingError(f"clock segments must start at 0 and increase, got {starts}")
        if any(hertz <= 0 for _, hertz in self.segments):
            raise RingError(f"clock frequencies must be positive, got {[h for _, h in self.segments]}")
        times, time = [], self.delay
        while time < stop:
            times.append(time)

            # Advance half a cycle across any segment bound
            remaining = 0.5
            while True:
                index = int(np.searchsorted(starts, time, "right")) - 1
                hertz = self.segments[index][1]
                end = starts[index + 1] if index + 1 < len(starts) else math.inf
                if time + remaining / hertz <= end:
                    time += remaining / hertz
                    break
                remaining -= (end - time) * hertz
                time = end
        return np.array(times)

    def sources(self, vdd, stop):
        middle, low, high = vdd / 2, vdd / 2 - CLOCK_SWING / 2, vdd / 2 + CLOCK_SWING / 2
        lines = []
        for leg, first in (("ckp", (low, high)), ("ckn", (high, low))):
            points = [(0.0, middle)]
            levels = first
            for index, time in enumerate(self.crossings(stop)):
                before, after = levels if index % 2 == 0 else levels[::-1]
                if index == 0:
                    points.append((time, middle))
                else:
                    points.append((time - CLOCK_EDGE / 2, before))
                points.append((time + CLOCK_EDGE / 2, after))
            text = " ".join(f"{time:.5e} {value:.4f}" for time, value in points)
            body = re.sub(r"((?:\S+ \S+ ){6})", "\\1\n+ ", text)
            lines.append(f"V{leg} {leg}_source 0 pwl({body})")
            lines.append(f"R{leg} {leg}_source {leg} {PAD_OHMS}")
            lines.append(f"Cpad_{leg} {leg} 0 {PAD_FARADS:.3e}")
        return lines


# Decks and runs

@dataclass
class Job:
    """One transient run of the ring deck.

    injection is True (injen high) or False (parked). enable_at, when set,
    starts the bias from rest and raises en then. kick, when set, is the
    (rise, fall) of a kick pulse, high from the operating point when rise is
    0, and kick is otherwise low. preset maps phase
    names or nets to starting volts; by default I is high, Ib low and stage B
    at mid-rail, so the ring starts at once.
    """
    name: str
    state: tuple
    stop: float
    clock: Clock
    injection: bool = True
    preset: dict = None
    enable_at: float = None
    kick: tuple = None


@dataclass
class Waves:
    time: np.ndarray
    nodes: dict
    clock: np.ndarray
    seconds: float
    job: Job
    vdd: float
    reset: np.ndarray = None

    def differential(self, positive="I", negative="Ib"):
        return self.nodes[positive] - self.nodes[negative]


@dataclass
class Cost:
    runs: int = 0
    seconds: float = 0.0
    simulated_ns: float = 0.0
    instance_ns: float = 0.0
    kinds: dict = field(default_factory=dict)
    lock: threading.Lock = field(default_factory=threading.Lock)


COSTS = {}
COSTS_LOCK = threading.Lock()


def cost(setup):
    """Return the running total of runs, analysis seconds and instance-ns made for this setup."""
    with COSTS_LOCK:
        return COSTS.setdefault(id(setup), Cost())


def driven(net, level, vdd, at=None):
    """Return a source for a control net, stepped through two kit inverters when it moves."""
    if at is None:
        return [f"V{net} {net} 0 {vdd if level else 0}"]
    start, end = (0, vdd) if level else (vdd, 0)
    return [f"V{net}_source {net}_source 0 pwl(0 {start} {at:.5e} {start} {at + 20e-12:.5e} {end})",
            f"N{net}_p1 {net}_mid {net}_source vdd vdd pmos_lvt nfin=2 l=20n",
            f"N{net}_n1 {net}_mid {net}_source 0 0 nmos_lvt nfin=2 l=20n",
            f"N{net}_p2 {net} {net}_mid vdd vdd pmos_lvt nfin=2 l=20n",
            f"N{net}_n2 {net} {net}_mid 0 0 nmos_lvt nfin=2 l=20n"]


def pulsed(net, rise, fall, vdd):
    """Return a source for a control net that is high from rise to fall, through two kit inverters."""
    if not 0 < rise < fall:
        raise RingError(f"{net} pulse from {rise:.4e} to {fall:.4e} s is not a pulse after 0")
    return [f"V{net}_source {net}_source 0 pwl(0 0 {rise:.5e} 0 {rise + 20e-12:.5e} {vdd} "
            f"{fall:.5e} {vdd} {fall + 20e-12:.5e} 0)",
            f"N{net}_p1 {net}_mid {net}_source vdd vdd pmos_lvt nfin=2 l=20n",
            f"N{net}_n1 {net}_mid {net}_source 0 0 nmos_lvt nfin=2 l=20n",
            f"N{net}_p2 {net} {net}_mid vdd vdd pmos_lvt nfin=2 l=20n",
            f"N{net}_n2 {net} {net}_mid 0 0 nmos_lvt nfin=2 l=20n"]


def control(vectors, stop):
    """Return the control block that runs a deck to stop and writes vectors to waves.txt."""
    return [".control",
            f"save {vectors}",
            f"tran {STEP} {stop:.6e} 0 {STEP}",
            'echo "ourquad: tran done"',
            "rusage everything",
            "set wr_singlescale",
            "set wr_vecnames",
            f"wrdata waves.txt {vectors}",
            ".endc",
            ".end"]


def deck(setup, ring, job, margin=PRESET_MARGIN, receivers=None):
    """Return the deck text for one job.

    receivers maps each receiver instance to the level its coupled input
    settles at with the clock running (receiver_levels).
    """
    vdd = setup.vdd
    code, band = job.state
    if not (0 <= code < RANGES and 0 <= band < BANDS):
        raise RingError(f"state {job.state} is outside ranges 0 to {RANGES - 1} and bands 0 to {BANDS - 1}")
    levels = thermometer("band_t", band, BANDS - 1) | thermometer("range_t", code, RANGES - 1)
    lines = [f"* Ring, range {code} band {band}, {job.name}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT}/benches/loads/buf_input.sp",
             "",
             "* supply and control levels",
             f"Vdd vdd 0 {vdd}"]
    for net in ring.controls:
        if net == "en":
            lines += driven("en", True, vdd, job.enable_at)
        elif net == "injen":
            lines += driven("injen", job.injection, vdd)
        elif net == "kick":
            if job.kick is None:
                lines += driven("kick", False, vdd)
            elif job.kick[0] == 0:
                lines += driven("kick", False, vdd, job.kick[1])
            else:
                lines += pulsed("kick", *job.kick, vdd)
        else:
            lines += driven(net, levels[net], vdd)
    lines += ["", "* forwarded clock, 50 ohm legs with pad capacitance"]
    lines += job.clock.sources(vdd, job.stop)
    lines += ["", "* receivers, injection, bias, ring and qdelay cells as the top netlist wires them, buffer inputs as load",
              ring.text(), ""]

    # Start the ring away from its balanced state
    preset = job.preset or {"I": vdd, "Ib": 0.0, "Q": vdd / 2, "Qb": vdd / 2}

    # Keep preset nodes inside the rails by the margin. A stage output forced to exactly vdd or vss puts its
    # reset switch at exactly zero drain-source voltage, and at ff_cold the operating point then failed with
    # singular matrices at the switches' internal nodes (a locked run at range 2 band 5), while 5 mV lost the first time
    # step of parked runs at ss_hot (free_r6_b04) and 20 mV that of a parked run at ff_cold (free_r4_b08).
    preset = {name: min(max(value, margin), vdd - margin) for name, value in preset.items()}
    nodes = {ring.phases.get(name, name): value for name, value in preset.items()}

    # Start each receiver's coupled input at its running level, because from the operating point it creeps by
    # about 5 mV with a 7 ns time constant, and a locked ring's phase follows it by tens of ppm of period
    nodes |= {f"{instance.lower()}.{RECEIVER_NODE}": level for instance, level in (receivers or {}).items()}
    lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in nodes.items()))
    vectors = " ".join(f"v({ring.phases[phase]})" for phase in PHASES) + f" v({ring.clock}) v({ring.reset})"

    # Put 1e-18 F from every node to ground, because at ss_hot with injection parked ngspice otherwise failed
    # the first time step (trouble at xinject.pga, between two off devices); rshunt upset the operating point
    options = "method=trap cshunt=1e-18"

    # Hold nodes of the disabled bias through 1 Gohm, because at ff_cold with en low they are held only by off
    # devices and the operating point failed; each draws under 1 nA against microamps of bias current
    if job.enable_at is not None:
        options += " rshunt=1e9"
    lines += [f".option {options}"] + control(vectors, job.stop)
    return "\n".join(lines) + "\n"


INSTANCE_COUNTS = {}


def instance_count(setup, ring):
    """Return the element instances (transistors, resistors, capacitors) in one ring deck."""
    key = (setup.netlist, id(ring))
    if key in INSTANCE_COUNTS:
        return INSTANCE_COUNTS[key]
    cells = {}
    for path in (Path(setup.netlist), ROOT / "benches" / "loads" / "buf_input.sp"):
        text = re.sub(r"\n\+", " ", path.read_text())
        for name, inner in re.findall(r"^\.subckt\s+(\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
            cells[name] = inner

    def count(body):
        total = 0
        for line in body.splitlines():
            # Compare whole letters, because an empty string is in every string and a blank line would count
            kind = line[:1].upper()
            if kind in ("N", "R", "C"):
                total += 1
            elif kind == "X":
                name = line.split()[-1]
                if name not in cells:
                    raise RingError(f"subcircuit {name} is not in {setup.netlist}")
                total += count(cells[name])
        return total
    total = count(ring.text()) + 4
    INSTANCE_COUNTS[key] = total
    return total


PROCESSES = {"limit": None}


def limit_processes(count):
    """Cap the ngspice processes of every call in this process, so callers may run steps side by side."""
    if count < 1:
        raise RingError(f"the process limit must be at least 1, got {count}")
    PROCESSES["limit"] = threading.BoundedSemaphore(count)


def simulate(setup, ring, job):
    """Run one job in its own folder and return its waves; raise on any failure."""
    folder = Path(setup.folder) / "ring" / job.name
    folder.mkdir(parents=True, exist_ok=True)
    gate = PROCESSES["limit"]

    # Retry a run whose operating point fails at its first time step with the preset nearer the rails
    # The preset only chooses which way the ring starts, and no one margin converged at every corner.
    margins = (PRESET_MARGIN,) + PRESET_RETRIES
    attempt = 0
    while True:
        margin = margins[attempt]
        text = deck(setup, ring, job, margin, receiver_levels(setup, ring, job.clock.segments[0][1]))
        try:
            with gate or nullcontext():
                output = spice.run(text, folder, name="deck", header=setup.header, netlist=setup.netlist,
                                   retry_fine=True)
            break
        except spice.SimulationError:
            log_text = (folder / "deck.log").read_text(errors="replace") if (folder / "deck.log").exists() else ""
            if any(words in log_text for words in FIRST_STEP_FAILURES) and attempt + 1 < len(margins):
                (folder / "deck.log").rename(folder / f"deck_margin_{margin * 1e3:.0f}mV.log")
                log(f"{job.name}: the operating point failed with the preset {margin * 1e3:.0f} mV inside the "
                    f"rails, so the run is made again with {margins[attempt + 1] * 1e3:.0f} mV")
                attempt += 1
            else:
                raise
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", output, re.MULTILINE)
    if not match:
        raise RingError(f"{job.name}: ngspice printed no analysis time; see {folder / 'deck.log'}")
    seconds = float(match.group(1))
    waves = read_waves(setup, ring, job, seconds)
    ledger = cost(setup)
    with ledger.lock:
        ledger.runs += 1
        ledger.seconds += seconds
        ledger.simulated_ns += job.stop * 1e9
        ledger.instance_ns += job.stop * 1e9 * instance_count(setup, ring)
        kind = ledger.kinds.setdefault(job.name.split("_")[0], [0, 0.0, 0.0])
        kind[0] += 1
        kind[1] += job.stop * 1e9 * instance_count(setup, ring)
        kind[2] += seconds
    return waves


RECEIVER_LEVELS = {}
RECEIVER_LOCK = threading.Lock()


def receiver_deck(setup, ring, clock_hz):
    """Return a deck of the ring's receivers alone on the forwarded clock, long enough for their bias to settle."""
    receivers = [tokens for tokens in ring.instances if tokens[-1] == "rx"]
    stop = RECEIVER_NS * 1e-9
    vectors = " ".join(f"v({tokens[0].lower()}.{RECEIVER_NODE})" for tokens in receivers)
    lines = [f"* Receivers at {clock_hz / 1e9:.4f} GHz",
             f".include {setup.header}",
             f".include {setup.netlist}",
             "",
             f"Vdd vdd 0 {setup.vdd}"]
    lines += Clock([(0.0, clock_hz)]).sources(setup.vdd, stop)
    lines += [" ".join("0" if token == "vss" else token for token in tokens) for tokens in receivers]
    lines += [".option method=trap"] + control(vectors, stop)
    return "\n".join(lines) + "\n", [tokens[0] for tokens in receivers]


def receiver_level(setup, ring, clock_hz):
    """Return {receiver instance: volts}, each coupled input's mean over the last cycles of a receiver run."""
    text, names = receiver_deck(setup, ring, clock_hz)
    folder = Path(setup.folder) / "ring" / f"receivers_{clock_hz / 1e9:.4f}"
    folder.mkdir(parents=True, exist_ok=True)
    with PROCESSES["limit"] or nullcontext():
        output = spice.run(text, folder, name="deck", header=setup.header, netlist=setup.netlist)
    match = re.search(r"^Total analysis time \(seconds\) = (\S+)", output, re.MULTILINE)
    if not match:
        raise RingError(f"receivers at {clock_hz / 1e9:.4f} GHz: ngspice printed no analysis time; see {folder}")
    levels = settled_levels(folder / "waves.txt", names, clock_hz, RECEIVER_NS * 1e-9)

    # Count the run, its instances being the receivers and their pads
    count = (sum(line[:1].upper() in ("N", "R", "C") for line in receiver_cell_lines()) + 2) * len(names)
    ledger = cost(setup)
    with ledger.lock:
        ledger.runs += 1
        ledger.seconds += float(match.group(1))
        ledger.simulated_ns += RECEIVER_NS
        ledger.instance_ns += RECEIVER_NS * count
        kind = ledger.kinds.setdefault("receivers", [0, 0.0, 0.0])
        kind[0] += 1
        kind[1] += RECEIVER_NS * count
        kind[2] += float(match.group(1))
    return levels


def settled_levels(path, names, clock_hz, stop):
    """Return {receiver instance: volts}, the mean of each coupled input over the last RECEIVER_WINDOW clock cycles."""
    vectors = [f"v({name.lower()}.{RECEIVER_NODE})" for name in names]
    data = measure.read_wrdata(path, vectors)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise RingError(f"{path}: the receiver run ended at {data['time'][-1] * 1e9:.4f} ns, "
                        f"short of {stop * 1e9:.4f} ns")
    inside = data["time"] >= stop - RECEIVER_WINDOW / clock_hz
    return {name: float(np.mean(data[vector][inside])) for name, vector in zip(names, vectors)}


def receiver_cell_lines(path=None):
    """Return the element lines of the receiver's subcircuit, checking that it couples in to RECEIVER_NODE."""
    path = Path(path or ROOT / "circuits" / "rx.sp")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(r"^\.subckt\s+rx\b.*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match or not re.search(rf"^C\S*\s+in\s+{RECEIVER_NODE}\s", match.group(1), re.MULTILINE):
        raise RingError(f"{path} has no coupling capacitor from in to {RECEIVER_NODE}")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


def receiver_levels(setup, ring, clock_hz):
    """Return {receiver instance: volts} at a clock, interpolated in frequency between receiver runs at
    RECEIVER_CLOCKS, which the bench makes once."""
    key = (id(setup), id(ring))
    with RECEIVER_LOCK:
        if key not in RECEIVER_LEVELS:
            RECEIVER_LEVELS[key] = [receiver_level(setup, ring, hz) for hz in RECEIVER_CLOCKS]
        low, high = RECEIVER_LEVELS[key]
    fraction = (clock_hz - RECEIVER_CLOCKS[0]) / (RECEIVER_CLOCKS[1] - RECEIVER_CLOCKS[0])
    fraction = min(max(fraction, 0.0), 1.0)
    return {name: low[name] + fraction * (high[name] - low[name]) for name in low}


def read_waves(setup, ring, job, seconds=0.0):
    """Return the waves a job's run left in its folder."""
    folder = Path(setup.folder) / "ring" / job.name
    names = [f"v({ring.phases[phase]})" for phase in PHASES] + [f"v({ring.clock})", f"v({ring.reset})"]
    data = measure.read_wrdata(folder / "waves.txt", names)
    if data["time"][-1] < job.stop * (1 - 1e-6):
        raise RingError(f"{job.name}: the run ended at {data['time'][-1] * 1e9:.4f} ns, "
                        f"short of {job.stop * 1e9:.4f} ns; see {folder / 'deck.log'}")
    return Waves(data["time"], {phase: data[f"v({ring.phases[phase]})"] for phase in PHASES},
                 data[f"v({ring.clock})"], seconds, job, setup.vdd, data[f"v({ring.reset})"])


def run_jobs(setup, ring, jobs, workers):
    """Run jobs on up to workers ngspice processes and return their waves in order."""
    if not jobs:
        return []
    if workers < 1:
        raise RingError(f"workers must be at least 1, got {workers}")

    # Start the longest runs first, so the last one to finish is a short one
    order = sorted(range(len(jobs)), key=lambda index: -jobs[index].stop)
    with ThreadPoolExecutor(min(workers, len(jobs))) as pool:
        futures = {index: pool.submit(simulate, setup, ring, jobs[index]) for index in order}
    return [futures[index].result() for index in range(len(jobs))]


# Ring crossings

def events(time, nodes, vdd):
    """Return the zero crossings of both stages' differential outputs, in order.

    Each stage crosses twice a cycle and the two stages a quarter cycle apart,
    so successive events are a quarter period apart in steady running.
    """
    hysteresis = 0.1 * vdd
    found = []
    for positive, negative in (("I", "Ib"), ("Q", "Qb")):
        difference = nodes[positive] - nodes[negative]
        for edge in ("rise", "fall"):
            found.append(measure.crossings(time, difference, 0.0, edge, hysteresis))
    return np.sort(np.concatenate(found))


def period_from_events(times, skip=FREE_SKIP):
    """Return the ring period as the span of four quarter-period events after the first skip ones."""
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < skip + 5:
        raise measure.MeasurementError(f"{len(times)} ring crossings, at least {skip + 5} needed for one period "
                                       f"after {skip} skipped")
    if np.any(np.diff(times) <= 0):
        raise measure.MeasurementError("ring crossings do not increase")
    return float(times[skip + 4] - times[skip])


def clock_phases(ring_times, clock_rises):
    """Return each ring crossing's delay after the latest clock rise, in clock periods (0 to 1)."""
    ring_times = np.asarray(ring_times, dtype=float)
    clock_rises = np.asarray(clock_rises, dtype=float)
    if len(clock_rises) < 2 or np.any(np.diff(clock_rises) <= 0):
        raise measure.MeasurementError(f"{len(clock_rises)} clock rises, at least 2 increasing needed")
    latest = np.searchsorted(clock_rises, ring_times, "right") - 1
    inside = (latest >= 0) & (latest + 1 < len(clock_rises))
    latest = latest[inside]
    periods = clock_rises[latest + 1] - clock_rises[latest]
    return ring_times[inside], (ring_times[inside] - clock_rises[latest]) / periods


def wrap(cycles):
    """Wrap a phase difference in cycles into [-0.5, 0.5)."""
    return (np.asarray(cycles) + 0.5) % 1.0 - 0.5


def steady_phase(phases, block=2):
    """Return the settled phase of a converging sequence of phases, in cycles.

    The last three blocks of samples are averaged, which removes the small
    alternation between a ring's rising and falling crossings, and the block
    means are extrapolated to their limit by Aitken's method, since an
    injection-locked ring's phase settles geometrically after a step in the
    clock frequency. A run can therefore stop before the phase has fully
    settled. Block means that do not shrink towards a limit (a beat) raise
    MeasurementError.
    """
    phases = np.asarray(phases, dtype=float)
    if phases.ndim != 1 or len(phases) < 3 * block:
        raise measure.MeasurementError(f"{len(phases)} phase samples, at least {3 * block} needed")
    tail = phases[-1] + wrap(phases[-3 * block:] - phases[-1])
    first, second, third = tail.reshape(3, block).mean(axis=1)
    early, late = second - first, third - second
    if abs(late) < SETTLED_STEP and abs(early) < 2 * SETTLED_STEP:
        return float(third % 1.0)
    ratio = late / early if early else math.inf
    if not 0 <= ratio < 0.9:
        raise measure.MeasurementError("the phase does not converge over the last samples "
                                       f"(block means {first:.4f}, {second:.4f}, {third:.4f} cycles)")
    correction = late * ratio / (1 - ratio)
    if abs(correction) > 0.05:
        raise measure.MeasurementError(f"the phase is {correction:+.4f} cycles from its limit at the last sample, "
                                       "too far to extrapolate")
    return float((third + correction) % 1.0)


def adler_fit(detunings, phases, centre=None):
    """Fit Adler's relation, sin(2 pi (phase - reference)) = (detuning - centre) / half_range.

    detunings are clock frequencies over twice a reference ring frequency,
    less 1. phases are the ring's settled delays after the clock, in clock
    periods, which grow as the clock gets faster. With centre given (from the
    ring's mean frequency under injection), the half range and reference
    phase are fitted by least squares to two or more points. Without it,
    three points give all three, and two points, one of them at zero
    detuning, assume the centre at the reference frequency. Returns
    (half_range, centre, reference) as fractions and cycles.
    """
    detunings = np.asarray(detunings, dtype=float)
    angles = 2 * np.pi * np.asarray(phases, dtype=float)
    if detunings.shape != angles.shape or detunings.ndim != 1:
        raise measure.MeasurementError("detunings and phases differ in shape")
    if not (np.all(np.isfinite(detunings)) and np.all(np.isfinite(angles))):
        raise measure.MeasurementError("a detuning or phase is not finite")
    if len(set(detunings.tolist())) != len(detunings):
        raise measure.MeasurementError(f"detunings repeat: {detunings.tolist()}")
    order = np.argsort(detunings)
    detunings, angles = detunings[order], angles[order]
    if centre is not None:
        return _adler_fit_centred(detunings, angles, float(centre))
    if len(detunings) == 2:
        if 0.0 not in detunings:
            raise measure.MeasurementError("a two-point fit needs one run at zero detuning")
        candidates = [angles[detunings == 0.0][0]]
    elif len(detunings) == 3:
        d1, d2, d3 = detunings
        a1, a2, a3 = angles
        x = (np.sin(a2) - np.sin(a1)) * (d3 - d1) - (np.sin(a3) - np.sin(a1)) * (d2 - d1)
        y = (np.cos(a2) - np.cos(a1)) * (d3 - d1) - (np.cos(a3) - np.cos(a1)) * (d2 - d1)
        reference = math.atan2(x, y)
        candidates = [reference, reference + np.pi]
    else:
        raise measure.MeasurementError(f"{len(detunings)} points, two or three needed")

    # Keep the reference about which every point is a stable lock point
    for reference in candidates:
        offsets = (angles - reference + np.pi) % (2 * np.pi) - np.pi
        if np.all(np.abs(offsets) < np.pi / 2):
            break
    else:
        raise measure.MeasurementError("no reference phase puts every point on the stable side of Adler's relation "
                                       f"(phases {', '.join(f'{a / 2 / np.pi:.4f}' for a in angles)} cycles)")
    sines = np.sin(offsets)
    slope = (sines[-1] - sines[0]) / (detunings[-1] - detunings[0])
    if slope <= 0:
        raise _against(detunings, angles)
    half_range = 1 / slope
    centre = float(np.mean(detunings - half_range * sines)) if len(detunings) == 3 else 0.0
    return float(half_range), centre, float((reference / (2 * np.pi)) % 1.0)


def _against(detunings, angles):
    return measure.MeasurementError("the ring's phase moves against the detuning "
                                    f"(phases {', '.join(f'{a / 2 / np.pi:.4f}' for a in angles)} cycles at "
                                    f"detunings {', '.join(f'{d:+.4f}' for d in detunings)})")


def _adler_fit_centred(detunings, angles, centre, steps=3600):
    """Fit half range and reference with the centre held, by least squares over the reference."""
    if len(detunings) < 2:
        raise measure.MeasurementError(f"{len(detunings)} points, at least two needed")
    if np.all(np.diff(angles) == 0) or (angles[-1] - angles[0] + np.pi) % (2 * np.pi) - np.pi <= 0:
        raise _against(detunings, angles)
    offsets = detunings - centre
    best = None
    grid = np.linspace(0.0, 2 * np.pi, steps, endpoint=False)
    for span in (grid, None):
        if span is None:
            span = best[1] + np.linspace(-2 * np.pi / steps, 2 * np.pi / steps, 201)
        for reference in span:
            shifted = (angles - reference + np.pi) % (2 * np.pi) - np.pi
            if np.any(np.abs(shifted) >= np.pi / 2):
                continue
            sines = np.sin(shifted)
            gain = float(sines @ offsets / (offsets @ offsets))
            if gain <= 0:
                continue
            error = float(np.sum((sines - gain * offsets) ** 2))
            if best is None or error < best[0]:
                best = (error, reference, gain)
        if best is None:
            raise measure.MeasurementError("no reference phase puts every point on the stable side of Adler's "
                                           f"relation with the centre at {centre:+.4f}")
    return float(1 / best[2]), centre, float((best[1] / (2 * np.pi)) % 1.0)


def beat_frequency(ring_rises, clock_hz, skip=2, harmonics=3):
    """Return the mean frequency of an unlocked ring beating against a steady clock.

    The ring's slip against half the clock, s, is sampled at its rising
    edges. Each rise's time is a linear function of s plus a ripple that is
    periodic in the beat phase, 4 pi s, so a least-squares fit of time on s
    and the first harmonics of the beat phase gives the mean slip rate
    without the ripple. At least one whole slip is needed.
    """
    rises = np.asarray(ring_rises, dtype=float)[skip:]
    if len(rises) < 2 * harmonics + 4 or np.any(np.diff(rises) <= 0):
        raise measure.MeasurementError(f"{len(rises)} usable ring rises, at least {2 * harmonics + 4} "
                                       "increasing needed")
    if clock_hz <= 0:
        raise measure.MeasurementError(f"clock frequency must be positive, got {clock_hz}")
    slip = np.arange(len(rises)) - (rises - rises[0]) * clock_hz / 2
    if abs(slip[-1]) < 1:
        raise measure.MeasurementError(f"the run holds {abs(slip[-1]):.2f} slips of the ring against the clock, "
                                       "at least one needed")
    columns = [np.ones_like(slip), slip]
    for order in range(1, harmonics + 1):
        columns += [np.cos(4 * np.pi * order * slip), np.sin(4 * np.pi * order * slip)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), rises - rises[0], rcond=None)
    return float(clock_hz / 2 + 1 / coefficients[1])


def pulled_centre(mean_hz, clock_hz, half_range_hz):
    """Return an unlocked ring's own frequency from its mean beat frequency, by Adler's relation."""
    offset = clock_hz / 2 - mean_hz
    if offset == 0:
        raise measure.MeasurementError("the mean frequency equals half the clock, so the ring is locked")
    return float(clock_hz / 2 - np.sign(offset) * math.hypot(offset, half_range_hz))


# Calibration's choice and the locked range

def choose_range(band8_hz, target_hz):
    """Return the range code the range search keeps at band 8, MSB first.

    A trial bit is kept while the ring is slower than target_hz (half the
    forwarded clock), as the count of clk_ref then stays above its target.
    """
    code = 0
    for bit in (4, 2, 1):
        trial = code | bit
        if trial not in band8_hz:
            raise MissingRange(trial)
        if band8_hz[trial] < target_hz:
            code = trial
    return code


class MissingRange(measure.MeasurementError):
    def __init__(self, code):
        super().__init__(f"no band 8 frequency for range {code}")
        self.code = code


class MissingBand(measure.MeasurementError):
    def __init__(self, band):
        super().__init__(f"no frequency for band {band}, which the band search visits")
        self.band = band


def choose_band(band_hz, target_hz):
    """Return the band the band search keeps: MSB first while the ring is faster, then the nearer neighbour.

    Only the bands the search visits need a frequency; a missing one raises MissingBand.
    """
    def frequency(band):
        if band not in band_hz:
            raise MissingBand(band)
        return band_hz[band]
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) > target_hz:
            code |= bit
    if code + 1 < BANDS and abs(target_hz / frequency(code + 1) - 1) < abs(target_hz / frequency(code) - 1):
        code += 1
    return code


def unvisited(table, low_hz, high_hz, step_hz):
    """Return the states the band search visits for clocks from low_hz to high_hz that table lacks.

    The search visits one band after another, so the list holds only the next band of each clock's search;
    measure them and ask again until it is empty.
    """
    band8 = {key[0]: value for key, value in table.items() if key[1] == 8}
    missing = set()
    for clock in np.arange(low_hz, high_hz + step_hz / 2, step_hz):
        code = choose_range(band8, clock / 2)
        try:
            choose_band({key[1]: value for key, value in table.items() if key[0] == code}, clock / 2)
        except MissingBand as error:
            missing.add((code, error.band))
    return sorted(missing)


def search_state(setup, target_hz, ring=None):
    """Return the state the range and band search keeps for target_hz (half the clock) and {state: Hz} measured.

    Only the states the search visits get a parked run, one at a time in the search's order.
    """
    measured = {}
    while True:
        try:
            code = choose_range({key[0]: value for key, value in measured.items() if key[1] == 8}, target_hz)
            band = choose_band({key[1]: value for key, value in measured.items() if key[0] == code}, target_hz)
            return (code, band), measured
        except MissingRange as error:
            measured |= free_running(setup, [(error.code, 8)], 1, ring=ring)
        except MissingBand as error:
            measured |= free_running(setup, [(code, error.band)], 1, ring=ring)


def choose_state(table, clock_hz):
    """Return the (range, band) that calibration keeps for a forwarded clock."""
    target = clock_hz / 2
    code = choose_range({key[0]: value for key, value in table.items() if key[1] == 8}, target)
    return code, choose_band({key[1]: value for key, value in table.items() if key[0] == code}, target)


def chosen_states(table, low_hz, high_hz, step_hz):
    """Return the states calibration keeps for forwarded clocks from low_hz to high_hz, in order."""
    if not (0 < low_hz <= high_hz and step_hz > 0):
        raise measure.MeasurementError(f"clock range {low_hz:.6g} to {high_hz:.6g} Hz in steps of {step_hz:.6g}")
    states = []
    for clock in np.arange(low_hz, high_hz + step_hz / 2, step_hz):
        state = choose_state(table, clock)
        if state not in states:
            states.append(state)
    return states


def reconcile(estimate, checks, pairs, low_hz, high_hz, centre_hz, margin):
    """Return the locked range and each pair's overlap, cut back wherever a locked run contradicts them.

    estimate is the (low, high) locked range by Adler's relation, checks the
    (state, clock, measure.Lock) of the locked runs and pairs the output of
    overlaps. A failed run at low_hz or high_hz moves that end to the nearest
    clock inside that did lock, or to centre_hz. A pair whose run at its
    overlap's centre shifted by margin fails gets no overlap.
    """
    low, high = estimate
    failed = {(tuple(state), clock) for state, clock, result in checks if not result.locked}
    passed = sorted(clock for _, clock, result in checks if result.locked)
    if any(clock == low_hz for _, clock in failed):
        above = [clock for clock in passed if clock > low_hz]
        low = max(low, above[0] if above else centre_hz)
    if any(clock == high_hz for _, clock in failed):
        below = [clock for clock in passed if clock < high_hz]
        high = min(high, below[-1] if below else centre_hz)
    overlap = []
    for slower, faster, fraction, point in pairs:
        if (tuple(slower), point * (1 + margin)) in failed or (tuple(faster), point * (1 - margin)) in failed:
            fraction = min(fraction, 0.0)
        overlap.append(fraction)
    return low, high, overlap


def contiguous(intervals, point):
    """Return the (low, high) of the union of intervals that contains point, or None."""
    spans = sorted((float(low), float(high)) for low, high in intervals)
    for low, high in spans:
        if not low < high:
            raise measure.MeasurementError(f"interval {low:.6g} to {high:.6g} is empty")
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= point <= high:
            return low, high
    return None


def overlaps(intervals):
    """Return (slower, faster, overlap over the clock, clock at the overlap's centre) for each adjacent pair.

    intervals maps a state to its (low, high) lock range; states are paired in
    order of their range centres. A gap gives a negative overlap.
    """
    order = sorted(intervals, key=lambda state: sum(intervals[state]))
    pairs = []
    for slower, faster in zip(order, order[1:]):
        top, bottom = intervals[slower][1], intervals[faster][0]
        centre = (top + bottom) / 2
        pairs.append((slower, faster, (top - bottom) / centre, centre))
    return pairs


# Measurements for the ring bench and the model

FIRST_RISES = {}
FIRST_RISES_LOCK = threading.Lock()


def _label(state):
    return f"r{state[0]}_b{state[1]:02d}"


def _ring(ring):
    return ring if ring is not None else Ring()


def ring_edges(waves):
    """Return the rising and falling zero crossings of I - Ib as the I phase's edges."""
    difference = waves.differential()
    hysteresis = 0.1 * waves.vdd
    return measure.Edges(measure.crossings(waves.time, difference, 0.0, "rise", hysteresis),
                         measure.crossings(waves.time, difference, 0.0, "fall", hysteresis))


def clock_rises(waves):
    return measure.crossings(waves.time, waves.clock, waves.vdd / 2, "rise")


def judge_lock(waves, cycles=LOCK_CYCLES):
    """Return measure.lock over the last cycles, judged against ck.

    measure.lock reads an I edge within jitter of a clock edge as a slip, so
    when the ring sits within 15% of a clock period of a clock edge, the
    clock's rises are moved by half a period first. That changes no period,
    only where the offsets wrap.
    """
    edges = ring_edges(waves)
    rises = clock_rises(waves)
    last = edges.rise[-(cycles + 1):]
    _, phases = clock_phases(last, rises)
    if len(phases) and np.all(np.abs(wrap(phases - phases[-1])) < 0.25):
        mean = phases[-1] % 1.0
        if mean < WRAP_GUARD or mean > 1 - WRAP_GUARD:
            rises = rises[:-1] + np.diff(rises) / 2
    return measure.lock({"I": edges}, rises, (0.0, waves.time[-1]), cycles)


def settled(waves, cycles=LOCK_CYCLES):
    """Return True when the ring is locked by measure.lock, or its phase against ck converges to within
    0.003 cycles of its limit over the last cycles."""
    if judge_lock(waves, cycles).locked:
        return True
    edges = ring_edges(waves)
    _, phases = clock_phases(edges.rise[-(cycles + 1):], clock_rises(waves))
    try:
        limit = steady_phase(phases)
    except measure.MeasurementError:
        return False
    return bool(abs(wrap(limit - phases[-1])) < 0.003)


def _simulate_all(setup, ring, jobs, workers):
    return run_jobs(setup, ring, jobs, workers)


def free_running(setup, states, workers=4, ring=None, known=None):
    """Return {(range, band): Hz}, the ring frequency of each state with injection parked.

    The frequency is the ring's own, half the forwarded clock it locks to.
    Each run starts from preset node voltages (I high, Ib low, stage B at
    mid-rail) with the forwarded clock at 8 GHz and injen low, and lasts about
    1.75 ring periods. The period is taken over four successive zero crossings
    of the two stages' differential outputs after the first, which the ring
    reaches within 0.2% of its long-run period. The bias references then
    still carry the operating point's ripple-free level, which moved the
    period by about 0.2% over the next 3 ns at range 7 band 0 at tt.
    The first runs, at the extreme states asked for, size the others from a
    log-linear fit in range and band, and a run that ends too early is
    repeated twice as long, at most three times. With known, a table of
    frequencies measured before, every run is sized from it and no state
    takes the extreme states' long first run.
    """
    ring = _ring(ring)
    states = list(dict.fromkeys(tuple(state) for state in states))
    if not states:
        return {}
    periods = {}
    lengths = {}
    sizing = {tuple(state): 1 / hertz for state, hertz in (known or {}).items()}

    # Run the extreme states first, long enough for any, unless earlier runs size them
    ranges = [state[0] for state in states]
    bands = [state[1] for state in states]
    anchors = [] if sizing else [state for state in states if state[0] in (min(ranges), max(ranges))
                                 and state[1] in (min(bands), max(bands))]
    lengths = {state: FREE_FIRST_NS * 1e-9 for state in anchors}
    retries = dict.fromkeys(states, 0)
    pending = anchors
    for round_number in range(2 * (FREE_ATTEMPTS + 1)):
        if not pending:
            pending = [state for state in states if state not in periods]
            if not pending:
                break
            for state in pending:
                lengths[state] = FREE_PERIODS * 1.1 * _period_estimate(sizing | periods, state) + 30e-12
        jobs = [Job(f"free_{_label(state)}_{retries[state]}", state, lengths[state],
                    Clock([(0.0, PARK_CLOCK_HZ)]), injection=False) for state in pending]
        waves = _simulate_all(setup, ring, jobs, workers)
        retry = []
        for state, wave in zip(pending, waves):
            crossings = events(wave.time, wave.nodes, setup.vdd)
            if len(crossings) < FREE_SKIP + 5:
                retries[state] += 1
                if retries[state] > FREE_ATTEMPTS:
                    raise RingError(f"range {state[0]} band {state[1]} gave {len(crossings)} ring crossings in "
                                    f"{lengths[state] * 1e9:.2f} ns after {FREE_ATTEMPTS} longer runs, "
                                    "so the ring does not oscillate there")
                lengths[state] *= 2
                retry.append(state)
                continue
            periods[state] = period_from_events(crossings)
            first = ring_edges(wave).rise
            delay = receiver_delay(wave)
            if len(first) and delay is not None:
                with FIRST_RISES_LOCK:
                    FIRST_RISES[(id(setup), state)] = (float(first[0]), periods[state], delay)
        pending = retry
    missing = [state for state in states if state not in periods]
    if missing:
        raise RingError(f"states {missing} were not measured")
    return {state: 1 / periods[state] for state in states}


def _period_estimate(periods, state):
    """Return a period estimate from a log-linear fit in range and band, or from the nearest state."""
    known = list(periods.items())
    design = np.array([[1.0, key[0], key[1]] for key, _ in known])
    if len(known) >= 3 and np.linalg.matrix_rank(design) == 3:
        coefficients, *_ = np.linalg.lstsq(design, np.log([period for _, period in known]), rcond=None)
        return float(np.exp(np.array([1.0, state[0], state[1]]) @ coefficients))
    nearest = min(known, key=lambda item: abs(item[0][0] - state[0]) + abs(item[0][1] - state[1]))
    return nearest[1]


@dataclass
class Lock:
    """Adler fit of one state: half range and centre as fractions, centre and parked frequency in Hz."""
    half_range: float
    centre_hz: float
    parked_hz: float
    reference_phase: float
    detuning: float

    def interval(self):
        """Return the forwarded-clock span (low, high) in Hz over which the state locks."""
        return 2 * self.centre_hz * (1 - self.half_range), 2 * self.centre_hz * (1 + self.half_range)

    def phase_at(self, clock_hz):
        """Return the predicted settled phase at a forwarded clock, or None outside the lock range."""
        ratio = (clock_hz / (2 * self.centre_hz) - 1) / self.half_range
        if abs(ratio) >= 1:
            return None
        return (self.reference_phase + math.asin(ratio) / (2 * math.pi)) % 1.0


def receiver_delay(waves):
    """Return the median delay from the source's rising mid-rail crossings to ck's, or None without a pair.

    The source's first crossing starts from mid-rail and gives ck no rise of its own, so each ck rise is paired
    with the latest source rise before it.
    """
    sources = waves.job.clock.crossings(waves.time[-1])[0::2]
    rises = clock_rises(waves)
    rises = rises[rises > sources[0]] if len(sources) else rises[:0]
    if not len(rises):
        return None
    latest = sources[np.searchsorted(sources, rises, "right") - 1]
    return float(np.median(rises - latest))


def preset_clock(setup, state, clock_hz, phase):
    """Return a clock whose first cycles put the ring near a given phase against ck, from its parked start.

    The phase is taken against ck, so the source's edges are placed the receivers' delay earlier.
    """
    key = (id(setup), tuple(state))
    with FIRST_RISES_LOCK:
        known = FIRST_RISES.get(key)
    if known is None or phase is None:
        return Clock([(0.0, clock_hz)])
    period = 1 / clock_hz
    delay = (known[0] - phase * period - known[2]) % period
    if delay < FIRST_EDGE:
        delay += period
    return Clock([(0.0, clock_hz)], delay=delay)


def lock_ranges(setup, table, states, workers=4, ring=None, centres=None, one_side=False,
                zero_cycles=ZERO_CYCLES, step_cycles=STEP_CYCLES):
    """Return {state: Lock} from Adler's relation, one run a state.

    Each run holds the clock at twice the parked frequency for 24 clock
    cycles, then 2% above it and 2% below it for 18 cycles each, and takes the
    ring's settled phase against ck at the end of each step. centres maps a
    state to its lock centre as a fraction off the parked frequency (from
    injection_shift); the half range is then fitted with the centre held.
    Without it the three phases give the centre too, which at tt put the
    slow edge about 3% beyond the locked runs while the fast edge agreed
    within 0.3%. With one_side, a state whose centre is held gets only the
    step away from its centre, and its half range comes from that one
    detuning. A state whose ring does not settle at 2% is run once more at
    1% with the steps half as long again. zero_cycles and step_cycles set the
    lengths of the first hold and of each step in clock cycles.
    """
    ring = _ring(ring)
    centres = centres or {}
    states = list(dict.fromkeys(tuple(state) for state in states))
    found = {}
    pending = states
    for attempt, detuning in enumerate((DETUNING, RETRY_DETUNING)):
        scale = 1.5 ** attempt
        jobs = []
        for state in pending:
            centre = 2 * table[state]
            zero = zero_cycles * scale / centre
            if one_side and state in centres:
                steps = [-detuning if centres[state] > 0 else detuning]
            else:
                steps = [detuning, -detuning]
            segments, bounds = [(0.0, centre)], [zero]
            for step in steps:
                segments.append((bounds[-1], centre * (1 + step)))
                bounds.append(bounds[-1] + step_cycles * scale / (centre * (1 + step)))
            jobs.append((Job(f"adler_{_label(state)}_{attempt}", state, bounds[-1], Clock(segments)),
                         (bounds, [0.0] + steps)))
        waves = _simulate_all(setup, ring, [job for job, _ in jobs], workers)
        retry = []
        for state, (job, (bounds, steps)), wave in zip(pending, jobs, waves):
            try:
                found[state] = _fit(table[state], wave, bounds, steps, detuning, centres.get(state))
            except measure.MeasurementError as error:
                log(f"{_label(state)}: Adler fit at {detuning * 100:g}% failed ({error})")
                retry.append(state)
        pending = retry
        if not pending:
            break
    if pending:
        raise RingError(f"states {pending} gave no Adler fit at {DETUNING * 100:g}% or {RETRY_DETUNING * 100:g}% "
                        "detuning, so their lock range is not measured")
    return {state: found[state] for state in states}


def _fit(parked, wave, bounds, steps, detuning, centre=None):
    edges = ring_edges(wave)
    times = np.sort(np.concatenate((edges.rise, edges.fall)))
    times, phases = clock_phases(times, clock_rises(wave))
    settled = []
    start = 0.0
    for end in bounds:
        inside = phases[(times > start) & (times <= end)]
        settled.append(steady_phase(inside))
        start = end
    half, centre, reference = adler_fit(steps, settled, centre)
    return Lock(half / (1 + centre), parked * (1 + centre), parked, reference, detuning)


def range_centres(setup, table, states, workers=4, ring=None):
    """Return {range: lock centre as a fraction off the parked frequency}, one injection_shift a range.

    Each range is measured at the middle one of its states asked for.
    """
    ring = _ring(ring)
    chosen = {}
    for code in sorted({state[0] for state in states}):
        bands = sorted(state[1] for state in states if state[0] == code)
        chosen[code] = (code, bands[len(bands) // 2])
    with ThreadPoolExecutor(len(chosen)) as pool:
        futures = {code: pool.submit(injection_shift, setup, state, workers, table, None, ring)
                   for code, state in chosen.items()}
    return {code: future.result() for code, future in futures.items()}


def injection_shift(setup, state, workers=4, table=None, half_range=None, ring=None):
    """Return the change of the ring's mean frequency when injection starts, as a fraction.

    Two runs with injection on and the clock 40% above and 40% below twice
    the parked frequency give the mean frequency over whole beats. The clock
    pulls each towards itself by about half_range squared over 0.8, in
    opposite directions, so their mean is compared with the parked
    frequency; with half_range given, each is first corrected by Adler's
    relation. The result is also the lock centre that lock_ranges holds.
    """
    ring = _ring(ring)
    state = tuple(state)
    table = dict(table or {})
    if state not in table:
        table.update(free_running(setup, [state], workers, ring=ring))
    parked = table[state]
    jobs = []
    for sign in (1, -1):
        clock = 2 * parked * (1 + sign * BEAT_OFFSET)
        stop = (2 + BEAT_RING_CYCLES) / parked
        jobs.append(Job(f"beat_{_label(state)}_{'above' if sign > 0 else 'below'}", state, stop,
                        Clock([(0.0, clock)])))
    waves = _simulate_all(setup, ring, jobs, workers)
    means = []
    for job, wave in zip(jobs, waves):
        clock = job.clock.segments[0][1]
        mean = beat_frequency(ring_edges(wave).rise, clock)
        if half_range is not None:
            mean = pulled_centre(mean, clock, half_range * parked)
        means.append(mean)
    return float(np.mean(means) / parked - 1)


def _locked_run(setup, name, state, clock_hz, lock, settle=SETTLE_CYCLES):
    phase = lock.phase_at(clock_hz) if lock is not None else None
    clock = preset_clock(setup, state, clock_hz, phase)
    stop = clock.delay + settle / clock_hz + (LOCK_CYCLES + 1) * 2 / clock_hz
    return Job(name, state, stop, clock)


def go_no_go(setup, cases, workers=4, locks=None, ring=None, settle=SETTLE_CYCLES, retry_settle=None):
    """Return [(state, clock Hz, measure.Lock)] for locked runs of each (state, clock) case.

    Each run settles for 40 clock cycles (settle) and is judged by
    measure.lock over the last 8 ring cycles. With the state's Adler fit in
    locks, the clock starts where the parked ring's first edge meets the
    predicted phase. The bias references still drift for a few ns after the
    operating point, and at ss_hot a 16-cycle settle left two runs inside
    their fitted lock range at 100 and 121 ppm of period ratio with under
    0.21 ps of drift. With retry_settle, a case that does not lock is run
    once more with that settle, and the second run decides.
    """
    ring = _ring(ring)
    locks = locks or {}
    unique = list(dict.fromkeys((tuple(state), float(clock)) for state, clock in cases))
    jobs = [_locked_run(setup, f"lock_{_label(state)}_{clock / 1e9:.4f}", state, clock, locks.get(state), settle)
            for state, clock in unique]
    results = dict(zip(unique, (judge_lock(wave) for wave in _simulate_all(setup, ring, jobs, workers))))
    failed = [case for case in unique if not results[case].locked]
    if retry_settle and failed:
        log(f"{len(failed)} locked runs failed after a {settle}-cycle settle and are run again with {retry_settle}")
        jobs = [_locked_run(setup, f"lock_{_label(state)}_{clock / 1e9:.4f}_long", state, clock, locks.get(state),
                            retry_settle) for state, clock in failed]
        results |= dict(zip(failed, (judge_lock(wave) for wave in _simulate_all(setup, ring, jobs, workers))))
    return [(tuple(state), clock, results[(tuple(state), float(clock))]) for state, clock in cases]


START_CASES = ("latched_same", "latched_opposite", "common_a_high", "common_a_low")

# Stage A low and stage B high is the common-mode state the ring stopped in without a reset. The reset holds
# stage A against its own inputs, so stage A moves first at release.
WORST_START = "common_a_low"


def start_presets(vdd):
    high, low = vdd, 0.0
    return {"latched_same": {"I": high, "Ib": low, "Q": high, "Qb": low},
            "latched_opposite": {"I": high, "Ib": low, "Q": low, "Qb": high},
            "common_a_high": {"I": high, "Ib": high - IMBALANCE, "Q": low + IMBALANCE, "Qb": low},
            "common_a_low": {"I": low, "Ib": low + IMBALANCE, "Q": high, "Qb": high - IMBALANCE}}


def passive_scale(setup):
    """Return res_scale times cap_scale from the run's header, which sets the reset delay's spread."""
    text = Path(setup.header).read_text()
    values = {}
    for name in ("res_scale", "cap_scale"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if not match:
            raise RingError(f"{setup.header} sets no {name}, so the reset delay can't be sized")
        values[name] = float(match.group(1))
    return values["res_scale"] * values["cap_scale"]


@dataclass
class Start:
    """One start through ring_rst: when it fell, whether the ring then oscillated and locked, how soon, and
    the ring's frequency over its last cycles."""
    release: float
    oscillates: bool
    locked: bool
    lock_time: float
    frequency: float = None
    swing_time: float = None
    held: dict = None


def start_job(setup, name, state=RESET_STATE, clock_hz=PARK_CLOCK_HZ, origin="rest"):
    """Return the job of one start case: preset name and where the bias starts.

    From rest, en is low for the operating point and rises at ENABLE_AT, so
    the run spends the reset delay with the ring held. From the preset, en is
    high and kick is high for the operating point, so the bias and the ring's
    heads and tails are at their operating point, the reset delay has run
    out and kick alone holds ring_rst until it falls at KICK_RELEASE.
    """
    if origin not in START_ORIGINS:
        raise RingError(f"unknown start '{origin}', expected one of {', '.join(START_ORIGINS)}")
    presets = start_presets(setup.vdd)
    label = "" if (tuple(state), clock_hz) == (RESET_STATE, PARK_CLOCK_HZ) else \
        f"_{_label(state)}_{clock_hz / 1e9:.3f}"
    if origin == "rest":
        stop = ENABLE_AT + RESET_NS * 1e-9 * passive_scale(setup) * RESET_MARGIN + AFTER_RESET_NS * 1e-9
        return Job(f"start_{name}{label}", tuple(state), stop, Clock([(0.0, clock_hz)]), preset=presets[name],
                   enable_at=ENABLE_AT)
    stop = KICK_RELEASE + AFTER_RESET_NS * 1e-9
    return Job(f"start_{name}{label}_kick", tuple(state), stop, Clock([(0.0, clock_hz)]), preset=presets[name],
               kick=(0.0, KICK_RELEASE))


def judge_start(wave):
    """Return the Start of one run: ring_rst's fall, oscillation and lock after it, and the time to lock.

    The ring oscillates when the last quarter of the time after the fall
    holds at least eight zero crossings of the stage outputs with a
    differential swing of half the supply, and swing_time runs from the
    fall to the fourth crossing, one ring cycle. It is locked when
    measure.lock passes over the last 8 ring cycles, and the time to lock
    runs from the fall to the first rise of I from which every later rise
    stays within 2% of a clock period of its final phase against ck. held
    gives each ring node's mean over the 0.5 ns before the fall, the state
    the ring leaves reset from.
    """
    vdd = wave.vdd
    falls = measure.crossings(wave.time, wave.reset, vdd / 2, "fall")
    falls = falls[falls > ENABLE_AT]
    if not len(falls) or wave.reset[-1] > vdd / 2:
        return Start(None, False, False, None)
    release = float(falls[-1])
    before = (wave.time >= release - HELD_WINDOW) & (wave.time < release)
    if not np.any(before):
        raise measure.MeasurementError(f"{wave.job.name}: no samples in the {HELD_WINDOW * 1e9:.1f} ns before "
                                       "ring_rst fell")
    held = {phase: float(np.mean(values[before])) for phase, values in wave.nodes.items()}
    begin = release + (wave.time[-1] - release) * (1 - START_WINDOW)
    late = wave.time >= begin
    crossings = events(wave.time, wave.nodes, vdd)
    swing = np.ptp(wave.differential()[late])
    oscillates = bool(np.sum(crossings >= begin) >= START_EVENTS and swing >= vdd / 2)
    if not oscillates:
        return Start(release, False, False, None, held=held)
    swings = crossings[crossings > release]
    swing_time = float(swings[3] - release) if len(swings) >= 4 else None
    rises = ring_edges(wave).rise
    last = rises[-(LOCK_CYCLES + 1):]
    frequency = float(LOCK_CYCLES / (last[-1] - last[0])) if len(last) == LOCK_CYCLES + 1 else None
    try:
        locked = judge_lock(wave).locked
    except measure.MeasurementError as error:
        log(f"{wave.job.name}: lock not judged ({error})")
        locked = False
    if not locked:
        return Start(release, True, False, None, frequency, swing_time, held)
    times, phases = clock_phases(rises[rises > release], clock_rises(wave))
    outside = np.flatnonzero(np.abs(wrap(phases - phases[-1])) >= START_TOLERANCE)
    first = times[outside[-1] + 1] if len(outside) else times[0]
    return Start(release, True, True, float(first - release), frequency, swing_time, held)


def start_cases(setup, cases, workers=4, state=RESET_STATE, ring=None, judge_only=False,
                clock_hz=PARK_CLOCK_HZ, origin="rest"):
    """Return {preset: Start} for starts through ring_rst.

    Each case presets the ring nodes in a latched or a common-mode state (the
    latter 1 mV off balance), holds en low for the operating point, raises it
    at 0.2 ns through two kit inverters and runs with injection on at 8 GHz
    (clock_hz) in the reset state (state) until 10 ns after ring_rst is
    expected to fall. The expected fall is the delay measured at tt scaled by
    the corner's resistor and capacitor spread, which it followed within 1%
    at ss_hot and ff_cold. judge_only reads the waves an earlier run of the
    same cases left. With origin "preset" each case starts instead from the
    bias operating point with en high and kick holding ring_rst, and runs
    until 10 ns after kick falls (start_job).
    """
    ring = _ring(ring)
    unknown = [name for name in cases if name not in START_CASES]
    if unknown:
        raise RingError(f"unknown start cases {unknown}, expected some of {', '.join(START_CASES)}")
    jobs = [start_job(setup, name, state, clock_hz, origin) for name in cases]
    if judge_only:
        waves = [read_waves(setup, ring, job) for job in jobs]
    else:
        waves = _simulate_all(setup, ring, jobs, workers)
    return {name: judge_start(wave) for name, wave in zip(cases, waves)}
