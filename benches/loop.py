#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import contextlib
import json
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
TWO_RUN_TAU = 6e-9
TAU_CAP = 12e-9
WINDOW_CYCLES = 64
STEP_CYCLES = 8
STEP_LOCK_PPM = 1000
DUTY_CYCLES = 16
HELD_SETTLE = 2e-9
PRESET_MOVE = (2e-9, 5e-9)
SUPPLY_RAMP = 1e-9
BIAS_MARGIN = 1.2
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
# At ff_cold a preset on the ring bench's last locked 30 mV step unlocked the whole deck's ring
PRESET_INSIDE = 0.5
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


BIAS_BLOCKS = ("bias", "skew", "qpump", "rx", "inject", "ilro_stage")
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
         vq_preset=None, start="preset", saves=(), ring_nodes=True):
    """Return the whole deck's text.

    vq is held at vq_start through the ring's reset and until it has locked,
    then moved to vq_preset (if given) while the ring runs, and held there
    until release. The deck starts from the bias operating point with the
    start clamps, or from rest with the supplies ramped; saves are further
    vectors written to the waves. ring_nodes false leaves the ring's nodes
    out of the preset start, for a top whose ring drives them itself.
    """
    if start not in ("preset", "rest"):
        raise BenchError(f"unknown start '{start}', expected preset or rest")
    if start == "preset" and ring_release < START_CLAMP_OPEN + 0.5e-9:
        raise BenchError(f"the ring is released at {ring_release * 1e9:.2f} ns, too soon after the start clamps "
                         f"open at {START_CLAMP_OPEN * 1e9:.2f} ns")
    vdd = setup.vdd
    vq_preset = vq_start if vq_preset is None else vq_preset
    move = (ring_release + PRESET_MOVE[0], ring_release + PRESET_MOVE[1])
    if vq_preset != vq_start and move[1] > release:
        raise BenchError(f"the preset move ends at {move[1] * 1e9:.2f} ns, after the release at {release * 1e9:.2f} ns")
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

    # Start from the bias operating point, or from rest
    if start == "preset":
        preset = start_levels(bias, vdd, ring_nodes)
        supplies = ["* supplies, the IP's own measured for power",
                    f"Vdd_ip vdd_ip 0 {vdd}",
                    f"Vdd_load vdd_load 0 {vdd}"]
        initial = ["* start from the operating point of the bias, skew, pump and ring, vq at its preset",
                   *(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in chunk)
                     for chunk in chunks(list(preset.items()), 8))]
        clamps = start_clamps(preset, vdd) + [""]
    else:
        supplies = ["* supplies ramped from zero, the IP's own measured for power",
                    f"Vdd_ip vdd_ip 0 pwl(0 0 {SUPPLY_RAMP:.6e} {vdd})",
                    f"Vdd_load vdd_load 0 pwl(0 0 {SUPPLY_RAMP:.6e} {vdd})"]
        initial = ["* start from rest with vq at its preset, the bias settling while kick holds the ring"]
        clamps = []
    lines = [f"* {title}",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f".include {ROOT}/circuits/ourquad.sp",
             f".include {ROOT}/benches/loads/sampler.sp",
             "",
             *supplies,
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
             "* The ring stopped with I and Ib high when let go from reset with vq at the pump's end,",
             "* so vq starts at its balance point and moves to the preset once the ring has locked.",
             "* Once the switch closes again, vq and its average hold each other, so vq stays at",
             "* the settled value it had; the averager is bench instrumentation, read through Esense.",
             "Esense vq_copy 0 vq_test 0 1",
             f"Raverage vq_copy vq_average {AVERAGE_TAU / 1e-12:.0f}",
             "Caverage vq_average 0 1p",
             f"Vpreset vq_preset 0 pwl(0 {vq_start:.5f} {move[0]:.6e} {vq_start:.5f} {move[1]:.6e} {vq_preset:.5f})",
             f"Blevel vq_level 0 v = time < {release:.6e} ? v(vq_preset) : v(vq_average)",
             "",
             "* ring reset through the bias's kick input until ring_release, from a logic-like driver",
             f"Vkick kick_source 0 {control_wave(vdd, [(0.0, ring_release)])}",
             *inverter_pair("kick", "kick_source", "kick_mid", "kick"),
             "",
             *clamps,
             "* IP",
             "Xdut " + " ".join(connections) + " ourquad",
             "",
             "* lane samplers",
             "Xsample_i i vdd_load 0 sampler",
             "Xsample_q q vdd_load 0 sampler",
             "Xsample_ib ib vdd_load 0 sampler",
             "Xsample_qb qb vdd_load 0 sampler",
             "",
             *initial,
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

def model_calibration(bench, fitted):
    """Return range, band, trims and vq from the model's calibration, and its time constant if it settled.

    Where the model does not lock, or locks but gives no time constant, the
    settle case is run once more for the state its search reached, and the
    bench goes on from there.
    """
    p = fitted.parameters
    try:
        calibration = model_bench.calibrate(bench, FORWARDED_HZ, model=fitted)
        calibration["source"] = "the model's calibration"
        return calibration
    except (model_bench.BenchError, measure.MeasurementError) as error:
        log(f"model calibration did not finish: {error}")
    name, arguments = model_bench.settle_case(FORWARDED_HZ)
    calibration = {"skew_gain_s_per_v": p["skew_gain_s_per_v"], "model_tau_s": None,
                   "trims": {phase: (TRIM_BASE, TRIM_BASE) for phase in PHASES}, "vq": bench.vdd / 2}
    try:
        results = fitted.run(name, arguments)
    except model_bench.BenchError as error:
        results = {}
        log(f"model settle case did not run again: {error}")
    if "range" in results and "band" in results and results.get("band_fail") == 0:
        calibration |= {"range": int(results["range"]), "band": int(results["band"]),
                        "source": "the model's search, which ended without lock"}
        if results.get("lock_us", -1) >= 0:
            calibration["vq"] = results["vq"]
            calibration["trims"] = {phase: (int(results[f"trim_rise{k}"]), int(results[f"trim_fall{k}"]))
                                    for k, phase in enumerate(PHASES)}
    else:
        calibration["range"], calibration["band"] = p["nominal_state"]
        calibration["source"] = "the ring table's state for 8 GHz, because the model's search gave none"
    return calibration


def skew_ends_locked(bench, state):
    """Return whether the ring bench's locked runs at the pump's ends stayed locked."""
    nodes = ring.Ring()
    locked = {}
    for end in ("high", "low"):
        folder = Path(bench.folder) / "ring" / f"skew_r{state[0]}_b{state[1]:02d}_{end}"
        names = [f"v({nodes.phases[phase]})" for phase in PHASES] + [f"v({nodes.clock})"]
        data = measure.read_wrdata(folder / "waves.txt", names)
        waves = ring.Waves(data["time"], {phase: data[f"v({nodes.phases[phase]})"] for phase in PHASES},
                           data[f"v({nodes.clock})"], 0.0, None, bench.vdd)
        locked[end] = ring.settled(waves)
    return locked


def skew_curve(p, vdd, locked):
    """Return (vq, spacing) points of the ring bench's I-to-Q rising-edge spacing, the model's curve
    cut at any pump end where the ring left lock.

    On a side whose pump end left lock, the lock edge lies somewhere beyond
    the step, so the curve stops halfway to it.
    """
    middle, step, span, gain = vdd / 2, p["skew_step_v"], p["skew_span_v"], p["skew_gain_s_per_v"]
    low = step if locked["low"] else PRESET_INSIDE * step
    high = step if locked["high"] else PRESET_INSIDE * step
    points = [(middle - low, -gain * low), (middle, 0.0), (middle + high, gain * high)]
    if locked["low"]:
        points.insert(0, (middle - span, p["skew_reach_down_s"]))
    if locked["high"]:
        points.append((middle + span, p["skew_reach_up_s"]))
    return points


def preset_level(points, balance, offset=QUAD_OFFSET, resolution=1e-4):
    """Return the vq nearest the balance point that moves the spacing by offset either way along the
    curve, or else the vq of the largest move the curve holds, and the move it gives."""
    levels = np.array([point[0] for point in points])
    spacings = np.array([point[1] for point in points])
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise BenchError(f"the skew curve needs two or more points in rising vq, got {points}")
    grid = np.arange(levels[0], levels[-1] + resolution / 2, resolution)
    moves = np.interp(grid, levels, spacings) - np.interp(balance, levels, spacings)
    return settle.nearest_reach(grid, moves, balance, offset)


def duty_trims(code):
    """Return the (rise, fall) trims of a signed duty code, as the logic maps them."""
    magnitude = abs(code)
    half_down, half_up = magnitude // 2, (magnitude + 1) // 2
    if code >= 0:
        rise, fall = TRIM_BASE - half_down, TRIM_BASE + half_up
    else:
        rise, fall = TRIM_BASE + half_up, TRIM_BASE - half_down
    return min(rise, TRIM_MAX), min(fall, TRIM_MAX)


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


def duty_run_figures(bench, run, release, trims, p, period):
    """Return the trims that the duty loop's algorithm finds from the duty run, and the balance vq."""
    window = (release, run.stop)
    duty = measure.duty(run.edges, window, DUTY_CYCLES)
    first, last = run.last_cycles(window, DUTY_CYCLES)
    balance = run.mean_vq((first, last))
    middle = (first + last) / 2
    drift = run.mean_vq((middle, last)) - run.mean_vq((first, middle))
    log(f"duty run: vq moved {drift * 1e3:+.2f} mV between the two halves of the duty window")
    output_period = measure.mean_period(run.edges, window, DUTY_CYCLES)
    try:
        lock = measure.lock(run.edges, run.clock, window, DUTY_CYCLES)
        log(f"duty run: period ratio {lock.ratio_error_ppm:+.1f} ppm, drift {lock.drift * 1e12:.3f} ps over "
            f"{DUTY_CYCLES} cycles")
    except measure.MeasurementError as error:
        log(f"duty run: lock not judged: {error}")
    log(f"duty run: vq settled at {balance:.4f} V, duty " + ", ".join(f"{phase} {value:.3f}%"
                                                                      for phase, value in duty.percent.items()))
    found, ends = trims_from_duty(duty.percent, trims, p["trim_rise_step_s"], p["trim_fall_step_s"], output_period)
    for phase in ends:
        log(f"duty run: the duty loop's search for {phase} ends at the end of its range, which the chip "
            "flags as duty fail")
    return found, balance


def closed_figures(bench, run, release, held_from, model_tau, settled_run=False):
    """Return the closed run's figures; a settled run takes no step and no time constant."""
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

    # Power over the running window's last cycles, or its last 16 ns without them
    def power():
        try:
            window = run.last_cycles(running, WINDOW_CYCLES)
        except measure.MeasurementError as error:
            window = (held_from - WINDOW_CYCLES * 2 / FORWARDED_HZ, held_from)
            log(f"power: {error}, so it is taken over {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
        log(f"vq {run.mean_vq(window):.4f} V over the power window")
        return measure.power(run.time, run.current, bench.vdd, window) * 1e3

    figures.take("power_mw", power)

    # Time constant against the model's
    def agreement():
        tau = measure.settling_time_constant(edges, release, WINDOW_CYCLES)
        log(f"settling time constant: transistors {tau * 1e9:.3f} ns"
            + (f", model {model_tau * 1e9:.3f} ns" if model_tau else ""))
        if model_tau is None:
            raise BenchError("the model gave no settling time constant at this corner")
        return abs(model_tau - tau) / tau * 100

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


def run_corner(bench, fitted, started, duty_run=False, start="preset"):
    """Run the closed-loop deck, after the duty deck if asked, from the prepared model and return the figures."""
    p = fitted.parameters
    calibration = model_calibration(bench, fitted)
    range_code, band, model_trims = calibration["range"], calibration["band"], calibration["trims"]
    model_tau = calibration["model_tau_s"]
    log(f"range {range_code}, band {band} from {calibration['source']}; model trims "
        + ", ".join(f"{phase} {model_trims[phase][0]}/{model_trims[phase][1]}" for phase in PHASES)
        + f", model vq {calibration['vq']:.4f} V"
        + (f", model time constant {model_tau * 1e9:.2f} ns" if model_tau else ", no model time constant"))

    # Size the runs from the corner's time constant
    period = 2 / FORWARDED_HZ
    tau = model_tau or model_bench.expected_tau(p, FORWARDED_HZ)
    if not model_tau:
        log(f"runs sized from the block figures' time constant, {tau * 1e9:.2f} ns")
    if tau > TWO_RUN_TAU:
        log(f"time constant {tau * 1e9:.2f} ns is over {TWO_RUN_TAU * 1e9:.0f} ns, where the two-run form "
            "should take the place of the closed run; it is over its budget (make loop-two-run), so the closed "
            "run is made")
    if tau > TAU_CAP:
        log(f"settling run cut to three times {TAU_CAP * 1e9:.0f} ns, the longest time constant the plan allows")
        tau = TAU_CAP
    settle = SETTLE_TAUS * tau

    # Hold the ring differential through the start, then hold vq 10 ns while the ring locks
    rest_release = SUPPLY_RAMP + BIAS_MARGIN * p["bias_settle_s"]
    if start == "rest":
        ring_release = rest_release
        log(f"start from rest: supplies ramped over {SUPPLY_RAMP * 1e9:.1f} ns, ring reset released at "
            f"{ring_release * 1e9:.2f} ns (bias and skew outputs settle in {p['bias_settle_s'] * 1e9:.2f} ns "
            "at range 0)")
    else:
        ring_release = START_RING_RELEASE
        log(f"start from the bias operating point: clamps open at {START_CLAMP_OPEN * 1e9:.2f} ns, ring reset "
            f"released at {ring_release * 1e9:.2f} ns, {(rest_release - ring_release) * 1e9:.2f} ns before a start "
            "from rest would release it")
    release = ring_release + HOLD
    log(f"vq released at {release * 1e9:.2f} ns")

    # Find the trims with vq at its balance point
    duty_stop = release + settle + (DUTY_CYCLES + 2) * period
    trims, balance = model_trims, calibration["vq"]
    if not duty_run:
        log("trims and balance point from the model's calibration; the duty run on transistors, which the plan "
            "asks for, is made by `make loop-duty` and not in sign-off, because it would put the bench over its budget")
    else:
        try:
            run = Run(bench, "duty", deck(bench, "Loop settled for the duty codes", range_code, band, model_trims,
                                          True, calibration["vq"], duty_stop, release, ring_release, start=start),
                      duty_stop)
            trims, balance = duty_run_figures(bench, run, release, model_trims, p, period)
            log("trims from the duty run: " + ", ".join(f"{phase} {trims[phase][0]}/{trims[phase][1]}"
                                                        for phase in PHASES))
        except measure.MeasurementError as error:
            log(f"duty run gave no duty ({error}), so the model's trims and vq are kept")

    # Preset the largest step up to 10 ps that the skew holds locked
    try:
        locked_ends = skew_ends_locked(bench, p["nominal_state"])
    except (measure.MeasurementError, ring.RingError) as error:
        log(f"the ring bench's runs at the pump's ends could not be read ({error}), so the preset stays "
            "within the 30 mV step")
        locked_ends = {"high": False, "low": False}
    points = skew_curve(p, bench.vdd, locked_ends)
    vq_preset, move = preset_level(points, balance)
    if not points[0][0] <= balance <= points[-1][0]:
        log(f"the balance point {balance:.4f} V lies outside the curve's locked span, {points[0][0]:.3f} to "
            f"{points[-1][0]:.3f} V, so the step is reckoned from the curve's nearer end")
    log("skew curve from the ring bench at range {} band {}: ".format(*p["nominal_state"])
        + ", ".join(f"{level:.3f} V {spacing * 1e12:+.2f} ps" for level, spacing in points)
        + f"; ends locked: high {locked_ends['high']}, low {locked_ends['low']}")
    if abs(move) < QUAD_OFFSET - 1e-15:
        log(f"the skew holds no {QUAD_OFFSET * 1e12:.0f} ps step from vq {balance:.4f} V; the largest it holds "
            f"locked is {move * 1e12:+.2f} ps at vq {vq_preset:.4f} V")
    log(f"vq preset {vq_preset:.4f} V, {move * 1e12:+.2f} ps from the balance point {balance:.4f} V on the curve")

    # Closed loop: hold, three time constants, the 64-cycle window, then vq held
    held_from = release + settle + (WINDOW_CYCLES + 2) * period
    stop = held_from + HELD_SETTLE + (HELD_CYCLES + 2) * period
    main_run = Run(bench, "closed_loop", deck(bench, "Closed loop from preset codes", range_code, band, trims,
                                              True, balance, stop, release, ring_release, held_from=held_from,
                                              vq_preset=vq_preset, start=start), stop)
    figures = closed_figures(bench, main_run, release, held_from, model_tau)

    # Cost of the whole-deck runs alone; the model's ring runs are logged with the model
    cost = bench.deck_seconds / bench.deck_instance_ns
    log(f"whole-deck runs {bench.deck_ns:.1f} ns in {bench.deck_seconds:.0f} s of analysis, "
        f"{bench.deck_instance_ns:.0f} instance-ns, {cost * 1e3:.1f} ms per instance-ns")
    log(f"bench wall time {time.monotonic() - started:.0f} s")
    return figures


# Two-run form

FIT_SETTLE = 1
B_LOCK = 3e-9
# Each trims round holds vq only while the ring locks, as the settled run does
TRIM_HOLD = B_LOCK
TRIM_SETTLE = (8e-9, 4e-9)
TRIM_ROUNDS = 3
SETTLE_HOLD = 10e-9
SETTLE_FINAL_CYCLES = 16
SETTLE_MARGIN = 1e-9
REF_DIVIDE = 16
TEN_CYCLES = 10
COMPARE_CYCLES = 4
A_LOCK = 1e-9
B_SETTLE = 1e-9
SETTLE_CELLS = ("rx", "bias", "skew", "buf", "qdet", "qpump", "duty_det", "mon_xor")
# Divider stages whose inputs are the outputs or the clock, kept as loads
SETTLE_DIVIDERS = ("xring_div2", "xref_div2", "xdummy_q", "xdummy_ib", "xdummy_qb", "xdummy_ckb")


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

    def report(self, started):
        total_ns = sum(entry[0] for entry in self.steps.values())
        total_s = sum(entry[1] for entry in self.steps.values())
        log(f"cost: bench total {total_ns:.0f} instance-ns, {total_s:.0f} s of analysis, "
            f"{time.monotonic() - started:.0f} s of wall time")


def ring_cost_since(bench, before):
    now = ring.cost(bench)
    return now.instance_ns - before[0], now.seconds - before[1]


def ring_snapshot(bench):
    now = ring.cost(bench)
    return now.instance_ns, now.seconds


def pick_state(bench, core):
    """Return range, band and the parked frequencies measured, by the range and band search's own rule."""
    target = FORWARDED_HZ / 2
    measured = {}
    while True:
        band8 = {key[0]: value for key, value in measured.items() if key[1] == 8}
        try:
            range_code = ring.choose_range(band8, target)
            break
        except measure.MeasurementError as error:
            found = re.search(r"range (\d+)", str(error))
            if not found:
                raise
            measured |= ring.free_running(bench, [(int(found.group(1)), 8)], 1, ring=core)
    while True:
        bands = {key[1]: value for key, value in measured.items() if key[0] == range_code}
        try:
            band = ring.choose_band(bands, target)
            break
        except ring.MissingBand as error:
            measured |= ring.free_running(bench, [(range_code, error.band)], 1, ring=core)
    for state, hertz in sorted(measured.items()):
        log(f"state: range {state[0]} band {state[1]:2d} parked at {hertz / 1e9:.4f} GHz")
    return (range_code, band), measured


def fit_runs(bench, core, state, parked):
    """Return the fit's levels and the parked ring's frequency at the pump's ends and mid-rail."""
    middle = bench.vdd / 2
    jobs = [model_bench.locked_skew_job(state, FORWARDED_HZ, middle + offset, f"fit_{offset * 1e3:+04.0f}mV",
                                        FIT_SETTLE) for offset in settle.FIT_OFFSETS]
    with ThreadPoolExecutor(2) as pool:
        ends = {offset: pool.submit(ring.free_running, bench, [state], 1, middle + offset, core)
                for offset in (-ring.PUMP_SPAN, ring.PUMP_SPAN)}
        waves = ring.run_jobs(bench, core, jobs, len(jobs))
        free = {middle + offset: future.result()[state] for offset, future in ends.items()}
    free[middle] = parked
    levels = []
    for offset, wave in zip(settle.FIT_OFFSETS, waves):
        try:
            locked = ring.settled(wave)
        except measure.MeasurementError as error:
            log(f"fit: vq {middle + offset:.4f} V not judged ({error})")
            locked = False
        try:
            lock = ring.judge_lock(wave)
            note = f"{lock.ratio_error_ppm:+.0f} ppm, drift {lock.drift * 1e12:.2f} ps"
        except measure.MeasurementError as error:
            note = str(error)
        if not locked:
            log(f"fit: vq {middle + offset:.4f} V not locked ({note})")
            levels.append(settle.Level(middle + offset, False, {}, {}, math.nan))
            continue
        edges = measure.output_edges(wave.time, wave.nodes, bench.vdd)
        window = (0.0, wave.time[-1])
        quadrature = measure.quadrature(edges, window, ring.LOCK_CYCLES)
        duty = measure.duty(edges, window, ring.LOCK_CYCLES).percent
        period = measure.mean_period(edges, window, ring.LOCK_CYCLES)
        levels.append(settle.Level(middle + offset, True, quadrature.deviations, duty, period))
        centre = quadrature.deviations["I-Q"] + (duty["Q"] - duty["I"]) / 100 * period / 2
        log(f"fit: vq {middle + offset:.4f} V locked ({note}), rising I-Q {quadrature.deviations['I-Q'] * 1e12:+.3f} ps, "
            f"centre I-Q {centre * 1e12:+.3f} ps, duty " + ", ".join(f"{k} {v:.2f}%" for k, v in duty.items()))
    for level, hertz in sorted(free.items()):
        log(f"fit: parked at vq {level:.4f} V: {hertz / 1e9:.4f} GHz")
    return levels, free


def filled_table(measured):
    """Return every state's parked frequency: measured states as measured, the others from a log-linear fit."""
    states = sorted(measured)
    design = np.array([[1.0, r, b] for r, b in states])
    if np.linalg.matrix_rank(design) < 3:
        raise BenchError(f"the measured states {states} do not vary both range and band")
    coefficients = np.linalg.lstsq(design, np.log([measured[state] for state in states]), rcond=None)[0]
    table = {(r, b): float(np.exp(coefficients @ [1.0, r, b])) for r in range(RANGES) for b in range(BANDS)}
    table.update(measured)
    return table


def lock_figures(bench, core, state, table):
    """Return the lock centre's shift and the lock half-range at the state, for the model."""
    shift = ring.injection_shift(bench, state, 2, table=table, ring=core)
    half = ring.lock_ranges(bench, table, [state], 1, core, centres={state: shift})[state].half_range
    log(f"model: range {state[0]} band {state[1]}: injection shift {shift * 100:+.2f}%, lock half-range "
        f"{half * 100:.2f}%")
    return shift, half


def block_runs(bench):
    """Run the block measurements the model and the bench need, side by side under the process gate."""
    blocks.GATE["processes"] = ring.PROCESSES["limit"]
    steps = [step for step in blocks.MEASUREMENTS if step is not blocks.bias_settle]
    with ThreadPoolExecutor(len(steps)) as pool:
        results = [future.result() for future in [pool.submit(step, bench) for step in steps]]
    merged = {"seconds": 0.0}
    for result in results:
        result.pop("runs", None)
        merged["seconds"] += result.pop("seconds")
        merged |= result
    return merged


def code_of(trims):
    for code in range(-(1 << CODE_BITS - 1), 1 << CODE_BITS - 1):
        if duty_trims(code) == tuple(trims):
            return code
    raise BenchError(f"trims {trims} are not a duty code's")


def trims_round(bench, number, state, trims, vq_start, settle_time, ring_release, steps, start="preset"):
    """Run the whole deck with the loop running from vq_start and return the duty loop's trims, the balance vq
    and the run."""
    period = 2 / FORWARDED_HZ
    release = ring_release + TRIM_HOLD
    stop = release + settle_time + (DUTY_CYCLES + 2) * period
    run = Run(bench, f"trims_{number}", deck(bench, f"Loop running for the duty codes, round {number}", *state,
                                              trims, True, vq_start, stop, release, ring_release, start=start), stop)
    p = {"trim_rise_step_s": steps.result()["trim_rise_step_s"], "trim_fall_step_s": steps.result()["trim_fall_step_s"]}
    found, balance = duty_run_figures(bench, run, release, trims, p, period)
    return found, balance, run


def settle_subcircuit(fit, free, core):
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
    lines = [settle.behavioural_ring(fit, FORWARDED_HZ / 2, free),
             ".subckt ourquad_settle " + " ".join(ports),
             "Xring vq a_p a_n b_p b_n vdd vss behavioural_ring"] + kept + wires + idle + [".ends ourquad_settle"]
    return "\n".join(lines) + "\n"


def settle_deck(bench, state, trims, fit, free, core, vq_preset, release, ring_release, stop, start="preset"):
    """Return the settling run's deck: the whole deck's supplies, clock, hold and bench switch around the
    settling top, started as the whole deck is, with the behavioural ring in lock from the start."""
    text = deck(bench, "Settling run around the behavioural ring", *state, trims, True, vq_preset, stop, release,
                ring_release, vq_preset=vq_preset, start=start, ring_nodes=False)
    out = []
    for line in text.splitlines():
        if line.startswith("Vkick "):
            line = "Vkick kick_source 0 0"
        elif line.startswith("Xdut "):
            line = line[:-len(" ourquad")] + " ourquad_settle"
        elif line.startswith(".include") and "circuits/ourquad.sp" in line:
            line = settle_subcircuit(fit, free, core).rstrip("\n")
        out.append(line)
    return "\n".join(out) + "\n"


def window_error(edges, start, cycles):
    """Return the mean I-to-Q rising deviation over cycles from the first I rise after start."""
    rises = edges["I"].rise
    bounds = rises[rises >= start][:cycles + 1]
    if len(bounds) < cycles + 1:
        raise measure.MeasurementError(f"{max(len(bounds) - 1, 0)} cycles after {start * 1e9:.3f} ns, {cycles} needed")
    return measure.quadrature_step(edges, bounds[-1], cycles)


def ending_error(edges, stop, cycles):
    return measure.quadrature_step(edges, stop, cycles)


def two_run_corner(bench, workers, started, resume, start="preset"):
    """Run the two-run form at one corner and return the figures.

    Every deck starts from the bias operating point, or from rest. The settling
    deck's behavioural ring drives its own nodes, so they are left out of its preset.
    """
    ledger = Ledger()
    ring.limit_processes(workers)

    # The bias settling block run goes alongside the state's ring runs, so it takes the same gate
    blocks.GATE["processes"] = ring.PROCESSES["limit"]
    core = ring.Ring()
    figures = Figures()
    saved = bench.folder / "steps.json"
    steps = json.loads(saved.read_text()) if resume and saved.exists() else {}

    def keep(name, value):
        steps[name] = value
        saved.write_text(json.dumps(steps, indent=1))

    # State by the search's rule, the bias's settling alongside
    moment = time.monotonic()
    before = ring_snapshot(bench)
    with ThreadPoolExecutor(1) as pool:
        bias = pool.submit(blocks.bias_settle, bench)
        state, measured = pick_state(bench, core)
        bias_settle = bias.result()
    ledger.add("state", *ring_cost_since(bench, before), time.monotonic() - moment)
    ledger.add("bias settling block run", 0.0, bias_settle["seconds"], time.monotonic() - moment)
    bias_settle = bias_settle["bias_settle_s"]
    log(f"state: range {state[0]} band {state[1]} for {FORWARDED_HZ / 1e9:g} GHz, from "
        f"{len(measured)} parked runs; bias settles in {bias_settle * 1e9:.2f} ns")
    rest_release = SUPPLY_RAMP + BIAS_MARGIN * bias_settle
    if start == "rest":
        ring_release = rest_release
        log(f"start from rest: ring reset released at {ring_release * 1e9:.2f} ns")
    else:
        ring_release = START_RING_RELEASE
        log(f"start from the bias operating point: clamps open at {START_CLAMP_OPEN * 1e9:.2f} ns, ring reset "
            f"released at {ring_release * 1e9:.2f} ns, {(rest_release - ring_release) * 1e9:.2f} ns before a start "
            "from rest would release it")
    table = filled_table(measured)
    period = 2 / FORWARDED_HZ

    # Fit, blocks and the model's lock figures alongside the trims
    pool = ThreadPoolExecutor(3)

    def fit_step():
        moment, before = time.monotonic(), ring_snapshot(bench)
        levels, free = fit_runs(bench, core, state, measured[state])
        shift, half = lock_figures(bench, core, state, table)
        ledger.add("fit and lock figures", *ring_cost_since(bench, before), time.monotonic() - moment)
        return levels, free, shift, half

    def block_step():
        moment = time.monotonic()
        result = block_runs(bench)
        ledger.add("block runs", 0.0, result["seconds"], time.monotonic() - moment)
        return result

    fitting = pool.submit(fit_step)
    block_future = pool.submit(block_step)

    # Trims at the balance, again until no code moves by more than one
    trims = {phase: (TRIM_BASE, TRIM_BASE) for phase in PHASES}
    balance = bench.vdd / 2
    if "trims" in steps:
        trims = {phase: tuple(value) for phase, value in steps["trims"].items()}
        balance = steps["balance"]
        log("trims and balance taken from the earlier run's steps.json")
    else:
        for number in range(1, TRIM_ROUNDS + 1):
            moment = time.monotonic()
            try:
                found, balance, run = trims_round(bench, number, state, trims, balance,
                                                  TRIM_SETTLE[min(number - 1, 1)], ring_release, block_future,
                                                  start)
            except measure.MeasurementError as error:
                log(f"trims round {number} gave no duty ({error}), so the trims and balance of the round before "
                    "are kept")
                break
            ledger.add(f"trims round {number}", run.instance_ns, run.seconds, time.monotonic() - moment)
            moves = {phase: code_of(found[phase]) - code_of(trims[phase]) for phase in PHASES}
            log(f"trims round {number}: balance vq {balance:.4f} V, codes "
                + ", ".join(f"{phase} {code_of(found[phase]):+d} ({found[phase][0]}/{found[phase][1]}, "
                            f"moved {moves[phase]:+d})" for phase in PHASES))
            trims = found
            if number > 1 and all(abs(move) <= 1 for move in moves.values()):
                break
        else:
            log(f"trims: a code still moved by more than one after {TRIM_ROUNDS} rounds; the last round's trims are used")
        keep("trims", {phase: list(value) for phase, value in trims.items()})
        keep("balance", balance)

    def settle_part():
        levels, free, shift, half = fitting.result()
        block = block_future.result()
        fit = settle.Fit(levels, bench.vdd / 2)
        log(f"fit: locked span {fit.span[0]:.4f} to {fit.span[1]:.4f} V, centre gain at the balance "
            f"{fit.gain(balance) * 1e12:+.2f} ps/V, rising-edge gain {fit.gain(balance, 'rise') * 1e12:+.2f} ps/V")
        if not fit.locked_at(balance):
            log(f"the balance vq {balance:.4f} V lies outside the locked span; the step is reckoned from its nearer end")
        vq_preset, move = fit.preset(min(max(balance, fit.span[0]), fit.span[1]), QUAD_OFFSET)
        if abs(move) < QUAD_OFFSET - 1e-15:
            log(f"the skew holds no {QUAD_OFFSET * 1e12:.0f} ps step in lock from vq {balance:.4f} V; the largest is "
                f"{move * 1e12:+.2f} ps at vq {vq_preset:.4f} V")
        log(f"settling run: vq preset {vq_preset:.4f} V, {move * 1e12:+.2f} ps from the balance on the fit")

        # Time constant from the fit's centre gain over the step and the pump's block figures
        origin = min(max(balance, fit.span[0]), fit.span[1])
        gain = ((fit.centre_at(vq_preset) - fit.centre_at(origin)) / (vq_preset - origin) if abs(vq_preset - origin) > 1e-4
                else fit.gain(origin))
        tau = period * block["pump_cq_f"] / (4 * abs(gain) * block["pump_current_a"]) if gain else math.inf
        log(f"expected time constant {tau * 1e9:.2f} ns from T Cq / (4 |centre gain| I) with {gain * 1e12:+.2f} ps/V, "
            f"{block['pump_current_a'] * 1e6:.3f} uA and {block['pump_cq_f'] * 1e15:.2f} fF")
        tau = min(tau, TAU_CAP)

        # Model settle case alongside the settling run
        def model_step():
            moment = time.monotonic()
            parameters = model_parameters(bench, state, measured, table, levels, free, shift, half, block, bias_settle)
            model = model_bench.Model(bench, parameters, "the loop bench's own runs")
            name, arguments = model_bench.settle_case(FORWARDED_HZ, abs(move))
            results = model.run(name, arguments)
            log(f"model: calibrated range {results.get('range', float('nan')):.0f} band {results.get('band', float('nan')):.0f}, "
                f"vq {results.get('vq', float('nan')):.4f} V, lock at {results['lock_us']:.3f} us")
            if results["lock_us"] < 0:
                raise BenchError("the model did not lock, so it has no settling time constant")
            step, model_tau = model_bench.settle_figures(model, results, FORWARDED_HZ)
            ledger.add("model settle case", 0.0, results["cpu_s"], time.monotonic() - moment)
            return model_tau

        def guarded_model_step():
            try:
                return model_step()
            except (BenchError, model_bench.BenchError, measure.MeasurementError) as error:
                raise BenchError(f"model: {error}") from None
            except Exception as error:
                raise BenchError(f"model: {type(error).__name__}: {error}") from None

        modelling = pool.submit(guarded_model_step)

        # Hold through the bias's settling and the 8 measured cycles, and at least the plan's 10 ns
        release = max(SETTLE_HOLD, ring_release + (STEP_CYCLES + 2) * period)
        stop = release + SETTLE_TAUS * tau + (SETTLE_FINAL_CYCLES + 2) * period + SETTLE_MARGIN
        log(f"settling run: released at {release * 1e9:.2f} ns, {SETTLE_TAUS} time constants of {tau * 1e9:.2f} ns, "
            f"stop at {stop * 1e9:.2f} ns")
        moment = time.monotonic()
        settling = Run(bench, "settling", settle_deck(bench, state, trims, fit, free, core, vq_preset, release,
                                                      ring_release, stop, start), stop, kind="the settling deck")
        ledger.add("settling run", settling.instance_ns, settling.seconds, time.monotonic() - moment)

        def settling_step():
            before = measure.lock(settling.edges, settling.clock, (0.0, release), STEP_CYCLES)
            log(f"settling run: before release {before.ratio_error_ppm:+.1f} ppm, drift {before.drift * 1e12:.3f} ps")
            value = measure.quadrature_step(settling.edges, release, STEP_CYCLES)
            log(f"settling run: I-to-Q spacing {value * 1e12:+.3f} ps off a quarter period over the {STEP_CYCLES} cycles "
                "before release")
            return abs(value) * 1e12

        figures.take("quad_step_ps", settling_step)
        taus = {}

        def settling_tau():
            taus["transistor"] = measure.settling_time_constant(settling.edges, release, SETTLE_FINAL_CYCLES)
            log(f"settling run: time constant {taus['transistor'] * 1e9:.3f} ns")
            return taus["transistor"]

        try:
            settling_tau()
        except measure.MeasurementError as error:
            log(f"settling run: no time constant: {error}")
        one_tau = release + taus.get("transistor", tau)
        settling.one_tau = one_tau
        inside = (settling.time >= one_tau) & (settling.time <= one_tau + period)
        vq_one = float(np.mean(settling.vq[inside])) if np.any(inside) else vq_preset
        first, last = settling.last_cycles((release, stop), SETTLE_FINAL_CYCLES)
        vq_end = settling.mean_vq((first, last))
        log(f"settling run: vq {vq_one:.4f} V one time constant after release, {vq_end:.4f} V over the last "
            f"{SETTLE_FINAL_CYCLES} cycles")
        try:
            log(f"settling run: locked over the last {SETTLE_FINAL_CYCLES} cycles: "
                + str(measure.lock(settling.edges, settling.clock, (release, stop), SETTLE_FINAL_CYCLES)))
        except measure.MeasurementError as error:
            log(f"settling run: lock not judged: {error}")
        return settling, release, vq_one, vq_end, taus, modelling

    # A settling run that can't be made or read leaves the settled run to start from the balance
    try:
        settling, release, vq_one, vq_end, taus, modelling = settle_part()
    except (settle.FitError, BenchError, model_bench.BenchError, measure.MeasurementError, spice.SimulationError,
            ring.RingError, blocks.BlockError) as error:
        log(f"settling run not made or not read: {error}; the settled run starts from the balance vq {balance:.4f} V")
        settling, vq_end, taus, modelling = None, balance, {}, None
        for name in ("quad_step_ps", "clk_ref_count", "clk_ring_count", "ten_cycle_correction_ok"):
            figures.missing.setdefault(name, f"no settling run: {error}")

    # Two whole-deck runs side by side
    def run_a():
        a_release = ring_release + PRESET_MOVE[1] + A_LOCK
        a_stop = a_release + TEN_CYCLES * REF_DIVIDE / FORWARDED_HZ + period
        moment = time.monotonic()
        run = Run(bench, "ten_cycles", deck(bench, "Ten reference cycles from one time constant after release",
                                            *state, trims, True, vq_end, a_stop, a_release, ring_release,
                                            vq_preset=vq_one, start=start, saves=("v(clk_ref)", "v(clk_ring)")),
                  a_stop, saves=("v(clk_ref)", "v(clk_ring)"))
        ledger.add("ten-cycle run", run.instance_ns, run.seconds, time.monotonic() - moment)
        return run, a_release, a_stop

    def run_b():
        b_release = ring_release + B_LOCK
        held_from = b_release + B_SETTLE + (WINDOW_CYCLES + 2) * period
        b_stop = held_from + HELD_SETTLE + (HELD_CYCLES + 2) * period
        moment = time.monotonic()
        run = Run(bench, "settled", deck(bench, "Loop from the settled state, then vq held", *state, trims, True,
                                         vq_end, b_stop, b_release, ring_release, held_from=held_from,
                                         start=start), b_stop)
        ledger.add("settled run", run.instance_ns, run.seconds, time.monotonic() - moment)
        return run, b_release, held_from

    with ThreadPoolExecutor(2) as runs:
        future_a = runs.submit(run_a) if settling is not None else None
        future_b = runs.submit(run_b)
        results = {}
        for name, future in (("a", future_a), ("b", future_b)):
            if future is None:
                continue
            try:
                results[name] = future.result()
            except (BenchError, spice.SimulationError, measure.MeasurementError) as error:
                log(f"{'ten-cycle' if name == 'a' else 'settled'} run gave no waves: {error}")

    if "a" in results:
        ten_cycle_figures(bench, figures, settling, release, results["a"], vq_one)
    if "b" in results:
        run, b_release, held_from = results["b"]
        found = closed_figures(bench, run, b_release + B_SETTLE, held_from, None, settled_run=True)
        for name in ("locked", "quad_error_ps", "duty_min_pct", "duty_max_pct", "phase_order_ok", "power_mw",
                     "quad_error_held_ps", "ripple_quad_shift_ps"):
            if name in found.values:
                figures.values[name] = found.values[name]
            elif name in found.missing:
                figures.missing[name] = f"settled run: {found.missing[name]}"
        log("settled run gives locked, quad_error_ps, duty_min_pct, duty_max_pct, phase_order_ok, power_mw, "
            "quad_error_held_ps and ripple_quad_shift_ps")
    else:
        for name in ("locked", "quad_error_ps", "duty_min_pct", "duty_max_pct", "phase_order_ok", "power_mw"):
            figures.missing[name] = "the settled run gave no waves"
    figures.values["vq_settled_v"] = vq_end
    log("settling run gives quad_step_ps, vq_settled_v and the transistor time constant")

    # Model against the settling run
    def agreement():
        if modelling is None:
            raise BenchError("no settling run, so no step to compare")
        model_tau = modelling.result()
        if "transistor" not in taus:
            raise BenchError("the settling run gave no time constant")
        log(f"model_settle_error_pct: model {model_tau * 1e9:.3f} ns against the settling run's "
            f"{taus['transistor'] * 1e9:.3f} ns")
        return abs(model_tau - taus["transistor"]) / taus["transistor"] * 100

    try:
        figures.take("model_settle_error_pct", agreement)
    except (model_bench.BenchError, blocks.BlockError, ring.RingError, spice.SimulationError) as error:
        figures.missing["model_settle_error_pct"] = str(error)
        log(f"model_settle_error_pct not measured: {error}")
    pool.shutdown()
    ledger.report(started)
    return figures


def ten_cycle_figures(bench, figures, settling, release, result, vq_one):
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
        end = ending_error(run.edges, a_stop, COMPARE_CYCLES)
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
            s_end = ending_error(settling.edges, last, COMPARE_CYCLES)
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


def model_parameters(bench, state, measured, table, levels, free, shift, half, block, bias_settle):
    """Return the model's parameters from the bench's own runs at this corner."""
    middle = bench.vdd / 2
    by_offset = {round(level.vq - middle, 3): level for level in levels}
    names = {"low": -ring.PUMP_SPAN, "down": -ring.GAIN_STEP, "middle": 0.0, "step": ring.GAIN_STEP,
             "high": ring.PUMP_SPAN}
    points = {}
    for name, offset in names.items():
        level = by_offset.get(round(offset, 3))
        points[name] = None if level is None or not level.locked else {
            "offset_v": offset, "spacing_s": level.spacings["I-Q"],
            "duty": {phase: value / 100 for phase, value in level.duty.items()}}
    skew_points, filled = model_bench.skew_table(points)
    step = {offset: (spacing, duty) for offset, spacing, duty in skew_points}
    ends = {"high": free[middle + ring.PUMP_SPAN], "low": free[middle - ring.PUMP_SPAN]}
    p = dict(block)
    p |= {"free_running_hz": table, "measured_states": sorted(measured), "table_fit_error": 0.0,
          "lock_half_range": model_bench.lock_table({state: half}, table), "lock_states": [state],
          "nominal_state": state, "injection_shift": model_bench.lock_table({state: shift}, table, signed=True),
          "skew_gain_s_per_v": step[ring.GAIN_STEP][0] / ring.GAIN_STEP, "skew_step_v": ring.GAIN_STEP,
          "skew_span_v": ring.PUMP_SPAN, "skew_points": skew_points, "skew_filled": filled,
          "skew_reach_up_s": step[ring.PUMP_SPAN][0], "skew_reach_down_s": step[-ring.PUMP_SPAN][0],
          "skew_frequency_shift_up": ends["high"] / measured[state] - 1,
          "skew_frequency_shift_down": ends["low"] / measured[state] - 1,
          "skew_duty_per_v": {phase: step[ring.GAIN_STEP][1][phase] / ring.GAIN_STEP for phase in PHASES},
          "ring_duty": points["middle"]["duty"], "bias_settle_s": bias_settle, "vdd": bench.vdd,
          "corner": bench.corner, "folder": str(bench.folder)}
    return p


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    parser.add_argument("--workers", type=int,
                        help="ngspice processes at once (3 in the two-run form and 4 while the model is prepared "
                             "when not given)")
    parser.add_argument("--two-run", action="store_true",
                        help="make the two-run form instead of the whole closed transistor run")
    parser.add_argument("--duty-run", action="store_true",
                        help="find the trims from a duty run on transistors before the closed run")
    parser.add_argument("--resume", action="store_true",
                        help="take the trims and balance from an earlier run's steps.json in the same folder")
    parser.add_argument("--from-rest", action="store_true",
                        help="start the whole deck from rest, the bias settling while the ring is held")
    arguments = parser.parse_args()
    started = time.monotonic()
    try:
        bench = setup(arguments)
        log(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")
        start = "rest" if arguments.from_rest else "preset"
        if arguments.two_run:
            figures = two_run_corner(bench, arguments.workers or 3, started, arguments.resume, start)
        else:
            fitted = model_bench.prepare(bench, arguments.workers or model_bench.WORKERS)
            log(f"model prepared in {time.monotonic() - started:.0f} s of wall time")
            figures = run_corner(bench, fitted, started, arguments.duty_run, start)
    except (BenchError, model_bench.BenchError, blocks.BlockError, ring.RingError, spice.SimulationError,
            measure.MeasurementError, settle.FitError) as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    figures.report()


if __name__ == "__main__":
    main()
