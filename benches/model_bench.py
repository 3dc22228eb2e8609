#!/usr/bin/env python3
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import events
import probe_first

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import sndr  # noqa: E402

LEAF_CELLS = ("bias", "frontend", "comparator", "commutator", "pulsegen")
MODEL_SOURCES = ("model/bustle_delta_model.sv", "model/bustle_delta_model_tb.sv")
TESTBENCH = "bustle_delta_model_tb"
STEP_NS = 0.05

# The tracking deck's stimulus, 0.2 V a side from 200 ns, and the deck lines that set it
TRACKING_SINE = {"AMPLITUDE": 400.0, "FREQUENCY": 2.0e6, "SINE_START": 200.0}
TRACKING_LINES = (".param fin = 2meg", ".param tsine = 200n", "vsp sp 0 sin({cm} 0.2 {fin} {tsine})",
                  "vsn sn 0 sin({cm} -0.2 {fin} {tsine})")

# Full scale is 800 mV peak-to-peak differential, and SNDR is read at 500 kHz and -1 dBFS.
FULL_SCALE_MV = 400.0
SNDR_LEVEL_DBFS = -1.0
SNDR_FREQUENCY = 0.5e6
SNDR_SETTLE_NS = 1000.0
SNDR_SPAN_NS = 64000.0
TAIL_NS = 20.0

# Printed names of the model's parameters
PRINTED = {"S_UP": "s_up_mv_ns", "S_DOWN": "s_down_mv_ns", "VT_INC": "vt_inc_mv", "VT_DEC": "vt_dec_mv",
           "GAIN": "gain", "DELTA": "delta_mv", "DELTA_TEST": "delta_test_mv", "TD_STEP": "td_step_ns",
           "TD_RAMP": "td_ramp_mv", "NOISE": "noise_mv", "SEED": "seed"}


class Runner:
    """Runs the decks and the model in one folder and keeps their CPU time."""

    def __init__(self, folder, included=()):
        self.folder = Path(folder)
        self.included = list(included)
        self.cpu = {"spice": 0.0, "model": 0.0}

    def run(self, kind, command, name):
        # The child is reaped with wait4, so that its own CPU time is known even while other
        # threads run models of their own.
        process = subprocess.Popen(command, cwd=self.folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        output = process.stdout.read()
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[kind] += usage.ru_utime + usage.ru_stime
        (self.folder / f"{name}.log").write_text(output)
        if process.returncode:
            raise events.MeasureError(f"{name}: {command[0]} exited with {process.returncode} (see {name}.log)")
        return output

    def spice(self, template, lines=()):
        """Run a deck of benches/ on the corner's header and cells; return its log."""
        name = Path(template).stem
        title, body = probe_first.deck(template, [*self.included, *lines]).split("\n", 1)
        body = "\n".join(line for line in body.splitlines() if not is_cell_include(line))
        (self.folder / f"{name}.sp").write_text(f"{title}\n{body}\n")
        log = self.run("spice", ["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], name)
        errors = events.log_errors(log)
        if errors:
            raise events.MeasureError(f"{name}: {errors[0]}")
        return log

    def model(self, name, parameters, sine, stop):
        """Run the model testbench and return the path of its event list."""
        overrides = {**parameters, **sine, "STOP": stop, "STEP": parameters.get("STEP", STEP_NS)}
        flags = [f"-P{TESTBENCH}.{key}={value:.10g}" if not isinstance(value, int) else f"-P{TESTBENCH}.{key}={value}"
                 for key, value in overrides.items()]
        flags.append(f'-P{TESTBENCH}.EVENTS="{name}.txt"')
        sources = [str(ROOT / source) for source in MODEL_SOURCES]
        self.run("model", ["iverilog", "-g2012", "-s", TESTBENCH, *flags, "-o", f"{name}.vvp", *sources], f"{name}_build")
        self.run("model", ["vvp", "-n", f"{name}.vvp"], name)
        return str(self.folder / f"{name}.txt")


def is_cell_include(line):
    match = re.match(r"\s*\.include\s+\"?cells/(\w+)\.spice\"?\s*$", line, re.I)
    return bool(match) and match.group(1) in LEAF_CELLS


# LOG FIGURES

figure = events.figure


def node_slopes(log):
    """Measured node slopes of the comparator deck's 6.9, 3.1 and 14 mV/ns ramps, in that order."""
    found = re.findall(r"(?m)^node slopes in mV/ns, 6\.9, 3\.1 and 14:\s*(\S+)\s+(\S+)\s+(\S+)\s*$", log)
    if len(found) != 1:
        raise events.MeasureError(f"node slopes printed {len(found)} times, once expected")
    try:
        slopes = [float(value) for value in found[0]]
    except ValueError:
        raise events.MeasureError(f"node slopes read {' '.join(found[0])!r}")
    if not all(math.isfinite(value) and value > 0 for value in slopes):
        raise events.MeasureError("a node slope is not positive")
    return slopes


# MODEL PARAMETERS

def fit_delay(slopes, delays):
    """Least-squares fit of delay = step + ramp / slope; returns step (ns), ramp (mV) and the worst residual (ns)."""
    slopes, delays = np.asarray(slopes, float), np.asarray(delays, float)
    if len(slopes) < 2 or len(np.unique(slopes)) < 2:
        raise events.MeasureError("the delay fit needs two different slopes")
    ramp, step = np.polyfit(1.0 / slopes, delays, 1)
    residual = float(np.max(np.abs(delays - step - ramp / slopes)))
    return float(step), float(ramp), residual


def model_parameters(slope_log, short_log, comparator_log, commutator_log, noise_log):
    """Parameters of the model from the block decks' logs, and the figures they came from."""
    gain = figure(slope_log, "gain")
    if not 0.3 < gain < 1.0:
        raise events.MeasureError(f"coupling gain {gain:g} is outside 0.3 to 1")
    threshold = figure(comparator_log, "threshold_mv")
    vt_mv = figure(noise_log, "vt_mv")
    dec_trip = -figure(noise_log, "trip_dec_mv")
    slopes = node_slopes(comparator_log)
    delays = [figure(comparator_log, name) for name in ("delay_ns", "slow_delay_ns", "fast_delay_ns")]
    latch = (figure(commutator_log, "set_ns") + figure(commutator_log, "rst_ns")) / 2
    step, ramp, residual = fit_delay(slopes, delays)

    # The comparator bench times its delays from the node crossing Vt, the model from its own trip
    # point, which lies threshold_mv further on. That shifts only the 1 / slope term. The dec
    # comparator's trip comes from the noise deck, which sweeps both.
    parameters = {
        "S_UP": figure(slope_log, "slope_up_mv_ns"),
        "S_DOWN": figure(slope_log, "slope_down_mv_ns"),
        "VT_INC": vt_mv + threshold,
        "VT_DEC": dec_trip,
        "GAIN": gain,
        "DELTA": figure(slope_log, "delta_mv"),
        "DELTA_TEST": figure(short_log, "delta_test_mv"),
        "TD_STEP": step + latch,
        "TD_RAMP": ramp - threshold,
        "NOISE": noise_mv(noise_log),
    }
    for name in ("S_UP", "S_DOWN", "VT_INC", "VT_DEC", "DELTA", "DELTA_TEST", "TD_STEP"):
        if parameters[name] <= 0:
            raise events.MeasureError(f"{name} = {parameters[name]:g} is not positive")
    sources = {
        "comparator_threshold_mv": threshold,
        "comparator_slow_delay_ns": delays[1],
        "comparator_delay_ns": delays[0],
        "comparator_fast_delay_ns": delays[2],
        "comparator_step_delay_ns": figure(comparator_log, "step_delay_ns"),
        "latch_ns": latch,
        "delay_fit_residual_ns": residual,
    }
    return parameters, sources


def noise_band(comparator_delay_ns):
    """Noise bandwidth (Hz) of a comparator that decides in about one delay."""
    if comparator_delay_ns <= 0:
        raise events.MeasureError("comparator delay is not positive")
    return 1.0 / (2.0 * comparator_delay_ns * 1e-9)


def noise_mv(noise_log):
    """Threshold dither of the model: the noisier comparator, rms at the node."""
    values = [figure(noise_log, name) for name in ("noise_inc_uv", "noise_dec_uv")]
    if min(values) <= 0:
        raise events.MeasureError("comparator noise is not positive")
    return max(values) / 1e3


def read_parameters(log):
    """The model's parameters as a model bench run printed them."""
    parameters = {key: figure(log, name) for key, name in PRINTED.items()}
    parameters["SEED"] = int(parameters["SEED"])
    return parameters


# MODEL RUNS

def model_sndr(runner, parameters, level_dbfs=SNDR_LEVEL_DBFS, frequency=SNDR_FREQUENCY, name="model_sndr"):
    """SNDR (dB) and delay (ns) of the model for a sine from zero at time zero, read after it settles."""
    amplitude = FULL_SCALE_MV * 10 ** (level_dbfs / 20)
    stop = SNDR_SETTLE_NS + SNDR_SPAN_NS
    sine = {"AMPLITUDE": amplitude, "FREQUENCY": frequency, "SINE_START": 0.0}
    path = runner.model(name, parameters, sine, stop + TAIL_NS)
    return sndr.measure(path, parameters["S_UP"], parameters["S_DOWN"], amplitude, frequency, 0.0, SNDR_SETTLE_NS, stop)


# TRANSISTOR EVENTS

def transistor_events(path):
    """Events of the tracking deck's table between its start and stop, and that span (ns)."""
    table = events.read_table(path, ["inc", "dec", "start", "stop", "logic"])
    time = table["time"]
    start, stop, logic = (events.constant(table, name) for name in ("start", "stop", "logic"))
    if time[-1] < stop + 10e-9:
        raise events.MeasureError("the tracking run ends less than 10 ns after its span")
    count = sum(len(events.window(events.crossings(time, table[name], logic / 2), start, stop)) for name in ("inc", "dec"))
    if count == 0:
        raise events.MeasureError("no transistor event in the tracking span")
    return count, start * 1e9, stop * 1e9


def check_tracking_deck(text):
    """The model copies the tracking deck's stimulus, so a deck that sets another one must fail."""
    lines = {line.strip() for line in text.splitlines()}
    missing = [line for line in TRACKING_LINES if line not in lines]
    if missing:
        raise events.MeasureError(f"the tracking deck no longer holds {missing[0]!r}; the model's stimulus must follow it")


def agreement_pct(model_count, transistor_count):
    if transistor_count <= 0:
        raise events.MeasureError("no transistor events to compare with")
    return 100.0 * abs(model_count - transistor_count) / transistor_count


# BENCH

def main():
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise events.MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
        runner = Runner(os.environ["SIGNOFF_DIR"], [f'.include "{os.environ[name]}"' for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")])

        # BLOCK DECKS
        slope_log = runner.spice("benches/slope.sp")
        short_log = runner.spice("benches/short_step.sp")
        comparator_log = runner.spice("benches/comparator.sp")
        commutator_log = runner.spice("benches/commutator.sp")
        band = noise_band(figure(comparator_log, "delay_ns"))
        noise_log = runner.spice("benches/comparator_noise.sp", [f".param noise_band = {band:.6g}"])
        parameters, sources = model_parameters(slope_log, short_log, comparator_log, commutator_log, noise_log)
        parameters["SEED"] = 1
        for name, value in {**sources, "noise_band_mhz": band / 1e6}.items():
            events.report(name, value)
        for key, name in PRINTED.items():
            events.report(name, parameters[key])

        # TRACKING, TRANSISTORS AND MODEL
        check_tracking_deck((ROOT / "benches/tracking.sp").read_text())
        gain = events.probe_gain(runner.spice("benches/gain_probe.sp"))
        runner.spice("benches/tracking.sp", [f".param probe_gain = {gain:.10g}"])
        transistors, start, stop = transistor_events(str(runner.folder / "tracking.txt"))
        times, _ = sndr.read_events(runner.model("model_tracking", parameters, TRACKING_SINE, stop + TAIL_NS))
        modelled = sndr.count_events(times, start, stop)
        events.report("transistor_events", transistors)
        events.report("model_events", modelled)
        events.report("agreement_pct", agreement_pct(modelled, transistors))

        # SNDR
        ratio, delay = model_sndr(runner, parameters)
        events.report("sndr_delay_ns", delay)
        events.report("sndr_db", ratio)
        events.report("spice_cpu_s", runner.cpu["spice"])
        events.report("model_cpu_s", runner.cpu["model"])
    except (events.MeasureError, sndr.MeasureError, OSError) as error:
        print(f"model_bench.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
