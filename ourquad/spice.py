"""ngspice runs for ourquad decks."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ourquad.limits.toml"
TOP_NETLISTS = {"ourquad.sp"}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
"""


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the ASAP7 models can't be found")
    models = Path(root) / "asap7" / "models" / "ngspice"
    if not models.is_dir():
        raise SimulationError(f"no ASAP7 models under {models}")
    return Path(root)


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def corner_header(name, overrides=None, seed=1):
    """Return a deck header for a named corner, laid out as the sign-off header is."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner '{name}', known: {', '.join(sorted(table))}")
    return crossing_header(table[name], overrides, seed)


def crossing_header(corner, overrides=None, seed=1):
    """Return a deck header for a corner table entry (name, process, vdd, temp, params), as corner_header does."""
    params = dict(corner["params"])
    for key, value in (overrides or {}).items():
        if key not in params and key != "vdd":
            raise SimulationError(f"unknown corner parameter '{key}'")
        params[key] = value
    vdd = params.pop("vdd", corner["vdd"])
    process = corner["process"].upper()
    lines = [f"* {corner['name']}",
             f".include {pdk_root()}/asap7/models/ngspice/7nm_{process}.pm",
             f".option seed={seed}",
             f".temp {corner['temp']}",
             f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def leaf_cells():
    """Return every leaf block's subcircuit text, as the sign-off netlist lists them."""
    texts = []
    for path in sorted((ROOT / "circuits").glob("*.sp")):
        if path.name in TOP_NETLISTS:
            continue
        texts.append(f"* {path.stem}\n" + path.read_text())
    return "\n".join(texts)


def prepare_folder(folder, header_text=None, netlist_text=None):
    """Write header.spice, cells.spice and .spiceinit into a run folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if header_text is not None:
        (folder / "header.spice").write_text(header_text)
    if netlist_text is not None:
        (folder / "cells.spice").write_text(netlist_text)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk_root()))
    return folder


def expand(deck_text, folder, header=None, netlist=None):
    """Fill in $ROOT, $HEADER and $NETLIST in a deck."""
    header = header or str(Path(folder).resolve() / "header.spice")
    netlist = netlist or str(Path(folder).resolve() / "cells.spice")
    return (deck_text.replace("$ROOT", str(ROOT))
            .replace("$HEADER", header)
            .replace("$NETLIST", netlist))


# A singular matrix that ngspice reports as a warning at the operating point is
# followed by gmin stepping, and a failure there prints its own error.
FATAL = re.compile(r"^(Error|ERROR)\b|\berror:|Fatal|simulation\(s\) aborted|"
                   r"Timestep too small|(?<!Warning: )singular matrix|doAnalyses", re.MULTILINE)


# The words ngspice prints when a transient stalls on its time step
STALLED = "Timestep too small"
# The largest step a stalled run is made again with
FINE_STEP = "1p"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """Return the value of a SPICE number such as 2p, 1.5e-12 or 10meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def stalled(folder, name="deck"):
    """Return whether a failed run's log says its transient stalled on the time step."""
    log = Path(folder) / f"{name}.log"
    return log.exists() and STALLED in log.read_text(errors="replace")


def finer(deck_text):
    """Return the deck with every tran's largest step cut to FINE_STEP, or None where none is coarser."""
    fine = spice_number(FINE_STEP)
    changed = False
    lines = []
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() == "tran":
            flags = [word for word in words[1:] if word.lower() == "uic"]
            values = [word for word in words[1:] if word.lower() != "uic"]
            if len(values) < 2:
                raise SimulationError(f"'{line.strip()}' has no step and stop time")
            largest = spice_number(values[3]) if len(values) > 3 else spice_number(values[0])
            if largest > fine * (1 + 1e-9):
                changed = True
                values += ["0"] * (3 - len(values))
                if spice_number(values[0]) > fine:
                    values[0] = FINE_STEP
                values = values[:3] + [FINE_STEP] + values[4:]
                indent = line[:len(line) - len(line.lstrip())]
                line = indent + " ".join(["tran"] + values + flags)
        lines.append(line)
    return "\n".join(lines) + "\n" if changed else None


def run(deck_text, folder, name="deck", header=None, netlist=None, expect="tran", retry_fine=False):
    """Run one deck in batch mode and return its log; raise on any failure.

    With retry_fine, a run whose transient stalls on its time step is made
    again once, with FINE_STEP as every tran's largest step.
    """
    try:
        return run_once(deck_text, folder, name, header, netlist, expect)
    except SimulationError:
        if not retry_fine or not stalled(folder, name):
            raise
        text = finer(deck_text)
        if text is None:
            raise
    folder = Path(folder).resolve()
    (folder / f"{name}.log").rename(folder / f"{name}_stalled.log")
    print(f"spice: {name} in {folder}: the transient stalled on its time step, so it is made again with a "
          f"{FINE_STEP} largest step", flush=True)
    return run_once(text, folder, name, header, netlist, expect)


def run_once(deck_text, folder, name, header, netlist, expect):
    folder = Path(folder).resolve()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(expand(deck_text, folder, header, netlist))
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(folder))
    if not (Path(env["SPICE_USERINIT_DIR"]) / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk_root()))
        env["SPICE_USERINIT_DIR"] = str(folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    match = FATAL.search(result.stdout)
    if match:
        raise SimulationError(f"ngspice reported '{match.group(0)}' on {deck}; see {log}")
    if expect and f"ourquad: {expect} done" not in result.stdout:
        raise SimulationError(f"{deck} did not finish its analysis (no 'ourquad: {expect} done' line); see {log}")
    return result.stdout
