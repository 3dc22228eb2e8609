#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import events
import probe_first

ROOT = Path(__file__).resolve().parent.parent
SUPPLY_PORT = "vdd"

# The DAC reference current that the commutator's tail copies one to one. The half-current
# sources return the tail's current on average, so this share of the commutator's supply current
# does not follow the events.
PROBED_PINS = {"xcommutator": "ib"}

# Lines of the tracking deck that the power map replaces, each of which must appear exactly once
TOP_INCLUDE = ".include cells/bustle_delta.spice"
SAVE_PREFIX = "save "
WRDATA_PREFIX = "wrdata tracking.txt "

# The sum of the block currents must match the converter's supply source this closely.
SUM_TOLERANCE = 1e-3


# NETLIST

def strip_comment(line):
    return re.split(r"[$;]", line, maxsplit=1)[0].rstrip()


def cell_ports(paths):
    """Port lists of the subcircuits defined in the given files."""
    ports = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            fields = strip_comment(line).split()
            if fields and fields[0].lower() == ".subckt":
                if len(fields) < 2:
                    raise events.MeasureError(f"{path}: .subckt line without a name")
                ports[fields[1]] = fields[2:]
    return ports


def split_supplies(text, ports, probed=None):
    """The top-level netlist with every leaf instance fed through a 0 V source of its own.

    Returns the new text, the supply net that each instance hangs from, and the source names, as
    {instance: source}, of the supplies and of the probed pins {instance: source}.
    """
    probed = probed or {}
    lines = []
    feeds, sources, probes = {}, {}, {}
    inside = False
    for line in text.splitlines():
        fields = strip_comment(line).split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        if not inside or not keyword.startswith("x") or fields[-1] not in ports:
            lines.append(line)
            continue

        instance, nets, cell = fields[0], fields[1:-1], fields[-1]
        names = ports[cell]
        if len(nets) != len(names):
            raise events.MeasureError(f"{instance}: {len(nets)} nets for the {len(names)} ports of {cell}")
        if SUPPLY_PORT not in names:
            raise events.MeasureError(f"{cell} has no port {SUPPLY_PORT}")
        added = []
        index = names.index(SUPPLY_PORT)
        feeds[instance] = nets[index]
        sources[instance] = f"vfeed_{instance}"
        added.append(f"{sources[instance]} {nets[index]} {nets[index]}_{instance} 0")
        nets[index] = f"{nets[index]}_{instance}"
        if instance in probed:
            port = probed[instance]
            if port not in names:
                raise events.MeasureError(f"{cell} has no port {port} to probe")
            index = names.index(port)
            probes[instance] = f"vprobe_{instance}"
            added.append(f"{probes[instance]} {nets[index]} {nets[index]}_{instance} 0")
            nets[index] = f"{nets[index]}_{instance}"
        lines.append(" ".join([instance, *nets, cell]))
        lines.extend(added)

    missing = sorted(set(probed) - set(probes))
    if missing:
        raise events.MeasureError(f"no instance {missing[0]} to probe")
    if not feeds:
        raise events.MeasureError("no leaf instance in the top-level netlist")
    return "\n".join(lines) + "\n", feeds, sources, probes


def parents(feeds, top_supply, nets_of):
    """The instance whose port drives each instance's supply net, or None for the top supply.

    nets_of maps each instance to the nets on its ports. A supply net that is neither the top
    supply nor a net of exactly one other instance cannot be placed.
    """
    found = {}
    for instance, net in feeds.items():
        if net == top_supply:
            found[instance] = None
            continue
        owners = [other for other, nets in nets_of.items() if other != instance and net in nets]
        if len(owners) != 1:
            raise events.MeasureError(f"supply net {net} of {instance} is on {len(owners)} other instances, one expected")
        found[instance] = owners[0]
    return found


def instance_nets(text, ports):
    nets = {}
    for line in text.splitlines():
        fields = strip_comment(line).split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in ports:
            nets[fields[0]] = fields[1:-1]
    return nets


def top_supply(text):
    for line in text.splitlines():
        fields = strip_comment(line).split()
        if fields and fields[0].lower() == ".subckt":
            if SUPPLY_PORT not in fields[2:]:
                raise events.MeasureError(f"top level {fields[1]} has no port {SUPPLY_PORT}")
            return SUPPLY_PORT
    raise events.MeasureError("no .subckt in the top-level netlist")


# DECK

def replace_once(text, match, replacement):
    """Replace the one line that starts with match (after leading blanks); {line} in replacement is the old line."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().startswith(match)]
    if len(found) != 1:
        raise events.MeasureError(f"the tracking deck has {len(found)} lines starting {match!r}, one expected")
    lines[found[0]] = replacement.replace("{line}", lines[found[0]].strip())
    return "\n".join(lines) + "\n"


def power_deck(tracking, split_path, sources, probes):
    """The tracking deck with the split netlist and the block currents saved and written."""
    columns = {f"feed_{name}": f"i(v.xdut.{source})" for name, source in sources.items()}
    columns.update({f"probe_{name}": f"i(v.xdut.{source})" for name, source in probes.items()})
    text = replace_once(tracking, TOP_INCLUDE, f'.include "{split_path}"')
    text = replace_once(text, SAVE_PREFIX, "{line} " + " ".join(columns.values()))
    lets = [f"let {column} = {vector}" for column, vector in columns.items()]
    text = replace_once(text, WRDATA_PREFIX, "\n".join(["{line}", *lets, "let vdd_current = i(vdd)",
                        "wrdata power_map.txt v(inc) v(dec) vdd_current " + " ".join(columns) + " start stop logic"]))
    return text


# MEASUREMENT

def power_map(path, feeds, owners):
    """Each block's own supply current (A), the event count and the span from a power map table.

    A block that feeds others through its ports (the bias through its comparator headers) is
    charged only its own share.
    """
    required = ["inc", "dec", "vdd_current", "start", "stop", "logic"] + [f"feed_{name}" for name in feeds]
    table = events.read_table(path, required)
    time = table["time"]
    start, stop, logic = (events.constant(table, name) for name in ("start", "stop", "logic"))
    if time[-1] < stop + 10e-9:
        raise events.MeasureError("the run ends less than 10 ns after the measured span")

    drawn = {name: events.average(time, table[f"feed_{name}"], start, stop) for name in feeds}
    own = dict(drawn)
    for name, owner in owners.items():
        if owner is not None:
            own[owner] -= drawn[name]
    total = -events.average(time, table["vdd_current"], start, stop)
    if total <= 0:
        raise events.MeasureError("the supply delivers no current")
    direct = sum(drawn[name] for name, owner in owners.items() if owner is None)
    if abs(direct - total) > SUM_TOLERANCE * total:
        raise events.MeasureError(f"blocks draw {direct * 1e6:.4g} uA, the supply gives {total * 1e6:.4g} uA")

    count = sum(len(events.window(events.crossings(time, table[name], logic / 2), start, stop)) for name in ("inc", "dec"))
    if count == 0:
        raise events.MeasureError("no event in the measured span")
    probes = {name[len("probe_"):]: events.average(time, table[name], start, stop) for name in table if name.startswith("probe_")}
    return own, total, count, stop - start, probes


def charge_per_event(current, count, span):
    if count <= 0 or span <= 0:
        raise events.MeasureError("no events to share the charge")
    return current * span / count


def report_map(own, total, count, span, probes, names):
    for name, label in names.items():
        events.report(f"{label}_ua", own[name] * 1e6)
    events.report("total_ua", total * 1e6)
    events.report("events_per_s", count / span)
    events.report("pulsegen_charge_pc", 1e12 * charge_per_event(own["xpulsegen"], count, span))
    dac = probes.get("xcommutator")
    if dac is None:
        raise events.MeasureError("no DAC reference current in the table")
    events.report("commutator_dac_ua", dac * 1e6)
    events.report("commutator_charge_pc", 1e12 * charge_per_event(own["xcommutator"] - dac, count, span))


# BENCH

LABELS = {"xbias": "bias", "xfrontend": "frontend", "xinc": "comparator_inc", "xdec": "comparator_dec",
          "xcommutator": "commutator", "xpulsegen": "pulsegen"}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Supply current of each block under the tracking stimulus.")
    parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise events.MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        included = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']

        # SPLIT NETLIST
        top = (ROOT / "cells" / "bustle_delta.spice").read_text()
        ports = cell_ports(sorted((ROOT / "cells").glob("*.spice")))
        ports.pop("bustle_delta", None)
        split, feeds, sources, probes = split_supplies(top, ports, PROBED_PINS)
        owners = parents(feeds, top_supply(top), instance_nets(top, ports))
        unnamed = sorted(set(feeds) - set(LABELS))
        if unnamed:
            raise events.MeasureError(f"instance {unnamed[0]} has no label in the power map")
        split_path = folder / "bustle_delta_split.spice"
        split_path.write_text(split)

        # GAIN PROBE, THEN THE TRACKING STIMULUS
        gain = events.probe_gain(probe_first.simulate(folder, "gain_probe", probe_first.deck("benches/gain_probe.sp", included)))
        tracking = probe_first.deck("benches/tracking.sp", [*included, f".param probe_gain = {gain:.10g}"])
        probe_first.simulate(folder, "power_map", power_deck(tracking, split_path, sources, probes))

        events.tracking(str(folder / "tracking.txt"))
        own, total, count, span, probed = power_map(str(folder / "power_map.txt"), feeds, owners)
        report_map(own, total, count, span, probed, LABELS)
    except (events.MeasureError, OSError) as error:
        print(f"power_map.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
