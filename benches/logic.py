#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

TOP = "selftest_tb"
SOURCES = ["benches/selftest_tb.sv", "rtl/selftest.sv", "model/bustle_delta_model.sv"]
TIMEOUT = 900  # s, about 60 times a normal run

# LINES OF THE BENCH
CASE = re.compile(r"case (\w+): (pass|FAIL), \S.*")
FAILURE = re.compile(r"failure (\w+): \S.*")
UNKNOWN = re.compile(r"unknown (\w+): \S.*")
NOTE = re.compile(r"note (\w+): \S.*")
SUMMARY = re.compile(r"summary: (\d+) cases, (\d+) failures, (\d+) unknown outputs")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class LogError(Exception):
    pass


def figures(text):
    """Failures and unknown outputs of a bench log, once the log is shown to be whole and consistent."""
    results = {}
    reported = {}
    failures = unknowns = 0
    summary = None

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        if not line:
            continue
        if summary is not None:
            if FINISH.fullmatch(line):
                continue
            raise LogError(f"line {number}: output after the summary: {line!r}")

        if match := CASE.fullmatch(line):
            name, result = match.groups()
            if name in results:
                raise LogError(f"line {number}: case {name} reported twice")
            results[name] = result
        elif match := FAILURE.fullmatch(line):
            failures += 1
            reported[match[1]] = reported.get(match[1], 0) + 1
        elif match := UNKNOWN.fullmatch(line):
            unknowns += 1
            reported[match[1]] = reported.get(match[1], 0) + 1
        elif match := SUMMARY.fullmatch(line):
            summary = tuple(int(value) for value in match.groups())
        elif not NOTE.fullmatch(line):
            raise LogError(f"line {number}: not a line of the bench: {line!r}")

    if summary is None:
        raise LogError("no summary line, so the simulation did not finish")
    if summary != (len(results), failures, unknowns):
        raise LogError(f"summary gives {summary[0]} cases, {summary[1]} failures and {summary[2]} unknown outputs, "
                       f"the log holds {len(results)}, {failures} and {unknowns}")

    # Each failure line belongs to a case, and a case fails exactly when it has one.
    stray = sorted(set(reported) - set(results))
    if stray:
        raise LogError(f"failures of cases that never ended: {', '.join(stray)}")
    for name, result in results.items():
        if (result == "FAIL") != (name in reported):
            raise LogError(f"case {name} reads {result} with {reported.get(name, 0)} failure lines")
    return failures, unknowns


def simulate(folder):
    """Build the bench into folder, run it there, and return its log, which is also copied to stdout."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", TOP, "-o", str(program), *SOURCES],
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    sys.stdout.write(build.stdout)
    if build.returncode:
        raise LogError(f"iverilog exited with {build.returncode}")

    try:
        done = subprocess.run(["vvp", "-n", program.name], cwd=folder, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise LogError(f"vvp ran past {TIMEOUT} s")
    (folder / f"{TOP}.log").write_text(done.stdout)
    sys.stdout.write(done.stdout)
    sys.stdout.flush()
    if done.returncode:
        raise LogError(f"vvp exited with {done.returncode}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/logic")
    try:
        failures, unknowns = figures(simulate(folder))
    except LogError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
