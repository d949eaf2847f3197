#!/usr/bin/env python3
"""Logic bench: ctrl and the model in Verilator and Icarus, then the Icarus reset test."""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/logic")
SOURCES = ["rtl/ctrl.sv", "rtl/model.sv", "benches/logic_tb.sv"]
RESET_SOURCES = ["rtl/ctrl.sv", "benches/reset_tb.sv"]
INPUTS = "tests/cases/logic_inputs.txt"
COMPILE_SECONDS = 300
RUN_SECONDS = 120


class BenchError(Exception):
    pass


def figure(text, name):
    """The value of the single line 'name = N' in a simulator's output."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(name):
            continue
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line)
        if match is None:
            if re.match(rf"{re.escape(name)}\s*=", line):
                raise BenchError(f"garbled line: {line!r}")
            continue
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' where one was expected")
    return values[0]


def run(command, log, seconds):
    """Runs a command with its output in log, and returns that output."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} ran past {seconds} s (log {log})") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode} (log {log})")
    return result.stdout


# Icarus only warns, so any message from the compiler fails the build.
def icarus(top, sources):
    image = BUILD / f"{top}.vvp"
    log = BUILD / f"{top}.iverilog.log"
    output = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources], log,
                 COMPILE_SECONDS)
    if output.strip():
        raise BenchError(f"iverilog printed messages for {top} (log {log}):\n{output}")
    return image


def verilator(top, sources):
    folder = BUILD / "verilator"
    command = [
        "verilator", "--binary", "--timing", "-Wall",
        # The model resets its ramp as soon as rrst rises, which ctrl also reads at the clock.
        "-Wno-SYNCASYNCNET",
        "--build-jobs", "2", "--top-module", top, "-Mdir", str(folder), "-o", top, *sources,
    ]
    run(command, BUILD / f"{top}.verilator.log", COMPILE_SECONDS)
    return folder / top


def simulate(command, log, name, mark):
    output = run(command, log, RUN_SECONDS)
    value = figure(output, name)
    shown = [line for line in output.splitlines() if mark in line]
    for line in shown[:10]:
        print(f"{log.name}: {line}", file=sys.stderr)
    return value


def main():
    os.chdir(ROOT)
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)

    verilated = verilator("logic_tb", SOURCES)
    compiled = icarus("logic_tb", SOURCES)
    reset = icarus("reset_tb", RESET_SOURCES)

    plusarg = f"+inputs={INPUTS}"
    failures_verilator = simulate([str(verilated), plusarg], BUILD / "verilator.log", "failures",
                                  "check failed")
    failures_icarus = simulate(["vvp", "-n", str(compiled), plusarg], BUILD / "icarus.log", "failures",
                               "check failed")
    unknowns = simulate(["vvp", "-n", str(reset)], BUILD / "reset.log", "reset_unknowns",
                        "unknown output bits")

    print(f"failures_verilator = {failures_verilator}")
    print(f"failures_icarus = {failures_icarus}")
    print(f"failures = {failures_verilator + failures_icarus}")
    print(f"reset_unknowns = {unknowns}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic.py: simulators and compilers took {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds",
          file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
