#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import events
import probe_first

ROOT = Path(__file__).resolve().parent.parent
CELL = "comparator"
INSTANCE = "xinc"
GROUPS = ROOT / "benches" / "offset_groups.toml"

# KIT MISMATCH CONSTANTS
# From the combined library's models_global.spice, each over the square root of the drawn W L mult
# (W mult alone for the poly head). An instance's m does not enter: its copies share one draw.
THRESHOLD_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}
SHEET_PCT_UM = 2.06
HEAD_PCT_UM = 6.3

MODELS = {"sky130_fd_pr__nfet_01v8": "nfet_01v8", "sky130_fd_pr__pfet_01v8": "pfet_01v8",
          "sky130_fd_pr__res_high_po": "res_high_po", "sky130_fd_pr__cap_mim_m3_1": "cap_mim_m3_1"}

# Perturbations of the sensitivity runs
GATE_SHIFT_MV = 1.0
RESISTANCE_SHIFT_PCT = 1.0

# Servo from the comparator's output back to the hold source, V/V: the node moves 0.2 V per volt of
# output, and with the comparator's gain near 1900 the loop gain is near 400.
SERVO_GAIN = 0.1

# Hold source each side of the nominal trip for the two servo points, mV. The output stays within a
# few mV of half supply, where the comparator is linear.
SERVO_STEP_MV = 0.25

# The servo's trip must agree with the bench's sweep within this, in mV
SWEEP_TOLERANCE_MV = 1e-3


@dataclass
class Device:
    name: str
    model: str
    nodes: list
    w: float
    l: float
    mult: float = 1.0

    @property
    def chain(self):
        """Resistor chains are drawn as numbered segments, xrtl1 to xrtl3; other devices stand alone."""
        if self.model == "res_high_po":
            return re.sub(r"\d+$", "", self.name)
        return self.name


@dataclass
class Draw:
    """One independent mismatch draw of a device: its sigma and the trip's shift per unit of it."""
    device: str
    parameter: str
    sigma: float
    unit: str
    sensitivity: float = math.nan

    @property
    def key(self):
        return f"{self.device}.{self.parameter}"

    @property
    def trip_sigma(self):
        return abs(self.sensitivity) * self.sigma


# NETLIST

def number(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise events.MeasureError(f"not a number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def devices(text, name=CELL):
    """The devices of subcircuit name in a netlist, with their sizes in um."""
    start, end = events.subckt_span(text, name)
    found = []
    for line in events.logical_lines(text[start:end])[1:-1]:
        if line.lower().startswith("."):
            continue
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise events.MeasureError(f"{fields[0]}: only kit devices are budgeted, not {line!r}")
        parameters = {}
        positional = []
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                parameters[key.lower()] = value
            else:
                positional.append(field)
        if not positional or positional[-1] not in MODELS:
            raise events.MeasureError(f"{fields[0]}: no kit device model in {line!r}")
        model = MODELS[positional[-1]]
        if "w" not in parameters or "l" not in parameters:
            raise events.MeasureError(f"{fields[0]}: no w or l in {line!r}")
        size = {key: number(parameters[key]) for key in ("w", "l")}
        mult = number(parameters.get("mult", "1"))
        if min(size["w"], size["l"], mult) <= 0:
            raise events.MeasureError(f"{fields[0]}: size is not positive")
        found.append(Device(fields[0].lower(), model, [node.lower() for node in positional[:-1]], size["w"],
                            size["l"], mult))
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise events.MeasureError("a device name is repeated")
    if not any(device.model in THRESHOLD_MV_UM for device in found):
        raise events.MeasureError(f"subcircuit {name} has no MOSFET")
    return found


# SIGMAS FROM THE KIT

def nfet_geometry(w, l):
    """Factor by which the kit's nfet_01v8 scales its threshold draw, delvto = swx_vth times this."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def draws(device, constants_only=False):
    """The device's independent draws. With constants_only, the plain Pelgrom constants: no nfet geometry
    factor and no poly heads."""
    area = device.w * device.l * device.mult
    if device.model in THRESHOLD_MV_UM:
        sigma = THRESHOLD_MV_UM[device.model] / math.sqrt(area)
        if device.model == "nfet_01v8" and not constants_only:
            sigma *= nfet_geometry(device.w, device.l)
        return [Draw(device.name, "vt", sigma, "mV")]
    if device.model == "res_high_po":
        found = [Draw(device.name, "body", SHEET_PCT_UM / math.sqrt(area), "%")]
        if not constants_only:
            found.append(Draw(device.name, "head", HEAD_PCT_UM / math.sqrt(device.w * device.mult), "%"))
        return found
    return []


def rss(values):
    values = list(values)
    if not values:
        raise events.MeasureError("nothing to add")
    if not all(math.isfinite(value) for value in values):
        raise events.MeasureError("a sigma is not finite")
    return math.sqrt(sum(value * value for value in values))


# GROUPS

def read_groups(path):
    """Group name for each listed device or chain name."""
    path = Path(path)
    if not path.is_file():
        raise events.MeasureError(f"{path}: no such file")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise events.MeasureError(f"{path}: {error}")
    groups = table.get("group")
    if not isinstance(groups, dict) or not groups:
        raise events.MeasureError(f"{path}: no [group] table")
    owner = {}
    for group, members in groups.items():
        if not isinstance(members, list) or not all(isinstance(member, str) for member in members):
            raise events.MeasureError(f"{path}: group {group!r} is not a list of names")
        for member in members:
            if member.lower() in owner:
                raise events.MeasureError(f"{path}: {member} is in two groups")
            owner[member.lower()] = group
    return owner


def group_of(device, owner):
    return owner.get(device.name, owner.get(device.chain, device.chain))


def group_shares(found, all_draws, owner):
    """Groups as (name, members, trip sigma, share of the variance), largest share first."""
    by_name = {device.name: device for device in found}
    groups = {}
    for draw in all_draws:
        if math.isnan(draw.sensitivity):
            raise events.MeasureError(f"{draw.key}: no sensitivity")
        group = group_of(by_name[draw.device], owner)
        members, variance = groups.get(group, ([], 0.0))
        if draw.device not in members:
            members.append(draw.device)
        groups[group] = (members, variance + draw.trip_sigma ** 2)
    total = sum(variance for _, variance in groups.values())
    if total <= 0:
        raise events.MeasureError("the trip moves with no device")
    rows = [(group, members, math.sqrt(variance), variance / total) for group, (members, variance) in groups.items()]
    return sorted(rows, key=lambda row: (-row[3], row[0]))


# SENSITIVITY DECK

def instrumented(text, found, name=CELL):
    """The netlist with a zero-volt source in series with each MOSFET gate of subcircuit name."""
    start, end = events.subckt_span(text, name)
    body = text[start:end]
    lines = []
    for line in events.logical_lines(body):
        fields = line.split()
        device = next((item for item in found if item.name == fields[0].lower()), None)
        if device and device.model in THRESHOLD_MV_UM:
            gate = fields[2]
            fields[2] = f"gate_{device.name}"
            lines.append(" ".join(fields))
            lines.append(f"vshift_{device.name} gate_{device.name} {gate} dc 0")
        else:
            lines.append(line)
    return text[:start] + "\n".join(lines) + text[end:]


def bench_body():
    """The comparator bench's circuit, with its input network, dec comparator and loads, without its control
    section or its cell includes, and with a servo on the hold source."""
    text = (ROOT / "benches" / "comparator.sp").read_text()
    title, body = text.split("\n", 1)
    circuit = re.split(r"(?im)^\s*\.control\b", body)[0]
    kept = []
    for line in circuit.splitlines():
        if re.match(r"\s*\.include\s+\"?cells/", line, re.I):
            continue
        kept.append(re.sub(r"(?i)^(\s*\.include\s+\"?)benches/", rf"\g<1>{ROOT}/benches/", line))
    circuit = "\n".join(kept)

    # Under the .spiceinit of signoff every point of a DC sweep starts its solution afresh, about 180
    # iterations a point, so the trips are found by operating points with the node held by a servo.
    # With the servo gain at zero the deck is the comparator bench again.
    hold = re.compile(r"(?im)^vsplit\s+holdp\s+cm\s+0\s*$")
    if len(hold.findall(circuit)) != 1:
        raise events.MeasureError("the comparator bench has no single 'vsplit holdp cm 0' line")
    circuit = hold.sub(f"vsplit servo cm 0\neservo holdp servo out half {-SERVO_GAIN:g}", circuit)
    return title, circuit


def servo_lines(label):
    """Control lines that find the trip at the node from two servo operating points, one each side of the
    nominal hold, by a secant, and print it in mV as 'trip LABEL is VALUE'."""
    return [
        "alter vsplit dc = $holdlow",
        "op",
        "let enode = v(errp) - v(errn)",
        "let eout = v(out) - v(half)",
        "set efirst = $&enode",
        "set ofirst = $&eout",
        "alter vsplit dc = $holdhigh",
        "op",
        "let enode = v(errp) - v(errn)",
        "let eout = v(out) - v(half)",
        "let slope = (eout - ($ofirst))/(enode - ($efirst))",
        "if slope < 100",
        f'  echo "error: comparator gain under 100 at the trip for {label}"',
        "  quit 1",
        "end",
        "let tripmv = (enode - eout/slope)*1000",
        f'echo "trip {label} is $&tripmv"',
    ]


def control(all_draws):
    lines = [
        ".control",
        "set num_threads=1",
        "save errp errn out half",
        "",
        "* NOMINAL TRIP BY THE BENCH'S SWEEPS",
        "alter eservo gain = 0",
        "let ecoarse = -1",
        "dc vsplit 0 0.02 0.2m",
        "let e = v(errp) - v(errn)",
        "meas dc ecoarse find e when v(out)=v(half) rise=1",
        "if ecoarse < 0",
        '  echo "error: no coarse trip"',
        "  quit 1",
        "end",
        "let lo = ecoarse/2 - 0.3m",
        "let hi = ecoarse/2 + 0.3m",
        "dc vsplit $&lo $&hi 4u",
        "let e = v(errp) - v(errn)",
        "let etrip = -1",
        "meas dc etrip find e when v(out)=v(half) rise=1",
        "if etrip < 0",
        '  echo "error: no fine trip"',
        "  quit 1",
        "end",
        "let tripmv = etrip*1000",
        'echo "trip sweep is $&tripmv"',
        f"let holdlow = etrip/2 - {SERVO_STEP_MV / 1000:g}",
        f"let holdhigh = etrip/2 + {SERVO_STEP_MV / 1000:g}",
        "set holdlow = $&holdlow",
        "set holdhigh = $&holdhigh",
        "",
        "* SERVO TRIPS",
        f"alter eservo gain = {-SERVO_GAIN:g}",
    ]
    lines += servo_lines("nominal")
    for draw in all_draws:
        lines.append("")
        if draw.parameter == "vt":
            source = f"v.{INSTANCE}.vshift_{draw.device}"
            lines.append(f"alter {source} dc = {GATE_SHIFT_MV / 1000:g}")
            lines += servo_lines(draw.key)
            lines.append(f"alter {source} dc = 0")
        else:
            element = f"r.{INSTANCE}.{draw.device}.{'rbody' if draw.parameter == 'body' else 'rhead'}"
            lines.append(f"let rnominal = @{element}[resistance]")
            lines.append("set rnominal = $&rnominal")
            lines.append(f"let rshifted = rnominal*{1 + RESISTANCE_SHIFT_PCT / 100:g}")
            lines.append(f"alter {element} resistance = $&rshifted")
            lines += servo_lines(draw.key)
            lines.append(f"alter {element} resistance = $rnominal")
    lines += ["", "* RESTORED"]
    lines += servo_lines("restored")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines)


def deck(header, netlist, found, all_draws):
    title, body = bench_body()
    return "\n".join([title, f'.include "{header}"', instrumented(netlist, found), body, control(all_draws)]) + "\n"


def read_trips(log, keys):
    """Trip at the node in mV for each key, and the nominal and restored trips, from the deck's log."""
    errors = events.log_errors(log)
    if errors:
        raise events.MeasureError(errors[0])
    found = {}
    for label, value in re.findall(r"(?m)^trip (\S+) is (\S*)\s*$", log):
        if label in found:
            raise events.MeasureError(f"trip {label} printed twice")
        try:
            found[label] = float(value)
        except ValueError:
            raise events.MeasureError(f"trip {label} reads {value!r}")
        if not math.isfinite(found[label]):
            raise events.MeasureError(f"trip {label} is not finite")
    missing = [key for key in ("sweep", "nominal", *keys, "restored") if key not in found]
    if missing:
        raise events.MeasureError(f"no trip for {', '.join(missing)}")
    if abs(found["sweep"] - found["nominal"]) > SWEEP_TOLERANCE_MV:
        raise events.MeasureError(f"servo trip {found['nominal']:.5f} mV, sweep trip {found['sweep']:.5f} mV")
    if abs(found["restored"] - found["nominal"]) > 1e-3:
        raise events.MeasureError(f"trip after the runs {found['restored']:.5f} mV, nominal {found['nominal']:.5f} mV")
    return found


def apply_sensitivities(all_draws, trips):
    """Trip shift in mV per mV of threshold or per percent of resistance."""
    for draw in all_draws:
        step = GATE_SHIFT_MV if draw.parameter == "vt" else RESISTANCE_SHIFT_PCT
        draw.sensitivity = (trips[draw.key] - trips["nominal"]) / step


# REPORT

def report(found, all_draws, constant_draws, owner):
    """Lines of the budget, then the figures as 'name = number'."""
    lines = ["", "DEVICES", f"{'device':12} {'model':12} {'w':>6} {'l':>6} {'draw':5} {'sigma':>9} "
             f"{'shift/unit':>10} {'trip mV':>8}"]
    by_name = {device.name: device for device in found}
    for draw in sorted(all_draws, key=lambda item: -item.trip_sigma):
        device = by_name[draw.device]
        lines.append(f"{device.name:12} {device.model:12} {device.w:6.2f} {device.l:6.2f} {draw.parameter:5} "
                     f"{draw.sigma:7.3f} {draw.unit:1} {draw.sensitivity:10.4f} {draw.trip_sigma:8.4f}")

    groups = group_shares(found, all_draws, owner)
    total = rss(draw.trip_sigma for draw in all_draws)
    lines += ["", "GROUPS", f"{'group':40} {'trip mV':>8} {'variance':>9}  devices"]
    for group, members, sigma, share in groups:
        lines.append(f"{group:40} {sigma:8.3f} {100 * share:8.1f}%  {' '.join(members)}")

    constants = rss(draw.trip_sigma for draw in constant_draws)
    mosfets = rss(draw.trip_sigma for draw in all_draws if draw.parameter == "vt")
    lines += ["", f"trip_sigma_mv = {total:.4f}", f"trip_sigma_constants_mv = {constants:.4f}",
              f"mosfet_sigma_mv = {mosfets:.4f}"]
    return lines


def write_csv(path, found, all_draws, owner):
    by_name = {device.name: device for device in found}
    rows = ["device,group,model,w,l,mult,draw,sigma,unit,sensitivity,trip_sigma_mv"]
    for draw in all_draws:
        device = by_name[draw.device]
        rows.append(f"{device.name},{group_of(device, owner)},{device.model},{device.w:g},{device.l:g},"
                    f"{device.mult:g},{draw.parameter},{draw.sigma:.6g},{draw.unit},{draw.sensitivity:.6g},"
                    f"{draw.trip_sigma:.6g}")
    Path(path).write_text("\n".join(rows) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset budget of the inc comparator's trip at the error node.")
    parser.add_argument("--groups", default=str(GROUPS), help="TOML file of device groups")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise events.MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        owner = read_groups(args.groups)

        found = devices(netlist)
        all_draws = [draw for device in found for draw in draws(device)]
        constant_draws = [draw for device in found for draw in draws(device, constants_only=True)]
        print(f"{len(found)} devices, {len(all_draws)} draws, corner {os.environ.get('SIGNOFF_CORNER', '?')}")

        log = probe_first.simulate(folder, "offset", deck(os.environ["SIGNOFF_HEADER"], netlist, found, all_draws))
        trips = read_trips(log, [draw.key for draw in all_draws])
        apply_sensitivities(all_draws, trips)
        sensitivity = {draw.key: draw.sensitivity for draw in all_draws}
        for draw in constant_draws:
            draw.sensitivity = sensitivity[draw.key]

        print(f"nominal trip at the node: {trips['nominal']:.4f} mV")
        print("\n".join(report(found, all_draws, constant_draws, owner)))
        write_csv(folder / "offset_budget.csv", found, all_draws, owner)
    except events.MeasureError as error:
        print(f"offset_budget.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
