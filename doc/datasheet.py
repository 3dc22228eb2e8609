#!/usr/bin/env python3
"""Fill the datasheet's template with the figures of one sign-off run.

usage: doc/datasheet.py VALUES_CSV RUN_NAME [TEMPLATE OUTPUT]

VALUES_CSV is the values.csv that `signoff run` leaves in build/signoff/bustle_delta/spec/, and RUN_NAME
names that run in the datasheet.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "tt"

# ROWS OF THE TABLES
# Each entry: row name, parameter, condition. The limits come from the configuration.
CONVERTER = [
    ("slope", "DAC slope, input-referred, smaller of up and down", "steering forced, 1 kOhm sources"),
    ("reversal_step", "reversal step at the IF pins", "1 kOhm sources"),
    ("window", "static threshold window, input-referred", "mean -3 sigma to mean +3 sigma, 30 samples"),
    ("comparator_threshold", "comparator systematic trip error at the node", "no mismatch"),
    ("tracking", "error node, input-referred", "full-scale 2 MHz sine, five cycles"),
    ("conversion", "event faults", "full-scale 2 MHz sine, five cycles"),
    ("loop_delay", "loop delay, crossing to DAC reversal", "worst event, idle and full-scale input"),
    ("slow_approach_delay", "loop delay, slowest approach", "full-scale 2 MHz input"),
    ("switch_delay", "comparator output to DAC reversal", "worst event"),
    ("comparator_delay", "comparator delay", "6.9 mV/ns node ramp"),
    ("comparator_slow_delay", "comparator delay", "3.1 mV/ns node ramp"),
    ("comparator_current", "comparator supply current", "during the ramps"),
    ("power", "power", "full-scale 2 MHz sine"),
    ("cmfb_phase_margin", "common-mode loop phase margin", ""),
    ("cmfb_unity_gain", "common-mode loop unity-gain frequency", ""),
    ("startup", "bias start-up, DAC current within 5 percent", "supply ramps of 0.1 and 10 us, en with or 1 us after"),
    ("alive", "events in the last 0.5 us of a start", "input at common mode"),
    ("wakeup", "wake-up, error within the tracking limit", "full-scale input, four starts"),
    ("wakeup_enable", "wake-up after en low for 0.5 us", "full-scale input, supply up"),
    ("supply_off", "supply current with en low", "supply up, en 1 us after a ramp of 0.1 or 10 us"),
    ("selftest_freq", "self-oscillation frequency, test mode", "pins driven at common mode"),
    ("selftest_freq_open", "self-oscillation frequency, test mode", "pins open"),
    ("selftest_count", "self-test count error against 1.6 us times f", "pins driven"),
    ("test_pins", "test-mode frequency, pins open against driven", ""),
    ("test_short", "input short resistance", "0.9 V common mode"),
    ("sndr", "SNDR, 0.2 to 2 MHz band", "500 kHz, -1 dBFS"),
    ("model_agreement", "event count, model against transistors", "tracking stimulus"),
]
CONTROLLER = [
    ("logic_bench", "self-checking bench failures", "Icarus, model in test mode"),
    ("logic_reset", "unknown outputs in the reset tests", "Icarus"),
    ("flow_violations", "routing and design-rule violations", "stock flow, sky130hd"),
    ("flow_setup_slack", "worst setup slack", "slow and fast corners, 5 percent derate"),
    ("flow_hold_slack", "worst hold slack", "slow and fast corners, 5 percent derate"),
]


# Netlists that the values table does not name in the datasheet's own terms
SOURCES = {
    "sndr": "model with comparator noise only, parameters from the schematic",
    "model_agreement": "model against the schematic",
    "logic_bench": "RTL in Icarus",
    "logic_reset": "RTL in Icarus",
    "flow_violations": "routed layout",
    "flow_setup_slack": "routed layout",
    "flow_hold_slack": "routed layout",
}


# The converter's configuration runs the drawn commutator and comparators from their extracted layouts,
# and signoff names that netlist schematic in its values table.
DRAWN = {row: "extracted comparators, bias schematic" for row in (
    "comparator_delay", "comparator_slow_delay", "comparator_current", "comparator_threshold")}
DRAWN_DEFAULT = "extracted comparators and commutator, other blocks schematic"


def source(row, netlist):
    if netlist != "schematic":
        return netlist
    return DRAWN.get(row, DRAWN_DEFAULT)


class DatasheetError(Exception):
    pass


def read_values(path):
    """Figures of a run as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: not a values table")
        for number, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {entry['value']!r} is not a number")
            values.setdefault(entry["row"], []).append((entry["where"], value, entry["unit"], entry["netlist"]))
    if not values:
        raise DatasheetError(f"{path}: no figures")
    return values


def read_limits():
    """Limits of every row in the configuration and its included limits file."""
    limits = {}
    for name in ("signoff/bustle_delta.limits.toml", "signoff/bustle_delta.toml"):
        for spec in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            limits[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("stretch", False))
    return limits


def number(value):
    return f"{value:.3g}" if abs(value) < 1000 else f"{value:.0f}"


def summary(entries):
    """Least, typical and greatest of a row's figures; typical is the typical corner's, or its range."""
    values = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries if where.split(",")[0].split(" ")[0] == TYPICAL]
    if not typical:
        typ = ""
    elif len(typical) == 1:
        typ = number(typical[0])
    else:
        typ = f"{number(min(typical))} to {number(max(typical))}"
    return number(min(values)), typ, number(max(values))


def limit_text(limit):
    low, high, stretch = limit
    parts = []
    if low is not None:
        parts.append(f"at least {number(low)}")
    if high is not None:
        parts.append(f"at most {number(high)}")
    text = ", ".join(parts)
    return f"{text} (goal)" if stretch else text


def table(rows, values, limits):
    lines = ["| parameter | condition | min | typ | max | limit | unit | source |",
             "|---|---|---|---|---|---|---|---|"]
    for row, parameter, condition in rows:
        limit = limit_text(limits[row]) if row in limits else ""
        if row not in values:
            lines.append(f"| {parameter} | {condition} | | | | {limit} | | not measured in this run |")
            continue
        entries = values[row]
        least, typ, greatest = summary(entries)
        units = {unit for _, _, unit, _ in entries}
        sources = [SOURCES[row]] if row in SOURCES else sorted({source(row, netlist) for _, _, _, netlist in entries})
        lines.append(f"| {parameter} | {condition} | {least} | {typ} | {greatest} | {limit} | {'/'.join(sorted(units))} | {', '.join(sources)} |")
    return "\n".join(lines)


def fill(template, values, run):
    limits = read_limits()
    missing = [marker for marker in ("{{run}}", "{{converter}}", "{{controller}}") if marker not in template]
    if missing:
        raise DatasheetError(f"template lacks {', '.join(missing)}")
    return (template.replace("{{run}}", run)
            .replace("{{converter}}", table(CONVERTER, values, limits))
            .replace("{{controller}}", table(CONTROLLER, values, limits)))


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    template = Path(argv[3]) if len(argv) == 5 else ROOT / "doc" / "datasheet.in.md"
    output = Path(argv[4]) if len(argv) == 5 else ROOT / "doc" / "datasheet.md"
    try:
        text = fill(template.read_text(), read_values(argv[1]), argv[2])
    except (DatasheetError, OSError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
