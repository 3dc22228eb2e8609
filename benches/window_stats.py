#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy import stats

import events

FIGURES = ("inc_trip_mv", "dec_trip_mv", "window_mv")


# SAMPLES

def read_samples(folder):
    """Each figure of the window deck over the samples of one corner, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise events.MeasureError(f"{folder}: no such folder")
    found = {}
    for path in folder.iterdir():
        match = re.fullmatch(r"(\w+)_sample_(\d+)", path.name)
        if match:
            found.setdefault(match.group(1), {})[int(match.group(2))] = path
    if len(found) != 1:
        raise events.MeasureError(f"{folder}: samples of {len(found)} corners, one expected")
    corner, samples = found.popitem()
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise events.MeasureError(f"{folder}: samples are not numbered 1 to {len(numbers)}")
    if len(numbers) < 3:
        raise events.MeasureError(f"{folder}: {len(numbers)} samples, at least 3 needed")

    values = {name: [] for name in (*FIGURES, "gain")}
    for number in numbers:
        for log_name, names in (("window.log", FIGURES), ("gain_probe.log", ("gain",))):
            log_path = samples[number] / log_name
            if not log_path.is_file():
                raise events.MeasureError(f"{log_path}: no such file")
            log = log_path.read_text()
            errors = events.log_errors(log)
            if errors:
                raise events.MeasureError(f"{log_path}: {errors[0]}")
            for name in names:
                try:
                    values[name].append(events.figure(log, name))
                except events.MeasureError as error:
                    raise events.MeasureError(f"{log_path}: {error}")
    return corner, {name: np.array(series) for name, series in values.items()}


# STATISTICS

def sigma(values):
    """Sample standard deviation, n - 1 in the denominator."""
    values = np.asarray(values, float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise events.MeasureError("a sigma needs two finite values")
    return float(np.std(values, ddof=1))


def sigma_interval(value, count, confidence=0.95):
    """Confidence interval of a normal population's sigma from a sample sigma of count values."""
    if count < 2 or value < 0:
        raise events.MeasureError("a sigma interval needs two values and a sigma of at least zero")
    tail = (1 - confidence) / 2
    low = value * math.sqrt((count - 1) / stats.chi2.ppf(1 - tail, count - 1))
    high = value * math.sqrt((count - 1) / stats.chi2.ppf(tail, count - 1))
    return low, high


def f_test(sigma_a, count_a, sigma_b, count_b):
    """Ratio of the larger variance to the smaller and the two-sided probability of a ratio at least
    that far from 1 with equal population variances."""
    if min(count_a, count_b) < 2 or min(sigma_a, sigma_b) <= 0:
        raise events.MeasureError("an F test needs two values a side and sigmas above zero")
    ratio = (sigma_a / sigma_b) ** 2
    upper = stats.f.sf(ratio, count_a - 1, count_b - 1)
    lower = stats.f.cdf(ratio, count_a - 1, count_b - 1)
    return max(ratio, 1 / ratio), min(1.0, 2 * min(upper, lower))


def summary(values, first=None):
    """Figures of the samples as (name, value), over the first samples only when first is given."""
    if first is not None:
        if first > len(values["window_mv"]):
            raise events.MeasureError(f"{first} samples asked for, {len(values['window_mv'])} run")
        values = {name: series[:first] for name, series in values.items()}
    count = len(values["window_mv"])
    inc, dec = sigma(values["inc_trip_mv"]), sigma(values["dec_trip_mv"])
    window_mean, window_sigma = float(np.mean(values["window_mv"])), sigma(values["window_mv"])
    ratio, probability = f_test(inc, count, dec, count)
    inc_low, inc_high = sigma_interval(inc, count)
    dec_low, dec_high = sigma_interval(dec, count)
    return [
        ("samples", count),
        ("inc_trip_mean_mv", float(np.mean(values["inc_trip_mv"]))),
        ("inc_trip_sigma_mv", inc),
        ("inc_trip_sigma_low_mv", inc_low),
        ("inc_trip_sigma_high_mv", inc_high),
        ("dec_trip_mean_mv", float(np.mean(values["dec_trip_mv"]))),
        ("dec_trip_sigma_mv", dec),
        ("dec_trip_sigma_low_mv", dec_low),
        ("dec_trip_sigma_high_mv", dec_high),
        ("window_mean_mv", window_mean),
        ("window_sigma_mv", window_sigma),
        ("window_low_mv", window_mean - 3 * window_sigma),
        ("window_high_mv", window_mean + 3 * window_sigma),
        ("variance_ratio", ratio),
        ("variance_ratio_p", probability),
        ("trip_correlation", float(np.corrcoef(values["inc_trip_mv"], values["dec_trip_mv"])[0, 1])),
        ("gain_mean", float(np.mean(values["gain"]))),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trip and window statistics over the window bench's samples.")
    parser.add_argument("folder", help="the bench's folder of samples, CORNER_sample_N/window.log")
    parser.add_argument("--first", type=int, action="append", default=[],
                        help="also the figures of the first N samples (repeatable)")
    args = parser.parse_args(argv)
    try:
        corner, values = read_samples(args.folder)
        for first in [None, *args.first]:
            rows = summary(values, first)
            print(f"\n{corner}, {'all' if first is None else 'first'} {rows[0][1]} samples")
            for name, value in rows[1:]:
                print(f"{name} = {value:.4g}")
    except events.MeasureError as error:
        print(f"window_stats.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
