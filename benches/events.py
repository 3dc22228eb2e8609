#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# TABLE INPUT

def read_wrdata(path):
    """Header and rows of a wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
    return header, rows


def read_table(path, required):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    header, rows = read_wrdata(path)
    header = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in header]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: first column is not time")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def constant(table, name):
    values = table[name]
    if np.ptp(values) > 1e-9 * max(1.0, abs(values[0])):
        raise MeasureError(f"column {name} is not constant")
    return float(values[0])


# NETLIST INPUT

def logical_lines(text):
    """Lines with continuations joined and comments removed."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("continuation line before any element")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt_span(text, name):
    """Start and end offsets in text of the one definition of subcircuit name, .ends included."""
    starts = [match for match in re.finditer(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s", text)]
    if len(starts) != 1:
        raise MeasureError(f"subcircuit {name} defined {len(starts)} times, once expected")
    end = re.compile(r"(?im)^\s*\.ends\b.*$").search(text, starts[0].end())
    if not end:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return starts[0].start(), end.end()


# SIMULATION LOGS

# ngspice only warns of the last three, and goes on with a missing vector, a clipped value or no initial condition.
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|^\s*meas\w*\s.*\bfailed!"
                        r"|^warning from checkvalid|^warning: (upper|lower) limit|^warning ?: ic on non-existent node", re.I)


def log_errors(text):
    """Lines of an ngspice log that make its run worthless."""
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def figure(log, name):
    """The number a deck printed once as 'name = number'."""
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", log)
    if len(values) != 1:
        raise MeasureError(f"{name} printed {len(values)} times, once expected")
    try:
        value = float(values[0])
    except ValueError:
        raise MeasureError(f"{name} reads {values[0]!r}")
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def probe_gain(text):
    """Coupling gain from the log of the gain probe deck, which prints it once as 'gain = number'."""
    errors = log_errors(text)
    if errors:
        raise MeasureError(f"gain probe: {errors[0]}")
    try:
        gain = figure(text, "gain")
    except MeasureError as error:
        raise MeasureError(f"gain probe: {error}")
    if not 0.3 < gain < 1.0:
        raise MeasureError(f"gain probe: coupling gain {gain:g} is outside 0.3 to 1")
    return gain


# CROSSINGS

def crossings(time, value, level, rising=True):
    """Interpolated times at which value passes level upward (or downward)."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def excursions(time, value, level, hysteresis):
    """Intervals during which value stays above level, closed only once it falls below level - hysteresis."""
    intervals = []
    start = None
    for index in range(1, len(time)):
        if start is None and value[index - 1] <= level < value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            start = time[index - 1] + fraction * (time[index] - time[index - 1])
        elif start is not None and value[index] < level - hysteresis <= value[index - 1]:
            exit_level = level - hysteresis
            fraction = (value[index - 1] - exit_level) / (value[index - 1] - value[index])
            intervals.append((start, time[index - 1] + fraction * (time[index] - time[index - 1])))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


def average(time, value, start, stop):
    """Time average of a sampled waveform between start and stop, trapezoidal, ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"span {start:g} to {stop:g} s is not inside the run")
    inner = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inner], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inner], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def window(times, start, stop):
    times = np.asarray(times)
    return times[(times >= start) & (times <= stop)]


# EVENT FAULTS

def alternation_faults(inc_times, dec_times):
    """Events that repeat the sign of the event before them."""
    events = sorted([(t, 1) for t in inc_times] + [(t, -1) for t in dec_times])
    return sum(1 for before, after in zip(events, events[1:]) if before[1] == after[1])


def crossing_faults(intervals, event_times, start, stop, slack):
    """Crossings that start between start and stop without exactly one event, plus events there that belong to no crossing."""
    faults = 0
    claimed = np.zeros(len(event_times), dtype=bool)
    for enter, leave in intervals:
        inside = (event_times >= enter) & (event_times <= leave + slack)
        if start <= enter <= stop and np.count_nonzero(inside) != 1:
            faults += 1
        claimed |= inside
    counted = (event_times >= start) & (event_times <= stop)
    return faults + int(np.count_nonzero(counted & ~claimed))


def event_faults(time, error, vt, inc_times, dec_times, start, stop, hysteresis=0.5e-3, slack=1e-9):
    """Faults of the conversion between start and stop: each crossing of +vt gives one inc, of -vt one dec."""
    inc_times = np.asarray(inc_times)
    dec_times = np.asarray(dec_times)
    upper = excursions(time, error, vt, hysteresis)
    lower = excursions(time, -error, vt, hysteresis)
    return (crossing_faults(upper, inc_times, start, stop, slack)
            + crossing_faults(lower, dec_times, start, stop, slack)
            + alternation_faults(window(inc_times, start, stop), window(dec_times, start, stop)))


# REVERSAL STEP AND LOOP DELAY

def steps(time, value, event_times, before, after):
    """Size of the step in value across each event, from before ahead of it to after behind it."""
    sizes = []
    for t in event_times:
        if t - before < time[0] or t + after > time[-1]:
            continue
        sizes.append(abs(np.interp(t + after, time, value) - np.interp(t - before, time, value)))
    if not sizes:
        raise MeasureError("no event with room for a step measurement")
    return np.array(sizes)


def loop_delays(time, error, drive, vt, start, stop, limit):
    """Delay from each threshold crossing of error to the next zero crossing of the steering drive.

    drive is the steering gate difference whose sign follows the DAC direction: it falls through zero
    after a crossing of +vt and rises through zero after a crossing of -vt.
    """
    reversals_down = crossings(time, drive, 0.0, rising=False)
    reversals_up = crossings(time, drive, 0.0, rising=True)
    delays = []
    for crossing_times, reversals in ((crossings(time, error, vt, True), reversals_down),
                                      (crossings(time, -error, vt, True), reversals_up)):
        for t in window(crossing_times, start, stop):
            later = reversals[reversals > t]
            if len(later) == 0 or later[0] - t > limit:
                raise MeasureError(f"no current reversal within {limit * 1e9:g} ns of the crossing at {t * 1e9:.3f} ns")
            delays.append(later[0] - t)
    if not delays:
        raise MeasureError("no threshold crossing in the measured span")
    return np.array(delays)


def switch_delays(time, error, drive, set_wave, rst_wave, vt, level, start, stop, limit):
    """Delay from the comparator output edge to the current reversal that follows each threshold crossing.

    set_wave and rst_wave are the inc and dec comparator outputs, which rise through level when they fire.
    The edge taken is the last one before the reversal, so a comparator that fires just ahead of the
    crossing is still counted.
    """
    reversals_down = crossings(time, drive, 0.0, rising=False)
    reversals_up = crossings(time, drive, 0.0, rising=True)
    delays = []
    for crossing_times, output, reversals in ((crossings(time, error, vt, True), set_wave, reversals_down),
                                              (crossings(time, -error, vt, True), rst_wave, reversals_up)):
        edges = crossings(time, output, level, True)
        for t in window(crossing_times, start, stop):
            later = reversals[reversals > t]
            if len(later) == 0:
                raise MeasureError(f"no current reversal after the crossing at {t * 1e9:.3f} ns")
            before = edges[edges < later[0]]
            if len(before) == 0 or later[0] - before[-1] > limit:
                raise MeasureError(f"no comparator edge within {limit * 1e9:g} ns before the reversal at {later[0] * 1e9:.3f} ns")
            delays.append(later[0] - before[-1])
    if not delays:
        raise MeasureError("no threshold crossing in the measured span")
    return np.array(delays)


# BENCH REPORTS

def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def tracking(path):
    table = read_table(path, ["error", "inc", "dec", "vdrop", "gain", "threshold", "start", "stop", "logic"])
    time, error = table["time"], table["error"]
    gain, vt = constant(table, "gain"), constant(table, "threshold")
    start, stop, logic = constant(table, "start"), constant(table, "stop"), constant(table, "logic")
    if not 0.3 < gain < 1.0:
        raise MeasureError(f"coupling gain {gain:g} is outside 0.3 to 1")
    if time[-1] < stop + 10e-9:
        raise MeasureError("the run ends less than 10 ns after the measured span, too early for its last event")
    inc = crossings(time, table["inc"], logic / 2)
    dec = crossings(time, table["dec"], logic / 2)
    span = (time >= start) & (time <= stop)
    report("error_mv", 1e3 * np.max(np.abs(error[span])) / gain)
    report("event_faults", event_faults(time, error, vt, inc, dec, start, stop))
    report("events", len(window(inc, start, stop)) + len(window(dec, start, stop)))
    events = np.concatenate([window(inc, start, stop), window(dec, start, stop)])
    report("delta_mv", 1e3 * float(np.median(steps(time, table["vdrop"], events, 1.5e-9, 1.5e-9))))


def loopdelay(path):
    table = read_table(path, ["error", "drive", "comparator_inc", "comparator_dec", "threshold", "idle_start", "idle_stop", "start", "stop", "logic"])
    time, error, drive = table["time"], table["error"], table["drive"]
    vt, logic = constant(table, "threshold"), constant(table, "logic")
    spans = ((constant(table, "idle_start"), constant(table, "idle_stop")), (constant(table, "start"), constant(table, "stop")))
    idle, signal = (loop_delays(time, error, drive, vt, start, stop, 10e-9) for start, stop in spans)
    if len(idle) < 20:
        raise MeasureError(f"only {len(idle)} idle events, 20 are needed")
    switching = np.concatenate([switch_delays(time, error, drive, table["comparator_inc"], table["comparator_dec"], vt, logic / 2, start, stop, 5e-9)
                                for start, stop in spans])
    report("idle_delay_ns", 1e9 * float(np.max(idle[:20])))
    report("slow_approach_ns", 1e9 * float(np.max(signal)))
    report("delay_ns", 1e9 * float(max(np.max(idle[:20]), np.max(signal))))
    report("switch_ns", 1e9 * float(np.max(switching)))


def selftest(path):
    table = read_table(path, ["inc", "count", "start", "stop", "logic"])
    time = table["time"]
    start, stop, logic = constant(table, "start"), constant(table, "stop"), constant(table, "logic")
    edges = window(crossings(time, table["inc"], logic / 2), start, stop)
    if len(edges) < 10:
        raise MeasureError(f"only {len(edges)} inc events in the counting span")
    frequency = (len(edges) - 1) / (edges[-1] - edges[0])
    count = table["count"][-1]
    if abs(count - round(count)) > 0.05:
        raise MeasureError(f"count bus reads {count:g}, not a whole number")
    report("freq_mhz", frequency / 1e6)
    report("count", round(count))
    report("count_error", abs(round(count) - 1.6e-6 * frequency))


def startup(path):
    table = read_table(path, ["inc", "dec", "logic", "stop", "supply", "off_start", "off_stop"])
    time = table["time"]
    stop, logic = constant(table, "stop"), constant(table, "logic")
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1] * 1e6:g} us, before {stop * 1e6:g} us")
    events = [len(window(crossings(time, table[name], logic / 2), stop - 0.5e-6, stop)) for name in ("inc", "dec")]
    report("events_min", sum(events))

    # A start with en raised with the supply has no span with en low, and prints no off current.
    off_start, off_stop = constant(table, "off_start"), constant(table, "off_stop")
    if off_start == 0 and off_stop == 0:
        return
    off = -average(time, table["supply"], off_start, off_stop)
    if off <= 0:
        raise MeasureError(f"the supply takes {-off * 1e6:.3g} uA with en low instead of delivering it")
    report("off_ua", off * 1e6)


# WAKE-UP

def supply_ready(time, supply, level, tolerance=1e-3):
    """Time from which the supply stays at level or above; the slow corner's supply ends exactly at level."""
    low = np.nonzero(supply < level - tolerance)[0]
    if len(low) == 0:
        return float(time[0])
    last = low[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the supply never stays above {level:g} V")
    v0, v1 = supply[last], supply[last + 1]
    return float(time[last] + (level - tolerance - v0) * (time[last + 1] - time[last]) / (v1 - v0))


def enable_ready(time, enable, logic):
    """Time of the last rise of en through half the supply."""
    if enable[-1] < logic / 2:
        raise MeasureError("en is low at the end of the run")
    rises = crossings(time, enable, logic / 2)
    if len(rises) == 0:
        raise MeasureError("en never rises")
    return float(rises[-1])


def last_fault(time, error, limit, event_times, start, stop, longest_gap):
    """End of the last span after start in which the converter does not track.

    A span is an excursion of |error| beyond limit, or a gap of more than longest_gap between
    events (counting from start), so that a held or dead node cannot pass as tracking.
    """
    span = (time >= start) & (time <= stop)
    index = np.nonzero(span & (np.abs(error) > limit))[0]
    end = start
    if len(index):
        last = index[-1]
        if last + 1 < len(time) and time[last + 1] <= stop:
            e0, e1 = abs(error[last]), abs(error[last + 1])
            end = time[last] + (e0 - limit) * (time[last + 1] - time[last]) / (e0 - e1)
        else:
            end = stop
    events = np.concatenate([[start], window(event_times, start, stop), [stop]])
    gaps = np.nonzero(np.diff(events) > longest_gap)[0]
    if len(gaps):
        end = max(end, events[gaps[-1] + 1])
    return float(end)


def wakeup(path):
    table = read_table(path, ["vdd", "en", "error", "inc", "dec", "gain", "limit", "stop", "logic"])
    time, error = table["time"], table["error"]
    gain, limit = constant(table, "gain"), constant(table, "limit")
    stop, logic = constant(table, "stop"), constant(table, "logic")
    if not 0.3 < gain < 1.0:
        raise MeasureError(f"coupling gain {gain:g} is outside 0.3 to 1")
    if time[-1] < stop:
        raise MeasureError(f"run ends at {time[-1] * 1e6:g} us, before {stop * 1e6:g} us")
    ready = max(supply_ready(time, table["vdd"], 1.62), enable_ready(time, table["en"], logic))
    if stop - ready < 1e-6:
        raise MeasureError(f"only {(stop - ready) * 1e6:.3g} us of run after the supply and en are up")
    events = np.sort(np.concatenate([crossings(time, table[name], logic / 2) for name in ("inc", "dec")]))
    if len(window(events, ready, stop)) == 0:
        raise MeasureError("no event after the supply and en are up")
    end = last_fault(time, error, limit * gain, events, ready, stop, 100e-9)
    late = (time >= stop - 1e-6) & (time <= stop)
    report("wake_us", 1e6 * (end - ready))
    report("late_error_mv", 1e3 * np.max(np.abs(error[late])) / gain)


BENCHES = {"tracking": tracking, "loopdelay": loopdelay, "selftest": selftest, "startup": startup,
           "wakeup": wakeup}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Event and crossing figures from a bench's wrdata table.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("table", nargs="?", help="wrdata table (default: BENCH.txt in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{args.bench}.txt")
    try:
        BENCHES[args.bench](path)
    except MeasureError as error:
        print(f"events.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
