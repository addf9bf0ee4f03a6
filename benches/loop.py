#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ourquad import measure, spice  # noqa: E402

ROOT = spice.ROOT
PHASES = ("I", "Q", "Ib", "Qb")
PHASE_NETS = {"I": "i", "Q": "q", "Ib": "ib", "Qb": "qb"}
FORWARDED_HZ = 8e9
BANDS = 16
TRIM_BASE = 16
TRIM_MAX = 31
DUTY_BITS = 6
PROBE_DUTY_CODE = 8
PROBE_VQ = 0.03
PRESET_SPAN = 0.06
QUAD_OFFSET = 10e-12
RELEASE = 10e-9
SETTLE = 24e-9
WINDOW_CYCLES = 64
PREP_CYCLES = 16
BAND_NS = 2
BAND_FAIL = 0.036
PREP_NS = 26
GAIN_SPAN = 0.01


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


PUMP_NODES = ("vp", "vn", "ndio_m", "nsnk_m", "psrc_m", "vpg", "sp", "sn", "m1", "m2", "m3", "m4", "vd", "prep_m",
              "srp", "mr1", "x", "mr3", "snr", "nrep_m", "ra_na", "ra_nb", "ra_pa", "ra_pb", "ra_fn", "ra_fp", "ra_tn",
              "ra_tp", "cz", "fa_a", "fa_b", "fa_tn", "fa_tp", "holdb", "run", "frozen", "rstb", "vmid")
BIAS_NODES = ("vstarve", "ibias", "vref", "vsa", "vsb", "xskew.pref", "xskew.vmid", "xskew.d1", "xskew.d2",
              "xskew.spair", "xrxp.g", "xrxp.x", "xrxn.g", "xrxn.x", "xbias.enb", "xbias.rst", "xbias.rpb"
              ) + tuple(f"xqpump.{node}" for node in PUMP_NODES)


BIAS_CACHE = {}
BIAS_LOCK = threading.Lock()


def bias_point(setup, vq):
    """Return the bias operating point at vq, solved once, since parallel runs share its folder."""
    key = round(vq, 4)
    with BIAS_LOCK:
        if key not in BIAS_CACHE:
            BIAS_CACHE[key] = solve_bias(setup, key)
        return BIAS_CACHE[key]


def solve_bias(setup, vq):
    """Solve the bias, skew, pump and receiver operating point on their own.

    The whole deck's operating point does not converge in ngspice (Newton fails
    even with gmin and source stepping and pseudo-transient), so the transient
    runs start with uic from these values, the ring preset and the rest at zero.
    The pump is solved in hold, so its nodes start near their working levels.
    Its replica loop still needs about 10 ns to reach its switching balance,
    which is why every run holds the loop that long before release.
    """
    vdd = setup.vdd
    lines = ["* Bias operating point",
             f".include {setup.header}",
             f".include {setup.netlist}",
             f"Vdd_ip vdd_ip 0 {vdd}",
             f"Vmid mid_source 0 {vdd / 2}",
             "Rckp mid_source ckp 50",
             "Rckn mid_source ckn 50",
             f"Vq vq 0 {vq:.5f}",
             "Xbias vdd_ip vstarve ibias vref vdd_ip 0 bias",
             "Xskew vq vsa vsb vstarve vdd_ip 0 skew",
             "Xqpump vdd_ip 0 vdd_ip 0 vq ibias vdd_ip 0 qpump",
             "Xrxp ckp ck vdd_ip 0 rx",
             "Xrxn ckn ckb vdd_ip 0 rx",
             "Ninp ckpad ck vdd_ip vdd_ip pmos_lvt nfin=2 l=20n",
             "Ninn ckpad ck 0 0 nmos_lvt nfin=2 l=20n",
             ".control",
             "op",
             'echo "ourquad: op done"',
             "print " + " ".join(f"v({node})" for node in BIAS_NODES),
             ".endc",
             ".end"]
    folder = setup.folder / f"bias_{vq:.4f}"
    folder.mkdir(parents=True, exist_ok=True)
    text = spice.run("\n".join(lines) + "\n", folder, name="bias", header=setup.header, netlist=setup.netlist,
                     expect="op")
    values = {}
    for node in BIAS_NODES:
        match = re.search(rf"^v\({re.escape(node)}\) = (\S+)$", text, re.MULTILINE)
        if not match:
            raise BenchError(f"the bias operating point printed no value for {node}; see {folder / 'bias.log'}")
        values[node] = float(match.group(1))
    return values


def deck(setup, title, band, trims, injen, vq_start, stop, release=None, step="1p"):
    vdd = setup.vdd
    levels = {"en": True, "injen": injen, "qrst": False, "sel0": False, "sel1": False, "sel2": False,
              "chop": False, "mon_sel0": False, "mon_sel1": False, "cmp_clk": False}
    levels |= {f"dac{k}": k == 7 for k in range(8)}
    levels |= thermometer(band) | trim_bits(trims)
    nets = {"ckp": "ckp", "ckn": "ckn", "i": "i", "q": "q", "ib": "ib", "qb": "qb",
            "qhold": "qhold", "cmp_outp": "cmp_outp", "cmp_outn": "cmp_outn",
            "clk_ring": "clk_ring", "clk_ref": "clk_ref", "vdd": "vdd_ip", "vss": "0"}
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
    ics = dict(bias_point(setup, vq_start))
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
             "* start from the bias point, the ring out of its common-mode state",
             f".ic v(xdut.a_p)={vdd} v(xdut.a_n)=0 v(xdut.b_p)={vdd / 2} v(xdut.b_n)={vdd / 2} v(xdut.vq)={vq_start:.5f}",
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


def run_all(jobs):
    with ThreadPoolExecutor(min(3, len(jobs))) as pool:
        futures = [pool.submit(*job) for job in jobs]
    return [future.result() for future in futures]


# Band search, the logic's rule on the ring's measured frequencies with injection on

# Parking the injection pair with both gates high joins the two stage tails
# through it, which shifted band 11 at tt by about -10% against its injected
# frequency. The search therefore counts with injection on, where a band near
# the clock pulls in and reads exactly the target.

def band_frequency(setup, band, cache):
    if band not in cache:
        stop = BAND_NS * 1e-9
        base = {phase: (TRIM_BASE, TRIM_BASE) for phase in PHASES}
        run = Run(setup, f"band{band:02d}", deck(setup, f"Injected ring, band {band}", band, base, True,
                                                  setup.vdd / 2, stop), stop)
        rises = run.edges["I"].rise
        rises = rises[rises > stop / 2]
        if len(rises) < 3:
            raise BenchError(f"band {band}: the ring gave {len(rises)} rising edges of I in the last "
                             f"{BAND_NS / 2:.1f} ns, so it does not oscillate")
        cache[band] = (len(rises) - 1) / (rises[-1] - rises[0])
        log(f"band {band}: {cache[band] / 1e9:.4f} GHz with injection on")
    return cache[band]


def search_band(setup):
    target = FORWARDED_HZ / 2
    cache = {}
    code = 0
    for bit in (8, 4, 2, 1):
        if band_frequency(setup, code | bit, cache) > target:
            code |= bit
    if band_frequency(setup, code, cache) < target * 0.97:
        raise BenchError(f"band {code} runs at {cache[code] / 1e9:.4f} GHz, below the target, "
                         "so no band reaches the forwarded clock")
    if code + 1 < BANDS and abs(np.log(band_frequency(setup, code + 1, cache) / target)) < abs(np.log(cache[code] / target)):
        code += 1
    log(f"band search chose band {code}, {(cache[code] / target - 1) * 100:+.2f}% from half the forwarded clock with injection on")
    if abs(cache[code] / target - 1) > BAND_FAIL:
        raise BenchError(f"band fail: the nearest band, {code}, is {(cache[code] / target - 1) * 100:+.2f}% "
                         f"from the target, beyond {BAND_FAIL * 100:.1f}%")
    return code, cache


# Duty codes, the logic's successive approximation on the measured duty slope

def duty_trims(code):
    if code >= 0:
        fall, rise = TRIM_BASE + (code + 1) // 2, TRIM_BASE - code // 2
    else:
        rise, fall = TRIM_BASE + (-code + 1) // 2, TRIM_BASE - (-code) // 2
    return rise, fall


def approximate(duty_at_base, slope):
    offset = 0
    for bit in reversed(range(DUTY_BITS)):
        trial = offset | 1 << bit
        if duty_at_base + slope * (trial - 2 ** (DUTY_BITS - 1)) < 50:
            offset = trial
    return offset - 2 ** (DUTY_BITS - 1)


def prepare(setup, band):
    """Run the locked ring held and then released, with base trims at mid-rail and with probe trims at a skew.

    The count is checked in the held part of the base run, where vq is still
    and the ring's phase against ck is steady. The probe trims are the same on
    every phase, so the held parts of the two runs also give the skew gain.
    The duty codes are found where the loop settles, as the logic trims them
    while the loop runs, because the skew moves each stage's duty. The hold is
    as long as the closed-loop run's, because the pump's replica loop needs it
    to settle from the bias point.
    """
    stop = PREP_NS * 1e-9
    base = {phase: (TRIM_BASE, TRIM_BASE) for phase in PHASES}
    probe = {phase: duty_trims(PROBE_DUTY_CODE) for phase in PHASES}
    middle = setup.vdd / 2
    base_run, probe_run = run_all([
        (Run, setup, f"prep_b{band:02d}_base", deck(setup, "Locked ring, base trims", band, base, True,
                                                     middle, stop, release=RELEASE), stop),
        (Run, setup, f"prep_b{band:02d}_trim", deck(setup, "Locked ring, probe trims, skewed", band, probe, True,
                                                     middle + PROBE_VQ, stop, release=RELEASE), stop)])
    held = (RELEASE / 2, RELEASE)
    settled = ((RELEASE + stop) / 2, stop)
    return {"held": window_figures(base_run, held), "skewed": window_figures(probe_run, held),
            "settled": window_figures(base_run, settled), "probe": window_figures(probe_run, settled)}


def window_figures(run, window):
    rises = run.edges["I"].rise
    last = rises[(rises >= window[0]) & (rises <= window[1])][-(PREP_CYCLES + 1):]
    return {"lock": measure.lock(run.edges, run.clock, window, PREP_CYCLES),
            "quad": measure.quadrature(run.edges, window, PREP_CYCLES),
            "duty": measure.duty(run.edges, window, PREP_CYCLES),
            "vq": run.mean_vq((last[0], last[-1]))}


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

        # Pick the band with injection on, then check the count in a locked run
        band, frequencies = search_band(bench)
        prep = prepare(bench, band)
        if not prep["held"]["lock"].locked:
            band += 1 if frequencies[band] > FORWARDED_HZ / 2 else -1
            if not 0 <= band < BANDS:
                raise BenchError(f"band fail: the retry would need band {band}, outside 0 to {BANDS - 1}")
            log(f"band {band}: retried after the count disagreed with injection on")
            prep = prepare(bench, band)
        held, skewed, base, probed = prep["held"], prep["skewed"], prep["settled"], prep["probe"]
        for name, figure in (("held", held), ("probe trims, held at a skew", skewed), ("settled", base),
                             ("probe trims, settled", probed)):
            log(f"prep {name}: locked {figure['lock'].locked}, vq {figure['vq']:.4f} V, "
                f"I-Q {figure['quad'].deviations['I-Q'] * 1e12:+.3f} ps, "
                + ", ".join(f"{p} {v:.2f}%" for p, v in figure["duty"].percent.items()))
        if not held["lock"].locked:
            raise BenchError(f"band {band} does not lock at {FORWARDED_HZ / 1e9:g} GHz after the retry")

        # Derive the skew gain and the duty codes
        if abs(skewed["vq"] - held["vq"]) < GAIN_SPAN:
            raise BenchError(f"the held vq of the two locked runs differ by only {(skewed['vq'] - held['vq']) * 1e3:+.1f} mV, "
                             "too little to measure the skew gain")
        gain = (skewed["quad"].deviations["I-Q"] - held["quad"].deviations["I-Q"]) / (skewed["vq"] - held["vq"])
        if abs(gain) < 1e-12:
            raise BenchError(f"skew gain {gain * 1e12:.3f} ps/V is too small to set the quadrature offset")
        trims, codes = {}, {}
        for phase in PHASES:
            slope = (probed["duty"].percent[phase] - base["duty"].percent[phase]) / PROBE_DUTY_CODE
            if slope <= 0:
                raise BenchError(f"{phase}: duty moved {slope:+.4f}% a code, the trim acts the wrong way")
            codes[phase] = approximate(base["duty"].percent[phase], slope)
            trims[phase] = duty_trims(codes[phase])
            if not all(0 <= value <= TRIM_MAX for value in trims[phase]):
                raise BenchError(f"{phase}: duty code {codes[phase]} runs a trim off its range")
        period = 2 / FORWARDED_HZ
        step_per_code = np.mean([(probed["duty"].percent[p] - base["duty"].percent[p]) / PROBE_DUTY_CODE
                                 for p in PHASES]) / 100 * period
        trim_shift = step_per_code * ((trims["Q"][0] - TRIM_BASE) - (trims["I"][0] - TRIM_BASE))
        vq_start = base["vq"] + (QUAD_OFFSET - base["quad"].deviations["I-Q"] - trim_shift) / gain

        # Keep the preset where the ring stays locked; a 0.62 V preset at tt lost lock for the whole run
        if abs(vq_start - bench.vdd / 2) > PRESET_SPAN:
            log(f"vq preset {vq_start:.4f} V is beyond the {PRESET_SPAN * 1e3:.0f} mV span kept for lock, "
                "so the offset is smaller than 10 ps")
            vq_start = bench.vdd / 2 + np.sign(vq_start - bench.vdd / 2) * PRESET_SPAN
        log(f"skew gain {gain * 1e12:.1f} ps/V, duty codes "
            + ", ".join(f"{p} {codes[p]:+d} (rise {trims[p][0]}, fall {trims[p][1]})" for p in PHASES)
            + f", vq preset {vq_start:.4f} V")

        # Run the whole deck from the preset codes
        stop = RELEASE + SETTLE + (WINDOW_CYCLES + 2) * period
        main_run = Run(bench, "closed_loop", deck(bench, "Closed loop from preset codes", band, trims, True,
                                                  vq_start, stop, release=RELEASE), stop)
        results = figures(bench, main_run)
        ip, sampler = cell_instances()
        transistors, instances = ip[0] + 4 * sampler[0], ip[1] + 4 * sampler[1]
        cost = main_run.seconds / (instances * stop * 1e9)
        log(f"{instances} instances in the deck, {transistors} of them transistors; closed-loop run {stop * 1e9:.1f} ns in {main_run.seconds:.0f} s "
            f"of analysis, {cost * 1e3:.1f} ms per instance-ns; all runs {bench.simulated_ns:.0f} ns in "
            f"{bench.seconds:.0f} s")
    except (BenchError, spice.SimulationError, measure.MeasurementError) as error:
        print(f"loop: error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name, value in results.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    main()
