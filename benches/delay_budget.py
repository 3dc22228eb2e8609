#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import events

ROOT = Path(__file__).resolve().parent.parent
MeasureError = events.MeasureError

# SIGNAL CHAIN
# Every signal is a deck vector, with the direction it takes while the node error ramps up through Vt.
SIGNALS = {
    "node": ("v(errp) - v(errn)", True),
    "drains": ("v(xinc.dn) - v(xinc.dp)", True),
    "preamplifier": ("v(xinc.neg) - v(xinc.pos)", True),
    "sense": ("v(xinc.sense)", False),
    "rise": ("v(xinc.rise)", True),
    "fall": ("v(xinc.fall)", False),
    "out": ("v(out)", True),
}
STAGES = [
    ("threshold", "node from Vt to its static trip", "vt", "node"),
    ("pair", "signal pair to its drains (dn - dp)", "node", "drains"),
    ("cascode", "cascodes and loads (neg - pos)", "drains", "preamplifier"),
    ("second", "second stage (sense)", "preamplifier", "sense"),
    ("shunt", "shunt-feedback stage (rise)", "sense", "rise"),
    ("copy", "copy stage (fall)", "rise", "fall"),
    ("inverter", "output inverter (out)", "fall", "out"),
]
NETS = ["inp", "inn", "dp", "dn", "pos", "neg", "left", "sense", "rise", "fall", "out"]
PROBED = ["errp", "errn", "out", "half", "xinc.dp", "xinc.dn", "xinc.pos", "xinc.neg", "xinc.sense", "xinc.left",
          "xinc.rise", "xinc.fall"]

# The slow ramp of the comparator bench starts at its t2 of 90 ns and ends about 17 ns later.
RAMP_START = 85e-9
RAMP_END = 125e-9
MOSFETS = {"sky130_fd_pr__nfet_01v8": "msky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8": "msky130_fd_pr__pfet_01v8"}


# TABLES

def read_columns(path, scale):
    """A wrdata table written with wr_singlescale and wr_vecnames, whose first column is scale."""
    header, rows = events.read_wrdata(path)
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: first column is not {scale}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in [*SIGNALS, "half"] if name not in columns]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return columns


# MEASUREMENT

def trip_levels(sweep):
    """Each signal's level where out crosses half supply upward in the DC sweep."""
    difference = sweep["out"] - sweep["half"]
    index = np.nonzero((difference[:-1] <= 0) & (difference[1:] > 0))[0]
    if len(index) != 1:
        raise MeasureError(f"out crosses half supply upward {len(index)} times in the DC sweep, once expected")
    k = index[0]
    fraction = -difference[k] / (difference[k + 1] - difference[k])
    return {name: float(sweep[name][k] + fraction * (sweep[name][k + 1] - sweep[name][k])) for name in SIGNALS}


def first_crossing(time, value, level, rising, start, stop):
    """Time of the first crossing of level in the given direction between start and stop.

    The signal must start on the near side of its level, so that a swapped edge fails instead of
    giving the return edge of the previous ramp."""
    span = (time >= start) & (time <= stop)
    if np.count_nonzero(span) < 2:
        raise MeasureError("fewer than two samples in the ramp window")
    time, value = time[span], value[span]
    if (value[0] > level) == rising:
        raise MeasureError(f"starts {'above' if rising else 'below'} its trip level {level:.6g}")
    times = events.crossings(time, value, level, rising)
    if len(times) == 0:
        raise MeasureError(f"never crosses its trip level {level:.6g} {'upward' if rising else 'downward'}")
    return float(times[0])


def stage_times(ramp, levels, vt, start=RAMP_START, stop=RAMP_END):
    """Crossing time of every signal and the share of each stage, in seconds.

    The chain starts where the node crosses Vt, as in the comparator bench, so the systematic threshold
    error is a stage of its own. At the trip, out is at half supply."""
    crossed = {}
    for name, (_, rising) in [("vt", SIGNALS["node"]), *SIGNALS.items()]:
        column, level = ("node", vt) if name == "vt" else (name, levels[name])
        try:
            crossed[name] = first_crossing(ramp["time"], ramp[column], level, rising, start, stop)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}")
    shares = {key: crossed[output] - crossed[source] for key, _, source, output in STAGES}
    return crossed, shares


def node_slope(ramp, start=RAMP_START, stop=RAMP_END):
    """Node slope between 14 and 22 mV, as the comparator bench measures it, in V/s."""
    low = first_crossing(ramp["time"], ramp["node"], 14e-3, True, start, stop)
    high = first_crossing(ramp["time"], ramp["node"], 22e-3, True, start, stop)
    return 8e-3 / (high - low)


# NETLISTS

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuations joined, comments dropped."""
    try:
        start, end = events.subckt_span(text, name)
    except MeasureError as error:
        raise MeasureError(f"no complete subcircuit {name}: {error}")
    lines = events.logical_lines(text[start:end])[1:-1]
    if not lines:
        raise MeasureError(f"subcircuit {name} is empty")
    return lines


def capacitance(value):
    """A SPICE capacitance such as 1.5e-15, 1.5f or 0.2p, in farads."""
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", value)
    if not match:
        raise MeasureError(f"capacitance {value!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}.get(match.group(2).lower()[:1])
    if scale is None:
        raise MeasureError(f"capacitance {value!r} has an unknown unit")
    return float(match.group(1)) * scale


def wiring(lines):
    """Extracted capacitance between every pair of nets, as {net: {other net: farads}}."""
    pairs = {}
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise MeasureError(f"capacitor line {line!r} is short")
        value = capacitance(words[3])
        if value < 0:
            raise MeasureError(f"capacitor line {line!r} is negative")
        first, second = words[1:3]
        for net, other in ((first, second), (second, first)):
            pairs.setdefault(net, {})
            pairs[net][other] = pairs[net].get(other, 0.0) + value
    return pairs


def device_probes(lines):
    """ngspice @-parameters whose sum is each net's device capacitance, as (net, probe) pairs.

    A MOSFET adds cgg to its gate, cdd and the drain junction to its drain, css and the source junction to its
    source. A poly resistor adds the oxide capacitance of each head, a MIM capacitor its value to both plates."""
    probes = []
    for line in lines:
        words = line.split()
        if words[0][0].lower() != "x":
            continue
        name = words[0].lower()
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), None)
        if model in MOSFETS:
            drain, gate, source = words[1:4]
            device = f"@m.xinc.{name}.{MOSFETS[model]}"
            probes += [(gate, f"{device}[cgg]"), (drain, f"{device}[cdd]"), (drain, f"{device}[capbd]"),
                       (source, f"{device}[css]"), (source, f"{device}[capbs]")]
        elif model == "sky130_fd_pr__res_high_po":
            probes += [(words[1], f"@c.xinc.{name}.xc0.c0[capacitance]"), (words[2], f"@c.xinc.{name}.xc1.c0[capacitance]")]
        elif model == "sky130_fd_pr__cap_mim_m3_1":
            probes += [(words[1], f"@c.xinc.{name}.c1[capacitance]"), (words[2], f"@c.xinc.{name}.c1[capacitance]")]
        else:
            raise MeasureError(f"no capacitance rule for {line!r}")
    return probes


def device_capacitance(probes, log):
    """Sum of the printed probes on each net, in farads."""
    totals = {}
    for net, probe in probes:
        values = re.findall(rf"(?m)^\s*{re.escape(probe)}\s*=\s*(\S+)\s*$", log)
        if len(values) != 1:
            raise MeasureError(f"{probe} printed {len(values)} times, once expected")
        try:
            value = float(values[0])
        except ValueError:
            raise MeasureError(f"{probe} reads {values[0]!r}")
        totals[net] = totals.get(net, 0.0) + value
    negative = [net for net, total in totals.items() if not total >= 0]
    if negative:
        raise MeasureError(f"device capacitance of {negative[0]} is {totals[negative[0]]:g} F")
    return totals


# DECK

def deck(probes, header, netlist):
    """The comparator bench's circuit with a control section that writes the trip sweep and the slow ramp."""
    text = (ROOT / "benches" / "comparator.sp").read_text()
    if text.count("\n.control") != 1:
        raise MeasureError("benches/comparator.sp has no single control section")
    title, body = text.split("\n.control")[0].split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(?![/\"])(\S+)", lambda match: f'.include "{ROOT / match.group(1)}"', body)
    vectors = " ".join(SIGNALS) + " half left"
    lets = [f"let {name} = {expression}" for name, (expression, _) in SIGNALS.items()]
    lets += ["let half = v(half)", "let left = v(xinc.left)"]
    control = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {" ".join(PROBED)}

* STATIC TRIP
let ecoarse = -1
let vtrip = -1
dc vsplit 0 0.02 0.2m
let e = v(errp) - v(errn)
meas dc ecoarse find e when v(out)=v(half) rise=1
if ecoarse < 0
  echo "error: no coarse trip"
  quit 1
end
let lo = ecoarse/2 - 0.3m
let hi = ecoarse/2 + 0.3m
dc vsplit $&lo $&hi 4u
{chr(10).join(lets)}
wrdata trip.txt {vectors}
meas dc vtrip find v-sweep when v(out)=v(half) rise=1
if vtrip < 0
  echo "error: no fine trip"
  quit 1
end

* DEVICE CAPACITANCE AT THE TRIP
alter vsplit dc = $&vtrip
op
{chr(10).join(f"print {probe}" for probe in dict.fromkeys(probe for _, probe in probes))}
alter vsplit dc = 0

* NODE GAIN
let tg14 = -1
let tg22 = -1
tran 10p 60n
let e = v(errp) - v(errn)
meas tran tg14 when e=0.014 rise=1 from=35n
meas tran tg22 when e=0.022 rise=1 from=35n
if (tg14 < 0) | (tg22 < tg14)
  echo "error: no node ramp for the gain estimate"
  quit 1
end
let gain_measured = gain_estimate * 8e-3 / (tg22 - tg14) / 6.9e6
alterparam gain = $&gain_measured
reset

* SLOW RAMP
tran 10p {RAMP_END * 1e9:g}n
{chr(10).join(lets)}
wrdata ramp.txt {vectors}
echo "vt = $&vt"
.endc
.end
"""
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body]) + control


def simulate(folder, text):
    path = folder / "budget.sp"
    path.write_text(text)
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "budget.log").write_text(done.stdout)
    if done.returncode:
        raise MeasureError(f"ngspice exited with {done.returncode}, see {folder / 'budget.log'}")
    errors = events.log_errors(done.stdout)
    if errors:
        raise MeasureError(errors[0])
    return done.stdout


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def bench():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = subckt_lines(Path(netlist).read_text(), "comparator")

    # Device capacitance is read from the schematic only, since the extracted devices are renumbered.
    extracted = any(line[0].lower() == "c" for line in lines)
    probes = [] if extracted else device_probes(lines)

    log = simulate(folder, deck(probes, os.environ["SIGNOFF_HEADER"], netlist))
    vt = events.figure(log, "vt")
    levels = trip_levels(read_columns(folder / "trip.txt", "v-sweep"))
    ramp = read_columns(folder / "ramp.txt", "time")
    crossed, shares = stage_times(ramp, levels, vt)

    print(f"comparator netlist: {'extracted' if extracted else 'schematic'}")
    report("node_slope_mv_ns", node_slope(ramp) * 1e-6)
    for name in SIGNALS:
        report(f"level_{name}_mv", 1e3 * levels[name])
    for key, _, _, _ in STAGES:
        report(f"{key}_ns", 1e9 * shares[key])
    report("total_ns", 1e9 * (crossed["out"] - crossed["vt"]))
    if probes:
        totals = device_capacitance(probes, log)
        for net in NETS:
            report(f"device_{net}_ff", 1e15 * totals.get(net, 0.0))


# REPORT

def run_figures(path):
    """The figures a budget run printed, from its command log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    text = Path(path).read_text()
    figures = {}
    for name in ["total_ns", *(f"{key}_ns" for key, _, _, _ in STAGES)]:
        figures[name] = events.figure(text, name)
    for net in NETS:
        if re.search(rf"(?m)^device_{net}_ff\s*=", text):
            figures[f"device_{net}_ff"] = events.figure(text, f"device_{net}_ff")
    total = sum(figures[f"{key}_ns"] for key, _, _, _ in STAGES)
    if abs(total - figures["total_ns"]) > 2e-3:
        raise MeasureError(f"{path}: stage times add up to {total:.4f} ns, not the total {figures['total_ns']:.4f} ns")
    return figures


def table(schematic, extracted=None, wires=None):
    """The stage table and the net table as text. Without an extracted run only the schematic column is given."""
    if extracted is None:
        rows = ["| stage | schematic, ns |", "|---|---|"]
        rows += [f"| {title} | {schematic[f'{key}_ns']:.3f} |" for key, title, _, _ in STAGES]
        rows.append(f"| node crossing Vt to out at half supply | {schematic['total_ns']:.3f} |")
    else:
        rows = ["| stage | schematic, ns | extracted, ns | added, ns |", "|---|---|---|---|"]
        for key, title, _, _ in [*STAGES, ("total", "node crossing Vt to out at half supply", None, None)]:
            rows.append(f"| {title} | {schematic[f'{key}_ns']:.3f} | {extracted[f'{key}_ns']:.3f} | "
                        f"{round(extracted[f'{key}_ns'] - schematic[f'{key}_ns'], 3) + 0.0:+.3f} |")

    rows += ["", "| net | device, fF | wiring, fF | to vss and vdd, fF | largest coupling, fF |", "|---|---|---|---|---|"]
    for net in NETS:
        device = schematic.get(f"device_{net}_ff")
        others = (wires or {}).get(net, {})
        supplies = sum(value for other, value in others.items() if other in ("vss", "vdd"))
        coupled = {other: value for other, value in others.items() if other not in ("vss", "vdd")}
        largest = max(coupled, key=coupled.get) if coupled else None
        total = "" if wires is None else f"{1e15 * sum(others.values()):.2f}"
        rows.append(f"| {net} | {'' if device is None else f'{device:.1f}'} | {total} | "
                    f"{'' if wires is None else f'{1e15 * supplies:.2f}'} | "
                    f"{'' if largest is None else f'{1e15 * coupled[largest]:.2f} to {largest}'} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stage delays of one comparator on the slow ramp of the comparator bench.")
    parser.add_argument("--schematic", metavar="LOG", help="print the tables from the command log of a schematic run")
    parser.add_argument("--extracted", metavar="LOG", help="command log of the extracted run, for a second column")
    parser.add_argument("--netlist", metavar="SPICE", help="extracted comparator, for the wiring on each net")
    args = parser.parse_args(argv)
    try:
        if args.schematic:
            if bool(args.extracted) != bool(args.netlist):
                raise MeasureError("an extracted run needs its netlist, and a netlist its run")
            extracted = wires = None
            if args.extracted:
                if not os.path.isfile(args.netlist):
                    raise MeasureError(f"{args.netlist}: no such file")
                wires = wiring(subckt_lines(Path(args.netlist).read_text(), "comparator"))
                extracted = run_figures(args.extracted)
            print(table(run_figures(args.schematic), extracted, wires))
        elif args.extracted or args.netlist:
            raise MeasureError("a report needs the schematic run")
        else:
            bench()
    except MeasureError as error:
        print(f"delay_budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
