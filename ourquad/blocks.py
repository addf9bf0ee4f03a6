"""Block measurements for the real-number model."""

import math
import re
from contextlib import nullcontext
from time import monotonic
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ourquad import measure, spice

ROOT = spice.ROOT
PHASES = ("I", "Q", "Ib", "Qb")
OUTPUT_HZ = 4e9
TRIM_BASE = 16
TRIM_PROBE = 8
PUMP_SKEW = 5e-12
DUTY_STEP_AT = 1e-9
DUTY_STOP = 120e-9
BIAS_STOP = 100e-9
BIAS_SETTLE_STOP = 50e-9
BIAS_SETTLED = 0.01
# The bias decks carry no clock and their outputs settle over nanoseconds, so a 10 ps
# largest step still puts hundreds of points on every settling edge; a 1 ps one cost ten
# times the CPU.
BIAS_MAX_STEP = "10p"
# At ff_cold a run with a 10 ps largest step stalls at a fast source edge (the bias decks' supply
# ramp at 37 ps and their enable, the duty detector's step), so those edges are drawn with a
# point every picosecond until 100 ps after they end. ngspice stops at each point of a source,
# which holds the step near 1 ps there and leaves the coarse step everywhere else.
FINE_POINT = 1e-12
FINE_AFTER_EDGE = 100e-12
# The pump runs start with the reset on at the operating point and release it at 0.5 ns, two
# cycles of the 4 GHz phases, so every window keeps its place in the cycle that it had with the
# 4 ns reset wait.
PUMP_RELEASE = 0.5e-9
PUMP_SETTLE = 1e-9
PUMP_WINDOW = 2.9e-9
# The pump and buffers keep 1 ps, because at 2 ps the pump's offset moved by 0.55 nA and the
# buffers' trim steps by up to 0.006 ps
PUMP_MAX_STEP = "1p"
BUFFER_MAX_STEP = "1p"
BUFFER_WINDOW = 1.5e-9
# No clock in the duty detector deck, only a 25 ps step at its input
DUTY_MAX_STEP = "10p"
COMPARATOR_PASSES = 9
# The comparator's decisions were the same at every corner with 2 ps as with 1 ps
COMPARATOR_MAX_STEP = "2p"
COMPARATOR_START = 0.016


class BlockError(RuntimeError):
    pass


def log(text):
    print(f"blocks: {text}", flush=True)


# Netlist reading

def subcircuit(cell):
    """Return the port list and body of one block's subcircuit."""
    path = ROOT / "circuits" / f"{cell}.sp"
    text = path.read_text()
    match = re.search(rf"^\.subckt {cell}((?:[^\n]*\n)(?:\+[^\n]*\n)*)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise BlockError(f"{path} has no .subckt {cell}")
    return match.group(1).replace("\n+", " ").split(), match.group(2)


def instance(name, cell, nets):
    """Return an instance line with every port of the block named in nets."""
    ports, _ = subcircuit(cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BlockError(f"{cell} has ports {', '.join(missing)} that the {name} deck does not connect")
    return f"X{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def nominal(cell, element):
    """Return the nominal value of a resistor or capacitor, before the corner scale."""
    _, body = subcircuit(cell)
    match = re.search(rf"^{re.escape(element)}\s+\S+\s+\S+\s+\{{([0-9.]+)([kf])\*(?:res|cap)_scale\}}", body,
                      re.MULTILINE)
    if not match:
        raise BlockError(f"no scaled value for {element} in circuits/{cell}.sp")
    return float(match.group(1)) * {"k": 1e3, "f": 1e-15}[match.group(2)]


def top_nets(name):
    """Return {port: net} of one instance of the top netlist, circuits/ourquad.sp."""
    path = ROOT / "circuits" / "ourquad.sp"
    text = path.read_text().replace("\n+", " ")
    found = [line.split() for line in text.splitlines() if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise BlockError(f"{path} has {len(found)} instances named {name}, one expected")
    tokens = found[0]
    ports, _ = subcircuit(tokens[-1])
    nets = tokens[1:-1]
    if len(nets) != len(ports):
        raise BlockError(f"{path}: {name} connects {len(nets)} nets to the {len(ports)} ports of {tokens[-1]}")
    return tokens[-1], dict(zip(ports, nets))


def top_instance(name, renamed, ports=None):
    """Return the instance line of a top-netlist block with its nets renamed as the deck drives them.

    renamed maps top nets to deck nets and ports maps this instance's own
    ports to deck nets, so a held block can be cut from its neighbours.
    """
    cell, nets = top_nets(name)
    ports = ports or {}
    return instance(name.lstrip("Xx"), cell, {port: ports.get(port, renamed.get(net, net))
                                              for port, net in nets.items()})


def control_nets(range_code, supply="vdd"):
    """Return the renaming of the top's control nets: enabled, no kick, loop running, range_code set."""
    nets = {"vss": "0", "vdd": supply, "en": supply, "kick": "0", "qhold": "0"}
    return nets | {f"range_t{k}": supply if k < range_code else "0" for k in range(7)}


def figures(text, names, deck):
    """Return the 'ourquad: NAME = VALUE' lines a deck echoed, each required."""
    values = {}
    for name in names:
        found = re.findall(rf"^ourquad: {re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BlockError(f"{deck}: {len(found)} values printed for {name}, one expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BlockError(f"{deck}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BlockError(f"{deck}: {name} = {found[0]} is not finite")
    return values


GATE = {"processes": None}


def run(setup, name, lines, expect="tran"):
    """Run a block deck; a run that stalls on its time step is made again with the 1 ps largest step."""
    folder = Path(setup.folder) / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    gate = GATE["processes"] or nullcontext()
    with gate:
        log(f"{name}: running in {folder}")
        start = monotonic()
        text = spice.run("\n".join(lines) + "\n", folder, name=name, header=setup.header,
                         netlist=setup.netlist, expect=expect, retry_fine=True)
    return text, folder, monotonic() - start


def deck_head(setup, title):
    return [f"* {title}", f".include {setup.header}", f".include {setup.netlist}",
            f".include {ROOT}/benches/loads/sampler.sp", ".option method=trap", f".csparam vddv={{vdd}}"]


def wire(*nets):
    return [f"Cw_{net} {net} 0 {{0.15f*wire_scale}}" for net in nets]


# Pump current, offset and Cq

PHASE_DRIVER = [".subckt phase_drv in out vdd vss",
                "Nn1 a in vss vss nmos_lvt nfin=1 l=20n",
                "Np1 a in vdd vdd pmos_lvt nfin=1 l=20n",
                "Nn2 b a vss vss nmos_lvt nfin=2 l=20n",
                "Np2 b a vdd vdd pmos_lvt nfin=2 l=20n",
                "Nn3 out b vss vss nmos_lvt nfin=4 l=20n",
                "Np3 out b vdd vdd pmos_lvt nfin=4 l=20n",
                "Cw_a a vss {0.15f*wire_scale}",
                "Cw_b b vss {0.15f*wire_scale}",
                "* other lane loads on the phase: sampler clock, monitor XOR, divider and duty detector",
                "Clane out vss {2f*cap_scale}",
                ".ends phase_drv"]


PUMP_RUNS = ("late", "early", "free")


PUMP_KNOWN_PORTS = {"up", "dn", "hold", "rst", "vq", "vdd", "vss"}


def pump_deck(setup, kind, range_code):
    """Detector, pump, bias and skew at 4 GHz, wired and biased as the top netlist wires them.

    Every block is the top's own instance with its own nets, so the detector's
    outputs reach the pump's up and dn as they do in the chip and the pump's
    current comes from the same bias at range_code. The late and early runs
    hold vq at mid-rail through an ammeter with Q late and early by the probe
    skew, which gives the pump current and its offset. The free run resets vq,
    releases it at PUMP_RELEASE with Q late, and gives Cq from the slope. Each
    is its own deck, so the three can run side by side.
    """
    forced, skew = {"late": (1, PUMP_SKEW), "early": (1, -PUMP_SKEW), "free": (0, PUMP_SKEW)}[kind]
    period = 1 / OUTPUT_HZ
    start = PUMP_RELEASE + PUMP_SETTLE
    stop = start + PUMP_WINDOW
    times = {"release": f"{PUMP_RELEASE:.6e}", "start": f"{start:.6e}", "stop": f"{stop:.6e}",
             "reset": f"{PUMP_RELEASE - 0.1e-9:.6e}", "end": f"{stop + 0.1e-9:.6e}"}

    # Take the blocks and their nets from the top
    _, detector = top_nets("Xqdet")
    _, pump_nets = top_nets("Xqpump")
    renamed = control_nets(range_code)
    phases = {port: detector[port] for port in ("i", "q", "ib", "qb")}
    rst = renamed.get(pump_nets["rst"], pump_nets["rst"])
    vq = pump_nets["vq"]
    made = set()
    for name in ("Xbias", "Xskew"):
        made |= set(top_nets(name)[1].values())
    unmade = [f"{port} ({net})" for port, net in pump_nets.items()
              if port not in PUMP_KNOWN_PORTS and net not in made and net not in renamed]
    if unmade:
        raise BlockError(f"the pump's {', '.join(unmade)} come from no block the pump deck holds")
    internal = sorted({net for name in ("Xbias", "Xskew", "Xqdet", "Xqpump") for net in top_nets(name)[1].values()}
                      - set(renamed) - {vq, rst, *phases.values()})
    lines = deck_head(setup, "Pump current, offset and Cq at 4 GHz") + [
        # The detector's stack nodes between two off devices need 1 Gohm for an operating point at ff_cold
        ".option reltol=1e-4 rshunt=1e9",
        f".param period={period:.6e} edge=15p qskew={skew:.3e} forced={forced}",
        *PHASE_DRIVER,
        "Vdd vdd 0 {vdd}",
        "Vsi si 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})",
        "Vsq sq 0 pulse(0 {vdd} {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})",
        "Vsib sib 0 pulse({vdd} 0 {period/2} {edge} {edge} {period/2-edge} {period})",
        "Vsqb sqb 0 pulse({vdd} 0 {3*period/4+qskew} {edge} {edge} {period/2-edge} {period})",
        f"Xdi si {phases['i']} vdd 0 phase_drv",
        f"Xdq sq {phases['q']} vdd 0 phase_drv",
        f"Xdib sib {phases['ib']} vdd 0 phase_drv",
        f"Xdqb sqb {phases['qb']} vdd 0 phase_drv",
        *[top_instance(name, renamed) for name in ("Xbias", "Xskew", "Xqdet", "Xqpump")],
        "* reset from a logic inverter, on at the operating point",
        f"Vsrst srst 0 pulse(0 {{vdd}} {times['release']} 50p 50p 1u 2u)",
        f"Nrst_n {rst} srst 0 0 nmos_lvt nfin=1 l=20n",
        f"Nrst_p {rst} srst vdd vdd pmos_lvt nfin=1 l=20n",
        "* vq held through an ammeter in the forced runs",
        "Vforce vf 0 {vdd/2}",
        "Vam vf vforced 0",
        f"Rforce vforced {vq} {{1m + (1-forced)*1e15}}",
        *wire(*phases.values(), vq, rst, "vforced", *internal),
        ".control",
        f"tran 1p {times['end']} 0 {PUMP_MAX_STEP}",
        *{"late": [f"meas tran late avg i(Vam) from={times['start']} to={times['stop']}",
                   'echo "ourquad: late_a = $&late"'],
          "early": [f"meas tran early avg i(Vam) from={times['start']} to={times['stop']}",
                    'echo "ourquad: early_a = $&early"'],
          "free": [f"meas tran v_start find v({vq}) at={times['start']}",
                   f"meas tran v_stop find v({vq}) at={times['stop']}",
                   f"meas tran v_reset find v({vq}) at={times['reset']}",
                   'echo "ourquad: v_start = $&v_start"',
                   'echo "ourquad: v_stop = $&v_stop"',
                   'echo "ourquad: v_reset = $&v_reset"']}[kind],
        'echo "ourquad: tran done"',
        "rusage everything",
        ".endc",
        ".end"]
    return lines


def pump_fit(late_a, early_a, slope_v_per_s, skew_s, period_s):
    """Return the pump current, its offset at quadrature and the effective Cq.

    The ammeter currents are positive into the forcing source, so the current
    into vq is their negative. A skew e of Q moves the XOR duty by 2e/T and the
    net current by I x 4e/T. The free run's slope is that current over the
    capacitance the running pump shows on vq, which is not the drawn Cq: the
    source copies four times the charge of the replica's Miller capacitor into
    vq as vq moves, and the slope is taken at about 38 mV/ns and 0.40 to
    0.51 V, away from the forced runs' mid-rail. At tt this reads 14.6 fF
    against 20.8 fF on the node with the pump held.
    The deck wires the detector to the pump as the top netlist does, so the
    current's sign is the top's: negative where the net current falls with Q
    late. The model carries that sign. Only a free run that disagrees with
    the forced runs, which no capacitor explains, is an error.
    """
    into_late, into_early = -late_a, -early_a
    gain = 4 * skew_s / period_s
    current = (into_late - into_early) / (2 * gain)
    offset = (into_late + into_early) / 2
    if current == 0 or slope_v_per_s == 0:
        raise BlockError("the pump gave no net current or no vq slope with Q late")
    capacitance = (current * gain + offset) / slope_v_per_s
    if capacitance <= 0:
        raise BlockError(f"vq slope {slope_v_per_s * 1e-6:+.3f} mV/ns with Q late against a net current of "
                         f"{(current * gain + offset) * 1e9:+.2f} nA from the forced runs, so no capacitance "
                         "explains the free run")
    return current, offset, capacitance


def pump(setup, range_code):
    names = {"late": ("late_a",), "early": ("early_a",), "free": ("v_start", "v_stop", "v_reset")}
    with ThreadPoolExecutor(len(PUMP_RUNS)) as pool:
        runs = {kind: pool.submit(run, setup, f"pump_{kind}", pump_deck(setup, kind, range_code))
                for kind in PUMP_RUNS}
        done = {kind: future.result() for kind, future in runs.items()}
    values = {}
    for kind, (text, folder, _) in done.items():
        values |= figures(text, names[kind], f"pump_{kind}")
    seconds = sum(seconds for _, _, seconds in done.values())
    slope = (values["v_stop"] - values["v_start"]) / PUMP_WINDOW
    current, offset, capacitance = pump_fit(values["late_a"], values["early_a"], slope, PUMP_SKEW, 1 / OUTPUT_HZ)
    _, wiring = top_nets("Xqpump")
    log(f"pump at range {range_code}, wired as the top (up from {wiring['up']}, dn from {wiring['dn']}): "
        f"{current * 1e6:+.3f} uA per unit of up less dn, offset {offset * 1e9:+.2f} nA, "
        f"Cq {capacitance * 1e15:.2f} fF, reset level {values['v_reset']:.4f} V ({seconds:.0f} s)")
    return {"pump_current_a": current, "pump_offset_a": offset, "pump_cq_f": capacitance,
            "pump_reset_v": values["v_reset"], "pump_range": range_code, "pump_wiring": dict(wiring),
            "runs": {f"pump_{kind}": str(done[kind][1]) for kind in PUMP_RUNS}, "seconds": seconds}


# Buffers, duty at base trim and trim steps

def buffer_deck(setup):
    """Four buffers from ring-like 4 GHz phases, each with its lane loads.

    The trims are at base until 1.5 ns, every rise trim is 8 below base until
    3 ns, and every fall trim 8 above base until 4.5 ns.
    """
    period = 1 / OUTPUT_HZ
    window = BUFFER_WINDOW
    lines = deck_head(setup, "Buffer duty at base trim and trim steps at 4 GHz") + [
        "Vbuf vdd_buf 0 pwl(0 0 50p {vdd})",
        "Vsrc vdd_src 0 pwl(0 0 50p {vdd})",
        "Vload vdd_load 0 pwl(0 0 50p {vdd})"]
    nets = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}
    for index, phase in enumerate(PHASES):
        net = nets[phase]
        delay = 100e-12 + index * period / 4
        lines += [f"* ring-like source of {phase}, 40 ps edges",
                  f"Vpulse_{net} pulse_{net} 0 pulse(0 {{vdd}} {delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
                  f"Nsa_n_{net} sa_{net} pulse_{net} 0 0 nmos_lvt nfin=3 l=20n",
                  f"Nsa_p_{net} sa_{net} pulse_{net} vdd_src vdd_src pmos_lvt nfin=4 l=20n",
                  f"Nsb_n_{net} sb_{net} sa_{net} 0 0 nmos_lvt nfin=6 l=20n",
                  f"Nsb_p_{net} sb_{net} sa_{net} vdd_src vdd_src pmos_lvt nfin=8 l=20n",
                  f"Rs_{net} sb_{net} node_{net} {{1.5k*res_scale}}",
                  f"Rup_{net} vdd_src node_{net} {{20k*res_scale}}",
                  f"Rdn_{net} node_{net} 0 {{20k*res_scale}}",
                  f"Cs_{net} node_{net} 0 {{8.5f*cap_scale}}"]
        buffer = {"in": f"node_{net}", "out": net, "vdd": "vdd_buf", "vss": "0"}
        base = 5 * index
        buffer |= {f"r{bit}": f"rise{base + bit}" for bit in range(5)}
        buffer |= {f"f{bit}": f"fall{base + bit}" for bit in range(5)}
        lines.append(instance(f"buf_{net}", "buf", buffer))
        lines.append(f"Xsampler_{net} {net} vdd_load 0 sampler")
        lines.append(instance(f"tspc_{net}", "tspc_div2", {"clk": net, "q": f"div_{net}", "qb": f"divb_{net}",
                                                              "vdd": "vdd_load", "vss": "0"}))
        lines.append(instance(f"duty_{net}", "duty_det", {"in": net, "avg": f"avg_{net}", "vdd": "vdd_load",
                                                             "vss": "0"}))
        lines += wire(f"sa_{net}", f"sb_{net}", f"node_{net}", net, f"div_{net}", f"divb_{net}", f"avg_{net}")
        # Trim lines: base, rise 8 below, fall 8 above
        for bit in range(5):
            levels = []
            for code in (TRIM_BASE, TRIM_BASE - TRIM_PROBE, TRIM_BASE):
                levels.append(code >> bit & 1)
            rise = levels
            fall = [TRIM_BASE >> bit & 1, TRIM_BASE >> bit & 1, (TRIM_BASE + TRIM_PROBE) >> bit & 1]
            lines.append(f"Vrise{base + bit} rise{base + bit} 0 " + pwl(rise, window, setup.vdd))
            lines.append(f"Vfall{base + bit} fall{base + bit} 0 " + pwl(fall, window, setup.vdd))
    lines += [instance("det", "qdet", {"i": "i", "q": "q", "ib": "ib", "qb": "qb", "up": "up", "dn": "dn",
                                       "vdd": "vdd_load", "vss": "0"}),
              instance("mon", "mon_xor", {"i": "i", "q": "q", "ib": "ib", "qb": "qb", "s0": "0", "s1": "0",
                                          "out": "mon", "vdd": "vdd_load", "vss": "0"}),
              *wire("up", "dn", "mon"),
              ".control",
              f"tran 1p {3 * window:.6e} 0 {BUFFER_MAX_STEP} uic",
              'echo "ourquad: tran done"',
              "rusage everything",
              "set wr_singlescale",
              "set wr_vecnames",
              "wrdata waves.txt " + " ".join(f"v({nets[p]}) v(node_{nets[p]})" for p in PHASES),
              ".endc",
              ".end"]
    return lines, window


def pwl(levels, window, vdd):
    points = ["0", f"{vdd if levels[0] else 0}"]
    for index in range(1, len(levels)):
        at = index * window
        points += [f"{at:.6e}", f"{vdd if levels[index - 1] else 0}",
                   f"{at + 20e-12:.6e}", f"{vdd if levels[index] else 0}"]
    return "pwl(" + " ".join(points) + ")"


def buffer_fit(duty_in, duty_base, duty_rise, duty_fall, period_s, probe=TRIM_PROBE):
    """Return the falling edge's offset at base trim and the rise and fall trim steps, in seconds.

    Duties are fractions. A rise trim lowered by probe codes lengthens the high
    time by probe rise steps, and a fall trim raised by probe codes lengthens
    it by probe fall steps.
    """
    offset = (duty_base - duty_in) * period_s
    rise_step = (duty_rise - duty_base) * period_s / probe
    fall_step = (duty_fall - duty_base) * period_s / probe
    for name, step in (("rise", rise_step), ("fall", fall_step)):
        if step <= 0:
            raise BlockError(f"{name} trim step {step * 1e12:+.4f} ps: the trim moves the edge the wrong way")
    return offset, rise_step, fall_step


def buffers(setup):
    lines, window = buffer_deck(setup)
    text, folder, seconds = run(setup, "buffers", lines)
    nets = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}
    names = [f"v({nets[p]})" for p in PHASES] + [f"v(node_{nets[p]})" for p in PHASES]
    waves = measure.read_wrdata(folder / "waves.txt", names)
    period = 1 / OUTPUT_HZ
    result = {"runs": {"buffers": str(folder)}, "seconds": seconds, "fall_offset_s": {}, "trim_rise_step_s": {},
              "trim_fall_step_s": {}, "buffer_delay_s": {}}
    for phase in PHASES:
        net = nets[phase]
        out = measure.output_edges(waves["time"], {phase: waves[f"v({net})"]}, setup.vdd)[phase]
        source = measure.output_edges(waves["time"], {phase: waves[f"v(node_{net})"]}, setup.vdd)[phase]
        duties = [edge_duty(out, (k + 0.5) * window, (k + 1) * window, period) for k in range(3)]
        duty_in = edge_duty(source, 0.5 * window, window, period)
        offset, rise, fall = buffer_fit(duty_in, *duties, period)
        delay = edge_delay(source.rise, out.rise, 0.5 * window, window)
        result["fall_offset_s"][phase] = offset
        result["trim_rise_step_s"][phase] = rise
        result["trim_fall_step_s"][phase] = fall
        result["buffer_delay_s"][phase] = delay
        log(f"buffer {phase}: input duty {duty_in * 100:.2f}%, output {duties[0] * 100:.2f}% at base trim, "
            f"rise step {rise * 1e12:.3f} ps, fall step {fall * 1e12:.3f} ps, delay {delay * 1e12:.1f} ps")
    log(f"buffers: {seconds:.0f} s")
    return result


def edge_delay(inputs, outputs, start, stop):
    """Return the mean delay from each input edge to the first output edge after it, over the window."""
    chosen = inputs[(inputs >= start) & (inputs <= stop)]
    delays = []
    for edge in chosen:
        later = outputs[outputs > edge]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise BlockError(f"no buffer edge follows an input edge from {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return float(np.mean(delays))


def edge_duty(edges, start, stop, period):
    """Return the mean duty over the whole cycles whose rising edges fall in the window."""
    rises = edges.rise[(edges.rise >= start) & (edges.rise <= stop)]
    if len(rises) < 2:
        raise BlockError(f"{len(rises)} rising edges from {start * 1e9:.3f} to {stop * 1e9:.3f} ns, at least 2 needed")
    duties = []
    for begin, end in zip(rises[:-1], rises[1:]):
        falls = edges.fall[(edges.fall > begin) & (edges.fall < end)]
        if len(falls) != 1:
            raise BlockError(f"{len(falls)} falling edges in the cycle at {begin * 1e9:.3f} ns, one expected")
        if abs((end - begin) / period - 1) > 0.02:
            raise BlockError(f"cycle at {begin * 1e9:.3f} ns lasts {(end - begin) * 1e12:.1f} ps, not the "
                             f"source's {period * 1e12:.1f} ps")
        duties.append((falls[0] - begin) / (end - begin))
    return float(np.mean(duties))


# Duty detector time constant

def duty_deck(setup):
    lines = deck_head(setup, "Duty detector step response") + [
        "Vdrv vdd_drv 0 {vdd}",
        "Vdet vdd_det 0 {vdd}",
        f"Vsrc src 0 {fine_pwl(DUTY_STEP_AT, 25e-12, '0', 'vdd', FINE_AFTER_EDGE)}",
        "* the buffer's last two stages drive the detector",
        "Ndrv_n drive src 0 0 nmos_lvt nfin=2 l=20n",
        "Ndrv_p drive src vdd_drv vdd_drv pmos_lvt nfin=2 l=20n",
        "Nout_n phase drive 0 0 nmos_lvt nfin=4 l=20n",
        "Nout_p phase drive vdd_drv vdd_drv pmos_lvt nfin=4 l=20n",
        instance("det", "duty_det", {"in": "phase", "avg": "avg", "vdd": "vdd_det", "vss": "0"}),
        *wire("drive", "phase", "avg"),
        ".ic v(xdet.mid)=0 v(avg)=0",
        ".control",
        f"tran 1p {DUTY_STOP:.6e} 0 {DUTY_MAX_STEP}",
        'echo "ourquad: tran done"',
        "rusage everything",
        "set wr_singlescale",
        "set wr_vecnames",
        "linearize v(avg) v(phase)",
        "wrdata waves.txt v(avg) v(phase)",
        ".endc",
        ".end"]
    return lines


def two_section_step(time, a, b, c):
    """Return the second capacitor's response to a unit step at time 0 from rest.

    a = 1/(R1 C1), b = 1/(R2 C1), c = 1/(R2 C2), the rates of the model's two RC sections.
    """
    time = np.asarray(time, dtype=float)
    trace = -(a + b + c)
    root = math.sqrt(trace * trace - 4 * a * c)
    first, second = (trace + root) / 2, (trace - root) / 2
    # Unit step from rest: v2 = 1 + k1 e^(l1 t) + k2 e^(l2 t), with v2(0) = 0 and v2'(0) = 0
    k1 = second / (first - second)
    k2 = -first / (first - second)
    return np.where(time > 0, 1 + k1 * np.exp(first * time) + k2 * np.exp(second * time), 0.0)


def duty_time_scale(time, response, nominal_rates):
    """Return the factor k by which the nominal RC times scale to fit a unit step response.

    The rates are the nominal (a, b, c) of the two sections. The fit is a
    golden-section search on log k over 0.25 to 4, on the normalised response.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.shape != response.shape or len(time) < 20:
        raise BlockError(f"step response has {len(time)} samples and {len(response)} values, at least 20 needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(response))):
        raise BlockError("step response holds a non-finite sample")
    if response[-1] < 0.95 or response[-1] > 1.05:
        raise BlockError(f"step response ends at {response[-1]:.3f} of its step, so it has not settled")

    def error(log_scale):
        scale = math.exp(log_scale)
        rates = [rate / scale for rate in nominal_rates]
        return float(np.mean((two_section_step(time, *rates) - response) ** 2))

    low, high = math.log(0.25), math.log(4.0)
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    scale = math.exp((low + high) / 2)
    residual = math.sqrt(error(math.log(scale)))
    if residual > 0.02:
        raise BlockError(f"two-section fit leaves {residual * 100:.1f}% rms of the step, so the response is not "
                         "the detector's")
    return scale, residual


def section_rates(cell, first_r, first_c, second_r, second_c):
    r1, c1 = nominal(cell, first_r), nominal(cell, first_c)
    r2, c2 = nominal(cell, second_r), nominal(cell, second_c)
    return 1 / (r1 * c1), 1 / (r2 * c1), 1 / (r2 * c2)


def duty_filter(setup):
    text, folder, seconds = run(setup, "duty_det", duty_deck(setup))
    waves = measure.read_wrdata(folder / "waves.txt", ["v(avg)", "v(phase)"])
    level = float(waves["v(phase)"][-1])
    if level < 0.9 * setup.vdd:
        raise BlockError(f"duty_det: the driver ends at {level:.3f} V, not at the supply")
    after = waves["time"] > DUTY_STEP_AT
    time = waves["time"][after] - DUTY_STEP_AT
    response = waves["v(avg)"][after] / level
    nominal_duty = section_rates("duty_det", "R1", "C1", "R2", "C2")
    scale, residual = duty_time_scale(time, response, nominal_duty)
    duty_rc = [1 / (rate / scale) for rate in nominal_duty]
    monitor_rc = [1 / (rate / scale) for rate in section_rates("mon_xor", "R1_0", "C1_0", "R2", "C2")]
    log(f"duty_det: sections {duty_rc[0] * 1e9:.2f} and {duty_rc[2] * 1e9:.2f} ns, {scale:.3f} of nominal "
        f"({residual * 100:.2f}% rms fit, {seconds:.0f} s)")
    return {"duty_rc_s": duty_rc, "monitor_rc_s": monitor_rc, "duty_scale": scale,
            "runs": {"duty_det": str(folder)}, "seconds": seconds}


# Reference DAC steps and the mid-rail reference

def rdac_deck(setup):
    bits = {f"d{k}": f"d{k}" for k in range(8)} | {"out": "out", "vdd": "vdd_dac", "vss": "0"}
    lines = deck_head(setup, "Reference DAC levels and mid-rail reference") + [
        "Vdac vdd_dac 0 {vdd}",
        "Vbias vdd_bias 0 {vdd}",
        *[f"Vd{k} d{k} 0 0" for k in range(8)],
        instance("dac", "rdac", bits),
        top_instance("Xbias", control_nets(4, "vdd_bias")),
        "* comparator input on out and on vref as in the chip",
        "Ccmp_out out 0 {0.3f*cap_scale}",
        ".control"]
    for code in (0, 128, 255):
        lines += [f"alter vd{k} dc = {setup.vdd if code >> k & 1 else 0}" for k in range(8)]
        lines += ["op", f"let level{code} = v(out)", f'echo "ourquad: code{code} = $&level{code}"']
    lines += ["let reference = v(vref)", 'echo "ourquad: vref = $&reference"', 'echo "ourquad: op done"',
              ".endc", ".end"]
    return lines


def rdac(setup):
    text, folder, seconds = run(setup, "rdac", rdac_deck(setup), expect="op")
    values = figures(text, ("code0", "code128", "code255", "vref"), "rdac")
    step = (values["code255"] - values["code0"]) / 255
    if step <= 0:
        raise BlockError(f"rdac step {step * 1e6:+.1f} uV: the level does not rise with the code")
    log(f"rdac: code 128 at {values['code128']:.5f} V, step {step * 1e6:.1f} uV ({step / (setup.vdd / 1024):.3f} "
        f"of vdd/1024), vref {values['vref']:.5f} V")
    return {"rdac_mid_v": values["code128"], "rdac_step_v": step, "vref_v": values["vref"],
            "runs": {"rdac": str(folder)}, "seconds": seconds}


# Comparator offset

def comparator_deck(setup):
    lines = deck_head(setup, "Comparator offset by successive approximation") + [
        "Vcmp vdd_cmp 0 {vdd}",
        "Vclk vdd_clk 0 {vdd}",
        "Vload vdd_load 0 {vdd}",
        "* cmp_clk at 500 MHz through two inverters",
        "Vpulse pulse 0 pulse(0 {vdd} 0.5n 20p 20p 0.98n 2n)",
        "Nca_n clk_b pulse 0 0 nmos_lvt nfin=2 l=20n",
        "Nca_p clk_b pulse vdd_clk vdd_clk pmos_lvt nfin=2 l=20n",
        "Ncb_n clk clk_b 0 0 nmos_lvt nfin=4 l=20n",
        "Ncb_p clk clk_b vdd_clk vdd_clk pmos_lvt nfin=4 l=20n",
        "* each input from a DC level through the sense mux's and filter's 20k and 10 fF",
        "Vp src_p 0 {vdd/2}",
        "Vn src_n 0 {vdd/2}",
        "Rp src_p inp {20k*res_scale}",
        "Rn src_n inn {20k*res_scale}",
        "Cp inp 0 {10f*cap_scale}",
        "Cn inn 0 {10f*cap_scale}",
        instance("cmp", "strongarm", {"inp": "inp", "inn": "inn", "clk": "clk", "outp": "outp", "outn": "outn",
                                      "vdd": "vdd_cmp", "vss": "0"}),
        "* logic inputs on both outputs",
        "Nlp_n logic_p outp 0 0 nmos_lvt nfin=2 l=20n",
        "Nlp_p logic_p outp vdd_load vdd_load pmos_lvt nfin=2 l=20n",
        "Nln_n logic_n outn 0 0 nmos_lvt nfin=2 l=20n",
        "Nln_p logic_n outn vdd_load vdd_load pmos_lvt nfin=2 l=20n",
        *wire("clk_b", "clk", "inp", "inn", "outp", "outn", "logic_p", "logic_n"),
        ".control",
        "let half = vddv/2",
        "let offset = 0",
        f"let step = {COMPARATOR_START}",
        "let failures = 0",
        "* move the input difference towards the trip point, halving the step each pass",
        "let pass = 0",
        f"while pass < {COMPARATOR_PASSES}",
        "  let up = half + offset/2",
        "  let down = half - offset/2",
        "  alter vp dc = $&up",
        "  alter vn dc = $&down",
        f"  tran 1p 4n 0 {COMPARATOR_MAX_STEP}",
        "  let decision = -1",
        "  meas tran decision find v(outp) at=3.9n",
        "  if decision < 0",
        "    let const.failures = const.failures + 1",
        "  end",
        "  if decision > half",
        "    let const.offset = const.offset - const.step",
        "  else",
        "    let const.offset = const.offset + const.step",
        "  end",
        "  setplot const",
        "  destroy all",
        "  let step = step/2",
        "  let pass = pass + 1",
        "end",
        'echo "ourquad: tran done"',
        "rusage everything",
        'echo "ourquad: offset_v = $&offset"',
        'echo "ourquad: resolution_v = $&step"',
        'echo "ourquad: meas_failures = $&failures"',
        ".endc",
        ".end"]
    return lines


def comparator(setup):
    text, folder, seconds = run(setup, "strongarm", comparator_deck(setup))
    values = figures(text, ("offset_v", "resolution_v", "meas_failures"), "strongarm")
    if values["meas_failures"]:
        raise BlockError(f"strongarm: {values['meas_failures']:.0f} decisions were not read")
    if abs(values["offset_v"]) >= COMPARATOR_START * 2 - 2 * values["resolution_v"]:
        raise BlockError(f"strongarm: offset {values['offset_v'] * 1e3:+.2f} mV ran to the end of the search")
    log(f"strongarm: offset {values['offset_v'] * 1e3:+.3f} mV, resolution {values['resolution_v'] * 1e3:.3f} mV "
        f"({seconds:.0f} s)")
    return {"comparator_offset_v": values["offset_v"], "runs": {"strongarm": str(folder)}, "seconds": seconds}


# Bias start-up

HELD_CELLS = ("ilro_stage", "qdelay")


def held_instances():
    """Return the top's ring stages and qdelay cells, each cut from its neighbours, and the starve nets they take.

    Each held block's inputs are static and its outputs its own, so it loads
    the starve references as it does in the chip without oscillating.
    """
    lines, starve, own = [], [], []
    for name in top_instances(HELD_CELLS):
        cell, nets = top_nets(name)
        label = name.lstrip("Xx")
        ports = {"inp": "vdd_stage", "inn": "0", "rst": "0"}
        for port in nets:
            if port in ("outp", "outn", "tail"):
                ports[port] = f"{label}_{port}"
                own.append(ports[port])
            elif re.fullmatch(r"t\d+", port):
                ports[port] = "0"
        lines.append(top_instance(name, {"vdd": "vdd_stage", "vss": "0"}, ports))
        starve += [net for port, net in nets.items() if re.fullmatch(r"vs[np]\w*", port) and net not in starve]
    return lines, starve, own


def top_instances(cells):
    """Return the names of the top netlist's instances of the given cells, in netlist order."""
    text = (ROOT / "circuits" / "ourquad.sp").read_text().replace("\n+", " ")
    names = [line.split()[0] for line in text.splitlines()
             if line.split() and line.split()[0][0] in "Xx" and line.split()[-1] in cells]
    if not names:
        raise BlockError(f"circuits/ourquad.sp has no instance of {' or '.join(cells)}")
    return names


def bias_deck(setup, loaded=False):
    """Return the bias start-up deck and the outputs it times.

    The plain deck runs the bias and skew at range 4 until ring_rst falls.
    The loaded deck holds every ring stage and qdelay cell as the references'
    gate load and times each starve net they take, at range 0, whose
    references carry the least current and slew slowest, so its time bounds
    every range the search can pick.
    """
    _, bias_ports = top_nets("Xbias")
    outputs = [bias_ports[port] for port in ("vsn", "vsp", "vinj") if port in bias_ports]
    if not outputs:
        raise BlockError("bias has none of the starve outputs vsn, vsp or vinj")
    renamed = control_nets(0 if loaded else 4, "vdd_bias") | {"en": "en"}
    held, extra = [], []
    if loaded:
        held, starve, extra = held_instances()
        outputs += [net for net in starve if net not in outputs]
        held = [f"Vstage vdd_stage 0 {fine_pwl(0, 50e-12, '0', 'vdd')}",
                "* ring stages and qdelay cells held still, so the references slew into the gate load of the chip",
                *held]
    probes = outputs + ([] if loaded else [bias_ports["ring_rst"]])
    stop = BIAS_SETTLE_STOP if loaded else BIAS_STOP
    _, skew_ports = top_nets("Xskew")
    internal = sorted((set(bias_ports.values()) | set(skew_ports.values())) - set(renamed) - {skew_ports["vq"]})
    lines = deck_head(setup, "Bias start-up from enable") + [
        "* supplies ramped, so the run starts from rest and needs no operating point with en low",
        f"Vbias vdd_bias 0 {fine_pwl(0, 50e-12, '0', 'vdd')}",
        "* the skew on its own supply, because sharing the bias's stalled the run at ring_rst's fall at tt",
        f"Vskew vdd_skew 0 {fine_pwl(0, 50e-12, '0', 'vdd')}",
        f"Ven en_source 0 {fine_pwl(2e-9, 20e-12, '0', 'vdd', FINE_AFTER_EDGE)}",
        "* enable from a logic inverter pair",
        "Nen1_n en_mid en_source 0 0 nmos_lvt nfin=1 l=20n",
        "Nen1_p en_mid en_source vdd_bias vdd_bias pmos_lvt nfin=1 l=20n",
        "Nen2_n en en_mid 0 0 nmos_lvt nfin=1 l=20n",
        "Nen2_p en en_mid vdd_bias vdd_bias pmos_lvt nfin=1 l=20n",
        top_instance("Xbias", renamed),
        top_instance("Xskew", renamed | {"vdd": "vdd_skew"}),
        *held,
        f"Vq {skew_ports['vq']} 0 {fine_pwl(0, 50e-12, '0', 'vdd/2')}",
        *wire("en_mid", "en", *internal, *extra),
        ".control",
        f"tran 1p {stop:.6e} 0 {BIAS_MAX_STEP} uic",
        'echo "ourquad: tran done"',
        "rusage everything",
        "set wr_singlescale",
        "set wr_vecnames",
        "linearize " + " ".join(f"v({net})" for net in probes),
        "wrdata waves.txt " + " ".join(f"v({net})" for net in probes),
        ".endc",
        ".end"]
    return lines, outputs


def fine_pwl(at, edge, low, high, hold=0.0):
    """Return a pwl from low to high over edge from at, with a point every FINE_POINT through the edge and hold.

    low and high are deck expressions; the points lie on the straight edge, so the wave is the plain ramp's.
    """
    points = ["0", f"{{{low}}}"] + ([f"{at:.6e}", f"{{{low}}}"] if at > 0 else [])
    for index in range(1, round((edge + hold) / FINE_POINT) + 1):
        time = index * FINE_POINT
        share = min(time / edge, 1.0)
        level = high if share == 1.0 else f"{low}+({high}-({low}))*{share:.6f}"
        points += [f"{at + time:.6e}", f"{{{level}}}"]
    return "pwl(" + " ".join(points) + ")"


def settle_time(time, value, start, fraction):
    """Return the time after start at which value last leaves a band of fraction x its step around its end."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = value[time <= start]
    if not len(before):
        raise BlockError(f"no sample before {start * 1e9:.2f} ns")
    final = value[-1]
    step = final - before[-1]
    if abs(step) < 1e-3:
        raise BlockError(f"the level moves {step * 1e3:+.2f} mV after {start * 1e9:.2f} ns, too little to time")
    outside = np.flatnonzero(np.abs(value - final) > fraction * abs(step))
    last = time[outside[-1]] if len(outside) else start
    tail = time > time[-1] - 0.25 * (time[-1] - start)
    if np.ptp(value[tail]) > fraction * abs(step):
        raise BlockError(f"the level still moves {np.ptp(value[tail]) * 1e3:.2f} mV in the last quarter of the run")
    return max(last - start, 0.0)


def bias_start(setup):
    """Return the time from en's rise until ring_rst falls."""
    lines, _ = bias_deck(setup)
    text, folder, seconds = run(setup, "bias", lines)
    probe = f"v({top_nets('Xbias')[1]['ring_rst']})"
    waves = measure.read_wrdata(folder / "waves.txt", [probe])
    falls = measure.crossings(waves["time"], waves[probe], setup.vdd / 2, "fall")
    falls = falls[falls > 2.0e-9]
    if not len(falls) or waves[probe][-1] > setup.vdd / 2:
        raise BlockError(f"bias: ring_rst did not fall within {BIAS_STOP * 1e9:.0f} ns of en")
    release = float(falls[-1]) - 2.0e-9
    log(f"bias: ring_rst fell after {release * 1e9:.2f} ns ({seconds:.0f} s)")
    return {"ring_rst_fall_s": release, "runs": {"bias": str(folder)}, "seconds": seconds}


def bias_settle(setup):
    """Return the time from en's rise until every starve reference settles into its gate load."""
    lines, outputs = bias_deck(setup, loaded=True)
    name = "bias_settle"
    text, folder, seconds = run(setup, name, lines)
    waves = measure.read_wrdata(folder / "waves.txt", [f"v({net})" for net in outputs])
    times = {net: settle_time(waves["time"], waves[f"v({net})"], 2.0e-9, BIAS_SETTLED) for net in outputs}
    log(f"{name}: settled to 1% after enable at range 0, into the held stages and qdelay cells, in "
        + ", ".join(f"{net} {value * 1e9:.2f} ns" for net, value in times.items()) + f" ({seconds:.0f} s)")
    return {"bias_settle_s": max(times.values()), "runs": {name: str(folder)}, "seconds": seconds}


# All blocks

MEASUREMENTS = (buffers, bias_start, bias_settle, comparator, duty_filter, rdac)


def measure_all(setup, workers=2, gate=None, steps=MEASUREMENTS):
    """Run block measurements, the longest first, and merge the results.

    gate, a semaphore shared with other runs of the bench, caps the ngspice
    processes in place of workers. The pump is not among them, because its
    current follows the range code of the state the ring runs pick.
    """
    GATE["processes"] = gate
    with ThreadPoolExecutor(max(1, workers)) as pool:
        futures = [pool.submit(step, setup) for step in steps]
        results = [future.result() for future in futures]
    merged = {"runs": {}, "seconds": 0.0}
    for result in results:
        merged["runs"] |= result.pop("runs")
        merged["seconds"] += result.pop("seconds")
        merged |= result
    return merged
