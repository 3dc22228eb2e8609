#!/usr/bin/env python3
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "selftest.sdc")
TIMING = os.path.join(ROOT, "flow", "timing.tcl")

CORNERS = ("slow", "fast")
FLOW_MINUTES = 25
TIMING_MINUTES = 5
THREADS = 2
TIME_UNITS = {"1ps": 1e-3, "1ns": 1.0, "1us": 1e3}  # ns per unit of the report
SECTIONS = ("units", "setup", "hold", "checks", "pulse width", "open nets", "setup check", "end")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)


class FlowError(Exception):
    pass


# FLOW REPORTS

def read_text(path, what):
    try:
        with open(path, errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{what}: {error}")


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise FlowError(f"{what}: the log has no line of the form {pattern!r}")
    return int(found[-1])


def route_drc_count(log):
    return last_count(log, r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "detailed route DRC")


def antenna_count(log):
    return last_count(log, r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna check")


def klayout_drc_count(path, design="selftest"):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"KLayout DRC report: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.findtext("top-cell") != design:
        raise FlowError(f"KLayout DRC report {path}: not a report database of {design}")
    return len(items.findall("item"))


# TIMING REPORTS

def sections(text):
    parts = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    missing = [name for name in SECTIONS if name not in parts]
    if missing:
        raise FlowError(f"timing report has no section {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def time_scale(units):
    match = re.search(r"^\s*time\s+(\S+)\s*$", units, re.M)
    if not match or match.group(1) not in TIME_UNITS:
        raise FlowError(f"timing report: unknown time unit in {units.strip()!r}")
    return TIME_UNITS[match.group(1)]


def worst_slack(section, scale, what):
    if "No paths found" in section:
        raise FlowError(f"{what}: no paths found")
    found = SLACK.findall(section)
    if not found:
        raise FlowError(f"{what}: no slack line")
    worst = None
    for value, state in found:
        violated = value.startswith("-")
        if violated != (state == "VIOLATED"):
            raise FlowError(f"{what}: slack {value} is marked {state}")
        slack = float(value) * scale
        # A slack that rounds to -0.000 still failed, so it must not read as zero.
        if violated and slack == 0:
            slack = -1e-3 * scale
        worst = slack if worst is None else min(worst, slack)
    return worst


def violated_lines(section):
    return sum(1 for line in section.splitlines() if "(VIOLATED)" in line)


def read_timing(text):
    parts = sections(text)
    scale = time_scale(parts["units"])

    warnings = [line.strip() for line in parts["setup check"].splitlines() if line.strip()]
    if warnings:
        raise FlowError(f"check_setup: {warnings[0]}")

    pulse_width = parts["pulse width"]
    if not re.search(r"\((MET|VIOLATED)\)", pulse_width):
        raise FlowError("pulse width: no check was reported")

    open_nets = [line for line in parts["open nets"].splitlines() if line.strip()]
    if any(not line.startswith("open ") for line in open_nets):
        raise FlowError("open nets: unreadable line")

    return {
        "setup": worst_slack(parts["setup"], scale, "setup"),
        "hold": worst_slack(parts["hold"], scale, "hold"),
        "electrical": violated_lines(parts["checks"]) + violated_lines(pulse_width),
        "open": len(open_nets),
    }


def combine(corners):
    if not corners:
        raise FlowError("no corner was timed")
    return {
        "setup": min(result["setup"] for result in corners.values()),
        "hold": min(result["hold"] for result in corners.values()),
        "electrical": sum(result["electrical"] for result in corners.values()),
        "open": max(result["open"] for result in corners.values()),
    }


# RUNS

def run(command, cwd, minutes, log, env=None):
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=cwd, env=env, stdout=handle,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]}: {error}")
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}")
    if code:
        raise FlowError(f"{' '.join(command[:3])} exited with {code}, see {log}")


def make_command(flow_home):
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={THREADS}"]


def make_variables(flow_home, work, names):
    command = make_command(flow_home) + ["-s"] + [f"print-{name}" for name in names]
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"make print: {error}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if result.returncode or missing:
        raise FlowError(f"make print: no value for {', '.join(missing) or 'a variable'}")
    return values


def one_thread_deck(source, target):
    deck, count = re.subn(r"^threads\(\d+\)", "threads(1)", read_text(source, "DRC deck"), flags=re.M)
    if count != 1:
        raise FlowError(f"DRC deck {source}: expected one threads() line, found {count}")
    with open(target, "w") as handle:
        handle.write(deck)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    os.makedirs(work, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(os.path.join(work, folder), ignore_errors=True)

    names = ["RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", "KLAYOUT_DRC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = make_variables(flow_home, work, names)
    path = {name: os.path.join(work, variables[name]) for name in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR")}

    # FLOW
    # KLayout's DRC is run from a copy of the platform deck on one thread, to share the machine.
    deck = os.path.join(work, "drc_one_thread.lydrc")
    one_thread_deck(variables["KLAYOUT_DRC_FILE"], deck)
    command = make_command(flow_home) + [f"KLAYOUT_DRC_FILE={deck}", "finish", "drc"]
    run(command, work, FLOW_MINUTES, os.path.join(work, "flow.log"))

    route_log = read_text(os.path.join(path["LOG_DIR"], "5_2_route.log"), "detailed route log")
    counts = {
        "route DRC": route_drc_count(route_log),
        "antenna nets": antenna_count(route_log),
        "KLayout DRC": klayout_drc_count(os.path.join(path["REPORTS_DIR"], "6_drc.lyrdb")),
    }

    # TIMING AT EACH CORNER
    corners = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner: expected one Liberty file, found {len(libraries)}")
        env = dict(os.environ,
                   FLOW_LIBERTY=libraries[0],
                   FLOW_ODB=os.path.join(path["RESULTS_DIR"], "6_final.odb"),
                   FLOW_SPEF=os.path.join(path["RESULTS_DIR"], "6_final.spef"),
                   FLOW_SDC=SDC)
        for name in ("FLOW_LIBERTY", "FLOW_ODB", "FLOW_SPEF"):
            if not os.path.isfile(env[name]):
                raise FlowError(f"{corner} corner: {env[name]} is missing")
        report = os.path.join(work, f"timing_{corner}.rpt")
        run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), TIMING], work, TIMING_MINUTES, report, env)
        corners[corner] = read_timing(read_text(report, f"{corner} timing report"))

    worst = combine(corners)
    counts["open nets"] = worst["open"]
    counts["slew, capacitance, fanout and pulse width"] = worst["electrical"]

    # FIGURES
    for corner, result in corners.items():
        print(f"{corner} corner: setup slack {result['setup']:.3f} ns, hold slack {result['hold']:.3f} ns")
    print("LVS not run: the flow's make lvs fails as installed, because its deck cannot read a resistor in the cells' CDL")
    print("violations by kind: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the flow and the timing runs: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
