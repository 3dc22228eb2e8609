#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import events  # noqa: E402
import model_bench  # noqa: E402
import sndr  # noqa: E402

LEVELS_DBFS = (-40, -30, -20, -10, -6, -3, -1, 0)  # must hold the bench's -1 dBFS
FREQUENCIES_MHZ = (0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0)
STEPS_NS = (0.1, 0.05, 0.025)
STAMP = "Written by model/sweep.py (make model-sweep) from the parameters of one model bench run at tt."


def sweep(parameters, folder, workers):
    """SNDR and delay of every run, keyed by (kind, value)."""
    runs = [("level", level, parameters, level, model_bench.SNDR_FREQUENCY) for level in LEVELS_DBFS]
    runs += [("frequency", frequency, parameters, model_bench.SNDR_LEVEL_DBFS, frequency * 1e6) for frequency in FREQUENCIES_MHZ]
    runs += [("step", step, {**parameters, "STEP": step}, model_bench.SNDR_LEVEL_DBFS, model_bench.SNDR_FREQUENCY)
             for step in STEPS_NS]
    runs += [("noise", 0.0, {**parameters, "NOISE": 0.0}, model_bench.SNDR_LEVEL_DBFS, model_bench.SNDR_FREQUENCY)]

    def one(run):
        kind, value, chosen, level, frequency = run
        runner = model_bench.Runner(folder / f"{kind}_{value:g}")
        runner.folder.mkdir(parents=True, exist_ok=True)
        result = model_bench.model_sndr(runner, chosen, level, frequency)
        return (kind, value), (*result, runner.cpu["model"])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(pool.map(one, runs))


def table(title, header, rows):
    lines = [title, "~" * len(title), "", ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines + [""]


def write_tables(path, parameters, results):
    lines = [f".. {STAMP}", ""]
    lines += table("Parameters", ["parameter", "value"],
                   [[key, f"{parameters[key]:.6g}"] for key in model_bench.PRINTED])
    lines += table("SNDR against input level, 500 kHz", ["level (dBFS)", "SNDR (dB)", "delay (ns)"],
                   [[f"{level:g}", f"{results['level', level][0]:.1f}", f"{results['level', level][1]:.2f}"]
                    for level in LEVELS_DBFS])
    lines += table("SNDR against frequency, -1 dBFS", ["frequency (MHz)", "SNDR (dB)", "delay (ns)"],
                   [[f"{frequency:g}", f"{results['frequency', frequency][0]:.1f}", f"{results['frequency', frequency][1]:.2f}"]
                    for frequency in FREQUENCIES_MHZ])
    lines += table("Time step, 500 kHz at -1 dBFS", ["STEP (ns)", "SNDR (dB)", "CPU time (s)"],
                   [[f"{step:g}", f"{results['step', step][0]:.4f}", f"{results['step', step][2]:.1f}"] for step in STEPS_NS])
    lines += table("Threshold dither, 500 kHz at -1 dBFS", ["NOISE (mV)", "SNDR (dB)"],
                   [[f"{parameters['NOISE']:.3f}", f"{results['level', model_bench.SNDR_LEVEL_DBFS][0]:.1f}"],
                    ["0", f"{results['noise', 0.0][0]:.1f}"]])
    path.write_text("\n".join(lines))


def write_plot(path, results):
    figure, (by_level, by_frequency) = plt.subplots(1, 2, figsize=(7, 2.8), dpi=100)
    by_level.plot(LEVELS_DBFS, [results["level", level][0] for level in LEVELS_DBFS], "o-")
    by_level.set_xlabel("input level (dBFS), 500 kHz")
    by_level.set_ylabel("SNDR (dB)")
    by_frequency.plot(FREQUENCIES_MHZ, [results["frequency", frequency][0] for frequency in FREQUENCIES_MHZ], "o-")
    by_frequency.set_xlabel("input frequency (MHz), -1 dBFS")
    for axes in (by_level, by_frequency):
        axes.grid(True, alpha=0.4)
    figure.text(0.01, 0.01, "model/sweep.py, model parameters from the model bench at tt", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": "model/sweep.py", "Description": STAMP})


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the model against input level and frequency, and the time step check.")
    parser.add_argument("log", help="output of a model bench run (command.log), which prints the parameters")
    parser.add_argument("--folder", default="build/sweep", help="where the model runs")
    parser.add_argument("--tables", default="doc/model_sweep.rst")
    parser.add_argument("--plot", default="doc/model_sweep.png")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        log = Path(args.log)
        if not log.is_file():
            raise events.MeasureError(f"{log}: no such file")
        parameters = model_bench.read_parameters(log.read_text())
        results = sweep(parameters, Path(args.folder).resolve(), args.workers)
    except (events.MeasureError, sndr.MeasureError, OSError) as error:
        print(f"sweep.py: {error}", file=sys.stderr)
        return 1
    write_tables(Path(args.tables), parameters, results)
    write_plot(Path(args.plot), results)
    for (kind, value), (ratio, delay, cpu) in results.items():
        print(f"{kind} {value:g}: sndr_db = {ratio:.2f}, delay_ns = {delay:.2f}, cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
