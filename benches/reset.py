#!/usr/bin/env python3
"""Reset test of the calibration logic in Icarus"""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "ourquad_logic"


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"reset: {text}", flush=True)


def logic_sources():
    """Return the logic's sources with the package first."""
    files = sorted((ROOT / "logic").glob("*.sv"))
    if not files:
        raise BenchError("logic/ holds no SystemVerilog source")
    packages = [path for path in files if path.name.endswith("_pkg.sv")]
    return packages + [path for path in files if path not in packages]


def output_bits():
    """Count the output bits declared in the top module's port list."""
    text = (ROOT / "logic" / f"{TOP}.sv").read_text()
    match = re.search(rf"module {TOP}\b.*?\((.*?)\);", text, re.DOTALL)
    if not match:
        raise BenchError(f"no port list found for {TOP}")
    total = 0
    for width, names in re.findall(r"output\s+logic\s*(\[\s*\d+\s*:\s*\d+\s*\])?\s*([\w\s,]+?)(?=,\s*(?:input|output)|$)",
                                   re.sub(r"//.*", "", match.group(1)).strip()):
        bits = 1
        if width:
            high, low = map(int, re.findall(r"\d+", width))
            bits = high - low + 1
        total += bits * len([name for name in names.split(",") if name.strip()])
    if total == 0:
        raise BenchError(f"no output found in the port list of {TOP}")
    return total


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset")
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        # Find the simulator
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not on PATH")

        # Compile the logic with the reset testbench
        sources = logic_sources() + [ROOT / "benches" / "reset_tb.sv"]
        image = folder / "reset_tb.vvp"
        log(f"compiling {len(sources)} files in {folder}")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "reset_tb", "-o", str(image)]
                                  + [str(path) for path in sources], capture_output=True, text=True)
        (folder / "compile.log").write_text(compiled.stdout + compiled.stderr)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed:\n{compiled.stderr.strip()}")

        # Run it and read its figures
        log("running the reset checks")
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        for line in run.stdout.splitlines():
            if line.startswith("reset_tb:"):
                log(line.split(":", 1)[1].strip())
        if run.returncode != 0:
            raise BenchError(f"vvp exited with {run.returncode}")
        figures = {}
        for name in ("unknown_bits", "checked_bits"):
            found = re.findall(rf"^{name} = (\d+)$", run.stdout, re.MULTILINE)
            if len(found) != 1:
                raise BenchError(f"the testbench printed {len(found)} lines of {name}; see {folder / 'run.log'}")
            figures[name] = int(found[0])
        errors = [line for line in run.stdout.splitlines() if line.startswith("reset_tb: error:")]
        if errors:
            raise BenchError(errors[0].split(":", 2)[2].strip())
        checks = re.findall(r"^reset_tb: check .*: (\d+) unknown of (\d+) output bits$", run.stdout, re.MULTILINE)
        if len(checks) != 4:
            raise BenchError(f"expected four reset checks, found {len(checks)}")

        # Every output bit of the top must be checked
        declared = output_bits()
        for unknown, checked in checks:
            if int(checked) != declared:
                raise BenchError(f"a check covered {checked} bits, {TOP} has {declared} output bits")
        if figures["checked_bits"] != declared:
            raise BenchError(f"the testbench checked {figures['checked_bits']} bits, {TOP} has {declared} output bits")
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        log(f"failed: {error}")
        return 1

    log(f"bench wall time {time.monotonic() - started:.1f} s")
    print(f"unknown_bits = {figures['unknown_bits']}")
    print(f"checked_bits = {figures['checked_bits']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
