#!/usr/bin/env python3
"""Builds and runs the trim logic's Verilator testbench and Icarus reset test, and prints their figures."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/trim_rtl")
RTL = ["rtl/scrivet_clock_gate.sv", "rtl/scrivet_trim.sv"]
TIMEOUT = 300  # s for each build or run


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one count printed as 'trim_rtl.NAME = N'."""
    values = []
    for line in text.splitlines():
        if not line.startswith(f"trim_rtl.{name}"):
            continue
        match = re.fullmatch(rf"trim_rtl\.{name} = (\d+)", line.strip())
        if not match:
            raise BenchError(f"unreadable figure line: {line!r}")
        values.append(int(match.group(1)))
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of trim_rtl.{name}, expected one")
    return values[0]


def parse_total(text, pattern, what):
    """A count that proves a run did its work: present once and above zero."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1 or int(found[0]) == 0:
        raise BenchError(f"no {what} in the output")
    return int(found[0])


def run(command, log, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{command[0]}: {error}") from error
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {done.returncode}, see {log}")
    return done.stdout


def main():
    root = Path.cwd()
    if not all((root / source).is_file() for source in RTL):
        root = ROOT
    build = root / BUILD
    shutil.rmtree(build, ignore_errors=True)
    build.mkdir(parents=True)

    # VERILATOR BENCH
    # Two make jobs, and no -march=native, which gcc 12.2 miscompiles on some hosts.
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "--top-module", "scrivet_trim",
         "--x-assign", "unique", "--x-initial", "unique", "--public-flat-rw", "-Mdir", str(build / "verilator"),
         "-o", "trim_bench", *RTL, "tb/trim_bench.cpp"], build / "verilator.log", cwd=root)
    bench = run([str(build / "verilator" / "trim_bench")], build / "bench.log", cwd=root)

    # ICARUS RESET TEST
    run(["iverilog", "-g2012", "-o", str(build / "reset.vvp"), *RTL, "tb/trim_reset.sv"],
        build / "iverilog.log", cwd=root)
    reset = run(["vvp", "-n", str(build / "reset.vvp")], build / "reset.log", cwd=root)

    checks = parse_total(bench, r"^(\d+) checks run$", "checks run")
    samples = parse_total(reset, r"^(\d+) samples after release$", "reset samples")
    failures = parse_count(bench, "failures")
    unknowns = parse_count(reset, "reset_unknowns")

    for line in (bench + reset).splitlines():
        if line.startswith("failed:"):
            print(line)
    print(f"{checks} checks run, {samples} reset samples")
    # signoff puts the bench's name in front of each figure itself
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"trim_rtl: {error}", file=sys.stderr)
        sys.exit(1)
