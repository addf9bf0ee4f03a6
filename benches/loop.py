#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure, spice  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402

ROOT = spice.ROOT
PHASES = ("I", "Q", "Ib", "Qb")
PHASE_NETS = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}
FORWARDED_HZ = 8e9
BANDS = 16
RANGES = 8
QUAD_OFFSET = 10e-12
RELEASE = 10e-9
SETTLE_TAUS = 5
SETTLE_MIN = 12e-9
WINDOW_CYCLES = 64


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"loop: {text}", flush=True)


# Corner set-up

class Setup:
    def __init__(self, folder, header, netlist, vdd, corner):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vdd, self.corner = vdd, corner
        self.seconds = 0.0
        self.simulated_ns = 0.0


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


def instance_count(text):
    return sum(1 for line in text.splitlines() if line[:1].upper() in "NRC")


def cell_instances():
    """Transistors and all element instances in one ourquad and in one sampler."""
    cells = {}
    for path in list((ROOT / "circuits").glob("*.sp")) + [ROOT / "benches" / "loads" / "sampler.sp"]:
        body = path.read_text()
        for name, inner in re.findall(r"^\.subckt (\S+).*?\n(.*?)^\.ends", body, re.MULTILINE | re.DOTALL):
            cells[name] = inner

    def count(name):
        transistors = elements = 0
        for line in cells[name].splitlines():
            kind = line[:1].upper()
            if kind in "NRC":
                elements += 1
                transistors += kind == "N"
            elif kind == "X":
                inner = count(line.split()[-1])
                transistors += inner[0]
                elements += inner[1]
        return transistors, elements
    return count("ourquad"), count("sampler")


BIAS_BLOCKS = ("bias", "skew", "qpump", "rx")
BIAS_PORTS = {"en": True, "kick": False, "qhold": True, "qrst": False}


def top_instances(cells):
    """Return the instance lines of circuits/ourquad.sp whose subcircuit is in cells."""
    text = (ROOT / "circuits" / "ourquad.sp").read_text().replace("\n+", " ")
    lines = [line.split() for line in text.splitlines() if line[:1] in ("x", "X")]
    return [words for words in lines if words[-1] in cells]


BIAS_CACHE = {}
BIAS_LOCK = threading.Lock()


def bias_point(setup, vq, range_code):
    """Return the bias operating point at vq and range code, solved once, since parallel runs share its folder."""
    key = (round(vq, 4), range_code)
    with BIAS_LOCK:
        if key not in BIAS_CACHE:
            BIAS_CACHE[key] = solve_bias(setup, *key)
        return BIAS_CACHE[key]


def solve_bias(setup, vq, range_code):
    """Solve the bias, skew, pump and receiver operating point on their own.

    The whole deck's operating point does not converge in ngspice (Newton fails
    even with gmin and source stepping and pseudo-transient), so the transient
    runs start with uic from these values, the ring preset and the rest at zero.
    The blocks are placed with the top netlist's own instance lines, so every
    internal node is solved. The pump is solved in hold, so its nodes start near
    their working levels. Its replica loop still needs about 10 ns to reach its
    switching balance, which is why every run holds the loop that long before
    release.
    """
    vdd = setup.vdd
    levels = BIAS_PORTS | range_levels(range_code)
    nets = {"vdd": "vdd_ip", "vss": "0", "ckp": "ckp", "ckn": "ckn", "vq": "vq"}
    lines = ["* Bias operating point",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f"Vdd_ip vdd_ip 0 {vdd}",
             f"Vmid mid_source 0 {vdd / 2}",
             "Rckp mid_source ckp 50",
             "Rckn mid_source ckn 50",
             f"Vq vq 0 {vq:.5f}"]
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
              ".control",
              "op",
              'echo "ourquad: op done"',
              "print all",
              ".endc",
              ".end"]
    folder = setup.folder / f"bias_{vq:.4f}_r{range_code}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run("\n".join(lines) + "\n", folder, name="bias", header=setup.header, netlist=setup.netlist,
                     expect="op")
    sources = {"vq", "vdd_ip", "mid_source", "ckp", "ckn", "ckpad"}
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


def deck(setup, title, range_code, band, trims, injen, vq_start, stop, release=None, step="1p"):
    vdd = setup.vdd
    levels = {"en": True, "kick": False, "injen": injen, "qrst": False, "sel0": False, "sel1": False, "sel2": False,
              "chop": False, "mon_sel0": False, "mon_sel1": False, "cmp_clk": False}
    levels |= {f"dac{k}": k == 7 for k in range(8)}
    levels |= range_levels(range_code) | thermometer(band) | trim_bits(trims)
    nets = {"ckp": "ckp", "ckn": "ckn", "i": "i", "q": "q", "ib": "ib", "qb": "qb",
            "qhold": "qhold", "cmp_outp": "cmp_outp", "cmp_outn": "cmp_outn",
            "clk_ring": "clk_ring", "clk_ref": "clk_ref", "vq": "vq_test", "vdd": "vdd_ip", "vss": "0"}
    connections = []
    for port in top_ports():
        if port in nets:
            connections.append(nets[port])
        elif port in levels:
            connections.append("vdd_ip" if levels[port] else "0")
        else:
            raise BenchError(f"top port {port} has no connection in the loop bench")
    period = 1 / FORWARDED_HZ
    edge = 25e-12

    # Start the coupling capacitors charged to the sources' first level, pads included
    ics = dict(bias_point(setup, vq_start, range_code))
    ics["xrxp.g"] += -0.2
    ics["xrxn.g"] += 0.2
    low, high = vdd / 2 - 0.2, vdd / 2 + 0.2
    hold = (f"pwl(0 {vdd} {release:.6e} {vdd} {release + 20e-12:.6e} 0)" if release is not None
            else f"dc {vdd}")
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
             f"Vckp ckp_source 0 pulse({low} {high} 0 {edge} {edge} {period / 2 - edge:.6e} {period:.6e})",
             f"Vckn ckn_source 0 pulse({high} {low} 0 {edge} {edge} {period / 2 - edge:.6e} {period:.6e})",
             "Rckp ckp_source ckp 50",
             "Rckn ckn_source ckn 50",
             "Cpadp ckp 0 50f",
             "Cpadn ckn 0 50f",
             "",
             "* quadrature hold from a logic-like driver",
             f"Vhold hold_source 0 {hold}",
             "Nhold_p1 hold_mid hold_source vdd_load vdd_load pmos_lvt nfin=2 l=20n",
             "Nhold_n1 hold_mid hold_source 0 0 nmos_lvt nfin=2 l=20n",
             "Nhold_p2 qhold hold_mid vdd_load vdd_load pmos_lvt nfin=2 l=20n",
             "Nhold_n2 qhold hold_mid 0 0 nmos_lvt nfin=2 l=20n",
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
             "* start from the bias point, the ring out of its common-mode state but off the rails",
             f".ic v(xdut.a_p)={0.9 * vdd:.4f} v(xdut.a_n)={0.1 * vdd:.4f} v(xdut.b_p)={vdd / 2} v(xdut.b_n)={vdd / 2} "
             f"v(xdut.vq)={vq_start:.5f}",
             "* start the stages' reset complements high, as ring_rst is low",
             f".ic v(xdut.xstage_a.rstb)={vdd} v(xdut.xstage_b.rstb)={vdd}",
             ".ic " + " ".join(f"v(xdut.{node})={value:.5f}" for node, value in ics.items()),
             f".ic v(ckp)={low:.5f} v(ckn)={high:.5f} v(ckp_source)={low:.5f} v(ckn_source)={high:.5f}",
             "* start the hold driver in its held state",
             f".ic v(qhold)={vdd} v(hold_mid)=0",
             ".option method=trap",
             ".control",
             "save v(i) v(q) v(ib) v(qb) v(xdut.ck) v(xdut.vq) i(vdd_ip)",
             f"tran {step} {stop:.6e} 0 {step} uic",
             'echo "ourquad: tran done"',
             "rusage everything",
             "set wr_singlescale",
             "set wr_vecnames",
             "wrdata waves.txt v(i) v(q) v(ib) v(qb) v(xdut.ck) v(xdut.vq) i(vdd_ip)",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


# One run

class Run:
    def __init__(self, setup, name, text, stop):
        self.folder = setup.folder / name
        self.folder.mkdir(parents=True, exist_ok=True)
        log(f"{name}: {stop * 1e9:.0f} ns of the whole deck")
        output = spice.run(text, self.folder, name="deck", header=setup.header, netlist=setup.netlist)
        match = re.search(r"^Total analysis time \(seconds\) = (\S+)", output, re.MULTILINE)
        if not match:
            raise BenchError(f"{name}: ngspice printed no analysis time; see {self.folder / 'deck.log'}")
        self.seconds = float(match.group(1))
        setup.seconds += self.seconds
        setup.simulated_ns += stop * 1e9
        waves = measure.read_wrdata(self.folder / "waves.txt",
                                    ["v(i)", "v(q)", "v(ib)", "v(qb)", "v(xdut.ck)", "v(xdut.vq)", "i(vdd_ip)"])
        self.time = waves["time"]
        self.edges = measure.output_edges(self.time, {phase: waves[f"v({PHASE_NETS[phase]})"] for phase in PHASES},
                                          setup.vdd)
        self.clock = measure.crossings(self.time, waves["v(xdut.ck)"], setup.vdd / 2, "rise")
        self.current = -waves["i(vdd_ip)"]
        self.vq = waves["v(xdut.vq)"]
        self.stop = stop

    def mean_vq(self, window):
        inside = (self.time >= window[0]) & (self.time <= window[1])
        if not np.any(inside):
            raise BenchError(f"{self.folder.name}: no vq sample in {window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
        return float(np.mean(self.vq[inside]))


# Figures of the main run

def figures(setup, run):
    window = (RELEASE, run.stop)
    lock = measure.lock(run.edges, run.clock, window, WINDOW_CYCLES)
    quad = measure.quadrature(run.edges, window, WINDOW_CYCLES)
    duty = measure.duty(run.edges, window, WINDOW_CYCLES)
    order = measure.phase_order(run.edges, window, WINDOW_CYCLES)
    step = measure.quadrature_step(run.edges, RELEASE)
    rises = run.edges["I"].rise
    last = rises[-(WINDOW_CYCLES + 1):]
    power = measure.power(run.time, run.current, setup.vdd, (last[0], last[-1]))
    log(f"lock: period ratio {lock.ratio_error_ppm:+.1f} ppm, drift {lock.drift * 1e12:.3f} ps, "
        f"vq {run.mean_vq((last[0], last[-1])):.4f} V")
    log("spacing deviations: " + ", ".join(f"{name} {value * 1e12:+.3f} ps" for name, value in quad.deviations.items()))
    log("duty: " + ", ".join(f"{name} {value:.3f}%" for name, value in duty.percent.items()))
    try:
        tau = measure.settling_time_constant(run.edges, RELEASE, WINDOW_CYCLES)
        log(f"settling time constant {tau * 1e9:.2f} ns")
    except measure.MeasurementError as error:
        log(f"settling time constant not measured: {error}")
    return {"locked": int(lock.locked), "quad_step_ps": step * 1e12, "quad_error_ps": quad.error * 1e12,
            "duty_min_pct": duty.low, "duty_max_pct": duty.high, "phase_order_ok": int(order),
            "power_mw": power * 1e3}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a design run outside sign-off")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE")
    arguments = parser.parse_args()
    try:
        bench = setup(arguments)
        log(f"corner {bench.corner}, vdd {bench.vdd} V, folder {bench.folder}")

        # Calibrate the model at this corner and take its codes
        fitted = model_bench.prepare(bench)
        calibration = model_bench.calibrate(bench, FORWARDED_HZ, model=fitted)
        range_code, band, trims = calibration["range"], calibration["band"], calibration["trims"]
        gain, model_tau = calibration["skew_gain_s_per_v"], calibration["model_tau_s"]
        if abs(gain) < 1e-12:
            raise BenchError(f"skew gain {gain * 1e12:.3f} ps/V is too small to set the quadrature offset")
        vq_start = calibration["vq"] + QUAD_OFFSET / gain
        log(f"model calibration: range {range_code}, band {band}, trims "
            + ", ".join(f"{p} rise {trims[p][0]} fall {trims[p][1]}" for p in PHASES)
            + f", vq {calibration['vq']:.4f} V, skew gain {gain * 1e12:.1f} ps/V, time constant {model_tau * 1e9:.2f} ns")
        log(f"vq preset {vq_start:.4f} V for {QUAD_OFFSET * 1e12:.0f} ps off quadrature")
        span = fitted.parameters["skew_span_v"]
        if abs(vq_start - bench.vdd / 2) > span:
            raise BenchError(f"the {QUAD_OFFSET * 1e12:.0f} ps preset needs vq = {vq_start:.3f} V at the model's skew gain of "
                             f"{gain * 1e12:.1f} ps/V from the calibrated {calibration['vq']:.4f} V, beyond the pump's range of "
                             f"mid-rail {bench.vdd / 2:.4f} V plus or minus {span:.2f} V (the skew reaches "
                             f"{fitted.parameters['skew_reach_up_s'] * 1e12:+.2f} and "
                             f"{fitted.parameters['skew_reach_down_s'] * 1e12:+.2f} ps at its ends), so the closed-loop "
                             "run is not made; the preset is never clipped")

        # Run the whole deck from the preset codes, sized from the model's time constant
        period = 2 / FORWARDED_HZ
        settle = max(SETTLE_MIN, SETTLE_TAUS * model_tau)
        stop = RELEASE + settle + (WINDOW_CYCLES + 2) * period
        main_run = Run(bench, "closed_loop", deck(bench, "Closed loop from preset codes", range_code, band, trims, True,
                                                  vq_start, stop, release=RELEASE), stop)
        results = figures(bench, main_run)
        tau = measure.settling_time_constant(main_run.edges, RELEASE, WINDOW_CYCLES)
        results["model_settle_error_pct"] = abs(model_tau - tau) / tau * 100
        log(f"settling time constant: transistors {tau * 1e9:.2f} ns, model {model_tau * 1e9:.2f} ns")
        ip, sampler = cell_instances()
        transistors, instances = ip[0] + 4 * sampler[0], ip[1] + 4 * sampler[1]
        cost = main_run.seconds / (instances * stop * 1e9)
        log(f"{instances} instances in the deck, {transistors} of them transistors; closed-loop run {stop * 1e9:.1f} ns "
            f"in {main_run.seconds:.0f} s of analysis, {cost * 1e3:.1f} ms per instance-ns")
    except (BenchError, model_bench.BenchError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
