#!/usr/bin/env python3
"""Self-checking logic bench around the model, in Icarus"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_params_tt.svh"
BENCH = ROOT / "benches" / "logic_tb.sv"
# Four simulations at once keep the bench to a few minutes of wall time beside the sign-off's other benches
WORKERS = 4

# Cold-start sweeps, one simulation a corner at that corner's model parameters
CORNERS = ("tt", "ss_hot", "ff_cold")
SWEEP_RUNS = {f"sweep_{corner}": [f"sweep_{corner}_{k // 10}g{k % 10}" for k in range(72, 89)] for corner in CORNERS}

# Runs on the model and the cases each one prints; a later case of a run starts from the state the earlier left
MODEL_RUNS = {
    "cold_7g2": ["cold_7g2"],
    "cold_8g0": ["cold_8g0", "clock_stop"],
    "cold_8g8": ["cold_8g8", "slow_beat"],
    "retry_7g2": ["retry_7g2"],
    "span": ["span_high", "span_low"],
    "offsets": ["offset_3sigma_pos", "offset_3sigma_neg"],
    "centres": [f"centre_off_{k}" for k in range(5)] + ["drift_2pct"],
    "fails": ["monitor_fail", "duty_fail"],
    "loss": ["loss_kept_by_relock", "loss_cleared_by_restart", "loss_cleared_by_enable"],
    "limits_on": ["limit_duty_monitor_on", "limit_quad_monitor_on"],
    "limits_off_duty": ["limit_duty_monitor_off"],
    "limits_off_quad": ["limit_quad_monitor_off"],
    "phases": [f"phase_{step}" for step in range(8)],
    "ring_stop": ["ring_stop_relock", "ring_stop_twice"],
    "gaps": ["gap_band_search", "gap_injection_check"],
    "enables": ["enable_duty", "enable_force_trim", "enable_monitor"],
    "force_trim_decision": ["force_trim_decision"],
    "between": [f"between_{index}" for index in range(1, 5)],
    "quad_off": ["quad_loop_off"],
    "straddle": ["straddle_nearer_fast", "straddle_nearer_slow"],
}
BARE_RUNS = {"registers": ["registers"]}


class BenchError(RuntimeError):
    pass


def log(text):
    print(f"logic: {text}", flush=True)


def sources(folder):
    """Return a folder's SystemVerilog files with its packages first."""
    files = sorted(path for path in (ROOT / folder).glob("*.sv") if not path.name.endswith("_tb.sv"))
    if not files:
        raise BenchError(f"{folder}/ holds no SystemVerilog source")
    packages = [path for path in files if re.search(r"^\s*package\s", path.read_text(), re.MULTILINE)]
    return packages + [path for path in files if path not in packages]


def compile_image(folder, name, files, defines):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "model"), "-s", "logic_tb", "-o", str(image)]
    command += [f"-D{define}" for define in defines] + [str(path) for path in files]
    compiled = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for the {name} image:\n{compiled.stderr.strip()}")
    return image


def run(folder, image, name, cases):
    """Run one simulation; return its log lines, {case: (passed, reason)}, whether it crashed, and its CPU seconds."""
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as stream:
        process = subprocess.Popen(["vvp", "-n", str(image), f"+run={name}"], stdout=stream,
                                   stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    output = log_path.read_text()
    lines = [f"  {line[len('logic_tb: '):].strip()}" for line in output.splitlines()
             if line.startswith("logic_tb:   ") or line.startswith("logic_tb: case")]
    crashed = process.returncode != 0
    verdicts = {}
    for case in cases:
        found = re.findall(rf"^logic_tb: (PASS|FAIL) {re.escape(case)}(?:: (.*))?$", output, re.MULTILINE)
        if len(found) != 1:
            verdicts[case] = (False, f"{len(found)} verdict lines in run {name}; see {log_path}")
            crashed = True
        else:
            verdicts[case] = (found[0][0] == "PASS", found[0][1])
    return lines, verdicts, crashed, cpu


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS, help="Icarus processes at once")
    parser.add_argument("--parameters", type=Path, default=PARAMETERS,
                        help="model parameter include for a design run (default: the tt table in tests/cases)")
    parser.add_argument("--run", action="append", default=[], metavar="NAME",
                        help="design runs only: run just this simulation (repeatable)")
    arguments = parser.parse_args()
    started = time.monotonic()
    known = [*SWEEP_RUNS, *MODEL_RUNS, *BARE_RUNS]
    unknown = [name for name in arguments.run if name not in known]
    if unknown:
        log(f"failed: unknown run {', '.join(unknown)}; runs are {', '.join(known)}")
        return 1
    parameters = arguments.parameters.resolve()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic-bench")
    folder.mkdir(parents=True, exist_ok=True)
    crashed = False
    results = []
    try:
        for tool in ("iverilog", "vvp"):
            if not shutil.which(tool):
                raise BenchError(f"{tool} is not on PATH")
        if not parameters.is_file():
            raise BenchError(f"the model parameters {parameters} are missing")
        shutil.copyfile(parameters, folder / "model_params.svh")

        # Build the model image and the bare register image
        logic = sources("logic")
        log(f"compiling in {folder}, model parameters from {parameters}")
        model_image = compile_image(folder, "model", logic + sources("model") + [BENCH], [])
        bare_image = compile_image(folder, "bare", logic + [BENCH], ["BARE"])

        # Build one model image a corner for the sweeps; a corner that can't be built fails its cases
        wanted = [name for name in SWEEP_RUNS if not arguments.run or name in arguments.run]
        sweeps = []
        for name in wanted:
            corner = name[len("sweep_"):]
            corner_parameters = CASES / f"model_params_{corner}.svh"
            corner_folder = folder / name
            try:
                if not corner_parameters.is_file():
                    raise BenchError(f"the model parameters {corner_parameters} are missing")
                corner_folder.mkdir(exist_ok=True)
                shutil.copyfile(corner_parameters, corner_folder / "model_params.svh")
                log(f"compiling the {corner} sweep in {corner_folder}")
                sweeps.append((corner_folder, compile_image(corner_folder, "model", logic + sources("model") + [BENCH],
                                                            []), name, SWEEP_RUNS[name]))
            except (BenchError, OSError) as error:
                log(f"failed: {name}: {error}")
                for case in SWEEP_RUNS[name]:
                    results.append((case, False, f"the {corner} sweep did not run"))
                    log(f"FAIL {case}: the {corner} sweep did not run")

        # Run the simulations side by side, the sweeps first as the longest, and report them in the table's order
        total_cpu = 0.0
        table = sweeps + [(folder, image, name, cases)
                          for image, runs in ((model_image, MODEL_RUNS), (bare_image, BARE_RUNS))
                          for name, cases in runs.items() if not arguments.run or name in arguments.run]
        with ThreadPoolExecutor(arguments.workers) as pool:
            futures = [pool.submit(run, where, image, name, cases) for where, image, name, cases in table]
            for (_, _, name, cases), future in zip(table, futures):
                lines, verdicts, broke, cpu = future.result()
                log(f"run {name}")
                for line in lines:
                    log(line)
                total_cpu += cpu
                crashed |= broke
                for case in cases:
                    passed, reason = verdicts[case]
                    results.append((case, passed, reason))
                    log(f"{'PASS' if passed else 'FAIL'} {case}" + ("" if passed else f": {reason}"))
                log(f"run {name} took {cpu:.1f} s of CPU")
        log(f"{total_cpu:.0f} s of simulator CPU in all, {time.monotonic() - started:.0f} s of wall time")
    except (BenchError, OSError) as error:
        log(f"failed: {error}")
        return 1

    print(f"failures = {sum(1 for _, passed, _ in results if not passed)}")
    print(f"cases = {len(results)}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
