"""Sequencer logic: the Verilator bench against its reference model, and the Icarus reset test."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

RTL = "rtl/sequencer.sv"
BENCH = "tb/sequencer_tb.cpp"
RESET_BENCH = "tb/sequencer_reset_tb.sv"
TIMEOUT_S = 300

# random power-up state, which only the reset may clear
VERILATOR_RUN_ARGS = ["+verilator+rand+reset+2", "+verilator+seed+7"]


def run(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"{command[0]} timed out after {TIMEOUT_S} s")
    except FileNotFoundError:
        sys.exit(f"{command[0]} not found")
    (folder / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stdout.write(done.stdout[-2000:] + done.stderr[-2000:])
        sys.exit(f"{command[0]} exited with {done.returncode}, log in {folder / log_name}")
    return done.stdout


def figure(text, name):
    values = re.findall(rf"^{name} = (\d+)$", text, re.M)
    if len(values) != 1:
        sys.exit(f"expected one line '{name} = N', found {len(values)}")
    return int(values[0])


def main():
    root = Path.cwd()
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/sequencer")) / "sequencer"
    folder.mkdir(parents=True, exist_ok=True)
    folder = folder.resolve()

    run(
        [
            "verilator", "--cc", "--exe", "--build", "-j", "2", "-Wall",
            "--x-assign", "unique", "--x-initial", "unique",
            "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
            "-Mdir", str(folder / "obj"), "-o", "sequencer_tb",
            str(root / RTL), str(root / BENCH),
        ],
        folder,
        "verilator_build.log",
    )
    output = run([str(folder / "obj" / "sequencer_tb"), *VERILATOR_RUN_ARGS], folder, "verilator_run.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    failures = figure(output, "failures")
    checks = figure(output, "checks")

    run(
        [
            "iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "reset.vvp"),
            "-s", "sequencer_reset_tb", str(root / RESET_BENCH), str(root / RTL),
        ],
        folder,
        "iverilog_build.log",
    )
    output = run(["vvp", "-n", str(folder / "reset.vvp")], folder, "iverilog_run.log")
    for line in output.splitlines():
        if line.startswith("FAIL"):
            print(line)
    unknown_bits = figure(output, "reset_unknown_bits")
    samples = figure(output, "reset_samples")

    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknown_bits = {unknown_bits}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sequencer_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
