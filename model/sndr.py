#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np
from scipy import optimize
from scipy.signal import windows

BAND_HZ = (0.2e6, 2.0e6)
MAX_DELAY_NS = 50.0


class MeasureError(Exception):
    pass


# EVENT FILE

def read_events(path):
    """Reversal times (ns) and signs (+1 for inc, -1 for dec) from an event list of the model testbench."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["time_ns", "event"]:
        raise MeasureError(f"{path}: first line is not the header 'time_ns event'")
    times, signs = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or fields[1] not in ("inc", "dec"):
            raise MeasureError(f"{path}:{number}: not a time and inc or dec in {line.strip()!r}")
        try:
            time = float(fields[0])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}")
        if not math.isfinite(time):
            raise MeasureError(f"{path}:{number}: time is not finite")
        times.append(time)
        signs.append(1 if fields[1] == "inc" else -1)
    if len(times) < 2:
        raise MeasureError(f"{path}: fewer than two events")
    times, signs = np.array(times), np.array(signs)
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{path}: event times do not increase")
    repeats = np.nonzero(signs[1:] == signs[:-1])[0]
    if len(repeats):
        raise MeasureError(f"{path}: two events of one sign in a row at {times[repeats[0] + 1]:.6f} ns")
    return times, signs


def count_events(times, start, stop):
    return int(np.count_nonzero((times >= start) & (times <= stop)))


# REBUILT FEEDBACK

def feedback_slopes(signs, s_up, s_down):
    """Slope of the feedback after each event: it rises at S_DOWN after an inc and falls at S_UP after a dec."""
    return np.where(signs > 0, s_down, -s_up)


def rebuild(times, signs, s_up, s_down, start, stop, step):
    """Feedback (mV) averaged exactly over each interval of a grid from start to stop (ns).

    The feedback is piecewise linear between the exact event times, so its integral is piecewise
    quadratic and each average is exact. The averaging is also the anti-alias filter of the grid.
    """
    if s_up <= 0 or s_down <= 0:
        raise MeasureError("slopes must be positive")
    if times[0] > start or times[-1] < stop:
        raise MeasureError(f"events span {times[0]:.3f} to {times[-1]:.3f} ns, not the whole of {start:g} to {stop:g} ns")
    slopes = feedback_slopes(signs, s_up, s_down)
    spans = np.diff(times)
    values = np.concatenate([[0.0], np.cumsum(slopes[:-1] * spans)])
    areas = np.concatenate([[0.0], np.cumsum(values[:-1] * spans + 0.5 * slopes[:-1] * spans ** 2)])

    count = int(math.floor((stop - start) / step + 1e-9))
    grid = start + step * np.arange(count + 1)
    knot = np.searchsorted(times, grid, side="right") - 1
    offset = grid - times[knot]
    integral = areas[knot] + values[knot] * offset + 0.5 * slopes[knot] * offset ** 2
    return np.diff(integral) / step


def sine_averages(amplitude, frequency, sine_start, start, stop, step):
    """amplitude sin(2 pi frequency (t - sine_start)) averaged exactly over the same grid as rebuild."""
    if start < sine_start:
        raise MeasureError("the analysed span starts before the sine")
    omega = 2 * math.pi * frequency * 1e-9
    count = int(math.floor((stop - start) / step + 1e-9))
    grid = start + step * np.arange(count + 1) - sine_start
    return -amplitude * np.diff(np.cos(omega * grid)) / (omega * step)


# SNDR

def sndr(rebuilt, reference, step, band=BAND_HZ, max_delay=MAX_DELAY_NS):
    """SNDR (dB) of rebuilt against reference in band, and the delay (ns) that aligns them best.

    Both are windowed (4-term Blackman-Harris) and compared bin by bin in band. The rebuilt signal
    may lag by a pure delay of up to max_delay, which is no error, but its gain and sign are held
    to the reference's, so a wrong slope or a swapped event shows as error.
    """
    rebuilt, reference = np.asarray(rebuilt, float), np.asarray(reference, float)
    if rebuilt.shape != reference.shape or rebuilt.ndim != 1 or len(rebuilt) < 64:
        raise MeasureError("rebuilt and reference must be equal, one-dimensional and at least 64 points long")
    if not (np.all(np.isfinite(rebuilt)) and np.all(np.isfinite(reference))):
        raise MeasureError("non-finite sample")

    window = windows.blackmanharris(len(rebuilt), sym=False)
    measured = np.fft.rfft(window * (rebuilt - np.mean(rebuilt)))
    wanted = np.fft.rfft(window * (reference - np.mean(reference)))
    frequency = np.fft.rfftfreq(len(rebuilt), step * 1e-9)
    inband = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inband) < 8:
        raise MeasureError(f"only {np.count_nonzero(inband)} bins in band, the record is too short")
    measured, wanted, omega = measured[inband], wanted[inband], 2 * math.pi * frequency[inband] * 1e-9
    signal_power = np.sum(np.abs(wanted) ** 2)
    if signal_power == 0:
        raise MeasureError("the reference has no power in band")

    def error_power(delay):
        return np.sum(np.abs(measured - wanted * np.exp(-1j * omega * delay)) ** 2)

    # Coarse grid first, because the error is only unimodal near its minimum.
    trial = np.linspace(-max_delay, max_delay, 401)
    best = trial[np.argmin([error_power(delay) for delay in trial])]
    spacing = trial[1] - trial[0]
    found = optimize.minimize_scalar(error_power, bounds=(max(-max_delay, best - spacing), min(max_delay, best + spacing)),
                                     method="bounded", options={"xatol": 1e-6})
    delay = float(found.x)
    noise_power = error_power(delay)
    if noise_power == 0:
        raise MeasureError("no error at all in band")
    return 10 * math.log10(signal_power / noise_power), delay


def measure(path, s_up, s_down, amplitude, frequency, sine_start, start, stop, step=0.5):
    """SNDR (dB) and delay (ns) of the rebuilt feedback of an event list against its sine input."""
    times, signs = read_events(path)
    rebuilt = rebuild(times, signs, s_up, s_down, start, stop, step)
    reference = sine_averages(amplitude, frequency, sine_start, start, stop, step)
    return sndr(rebuilt, reference, step)


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the feedback rebuilt from an event list, 0.2 to 2 MHz band.")
    parser.add_argument("events", help="event list of model/bustle_delta_model_tb.sv")
    parser.add_argument("--s-up", type=float, required=True, help="DAC slope driving the node up, input-referred (mV/ns)")
    parser.add_argument("--s-down", type=float, required=True, help="DAC slope driving the node down, input-referred (mV/ns)")
    parser.add_argument("--amplitude", type=float, required=True, help="input sine, differential peak (mV)")
    parser.add_argument("--frequency", type=float, required=True, help="input sine (Hz)")
    parser.add_argument("--sine-start", type=float, default=0.0, help="time at which the sine starts from zero (ns)")
    parser.add_argument("--start", type=float, required=True, help="start of the analysed span (ns)")
    parser.add_argument("--stop", type=float, required=True, help="end of the analysed span (ns)")
    parser.add_argument("--step", type=float, default=0.5, help="grid of the rebuilt feedback (ns)")
    args = parser.parse_args(argv)
    try:
        ratio, delay = measure(args.events, args.s_up, args.s_down, args.amplitude, args.frequency, args.sine_start,
                               args.start, args.stop, args.step)
    except MeasureError as error:
        print(f"sndr.py: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {ratio:.6g}")
    print(f"delay_ns = {delay:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
