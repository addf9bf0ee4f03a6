#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import contextlib
import copy
import inspect
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import blocks, measure, ring, settle, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402

ROOT = spice.ROOT
PHASES = ("I", "Q", "Ib", "Qb")
PHASE_NETS = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}
FORWARDED_HZ = 8e9
BANDS = 16
RANGES = 8
QUAD_OFFSET = 10e-12
HOLD = 10e-9
SETTLE_TAUS = 3
SETTLE_MARGIN = 1e-9
TAU_RANGE = (3e-9, 12e-9)
WINDOW_CYCLES = 64
STEP_CYCLES = 8
STEP_LOCK_PPM = 1000
DUTY_CYCLES = 16
HELD_SETTLE = 2e-9
START_CLAMP_OPEN = 0.5e-9
START_RING_RELEASE = 1.5e-9
# Nodes the start clamps hold, with the fingers of each. Under uic the devices' internal source and drain
# nodes start at zero, and their first step throws the gate charge of every PMOS onto its gate node: the
# diode references vsp, vspa and vspb jump about 0.69 V and the pump's replica loop is thrown off for ns.
START_CLAMPS = {"vsp": 2, "vspa": 2, "vspb": 2, "xqpump.vp": 1, "xqpump.vpg": 1, "xqpump.cz": 1, "xqpump.x": 1,
                "xqpump.ra_na": 1, "xqpump.ra_nb": 1, "xqpump.ra_pa": 1, "xqpump.ra_pb": 1, "xqpump.ra_tn": 1,
                "xqpump.ra_tp": 1, "xqpump.ra_fn": 1, "xqpump.ra_fp": 1, "xskew.vmid": 1}
# The duty and monitor averages settle over 10 to 16 ns, so they start at mid-rail, a 50% wave's average
START_AVERAGES = ("avg_i", "avg_q", "avg_ib", "avg_qb", "xduty_i.mid", "xduty_q.mid", "xduty_ib.mid", "xduty_qb.mid",
                  "mon", "xmon_xor.chosen", "xmon_xor.pair0_mid", "xmon_xor.pair1_mid", "xmon_xor.pair2_mid",
                  "xmon_xor.pair3_mid")
START_NETS = ("vsn", "vsp", "vinj", "ibias", "vref", "vsna", "vspa", "vsnb", "vspb")
START_BLOCKS = ("xbias.", "xskew.", "xqpump.")
# The reset gate follows kick, which is low in the operating point and high at the start
START_SKIPPED = ("xbias.rstn", "xbias.kx", "xbias.ky")
HELD_CYCLES = 32
AVERAGE_TAU = 2e-9
EDGE = 25e-12
# Largest time step of the whole deck. Against 1 ps on the tt closed loop (design failure "Sign-off
# over its time limits"), 2 ps moved quad_step by 0.10 ps, quad_error by 0.02 ps and duty by 0.07%,
# and needed 46% fewer time points.
STEP = "2p"
TRIM_BASE = 16
TRIM_MAX = 31
CODE_BITS = 6
RUN_VECTORS = ("v(i)", "v(q)", "v(ib)", "v(qb)", "v(xdut.ck)", "v(vq_test)", "i(vdd_ip)")
FIGURES = ("locked", "quad_step_ps", "quad_error_ps", "duty_min_pct", "duty_max_pct", "phase_order_ok", "power_mw",
           "model_settle_error_pct")


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"loop: {text}", flush=True)


# Corner set-up

class Setup:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.corner = vdd, corner
        self.deck_seconds = 0.0
        self.deck_ns = 0.0
        self.deck_instance_ns = 0.0


def setup(arguments):
    if os.environ.get("SIGNOFF_HEADER"):
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"):
            if not os.environ.get(name):
                raise BenchError(f"{name} is not set although SIGNOFF_HEADER is")
        return Setup(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                     float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_CORNER"])
    overrides = dict(item.split("=", 1) for item in arguments.set)
    overrides = {key: float(value) for key, value in overrides.items()}
    folder = ROOT / "build" / "design" / f"loop-{arguments.corner}"
    spice.prepare_folder(folder, spice.corner_header(arguments.corner, overrides), spice.leaf_cells())
    vdd = overrides.get("vdd", spice.corners()[arguments.corner]["vdd"])
    return Setup(folder, str(folder / "header.spice"), str(folder / "cells.spice"), vdd, arguments.corner)


# Deck text

def top_ports():
    text = (ROOT / "circuits" / "ourquad.sp").read_text()
    match = re.search(r"^\.subckt ourquad((?:.*\n)(?:\+.*\n)*)", text, re.MULTILINE)
    if not match:
        raise BenchError("circuits/ourquad.sp has no .subckt ourquad line")
    return match.group(1).replace("\n+", " ").split()


def thermometer(band):
    return {f"band_t{k}": k < band for k in range(BANDS - 1)}


def range_levels(range_code):
    return {f"range_t{k}": k < range_code for k in range(RANGES - 1)}


def trim_bits(trims):
    levels = {}
    for index, phase in enumerate(PHASES):
        rise, fall = trims[phase]
        for bit in range(5):
            levels[f"trim_rise{5 * index + bit}"] = bool(rise >> bit & 1)
            levels[f"trim_fall{5 * index + bit}"] = bool(fall >> bit & 1)
    return levels


BIAS_BLOCKS = ("bias", "skew", "qpump", "rx", "inject", "ilro_stage", "qdelay")
BIAS_PORTS = {"en": True, "kick": False, "qhold": True, "qrst": False, "injen": True}
RING_NODES = ("a_p", "a_n", "b_p", "b_n")


def top_instances(cells):
    """Return the instance lines of circuits/ourquad.sp whose subcircuit is in cells."""
    text = (ROOT / "circuits" / "ourquad.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line[:1] in ("x", "X")]
    return [words for words in lines if words[-1] in cells]


BIAS_CACHE = {}
BIAS_LOCK = threading.Lock()


def ring_preset(vdd):
    """Return the ring nodes' start, as the ring bench starts its locked runs: I high, Ib low, stage B at mid-rail.

    The levels stay inside the rails by the ring bench's margin, because the stages' reset switches at
    exactly zero drain-source voltage lost the operating point at ff_cold.
    """
    margin = ring.PRESET_MARGIN
    return {"a_p": vdd - margin, "a_n": margin, "b_p": vdd / 2, "b_n": vdd / 2}


def bias_point(setup, vq, range_code, band):
    """Return the operating point at vq, range code and band, solved once, since parallel runs share its folder."""
    key = (round(vq, 4), range_code, band)
    with BIAS_LOCK:
        if key not in BIAS_CACHE:
            BIAS_CACHE[key] = solve_bias(setup, *key)
        return BIAS_CACHE[key]


def solve_bias(setup, vq, range_code, band):
    """Solve the operating point of the bias, skew, pump, receivers, injection and ring on their own,
    with the ring nodes held at their preset.

    The whole deck's operating point does not converge in ngspice (Newton fails
    even with gmin and source stepping and pseudo-transient), so the transient
    runs start with uic from this point, the start clamps holding the nodes
    that the first step throws; a start from rest takes only the receivers'
    coupling capacitors from it. The blocks are placed with the top netlist's
    own instance lines, so every internal node is solved; the other values are
    kept in the log for reference.
    """
    vdd = setup.vdd
    levels = BIAS_PORTS | range_levels(range_code) | thermometer(band)
    nets = {"vdd": "vdd_ip", "vss": "0", "ckp": "ckp", "ckn": "ckn", "vq": "vq"}
    lines = ["* Bias operating point",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f"Vdd_ip vdd_ip 0 {vdd}",
             f"Vmid mid_source 0 {vdd / 2}",
             "Rckp mid_source ckp 50",
             "Rckn mid_source ckn 50",
             f"Vq vq 0 {vq:.5f}"]
    lines += [f"Vring_{node} {node} 0 {level:.5f}" for node, level in ring_preset(vdd).items()]
    for words in top_instances(BIAS_BLOCKS):
        ports = []
        for net in words[1:-1]:
            if net in levels:
                ports.append("vdd_ip" if levels[net] else "0")
            else:
                ports.append(nets.get(net, net))
        lines.append(" ".join([words[0]] + ports + [words[-1]]))
    lines += ["* receiver loads, one divider input each",
              "Ninp ckpad ck vdd_ip vdd_ip pmos_lvt nfin=2 l=20n",
              "Ninn ckpad ck 0 0 nmos_lvt nfin=2 l=20n",
              "* up and dn reach only the pump's gates here, and at ff_cold Newton fails on them without 1 Gohm",
              ".option rshunt=1e9",
              ".control",
              "op",
              'echo "ourquad: op done"',
              "print all",
              ".endc",
              ".end"]
    folder = setup.folder / f"bias_{vq:.4f}_r{range_code}_b{band:02d}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run("\n".join(lines) + "\n", folder, name="bias", header=setup.header, netlist=setup.netlist,
                     expect="op")
    sources = {"vq", "vdd_ip", "mid_source", "ckp", "ckn", "ckpad", *RING_NODES}
    values = {}
    for node, value in re.findall(r"^([a-z_][\w.]*) = (\S+)$", text, re.MULTILINE | re.IGNORECASE):
        if node.lower() not in sources:
            values[node.lower()] = float(value)
    if not values:
        raise BenchError(f"the bias operating point printed no node voltage; see {folder / 'bias.log'}")

    # Check the reset delay has run out, so a run that starts in lock is not held in reset
    if values.get("ring_rst", vdd) > 0.1 * vdd:
        raise BenchError(f"ring_rst is {values.get('ring_rst', float('nan')):.3f} V at the bias operating point "
                         f"with en high, so the ring would start in reset; see {folder / 'bias.log'}")
    return values


def chunks(items, size):
    return [items[start:start + size] for start in range(0, len(items), size)]


def control_wave(vdd, intervals, edge=EDGE):
    """Return a pwl source that is high over each (start, stop) interval, with real edges."""
    points = [(0.0, 0.0)]
    for start, stop in intervals:
        if start <= 0:
            points = [(0.0, vdd)]
        else:
            points += [(start, 0.0), (start + edge, vdd)]
        if stop is not None:
            points += [(stop, vdd), (stop + edge, 0.0)]
    return "pwl(" + " ".join(f"{time:.6e} {level:g}" for time, level in points) + ")"


def inverter_pair(name, source, middle, output):
    """Return two kit inverters in a row, the bench's logic-like driver from a source to a control net."""
    return [f"N{name}_p1 {middle} {source} vdd_load vdd_load pmos_lvt nfin=2 l=20n",
            f"N{name}_n1 {middle} {source} 0 0 nmos_lvt nfin=2 l=20n",
            f"N{name}_p2 {output} {middle} vdd_load vdd_load pmos_lvt nfin=2 l=20n",
            f"N{name}_n2 {output} {middle} 0 0 nmos_lvt nfin=2 l=20n"]


def start_levels(bias, vdd, ring_nodes=True):
    """Return the deck nodes that the preset start sets from the bias operating point, with their levels,
    the ring's preset included unless ring_nodes is false."""
    levels = {}
    for node, value in bias.items():
        if "#" in node or node in START_SKIPPED:
            continue
        if node in START_NETS or node.startswith(START_BLOCKS):
            levels[f"xdut.{node}"] = value
    missing = [node for node in START_CLAMPS if f"xdut.{node}" not in levels]
    if missing:
        raise BenchError(f"the bias operating point has no value for the clamped nodes {', '.join(missing)}")
    if ring_nodes:
        levels |= {f"xdut.{node}": value for node, value in ring_preset(vdd).items()}
    levels |= {f"xdut.{node}": vdd / 2 for node in START_AVERAGES}
    return levels


def start_clamps(levels, vdd):
    """Return the deck lines of the start clamps, kit switches from the operating-point levels."""
    lines = ["* start clamps, closed until the references have taken the first step's charge, from a logic-like",
             "* driver. Each level then follows its node, so the open switch passes no leakage.",
             f"Vclamp clamp_source 0 {control_wave(vdd, [(0.0, START_CLAMP_OPEN)])}",
             *inverter_pair("clamp", "clamp_source", "clamp_off", "clamp_on")]
    for node, fingers in START_CLAMPS.items():
        net, label = f"xdut.{node}", node.replace(".", "_")
        lines.append(f"Bclamp_{label} clamp_{label} 0 v = time < {START_CLAMP_OPEN:.6e} ? {levels[net]:.6f} : v({net})")
        for finger in range(fingers):
            lines.append(f"Nclamp_{label}_n{finger} {net} clamp_on clamp_{label} 0 nmos_lvt nfin=4 l=20n")
            lines.append(f"Nclamp_{label}_p{finger} {net} clamp_off clamp_{label} vdd_load pmos_lvt nfin=4 l=20n")
    return lines


def deck(setup, title, range_code, band, trims, injen, vq_start, stop, release, ring_release, held_from=None,
         vq_steps=(), saves=(), ring_nodes=True):
    """Return the whole deck's text.

    The bench switch ties vq to vq_start, and to each (time, level) of
    vq_steps from its time on, with the pump held, until release. The deck
    starts from the bias operating point with the start clamps; saves are
    further vectors written to the waves. ring_nodes false leaves the ring's
    nodes out of the preset start, for a top whose ring drives them itself.
    """
    if ring_release < START_CLAMP_OPEN + 0.5e-9:
        raise BenchError(f"the ring is released at {ring_release * 1e9:.2f} ns, too soon after the start clamps "
                         f"open at {START_CLAMP_OPEN * 1e9:.2f} ns")
    times = [0.0] + [moment for moment, _ in vq_steps]
    if any(later <= earlier + EDGE for earlier, later in zip(times, times[1:])) or (vq_steps and times[-1] >= release):
        raise BenchError(f"the vq steps at {[round(moment * 1e9, 3) for moment in times[1:]]} ns must rise by more "
                         f"than an edge and end before the release at {release * 1e9:.2f} ns")
    vdd = setup.vdd
    levels = {"en": True, "injen": injen, "qrst": False, "sel0": False, "sel1": False, "sel2": False,
              "chop": False, "mon_sel0": False, "mon_sel1": False, "cmp_clk": False}
    levels |= {f"dac{k}": k == 7 for k in range(8)}
    levels |= range_levels(range_code) | thermometer(band) | trim_bits(trims)
    nets = {"ckp": "ckp", "ckn": "ckn", "i": "i", "q": "q", "ib": "ib", "qb": "qb",
            "qhold": "qhold", "cmp_outp": "cmp_outp", "cmp_outn": "cmp_outn",
            "clk_ring": "clk_ring", "clk_ref": "clk_ref", "vq": "vq_test", "kick": "kick", "vdd": "vdd_ip", "vss": "0"}
    connections = []
    for port in top_ports():
        if port in nets:
            connections.append(nets[port])
        elif port in levels:
            connections.append("vdd_ip" if levels[port] else "0")
        else:
            raise BenchError(f"top port {port} has no connection in the loop bench")
    period = 1 / FORWARDED_HZ

    # Start the receivers' coupling capacitors charged to the sources' first level, pads included
    bias = bias_point(setup, vq_start, range_code, band)
    ics = {"xrxp.g": bias["xrxp.g"] - 0.2, "xrxn.g": bias["xrxn.g"] + 0.2}
    low, high = vdd / 2 - 0.2, vdd / 2 + 0.2
    intervals = [(0.0, release)] + ([(held_from, None)] if held_from is not None else [])
    saved = " ".join(RUN_VECTORS + tuple(saves))
    points = [(0.0, vq_start)]
    for moment, level in vq_steps:
        points += [(moment, points[-1][1]), (moment + EDGE, level)]
    preset_wave = "pwl(" + " ".join(f"{moment:.6e} {level:.5f}" for moment, level in points) + ")"

    # Start from the bias operating point
    preset = start_levels(bias, vdd, ring_nodes)
    lines = [f"* {title}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT}/circuits/ourquad.sp",
             f".include {ROOT}/benches/loads/sampler.sp",
             "",
             "* supplies, the IP's own measured for power",
             f"Vdd_ip vdd_ip 0 {vdd}",
             f"Vdd_load vdd_load 0 {vdd}",
             "",
             "* forwarded clock, 50 ohm legs with pad capacitance",
             f"Vckp ckp_source 0 pulse({low} {high} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
             f"Vckn ckn_source 0 pulse({high} {low} 0 {EDGE} {EDGE} {period / 2 - EDGE:.6e} {period:.6e})",
             "Rckp ckp_source ckp 50",
             "Rckn ckn_source ckn 50",
             "Cpadp ckp 0 50f",
             "Cpadn ckn 0 50f",
             "",
             "* quadrature hold from a logic-like driver",
             f"Vhold hold_source 0 {control_wave(vdd, intervals)}",
             *inverter_pair("hold", "hold_source", "hold_mid", "qhold"),
             "",
             "* vq bench switch, closed while the pump holds, driven from the same source",
             *inverter_pair("switch", "hold_source", "switch_off", "switch_on"),
             "* one fin each, so the open switch adds little to Cq",
             "Nswitch_n vq_test switch_on vq_level 0 nmos_lvt nfin=1 l=20n",
             "Nswitch_p vq_test switch_off vq_level vdd_load pmos_lvt nfin=1 l=20n",
             "",
             "* switch level: the preset until release, then vq's own average over about 2 ns",
             "* Once the switch closes again, vq and its average hold each other, so vq stays at",
             "* the settled value it had; the averager is bench instrumentation, read through Esense.",
             "Esense vq_copy 0 vq_test 0 1",
             f"Raverage vq_copy vq_average {AVERAGE_TAU / 1e-12:.0f}",
             "Caverage vq_average 0 1p",
             f"Vpreset vq_preset 0 {preset_wave}",
             f"Blevel vq_level 0 v = time < {release:.6e} ? v(vq_preset) : v(vq_average)",
             "",
             "* ring reset through the bias's kick input until ring_release, from a logic-like driver",
             f"Vkick kick_source 0 {control_wave(vdd, [(0.0, ring_release)])}",
             *inverter_pair("kick", "kick_source", "kick_mid", "kick"),
             "",
             *start_clamps(preset, vdd),
             "",
             "* IP",
             "Xdut " + " ".join(connections) + " ourquad",
             "",
             "* lane samplers",
             "Xsample_i i vdd_load 0 sampler",
             "Xsample_q q vdd_load 0 sampler",
             "Xsample_ib ib vdd_load 0 sampler",
             "Xsample_qb qb vdd_load 0 sampler",
             "",
             "* start from the operating point of the bias, skew, pump and ring, vq at its first level",
             *(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in chunk)
               for chunk in chunks(list(preset.items()), 8)),
             f".ic v(vq_test)={vq_start:.5f} v(vq_average)={vq_start:.5f}",
             "* Start the bias's reset delay run out, so kick alone sets the ring's reset and the deck",
             "* does not spend the delay's 30 to 70 ns of whole-deck time with the ring held.",
             f".ic v(xdut.xbias.dly)={vdd}",
             ".ic " + " ".join(f"v(xdut.{node})={value:.5f}" for node, value in ics.items()),
             f".ic v(ckp)={low:.5f} v(ckn)={high:.5f} v(ckp_source)={low:.5f} v(ckn_source)={high:.5f}",
             ".option method=trap",
             ".control",
             f"save {saved}",
             f"tran {STEP} {stop:.6e} 0 {STEP} uic",
             'echo "ourquad: tran done"',
             "rusage everything",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata waves.txt {saved}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# One run

class Run:
    def __init__(self, setup, name, text, stop, saves=(), kind="the whole deck"):
        self.name = name
        self.folder = setup.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        log(f"{name}: {stop * 1e9:.1f} ns of {kind} in {self.folder}")
        started = time.monotonic()
        gate = ring.PROCESSES["limit"]
        with gate or contextlib.nullcontext():
            output = spice.run(text, self.folder, name="deck", header=setup.header, netlist=setup.netlist,
                               retry_fine=True)
        self.wall = time.monotonic() - started
        self.instances = deck_instances(text)
        self.instance_ns = self.instances * stop * 1e9

        # Refuse a start that names a node the deck lacks, which ngspice only warns about
        ignored = re.findall(r"on non-existent node - (\S+)", output)
        if ignored:
            raise BenchError(f"{name}: ngspice ignored the initial level of {', '.join(sorted(set(ignored)))}; "
                             f"see {self.folder / 'deck.log'}")
        match = re.search(r"^Total analysis time \(seconds\) = (\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: ngspice printed no analysis time; see {self.folder / 'deck.log'}")
        self.seconds = float(match.group(1))
        setup.deck_seconds += self.seconds
        setup.deck_ns += stop * 1e9
        setup.deck_instance_ns += self.instance_ns
        waves = measure.read_wrdata(self.folder / "waves.txt", list(RUN_VECTORS + tuple(saves)))
        self.waves = waves
        self.time = waves["time"]
        if self.time[-1] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: the run ended at {self.time[-1] * 1e9:.4f} ns, short of {stop * 1e9:.4f} ns; "
                             f"see {self.folder / 'deck.log'}")
        self.edges = measure.output_edges(self.time, {phase: waves[f"v({PHASE_NETS[phase]})"] for phase in PHASES},
                                          setup.vdd)
        self.clock = measure.crossings(self.time, waves["v(xdut.ck)"], setup.vdd / 2, "rise")
        self.current = -waves["i(vdd_ip)"]
        self.vq = waves["v(vq_test)"]
        self.stop = stop
        log(f"{name}: {self.seconds:.0f} s of analysis, {self.wall:.0f} s of wall time, {self.instances} instances, "
            f"{self.instance_ns:.0f} instance-ns")

    def mean_vq(self, window):
        inside = (self.time >= window[0]) & (self.time <= window[1])
        if not np.any(inside):
            raise BenchError(f"{self.name}: no vq sample in {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
        return float(np.mean(self.vq[inside]))

    def last_cycles(self, window, cycles):
        """Return the first and last I rising edge of the last cycles in the window."""
        rises = self.edges["I"].rise
        inside = rises[(rises >= window[0]) & (rises <= window[1])]
        if len(inside) < cycles + 1:
            raise measure.MeasurementError(f"{self.name}: {max(len(inside) - 1, 0)} cycles of I between "
                                           f"{window[0] * 1e9:.2f} and {window[1] * 1e9:.2f} ns, {cycles} needed")
        return inside[-(cycles + 1)], inside[-1]


# Calibration

def pick_state(bench, core):
    """Return range, band and the parked frequencies measured, by the range and band search's own rule."""
    state, measured = ring.search_state(bench, FORWARDED_HZ / 2, core)
    for key, hertz in sorted(measured.items()):
        log(f"state: range {key[0]} band {key[1]:2d} parked at {hertz / 1e9:.4f} GHz")
    return state, measured


def duty_trims(code):
    """Return the (rise, fall) trims of a signed duty code, as the logic maps them."""
    magnitude = abs(code)
    half_down, half_up = magnitude // 2, (magnitude + 1) // 2
    if code >= 0:
        rise, fall = TRIM_BASE - half_down, TRIM_BASE + half_up
    else:
        rise, fall = TRIM_BASE + half_up, TRIM_BASE - half_down
    return min(rise, TRIM_MAX), min(fall, TRIM_MAX)


def code_of(trims):
    for code in range(-(1 << CODE_BITS - 1), 1 << CODE_BITS - 1):
        if duty_trims(code) == tuple(trims):
            return code
    raise BenchError(f"trims {trims} are not a duty code's")


def duty_search(duty_at):
    """Return the signed code that the duty loop's successive approximation finds, and whether it
    ends at either end of its range or of the trims.

    duty_at(code) gives the phase's duty in percent at a code. A bit is kept
    while the duty is below 50%, the average then being below the mid-rail
    reference. The chopped second search gives the same code with an ideal
    comparator, so their mean is that code.
    """
    kept = 0
    for bit in reversed(range(CODE_BITS)):
        trial = kept | 1 << bit
        if duty_at(trial - (1 << CODE_BITS - 1)) < 50.0:
            kept = trial
    code = kept - (1 << CODE_BITS - 1)
    rise, fall = duty_trims(code)
    at_end = kept in (0, (1 << CODE_BITS) - 1) or rise in (0, TRIM_MAX) or fall in (0, TRIM_MAX)
    return code, at_end


def trims_from_duty(percent, trims, rise_steps, fall_steps, period):
    """Return the duty loop's trims for each phase from its duty measured at the given trims.

    A trim delays its edge by its step per code, so the duty at other trims
    follows from the measured one and the block steps.
    """
    for name, table in (("duty", percent), ("trims", trims), ("rise steps", rise_steps), ("fall steps", fall_steps)):
        missing = [phase for phase in PHASES if phase not in table]
        if missing:
            raise BenchError(f"no {name} for {', '.join(missing)}")
    for phase in PHASES:
        values = (percent[phase], rise_steps[phase], fall_steps[phase], *trims[phase])
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise BenchError(f"{phase}: duty, trims and steps must be finite numbers, got {values}")
    if not (math.isfinite(period) and period > 0):
        raise BenchError(f"period {period!r} is not a positive time")
    found, ends = {}, []
    for phase in PHASES:
        rise_now, fall_now = trims[phase]

        def duty_at(code, phase=phase, rise_now=rise_now, fall_now=fall_now):
            rise, fall = duty_trims(code)
            moved = (fall - fall_now) * fall_steps[phase] - (rise - rise_now) * rise_steps[phase]
            return percent[phase] + 100 * moved / period

        code, at_end = duty_search(duty_at)
        found[phase] = duty_trims(code)
        if at_end:
            ends.append(phase)
    return found, ends


def code_moves(found, trims):
    return {phase: code_of(found[phase]) - code_of(trims[phase]) for phase in PHASES}


def trims_text(trims):
    return ", ".join(f"{phase} {trims[phase][0]}/{trims[phase][1]}" for phase in PHASES)


def converged_trims(curve, balance, rise_steps, fall_steps):
    """Return the trims found at the XOR's balance and found again at each new balance until no code moves by
    more than one, the balance they lead to, the phases whose search ends at its range's end, and whether the
    codes converged.

    The curve deck ran at the base trims, and a trim moves its edge by its
    block step, so the duty and the balance at other trims follow from the
    curve without another run.
    """
    for name, table in (("rise steps", rise_steps), ("fall steps", fall_steps)):
        missing = [phase for phase in PHASES if phase not in table]
        if missing:
            raise BenchError(f"no {name} for {', '.join(missing)}")
    period = curve.period
    trims, here = BASE_TRIMS, balance
    for number in range(1, TRIM_ROUNDS + 1):
        here = curve.balance_with(balance, settle.trim_moves(trims, BASE_TRIMS, rise_steps, fall_steps))
        found, ends = trims_from_duty(curve.duty_at(here), BASE_TRIMS, rise_steps, fall_steps, period)
        moves = code_moves(found, trims)
        log(f"trims round {number}: balance {here:.4f} V, trims {trims_text(found)}, codes moved "
            + ", ".join(f"{phase} {move:+d}" for phase, move in moves.items()))
        trims = found
        if number > 1 and all(abs(move) <= 1 for move in moves.values()):
            here = curve.balance_with(balance, settle.trim_moves(trims, BASE_TRIMS, rise_steps, fall_steps))
            return trims, here, ends, True
    return trims, here, ends, False


# Skew curve from one whole deck

CURVE_OFFSETS = (-0.2, -0.1, 0.0, 0.1, 0.2)
CURVE_LOCK = 4e-9
LEVEL_SETTLE = 1.5e-9
LEVEL_CYCLES = 8
TRIM_ROUNDS = 6
BASE_TRIMS = {phase: (TRIM_BASE, TRIM_BASE) for phase in PHASES}
DETECTOR_NETS = ("v(xdut.up)", "v(xdut.dn)")
RING_NODES = ("a_p", "a_n", "b_p", "b_n")
RING_VECTORS = tuple(f"v(xdut.{node})" for node in RING_NODES)
# The bench switch may take vq this close to either rail, beyond the curve's levels
PRESET_RAIL_MARGIN = 0.05


def curve_schedule(vdd, ring_release):
    """Return the curve deck's vq levels, the steps that set them, each level's window and the stop."""
    period = 2 / FORWARDED_HZ
    levels = [vdd / 2 + offset for offset in CURVE_OFFSETS]
    steps, windows = [], []
    moment = ring_release + CURVE_LOCK
    for number, level in enumerate(levels):
        begin = moment
        if number:
            steps.append((moment, level))
            begin += LEVEL_SETTLE
        end = begin + (LEVEL_CYCLES + 1.5) * period
        windows.append((begin, end))
        moment = end
    return levels, steps, windows, moment


def curve_run(bench, state, ring_release):
    """Run the curve deck: the ring locked, the pump held, and the bench switch stepping vq through its levels."""
    levels, steps, windows, stop = curve_schedule(bench.vdd, ring_release)
    saves = DETECTOR_NETS + RING_VECTORS
    text = deck(bench, "Skew curve, vq stepped with the pump held", *state, BASE_TRIMS, True, levels[0], stop,
                stop, ring_release, vq_steps=steps, saves=saves)
    run = Run(bench, "curve", text, stop, saves=saves)
    return run, levels, windows


def curve_levels(bench, run, levels, windows):
    """Return the curve's levels read from the curve deck, leaving out any level that can't be read."""
    found = []
    for vq, window in zip(levels, windows):
        try:
            quadrature = measure.quadrature(run.edges, window, LEVEL_CYCLES)
            duty = measure.duty(run.edges, window, LEVEL_CYCLES).percent
            period = measure.mean_period(run.edges, window, LEVEL_CYCLES)
            first, last = run.last_cycles(window, LEVEL_CYCLES)
            try:
                up = settle.high_fraction(run.time, run.waves["v(xdut.up)"], bench.vdd / 2, (first, last))
                dn = settle.high_fraction(run.time, run.waves["v(xdut.dn)"], bench.vdd / 2, (first, last))
                detector = 100 * (up - dn)
            except settle.FitError as error:
                log(f"curve: vq {vq:.4f} V: detector duty not read ({error})")
                up = dn = detector = None
            lock = measure.lock(run.edges, run.clock, window, LEVEL_CYCLES)
        except measure.MeasurementError as error:
            log(f"curve: vq {vq:.4f} V not read: {error}")
            continue
        level = settle.Level(vq, quadrature.deviations, duty, period, detector)
        found.append(level)
        centre = settle.centre_error(quadrature.deviations, duty, period)
        log(f"curve: vq {vq:.4f} V, {lock.ratio_error_ppm:+.1f} ppm, drift {lock.drift * 1e12:.2f} ps, rising I-Q "
            f"{quadrature.deviations['I-Q'] * 1e12:+.3f} ps, centre error {centre * 1e12:+.3f} ps, duty "
            + ", ".join(f"{phase} {value:.2f}%" for phase, value in duty.items())
            + ("" if detector is None else f", detector up {up * 100:.2f}% dn {dn * 100:.2f}%"))
    return found


def curve_figures(figures, curve, balance):
    """Print the curve's gain at the balance, its sign and spread, and its reach over the levels."""
    gain = curve.gain(balance, "error")
    low, high = curve.reach(balance, "centre")
    rise_low, rise_high = curve.reach(balance, "rise")
    figures.values["curve_gain_ps_per_v"] = gain * 1e12
    figures.values["curve_reach_low_ps"] = low * 1e12
    figures.values["curve_reach_high_ps"] = high * 1e12
    log(f"curve: centre-error gain {gain * 1e12:+.2f} ps/V at the balance, one sign over the levels: "
        f"{curve.one_sign('error')}, largest over smallest segment gain {curve.gain_ratio('error'):.2f}; "
        f"I-to-Q centre reach {low * 1e12:+.2f} and {high * 1e12:+.2f} ps, rising-edge reach "
        f"{rise_low * 1e12:+.2f} and {rise_high * 1e12:+.2f} ps at {curve.vq[0]:.3f} and {curve.vq[-1]:.3f} V")


def ring_cycle_of(bench, run, window):
    """Return one cycle of the ring nodes from the curve deck and its start, for the behavioural ring."""
    rises = measure.crossings(run.time, run.waves["v(xdut.a_p)"], bench.vdd / 2, "rise")
    inside = rises[(rises >= window[0]) & (rises <= window[1] - 2 / FORWARDED_HZ)]
    if not len(inside):
        raise BenchError(f"no rising crossing of a_p in {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    nodes = {node: run.waves[f"v(xdut.{node})"] for node in RING_NODES}
    return settle.ring_cycle(run.time, nodes, float(inside[-1]), 2 / FORWARDED_HZ), float(inside[-1])


# Figures

def clipped(edges, stop):
    return {name: measure.Edges(edge.rise[edge.rise <= stop], edge.fall[edge.fall <= stop])
            for name, edge in edges.items()}


class Figures:
    """Collect each figure, or the reason it could not be measured."""

    def __init__(self):
        self.values, self.missing = {}, {}

    def take(self, name, compute):
        try:
            self.values[name] = compute()
        except (measure.MeasurementError, BenchError) as error:
            self.missing[name] = str(error)
            log(f"{name} not measured: {error}")

    def report(self):
        for name in FIGURES:
            if name in self.values:
                print(f"{name} = {self.values[name]:.6g}", flush=True)
        for name in FIGURES:
            if name in self.missing:
                log(f"{name} not printed: {self.missing[name]}")
        for name, value in self.values.items():
            if name not in FIGURES:
                print(f"{name} = {value:.6g}", flush=True)


def closed_figures(bench, run, release, held_from, model_tau, settled_run=False):
    """Return the run's figures; a settled run takes no step and no time constant.

    model_tau is a function that returns the model's time constant or raises BenchError.
    """
    figures = Figures()
    running = (release, held_from)
    edges = clipped(run.edges, held_from)

    # Lock, read as unlocked when I has no 64 cycles to judge
    def locked():
        try:
            lock = measure.lock(edges, run.clock, running, WINDOW_CYCLES)
        except measure.MeasurementError as error:
            log(f"lock: {error}, so the loop is not locked")
            return 0
        log(f"lock: period ratio {lock.ratio_error_ppm:+.1f} ppm, drift {lock.drift * 1e12:.3f} ps")
        return int(lock.locked)

    figures.take("locked", locked)

    # Step over the cycles before release, only from a ring locked there
    def step():
        before = measure.lock(edges, run.clock, (0.0, release), STEP_CYCLES)
        log(f"before release: period ratio {before.ratio_error_ppm:+.1f} ppm, drift {before.drift * 1e12:.3f} ps "
            f"over {STEP_CYCLES} cycles")
        if abs(before.ratio_error_ppm) > STEP_LOCK_PPM:
            raise BenchError(f"the ring's period over the {STEP_CYCLES} cycles before release is "
                             f"{before.ratio_error_ppm:+.0f} ppm off twice the clock's, so it was not locked at "
                             "the preset and the step means nothing")
        value = measure.quadrature_step(edges, release, STEP_CYCLES)
        log(f"I-to-Q spacing {value * 1e12:+.3f} ps off a quarter period over the "
            f"{STEP_CYCLES} cycles before release")
        return abs(value) * 1e12

    if not settled_run:
        figures.take("quad_step_ps", step)

    quadrature = {}

    def quad_error():
        quadrature["running"] = measure.quadrature(edges, running, WINDOW_CYCLES)
        log("spacing deviations, loop running: " + ", ".join(
            f"{name} {value * 1e12:+.3f} ps" for name, value in quadrature["running"].deviations.items()))
        return quadrature["running"].error * 1e12

    figures.take("quad_error_ps", quad_error)

    duties = {}

    def duty(kind):
        if "running" not in duties:
            duties["running"] = measure.duty(edges, running, WINDOW_CYCLES)
            log("duty: " + ", ".join(f"{name} {value:.3f}%" for name, value in duties["running"].percent.items()))
        return duties["running"].low if kind == "low" else duties["running"].high

    figures.take("duty_min_pct", lambda: duty("low"))
    figures.take("duty_max_pct", lambda: duty("high"))
    figures.take("phase_order_ok", lambda: int(measure.phase_order(edges, running, WINDOW_CYCLES)))

    # Power and vq over the running window's last cycles, or its last 16 ns without them
    def power():
        try:
            window = run.last_cycles(running, WINDOW_CYCLES)
        except measure.MeasurementError as error:
            window = (held_from - WINDOW_CYCLES * 2 / FORWARDED_HZ, held_from)
            log(f"power: {error}, so it is taken over {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
        figures.values["vq_settled_v"] = run.mean_vq(window)
        log(f"vq settled at {figures.values['vq_settled_v']:.4f} V over the window")
        return measure.power(run.time, run.current, bench.vdd, window) * 1e3

    figures.take("power_mw", power)

    # Time constant against the model's
    def agreement():
        tau = measure.settling_time_constant(edges, release, WINDOW_CYCLES)
        figures.values["tau_transistor_ns"] = tau * 1e9
        theirs = model_tau()
        figures.values["tau_model_ns"] = theirs * 1e9
        log(f"settling time constant: transistors {tau * 1e9:.3f} ns, model {theirs * 1e9:.3f} ns")
        return abs(theirs - tau) / tau * 100

    if not settled_run:
        figures.take("model_settle_error_pct", agreement)

    # Ripple check, vq held at its settled value against the loop running
    def held():
        window = (held_from + HELD_SETTLE, run.stop)
        result = measure.quadrature(run.edges, window, HELD_CYCLES)
        first, last = run.last_cycles(window, HELD_CYCLES)
        log(f"vq held at {run.mean_vq((first, last)):.4f} V: spacing deviations " + ", ".join(
            f"{name} {value * 1e12:+.3f} ps" for name, value in result.deviations.items()))
        quadrature["held"] = result
        return result.error * 1e12

    figures.take("quad_error_held_ps", held)

    def ripple_shift():
        if "running" not in quadrature or "held" not in quadrature:
            raise BenchError("needs both the running and the held quadrature")
        return max(abs(quadrature["running"].deviations[name] - quadrature["held"].deviations[name])
                   for name in measure.SPACINGS) * 1e12

    figures.take("ripple_quad_shift_ps", ripple_shift)
    return figures


def held_duty(run, held_from):
    """Return each phase's duty over the held window, where vq sits at its settled value."""
    return measure.duty(run.edges, (held_from + HELD_SETTLE, run.stop), HELD_CYCLES).percent


# Cost

def subcircuits():
    cells = {}
    for path in list((ROOT / "circuits").glob("*.sp")) + list((ROOT / "benches" / "loads").glob("*.sp")):
        text = path.read_text().replace("\n+", " ")
        for name, inner in re.findall(r"^\.subckt (\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
            cells[name] = inner
    return cells


def deck_instances(text):
    """Return the element instances (N, R, C and B) in a deck, through its subcircuits."""
    text = text.replace("\n+", " ")
    cells = subcircuits()
    for name, inner in re.findall(r"^\.subckt (\S+).*?\n(.*?)^\.ends", text, re.MULTILINE | re.DOTALL):
        cells[name] = inner
    top = re.sub(r"^\.subckt .*?^\.ends.*?$", "", text, flags=re.MULTILINE | re.DOTALL)
    top = top.split("\n.control")[0]

    def count(body):
        total = 0
        for line in body.splitlines():
            kind = line[:1].upper()
            if kind in ("N", "R", "C", "B"):
                total += 1
            elif kind == "X":
                name = line.split()[-1]
                if name not in cells:
                    raise BenchError(f"subcircuit {name} is not defined")
                total += count(cells[name])
        return total
    return count(top)


class Ledger:
    """Each step's instance-ns, analysis seconds and wall time."""

    def __init__(self):
        self.steps = {}
        self.lock = threading.Lock()

    def add(self, step, instance_ns, seconds, wall):
        with self.lock:
            entry = self.steps.setdefault(step, [0.0, 0.0, 0.0])
            entry[0] += instance_ns
            entry[1] += seconds
            entry[2] = max(entry[2], wall)
        log(f"cost: {step}: {instance_ns:.0f} instance-ns, {seconds:.0f} s of analysis, {wall:.0f} s of wall time")

    def run(self, step, run, moment):
        self.add(step, run.instance_ns, run.seconds, time.monotonic() - moment)

    def report(self, started):
        total_ns = sum(entry[0] for entry in self.steps.values())
        total_s = sum(entry[1] for entry in self.steps.values())
        log(f"cost: bench total {total_ns:.0f} instance-ns, {total_s:.0f} s of analysis, "
            f"{time.monotonic() - started:.0f} s of wall time")


# Two-run form

TEN_CYCLES = 10
REF_DIVIDE = 16
COMPARE_CYCLES = 4
RUN_LOCK = 4e-9
B_SETTLE = 1e-9
SETTLE_FINAL_CYCLES = 16
SETTLE_CELLS = ("rx", "bias", "skew", "qdelay", "buf", "qdet", "qpump", "duty_det", "mon_xor")
# Divider stages whose inputs are the outputs or the clock, kept as loads
SETTLE_DIVIDERS = ("xring_div2", "xref_div2", "xdummy_q", "xdummy_ib", "xdummy_qb", "xdummy_ckb")


def settle_subcircuit(cycle, start):
    """Return the settling run's top: the top netlist's blocks the loop runs through, around the behavioural
    ring, with the outputs' own loads."""
    text = (ROOT / "circuits" / "ourquad.sp").read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt ourquad\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL).group(1).splitlines()
    ports = body[0].split()
    kept = []
    for line in body[1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0][:1] in "xX" and (words[-1] in SETTLE_CELLS or words[0].lower() in SETTLE_DIVIDERS):
            kept.append(line)
    nets = {net for line in kept for net in line.split()[1:-1]} | set(RING_NODES)
    wires = [line for line in body[1:] if line.lower().startswith("cw_") and line.split()[1] in nets]
    used = {net for line in kept + wires for net in line.split()[1:]}
    idle = [f"Ridle_{port} {port} vss 1e9" for port in ports if port not in used and port not in ("vdd", "vss")]
    lines = [settle.behavioural_ring(cycle, FORWARDED_HZ / 2, start),
             ".subckt ourquad_settle " + " ".join(ports),
             "Xring " + " ".join(cycle) + " vdd vss behavioural_ring"] + kept + wires + idle + [".ends ourquad_settle"]
    return "\n".join(lines) + "\n"


def settle_deck(bench, state, trims, cycle, start, vq_preset, release, ring_release, stop):
    """Return the settling run's deck: the whole deck's supplies, clock, hold and bench switch around the
    settling top, started as the whole deck is, with the behavioural ring running from the start."""
    text = deck(bench, "Settling run around the behavioural ring", *state, trims, True, vq_preset, stop, release,
                ring_release, ring_nodes=False)
    out = []
    for line in text.splitlines():
        if line.startswith("Vkick "):
            line = "Vkick kick_source 0 0"
        elif line.startswith("Xdut "):
            line = line[:-len(" ourquad")] + " ourquad_settle"
        elif line.startswith(".include") and "circuits/ourquad.sp" in line:
            line = settle_subcircuit(cycle, start).rstrip("\n")
        out.append(line)
    return "\n".join(out) + "\n"


def window_error(edges, start, cycles):
    """Return the mean I-to-Q rising deviation over cycles from the first I rise after start."""
    rises = edges["I"].rise
    bounds = rises[rises >= start][:cycles + 1]
    if len(bounds) < cycles + 1:
        raise measure.MeasurementError(f"{max(len(bounds) - 1, 0)} cycles after {start * 1e9:.3f} ns, {cycles} needed")
    return measure.quadrature_step(edges, bounds[-1], cycles)


def ten_cycle_figures(bench, figures, settling, result, vq_one):
    """Print the ten-cycle run's counts and its correction against the settling run's over the same time."""
    run, a_release, a_stop = result
    for name, vector in (("clk_ref_count", "v(clk_ref)"), ("clk_ring_count", "v(clk_ring)")):
        def count(vector=vector):
            rises = measure.crossings(run.time, run.waves[vector], bench.vdd / 2, "rise")
            return int(np.count_nonzero((rises > a_release) & (rises <= a_stop)))
        figures.take(name, count)
    if "clk_ref_count" in figures.values and "clk_ring_count" in figures.values:
        log(f"ten-cycle run: {figures.values['clk_ref_count']} clk_ref and {figures.values['clk_ring_count']} clk_ring "
            f"rising edges after release, {'equal' if figures.values['clk_ref_count'] == figures.values['clk_ring_count'] else 'not equal'}")

    def correction():
        start = window_error(run.edges, a_release, COMPARE_CYCLES)
        end = measure.quadrature_step(run.edges, a_stop, COMPARE_CYCLES)
        vq_start = run.mean_vq((a_release, a_release + COMPARE_CYCLES * 2 / FORWARDED_HZ))
        vq_stop = run.mean_vq((a_stop - COMPARE_CYCLES * 2 / FORWARDED_HZ, a_stop))
        span = a_stop - a_release
        log(f"ten-cycle run: I-to-Q {start * 1e12:+.3f} ps after release, {end * 1e12:+.3f} ps at the end; "
            f"vq {vq_start:.4f} to {vq_stop:.4f} V (preset {vq_one:.4f} V)")
        rises = settling.edges["I"].rise
        origin = rises[rises >= settling.one_tau]
        s_vq = None
        if len(origin):
            s_start = window_error(settling.edges, origin[0], COMPARE_CYCLES)
            last = min(origin[0] + span, settling.stop)
            s_end = measure.quadrature_step(settling.edges, last, COMPARE_CYCLES)
            s_vq = (settling.mean_vq((origin[0], origin[0] + COMPARE_CYCLES * 2 / FORWARDED_HZ)),
                    settling.mean_vq((last - COMPARE_CYCLES * 2 / FORWARDED_HZ, last)))
            log(f"settling run over the same time from one time constant: I-to-Q {s_start * 1e12:+.3f} to "
                f"{s_end * 1e12:+.3f} ps, vq {s_vq[0]:.4f} to {s_vq[1]:.4f} V")
        falling = abs(end) < abs(start)
        same_way = s_vq is not None and (vq_stop - vq_start) * (s_vq[1] - s_vq[0]) > 0
        log(f"ten-cycle run: the error {'falls' if falling else 'does not fall'} and vq moves "
            f"{(vq_stop - vq_start) * 1e3:+.1f} mV, {'the same way as' if same_way else 'not as'} in the settling run")
        return int(falling and same_way)

    figures.take("ten_cycle_correction_ok", correction)


def two_run_form(bench, plan, ledger, model_tau):
    """Make the settling run and the two whole-deck runs beside it, and return the figures."""
    state, trims, ring_release = plan["state"], plan["trims"], plan["ring_release"]
    period = 2 / FORWARDED_HZ
    figures = Figures()
    release = ring_release + HOLD
    stop = release + SETTLE_TAUS * plan["tau"] + SETTLE_MARGIN + (SETTLE_FINAL_CYCLES + 2) * period

    # Settling run around the behavioural ring
    moment = time.monotonic()
    settling = Run(bench, "settling", settle_deck(bench, state, trims, plan["cycle"], plan["cycle_start"],
                                                  plan["vq_preset"], release, ring_release, stop),
                   stop, kind="the settling deck")
    ledger.run("settling run", settling, moment)

    def settling_step():
        value = measure.quadrature_step(settling.edges, release, STEP_CYCLES)
        log(f"settling run: I-to-Q spacing {value * 1e12:+.3f} ps off a quarter period over the {STEP_CYCLES} "
            "cycles before release")
        return abs(value) * 1e12

    figures.take("quad_step_ps", settling_step)
    taus = {}
    try:
        taus["transistor"] = measure.settling_time_constant(settling.edges, release, SETTLE_FINAL_CYCLES)
        figures.values["tau_transistor_ns"] = taus["transistor"] * 1e9
        log(f"settling run: time constant {taus['transistor'] * 1e9:.3f} ns")
    except measure.MeasurementError as error:
        log(f"settling run: no time constant: {error}")
    settling.one_tau = release + taus.get("transistor", plan["tau"])
    inside = (settling.time >= settling.one_tau) & (settling.time <= settling.one_tau + period)
    vq_one = float(np.mean(settling.vq[inside])) if np.any(inside) else plan["vq_preset"]
    first, last = settling.last_cycles((release, stop), SETTLE_FINAL_CYCLES)
    vq_end = settling.mean_vq((first, last))
    log(f"settling run: vq {vq_one:.4f} V one time constant after release, {vq_end:.4f} V over the last "
        f"{SETTLE_FINAL_CYCLES} cycles")

    # Model's time constant before the two whole decks take both processes
    def agreement():
        if "transistor" not in taus:
            raise BenchError("the settling run gave no time constant")
        theirs = model_tau()
        figures.values["tau_model_ns"] = theirs * 1e9
        log(f"model_settle_error_pct: model {theirs * 1e9:.3f} ns against the settling run's "
            f"{taus['transistor'] * 1e9:.3f} ns")
        return abs(theirs - taus["transistor"]) / taus["transistor"] * 100

    figures.take("model_settle_error_pct", agreement)

    # Two whole-deck runs side by side
    def run_a():
        a_release = ring_release + RUN_LOCK
        a_stop = a_release + TEN_CYCLES * REF_DIVIDE / FORWARDED_HZ + period
        moment = time.monotonic()
        saves = ("v(clk_ref)", "v(clk_ring)")
        run = Run(bench, "ten_cycles", deck(bench, "Ten reference cycles from one time constant after release",
                                            *state, trims, True, vq_one, a_stop, a_release, ring_release,
                                            saves=saves), a_stop, saves=saves)
        ledger.run("ten-cycle run", run, moment)
        return run, a_release, a_stop

    def run_b():
        b_release = ring_release + RUN_LOCK
        held_from = b_release + B_SETTLE + (WINDOW_CYCLES + 2) * period
        b_stop = held_from + HELD_SETTLE + (HELD_CYCLES + 2) * period
        moment = time.monotonic()
        run = Run(bench, "settled", deck(bench, "Loop from the settled state, then vq held", *state, trims, True,
                                         vq_end, b_stop, b_release, ring_release, held_from=held_from), b_stop)
        ledger.run("settled run", run, moment)
        return run, b_release, held_from

    results = {}
    with ThreadPoolExecutor(2) as pool:
        futures = {"settled": pool.submit(run_b), "ten-cycle": pool.submit(run_a)}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (BenchError, spice.SimulationError, measure.MeasurementError) as error:
                log(f"{name} run gave no waves: {error}")

    if "ten-cycle" in results:
        ten_cycle_figures(bench, figures, settling, results["ten-cycle"], vq_one)
    if "settled" in results:
        run, b_release, held_from = results["settled"]
        found = closed_figures(bench, run, b_release + B_SETTLE, held_from, model_tau, settled_run=True)
        for name, value in found.values.items():
            figures.values.setdefault(name, value)
        for name, reason in found.missing.items():
            figures.missing[name] = f"settled run: {reason}"
        plan["held"] = (run, held_from)
        log("settled run gives locked, quad_error_ps, duty_min_pct, duty_max_pct, phase_order_ok, power_mw, "
            "vq_settled_v, quad_error_held_ps and ripple_quad_shift_ps; the settling run gives quad_step_ps and "
            "the transistor time constant")
    else:
        for name in ("locked", "quad_error_ps", "duty_min_pct", "duty_max_pct", "phase_order_ok", "power_mw"):
            figures.missing[name] = "the settled run gave no waves"
    return figures


# Closed form

def closed_form(bench, plan, ledger, model_tau):
    """Make the closed whole-deck run from the preset and return its figures."""
    period = 2 / FORWARDED_HZ
    release = plan["ring_release"] + HOLD
    held_from = release + SETTLE_TAUS * plan["tau"] + SETTLE_MARGIN + (WINDOW_CYCLES + 2) * period
    stop = held_from + HELD_SETTLE + (HELD_CYCLES + 2) * period
    log(f"closed run: vq preset {plan['vq_preset']:.4f} V held until {release * 1e9:.2f} ns, window to "
        f"{held_from * 1e9:.2f} ns, vq held to {stop * 1e9:.2f} ns")
    moment = time.monotonic()
    run = Run(bench, "closed_loop", deck(bench, "Closed loop from preset codes", *plan["state"], plan["trims"], True,
                                         plan["vq_preset"], stop, release, plan["ring_release"],
                                         held_from=held_from), stop)
    ledger.run("closed run", run, moment)
    plan["held"] = (run, held_from)
    return closed_figures(bench, run, release, held_from, model_tau)


def closed_length(tau):
    period = 2 / FORWARDED_HZ
    return (START_RING_RELEASE + HOLD + SETTLE_TAUS * tau + SETTLE_MARGIN + (WINDOW_CYCLES + 2) * period
            + HELD_SETTLE + (HELD_CYCLES + 2) * period)


def trims_round_length():
    return START_RING_RELEASE + RUN_LOCK + (DUTY_CYCLES + 2) * 2 / FORWARDED_HZ


def trims_check(bench, plan, ledger, rise_steps, fall_steps):
    """Find the trims again from the duty with vq held at its settled value, and once more on a short held deck
    where a code moved by more than one."""
    run, held_from = plan["held"]
    trims, period = plan["trims"], 2 / FORWARDED_HZ
    duty = held_duty(run, held_from)
    found, ends = trims_from_duty(duty, trims, rise_steps, fall_steps, period)
    moves = code_moves(found, trims)
    log(f"trims found again from the {run.name} run's held window: {trims_text(found)}, codes moved "
        + ", ".join(f"{phase} {move:+d}" for phase, move in moves.items()))
    if all(abs(move) <= 1 for move in moves.values()):
        log("trims converged: no code moves by more than one at the settled balance")
        return
    vq = run.mean_vq((held_from + HELD_SETTLE, run.stop))
    log(f"trims not converged, so one more round is made with vq held at {vq:.4f} V; the figures above keep the "
        "trims they ran with")
    start = START_RING_RELEASE + RUN_LOCK
    stop = trims_round_length()
    moment = time.monotonic()
    extra = Run(bench, "trims_again", deck(bench, "Duty at the settled vq with the trims found again", *plan["state"],
                                           found, True, vq, stop, stop, START_RING_RELEASE), stop)
    ledger.run("trims round on a held deck", extra, moment)
    again, _ = trims_from_duty(measure.duty(extra.edges, (start, stop), DUTY_CYCLES).percent, found, rise_steps,
                               fall_steps, period)
    log(f"trims round on the held deck: {trims_text(again)}, codes moved "
        + ", ".join(f"{phase} {move:+d}" for phase, move in code_moves(again, found).items()))


# One corner

def own_block_runs(bench, state):
    """Return the buffers' trim steps and the pump's figures at the state's range from the bench's own block runs."""
    blocks.GATE["processes"] = ring.PROCESSES["limit"]
    found = blocks.buffers(bench)
    pumped = blocks.pump(bench, state[0])
    return found | pumped | {"seconds": found["seconds"] + pumped["seconds"]}



def run_corner(bench, workers, form, started):
    """Pick the state, take the curve and the trims, and make the closed run or the two-run form."""
    ledger = Ledger()
    core = ring.Ring()
    period = 2 / FORWARDED_HZ
    ring_release = START_RING_RELEASE
    pool = ThreadPoolExecutor(2)

    # Prepare the model beside the state and the curve, every run under one gate of workers processes
    ring.limit_processes(workers)
    gate = ring.PROCESSES["limit"]
    moment = time.monotonic()
    preparing = pool.submit(model_bench.prepare, bench, workers)
    for _ in range(GATE_POLLS):
        if ring.PROCESSES["limit"] is not gate or preparing.done():
            break
        time.sleep(0.05)

    # State by the search's rule, its runs counted apart from the model's
    searching = copy.copy(bench)
    state, measured = pick_state(searching, core)
    counted = ring.cost(searching)
    ledger.add("state", counted.instance_ns, counted.seconds, time.monotonic() - moment)
    log(f"state: range {state[0]} band {state[1]} for {FORWARDED_HZ / 1e9:g} GHz, from {len(measured)} parked runs")
    fallback = pool.submit(own_block_runs, bench, state) if preparing.done() and preparing.exception() else None

    # Curve and the balance's duty from one deck
    moment = time.monotonic()
    run, levels, windows = curve_run(bench, state, ring_release)
    ledger.run("curve deck", run, moment)
    curve = settle.Curve(curve_levels(bench, run, levels, windows), bench.vdd / 2)
    figures = Figures()
    try:
        balance, source = curve.balance()
    except settle.FitError as error:
        balance, source = min(max(bench.vdd / 2, curve.vq[0]), curve.vq[-1]), "mid-rail"
        log(f"curve: {error}, so the balance is taken at {balance:.4f} V")
    figures.values["balance_vq_v"] = balance
    log(f"curve: balance {balance:.4f} V from {source}, outputs' duty there "
        + ", ".join(f"{phase} {value:.2f}%" for phase, value in curve.duty_at(balance).items()))
    curve_figures(figures, curve, balance)

    # Block figures for the trims and the time constant, from the model's preparation or the bench's own runs
    try:
        fitted = preparing.result()
        p = fitted.parameters
        counted = ring.cost(bench)
        ledger.add("model preparation, its ring runs", counted.instance_ns, counted.seconds,
                   time.monotonic() - started)
        log(f"model preparation: block runs {p.get('seconds', math.nan):.0f} s of analysis")
    except Exception as error:
        fitted, failure = None, f"{type(error).__name__}: {error}"
        log(f"the model was not prepared ({failure}), so the trims' steps and the pump's figures come from the "
            "bench's own block runs and the model's settle case is not run")
        moment = time.monotonic()
        p = (fallback or pool.submit(own_block_runs, bench, state)).result()
        ledger.add("own block runs", 0.0, p["seconds"], time.monotonic() - moment)
    rise_steps, fall_steps = p["trim_rise_step_s"], p["trim_fall_step_s"]

    # Trims at the balance, found again until no code moves by more than one
    trims, balance, ends, converged = converged_trims(curve, balance, rise_steps, fall_steps)
    log(f"trims {trims_text(trims)}, balance with them {balance:.4f} V, "
        + ("converged" if converged else f"a code still moved after {TRIM_ROUNDS} rounds") + ", duty there "
        + ", ".join(f"{phase} {value:.2f}%" for phase, value in curve.duty_at(balance).items()) + " before the trims")
    for phase in ends:
        log(f"trims: the duty loop's search for {phase} ends at its range's end, which the chip flags as duty fail")

    # Full preset from this state's curve
    vq_preset, move, beyond = curve.preset(balance, QUAD_OFFSET, (PRESET_RAIL_MARGIN, bench.vdd - PRESET_RAIL_MARGIN))
    log(f"preset: vq {vq_preset:.4f} V moves the rising I-to-Q spacing {move * 1e12:+.2f} ps from the balance"
        + (", beyond the curve's levels on its end segment's slope" if beyond else ""))
    if abs(move) < QUAD_OFFSET - 1e-15:
        log(f"preset: no vq within {PRESET_RAIL_MARGIN:.2f} V of the rails gives {QUAD_OFFSET * 1e12:.0f} ps")

    # Time constant from the pump's block run and the curve, the run sized from the slower of the step's and
    # the balance's gain
    local = curve.gain(balance, "error")
    across = ((curve.error_at(vq_preset) - curve.error_at(balance)) / (vq_preset - balance)
              if abs(vq_preset - balance) > 1e-4 and not beyond else local)

    def time_constant(gain):
        return period * p["pump_cq_f"] / (4 * abs(gain * p["pump_current_a"])) if gain else math.inf

    tau = time_constant(local)
    figures.values["tau_expected_ns"] = tau * 1e9
    log(f"expected time constant {tau * 1e9:.2f} ns from T Cq / (4 |gain| I) with {local * 1e12:+.2f} ps/V at the "
        f"balance, {p['pump_current_a'] * 1e6:.3f} uA and {p['pump_cq_f'] * 1e15:.2f} fF"
        + ("" if TAU_RANGE[0] <= tau <= TAU_RANGE[1] else
           f", outside {TAU_RANGE[0] * 1e9:.0f} to {TAU_RANGE[1] * 1e9:.0f} ns")
        + f"; {time_constant(across) * 1e9:.2f} ns with the step's mean gain {across * 1e12:+.2f} ps/V")
    tau = min(max(tau, time_constant(across)), TAU_RANGE[1])

    # Check the loop's sign: the pump's current into Cq per unit of up less dn against the detector's slope
    if curve.detector is not None:
        slope = float(np.polyfit(curve.vq, curve.detector, 1)[0])
        log(f"loop sign: pump {p['pump_current_a'] * 1e6:+.3f} uA per unit of up less dn, detector "
            f"{slope:+.1f}% of up less dn per V, so the loop is "
            + ("negative feedback" if p["pump_current_a"] * slope < 0 else "positive feedback"))

    # Log the closed run's length; the form is fixed before the run, never chosen from a run's seconds
    length = closed_length(tau)
    log(f"the closed run simulates {length * 1e9:.1f} ns, {length * 1e9 * run.instances:.0f} instance-ns at the "
        f"curve deck's {run.instances} instances")
    log(f"form: {form}")
    plan = {"state": state, "trims": trims, "vq_preset": vq_preset, "tau": tau, "ring_release": ring_release}

    # Run the model's settle case beside the transistor runs, at this state where the model takes one
    chosen = {"state": state} if "state" in inspect.signature(model_bench.settle_tau).parameters else {}
    modelling = pool.submit(model_bench.settle_tau, bench, FORWARDED_HZ, abs(move), fitted, **chosen) if fitted else None

    def model_tau():
        if modelling is None:
            raise BenchError(f"the model was not prepared: {failure}")
        try:
            return modelling.result()
        except Exception as error:
            raise BenchError(f"the model's settle case gave no time constant: {type(error).__name__}: {error}") from None

    if form == "closed":
        found = closed_form(bench, plan, ledger, model_tau)
    else:
        # Repeat the ring's cycle from the level nearest the balance, because the qdelay cells load its nodes
        # differently as vq moves
        nearest = int(np.argmin([abs(level - balance) for level in levels]))
        plan["cycle"], plan["cycle_start"] = ring_cycle_of(bench, run, windows[nearest])
        found = two_run_form(bench, plan, ledger, model_tau)
    for name, value in found.values.items():
        figures.values[name] = value
    figures.missing |= found.missing
    if "held" in plan:
        try:
            trims_check(bench, plan, ledger, rise_steps, fall_steps)
        except (measure.MeasurementError, BenchError, spice.SimulationError) as error:
            log(f"trims not found again: {error}")
    pool.shutdown()
    ledger.report(started)
    return figures


GATE_POLLS = 100


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--workers", type=int, default=2, help="ngspice processes at once")
    # The two-run form cost more than the closed run at tt with the qdelay cells (design failure "Two-run loop
    # bench over its 30 minutes"), so sign-off makes the closed run at every corner
    parser.add_argument("--form", choices=("closed", "two-run"), default="closed",
                        help="the closed whole-deck run, or the two-run form")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        bench = setup(arguments)
        log(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
        figures = run_corner(bench, arguments.workers, arguments.form, started)
    except (BenchError, model_bench.BenchError, ring.RingError, spice.SimulationError, measure.MeasurementError,
            settle.FitError, blocks.BlockError) as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    figures.report()


if __name__ == "__main__":
    main()
